ARASO shutdown: supply and output currents once EN is taken low while running
.include spice/araso.spice
.param range=1
.param io2=5u iref=5u code=13
.param fexp=250e3
.param ten=5u
.param toff={ten + 100u}
.param ton2=1 tr1=1 tr2=2
.csparam ten={ten}
.csparam toff={toff}
.csparam tavg={toff + 30u}
.csparam tstop={toff + 40u}
* 105 steps a cycle at the nominal frequency, so at least 100 at every corner (K at code 13 lies within 5% of nominal there)
.csparam tmax={1/(105*fexp)}
.include tb/fixture.spice

* DEVICE UNDER TEST ON ITS OWN SUPPLY AMMETER
Vip VDD vdd_ip 0
Xaraso vdd_ip 0 EN RANGE TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 IO2 IREF IOUT_SIN IOUT_COS araso

.options method=gear reltol=1e-4
.control
save v(en) vip#branch vsin#branch vcos#branch
tran $&tmax $&tstop 0 $&tmax

* cycles run before EN falls, from the first ten
meas tran t_first when i(vsin)=10u rise=1
meas tran t_tenth when i(vsin)=10u rise=10
let cycles_run = 9 * ($&toff - t_first) / (t_tenth - t_first)
echo "cycles_run = $&cycles_run"

meas tran i_ip avg i(vip) from=$&tavg to=$&tstop
meas tran i_sin avg i(vsin) from=$&tavg to=$&tstop
meas tran i_cos avg i(vcos) from=$&tavg to=$&tstop
let idd_ua = abs(i_ip) * 1e6
let iout_sin_ua = abs(i_sin) * 1e6
let iout_cos_ua = abs(i_cos) * 1e6
echo "idd_ua = $&idd_ua"
echo "iout_sin_ua = $&iout_sin_ua"
echo "iout_cos_ua = $&iout_cos_ua"
.endc
.end
