ARASO THD at both ends of one range, IO2 set from one short frequency run
.include spice/araso.spice
.param io2=3u iref=5u code=12
.param ten=5u toff=1 ton2=2
.param fmid={30e3 + 120e3*range}
.param fbottom={10e3 + 40e3*range}
.param ftop={50e3 + 200e3*range}
.csparam fmid={fmid}
.csparam fbottom={fbottom}
.csparam ftop={ftop}
.csparam ten={ten}
* K spreads by about +40% and -30% over the corners and crossings, so the
* short run takes its step from 1.4 fmid and reads cycles 12 to 20, which
* the slow-hot crossing reaches in the high range.
.csparam tshort={ten + 40/fmid}
.csparam tmaxmid={1/(150*1.4*fmid)}
.param tr1=1 tr2=2
.include tb/fixture.spice
Xaraso VDD 0 EN RANGE TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 IO2 IREF IOUT_SIN IOUT_COS araso

.options method=gear reltol=1e-4
.control
save v(en) v(range) vsin#branch vcos#branch viref#branch vio2#branch
set wr_singlescale
set wr_vecnames

* SHORT RUN AT IO2 = 3 UA
tran $&tmaxmid $&tshort 0 $&tmaxmid
meas tran t12 when i(vsin)=10u rise=12
meas tran t20 when i(vsin)=10u rise=20
let fshort = 8 / (t20 - t12)

* The end runs take their step from the target with 5% to spare, because
* the line through one point lands a few percent off.
let io2top = 3u * ftop / fshort
let io2bottom = 3u * fbottom / fshort
let tmaxtop = 1 / (150 * 1.05 * ftop)
let tmaxbottom = 1 / (150 * 1.05 * fbottom)
let tstoptop = ten + 45 / ftop
let tstopbottom = ten + 45 / fbottom
echo "short-run frequency $&fshort Hz, IO2 set to $&io2top A and $&io2bottom A"
set io2top = $&io2top
set io2bottom = $&io2bottom
set tmaxtop = $&tmaxtop
set tmaxbottom = $&tmaxbottom
set tstoptop = $&tstoptop
set tstopbottom = $&tstopbottom

* TOP OF THE RANGE
* An end that lands more than 3% off its target is run once more with IO2
* scaled by its own frequency. The landing is read over cycles 24 to 32,
* because the presets take up to 10 cycles at the top of the high range.
alter iio2 dc = $io2top
tran $tmaxtop $tstoptop 0 $tmaxtop
meas tran t24 when i(vsin)=10u rise=24
meas tran t32 when i(vsin)=10u rise=32
let land = 8 / (t32 - t24) / ftop
if abs(land - 1) > 0.03
  let io2top = $io2top / land
  set io2top = $&io2top
  echo "top landed at $&land of its target, IO2 set to $io2top A"
  alter iio2 dc = $io2top
  tran $tmaxtop $tstoptop 0 $tmaxtop
end
wrdata thd_ends_top.dat v(en) v(range) i(vsin) i(vcos) i(viref) i(vio2)

* BOTTOM OF THE RANGE
alter iio2 dc = $io2bottom
tran $tmaxbottom $tstopbottom 0 $tmaxbottom
meas tran t24 when i(vsin)=10u rise=24
meas tran t32 when i(vsin)=10u rise=32
let land = 8 / (t32 - t24) / fbottom
if abs(land - 1) > 0.03
  let io2bottom = $io2bottom / land
  set io2bottom = $&io2bottom
  echo "bottom landed at $&land of its target, IO2 set to $io2bottom A"
  alter iio2 dc = $io2bottom
  tran $tmaxbottom $tstopbottom 0 $tmaxbottom
end
wrdata thd_ends_bottom.dat v(en) v(range) i(vsin) i(vcos) i(viref) i(vio2)
.endc
.end
