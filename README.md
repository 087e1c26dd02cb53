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
| clk_out | output | 8 kHz, rail to rail, 50% duty |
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
| function_tt | 7200 to 8800 Hz at tt | 7704.4 Hz, met | loop bench at tt, typed start, 24 output periods after the reset at reltol 1e-4 |
| function | 5600 to 12000 Hz | 7704.4, 6408.5 and 10249.8 Hz at tt, ss_cold and ff_hot, met | loop bench, as above |
| clock_swing | 95% or more | 100% at every corner, met | loop bench |
| power | 160 nW or less at tt | 132.3 nW, met | loop bench at tt: analog blocks 61.8 nA, logic alone 11.8 nA, at 1.8 V |
| freq_trimmed | 7960 to 8040 Hz after trim | no figure | trim bench: 7705.5 Hz before trim at tt (code 72), whose trimmed run is refused with 0.023% still to come; the untrimmed runs at ss_cold and ff_hot are refused (0.032% and 0.474%) |
| mc_trimmed, mc_line_sens | as freq_trimmed and line_sens, 10 samples | no figure | refused in the sign-off run for its time; `make mismatch-record` |
| drift_box | 1.0% or less | no figure | drift bench: at tt a temperature run is refused (0.316% still to come); at ss_cold and ff_hot the untrimmed runs are refused |
| line_sens | 1.5 %/V or less | no figure | line bench at each corner's own temperature: refused at tt (0.046%) and ss_cold (0.064%); the other temperatures are left to `make line-record` |
| ripple_shift | -0.3 to 0.3% | no figure | refused in the sign-off run for its time (`make ripple-record`); the vco bench reads 0.034% or less of period under the ripple |
| startup | 10 ms or less | 6.75 ms at tt and 6.95 ms at ss_cold, met; no figure at ff_hot, where vpre lies at half the lock frequency and lock rises before the output has settled | startup bench, 100 us VDD ramp, en tied to VDD, reltol 1e-3 |
| lock_flag | 0 ms or more | 2.20 ms at tt and 2.19 ms at ss_cold, met; no figure at ff_hot | startup bench |
| bias_startup | 1000 us or less | 140.5, 149.5 and 134.5 us, met | bias bench |
| stability_r | 45 degrees or more | 51.8, 51.6 and 51.9 degrees, met (the local loop at M1; the OTA1 loop 87.1, 87.1 and 86.8) | stab_r bench |
| stability_c | 45 degrees or more | 43.7, 48.0 and 39.6 degrees with M2 at 3 I_b, not met (74.5, 80.1 and 68.5 at I_b) | stab_c bench with the averaged switched load on B |
| jitter (stretch) | 0.05% or less, an estimate | 0.087, 0.084 and 0.086%, not met | jitter bench, .noise integrated from the loop's own bandwidth; loop gain 0.420, 0.419 and 0.395 a period |
| model_agreement, logic_bench, logic_checks, flow_setup, flow_hold, flow_drc | as specified | not built yet | signoff/pending |

Corner figures are given in the order tt, ss_cold, ff_hot. The settling rule accepts a
whole-timer frequency only when a straight line through the last 12 output periods leaves
under 0.02% to settle, extrapolated with the corner's loop gain per period. Runs at each
corner's own temperature and supply settle (the loop bench). Runs at other temperatures and
supplies start from typed levels moved by slopes and are still moving after 20 output periods
(design notes, sections 4.19 and 5).

The planted fault late_csw_connect (C_SW connected only after phi_R) is entered against
function_tt. Under it the loop bench's phase check finds phi_c off its count and prints the
row figures as nan, so function_tt has no value and fails.

The sign-off run behind these figures ran on a clean clone on 8 cores: .ci/run took 91.2
minutes, of which the specification check took 75.8 and the planted fault 14.8, and the
fault was caught. It was made before the sign-off run was set to refuse the ripple
bench, the line runs away from each corner's own temperature and the transistor logic alone
at ss_cold and ff_hot, and those runs were ended by hand during it, so its function and
clock_swing rows at ss_cold and ff_hot read no value there; the loop figures above were
printed before the logic run that was ended. Every other run is the code now committed.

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
| `make drift-record` | runs the drift bench at each corner (the untrimmed run, then trimmed runs at 0, 17.5, 35, 52.5 and 70 C), which the sign-off run refuses for its time (outside CI, about 360 minutes of CPU) |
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
