# ARASO

ARASO is a quadrature sine current source for a wearable bioimpedance chip on IHP SG13G2. Two square-root-domain integrators and an inverting mirror form a harmonic loop whose frequency is linear in the tuning current IO2. Multiplier feedback around each integrator damps or undamps the loop, and an amplitude detector built on Pythagoras' law steers that feedback so that the peak of each output current equals the reference current IREF. The outputs are 10 uA DC plus 5 uA peak, in two ranges (10 to 50 kHz and 50 to 250 kHz). Every device is sg13_hv MOS, every capacitor is cap_cmim, and the two kit resistors (rhigh in the AGC, rppd in each integrator) are the only other parts. The supply is 3.0 to 3.6 V over -20 to 85 C.

```
   IREF  IO2  EN  RANGE  TRIM0..4
     |    |    |    |      |
   +---------------------------+
   |           bias            |--> IB, Io1, trimmed Io2, presets and REL to every block
   +---------------------------+

          +--------------+  I1  +--------------+  I2  +-----------+
   +----->| integrator 1 |----->| integrator 2 |----->| invmirror |--+
   |      +--------------+      +--------------+      +-----------+  |
   |        ^     |     |         ^     |     |                      |
   |        |     |     IOUT_COS  |     |     IOUT_SIN               |
   |     fbmul 1  | I1         fbmul 2  | I2                         |
   |        ^     v               ^     v                            |
   |      +--------------------------------------+                   |
   |      |  ampdet: two squarers, PI control    |                   |
   |      +--------------------------------------+                   |
   |         CTRLP and CTRLN to both fbmul                           |
   +--------------------------- 2 IB - I2 ---------------------------+
```

Each integrator holds its state as the drain current of a PMOS whose gate sits on a capacitor returned to VDD. A square-root cell gives Iz = sqrt(Io1 I), and a multiplier/divider charges the capacitor with Io2 (INP - INN) / Iz, so the state follows dI/dt = sqrt(2 beta / Io1) (Io2 / C) Iin (The square-root-domain principle and a companding current-controlled oscillator, section III). The core runs at half the output scale (IB = Io1 = IREF) and the pin copies are 2:1. The first integrator integrates -I2, so its state leads the second one by 90 degrees and drives IOUT_COS, while the second drives IOUT_SIN.

## Pins

| pin | kind | value |
|---|---|---|
| VDD, VSS | supply | 3.0 to 3.6 V |
| EN | CMOS in | 1 runs the loop, 0 stops it and presets the states (see below) |
| RANGE | CMOS in | 0 selects 10 to 50 kHz, 1 selects 50 to 250 kHz |
| TRIM0..TRIM4 | CMOS in | binary code, 12 nominal, Io2 (28 + code) / 40, 0.70 to 1.475 times IO2 |
| IO2 | current in | 1 to 5 uA sunk |
| IREF | current in | 5 uA sunk, sets the peak output |
| IOUT_SIN, IOUT_COS | current out | 10 uA DC plus 5 uA peak into the electrode driver's NMOS mirror |

## Results

The figures below come from the whole sign-off run of the last full CI run (`signoff run signoff/araso.toml` in `.ci/run` on a fresh clone of the design before the start-up measurement fix). Its spec check was OPEN with the model pending, but its verdict was SIGNOFF FAIL because one start-up run under the planted fault F2 printed no value. The start-up measurement now prints the late cycle count in that case, and a faults-only rerun of the patched copy gave a value in all six runs. The whole CI has not been rerun since. Every oscillator bench simulates both integrators as extracted from the drawn cell (capacitance only), and the bias, invmirror, fbmul and ampdet as schematics with the kit's junction areas and estimated wire loads. Each entry is the worst over both ranges, or over the 8 fixed-seed samples where the row says so. Every loop figure is from a transient started by the EN edge (or by the supply ramp, for the power_up rows), with no initial conditions. Rows marked pending are in `signoff/pending` with their reasons.

