# Gunbiq

Gunbiq is a trimmed continuous-time second-order filter macro on IHP SG13G2. One
topology, a multi-input single-output voltage-mode universal biquad built from two
DVCC+ conveyors, two 10 pF MIM capacitors and three rppd resistor banks, gives
low-pass, high-pass, band-pass, band-stop and all-pass responses. Its pole frequency
is 1.00 MHz within 2% after production trim, with Q = 2, on a 3.0 to 3.6 V analog
rail from -40 to 85 C. Orthogonal tuning sets it apart: the R2/R3 bank sets f0 and
the R1 bank sets the bandwidth, so f0 is trimmed first and Q after it.

The design follows E. Minayi, "A new multi-input single-output voltage-mode universal
biquadratic filter with grounded passive elements and orthogonally adjustable filter
parameters", Pamukkale University Journal of Engineering Sciences, 2024.

## Block diagram

```
              mode pins     F code      Q code
                  |            |           |
                [ctl] --------------------------------> switch gate drives
  VIN --+---------> [steer] --VS1--> C1 -----------+
        +-[apinv]->    |    --VS2--> R1 bank ------+-- VF --> [obuf] --> VOUT (5 pF)
                       |                           |
                       +----VS3--> DVCC1 Y2        +--> DVCC1 Y1
                                   DVCC1 X1 --> R2 bank --> AGND
                                   DVCC1 Z1 --> N2, C2 to AGND --> DVCC2 Y2
                                   DVCC2 X2 --> R3 bank --> AGND
                                   DVCC2 Z2 --> VF
  VCM --> [agnd] --> AGND (DVCC2 Y1, both REF)         [bias] --> every block
```

Low-pass is SEL3, high-pass SEL1, band-pass SEL2, band-stop SEL1 and SEL3, and all-pass
every select pin with NEG2. With every pin low the macro mutes, and an open pin reads
low through its pull-down.

| pin | direction | level | function |
|---|---|---|---|
| VDDA, VSSA | supply | 3.0 to 3.6 V, 0 V | analog rail |
| VIN | input | VCM +- 0.2 V | signal |
| VCM | input | 1.00 V | host reference, drives a gate |
| VOUT | output | VCM +- 0.45 V | buffered output into 5 pF |
| SEL1, SEL2, SEL3, NEG2 | input | 0 or VDDA | mode select |
| F[4:0] | input | 0 or VDDA | f0 trim code, R2 and R3 together |
| Q[4:0] | input | 0 or VDDA | Q trim code, R1 |

## Results

The datasheet, doc/datasheet.md, gives the pins, modes, trim procedure and electrical
characteristics over the corners, with its plots. The core is drawn. dvcc, cfilt and rbank_f0 are Magic layouts that pass the kit's DRC and
LVS in their own configurations, and every bench of the macro simulates their extracted
netlists (capacitance only). The other blocks (op amps, AGND buffer, bias, control,
steering, R1 bank, switches) are simulated from their schematics, and the routing between
the blocks is not drawn, so it is carried as estimated wire loads in cells/gunbiq.spice.
In the tables, "extracted core" means this mix, and "schematic" means a bench that uses
none of the drawn blocks.

The row figures come from `signoff run signoff/gunbiq.toml`, the run of `make check`, at tt,
ss_cold (ss, 3.0 V, -40 C, wcs passives) and ff_hot (ff, 3.6 V, 85 C, bcs passives), with
10 fixed-seed mismatch samples at tt. Its verdict is SIGNOFF PASS, with every row met,
the two stretch rows too. thd_f0, sat_margin, sat_margin_mc and supply_current_corners are the
project's own rows.

