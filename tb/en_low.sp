ARASO supply and output currents with EN held low
.include spice/araso.spice
.param range=1
.param io2=5u iref=5u code=12
.param ten=1 toff=2 ton2=3
.param tr1=1 tr2=2
.csparam t1=60u
.csparam t2=100u
.include tb/fixture.spice

* DEVICE UNDER TEST ON ITS OWN SUPPLY AMMETER
Vip VDD vdd_ip 0
Xaraso vdd_ip 0 EN RANGE TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 IO2 IREF IOUT_SIN IOUT_COS araso

.options method=gear reltol=1e-4
.control
save v(en) vip#branch vsin#branch vcos#branch
tran 50n $&t2 0 200n
meas tran i_ip avg i(vip) from=$&t1 to=$&t2
meas tran i_sin avg i(vsin) from=$&t1 to=$&t2
meas tran i_cos avg i(vcos) from=$&t1 to=$&t2
let idd_ua = abs(i_ip) * 1e6
let iout_sin_ua = abs(i_sin) * 1e6
let iout_cos_ua = abs(i_cos) * 1e6
echo "idd_ua = $&idd_ua"
echo "iout_sin_ua = $&iout_sin_ua"
echo "iout_cos_ua = $&iout_cos_ua"
.endc
.end
