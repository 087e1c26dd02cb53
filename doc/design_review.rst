..
   ------------------------------------------------------------------------------
   design_review.rst   review findings on the timer plan
   ------------------------------------------------------------------------------

=========================
quotientclock design review
=========================

1 Findings on the first plan
============================

The plan was read by reviewers who saw only the requirements and the plan. Each finding
below was shown with a failing case worked by hand or from the kit's model files. The fix is
part of the architecture that the first build carries, and the last column names the run that
covers it. Results of those runs are given in section 3.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 31 20

   * - Item
     - Failing case
     - Severity
     - Fix
     - Run
   * - R1
     - At tt with the nominal code, C_SW was connected to B only after phi_R. The resistors
       pushed about 36 nA into B while M2 could take back only I_b, so B rose about 18 mV
       and each window delivered 0.65 of the charge assumed. The loop locked near 2.9 kHz.
     - blocking
     - C_SW hangs on B during phi_R (phi_C covers counts 0 and 1), so the net resistor
       current charges C_SW directly. The residual dip of B is a ratio of C_B to C_SW,
       carried by the trim code calculation.
     - loop bench at tt with ftrim 0, nominal and 255, printing V(B) in phi_R and the
       window charge against V_N C_SW; the planted fault late_csw_connect
   * - R2
     - M1 had to ramp from a keep-alive current to 86 nA inside the 15.5 us window, so A
       collapsed toward B and the window charge was set by the OTA slew.
     - blocking
     - A 100 pF reservoir C_A supplies the pulse. M1 runs at the average R_hp current and
       OTA1 regulates the period average of A, compensated at its output.
     - stab_r at the average M1 current, and the mean of V(A) over phi_R against V_P
   * - R3
     - The poly CD corner widens res_high_po and narrows res_generic_po. With narrow R_gp,
       G_gp/G_hp fell from 0.576 to about 0.52 at ss and the drift box reached 1.2%.
     - blocking
     - R_hp is 1.41 um or wider and R_gp 1.0 um or wider, and the tt TC code centres the
       ss and ff slopes.
     - rbranch_tc bench at tt, ss with high resistors and ff with low resistors
   * - R4
     - An OTA offset of about 1.3 mV sigma, fixed in mV against V_N = VDD/16, gives
       about 2.6 %/V of line sensitivity per mV. Ten samples all pass with a probability
       near 1e-4.
     - blocking
     - Both OTAs are chopped at the input and the mirror, toggled every two VCO periods.
     - ota_offset bench over ten seeds, chop held in each state and chopped
   * - R5
     - The I_b sink at B has V_DS = V_N, so its current carries 1 - exp(-V_N/U_T), which
       moves by 1.4% over temperature and 1.7% over supply.
     - major
     - The sink's reference device has its drain held at V_N, the source into V_C is
       cascoded, and I_b is 0.3 nA.
     - integ_dc bench from 0 to 70 C and 1.62 to 1.98 V
   * - R6
     - With B as a slow open-loop pole, each period's charge error reached C1 only 11% a
       period, and settling took about 9.5 ms.
     - major
     - B is the dominant pole of its loop, with crossover near 1/(2 T_out) and below half
       the OTA2 output pole.
     - stab_c at every corner, and an ftrim step at lock timed to 1%
   * - R7
     - At ss_cold V_C climbed at I_b/C1, about 8 mV/ms, and start-up took about 14 ms.
     - blocking
     - An acquisition current of about 10 I_b charges V_C until M2 first conducts, V_C is
       precharged from a replica of the VCO control device, and B is precharged in reset.
     - startup bench at ss_cold and ff_hot with ftrim 0 and 255
   * - R8
     - Clocking twelve or more flip-flops at the VCO rate and an uncosted squarer put the
       power at 140 to 170 nW.
     - blocking
     - Three flip-flops run on the VCO clock, the rest on clk_out, and the squarer has its
       own budget line.
     - power row with the supply current of each block beside it
   * - R9
     - About 104 whole-circuit runs of 3.5 ms each plus three of 14 ms exceeded the CI time.
     - major
     - Whole-circuit runs are short, the line bench runs only the two supply ends, and the
       trim and drift benches compute the code from one run.
     - one whole-circuit deck timed at tt, and the wall time of the sign-off run in CI

