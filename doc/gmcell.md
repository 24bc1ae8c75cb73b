# gmcell design note

gmcell is the triode transconductor of "A simple nA/V CMOS transconductor for ultra-low power
low-frequency gm-C filters" with its replica bias generator, built from sg13_hv devices at 3.3 V. This
note covers the schematic, which sevstack writes from the descriptions in design/gmcell/ before any
layout exists. The layouts of gm_triode, gm_bias and gmcell follow and must match these netlists.

## Circuit

gm_triode holds the input pair M1A/M1B (the m1_pair description, 52 segments of 1.2 um x 10 um a side,
with its row-end dummies), the drain regulators M2A/M2B, the local-loop devices M3A/M3B, the output
mirror M4A/M4B and the IB sinks M5A/M5B. Each M1 sits at VSD1 = VTUNE because M2 holds its drain at
VC + VSG2, and the output carries ID1B - ID1A into iout, so a positive vinp - vinn sources current.

gm_bias holds the replica M1G, M2G and M3G with the gate of M1G on vagnd, and the M4G to M5G mirror of
B = 1.5 (three units of two strings against two units), so IB = ID1G / 2.5 and VB is the gate of the
M4G diode. The servo OTA compares the drain of M1G with vtune and drives VC, which closes the loop
through M2G: a drain of M1G that is too high pulls VC down, and the drain follows VC + VSG2G.

### Servo OTA

The servo is a current-mirror OTA with an NMOS input pair and PMOS diode loads. Its inputs sit 10 to
50 mV under vdd_bias, and the NMOS inputs (MS1A on the drain of M1G, MS1B on vtune) then have their
sources near 2.3 V. The PMOS diodes MS3A/MS3B hold the input drains about 0.63 V under the supply, so
the inputs keep about 0.4 V of drain voltage. MS4A/MS4B copy the diode currents, MS5A/MS5B turn the
MS1A side round, and the output node is VC. The tail MS2 is four 10/10 um units on VB, so the servo
current follows IB and needs no bias of its own. As a single unit it carried about 0.9 nA at tt_27
and 20 mV, and the four units carry 3.6 nA there (section Devices), which is most of the rise of
the bias_current stretch row. The inputs keep about 0.37 V of drain voltage at tt_27.

Every matched pair of the servo is 1,600 um2 (PMOS, 16 x 10/10 um) or 3,200 um2 (the inputs, 4 strings
of 8 x 10/10 um). All the servo devices work in weak inversion, so each mirror refers its VT mismatch
to the input with a weight near one. The folded cascode of the hand sizing weighed its current
sources at 0.75 and 0.49, and its offset budget of 0.375 mV therefore reads low for this topology.
The spread of gm at 10 mV over 40 samples gives 0.35 mV one sigma (see Results).

The input common-mode range at the worst corner is entered in doc/design_review.rst (finding R6).

### Start-up leaker

The loop also solves with no current anywhere (finding R15). A chain of six diode-connected PMOS
segments (MR1 to MR6, 0.3/10 um, each with its own well so that none sees body effect) sets a
reference of about 0.3 nA at tt_27. MLK copies it into the VB diode node through the switch MLW.
MLS, a 4 x 10/10 um mirror of the M4G current, pulls the gate of MLW (lk) to vss against MLU, a copy
of the reference, as soon as the loop carries current. With the loop alive lk sits below 1 mV, MLW has
VGS = -0.3 V and leaks less than 1 fA into VB. MRS cuts the reference chain in power-down.

### Enable and power-down

