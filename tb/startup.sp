ARASO start-up from the enable edge out of shutdown
.include spice/araso.spice
.param io2=5u iref=5u code=13
.param fexp={50e3 + 200e3*range}
.param ten=5u toff=1 ton2=2
.param tstop={ten + 50/fexp}
* 105 steps a cycle at the nominal frequency, so at least 100 at every corner (K at code 13 lies within 5% of nominal there)
.param tmax={1/(105*fexp)}
.csparam tstop={tstop}
.csparam ten={ten}
.csparam fexp={fexp}
.csparam tmax={tmax}
.param tr1=1 tr2=2
.include tb/fixture.spice
Xaraso VDD 0 EN RANGE TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 IO2 IREF IOUT_SIN IOUT_COS araso

.options method=gear reltol=1e-4
.control
save v(en) vsin#branch vcos#branch viref#branch vio2#branch
tran $&tmax $&tstop 0 $&tmax
let window_cycles = (tstop - ten) * fexp
echo "window_cycles = $&window_cycles"
set wr_singlescale
set wr_vecnames
wrdata startup.dat v(en) i(vsin) i(vcos) i(viref) i(vio2)
.endc
.end
