<!-- ------------------------------------------------------------------------------
     README.md   quotientclock timer macro
     ------------------------------------------------------------------------------ -->

# quotientclock

quotientclock is an always-on 8 kHz wake-up timer macro for SKY130 (sky130A) at 1.8 V. A
five-stage current-starved ring VCO is frequency-locked to the time constant of a switched
resistor R_SW and a switched capacitor C_SW that carry one current in series, so the output
frequency is a ratio of on-chip passives and needs no outside reference:

    f_out = 1 / (M R_SW C_SW),   M = 8,  R_SW = 3.1 MOhm,  C_SW = 5 pF

The switched-resistor scheme follows "A 4.7nW 13.8ppm/°C Self-Biased Wakeup Timer Using a
Switched-Resistor Scheme" (ISSCC 2016, paper 5.8). The references V_P = VDD/8 and
V_N = VDD/16 come from four switched-capacitor 2-to-1 stages, so the lock point does not
follow the supply. The temperature coefficient of R_SW is cancelled by a ratio of
conductances: R_hp (res_high_po) feeds the summing node B and R_gp (res_generic_po) drains
it in the same window.

## 1 Block diagram

```
 VDD-[2:1]-VDD/2-[2:1]-VDD/4-[2:1]-V_P-[2:1]-V_N                      qc_refgen
                                   |         |
       V_P -(chopped OTA1)-> M1 -> A (C_A)                              qc_rbranch
                                   |
                     phi_R -/- R_hp -/- phi_R
                                   |
                                   B (C_B)  <- phi_C -/- C_SW (ftrim)   qc_cbranch
                     phi_R -/- R_gp (tctrim) -/- phi_R -> VSS           qc_rbranch
       V_N -(chopped OTA2)-> M2, drain V_C (C1)                         qc_integ
                                   |
                     phi_S sampler -> V_CS -> ring VCO 64 kHz          qc_vco
                                                   |
             qc_logic: Gray divide by 8, phases, reset, lock -> clk_out 8 kHz, lock
             qc_bias: beta multiplier, start-up, bias_ok
```

## 2 Ports

The macro qc_top has the ports below. Trim inputs are static.

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| en | input | high enables; low powers the loop down and clears lock |
| f0 to f7 | input | frequency trim code ftrim, C_SW = 3.50 pF + code x 20 fF |
| tc0 to tc3 | input | TC trim code tctrim, G_gp/G_hp from 0.50 to 0.65 |
| clk_out | output | about 8 kHz, rail to rail, 50% duty, into 50 fF or less (the load of the power figure) |
| lock | output | high once the loop has settled, low while en is low |

## 3 Results

The table gives the state of every row of the specification in this build. Every figure is
from a simulation of the schematic (no layout is drawn yet) before trim unless it says
otherwise, and comes from the sign-off run of CI on a clean clone (`signoff run`,
whole-timer benches with the logic co-simulated, nominal codes ftrim 81 and tctrim 10). Rows
without a figure, or with a figure at only some corners, are listed with their reasons in
signoff/pending, which CI prints.

