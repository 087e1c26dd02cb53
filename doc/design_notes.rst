..
   ------------------------------------------------------------------------------
   design_notes.rst   design failures met while building the timer
   ------------------------------------------------------------------------------

=============================
quotientclock design notes
=============================

Each entry records a failure met while the timer was built, with its cause and the fix now
in the design. Figures are from schematic simulations at tt (1.8 V, 27 C) before trim unless
a corner is named. The bench that showed each one is named in the entry.

1 Bias and OTA
==============

1.1 Low OTA gain with a low-threshold mirror
--------------------------------------------

The first qc_ota used nfet_01v8_lvt mirror devices and reached a DC gain of only 81
(ota_dc). In weak inversion the Early voltage of nfet_01v8_lvt in the kit's models is about
4 V and barely grows with channel length, against about 10 V for nfet_01v8 at L = 20 um.
The mirror is now nfet_01v8 at W/L = 1/20 and the input pair has its bulk on the tail,
which gives a gain of 165.

1.2 bias_ok rose with the start-up kick
---------------------------------------

bias_ok rose 2 us after the ib_ota1 current entered its 10% band (bias), because the
bias_ok timer capacitor was charged by the start-up kick current. The timer is now held low
until the kick has ended, so bias_ok comes about 60 us after the current has settled.

1.3 Ratio error of the reference chain
--------------------------------------

A single qc_sc2to1 stage fed from an ideal input had a ratio error of +0.08% at 1.8 V
falling to -0.45% at 0.225 V (refgen). NMOS channel charge is left on the flying plates,
and the PMOS half of each transmission gate hardly conducts below 0.5 V, so nothing cancels
it. Switches of L = 0.15 um cut the error under 0.07% at tt but raised it to +1.3% at ff and
70 C through off leakage, so L = 0.5 um stays.

With phi1, phi2 and chop from qc_logic's own output cells and both OTAs as load, the V_N/V_P
ratio still changed by 0.030% from 1.62 to 1.98 V at tt (refgen, reltol 1e-5), and the
change depended on the clock edges (0.014% with 0.5 ns edges, 0.054% with 5 ns). Each
flying plate now carries a dummy switch for each switch on it, drain and source on the plate
and the gate on the inverse phase. A half-width dummy is below the 0.42 um minimum, so the
dummies are W 0.42, L 0.25, half the channel area. The change over the supply range is now
0.004% at tt, 0.003% at ss_cold and 0.011% at ff_hot. Widening the switches to 0.84 um for
true half-width dummies raised the static ratio error to -0.34%, and the static error with
the dummies is -0.08% at tt and -0.15% at ff_hot, which the frequency trim takes up. Left
open, an OTA output in the refgen bench crept by about 14 mV in 2 ms and moved the ratio
through the input chopper, so the bench holds each OTA output near the follower gate level
through 10 MOhm.

1.4 OTA input chopper injects into the references
-------------------------------------------------

With the two OTAs as load, vp and vn moved by about 0.3% (refgen with and without the OTAs).
The input chopper's channel charge is injected into the high-impedance reference outputs at
every chop edge. This is still open.

2 Branches and integrator
=========================

2.1 Simulator gmin read as leakage
----------------------------------

integ_dc first read -5 pA of net standing current with a dependence on vc of about 9 pA/V.
The default gmin of 1e-12 S across every junction in ngspice produced it. The bench sets
gmin to 1e-15 and says why. The whole-timer benches do not lower gmin yet, so their
leakage at vc, b and vcs reads high by up to about 1 pA/V.

2.2 Phase margin of the summing-node loop
-----------------------------------------

stab_c first gave 43 degrees at tt and 40 degrees at ff_hot. OTA2's DC gain of 42.6 dB was
higher than the plan assumed and its output pole lies near 1 kHz. Smaller followers raised
tt to 50 degrees, and halving the standing current I_b to 0.15 nA moved the crossover to
1/(2 T_out), which gives 65.5, 59.3 and 49.5 degrees at tt, ss_cold and ff_hot. I_b is now
0.15 nA rather than the 0.3 nA of the plan.

2.3 Precharge loaded vpre
-------------------------

The first qc_integ switched the 52.7 pF of C1 straight onto vpre, which can drive only gates.
A unity-gain buffer that runs only during rst now drives vc and vcs to vpre.

2.4 Slow bias node in the integrator
------------------------------------

The ib node of qc_integ settled in milliseconds because about 7 pF of mirror gate sat on
1 nA. The mirror now uses small unit devices. Wide or short PFETs carry far less current
per W/L than the narrow unit in weak inversion (W/L = 10/5 gave 66 pA against 1 nA for ten
units), so every ratio that matters is built from the unit geometry.

2.5 b overshot in reset
-----------------------

b rose to 325 mV during rst, because the precharge follower M_pre was fed straight from VDD
and only 0.15 nA pulled b down. M_pre is now fed from a current source of about 30 nA, a
pull-down of a few nA acts on b during rst, and M2's drain is cut from vc while rst is high.

2.6 Replica sink ran away
-------------------------

When the OTA2 output fell, the cascode M_cas turned off, the sink's gate node rose and the
sink pulled b down at about 27 nA. A weak diode now bounds the sink at about 1.8 I_b in that
state.

2.7 False operating point of a long resistor load
-------------------------------------------------

The stab_r bench first loaded A with one res_high_po of 45 mm (8 R_hp), and at 1.62 V its
operating point put A at 228 V. The load is now eight series segments, and the operating
point is right at every corner. The stab_c bench also lost its forced sequencer state when
ngspice fell back to gmin or source stepping, which drops nodesets, so both stability
benches solve the operating point by direct Newton only and refuse any other state.

2.8 A sagged with the window length
------------------------------------

A 5% longer phi_R window moved A's period mean by -0.72 mV at 0 C and -0.81 mV at 70 C at
tt, and -0.36 and -0.42 mV were still there 8 output periods later (rbranch_window bench,
base design with M1 as a plain follower). The frequency loop then settles only as fast as
OTA1 restores A, the mode of about 26 output periods that the whole-timer runs showed.
A is now held by a local loop at M1: M1 (200/0.5 um) feeds a diode load through a level
shift, and the node between them drives a shunt PMOS of 42 fingers that supplies A's load,
while OTA1 sets only A's slow level through M1's gate. The same bench now reads -0.053,
-0.086 and -0.040 mV at tt, ss_cold and ff_hot, and -0.011 mV or less after 8 periods.

The first cuts failed in four ways, each seen in that bench:

* With nothing loading A between windows the shunt PMOS was off at the operating point, A
  slewed to about 0.5 V and relaxed over 11 periods. A sink of 4.3 nA, more than M1's
  current, now keeps the shunt on.
* The shunt node alone was of high impedance and slewed by up to 0.7 V a window. The diode
  load gives it a defined gain and sets its pole.
* Without the sink, and again with 100 shunt fingers, A overshot by about 6 mV after each
  window and held it to the next, a slowly decaying mode of two periods. 42 fingers with the
  sink remove it.
* Biased from the ib node, M1's drain had no headroom at ss_cold and A sat 53 mV low. The
  diode-connected level shift M_shift now sets M1's drain.

M1 at L = 1 um fed from the bias current let its gate follow temperature apart from the OTA
mirror diode, and the two OTAs' systematic errors then moved f_out by -0.13% over 0 to 70 C
at ss (ota_systematic, limit 0.1%). At L = 0.5 um they move it by -0.080% (ss_cold),
-0.024% (tt) and +0.022% (ff_hot); over 1.62 to 1.98 V by +0.046 to +0.049%. M1 is fed
from two series sources (2.9 nA) to keep the loop gain at L = 0.5 um. stab_r reads the local
loop from the impedance at A (51.6 to 51.9 degrees at 3.9 to 6.5 kHz) and the OTA1 loop
from its broken loop (86.8 to 87.1 degrees at 286 to 482 Hz). The local loop costs about
4.8 nA at tt (about 8.7 nW, an estimate from the stab_r operating point).

2.9 The window dip moves with the supply
----------------------------------------

