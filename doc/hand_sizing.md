# Hand sizing of gmcell

This report is generated. `make hand` wrote it on 2026-12-22 from 89 ngspice runs of its own (design/gmcell/hand.py, one thread a run, folders under build/hand/). Every figure comes from those runs, and a figure marked "hand" is a calculation on simulated device values.

The transconductor works at VAGND = 2.05 V with M1 built from 52 segments of sg13_hv_pmos 1.2 um x 10 um (520 um in all). The replica bias uses B = 1.5, so IB = ID1G / 2.5. The core runs use design/gmcell/core.cir, which holds the transconductor with an ideal servo on VC and a current-controlled IB. No cell of the block was simulated here.

The following figures miss their limit or budget:

- ss_0: ngspice finds no operating point of the core deck at ss_0; its stepping does not end
- tt_0: ngspice finds no operating point of the core deck in case(s) t20bal, t50hi
- ff_0: ngspice finds no operating point of the core deck in case(s) t10dn, t50bal
- sf_0: ngspice finds no operating point of the core deck in case(s) t10hi, t50hi
- fs_0: ngspice finds no operating point of the core deck in case(s) t50up
- gm ratio window less its spend is -1.892 mV at ff_70, past 0 mV

## beta1 and gm

beta1 is gm / VSD from a DC sweep of the gate at VSG = 1.25 V, with gm taken as the slope of the drain current against the gate. The unit segment at tt_27 and 20 mV gives mu Cox = 42.1 uA/V2, while the model card (uo = 0.018428 m2/Vs, toxo = 6.945 nm) gives 91.6 uA/V2.

| corner | unit beta 10 mV (uA/V2) | 20 mV | 50 mV | M1 (52 segments) beta 10 mV (nA/V2) | 20 mV | 50 mV | gm 10 mV (nA/V) | 20 mV | 50 mV |
|---|---|---|---|---|---|---|---|---|---|
| tt_27 | 5.052 | 5.054 | 5.06 | 97.15 | 97.19 | 97.31 | 0.9715 | 1.944 | 4.865 |
| tt_0 | 5.632 | 5.635 | 5.642 | 108.3 | 108.4 | 108.5 | 1.083 | 2.167 | 5.425 |
| tt_70 | 4.284 | 4.286 | 4.29 | 82.39 | 82.42 | 82.51 | 0.8239 | 1.648 | 4.125 |
| ss_27 | 4.907 | 4.908 | 4.909 | 94.36 | 94.38 | 94.39 | 0.9436 | 1.888 | 4.72 |
| ss_0 | 5.475 | 5.476 | 5.477 | 105.3 | 105.3 | 105.3 | 1.053 | 2.106 | 5.266 |
| ss_70 | 4.158 | 4.158 | 4.159 | 79.95 | 79.97 | 79.98 | 0.7995 | 1.599 | 3.999 |
| ff_27 | 5.165 | 5.169 | 5.18 | 99.33 | 99.41 | 99.61 | 0.9933 | 1.988 | 4.981 |
| ff_0 | 5.751 | 5.756 | 5.769 | 110.6 | 110.7 | 110.9 | 1.106 | 2.214 | 5.547 |
| ff_70 | 4.389 | 4.391 | 4.399 | 84.39 | 84.45 | 84.6 | 0.8439 | 1.689 | 4.23 |
| sf_27 | 5.11 | 5.113 | 5.121 | 98.26 | 98.32 | 98.48 | 0.9826 | 1.966 | 4.924 |
| sf_0 | 5.693 | 5.697 | 5.707 | 109.5 | 109.6 | 109.7 | 1.095 | 2.191 | 5.487 |
| sf_70 | 4.337 | 4.339 | 4.346 | 83.4 | 83.45 | 83.57 | 0.834 | 1.669 | 4.178 |
| fs_27 | 4.98 | 4.982 | 4.985 | 95.77 | 95.8 | 95.86 | 0.9577 | 1.916 | 4.793 |
| fs_0 | 5.555 | 5.557 | 5.561 | 106.8 | 106.9 | 106.9 | 1.068 | 2.137 | 5.347 |
| fs_70 | 4.221 | 4.223 | 4.225 | 81.18 | 81.2 | 81.25 | 0.8118 | 1.624 | 4.063 |

