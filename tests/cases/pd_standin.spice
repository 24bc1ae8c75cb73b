* Stand-in for gmcell in tests of benches/pd.sp. The supplies draw i0gm and i0bias, plus the shunt
* current of node held, which an F source mirrors into vdd_gm with gain kshunt, plus the shunts
* of the two supply nodes. The current of vdd_gm has no value above tmax. Node weak hangs from
* vdd_gm on rweak, so that shunts pull it down.
.param i0gm=10p i0bias=20p kshunt=1 tmax=200 rweak=1e22

.subckt gmcell vinp vinn iout vagnd vtune en enb vc vb vdd_gm vdd_bias vss
bgm vdd_gm vss i = {i0gm} + 1e-20 * sqrt({tmax} - temper)
bbias vdd_bias vss i = {i0bias}
eheld heldx vss vdd_gm vss 0.5
vsense heldx held 0
fheld vdd_gm vss vsense {kshunt}
rweak vdd_gm weak {rweak}
.ends gmcell