2 Findings of the second reading
================================

A second reading of the plan and the specification raised three more cases. They are
entered here as they held for the plan, with the state of each in this build.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 31 20

   * - Item
     - Failing case
     - Severity
     - Fix or state
     - Run
   * - S1
     - A loop gain of 0.15 per period leaves 17% of the starting error after 16 periods,
       so a short run from typed initial conditions reads drift, line sensitivity and ripple
       shift low (a true 1.15% box reads 0.96%).
     - major
     - Every whole-timer frequency is accepted only if a straight line through the last
       24 output periods leaves less than 0.02% to settle at the slowest plan ratio
       (0.85 a period); the first build fitted the last twelve, and the per-period spread
       of co-simulated runs (design notes, section 4.9) then refused settled runs.
       Otherwise the bench fails rather than continuing the run.
     - measurement tests of remaining_error, and every loop, line, ripple, trim and drift run
   * - S2
     - OTA2's gain is held near 50 by the B-loop crossover, so a systematic input error of
       about 2 mV, which falls as 1/T with the gain, drifts the frequency by about 2% over
       0 to 70 C.
     - major
     - Still open. The built OTA has a DC gain of 165 (ota_dc at tt) with its output at the
       mirror level plus 0.3 V, and OTA2's loop crosses over at 646 Hz with 65.5 degrees
       (stab_c at tt). Its systematic input error of about 1.75 mV at that output level and
       the drift of that error with temperature have not been measured in the whole timer,
       because the drift bench has no figure yet. It is listed with drift_box.
     - drift bench; ota_dc; stab_c
   * - S3
     - The drawn blocks have no configuration of kind analog, so a DRC error or an LVS
       mismatch in them would not fail CI.
     - major
     - A configuration of kind analog for each drawn block, with zero DRC errors, an LVS
       match and the extracted netlist simulated, comes with the layout. Until then it is
       listed as pending.
     - not built yet

3 Runs that cover the findings
==============================

The table gives what was run for each finding in the first build, at which corner, and the
figure. Every figure is from the schematic, before trim. Runs that were not made are said so.
The scratch whole-timer runs of R1, R2, R6 and R7 were made without the kit's compatibility
mode, which the sign-off tool sets, so their frequencies read about 1.2% above the sign-off
tool's; their comparisons within one set stand (design notes, section 4.16).

