Gunbiq design review
====================

The plan of Gunbiq went through two reviews before the circuits were built, both
by reading the plan and the specification, with no simulation. The first cut and the
plan for the drawn core then went through a third review. The tables below are the
project's record of each case found: how severe it is, what the design does about it,
and the test or sign-off row that covers it. Results in the first two tables come from
the runs named in their last column, on the schematic with estimated wire loads. The
third table names the view of each result.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 9 30 30 25

   * - Case
     - Severity
     - Failing case
     - Fix in the design
     - Covered by, with its result
   * - DR1
     - serious
     - The conveyor poles of alpha1, gamma1, beta2 and gamma2 lie in the filter
       loop and raise Q. With 30 MHz poles Q reaches 2.7 and the all-pass check at
       f0 fails.
     - The DVCC+ pairs are degenerated and kept fast. The dvcc bench converts the
       phase of each gain at 1 MHz into an equivalent pole. The Q bank is centred on
       the simulated Q at typical.
     - dvcc bench (make blocks): the alpha and beta -3 dB points are 199 and
       195 MHz at ss_cold. gamma does not roll off but rises by 3 dB near 42 MHz,
       with a phase lead, so its budget of 150 MHz is not met as written. The phase
       at 1 MHz gives a sum of f0/fp of -0.004 at ss_cold, inside 0.03. The rows
       hold (make check): function 0.53 dB, q_trimmed 2.00 to 2.02.
   * - DR2
     - serious
     - f0 read as the low-pass -90 degree point sits up to 4% below the pole when
       the conveyors and the buffer add phase.
     - f0 is the pole frequency of a least-squares fit of the low-pass magnitude
       over 0.3 to 3 f0. Band-pass Q is taken from the -3 dB edges.
     - tests/test_response.py, including a response with an extra 30 MHz pole and
       a buffer lag (f0 within 0.1%). Rows f0_trimmed (1000.7 to 1008.7 kHz) and
       q_trimmed, make check.
   * - DR3
     - serious
     - Scoring the all-pass as (1 - H)/2 at 2 f0 turns the buffer lag into a
       1.2 to 1.6 dB error, so an ideal filter would fail.
     - The all-pass is scored as abs(H) against 0 dB at 0.2, 0.5, 2 and 5 f0, with
       an inversion guard abs((1 - H)/2) at f0 only.
     - function bench and tests/test_response.py. The planted fault
       tests/cases/neg2_inverted.patch swaps the NEG2 buffer's outputs and fails
       function_tt with 30.1 dB (faults check, make check).
   * - DR4
     - serious
     - AGND carries twice the sum of both X currents, 80 to 95 uA for a full-scale
       tone at f0, which a class-A buffer of 60 uA cannot deliver. The 100 kHz THD
       row never sees it.
     - Class-AB AGND buffer with a quiescent current under 150 uA. The thd bench
       also plays a 400 mVpp tone at f0 in LP and HP and records thd_f0_db and
       agnd_dev_mv.
     - agnd bench (make blocks): output impedance at most 24.6 ohm to 2 MHz. Its
       quiescent current is 142 uA at tt but 209 uA at ff_hot, over the 150 uA
       budget. thd bench (make check): thd_f0_db -55.4 dB at worst (ss_cold, HP),
       AGND moves by at most 1.13 mV. The crossings run plays the same tones at
       x_ss_cold and x_ss_bcs (results/crossings.md).
   * - DR5
     - serious
     - Trim switches at the AGND end conduct through the NMOS only. Equal 200 ohm
       switches give a 4.2% step at the 15 to 16 carry, where the typical die sits.
     - Every switch is sized to at most 0.1 of its segment, and VCM is 1.0 V for
       more NMOS drive. The R1 string keeps every switch at its low end.
     - rbank bench (make blocks): steps of 1.30 to 2.18% and a switch share of at
       most 0.051 at every corner. Rows f0_trimmed and f0_trimmed_mc (989.4 to
       1010 kHz over mismatch), make check.
   * - DR6
     - moderate
     - X1 and N2 swing 0.45 to 0.49 V about AGND, and each pair sees 0.46 V
       differential. A plain pair has too little input range at ss_cold.
     - VCM is 1.0 V, and both conveyor pairs are degenerated with split tails.
     - thd bench, make check: thd -75.6 dB at worst (ff_hot). The crossings run is
       not built yet.
   * - DR7
     - moderate
     - The whole rail rejection target was given to the buffer, while the X error
       of DVCC1 reaches VOUT at 0 dB in LP.
     - Budgets at 100 kHz: obuf 54 dB, DVCC1 56 dB, DVCC2 46 dB, AGND 40 dB.
     - dvcc bench (psrr_x_db at least 100.2 dB), agnd bench (at least 60.4 dB),
       make blocks. Rows psrr_100k (77.7 dB) and psrr_100k_mc (65.5 dB), make
       check.
   * - DR8
     - moderate
     - The current table did not add up (the all-pass inverter was booked wrongly,
       and the bias outputs were counted twice).
     - The all-pass inverter is the op amp at 7 uA bias. Each block has its own
       supply pin inside the core, so each current is read on its own.
     - idd bench with every pin high, make check: 0.819 mA at tt, of which each DVCC+
       176 uA, obuf 211 uA, apinv 77 uA, agnd 142 uA, bias 26 uA and the pins'
       pull-downs 12 uA.
   * - DR9
     - moderate
     - A model typed from the transfer function misses rX, the node capacitances
       and the buffer lag, and reads f0 3.3 to 3.8% low.
     - The model is not built yet. It must carry alpha, beta, gamma with their
       poles, rX, rZ, CY and CZ from the dvcc bench, and obuf as a one-pole
       follower, and find f0 the same way as the transistor benches.
     - Row model_f0, in signoff/pending.
   * - DR10
     - minor
     - On the 1 ms ramp the reference settles before the ramp ends, so the settling
       time counted from the ramp's end is negative and fails a lone maximum.
     - settle_us is clamped at 0 and rounded up to the 0.1 us step.
     - startup bench, row startup_time (0.1 us at worst), make check.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 9 30 30 25

   * - Case
     - Severity
     - Failing case
     - Fix in the design
     - Covered by, with its result
   * - SR1
     - serious
     - Production trim sets the codes once at 3.3 V, but the rail may then be
       anywhere from 3.0 to 3.6 V. A bench that trims again at each supply never
       sees the switches' share of R move with the rail.
     - The trim bench trims each corner at 3.3 V and 27 C, holds both codes, and
       then reads f0 and Q at 3.0, 3.3 and 3.6 V. Every reading is judged by the
       rows.
     - trim bench, make check: f0 1000.7 to 1008.7 kHz and Q 2.00 to 2.02 over
       the three corners and three supplies with the codes held.
   * - SR2
     - serious
     - Band-stop was scored only at 0.2, 0.5, 2 and 5 f0, where an all-pass in its
       place errs by 0.46 dB at most. A steering fault that turns band-stop into
       all-pass would pass.
     - shape_err_db also finds the minimum of abs(H) within 5% of f0, sampled at
       200 points a decade, and scores 20 dB unless that minimum lies at least
       20 dB below the passband.
     - tests/test_response.py (an all-pass scored as band-stop fails). The planted
       fault tests/cases/bs_decoded_as_ap.patch decodes the VINV select from SEL1 and
       SEL3 and fails function_tt with 20 dB (faults check, make check).
   * - SR3
     - serious
     - A noise deck at fixed codes reads the fast corner with f0 near 1.23 MHz, so
       much of the Q peak lies above the 1 MHz integration limit and the reading is
       about 20% low.
     - The noise bench runs the production trim first at each corner, then
       integrates the output noise from 1 kHz to 1 MHz with the codes found.
     - noise bench, make check: 187.0 uVrms at worst (ff_hot, trimmed to codes
       27 and 29).