The enable stage is ME1 over ME2, four 0.3/10 um segments in series a side (finding R18), and it
drives enb. A second stage turns enb round into enr: MF1, four segments, pulls enr up, and the
pull-down is 32 segments long, MF2 (four segments on enb at vss) under MF3 (28 segments with their
gates on vdd_bias). MF3 is always on, so while MF2 is off every inner net of MF3 follows enr. With
all 32 segments on enb, the inner nets of the off stack carried almost no current at 0 C, and the gm
bench found no operating point at ss_0 and sf_0, with shunts or without; at 16 segments it did, with
shunts of 1e14 ohm. Against the stack of 32
segments on enb, the split raises the peak at the falling edge of en, since MF3 is fully on while
enb is still rising: a scratch run at ff_0 gave 1.38 uA at the falling edge and 1.19 uA at the
rising one, where the stack on enb gave 0.73 to 1.13 uA at every corner that ran through in the
.ci/run of 20c3b75. A switch of eight segments under 24 stopped ngspice at ff_0 19.8 ms into the
run, and MF1 of 16 segments lowered the falling edge to 1.18 uA but raised the rising one to 1.29
uA and vc_settle at ff_0 from 7.12 to 9.15 ms (scratch runs of 2026-12-23). With en low, enb is
high and enr low:

- MPC pulls VC to vdd_bias, and MTR and MVR hold the two timer nodes tm and tv at vdd_bias. These
  three pull-ups are 24 segments long, so that together they recharge their nodes, VC with its 16
  compensation units, on a fraction of a uA. Their gates hang on enr and not on en. On en, their
  216 um2 of PMOS gate drew about 3.4 uA from vdd_bias through the gate capacitance during a 1 us
  edge, and 2.5 uA with a pull-down of 16 segments on enr (scratch runs at sf_0 and ff_0).
- MPV pulls VB to vss, which also turns the servo tail off. MPG (eight segments) pulls the gate of
  M3G to vss. MPG discharges the two MCG units, whose other plate is vdd_bias, and as a single
  segment it drew 1.3 uA from the supply doing so at ff_0.
- MPA pulls the gate of M3A to vss, and MPB holds the gate of M3B at iout, so that it has less way to
  go after enable.
- MLP holds lk low, MRS cuts the leaker reference, and MIV4 holds xvb low.

### Start-up

gmcell comes out of power-down with VC at vdd_bias and VB at vss. The servo alone cannot bring VC
down in time, since with M2G off its input difference never exceeds VTUNE (finding R17). Two
pre-charges therefore run for a bounded time after en rises, and two timers end them.

- The timers. tm and tv start at vdd_bias and run down on copies of IB: MTI (one 10/10 um unit on VB)
  into MTC (one unit of gate), and MVI (two units) into MVK (three units). The boost therefore lasts
  longer where the loop is slower, and it ends at every VTUNE, 0 and below too (finding R3). xc rises
  when tm has fallen to about three gate drops (MTS1 with the diodes MTD1 and MTD2 in its source), and
  xv rises when tv has fallen to one (MTS2). The pull-ups of xc and xv (MTP1, MTP2) run on the leaker
  reference, so their slow edges draw no crossover current. xvb is xv inverted by MIV1 to MIV3.
- VC pre-charge. MCS (ten 10/10 um units on VB) feeds MCR, a diode-connected PMOS at about the
  current density of M2G, so vcr lies about VTUNE above the final VC. Until xc rises, MCW and MVC
  join VC to vcr, and the servo is left with little more than VTUNE of travel.
- VB clamp. Until xv rises, M1R, the 52-segment M1 stack in saturation with its gate on vagnd, feeds
  MBR (26 units of 10/10 um) through MRW1 and MRW2, and MVW joins VB to that level, vbr. The current of
  M1R follows beta1 and the overdrive of M1 over the corners, so vbr tracks the final VB. With 22
  units vbr lay 2 to 3 mV above the final VB at 10 mV; M5G then asked M2G for more current than M1G
  gives, and the servo ran VC down until the clamp let go. With 26 units it lies about 3 mV below.
  MBD empties vbr once xv is high. While the clamp holds, MS2X (eight units with their gate on vbr)
  adds to the servo tail, so that the servo has closed on VC when the clamp lets go.

The order is VC first, then VB, so that VC has found its replica level before VB is let go. Finding
R16 asks that the boost end on the replica's balance or on a timer, never on the servo error; here
both pre-charges end on the timers alone.