.. list-table::
   :header-rows: 1
   :widths: 8 42 50

   * - Item
     - Run
     - Result
   * - R1
     - loop bench at tt, nominal code, whole timer; planted fault late_csw_connect on
       function_tt
     - First build: no lock, because the Gray divider mis-counted (design notes, section
       3.4). Scratch whole-timer runs at tt with ftrim 0, 81 and 255 (schematic, 58 to 94
       output periods, reltol 1e-4) locked at 11873, 8115 and 4832 Hz. When phi_R begins,
       C_SW pulls B down by 3.1, 4.5 and 7.4 mV, as charge shared with an empty C_SW
       predicts, and the resistors bring B back before phi_C ends. Just before phi_C
       falls B is 0.995, 0.996 and 0.998 of V_N, so each window takes C_SW V_N within
       0.5%, and the frequency follows 1/C_SW within 0.02% over the code range. The trim
       code now comes from that law, because the window-time model read 2.2% low at code
       0 and 4.2% high at code 255. At reltol 1e-3 the ftrim 0 run did not settle in 90
       periods. The planted fault is entered (section 6, and signoff/pending).
   * - R2
     - stab_r at tt, ss_cold and ff_hot with the average R_hp load (10.5 MOhm from a to b)
     - phase margin 68.9, 68.4 and 69.0 degrees, crossover 282, 255 and 309 Hz (sign-off
       simulation of the stab_r bench). A settles 1.1 mV below V_P at tt (stab_r operating
       point), which the trim absorbs. Scratch whole-timer runs at ftrim 81 (schematic, 60
       output periods, reltol 1e-4): the mean of V(A) over phi_R lies 0.18 mV above V_P
       at tt and 0.66 mV above it at ff_hot, and over whole output periods within 0.03 mV
       at tt and 0.10 mV above at ff_hot. At tt it moves with the code, to +0.51 mV at
       ftrim 0 and -0.87 mV at ftrim 255.
   * - R3
     - rbranch_tc at tt (codes 9 and 10), ss with high resistors and ff with low resistors
       (code 10)
     - G_net TC -11.7 and +11.2 ppm/K at tt for codes 9 and 10, -42.9 ppm/K at ss and
       +19.9 ppm/K at ff with code 10. Nominal code 10. Resistor box 0.31 to 0.42% over
       0 to 70 C.
   * - R4
     - ota_offset at tt, seeds 1 to 10, chop held at 0, at 1, and the mean of the two
     - sigma 1.30 mV in each chop state, chopped mean 126 uV with 13 uV spread. The mean is
       the systematic offset of an output 20 mV above the mirror level, which chopping does
       not remove. mc_line_sens has no figure yet.
   * - R5
     - integ_dc at tt and ff with low resistors, 0 and 70 C, 1.62 and 1.98 V
     - I_source - I_sink from -0.14 to -2.09 pA at tt and to -2.93 pA at ff over 0 to 70 C,
       about 0.04% and 0.06% of frequency against the 4.5 nA net current.
   * - R6
     - stab_c at tt, ss_cold and ff_hot; ftrim steps at lock at tt in scratch whole-timer
       runs (schematic, reltol 1e-4, step at 4.2 ms after 33 locked periods)
     - phase margin 65.5, 68.6 and 48.2 degrees, crossover 646, 593 and 1104 Hz (sign-off
       simulation of the stab_c bench). A step from code 81 to 89 (-3.0%) came within 1%
       of its final frequency in 0.74 ms (6 output periods) and within 0.1% in 1.1 ms,
       with a 0.17% undershoot; a step to code 73 (+3.2%) came within 1% in 0.85 ms, with
       a 0.18% overshoot. The step at ss_cold was not run.
   * - R7
     - start-up bench at ss_cold and ff_hot with ftrim 0 and 255 (scratch runs of the
       startup deck, schematic, reltol 1e-3, at most 20 ms, about 11 minutes of CPU each)
     - ff_hot: settled within 1% at 9.76 and 9.15 ms (15303 and 6500 Hz), lock rose at
       11.0 and 16.2 ms. ss_cold: no lock and no settled frequency in 20 ms with either
       code. The output stays near 1.68 kHz, the VCO floor, until about 11 ms, then
       rises, and at 20 ms it is still rising (9775 Hz with code 0).
   * - R8
     - per-block supply currents of the loop bench at tt
     - not measured: the loop did not lock, so the per-block currents of the loop bench
       describe no locked state.
   * - R9
     - one whole-timer deck timed at tt
     - 1268 s of CPU for 3 ms of the whole timer at tt at reltol 1e-5 (39526 time points),
       against the plan's 90 s for 2 ms. The sign-off wall time is printed in the CI log.

4 Review of the first build's changes
=====================================

The changes that the first build made to the plan (I_b at 0.15 nA, the VCO enabled by
en AND bias_ok, the reset precharge and acquisition circuit, the OTA, VCO, capacitor and TC
trim sizes) were given, with the specification and the plan, to a reviewer who had no part
in them. The reviewer worked the cases by hand from the plan's sensitivities and the kit's
model files, and ran nothing. No fix was made in the first build. T1 and T5 were fixed in
the second build, T9 was already handled, and the others are open.

