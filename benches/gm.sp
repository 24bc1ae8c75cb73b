* gm bench of gmcell: DC operating points at VTUNE = 10, 20 and 50 mV
.param agnd=2.05

* KLU finds the operating point at every corner. With the default solver it takes minutes at
* ss_0, nearly all of it in the factorisation.
.option klu

* SUPPLIES, EACH WITH ITS OWN SOURCE
vgm vdd_gm 0 {vdd}
vbias vdd_bias 0 {vdd}
vref vdd_ref 0 {vdd}
vag vagnd 0 {agnd}
ven en 0 {vdd}

* STATES OF ONE DC SWEEP
* One sweep visits every point, so that only its first point needs a full operating point
* search. States 0 to 2 are VTUNE = 10 mV with vinp at -5, 0 and +5 mV from vagnd, 3 to 5 are
* 20 mV from +5 back to -5 mV, and 6 to 8 are 50 mV.
vstate state 0 0
bvinp vinp 0 v = {agnd} + pwl(v(state), 0,-5m, 1,0, 2,5m, 3,5m, 4,0, 5,-5m, 6,-5m, 7,0, 8,5m)
bvtune vtune 0 v = {vdd} - pwl(v(state), 0,10m, 2,10m, 3,20m, 5,20m, 6,50m, 8,50m)
vinn vinn 0 {agnd}
vout iout 0 {agnd}

xdut vinp vinn iout vagnd vtune en enb vc vb vdd_gm vdd_bias 0 gmcell

.nodeset v(vc)=2.72 v(vb)=0.37 v(xdut.xbias.d1g)=3.28 v(xdut.xbias.g3g)=0.77
+ v(xdut.xbias.tail)=2.32 v(xdut.xbias.pa)=2.61 v(xdut.xbias.pb)=2.61 v(xdut.xbias.na)=0.47
+ v(xdut.xtriode.d1a)=3.28 v(xdut.xtriode.d1b)=3.28 v(xdut.xtriode.g3a)=0.76 v(xdut.xtriode.g3b)=0.76
+ v(xdut.xtriode.s3a)=0.36

