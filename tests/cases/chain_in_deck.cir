* reference chain as the gm bench of 2026-12-23 solved it: 52 segments in the bench deck, the gate stepped by a DC sweep
.lib cornerMOShv.lib mos_tt
.temp 27
.option klu reltol=1e-4
vref vdd_ref 0 3.3
vrm vdd_ref refsm 0
vcmg refgm 0 2.05
vcmd refdm 0 3.2798613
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
.nodeset v(refm_n1)=3.2996127 v(refm_n2)=3.2992254 v(refm_n3)=3.2988382 v(refm_n4)=3.2984509 v(refm_n5)=3.2980636 v(refm_n6)=3.2976763 v(refm_n7)=3.2972890 v(refm_n8)=3.2969017
+ v(refm_n9)=3.2965145 v(refm_n10)=3.2961272 v(refm_n11)=3.2957399 v(refm_n12)=3.2953526 v(refm_n13)=3.2949653 v(refm_n14)=3.2945780 v(refm_n15)=3.2941908 v(refm_n16)=3.2938035
+ v(refm_n17)=3.2934162 v(refm_n18)=3.2930289 v(refm_n19)=3.2926416 v(refm_n20)=3.2922543 v(refm_n21)=3.2918671 v(refm_n22)=3.2914798 v(refm_n23)=3.2910925 v(refm_n24)=3.2907052
+ v(refm_n25)=3.2903179 v(refm_n26)=3.2899306 v(refm_n27)=3.2895434 v(refm_n28)=3.2891561 v(refm_n29)=3.2887688 v(refm_n30)=3.2883815 v(refm_n31)=3.2879942 v(refm_n32)=3.2876070
+ v(refm_n33)=3.2872197 v(refm_n34)=3.2868324 v(refm_n35)=3.2864451 v(refm_n36)=3.2860578 v(refm_n37)=3.2856705 v(refm_n38)=3.2852833 v(refm_n39)=3.2848960 v(refm_n40)=3.2845087
+ v(refm_n41)=3.2841214 v(refm_n42)=3.2837341 v(refm_n43)=3.2833468 v(refm_n44)=3.2829596 v(refm_n45)=3.2825723 v(refm_n46)=3.2821850 v(refm_n47)=3.2817977 v(refm_n48)=3.2814104
+ v(refm_n49)=3.2810231 v(refm_n50)=3.2806359 v(refm_n51)=3.2802486

.control
set num_threads=1
set numdgt=12
dc vcmg 2.049 2.051 1m
let slope_nA_per_V = (i(vrm)[0] - i(vrm)[2]) / 2m * 1e9
print slope_nA_per_V
.endc
.end
