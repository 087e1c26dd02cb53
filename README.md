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

The table gives the state of every row of the specification in this build. Every figure
is from a simulation of the schematic (no layout is drawn yet) and is taken before trim. The
run that made each figure is named beside it. Rows without a figure are listed, with their
reasons, in signoff/pending, which CI prints.

| Row | Limit | Figure | Run |
|---|---|---|---|
| function_tt, function (output frequency, nominal codes) | 7200 to 8800 Hz at tt, 5600 to 12000 Hz at every corner | no figure yet: the loop does not lock | whole-timer run at tt, 3 ms; the Gray divider mis-counts on the VCO edges (design notes, section 3.4) |
| clock_swing | 95% or more | no figure yet | as above |
| power | 160 nW or less at tt | no figure yet | as above |
| bias_startup | 1000 us or less | 140.5, 149.5 and 134.5 us at tt, ss_cold and ff_hot | `signoff sim` of the bias bench at each corner |
| stability_r | 45 degrees or more | 68.9, 68.4 and 69.0 degrees at tt, ss_cold and ff_hot | `signoff sim` of the stab_r bench |
| stability_c | 45 degrees or more | 65.5, 68.6 and 48.2 degrees at tt, ss_cold and ff_hot | `signoff sim` of the stab_c bench |
| freq_trimmed, drift_box, line_sens, ripple_shift, startup, lock_flag, mc_trimmed, mc_line_sens | as specified | no figure yet | each needs two or more whole-timer runs, which exceed CI's time (signoff/pending) |
| model_agreement, logic_bench, logic_checks, flow_setup, flow_hold, flow_drc | as specified | not built yet | signoff/pending |
| drift_box_stretch, jitter, mc_spread (stretch) | as specified | no figure yet | the jitter estimate's .noise operating point does not converge yet |

A whole-timer transient costs 500 to 1000 s of CPU per simulated millisecond on this
machine, and the kit's flip-flops still mis-count on the VCO's own edges at the tolerances
tried (design notes, sections 3.4 and 3.5), so CI stops every whole-timer bench
after two minutes.

## 4 Set-up and use

`signoff` is a required tool: it is the project's sign-off, and only a run whose last line is
`SIGNOFF PASS` is signed off. The other tools are those of the machine image (ngspice with
its Icarus co-simulation library, xschem, Yosys with read_slang, Icarus Verilog) and the
sky130A PDK under `$PDK_ROOT`, with Python 3, numpy, scipy and pytest.

| Command | What it does |
|---|---|
| `make build` | netlists every xschem leaf cell, synthesises the logic onto sky130_fd_sc_hd, converts it to a kit-cell SPICE subcircuit and compiles its gate netlist for Icarus |
| `make sim` | builds, then runs the loop bench at tt through `signoff sim`: the whole timer for 52 output periods with the logic co-simulated, then the logic's transistors alone, and prints frequency, settling time after release, per-block currents and power (about 10 minutes) |
| `make miscount` | runs the shortest deck that shows the kit flip-flops mis-counting at the whole-timer step (outside CI) |
| `make test` | builds, runs the measurement tests and `signoff run` on each configuration in signoff/, and prints signoff/pending |

`make test` is the test command that CI runs (`.ci/run`). Every row of the specification
that is not met yet, and every part not built yet, is listed in signoff/pending with its
reason.

The whole-timer benches (loop, trim, drift, line, ripple, startup) are command benches in
quotientclock/timerbench.py. Each run starts from the levels of a locked run at its corner,
passes the 12 VCO periods of the synchronised reset, and covers 52 output periods. Its
figures are refused unless every output period holds exactly eight VCO periods, every phase
switches on its own VCO edge, phi_R lasts one VCO period within 1% (0.02% on average), and a
straight line through the last 24 output periods leaves under 0.02% to settle.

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
