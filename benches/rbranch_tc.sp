rbranch_tc G_net temperature slope against TC code
* ------------------------------------------------------------------------------
* rbranch_tc.sp   G_net temperature slope against TC code
* ------------------------------------------------------------------------------

.param vdd=1.8
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/netlists/qc_rbranch.spice

* ------------------------------------------------------------------------------
* Branch held at lock levels with phi_r closed
* ------------------------------------------------------------------------------
* a and b are held at V_P and V_N, and M1 and the local loop are off (ib at VDD)
* so that the source at a carries only the R_hp current.
vdd   vdd   0  {vdd}
va    a     0  {vdd/8}
vb    b     0  {vdd/16}
vgate gate  0  0
vphi  phi_r 0  {vdd}
vtc0  tc0   0  0
vtc1  tc1   0  0
vtc2  tc2   0  0
vtc3  tc3   0  0
vrst  rst   0  0
xdut  gate a b phi_r tc0 tc1 tc2 tc3 rst vdd vdd 0 qc_rbranch

.control
set num_threads=1
* bookkeeping lives in the const plot so that every op plot can see it
setplot const
let supply = 1.8
let vn = supply/16
compose temps values 0 17.5 35 52.5 70
let gnet = vector(5)
let ratio = vector(5)
let code = 0
let best_code = -1
let best_tc = 1e9

echo "code  G_gp/G_hp(35C)  G_net(35C)/nS  TC/ppm/K  box/pct"
while code < 16
  let b0 = code - 2*floor(code/2)
  let b1 = floor(code/2) - 2*floor(code/4)
  let b2 = floor(code/4) - 2*floor(code/8)
  let b3 = floor(code/8)
  let v0 = b0*supply
  let v1 = b1*supply
  let v2 = b2*supply
  let v3 = b3*supply
  alter vtc0 dc = $&v0
  alter vtc1 dc = $&v1
  alter vtc2 dc = $&v2
  alter vtc3 dc = $&v3

  let k = 0
  while k < 5
    let t = temps[k]
    option temp = $&t
    op
    let ihp = -i(va)
    let inet = i(vb)
    let gnet[k] = inet/vn
    let ratio[k] = (ihp - inet)/ihp
    let k = k + 1
  end

  * least-squares slope over 0 to 70 C
  let tmean = mean(temps)
  let gmean = mean(gnet)
  let slope = mean((temps - tmean)*(gnet - gmean))/mean((temps - tmean)^2)
  let tc = floor(1e7*slope/gmean + 0.5)/10
  let box = floor(1e5*(vecmax(gnet) - vecmin(gnet))/gmean + 0.5)/1000
  let r35 = floor(1e5*ratio[2] + 0.5)/1e5
  let g35 = floor(1e12*gnet[2] + 0.5)/1000
  echo "$&code  $&r35  $&g35  $&tc  $&box"
  if abs(tc) < abs(best_tc)
    let best_tc = tc
    let best_code = code
  end
  let code = code + 1
end
echo "nominal_tc_code = $&best_code  slope = $&best_tc ppm/K"
.endc

.end
