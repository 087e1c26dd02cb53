* ------------------------------------------------------------------------------
* timer_state.spice   locked levels of the references and reservoirs
* ------------------------------------------------------------------------------
* Needs the parameter vsup and the macro core at xdut.xcore. Each flying capacitor
* starts with the output level across it, as it is once the chain has settled.

* chain outputs
.ic v(xdut.xcore.xref.half)={vsup/2} v(xdut.xcore.xref.quarter)={vsup/4}
.ic v(xdut.xcore.vp)={vsup/8} v(xdut.xcore.vn)={vsup/16}

* flying capacitors
.ic v(xdut.xcore.xref.xhalf.top_a)={vsup*1} v(xdut.xcore.xref.xhalf.bot_a)={vsup*1/2}
.ic v(xdut.xcore.xref.xhalf.top_b)={vsup*1/2} v(xdut.xcore.xref.xhalf.bot_b)={vsup*1}
.ic v(xdut.xcore.xref.xquarter.top_a)={vsup*1/2} v(xdut.xcore.xref.xquarter.bot_a)={vsup*1/4}
.ic v(xdut.xcore.xref.xquarter.top_b)={vsup*1/4} v(xdut.xcore.xref.xquarter.bot_b)={vsup*1/2}
.ic v(xdut.xcore.xref.xeighth.top_a)={vsup*1/4} v(xdut.xcore.xref.xeighth.bot_a)={vsup*1/8}
.ic v(xdut.xcore.xref.xeighth.top_b)={vsup*1/8} v(xdut.xcore.xref.xeighth.bot_b)={vsup*1/4}
.ic v(xdut.xcore.xref.xsixteen.top_a)={vsup*1/8} v(xdut.xcore.xref.xsixteen.bot_a)={vsup*1/16}
.ic v(xdut.xcore.xref.xsixteen.top_b)={vsup*1/16} v(xdut.xcore.xref.xsixteen.bot_b)={vsup*1/8}

* reservoirs
.ic v(xdut.xcore.a)={vsup/8} v(xdut.xcore.b)={vsup/16}
