ARASO bias block bench
* SUPPLY AND SOURCES
Vdd VDD 0 {vdd}
Viref VDD nref 0
Iiref nref IREF 5u
Rref nref IREF 50Meg
Cref nref IREF 2p
Vio2 VDD nio2 0
Iio2 nio2 IO2 3u
Rio2 nio2 IO2 50Meg
Cio2 nio2 IO2 2p
Ven nen 0 pwl(0 0 2u 0 2.01u {vdd})
Ren nen EN 1k
Vrange nrange 0 {vdd}
Rrange nrange RANGE 1k
.param code=13
.csparam vsup={vdd}
Vt0 nt0 0 {vdd*(code-2*floor(code/2))}
Vt1 nt1 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vt2 nt2 0 {vdd*(floor(code/4)-2*floor(code/8))}
Vt3 nt3 0 {vdd*(floor(code/8)-2*floor(code/16))}
Vt4 nt4 0 {vdd*floor(code/16)}
Rt0 nt0 TRIM0 1k
Rt1 nt1 TRIM1 1k
Rt2 nt2 TRIM2 1k
Rt3 nt3 TRIM3 1k
Rt4 nt4 TRIM4 1k

* DUT WITH THE NEXT STAGES' INPUT DEVICES AS LOADS
Xdut IREF IO2 EN RANGE TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 io11 io12 io21 io22 io23 ipre1 ipre2 REL RNG eni VDD 0 bias
* integrator INN (the divider's input diode), invmirror and fbmul IB diodes
.subckt load_div in
Vs in d 0
XM d d 0 0 sg13_hv_nmos w=40u l=4u ng=4 m=1
.ends
.subckt load_inv in
Vs in d 0
XM d d 0 0 sg13_hv_nmos w=4u l=10u ng=1 m=1
.ends
.subckt load_fb in
Vs in d 0
XM d d 0 0 sg13_hv_nmos w=1u l=2u ng=1 m=5
.ends
.subckt load_sq in
Vs in d 0
XM d d 0 0 sg13_hv_nmos w=4u l=8u ng=1 m=1
.ends
.subckt load_ref in
Vs in d 0
XM1 d d 0 0 sg13_hv_nmos w=10u l=10u ng=1 m=1
XM2 d d 0 0 sg13_hv_nmos w=10u l=10u ng=1 m=1
.ends
.subckt load_io1 in
Vs in d 0
XM d d 0 0 sg13_hv_nmos w=1.5u l=4u ng=1 m=1
.ends
.subckt load_det in
Vs in d 0
XM d d 0 0 sg13_hv_nmos w=56u l=4u ng=6 m=1
.ends
.subckt load_pre in
Vs in d 0
XM d d 0 0 sg13_hv_nmos w=4u l=4u ng=1 m=1
.ends
Xl1 ib1 load_div
Xl2 ib2 load_div
Xl3 ib3 load_inv
Xl4 ib4 load_fb
Xl5 ib5 load_fb
Xl6 ib6 load_sq
Xl7 ib7 load_sq
Xl8 ib8 load_ref
Xl9 io11 load_io1
Xl10 io12 load_io1
Xl11 io21 load_div
Xl12 io22 load_div
Xl13 io23 load_det
Xl14 ipre1 load_pre
Xl15 ipre2 load_pre
Crel REL 0 50f
Crng RNG 0 50f

.options method=gear reltol=1e-4
.control
save all
* The release waits for the preset replica to slew from VDD after the EN
* edge, 36 us at tt and more at ss_cold, so the supply is read after it.
tran 20n 70u
meas tran rel_t when v(rel)=1.65 rise=1
meas tran pd_idd avg i(vdd) from=0.5u to=1.9u
meas tran idd avg i(vdd) from=68u to=70u
meas tran ib1 find i(v.xl1.vs) at=69u
meas tran io21 find i(v.xl11.vs) at=69u
meas tran ib8 find i(v.xl8.vs) at=69u
meas tran io11 find i(v.xl9.vs) at=69u
meas tran ib6 find i(v.xl6.vs) at=69u
meas tran ipre1 find i(v.xl14.vs) at=69u
meas tran ipre2 find i(v.xl15.vs) at=69u
* the pin sources of IREF and IO2 hang on VDD too; they are not the block's
meas tran pins avg i(viref) from=68u to=70u
meas tran pins2 avg i(vio2) from=68u to=70u
let release_us = (rel_t - 2.01u) * 1e6
let powerdown_ua = abs(pd_idd) * 1e6 - 8
let supply_ua = (abs(idd) - abs(pins) - abs(pins2)) * 1e6
let ib_error_pct = abs(ib1 / 5.0e-6 - 1) * 100
let io2_error_pct = abs(io21 / 3.0e-6 - 1) * 100
let ipre_ratio = ipre1 / ipre2
let iref_det_error_pct = abs(ib8 / 5.0e-6 - 1) * 100
let io1_error_pct = abs(io11 / 5.0e-6 - 1) * 100
let ib_sq_error_pct = abs(ib6 / 1.25e-6 - 1) * 100
echo "release_us = $&release_us"
echo "powerdown_ua = $&powerdown_ua"
echo "supply_ua = $&supply_ua"
echo "ib_error_pct = $&ib_error_pct"
echo "io2_error_pct = $&io2_error_pct"
echo "ipre_ratio = $&ipre_ratio"
echo "iref_det_error_pct = $&iref_det_error_pct"
echo "io1_error_pct = $&io1_error_pct"
echo "ib_sq_error_pct = $&ib_sq_error_pct"

* PIN TO CORE TRANSFER
* Each copy over the current that reaches its pin, the 50 Mohm source
* resistor included, at both ends of the IO2 span. The model takes these.
let io1_gain = io11 / abs(pins)
let ib_gain = ib1 / abs(pins)
echo "io1_gain = $&io1_gain"
echo "ib_gain = $&ib_gain"
alter iio2 dc = 1u
tran 20n 40u
meas tran copy find i(v.xl11.vs) at=39u
meas tran pin avg i(vio2) from=38u to=40u
let io2_gain_1u = copy / abs(pin)
echo "io2_gain_1u = $&io2_gain_1u"
alter iio2 dc = 5u
tran 20n 40u
meas tran copy find i(v.xl11.vs) at=39u
meas tran pin avg i(vio2) from=38u to=40u
let io2_gain_5u = copy / abs(pin)
echo "io2_gain_5u = $&io2_gain_5u"
alter iio2 dc = 3u

* SUPPLY STEP
* Each output at VDD = 3.0 and 3.6 V, the pins left at the corner's level.
* Results are carried in shell variables, since each run opens a new plot.
alter vdd dc = 3.0
tran 20n 20u
meas tran low find i(v.xl1.vs) at=19u
set low_inn = "$&low"
meas tran low find i(v.xl3.vs) at=19u
set low_inv = "$&low"
meas tran low find i(v.xl4.vs) at=19u
set low_fb = "$&low"
meas tran low find i(v.xl6.vs) at=19u
set low_sq = "$&low"
meas tran low find i(v.xl8.vs) at=19u
set low_iref_det = "$&low"
meas tran low find i(v.xl9.vs) at=19u
set low_io1 = "$&low"
meas tran low find i(v.xl11.vs) at=19u
set low_io2 = "$&low"
meas tran low find i(v.xl13.vs) at=19u
set low_io2_det = "$&low"
meas tran low find i(v.xl14.vs) at=19u
set low_ipre1 = "$&low"
meas tran low find i(v.xl15.vs) at=19u
set low_ipre2 = "$&low"
alter vdd dc = 3.6
tran 20n 20u
meas tran high find i(v.xl1.vs) at=19u
let change = 100 * (high / $low_inn - 1)
echo "supply_step_inn_pct = $&change"
meas tran high find i(v.xl3.vs) at=19u
let change = 100 * (high / $low_inv - 1)
echo "supply_step_inv_pct = $&change"
meas tran high find i(v.xl4.vs) at=19u
let change = 100 * (high / $low_fb - 1)
echo "supply_step_fb_pct = $&change"
meas tran high find i(v.xl6.vs) at=19u
let change = 100 * (high / $low_sq - 1)
echo "supply_step_sq_pct = $&change"
meas tran high find i(v.xl8.vs) at=19u
let change = 100 * (high / $low_iref_det - 1)
echo "supply_step_iref_det_pct = $&change"
meas tran high find i(v.xl9.vs) at=19u
let change = 100 * (high / $low_io1 - 1)
echo "supply_step_io1_pct = $&change"
meas tran high find i(v.xl11.vs) at=19u
let change = 100 * (high / $low_io2 - 1)
echo "supply_step_io2_pct = $&change"
meas tran high find i(v.xl13.vs) at=19u
let change = 100 * (high / $low_io2_det - 1)
echo "supply_step_io2_det_pct = $&change"
meas tran high find i(v.xl14.vs) at=19u
let change = 100 * (high / $low_ipre1 - 1)
echo "supply_step_ipre1_pct = $&change"
meas tran high find i(v.xl15.vs) at=19u
let change = 100 * (high / $low_ipre2 - 1)
echo "supply_step_ipre2_pct = $&change"

* TRIM RATIO PER CODE
* The Io2 copy over the current that reaches the IO2 pin at each code, with
* IO2 = 3 uA, 14 us after the supply and EN rise together. An operating
* point is not used, because the supply monitor's latch can stop it and
* ngspice then falls back to a transient one that reads the PWL sources at
* t = 0.
alter iio2 dc = 3u
alter @vdd[pwl] = [ 0 0 1u $&vsup ]
alter @ven[pwl] = [ 0 0 1u $&vsup ]
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  alter vt0 dc = vsup * ($code - 2 * floor($code / 2))
  alter vt1 dc = vsup * (floor($code / 2) - 2 * floor($code / 4))
  alter vt2 dc = vsup * (floor($code / 4) - 2 * floor($code / 8))
  alter vt3 dc = vsup * (floor($code / 8) - 2 * floor($code / 16))
  alter vt4 dc = vsup * floor($code / 16)
  tran 20n 15u
  meas tran copy find i(v.xl11.vs) at=14u
  meas tran pin find i(vio2) at=14u
  let ratio = copy / abs(pin)
  echo "trim_ratio_$code = $&ratio"
end

* TRIM SPAN
* Codes 0 and 31 against the nominal code on every Io2 output, at IO2 = 1, 3
* and 5 uA. The least span on either side is the figure.
set nominal = 13
set below = 100
set above = 100
foreach current 1e-6 3e-6 5e-6
  alter iio2 dc = $current
  alter vt0 dc = vsup * ($nominal - 2 * floor($nominal / 2))
  alter vt1 dc = vsup * (floor($nominal / 2) - 2 * floor($nominal / 4))
  alter vt2 dc = vsup * (floor($nominal / 4) - 2 * floor($nominal / 8))
  alter vt3 dc = vsup * (floor($nominal / 8) - 2 * floor($nominal / 16))
  alter vt4 dc = vsup * floor($nominal / 16)
  tran 20n 15u
  meas tran copy1 find i(v.xl11.vs) at=14u
  meas tran copy2 find i(v.xl12.vs) at=14u
  meas tran copy3 find i(v.xl13.vs) at=14u
  set mid1 = "$&copy1"
  set mid2 = "$&copy2"
  set mid3 = "$&copy3"
  alter vt0 dc = 0
  alter vt1 dc = 0
  alter vt2 dc = 0
  alter vt3 dc = 0
  alter vt4 dc = 0
  tran 20n 15u
  meas tran copy1 find i(v.xl11.vs) at=14u
  meas tran copy2 find i(v.xl12.vs) at=14u
  meas tran copy3 find i(v.xl13.vs) at=14u
  set low1 = "$&copy1"
  set low2 = "$&copy2"
  set low3 = "$&copy3"
  alter vt0 dc = vsup
  alter vt1 dc = vsup
  alter vt2 dc = vsup
  alter vt3 dc = vsup
  alter vt4 dc = vsup
  tran 20n 15u
  meas tran copy1 find i(v.xl11.vs) at=14u
  meas tran copy2 find i(v.xl12.vs) at=14u
  meas tran copy3 find i(v.xl13.vs) at=14u
  let span = 100 * (1 - $low1 / $mid1)
  if span < $below
    set below = "$&span"
  end
  let span = 100 * (1 - $low2 / $mid2)
  if span < $below
    set below = "$&span"
  end
  let span = 100 * (1 - $low3 / $mid3)
  if span < $below
    set below = "$&span"
  end
  let span = 100 * (copy1 / $mid1 - 1)
  if span < $above
    set above = "$&span"
  end
  let span = 100 * (copy2 / $mid2 - 1)
  if span < $above
    set above = "$&span"
  end
  let span = 100 * (copy3 / $mid3 - 1)
  if span < $above
    set above = "$&span"
  end
end
set span = $below
let wider = $below - $above
if wider > 0
  set span = $above
end
echo "trim_span_below_pct = $below"
echo "trim_span_above_pct = $above"
echo "trim_span_pct = $span"
alter iio2 dc = 3u

* SUPPLY MONITOR
* VDD rises from 1.5 to 3.6 V and falls back at 5 mV/us with EN held high.
* ENI follows the monitor, so its edges give the two thresholds.
alter @vdd[pwl] = [ 0 1.5 420u 3.6 840u 1.5 ]
tran 0.1u 840u 0 0.1u
let middle = v(eni) - v(vdd) / 2
meas tran on_v find v(vdd) when middle=0 rise=1
meas tran off_v find v(vdd) when middle=0 fall=1
echo "supply_on_v = $&on_v"
echo "supply_off_v = $&off_v"
.endc
.end
