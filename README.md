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

All figures below come from the schematic, with the kit's junction areas and estimated wire loads, in the whole sign-off run that CI makes (`signoff run signoff/araso.toml`, verdict SIGNOFF OPEN). Separate `signoff sim` runs of each bench at each corner gave the same values. Every loop figure is from a transient started by the EN edge, with no initial conditions. Rows marked pending are in `signoff/pending` with their reasons.

| row | bench | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|---|
| startup (cycles, worse range) | startup | 40 | 5.2 | 5.0 | 10.4 | met |
| thd (dB, worse output, 150 kHz) | thd | -34 | -51.1 | -41.0 | -47.0 | met on the schematic |
| trim (error after trim, %) | trim | 2 | 1.06 (code 13) | 0.90 (code 14) | 0.59 (code 14) | met |
| linearity_typ (%, five points) | tuning5 | 5 | 1.66 | | | met |
| linearity (%, three points) | tuning3 | 5 | 1.12 | 1.71 | 0.46 | met |
| amplitude (%) | tuning3 | 10 | 3.96 | 6.61 | 3.03 | met |
| supply (uA, 250 kHz) | supply | 350 | 438 | | | pending |
| model (%) | model | 4 | | | | pending, not built |
| function_typ (period two, %) | tuning5 | 1 | 0.021 | | | met |
| function (period two, %) | tuning3 | 1 | 0.021 | 0.024 | 0.022 | met |
| agc_stability (overshoot, %) | startup | 10 | 4.2 | 1.7 | 7.1 | met |
| amplitude_mismatch (%, 8 samples) | startup | 10 | 24.8 (2 of 8 samples over) | | | pending |
| thd_typ (dB, stretch) | thd | -42 | -51.1 | | | met |
| quadrature (deg, stretch) | startup | 2 | 0.55 | 0.53 | 0.62 | met |
| quadrature_mismatch (deg, stretch, 8 samples) | startup | 2 | 2.45 (2 of 8 samples over) | | | missed (stretch, gates nothing) |
| trim_before (%, printed) | trim | | 5.41 | 5.25 | 3.63 | |
| thd_span (dB, IO2 = 1, 3, 5 uA, both ranges) | tuning3 | -34 | -35.5 | -30.4 | -40.6 | pending |
| range_switch_amplitude (%) | range_switch | 10 | 3.9 | 6.6 | 2.9 | met |
| range_switch_recovery (cycles) | range_switch | 40 | 5.9 | 1.9 | 3.0 | met |

The integrator's block bench (`signoff sim` of integrator_k at tt, schematic) gives K of 49.0 kHz/uA in the high range and 10.0 kHz/uA in the low range at IO2 = 5 uA, 6.9% higher per uA at IO2 = 1 uA, and an excess phase of -0.4 degrees at 245 kHz (lag) and +0.7 degrees at 50 kHz (lead), with the series zero in place.

The startup bench also prints the cycles to settle after a re-enable while oscillating (no row, from the startup bench in the same sign-off run, schematic): 4.2 and 3.4 cycles at tt (range 0 and 1), 3.2 and 3.1 at ss_cold, 6.0 and 10.4 at ff_hot. The last three rows are the project's own. thd_span judges the ends of both ranges, and the range_switch rows judge a flip of RANGE while enabled.

## Supply budget

The supply bench runs the block level with an ammeter on each block's supply at 257 kHz, IREF = 5 uA and IO2 = 5 uA. The measured column is from the supply bench at tt in the sign-off run above (schematic). The plan's budget is the branch count that the design review accepted.

| block | planned (uA) | measured (uA) |
|---|---|---|
| bias: input mirrors, IB and Io1 references, presets | 55 | 94.9 |
| two integrators: states and copies, square-root cells, multiplier/dividers | 170 | 251.5 |
| invmirror | 15 | 15.5 |
| two fbmul | 20 | 4.1 |
| ampdet: two squarers and the PI control | 25 | 72.3 |
| reserve | 65 | |
| total | 350 | 438.3 |

The total misses the 350 uA limit, and the row is pending. The multiplier/dividers (55 uA each in `signoff sim` of muldiv_transfer at tt, schematic) and the detector are the largest overruns.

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
