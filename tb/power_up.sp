ARASO power-up with EN tied high through its pin resistor
.include spice/araso.spice
.param io2=5u iref=5u code=13
* supply ramp; the slow-ramp rows set their own
.param tramp=1u
.param fexp={50e3 + 200e3*range}
.param tstop={tramp + 50/fexp}
* 105 steps a cycle at the nominal frequency, so at least 100 at every corner (K at code 13 lies within 5% of nominal there)
.param tmax={1/(105*fexp)}
.csparam tstop={tstop}
.csparam tmax={tmax}
.csparam tramp={tramp}

* SUPPLY, RAMPED FROM ZERO
Vdd VDD 0 pwl(0 0 {tramp} {vdd})

* CURRENT INPUTS, 50 MOHM AND 2 PF SOURCE IMPEDANCE
Viref VDD nref 0
Iiref nref IREF {iref}
Rref nref IREF 50Meg
Cref nref IREF 2p
Vio2 VDD nio2 0
Iio2 nio2 IO2 {io2}
Rio2 nio2 IO2 50Meg
Cio2 nio2 IO2 2p

* CMOS PINS THROUGH 1 KOHM
* EN is strapped to the supply, so it follows the ramp. RANGE and TRIM ramp
* with it, as pins tied to the supply would.
Ren VDD EN 1k
Vrange nrange 0 pwl(0 0 {tramp} {vdd*range})
Rrange nrange RANGE 1k
Vt0 nt0 0 pwl(0 0 {tramp} {vdd*(code-2*floor(code/2))})
Vt1 nt1 0 pwl(0 0 {tramp} {vdd*(floor(code/2)-2*floor(code/4))})
Vt2 nt2 0 pwl(0 0 {tramp} {vdd*(floor(code/4)-2*floor(code/8))})
Vt3 nt3 0 pwl(0 0 {tramp} {vdd*(floor(code/8)-2*floor(code/16))})
Vt4 nt4 0 pwl(0 0 {tramp} {vdd*floor(code/16)})
Rt0 nt0 TRIM0 1k
Rt1 nt1 TRIM1 1k
Rt2 nt2 TRIM2 1k
Rt3 nt3 TRIM3 1k
Rt4 nt4 TRIM4 1k

* ELECTRODE DRIVER INPUT MIRRORS
Vsin IOUT_SIN lsin 0
XMsin lsin lsin 0 0 sg13_hv_nmos w=4u l=2u ng=1 m=1
Csin lsin 0 0.2p
Vcos IOUT_COS lcos 0
XMcos lcos lcos 0 0 sg13_hv_nmos w=4u l=2u ng=1 m=1
Ccos lcos 0 0.2p

Xaraso VDD 0 EN RANGE TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 IO2 IREF IOUT_SIN IOUT_COS araso

.options method=gear reltol=1e-4
.control
save v(en) v(xaraso.xcore.rel) vsin#branch vcos#branch viref#branch vio2#branch
tran $&tmax $&tstop 0 $&tmax
meas tran rel_t when v(xaraso.xcore.rel)=1.5 rise=1
let release_us = (rel_t - tramp) * 1e6
echo "release_us = $&release_us"

* output currents at the release, the preset states
meas tran sin_rel find i(vsin) at=rel_t
meas tran cos_rel find i(vcos) at=rel_t
let preset_sin_ua = abs(sin_rel) * 1e6
let preset_cos_ua = abs(cos_rel) * 1e6
echo "preset_sin_ua = $&preset_sin_ua"
echo "preset_cos_ua = $&preset_cos_ua"

* ramp end to 90% of each preset, and the IREF pin current at the release
let sin_near = 0.9 * sin_rel
let cos_near = 0.9 * cos_rel
meas tran sin_t when i(vsin)=$&sin_near cross=1
meas tran cos_t when i(vcos)=$&cos_near cross=1
meas tran iref_rel find i(viref) at=rel_t
let preset_sin_us = (sin_t - tramp) * 1e6
let preset_cos_us = (cos_t - tramp) * 1e6
let iref_ua = abs(iref_rel) * 1e6
echo "preset_sin_us = $&preset_sin_us"
echo "preset_cos_us = $&preset_cos_us"
echo "iref_ua = $&iref_ua"
set wr_singlescale
set wr_vecnames
wrdata power_up.dat v(en) i(vsin) i(vcos) i(viref) i(vio2)
.endc
.end
