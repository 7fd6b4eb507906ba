integrator block bench: K against Io2 and range, excess phase and supply
* Sparse in both configurations. Under KLU the low-range points landed in the
* latch described below from these nodesets (ss_cold, state devices 2 um long
* as in F1), and with Sparse they ran.
.options method=gear reltol=1e-4 sparse
.param io2=5u rng=1 target=10u

Vdd vdd 0 {vdd}
Vss vss 0 0
Vcell vdd vddc 0

* BIAS INPUTS, 50 MOHM AND 2 PF SOURCES
Iio1 vdd io1 5u
Rio1 vdd io1 50meg
Cio1 vdd io1 2p
Vmio1 io1 io1m 0
Iio2 vdd io2 {io2}
Rio2 vdd io2 50meg
Cio2 vdd io2 2p
Vmio2 io2 io2m 0
Ipre vdd pre 6.25u
Rpre vdd pre 50meg
Cpre vdd pre 2p
Vrel rel 0 {vdd}
Vrng rngs 0 {vdd*rng}
Rrng rngs rng 1k

* SIGNAL INPUTS
* INP carries the test current. A servo through a 1 Hz low-pass holds the
* pin current at target for the operating point and leaves the integrator
* open above a few hertz.
Iinp vdd inp DC 5u AC 1
Rinp vdd inp 50meg
Cinp vdd inp 30f
Bservo vdd inn I = max(5u + v(filtered) - target, 0)
Rinn vdd inn 50meg
Cinn vdd inn 30f
Bsense sensed 0 V = i(vpin)
Rservo sensed filtered 1k
Cservo filtered 0 160u

Xdut inp inn io1m io2m pre rel rng vddc next fb det pin vddc vss integrator

* The extracted cell, one device a finger, can latch at the operating point
* with the state off (Iz and the pin current at zero, VG at VDD), or settle
* with the servo clamped at zero. The servo sinks no current, and every
* operating point starts near the running state of the cell at IO2 = 1 uA:
* the bench's own nodes, the cell's labelled nets, and the inner nets of the
* square-root cell and the multiplier/divider that do not follow the supply,
* under both their names (x1_v2 extracted, x1.v2 in the schematic). ngspice
* ignores the name that the netlist lacks with a warning, but an expression
* after such a name is a syntax error, so those values are plain numbers, and
* the inner nets that hang from VDD (ND, NZ, NDA) are left out: at tt values
* they kept ss_cold latched. With VG and the bank alone, the 1 uA point of
* range 0 latched at tt and ss_cold once the multiplier's matched sets were
* drawn as interleaved units, although a DC sweep of IO2 from 5 uA walks
* through the running state there without a break.
.param ns_vg={vdd-1.03} ns_bank={vdd-1.03} ns_vch={vdd-1.03} ns_mdn={vdd-0.78} ns_vpre={vdd-1.09}
+ ns_iz=1.81 ns_isq=0.63 ns_io2=0.56
.nodeset v(xdut.vg)={ns_vg} v(xdut.bank)={ns_bank} v(xdut.vch)={ns_vch}
+ v(xdut.mdn)={ns_mdn} v(xdut.vpre)={ns_vpre} v(xdut.iz)={ns_iz} v(xdut.isq)={ns_isq}
+ v(xdut.rngn)={vdd} v(xdut.reln)=0
+ v(filtered)={target} v(sensed)={target} v(inp)=0.653 v(inn)=0.652 v(io1)=1.13 v(io1m)=1.13
+ v(io2)={ns_io2} v(io2m)={ns_io2} v(pre)=0.96 v(next)=0.652 v(fb)=0.914 v(det)=0.914 v(pin)=0.918 v(pinl)=0.918
* inner nets as extracted
.nodeset v(xdut.x1_v2)=1.13 v(xdut.x1_x)=0.30 v(xdut.x1_nc)=0.65
+ v(xdut.x2_vca)=1.30 v(xdut.x2_vcb)=1.29 v(xdut.x2_nea)=1.75 v(xdut.x2_neb)=1.79
+ v(xdut.x2_xa)=0.49 v(xdut.x2_xb)=0.48 v(xdut.x2_ja)=0.93 v(xdut.x2_jb)=0.93 v(xdut.x2_ka)=0.93 v(xdut.x2_kb)=0.93
+ v(xdut.x2_ga)=0.76 v(xdut.x2_gb)=0.76 v(xdut.x2_ld)=0.79
* inner nets in the schematic
.nodeset v(xdut.x1.v2)=1.13 v(xdut.x1.x)=0.30 v(xdut.x1.nc)=0.65
+ v(xdut.x2.vca)=1.30 v(xdut.x2.vcb)=1.29 v(xdut.x2.nea)=1.75 v(xdut.x2.neb)=1.79
+ v(xdut.x2.xa)=0.49 v(xdut.x2.xb)=0.48 v(xdut.x2.ja)=0.93 v(xdut.x2.jb)=0.93 v(xdut.x2.ka)=0.93 v(xdut.x2.kb)=0.93
+ v(xdut.x2.ga)=0.76 v(xdut.x2.gb)=0.76 v(xdut.x2.ld)=0.79

