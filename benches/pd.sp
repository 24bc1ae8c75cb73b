* pd bench of gmcell: operating point with en low
.param agnd=2.05

* With en low nearly every node carries no current, and no operating point is found unless each
* node has a shunt to ground. The shunts of 1e15 ohm add their own current, about 6 pA at tt_27
* (from a run at 1e14 ohm), so the figure reads high by that much. KLU solves it within seconds
* at 13 of the 15 corners. The default solver needs over seven minutes a corner at 0 C.
.option klu rshunt=1e15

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


.control
set num_threads=1
set numdgt=10
op
let idd_pd_nA = -(i(vgm) + i(vbias)) * 1e9
let idd_pd_gm_nA = -i(vgm) * 1e9
let idd_pd_bias_nA = -i(vbias) * 1e9
let vc_pd = v(vc)
let vb_pd = v(vb)
echo "idd_pd_gm_nA = $&idd_pd_gm_nA"
echo "idd_pd_bias_nA = $&idd_pd_bias_nA"
echo "vc_pd = $&vc_pd"
echo "vb_pd = $&vb_pd"
echo "idd_pd_nA = $&idd_pd_nA"
.endc
.end
