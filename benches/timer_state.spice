* ------------------------------------------------------------------------------
* timer_state.spice   typed levels of the references and reservoirs
* ------------------------------------------------------------------------------
* The start of every whole-timer run but start-up, from which the loop settles.
* Needs the macro core at xcore and the parameters vsup, lock_vp, lock_vn,
* lock_vc, lock_vcs, lock_gate_r, lock_gate_c and lock_vddf_drop, the levels of a
* locked run at the corner. Each flying capacitor starts with the output level across it, as it
* is once the chain has settled. The bias starts running with bias_ok high,
* from its typical levels.
*
* The R_hp array floats between windows, and its substrate capacitance holds
* about 0.1 pC, so it starts at the level that its ends share once they are
* open. Left at its operating-point level, the first window took that charge
* from B and the loop dipped 3% further.

* chain outputs
.ic v(xcore.xref.half)={vsup/2} v(xcore.xref.quarter)={vsup/4}
.ic v(xcore.vp)={lock_vp} v(xcore.vn)={lock_vn}

* flying capacitors
.ic v(xcore.xref.xhalf.top_a)={vsup*1} v(xcore.xref.xhalf.bot_a)={vsup*1/2}
.ic v(xcore.xref.xhalf.top_b)={vsup*1/2} v(xcore.xref.xhalf.bot_b)={vsup*1}
.ic v(xcore.xref.xquarter.top_a)={vsup*1/2} v(xcore.xref.xquarter.bot_a)={vsup*1/4}
.ic v(xcore.xref.xquarter.top_b)={vsup*1/4} v(xcore.xref.xquarter.bot_b)={vsup*1/2}
.ic v(xcore.xref.xeighth.top_a)={vsup*1/4} v(xcore.xref.xeighth.bot_a)={lock_vp}
.ic v(xcore.xref.xeighth.top_b)={lock_vp} v(xcore.xref.xeighth.bot_b)={vsup*1/4}
.ic v(xcore.xref.xsixteen.top_a)={lock_vp} v(xcore.xref.xsixteen.bot_a)={lock_vn}
.ic v(xcore.xref.xsixteen.top_b)={lock_vn} v(xcore.xref.xsixteen.bot_b)={lock_vp}

* reservoirs
.ic v(xcore.a)={lock_vp} v(xcore.b)={lock_vn}

* resistor array, its parasitic charge shared out between windows
.ic v(xcore.xrbr.ra)={(lock_vp+lock_vn)/2} v(xcore.xrbr.rhb)={(lock_vp+lock_vn)/2}
.ic v(xcore.xrbr.hp[1])={(lock_vp+lock_vn)/2} v(xcore.xrbr.hp[2])={(lock_vp+lock_vn)/2}
.ic v(xcore.xrbr.hp[3])={(lock_vp+lock_vn)/2} v(xcore.xrbr.hp[4])={(lock_vp+lock_vn)/2}
.ic v(xcore.xrbr.hp[5])={(lock_vp+lock_vn)/2} v(xcore.xrbr.hp[6])={(lock_vp+lock_vn)/2}
.ic v(xcore.xrbr.hp[7])={(lock_vp+lock_vn)/2} v(xcore.xrbr.hp[8])={(lock_vp+lock_vn)/2}
.ic v(xcore.xrbr.hp[9])={(lock_vp+lock_vn)/2} v(xcore.xrbr.hp[10])={(lock_vp+lock_vn)/2}
.ic v(xcore.xrbr.hp[11])={(lock_vp+lock_vn)/2} v(xcore.xrbr.hp[12])={(lock_vp+lock_vn)/2}
.ic v(xcore.xrbr.hp[13])={(lock_vp+lock_vn)/2} v(xcore.xrbr.hp[14])={(lock_vp+lock_vn)/2}
.ic v(xcore.xrbr.hp[15])={(lock_vp+lock_vn)/2}

* follower gates, integrator and VCO control
.ic v(xcore.gate_r)={lock_gate_r} v(xcore.gate_c)={lock_gate_c}
.ic v(xcore.vc)={lock_vc} v(xcore.vcs)={lock_vcs}

* filtered ring supply, which a still ring would leave a filter drop too high
.ic v(xcore.xvco.vddf)={vsup - lock_vddf_drop}

* bias core and its start-up and bias_ok timers
.ic v(xcore.xbias.core_n)=0.40 v(xcore.xbias.core_p)={vsup-0.925}
.ic v(xcore.xbias.start)={vsup} v(xcore.xbias.timer)={vsup}