The local loop refills C_A within about 30 us of each window, so A's mean over phi_R now sits
about 2 mV below its period mean, which OTA1 holds at V_P (rbranch_window: -2.06, -0.81 and
-4.40 mV at tt, ss_cold and ff_hot, against about -0.5 mV before). The refill follows the
shunt's current, which follows VDD: the dip as a share of V_P moves by 0.24% over 1.62 to
1.98 V at tt (-1.61 and -2.56 mV, 0.03% before) and by 0.08% over 0 to 70 C. At 2.1% of f_out
per mV of A this is an estimated 1.1% of f_out over the supply range, about 3.1 %/V against
the 1.5 %/V limit, and about 0.4% over temperature. This is the project's fault T2, and it
is open; the line bench judges it. A loop whose refill does not follow the load current, or
a loop that is stiff below about 2 kHz and slow within a period, is the next step.

2.10 B loop with its switched load
----------------------------------

stab_c now loads B with the averaged conductance of its switched branches: R_hp and R_gp
drawn eight times longer in the same poly, for their duty of one period in eight, and C_SW
at the nominal code as the res_high_po of its f_out C_SW conductance, about 195 nS at tt.
With that load B is the dominant pole at about 300 Hz and the loop's DC gain is about 11 dB.
With M2 at I_b the margin is 75.0, 80.6 and 69.0 degrees at 672, 517 and 889 Hz (tt,
ss_cold, ff_hot); with M2 at 3 I_b, as in an overshoot, 44.1, 48.4 and 39.9 degrees at
1366, 1091 and 1733 Hz, below 45 at tt and ff_hot. OTA2's output pole lies at 919, 858 and
1003 Hz, so the crossover is not below half of it, and at ss_cold the B loop crosses below
the frequency loop's 526 Hz. The bench judges the worse of the two margins, so the
stability_c row fails; it is open.

2.11 Averaging OTA2's input currents over a chop edge
-----------------------------------------------------

A chop edge falls on every phi_R rise, and its microampere spike counted in or out of a
per-period mean by where the samples fell (-19 against -9.5 pA from one record of the
chop_current deck). The periods of that mean now start half a count after each phi_R rise.

2.12 Precharge copied a replica that was off
--------------------------------------------

In the start-up run at tt V_C sat at 30 to 35 mV until 2 ms, because the precharge buffer
copied vpre only while run was low, when the replica was off and held vpre at ground. The
buffer is now a one-way pull-up into V_C, enabled while rst and run are both high, so the
replica is running. Its pair's surplus current reaches V_C through a PMOS output mirror, so
it can only raise V_C. V_CS follows through the sampler, which is closed in reset. A
comparator at four times the surplus against a third of the tail gives pre_ok to qc_logic,
and a 0.2 pF capacitor keeps it from flashing for about 2 us when run rises. The buffer
gives 81, 31 and about 205 nA at tt, ss_cold and ff_hot (precharge deck of qc_bias, qc_vco,
qc_integ, OTA2 and qc_cbranch with the co-simulated logic, 100 us supply ramp). Left on
through the settling wait, the buffer creeps above vpre by about 1 mV/ms from its surplus
near balance, 3 to 6 mV in the whole timer; this is open.

2.13 Release on pre_ok alone
----------------------------

Releasing the reset as soon as V_CS reached vpre failed at tt (a whole-timer start-up deck):
B stood at 47 mV against a V_N that was still rising, A at 14 mV against V_P, M2 drained V_C
down to B within 0.25 ms and the ring stayed at its floor. qc_logic now holds the release
for 16 output periods after pre_ok, while the ring runs near lock, the chain settles and M2
charges B. At release A was then 222 mV against 224 mV and B 111.3 against 112.2 mV. The
wait costs about 2.2 ms at tt and 2.5 ms at ss_cold, in start-up and in every whole-timer
run. Cutting V_C off from M2 and the I_b source through the reset was also tried and
reverted, because M2's first charge of B at release then threw the ss_cold start-up 15% low.
With M_pre parking B and the gate through the reset, the cut now holds (2.16).

2.14 Acquisition detector and the B-loop margin
-----------------------------------------------

The acquisition current is now 2 x I_b (six units). qc_logic arms it at most once a reset,
from the detector's slow output, holds it for two output periods and keeps it off until the
next reset; lock clears while it arms or runs and rises after 32 output periods without it.
A detector of ten M2 units dropped stab_c to 35.6 degrees at ff_hot. One short device of
about one unit's area (W 2.4 um, L 1 um) gives 46.1 degrees (stab_c before the switched load
of 2.10), but the halo implants make it about three times weaker than its W/L, so it trips at
I_b/17.5, I_b/22.2 and I_b/14.4 at tt, ss_cold and ff_hot (acq_detector deck) rather than
at I_b/30. In the tt start-up it armed from about 17% below lock. This is open.

2.15 OTA2's output pole and the B loop at 3 I_b
----------------------------------------------

OTA2's output pole is set by the OTA's output resistance, 3.6 GOhm at tt with M_mir2's
output conductance nine tenths of it, and about 49 fF at gate_c: the 20 fF wire estimate,
about 24 fF of follower gates (M2, M_cas, M_pre and M_det) and about 5 fF of junctions. No
compensation capacitor sits there. The B loop's margin follows the ratio of its
gain-bandwidth, A0 g_m(M2)/C_B, to that pole, so a pole moved up alone drags the crossover
at 3 I_b up with it: a 1.5 times tail alone moved the pole from 903 to 1279 Hz and the
crossover from 1347 to 1583 Hz, for 3.8 degrees. A single wider tail device gives only 10%
more current in weak inversion, and mirror lengths of 7.5 and 5 um or a wider input pair
either raised A0 and lost margin, lost the locked operating point at ss_cold, or dropped the
crossover at I_b to 408 Hz, below the frequency loop's.

Both OTAs now have a tail of 1.5 units (a second unit pair in series beside M_tail) and a
mirror of L 10 um instead of 20 um. With M2 at 3 I_b stab_c reads 51.4, 56.2 and 46.5
degrees at 1578, 1249 and 2017 Hz (tt, ss_cold, ff_hot), and 83.8, 89.0 and 77.9 degrees at
I_b, where the crossover (716, 542 and 964 Hz) now lies above the frequency loop's at every
corner. OTA2's output pole moved to 1449, 1354 and 1579 Hz. stab_r's local loop is
unchanged at 51.8, 51.6 and 51.9 degrees, and OTA1's loop crosses at 555 Hz at tt instead of
363 Hz with 85.5 degrees. The two tails draw about 5.7 nA more at tt (the stab_c deck's tail
print, 2.86 nA an OTA). ota_dc gives 44.1 dB and 74.9 nS at tt, the chopped offset 0.155 mV
and the systematic frequency error over temperature and supply 0.007% and 0.050% at tt.
The plan's crossover below half of OTA2's pole holds at I_b at tt and ss_cold but not at
3 I_b, where it would need a pole three times higher. These are signoff sim runs of stab_c
and stab_r at each corner and hand runs of the OTA decks, which are written for tt and were
copied with the corner's models and temperature, resistors and capacitors typical.

2.16 Typed V_C held through the reset
-------------------------------------

A V_C typed above vpre crept through the reset (4.21). With the precharge deck and a typed
start at tt, the bias start-up pushed up to 218 nA through the I_b source into vc before run
rose, and in the reset M2 drew 370 to 1420 pA against I_b's 160 pA while OTA2 and the gate
settled the B loop, so vc moved by 12 mV; the precharge buffer gave only 0.5 to 2.5 pA. The I_b
source and M2 are now cut from vc through the reset (two series PMOS switches at the source
end of the source's cascode, whose node is pulled low, and an NMOS switch between M2's switch
and vc), and M_pre carries B's sink meanwhile, so the gate stays parked at its lock level.
The first cut still fed 5 pA into vc from the floating node between the two PMOS switches,
and a pull-down of L 0.5 um there took 1.3 pA from I_b at 70 C, so it is now L 4 um.

