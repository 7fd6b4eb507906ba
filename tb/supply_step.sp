ARASO frequency and amplitude at 3.0 V and at 3.6 V, one trim code
.include spice/araso.spice
.param range=1
.param io2=3u iref=5u code=13
.param ten=5u toff=1 ton2=2
.param tr1=1 tr2=2
.param fexp=150e3
.csparam tstop={ten + 44/fexp}
* 105 steps a cycle at the nominal frequency, so at least 100 at every corner (K at code 13 lies within 5% of nominal there)
.csparam tmax={1/(105*fexp)}
.include tb/fixture.spice
Xaraso VDD 0 EN RANGE TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 IO2 IREF IOUT_SIN IOUT_COS araso

.options method=gear reltol=1e-4
.control
save v(en) vsin#branch vcos#branch
let freq = vector(2)
let amplitude = vector(2)
let point = 0
foreach supply 3.0 3.6
  alterparam vdd = $supply
  reset
  tran $&tmax $&tstop 0 $&tmax
  meas tran ta when i(vsin)=10u rise=25
  meas tran tb when i(vsin)=10u rise=35
  meas tran top max i(vsin) from=$&ta to=$&tb
  meas tran bottom min i(vsin) from=$&ta to=$&tb
  let freq[point] = 10 / (tb - ta)
  let amplitude[point] = (top - bottom) / 2
  let point = point + 1
end
let freq_30_khz = freq[0] / 1e3
let freq_36_khz = freq[1] / 1e3
let supply_shift_pct = abs(freq[1] - freq[0]) / freq[0] * 100
let amp_shift_pct = abs(amplitude[1] - amplitude[0]) / amplitude[0] * 100
echo "freq_30_khz = $&freq_30_khz"
echo "freq_36_khz = $&freq_36_khz"
echo "supply_shift_pct = $&supply_shift_pct"
echo "amp_shift_pct = $&amp_shift_pct"
.endc
.end