| row | limit | worst figure | worst at | view | run |
|---|---|---|---|---|---|
| f0_trimmed | 980 to 1020 kHz | 991.7 kHz | tt, read at 3.0 V | extracted core | trim bench, make check |
| f0_trimmed_mc | 980 to 1020 kHz | 1009.9 kHz | tt, sample 9, read at 3.6 V | extracted core | trim bench, make check |
| f0_drift | -6 to +6 % | -1.10 % | ss_cold, 85 C | extracted core | drift bench, make check |
| q_trimmed | 1.8 to 2.2 | 1.992 | tt, read at 3.0 V | extracted core | trim bench, make check |
| q_trimmed_mc | 1.8 to 2.2 | 1.984 | tt, sample 7, read at 3.6 V | extracted core | trim bench, make check |
| psrr_100k | at least 40 dB | 70.6 dB | ss_cold | extracted core | psrr bench, make check |
| psrr_100k_mc | at least 40 dB | 63.2 dB | tt, sample 5 | extracted core | psrr bench, make check |
| thd | at most -50 dB | -81.4 dB | ff_hot | extracted core | thd bench, make check |
| noise | at most 200 uVrms | 171.3 uVrms | ff_hot, HP | extracted core | noise bench, make check |
| supply_current | at most 1.2 mA | 0.743 mA | tt | extracted core | idd bench, make check |
| function_tt | at most 1.0 dB | 0.527 dB | tt | extracted core | function bench, make check |
| function | at most 1.0 dB | 0.577 dB | ff_hot | extracted core | function bench, make check |
| loop_pm | at least 60 deg | 66.8 deg | ff_hot, obuf | schematic | loop bench, make check |
| follower_overshoot | at most 10 % | 0.75 % | ss_cold, AGND buffer (0 % on every DVCC+ X step) | extracted core | step bench, make check |
| startup_current | at least 1 uA | 7.53 uA | ss_cold | schematic | startup bench, make check |
| startup_time | at most 20 us | 0.1 us | ss_cold | schematic | startup bench, make check |
| thd_f0 (own row) | at most -50 dB | -55.4 dB | ss_cold, HP | extracted core | thd bench, make check |
| sat_margin (own row) | at least 50 mV | 52 mV | ff_hot, LP, XMFK of DVCC2 | extracted core | thd bench, make check |
| sat_margin_mc (own row) | at least 50 mV | 64 mV | tt, sample 6, LP, XMNX of DVCC1 | extracted core | trim bench, make check |
| supply_current_corners (own row) | at most 1.2 mA | 1.010 mA | ff_hot | extracted core | idd bench, make check |
| model_f0 | at most 3 % | 0.211 % | ff_hot, F code 0 | model against extracted core | model bench, make check |
| psrr_10m (stretch) | at least 30 dB | 36.7 dB | ss_cold | extracted core | psrr bench, make check |
| ap_flat (stretch) | at most 0.5 dB | 0.324 dB | ss_cold | extracted core | function bench, make check |

Revision B brought in both stretch rows, cut the supply current at every corner and made
the conveyors' X stage class AB. The AGND buffer returns its source-side Miller current
through a common gate, so no capacitor ties the gate of its source device to AGND, and the
inverter has its own amplifier (apamp) with its output stage at 6 IB and a gain of 1.10,
which matches the excess damping that the conveyors add. In each DVCC+ a floating pair
carries the driver's gate to the gate of the PMOS sources, so the X stage and its Z copy
stand at 1.5 IB and carry the signal current on top of less than that, where the class-A
stage of revision A added 5 IB. Every MOS of the X stage, the Z copy, the class-AB control
and the mirror keeps at least 50 mV of VDS - VDSAT with a full-scale tone at the trimmed
f0 (thd and trim benches, make check), and the output noise fell from 194.8 to 171.3 uVrms
(noise bench, make check; the split by device is in doc/design-notes.md). One aim of
revision B is not met and stands in signoff/pending with its measured figure: 0.4 dB of
all-pass flatness at every code (0.82 dB at the trimmed codes at ss_cold).

Each DVCC+ X follower is compensated on the load that it drives in the macro, the R2/R3
bank at the code that the trim finds, with its wire, by a 220 fF Miller capacitor and a
25 kohm zero resistor. The step bench steps each conveyor's Y1 and Y2 on that load and
reads no overshoot at any corner (make check, extracted core).

The psrr bench also prints the output offset from VCM: 1.15 to 2.45 mV over the corners
and -6.8 to +17.4 mV over the 10 mismatch samples at tt (make check, extracted core).

The production trim at 3.3 V and 27 C found these codes (trim bench, make check, extracted
core). The codes are held while f0 and Q are read at 3.0, 3.3 and 3.6 V. At ff_hot the Q
code is one short of the end of the R1 bank, and at ss_cold two codes from the other end.

