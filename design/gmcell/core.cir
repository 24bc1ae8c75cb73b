* gmcell transconductor core with bench sources for VC and IB
* Not a cell of the block. The source vtune holds the drain of the replica M1G at
* VSD = VTUNE, as the servo would, and the diode-connected M2G on it carries IB
* through M5G, so VC = VD1G - VSG2G. IB is a current-controlled copy of
* ID1G / (1 + B) into the diode M5D. The subcircuits m1 to m5 and the parameter
* ib_share come from the sizes file that design/gmcell/hand.py writes beside the
* run deck.

vddgm vdd_gm 0 3.3
vddb vdd_bias 0 3.3
vagnd vagnd 0 2.2
vinp vinp 0 2.2
vinn vinn 0 2.2
vout iout 0 2.2
vtune tune 0 3.28

* TRANSCONDUCTOR
xm1a d1a vinp vdd_gm vdd_gm m1
xm1b d1b vinn vdd_gm vdd_gm m1
xm2a g3a vc d1a vdd_gm m2
xm2b g3b vc d1b vdd_gm m2
xm3a d1a g3a s3a 0 m3
xm3b d1b g3b iout 0 m3
xm4a s3a s3a 0 0 m4
xm4b iout s3a 0 0 m4
xm5a g3a vb 0 0 m5
xm5b g3b vb 0 0 m5

* REPLICA WITH BENCH SOURCES
vsense vdd_bias s1g 0
xm1g tune vagnd s1g vdd_bias m1
xm2g vc vc tune vdd_bias m2
xm5g vc vb 0 0 m5
fbias vdd_bias vb vsense {ib_share}
xm5d vb vb 0 0 m5

.nodeset v(d1a)=3.28 v(d1b)=3.28