* REFERENCE CHAINS
* 52 segments of sg13_hv_pmos 1.2 um x 10 um each, written here and never taken from the
* generator. After the sweep, chain M is set to the probed VSD and VSG of M1A at 20 mV and its
* gate is stepped by 2 mV, so its slope is beta1 * VSD1. Chains G10, G20 and G50 are set to the
* bias of M1G at each VTUNE and give its current. Each chain has its own supply source, and
* plain sources, so that nothing of the cell's solution enters theirs. The chains start with no
* drain voltage, so a probe that fails leaves M1G reading dead.
vrm vdd_ref refsm 0
vrg10 vdd_ref refsg10 0
vrg20 vdd_ref refsg20 0
vrg50 vdd_ref refsg50 0
vcmg refgm 0 {agnd}
vcmd refdm 0 {vdd}
vcg10 refdg10 0 {vdd}
vcg20 refdg20 0 {vdd}
vcg50 refdg50 0 {vdd}
xrefm_1 refm_n1 refgm refsm refsm sg13_hv_pmos w=1.2u l=10u ng=1
xrefm_2 refm_n2 refgm refm_n1 refsm sg13_hv_pmos w=1.2u l=10u ng=1
xrefm_3 refm_n3 refgm refm_n2 refsm sg13_hv_pmos w=1.2u l=10u ng=1
xrefm_4 refm_n4 refgm refm_n3 refsm sg13_hv_pmos w=1.2u l=10u ng=1
xrefm_5 refm_n5 refgm refm_n4 refsm sg13_hv_pmos w=1.2u l=10u ng=1
xrefm_6 refm_n6 refgm refm_n5 refsm sg13_hv_pmos w=1.2u l=10u ng=1
xrefm_7 refm_n7 refgm refm_n6 refsm sg13_hv_pmos w=1.2u l=10u ng=1
xrefm_8 refm_n8 refgm refm_n7 refsm sg13_hv_pmos w=1.2u l=10u ng=1
xrefm_9 refm_n9 refgm refm_n8 refsm sg13_hv_pmos w=1.2u l=10u ng=1
xrefm_10 refm_n10 refgm refm_n9 refsm sg13_hv_pmos w=1.2u l=10u ng=1
xrefm_11 refm_n11 refgm refm_n10 refsm sg13_hv_pmos w=1.2u l=10u ng=1
xrefm_12 refm_n12 refgm refm_n11 refsm sg13_hv_pmos w=1.2u l=10u ng=1
xrefm_13 refm_n13 refgm refm_n12 refsm sg13_hv_pmos w=1.2u l=10u ng=1
xrefm_14 refm_n14 refgm refm_n13 refsm sg13_hv_pmos w=1.2u l=10u ng=1
xrefm_15 refm_n15 refgm refm_n14 refsm sg13_hv_pmos w=1.2u l=10u ng=1
xrefm_16 refm_n16 refgm refm_n15 refsm sg13_hv_pmos w=1.2u l=10u ng=1
xrefm_17 refm_n17 refgm refm_n16 refsm sg13_hv_pmos w=1.2u l=10u ng=1
xrefm_18 refm_n18 refgm refm_n17 refsm sg13_hv_pmos w=1.2u l=10u ng=1
xrefm_19 refm_n19 refgm refm_n18 refsm sg13_hv_pmos w=1.2u l=10u ng=1
xrefm_20 refm_n20 refgm refm_n19 refsm sg13_hv_pmos w=1.2u l=10u ng=1
xrefm_21 refm_n21 refgm refm_n20 refsm sg13_hv_pmos w=1.2u l=10u ng=1
xrefm_22 refm_n22 refgm refm_n21 refsm sg13_hv_pmos w=1.2u l=10u ng=1
xrefm_23 refm_n23 refgm refm_n22 refsm sg13_hv_pmos w=1.2u l=10u ng=1
xrefm_24 refm_n24 refgm refm_n23 refsm sg13_hv_pmos w=1.2u l=10u ng=1
xrefm_25 refm_n25 refgm refm_n24 refsm sg13_hv_pmos w=1.2u l=10u ng=1
xrefm_26 refm_n26 refgm refm_n25 refsm sg13_hv_pmos w=1.2u l=10u ng=1
xrefm_27 refm_n27 refgm refm_n26 refsm sg13_hv_pmos w=1.2u l=10u ng=1
xrefm_28 refm_n28 refgm refm_n27 refsm sg13_hv_pmos w=1.2u l=10u ng=1
xrefm_29 refm_n29 refgm refm_n28 refsm sg13_hv_pmos w=1.2u l=10u ng=1
xrefm_30 refm_n30 refgm refm_n29 refsm sg13_hv_pmos w=1.2u l=10u ng=1
xrefm_31 refm_n31 refgm refm_n30 refsm sg13_hv_pmos w=1.2u l=10u ng=1
xrefm_32 refm_n32 refgm refm_n31 refsm sg13_hv_pmos w=1.2u l=10u ng=1
xrefm_33 refm_n33 refgm refm_n32 refsm sg13_hv_pmos w=1.2u l=10u ng=1
xrefm_34 refm_n34 refgm refm_n33 refsm sg13_hv_pmos w=1.2u l=10u ng=1
xrefm_35 refm_n35 refgm refm_n34 refsm sg13_hv_pmos w=1.2u l=10u ng=1
xrefm_36 refm_n36 refgm refm_n35 refsm sg13_hv_pmos w=1.2u l=10u ng=1
xrefm_37 refm_n37 refgm refm_n36 refsm sg13_hv_pmos w=1.2u l=10u ng=1
xrefm_38 refm_n38 refgm refm_n37 refsm sg13_hv_pmos w=1.2u l=10u ng=1
xrefm_39 refm_n39 refgm refm_n38 refsm sg13_hv_pmos w=1.2u l=10u ng=1
xrefm_40 refm_n40 refgm refm_n39 refsm sg13_hv_pmos w=1.2u l=10u ng=1
xrefm_41 refm_n41 refgm refm_n40 refsm sg13_hv_pmos w=1.2u l=10u ng=1
xrefm_42 refm_n42 refgm refm_n41 refsm sg13_hv_pmos w=1.2u l=10u ng=1
xrefm_43 refm_n43 refgm refm_n42 refsm sg13_hv_pmos w=1.2u l=10u ng=1
xrefm_44 refm_n44 refgm refm_n43 refsm sg13_hv_pmos w=1.2u l=10u ng=1
xrefm_45 refm_n45 refgm refm_n44 refsm sg13_hv_pmos w=1.2u l=10u ng=1
xrefm_46 refm_n46 refgm refm_n45 refsm sg13_hv_pmos w=1.2u l=10u ng=1
xrefm_47 refm_n47 refgm refm_n46 refsm sg13_hv_pmos w=1.2u l=10u ng=1
xrefm_48 refm_n48 refgm refm_n47 refsm sg13_hv_pmos w=1.2u l=10u ng=1
xrefm_49 refm_n49 refgm refm_n48 refsm sg13_hv_pmos w=1.2u l=10u ng=1
xrefm_50 refm_n50 refgm refm_n49 refsm sg13_hv_pmos w=1.2u l=10u ng=1
xrefm_51 refm_n51 refgm refm_n50 refsm sg13_hv_pmos w=1.2u l=10u ng=1
xrefm_52 refdm refgm refm_n51 refsm sg13_hv_pmos w=1.2u l=10u ng=1
xrefg10_1 refg10_n1 vagnd refsg10 refsg10 sg13_hv_pmos w=1.2u l=10u ng=1
xrefg10_2 refg10_n2 vagnd refg10_n1 refsg10 sg13_hv_pmos w=1.2u l=10u ng=1
xrefg10_3 refg10_n3 vagnd refg10_n2 refsg10 sg13_hv_pmos w=1.2u l=10u ng=1
xrefg10_4 refg10_n4 vagnd refg10_n3 refsg10 sg13_hv_pmos w=1.2u l=10u ng=1
xrefg10_5 refg10_n5 vagnd refg10_n4 refsg10 sg13_hv_pmos w=1.2u l=10u ng=1
xrefg10_6 refg10_n6 vagnd refg10_n5 refsg10 sg13_hv_pmos w=1.2u l=10u ng=1
xrefg10_7 refg10_n7 vagnd refg10_n6 refsg10 sg13_hv_pmos w=1.2u l=10u ng=1
xrefg10_8 refg10_n8 vagnd refg10_n7 refsg10 sg13_hv_pmos w=1.2u l=10u ng=1
xrefg10_9 refg10_n9 vagnd refg10_n8 refsg10 sg13_hv_pmos w=1.2u l=10u ng=1
xrefg10_10 refg10_n10 vagnd refg10_n9 refsg10 sg13_hv_pmos w=1.2u l=10u ng=1
xrefg10_11 refg10_n11 vagnd refg10_n10 refsg10 sg13_hv_pmos w=1.2u l=10u ng=1
xrefg10_12 refg10_n12 vagnd refg10_n11 refsg10 sg13_hv_pmos w=1.2u l=10u ng=1
xrefg10_13 refg10_n13 vagnd refg10_n12 refsg10 sg13_hv_pmos w=1.2u l=10u ng=1
xrefg10_14 refg10_n14 vagnd refg10_n13 refsg10 sg13_hv_pmos w=1.2u l=10u ng=1
xrefg10_15 refg10_n15 vagnd refg10_n14 refsg10 sg13_hv_pmos w=1.2u l=10u ng=1
xrefg10_16 refg10_n16 vagnd refg10_n15 refsg10 sg13_hv_pmos w=1.2u l=10u ng=1
xrefg10_17 refg10_n17 vagnd refg10_n16 refsg10 sg13_hv_pmos w=1.2u l=10u ng=1
xrefg10_18 refg10_n18 vagnd refg10_n17 refsg10 sg13_hv_pmos w=1.2u l=10u ng=1
xrefg10_19 refg10_n19 vagnd refg10_n18 refsg10 sg13_hv_pmos w=1.2u l=10u ng=1
xrefg10_20 refg10_n20 vagnd refg10_n19 refsg10 sg13_hv_pmos w=1.2u l=10u ng=1
xrefg10_21 refg10_n21 vagnd refg10_n20 refsg10 sg13_hv_pmos w=1.2u l=10u ng=1
xrefg10_22 refg10_n22 vagnd refg10_n21 refsg10 sg13_hv_pmos w=1.2u l=10u ng=1
xrefg10_23 refg10_n23 vagnd refg10_n22 refsg10 sg13_hv_pmos w=1.2u l=10u ng=1
xrefg10_24 refg10_n24 vagnd refg10_n23 refsg10 sg13_hv_pmos w=1.2u l=10u ng=1
xrefg10_25 refg10_n25 vagnd refg10_n24 refsg10 sg13_hv_pmos w=1.2u l=10u ng=1
xrefg10_26 refg10_n26 vagnd refg10_n25 refsg10 sg13_hv_pmos w=1.2u l=10u ng=1
xrefg10_27 refg10_n27 vagnd refg10_n26 refsg10 sg13_hv_pmos w=1.2u l=10u ng=1
xrefg10_28 refg10_n28 vagnd refg10_n27 refsg10 sg13_hv_pmos w=1.2u l=10u ng=1
xrefg10_29 refg10_n29 vagnd refg10_n28 refsg10 sg13_hv_pmos w=1.2u l=10u ng=1
xrefg10_30 refg10_n30 vagnd refg10_n29 refsg10 sg13_hv_pmos w=1.2u l=10u ng=1
xrefg10_31 refg10_n31 vagnd refg10_n30 refsg10 sg13_hv_pmos w=1.2u l=10u ng=1
xrefg10_32 refg10_n32 vagnd refg10_n31 refsg10 sg13_hv_pmos w=1.2u l=10u ng=1
xrefg10_33 refg10_n33 vagnd refg10_n32 refsg10 sg13_hv_pmos w=1.2u l=10u ng=1
xrefg10_34 refg10_n34 vagnd refg10_n33 refsg10 sg13_hv_pmos w=1.2u l=10u ng=1
xrefg10_35 refg10_n35 vagnd refg10_n34 refsg10 sg13_hv_pmos w=1.2u l=10u ng=1
xrefg10_36 refg10_n36 vagnd refg10_n35 refsg10 sg13_hv_pmos w=1.2u l=10u ng=1
xrefg10_37 refg10_n37 vagnd refg10_n36 refsg10 sg13_hv_pmos w=1.2u l=10u ng=1
xrefg10_38 refg10_n38 vagnd refg10_n37 refsg10 sg13_hv_pmos w=1.2u l=10u ng=1
xrefg10_39 refg10_n39 vagnd refg10_n38 refsg10 sg13_hv_pmos w=1.2u l=10u ng=1
xrefg10_40 refg10_n40 vagnd refg10_n39 refsg10 sg13_hv_pmos w=1.2u l=10u ng=1
xrefg10_41 refg10_n41 vagnd refg10_n40 refsg10 sg13_hv_pmos w=1.2u l=10u ng=1
xrefg10_42 refg10_n42 vagnd refg10_n41 refsg10 sg13_hv_pmos w=1.2u l=10u ng=1
xrefg10_43 refg10_n43 vagnd refg10_n42 refsg10 sg13_hv_pmos w=1.2u l=10u ng=1
xrefg10_44 refg10_n44 vagnd refg10_n43 refsg10 sg13_hv_pmos w=1.2u l=10u ng=1
xrefg10_45 refg10_n45 vagnd refg10_n44 refsg10 sg13_hv_pmos w=1.2u l=10u ng=1
xrefg10_46 refg10_n46 vagnd refg10_n45 refsg10 sg13_hv_pmos w=1.2u l=10u ng=1
xrefg10_47 refg10_n47 vagnd refg10_n46 refsg10 sg13_hv_pmos w=1.2u l=10u ng=1
xrefg10_48 refg10_n48 vagnd refg10_n47 refsg10 sg13_hv_pmos w=1.2u l=10u ng=1
xrefg10_49 refg10_n49 vagnd refg10_n48 refsg10 sg13_hv_pmos w=1.2u l=10u ng=1
xrefg10_50 refg10_n50 vagnd refg10_n49 refsg10 sg13_hv_pmos w=1.2u l=10u ng=1
xrefg10_51 refg10_n51 vagnd refg10_n50 refsg10 sg13_hv_pmos w=1.2u l=10u ng=1
xrefg10_52 refdg10 vagnd refg10_n51 refsg10 sg13_hv_pmos w=1.2u l=10u ng=1
xrefg20_1 refg20_n1 vagnd refsg20 refsg20 sg13_hv_pmos w=1.2u l=10u ng=1
xrefg20_2 refg20_n2 vagnd refg20_n1 refsg20 sg13_hv_pmos w=1.2u l=10u ng=1
xrefg20_3 refg20_n3 vagnd refg20_n2 refsg20 sg13_hv_pmos w=1.2u l=10u ng=1
xrefg20_4 refg20_n4 vagnd refg20_n3 refsg20 sg13_hv_pmos w=1.2u l=10u ng=1
xrefg20_5 refg20_n5 vagnd refg20_n4 refsg20 sg13_hv_pmos w=1.2u l=10u ng=1
xrefg20_6 refg20_n6 vagnd refg20_n5 refsg20 sg13_hv_pmos w=1.2u l=10u ng=1
xrefg20_7 refg20_n7 vagnd refg20_n6 refsg20 sg13_hv_pmos w=1.2u l=10u ng=1
xrefg20_8 refg20_n8 vagnd refg20_n7 refsg20 sg13_hv_pmos w=1.2u l=10u ng=1
xrefg20_9 refg20_n9 vagnd refg20_n8 refsg20 sg13_hv_pmos w=1.2u l=10u ng=1
xrefg20_10 refg20_n10 vagnd refg20_n9 refsg20 sg13_hv_pmos w=1.2u l=10u ng=1
xrefg20_11 refg20_n11 vagnd refg20_n10 refsg20 sg13_hv_pmos w=1.2u l=10u ng=1
xrefg20_12 refg20_n12 vagnd refg20_n11 refsg20 sg13_hv_pmos w=1.2u l=10u ng=1
xrefg20_13 refg20_n13 vagnd refg20_n12 refsg20 sg13_hv_pmos w=1.2u l=10u ng=1
xrefg20_14 refg20_n14 vagnd refg20_n13 refsg20 sg13_hv_pmos w=1.2u l=10u ng=1
xrefg20_15 refg20_n15 vagnd refg20_n14 refsg20 sg13_hv_pmos w=1.2u l=10u ng=1
xrefg20_16 refg20_n16 vagnd refg20_n15 refsg20 sg13_hv_pmos w=1.2u l=10u ng=1
xrefg20_17 refg20_n17 vagnd refg20_n16 refsg20 sg13_hv_pmos w=1.2u l=10u ng=1
xrefg20_18 refg20_n18 vagnd refg20_n17 refsg20 sg13_hv_pmos w=1.2u l=10u ng=1
xrefg20_19 refg20_n19 vagnd refg20_n18 refsg20 sg13_hv_pmos w=1.2u l=10u ng=1
xrefg20_20 refg20_n20 vagnd refg20_n19 refsg20 sg13_hv_pmos w=1.2u l=10u ng=1
xrefg20_21 refg20_n21 vagnd refg20_n20 refsg20 sg13_hv_pmos w=1.2u l=10u ng=1
xrefg20_22 refg20_n22 vagnd refg20_n21 refsg20 sg13_hv_pmos w=1.2u l=10u ng=1
xrefg20_23 refg20_n23 vagnd refg20_n22 refsg20 sg13_hv_pmos w=1.2u l=10u ng=1
xrefg20_24 refg20_n24 vagnd refg20_n23 refsg20 sg13_hv_pmos w=1.2u l=10u ng=1
xrefg20_25 refg20_n25 vagnd refg20_n24 refsg20 sg13_hv_pmos w=1.2u l=10u ng=1
xrefg20_26 refg20_n26 vagnd refg20_n25 refsg20 sg13_hv_pmos w=1.2u l=10u ng=1
xrefg20_27 refg20_n27 vagnd refg20_n26 refsg20 sg13_hv_pmos w=1.2u l=10u ng=1
xrefg20_28 refg20_n28 vagnd refg20_n27 refsg20 sg13_hv_pmos w=1.2u l=10u ng=1
xrefg20_29 refg20_n29 vagnd refg20_n28 refsg20 sg13_hv_pmos w=1.2u l=10u ng=1
xrefg20_30 refg20_n30 vagnd refg20_n29 refsg20 sg13_hv_pmos w=1.2u l=10u ng=1
xrefg20_31 refg20_n31 vagnd refg20_n30 refsg20 sg13_hv_pmos w=1.2u l=10u ng=1
xrefg20_32 refg20_n32 vagnd refg20_n31 refsg20 sg13_hv_pmos w=1.2u l=10u ng=1
xrefg20_33 refg20_n33 vagnd refg20_n32 refsg20 sg13_hv_pmos w=1.2u l=10u ng=1
xrefg20_34 refg20_n34 vagnd refg20_n33 refsg20 sg13_hv_pmos w=1.2u l=10u ng=1
xrefg20_35 refg20_n35 vagnd refg20_n34 refsg20 sg13_hv_pmos w=1.2u l=10u ng=1
xrefg20_36 refg20_n36 vagnd refg20_n35 refsg20 sg13_hv_pmos w=1.2u l=10u ng=1
xrefg20_37 refg20_n37 vagnd refg20_n36 refsg20 sg13_hv_pmos w=1.2u l=10u ng=1
xrefg20_38 refg20_n38 vagnd refg20_n37 refsg20 sg13_hv_pmos w=1.2u l=10u ng=1
xrefg20_39 refg20_n39 vagnd refg20_n38 refsg20 sg13_hv_pmos w=1.2u l=10u ng=1
xrefg20_40 refg20_n40 vagnd refg20_n39 refsg20 sg13_hv_pmos w=1.2u l=10u ng=1
xrefg20_41 refg20_n41 vagnd refg20_n40 refsg20 sg13_hv_pmos w=1.2u l=10u ng=1
xrefg20_42 refg20_n42 vagnd refg20_n41 refsg20 sg13_hv_pmos w=1.2u l=10u ng=1
xrefg20_43 refg20_n43 vagnd refg20_n42 refsg20 sg13_hv_pmos w=1.2u l=10u ng=1
xrefg20_44 refg20_n44 vagnd refg20_n43 refsg20 sg13_hv_pmos w=1.2u l=10u ng=1
xrefg20_45 refg20_n45 vagnd refg20_n44 refsg20 sg13_hv_pmos w=1.2u l=10u ng=1
xrefg20_46 refg20_n46 vagnd refg20_n45 refsg20 sg13_hv_pmos w=1.2u l=10u ng=1
xrefg20_47 refg20_n47 vagnd refg20_n46 refsg20 sg13_hv_pmos w=1.2u l=10u ng=1
xrefg20_48 refg20_n48 vagnd refg20_n47 refsg20 sg13_hv_pmos w=1.2u l=10u ng=1
xrefg20_49 refg20_n49 vagnd refg20_n48 refsg20 sg13_hv_pmos w=1.2u l=10u ng=1
xrefg20_50 refg20_n50 vagnd refg20_n49 refsg20 sg13_hv_pmos w=1.2u l=10u ng=1
xrefg20_51 refg20_n51 vagnd refg20_n50 refsg20 sg13_hv_pmos w=1.2u l=10u ng=1
xrefg20_52 refdg20 vagnd refg20_n51 refsg20 sg13_hv_pmos w=1.2u l=10u ng=1
xrefg50_1 refg50_n1 vagnd refsg50 refsg50 sg13_hv_pmos w=1.2u l=10u ng=1
xrefg50_2 refg50_n2 vagnd refg50_n1 refsg50 sg13_hv_pmos w=1.2u l=10u ng=1
xrefg50_3 refg50_n3 vagnd refg50_n2 refsg50 sg13_hv_pmos w=1.2u l=10u ng=1
xrefg50_4 refg50_n4 vagnd refg50_n3 refsg50 sg13_hv_pmos w=1.2u l=10u ng=1
xrefg50_5 refg50_n5 vagnd refg50_n4 refsg50 sg13_hv_pmos w=1.2u l=10u ng=1
xrefg50_6 refg50_n6 vagnd refg50_n5 refsg50 sg13_hv_pmos w=1.2u l=10u ng=1
xrefg50_7 refg50_n7 vagnd refg50_n6 refsg50 sg13_hv_pmos w=1.2u l=10u ng=1
xrefg50_8 refg50_n8 vagnd refg50_n7 refsg50 sg13_hv_pmos w=1.2u l=10u ng=1
xrefg50_9 refg50_n9 vagnd refg50_n8 refsg50 sg13_hv_pmos w=1.2u l=10u ng=1
xrefg50_10 refg50_n10 vagnd refg50_n9 refsg50 sg13_hv_pmos w=1.2u l=10u ng=1
xrefg50_11 refg50_n11 vagnd refg50_n10 refsg50 sg13_hv_pmos w=1.2u l=10u ng=1
xrefg50_12 refg50_n12 vagnd refg50_n11 refsg50 sg13_hv_pmos w=1.2u l=10u ng=1
xrefg50_13 refg50_n13 vagnd refg50_n12 refsg50 sg13_hv_pmos w=1.2u l=10u ng=1
xrefg50_14 refg50_n14 vagnd refg50_n13 refsg50 sg13_hv_pmos w=1.2u l=10u ng=1
xrefg50_15 refg50_n15 vagnd refg50_n14 refsg50 sg13_hv_pmos w=1.2u l=10u ng=1
xrefg50_16 refg50_n16 vagnd refg50_n15 refsg50 sg13_hv_pmos w=1.2u l=10u ng=1
xrefg50_17 refg50_n17 vagnd refg50_n16 refsg50 sg13_hv_pmos w=1.2u l=10u ng=1
xrefg50_18 refg50_n18 vagnd refg50_n17 refsg50 sg13_hv_pmos w=1.2u l=10u ng=1
xrefg50_19 refg50_n19 vagnd refg50_n18 refsg50 sg13_hv_pmos w=1.2u l=10u ng=1
xrefg50_20 refg50_n20 vagnd refg50_n19 refsg50 sg13_hv_pmos w=1.2u l=10u ng=1
xrefg50_21 refg50_n21 vagnd refg50_n20 refsg50 sg13_hv_pmos w=1.2u l=10u ng=1
xrefg50_22 refg50_n22 vagnd refg50_n21 refsg50 sg13_hv_pmos w=1.2u l=10u ng=1
xrefg50_23 refg50_n23 vagnd refg50_n22 refsg50 sg13_hv_pmos w=1.2u l=10u ng=1
xrefg50_24 refg50_n24 vagnd refg50_n23 refsg50 sg13_hv_pmos w=1.2u l=10u ng=1
xrefg50_25 refg50_n25 vagnd refg50_n24 refsg50 sg13_hv_pmos w=1.2u l=10u ng=1
xrefg50_26 refg50_n26 vagnd refg50_n25 refsg50 sg13_hv_pmos w=1.2u l=10u ng=1
xrefg50_27 refg50_n27 vagnd refg50_n26 refsg50 sg13_hv_pmos w=1.2u l=10u ng=1
xrefg50_28 refg50_n28 vagnd refg50_n27 refsg50 sg13_hv_pmos w=1.2u l=10u ng=1
xrefg50_29 refg50_n29 vagnd refg50_n28 refsg50 sg13_hv_pmos w=1.2u l=10u ng=1
xrefg50_30 refg50_n30 vagnd refg50_n29 refsg50 sg13_hv_pmos w=1.2u l=10u ng=1
xrefg50_31 refg50_n31 vagnd refg50_n30 refsg50 sg13_hv_pmos w=1.2u l=10u ng=1
xrefg50_32 refg50_n32 vagnd refg50_n31 refsg50 sg13_hv_pmos w=1.2u l=10u ng=1
xrefg50_33 refg50_n33 vagnd refg50_n32 refsg50 sg13_hv_pmos w=1.2u l=10u ng=1
xrefg50_34 refg50_n34 vagnd refg50_n33 refsg50 sg13_hv_pmos w=1.2u l=10u ng=1
xrefg50_35 refg50_n35 vagnd refg50_n34 refsg50 sg13_hv_pmos w=1.2u l=10u ng=1
xrefg50_36 refg50_n36 vagnd refg50_n35 refsg50 sg13_hv_pmos w=1.2u l=10u ng=1
xrefg50_37 refg50_n37 vagnd refg50_n36 refsg50 sg13_hv_pmos w=1.2u l=10u ng=1
xrefg50_38 refg50_n38 vagnd refg50_n37 refsg50 sg13_hv_pmos w=1.2u l=10u ng=1
xrefg50_39 refg50_n39 vagnd refg50_n38 refsg50 sg13_hv_pmos w=1.2u l=10u ng=1
xrefg50_40 refg50_n40 vagnd refg50_n39 refsg50 sg13_hv_pmos w=1.2u l=10u ng=1
xrefg50_41 refg50_n41 vagnd refg50_n40 refsg50 sg13_hv_pmos w=1.2u l=10u ng=1
xrefg50_42 refg50_n42 vagnd refg50_n41 refsg50 sg13_hv_pmos w=1.2u l=10u ng=1
xrefg50_43 refg50_n43 vagnd refg50_n42 refsg50 sg13_hv_pmos w=1.2u l=10u ng=1
xrefg50_44 refg50_n44 vagnd refg50_n43 refsg50 sg13_hv_pmos w=1.2u l=10u ng=1
xrefg50_45 refg50_n45 vagnd refg50_n44 refsg50 sg13_hv_pmos w=1.2u l=10u ng=1
xrefg50_46 refg50_n46 vagnd refg50_n45 refsg50 sg13_hv_pmos w=1.2u l=10u ng=1
xrefg50_47 refg50_n47 vagnd refg50_n46 refsg50 sg13_hv_pmos w=1.2u l=10u ng=1
xrefg50_48 refg50_n48 vagnd refg50_n47 refsg50 sg13_hv_pmos w=1.2u l=10u ng=1
xrefg50_49 refg50_n49 vagnd refg50_n48 refsg50 sg13_hv_pmos w=1.2u l=10u ng=1
xrefg50_50 refg50_n50 vagnd refg50_n49 refsg50 sg13_hv_pmos w=1.2u l=10u ng=1
xrefg50_51 refg50_n51 vagnd refg50_n50 refsg50 sg13_hv_pmos w=1.2u l=10u ng=1
xrefg50_52 refdg50 vagnd refg50_n51 refsg50 sg13_hv_pmos w=1.2u l=10u ng=1

