* reference chains of the gm bench at the bias of M1A and M1G

* 52 segments of sg13_hv_pmos 1.2 um x 10 um, written here and never taken from the generator,
* so that a wrong segment count of the cell shows in gm_check.
.subckt refchain d g s
xr1 n1 g s s sg13_hv_pmos w=1.2u l=10u ng=1
xr2 n2 g n1 s sg13_hv_pmos w=1.2u l=10u ng=1
xr3 n3 g n2 s sg13_hv_pmos w=1.2u l=10u ng=1
xr4 n4 g n3 s sg13_hv_pmos w=1.2u l=10u ng=1
xr5 n5 g n4 s sg13_hv_pmos w=1.2u l=10u ng=1
xr6 n6 g n5 s sg13_hv_pmos w=1.2u l=10u ng=1
xr7 n7 g n6 s sg13_hv_pmos w=1.2u l=10u ng=1
xr8 n8 g n7 s sg13_hv_pmos w=1.2u l=10u ng=1
xr9 n9 g n8 s sg13_hv_pmos w=1.2u l=10u ng=1
xr10 n10 g n9 s sg13_hv_pmos w=1.2u l=10u ng=1
xr11 n11 g n10 s sg13_hv_pmos w=1.2u l=10u ng=1
xr12 n12 g n11 s sg13_hv_pmos w=1.2u l=10u ng=1
xr13 n13 g n12 s sg13_hv_pmos w=1.2u l=10u ng=1
xr14 n14 g n13 s sg13_hv_pmos w=1.2u l=10u ng=1
xr15 n15 g n14 s sg13_hv_pmos w=1.2u l=10u ng=1
xr16 n16 g n15 s sg13_hv_pmos w=1.2u l=10u ng=1
xr17 n17 g n16 s sg13_hv_pmos w=1.2u l=10u ng=1
xr18 n18 g n17 s sg13_hv_pmos w=1.2u l=10u ng=1
xr19 n19 g n18 s sg13_hv_pmos w=1.2u l=10u ng=1
xr20 n20 g n19 s sg13_hv_pmos w=1.2u l=10u ng=1
xr21 n21 g n20 s sg13_hv_pmos w=1.2u l=10u ng=1
xr22 n22 g n21 s sg13_hv_pmos w=1.2u l=10u ng=1
xr23 n23 g n22 s sg13_hv_pmos w=1.2u l=10u ng=1
xr24 n24 g n23 s sg13_hv_pmos w=1.2u l=10u ng=1
xr25 n25 g n24 s sg13_hv_pmos w=1.2u l=10u ng=1
xr26 n26 g n25 s sg13_hv_pmos w=1.2u l=10u ng=1
xr27 n27 g n26 s sg13_hv_pmos w=1.2u l=10u ng=1
xr28 n28 g n27 s sg13_hv_pmos w=1.2u l=10u ng=1
xr29 n29 g n28 s sg13_hv_pmos w=1.2u l=10u ng=1
xr30 n30 g n29 s sg13_hv_pmos w=1.2u l=10u ng=1
xr31 n31 g n30 s sg13_hv_pmos w=1.2u l=10u ng=1
xr32 n32 g n31 s sg13_hv_pmos w=1.2u l=10u ng=1
xr33 n33 g n32 s sg13_hv_pmos w=1.2u l=10u ng=1
xr34 n34 g n33 s sg13_hv_pmos w=1.2u l=10u ng=1
xr35 n35 g n34 s sg13_hv_pmos w=1.2u l=10u ng=1
xr36 n36 g n35 s sg13_hv_pmos w=1.2u l=10u ng=1
xr37 n37 g n36 s sg13_hv_pmos w=1.2u l=10u ng=1
xr38 n38 g n37 s sg13_hv_pmos w=1.2u l=10u ng=1
xr39 n39 g n38 s sg13_hv_pmos w=1.2u l=10u ng=1
xr40 n40 g n39 s sg13_hv_pmos w=1.2u l=10u ng=1
xr41 n41 g n40 s sg13_hv_pmos w=1.2u l=10u ng=1
xr42 n42 g n41 s sg13_hv_pmos w=1.2u l=10u ng=1
xr43 n43 g n42 s sg13_hv_pmos w=1.2u l=10u ng=1
xr44 n44 g n43 s sg13_hv_pmos w=1.2u l=10u ng=1
xr45 n45 g n44 s sg13_hv_pmos w=1.2u l=10u ng=1
xr46 n46 g n45 s sg13_hv_pmos w=1.2u l=10u ng=1
xr47 n47 g n46 s sg13_hv_pmos w=1.2u l=10u ng=1
xr48 n48 g n47 s sg13_hv_pmos w=1.2u l=10u ng=1
xr49 n49 g n48 s sg13_hv_pmos w=1.2u l=10u ng=1
xr50 n50 g n49 s sg13_hv_pmos w=1.2u l=10u ng=1
xr51 n51 g n50 s sg13_hv_pmos w=1.2u l=10u ng=1
xr52 d g n51 s sg13_hv_pmos w=1.2u l=10u ng=1
.ends refchain

* At the default reltol the slope of the M1A chains reads 0.4 % high.
.option klu reltol=1e-4

* CHAINS
* Chains mlow and mhigh sit at the VSD of M1A at 20 mV with their gates 1 mV below and above
* that of M1A, so the difference of their currents over 2 mV is beta1 * VSD1. Chains g10, g20
* and g50 sit at the bias of M1G and give its current. Each chain has its own sources.
vsmlow smlow 0 {vdd}
vgmlow gmlow 0 {vdd - vsg1a - 1m}
vdmlow dmlow 0 {vdd - vsd1a}
xmlow dmlow gmlow smlow refchain
vsmhigh smhigh 0 {vdd}
vgmhigh gmhigh 0 {vdd - vsg1a + 1m}
vdmhigh dmhigh 0 {vdd - vsd1a}
xmhigh dmhigh gmhigh smhigh refchain
vsg10 sg10 0 {vdd}
vgg10 gg10 0 {vdd - vsg1g10}
vdg10 dg10 0 {vdd - vsd1g10}
xg10 dg10 gg10 sg10 refchain
vsg20 sg20 0 {vdd}
vgg20 gg20 0 {vdd - vsg1g20}
vdg20 dg20 0 {vdd - vsd1g20}
xg20 dg20 gg20 sg20 refchain
vsg50 sg50 0 {vdd}
vgg50 gg50 0 {vdd - vsg1g50}
vdg50 dg50 0 {vdd - vsd1g50}
xg50 dg50 gg50 sg50 refchain

.control
set num_threads=1
set numdgt=12
op
let chain_mlow_nA = -i(vsmlow) * 1e9
let chain_mhigh_nA = -i(vsmhigh) * 1e9
let chain_g10_nA = -i(vsg10) * 1e9
let chain_g20_nA = -i(vsg20) * 1e9
let chain_g50_nA = -i(vsg50) * 1e9
print chain_mlow_nA chain_mhigh_nA chain_g10_nA chain_g20_nA chain_g50_nA
.endc
.end
