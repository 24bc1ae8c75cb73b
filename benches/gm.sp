* gm bench of gmcell: DC operating points at VTUNE = 10, 20 and 50 mV
.param agnd=2.05

* KLU finds the operating point at every corner. With the default solver it takes minutes at
* ss_0, nearly all of it in the factorisation. The kit's PSP devices put no conductance of their
* own on a net that only off devices reach (the inner nets of an off stack, the source of a clamp
* switch), and without a shunt of 1e14 ohm on every net the search found no operating point at
* the 70 C corners. At 1e15 ohm ff_70 failed, and at tt_27 the figures moved by up to 0.4 %
* against 1e14 (scratch runs of 2026-12-23).
.option klu rshunt=1e14

* SUPPLIES, EACH WITH ITS OWN SOURCE
vgm vdd_gm 0 {vdd}
vbias vdd_bias 0 {vdd}
vag vagnd 0 {agnd}
ven en 0 {vdd}

* STATES OF ONE DC SWEEP
* The sweep starts at state -1, where the nodeset was taken, so that only that point needs an
* operating-point search. The point at the end of gmin stepping is not fully converged, so vinp
* ramps to -5 mV before the first measured state and every state is solved from its neighbour.
* States 0 to 2 are VTUNE = 10 mV with vinp at -5, 0 and +5 mV from vagnd, 3 to 5 are 20 mV
* from +5 back to -5 mV, and 6 to 8 are 50 mV.
vstate state 0 -1
bvinp vinp 0 v = {agnd} + pwl(v(state), -1,0, 0,-5m, 1,0, 2,5m, 3,5m, 4,0, 5,-5m, 6,-5m, 7,0, 8,5m)
bvtune vtune 0 v = {vdd} - pwl(v(state), -1,10m, 2,10m, 3,20m, 5,20m, 6,50m, 8,50m)
vinn vinn 0 {agnd}
vout iout 0 {agnd}

xdut vinp vinn iout vagnd vtune en enb vc vb vdd_gm vdd_bias 0 gmcell

.include benches/gmcell_on.nodeset

.control
set num_threads=1
set numdgt=10
let step = 0.125
set sweep_ok = 0
dc vstate -1 8 $&step

* STATE INDICES
* State s is point (s + 1) / step of the sweep. Only a whole sweep sets the flag, because an if
* on a vector that a failed sweep left out is skipped with no error.
let k = 1 / step
let points = length(v(state))
if points = 9 * k + 1
  set sweep_ok = 1
end
if $sweep_ok = 0
  echo "Error: the sweep stopped after $&points points"
  quit 1
end
let s0 = 1 * k
let s1 = 2 * k
let s2 = 3 * k
let s3 = 4 * k
let s4 = 5 * k
let s5 = 6 * k
let s6 = 7 * k
let s7 = 8 * k
let s8 = 9 * k

* CELL AT EACH STATE
let iout = i(vout)
let gm_10mV = (iout[s2] - iout[s0]) / 10m * 1e9
let gm_20mV = (iout[s3] - iout[s5]) / 10m * 1e9
let gm_50mV = (iout[s8] - iout[s6]) / 10m * 1e9
let gm_ratio = gm_50mV / gm_10mV
let idd_50mV = -i(vgm)[s7] * 1e9
let idd_bias_50mV = -i(vbias)[s7] * 1e9

* BIAS OF M1A AND M1G FOR THE REFERENCE CHAINS
* benches/gm_post.py sets its chains to these voltages, each taken from the source of the device.
let vsg1a_20mV_mV = (v(vdd_gm)[s4] - v(vinp)[s4]) * 1e3
let vsd1a_20mV_mV = (v(vdd_gm)[s4] - v(xdut.xtriode.d1a)[s4]) * 1e3
let vsg1g_10mV_mV = (v(vdd_bias)[s1] - v(vagnd)[s1]) * 1e3
let vsg1g_20mV_mV = (v(vdd_bias)[s4] - v(vagnd)[s4]) * 1e3
let vsg1g_50mV_mV = (v(vdd_bias)[s7] - v(vagnd)[s7]) * 1e3
let vsd1g_10mV_mV = (v(vdd_bias)[s1] - v(xdut.xbias.d1g)[s1]) * 1e3
let vsd1g_20mV_mV = (v(vdd_bias)[s4] - v(xdut.xbias.d1g)[s4]) * 1e3
let vsd1g_50mV_mV = (v(vdd_bias)[s7] - v(xdut.xbias.d1g)[s7]) * 1e3

* SERVO HEADROOM
* The input devices have least drain voltage at the highest input level (VTUNE = 10 mV) and the
* tail at the lowest (50 mV).
let ms1a_vds_mV = (v(xdut.xbias.pa)[s1] - v(xdut.xbias.tail)[s1]) * 1e3
let ms1b_vds_mV = (v(xdut.xbias.pb)[s1] - v(xdut.xbias.tail)[s1]) * 1e3
let servo_tail_vds_mV = v(xdut.xbias.tail)[s7] * 1e3

echo "vsg1a_20mV_mV = $&vsg1a_20mV_mV"
echo "vsd1a_20mV_mV = $&vsd1a_20mV_mV"
echo "vsg1g_10mV_mV = $&vsg1g_10mV_mV"
echo "vsg1g_20mV_mV = $&vsg1g_20mV_mV"
echo "vsg1g_50mV_mV = $&vsg1g_50mV_mV"
echo "vsd1g_10mV_mV = $&vsd1g_10mV_mV"
echo "vsd1g_20mV_mV = $&vsd1g_20mV_mV"
echo "vsd1g_50mV_mV = $&vsd1g_50mV_mV"
echo "ms1a_vds_mV = $&ms1a_vds_mV"
echo "ms1b_vds_mV = $&ms1b_vds_mV"
echo "servo_tail_vds_mV = $&servo_tail_vds_mV"
echo "gm_10mV = $&gm_10mV"
echo "gm_20mV = $&gm_20mV"
echo "gm_50mV = $&gm_50mV"
echo "gm_ratio = $&gm_ratio"
echo "idd_50mV = $&idd_50mV"
echo "idd_bias_50mV = $&idd_bias_50mV"
.endc
.end
