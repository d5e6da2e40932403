# Design notes

Each design failure met while building Gunbiq, with its cause and the fix.

## Test harness

- The first function run of the test stand-ins gave the same response in all five modes. The
  ngspice voltage-controlled switch used for a stand-in gate passes almost nothing in AC
  analysis, whatever its state. The stand-ins (kept outside the repository) now use a
  conductance set by the gate level, and no switch model is used anywhere in the macro.
- The trim search stopped at once with 'no circuit loaded'. Options given to a shared
  ngspice before a deck is loaded are refused. The options now come from the sign-off
  header inside the deck.

## Macro and benches

- The idle-current bench stopped on its first run with an error from a nodeset line. The
  nodesets named nodes of the core by a path that the bench's own instance did not have.
  They now live in benches/nodeset.spice under the xdut.xcore path that every macro bench
  uses, and the function, psrr, thd and trim decks include that one file.
- The operating point of the whole macro did not converge from zero in some modes, and
  ngspice then fell back to a transient operating point. The nodesets on the bias, AGND
  and conveyor nodes bring it to the right state by Newton iteration alone.
- The control block latched NEG2 high with the pin grounded. An internal net was named
  neg2, and ngspice folds case, so it joined the pin and drove it through its own buffer.
  Internal nets of the control block no longer reuse a port name in any case.
- Vectors made in a .control block were lost after the next analysis changed the current
  plot, and a parameter set by .param was not visible there as a vector. The benches
  compute each figure right after its own analysis and pass values with alterparam.
- The start-up settling time came out as -0.0 us or as a long float. It is now clamped
  at 0 and rounded up to the 0.1 us step.
- The trim search failed on two of ten mismatch samples with 'singular matrix' at one
  extreme code. ngspice printed the warning on its first Newton step after a reset and
  then converged by gmin stepping. The simulator wrapper now counts a singular matrix as
  an error only when no gmin or source stepping completes within the same command.
- With the low-noise conveyor, the operating point of one mismatch sample (tt, sample 10)
  failed outright: gmin stepping and source stepping both failed after a singular matrix
  at a node inside an rppd string, and ngspice fell back to a transient operating point.
  Every simulation now runs with rshunt=1e12, a 1 Tohm shunt from each node to ground.
  The same sample then converges by gmin stepping in 3 s. The shunt is over 10^5 times the
  highest impedance in the macro (rZ, 8 Mohm). The function bench at tt gave the same f0
  (987.54 kHz) and a worst shape error of 0.6474 dB against 0.6473 dB without it.
- The band-stop notch check failed to run at ss_cold, with fewer than 3 points within 5%
  of f0. The sweep had 50 points a decade, which is two points in that window when f0
  falls between them. The band-stop sweep now has 200 points a decade.
- The Q trim ran out of code at ff_hot (Q 1.973 at code 31 against a target of 2.0). The
  typical die trimmed to Q code 18 rather than 15, because the conveyors and the bank
  parasitics leave the macro's Q about 5% below the ideal ratio of R1 to R2. The fixed
  part of the R1 bank went from 86 to 92 units, which moves every corner down by three
  codes. With the low-noise conveyor the codes moved again (tt 13, ss_cold 2, ff_hot 28,
  trim bench, schematic), and the fixed part is now 90 units, which leaves about two
  spare codes at each end.

## DVCC+ cell

- The macro output noise was 399 uVrms against 200 (noise bench, tt, schematic). Nearly all of it
  was the 1/f noise current of the X-stage driver and its Z copy (XMNX, XMNZ), then of their PMOS
  sources. The X loop holds IX, so node a moves to cancel each X-stage device's noise and
  carries it into the Z copy, where R2 turns it into filter noise. The input-referred noise at
  100 kHz hid this. The drivers and the PMOS sources are now degenerated with rppd, the X stage
  runs at 40 uA, and the spare current goes to 16 uA tails. The noise bench now reads
  158.5 uVrms at tt and 187.0 uVrms at ff_hot, the worst corner (noise bench, make check,
  schematic). The dvcc testbench prints the Z current noise (inz_1k_pa, inz_na)
  so that you can see this term directly.
- Note that the X stage has no headroom to spare at X = 0.51 V. The driver and its cascode
  keep about 25 mV above VDSAT each, so check them at 3.0 V before you make XRNX longer.