* Inner nodes of the chains start near their final level, because KLU finds the matrix
* singular when they start at zero.
.nodeset v(refm_n1)=3.28 v(refm_n2)=3.28 v(refm_n3)=3.28 v(refm_n4)=3.28 v(refm_n5)=3.28 v(refm_n6)=3.28 v(refm_n7)=3.28 v(refm_n8)=3.28
+ v(refm_n9)=3.28 v(refm_n10)=3.28 v(refm_n11)=3.28 v(refm_n12)=3.28 v(refm_n13)=3.28 v(refm_n14)=3.28 v(refm_n15)=3.28 v(refm_n16)=3.28
+ v(refm_n17)=3.28 v(refm_n18)=3.28 v(refm_n19)=3.28 v(refm_n20)=3.28 v(refm_n21)=3.28 v(refm_n22)=3.28 v(refm_n23)=3.28 v(refm_n24)=3.28
+ v(refm_n25)=3.28 v(refm_n26)=3.28 v(refm_n27)=3.28 v(refm_n28)=3.28 v(refm_n29)=3.28 v(refm_n30)=3.28 v(refm_n31)=3.28 v(refm_n32)=3.28
+ v(refm_n33)=3.28 v(refm_n34)=3.28 v(refm_n35)=3.28 v(refm_n36)=3.28 v(refm_n37)=3.28 v(refm_n38)=3.28 v(refm_n39)=3.28 v(refm_n40)=3.28
+ v(refm_n41)=3.28 v(refm_n42)=3.28 v(refm_n43)=3.28 v(refm_n44)=3.28 v(refm_n45)=3.28 v(refm_n46)=3.28 v(refm_n47)=3.28 v(refm_n48)=3.28
+ v(refm_n49)=3.28 v(refm_n50)=3.28 v(refm_n51)=3.28 v(refg10_n1)=3.28 v(refg10_n2)=3.28 v(refg10_n3)=3.28 v(refg10_n4)=3.28 v(refg10_n5)=3.28
+ v(refg10_n6)=3.28 v(refg10_n7)=3.28 v(refg10_n8)=3.28 v(refg10_n9)=3.28 v(refg10_n10)=3.28 v(refg10_n11)=3.28 v(refg10_n12)=3.28 v(refg10_n13)=3.28
+ v(refg10_n14)=3.28 v(refg10_n15)=3.28 v(refg10_n16)=3.28 v(refg10_n17)=3.28 v(refg10_n18)=3.28 v(refg10_n19)=3.28 v(refg10_n20)=3.28 v(refg10_n21)=3.28
+ v(refg10_n22)=3.28 v(refg10_n23)=3.28 v(refg10_n24)=3.28 v(refg10_n25)=3.28 v(refg10_n26)=3.28 v(refg10_n27)=3.28 v(refg10_n28)=3.28 v(refg10_n29)=3.28
+ v(refg10_n30)=3.28 v(refg10_n31)=3.28 v(refg10_n32)=3.28 v(refg10_n33)=3.28 v(refg10_n34)=3.28 v(refg10_n35)=3.28 v(refg10_n36)=3.28 v(refg10_n37)=3.28
+ v(refg10_n38)=3.28 v(refg10_n39)=3.28 v(refg10_n40)=3.28 v(refg10_n41)=3.28 v(refg10_n42)=3.28 v(refg10_n43)=3.28 v(refg10_n44)=3.28 v(refg10_n45)=3.28
+ v(refg10_n46)=3.28 v(refg10_n47)=3.28 v(refg10_n48)=3.28 v(refg10_n49)=3.28 v(refg10_n50)=3.28 v(refg10_n51)=3.28 v(refg20_n1)=3.28 v(refg20_n2)=3.28
+ v(refg20_n3)=3.28 v(refg20_n4)=3.28 v(refg20_n5)=3.28 v(refg20_n6)=3.28 v(refg20_n7)=3.28 v(refg20_n8)=3.28 v(refg20_n9)=3.28 v(refg20_n10)=3.28
+ v(refg20_n11)=3.28 v(refg20_n12)=3.28 v(refg20_n13)=3.28 v(refg20_n14)=3.28 v(refg20_n15)=3.28 v(refg20_n16)=3.28 v(refg20_n17)=3.28 v(refg20_n18)=3.28
+ v(refg20_n19)=3.28 v(refg20_n20)=3.28 v(refg20_n21)=3.28 v(refg20_n22)=3.28 v(refg20_n23)=3.28 v(refg20_n24)=3.28 v(refg20_n25)=3.28 v(refg20_n26)=3.28
+ v(refg20_n27)=3.28 v(refg20_n28)=3.28 v(refg20_n29)=3.28 v(refg20_n30)=3.28 v(refg20_n31)=3.28 v(refg20_n32)=3.28 v(refg20_n33)=3.28 v(refg20_n34)=3.28
+ v(refg20_n35)=3.28 v(refg20_n36)=3.28 v(refg20_n37)=3.28 v(refg20_n38)=3.28 v(refg20_n39)=3.28 v(refg20_n40)=3.28 v(refg20_n41)=3.28 v(refg20_n42)=3.28
+ v(refg20_n43)=3.28 v(refg20_n44)=3.28 v(refg20_n45)=3.28 v(refg20_n46)=3.28 v(refg20_n47)=3.28 v(refg20_n48)=3.28 v(refg20_n49)=3.28 v(refg20_n50)=3.28
+ v(refg20_n51)=3.28 v(refg50_n1)=3.28 v(refg50_n2)=3.28 v(refg50_n3)=3.28 v(refg50_n4)=3.28 v(refg50_n5)=3.28 v(refg50_n6)=3.28 v(refg50_n7)=3.28
+ v(refg50_n8)=3.28 v(refg50_n9)=3.28 v(refg50_n10)=3.28 v(refg50_n11)=3.28 v(refg50_n12)=3.28 v(refg50_n13)=3.28 v(refg50_n14)=3.28 v(refg50_n15)=3.28
+ v(refg50_n16)=3.28 v(refg50_n17)=3.28 v(refg50_n18)=3.28 v(refg50_n19)=3.28 v(refg50_n20)=3.28 v(refg50_n21)=3.28 v(refg50_n22)=3.28 v(refg50_n23)=3.28
+ v(refg50_n24)=3.28 v(refg50_n25)=3.28 v(refg50_n26)=3.28 v(refg50_n27)=3.28 v(refg50_n28)=3.28 v(refg50_n29)=3.28 v(refg50_n30)=3.28 v(refg50_n31)=3.28
+ v(refg50_n32)=3.28 v(refg50_n33)=3.28 v(refg50_n34)=3.28 v(refg50_n35)=3.28 v(refg50_n36)=3.28 v(refg50_n37)=3.28 v(refg50_n38)=3.28 v(refg50_n39)=3.28
+ v(refg50_n40)=3.28 v(refg50_n41)=3.28 v(refg50_n42)=3.28 v(refg50_n43)=3.28 v(refg50_n44)=3.28 v(refg50_n45)=3.28 v(refg50_n46)=3.28 v(refg50_n47)=3.28
+ v(refg50_n48)=3.28 v(refg50_n49)=3.28 v(refg50_n50)=3.28 v(refg50_n51)=3.28