The count is chosen among multiples of four so that gm at 20 mV sits as far inside 1.4 to 2.6 nA/V as it can at every corner.

| N | lowest gm at 20 mV (nA/V) | highest | margin to min | margin to max |  |
|---|---|---|---|---|---|
| 40 | 2.079 (ss_70) | 2.878 (ff_0) | +0.679 | -0.278 |  |
| 44 | 1.890 (ss_70) | 2.616 (ff_0) | +0.490 | -0.016 |  |
| 48 | 1.733 (ss_70) | 2.398 (ff_0) | +0.333 | +0.202 |  |
| 52 | 1.599 (ss_70) | 2.214 (ff_0) | +0.199 | +0.386 | chosen |
| 56 | 1.485 (ss_70) | 2.056 (ff_0) | +0.085 | +0.544 |  |
| 60 | 1.386 (ss_70) | 1.919 (ff_0) | -0.014 | +0.681 |  |
| 64 | 1.299 (ss_70) | 1.799 (ff_0) | -0.101 | +0.801 |  |

## Weak-inversion onset

Ilim = 2 n beta1 UT^2 of Section III of the transconductor paper, with n from the steepest subthreshold slope of the unit segment at VSD = 0.2 V and beta1 of the M1 stack at 10 mV. ID1 is taken at VTUNE = 10 mV, at VAGND and at the input's upper peak.

| corner | n | Ilim (pA) | ID1 at VAGND (pA) | ratio | ID1 at VAGND + 100 mV (pA) | ratio |
|---|---|---|---|---|---|---|
| tt_27 | 1.499 | 195 | 570 | 2.92 | 472 | 2.38 |
| tt_0 | 1.475 | 177 | 603 | 3.41 | 494 | 2.74 |
| tt_70 | 1.538 | 222 | 526 | 2.37 | 443 | 1.97 |
| ss_27 | 1.513 | 191 | 502 | 2.63 | 407 | 2.11 |
| ss_0 | 1.490 | 174 | 528 | 3.04 | 422 | 2.40 |
| ss_70 | 1.553 | 217 | 467 | 2.15 | 387 | 1.76 |
| ff_27 | 1.483 | 197 | 639 | 3.24 | 539 | 2.68 |
| ff_0 | 1.460 | 179 | 680 | 3.80 | 568 | 3.10 |
| ff_70 | 1.523 | 225 | 586 | 2.61 | 501 | 2.19 |
| sf_27 | 1.491 | 196 | 604 | 3.08 | 505 | 2.53 |
| sf_0 | 1.468 | 178 | 641 | 3.60 | 531 | 2.92 |
| sf_70 | 1.531 | 223 | 555 | 2.49 | 471 | 2.08 |
| fs_27 | 1.506 | 193 | 535 | 2.77 | 439 | 2.24 |
| fs_0 | 1.482 | 175 | 565 | 3.22 | 457 | 2.57 |
| fs_70 | 1.545 | 219 | 496 | 2.26 | 414 | 1.87 |

The worst corner is ss_70, where ID1 at the upper peak is 1.76 times Ilim.

## VAGND and headroom

Section II.B of the transconductor paper puts VAGND midway between the signal bounds. Here the upper bound is the input level at which ID1 at 10 mV meets Ilim (2.36 V at ss_70) and the lower bound the saturation of M4B (118 mV), so the paper's rule gives 1.24 V with 1121 mV of swing. That level would give M1 far more overdrive than the supply-current limit allows. VAGND and N are therefore chosen together on a 10 mV grid: where ID1 stays above Ilim at every corner, the point whose smallest relative margin is largest, among the margins of gm at 20 mV to either end of its window, of the vdd_gm current at 50 mV and of the headroom of M2B over a 100 mV output peak (the output ceiling uses VGS3B from the model with body effect). At VAGND = 2.05 V and N = 52 these are 14.2 %, 19.4 % and 21.7 %, and N = 52 keeps every bound from 1.91 to 2.07 V.

