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

Every figure below is from the schematic with estimated wire loads and junction areas;
no block is drawn yet. The row figures come from `signoff run signoff/gunbiq.toml` (the
run of `make check`) at tt, ss_cold (ss, 3.0 V, -40 C, wcs passives) and ff_hot (ff,
3.6 V, 85 C, bcs passives), with 10 fixed-seed mismatch samples at tt. Its verdict is
SIGNOFF OPEN, with the model_f0 row open because the model is not built yet.

| row | limit | worst figure | worst at | view | run |
|---|---|---|---|---|---|
| f0_trimmed | 980 to 1020 kHz | 1008.7 kHz | ss_cold, read at 3.6 V | schematic | trim bench, make check |
| f0_trimmed_mc | 980 to 1020 kHz | 989.4 kHz | tt, sample 5 | schematic | trim bench, make check |
| f0_drift | -6 to +6 % | -1.08 % | ss_cold | schematic | drift bench, make check |
| q_trimmed | 1.8 to 2.2 | 2.016 | ss_cold | schematic | trim bench, make check |
| q_trimmed_mc | 1.8 to 2.2 | 1.984 | tt, sample 4 | schematic | trim bench, make check |
| psrr_100k | at least 40 dB | 77.7 dB | ss_cold | schematic | psrr bench, make check |
| psrr_100k_mc | at least 40 dB | 65.5 dB | tt, sample 7 | schematic | psrr bench, make check |
| thd | at most -50 dB | -75.6 dB | ff_hot | schematic | thd bench, make check |
| noise | at most 200 uVrms | 187.0 uVrms | ff_hot, HP | schematic | noise bench, make check |
| supply_current | at most 1.2 mA | 0.852 mA | tt | schematic | idd bench, make check |
| function_tt | at most 1.0 dB | 0.507 dB | tt | schematic | function bench, make check |
| function | at most 1.0 dB | 0.529 dB | ss_cold | schematic | function bench, make check |
| loop_pm | at least 60 deg | 66.8 deg | ff_hot, obuf | schematic | loop bench, make check |
| follower_overshoot | at most 10 % | 3.18 % | ff_hot, DVCC+ X | schematic | step bench, make check |
| startup_current | at least 1 uA | 7.53 uA | ss_cold | schematic | startup bench, make check |
| startup_time | at most 20 us | 0.1 us | ss_cold | schematic | startup bench, make check |
| model_f0 | at most 3 % | not measured | | | model not built (signoff/pending) |
| psrr_10m (stretch) | at least 30 dB | 21.7 dB, missed | ss_cold | schematic | psrr bench, make check |
| ap_flat (stretch) | at most 0.5 dB | 0.82 dB, missed | ff_hot | schematic | function bench, make check |

The production trim at 3.3 V and 27 C found these codes (trim bench, make check). The
codes are held while f0 and Q are read at 3.0, 3.3 and 3.6 V.

| corner | untrimmed f0 | F code | Q code | f0 move over all Q codes | bandwidth move over all F codes |
|---|---|---|---|---|---|
| tt | 987.6 kHz | 14 (13 to 14 over mismatch) | 14 (13 to 14) | 0.06 % | 2.8 % |
| ss_cold | 826.8 kHz | 4 | 3 | 0.04 % | 2.4 % |
| ff_hot | 1200.1 kHz | 27 | 29 | 0.08 % | 3.3 % |

The recorded block figures, worst over the three corners (`make blocks`):

| block | figure | budget | worst | at |
|---|---|---|---|---|
| dvcc | supply current | 180 uA | 157.0 uA | ff_hot |
| dvcc | alpha, beta, gamma | within 3 % of 1 | 0.9960 (beta) | ff_hot |
| dvcc | alpha and beta -3 dB frequency | 150 MHz at ss_cold | 194.9 MHz at ss_cold, 163.4 MHz at ff_hot | |
| dvcc | gamma, 3 dB deviation | 150 MHz at ss_cold | 41.7 MHz, a rise with a phase lead | ss_cold |
| dvcc | rX | 100 ohm | 63.3 ohm | ff_hot |
| dvcc | rZ | 1 Mohm | 7.49 Mohm | ss_cold |
| dvcc | rail rejection to X at 100 kHz | 56 dB | 100.2 dB | ff_hot |
| dvcc | input noise at 100 kHz | 40 nV/rtHz | 72.4 nV/rtHz, missed | ff_hot |
| rbank | code step, R2/R3 bank | 0.8 to 2.4 % | 1.30 to 2.18 % | |
| rbank | switch share of the segment | 0.1 | 0.051 | ff_hot |
| agnd | quiescent current | 150 uA | 216.5 uA, missed | ff_hot |
| agnd | output impedance to 2 MHz | 30 ohm | 29.9 ohm | ss_cold |
| agnd | rail rejection | 40 dB | 60.4 dB | ss_cold |
| ctl | decode errors | 0 | 0 | |

The conveyor's input noise budget is missed, but the output noise row is met, because
the noise that counts is the Z current noise of the X stage (see doc/design-notes.md).
The full-scale tone at f0 gives thd_f0_db of -50.9 dB at ff_hot in HP, with AGND moving
by at most 0.97 mV (thd bench, make check).

![Five responses at typical](doc/responses_tt.png)

The plot is generated by doc/plot_responses.py from the function run of `make main`
(codes 15/15, tt, schematic); it needs matplotlib, which CI does not install.

## Using the project

The project needs ngspice, xschem, the IHP SG13G2 PDK under `PDK_ROOT`, Python 3 with
NumPy and pytest, and `signoff`, the project's sign-off command. `signoff` is a required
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

`make check` netlists the xschem leaves, runs the unit tests and then `signoff run
signoff/gunbiq.toml`, whole. CI (.ci/run) installs what it uses, runs `make check` and
`make blocks`, and prints signoff/pending. On a fresh clone with an empty HOME it took 541 s on this
8-core machine, of which the sign-off run took about 8.5 minutes (46 CPU-minutes), and gave
the same figures as the table above.

Other targets:

| target | what it does |
|---|---|
| `make netlist` | netlists the xschem leaves into build/netlist |
| `make schematics` | writes cells/*.sch from the hand-written cells/src/*.cir |
| `make sim BENCH=thd CORNER=ss_cold` | one bench at one corner |
| `make blocks` | the recorded block benches (dvcc, rbank, agnd, ctl) at every corner |
| `make trim-sweep` | untrimmed f0 spread and the codes of every die, at every corner |
| `make test` | unit tests of the measurement, trim and schematic code |
| `make pending` | prints the open items |

## Layout of the repository

| path | contents |
|---|---|
| cells/src/*.cir | hand-written transistor netlists of the xschem leaves (dvcc, opamp, agnd, bias), a reason beside every device |
| cells/*.sch | xschem schematics generated from cells/src by cells/schgen.py |
| cells/*.spice | hand-written blocks (banks, capacitors, switches, control, steering, all-pass inverter) and the top level, cells/gunbiq.spice |
| benches/ | ngspice decks and the command benches of every row |
| measure/ | f0 fit, band-pass Q, shape error, THD, overshoot, settling and phase margin |
| trim/ | the production trim and its shared simulator |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design review and design notes |
| tests/ | unit tests, and planted faults in tests/cases |
