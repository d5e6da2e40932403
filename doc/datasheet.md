# Gunbiq datasheet

Gunbiq is a trimmed continuous-time second-order filter macro on IHP SG13G2. One topology
gives low-pass, high-pass, band-pass, band-stop and all-pass responses from the mode pins.
The pole frequency f0 is 1.00 MHz within 2 % after production trim and the band-pass Q is
2.0 within 10 %, on a 3.0 to 3.6 V analog rail from -40 to 85 C. The filter is the
multi-input single-output voltage-mode universal biquad of E. Minayi ("A new multi-input
single-output voltage-mode universal biquadratic filter with grounded passive elements
and orthogonally adjustable filter parameters", Pamukkale University Journal of
Engineering Sciences, 2024), built from two DVCC+ conveyors, two grounded 10 pF MIM
capacitors and three trimmed rppd banks. The R2/R3 bank sets f0 and the R1 bank sets the
bandwidth alone, so you trim f0 first and Q after it.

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

The transfer function is

Vout = (s^2 C1 C2 R1 R2 R3 VS1 + s C2 R2 R3 VS2 + R1 VS3) / (s^2 C1 C2 R1 R2 R3 + s C2 R2 R3 + R1)

with f0 = 1/(2 pi sqrt(C1 C2 R2 R3)), Q = R1 sqrt(C1/(C2 R2 R3)) and bandwidth 1/(R1 C1).
A beta-multiplier reference biases every block, a class-AB buffer drives AGND from VCM,
and a two-stage Miller follower (obuf) drives VOUT. Each DVCC+ has split-tail PMOS input
pairs and a class-AB X stage whose Z copy shares both gates, so Z carries the X current.

## Pins

| pin | direction | level | function |
|---|---|---|---|
| VDDA, VSSA | supply | 3.0 to 3.6 V, 0 V | analog rail |
| VIN | input | VCM +- 0.2 V (400 mVpp) | signal |
| VCM | input | 1.00 V | host reference, drives a gate |
| VOUT | output | VCM +- 0.45 V | buffered output into a 5 pF sampling load |
| SEL1, SEL2, SEL3, NEG2 | input | 0 or VDDA, static | mode select, weak pull-down |
| F[4:0] | input | 0 or VDDA, static | f0 trim code, R2 and R3 together |
| Q[4:0] | input | 0 or VDDA, static | Q trim code, R1 |

## Operating conditions

| condition | min | typ | max | unit |
|---|---|---|---|---|
| VDDA | 3.0 | 3.3 | 3.6 | V |
| temperature | -40 | 27 | 85 | C |
| VCM | | 1.00 | | V |
| VIN source impedance | | 50 | | ohm |
| VOUT load | | 5 | | pF |
| trim condition | | 3.3 V, 27 C | | |

## Modes

| mode | SEL1 | SEL2 | SEL3 | NEG2 | input on | response at VOUT |
|---|---|---|---|---|---|---|
| mute | 0 | 0 | 0 | 0 | none | VOUT at AGND |
| low-pass | 0 | 0 | 1 | 0 | VS3 | w0^2 / D(s) |
| high-pass | 1 | 0 | 0 | 0 | VS1 | s^2 / D(s) |
| band-pass | 0 | 1 | 0 | 0 | VS2 | (w0/Q) s / D(s) |
| band-stop | 1 | 0 | 1 | 0 | VS1, VS3 | (s^2 + w0^2) / D(s) |
| all-pass | 1 | 1 | 1 | 1 | VS1, -VIN on VS2, VS3 | (s^2 - (w0/Q) s + w0^2) / D(s) |

Here D(s) = s^2 + (w0/Q) s + w0^2. An open mode pin reads low, so an unconnected macro
mutes.

VIN drives the all-pass inverter's input resistor in every mode, mute included, because the
inverter is wired to VIN and biased at all times. That resistor is ten 2.99 kohm rppd units,
29.9 kohm typical, into the inverter's virtual ground at AGND; the kit's bcs and wcs rppd
sheet resistances lie 10 % either side of typical. The mode adds a gate in low-pass (DVCC1
Y2), C1 in parallel in high-pass and band-stop, R1 in band-pass, and C1 and a gate in
all-pass. Every bench of this datasheet that drives VIN does so from the 50 ohm source of the
operating conditions; a 10 kohm source would lose about a quarter of the signal in every
mode.

