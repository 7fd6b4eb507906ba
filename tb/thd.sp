ARASO THD at 150 kHz, tuning set by one short frequency measurement
.include spice/araso.spice
.param range=1
.param io2=3u iref=5u code=13
.param ten=5u toff=1 ton2=2
.param fexp=150e3
.csparam tshort={ten + 24/fexp}
.csparam tlong={ten + 45/fexp}
.csparam tmax={1/(150*fexp)}
.param tr1=1 tr2=2
.include tb/fixture.spice
Xaraso VDD 0 EN RANGE TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 IO2 IREF IOUT_SIN IOUT_COS araso

.options method=gear reltol=1e-4
.control
save v(en) vsin#branch vcos#branch viref#branch vio2#branch
* short run: frequency from the 8th to the 16th rise, which come after the
* release (about 5 cycles); ff_hot reaches the 16th at about cycle 21
tran $&tmax $&tshort 0 $&tmax
meas tran t8 when i(vsin)=10u rise=8
meas tran t16 when i(vsin)=10u rise=16
let fshort = 8 / (t16 - t8)
let io2set = 3u * 150e3 / fshort
echo "short-run frequency $&fshort Hz, IO2 set to $&io2set A"
alter iio2 dc = $&io2set
tran $&tmax $&tlong 0 $&tmax
set wr_singlescale
set wr_vecnames
wrdata thd.dat v(en) i(vsin) i(vcos) i(viref) i(vio2)
.endc
.end