.control
set num_threads=1
set numdgt=10
let step = 0.125
dc vstate 0 8 $&step

* CELL AT EACH STATE
let k = 1 / step
let iout = i(vout)
let gm_10mV = (iout[2 * k] - iout[0]) / 10m * 1e9
let gm_20mV = (iout[3 * k] - iout[5 * k]) / 10m * 1e9
let gm_50mV = (iout[8 * k] - iout[6 * k]) / 10m * 1e9
let gm_ratio = gm_50mV / gm_10mV
let idd_50mV = -i(vgm)[7 * k] * 1e9
let idd_bias_50mV = -i(vbias)[7 * k] * 1e9
let d1a_20 = v(xdut.xtriode.d1a)[4 * k]
let d1g_10 = v(xdut.xbias.d1g)[1 * k]
let d1g_20 = v(xdut.xbias.d1g)[4 * k]
let d1g_50 = v(xdut.xbias.d1g)[7 * k]
let vsd1a_20mV_mV = (v(vdd_gm)[4 * k] - d1a_20) * 1e3
let vsd1g_20mV_mV = (v(vdd_bias)[4 * k] - d1g_20) * 1e3
* SERVO HEADROOM
* The input devices have least drain voltage at the highest input level (VTUNE = 10 mV) and the
* tail at the lowest (50 mV).
let ms1a_vds_mV = (v(xdut.xbias.pa)[1 * k] - v(xdut.xbias.tail)[1 * k]) * 1e3
let ms1b_vds_mV = (v(xdut.xbias.pb)[1 * k] - v(xdut.xbias.tail)[1 * k]) * 1e3
let servo_tail_vds_mV = v(xdut.xbias.tail)[7 * k] * 1e3
set ms1a_vds_mV = "$&ms1a_vds_mV"
set ms1b_vds_mV = "$&ms1b_vds_mV"
set servo_tail_vds_mV = "$&servo_tail_vds_mV"
let gate_low = v(vinp)[4 * k] - 1m
let gate_high = v(vinp)[4 * k] + 1m
set gm_10mV = "$&gm_10mV"
set gm_20mV = "$&gm_20mV"
set gm_50mV = "$&gm_50mV"
set gm_ratio = "$&gm_ratio"
set idd_50mV = "$&idd_50mV"
set idd_bias_50mV = "$&idd_bias_50mV"
set vsd1a_20mV_mV = "$&vsd1a_20mV_mV"
set vsd1g_20mV_mV = "$&vsd1g_20mV_mV"
set gm_20mV_value = $&gm_20mV

