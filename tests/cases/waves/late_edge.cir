* RC pulse with fast edges 10 ms into the run, written by wrdata at 8 and at 12 digits
vin in 0 pulse(0 1 10m 1p 1p 1m 20m)
r1 in vc 1k
c1 vc 0 100n

.control
set wr_singlescale
set wr_vecnames
tran 100u 12m
wrdata late_edge.txt v(vc)
set numdgt=12
wrdata late_edge_numdgt12.txt v(vc)
.endc
.end
