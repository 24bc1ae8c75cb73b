* nmos mirror of one to three units fed with 10 nA
.lib cornerMOShv.lib mos_tt
.include mirror.spice
.temp 27

ifeed 0 feed 10n
vin feed din 0
vout dout 0 1.65

xmirror din dout 0 mirror

.control
set num_threads=1
op
print i(vin) i(vout)
.endc
.end