* LOADS: NEXT MULDIV INPUT, FBMUL AND SQUARER INPUTS, ELECTRODE MIRROR
Xnext next next vss vss sg13_hv_nmos w=40u l=4u ng=4 m=1
Cnext next vss 30f
Xfb fb fb vss vss sg13_hv_nmos w=4u l=4u ng=1 m=1
Cfb fb vss 20f
Xdet det det vss vss sg13_hv_nmos w=4u l=4u ng=1 m=1
Cdet det vss 30f
Vpin pin pinl 0
Xpin pinl pinl vss vss sg13_hv_nmos w=4u l=2u ng=1 m=1
Cpin pinl vss 0.2p

.control
set num_threads=1

* K AND EXCESS PHASE AT THE TOP OF EACH RANGE, IO2 DEPENDENCE IN THE LOW RANGE
* H = i(pin)/i(inp) = 2 K / (j w) well above the servo, with the 2:1 pin copy.
* K is taken from H at the point's own oscillation frequency, where the
* cell's parasitic poles act as in the loop, and is per uA of the current
* that reaches the IO2 port, which the 50 Mohm source resistor raises by up
* to 5% over the source's own value.
* Each point is solved from the nodesets above, and one that latches is
* solved again (see below). The extracted cell finds no operating point in
* the high range at IO2 = 1 uA (it latches with the state off), so the Io2
* dependence of K is taken in the low range, where the same
* multiplier/divider sees the same Io2.
foreach range 1 0
  alterparam rng = $range
  if $range = 1
    set currents = ( 5e-6 )
  else
    set currents = ( 5e-6 3e-6 1e-6 )
  end
  foreach current $currents
    alterparam io2 = $current
    * The running state holds the pin at the servo's target and passes the
    * input to the pin; the latched one leaves both near zero. The op and the
    * ac analysis each solve the operating point from the nodesets, and either
    * can land in the latch. A point whose ac analysis latched is solved again,
    * first from the state of the last op that ran, then from the nodesets as
    * written; if all three tries latch, its K is no number and the figures
    * below are not printed, so the bench fails. The retries start the IO2 pin
    * at its voltage in the last op, which its input diode sets in the latch
    * as well. At ss_cold the point of range 1 latched from 0.56 V and ran from
    * the 0.74 V of its own latched op.
    let running = 0
    let attempt = 0
    repeat 3
      if attempt > 0
        alterparam ns_io2 = $seen_io2
      end
      if attempt = 1
        if $?start_vg
          echo "range $range io2 $current: latched, solved again from the last running point"
          alterparam ns_vg = $start_vg
          alterparam ns_bank = $start_bank
          alterparam ns_vch = $start_vch
          alterparam ns_mdn = $start_mdn
          alterparam ns_vpre = $start_vpre
          alterparam ns_iz = $start_iz
          alterparam ns_isq = $start_isq
        else
          echo "range $range io2 $current: latched, solved again with the IO2 pin as in that op"
        end
      end
      if attempt = 2
        echo "range $range io2 $current: latched, solved again from the nodesets as written"
        alterparam ns_vg = $vg_written
        alterparam ns_bank = $vg_written
        alterparam ns_vch = $vg_written
        alterparam ns_mdn = $mdn_written
        alterparam ns_vpre = $vpre_written
        alterparam ns_iz = 1.81
        alterparam ns_isq = 0.63
      end
      reset
      op
      let seen = v(io2)
      set seen_io2 = "$&seen"
      if attempt = 0
        if $?vg_written = 0
          let written = v(vdd) - 1.03
          set vg_written = "$&written"
          let written = v(vdd) - 0.78
          set mdn_written = "$&written"
          let written = v(vdd) - 1.09
          set vpre_written = "$&written"
        end
      end
      let op_running = abs(abs(i(vpin)) / 10e-6 - 1) lt 0.1
      if op_running
        let start = v(xdut.vg)
        set start_vg = "$&start"
        let start = v(xdut.bank)
        set start_bank = "$&start"
        let start = v(xdut.vch)
        set start_vch = "$&start"
        let start = v(xdut.mdn)
        set start_mdn = "$&start"
        let start = v(xdut.vpre)
        set start_vpre = "$&start"
        let start = v(xdut.iz)
        set start_iz = "$&start"
        let start = v(xdut.isq)
        set start_isq = "$&start"
      end
      let io2_actual = abs(i(vmio2))
      let io1_actual = abs(i(vmio1))
      set io2a = "$&io2_actual"
      set io1a = "$&io1_actual"
      ac dec 20 1k 10meg
      let magnitude = mag(i(vpin))
      let phase = cph(i(vpin))
      meas ac h10k find magnitude at=10k
      let running = h10k gt 1e-3
      if running
        break
      end
      let attempt = attempt + 1
    end
    if running = 0
      echo "range $range io2 $current: no running operating point in three tries"
    end
    let k = h10k * 2 * pi * 10e3 / 2
    let top = k / (2 * pi)
    meas ac ph_top find phase at=$&top
    let excess = ph_top * 180 / pi + 90
    meas ac htop find magnitude at=$&top
    let k = htop * 2 * pi * top / 2
    let kpu = k / (2 * pi) / $io2a * 1e-9
    echo "range $range io2 $current: K $&k 1/s at $&top Hz, $&kpu kHz/uA, excess phase there $&excess deg"
    if $range = 1
      set khi5 = "$&kpu"
      set exhi = "$&excess"
    else
      if $current = 1e-6
        set klo1 = "$&kpu"
      end
      if $current = 3e-6
        set klo3 = "$&kpu"
      end
      if $current = 5e-6
        set klo5 = "$&kpu"
        set exlo = "$&excess"
      end
    end
  end
