* stack of five 2 um segments against one 10 um device
.lib cornerMOShv.lib mos_tt
.include stack.spice
.include bias.spice
.temp 27

vs s 0 {supply}
vb b 0 {supply}
vg g 0 {gate}
vstack d 0 {drain}
vreference dr 0 {drain}

xstack d g s b stack
xreference dr g s b sg13_hv_pmos w=1.2u l=10u ng=1

.control
set num_threads=1
op
print i(vstack) i(vreference)
.endc
.end