The table gives the smallest headroom of each device in the core runs at every corner, with inputs and output together at VAGND + 100 mV and VAGND - 100 mV and VTUNE of 10 and 50 mV. M2 needs the VSD at which leaving saturation moves its VSG by 0.1 mV, about 5.8 UT. M3, M4 and M5 need 4 UT.

| device | quantity | needed (mV) | worst (mV) | margin (mV) |
|---|---|---|---|---|
| M1A | VSD |  | 10.1 (fs_0, 10 mV, -100 mV) to 50.4 (ff_70, 50 mV, +100 mV) |  |
| M2A | VSD | 138 | 2244 (sf_0, 50 mV, -100 mV) | +2107 |
| M2B | VSD | 154 | 217 (ss_27, 50 mV, +100 mV) | +62 |
| M2A | VSG |  | 399.9 (ff_70, 10 mV, +100 mV) to 675.7 (fs_0, 50 mV, -100 mV) |  |
| M3A | VDS | 94 | 2784 (sf_0, 50 mV, -100 mV) | +2690 |
| M3B | VDS | 118 | 1100 (ff_70, 50 mV, +100 mV) | +982 |
| M4A | VDS | 118 | 212 (ff_70, 10 mV, +100 mV) | +94 |
| M4B | VDS | 118 | 1950 (tt_70, 10 mV, -100 mV) | +1832 |
| M5A | VDS | 118 | 411 (ff_70, 10 mV, +100 mV) | +293 |
| M5B | VDS | 118 | 2586 (ff_70, 10 mV, -100 mV) | +2467 |

## Supply current

ID1A + ID1B at VTUNE = 50 mV, against the 8 nA of the specification. "hand" is twice the current of the M1 stack at VAGND and 50 mV, "core" the vdd_gm current of the core run.

| corner | hand (nA) | core (nA) | margin (nA) |
|---|---|---|---|
| tt_27 | 5.39 | 5.39 | +2.61 |
| tt_0 | 5.69 | 5.69 | +2.31 |
| tt_70 | 4.99 | 5.00 | +3.00 |
| ss_27 | 4.71 | 4.71 | +3.29 |
| ss_0 | 4.94 | not solved | +3.06 (hand) |
| ss_70 | 4.41 | 4.42 | +3.58 |
| ff_27 | 6.08 | 6.09 | +1.91 |
| ff_0 | 6.45 | not solved | +1.55 (hand) |
| ff_70 | 5.59 | 5.61 | +2.39 |
| sf_27 | 5.73 | 5.73 | +2.27 |
| sf_0 | 6.06 | 6.07 | +1.93 |
| sf_70 | 5.29 | 5.30 | +2.70 |
| fs_27 | 5.05 | 5.05 | +2.95 |
| fs_0 | 5.31 | 5.32 | +2.68 |
| fs_70 | 4.70 | 4.71 | +3.29 |

## Noise

The input-referred noise of one half follows equation 5 and Table III of the transconductor paper, Vnin^2 = Vn1^2 + k2^2 Vn2^2 + k3^2 In3^2 + k4^2 In4^2 + k5^2 In5^2, and the two halves add. The thermal current noise of each device is equation 23 of the capacitor-multiplier noise paper, 4 k T gamma gm, with gamma gm = n gm / 2 for the weak-inversion devices and the channel conductance gds1 for M1 in triode. The flicker noise is equation 24, KF ID / (Cox L^2 f), with KF fitted to a .noise run of each device alone at its operating point at tt_27 and 20 mV.

