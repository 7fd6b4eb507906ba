ampdet proportional gain, integral rate, Vref and supply
.param ib=5u iref=5u io2=5u

* SUPPLIES
vdd vdd 0 {vdd}
vsrc vsrc 0 {vdd}

* CURRENT PINS
* IN1, IN2, IB1 and IB2 come from copies on chip (integrators and bias), so
* their sources carry a wire's 50 fF rather than a pin's 2 pF.
iin1 vsrc nin1 dc {ib}
rin1 vsrc nin1 50meg
cin1 vsrc nin1 50f
vmin1 nin1 in1 0
iin2 vsrc in2 dc {ib}
rin2 vsrc in2 50meg
cin2 vsrc in2 50f
iib1 vsrc nib1 dc {ib/4}
rib1 vsrc nib1 50meg
cib1 vsrc nib1 50f
vmib1 nib1 ib1 0
iib2 vsrc ib2 dc {ib/4}
rib2 vsrc ib2 50meg
cib2 vsrc ib2 50f
iref vsrc nref dc {iref}
rref vsrc nref 50meg
cref vsrc nref 2p
vmref nref irefp 0
iio2 vsrc io2 dc {io2/4}
rio2 vsrc io2 50meg
cio2 vsrc io2 2p

* LOGIC PINS
vrange nrange 0 {vdd}
rrange nrange range 1k
vrel nrel 0 pwl(0 {vdd} 1n {vdd} 2n 0 20u 0 20.01u {vdd})
rrel nrel rel 1k

* LOADS
cp ctrlp 0 50f
cn ctrln 0 50f

xdut in1 in2 ib1 ib2 irefp io2 range rel ctrlp ctrln vdd 0 ampdet
.options method=gear reltol=1e-4

.control
set num_threads=1

* PROPORTIONAL PATH
* IN1 = IB + a with IN2 = IB, so A = |a|; the OTA output is left to rail.
* CTRLN is taken against ground, so the 1/gm of the Vref diode counts with Rp.
dc iin1 1.45u 8.45u 0.05u
let a = i(vmin1) - 4 * i(vmib1)
let aset = i(vmref) / 2
let e = a * a / (aset * aset) - 1
let vp = v(ctrln)
meas dc e1 find e when a = 2.0e-6
meas dc e2 find e when a = 2.9e-6
meas dc v1 find vp when a = 2.0e-6
meas dc v2 find vp when a = 2.9e-6
meas dc e0v find vp when a = 2.5e-6
meas dc vref find v(xdut.vref) when a = 2.5e-6
let kp_v = abs((v2 - v1) / (e2 - e1))
* kp_est and the ki_est figures below are per volt of CTRLP - CTRLN. The
* loop gains are these times the fbmul's kg_per_v (1.08 per volt at tt).
let kg = 1
let kp_est = kg * kp_v
let zero_mv = abs(e0v - vref) * 1000
echo "kp_v = $&kp_v"
echo "kp_est = $&kp_est"
echo "vref = $&vref"
echo "ctrln_offset_mv = $&zero_mv"

* Amplitude at which the error current is zero, against Aset
let diff = v(ctrln) - v(xdut.vref)
meas dc aeq find a when diff = 0 rise=1
meas dc asetv find aset when a = 2.5e-6
let amp_error_dc_pct = 100 * abs(aeq / asetv - 1)
echo "amp_error_dc_pct = $&amp_error_dc_pct"

* In the loop each input is a sine, so an offset between IN and the scaled
* IB only adds its square. The mean of CTRLN at a = +2.5 and -2.5 uA drops
* that first-order term of the DC sweep, as the oscillation does.
meas dc vplus find vp when a = 2.5e-6
meas dc vminus find vp when a = -2.5e-6
let mean25 = (vplus + vminus) / 2
let aeq2 = 6.25e-12 - (mean25 - vref) * asetv * asetv / kp_v
let amp_error_pct = 100 * abs(sqrt(aeq2) / asetv - 1)
let amp_ratio = sqrt(aeq2) / asetv
echo "amp_error_pct = $&amp_error_pct"
echo "amp_ratio = $&amp_ratio"

* INTEGRAL PATH
* REL is high at the operating point (so the DC sweeps see the squarers), low from 2 ns and high again at 20 us; the slope of CTRLP is taken from 40 to 140 us at two amplitudes.
* Each analysis opens a new plot, so results are carried in shell variables.
let de = e2 - e1
set de = "$&de"
alter iin1 dc = 7.0u
tran 0.5u 140u
meas tran pa find v(ctrlp) at=40u
meas tran pb find v(ctrlp) at=140u
let d = pb - pa
set d1 = "$&d"
alter iin1 dc = 7.9u
tran 0.5u 140u
meas tran pa find v(ctrlp) at=40u
meas tran pb find v(ctrlp) at=140u
let d = pb - pa
set d2 = "$&d"
let rate_hi = abs(($d2 - $d1) / 100u / $de)
let ki_est_hi = rate_hi / (2 * 3.14159265 * 250k)
set rate_hi = "$&rate_hi"
echo "rate_hi_v_per_s = $&rate_hi"
echo "ki_est_hi = $&ki_est_hi"

* SILENT STATE AND SWING
* No oscillation gives e = -1, and CTRLP must climb past Vref + 0.3 V; e = +1 must take it below Vref - 0.3 V.
* The runs last 2 ms so that the slow ff_hot ramp reaches the end of its range.
alter iin1 dc = 4.95u
tran 2u 2000u
meas tran ps1 find v(ctrlp) at=40u
meas tran ps2 find v(ctrlp) at=140u
meas tran top find v(ctrlp) at=2000u
meas tran vrefu find v(xdut.vref) at=2000u
let silent_rise_v = ps2 - ps1
let swing_up_v = top - vrefu
echo "silent_rise_v = $&silent_rise_v"
echo "swing_up_v = $&swing_up_v"
alter iin1 dc = 8.55u
tran 2u 2000u
meas tran bottom find v(ctrlp) at=2000u
meas tran vrefd find v(xdut.vref) at=2000u
let swing_down_v = vrefd - bottom
echo "swing_down_v = $&swing_down_v"

* LOW RANGE
alter vrange dc = 0
alter iin1 dc = 7.0u
tran 0.5u 140u
meas tran pa find v(ctrlp) at=40u
meas tran pb find v(ctrlp) at=140u
let d = pb - pa
set d3 = "$&d"
alter iin1 dc = 7.9u
tran 0.5u 140u
meas tran pa find v(ctrlp) at=40u
meas tran pb find v(ctrlp) at=140u
let d = pb - pa
set d4 = "$&d"
let rate_lo = abs(($d4 - $d3) / 100u / $de)
let ki_est_lo = rate_lo / (2 * 3.14159265 * 50k)
let range_ratio = $rate_hi / rate_lo
echo "rate_lo_v_per_s = $&rate_lo"
echo "ki_est_lo = $&ki_est_lo"
echo "range_ratio = $&range_ratio"

* SUPPLY
* At the set amplitude, CTRLP held by REL low.
alter vrel pwl = [ 0 0 1 0 ]
alter iin1 dc = 7.45u
tran 0.5u 40u
meas tran ivdd avg i(vdd) from=20u to=40u
meas tran vhold find v(ctrlp) at=40u
let supply_ua = abs(ivdd) * 1e6
echo "supply_ua = $&supply_ua"
echo "ctrlp_hold = $&vhold"
.endc
.end