| row | bench | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|---|
| startup (cycles, worse range) | startup | 40 | 4.6 | 4.7 | 9.6 | met |
| thd (dB, worse output, 150 kHz) | thd | -34 | -46.5 | -53.7 | -41.4 | met |
| trim (error after trim, %) | trim | 2 | 0.79 | 1.80 | 0.68 | met |
| trim_slow_hot (%, ss at 85 C) | trim | 2 |  | 1.47 |  | met |
| trim_fast_cold (%, ff at -20 C, 3.0 V) | trim | 2 |  |  | 0.39 | met |
| linearity_typ (%, five points) | tuning5 | 5 | 2.19 |  |  | met |
| linearity (%, three points) | tuning3 | 5 | 1.55 | 2.23 | 0.96 | met |
| amplitude (%) | tuning3 | 10 | 0.72 | 2.68 | 1.17 | met |
| supply (uA, 250 kHz) | supply | 350 | 317.9 |  |  | met |
| model (%) | model | 4 |  |  |  | pending, not built |
| function_typ (period two, %) | tuning5 | 1 | 0.021 |  |  | met |
| function (period two, %) | tuning3 | 1 | 0.013 | 0.022 | 0.018 | met |
| agc_stability (overshoot, %) | startup | 10 | 2.6 | 0.0 | 6.7 | met |
| amplitude_mismatch (%, 8 samples) | startup | 10 | 6.57 |  |  | met |
| thd_typ (dB, stretch) | thd | -42 | -46.5 |  |  | met |
| quadrature (deg, stretch) | startup | 2 | 0.58 | 0.57 | 0.61 | met |
| quadrature_mismatch (deg, stretch, 8 samples) | startup | 2 | 1.52 |  |  | met |
| trim_before (%, printed) | trim |  | 0.70 | 3.89 | 7.66 |  |
| thd_span (dB, IO2 = 1, 3, 5 uA, both ranges) | tuning3 | -34 | -37.5 | -36.4 | -36.5 | met |
| range_switch_amplitude (%) | range_switch | 10 | 0.42 | 2.47 | 0.94 | met |
| range_switch_recovery (cycles) | range_switch | 40 | 1.0 | 1.9 | 2.7 | met |
| power_up_overshoot (%, EN strapped high) | power_up | 10 | 2.91 | 0.23 | 7.01 | met |
| power_up_startup (cycles, EN strapped high) | power_up | 40 | 9.2 | 11.2 | 13.8 | met |
| supply_sensitivity (%, 3.0 to 3.6 V, stretch) | supply_step | 1 | 1.08 | 1.19 | 0.98 | missed (stretch) |
| supply_amplitude (%, 3.0 to 3.6 V, printed) | supply_step |  | 1.18 | 1.75 | 0.55 |  |
| en_low_supply (uA, printed) | en_low |  | 89.7 | 88.9 | 90.7 |  |
| en_low_output_sin (uA, printed) | en_low |  | 10.59 | 10.49 | 10.70 |  |
| en_low_output_cos (uA, printed) | en_low |  | 14.51 | 14.38 | 14.65 |  |

The trim rows at the crossings run the trim bench at slow process, 85 C and 3.0 V (trim_slow_hot) and at fast process, -20 C and 3.0 V (trim_fast_cold). The last rows are the project's own. thd_span judges the ends of both ranges, the range_switch rows a flip of RANGE while enabled, and the power_up rows a power-up with EN strapped to VDD, where the release waits for the presets.

The drawn integrator signs off on its own (`signoff run signoff/integrator.toml`, SIGNOFF PASS): DRC clean in the kit's KLayout deck, LVS matched, and the excess phase at the top of either range at most 3 degrees at every corner (integrator_k on the extracted cell). The cell is drawn by layout/integrator.tcl and shown at the end of this page.

## EN low and the supply

With EN low the loop stops, the bias and detector turn off what the presets do not need, and the integrators' gate nodes are held at their preset voltages, so the state copies stay on. The IP then draws about 90 uA at every corner (en_low_supply), and the output pins carry the preset state currents, about 10.6 uA on IOUT_SIN and 14.5 uA on IOUT_COS. Turning the state copies off would need a preset that starts only after the EN edge, which is not built.

