common-mode split bench, rst-state operating point
.include spice/ullsift.spice

* supplies and references
vdd vdd 0 {vdd}
vcm vcm 0 0.9
iib ibias 0 10u

* inputs at vcm through the 1 kOhm source
rinp inp vcm 1k
rinn inn vcm 1k

* clock stopped in phase 1, rst high, mid-scale trim
vclk clk 0 0
vrst rst 0 {vdd}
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

.control
save v(outp) v(outn) v(xdut.xcore.vctl) v(xdut.xcore.vbref)
op
let rst_cm_mv = (0.5*(v(outp)+v(outn)) - 0.9)*1000
let rst_gap_mv = (v(xdut.xcore.vctl) - v(xdut.xcore.vbref))*1000
print rst_cm_mv rst_gap_mv
.endc
.end
