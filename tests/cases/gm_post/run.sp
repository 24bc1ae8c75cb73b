* run at tt, 3.3 V, 27 C
.lib cornerMOShv.lib mos_tt
.option seed=1
.temp 27
.param vdd=3.3
.include cells.spice
.param agnd=2.05
.end