A typed V_C now moves by 0.035, 0.021 and 0.040 mV through the reset at tt, ss_cold and
ff_hot (precharge deck, typed start, gmin 1e-15), against about 1.7 mV before. With the
default gmin of 1e-12, the conductance across the source cascode's drain junction feeds about
4 pA into a held vc at tt, 0.2 mV over the reset, so the deck sets gmin to 1e-15; the
whole-timer runs keep the default. The power-up precharge is still one way up, pre_ok rises
at 0.41, 0.91 and 0.21 ms, and vc stands 4.9, 3.4 and 8.1 mV above vpre at release (2.12). A
startup run at ss_cold (signoff sim, schematic, before the lock change of 5.6) gave 7.09 ms and
a lock margin of 1.72 ms, against 6.95 and 2.19 ms before, with the deepest dip after release
at -12.3%; cutting vc off in the reset without M_pre's parking had thrown it 15% low (2.13).

The step of about 4.5% at release is the sampler's pedestal. Each time phi_s opens, vcs falls
by 2.87, 1.32 and 4.58 mV (tt, ss_cold, ff_hot) and vc rises by 0.09 to 0.24 mV. In reset the
sampler is closed, so the ring runs 5.7, 2.7 and 8.4% fast there, and at release it steps to
the lock level, which already holds the pedestal. The fall of three or four more periods
after release is seen before and after this change, and its cause has not been shown.

3 Oscillator and logic
======================

3.1 Floor frequency set by model bins
-------------------------------------

The first qc_vco ran at 49% of 64 kHz with vcs at zero (vco). Its mirror devices had
different widths and fell into different parameter bins of the kit's models, so the floor
mirror ratio was far from its drawn value. Every ratio in the VCO is now made with m copies
of one unit device per type, which gives a floor of 20% of 64 kHz at tt.

3.2 Replica level above lock
----------------------------

With two replica units in series, vcs = vpre gave 0.94 of 64 kHz, too close to lock for a
precharge that must stay below it. Three units in series on 0.5 nA give 0.76 at tt. At
ss_cold the replica still gives 1.04 of 64 kHz with a fixed 1 nA bias (vco), so the
precharge lands above lock there. This is open.

3.3 Ring stalled at ff_hot
--------------------------

At ff_hot the ring did not oscillate for vcs at or below 0.32 V and the floor was zero
(vco). Off-state leakage of the minimum-length hold devices, mainly the one on pbias,
overcame the 0.25 nA reference branch. Every hold device is now 1 um long, which gives a
9.8 kHz floor at ff_hot.

3.4 Flip-flops mis-step on the VCO's own edges
----------------------------------------------

The Gray counter stepped on falling clock edges and lost counts in vco_logic, and the same
happened with the kit inverters driven from a sine source in place of the VCO. The logic
counted correctly from a pulse source, whose edges are simulator breakpoints, and, with the
logic alone, from internal edges when every time step was 20 ns or shorter. Within a step of
0.5 us the internal stack nodes of the flip-flops were seen to jump by up to 11 V, so the
fault is numerical: a flip-flop of the kit netlist resolves the wrong state when an internal
clock edge falls inside a long step, and ngspice's charge-based step control does not see
the edge. chgtol down to 1e-19, trtol 1, Gear and backward-Euler integration, bypass on and
off, default junction areas, node capacitance from cshunt, a buffered clock and the
extracted kit flip-flop did not cure it. reltol 1e-5 cured it in a 130 us run of the VCO
and logic, but not in the whole timer: a 3 ms run at tt gave 27 clk_out periods for 78 VCO
periods, and the reset synchroniser fell back into reset twice. A 20 ns maximum step works
for the logic alone, but not in the whole timer: a 3 ms run at tt with that step and the
default tolerance took 3369 s of CPU and gave 20 clk_out periods for 113 VCO periods, with
one fall back into reset. The fault is therefore not cured by the step alone.

The whole-timer benches now run the synthesised gate netlist of qc_logic, with the kit's
functional cell models, in Icarus through d_cosim (benches/timer_logic.spice). A 2 ms run of
this kind at tt counted exactly eight VCO periods in every output period, and so has every
co-simulated run since. The transistor netlist of qc_logic runs alone from a clock whose
edges are piecewise-linear breakpoints at the VCO frequency of the same bench (the loop
bench). It too mis-counted at ff_hot (1.98 V, 70 C) at the default tolerance on 10 ns clock
edges: the Gray counter went from count 7 to count 2 on the first edge after release, with
the clock steady at the flip-flops. The same deck counts right at reltol 1e-5, at about
five times the CPU time, and at the default tolerance on 1 and 3 ns edges. The squarer's
own edges take about 1 ns, so the logic bench clocks with 1.2 ns ramps at the default
tolerance. The shortest deck that shows the whole-timer mis-count, qc_vco driving the
transistor netlist of qc_logic at the whole-timer step, is kept as make target ``miscount``
outside CI. At tt with a 0.5 us maximum step and the default tolerances, 37 of its 38
output periods held between 0 and 8 VCO periods instead of 8, and the reset was released
53 us after en, before one whole output period had passed.

3.5 CPU time of a whole-timer run
---------------------------------

With the transistor logic inside, a whole-timer transient at tt cost 500 to 700 s of CPU
per simulated millisecond at reltol 1e-5 and about 1100 s at a 20 ns maximum step (ngspice
45, one thread). With the logic co-simulated and a 100 ns maximum step it costs about 45 to
50 s per millisecond at tt and ff_hot when three runs share the machine (a 5 ms run at tt
took 224 s, at ff_hot 250 s, and 6 ms at ss_cold 219 s). In the sign-off run of CI, with
eight runs on eight cores, the locked loop runs cost 61 s per millisecond at tt (12.7 ms,
772 s), 56 s at ss_cold (15.2 ms, 847 s) and 76 s at ff_hot (9.6 ms, 724 s), the runs
without ripple of the ripple bench 65 s at tt and 89 s at ff_hot, and the start-up run at tt
51 s. The runs with ripple were not reached, because every run without ripple was refused
by the settling rule, so their cost is not measured. A 50 ns maximum step cost 91 s per
millisecond (4 ms at tt, 363 s) and did not lower the period-to-period spread of the output
frequency, and trtol 1 cost 61 s per millisecond for the same edge delays.

3.6 Ring running fast during bias start-up
------------------------------------------

During the first 100 us after en rose, the bias start-up kick raised vpre to 0.88 V, vcs
followed it through the reset precharge, and the ring ran at several MHz with the logic
toggling behind it (full-timer run at tt). The VCO is now enabled by run = en AND bias_ok
from the logic, so nothing toggles until the bias has settled.

3.7 Squarer crowbar overestimated
---------------------------------

With the default step control the squarer's crowbar current read about 40% high, because
its slow input edges were taken in few steps. The VCO benches set trtol to 1.

3.8 VCO bench read its gain during start-up
-------------------------------------------

The vco bench timed its periods in the first 100 us after en, while the floor mirror gates
still charged from 0.25 nA. Those periods ran 16 to 19 us against 15.6 us, so the gain read
1.08 MHz/V instead of 1.25 MHz/V at tt. The ring now starts from an operating point with en
high and settles within three periods. At the default reltol a 0.9 ns clk edge was taken in
steps of several ns and read 1.2 to 8.9 ns, so the bench runs at reltol 1e-4, which reads
0.84 to 0.86 ns, as a 0.2 ns maximum step does, at about 1/50 of the cost.

3.9 Jitter operating point
--------------------------

The jitter estimate's .noise analysis aborted because its input source had no AC value.
With that fixed, Newton still failed at the .noise operating point alone, on qc_integ's
detector comparator and idle precharge buffer, although op and ac of the same circuit
converged, and ngspice fell back to a transient operating point. gmin is raised to 1e-10
for the .noise run only, which converges directly and gives the same spectrum. The deck
now computes the FLL bandwidth from its own loop gain (522 Hz at tt) instead of a typed
190 Hz.

3.10 Logic bench stimulus
-------------------------

