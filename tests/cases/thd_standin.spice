* Stand-in for gmcell in tests of benches/thd.sp. The output follows vinp, plus the harmonics 2, 3
* and 10 of 1 Hz at h2, h3 and h10 of the 100 mV fundamental, so the THD is known. The supply
* current of vdd_gm has no value after tfail.
.param h2=0 h3=0 h10=0 tfail=100

.subckt gmcell vinp vinn iout vagnd vtune en enb vc vb vdd_gm vdd_bias vss
bwave iout vss v = v(vinp) + 0.1 * ({h2} * sin(4 * pi * time) + {h3} * sin(6 * pi * time) + {h10} * sin(20 * pi * time))
bgm vdd_gm vss i = 1e-20 * sqrt({tfail} - time)
.ends gmcell
