sqrt_cell block bench: Iz against sqrt(Io1 I), headroom, pole, supply and supply step

* SUPPLIES
Vdd vdd 0 {vdd}
Vddc vddc 0 {vdd}
Vss vss 0 0

* BIAS AND STATE INPUTS, THE STATE SWEPT IN DC AND A 2.5 UA SINE FROM 4 US IN THE TRANSIENT
Ii vdd ni DC 5u AC 1 SIN(5u 2.5u 250k 4u)
Ri vdd ni 50meg
Ci vdd ni 2p
Vmi ni in_i 0
Io vdd no DC 5u
Ro vdd no 50meg
Co vdd no 2p
Vmo no in_o 0

Xdut in_i in_o iz vddc vss sqrt_cell

* LOAD: IZ INPUT OF MULDIV
Vmz iz nz 0
Xload nz nz vss vss sg13_hv_nmos w=0.69u l=6.7u ng=1 m=1
Cload nz vss 20f

.options method=gear reltol=1e-4
.control
set num_threads=1

* TRANSFER
save i(vmi) i(vmo) i(vmz)
dc Ii 1.25u 10u 0.05u
let ii = i(vmi)
let io = i(vmo)
let iz = i(vmz)
let ideal = sqrt(io * ii)
let err = abs(iz - ideal)
let full = sqrt(5u * 7.5u)
let inrange = (ii ge 2.49u) & (ii le 7.51u)
let err_in = err * inrange
let transfer_error_pct = 100 * vecmax(err_in) / full
let transfer_error_wide_pct = 100 * vecmax(err) / sqrt(5u * 10u)
echo "transfer_error_pct = $&transfer_error_pct"
echo "transfer_error_wide_pct = $&transfer_error_wide_pct"
meas dc iz_at_2u5 find iz when ii=2.5u
meas dc iz_at_5u find iz when ii=5u
meas dc iz_at_7u5 find iz when ii=7.5u

* HEADROOM AT THE SIGNAL PEAKS
save @n.xdut.xm1.nsg13_hv_nmos[vds] @n.xdut.xm1.nsg13_hv_nmos[vdss]
save @n.xdut.xm2.nsg13_hv_nmos[vds] @n.xdut.xm2.nsg13_hv_nmos[vdss]
save @n.xdut.xm3.nsg13_hv_nmos[vds] @n.xdut.xm3.nsg13_hv_nmos[vdss]
save @n.xdut.xm4.nsg13_hv_nmos[vds] @n.xdut.xm4.nsg13_hv_nmos[vdss]
save @n.xdut.xmi.nsg13_hv_nmos[vds] @n.xdut.xmi.nsg13_hv_nmos[vdss]
save @n.xdut.xmit.nsg13_hv_nmos[vds] @n.xdut.xmit.nsg13_hv_nmos[vdss]
save @n.xdut.xmc.nsg13_hv_nmos[vds] @n.xdut.xmc.nsg13_hv_nmos[vdss]
save @n.xdut.xmct.nsg13_hv_nmos[vds] @n.xdut.xmct.nsg13_hv_nmos[vdss]
save @n.xdut.xmo1.nsg13_hv_nmos[vds] @n.xdut.xmo1.nsg13_hv_nmos[vdss]
save @n.xdut.xmoi.nsg13_hv_nmos[vds] @n.xdut.xmoi.nsg13_hv_nmos[vdss]
save @n.xdut.xmp1.nsg13_hv_pmos[vds] @n.xdut.xmp1.nsg13_hv_pmos[vdss]
save @n.xdut.xmp2.nsg13_hv_pmos[vds] @n.xdut.xmp2.nsg13_hv_pmos[vdss]
save @n.xdut.xmp3.nsg13_hv_pmos[vds] @n.xdut.xmp3.nsg13_hv_pmos[vdss]
save @n.xdut.xmp4.nsg13_hv_pmos[vds] @n.xdut.xmp4.nsg13_hv_pmos[vdss]
dc Ii 2.5u 7.5u 5u
let m_m1 = vecmin(@n.xdut.xm1.nsg13_hv_nmos[vds] - @n.xdut.xm1.nsg13_hv_nmos[vdss])
let m_m2 = vecmin(@n.xdut.xm2.nsg13_hv_nmos[vds] - @n.xdut.xm2.nsg13_hv_nmos[vdss])
let m_m3 = vecmin(@n.xdut.xm3.nsg13_hv_nmos[vds] - @n.xdut.xm3.nsg13_hv_nmos[vdss])
let m_m4 = vecmin(@n.xdut.xm4.nsg13_hv_nmos[vds] - @n.xdut.xm4.nsg13_hv_nmos[vdss])
let m_mi = vecmin(@n.xdut.xmi.nsg13_hv_nmos[vds] - @n.xdut.xmi.nsg13_hv_nmos[vdss])
let m_mit = vecmin(@n.xdut.xmit.nsg13_hv_nmos[vds] - @n.xdut.xmit.nsg13_hv_nmos[vdss])
let m_mc = vecmin(@n.xdut.xmc.nsg13_hv_nmos[vds] - @n.xdut.xmc.nsg13_hv_nmos[vdss])
let m_mct = vecmin(@n.xdut.xmct.nsg13_hv_nmos[vds] - @n.xdut.xmct.nsg13_hv_nmos[vdss])
let m_mo1 = vecmin(@n.xdut.xmo1.nsg13_hv_nmos[vds] - @n.xdut.xmo1.nsg13_hv_nmos[vdss])
let m_moi = vecmin(@n.xdut.xmoi.nsg13_hv_nmos[vds] - @n.xdut.xmoi.nsg13_hv_nmos[vdss])
let m_mp1 = vecmin(abs(@n.xdut.xmp1.nsg13_hv_pmos[vds]) - abs(@n.xdut.xmp1.nsg13_hv_pmos[vdss]))
let m_mp2 = vecmin(abs(@n.xdut.xmp2.nsg13_hv_pmos[vds]) - abs(@n.xdut.xmp2.nsg13_hv_pmos[vdss]))
let m_mp3 = vecmin(abs(@n.xdut.xmp3.nsg13_hv_pmos[vds]) - abs(@n.xdut.xmp3.nsg13_hv_pmos[vdss]))
let m_mp4 = vecmin(abs(@n.xdut.xmp4.nsg13_hv_pmos[vds]) - abs(@n.xdut.xmp4.nsg13_hv_pmos[vdss]))
let margin_v = m_m1
if m_m2 < margin_v
  let margin_v = m_m2