The boost runs only on a rising edge of en after power-down, because MTR and MVR pull tm and tv up
only while en is low. With en high while the supplies rise, the timers start low and neither
pre-charge runs, so the cell starts on the leaker alone, far slower than vc_settle allows. en must
therefore be held low until both supplies are up.

The local loop of M2G and M3G around the drain of M1G had under 1 degree of phase margin at VTUNE =
50 mV at ff_0 without compensation. Two PMOS 10/10 um units from g3g to vdd_bias (MCG) give it 42 to
61 degrees, from loop-gain runs on the netlist of 7f3914e with one unit of servo tail. The servo
itself carries four tail units and 16 NMOS units of 10/10 um on VC (MCC), which the VB mode settles
faster with. At four tail units the servo had 30.6 degrees at ff_0 and 50 mV in the same study,
which was not run again with MCG in place.

## Devices

Operating point at tt_27, VTUNE = 20 mV and inputs at vagnd, from `make optable`
(design/gmcell/optable.cir on build/gmcell/gmcell.spice, run on 2026-12-23 on the netlist with the
start-up devices). The deck carries the shunts of the gm bench and includes its full nodeset. The
current is that of the whole device, and VGS - VT is that of its source-end segment. The region is
labelled by reading each row's VGS - VT and VDS. The start-up devices (timers, pre-charges, VB
clamp, servo boost) are off or hold their nets at a rail while the cell is on, and the deck does
not print them.

| device | type | W (um) | L (um) | segments | ID (pA) | VGS - VT (mV) | VDS (mV) | region |
|---|---|---|---|---|---|---|---|---|
| M1A, M1B | sg13_hv_pmos | 1.2 | 520 | 52 in series | 1133 | +557 | 20.2 | strong inversion, triode |
| M2A, M2B | sg13_hv_pmos | 10 | 100 | 10 in series | 450 | -132 | 2521 | weak inversion, saturation |
| M3A | sg13_hv_nmos | 40 | 2.4 | 4 in parallel | 676 | -275 | 2921 | weak inversion, saturation |
| M3B | sg13_hv_nmos | 40 | 2.4 | 4 in parallel | 667 | -240 | 1230 | weak inversion, saturation |
| M4A, M4B | sg13_hv_nmos | 40 | 40 | 4 strings of 4 | 676 | -197 | 359 | weak inversion, saturation |
| M5A, M5B | sg13_hv_nmos | 40 | 80 | 4 strings of 8 | 450 | -187 | 759 | weak inversion, saturation |
| M1G | sg13_hv_pmos | 1.2 | 520 | 52 in series | 1133 | +557 | 20.2 | strong inversion, triode |
| M2G | sg13_hv_pmos | 10 | 100 | 10 in series | 450 | -132 | 2508 | weak inversion, saturation |
| M3G | sg13_hv_nmos | 40 | 2.4 | 4 in parallel | 675 | -274 | 2911 | weak inversion, saturation |
| M4G | sg13_hv_nmos | 60 | 80 | 6 strings of 8 | 675 | -187 | 369 | weak inversion, saturation |
| M5G | sg13_hv_nmos | 40 | 80 | 4 strings of 8 | 450 | -187 | 772 | weak inversion, saturation |
| MS1A, MS1B | sg13_hv_nmos | 40 | 80 | 4 strings of 8 | 1793, 1802 | -101 | 368 | weak inversion, saturation |
| MS2 | sg13_hv_nmos | 10 | 10 | 4 in parallel | 3592 | -186 | 2302 | weak inversion, saturation |
| MS3A/B, MS4A/B | sg13_hv_pmos | 10 | 160 | 16 in series | 1796 to 1805 | -54 | 580 to 630 | moderate inversion, saturation |
| MS5A, MS5B | sg13_hv_nmos | 10 | 160 | 16 in series | 1797 (MS5B) | -61 | 2720 (MS5B) | moderate inversion, saturation |
| MR1 to MR6 | sg13_hv_pmos | 0.3 | 10 | 1 each | 302 | -111 (MR1) | 550 (MR1) | weak inversion, diode |
| MLU, MLK | sg13_hv_pmos | 0.3 | 40 | 4 in series | 76 (MLU) | -111 | 3299 (MLU) | weak inversion |
| MLS | sg13_hv_nmos | 40 | 10 | 4 in parallel | 77 | -187 | 0.6 | weak inversion, triode |
| MLW | sg13_hv_nmos | 0.3 | 10 | 1 | under 0.001 | -303 | 2931 | off |
| MRS, ME2, MF3 | sg13_hv_nmos | 0.3 | 10 | 1, 4 and 28 in series | | | | on, as switches |
| MF1 | sg13_hv_pmos | 0.3 | 10 | 4 in series | | | | on, as a switch |
| ME1, MF2, MPC, MTR, MVR, MPV, MPG, MPA, MPB, MLP | sg13_hv | 0.3 | 10 | 1 to 24 in series | | | | off while en is high |