.. list-table::
   :header-rows: 1
   :widths: 6 40 9 27 18

   * - Item
     - Failing case
     - Severity
     - Fix or reason for none
     - Run
   * - T1
     - The OTA's systematic offset, (V_out - 0.48 V)/165, is not removed by chopping.
       OTA2's output follows M2's gate from 0.415 to 0.445 V over the supply range, which
       moves B by 0.2 to 0.4 mV against V_N and gives about 2.8 %/V of line sensitivity
       (limit 1.5 %/V). OTA1 adds about -1.1 %/V.
     - blocking
     - done in the second build: both follower gates sit at the mirror diode level
       (section 5, V5 and W4)
     - ota_systematic; line_sens, mc_line_sens
   * - T2
     - A refills through subthreshold M1 with a time constant of about 240 us after each
       12 mV window dip, so the period average that OTA1 holds sits about 0.34 mV above
       A's level during phi_R (-0.7% at tt). The term scales with G_hp squared and VDD and
       gives about 0.33% of box and -0.6 %/V at ff_hot, against 0.05% budgeted.
     - major
     - open: regulate A's level during phi_R, feed A from a current source, or raise C_A
     - drift_box, line_sens
   * - T3
     - With the measured TC slopes (-42.9 ppm/K at ss, +19.9 ppm/K at ff with code 10) the
       resistor box reaches 0.44 to 0.61% at ss against 0.42% budgeted, and with T2 the
       ff total is about 1.12% against the 1.0% limit.
     - major
     - open: choose the tt code that minimises the worst corner box rather than the tt slope
     - drift_box
   * - T4
     - At 2 pA a node, the leakage at B, V_C, V_CS and V_N sums to about 0.15% against
       0.05% budgeted.
     - minor
     - open: budget 0.3 pA a node at ff_hot and sweep leakage in the drift bench
     - drift_box
   * - T5
     - With the measured VCO gain the loop gain per period is about 0.13 at ss_cold, below
       the plan's floor of 0.15.
     - minor
     - done in the second build: C1 is 29.1 pF and C1 of the first build was 52.7 pF; the
       jitter bench reads a loop gain of 0.41 a period at ss_cold
     - jitter, startup
   * - T6
     - vpre gives 66.3 kHz at ss_cold, above lock, and the 0.05 nA detector threshold lies
       below I_b, so acquisition ends early and pushes V_C the wrong way there.
     - minor
     - open: vpre 10 to 15% below lock at ss_cold, detector threshold near 0.5 I_b
     - startup
   * - T7
     - The reference-chain data do not separate process, temperature and supply, so its
       budget rows (0.05% box, 0.2 %/V) are not shown.
     - minor
     - open: refgen runs at ff with 27 C and 1.8 V, at 70 C, and at 1.98 V apart
     - refgen bench
   * - T8
     - About 290 pF of MIM is about 0.15 mm², against 0.06 mm² budgeted.
     - minor
     - open: stack cap_mim_m3_2 over cap_mim_m3_1 in the layout
     - layout (not drawn)
   * - T9
     - If the divider flip-flops took the synchronised reset, clk_out would never toggle
       and the reset would never be released.
     - minor
     - already handled: the Gray counter is reset by en alone, and only the lock counter
       takes the synchronised reset
     - logic testbench

5 Findings of the review of the first build
===========================================

The first build was read as netlists, benches and waveforms, and its plan was then revised
and read again. The findings V1 to V6 and W1 to W6 are entered below with the fix that this
build carries and the run that covers each one. Figures are from the schematic before trim.

