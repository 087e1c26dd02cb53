integ_dc standing bias balance of qc_integ
* ------------------------------------------------------------------------------
* integ_dc.sp   standing-bias source and sink balance
* ------------------------------------------------------------------------------

.param vdd=1.8
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/netlists/qc_integ.spice

* ------------------------------------------------------------------------------
* Integrator held at its lock point
* ------------------------------------------------------------------------------
* b and vc are held by sources. The gate servo raises gate until M2 takes the
* whole source current, as OTA2 and the loop do at lock, so that the sum of the
* two source currents is I_source - I_sink.
vdd   vdd   0  {vdd}
vvn   vn    0  {vdd/16}
vb    b     0  {vdd/16}
vvc   vc    0  0.6
vpre  vpre  0  0.6
vphis phi_s 0  {vdd}
vrst  rst   0  0
vrun  run   0  {vdd}
vacq  acq_en 0 0
iib   ib    0  1n
hgate servo 0  vvc 1e11
vgoff gate  servo 0.45
xdut  gate b vn vc vcs vpre phi_s rst run acq_en slow pre_ok ib vdd 0 qc_integ

* detector in its locked state
.nodeset v(slow)=0 v(xdut.det_d)={vdd/16} v(xdut.det)={vdd}

* ngspice puts gmin across every junction, which reads as about 1 pA/V of
* leakage at these nodes. Lower it so that the figures are the devices' own.
.option gmin=1e-15

.control
set num_threads=1
setplot const
compose temps    values 27   0    70   27   27
compose supplies values 1.8  1.8  1.8  1.62 1.98
let k = 0

echo "temp/C  VDD/V  I_source/pA  I_sink/pA  diff/pA  V(x)-V(b)/mV"
while k < 5
  let t = temps[k]
  let supply = supplies[k]
  let vnv = supply/16
  option temp = $&t
  alter vdd dc = $&supply
  alter vvn dc = $&vnv
  alter vb dc = $&vnv
  op
  let im2 = @m.xdut.xm2.msky130_fd_pr__nfet_01v8[id]
  let isource = im2 + i(vvc)
  let isink = im2 - i(vb)
  let idiff = 1e12*(isource - isink)
  let p_src = floor(1e15*isource + 0.5)/1000
  let p_sink = floor(1e15*isink + 0.5)/1000
  let p_diff = floor(1000*idiff + 0.5)/1000
  let dx = floor(1e6*(v(xdut.x) - v(b)) + 0.5)/1000
  echo "$&t  $&supply  $&p_src  $&p_sink  $&p_diff  $&dx"
  let k = k + 1
end
.endc

.end