## Benches

Each bench is a plain ngspice deck that instantiates gmcell and feeds vdd_gm and vdd_bias from {vdd},
each through its own source. Each does one operating-point search of the cell, from a full nodeset
that `make nodeset` writes from a converged run at tt_27 (benches/README.md).

- benches/gm.sp visits nine DC states in one sweep (VTUNE of 10, 20 and 50 mV, vinp 5 mV either side
  of vagnd, iout held at vagnd). The sweep starts where the nodeset was taken and ramps vinp into the
  first measured state, so that every state is solved from its neighbour. benches/gm_post.py then
  sets four fixed chains of 52 sg13_hv_pmos 1.2/10 um segments, written in benches/gm_chain.sp, to
  the probed bias of M1A (gm_check) and of M1G at each VTUNE (its current), and solves them in a deck
  of their own at reltol = 1e-4. A current of M1G under 0.1 nA at any VTUNE voids the run. Every net
  carries 1e14 ohm to ground: the kit's PSP devices put no conductance of their own on a net that
  only off devices reach, and with the start-up devices in place the search found no operating point
  at the 70 C corners without the shunts. Their effect on the figures is in section Results.
- benches/noise.sp runs `.noise` from 0.1 to 10 Hz on the unity-gain integrator (iout to vinn, 60 pF
  to vss) at 20 mV and refers the output to vinp.
- benches/pd.sp solves the cell with en low at 27 C and ramps it to the corner's temperature in 15
  steps. Every node needs a shunt to ground, which adds about 57 pA at 1e14 ohm, so the ramp runs at
  1e14 and 5e13 ohm and the bench reports twice the first less the second.
- benches/startup.sp solves the cell live from the gm nodeset, with the drains of M1 and M1G, their
  regulating gates, VC and VB held at their tt_27 values for the initial solution only, because at
  ss_0 and sf_0 the plain search fell back to gmin stepping and found a dead state. It powers the
  cell down for 10 ms and then drives en with 1 us edges into six on-windows, each ending at the next
  falling edge: two of 20 ms at VTUNE = 10 mV (after 10 ms and after 5 ms of power-down), two of
  20 ms at 20 mV, and two of 15 ms at 0 and -10 mV. iout is held at vagnd by a source.
  benches/startup_post.py solves an operating point with en high from the end state of each window
  at 10 mV and more and fails the run where VC ends more than 0.1 mV from it (finding R14), where the
  drain of M1G ends more than 1 mV from vtune or M1G carries more than 15 % off a 52-segment chain at
  VSD = VTUNE (the live check), or where iout is more than 20 % off the chains at the probed bias of
  M1A and M1B (the output check). At 0 and -10 mV the summed supply current must return within 2 nA
  of its value at the window end and end under 5 nA (the boost check). It prints vc_settle_ms (the
  latest of the windows), i_boost_uA (the peak of the summed supply currents over the whole run),
  iout_settle_ms and the undershoot of VC below its final value. The run needs 10 fF on every node,
  Gear integration at trtol = 1, reltol = 5e-4 and vntol = 1e-7 and a step of at most 20 us; with less
  ngspice stopped near an edge or near the end of the VB clamp.