.. list-table::
   :header-rows: 1
   :widths: 6 32 9 30 23

   * - Item
     - Failing case
     - Severity
     - Fix
     - Run and result
   * - V1
     - The kit flip-flops mis-counted in whole-timer transients: 43 of 53 VCO edges stepped
       the Gray counter wrongly in a 2 ms loop run at tt.
     - blocking
     - The whole-timer benches co-simulate the gate netlist of qc_logic in Icarus. The
       transistor netlist runs alone in the loop bench at each corner, and its current is
       added to the power figure. The deviation is listed in signoff/pending.
     - loop bench at tt in the sign-off run of CI (this build, 64 output periods at reltol
       1e-4): every output period after release held exactly eight VCO periods, with the
       phase check passed; the logic alone passed its phase check at tt, ss_cold and
       ff_hot and drew 11.4 nA at tt
   * - V2
     - A sagged for milliseconds after reset release while OTA1 slewed.
     - blocking
     - In reset A is loaded by R_park (16 R_hp), so OTA1 holds gate_r and A at their lock
       levels (design notes, section 4.1).
     - loop bench in the sign-off run: period means of A and B within 0.61 and 0.34 mV of
       V_P and V_N from 0.5 ms after release at tt (0.21 and 0.67 mV at ff_hot);
       rbranch_release at tt: A's mean within 0.25 mV of V_P from 0.2 ms after release
   * - V3
     - The reset pull-down on B parked gate_c 170 mV above lock.
     - major
     - The pull-down is gone and M_pre is an M2 unit carrying the sink current while V_C
       is precharged. Still open: OTA2's input chopper carries a steady current from B to
       V_N, which the windows supply while the timer runs and M2 takes over in reset, so
       gate_c parks about 10 mV above the level at which M2 carries the source current
       and V_C moves while reset lasts (design notes, section 4.15). The whole-timer runs
       start from lock states that take the reset's move out (section 4.17). Shorter
       input switches halved the current in a scratch bench; the cell change waits for
       OTA1's offset, leakage and stability runs.
     - release transient of qc_integ, OTA2, qc_cbranch and qc_rbranch with OTA1 (scratch
       block bench, schematic, phases from sources at 64 kHz, settled reset of 76 VCO
       periods): gate_c 0.4856 V in reset and 0.4830 V after release at tt, 0.5103 and
       0.5799 V at ss_cold, 0.4285 and 0.2531 V at ff_hot, where the fixed clock is far
       from lock; chopper current 44, 30 and 55 pA, M2 at 1.31 times the source current in
       reset at tt and 1.32 at ff_hot
   * - V4
     - The reference chain's ratio moved with VDD.
     - blocking for line
     - Dummy switches on the flying plates.
     - refgen at reltol 1e-5 (see the result of the chain change below)
   * - V5, W4
     - The OTA's systematic error followed the followers' V_GS and V_P.
     - blocking
     - M1 (nfet_01v8, 700 um wide) and M2 (W 0.42, L 3.8) put both gates at the OTA
       mirror level (design notes, section 4.2).
     - ota_systematic at tt, ss and ff: the two OTAs together move f_out by -0.016,
       -0.072 and +0.028% over 0 to 70 C and by about -0.022% over 1.62 to 1.98 V
   * - V6
     - Block benches measured states that the timer never has.
     - major
     - stab_r and stab_c force the locked state and take their bias from qc_bias; the vco
       bench loads the squarer with three kit flip-flops and prints its edges and duty;
       the whole-timer runs start from the lock levels of their corner.
     - stab_r 70.9, 71.0 and 70.2 degrees and stab_c 52.2, 57.3 and 46.8 degrees at tt,
       ss_cold and ff_hot (sign-off simulation)
   * - W1
     - A lost phase edge keeps the count and reads f_out about 4% high.
     - blocking
     - Every whole-timer run checks that each output period holds eight VCO periods and
       that every phase switches on its own VCO edge, phi_R one VCO period within 1% and
       within 0.02% on average (quotientclock/phases.py, with its tests).
     - every whole-timer run; loop bench at tt in the sign-off run of this build: worst
       phi_R -0.0006%, mean +0.000003% at reltol 1e-4 (+0.09% worst at 1e-3 in the
       previous build); pytest cases of a lost edge, a mis-count and a swapped phase
   * - W2
     - The whole-timer decks were to run at a tolerance shown too loose for the chain.
     - blocking for line
     - The loosest reltol that holds a locked tt f_out within 0.02% of its 1e-5 value is
       1e-4, which every whole-timer run uses but start-up, whose figures are times to a
       1% band. That deviation is listed in signoff/pending. The runs behind this row
       were made without the kit's compatibility mode (design notes, section 4.16).
     - scratch whole-timer runs at tt, ftrim 81, one deck at reltol 1e-3, 1e-4 and 1e-5
       (60 output periods, schematic): 8116.4, 8114.9 and 8115.6 Hz, so +0.010% and
       -0.009%, in 407, 607 and 1352 s of CPU. Run on to 90 periods, 1e-3 read -0.034%
       and 1e-4 -0.009%. At 1e-3 the periods scatter by 2.6 Hz (0.35 Hz at 1e-4), the
       co-simulation logged 545 time reversals (none at 1e-4) and the worst phi_R was
       0.083% long. A repeat from the later start levels gave +0.019% and -0.008%.
   * - W3
     - At ss_cold lock cannot rise before about 12 ms.
     - blocking for lock_flag
     - The startup bench stops 1 ms after lock rises, at 20 ms at the latest.
     - startup bench in the sign-off run of this build: lock rose at 17.7 ms at tt and
       12.6 ms at ff_hot; at ss_cold the run ended 1 ms after lock with the frequency not
       settled
   * - W5
     - The CPU per ms was timed on an unlocked run.
     - blocking for CI
     - Runs start from the lock levels of their corner; CPU recorded per locked run.
     - design notes, sections 3.5, 4.13 and 4.17; the sign-off run of CI took 82 minutes
       on 8 cores in the first build's changes, 93 minutes in the second, and 59.1 minutes
       with the lock states (commit 4a88769, every run but start-up at reltol 1e-4), with
       most trim, drift, line and ripple benches still ending at their first refused run
   * - W6
     - The adc_bridge took clock edges up to one 0.5 us step late, so phi_R averaged
       0.19% short.
     - blocking for model agreement
     - 100 ns maximum step, and the phase check holds the mean phi_R error to 0.02%.
     - loop bench at tt in the sign-off run of this build, at reltol 1e-4: phases follow
       their VCO edges by 2.35 to 2.48 ns (2.4 to 17.4 ns at 1e-3 in the previous build),
       mean phi_R error +0.000003% (with the 20 fF clock wire load, design notes, section
       4.9)

