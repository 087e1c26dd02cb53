..
   ------------------------------------------------------------------------------
   datasheet.rst   quotientclock timer macro datasheet
   ------------------------------------------------------------------------------

==============================
quotientclock datasheet
==============================

1 Description
=============

quotientclock is an always-on 8 kHz wake-up timer macro for sky130A at 1.8 V. A five-stage
current-starved ring VCO is frequency-locked to a switched resistor R_SW and a switched
capacitor C_SW that carry one current in series, so that

    f_out = 1 / (M R_SW C_SW),   M = 8

with no outside reference. The scheme follows "A 4.7nW 13.8ppm/°C Self-Biased Wakeup Timer
Using a Switched-Resistor Scheme" (ISSCC 2016, paper 5.8), sections on the switched-resistor
scheme and the self-biased loop. The references V_P = VDD/8 and V_N = VDD/16 come from four
switched-capacitor 2-to-1 stages, so the lock point is a ratio of passives.

In every output period the logic connects R_hp from node A to the summing node B and R_gp
from B to VSS for exactly one VCO period (phi_R), while C_SW, discharged beforehand, hangs
on B (phi_C). OTA1 and follower M1 hold the period average of A at V_P. OTA2 and follower M2
hold B at V_N, and M2's drain is the integrating node V_C. Any charge that the resistors
deliver beyond what C_SW takes moves V_C, which is sampled once per output period onto the
VCO control V_CS. At lock

    (V_P - V_N) G_hp T_on - V_N G_gp T_on = V_N C_SW,   T_on = T_out / M

so f_out = (G_hp - G_gp) / (M C_SW). Both poly resistors of the kit rise with temperature,
and the first-order TC of G_hp - G_gp vanishes near G_gp/G_hp = 0.58.

2 Changes from the 0.18 um design
=================================

The design carries the published 0.18 um timer to sky130A at 1.8 V. The table lists what
changed and why.

.. list-table::
   :header-rows: 1

   * - Published design
     - quotientclock
     - Reason
   * - Leakage-based delay cell as the oscillator
     - Five-stage current-starved ring VCO with a floor current and a squarer
     - The control must set 64 kHz over the process corners of sky130A with a known gain,
       and a leakage delay cell has neither a defined gain nor a defined floor here.
   * - Self-biasing of the loop
     - Subthreshold beta-multiplier bias with start-up circuit and bias_ok
     - The two OTAs, the standing bias and the VCO floor need defined currents from the
       first microseconds, and bias_ok releases the reset.
   * - Supply of the published test chip
     - 1.62 to 1.98 V
     - The macro serves a 1.8 V radio SoC, so the references are VDD/8 and VDD/16 and the
       branches sit near ground.
   * - One resistor type with a small TC
     - R_hp (res_high_po) feeds B and R_gp (res_generic_po) drains it
     - Both poly resistors of sky130A rise with temperature, so the TC is cancelled by a
       difference of conductances.

3 Ports
=======

The macro qc_top has the ports below. Trim inputs are static.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V
   * - en
     - input
     - high enables, low powers the loop down, opens every branch switch and clears lock
   * - f0 to f7
     - input
     - frequency trim, C_SW = 3.50 pF + code x 20 fF
   * - tc0 to tc3
     - input
     - TC trim, G_gp/G_hp from 0.50 (code 0) to 0.65 (code 15), nominal code 10
   * - clk_out
     - output
     - about 8 kHz, rail to rail, 50% duty, into 50 fF or less (the load of the power figure)
   * - lock
     - output
     - high after 32 output periods in which the acquisition current stayed off and the
       detector saw M2 near lock, low while en is low, while the acquisition current runs or
       while the detector sees a far error

4 Results
=========

The figures below come from simulations of the schematic at the corners tt (1.8 V, 27 C),
ss_cold (ss, resistors and capacitors high, 1.62 V, 0 C) and ff_hot (ff, resistors and
capacitors low, 1.98 V, 70 C), before trim. No layout is drawn yet. The table gives the
block figures, each with the bench that made it.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - Run
   * - Bias start-up to within 10% (limit 1000 us)
     - 140.5 us
     - 149.5 us
     - 134.5 us
     - bias bench, sign-off simulation
   * - Phase margin of the A loop, the worse of the local loop at M1 and OTA1's loop (limit 45 degrees)
     - 51.8
     - 51.5
     - 51.9
     - stab_r bench, sign-off run of this build
   * - Phase margin of the B loop with its switched load, M2 at 3 I_b (limit 45 degrees)
     - 51.4
     - 56.2
     - 46.5
     - stab_c bench, sign-off run of this build
   * - ib_ota1 bias current
     - 4.99 nA
     - 4.27 nA
     - 6.16 nA
     - bias bench, sign-off simulation
   * - VCO frequency at vcs = 0 (floor)
     - 12.9 kHz
     - 13.4 kHz
     - 13.3 kHz
     - vco bench, an earlier build
   * - vcs for 64 kHz
     - 0.417 V
     - 0.460 V
     - 0.352 V
     - vco bench, an earlier build
   * - VCO gain at 64 kHz
     - 1.25 MHz/V
     - 1.36 MHz/V
     - 1.08 MHz/V
     - vco bench, an earlier build
   * - VCO supply current at 64 kHz
     - 18.2 nA
     - 10.3 nA
     - 72.4 nA
     - vco bench, an earlier build
   * - clk edges, 10 to 90% (rise, fall)
     - 0.86, 1.08 ns
     - 1.08, 1.36 ns
     - 0.95, 4.75 ns
     - vco bench, an earlier build, squarer loaded by three kit flip-flops
   * - Change of V_N/V_P from 1.62 to 1.98 V
     - 0.004%
     - 0.003%
     - 0.011%
     - refgen bench at reltol 1e-5, with the temperature of each corner
   * - f_out movement from the two OTAs' systematic errors, 0 to 70 C at 1.8 V
     - -0.016%
     - -0.072%
     - +0.028%
     - ota_systematic bench, tt, ss and ff process
   * - Loop gain per output period at the nominal code
     - 0.42
     - 0.41
     - 0.39
     - jitter bench, from C_SW, V_N, the VCO gain and C1
   * - Period jitter, rms, an estimate from .noise (stretch limit 0.05%)
     - 0.087%
     - 0.084%
     - 0.085%
     - jitter bench, sign-off run of this build, integrated from the loop bandwidth of its own
       run; kT/C of the 2 pF hold capacitor dominates

Whole-timer figures (output frequency, swing, power, trim, drift, line sensitivity, ripple
shift and start-up) are given in the README's results table with the run that made each,
and the rows that have no figure yet stand in signoff/pending with their reasons.

5 Verification
==============

Every row of the specification is held by the sign-off configuration
signoff/quotientclock.toml, which includes the locked limits unchanged. Rows without a
figure, and parts not built yet, stand in signoff/pending with their reasons, and CI prints
that list. The measurement code in quotientclock/ has its own tests in tests/.
