startup bench, supply ramp from an all-zero state
.include spice/ullsift.spice

* supply, reference and bias current ramp together over 1 us
vdd vdd 0 pwl(0 0 1u {vdd})
vcm vcm 0 pwl(0 0 1u 0.9)
iib ibias 0 pwl(0 0 1u 10u)

* inputs at vcm through the 1 kOhm source
rinp inp vcm 1k
rinn inn vcm 1k

* clock from the start, mid-scale trim
vclk clk 0 pulse(0 {vdd} 20n 1n 1n 49n 100n)
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 0
vt5 t5 0 {vdd}

clp outp 0 2p
cln outn 0 2p

xdut inp inn outp outn clk rst t0 t1 t2 t3 t4 t5 ibias vcm ph1 vdd 0 ullsift

* control logic from its power-up state, with the chip's reset not asserted
vreset reset 0 0
xctrl clk reset ph1 rst strobe vdd 0 ctrl
cstrobe strobe 0 20f

.control
save v(outp) v(outn) v(vcm) v(clk)
tran 0.2n 7u 0 0.5n uic
set wr_singlescale
set wr_vecnames
wrdata startup.txt v(outp)-v(vcm) v(outn)-v(vcm) v(clk)
.endc
.end