6 Review of the second build's changes
======================================

The changes of this build (the logic beside the core, the clock buffer, the follower
levels, R_park, the reset pull-down and precharge follower, the continuous acquisition
detector, C1 and C_B) were given with the specification and the plan to a reviewer who had
no part in them. The reviewer worked cases by hand and with small runs on the kit's models.
The table gives each fault, its severity and what was done.

.. list-table::
   :header-rows: 1
   :widths: 6 38 9 27 20

   * - Item
     - Failing case
     - Severity
     - Fix or reason for none
     - Run
   * - F1
     - Every whole-timer run passed a 12-period reset that precharged V_C to vpre, about
       20% below lock at tt, so each run needed about 4.3 ms at tt and 5.3 ms at ss_cold,
       about 10.6 h of CPU for one sign-off run.
     - blocking
     - The precharge of V_C and V_CS, M2's drain switch and the precharge follower follow
       run (en AND bias_ok) instead of rst, so V_C holds through the synchronised reset.
     - loop bench at tt
   * - F2
     - With the sixteen-fold M1 copy gone, gate_r carried about 3.6 pF and OTA1 crossed
       over at about 1.1 kHz with 28 to 31 degrees of margin.
     - major
     - C_comp is nine units again (16.4 pF).
     - stab_r: 37.8 degrees at tt before, 70.9 after
   * - F3
     - The reset pull-down on B (18 sink units, off at their gates) leaked 11 pA at
       ff_hot, about 0.19% of box drift from this node alone.
     - major
     - The pull-down is gone (see V3).
     - drift bench at ff_hot
   * - F4
     - With C1 at 13 units the loop gain per period reached 0.66 at ff after trim and
       0.87 at the top code, outside the plan's 0.15 to 0.6.
     - minor
     - C1 is 16 units (29.1 pF).
     - startup and loop benches
   * - F5
     - The B loop was checked only with M2 at I_b; in an acquisition overshoot M2 carries
       up to 8.5 I_b, with an estimated 17 degrees of margin.
     - minor
     - open: the runs start near lock, so the overshoot is met only at start-up; stab_c at
       3 and 8 I_b is not run yet
     - startup bench

The reviewer found sound: the I_b/3 pinning of M_det (det trips at -2.2% of frequency at tt,
and a false trip at lock needs a 43 to 48 mV drop of V_GS), the acquisition as a bang-bang
control (no limit cycle, because a first-order loop with gain below one comes back from above
without crossing the detector again), R_park within about 2 mV of gate_r's lock level at the
ss and ff width corners, M_pre's leakage (0.04 pA at ff_hot), the release at count 12, and
the followers' headroom at every corner.

7 Review of the third build
===========================

The build that locked at every corner was read as netlists and waveforms, and a revised plan
for its faults was read again by a reviewer who had no part in it (findings X1 to X6 and Y1 to
Y5). The table gives each fault, its severity, what was done and the run that covers it.
Figures are from the schematic before trim, through the sign-off tool's models and init file
unless a hand run is named.