| corner | untrimmed f0 | F code | Q code | f0 move over all Q codes | bandwidth move over all F codes | all-pass flatness |
|---|---|---|---|---|---|---|
| tt | 978.2 kHz | 14 (13 to 14 over mismatch) | 14 (13 to 14) | 0.05 % | 7.2 % | 0.34 dB (0.30 to 0.38) |
| ss_cold | 819.4 kHz | 4 | 2 | 0.04 % | 6.1 % | 0.82 dB |
| ff_hot | 1187.9 kHz | 27 | 30 | 0.07 % | 8.8 % | 0.52 dB |

The drawn blocks, each judged alone in its own configuration (`make check`):

| block | configuration | area | row | worst |
|---|---|---|---|---|
| dvcc | signoff/dvcc.toml | 23205 um2 | alpha, 0.97 to 1.03 | 0.996 |
| cfilt | signoff/cfilt.toml | 16030 um2 | capacitance, 8.8 to 11.2 pF | 9.06 to 11.05 pF |
| rbank_f0 | signoff/rbank_f0.toml | 2982 um2 | code step, 0.8 to 2.4 % | 1.30 to 2.18 % |

layout/rules.py measures LU.b and the wide-metal spacing rules on the three GDS files and
finds no hit (`make rules`, part of make check).

![DVCC+ layout](doc/layout_dvcc.png)
![cfilt layout](doc/layout_cfilt.png)
![rbank_f0 layout](doc/layout_rbank_f0.png)

The pictures are written by layout/plot.py from the built GDS (`make layout-plots`).

The recorded block figures, worst over the three corners (`make blocks`, extracted DVCC+ and
bank, schematic bias, AGND buffer and control). The dvcc bench takes IB from the bias cell.

| block | figure | budget | worst | at |
|---|---|---|---|---|
| dvcc | supply current | 180 uA at tt | 137.4 uA at tt, 185.6 uA at ff_hot | |
| dvcc | alpha, beta, gamma | within 3 % of 1 | 0.9959 (beta) | ff_hot |
| dvcc | alpha and beta -3 dB frequency | 150 MHz at ss_cold | 35.5 MHz (alpha), missed | ss_cold |
| dvcc | gamma, 3 dB deviation | 150 MHz at ss_cold | 21.0 MHz, a rise with a phase lead | ss_cold |
| dvcc | rX | 100 ohm | 65.6 ohm | ff_hot |
| dvcc | rZ | 1 Mohm | 11.6 Mohm | ff_hot |
| dvcc | rail rejection to X at 100 kHz | 56 dB | 74.4 dB | ff_hot |
| dvcc | input noise at 100 kHz | 40 nV/rtHz | 70.9 nV/rtHz, missed | ff_hot |
| rbank | code step, R2/R3 bank | 0.8 to 2.4 % | 1.30 to 2.18 % | |
| rbank | code step, R1 bank (schematic) | 0.8 to 2.4 % | 1.27 to 2.08 % | |
| rbank | switch share of the segment | 0.1 | 0.051 | ff_hot |
| agnd | quiescent current | 150 uA | 208.6 uA, missed | ff_hot |
| agnd | output impedance to 2 MHz | 30 ohm | 24.6 ohm | ss_cold |
| agnd | rail rejection at 100 kHz | 40 dB | 62.5 dB | ff_hot |
| agnd | rail rejection at 10 MHz | none | 42.7 dB | ss_cold |
| agnd | loop phase margin, from H/(1 - H) | none | 75.6 deg | ff_hot |
| agnd | VCM-to-AGND peaking | 1 dB | 0 dB | |
| ctl | decode errors | 0 | 0 | |
| apinv | supply current (idd bench, make check) | 180 uA | 102.4 uA | ff_hot |

