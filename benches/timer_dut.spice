* ------------------------------------------------------------------------------
* timer_dut.spice   macro, enable and starting state for whole-timer runs
* ------------------------------------------------------------------------------
* Needs node vdd and the parameter vsup. en is held low through the operating
* point so that the logic and the bias start from a known state, and rises at
* 1 us.

V_en   en_drive 0 PWL(0 0 1u 0 1.01u {vsup})
R_en   en_drive en 10k

Xdut   en f0 f1 f2 f3 f4 f5 f6 f7 tc0 tc1 tc2 tc3 clk_out lock vdd 0 qc_top

.include timer_state.spice
