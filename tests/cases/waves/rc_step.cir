* RC step with an enable pulse, written by wrdata for tests/test_waves.py
vin in 0 pulse(0 1 1u 100n 100n 3u 10u)
ven en 0 pulse(0 1 0.5u 10n 10n 4u 10u)
r1 in vc 1k
c1 vc 0 1n
vgm vc load 0
xdut load dut

.subckt dut load
xbias load bias
.ends

.subckt bias top
r1 top d1g 500k
r2 d1g 0 500k
.ends

.control
set wr_singlescale
set wr_vecnames
tran 100n 8u
wrdata rc_step.txt v(vc) v(en) v(xdut.xbias.d1g) i(vgm)
.endc
.end
