power bench, clock running, bias included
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

.control
save v(outp) v(outn) v(vdd) i(vdd)
tran 0.1n 2u 0 0.2n
let supply = -v(vdd)*i(vdd)
meas tran pavg avg supply from=1u to=2u
let power_mw = pavg*1e3
echo "power_mw = $&power_mw"
.endc
.end
