* operating point of every device of gmcell at VTUNE = 20 mV, for the device table of doc/gmcell.md
.param vdd=3.3 agnd=2.05
.option klu rshunt=1e14
vgm vdd_gm 0 {vdd}
vbias vdd_bias 0 {vdd}
vag vagnd 0 {agnd}
vtune vtune 0 {vdd - 20m}
ven en 0 {vdd}
vinp vinp 0 {agnd}
vinn vinn 0 {agnd}
vout iout 0 {agnd}
xdut vinp vinn iout vagnd vtune en enb vc vb vdd_gm vdd_bias 0 gmcell
.include ../../benches/gmcell_on.nodeset

.control
set num_threads=1
op
echo "device id_pA vov_mV vds_mV"
let m1a_id_pA = abs(@n.xdut.xtriode.xm1a_1.nsg13_hv_pmos[ids]) * 1 * 1e12
let m1a_vov_mV = (abs(@n.xdut.xtriode.xm1a_1.nsg13_hv_pmos[vgs]) - abs(@n.xdut.xtriode.xm1a_1.nsg13_hv_pmos[vth])) * 1e3
let m1a_vds_mV = abs(v(xdut.xtriode.d1a) - v(vdd_gm)) * 1e3
echo "M1A $&m1a_id_pA $&m1a_vov_mV $&m1a_vds_mV"
let m2a_id_pA = abs(@n.xdut.xtriode.xm2a_1.nsg13_hv_pmos[ids]) * 1 * 1e12
let m2a_vov_mV = (abs(@n.xdut.xtriode.xm2a_1.nsg13_hv_pmos[vgs]) - abs(@n.xdut.xtriode.xm2a_1.nsg13_hv_pmos[vth])) * 1e3
let m2a_vds_mV = abs(v(xdut.xtriode.g3a) - v(xdut.xtriode.d1a)) * 1e3
echo "M2A $&m2a_id_pA $&m2a_vov_mV $&m2a_vds_mV"
let m3a_id_pA = abs(@n.xdut.xtriode.xm3a_s1_1.nsg13_hv_nmos[ids]) * 4 * 1e12
let m3a_vov_mV = (abs(@n.xdut.xtriode.xm3a_s1_1.nsg13_hv_nmos[vgs]) - abs(@n.xdut.xtriode.xm3a_s1_1.nsg13_hv_nmos[vth])) * 1e3
let m3a_vds_mV = abs(v(xdut.xtriode.d1a) - v(xdut.xtriode.s3a)) * 1e3
echo "M3A $&m3a_id_pA $&m3a_vov_mV $&m3a_vds_mV"
let m3b_id_pA = abs(@n.xdut.xtriode.xm3b_s1_1.nsg13_hv_nmos[ids]) * 4 * 1e12
let m3b_vov_mV = (abs(@n.xdut.xtriode.xm3b_s1_1.nsg13_hv_nmos[vgs]) - abs(@n.xdut.xtriode.xm3b_s1_1.nsg13_hv_nmos[vth])) * 1e3
let m3b_vds_mV = abs(v(xdut.xtriode.d1b) - v(iout)) * 1e3
echo "M3B $&m3b_id_pA $&m3b_vov_mV $&m3b_vds_mV"
let m4a_id_pA = abs(@n.xdut.xtriode.xm4a_s1_1.nsg13_hv_nmos[ids]) * 4 * 1e12
let m4a_vov_mV = (abs(@n.xdut.xtriode.xm4a_s1_1.nsg13_hv_nmos[vgs]) - abs(@n.xdut.xtriode.xm4a_s1_1.nsg13_hv_nmos[vth])) * 1e3
let m4a_vds_mV = abs(v(xdut.xtriode.s3a)) * 1e3
echo "M4A $&m4a_id_pA $&m4a_vov_mV $&m4a_vds_mV"
let m5a_id_pA = abs(@n.xdut.xtriode.xm5a_s1_1.nsg13_hv_nmos[ids]) * 4 * 1e12
let m5a_vov_mV = (abs(@n.xdut.xtriode.xm5a_s1_1.nsg13_hv_nmos[vgs]) - abs(@n.xdut.xtriode.xm5a_s1_1.nsg13_hv_nmos[vth])) * 1e3
let m5a_vds_mV = abs(v(xdut.xtriode.g3a)) * 1e3
echo "M5A $&m5a_id_pA $&m5a_vov_mV $&m5a_vds_mV"
let m1g_id_pA = abs(@n.xdut.xbias.xm1g_1.nsg13_hv_pmos[ids]) * 1 * 1e12
let m1g_vov_mV = (abs(@n.xdut.xbias.xm1g_1.nsg13_hv_pmos[vgs]) - abs(@n.xdut.xbias.xm1g_1.nsg13_hv_pmos[vth])) * 1e3
let m1g_vds_mV = abs(v(xdut.xbias.d1g) - v(vdd_bias)) * 1e3
echo "M1G $&m1g_id_pA $&m1g_vov_mV $&m1g_vds_mV"
let m2g_id_pA = abs(@n.xdut.xbias.xm2g_1.nsg13_hv_pmos[ids]) * 1 * 1e12
let m2g_vov_mV = (abs(@n.xdut.xbias.xm2g_1.nsg13_hv_pmos[vgs]) - abs(@n.xdut.xbias.xm2g_1.nsg13_hv_pmos[vth])) * 1e3
let m2g_vds_mV = abs(v(xdut.xbias.g3g) - v(xdut.xbias.d1g)) * 1e3
echo "M2G $&m2g_id_pA $&m2g_vov_mV $&m2g_vds_mV"
let m3g_id_pA = abs(@n.xdut.xbias.xm3g_s1_1.nsg13_hv_nmos[ids]) * 4 * 1e12
let m3g_vov_mV = (abs(@n.xdut.xbias.xm3g_s1_1.nsg13_hv_nmos[vgs]) - abs(@n.xdut.xbias.xm3g_s1_1.nsg13_hv_nmos[vth])) * 1e3
let m3g_vds_mV = abs(v(xdut.xbias.d1g) - v(vb)) * 1e3
echo "M3G $&m3g_id_pA $&m3g_vov_mV $&m3g_vds_mV"
let m4g_id_pA = abs(@n.xdut.xbias.xm4g_s1_1.nsg13_hv_nmos[ids]) * 6 * 1e12
let m4g_vov_mV = (abs(@n.xdut.xbias.xm4g_s1_1.nsg13_hv_nmos[vgs]) - abs(@n.xdut.xbias.xm4g_s1_1.nsg13_hv_nmos[vth])) * 1e3
let m4g_vds_mV = abs(v(vb)) * 1e3
echo "M4G $&m4g_id_pA $&m4g_vov_mV $&m4g_vds_mV"
let m5g_id_pA = abs(@n.xdut.xbias.xm5g_s1_1.nsg13_hv_nmos[ids]) * 4 * 1e12
let m5g_vov_mV = (abs(@n.xdut.xbias.xm5g_s1_1.nsg13_hv_nmos[vgs]) - abs(@n.xdut.xbias.xm5g_s1_1.nsg13_hv_nmos[vth])) * 1e3
let m5g_vds_mV = abs(v(xdut.xbias.g3g)) * 1e3
echo "M5G $&m5g_id_pA $&m5g_vov_mV $&m5g_vds_mV"
let ms1a_id_pA = abs(@n.xdut.xbias.xms1a_s1_1.nsg13_hv_nmos[ids]) * 4 * 1e12
let ms1a_vov_mV = (abs(@n.xdut.xbias.xms1a_s1_1.nsg13_hv_nmos[vgs]) - abs(@n.xdut.xbias.xms1a_s1_1.nsg13_hv_nmos[vth])) * 1e3
let ms1a_vds_mV = abs(v(xdut.xbias.pa) - v(xdut.xbias.tail)) * 1e3
echo "MS1A $&ms1a_id_pA $&ms1a_vov_mV $&ms1a_vds_mV"
let ms1b_id_pA = abs(@n.xdut.xbias.xms1b_s1_1.nsg13_hv_nmos[ids]) * 4 * 1e12
let ms1b_vov_mV = (abs(@n.xdut.xbias.xms1b_s1_1.nsg13_hv_nmos[vgs]) - abs(@n.xdut.xbias.xms1b_s1_1.nsg13_hv_nmos[vth])) * 1e3
let ms1b_vds_mV = abs(v(xdut.xbias.pb) - v(xdut.xbias.tail)) * 1e3
echo "MS1B $&ms1b_id_pA $&ms1b_vov_mV $&ms1b_vds_mV"
let ms2_id_pA = abs(@n.xdut.xbias.xms2_s1_1.nsg13_hv_nmos[ids]) * 4 * 1e12
let ms2_vov_mV = (abs(@n.xdut.xbias.xms2_s1_1.nsg13_hv_nmos[vgs]) - abs(@n.xdut.xbias.xms2_s1_1.nsg13_hv_nmos[vth])) * 1e3
let ms2_vds_mV = abs(v(xdut.xbias.tail)) * 1e3
echo "MS2 $&ms2_id_pA $&ms2_vov_mV $&ms2_vds_mV"
let ms3a_id_pA = abs(@n.xdut.xbias.xms3a_1.nsg13_hv_pmos[ids]) * 1 * 1e12
let ms3a_vov_mV = (abs(@n.xdut.xbias.xms3a_1.nsg13_hv_pmos[vgs]) - abs(@n.xdut.xbias.xms3a_1.nsg13_hv_pmos[vth])) * 1e3
let ms3a_vds_mV = abs(v(xdut.xbias.pa) - v(vdd_bias)) * 1e3
echo "MS3A $&ms3a_id_pA $&ms3a_vov_mV $&ms3a_vds_mV"
let ms4b_id_pA = abs(@n.xdut.xbias.xms4b_1.nsg13_hv_pmos[ids]) * 1 * 1e12
let ms4b_vov_mV = (abs(@n.xdut.xbias.xms4b_1.nsg13_hv_pmos[vgs]) - abs(@n.xdut.xbias.xms4b_1.nsg13_hv_pmos[vth])) * 1e3
let ms4b_vds_mV = abs(v(vc) - v(vdd_bias)) * 1e3
echo "MS4B $&ms4b_id_pA $&ms4b_vov_mV $&ms4b_vds_mV"
let ms5b_id_pA = abs(@n.xdut.xbias.xms5b_1.nsg13_hv_nmos[ids]) * 1 * 1e12
let ms5b_vov_mV = (abs(@n.xdut.xbias.xms5b_1.nsg13_hv_nmos[vgs]) - abs(@n.xdut.xbias.xms5b_1.nsg13_hv_nmos[vth])) * 1e3
let ms5b_vds_mV = abs(v(vc)) * 1e3
echo "MS5B $&ms5b_id_pA $&ms5b_vov_mV $&ms5b_vds_mV"
let mr1_id_pA = abs(@n.xdut.xbias.xmr1_1.nsg13_hv_pmos[ids]) * 1 * 1e12
let mr1_vov_mV = (abs(@n.xdut.xbias.xmr1_1.nsg13_hv_pmos[vgs]) - abs(@n.xdut.xbias.xmr1_1.nsg13_hv_pmos[vth])) * 1e3
let mr1_vds_mV = abs(v(xdut.xbias.r1) - v(vdd_bias)) * 1e3
echo "MR1 $&mr1_id_pA $&mr1_vov_mV $&mr1_vds_mV"
let mlu_id_pA = abs(@n.xdut.xbias.xmlu_1.nsg13_hv_pmos[ids]) * 1 * 1e12
let mlu_vov_mV = (abs(@n.xdut.xbias.xmlu_1.nsg13_hv_pmos[vgs]) - abs(@n.xdut.xbias.xmlu_1.nsg13_hv_pmos[vth])) * 1e3
let mlu_vds_mV = abs(v(xdut.xbias.lk) - v(vdd_bias)) * 1e3
echo "MLU $&mlu_id_pA $&mlu_vov_mV $&mlu_vds_mV"
let mls_id_pA = abs(@n.xdut.xbias.xmls_s1_1.nsg13_hv_nmos[ids]) * 4 * 1e12
let mls_vov_mV = (abs(@n.xdut.xbias.xmls_s1_1.nsg13_hv_nmos[vgs]) - abs(@n.xdut.xbias.xmls_s1_1.nsg13_hv_nmos[vth])) * 1e3
let mls_vds_mV = abs(v(xdut.xbias.lk)) * 1e3
echo "MLS $&mls_id_pA $&mls_vov_mV $&mls_vds_mV"
let mlw_id_pA = abs(@n.xdut.xbias.xmlw_1.nsg13_hv_nmos[ids]) * 1 * 1e12
let mlw_vov_mV = (abs(@n.xdut.xbias.xmlw_1.nsg13_hv_nmos[vgs]) - abs(@n.xdut.xbias.xmlw_1.nsg13_hv_nmos[vth])) * 1e3
let mlw_vds_mV = abs(v(xdut.xbias.lx) - v(vb)) * 1e3
echo "MLW $&mlw_id_pA $&mlw_vov_mV $&mlw_vds_mV"
.endc
.end