The conveyor's input noise budget is missed, but the output noise row is met, because
the noise that counts is the Z current noise of the X stage (see doc/design-notes.md).
The alpha bandwidth of the extracted class-AB DVCC+ is 35.5 MHz at ss_cold, well under its
150 MHz budget, because its Miller capacitor is 220 fF, sized for the follower on its
trimmed bank. The budget was set to keep the sum of f0/fp in the filter loop under 0.03.
What the filter sees is the phase at 1 MHz: an equivalent pole of 26.8 MHz for alpha
against a lead of 27.2 MHz for gamma at ss_cold (32.6 against 30.4 MHz at tt), which
cancel, so the function and Q rows hold. Gamma's lead grows with R2, so the bandwidth moves
by up to 8.8 % over the F codes (the trim table above), which the Q trim takes out.

The full-scale tone at the trimmed f0 gives -55.4 dB at worst (ss_cold, HP), with AGND
moving by at most 1.13 mV (thd bench, make check). `make crossings` runs each block's
shortest bench at six crossings of the ranges and writes results/crossings.md. Its
fullscale bench plays 400 mVpp at the trimmed f0 in LP, HP and AP and prints the least
VDS - VDSAT of every signal-path device and the least current in the all-pass inverter's
sink (25.3 uA at x_ss_cold), and it runs again on 10 mismatch samples at ss_cold. On the
extracted core, `signoff sim crossings/crossings.toml fullscale --corner ff_hot` gives 52 mV
for the conveyors in LP and HP, as the thd bench does. The same
configuration holds two benches that you run on their own with `signoff sim`: noisesplit
splits the output noise in HP by device (run it with --schematic for the devices' names),
and wellcap adds the input wells' junction capacitance that the extraction leaves out.

The model of the macro replaces each DVCC+ by the Verilog-A element of model/dvcc.va
(alpha, beta, gamma with its zero and pole, the equivalent poles of alpha and beta from
their phase at 1 MHz, rX, rZ and the Y and Z node capacitances) and the output buffer by a
one-pole follower at its loop's unity-gain frequency, and keeps every other block, bank and
capacitor as it is in the macro. The model bench takes each parameter from the dvcc and loop
decks at the corner of its run. Against the extracted core at F codes 0, 15 and 31 its f0
differs by 0.004 to 0.211 % and its band-pass Q by -1.42 to +1.16 %, and scaling alpha of
DVCC1 by 0.97 moves its f0 by -1.51 % (model bench, make check). On 500 model dice drawn
from the conveyors' corner and mismatch spread, the production trim brings every die to
991.1 to 1008.8 kHz and Q 1.98 to 2.02, with at least six codes spare at each end of both
banks (`make trim-yield`, results/trim-yield.md). results/trim-sweep.md records the
production trim of the transistor macro at every corner and on 30 mismatch samples, with
the conveyors' least saturation margin during full-scale tones on each die (57 to 94 mV,
`make trim-sweep`).

![Five responses at typical](doc/responses_tt.png)

The plots are generated by doc/plot_responses.py and doc/plot_datasheet.py from the runs
of `make datasheet` (extracted core); they need matplotlib, which CI does not install.

## Using the project

The project needs ngspice, xschem, Magic, Netgen, KLayout with its Python module, OpenVAF,
the IHP SG13G2 PDK under `PDK_ROOT`, Python 3 with NumPy and pytest (and matplotlib for the
plots), and `signoff`, the project's sign-off command. `signoff` is a required
tool: its last line gives the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed stands in signoff/pending.

Run the whole macro at typical and print its five responses:

```
make main
```

Run the tests:

```
make check
```

`make check` netlists the xschem leaves, draws the core with Magic, compiles the model, runs
the unit tests and layout/rules.py, and then runs `signoff run`, whole, on every
configuration in signoff/ (gunbiq, dvcc, cfilt and rbank_f0). CI (.ci/run) installs what it uses, runs `make check`
and `make blocks`, prints signoff/pending, and ends with the CPU time of the whole run (user
and sys). On a fresh clone with an empty HOME it took 1166 s on this 8-core machine and
134.4 CPU-minutes, of which the macro's rows took 1050 s and its planted faults 53 s, and it
gave the same row figures as the table above. Run the long targets (trim-sweep, trim-yield,
datasheet, crossings) on their own, not beside `make check`.

Other targets:

