muldiv block bench: Ip - In against Io2 (INP - INN) / Iz, headroom, pole, supply and offset

* SUPPLIES
Vdd vdd 0 {vdd}
Vddc vddc 0 {vdd}
Vss vss 0 0

* DIFFERENCE INP - INN, SWEPT IN DC, AC FOR THE POLE, AND A 2.5 UA SINE AT 250 KHZ FROM 4 US IN THE TRANSIENT
Vd dn 0 DC 0 AC 1 SIN(0 2.5u 250k 4u)

* ONE POINT: INPUTS THROUGH THE PIN SOURCE IMPEDANCE, OUTPUTS INTO PMOS DIODES
.subckt harness dn vdd vddm vss io2=5u iz=5u cm=8u
Bp vdd sp I = {cm} + v(dn) / 2
Rp vdd sp 50meg
Cp vdd sp 2p
Vmp sp inp 0
Bn vdd sn I = {cm} - v(dn) / 2
Rn vdd sn 50meg
Cn vdd sn 2p
Vmn sn inn 0
Io vdd so DC {io2}
Ro vdd so 50meg
Co vdd so 2p
Vmo so nio2 0
Iz vdd sz DC {iz}
Rz vdd sz 50meg
Cz vdd sz 2p
Vmz sz niz 0
Xmd inp inn nio2 niz outp outn vddm vss muldiv
Vop lp outp 0
Xlp lp lp vdd vdd sg13_hv_pmos w=10u l=4u ng=1 m=1
Clp lp vss 20f
Von ln outn 0
Xln ln ln vdd vdd sg13_hv_pmos w=10u l=4u ng=1 m=1
Cln ln vss 20f
.ends

* IO2 AND IZ GRID AT COMMON MODE 8 UA, IZ 3.5 TO 6.1 UA FOLLOWS THE STATE OVER ITS PEAKS
X1 dn vdd vdd vss harness io2=1u iz=3.5u
X2 dn vdd vdd vss harness io2=1u iz=5u
X3 dn vdd vdd vss harness io2=1u iz=6.1u
X4 dn vdd vdd vss harness io2=5u iz=3.5u
X5 dn vdd vddc vss harness io2=5u iz=5u
X6 dn vdd vdd vss harness io2=5u iz=6.1u
X7 dn vdd vdd vss harness io2=6.6u iz=3.5u
X8 dn vdd vdd vss harness io2=6.6u iz=5u
X9 dn vdd vdd vss harness io2=6.6u iz=6.1u

* COMMON MODE 6 AND 10 UA
X10 dn vdd vdd vss harness io2=1u iz=3.5u cm=6u
X11 dn vdd vdd vss harness io2=1u iz=3.5u cm=10u
X12 dn vdd vdd vss harness io2=6.6u iz=3.5u cm=6u
X13 dn vdd vdd vss harness io2=6.6u iz=3.5u cm=10u

* SUPPLY STEP POINT
X14 dn vdd vdd vss harness io2=3u iz=5u

.options method=gear reltol=1e-4
.control
set num_threads=1
set points = ( 1 2 3 4 5 6 7 8 9 10 11 12 13 )
set grid = ( 1 2 3 4 5 6 7 8 9 )
set nmos = ( mf mzc mip min mio mca mda mdoa mcoa mjap mjao mjan mkap mkan mcb mdb mdob mcob mjbp mjbo mjbn mkbp mkbn )
set pmos = ( mpz mpda mpca mpsa mpdb mpcb mpsb )
set eloopn = ( mea meb mta mtb mla mlb mlia mlib mld )
set eloopp = ( mpea mpeb mpl )

* ngspice takes a dot as part of a variable name, so every suffix after $n is a variable
set mp = ".vmp"
set mn = ".vmn"
set mo = ".vmo"
set mz = ".vmz"
set op = ".vop"
set on = ".von"
set dut = ".xmd.x"
set nvds = ".nsg13_hv_nmos[vds]"
set nvdss = ".nsg13_hv_nmos[vdss]"
set pvds = ".nsg13_hv_pmos[vds]"
set pvdss = ".nsg13_hv_pmos[vdss]"

* TRANSFER
foreach n $points
  save i(v.x$n$mp) i(v.x$n$mn) i(v.x$n$mo) i(v.x$n$mz) i(v.x$n$op) i(v.x$n$on)