| Row | Limit | Figure | Run |
|---|---|---|---|
| function_tt | 7200 to 8800 Hz at tt | 7732.2 Hz, met | loop bench at tt, typed start, 24 output periods after the reset at reltol 1e-4 |
| function | 5600 to 12000 Hz | 7732.2, 6423.9 and 10302.1 Hz at tt, ss_cold and ff_hot, met | loop bench, as above |
| clock_swing | 95% or more | 100% at every corner, met | loop bench |
| power | 160 nW or less at tt | 145.1 nW, met | loop bench at tt: analog blocks from the whole-timer run, logic alone 11.86 nA beside it at eight times the typed lock frequency, at 1.8 V, clk_out into 50 fF |
| freq_trimmed | 7960 to 8040 Hz after trim | 8223.3 Hz at ss_cold, not met; no figure at tt and ff_hot | trim bench: at ss_cold the untrimmed run locked at 6374.7 Hz and code 29 gave 8223.3 Hz, 2.8% above the target; the untrimmed runs at tt and ff_hot are refused by the settling rule (0.021% and 0.030% still to come) |
| mc_trimmed, mc_line_sens | as freq_trimmed and line_sens, 10 samples | no figure | refused in the sign-off run for its time; `make mismatch-record` |
| drift_box | 1.0% or less | no figure | refused in the sign-off run for its time (`make drift-record`, not run in this build) |
| line_sens | 1.5 %/V or less | no figure | line bench at each corner's own temperature: a run is refused at each corner (0.035%, 0.036% and 0.049% still to come at tt, ss_cold and ff_hot); the other temperatures are left to `make line-record` |
| ripple_shift | -0.3 to 0.3% | no figure | refused in the sign-off run for its time (`make ripple-record`); the vco bench reads 0.034% or less of period under the ripple |
| startup | 10 ms or less | 4.31, 6.10 and 3.47 ms, met | startup bench, 100 us VDD ramp, en tied to VDD, reltol 1e-3 |
| lock_flag | 0 ms or more | 2.46, 2.64 and 1.65 ms, met | startup bench |
| bias_startup | 1000 us or less | 140.5, 149.5 and 134.5 us, met | bias bench |
| stability_r | 45 degrees or more | 51.8, 51.5 and 51.9 degrees, met (the local loop at M1; the OTA1 loop 85.5, 85.4 and 85.3 at 555, 442 and 729 Hz) | stab_r bench |
| stability_c | 45 degrees or more | 51.4, 56.2 and 46.5 degrees with M2 at 3 I_b, met (83.8, 89.0 and 77.9 at I_b) | stab_c bench with the averaged switched load on B |
| jitter (stretch) | 0.05% or less, an estimate | 0.087, 0.084 and 0.085%, not met | jitter bench, .noise integrated from the loop's own bandwidth; loop gain 0.424, 0.413 and 0.387 a period (the settling rule still uses the previous build's 0.420, 0.419 and 0.395) |
| model_agreement, logic_bench, logic_checks, flow_setup, flow_hold, flow_drc | as specified | not built yet | signoff/pending |

Corner figures are given in the order tt, ss_cold, ff_hot. The settling rule accepts a
whole-timer frequency only when a straight line through the last 12 output periods leaves
under 0.02% to settle, extrapolated with the corner's loop gain per period. Runs at each
corner's own temperature and supply from its typed levels settle (the loop bench). Every run at ff_hot
starts about 44% fast, because its typed V_C is lifted by about 19 mV in its first 5 us
(design notes, section 4.24). The trim and line runs elsewhere start 2 to 8% off lock, climb at about 0.5% a period from below and overshoot
by about 0.1%, so most are still moving after 20 output periods (design notes, sections
4.21 and 5). The one-step trim at ss_cold, from 6374.7 Hz to code 29, lands 2.8% above the
target.

The planted fault late_csw_connect (C_SW connected only after phi_R) is entered against
function_tt. Under it the loop bench's phase check finds phi_c off its count and prints the
row figures as nan, so function_tt has no value and fails.

The sign-off run behind these figures ran on a clean clone on 8 cores (.ci/run, commit
05ab3ff with the configuration now committed) and ended SIGNOFF OPEN: .ci/run took 63.0
minutes, of which the specification check took 49.3 and the planted fault 13.2, and the
fault was caught. Only documents, reasons in signoff/pending and a test refactor were
committed after it.

## 4 Set-up and use

`signoff` is a required tool: it is the project's sign-off, and only a run whose last line is
`SIGNOFF PASS` is signed off. The other tools are those of the machine image (ngspice with
its Icarus co-simulation library, xschem, Yosys with read_slang, Icarus Verilog) and the
sky130A PDK under `$PDK_ROOT`, with Python 3, numpy, scipy and pytest.

