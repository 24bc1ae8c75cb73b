* pd bench of gmcell: operating point with en low
.param agnd=2.05

* With en low nearly every node carries no current, and no operating point is found unless each
* node has a shunt to ground. Shunts of 1e14 ohm let KLU solve it from the nodeset at every
* process corner at 27 C. With 2e14 ohm and more it failed at ff_27 (on nan at 1e15 ohm).
.option klu rshunt=1e14

* SUPPLIES AND BIAS
vgm vdd_gm 0 {vdd}
vbias vdd_bias 0 {vdd}
vag vagnd 0 {agnd}
vtune vtune 0 {vdd - 20m}
ven en 0 0
vinp vinp 0 {agnd}
vinn vinn 0 {agnd}
vout iout 0 {agnd}

xdut vinp vinn iout vagnd vtune en enb vc vb vdd_gm vdd_bias 0 gmcell

.include benches/gmcell_pd.nodeset

.control
set num_threads=1
set numdgt=10

* TEMPERATURE RAMP
* The cell is solved at 27 C and then ramped to the corner's temperature, every point from its
* neighbour. A plain operating point at 0 C takes minutes, and at 70 C it can stop on a state of
* about 5.6 nA that does not repeat when solved again from itself.
let target = $temp
let steps = 15
let span = target - 27
let step = span / steps
if abs(span) < 0.5
  let step = 1
  let steps = 0
end
* The sweep stops half a step past the target, because rounding can drop its last point.
let stop = 27 + (steps + 0.5) * step
* A flag that only a whole ramp sets, because an if on a vector that a failed ramp left out is
* skipped with no error.
set ramp_ok = 0
dc temp 27 $&stop $&step
let gm_near = -i(vgm) * 1e9
let bias_near = -i(vbias) * 1e9
let near_points = length(gm_near)
if near_points = steps + 1
  set ramp_ok = 1
end
if $ramp_ok = 0
  echo "Error: the ramp at 1e14 ohm did not reach the corner's temperature"
  quit 1
end
if steps > 0
  let gm_near = gm_near[steps]
  let bias_near = bias_near[steps]
end
set near = $curplot

* SHUNT CURRENT
* The supply current rises as 1/R with the shunt resistance, so the value without shunts is
* twice the value at 1e14 ohm less the value at 5e13 ohm. The shunts of 1e14 ohm can carry no
* more than every node of the cell at vdd (about 4,700 nodes, 0.16 nA), so a larger or negative
* share means that the second ramp found another state.
option rshunt=5e13
set ramp_ok = 0
dc temp 27 $&stop $&step
let gm_far = -i(vgm) * 1e9
let bias_far = -i(vbias) * 1e9
let far_points = length(gm_far)
if far_points = steps + 1
  set ramp_ok = 1
end
strcmp same $near $curplot
if $same = 0
  set ramp_ok = 0
end
if $ramp_ok = 0
  echo "Error: the ramp at 5e13 ohm did not reach the corner's temperature"
  quit 1
end
if steps > 0
  let gm_far = gm_far[steps]
  let bias_far = bias_far[steps]
end
let idd_pd_gm_nA = 2 * {$near}.gm_near - gm_far
let idd_pd_bias_nA = 2 * {$near}.bias_near - bias_far
let idd_pd_nA = idd_pd_gm_nA + idd_pd_bias_nA
let idd_pd_shunt_nA = {$near}.gm_near + {$near}.bias_near - idd_pd_nA
set share_ok = 0
if idd_pd_shunt_nA >= 0 & idd_pd_shunt_nA <= 0.16
  set share_ok = 1
end
if $share_ok = 0
  echo "Error: the shunts of 1e14 ohm carry $&idd_pd_shunt_nA nA"
  quit 1
end
let vc_pd = v(vc)
let vb_pd = v(vb)
if steps > 0
  let vc_pd = vc_pd[steps]
  let vb_pd = vb_pd[steps]
end
echo "idd_pd_shunt_nA = $&idd_pd_shunt_nA"
echo "idd_pd_gm_nA = $&idd_pd_gm_nA"
echo "idd_pd_bias_nA = $&idd_pd_bias_nA"
echo "vc_pd = $&vc_pd"
echo "vb_pd = $&vb_pd"
echo "idd_pd_nA = $&idd_pd_nA"
.endc
.end
