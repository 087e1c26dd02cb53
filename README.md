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
otherwise, and comes from the sign-off run of CI (`signoff run`, whole-timer benches with the
logic co-simulated). Rows without a figure, or with a figure at only some corners, are
listed with their reasons in signoff/pending, which CI prints.

| Row | Limit | Figure | Run |
|---|---|---|---|
| function_tt | 7200 to 8800 Hz at tt | 8019.6 Hz, met | loop bench at tt, nominal codes (ftrim 81, tctrim 10), 64 output periods at reltol 1e-4 |
| function | 5600 to 12000 Hz | 8019.6, 6621.8 and 10570.9 Hz at tt, ss_cold and ff_hot, met | loop bench, as above |
| clock_swing | 95% or more | 100% at every corner, met | loop bench, as above |
| power | 160 nW or less at tt | 126.2 nW, met | loop bench at tt: analog blocks 58.8 nA, logic alone 11.4 nA, at 1.8 V |
| freq_trimmed | 7960 to 8040 Hz after trim | no figure | trim bench: the untrimmed run is refused by the settling rule at every corner (0.023 to 0.32% still to come) |
| mc_trimmed | 7960 to 8040 Hz after trim, 10 samples | 8005.6, 7992.8, 7993.9 and 8016.2 Hz after trim for samples 4, 5, 7 and 8; no figure for the other six | trim bench at tt with mismatch |
| drift_box | 1.0% or less | no figure | drift bench: its untrimmed run is refused as for freq_trimmed |
| line_sens | 1.5 %/V or less | no figure | line bench: the first run is refused by the settling rule at all nine corner and temperature points |
| mc_line_sens | 1.5 %/V or less, 10 samples | 0.408 %/V for sample 6; no figure for the other nine | line bench at tt with mismatch |
| ripple_shift | -0.3 to 0.3% | no figure | ripple bench: the run without ripple is refused by the settling rule at every corner |
| startup | 10 ms or less | 13.8 ms at tt, 9.28 ms at ff_hot, no figure at ss_cold | startup bench, 100 us VDD ramp, en tied to VDD |
| lock_flag | 0 ms or more | 3.87 ms at tt, 3.31 ms at ff_hot, no figure at ss_cold | startup bench |
| bias_startup | 1000 us or less | 140.5, 149.5 and 134.5 us at tt, ss_cold and ff_hot, met | bias bench |
| stability_r | 45 degrees or more | 70.9, 71.0 and 70.2 degrees, met | stab_r bench |
| stability_c | 45 degrees or more | 52.2, 57.3 and 46.8 degrees, met | stab_c bench |
| jitter (stretch) | 0.05% or less, an estimate | 0.083, 0.081 and 0.083%, not met | jitter bench, .noise integrated from the loop's own bandwidth |
| model_agreement, logic_bench, logic_checks, flow_setup, flow_hold, flow_drc | as specified | not built yet | signoff/pending |

The settling rule accepts a whole-timer frequency only when a straight line through the last
24 output periods leaves under 0.02% to settle at the slowest plan ratio (0.85 a period).
The loop bench runs at reltol 1e-4 and settles at every corner. The other whole-timer
benches run at 1e-3 for CI's time, and at 1e-3 a locked run scatters by about 2.6 Hz a
period while gate_c returns from its reset level over about 20 periods (design notes,
sections 4.11 and 4.13), so nearly all of their runs are refused.

The planted fault late_csw_connect (C_SW connected only after phi_R) is entered against
function_tt, and the sign-off run catches it. Under it the loop bench's phase check finds
phi_c off its count and prints the row figures as nan, so function_tt has no value and
fails. The sign-off run of CI (.ci/run on a clean
clone) took 93 minutes on 8 cores, against the 60 asked for.

## 4 Set-up and use

`signoff` is a required tool: it is the project's sign-off, and only a run whose last line is
`SIGNOFF PASS` is signed off. The other tools are those of the machine image (ngspice with
its Icarus co-simulation library, xschem, Yosys with read_slang, Icarus Verilog) and the
sky130A PDK under `$PDK_ROOT`, with Python 3, numpy, scipy and pytest.

| Command | What it does |
|---|---|
| `make build` | netlists every xschem leaf cell, synthesises the logic onto sky130_fd_sc_hd, converts it to a kit-cell SPICE subcircuit and compiles its gate netlist for Icarus |
| `make sim` | builds, then runs the loop bench at tt through `signoff sim`: the whole timer for 64 output periods with the logic co-simulated, then the logic's transistors alone, and prints the frequency, the phase check, A's and B's distance from V_P and V_N, the per-block currents and the power (about 20 minutes of CPU) |
| `make miscount` | runs the shortest deck that shows the kit flip-flops mis-counting at the whole-timer step (outside CI) |
| `make test` | builds, runs the measurement tests and `signoff run` on each configuration in signoff/, and prints signoff/pending |

`make test` is the test command that CI runs (`.ci/run`). Every row of the specification
that is not met yet, and every part not built yet, is listed in signoff/pending with its
reason.

The whole-timer benches (loop, trim, drift, line, ripple, startup) are command benches in
quotientclock/timerbench.py. Each run starts from the levels of a locked run at its corner,
moved to the run's temperature, supply and expected frequency, passes the 12 VCO periods of
the synchronised reset, and covers 52 output periods (the loop bench 64). Its figures are
refused unless every output period holds exactly eight VCO periods, every phase switches on
its own VCO edge, phi_R lasts one VCO period within 1% (0.02% on average), and a straight
line through the last 24 output periods leaves under 0.02% to settle. A run that breaks the
phase sequence prints its row figures as nan; one that cannot be judged or has not settled
ends its bench with exit status 1.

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
