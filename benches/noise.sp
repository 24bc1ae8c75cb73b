* noise bench of gmcell: .noise of the unity-gain integrator loop with 60 pF at VTUNE = 20 mV
.param agnd=2.05

* The noise analysis of ngspice 45 does not run with KLU, so this bench keeps the default
* solver. It runs at tt_27 only.

* SUPPLIES AND BIAS
vgm vdd_gm 0 {vdd}
vbias vdd_bias 0 {vdd}
vag vagnd 0 {agnd}
vtune vtune 0 {vdd - 20m}
ven en 0 {vdd}

* INTEGRATOR LOOP
* The output feeds back to vinn, so the loop is a unity-gain low pass at gm / (2 pi 60 pF), near
* 5 Hz, and the output noise divided by its gain from vinp is the transconductor's input noise.
vsig vinp 0 dc {agnd} ac 1
cint iout 0 60p

xdut vinp iout iout vagnd vtune en enb vc vb vdd_gm vdd_bias 0 gmcell

.include benches/gmcell_noise.nodeset

.control
set num_threads=1
set numdgt=10
noise v(iout) vsig dec 20 0.1 10
let vn_rms_uV = noise2.inoise_total * 1e6
echo "vn_rms_uV = $&vn_rms_uV"
.endc
.end