* REFERENCE CHAINS AT THE PROBED BIAS
alter vcmd dc = $&d1a_20
alter vcg10 dc = $&d1g_10
alter vcg20 dc = $&d1g_20
alter vcg50 dc = $&d1g_50
dc vcmg $&gate_low $&gate_high 1m
let beta1_vsd1 = (i(vrm)[0] - i(vrm)[2]) / 2m * 1e9
let gm_check_pct = 100 * abs($gm_20mV_value - beta1_vsd1) / beta1_vsd1
let id1g_10mV_nA = i(vrg10)[1] * 1e9
let id1g_20mV_nA = i(vrg20)[1] * 1e9
let id1g_50mV_nA = i(vrg50)[1] * 1e9
echo "id1g_10mV_nA = $&id1g_10mV_nA"
echo "id1g_20mV_nA = $&id1g_20mV_nA"
echo "id1g_50mV_nA = $&id1g_50mV_nA"
echo "vsd1a_20mV_mV = $vsd1a_20mV_mV"
echo "vsd1g_20mV_mV = $vsd1g_20mV_mV"
echo "beta1_vsd1 = $&beta1_vsd1"
echo "ms1a_vds_mV = $ms1a_vds_mV"
echo "ms1b_vds_mV = $ms1b_vds_mV"
echo "servo_tail_vds_mV = $servo_tail_vds_mV"

* DEAD OPERATING POINT
* The loop also solves with no current in M1G (finding R15). Such a run prints no figure of a
* row and ends with an error, so that it can never pass.
let dead = 0.1
if id1g_10mV_nA < dead | id1g_20mV_nA < dead | id1g_50mV_nA < dead
  echo "Error: dead operating point, the current of M1G is under 0.1 nA"
  quit 1
end
echo "gm_10mV = $gm_10mV"
echo "gm_20mV = $gm_20mV"
echo "gm_50mV = $gm_50mV"
echo "gm_ratio = $gm_ratio"
echo "idd_50mV = $idd_50mV"
echo "idd_bias_50mV = $idd_bias_50mV"
echo "gm_check_pct = $&gm_check_pct"
.endc
.end
