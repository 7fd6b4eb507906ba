ARASO envelope after IREF and IO2 steps while running, then a short EN-low pulse
.include spice/araso.spice
.param range=1 code=13
.param fhigh=250e3 flow=50e3
* K follows 1/sqrt(IREF), so the run is fastest at IREF = 4 uA.
.param fpeak={fhigh*sqrt(5/4)}
.param ten=5u
.param tref1={ten + 22/fhigh}
.param tref2={tref1 + 35/fpeak}
.param tio1={tref2 + 35/fhigh}
.param tio2={tio1 + 22/flow}
.param toff={tio2 + 26/fhigh}
.param ton2={toff + 3u}
.param tr1=1 tr2=2
.csparam tstop={ton2 + 40u + 24/fhigh}
* 105 steps a cycle at the fastest stretch, so at least 100 at every corner (K at code 13 lies within 5% of nominal there)
.csparam tmax={1/(105*fpeak)}

* The fixture's DC pin sources are set to zero and the steps come from PWL
* sources across the same 50 Mohm and 2 pF, so the pin ammeters see them.
.param io2=0 iref=0
.include tb/fixture.spice
Iirefstep nref IREF pwl(0 5u {tref1} 5u {tref1+1u} 4u {tref2} 4u {tref2+1u} 5u)
Iio2step nio2 IO2 pwl(0 5u {tio1} 5u {tio1+1u} 1u {tio2} 1u {tio2+1u} 5u)
Xaraso VDD 0 EN RANGE TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 IO2 IREF IOUT_SIN IOUT_COS araso

.options method=gear reltol=1e-4
.control
save v(en) vsin#branch vcos#branch viref#branch vio2#branch
tran $&tmax $&tstop 0 $&tmax
set wr_singlescale
set wr_vecnames
wrdata disturbance.dat v(en) i(vsin) i(vcos) i(viref) i(vio2)
.endc
.end