- benches/thd.sp drives the same integrator with 100 mV peak at 1 Hz for two periods and takes the
  THD of the second with ngspice's `fourier`. benches/thd_post.py takes it again by FFT of the
  written wave and voids the run where the two part (benches/README.md). It carries the shunts of
  the gm bench; without them the transient stopped in its first millisecond at the 70 C corners.

The gm, pd and thd benches use KLU. The default solver spends minutes at ss_0 in the factorisation. The
noise analysis of ngspice 45 does not run with KLU, so noise.sp keeps the default solver.

With en low and a plain operating point at 70 C, ngspice accepted a state of 0.28 nA at ff_70 that
moved to 5.9 nA when it was solved again from itself, and tt_70 moved the same way at other shunt
values. In that state the inner nodes of every M2 stack sit at 1.2 to 1.7 V. The temperature ramp
follows the state that joins the one at 27 C, and the plain operating point of that state agrees with
it where it repeats (tt_70 0.0559 nA both ways). Whether a cell that is powered down from its live
state can end in the other one is left to the transient of the startup bench.

## Results on the schematic

The figures below come from `signoff run signoff/gmcell.toml` inside `.ci/run` on a clean clone of
2d3216e on 2026-12-23, held to two cores (build/signoff/gmcell/spec/). A run of the same decks and
netlists on eight cores (8ac7a2a) gave the same values to the last digit. Each row is simulated at
the 15 corners, and the mismatch rows over 40 samples at tt_27.

| row | limit | lowest | highest | result |
|---|---|---|---|---|
| gm_20mV (nA/V) | 1.4 to 2.6 | 1.609 (ss_70) | 2.224 (ff_0) | met |
| gm_ratio | 4 to 6 | 4.905 (ss_70) | 4.980 (ff_70) | met |
| idd_50mV (nA) | at most 8 | 4.441 (ss_70) | 6.475 (ff_0) | met |
| gm_check (%) | at most 10 | 0.13 (ss_0) | 2.08 (ff_70) | met |
| noise (uVrms, tt_27) | at most 500 | 178.1 | | met |
| thd (%) | at most 1 | 0.127 (fs_70) | 0.208 (ff_70) | met, 0.171 at tt_27 |
| vc_settle (ms) | at most 10 | 8.36 (ff_27) | 14.38 (ss_70) | missed; no figure at nine corners |
| boost_current (uA) | at most 2 | 0.88 (ss_70) | 1.31 (tt_0) | no figure at nine corners |
| mismatch_gm_20mV (nA/V) | 1.4 to 2.6 | 1.887 | 2.029 | met in 40 of 40 |
| mismatch_gm_ratio | 4 to 6 | 4.624 | 5.301 | met in 40 of 40 |
| bias_current (nA, stretch) | at most 10 | 16.86 (ss_70) | 24.43 (ff_0) | missed at all corners |
| gm_spread_10mV (stretch) | at most 3 % | 3.76 % | | missed |
| pd_current (nA, stretch) | at most 0.1 | 0.0026 (fs_0) | 0.311 (ff_70) | missed at ff_70, sf_70 (0.109) and fs_70 (0.105) |

Over the 40 samples at tt_27 the spread (one sigma over the mean) of gm is 3.76 % at 10 mV, 1.97 % at
20 mV and 1.04 % at 50 mV, and that of the ratio 3.00 %. Before the start-up devices were added
(.ci/run of c310450) it was 3.51 %, 1.91 %, 1.05 % and 2.70 %; the four tail units of the servo
and its new operating point are the likeliest cause, which was not separated by a run.

- gm_ratio now lies within 4.905 to 4.980 at every corner. Before the start-up devices it was 4.367
  at ff_70, where the replica held VSD1 1.19 mV above VTUNE at 20 mV; that run had one servo tail
  unit, and the cause of the change was not separated by a run.