## Logic

The decoding of the mode and trim pins is static hv CMOS at transistor level. The macro
has no clocked or synthesised logic, so it has no RTL, no reset and no timing, and an
Icarus reset test and an OpenROAD flow would have nothing to run. Every bench simulates
the decoder as transistors.

## Trim

Both banks are strings of 270 ohm rppd units (typical) with five binary segments at the
AGND end, each bypassed by a transmission gate while its bit is low. A bypassed segment
keeps about 0.047 of its resistance in its switch. With Ru the unit resistance, the code
laws are

- R2 = R3 = Ru (43 + F + 0.047 (31 - F)), 15.9 kohm at F = 15, so each step of F lowers
  f0 by 1.29 to 2.09 % at every corner (fcode bench, make datasheet, extracted core),
- R1 = Ru (90 + 2 Q + 0.094 (31 - Q)), 32.8 kohm at Q = 15, so each step of Q raises R1
  by 1.27 to 2.08 % over all codes and the three corners, by less as the code rises
  (rbank bench, make blocks, schematic R1 bank), and narrows the band-pass bandwidth.

Trim each die at 3.3 V and 27 C:

1. Hold Q at 15 and find the F code by a successive-approximation search on the low-pass
   f0, taken from a least-squares fit of the low-pass magnitude from 0.3 to 3 f0. Take
   the nearer of the two codes that bracket 1.00 MHz.
2. Hold that F code and find the Q code by the same search on the band-pass bandwidth
   between the -3 dB points, aiming at f0/2 with f0 from step 1.
3. Refuse the die if either target lies beyond a bank's end, if the figure does not move
   the right way between every pair of codes visited, or if the trimmed f0 or Q lies
   outside its limits.

`python3 -m trim` runs this procedure on recorded sweeps or on the transistor macro (see
the README). It took 11 AC sweeps for the typical die (python3 -m trim macro at tt).
R1 leaves f0 nearly where it is: over all 32 Q codes f0 moves by 0.04 to 0.07 %, while between F
codes 0 and 31 the bandwidth moves by 6.1 to 8.8 % at the trimmed Q code (trim bench, make check,
extracted core), because the conveyors' damping grows with R2. The Q trim, which follows the F
trim, takes that move out.

![f0 over the F code](datasheet_fcode.png)

## Electrical characteristics

Minimum and maximum are taken over the three sign-off corners, typical is tt. The corners
are tt (tt, 3.3 V, 27 C), ss_cold (ss, 3.0 V, -40 C, wcs resistors and capacitors) and
ff_hot (ff, 3.6 V, 85 C, bcs). The trim figures are read at 27 C and at 3.0, 3.3 and 3.6 V
with the codes found at 3.3 V, on each corner's process and passives. "Extracted core"
means that dvcc, cfilt and rbank_f0 are simulated from their extraction and every other
block from its schematic, and "schematic" means that none of the drawn blocks is used.
"make check" is the run of `signoff run signoff/gunbiq.toml`, and "make datasheet" is
the run of the datasheet's benches at the same corners.

