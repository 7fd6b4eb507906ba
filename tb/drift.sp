ARASO frequency drift at one trim code, 27 C against -20 C and 85 C
.include spice/araso.spice
.param range=1
.param io2=3u iref=5u code=13
.param ten=5u toff=1 ton2=2
.param fexp=150e3
.csparam tstop={ten + 25/fexp}
* The cold run is about 20% faster than the room run, so every run takes
* its step from 1.25 times the nominal frequency, 105 steps a cycle there.
.csparam tmax={1/(105*1.25*fexp)}
.param tr1=1 tr2=2
.include tb/fixture.spice
Xaraso VDD 0 EN RANGE TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 IO2 IREF IOUT_SIN IOUT_COS araso

.options method=gear reltol=1e-4
.control
save v(en) vsin#branch
set wr_singlescale
set wr_vecnames

* CORNER TEMPERATURE
tran $&tmax $&tstop 0 $&tmax
wrdata drift_base.dat v(en) i(vsin)

* COLD
option temp=-20
tran $&tmax $&tstop 0 $&tmax
wrdata drift_cold.dat v(en) i(vsin)

* HOT
option temp=85
tran $&tmax $&tstop 0 $&tmax
wrdata drift_hot.dat v(en) i(vsin)
.endc
.end