.. list-table::
   :header-rows: 1
   :widths: 6 36 9 27 22

   * - Item
     - Failing case
     - Severity
     - Fix or reason for none
     - Run
   * - X1
     - V_C was precharged to 0 V, because the buffer copied vpre while the replica was off;
       start-up at tt took 13.8 ms.
     - blocking
     - One-way pull-up into V_C while rst and run are high, pre_ok to qc_logic, release 16
       output periods after it (design notes, 2.12 and 2.13).
     - startup bench in the sign-off run: 6.75 and 6.95 ms at tt and ss_cold, lock margins
       2.20 and 2.19 ms; at ff_hot no figure, because vpre lies at half the lock frequency
       (design notes, 5.6). With the former qc_vco: 5.86, 5.49 and 6.40 ms; precharge
       deck: V_C at release 412, 461 and 356 mV against lock levels of 419, 453 and 373 mV
   * - X2
     - The acquisition current fired near lock and threw the loop 20 to 60% off.
     - blocking
     - 2 x I_b, armed once a reset from a far start, two output periods long, timed by
       qc_logic (design notes, 2.14). The detector trips at I_b/14 to I_b/22, not I_b/30.
     - acq_detector deck; startup bench (largest swing after release +1.03%, +5.69% and
       +0.79%). The 3% trim step and the 4% start near lock were not run.
   * - X3
     - The ring followed VDD, so the 100 kHz ripple swung every period.
     - major
     - RC filter of 3.5 MOhm and 29 pF for the ring, the first squarer stages and the
       replica (design notes, 3.11).
     - vco bench: 0.034, 0.0096 and 0.0070% of period under the ripple; the runs of three
       beat periods at tt and at a code near 8000 Hz were not made
   * - X4
     - The A, B and frequency loops shared a mode of 25 to 30 periods.
     - major
     - Local loop at M1 (design notes, 2.8); B loaded in stab_c with its switched branches
       (2.10). The B loop still crosses next to the frequency loop, and stab_c misses 45
       degrees with M2 at 3 I_b.
     - rbranch_window: A moves by 0.053, 0.086 and 0.040 mV for a 5% longer window; stab_c
       44.1, 48.4 and 39.9 degrees at 3 I_b; loop runs settle with a slowest pole of 0.68
       to 0.81 a period (design notes, 4.19). The runs from 3% above and below lock and 5%
       off were not made (make settle-record).
   * - X5
     - OTA2's chopper current was stated as 44 pA, ten times what a locked run reads.
     - major until measured
     - Measured in the chop_current deck; the move over temperature lies below the deck's
       own spread, so the input switches were not changed (design notes, 4.15).
     - chop_current: -8.9 and -8.4 pA at tt and 0 and 70 C, -3.4 pA at ff_hot, with 2.5 to
       5 pA of spread
   * - X6
     - Committed lock states stood in for a loop that settles.
     - major
     - Lock states removed; typed levels, kept through a reset that lets A and B settle;
       settling rule with each corner's loop gain (design notes, 4.19).
     - loop bench at every corner; the sign-off run
   * - Y1
     - The A loop was not separated from the frequency loop.
     - blocking
     - As X4. The local loop leaves A's mean within the window about 2 mV below its period
       mean, and that dip moves with the supply by an estimated 3.1 %/V of f_out (T2).
     - rbranch_window at tt over 0 to 70 C and 1.62 to 1.98 V; line bench
   * - Y2
     - Runs of 3 ms did not fit, and the reset threw the typed V_C away.
     - blocking for CI
     - One-way precharge; loop gain 0.395 to 0.420 a period (jitter bench); mismatch runs
       outside the sign-off run for its time (design notes, 4.20).
     - the sign-off run's wall time
   * - Y3
     - vpre could not lie 5 to 15% below lock at every code.
     - major
     - Replica on the filtered supply; vpre is 0.674, 0.894 and 0.498 of lock, inside the
       window at ss_cold only, because qc_bias's current does not follow R_SW C_SW (design
       notes, 3.12).
     - vco bench; startup at every corner. Start-up with ftrim 0 and 255 at ss_cold and
       ff_hot (R7) was not repeated.
   * - Y4
     - The precharge window was set by the ring's floor rate.
     - major
     - Buffer of 31 to 205 nA, release held until pre_ok.
     - precharge deck at the three corners
   * - Y5
     - Starts far below lock overshot by 6.6 to 27%.
     - minor
     - The acquisition current ends two output periods after it arms.
     - startup bench: largest swing after release +5.69% at ss_cold


8 Review of the fourth build's changes
======================================