| parameter | conditions | min | typ | max | unit | view | run |
|---|---|---|---|---|---|---|---|
| f0 before trim | codes 15/15, 3.3 V, 27 C | 819.4 | 978.2 | 1187.9 | kHz | extracted core | trim bench, make check |
| f0 after trim | 3.0 to 3.6 V, 27 C | 991.7 | 994.3 | 1000.2 | kHz | extracted core | trim bench, make check |
| f0 after trim, mismatch | tt, 30 fixed-seed samples, 3.0 to 3.6 V, 27 C | 990.4 | | 1009.9 | kHz | extracted core | trim bench, make trim-sweep |
| F code found | 3.3 V, 27 C | 4 | 14 | 27 | | extracted core | trim bench, make check |
| band-pass Q before trim | codes 15/15, each corner's own rail and temperature | 1.981 | 1.986 | 1.988 | | extracted core | model bench, make check |
| band-pass Q after trim | 3.0 to 3.6 V, 27 C | 1.992 | 1.993 | 2.002 | | extracted core | trim bench, make check |
| band-pass Q after trim, mismatch | tt, 30 fixed-seed samples, 3.0 to 3.6 V, 27 C | 1.984 | | 2.015 | | extracted core | trim bench, make trim-sweep |
| Q code found | 3.3 V, 27 C | 2 | 14 | 30 | | extracted core | trim bench, make check |
| f0 drift | trimmed at 27 C, read at -40 C and 85 C | -1.10 | | +0.89 | % | extracted core | drift bench, make check |
| rail rejection at 100 kHz | low-pass, codes 15/15 | 70.6 | 71.0 | 71.0 | dB | extracted core | psrr bench, make check |
| rail rejection at 100 kHz, mismatch | tt, 10 samples | 63.2 | | 75.3 | dB | extracted core | psrr bench, make check |
| rail rejection at 10 MHz (stretch, at least 30 dB) | low-pass, codes 15/15 | 36.7 | 37.7 | 39.0 | dB | extracted core | psrr bench, make check |
| output offset from VCM | low-pass operating point | 1.15 | 1.55 | 2.45 | mV | extracted core | psrr bench, make check |
| output offset from VCM, mismatch | tt, 10 samples | -6.8 | | +17.4 | mV | extracted core | psrr bench, make check |
| THD at 100 kHz | 400 mVpp low-pass tone from 50 ohm, trimmed | -87.7 | | -81.4 | dB | extracted core | thd bench, make check |
| THD at f0 | 400 mVpp tone at the trimmed f0, low-pass and high-pass | -57.2 | -56.0 | -55.4 | dB | extracted core | thd bench, make check |
| AGND excursion | the same tones at f0 | | | 1.13 | mV | extracted core | thd bench, make check |
| least VDS - VDSAT in the conveyors' X stage, Z copy, class-AB control and mirror | the same tones at f0 | 52 | 78 | | mV | extracted core | thd bench, make check |
| the same, mismatch | tt, 10 samples, 27 C | 64 | | | mV | extracted core | trim bench, make check |
| output noise, 1 kHz to 1 MHz | trimmed, worst of the five modes | 124.7 | 147.8 | 171.3 | uVrms | extracted core | noise bench, make check |
| output noise density at 100 kHz | trimmed, tt, over the five modes | 103.7 | | 108.0 | nV/rtHz | extracted core | noise bench, make datasheet |
| supply current | all-pass (every block on) with every mode and trim pin high, after power-up | 0.544 | 0.743 | 1.010 | mA | extracted core | idd bench, make check |
| current of each DVCC+ | the same | 101.2 | 137.5 | 185.7 | uA | extracted core | idd bench, make datasheet |
| current of the output buffer | the same | 159.1 | 210.5 | 280.0 | uA | schematic block in the extracted core | idd bench, make datasheet |
| current of the all-pass inverter | the same | 58.6 | 77.3 | 102.4 | uA | schematic block in the extracted core | idd bench, make datasheet |
| current of the AGND buffer | the same | 93.1 | 142.4 | 208.5 | uA | schematic block in the extracted core | idd bench, make datasheet |
| current of the reference | the same | 19.8 | 25.9 | 34.2 | uA | schematic block in the extracted core | idd bench, make datasheet |
| current of the pin pull-downs | every mode and trim pin high | 10.8 | 11.9 | 13.2 | uA | extracted core | idd bench, make datasheet |
| input range | THD at f0 as above | | 400 | | mVpp | extracted core | thd bench, make check |
| output swing | low-pass tone at f0, 400 mVpp in | | 800 | | mVpp | extracted core | thd bench, make check |
| response shape error | each mode at codes 15/15 against the ideal biquad of the measured f0 and Q = 2, at 0.2, 0.5, 2 and 5 f0 | | 0.53 | 0.58 | dB | extracted core | function bench, make check |
| all-pass flatness to 2 MHz (stretch, at most 0.5 dB) | from the 1 kHz gain, codes 15/15 | 0.29 | 0.32 | 0.32 | dB | extracted core | function bench, make check |
| all-pass flatness to 2 MHz | the same at the trimmed codes | 0.34 | 0.34 | 0.82 | dB | extracted core | trim bench, make check |
| output buffer phase margin | follower into 5 pF | 66.8 | 70.9 | 74.7 | deg | schematic | loop bench, make check |
| all-pass inverter phase margin | 0.6 pF of switches on its output | 78.0 | 80.5 | 82.6 | deg | schematic | loop bench, make check |
| DVCC+ X follower overshoot | 20 mV step on each conveyor's Y1 and on its Y2, X on its bank at the trimmed code with its wire | 0 | 0 | 0 | % | extracted core | step bench, make check |
| AGND buffer overshoot | 20 mV step on VCM | 0.24 | 0.32 | 0.75 | % | extracted core | step bench, make check |
| reference current | after 1 us and 1 ms rail ramps | 7.53 | 9.94 | 13.20 | uA | schematic | startup bench, make check |
| start-up time | from the end of each ramp to within 2 % | | 0 | 0.1 | us | schematic | startup bench, make check |
| model f0 error | F codes 0, 15 and 31 at Q code 15, each corner | 0.004 | | 0.211 | % | model against extracted core | model bench, make check |
| model band-pass Q error | codes 15/15 | -1.42 | -0.05 | +1.16 | % | model against extracted core | model bench, make check |