| coefficient | value |
|---|---|
| k2 = gds1 / gm1 | 28.1 |
| k3 | 0 |
| k4 = 1 / gm1 | 0.514 GV/A |
| k5 = 1 / gm1 | 0.514 GV/A |

| device | ID (pA) | gm (nS) | eq. 23 (A2/Hz) | .noise floor (A2/Hz) | ratio | KF (fitted) |
|---|---|---|---|---|---|---|
| M1 | 1.12e+03 | 1.94 | 9.04e-28 | 9.24e-28 | 0.98 | 4.98e-29 |
| M2 | 450 | 11.1 | 1.44e-28 | 1.18e-28 | 1.22 | 7.73e-30 |
| M4 | 675 | 19.2 | 2.16e-28 | 2.16e-28 | 1.00 | 1.21e-30 |
| M5 | 450 | 12.8 | 1.44e-28 | 1.44e-28 | 1.00 | 1.62e-30 |

| device | flicker at 1 Hz (uV/rtHz) | thermal (uV/rtHz) | 0.1 to 10 Hz (uVrms) |
|---|---|---|---|
| M1 | 4.69 | 21.9 | 69.6 |
| M2 | 29.8 | 42.8 | 149 |
| M4 | 7.38 | 10.7 | 37.2 |
| M5 | 3.48 | 8.74 | 28.5 |

Both halves give 171 uVrms from 0.1 to 10 Hz (hand), against 500 uVrms of the specification, and `.noise` of the core gives 173 uVrms. M2 is the largest contributor.

## Offset of the replica path

Each pair is the difference of two devices, with one-device sigmas of delvto_mm / sqrt(W L) and factuo_mm / sqrt(W L) from the kit's mismatch file. A current error is turned into volts by the device's own gm / ID. The sensitivity refers a pair to the VSD1 error: the servo devices by their gm over the input pair's gm, M5 by gm / ID of M5 over that of M2. M1G and M4G move IB of every half alike, so VSD1 does not see them to first order. The servo OTA is not simulated here, so its terms rest on its planned sizes and on currents of 2 nA tail and 0.5 nA fold. The kit's dw and dl (3 nm a segment) move no current here by more than 0.1 % and are left out.

| pair | sigma of the pair (mV) | sensitivity | VSD1 error, one sigma (mV) |
|---|---|---|---|
| servo input pair MS1A/MS1B | 0.175 | 1.00 | 0.175 |
| servo folding sources MS3A/MS3B | 0.159 | 0.75 | 0.119 |
| servo mirror MS5A/MS5B | 0.248 | 0.49 | 0.121 |
| M2G against M2A/M2B | 0.201 | 1.00 | 0.201 |
| M5G against M5A/M5B | 0.175 | 1.15 | 0.201 |
| M1G against M1A/M1B | 0.286 | 0.00 | 0.000 |
| M4G against M5A/M5B | 0.143 | 0.00 | 0.000 |

The root-sum-square is 0.375 mV against the budget of 0.4 mV. The largest of 40 samples is expected at 2.43 sigma, 0.91 mV. At VTUNE = 10 mV one sigma moves gm by 3.7 % against the 3 % of gm_spread_10mV.

The gm ratio window of each corner is the VSD1 error that moves that corner's own ratio onto 6 or 4. The spend is the systematic error of the core at 10 mV plus 0.5 mV allowed for the servo plus 3 sigma.