- With the degenerated driver and the wider input pairs, the X follower overshot by 50% on a
  20 mV step (step bench, tt, schematic). The degeneration lowers the driver's
  transconductance, so the 25 fF Miller capacitor no longer split the node-a and X poles.
  The Miller capacitor is now 100 fF with the same 20 kohm zero resistor. The overshoot is
  0.06% at tt, 0% at ss_cold and 2.7% at ff_hot (a 0.5 us step run of the step bench's
  DVCC+ follower, schematic). The step bench of make check gives at most 0.20% at tt and
  3.18% at ff_hot. The alpha and beta poles stay near 200 MHz at ss_cold, while
  gamma's phase lead grows to an equivalent -56 MHz, because the Miller current leaves X
  without reaching Z. The lead and the alpha and beta lags nearly cancel in the filter loop.

## Full-scale tones and the crossings

- The thd bench played its tones at f0 at codes 15/15 and at a fixed 1 MHz, so at ss_cold
  (untrimmed f0 827 kHz) the low-pass tone reached only about 264 mV peak at the output. The
  bench now runs the production trim at each corner, reads the part's own f0 at the corner's
  supply and temperature, and plays 400 mVpp there in LP and HP. Its old output printed the
  peak amplitude under the label mVpp. The bench now prints twice the peak as mVpp, and the
  unit test of the THD measurement holds the peak of a known tone.
- At the trimmed f0 the low-pass tone gave -36.1 dB THD at ss_cold (`signoff sim
  signoff/gunbiq.toml thd --corner ss_cold`, schematic, codes 4/3). Two faults in the DVCC+ X
  stage caused it:
  - The X-stage source ran at 40 uA from a 10 uA reference, but the reference gives 7.5 uA at
    ss_cold, which leaves 30 uA. The trimmed R2 there is 14.2 kohm, so the 0.45 V peak at X1
    asks for 31 uA, and the driver XMNX was cut off at the top of every cycle (its source
    node fell to 0 V). The X and Z sources are now 50 uA (XMPX, XMPZ 25 fingers, with 5.0
    kohm degeneration for the same 0.25 V drop as the reference), 37.5 uA at ss_cold.
  - The X-stage cascodes took their gate from the mirror's cascode bias, which was set
    before XRNX was added. At the low peak of X the driver sat 27 mV inside triode (fullscale
    bench, x_ss_cold). XRCX (30 kohm) was added to lift the X and Z cascode gates (vcnx) above vcn.
  The low-pass tone now gives -49.9 dB at ss_cold and the high-pass tone -54.8 dB (fullscale
  bench in the crossings run). The project's own row thd_f0 (at most -46 dB, thd bench, every
  corner) keeps this case in make check.
- The lift of vcnx is a current through an rppd, so it follows the reference, which is
  highest at the hot corners, where the cascodes need the least lift. A 56 kohm XRCX
  mended ss_cold but gave -45.7 dB at the trimmed f0 in LP at ff_hot (thd bench, ff_hot,
  schematic). 30 kohm balances the two. At ff_hot it gives -48.7 dB, with the X and Z
  cascodes XMNXC and XMNZC up to 116 mV inside triode at the low peak of X (`signoff sim
  crossings/crossings.toml fullscale --corner ff_hot --schematic`). The crossings run gives
  -49.9 dB at x_ss_cold (XMNX 13 mV inside triode) and -49.5 dB at x_ss_bcs (XMNXC and
  XMNZC up to 106 mV inside triode). A cascode bias that replicates the driver and its
  degeneration would remove the conflict. It is not built, so full-scale at f0 stays near
  -50 dB at the extreme corners.
- The 50 uA X stage raises the conveyor's current from 156 to 176 uA at tt (dvcc bench,
  make blocks), and its Z current noise, so the output noise rose from 187.0 to 194.4 uVrms
  at ff_hot, HP (noise bench, make check, extracted core), against 200.
- The agnd bench could not find its source limit at ff, 3.6 V, -40 C (crossings run): the
  class-AB output sources more than its 60 mA sweep before AGND moves by 10 mV. The sweeps
  now run to 150 mA each way, and the limit reads 74.9 mA there (`signoff sim
  crossings/crossings.toml agnd --corner x_ff_wcs --schematic`).
- The dvcc bench fed IB from an ideal 10 uA at every corner. It now takes IB from the bias
  cell with the other outputs loaded by their cells' input diodes, so that the recorded
  poles, rX and noise belong to the real operating point (7.5 uA at ss_cold).

## Drawn core