The supply current is specified at typical (at most 1.2 mA, 0.743 mA met), and the
project's own row holds it under 1.2 mA at every corner (1.010 mA at ff_hot, where every
block draws more). An all-pass tone of 400 mVpp at the trimmed f0 at ss_cold leaves at
least 25.2 uA in the inverter's output sink and gives -51.7 dB THD (fullscale bench,
`signoff sim crossings/crossings.toml fullscale --corner ss_cold`, extracted core).

The response shape error is scored at codes 15/15. At the codes that the trim finds, the
band-pass error is larger at ff_hot (F 27, Q 30), where the band-pass gain at f0 is lower;
no bench of make check scores the shape at the trimmed codes.

## Typical performance curves

![Five responses at typical](responses_tt.png)

![Output noise density](datasheet_noise.png)

![Rail rejection](datasheet_psrr.png)

The rail rejection is above 70 dB at 100 kHz, 49.0 to 53.6 dB at 1 MHz, 57.0 to 62.2 dB
at 2 MHz, 36.7 to 39.0 dB at 10 MHz and 30.1 to 31.6 dB at 20 MHz over the three corners
(psrr bench, make datasheet). Above 1 MHz the AGND buffer's rail dominates, and it reaches
VOUT through 1 - H_LP.

![Trim yield on model dice](datasheet_trim_yield.png)

## Drawn core

The two DVCC+ cells, C1, C2 and the R2/R3 bank are drawn in Magic, clean in DRC and LVS,
and every figure marked extracted comes from their extraction (capacitance only). The
op amps, AGND buffer, bias, control, steering, R1 bank and switches are simulated from
their schematics, and the wires between the blocks are estimated loads, because the top
level is not drawn.

| block | area | matching |
|---|---|---|
| dvcc | 23205 um2 | input devices in a common-centroid row of separate n-wells with dummies, mirror pair and the X driver with its Z copy side by side |
| cfilt | 16030 um2 | eight 1.25 pF units in a common-centroid array with edge dummies |
| rbank_f0 | 2982 um2 | unit segments in one array with dummies at both ends, switches beside their taps |

![DVCC+ layout](layout_dvcc.png)
![cfilt layout](layout_cfilt.png)
![rbank_f0 layout](layout_rbank_f0.png)

## Limitations

- THD at the trimmed f0 is -55.4 dB at worst over the corners, but over 10 mismatch
  samples at ss_cold it spreads from -53.8 to -39.2 dB in LP (fullscale bench, crossings
  run, schematic).
- At ff_hot a full-scale tone at f0 leaves the conveyors' floating-pair sink XMFK with
  52 mV of VDS - VDSAT at the signal peak (thd bench, make check), against the 50 mV of
  the project's own row sat_margin.
- The all-pass flatness is 0.29 to 0.32 dB at codes 15/15 but reaches 0.82 dB at the
  codes that the trim finds at ss_cold, because the conveyors' excess damping follows the
  R1 and R2 codes and the inverter's gain of 1.10 is fixed.
- C1 and C2 are two separate common-centroid arrays, so their 0.5 % match depends on a top
  level that is not drawn, and it is not measured. The kit's density rules are
  chip-level and are not met by the blocks alone.
- The model of the macro agrees with the transistors on f0 within 0.3 % at the three
  corners. It has no supply rejection, noise or large-signal behaviour.
