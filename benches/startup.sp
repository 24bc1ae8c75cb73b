* startup bench of gmcell: six enable edges at VTUNE = 10, 20, 0 and -10 mV
.param agnd=2.05

* The cell is solved once with en high, from the nodeset of the gm bench, because the operating
* point with en low does not converge from its nodeset at 70 C. At ss_0 and sf_0 that search fell
* back to gmin stepping and found a dead state (d1g at vb, VC 2.63 V), so the drains of M1 and M1G,
* their regulating gates, VC and VB are held at their live values at tt_27 for the initial solution
* only (.ic), and are free from the first step on. The first power-down of 10 ms then leads into
* the first edge, so the start state does not reach any window.
* ngspice stopped with a time step too small within 1.5 ms of an enable edge unless every node
* carries 10 fF, Gear integration is used at trtol = 1 and reltol = 5e-4, and the step is held to
* 20 us. With the pull-ups on enr, ngspice stopped at ff_0 and ff_70 about 4 ms after an edge,
* where the VB clamp lets go, with a trouble node inside an M1 stack; at vntol = 1e-7 both ran
* through. Once the pull-down of enr was split into a switch and an always-on stack, ff_0 stopped
* so again at 19.8 ms. At vntol = 1e-8 ff_0 ran through, but tt_27, ff_70, fs_0, sf_27 and sf_70
* stopped, and the start-up faults need tt_27. With 100 fF on every node tt_27, fs_0, sf_27 and
* ff_70 ran through, but VC ended the first 10 mV window 0.19 to 1.12 mV off its operating point,
* tt_27 at 0.21 mV. At reltol = 2e-4 tt_27 and ff_70 stopped. Trapezoidal integration ran through at
* ff_0, but the supply current then alternated by 2 nA from step to step (scratch runs of
* 2026-12-23). The shunts of 1e14 ohm are those of pd.sp.
.option klu rshunt=1e14 cshunt=1e-14 method=gear trtol=1 reltol=5e-4 vntol=1e-7

* SUPPLIES AND INPUTS
vgm vdd_gm 0 {vdd}
vbias vdd_bias 0 {vdd}
vag vagnd 0 {agnd}
vinp vinp 0 {agnd + 25m}
vinn vinn 0 {agnd - 25m}
vout iout 0 {agnd}

* ENABLE AND VTUNE
* Each on-window ends at a multiple of 5 ms, where the end state of every node is written.
* Windows 1 and 2 run at VTUNE = 10 mV, 3 and 4 at 20 mV, 5 at 0 mV and 6 at -10 mV. The first
* edge follows 10 ms of power-down and the others 5 ms.
ven en 0 dc {vdd} pwl(0 {vdd} 5m {vdd} 5.001m 0 15m 0 15.001m {vdd} 35m {vdd} 35.001m 0
+ 40m 0 40.001m {vdd} 60m {vdd} 60.001m 0 65m 0 65.001m {vdd} 85m {vdd} 85.001m 0
+ 90m 0 90.001m {vdd} 110m {vdd} 110.001m 0 115m 0 115.001m {vdd} 130m {vdd} 130.001m 0
+ 135m 0 135.001m {vdd})
vtune vtune 0 pwl(0 {vdd - 10m} 62m {vdd - 10m} 62.001m {vdd - 20m} 112m {vdd - 20m} 112.001m {vdd}
+ 132m {vdd} 132.001m {vdd + 10m})

xdut vinp vinn iout vagnd vtune en enb vc vb vdd_gm vdd_bias 0 gmcell

.include benches/gmcell_on.nodeset
.ic v(vc)=2.762 v(vb)=0.345 v(xdut.xbias.d1g)=3.290 v(xdut.xbias.g3g)=0.718 v(xdut.xtriode.d1a)=3.290
+ v(xdut.xtriode.d1b)=3.290 v(xdut.xtriode.g3a)=0.705 v(xdut.xtriode.g3b)=2.825

.control
set num_threads=1
set numdgt=12
set wr_singlescale
set wr_vecnames

* Only a whole run sets the flag, because an if on a vector that a failed run left out is
* skipped with no error.
set tran_ok = 0
tran 5m 150m 0 20u
let last = time[length(time) - 1]
if last > 150m - 1u
  set tran_ok = 1
end
if $tran_ok = 0
  echo "Error: the transient stopped at $&last s"
  quit 1
end

* WAVEFORMS FOR benches/startup_post.py
let supply = -i(vgm) - i(vbias)
let output = i(vout)
wrdata startup_wave.txt v(en) v(vtune) v(vdd_bias) v(vc) v(vb) v(xdut.xbias.d1g) supply output

* END STATES
* linearize puts every vector on the 5 ms grid of the tran step, so each window end is a row.
linearize
wrdata startup_states.txt all
.endc
.end
