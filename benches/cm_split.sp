common-mode split bench, clocked hold
.include spice/ullsift.spice

* supplies and references
vdd vdd 0 {vdd}
vcm vcm 0 0.9
iib ibias 0 10u

* inputs at vcm through the 1 kOhm source
rinp inp vcm 1k
rinn inn vcm 1k

* 10 MHz clock with real edges, rst low, mid-scale trim
vclk clk 0 pulse(0 {vdd} 20n 1n 1n 49n 100n)
vrst rst 0 0
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 0
vt5 t5 0 {vdd}

* ADC sampling load
clp outp 0 2p
cln outn 0 2p

xdut inp inn outp outn clk rst t0 t1 t2 t3 t4 t5 ibias vcm ph1 vdd 0 ullsift

* start both outputs at vcm and both summing nodes alike
.ic v(outp)=0.9 v(outn)=0.9 v(xdut.sump)=0.45 v(xdut.sumn)=0.45

.control
save v(outp) v(outn) v(clk) v(xdut.xcore.vctl) v(xdut.xcore.vbref)
tran 0.2n 3u 0 1n

* read the held common mode and the replica gap 2 ns before the last rising clk
let cmv = 0.5*(v(outp)+v(outn))
let gapv = v(xdut.xcore.vctl)-v(xdut.xcore.vbref)
meas tran held_cm find cmv at=2.918u
meas tran held_gap find gapv at=2.918u
let clocked_cm_mv = (held_cm - 0.9)*1000
let clocked_gap_mv = held_gap*1000
print clocked_cm_mv clocked_gap_mv
.endc
.end