- The vdd_bias current is ID1G plus the servo's tail, which the two input branches return, plus the
  leaker reference. The tail of four units carries 3.6 nA at tt_27 and 20 mV, which takes the total
  past the 10 nA of the stretch row at every corner.
- The gm and thd decks carry shunts of 1e14 ohm on every net (section Benches). At tt_27 a run at
  1e15 ohm moved gm_10mV by 0.35 %, gm_20mV by 0.09 %, gm_ratio by 0.33 % and idd_50mV by 0.4 %
  against 1e14 (scratch runs of 2026-12-23); at 1e15 ohm ff_70 found no operating point.

### Start-up results

From the same run, startup bench, windows at VTUNE = 10 mV (1, 2) and 20 mV (3, 4). vc_settle is
the latest of the four windows; i_boost the peak of the summed supply currents over the whole run;
i_end the supply current at the end of the windows at 0 and -10 mV.

| corner | vc_settle (ms) | i_boost (uA) | VC undershoot (mV) | iout_settle (ms) | i_end at 0 / -10 mV (nA) |
|---|---|---|---|---|---|
| tt_27 | 9.46 | 1.154 | 36.6 | 14.02 | 4.79 / 1.15 |
| tt_0 | 12.45 | 1.314 | 35.6 | 14.25 | 4.56 / 0.86 |
| tt_70 | 11.82 | 0.938 | 39.5 | 15.96 | 4.06 / 2.23 |
| ff_27 | 8.36 | 1.226 | 36.1 | 13.27 | 3.71 / 1.93 |
| sf_0 | 11.92 | 1.309 | 36.6 | 11.97 | 4.97 / 0.96 |
| ss_70 | 14.38 | 0.884 | 40.1 | 18.42 | 4.43 / 1.44 |

At fs_27, fs_70, sf_70, ss_0 and ss_27 VC ends each 10 mV window 0.24 to 0.42 mV from the operating
point solved from its end state, so the run fails finding R14 and gives no figure; measured all the
same, the latest settling there is 13.7 to 16.9 ms (ss_0) and i_boost 0.93 to 1.23 uA. At ff_0
(19.8 ms into the run), ff_70 (90.6 ms), fs_0 (5.0 ms) and sf_27 (20.1 ms) ngspice stops with a time
step too small. At ff_0 a scratch run at vntol = 1e-8 went through and gave vc_settle 7.12 ms and
i_boost 1.40 uA, 1.38 uA of it at the falling edge of en and 1.19 uA at the rising one.

The slowest corner with a figure is ss_70, where the post gives boost_end_ms = 7.19. After each edge
at 10 mV, VC starts at vdd_bias and lies 480 mV above its final value 1 ms after the edge and 230 mV
above at 2 ms. A scratch run with 30 units of MCS in place of ten still left VC 444 mV above at 1 ms
and then 63 mV under at 2 ms, so the current of MCS is not what holds the first millisecond back,
and what does was not found. VC crosses its final value between 2 and 3 ms, passes 40 mV under it at
5.7 ms while the VB clamp holds, is back within 1.5 mV at 7 ms and stays within 1 mV from 11.0 ms.
VB lies 19 mV under its final value 1 ms after the edge and about 4 mV under from 3 to 5 ms on the
clamp, rises to 4.8 mV above at 7.2 ms when the clamp lets go, and rings down with VC (1.0 mV under
at 9 ms, 1.1 mV above at 11 ms). At 20 mV the clamp, set for 10 mV, leaves VB 47 mV under its final
value at 1 ms and 31 mV under at 3 ms, and VC is still 16 mV above at 9 ms and 2 mV above at 13 ms;
it stays within 1 mV from 14.4 ms. iout, held at vagnd, carries 1.4 nA 5 ms after a 10 mV edge
while VC passes its final value, and settles at 18.4 ms after the 10 mV edges and 13.2 ms after the
20 mV ones.

### Attempts at vc_settle

Each attempt below was judged on the startup bench of its commit; the figures of the first were
not kept.