end
dc Vd -4u 4u 0.25u
* points 6 to 26 span the signal peaks, INP - INN within 2.5 uA
let emax = 0
let esig = 0
let ecm = 0
let epoint = 0
let summax = 0
let summin = 1
set io2set = ( 1u 1u 1u 5u 5u 5u 6.6u 6.6u 6.6u 1u 1u 6.6u 6.6u )
set izset = ( 3.5u 5u 6.1u 3.5u 5u 6.1u 3.5u 5u 6.1u 3.5u 3.5u 3.5u 3.5u )
foreach n $points
  let io2 = $io2set[$n]
  let iz = $izset[$n]
  let dout = i(v.x$n$op) - i(v.x$n$on)
  let ideal = i(v.x$n$mo) * (i(v.x$n$mp) - i(v.x$n$mn)) / i(v.x$n$mz)
  let e = vecmax(abs(dout - ideal))
  let ep = e / (io2 * 4u / iz)
  let s = i(v.x$n$op) + i(v.x$n$on)
  let g0 = (dout[18] - dout[14]) / 1u / (io2 / iz)
  echo "point $n io2 $&io2 iz $&iz: error $&e A, gain at zero $&g0"
  if $n > 9
    if e > ecm
      let ecm = e
    end
  else
    if e > emax
      let emax = e
    end
    let e = vecmax(abs(dout - ideal)[6,26])
    if e / (io2 * 2.5u / iz) > esig
      let esig = e / (io2 * 2.5u / iz)
    end
    if ep > epoint
      let epoint = ep
    end
    if vecmax(s) > summax
      let summax = vecmax(s)
    end
    if vecmin(s) < summin
      let summin = vecmin(s)
    end
  end
end
let fs = 6.6u * 4u / 3.5u
let transfer_error_pct = 100 * emax / fs
let transfer_error_cm_pct = 100 * ecm / fs
let transfer_error_point_pct = 100 * epoint
let transfer_error_signal_pct = 100 * esig
let outsum_max_ua = summax * 1e6
let outsum_min_ua = summin * 1e6
echo "transfer_error_pct = $&transfer_error_pct"
echo "transfer_error_cm_pct = $&transfer_error_cm_pct"
echo "transfer_error_point_pct = $&transfer_error_point_pct"
echo "transfer_error_signal_pct = $&transfer_error_signal_pct"
echo "outsum_max_ua = $&outsum_max_ua"
echo "outsum_min_ua = $&outsum_min_ua"

* OFFSET AND GAIN FOR THE MISMATCH SAMPLES
* The offset is referred to the input through Iz / Io2, in % of the 2.5 uA state peak,
* because that is the DC shift it leaves on the other state.
dc Vd -2.5u 2.5u 2.5u
let offset_io2_1_na = 1e9 * (i(v.x2$op)[1] - i(v.x2$on)[1])
let offset_io2_5_na = 1e9 * (i(v.x5$op)[1] - i(v.x5$on)[1])
let offset_in_io2_1_pct = 100 * abs(offset_io2_1_na) * 1e-9 * 5 / 2.5u
let offset_in_io2_5_pct = 100 * abs(offset_io2_5_na) * 1e-9 * 1 / 2.5u
let slope = (i(v.x5$op)[2] - i(v.x5$on)[2] - i(v.x5$op)[0] + i(v.x5$on)[0]) / 5u
let gain_error_pct = 100 * abs(slope - 1)
echo "offset_io2_1_na = $&offset_io2_1_na"
echo "offset_io2_5_na = $&offset_io2_5_na"
echo "offset_in_io2_1_pct = $&offset_in_io2_1_pct"
echo "offset_in_io2_5_pct = $&offset_in_io2_5_pct"
echo "gain_error_pct = $&gain_error_pct"

* HEADROOM AT THE SIGNAL PEAKS (|INP - INN| UP TO 2.5 UA) AND OVER THE WIDE SWEEP
* Every device here must be saturated. The E loop is judged on its own as well.
foreach n $grid
  foreach m $nmos $eloopn
    save @n.x$n$dut$m$nvds @n.x$n$dut$m$nvdss
  end
  foreach m $pmos $eloopp
    save @n.x$n$dut$m$pvds @n.x$n$dut$m$pvdss
  end
