cm split bench, rst-state operating point
.include spice/ullsift.spice

vdd vdd 0 {vdd}
vcm vcm 0 0.9
iib ibias 0 10u
rinp inp vcm 1k
rinn inn vcm 1k
vclk clk 0 0
vrst rst 0 {vdd}
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 0
vt5 t5 0 {vdd}
clp outp 0 2p
cln outn 0 2p
xdut inp inn outp outn clk rst t0 t1 t2 t3 t4 t5 ibias vcm vdd 0 ullsift

.control
save v(outp) v(outn) v(xdut.xcore.vctl) v(xdut.xcore.vbref)
op
let op_cm_mv = (0.5*(v(outp)+v(outn)) - 0.9)*1000
let op_gap_mv = (v(xdut.xcore.vctl) - v(xdut.xcore.vbref))*1000
print op_cm_mv op_gap_mv
.endc
.end
