* thd bench of gmcell: 100 mV peak at 1 Hz through the unity-gain integrator loop with 60 pF at VTUNE = 20 mV
.param agnd=2.05

* Shunts of 1e14 ohm on every net, as in the gm bench, because the kit's PSP devices put no
* conductance of their own on a net that only off devices reach.
.option klu rshunt=1e14

* SUPPLIES AND BIAS
vgm vdd_gm 0 {vdd}
vbias vdd_bias 0 {vdd}
vag vagnd 0 {agnd}
vtune vtune 0 {vdd - 20m}
ven en 0 {vdd}

* INTEGRATOR LOOP
* A low pass at gm / (2 pi 60 pF), near 5 Hz, so its start transient has decayed long before the
* second period.
vsig vinp 0 dc {agnd} sin({agnd} 100m 1)
cint iout 0 60p

xdut vinp iout iout vagnd vtune en enb vc vb vdd_gm vdd_bias 0 gmcell

.include benches/gmcell_noise.nodeset

.control
set num_threads=1
set numdgt=10

* TWO PERIODS
* Points are kept from 0.99 s because ngspice keeps none at exactly the start time, and the
* written wave must hold the whole last period. Flags that only a whole transient and a whole
* Fourier analysis set, because an if on a vector that a failed analysis left out is skipped with
* no error.
set tran_ok = 0
tran 1m 2 0.99 1m
let last = time[length(time) - 1]
if last > 2 - 1u
  set tran_ok = 1
end
if $tran_ok = 0
  echo "Error: the transient stopped before 2 s"
  quit 1
end

* FOURIER ANALYSIS OF THE LAST PERIOD
* fourier counts DC as its first frequency, so its default of 10 stops at the ninth harmonic.
* With 11 the THD takes harmonics 2 to 10.
set nfreqs=11
set fourier_ok = 0
fourier 1 v(iout)
let harmonics = fourier11[1]
if length(harmonics) = 11
  set fourier_ok = 1
end
if $fourier_ok = 0
  echo "Error: no Fourier analysis of v(iout)"
  quit 1
end
let thd_pct = thd11
let fund_mV = harmonics[1] * 1e3

* WAVE FOR benches/thd_post.py
set wr_singlescale
set wr_vecnames
wrdata thd_wave.txt v(iout)

echo "fund_mV = $&fund_mV"
echo "thd_pct = $&thd_pct"
.endc
.end
