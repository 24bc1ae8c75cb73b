* Stand-in for gmcell in tests of benches/gm.sp. gm is kgm * VTUNE exactly, the supply
* currents are kdd * VTUNE and kbias * VTUNE, and the drain of the replica sits at
* VSD = vsd0 + vsdk * VTUNE, so that every figure of the bench has a known value.
.param kgm=1e-7 kdd=1e-7 kbias=2e-7 vsd0=0 vsdk=1

.subckt gmcell vinp vinn iout vagnd vtune en enb vc vb vdd_gm vdd_bias vss
xtriode vinp vinn iout vtune vdd_gm vss standin_triode
xbias vtune vdd_bias vss standin_bias
.ends gmcell

.subckt standin_triode vinp vinn iout vtune vdd_gm vss
bout vss iout i = {kgm} * (v(vdd_gm) - v(vtune)) * (v(vinp) - v(vinn))
bdd vdd_gm vss i = {kdd} * (v(vdd_gm) - v(vtune))
bd1a d1a vss v = v(vtune)
rd1a d1a vss 1g
.ends standin_triode

.subckt standin_bias vtune vdd_bias vss
bbias vdd_bias vss i = {kbias} * (v(vdd_bias) - v(vtune))
bd1g d1g vss v = v(vdd_bias) - {vsd0} - {vsdk} * (v(vdd_bias) - v(vtune))
rd1g d1g vss 1g
.ends standin_bias
