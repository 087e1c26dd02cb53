quotientclock period jitter estimate
* ------------------------------------------------------------------------------
* jitter.sp   VCO gain and sampled control noise
* ------------------------------------------------------------------------------
* ngspice devices are silent in transient, so the period jitter is an estimate:
* the rms noise that the sampler leaves on the hold capacitor, from .noise, times
* the VCO's relative gain, from two transients. The control voltage is held for a
* whole output period, so its error moves that period by the same share. The ring's
* own device noise and the integrator's noise on C1 are not in the estimate.

.param vdd=1.8
.param offset=0
.param enable=0
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../build/netlists/qc_vco.spice
.include ../build/netlists/qc_integ.spice

* KLU breaks .noise
.option sparse

V_supply vdd 0 {vdd}

* ------------------------------------------------------------------------------
* VCO driven from its own replica level plus an offset, stopped for .noise
* ------------------------------------------------------------------------------
I_ib_vco   ib_vco 0 1n
V_en       en_drive 0 {enable}
R_en       en_drive en 10k
V_offset   control_drive vpre {offset}
R_control  control_drive vcs 1meg
C_hold     vcs 0 2p
Xvco       vcs ib_vco en clk vpre vdd 0 qc_vco
C_clk      clk 0 10f

* ------------------------------------------------------------------------------
* sampler closed onto the hold capacitor, vc held at a lock level
* ------------------------------------------------------------------------------
I_ib_integ ib_integ 0 1n
V_vc       vc 0 0.4
V_gate     gate 0 0.43
V_b        b 0 {vdd/16}
V_vn       vn 0 {vdd/16}
V_vpre     vpre_integ 0 0.4
Xinteg     gate b vn vc vcs_sampled vpre_integ vdd 0 ib_integ vdd 0 qc_integ

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(vcs_sampled) V_vc dec 20 1 1g
setplot noise1
wrdata jitter_noise.dat onoise_spectrum
setplot const
alterparam enable=1.8
reset
save v(clk)
tran 0.2u 400u
wrdata jitter_low.dat v(clk)
alterparam offset=0.01
reset
tran 0.2u 400u
wrdata jitter_high.dat v(clk)
.endc
.end
