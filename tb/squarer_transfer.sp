squarer transfer, margin, pole and supply
.param ib=5u iref=5u

* SUPPLIES
vdd vdd 0 {vdd}
vsrc vsrc 0 {vdd}

* PIN SOURCES
* Each source has 50 Mohm and 2 pF; the 0 V meters record the current the pin really sinks.
iin vsrc nin dc {ib} ac 0
rin vsrc nin 50meg
cin vsrc nin 2p
vmin nin in 0
iib vsrc nib dc {ib/4}
rib vsrc nib 50meg
cib vsrc nib 2p
vmib nib ibp 0
iref vsrc nref dc {iref/2}
rref vsrc nref 50meg
cref vsrc nref 2p
vmref nref irefp 0

* LOAD
* The summing node of ampdet sits at Vref, 1.38 to 1.43 V over the corners, behind Rp.
vload vl 0 1.4
rload out vl 37k
cload out 0 50f

xdut in ibp irefp out vdd 0 squarer
.options method=gear reltol=1e-4

.control
set num_threads=1
save all @n.xdut.xm2a.nsg13_hv_nmos[vds] @n.xdut.xm2a.nsg13_hv_nmos[vdss]
+ @n.xdut.xm4.nsg13_hv_nmos[vds] @n.xdut.xm4.nsg13_hv_nmos[vdss]
+ @n.xdut.xm5a.nsg13_hv_nmos[vds] @n.xdut.xm5a.nsg13_hv_nmos[vdss]
+ @n.xdut.xm6a.nsg13_hv_nmos[vds] @n.xdut.xm6a.nsg13_hv_nmos[vdss]
+ @n.xdut.xm7a.nsg13_hv_nmos[vds] @n.xdut.xm7a.nsg13_hv_nmos[vdss]
+ @n.xdut.xm8a.nsg13_hv_nmos[vds] @n.xdut.xm8a.nsg13_hv_nmos[vdss]
+ @n.xdut.xm10.nsg13_hv_pmos[vds] @n.xdut.xm10.nsg13_hv_pmos[vdss]
+ @n.xdut.xm11.nsg13_hv_pmos[vds] @n.xdut.xm11.nsg13_hv_pmos[vdss]
+ @n.xdut.xm14.nsg13_hv_pmos[vds] @n.xdut.xm14.nsg13_hv_pmos[vdss]

* TRANSFER
* The sweep source is stepped so that the pin current covers i = -5 to +5 uA.
dc iin -0.05u 9.95u 0.125u
let i_in = i(vmin)
let i_b = i(vmib)
let i_ref = i(vmref)
let sig = i_in - 4 * i_b
let iout = (v(out) - v(vl)) / 37k
let ideal = sig * sig / (10 * i_ref)
let err = abs(iout - ideal)
let window = (sig ge -5.001e-6) * (sig le 5.001e-6)
let werr = err * window
let transfer_error_pct = 100 * vecmax(werr) / 1e-6
echo "transfer_error_pct = $&transfer_error_pct"

* Set amplitude and zero
let setw = (abs(abs(sig) - 2.5e-6) le 0.07e-6)
let zerow = (abs(sig) le 0.07e-6)
let set_err = 100 * vecmax(err * setw) / 0.25e-6
let zero_na = 1e9 * vecmax(err * zerow)
echo "set_error_pct = $&set_err"
echo "zero_offset_na = $&zero_na"

* MARGIN
* Judged over the start-up peaks, |i| up to 3.5 uA.
let sw = (sig ge -3.501e-6) * (sig le 3.501e-6)
let big = 10 * (1 - sw)
let m2 = @n.xdut.xm2a.nsg13_hv_nmos[vds] - @n.xdut.xm2a.nsg13_hv_nmos[vdss] + big
let m4 = @n.xdut.xm4.nsg13_hv_nmos[vds] - @n.xdut.xm4.nsg13_hv_nmos[vdss] + big
let m5 = @n.xdut.xm5a.nsg13_hv_nmos[vds] - @n.xdut.xm5a.nsg13_hv_nmos[vdss] + big
let m6 = @n.xdut.xm6a.nsg13_hv_nmos[vds] - @n.xdut.xm6a.nsg13_hv_nmos[vdss] + big
let m7 = @n.xdut.xm7a.nsg13_hv_nmos[vds] - @n.xdut.xm7a.nsg13_hv_nmos[vdss] + big
let m8 = @n.xdut.xm8a.nsg13_hv_nmos[vds] - @n.xdut.xm8a.nsg13_hv_nmos[vdss] + big
let m10 = abs(@n.xdut.xm10.nsg13_hv_pmos[vds]) - abs(@n.xdut.xm10.nsg13_hv_pmos[vdss]) + big
let m11 = abs(@n.xdut.xm11.nsg13_hv_pmos[vds]) - abs(@n.xdut.xm11.nsg13_hv_pmos[vdss]) + big
let m14 = abs(@n.xdut.xm14.nsg13_hv_pmos[vds]) - abs(@n.xdut.xm14.nsg13_hv_pmos[vdss]) + big
let margin_v = vecmin(m2)
foreach dev m4 m5 m6 m7 m8 m10 m11 m14
  let mm = vecmin($dev)
  if mm < margin_v
    let margin_v = mm
  end
end
echo "margin_v = $&margin_v"

* POLE
* Biased at i = +2.5 uA.
alter iin dc = 7.45u
alter iin ac = 1
ac dec 40 1k 1g
let h = abs((v(out) - v(vl)) / 37k)
let h0 = h[0]
meas ac fpole when h = h0*0.7071 fall=1
let pole_src_ratio_hi = fpole / 250k
echo "pole_src_ratio_hi = $&pole_src_ratio_hi"

* Inside the oscillator IN is driven by an on-chip copy, so the 2 pF is replaced by 50 fF.
alter cin c = 50f
ac dec 40 1k 1g
let h = abs((v(out) - v(vl)) / 37k)
let h0 = h[0]
meas ac fcell when h = h0*0.7071 fall=1
let pole_ratio_hi = fcell / 250k
let pole_ratio_lo = fcell / 50k
echo "pole_ratio_hi = $&pole_ratio_hi"
echo "pole_ratio_lo = $&pole_ratio_lo"
alter cin c = 2p

* SUPPLY
alter iin dc = 4.95u
alter iin ac = 0
tran 0.1u 20u
meas tran ivdd avg i(vdd) from=10u to=20u
let supply_ua = abs(ivdd) * 1e6
echo "supply_ua = $&supply_ua"
.endc
.end