end

* Plain variables carry the figures across the analyses.
let khi5 = $khi5
let klo1 = $klo1
let klo3 = $klo3
let klo5 = $klo5
let io1_ua = $io1a * 1e6
let k_io2_error_pct = 100 * abs(klo1 / klo5 - 1)
let k_io2_rise_pct = 100 * (klo1 / klo5 - 1)
let k_io2_mid_pct = 100 * (klo3 / klo5 - 1)
let range_ratio = khi5 / klo5
let excess_hi_deg = $exhi
let excess_lo_deg = $exlo
echo "k_hi_khz_per_ua = $&khi5"
echo "k_lo_khz_per_ua = $&klo5"
echo "io1_ua = $&io1_ua"
echo "k_io2_error_pct = $&k_io2_error_pct"
echo "k_io2_rise_pct = $&k_io2_rise_pct"
echo "k_io2_mid_pct = $&k_io2_mid_pct"
echo "range_ratio = $&range_ratio"
echo "excess_hi_deg = $&excess_hi_deg"
echo "excess_lo_deg = $&excess_lo_deg"

let excess_deg = abs(excess_hi_deg)
if abs(excess_lo_deg) > excess_deg
  let excess_deg = abs(excess_lo_deg)
end
echo "excess_deg = $&excess_deg"

* SUPPLY AT THE NOMINAL STATE
alterparam rng = 1
alterparam io2 = 5u
alterparam target = 10u
reset
op
let supply_ua = abs(i(vcell)) * 1e6
echo "supply_ua = $&supply_ua"
.endc
.end
