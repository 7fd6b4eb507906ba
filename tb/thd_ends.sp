ARASO THD at both ends of one range, IO2 set from one short frequency run
.include spice/araso.spice
.param io2=3u iref=5u code=13
.param ten=5u toff=1 ton2=2
.param fmid={30e3 + 120e3*range}
.param fbottom={10e3 + 40e3*range}
.param ftop={50e3 + 200e3*range}
.csparam fmid={fmid}
.csparam fbottom={fbottom}
.csparam ftop={ftop}
.csparam ten={ten}
* K spreads by about +40% and -30% over the corners and crossings, so the
* short run takes its step from 1.4 fmid and reads cycles 8 to 14, which
* the slow-hot crossing reaches in the high range (19.6 cycles at 0.7 fmid,
* of which the release takes about 4).
.csparam tshort={ten + 28/fmid}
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
meas tran t8 when i(vsin)=10u rise=8
meas tran t14 when i(vsin)=10u rise=14
let fshort = 6 / (t14 - t8)

* The end runs take their step from the target with 5% to spare, because
* the line through one point lands a few percent off.
let io2top = 3u * ftop / fshort
let io2bottom = 3u * fbottom / fshort
let tmaxtop = 1 / (150 * 1.05 * ftop)
let tmaxbottom = 1 / (150 * 1.05 * fbottom)
let tstoptop = ten + 36 / ftop
let tstopbottom = ten + 36 / fbottom
echo "short-run frequency $&fshort Hz, IO2 set to $&io2top A and $&io2bottom A"
set io2top = $&io2top
set io2bottom = $&io2bottom
set tmaxtop = $&tmaxtop
set tmaxbottom = $&tmaxbottom
set tstoptop = $&tstoptop
set tstopbottom = $&tstopbottom

* TOP OF THE RANGE
* An end that lands more than 3% off its target is run once more with IO2
* scaled by its own frequency. The landing is read over cycles 16 to 24,
* because the presets take up to 10 cycles at the top of the high range.
* Each end runs 36 cycles, so the 15 judged cycles at the end of the run
* start at cycle 21, past a start-up of up to 13 cycles.
alter iio2 dc = $io2top
tran $tmaxtop $tstoptop 0 $tmaxtop
meas tran t16 when i(vsin)=10u rise=16
meas tran t24 when i(vsin)=10u rise=24
let land = 8 / (t24 - t16) / ftop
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
meas tran t16 when i(vsin)=10u rise=16
meas tran t24 when i(vsin)=10u rise=24
let land = 8 / (t24 - t16) / fbottom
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