| corner | gm ratio | window low (mV) | window high (mV) | systematic (mV) | spend (mV) | margin (mV) |
|---|---|---|---|---|---|---|
| tt_27 | 4.951 | -2.09 | +3.16 | +0.162 | 1.79 | +0.31 |
| tt_0 | 4.967 | -2.06 | +3.22 | +0.131 | 1.76 | +0.31 |
| tt_70 | 4.882 | -2.23 | +2.92 | +0.367 | 1.99 | +0.23 |
| ss_27 | 4.950 | -2.10 | +3.16 | +0.144 | 1.77 | +0.33 |
| ss_0 | not solved |  |  |  |  |  |
| ss_70 | 4.888 | -2.21 | +2.94 | +0.296 | 1.92 | +0.29 |
| ff_27 | 4.902 | -2.19 | +2.99 | +0.404 | 2.03 | +0.16 |
| ff_0 | not solved |  |  |  |  |  |
| ff_70 | 4.486 | -2.97 | +1.57 | +1.835 | 3.46 | -1.89 |
| sf_27 | 4.954 | -2.09 | +3.17 | +0.182 | 1.81 | +0.28 |
| sf_0 | 4.967 | -2.06 | +3.21 | +0.139 | 1.76 | +0.30 |
| sf_70 | 4.841 | -2.30 | +2.78 | +0.551 | 2.18 | +0.13 |
| fs_27 | 4.952 | -2.09 | +3.16 | +0.153 | 1.78 | +0.31 |
| fs_0 | not solved |  |  |  |  |  |
| fs_70 | 4.892 | -2.21 | +2.95 | +0.306 | 1.93 | +0.27 |

The narrowest window is at ff_70, 1.57 mV. The 40-sample run of the core (mos_tt_mismatch, seeds 20261222 to 20261261) holds only M1 to M5, so it is compared with the M2 and M5 terms: 0.285 mV by hand against 0.210 mV, with a largest sample of 0.701 mV.

## VB, VC and the enable path

IB is lowest at ss_70 and VTUNE = 10 mV, 187 pA, so M4G carries 280 pA. VB sits at 0.301 V with 18.01 pF of gate (M4G, M5G, M5A and M5B, no wiring) on a conductance of 6.69 nS, so tau = 2.69 ms. Settling to within 1 mV takes about 15.4 ms from vss without a boost and 9.2 ms from 30 mV below, where the boost leaves it. Sharing VB with a second gm_triode adds the gates of its M5A and M5B.

VC settles at 2.720 V at tt_27 and 20 mV. Its three M2 gates need 2.88 pC sunk to vss to come down from vdd after power-down, and 26.40 pC from vdd to come back up from vss. With the servo driving VC with at most its 2 nA tail current this takes 1.44 ms and 13.2 ms.

The enable inverter (4 x 0.3/10 um a side) draws 248 nA at its crossover at ff_0 in a DC sweep and 407 nA at a 1 us edge with no load, against the 0.5 uA given to the enable path.

## Headroom of M2B at the output's peak

At ss_0, VTUNE = 50 mV and the output at 2.15 V, M3B carries 954 pA with its source 2.15 V above its body. The model gives VGS3B = 0.924 V, which leaves M2B 176 mV (hand) against the 138 mV that it needs.
The core deck has no operating point at ss_0 (ngspice finds no operating point of the core deck at ss_0; its stepping does not end). Among the corners it solves, M2B has least, 217 mV, at ss_27, where the same calculation gives 216 mV.

## Sizes

W and L are the whole device. A device of more than one segment is built as series segments, or as parallel strings of them, each segment its own kit device.