This build changed four parts of the plan: lock also waits for the detector, V_C is held
through the reset with M_pre parking B, both OTAs have a tail of 1.5 units, and the replica
behind vpre follows the lock frequency (design notes 2.15, 2.16, 3.12 and 5.6). A reviewer who
had no part in them read the specification and a description of the four changes, and
worked cases by hand; no simulation was run for the review. The table gives each finding,
its severity, what was done and the run that covers it. Findings 4, 5 and 7 rest on values
that the description did not give, as the reviewer said.

.. list-table::
   :header-rows: 1
   :widths: 6 36 9 27 22

   * - Item
     - Failing case
     - Severity
     - Fix or reason for none
     - Run
   * - Z1
     - vpre above lock lifts a typed V_C: at the ff crossings vpre lies at 1.06 and 1.10 of
       lock, and with a spread of about 14% at one sigma about a quarter of the mismatch
       samples at tt have vpre above lock, so their runs start from vpre, up to 17% fast.
     - degrading
     - None yet. Lowering vpre about 20% with one more series PMOS and larger replica
       devices would keep the starts below lock; start-up would then be budgeted from about
       0.6 of lock.
     - open; the mismatch runs (make mismatch-record) and start-up at both ff crossings
       were not run
   * - Z2
     - A start far above lock (vpre at the highest ftrim code, 1.57 of lock at tt and up to
       1.90 at the ff crossing) puts M2 at 9 to 14 I_b, where a two-pole fit to stab_c's
       figures gives 24 to 40 degrees for the B loop.
     - degrading
     - None yet. stab_c at 10 and 14 I_b, or starts above lock held under 1.13 of lock.
     - open; R7 (start-up at ftrim 0 and 255) was not run
   * - Z3
     - The B loop's crossover at I_b (716, 542 and 964 Hz) lies above the frequency loop's
       only for loop gains up to 0.55, 0.42 and 0.74 a period at tt, ss_cold and ff_hot,
       while the plan allows 0.3 to 0.9 over codes.
     - degrading
     - None yet. The loop gain at the nominal code is 0.42, 0.42 and 0.39 (jitter bench);
       at high codes it grows with C_SW.
     - open; stab_c at the highest-gain code at ss_cold was not run
   * - Z4
     - With no capacitor at gate_c and chopping at 16 kHz, an unchopped OTA2 offset of 2
       to 2.5 mV swings M2 from about I_b/18 to 5 I_b inside a period, past both detector
       trips, if the detector follows M2 within a chop half-period.
     - degrading if the detector is that fast
     - None yet; the detector's bandwidth is not stated in the plan.
     - open; the loop bench on the sample with the largest OTA2 offset was not run
   * - Z5
     - The new off devices (the L 4 um pull-down at the source cascode and M_pre's
       switches) may leak 1 to 13 pA at ff and 70 C, about 0.022% of f_out a pA, against
       a box margin of about 6 pA at ff.
     - possibly blocking drift_box at ff
     - None yet. integ_dc moved the source-to-sink difference at 70 C from -1.38 to -2.05
       pA at ff_hot, and integ_leak's junction sum at V_C from -0.43 to -0.57 pA (design
       notes 2.16); neither is a direct reading of each new path.
     - open; a qc_integ operating point at ff and 70 C with each new path's current
   * - Z6
     - The sampler's pedestal (1.3 to 4.6 mV on V_CS) is larger than the hold error it
       replaces; a typed V_C that left it out would start up to 22% slow.
     - none found
     - The typed V_C is the loop bench's V_C, and at lock V_CS already sits a pedestal below
       it, so a typed run starts where typed: the settle runs at tt started at +2.8%, -3.0%
       and -4.9% against +3, -3 and -5% typed (design notes 4.21).
     - settle bench at tt, this build
   * - Z7
     - If slow reached the logic with a slow edge, the co-simulation's input bridge could
       hand the lock counter an unknown level that it keeps until the next restart.
     - degrading if slow's edge is slow
     - None yet. In the startup run at ff_hot slow fell at about 7 ms and lock rose 32
       periods later (design notes 5.6), so the case was not seen there.
     - startup bench at ff_hot; a logic bench case ramping slow through the bridge's
       thresholds was not written
   * - Z8
     - The lock change (sound for its case: from either detector trip the output is within
       1% in 5 to 13 periods, inside the 32-period count) and the power (about 125 nW by
       the reviewer's sum) showed no fault.
     - none
     - none needed
     - startup bench; loop bench at tt in the sign-off run
