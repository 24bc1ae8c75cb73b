* two buffers of two inverter subcells each, one input low and one high
.lib cornerMOShv.lib mos_tt
.include buffer.spice
.temp 27

vdd vdd 0 3.3
vlow low 0 0
vhigh high 0 3.3

xlow low outlow vdd 0 buffer
xhigh high outhigh vdd 0 buffer

.control
set num_threads=1
op
print v(xlow.mid) v(outlow) v(xhigh.mid) v(outhigh)
.endc
.end
