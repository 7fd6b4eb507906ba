ARASO range flipped while enabled, high to low and back
.include spice/araso.spice
.param range=1
.param io2=3u iref=5u code=13
.param ten=5u toff=1 ton2=2
.param fhigh=150e3 flow=30e3
.param tr1={ten + 25/fhigh}
.param tr2={tr1 + 25/flow}
.csparam tr1={tr1}
.csparam tr2={tr2}
.csparam tstop={tr2 + 25/fhigh}
* 105 steps a cycle at the nominal frequency, so at least 100 at every corner (K at code 13 lies within 5% of nominal there)
.csparam thigh={1/(105*fhigh)}
.csparam tlow={1/(105*flow)}
.include tb/fixture.spice
Xaraso VDD 0 EN RANGE TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 IO2 IREF IOUT_SIN IOUT_COS araso

.options method=gear reltol=1e-4
.control
save v(en) v(range) vsin#branch vcos#branch viref#branch vio2#branch
tran $&thigh $&tstop 0 $&thigh
set wr_singlescale
set wr_vecnames
wrdata range_switch.dat v(en) v(range) i(vsin) i(vcos) i(viref) i(vio2)
.endc
.end