With 10 ns PULSE clock edges the transistor qc_logic mis-counted at ss_cold, because each
edge was crossed in too few steps, so every clock edge is a ramp of ten PWL segments. Gear
integration stalled the counter after two edges at tt even from breakpoint edges, so the
bench stays on trapezoidal integration. en and bias_ok rising exactly on a falling clock
edge flipped gray[0] at release, so they rise a quarter period later, and the bench checks
that clk_out first rises on the fourth VCO edge after run. wrdata prints nine digits by
default, which repeated time stamps 0.1 us apart in a 2 ms table, so every table is written
after option numdgt=15.

3.11 Ring period followed the supply
------------------------------------

At fixed V_CS the ring ran about 20% fast at 1.62 V against 1.8 V, so a 20 mV, 100 kHz
ripple on VDD swung every output period. The ring, the first squarer stages and the replica
behind vpre now run from VDD through an RC filter (R_F 3.5 MOhm of res_high_po, C_F 29 pF
of cap_mim_m3_1, about 100 us). The last two squarer inverters stay on VDD, so clk swings
to the logic's rail (within 3 mV) and their edge current stays out of R_F. In the vco bench
(schematic, before trim, hand runs with the sign-off tool's corner headers and init file)
the ripple moves the period by 0.034, 0.0096 and 0.0070% at most at tt, ss_cold and ff_hot,
and a 20 mV step by 0.19, 0.15 and 0.08% in its first period. The filter drops 51, 27 and
105 mV at lock, because the drop follows the ring's current; a still ring at the operating
point leaves the filter node a drop too high, so the whole-timer runs type it.

3.12 vpre and the lock frequency
--------------------------------

With the replica of two PMOS units in series into four NMOS units, vpre lay at 0.674, 0.894
and 0.498 of the lock frequency at tt, ss_cold and ff_hot (vco bench, nominal code). The
replica's current, the ring's floor and its charge per period all followed qc_bias's current,
so vpre sat near 43 to 47 kHz of VCO at every corner, while lock follows 1/(R_SW C_SW).

The replica source is now four PMOS of the ring's source size (W 0.42 um, L 0.5 um) in
series with their gates on ib, whose diode is an L 2 um PMOS, into one ring sink unit. The
short devices gain current on the long diode toward ff and hot, so the replica's current
grows 2.8 times from ss_cold to ff_hot (0.94 to 2.64 nA) where qc_bias's grows 1.6 times.
vpre now lies at 0.913, 0.892 and 0.842 of the whole-timer lock frequency (56.3, 45.7 and
69.1 kHz of VCO; vco bench, schematic, the ss_cold figure from a shortened deck that reads
about 1% low), so ff_hot lies 0.8% outside the window of 5 to 15% below lock. The replica
draws 1.63 nA at tt instead of 0.30, and the filter drop rose to 54.9, 29.9 and 110.8 mV.
The ring's gain, edges and duty did not move, and the ripple's period change stays at
0.025% or less.

Variants were ranked by the DC vpre that runs the ring at 0.9 of lock (0.4430, 0.4066 and
0.356 V at ss_cold, tt and ff_hot), which the bench matched within about 1%. An offset of
PTAT shape does not help, because it is only a fixed current ratio at every corner. With
the stronger stack, the replica's switch at L 0.15 um leaked 1.16 nA at ff_hot while
disabled, so it is now L 1 um (2.02 nA disabled in all at ff_hot, against 2.39 nA before).
The vco bench printed an error on its floor frequency, made in one analysis and read in a
later one, and now declares it before the first.

A replica of transistors alone cannot see the C_SW corner or the ring's supply slope, so at
the crossings vpre lies at about 0.74 (ss, res and cap low), 1.06 (ff, res and cap high)
and 1.10 (ff at 70 C and 1.62 V) of lock, estimated from the shortened deck and the lock of
the corner with the same passives, and at ff with res and cap high a typed V_C below vpre
would be lifted. A 40-sample mismatch run of the replica at tt (seed 11, DC) spreads vpre by
7.5 mV, about 14% of frequency at one sigma, against 6.2 mV before.

4 Whole timer
=============

4.1 A sags after reset while OTA1 slews
---------------------------------------

In the 3 ms whole-timer run at tt of the first build, A fell from 225 mV to about 160 mV
once the resistor windows began, while OTA1's output (gate_r) climbed from 0.35 V to 0.62 V
at about 0.1 V/ms. OTA1's 5 nA tail slews its compensation slowly, and its output started
far below the level that M1 needs. A first fix parked gate_r with a copy of M1 sixteen
times as wide, carrying V_P/R_hp into R_hp switched from A to VSS during rst, but opening
that copy's source switch kicked gate_r by 15 mV, and A's period mean was still 12.8 mV
high 0.5 ms after release (rbranch_release). In reset A is now loaded by R_park, eight
res_high_po segments of 16 R_hp, through two series switches. V_P/(16 R_hp) is the mean
R_hp current in operation, so OTA1 holds gate_r and A at their lock levels through reset.
The same bench then gives a mean of A within 0.25 mV of V_P from 0.2 ms after release.

4.2 Follower levels against the OTA mirror
------------------------------------------

An nfet_01v8_lvt M1 reached the common gate level with a small device, but the two OTAs'
errors cancel over temperature only if M1, M2 and the mirror diode are one device type, and
with lvt the drift reached -0.28 to -0.36% at ss (ota_systematic). M1 is now a 700 um wide
nfet_01v8 and M2 is W 0.42, L 3.8, which puts gate_r, gate_c and the diode within 6 mV of
each other at tt. I_b also lost its ratio to the OTA bias by 52% from 0 to 70 C at ff while
the integrator's input diode had L = 5 and its copies L = 10, so every copy now has L = 10.

4.3 OTA1 margin after the park change
-------------------------------------

With the sixteen-fold M1 copy removed, gate_r carried only one 1.82 pF MIM unit and about
1.8 pF of M1 gate, and stab_r fell to 37.8, 37.2 and 37.8 degrees at tt, ss_cold and
ff_hot. C_comp is nine units again (16.4 pF), which gives 70.9, 71.0 and 70.2 degrees.

4.4 Acquisition latched off after the first overshoot
-----------------------------------------------------

The acquisition current ran from release until the first period in which M2 conducted and
was then latched off. In a whole-timer run at tt the loop overshot to 13 kHz, M2 then pulled
V_C down below lock, and the loop recovered from below at only I_b/C1, 45 Hz a period, and
had not locked after 6 ms. The detector M_det now runs continuously from the end of the
precharge, and the acquisition current flows whenever M2 carries less than I_b/3. M_det is
pinned at I_b/3 while M2 carries more, so the sink at B is 4/3 I_b and M2 still carries
I_b at lock. The latch and its sequencer are gone.

4.5 Slow settling at a loop gain of 0.2 a period
------------------------------------------------

With C1 at 52.7 pF the loop gain per output period was about 0.2 at tt, and after the
acquisition overshoot the frequency still moved 20 to 40 Hz a period 2 ms later. C1 is now
16 units (29.1 pF). A review of the change showed that 13 units would take the gain above
0.6 at ff with a high code, so 16 units keep it under 0.6 at every corner.

4.6 B-loop margin with the detector on gate_c
---------------------------------------------

M_det and an M2-sized M_pre add gate area on gate_c, and stab_c fell to 44.1 degrees at
ff_hot. C_B is 66 units (120 pF), which lowers the B-loop crossover and gives 46.8 degrees
at ff_hot. The lock equation's B-dip term and the trim code calculation use 120 pF.

4.7 Reset precharge threw away the state near lock
--------------------------------------------------

The co-simulated logic must start in reset, and the synchronised reset lasts 12 VCO
periods. While the precharge of V_C followed rst, every whole-timer run started 20% below
lock at vpre and needed about 4 ms to acquire and settle. The precharge of V_C and V_CS,
the precharge follower on B and M2's drain switch now follow run (en AND bias_ok) instead,
so V_C holds through the synchronised reset, and the reset pull-down on B is gone. That
pull-down, 18 sink units off at their gates, also leaked 11 pA from B at ff_hot, about 0.2%
of frequency. M_pre is an M2 unit, so OTA2 parks gate_c near its lock level while V_C is
precharged.

4.8 Flip-flop clock edge
------------------------

At ff_hot the squarer's falling edge takes 4.8 ns (10 to 90%, vco bench), more than the
1.5 ns that the kit's Liberty allows at a flip-flop clock pin, so qc_logic passes the VCO
clock through a clkbuf_1 before the Gray counter. At tt the squarer's edges take 0.86 and
1.08 ns, and the logic bench clocks qc_logic with 1.2 ns ramps.

4.9 Period-to-period spread of co-simulated runs
------------------------------------------------

An adc_bridge takes the VCO edge at the first accepted time point after it. With only the
logic's 2.1 fF pin on clk, the squarer's edge moved too little charge for the solver's step
control, each phase followed its VCO edge by 2 to 38 ns at a 100 ns maximum step, single
phi_R windows differed from their VCO periods by up to 0.23%, and over one run at tt their
mean reached +0.031%, beyond the 0.02% that the phase check allows. The clock run from
qc_vco to qc_logic now carries its estimated 20 fF wire load in qc_core. A 6.7 ms run at
tt then gave delays of 2.4 to 17.5 ns, windows within 0.089% and a mean of -0.003%, at the
same cost. A 50 ns maximum step cost 1.7 times as much, and chgtol 1e-16 more than twice.

4.10 Slow settling after reset release
--------------------------------------

Even from the levels of a locked run, the loop dips 5 to 9% in the first output periods
after release, overshoots, and is within 0.2% only after about 25 periods. It then creeps
by about 0.3% over the next 25 periods with A, B, V_P and V_N steady to 0.02 mV (6.7 ms run
at tt). The per-period spread left by the co-simulation is 3 to 8 Hz. A straight line
through the last 12 periods of a settled stretch left 0.02 to 0.07% to settle by the rule
of section S1 of the design review, so the rule now fits the last 24 periods and the
frequency is the mean of the last 16, and each run covers 52 output periods (the loop
bench 64 since section 4.13). Runs that the rule still refuses leave their rows without a
figure. Section 4.11 gives the causes found since.

4.11 Causes of the release dip
------------------------------

Whole-timer runs of 36 output periods at tt (the kit's typical library, scratch decks from
the project's deck writer, before trim) traced the dip to the start state and to the loop's
own asymmetry. Every one of these runs passed the eight-periods and phase-edge check.

* The R_hp array floats between windows, and its substrate capacitance holds about 0.1 pC.
  The runs left it at its operating-point level, so the first window charged it from B. B
  ended that window 0.4 to 0.6 mV low, OTA2 raised gate_c by about 40 mV, and M2, whose
  current is exponential in gate_c, pulled V_C down by 2.5 mV. Starting the array at the
  mean of V_P and V_N, the level its ends share once they are open, cut the dip from 5.5%
  to 2.5%.
* In reset OTA2 parks gate_c 15 to 20 mV above its lock level, M2 carries about 1.5 I_b
  from V_C, and V_C sags by about 1 mV before release. This is the V3 fault of the review,
  still open.
* The VCO frequency rises by 1.9% per mV of V_CS at tt, so V_C is the level that the start
  state needs most exactly.
* Above lock, M2's exponential current pulls V_C down fast and the loop overcorrects to 5
  to 9% below lock. Below lock, M2 turns off and V_C rises at I_b/C1 at most, about 0.7% a
  period, and the loop stops at lock without overshoot. An untrimmed run at ss_cold and
  27 C that started 5% slow was within 0.1% after 11 periods and stayed there.

Each run now starts the array at its shared level and V_C and V_CS at V_C's lock level,
moved to the run's temperature, supply and expected frequency. A start more than about 4%
slow is no cure either, because the acquisition detector then turns the pump on (a line run
at tt and 1.62 V overshot by 27%), which is fault T6 of the review. The slow part that is
left, gate_c returning from its reset level over about 20 periods with a 1% swing of the
frequency, goes only with the fix of V3.

Three changes were tried and not kept. C1 doubled to 32 units cut the dip to 3.2% but left
the loop 0.2% low after 20 periods. C_B halved to 33 units let the acquisition detector fire
in the dip, the loop overshot by 17%, and the lock frequency moved by 4.8%. The sampler held
open in reset (phi_s low) left the dip as it was, because V_CS steps down by about 3 mV
whenever the sampler opens, reset or not, and the loop absorbs that step at lock.


4.12 Trim code from the window-time model
-----------------------------------------

The trim code came from a window-time model, T_on = (C_tot/G_sum) ln(1 + u), fitted to one
measured frequency. Untrimmed runs at 27 C and 1.8 V (signoff sim of the trim bench,
schematic, before trim) read 6608.5 Hz at ss_cold and 10604.6 Hz at ff_hot, and the model asked for codes 34 and 172, which would have trimmed to about 8094
and 7824 Hz. Scratch whole-timer runs at tt with ftrim 0, 81 and 255 (schematic, untrimmed
codes, reltol 1e-4) followed 1/C_SW within
0.02%, where the model was 2.2% and 4.2% off at the two ends. The code now follows from
f proportional to 1/C_SW (codes 36 or 37 and 164 for the two runs above).

4.13 Tolerance of the whole-timer decks
---------------------------------------

In scratch whole-timer runs at tt (schematic, ftrim 81, before trim), at the default reltol
of 1e-3 a locked run scattered by 2.6 Hz a period, its 16-period
mean wandered by 0.06% over a 90-period run, and the co-simulation logged about 500 time
reversals. At 1e-4 the scatter was 0.35 Hz, the mean held within 0.009% of its 1e-5 value,
and no time reversal was logged, for 1.5 times the CPU. The loop bench runs at 1e-4 for 64
output periods, and in the sign-off run it settled at every corner, where at 1e-3 the run
at ss_cold had been refused after 100 periods. The other whole-timer benches stayed at 1e-3
until the lock states of section 4.17, since which every run but start-up is at 1e-4.
With every run accepted, their CPU time at 1e-4 would put the sign-off run at about 2 hours
on 8 cores, beyond the time CI allows (an estimate from the CPU times below, not a timed
sign-off run).

The table gives the CPU time per simulated ms in the sign-off run of this build (schematic,
before trim), with eight
runs sharing the eight cores (ngspice's total analysis time). No run with ripple was made,
because every run without ripple was refused.

.. list-table::
   :header-rows: 1

   * - Run
     - reltol
     - Simulated
     - CPU per ms
   * - loop bench at tt, locked
     - 1e-4
     - 8.2 ms
     - 133 s
   * - loop bench at ff_hot, locked
     - 1e-4
     - 6.19 ms
     - 165 s
   * - trim bench at tt, untrimmed
     - 1e-3
     - 6.7 ms
     - 84 s
   * - trim bench at ff_hot (27 C), untrimmed
     - 1e-3
     - 5.07 ms
     - 100 s
   * - ripple bench at tt, without ripple
     - 1e-3
     - 6.7 ms
     - 85 s

4.14 Start-up at ss_cold held at the VCO floor
----------------------------------------------

Start-up runs at ss_cold (0 C, 1.62 V, schematic, before trim, scratch runs of the startup
deck at reltol 1e-3) with ftrim 0 and 255 kept the output near 1.68 kHz, the VCO floor, for
about 11 ms after the supply ramp, then rose and had neither settled nor raised lock at
20 ms. The sign-off startup run at ss_cold with the nominal code did not settle either. The
cause is open; it is listed with the startup row.


4.15 OTA2's input chopper pumps charge out of B
-----------------------------------------------

A block bench of qc_integ, OTA2, qc_cbranch and qc_rbranch with OTA1 (scratch deck of the
design review's V3 runs, schematic, before trim, phases from sources at a fixed 64 kHz VCO
clock) found the cause of gate_c's reset level. Each chop edge moves the input pair's gate
charge between OTA2's inputs, so the chopper carries a steady current from B to V_N: 44 pA
at tt, 30 pA at ss_cold and 55 to 68 pA at ff_hot, the same in reset as while running. While
the timer runs, the windows' net charge supplies it. In the synchronised reset the windows
stop and M2 takes it over, so M2 carries 1.31 times the source current at tt and 1.32 times
at ff_hot, gate_c sits about 10 mV above the level at which M2 carries the source current,
and V_C moves while reset lasts. The same current sets a lock offset of about -0.96% at tt
(44 pA against the 4.68 nA of the branches), 0.6% at ss_cold and 1.4% at ff_hot, an estimate
from the current ratio that no whole-timer run has checked. Input switches of L = 0.15 um
instead of 1 um halved the current in that bench (20 pA at tt); the change was not made,
because OTA1 shares the cell and its offset, leakage and stability were not rerun. The fault
stays open as V3 of the design review.

The 44 pA above is not confirmed. A locked whole-timer run at tt with ammeters on OTA2's
inputs read a mean of +0.2 pA from B over 16 output periods, with per-period means of -1.5
to -6 pA around microampere spikes at the chop edges (design review, X5). The chop_current
deck of this build (qc_integ, OTA2, qc_cbranch and qc_rbranch with OTA1, phases from
sources, periods averaged from half a count after each phi_R rise) reads -8.9 pA at tt and
0 C, -8.4 pA at tt and 70 C and -3.4 pA at ff_hot over its last 16 periods, but the 12
periods before differ by 2.5 to 5 pA, so the deck has not settled to that resolution. The
move over 0 to 70 C at tt (about 0.5 pA, 0.01% of f_out) is below that spread, so it is not
judged against the 0.05% that would call for smaller input switches; the switches were not
changed.

4.16 Scratch runs without the kit's compatibility mode
------------------------------------------------------

The sign-off tool runs ngspice with the kit's init file, which sets ngbehavior=hsa. The
scratch runs behind W2, R1, R2, R6 and R7 of the design review were run with plain ngspice,
whose logs say that no compatibility mode was selected. From the same deck, the
loop at tt then locked at 8116 Hz against the sign-off run's 8020 Hz, and at ss_cold at
6717 Hz against 6627 Hz. The comparisons within each set of scratch runs (reltol, trim
steps, start-up codes) were made under one setting and stand as comparisons; their absolute
frequencies differ from the sign-off tool's by about 1.2%. Scratch runs now use the kit's
init file, and the lock states below are made through the sign-off tool.

4.17 Lock states for the whole-timer runs
-----------------------------------------

The lock states were removed in the following build, whose runs start from typed levels
(4.19); this entry records why they were made and what they showed.

From reservoir levels alone, the loop bench at tt (sign-off run of the previous build,
schematic, before trim) swung from -2% after release to +1.2% after 12 output periods and
was within 0.02% only after about 38, because the A loop, the B loop and the frequency loop
share a slow, lightly damped mode, and every level the start leaves out is set right by that
mode. Every whole-timer run except start-up now starts from a lock state: all 268 analog
nodes of the core, from a locked run at the corner (make lock-state, committed in
benches/lock_state with the generator's name). The nodes are taken just after a clk_out
rise, the phase at which the synchronised reset releases, when no window and no switch of
the chain is closed, as at a run's start. A node that holds its level starts lower by what
the reset moved it in the run that made the state, so that it stands at its lock level at
release; V_C, for instance, rises by 0.38 mV over the reset at tt. Snapshots taken inside
a window or with phi2 closed were tried first and threw the loop 4 to 5% off, because the
switches that the reset holds open kept that charge.

Runs of 24 output periods at reltol 1e-4 through the sign-off tool (schematic, nominal
codes, before trim) show the effect. At tt a run from the state of an earlier run came
within +0.3% of lock in the first period after release, fell to -0.1% after 17 periods and
was back within 0.02% after 23, where the coarse levels gave a 2% dip and a 1.2%
overshoot. At ss_cold a run from a state with no reset correction was within 0.1% after 6
periods, where the coarse levels had set off the acquisition current and a 30% overshoot.
For a run at another temperature, supply or trim code the state is moved by the slopes of
V_C and the follower gates and scaled with the supply, which leaves a larger start error.

In the sign-off run of commit 4a88769 (schematic, before trim, 30 output periods a run at
reltol 1e-4), the runs at a state's own conditions settled: the loop at every corner
(8019.7, 6622.0 and 10570.9 Hz) and the untrimmed and trimmed runs at tt. The runs moved by
the slopes were refused with 1.1 to 9.4% still to come, and the mismatch samples, which
start from the nominal state, with 0.04 to 12%. So the slopes carry the start no better
than to a few percent, and the drift and line benches need lock states at their own
temperatures and supplies. The sign-off run took 59.1 minutes on 8 cores, because most
benches ended at their first refused run. With every one of its 88 short runs accepted it
would take about 110 minutes (an estimate from 125 s of CPU per simulated ms), so the runs
must become shorter as the starts improve.

Lock states at 27 C and 1.8 V for ss_cold and ff_hot were made after that run, each from its
corner's state moved by the slopes. The first ff_hot run reset with V_C 19 mV off, which
the acquisition current and not a locked reset had moved, so a move of V_C larger than
5 mV now leaves every node as it stands. In a sign-off simulation of the trim bench with
them, the untrimmed run at ff_hot settled at 10606.3 Hz (code 164), and its trimmed run,
moved by the VCO gain for a 25% step, was refused with 0.032% still to come. The ss_cold
state took its reset correction (0.82 mV) from a run that started away from lock, and its
untrimmed run was refused with 0.32% still to come. A refining run from it started with
gate_c 0.35 V, set off the acquisition current (fault T6 of the review) and overshot by 31%,
so that state was not kept.

4.18 Ripple beats with the loop
-------------------------------

The ripple bench now judges the shift period by period against the run without ripple,
which starts from the same lock state, so their common settling drops out. In a sign-off
simulation of the ripple bench at tt (schematic, nominal codes, before trim, 26 output
periods after release, from an earlier tt state) the ratio did not settle. The 20 mV,
100 kHz square ripple beats with the loop and swings the period frequency from -0.73% to
+0.36% of the run without ripple over about 16 periods. In the sign-off run of commit
4a88769 the shift was still moving by 0.15, 0.05 and 0.19% at tt, ss_cold and ff_hot. The
mean shift needs several beat cycles, which no run covers yet; the row stays open.

4.19 Typed starts, the reset wait and the settling rule
-------------------------------------------------------

Every whole-timer run but start-up now starts from typed levels of its corner: the chain and
its flying plates, A and B, the R_hp array, the follower gates, V_C and V_CS, the filtered
ring supply and the bias core (benches/timer_state.spice), moved by slopes to the run's
temperature, supply and expected frequency. The lock states of 4.17 and their generator are
gone. The typed levels are the loop bench's levels at lock, which it now prints.

Three loop runs at each corner through the sign-off tool (schematic, nominal codes, before
trim, reltol 1e-4) show what the start needs. With the local loop at M1 but gate_r typed
2.3 mV above its lock level, A started 1.8 mV high at tt and 5.0 mV high at ff_hot and came
back only at OTA1's pace, about 0.8 of its error a period, so the frequency fell from +7% over
the whole run. With every level typed from a locked run, but with the old reset, gate_c was
moved by 13 to 150 mV in reset and B started 0.3 to 1.7 mV off, which threw ss_cold from -12%
to +27%. With the release wait of 2.13 and the levels typed again, the reset lets A and B
settle before release, and the runs start within +2% (tt), +5% (ss_cold) and -3% (ff_hot).
tt then read 7704.4 Hz after 24 output periods, and ss_cold and ff_hot were within the
settling rule over their last 12 periods (6408.5 and 10249.8 Hz).

The settling rule extrapolates a straight line through the last 12 output periods with the
ratio that the corner's loop gain gives, 1 - G C_SW(code)/C_SW(nominal), where G is the
jitter bench's loop gain at the nominal code (0.420, 0.419 and 0.395 at tt, ss_cold and
ff_hot in the sign-off run), because the gain follows C_SW for an exponential VCO. A second-order per-period
model fitted to the runs (quotientclock.loopfit) shows that the whole-timer loop is slower
than that gain alone:

.. list-table::
   :header-rows: 1

   * - Run
     - Slowest pole a period
     - Ring
   * - loop at tt, previous build, from its lock state
     - 0.86 (0.837 +/- 0.188j)
     - about 28 periods
   * - loop at tt, this build, typed levels
     - 0.68 (0.641 +/- 0.215j)
     - about 19 periods
   * - loop at ss_cold, this build, typed levels
     - 0.71 and 0.55, real
     - none
   * - loop at ff_hot, this build, typed levels
     - 0.81 (0.793 +/- 0.160j)
     - about 31 periods

At ff_hot B's period mean moved from +0.12 to +0.46 mV and back to +0.21 mV over the run, so
the B loop still shares a slow mode with the frequency loop there, as stab_c's crossover
next to the frequency loop's says (2.10). A's period mean settled within 0.01 mV at every
corner. No other node's period mean was read.

4.20 Run time of the sign-off run
---------------------------------

The co-simulated logic's 100 ns step and the ring's edges set about 25 time points per
microsecond, and the device models take about three quarters of the CPU. KLU solved a
16-period run at tt in 405.9 s against 450.5 s with Sparse, every period within 0.011%
(hand runs of one deck), so every whole-timer run uses it. Each run covers the reset with
its 16-period wait (18 output periods, about 2.3 ms at tt), then 20 output periods (the
loop bench 24); the runs of one bench that do not depend on each other run at once, so that
a bench takes the time of its longest run. A loop run took 665 to 879 s of CPU for 5.0 to
6.6 ms with five runs sharing the machine, about 130 s per simulated ms.

In the first sign-off run of this build on a clean clone (8 cores), each whole-timer run
took about 20 minutes with eight runs and more sharing the machine, about 240 s of CPU per
simulated ms, and its timeline put the whole run at about two hours, past what CI allows. A
sign-off run therefore refuses the mismatch samples' 40 runs and the line bench's 12 runs
away from each corner's own temperature, and make mismatch-record and make line-record run
them outside CI. The rows mc_trimmed, mc_line_sens and line_sens are listed as pending for
that reason, with line_sens judged at each corner's own temperature.

The table gives ngspice's analysis time of runs in the first sign-off run of this build
(clean clone, 8 cores, with more runs than cores sharing the machine), which is the CPU each
bench needs in CI.

.. list-table::
   :header-rows: 1

   * - Run
     - Simulated
     - Analysis time
   * - loop bench at tt, whole timer
     - 5.5 ms
     - 1382 s
   * - loop bench at tt, transistor logic alone
     - 3.1 ms
     - 2225 s
   * - trim bench at tt, untrimmed and trimmed
     - 5.0 and 4.9 ms
     - 1296 and 1992 s
   * - drift bench at tt, untrimmed and five temperature runs at once
     - 5.0 and 4.9 ms
     - 1188 s, then 1991 to 2071 s each

That sign-off run took 91.2 minutes in all (.ci/run on a clean clone), with runs that the
final configuration refuses ended by hand during it; the planted fault's loop run alone took
14.8 minutes at its end.

The logic-alone run of the loop bench must now pass the 16-period wait before its judged
periods, and with 19 flip-flops it had not finished a 4.4 ms run after 20 minutes of CPU
beside a sign-off run. It now judges 8 output periods after release instead of 16, and the
loop bench's time limit is 90 minutes.


In the sign-off run of the fourth build (.ci/run on a clean clone, 8 cores) the transistor
logic alone ran beside the whole-timer run at tt, clocked at eight times the typed lock
frequency, so the loop bench takes the longer of the two. A failed timer run now ends the
logic's run, because the planted fault's loop run would otherwise wait for it. The drift
bench is refused in the sign-off run and make drift-record runs it: with its untrimmed run
duplicating the trim bench's and five trimmed runs a corner, it was 18 of about 40
whole-timer runs. The table gives ngspice's analysis time of each run in that sign-off run,
with up to 16 runs sharing the 8 cores.

.. list-table::
   :header-rows: 1

   * - Bench and run
     - tt
     - ss_cold
     - ff_hot
   * - loop, whole timer
     - 1829 s
     - 1777 s
     - 2077 s
   * - loop, transistor logic alone (tt only)
     - 2074 s
     - not run
     - not run
   * - trim, untrimmed
     - 1696 s
     - 1711 s
     - 1652 s
   * - trim, trimmed (only where the untrimmed run settled)
     - not run
     - 1098 s
     - not run
   * - line, low and high supply at the corner's own temperature
     - 1580 and 1680 s
     - 1539 and 1696 s
     - 1263 and 1286 s
   * - startup, reltol 1e-3
     - 1034 s
     - 1131 s
     - 991 s
   * - drift, untrimmed (an earlier sign-off run of this build, stopped)
     - 1357 s
     - 1396 s
     - not finished

The specification check took 2960 s (49 minutes).

4.21 Typed V_C moves through the reset and steps at release
-----------------------------------------------------------

The settle bench at tt (signoff sim with QC_RECORD_RUNS=1, schematic, nominal codes, before
trim, reltol 1e-4) started V_C 3% above and 5% below lock by the VCO gain and saved the
period means of A, B, V_P and V_N. Through the 18 output periods of reset the output rose
from 8270 to 8555 Hz in the run typed 3% above, and from 7634 to 7870 Hz in the run typed 5%
below, about +3.4% or 1.7 mV of V_C in 1.9 ms, although V_C stood about 20 mV above vpre.
At release the output stepped down by about 4.5% in one period (8555 to 8160 Hz, and 7870 to
7518 Hz), and the run from below went on falling for two more periods, to 7440 Hz, before the
loop turned it. The loop therefore saw starts of +5.0% and -3.2%, not +3% and -5%.

.. list-table::
   :header-rows: 1

   * - Start seen at release
     - Final (last 8 periods)
     - Periods to 0.02%
     - Slowest fitted pole
   * - +5.0%
     - 7703.8 Hz
     - 11
     - 0.64
   * - -3.2%
     - 7710.9 Hz, still moving
     - 22 or more
     - 0.79

From above the loop settles as planned. From below it climbs about 35 Hz a period, B's period
mean rises to +0.26 mV on the way and the output overshoots by 0.08%, so the two runs ended
0.09% apart against the 0.02% asked. A and B settled within 0.04 mV of V_P and V_N in both
runs, and V_P and V_N moved by 0.1 mV or less after the first two periods. The creep in
reset and the step at release, not the loop after it, put the trim, drift and line runs 2 to
8% off at release (5.1 to 5.3). The third run of the bench, 3% below lock, did not start: the
bench's runs raced to make the link to the logic model in their shared folder, and one found
it made by another. The link is now made once, under a lock.

The same bench after the reset hold of 2.16 and the OTA tails of 2.15 (schematic, before
trim, the vpre replica of the previous build) started where typed: +2.8%, -3.0% and -4.9%
at release. From above the run settled as planned, within 0.02% in 13 periods with a fitted
slowest pole of 0.59, at 7730.8 Hz. From below both runs climbed about 30 to 45 Hz a period,
overshot to 7738 and 7741 Hz and were still falling at the end (7736.1 and 7738.7 Hz over
their last 8 periods, slowest poles 0.77 and 0.80), so the runs from 3% above and 3% below
ended 0.068% apart against the 0.02% asked. The approach from below, limited to I_b/C1 a
period, and its overshoot are what remains between a typed start and a settled run.


4.22 Sign-off stopped by a pending row without its reason
---------------------------------------------------------

The CI run of the previous submission ended after 23 s with SIGNOFF ERROR, because the row
for mc_line_sens in signoff/pending gave its reason as two words, where the sign-off tool
needs three or more on the same line. The row now gives its own reason. signoff run with
--only lock reads the pending list, so it is a quick check of the list after each edit.

4.23 stab_c lost its operating point at ss_cold after the reset hold
--------------------------------------------------------------------

With the switches of 2.16 in qc_integ, stab_c at ss_cold found a false operating point (gate
at 1.05 V, B 23 mV above V_N and M2 far above I_b) and wrote no loop gain, while tt and ff_hot
were unchanged; the deck solves without gmin or source stepping, so the new nodes need
guesses. Nodesets for M2's drain and the node behind its switch at V_C, the source
switches' nodes a little below VDD and the node pre_d of M_pre's switches at V_N restore
it: 51.4, 56.2 and 46.5 degrees, as before the hold.

4.24 Typed V_C lifted at the start of the runs at ff_hot
-------------------------------------------------------

In the sign-off run of the fourth build the loop run at ff_hot started 44% fast at release:
V_C rose from its typed 366.2 mV to 382.6 mV within the first 5 us of the run and to
385.5 mV by 20 us, and then held through the reset as 2.16 intends. The loop came down from
above and settled within its 24 periods (10302.1 Hz), but only just. The settle bench at
ss_cold and ff_hot (signoff sim with QC_RECORD_RUNS=1, schematic, before trim) shows the same:
at ss_cold the runs started as typed (+3.0%, -2.9% and -4.7%), settled from above in 12
periods with a slowest pole of 0.69, and from below overshot and ended 0.062% apart from
the run above; at ff_hot all three runs started 41 to 45% fast, whatever their typed start,
and ended within 0.023% of each other. An earlier loop run at ff_hot, with the OTA tails of
2.15 but before the reset hold and the new replica, started 1.7% slow, so the lift comes
with one of those two. The likely path is the one-way precharge copying vpre while the new
replica and the bias settle from the typed state, which was not run apart. It is open.

5 Attempts on rows still open
=============================

Each entry is one attempt on a binding row that is still missed, with the change it made and
the figure it gave, schematic and before trim unless it says otherwise. A row stays in
signoff/pending with its best figure until it is met, or until three recorded attempts and
an analysis show it out of reach.

5.1 freq_trimmed
----------------

1. Third build, runs from lock states made at 27 C and 1.8 V (sign-off simulation of the
   trim bench): 7989.0 Hz at tt after trim, met; the trimmed run at ff_hot was refused with
   0.032% still to come and the untrimmed run at ss_cold with 0.32%.
2. Revised third build, typed starts with the local loop at M1, the filtered ring and the reset wait
   (sign-off run on a clean clone): the untrimmed runs settled at tt (7705.5 Hz, code 72) and
   were refused at ss_cold and ff_hot with 0.032% and 0.474% still to come after 20 output
   periods; the trimmed run at tt was refused with 0.023% still to come. Best figure: 7989.0
   Hz at tt from attempt 1.
3. Fourth build (V_C held through the reset, OTA tails of 1.5 units, sign-off run on a
   clean clone): the untrimmed runs at tt and ff_hot were refused with 0.021% and 0.030%
   still to come. At ss_cold the untrimmed run locked at 6374.7 Hz and code 29 gave 8223.3
   Hz, 2.8% above the target: the code is worked out from C_SW's units alone, and a code
   this far from the nominal 81 shows the fixed capacitance beside them. A second trim step
   from the trimmed frequency, or C_SW's fixed part in the trim model, is the next attempt.
   Best figure: 7989.0 Hz at tt from attempt 1.


5.2 drift_box
-------------

1. Third build, lock states moved by the temperature slope: the first temperature run was
   refused at every corner with 1.1 to 3.6% still to come.
2. Revised third build (sign-off run on a clean clone): at tt the untrimmed run settled and a
   temperature run was refused with 0.316% still to come; at ss_cold and ff_hot the
   untrimmed runs were refused as in 5.1. No figure yet.
3. Fourth build: the sign-off run refuses the drift bench for its time (4.20), and make
   drift-record was not run. No figure yet.


5.3 line_sens
-------------

1. Third build, lock states scaled and moved by the supply slope: every 1.62 V run was
   refused, 1.2 to 9.4% still to come.
2. Revised third build (sign-off run on a clean clone, the corners' own temperatures): at tt and 27 C
   a run was refused with 0.046% still to come. The local loop's window dip is estimated to
   move f_out by 3.1 %/V (2.9), which this row will judge once its runs settle. No figure
   yet.
3. Fourth build (sign-off run on a clean clone, the corners' own temperatures): a run
   was refused at each corner, with 0.035%, 0.036% and 0.049% still to come at tt,
   ss_cold and ff_hot. No figure yet.


5.4 stability_c
---------------

1. Revised third build: B loaded by its switched branches and M2 at 3 I_b, 44.1, 48.4 and 39.9
   degrees at tt, ss_cold and ff_hot (stab_c, 2.10). The same bench with M2 at I_b gives 75.0,
   80.6 and 69.0 degrees. Before the switched load the bench read 52.2, 57.3 and 46.8 degrees
   at I_b, which is not a figure of this row as now judged.
2. OTA tail of 1.5 units and mirror at L 10 um in both OTAs (2.15): 51.4, 56.2 and 46.5
   degrees with M2 at 3 I_b, 83.8, 89.0 and 77.9 at I_b (signoff sim of stab_c at each
   corner, schematic), met at every corner. A tail of 2 units gave 54.4, 59.4 and 49.2 on
   edited copies of the netlist for about 10 nA in all, and was not taken for the power.

5.5 ripple_shift
----------------

1. Third build, paired runs from one lock state: the shift was still moving after 30
   output periods (0.15, 0.05 and 0.19% still to come at tt, ss_cold and ff_hot), because the
   ring followed VDD and the ripple beat with the loop.
2. Revised third build: the ring runs from an RC-filtered supply and moves its period by 0.034% or
   less under the ripple (vco bench, 3.11). The ripple bench is refused in the sign-off run
   for its time and make ripple-record was not run, so there is no figure yet.

5.6 startup and lock_flag
-------------------------

1. First build: 13.8 ms at tt, and no settling at ss_cold, with V_C precharged to 0 V.
2. Revised third build, one-way precharge to vpre, release 16 periods after pre_ok, acquisition once
   a reset for two periods (sign-off run on a clean clone, reltol 1e-3): 6.75 and 6.95 ms at
   tt and ss_cold with 2.20 and 2.19 ms of lock margin, met. At ff_hot vpre lies at 0.50 of
   the lock frequency (3.12), so the output left the reset at 3.1 ms near 5.8 kHz, the
   acquisition current ran from 3.64 to 3.97 ms, and the climb then went on at I_b/C1 to
   10.3 kHz at 8.5 ms. lock rose at 7.8 ms, 32 periods after the acquisition ended but before
   the output had settled, and the run ended at 8.8 ms with only 2 periods within 1%. A vpre
   that follows the lock frequency, or an acquisition that lasts until the detector lets go,
   is the next attempt.
3. Fourth build: lock now also waits for the detector. In the sign-off run of attempt 2 at ff_hot the
   detector's slow output stayed high through the climb at I_b/C1 and fell at 7.0 ms, near
   9.4 kHz, while lock had counted its 32 periods from the end of the acquisition current.
   The lock counter of qc_logic now restarts in every output period in which a flip-flop has
   sampled slow high. The startup bench at ff_hot alone (signoff sim, schematic, before trim,
   reltol 1e-3, about 27 minutes beside three helpers' runs) gave 7.62 ms to 1% of 10241 Hz,
   lock at 10.06 ms, a lock margin of 2.44 ms and a highest period 0.76% above the final
   frequency, met. tt and ss_cold were not run again with this change; in the runs of attempt
   2 slow fell at 5.61 ms at tt, so lock moves from 8.95 to about 9.8 ms there, and at ss_cold
   it fell before release, so nothing moves.
4. Fourth build, with the replica of 3.12 and the reset hold of 2.16 (sign-off run on a
   clean clone, reltol 1e-3): 4.31, 6.10 and 3.47 ms at tt, ss_cold and ff_hot, with lock
   margins of 2.46, 2.64 and 1.65 ms, met at every corner.