Review of the first cut and of the plan for the drawn core
----------------------------------------------------------

FR1 to FR5 were found in the first cut. DR11 to DR15 were found in the plan for the
drawn core and the model, before either was built. Results marked extracted come from
the macro with dvcc, cfilt and rbank_f0 simulated from their Magic extraction and the
other blocks from their schematics (make check).

.. list-table::
   :header-rows: 1
   :widths: 6 9 30 30 25

   * - Case
     - Severity
     - Failing case
     - Fix in the design
     - Covered by, with its result
   * - FR1
     - serious
     - The corners were closed without a run at the crossings of the ranges (slow and
       cold, fast and hot at the low rail, passives against transistors), and no
       full-scale tone was played at the trimmed f0 with the devices' headroom read.
     - make crossings runs each block's shortest bench at six crossings, on the
       schematic, and plays 400 mVpp at the trimmed f0 in LP and HP with the
       VDS - VDSAT of every signal-path device (fullscale bench). It found the
       clipping X stage and the agnd bench's short sweep, both mended.
     - results/crossings.md (make crossings, schematic): every row that its benches
       print is met at every crossing, and only the stretch row ap_flat is missed.
       Full-scale at f0 gives -49.9 dB at x_ss_cold and -49.5 dB at x_ss_bcs, with
       the X-stage driver or the X and Z cascodes up to 106 mV inside triode at the
       peaks.
   * - FR2
     - serious
     - The f0 tones of the thd bench ran at codes 15/15 and 1 MHz, so at ss_cold
       (untrimmed f0 827 kHz) the low-pass tone reached 264 mV peak instead of
       400 mV, and the stress on X1, X2 and AGND was understated at every corner
       but tt.
     - The thd bench runs the production trim and plays both tones at the part's
       own f0. It found -36.1 dB in LP at ss_cold, mended in the DVCC+ X stage (see
       the design notes). The project's own row thd_f0 keeps the case.
     - thd bench, row thd_f0 (at most -50 dB since revision B), make check, extracted:
       -55.4 dB at worst (ss_cold, HP), with AGND moving by at most 1.13 mV.
   * - FR3
     - minor
     - The thd post-processor printed the peak amplitude under the label mVpp, a
       factor of 2.
     - The bench prints twice the fitted peak as mVpp.
     - tests/test_waveform.py holds the peak of a known tone; thd bench prints
       800.6 mVpp for the low-pass tone at f0 at tt.
   * - FR4
     - moderate
     - The specification asks for two planted circuit faults, one of which moves a
       figure of the model. Both planted faults were in the control logic.
     - Two slips in transistor cells that are simulated from their schematics: the op
       amp's Miller capacitor drawn at a tenth of its value, and the drain of the bias
       cell's start-up kick device on the wrong node (see DR12).
     - The [[fault]] entries of signoff/gunbiq.toml, each of which must fail its row
       (make check).
   * - FR5
     - moderate
     - The dvcc bench fed IB from an ideal 10 uA, while the bias cell gives 7.5 uA at
       ss_cold, so the recorded poles and rX belonged to another operating point.
     - The dvcc bench takes IB from the bias cell, its other outputs loaded by their
       cells' input diodes.
     - dvcc bench (make blocks, extracted DVCC+): see the block table of the README.
   * - DR11
     - serious
     - Once rbank_f0 is drawn, the command benches (trim, drift, noise) would still
       simulate the schematic bank, because it was in none of their cell lists and
       cells/gunbiq.spice included it.
     - rbank_f0 is a listed cell with its layout key and is in the cell list of
       every command bench (trim, drift, thd, noise). The include is gone from
       cells/gunbiq.spice. The trim simulator stops on ngspice's "redefinition of
       .subckt" warning.
     - tests/test_engine.py (a redefinition fails the run). The trim bench's netlist
       holds "rbank_f0, extracted by Magic" (design notes). Rows f0_trimmed
       (992.2 to 1000.1 kHz) and f0_drift (-1.08 % at worst), make check, extracted.
   * - DR12
     - serious
     - A circuit fault planted in the DVCC+ schematic changes no simulated figure once
       the cell is drawn, and a gain slip of a few percent is absorbed by the trim.
     - Both circuit faults are planted in cells simulated from their schematics, with
       the build step make schematics netlist, and each aims at a short bench whose row
       the slip really breaks. The op amp's Miller capacitor at a tenth of its value
       (tests/cases/opamp_miller_cap_tenth.patch) drops the buffer's phase margin and
       moves the buffer pole that the model takes from the loop bench. The start-up
       kick device with its drain on vn (tests/cases/bias_startup_kick_on_vn.patch)
       leaves the reference at zero current.
     - Faults on spec:loop_pm and spec:startup_current (make check). In a patched
       copy, loop_pm reads 11.3 to 16.0 deg against 66.8 deg at worst unpatched,
       the model bench's buffer pole moves from 30.7 to 98.7 MHz at tt, and iref_ua
       reads under 2e-5 uA on both ramps at every corner (signoff sim in the copy).
   * - DR13
     - serious
     - A model cell named dvcc or opamp is hidden by the transistor cell of the same
       name, so model_f0 would read 0.00 %.
     - The model cells are dvcc_beh and obuf_beh, and the simulator stops on a
       redefined subcircuit. The model bench scales alpha of DVCC1 by 0.97 and fails
       unless the model's f0 moves by -1.51 % within 0.3 %.
     - tests/test_engine.py, tests/test_model.py; model bench, row model_f0
       (make check).
   * - DR14
     - moderate
     - The dvcc bench biased the conveyor with an ideal 10 uA (the same case as FR5).
     - The dvcc bench takes IB from the bias cell. signoff/dvcc.toml, which judges
       the drawn cell alone, sinks IB at the bias cell's value at each corner. The
       model bench runs the same dvcc bench deck at the corner of its run and takes
       every conveyor parameter from it.
     - dvcc bench (make blocks), signoff/dvcc.toml (alpha, extracted) and the model
       bench (model_f0, make check).
   * - DR15
     - moderate
     - The four DVCC+ input devices have their bodies on their own sources, so one
       shared n-well shorts s1 to s2 across the degeneration resistor.
     - Each input device is drawn as two halves, each in its own n-well and tap ring
       tied to its source, in one common-centroid row 1 2 3 4 4 3 2 1 with a dummy at
       each end.
     - signoff/dvcc.toml, drc and lvs (make check).


