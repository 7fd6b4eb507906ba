ARASO tuning over three IO2 points in one range
.include spice/araso.spice
.param io2=1u iref=5u code=13
.param ten=5u toff=1 ton2=2
.param kexp={(10e3 + 40e3*range)/1u}
.csparam kexp={kexp}
.csparam ten={ten}
.param tr1=1 tr2=2
.include tb/fixture.spice
Xaraso VDD 0 EN RANGE TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 IO2 IREF IOUT_SIN IOUT_COS araso

.options method=gear reltol=1e-4
.control
save v(en) vsin#branch vcos#branch viref#branch vio2#branch
set wr_singlescale
set wr_vecnames
let point = 0
foreach current 1e-6 3e-6 5e-6
  let point = point + 1
  let fexp = kexp * $current
  let tstop = ten + 45 / fexp
  let tmax = 1 / (150 * fexp)
  set name = "tuning_{$&point}.dat"
  alter iio2 dc = $current
  tran $&tmax $&tstop 0 $&tmax
  wrdata $name v(en) i(vsin) i(vcos) i(viref) i(vio2)
  setplot const
end
.endc
.end
