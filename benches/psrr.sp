psrr bench, 250 kHz supply ripple with the inputs at vcm
.include spice/ullsift.spice

* supply with 20 mVpp ripple from the start, references
vdd vdd 0 sin({vdd} 10m 250k)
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

* Start both outputs at vcm and both summing nodes alike. Phase 1 at t = 0 leaves the
* summing nodes floating, so without this the outputs start up to 1.4 V apart.
.ic v(outp)=0.9 v(outn)=0.9 v(xdut.sump)=0.45 v(xdut.sumn)=0.45

.control
save v(outp) v(outn) v(clk) v(vdd)
tran 0.2n 6u 0 0.5n
set wr_singlescale
set wr_vecnames
wrdata psrr.txt v(outp)-v(outn) v(clk) v(vdd)
.endc
.end