end
if m_m3 < margin_v
  let margin_v = m_m3
end
if m_m4 < margin_v
  let margin_v = m_m4
end
if m_mi < margin_v
  let margin_v = m_mi
end
if m_mit < margin_v
  let margin_v = m_mit
end
if m_mc < margin_v
  let margin_v = m_mc
end
if m_mct < margin_v
  let margin_v = m_mct
end
if m_mo1 < margin_v
  let margin_v = m_mo1
end
if m_moi < margin_v
  let margin_v = m_moi
end
if m_mp1 < margin_v
  let margin_v = m_mp1
end
if m_mp2 < margin_v
  let margin_v = m_mp2
end
if m_mp3 < margin_v
  let margin_v = m_mp3
end
if m_mp4 < margin_v
  let margin_v = m_mp4
end
echo "margin_v = $&margin_v"
print m_m1 m_m2 m_m3 m_m4 m_mi m_mit m_mc m_mct m_mo1 m_moi m_mp1 m_mp2 m_mp3 m_mp4

* POLE OF THE STATE PATH
save i(vmz)
ac dec 50 10k 1g
let gain = mag(i(vmz))
let g0 = gain[0]
let g3 = g0 / sqrt(2)
meas ac f3db when gain=g3 fall=1
let pole_ratio_hi = f3db / 250k
let pole_ratio_lo = f3db / 50k
echo "pole_ratio_hi = $&pole_ratio_hi"
echo "pole_ratio_lo = $&pole_ratio_lo"

* SUPPLY AT REST AND OVER FOUR CYCLES OF THE STATE
save i(vddc)
tran 10n 20u
let idd = -i(vddc)
meas tran supply_a avg idd from=2u to=4u
meas tran supply_signal_a avg idd from=4u to=20u
let supply_ua = supply_a * 1e6
let supply_signal_ua = supply_signal_a * 1e6
echo "supply_ua = $&supply_ua"
echo "supply_signal_ua = $&supply_signal_ua"

* SUPPLY STEP 3.0 TO 3.6 V AT I = 5 UA
save i(vmz)
alter Vdd dc = 3.0
alter Vddc dc = 3.0
op
let izl = i(vmz)
set izlow = "$&izl"
alter Vdd dc = 3.6
alter Vddc dc = 3.6
op
let izlow = $izlow
let vdd_iz_change_pct = 100 * (i(vmz) / izlow - 1)
echo "vdd_iz_change_pct = $&vdd_iz_change_pct"
.endc
.end