| target | what it does |
|---|---|
| `make netlist` | netlists the xschem leaves into build/netlist |
| `make schematics` | writes cells/*.sch from the hand-written cells/src/*.cir |
| `make sim BENCH=thd CORNER=ss_cold` | one bench at one corner |
| `make layout` | draws dvcc, cfilt and rbank_f0 with Magic into build/gds |
| `make rules` | measures LU.b and the wide-metal spacing on the drawn blocks |
| `make layout-plots` | writes the pictures of the drawn blocks into doc/ |
| `make blocks` | the recorded block benches (dvcc, rbank, agnd, ctl) at every corner |
| `make crossings` | each block's shortest bench at the crossings, into results/crossings.md |
| `make model` | compiles the Verilog-A conveyor (model/dvcc.va) with OpenVAF into build/model |
| `make trim-sweep` | the production trim at ss_cold, ff_hot and on 30 mismatch samples at tt, into results/trim-sweep.md |
| `make trim-yield` | the production trim on 500 model dice, into results/trim-yield.md |
| `make datasheet` | the datasheet's runs and plots (after `make trim-yield`) |
| `make test` | unit tests of the measurement, trim and schematic code |
| `make pending` | prints the open items |

## Production trim

The production trim is a command. It trims one die through a tester: the transistor macro
in ngspice, or a folder of recorded sweeps from a test floor.

```
python3 -m trim folder SWEEPS
PDK=ihp-sg13g2 python3 -m trim macro --header HEADER --netlist CELLS --run-dir DIR [--record SWEEPS]
```

At 3.3 V and 27 C it sets the F code first, by a successive-approximation search on the
low-pass f0 at Q code 15, and then the Q code on the band-pass bandwidth, aiming at f0/2
from the f0 measured at the chosen F code. It prints each figure it measured, then the
codes, the trimmed f0, Q and bandwidth, and the number of sweeps. A recorded sweep is one
file per sweep, named MODE_fFF_qQQ.txt (lp_f14_q15.txt), with the header line
`gunbiq-sweep mode=lp fcode=14 qcode=15 points=N` and then N lines of frequency in Hz and
the real and imaginary part of VOUT/VIN. A die that can't be trimmed is refused with one
line on stderr and a non-zero status.

| status | meaning |
|---|---|
| 0 | trimmed, f0 within 2 % of 1 MHz and Q within 1.8 to 2.2 |
| 1 | the target lies beyond a bank's end, or the trimmed die is still outside its limits |
| 2 | command-line error |
| 3 | the code law is not monotonic over the codes visited (codes swapped, bank bits reversed) |
| 4 | a sweep is missing, truncated, non-numeric, holds a NaN or has its frequencies out of order |
| 5 | the simulator failed |

## Logic

The macro has no clocked or synthesised logic. The mode and trim pins are static, and
their decoding (cells/ctl.spice) is static hv CMOS at transistor level, simulated in
every bench of the macro. There is no RTL, so the specification's Icarus reset test and
its OpenROAD flow with slack at slow and fast corners have nothing to run. The two
planted logic faults are transistor-level slips in that decoder.

## Layout of the repository

| path | contents |
|---|---|
| cells/src/*.cir | hand-written transistor netlists of the xschem leaves (dvcc, opamp, apamp, agnd, bias), a reason beside every device |
| cells/*.sch | xschem schematics generated from cells/src by cells/schgen.py |
| cells/*.spice | hand-written blocks (banks, capacitors, switches, control, steering, the all-pass inverter around apamp) and the top level, cells/gunbiq.spice |
| benches/ | ngspice decks and the command benches of every row |
| measure/ | f0 fit, band-pass Q, shape error, THD, overshoot, settling and phase margin |
| trim/ | the production trim (python3 -m trim), its testers, its shared simulator and the trim-sweep report |
| model/ | the Verilog-A conveyor, the behavioural cells, the model die of the trim-yield run and their Python |
| layout/ | the Magic script of each drawn block, the layout rule script and the picture script |
| crossings/ | the crossings corners and the script that runs them |
| results/ | generated records of long runs (crossings, trim-sweep, trim-yield) |
| signoff/ | the sign-off configurations of the macro and of each drawn block, the locked limits and the pending list |
| doc/ | the datasheet, the design review, the design notes and the plot scripts |
| tests/ | unit tests, and planted faults in tests/cases |