| Command | What it does |
|---|---|
| `make build` | netlists every xschem leaf cell, synthesises the logic onto sky130_fd_sc_hd, converts it to a kit-cell SPICE subcircuit and compiles its gate netlist for Icarus |
| `make sim` | builds, then runs the loop bench at tt through `signoff sim`: the whole timer through its reset and 24 output periods with the logic co-simulated, and beside it the logic's transistors alone at eight times the typed lock frequency, and prints the frequency, the phase check, A's and B's distance from V_P and V_N, the levels at lock, the per-block currents and the power (about 25 minutes of CPU for the whole timer and about 40 for the logic alone, on two cores) |
| `make settle-record` | runs the whole timer at each corner from typed starts 3% above, 3% below and 5% below lock and prints the final frequencies, the periods to settle and the fitted slowest mode (outside CI, about 30 minutes on 8 cores) |
| `make line-record` | runs the line bench at the temperatures away from each corner's own (0 and 70 C at tt, 27 and 70 C at ss_cold, 0 and 27 C at ff_hot), which the sign-off run refuses for its time (outside CI, about 30 minutes on 8 cores) |
| `make drift-record` | runs the drift bench at each corner (the untrimmed run, then trimmed runs at 0, 17.5, 35, 52.5 and 70 C), which the sign-off run refuses for its time (outside CI, 18 whole-timer runs of 23 to 30 minutes of CPU each) |
| `make mismatch-record` | runs the trim and line benches over the ten mismatch seeds at tt, which the sign-off run refuses for its time (outside CI, about 45 minutes on 8 cores) |
| `make ripple-record` | runs the ripple bench at each corner, a run with 20 mV of 100 kHz square ripple on VDD beside one without (outside CI) |
| `make miscount` | runs the shortest deck that shows the kit flip-flops mis-counting at the whole-timer step (outside CI) |
| `make test` | builds, runs the measurement tests and `signoff run` on each configuration in signoff/, and prints signoff/pending |

A deck run by hand outside the sign-off tool must see the kit's init file, as the tool's
runs do: point SPICE_USERINIT_DIR at a folder whose .spiceinit holds `set ngbehavior=hsa`.
Without it the loop locks about 1.2% higher (design notes, section 4.16).

`make test` is the test command that CI runs (`.ci/run`). Every row of the specification
that is not met yet, and every part not built yet, is listed in signoff/pending with its
reason.

The whole-timer benches (loop, trim, drift, line, ripple, startup) are command benches in
quotientclock/timerbench.py. Each run but start-up starts from the typed levels of its corner
(benches/timer_state.spice: the chain, A, B, the follower gates, V_C, the filtered ring
supply and the bias core), moved to the run's temperature, supply and expected frequency. It
passes the synchronised reset, whose 16-period wait lets A and B settle, keeps its typed V_C
through it, and covers 20 output periods after release (the loop bench 24) at reltol 1e-4
with KLU. Its figures are refused unless every output period holds exactly eight VCO periods,
every phase switches on its own VCO edge, phi_R lasts one VCO period within 1% (0.02% on
average), and a straight line through the last 12 output periods leaves under 0.02% to
settle, extrapolated with the corner's loop gain per period. The frequency is the mean of the
last 8. A run that breaks the phase sequence prints its row figures as nan; one that cannot
be judged or has not settled ends its bench with exit status 1. The runs of one bench that
do not depend on each other are simulated together. For its time, the sign-off run refuses
the drift bench, the ripple bench, the mismatch samples of the whole timer and the line runs
away from each corner's own temperature; `make drift-record`, `make ripple-record`, `make
mismatch-record` and `make line-record` run them.

## 5 Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf cells as xschem schematics |
| spice/ | hand-written levels above them (qc_refgen, qc_core, qc_top) |
| rtl/, tb/ | the logic in SystemVerilog and its Icarus testbench |
| benches/ | ngspice decks, one per bench |
| quotientclock/ | measurement code (Python), with tests in tests/ |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | datasheet, design notes and design review |
