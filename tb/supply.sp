ARASO supply current at 250 kHz, block by block
.include spice/araso.spice
.param range=1
.param io2=5u iref=5u code=13
.param ten=5u toff=1 ton2=2
.param fexp=250e3
.csparam t1={ten + 30/fexp}
.csparam t2={ten + 48/fexp}
* 105 steps a cycle at the nominal frequency, so at least 100 at every corner (K at code 13 lies within 5% of nominal there)
.csparam tmax={1/(105*fexp)}
.param tr1=1 tr2=2
.include tb/fixture.spice

* DEVICE UNDER TEST, EACH BLOCK ON ITS OWN AMMETER FROM THE ONE SUPPLY
Vbias VDD d_bias 0
Vint1 VDD d_int1 0
Vint2 VDD d_int2 0
Vinv VDD d_inv 0
Vfb1 VDD d_fb1 0
Vfb2 VDD d_fb2 0
Vdet VDD d_det 0
Xaraso d_bias d_int1 d_int2 d_inv d_fb1 d_fb2 d_det 0 EN RANGE TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 IO2 IREF IOUT_SIN IOUT_COS
+ araso_blocks

* A 1 Tohm shunt on every node. Under KLU, without it, this deck crawled at
* ss_cold inside the model bench, and stopped with a time step too small at
* IREF just after the EN edge with trtol=1.
.options method=gear reltol=1e-4 rshunt=1e12
.control
save v(en) vbias#branch vint1#branch vint2#branch vinv#branch vfb1#branch vfb2#branch vdet#branch vsin#branch vcos#branch
tran $&tmax $&t2 0 $&tmax
meas tran i_bias avg i(vbias) from=$&t1 to=$&t2
meas tran i_int1 avg i(vint1) from=$&t1 to=$&t2
meas tran i_int2 avg i(vint2) from=$&t1 to=$&t2
meas tran i_inv avg i(vinv) from=$&t1 to=$&t2
meas tran i_fb1 avg i(vfb1) from=$&t1 to=$&t2
meas tran i_fb2 avg i(vfb2) from=$&t1 to=$&t2
meas tran i_det avg i(vdet) from=$&t1 to=$&t2
meas tran c20 when i(vsin)=10u rise=20
meas tran c30 when i(vsin)=10u rise=30
* the pin current of VDD is the sum of the blocks; the bench's own sources are not counted
let idd_ua = abs(i_bias + i_int1 + i_int2 + i_inv + i_fb1 + i_fb2 + i_det) * 1e6
let bias_ua = abs(i_bias) * 1e6
let integrators_ua = abs(i_int1 + i_int2) * 1e6
let invmirror_ua = abs(i_inv) * 1e6
let fbmul_ua = abs(i_fb1 + i_fb2) * 1e6
let ampdet_ua = abs(i_det) * 1e6
let freq_khz = 10 / (c30 - c20) / 1e3
echo "idd_ua = $&idd_ua"
echo "bias_ua = $&bias_ua"
echo "integrators_ua = $&integrators_ua"
echo "invmirror_ua = $&invmirror_ua"
echo "fbmul_ua = $&fbmul_ua"
echo "ampdet_ua = $&ampdet_ua"
echo "freq_khz = $&freq_khz"

* mean output currents, which the integrators' share contains
meas tran i_sin avg i(vsin) from=$&t1 to=$&t2
meas tran i_cos avg i(vcos) from=$&t1 to=$&t2
let iout_sin_ua = abs(i_sin) * 1e6
let iout_cos_ua = abs(i_cos) * 1e6
echo "iout_sin_ua = $&iout_sin_ua"
echo "iout_cos_ua = $&iout_cos_ua"
.endc
.end