- A second `make layout` gave a DVCC+ with no devices, and LVS counted none. Magic ran in a
  folder that still held the .mag of the first run, so `load dvcc` read it back and the
  generators failed on top of it. The Makefile now empties each block's Magic folder before
  it runs.
- The kit's generators place each MIM plate and each rppd body on their grid, so the
  schematic's 28.815 um capacitor unit was drawn 28.82 um and the 1.825 um bank unit
  1.83 um. LVS passed within its 1% tolerance, but the extracted bank read 0.22% high. The
  schematics of cfilt, rbank_f0 and rbank_q now give the drawn sizes.
- Three combinations of the kit's MOS generator failed DRC while the DVCC+ was drawn: gate
  vias on connected gates (M2.b), a guarded PMOS contacted at one gate end only (pSD.i), and
  0.6 um devices whose Metal2 pieces fall under the minimum area (M2.d). The script
  contacts the input halves at both gate ends, avoids gate vias on connected gates, and
  paints larger Metal2 pads on the narrow devices.
- The DVCC+ configuration first took its bench from the macro's dvcc bench, which
  instantiates the bias cell and four kit diodes. The drawn cell's row then failed as "bias
  has no layout yet". signoff/dvcc.toml now judges the cell alone with benches/dvcc_cell.sp,
  which sinks IB at the bias cell's value at each corner.
- The trim bench's netlist was read once after the bank was drawn:
  build/signoff/gunbiq/spec/trim/tt_temp_27/cells.spice holds `* rbank_f0, extracted by
  Magic` beside the extracted dvcc and cfilt, and cells/gunbiq.spice no longer includes the
  schematic bank (make check).
- With the core extracted, the stretch row ap_flat reads 1.04 dB at ff_hot against 0.86 dB
  on the schematic, and the output noise 194.4 uVrms at ff_hot, HP (make check). The
  trimmed Q code at ff_hot is 30 of 31, one code short of the end of the R1 bank.
- The crossings run stopped in its fullscale bench with "too few nodes: xr2" once the
  schematic bank left cells/gunbiq.spice: the bench's cell list in crossings/crossings.toml
  lacked rbank_f0. This is the case that taking the include out was meant to catch, and
  rbank_f0 is now in that list too.
- In `signoff sim --schematic` runs the netlist that signoff writes defines tgate twice
  (once as a listed cell and once beside the schematic bank), and the trim simulator
  stopped on ngspice's redefinition warning. The trim deck now includes a copy of the
  netlist that keeps one copy of a subcircuit repeated word for word, and still stops on
  two different definitions of one name.

## Model and production trim

- The model deck stopped while loading with "Undefined parameter [pi]". The netlist
  parser of ngspice knows no pi, so the buffer's lag capacitor in model/gunbiq_model.spice
  and model/yield_die.sp is written with 0.159155, which is 1/(2 pi).
- The model bench's own runs of the dvcc and loop decks used more than one thread (164 %
  CPU for one ngspice). The loop deck sets no thread count and a plain ngspice run gets
  none from the sign-off. The bench now writes its init file with `set num_threads=1`.
- The dvcc bench reads alpha and beta at the X pin, behind rX, into the 15.9 kohm of R2.
  Taken as they are, the element's own rX would count that drop twice (0.37 %). The model
  takes alpha and beta before rX, scaled by 1 + rX/15.9 kohm.
