cm split bench, rst-state operating point and clocked hold
.include spice/ullsift.spice

vdd vdd 0 {vdd}
vcm vcm 0 0.9
iib ibias 0 10u
rinp inp vcm 1k
rinn inn vcm 1k
vclk clk 0 pulse(0 {vdd} 20n 1n 1n 49n 100n)
vrst rst 0 0
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 0
vt5 t5 0 {vdd}
clp outp 0 2p
cln outn 0 2p
xdut inp inn outp outn clk rst t0 t1 t2 t3 t4 t5 ibias vcm vdd 0 ullsift
.ic v(outp)=0.9 v(outn)=0.9 v(xdut.sump)=0.45 v(xdut.sumn)=0.45

.control
save v(outp) v(outn) v(clk) v(xdut.xcore.vctl) v(xdut.xcore.vbref)
tran 0.2n 3u 0 1n
let cmv = 0.5*(v(outp)+v(outn))
let gapv = v(xdut.xcore.vctl)-v(xdut.xcore.vbref)
meas tran held_cm find cmv at=2.918u
meas tran held_gap find gapv at=2.918u
let clocked_cm_mv = (held_cm - 0.9)*1000
let clocked_gap_mv = held_gap*1000
print clocked_cm_mv clocked_gap_mv
.endc
.end