Review of revision B
--------------------

DR16 to DR18 were found in the plan for revision B before it was built. RB1 to RB7 are
the thin places that a review of the revision A sign-off run found. Results come from the
runs named in the last column, with dvcc, cfilt and rbank_f0 simulated from their
extraction and the other blocks from their schematics, unless a line says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 9 30 30 25

   * - Case
     - Severity
     - Failing case
     - Fix in the design
     - Covered by, with its result
   * - DR16
     - serious
     - A 4 pF capacitor from the gate of the AGND buffer's source device XMP to VDDA
       puts a pole near 6.6 MHz inside the AGND loop and buys only about 5 dB of the
       11.3 dB needed at 10 MHz.
     - No capacitor on the gate gp. The source-side Miller capacitor returns its current
       into gp through the common gate XMCN from a quiet node, XMP is halved, and the
       floating pair's gate lines get 0.49 pF each to their rails. The loop was measured
       to cross at 35 to 49 MHz in the agnd bench, not near 15 MHz.
     - agnd bench, every corner (`signoff sim signoff/gunbiq.toml agnd`, schematic):
       agnd_pm_deg 75.6 to 79.4 deg (from H/(1 - H), 0.8 to 0.9 deg above a Tian probe),
       vsg_10m_db -29.4 to -32.3 dB, peaking 0 dB, overshoot at most 0.69 %. The
       crossings run gives the overshoot at x_ss_bcs (results/crossings.md). Row
       psrr_10m, make check.
   * - DR17
     - serious
     - With the inverter's output stage at 4 IB, the feedback resistor and R1 at Q code 3
       leave about 1 uA in the sink at the negative peak of a full-scale all-pass tone at
       ss_cold.
     - The inverter has its own amplifier (apamp) with the output stage at 6 IB.
     - fullscale bench, all-pass tone at the trimmed f0 at ss_cold: apinv_sink_min_ua
       25.0 uA, THD -46.9 dB (`signoff sim crossings/crossings.toml fullscale --corner
       ss_cold`), and in the crossings run. Rows loop_pm and supply_current_corners, make
       check.
   * - DR18
     - moderate
     - Raising VCM for the X-stage headroom can't be signed off, because every locked
       corner runs at vcm = 1.0 V.
     - VCM stays 1.00 V. Wider devices and a cascode bias that follows the X stage were
       tried (RB1) and are not enough.
     - The attempts are in the design notes (Revision B: the conveyor's X stage).
   * - RB1
     - serious
     - With a 400 mVpp tone at the trimmed f0, the X stage and the Z copy run out of
       headroom: XMNZC -115.2 mV and XMNXC -93 mV at ff_hot in LP, XMNX -13 mV at
       ss_cold, and the mirror at 9 mV.
     - The class-A X stage left 8 to 14 mV for driver and cascode together at ff_hot,
       because its current follows the reference (92 uA at the low peak), and three
       attempts with it failed (design notes). The X stage and the Z copy are now class AB
       at 1.5 IB, with their own cascode bias (CA1 to CA6 below).
     - Rows sat_margin and sat_margin_mc (thd and trim benches, make check): 52 mV at
       ff_hot (XMFK of DVCC2, LP), 64 mV on the 10 samples at tt. Before: -115.2 mV at
       ff_hot (fullscale bench). The crossings run adds 10 samples at ss_cold.
   * - RB2
     - moderate
     - The output noise reads 194.4 uVrms at ff_hot in HP against the 200 uVrms row.
     - The class-AB X stage of RB1 runs its drivers and their degeneration at 1.5 IB
       instead of 5 IB, and the mirror is longer.
     - Row noise (noise bench, make check): 171.3 uVrms at ff_hot in HP, against 194.8
       before. The noisesplit bench splits both by device (design notes).
   * - RB3
     - moderate
     - Rail rejection at 10 MHz reads 21.7 dB at ss_cold (stretch row 30 dB), and the AGND
       buffer's rail reaches VOUT at -22.4 dB.
     - The AGND buffer of DR16.
     - Row psrr_10m (make check): 36.7 dB at worst, ss_cold.
   * - RB4
     - moderate
     - The all-pass dips to 0.90 at f0 (1.04 dB at ff_hot, stretch row 0.5 dB), because
       the conveyors' excess damping is in the denominator only.
     - The inverter's gain is 1.10 (11 rppd units over 10), from k = 1 + epsilon +
       epsilon_c measured over the corners and codes (design notes). One gain can't follow
       the damping over every code.
     - Row ap_flat (make check): 0.29 to 0.32 dB. ap_flat_trimmed_db (trim bench, make
       check): 0.34, 0.82 and 0.52 dB at tt, ss_cold and ff_hot. Open as ap-flat-codes in
       signoff/pending.
   * - RB5
     - moderate
     - The macro draws 1.205 mA at ff_hot, over the 1.2 mA that the specification
       states at typical.
     - The inverter's output stage at 6 IB (DR17).
     - idd bench with every pin high, row supply_current_corners (make check): 0.743,
       0.544 and 1.010 mA at tt, ss_cold and ff_hot, with the class-AB X stage of RB1.
   * - RB6
     - minor
     - The output offset from VCM was not reported.
     - The psrr bench prints vout_offset_mv at its operating point.
     - psrr bench at every corner and on 10 samples at tt (make check); the datasheet
       gives the spread.
   * - RB7
     - minor
     - The input wells' junction capacitance (about 25 fF on each of s1 to s4) is in no
       netlist, because the kit's extraction leaves n-well capacitance out.
     - None needed: adding it moves f0 by -0.002 % and ap_flat by +0.0004 dB at most.
     - wellcap bench (`signoff sim crossings/crossings.toml wellcap --corner
       tt,ss_cold,ff_hot`).

Review of the class-AB X stage
------------------------------

RB1 and RB2 could not be closed with a class-A X stage, so the conveyor's X stage and Z copy
were made class AB. CA1 to CA6 are the hazards of that change, each found in a run of the
schematic while the stage was built, and CA7 was found later on the extracted core. Each is
covered by the run in the last column, with dvcc, cfilt and rbank_f0 simulated from their
extraction unless a line says schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 9 30 30 25

   * - Case
     - Severity
     - Failing case
     - Fix in the design
     - Covered by, with its result
   * - CA1
     - serious
     - At a lower quiescent current the X loop lags more, so gamma's lead no longer
       balances the lag of alpha and beta. The Q code went to 1 of 31 at ss_cold.
     - The Miller capacitor's current leaves X but is not copied into Z, so it adds lead
       to gamma alone (CA7). The quiescent current is 1.5 IB.
     - dvcc bench, equivalent poles of alpha and gamma at 1 MHz; trim bench and trim
       sweep, Q codes at every corner (results/trim-sweep.md).
   * - CA2
     - serious
     - The PMOS gate follows node a through the floating pair, and the balance capacitor
       loads X, so the X loop loses phase margin: 14 % follower overshoot at tt with
       100 fF of Miller capacitance.
     - XCC and XRC as in CA7.
     - Row follower_overshoot (step bench, make check).
   * - CA3
     - serious
     - At the high peak of X the NMOS driver runs near its least current and node a falls,
       so the revision A mirror cascode left saturation at ff_hot.
     - The mirror has twice the W/L of revision A, and its cascodes sit 7 kohm (XRVM)
       above the X-stage cascode gate.
     - Rows sat_margin and sat_margin_mc (make check), which include the mirror.
   * - CA4
     - serious
     - The cascode gates must fall about 100 mV from tt to ff_hot. The long diode of
       revision A rose instead.
     - A VGS multiplier at a low density (XMV, XRV1, XRV2) sets vcnx.
     - Rows sat_margin and sat_margin_mc.
   * - CA5
     - moderate
     - THD at the trimmed f0 reads -41.7 dB at ss_cold in LP with 8 uA in the floating
       pair, and -49.2 dB with 2 uA, because the input pairs' 0.28 V of linear range is
       short of the 0.45 V that X swings at full scale.
     - 2 uA in the floating pair, and input tails of 20 uA for 0.35 V of range.
     - Row thd_f0, tightened to -50 dB (thd bench, make check); the crossings run.
   * - CA6
     - minor
     - The sink that takes the floating pair's current from node a adds its noise and
       offset to the input, and a copy of the mirror there would carry the mirror's
       signal.
     - XMFK is a 2 uA copy of the long diode XMB2, 0.6 by 4 um.
     - Row noise (make check) and the psrr bench's vout_offset_mv.
   * - CA7
     - serious
     - On its bank at the trimmed code, with its wire, X overshot a Y2 step by 18 % at
       ff_hot.
     - XCC 220 fF, XRC 25 kohm, no XCX.
     - Row follower_overshoot (step bench, make check): 0 % at every corner.

Review of the datasheet
-----------------------

DS1 was found by reading the datasheet against the netlists and the benches' output.

.. list-table::
   :header-rows: 1
   :widths: 6 9 30 30 25

   * - Case
     - Severity
     - Failing case
     - Fix in the design
     - Covered by, with its result
   * - DS1
     - moderate
     - The datasheet called the low-pass input load a gate and gave the Q step and shape
       error without conditions.
     - Datasheet states the 29.9 kohm load in every mode and both conditions.
     - rbank bench: R1 step 1.27 to 2.08 %.
