* ------------------------------------------------------------------------------
* timer_inputs.spice   trim inputs and output loads of the macro
* ------------------------------------------------------------------------------
* Needs node vdd and the parameters ftrim and tctrim.

* code bits
.param ftrim_b0 = {floor(ftrim/1) - 2*floor(ftrim/2)}
.param ftrim_b1 = {floor(ftrim/2) - 2*floor(ftrim/4)}
.param ftrim_b2 = {floor(ftrim/4) - 2*floor(ftrim/8)}
.param ftrim_b3 = {floor(ftrim/8) - 2*floor(ftrim/16)}
.param ftrim_b4 = {floor(ftrim/16) - 2*floor(ftrim/32)}
.param ftrim_b5 = {floor(ftrim/32) - 2*floor(ftrim/64)}
.param ftrim_b6 = {floor(ftrim/64) - 2*floor(ftrim/128)}
.param ftrim_b7 = {floor(ftrim/128) - 2*floor(ftrim/256)}
.param tctrim_b0 = {floor(tctrim/1) - 2*floor(tctrim/2)}
.param tctrim_b1 = {floor(tctrim/2) - 2*floor(tctrim/4)}
.param tctrim_b2 = {floor(tctrim/4) - 2*floor(tctrim/8)}
.param tctrim_b3 = {floor(tctrim/8) - 2*floor(tctrim/16)}

* static pins, each through 10 kOhm to vdd or to ground
R_f0_high f0 vdd {10k + 1T*(1 - ftrim_b0)}
R_f0_low  f0 0   {10k + 1T*ftrim_b0}
R_f1_high f1 vdd {10k + 1T*(1 - ftrim_b1)}
R_f1_low  f1 0   {10k + 1T*ftrim_b1}
R_f2_high f2 vdd {10k + 1T*(1 - ftrim_b2)}
R_f2_low  f2 0   {10k + 1T*ftrim_b2}
R_f3_high f3 vdd {10k + 1T*(1 - ftrim_b3)}
R_f3_low  f3 0   {10k + 1T*ftrim_b3}
R_f4_high f4 vdd {10k + 1T*(1 - ftrim_b4)}
R_f4_low  f4 0   {10k + 1T*ftrim_b4}
R_f5_high f5 vdd {10k + 1T*(1 - ftrim_b5)}
R_f5_low  f5 0   {10k + 1T*ftrim_b5}
R_f6_high f6 vdd {10k + 1T*(1 - ftrim_b6)}
R_f6_low  f6 0   {10k + 1T*ftrim_b6}
R_f7_high f7 vdd {10k + 1T*(1 - ftrim_b7)}
R_f7_low  f7 0   {10k + 1T*ftrim_b7}
R_tc0_high tc0 vdd {10k + 1T*(1 - tctrim_b0)}
R_tc0_low  tc0 0   {10k + 1T*tctrim_b0}
R_tc1_high tc1 vdd {10k + 1T*(1 - tctrim_b1)}
R_tc1_low  tc1 0   {10k + 1T*tctrim_b1}
R_tc2_high tc2 vdd {10k + 1T*(1 - tctrim_b2)}
R_tc2_low  tc2 0   {10k + 1T*tctrim_b2}
R_tc3_high tc3 vdd {10k + 1T*(1 - tctrim_b3)}
R_tc3_low  tc3 0   {10k + 1T*tctrim_b3}

* output loads
C_clk_out clk_out 0 50f
C_lock    lock    0 50f