| device | model | W (um) | L (um) | built as | area (um2) | role |
|---|---|---|---|---|---|---|
| M1A | sg13_hv_pmos | 1.2 | 520 | 52 x 1.2/10 | 624 | input, triode |
| M1B | sg13_hv_pmos | 1.2 | 520 | 52 x 1.2/10 | 624 | input, triode |
| M1G | sg13_hv_pmos | 1.2 | 520 | 52 x 1.2/10 | 624 | replica of M1 |
| M2A | sg13_hv_pmos | 10 | 100 | 10 x 10/10 | 1000 | drain regulation |
| M2B | sg13_hv_pmos | 10 | 100 | 10 x 10/10 | 1000 | drain regulation |
| M2G | sg13_hv_pmos | 10 | 100 | 10 x 10/10 | 1000 | replica of M2 |
| M3A | sg13_hv_nmos | 40 | 2.4 | 40/2.4, 4 fingers | 96 | local loop |
| M3B | sg13_hv_nmos | 40 | 2.4 | 40/2.4, 4 fingers | 96 | local loop, output |
| M3G | sg13_hv_nmos | 40 | 2.4 | 40/2.4, 4 fingers | 96 | replica of M3 |
| M4A | sg13_hv_nmos | 40 | 40 | 4 strings of 4 x 10/10 | 1600 | output mirror, diode |
| M4B | sg13_hv_nmos | 40 | 40 | 4 strings of 4 x 10/10 | 1600 | output mirror |
| M4G | sg13_hv_nmos | 60 | 80 | 6 strings of 8 x 10/10 | 4800 | VB diode, B = 1.5 units of M5G |
| M5A | sg13_hv_nmos | 40 | 80 | 4 strings of 8 x 10/10 | 3200 | IB sink |
| M5B | sg13_hv_nmos | 40 | 80 | 4 strings of 8 x 10/10 | 3200 | IB sink |
| M5G | sg13_hv_nmos | 40 | 80 | 4 strings of 8 x 10/10 | 3200 | IB sink of the replica |
| MS1A | sg13_hv_nmos | 40 | 80 | 4 strings of 8 x 10/10 | 3200 | servo input |
| MS1B | sg13_hv_nmos | 40 | 80 | 4 strings of 8 x 10/10 | 3200 | servo input |
| MS2 | sg13_hv_nmos | 10 | 40 | 4 x 10/10 | 400 | servo tail |
| MS3A | sg13_hv_pmos | 4 | 400 | 40 x 4/10 | 1600 | servo folding source |
| MS3B | sg13_hv_pmos | 4 | 400 | 40 x 4/10 | 1600 | servo folding source |
| MS4A | sg13_hv_pmos | 10 | 20 | 2 x 10/10 | 200 | servo cascode |
| MS4B | sg13_hv_pmos | 10 | 20 | 2 x 10/10 | 200 | servo cascode |
| MS5A | sg13_hv_nmos | 10 | 160 | 16 x 10/10 | 1600 | servo mirror |
| MS5B | sg13_hv_nmos | 10 | 160 | 16 x 10/10 | 1600 | servo mirror |
| ME1 | sg13_hv_pmos | 0.3 | 40 | 4 x 0.3/10 | 12 | enable inverter |
| ME2 | sg13_hv_nmos | 0.3 | 40 | 4 x 0.3/10 | 12 | enable inverter |

The power-down switches, the leaker into the VB diode and the boost are sized with the start-up bench and are not part of this report.

## Cross-checks

| figure | hand | second method | ratio | bound |  |
|---|---|---|---|---|---|
| gm at 20 mV, tt_27 | beta1 x VSD1 = 1.96 nA/V | core gm = 1.95 nA/V | 1.003 | 0.90 to 1.10 | agrees |
| vdd_gm current at 50 mV, tt_27 | 2 x ID1 = 5.39 nA | core = 5.39 nA | 1.000 | 0.95 to 1.05 | agrees |
| input noise 0.1 to 10 Hz, tt_27 | 171 uVrms | core .noise = 173 uVrms | 0.988 | 0.70 to 1.40 | agrees |
| VSD1A error, M2 and M5 terms, tt_27 | 0.285 mV one sigma | 40 samples = 0.21 mV | 1.354 | 0.60 to 1.60 | agrees |
| VB time constant, ss_70 | C / g = 2.69 ms | 1 % step = 2.68 ms | 1.004 | 0.75 to 1.25 | agrees |
| charge of VC from vss, tt_27 | 3 W L Cox (VS2 - VT) = 39.1 pC | ramp = 26.4 pC | 1.481 | 0.70 to 1.50 | agrees |
| enable crossover, ff_0 | DC sweep = 248 nA | 10 ms ramp = 249 nA | 0.999 | 0.90 to 1.10 | agrees |