- A single pole can't give both figures that the dvcc bench reads for alpha. At tt it falls
  by 3 dB at 169 MHz, but its phase at 1 MHz equals that of a 67.6 MHz pole, because the X
  follower has a complex pole pair near 150 MHz with excess phase below it (two real poles
  can't fit both either). The filter sees the conveyor only from 0.3 to 3 MHz, where alpha
  is flat to 0.06 % and its lag grows linearly, so the model's pole is the equivalent pole
  from the phase at f0. The band-pass Q of the model then lies within 0.9 % of the
  transistors' at every corner (model bench, `signoff sim ... model --corner
  tt,ss_cold,ff_hot`).
- The first trim-yield run slowed from 35 s to 2.5 minutes for each 50 dice and took about
  20 minutes in all. ngspice kept the plot of every AC sweep. The model die now destroys
  each plot once its response is read, and the 502 dice of `make trim-yield` take 48 s
  with the same codes.
- The first start-up slip tried for a planted fault (the gate of XMS2 on vp) only disabled
  the start-up branch. The reference then started by itself at tt, stayed at zero at
  ss_cold, and at ff_hot the slow-ramp run stopped with "timestep too small", which is no
  catch. The planted slip puts the drain of XMS1 on vn instead, and the reference stays
  near zero current at every corner on both ramps. The beta multiplier starts only
  through its start-up branch, as designed.
- In the first make check of the model and the trim tool, five of the ten mismatch runs
  of the trim bench were killed (exit -9) while a 30-sample trim-sweep shared the
  machine. The kernel's OOM killer took them at 2.3 to 2.6 GB each, because ngspice kept
  every node of every AC sweep and transient of the macro. The simulator wrapper now
  destroys each plot once it has copied the vectors it returns. One trim of a die
  (python3 -m trim macro at tt, 11 sweeps) then peaks at 193 MB.

## Revision B: the conveyor's X stage

Revision B asked for at least 50 mV of VDS - VDSAT on every MOS of the X stage, the Z copy
and the mirror with a 400 mVpp tone at the trimmed f0, and for the output noise to fall from
194.4 to at most 180 uVrms, with the X stage kept class A. Three attempts were run on the
DVCC+ schematic in the macro (fullscale bench of the crossings configuration, dvcc and step
benches, and the noise bench's trim followed by a split of the integrated noise by device).
None met both aims with a class-A stage. The class-AB stage of the next section met both.

- Revision A at the low peak of X in LP (`signoff sim crossings/crossings.toml fullscale
  --corner ff_hot,ss_cold --schematic`): XMNXC -93 mV and XMNX +103 mV, XMNZC -116 mV and
  XMNZ +130 mV at ff_hot; XMNX -13 mV and the mirror XML1/XML2 +9 mV at ss_cold.
- The noise split at ff_hot in HP (noisesplit bench, `signoff sim crossings/crossings.toml
  noisesplit --corner ff_hot --schematic`, codes 27/29, 194.8 uVrms): DVCC1 66.6 % of the
  output noise power, of which XMNX and XMNZ 20.0 % (80 % of it flicker), XRNX and XRNZ
  15.1 %, XML1 and XML2 12.1 % (50 % flicker), XRPX and XRPZ 6.2 %, XMPX and XMPZ 4.6 %;
  DVCC2 23.4 %, the AGND buffer 3.5 %, the output buffer 3.2 %, the banks 3.2 %. The
  attempts below were split the same way on their own schematics after their own trim.
- Attempt 1, no NMOS cascodes in the X stage and the Z copy. Drivers of 96u/1u with 4.6 kohm
  of degeneration: rZ 0.66 to 0.84 Mohm, the alpha pole 44 to 61 MHz, follower overshoot up
  to 13.2 %, and the Q target beyond the R1 bank at ff_hot. Drivers of 192u/2u with 2.34
  kohm: every X and Z device kept 169 to 257 mV and the noise fell to 168.9 uVrms, but THD at
  the trimmed f0 read -43.9 dB at tt and -45.0 dB at ff_hot in LP (row thd_f0, -46 dB), since
  the uncascoded Z copy makes rZ nonlinear (0.85 to 1.03 Mohm).
- Attempt 2, cascoded, wider and less degenerated. The slack is the sum of the driver's and
  the cascode's margin with X held at 0.51 V by a static 0.49 V step on Y1 into 15.9 kohm
  (an operating-point deck of the DVCC+ with the bias cell). It is -71 mV at ff_hot in
  revision A. Drivers of 192u/0.5u under 384u cascodes with 2.08 kohm gave +42 mV, and
  192u cascodes with 1.5 kohm +83 mV, but the overshoot rose to 15 to 28 %, and with 1.5 kohm
  the noise stayed at 192.5 uVrms (codes 27/28), because the degeneration's own noise rose
  as fast as the drivers' fell.
- Attempt 3, cascoded, drivers of 96u/1u (four times the gate area at the same VDSAT),
  mirror 26u/4u under 26u/0.45u cascodes, the X and Z cascode gates from a VGS multiplier
  (W 3u, L 1u, 1.6 VGS) whose 80 mV rise at ss_cold and 75 mV fall at ff_hot follow what the
  X stage needs, and a 150 fF Miller capacitor with 30 kohm. The noise fell to 173.4 uVrms
  and the overshoot to 4.8 %, and the worst margin rose from -116 to -34 mV at ff_hot, but it
  stayed at -4 mV at tt, and THD at the trimmed f0 fell to -42.4 dB at ss_cold in LP. Run one
  change at a time, the mirror alone gave -49.4 dB there and the larger drivers alone
  -44.2 dB: their gate capacitance on node a slows the X loop, and the driver, which is
  within 6 uA of cut-off at the high peak at ss_cold, is then corrected less.

The cause is the X stage's current. Its source is 5 IB, and IB follows the reference, which
is PTAT over rppd: 7.5 uA at ss_cold, 10 uA at tt, 13.2 uA at ff_hot. The signal current
does not follow it (0.447 V over the trimmed R2: 31.5, 28 and 25.3 uA), so at ff_hot the
NMOS stack carries 66 + 26 = 92 uA at the low peak of X (0.553 V). The degeneration then
takes about 0.2 V and each VDSAT 0.14 to 0.18 V at 85 C, which leaves 8 to 14 mV for both
margins together whatever the cascode gate, and 70 to 80 mV at tt. Less degeneration costs
the noise margin, and no cascode costs THD at f0. A class-AB X stage, whose NMOS carries the
signal current and a small standing current at the low peak, or an X-stage current that does
not rise with temperature, removes the conflict. The class-AB stage was chosen, because it
also lowers the standing current and with it the noise of every X-stage device.

## Revision B: the class-AB X stage

The X stage and its Z copy are now class AB. Node a drives the NMOS drivers XMNX and XMNZ as
before, and a floating pair (XMFP, XMFN) carries node a to the gate pg of the PMOS sources
XMPX and XMPZ, as in the AGND buffer. Two replica stacks set the quiescent current to about
1.5 IB (15 uA at tt). At the low peak of X the NMOS stack carries the signal current and
less than that quiescent current on top of it, where the class-A stage added 5 IB. Both gates are shared with the Z copy, so the
control's own noise and the floating pair's current move X and Z alike and do not reach Z.
Each step below was run on the schematic of that step unless it says extracted.

- The first cut kept the revision A cascode bias and mirror. The slack of driver and cascode
  together at ff_hot rose from 8 to 14 mV to 135 mV in LP, but THD at the trimmed f0 read
  -45.1 dB at ss_cold in LP, the mirror kept 6 to 8 mV at ss_cold, and the mirror cascode
  XML2C fell to -5 mV at ff_hot (fullscale bench, `signoff sim crossings/crossings.toml
  fullscale --corner tt,ss_cold,ff_hot --schematic`). At the high peak of X the NMOS driver
  runs near its least current, so node a falls further than in class A, and XML2C's drain is
  node a.
- The cascode gates need to fall about 100 mV from tt to ff_hot and rise about 80 mV to
  ss_cold, since the drivers' VGS does. The long diode XMB2 moved the other way (1.115,
  1.127 and 1.164 V). The X and Z cascodes now take vcnx from a VGS multiplier (XMV, XRV1,
  XRV2) at a density low enough for a strong negative temperature coefficient, and XRCX is
  gone.
- The mirror now has twice the W/L of revision A at a longer L (52 by 3 um), for less
  VDSAT and less flicker noise, and its cascodes take vcm, 7 kohm above vcnx (XRVM), so that
  XML2 and XML2C share node a's room at ff_hot. A 104 by 4 um mirror gave 172.8 uVrms but
  10.1 % follower overshoot at ff_hot (step bench), because its gate capacitance slows node
  b. 78 by 3 um gave 173.8 uVrms and 7.9 %.
- With the quiescent current cut to 1.1 IB, the X loop lagged more: the equivalent pole of
  alpha at 1 MHz fell from 58.0 to 44.7 MHz at ss_cold while gamma's lead stayed at 55 MHz
  (dvcc bench, `signoff sim signoff/gunbiq.toml dvcc --corner ss_cold --schematic`), and the
  Q code went to 1 at ss_cold (fullscale bench). A balance capacitor XCX from X to VSSA
  restores it: its current leaves X but is not copied into Z, so it adds lead to gamma only.
  The quiescent current went back up to 1.5 IB for the same reason.
- The follower overshot by 14 % at tt with 100 fF of Miller capacitance and the balance
  capacitor, and by 10.0 % at ff_hot on the extracted cell with 120 fF (step bench). XCC
  went to 140 fF, with XCX at 20 fF: 2.0, 0.4 and 4.8 % at tt, ss_cold and ff_hot (step
  bench, make check, extracted). That bench loaded X too lightly, as the section on the
  follower on its trimmed bank shows.
- THD at the trimmed f0 read -41.7 dB at ss_cold in LP with 8 uA in the floating pair and
  -49.2 dB with 2 uA (fullscale bench). The larger pair current couples pg more tightly to
  node a. The input pairs then set the limit: a full-scale tone swings X by 0.45 V, beyond
  the 0.28 V of linear range of a 16 uA split tail over 17.6 kohm. The tails are now 20 uA
  (0.35 V), and THD reads -55.5 dB at ss_cold in LP.
- Drivers of 96 by 1 um cut the noise to 170.2 uVrms, but their gate capacitance on node a
  raised the overshoot to 14 to 17 %, so the drivers stay at 48 by 0.5 um.
- The output noise at ff_hot in HP is 171.5 uVrms on the extracted core (noise bench,
  `signoff sim signoff/gunbiq.toml noise --corner ff_hot`). Split by device on the schematic
  (noisesplit bench, `signoff sim crossings/crossings.toml noisesplit --corner ff_hot
  --schematic`, codes 27/29, 171.7 uVrms): DVCC1 62.5 % of the power, of which XMNX and
  XMNZ 16.0 % (64 % of it flicker), XML1 and XML2 15.2 % (22 % flicker), XRNX and XRNZ
  10.2 %, XRPX and XRPZ 4.8 %, XR1 and XR2 4.5 %; DVCC2 24.4 %, the AGND buffer 4.5 %, the
  output buffer 4.1 %, the banks 4.2 %. Against revision A (194.8 uVrms, the split in the
  previous section), the drivers' noise power fell by 38 % and their degeneration's by
  48 %, because both run at 1.5 IB instead of 5 IB.

- The crossings run was made again on this conveyor (results/crossings.md, schematic, no
  run failed). The conveyors keep at least 53 mV at x_ss_bcs (XMNZC, LP) and 91 mV at
  x_ss_cold, and the all-pass tone gives -48.8 dB at x_ss_cold and -47.9 dB at x_ss_bcs,
  against -47.0 and -44.0 dB before. On 10 mismatch samples at ss_cold the conveyors keep
  79 to 112 mV, but THD at the trimmed f0 in LP spreads from -53.9 to -45.4 dB, and five
  samples miss -50 dB. Revision A on the same samples gave -29.1 to -44.8 dB in LP
  (`signoff sim crossings/crossings.toml fullscale --corner ss_cold --schematic --samples
  10` at the revision A commit 3f15a43). The row thd_f0 is judged at the corners only, so
  this spread stands in signoff/pending as thd-f0-mismatch.

## The X follower on its trimmed bank

- In the macro, DVCC1's follower (X1 - VF - AGND against -VS3, a 20 mV VIN step in LP at the
  trimmed codes) overshot by 19.9 % at ff_hot, 10.9 % at tt and 4.7 % at ss_cold with the
  140 fF Miller capacitor (a deck of the whole macro run outside the benches, extracted
  core), while the step bench read 4.84 % at worst. The step bench stepped Y1 of both
  conveyors together with Y2 on AGND, on banks at code 15 and with no wire on X.
- The X stage's transconductance is only a few times 1/R2, so the X loop's crossover rises
  and its second pole falls as R2 rises. Broken at XM3's gate in the step bench's setting,
  the loop kept 59.8 deg at ff_hot on F code 0, 49.9 deg on F code 27 and 48.8 deg on F code
  31 (a loop-gain deck with Tian injection, extracted dvcc).
- The step bench now steps each conveyor's Y1 and then its Y2 alone, with X on its bank at
  the trimmed code and 30 fF of wire, and reads X against AGND. On the 140 fF conveyor it
  read 18.1 % at ff_hot and 10.0 % at tt on the Y2 step (`signoff sim signoff/gunbiq.toml
  step`, extracted dvcc).
- These were tried on the schematic, with the loop-gain deck at ff_hot on F code 27 unless
  a line says otherwise:
  - A faster PMOS source (XMPX and XMPZ at half length), twice the floating-pair current,
    or a quiescent current of 2 IB (on F code 31) raised the margin by 1.4 deg at most or
    lowered it, because the crossover rose with the output stage's transconductance.
  - The Miller current returned at the mirror cascode's source (na) gave 46.9 deg.
  - The zero resistor alone at 10, 15, 25 or 35 kohm gave 43 to 54 deg.
  - Input degeneration of 24 kohm with a 160 fF Miller capacitor gave 67.4 deg on F code
    31, but the Q code went to 0 at ss_cold, the noise to 185.5 uVrms at ff_hot in HP and
    the bandwidth move over the F codes to 7.4 to 11.1 % (trim and noise benches,
    schematic), because alpha lags more while gamma's lead stays.
- XCC is now 220 fF and XRC 25 kohm, and XCX is removed. The zero resistor puts the
  compensation zero under the crossover, so the crossover stays near 51 MHz at ff_hot while
  the loop keeps 69.1 deg on F code 27, 67.9 deg on F code 31, 76.2 deg at tt and 82.3 deg
  at ss_cold (the same loop-gain deck, extracted dvcc). The step bench reads 0 % on every
  conveyor step at every corner (make check), and the macro deck 0.34, 0.08 and 0.11 % at
  ff_hot, tt and ss_cold.
- Gamma's lead now comes from the Miller current alone. It grows with R2, so the bandwidth
  moves by 7.2, 6.1 and 8.8 % over the F codes at tt, ss_cold and ff_hot, against 5.1, 4.2
  and 6.4 % before, and the all-pass flatness at the trimmed codes is 0.34, 0.82 and 0.52 dB
  against 0.32, 0.70 and 0.47 dB (trim bench, make check, extracted core). The trim finds
  the same codes as before at every corner.
- The X loop's gain at 1 MHz fell by 3 dB (31.4 to 28.4 dB at ss_cold, the loop-gain deck),
  since below the zero it goes as 1/XCC. THD at the trimmed f0 holds at the corners (row
  thd_f0, -55.4 dB at worst), but over 10 mismatch samples at ss_cold the crossings run
  gives -53.8 to -39.2 dB in LP. Removing XCX shifts every later mismatch draw, so that run
  draws other samples than the record before it. With XCX kept at 1.5 fF, which keeps the
  draws of that record, the 220 fF compensation moves THD in LP by 0 to +1.3 dB on each
  sample (`signoff sim crossings/crossings.toml fullscale --corner ss_cold --schematic
  --samples 10` in a copy of the project). In the worst sample of the new run (-39.2 dB),
  X2 reads -34.5 dB against -43.7 dB at its input N2, with node a of DVCC2 swinging
  114 mV, so that distortion arises in DVCC2's class-AB X stage.

## Input wells of the drawn DVCC+

- Each DVCC+ input half has an n-well of its own tied to its source (s1 to s4), and the
  kit's extraction leaves the well-to-substrate junction out, so about 25 fF on each of s1
  to s4 is in no netlist that the sign-off simulates. The wellcap bench adds 25 fF from each
  of s1 to s4 to VSSA inside the extracted dvcc and runs the five modes at codes 15/15
  (`signoff sim crossings/crossings.toml wellcap --corner tt,ss_cold,ff_hot`, extracted
  core). f0 moves by -0.002 %, band-pass Q by -0.001 % and ap_flat by +0.0004 dB at most,
  because s1 to s4 are the input devices' sources, whose impedance of a few kohm puts
  25 fF at a pole above 1 GHz.

## Revision B: the AGND buffer's rail rejection

- Rail rejection at 10 MHz in LP read 21.7 dB at ss_cold (psrr bench, extracted core), and
  rippling each block's rail alone put the AGND buffer at -22.4 dB at VOUT. The source-side
  Miller network XCCP/XRZP held the gate gp of XMP to AGND, while gp reaches the rail only
  through the floating PMOS XMABP, about 25 to 28 kohm at 3 to 4 uA. At 10 MHz about 18 %
  of the ripple stayed on the VSG of XMP (vsg_10m_db -14.7 dB at ss_cold, agnd bench).
  XCCP now returns its Miller current into gp through the common gate XMCN from the quiet
  node sa, so no capacitor ties gp to AGND. XMP is halved (150 um), which halves its
  gate-drain overlap onto gp, and vbp and vbn get 0.49 pF each to their rails. vsg_10m_db
  is now -32.3 dB, the AGND buffer's own rejection at 10 MHz 42.8 dB, and psrr_10m 36.1 dB
  at ss_cold (agnd and psrr benches, `signoff sim signoff/gunbiq.toml agnd psrr --corner
  ss_cold`, schematic AGND buffer).
- Moving all the compensation to the sink side raised the rejection by 13 to 15 dB, but the
  phase margin fell to 44 deg inside the macro: without a Miller path, gp follows gn through
  the floating pair with a pole near 12 MHz, under the crossover. The common gate restores
  the source-side Miller action.
- An RC filter on the gate of XMP (200 kohm and 1 pF to VDDA) reached 49 to 60 dB, but the
  output impedance at 2 MHz rose to 46 to 58 ohm, because above the RC corner only XMN drives
  AGND. It was dropped.
- With the common gate and the old 5.2 kohm sink-side zero resistor, the margin was 64 deg
  in the agnd bench but 45 to 47 deg in the macro, whose load on AGND is only about 1.9 pF.
  XRZN is now 3.1 kohm and XCCN 0.73 pF, which give 76 to 80 deg in the macro.
- The agnd bench takes the phase margin from the loop gain H/(1 - H) of the VCM-to-AGND
  response, because the feedback gate is wired inside the cell. Against a Tian probe at the
  gate of XM1 in a copy of the cell it reads 0.8 to 0.9 deg high at every corner.

## Revision B: the all-pass inverter

- The inverter's output stage ran at 16 IB into about 15 kohm (0.891 mA at tt and 1.205 mA
  at ff_hot in all, idd bench). It now has an amplifier of its own, apamp, whose output
  stage runs at 6 IB (42 uA at tt), and the macro draws 0.819 mA at tt and 1.105 mA at
  ff_hot (idd bench with every pin high, `signoff sim signoff/gunbiq.toml idd --corner
  tt,ss_cold,ff_hot`). The buffer's 1.3 kohm nulling resistor left a right-half-plane
  zero with the smaller output NMOS (1/gm about 1.7 kohm), and the inverter's margin fell to
  72.7 deg in the macro. apamp's resistor is 2.6 kohm, which puts the zero near 120 MHz.
- The loop bench loaded the inverter with R1 alone and read about 3 deg above the margin of
  the loop opened inside the macro, because the steering switch and the R1 bank's switches
  add about 0.6 pF on VS2. The bench now carries that capacitor and agrees within 0.6 deg.
- The all-pass dip at f0 (|H| 0.90 at ff_hot) is the excess damping that the conveyors add
  to the denominator. Solving the filter node with the excess damping split into a part in
  the integrator path, which VS3 also drives (epsilon_c), and a part at VF alone, the
  all-pass at f0 is (epsilon_c - k)/(1 + epsilon) for an inverter gain k, against
  band-pass 1/(1 + epsilon) and band-stop epsilon_c/(1 + epsilon). A flat all-pass needs
  k = 1 + epsilon + epsilon_c = (abs(H_ap(1 kHz)) + Re H_bs(f0))/Re H_bp(f0), which reads
  1.105 to 1.119 at codes 15/15 over the corners. A first estimate of k = 1 + epsilon
  (about 1.06) left a 0.45 dB dip, because 87 % of the excess damping also reaches the
  numerator through VS3 with the opposite sign. The inverter is now 11 units over 10 of one
  rppd unit (gain 1.10), and ap_flat reads 0.30 to 0.31 dB at codes 15/15 over the corners
  (function bench, extracted core).
- The excess damping scales with R1 (x1.5 between Q codes 3 and 30) and grows with the F
  code from 0 to 15, so one ratio can't hold every code: at the trimmed codes the flatness
  is 0.30 dB at tt, 0.58 dB at ss_cold and 0.45 dB at ff_hot (ap_flat_trimmed_db, trim
  bench, extracted core). With the class-AB conveyor it is 0.32, 0.70 and 0.47 dB (make
  check), since that conveyor keeps the phase balance of revision A. Removing the excess
  damping at its source, in the conveyors' phase, is not designed.
- With the revision A conveyor, a 400 mVpp all-pass tone at the trimmed f0 at ss_cold left
  the output NMOS of the inverter at least 25.0 uA, at the negative peak of VIN, and gave
  -46.9 dB THD at VOUT
  (apinv_sink_min_ua, fullscale bench, `signoff sim crossings/crossings.toml fullscale
  --corner ss_cold`, extracted core). At f0, VF follows VINV, so R1 carries little of the
  peak, and the feedback resistor loads the stage most.
- The crossings run plays the same all-pass tone. With the revision A conveyor, THD at VOUT
  was -47.0 dB at x_ss_cold and -44.0 dB at x_ss_bcs (schematic), where the conveyors'
  cascodes also ran out of headroom (sat_margin_mv -66.6 mV). The class-AB conveyor's
  figures are in the section on it. No row judges all-pass THD at f0; the
  own row thd_f0 covers low-pass and high-pass.