end
foreach span 2.5e-6 4e-6
  dc Vd -$span $span $span
  let margin = 10
  foreach n $grid
    foreach m $eloopn
      let v = vecmin(@n.x$n$dut$m$nvds - @n.x$n$dut$m$nvdss)
      if v < margin
        let margin = v
        set worst = "x$n $m"
      end
    end
    foreach m $eloopp
      let v = vecmin(abs(@n.x$n$dut$m$pvds) - abs(@n.x$n$dut$m$pvdss))
      if v < margin
        let margin = v
        set worst = "x$n $m"
      end
    end
  end
  echo "least margin of the E loop over +-$span A: $&margin V at $worst"
  let eloop = margin
  foreach n $grid
    foreach m $nmos
      let v = vecmin(@n.x$n$dut$m$nvds - @n.x$n$dut$m$nvdss)
      if v < margin
        let margin = v
        set worst = "x$n $m"
      end
    end
    foreach m $pmos
      let v = vecmin(abs(@n.x$n$dut$m$pvds) - abs(@n.x$n$dut$m$pvdss))
      if v < margin
        let margin = v
        set worst = "x$n $m"
      end
    end
  end
  echo "least margin of every device over +-$span A: $&margin V at $worst"
  if $span < 3e-6
    echo "margin_sat_v = $&margin"
    echo "margin_eloop_v = $&eloop"
  else
    echo "margin_sat_wide_v = $&margin"
    echo "margin_eloop_wide_v = $&eloop"
  end
end

* POLE OF THE SIGNAL PATH
save i(v.x8$op) i(v.x8$on)
ac dec 40 10k 1g
let gain = mag(i(v.x8$op) - i(v.x8$on))
let g0 = gain[0]
let g3 = g0 / sqrt(2)
meas ac f3db when gain=g3 fall=1
let pole_ratio_hi = f3db / 250k
let pole_ratio_lo = f3db / 50k
echo "pole_ratio_hi = $&pole_ratio_hi"
echo "pole_ratio_lo = $&pole_ratio_lo"

* SUPPLY AT IO2 = 5 UA, IZ = 5 UA, AT REST AND OVER FOUR CYCLES OF THE 2.5 UA SINE
* The swing of the E loop's drain node at rest shows any ringing of that loop.
save i(vddc) v(x5.xmd.nea) v(x5.xmd.neb)
tran 10n 20u
let idd = -i(vddc)
meas tran supply_a avg idd from=2u to=4u
meas tran supply_signal_a avg idd from=4u to=20u
meas tran nea_max max v(x5.xmd.nea) from=2u to=4u
meas tran nea_min min v(x5.xmd.nea) from=2u to=4u
meas tran neb_max max v(x5.xmd.neb) from=2u to=4u
meas tran neb_min min v(x5.xmd.neb) from=2u to=4u
let supply_ua = supply_a * 1e6
let supply_signal_ua = supply_signal_a * 1e6
let eloop_rest_swing_mv = 1e3 * max(nea_max - nea_min, neb_max - neb_min)
echo "supply_ua = $&supply_ua"
echo "supply_signal_ua = $&supply_signal_ua"
echo "eloop_rest_swing_mv = $&eloop_rest_swing_mv"

* SUPPLY STEP 3.0 TO 3.6 V AT IO2 = 3 UA, IZ = 5 UA
save i(v.x14$op) i(v.x14$on)
alter Vdd dc = 3.0
alter Vddc dc = 3.0
dc Vd -2u 2u 2u
let glow = (i(v.x14$op)[2] - i(v.x14$on)[2] - i(v.x14$op)[0] + i(v.x14$on)[0]) / 4u
let olow = i(v.x14$op)[1] - i(v.x14$on)[1]
set glow = "$&glow"
set olow = "$&olow"
alter Vdd dc = 3.6
alter Vddc dc = 3.6
dc Vd -2u 2u 2u
let ghigh = (i(v.x14$op)[2] - i(v.x14$on)[2] - i(v.x14$op)[0] + i(v.x14$on)[0]) / 4u
let ohigh = i(v.x14$op)[1] - i(v.x14$on)[1]
let glow = $glow
let olow = $olow
let vdd_gain_change_pct = 100 * (ghigh / glow - 1)
let vdd_offset_change_na = 1e9 * (ohigh - olow)
echo "vdd_gain_change_pct = $&vdd_gain_change_pct"
echo "vdd_offset_change_na = $&vdd_offset_change_na"
.endc
.end