1. 65c18fa and before: one servo tail unit, no compensation on VC, the pull-ups of the power-down
   switches on en, boost windows of 15 ms. The runs of that netlist were scratch runs whose figures
   were not written down.
2. Four servo tail units and 16 compensation units on VC (MCC): sf_0 settled in 10.99 ms in a
   scratch run of 2026-12-23.
3. 20c3b75: pull-ups on enr, MPG of eight segments, MCG on g3g and a VB clamp of 26 units. In its
   .ci/run (spec group read from the log; the run was cut off in its faults group) vc_settle was met
   at ff_0 (7.13 ms), ff_27 (8.46 ms) and tt_27 (9.41 ms) and missed at tt_0 (12.56 ms), tt_70
   (11.82 ms), ss_70 (14.36 ms) and sf_0 (11.85 ms); R14 failed at six corners and ngspice stopped
   at ff_70 and sf_27. The gm bench found no operating point at seven corners on that netlist.
4. A scratch variant of 3 with MVK of two units: sf_0 10.11 ms, tt_0 11.04 ms and ff_0 9.32 ms, but
   tt_27 failed R14 (0.154 mV) and VC passed about 50 mV under its final value, so it was not kept.
5. 2d3216e: the pull-down of enr split into a switch and an always-on stack (section Enable and
   power-down), and the gm and thd decks with shunts. The figures are those of the table above.

### Cross-checks

| figure | first figure (run) | second figure | ratio |
|---|---|---|---|
| gm at 20 mV, tt_27 (nA/V) | 1.953 (2d3216e) | beta1 x VTUNE = 1.944 (hand sizing) | 1.005 |
| input noise, tt_27 (uVrms) | 178.1 (2d3216e) | 171 (hand sizing) | 1.041 |
| vdd_gm current at 50 mV, tt_27 (nA) | 5.410 (2d3216e) | 5.39 (hand sizing) | 1.004 |
| spread of gm at 10 mV over 40 samples | 3.76 % (2d3216e) | 3.7 % from the 0.375 mV offset budget (hand sizing) | 1.02 |
| beta1 x VSD1, tt_27 (nA/V) | 1.9574 (chain deck of the post, c310450) | 1.9572 (chain solved in the bench deck, tests/cases/chain_in_deck.cir) | 1.000 |
| pd current, tt_27 (nA) | 0.01047 (ramp, two shunts, c310450) | 0.01043 (plain operating points at 5e14 and 2.5e14 ohm) | 1.004 |
| THD, tt_27 (%) | 0.1706 (fourier, 2d3216e) | 0.1706 (FFT of the same wave, benches/thd_post.py) | 1.000 |

The pd and chain rows were not run again on the netlist with the start-up devices. The spread of gm
at 10 mV is 0.38 mV of VSD1 one sigma, against the 0.375 mV of the hand sizing's budget, which left
the servo out of its simulation and counted a folded cascode.

### Open

- vc_settle is missed on the schematic at four of the six corners that give a figure, and five
  corners fail finding R14 (section Start-up results). VC passes 36 to 40 mV below its final value
  while the VB clamp holds (finding R12).
- ngspice stops the startup run with a time step too small at four corners, always with a trouble
  node inside an M1 stack, and no option set tried ran through at every corner (benches/startup.sp).
- The VB clamp is set for 10 mV and leaves VB 30 to 47 mV low at 20 mV, and VC stays near vdd_bias
  for about a millisecond after each edge; both are the next things to study for vc_settle.
- With its timers eight times too fast (fault boost_ends_early) the loop stays in its zero-current
  state at tt_27, so the leaker alone does not start the cell within a window.
- With en low at 70 C the cell has a second DC state of about 5.6 nA (section Benches). The startup
  bench powers the cell down from its live state for 5 and 10 ms, and its windows at 0 and -10 mV end
  at the static currents it prints, but no long power-down is run.
- The loop gains were measured on an earlier netlist (sevstack:servo_loop_stability).
- Every layout is not built.