The frequency moves by about 1% when the supply steps from 3.0 to 3.6 V at one trim code (supply_sensitivity, a stretch row that reads slightly over its 1% at tt and ss_cold), and the amplitude by up to 1.8%. K follows 1/sqrt(Io1), and Io1 is a copy of IREF, so the frequency also moves with the reference current.

## Supply budget

The supply bench runs the block level with an ammeter on each block's supply at 250 kHz, IREF = 5 uA and IO2 = 5 uA. The measured column is from the supply bench at tt in the sign-off run above (extracted integrators). The plan's budget is the branch count that the design review accepted.

| block | planned (uA) | measured (uA) |
|---|---|---|
| bias: input mirrors, IB and Io1 references, presets | 55 | 71.9 |
| two integrators: states and copies, square-root cells, multiplier/dividers | 170 | 197.5 |
| invmirror | 15 | 15.4 |
| two fbmul | 20 | 4.1 |
| ampdet: two squarers and the PI control | 25 | 29.0 |
| reserve | 65 | |
| total | 350 | 317.9 |

The total meets the 350 uA limit. The bias is still over its share, mostly through the presets, which stay on while running because the idle bank is held at the preset replica's voltage in range 1.

## Set-up

The project needs ngspice 45, xschem, Magic, KLayout's Python module and the IHP SG13G2 kit under `$PDK_ROOT`, `tclsh`, Python 3, and the sign-off command `signoff`, which is installed on the machine and is the project's sign-off. Only a run whose last line is SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has every failure on the pending list (`signoff/pending`). Both commands below first run `make setup` (tools/setup.sh), which installs what is missing on a fresh machine (Tcl, Python, NumPy and matplotlib) and stops if a kit tool is missing.

Run the oscillator at the typical corner in the high range and plot both output currents to `doc/oscillator_tt.png`:

    make oscillator

Run the project's tests and then the whole sign-off of both configurations (signoff/araso.toml for the oscillator, signoff/integrator.toml for the drawn integrator):

    make check

CI (`.ci/run`) runs both commands. `make test` runs the tests alone. The block benches run one corner at a time, for example `make muldiv_transfer CORNER=ss_cold`. `make layout` draws the integrator (build/layout/integrator.gds), and `make layout-png` renders doc/integrator_layout.png. `make crossings` runs the block benches, trim and startup at four crossings of the corners and writes doc/records/crossings.txt.

## Planted faults

| fault | patch | caught by |
|---|---|---|
| F2, the AGC's proportional resistor shorted | tests/faults/pi_resistor_short.patch | startup row, which needs more than 40 cycles at every corner |
| F3, one unit of the state copy XMNX on the mirror node mdn instead of VG | tests/faults/mirror_gate_swap.patch | LVS of the drawn integrator |

F1 (the state device at half length, which must move the model's K) waits for the Verilog-A model.

The design has no clocked logic. EN, RANGE and TRIM are static CMOS pins that drive switches through inverters, so no logic bench, standard-cell flow or logic fault applies.

![Output currents at tt](doc/oscillator_tt.png)

The plot is made by `make oscillator` (`signoff sim` of the startup bench at tt, range 1, with the extracted integrator): power-up with EN low, the EN edge at 40 us, EN low after 60 cycles and high again.

![Integrator layout](doc/integrator_layout.png)

## Files

| folder | contents |
|---|---|
| xschem/ | leaf schematics and symbols: sqrt_cell, muldiv, integrator, invmirror, fbmul, squarer, ampdet, bias |
| spice/ | the hand-written top level `araso` and its block level `araso_blocks` |
| tb/ | ngspice decks for the oscillator benches and the block benches, and the shared fixture |
| tools/ | Tcl measurement scripts read by the benches, the plot scripts, set-up and the crossings run |
| trim/ | the Python trim procedure and its bench |
| layout/ | the Magic script that draws the integrator, and its EXTBlock step |
| signoff/ | the locked limits, both configurations and the pending list |
| tests/ | tests of the measurement scripts and of the trim procedure, with own inputs in tests/cases/, and the planted faults in tests/faults/ |
| doc/ | design review table, design notes, records of runs outside CI and plots |

The Verilog-A model and the datasheet are not built yet. They stand in the pending list with the planted fault F1.
