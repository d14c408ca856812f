* response bench body, DC levels then a 500 kHz tone

* The gains read the same to 0.0004 dB at trtol=10 as at trtol=1 (tt and ff_cold),
* with 16% fewer iterations than at the default of 7.
.option trtol=10
* supplies and references
vdd vdd 0 {vdd}
vcm vcm 0 0.9
iib ibias 0 10u

* input common mode
vincm incm vcm {incm_shift}

* differential input: +0.2 V to 2 us, -0.2 V to 4 us, then 0.2 V peak at 500 kHz
vdcp sp1 incm pwl(0 0.1 2u 0.1 2.001u -0.1 4u -0.1 4.001u 0)
vacp sp sp1 sin(0 0.1 500k 4u)
vdcn sn1 incm pwl(0 -0.1 2u -0.1 2.001u 0.1 4u 0.1 4.001u 0)
vacn sn sn1 sin(0 -0.1 500k 4u)
rinp inp sp 1k
rinn inn sn 1k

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

* Start at the +0.2 V level with both summing nodes alike, so that the first segment
* needs no time to settle from the floating phase-1 operating point.
.ic v(outp)=1.0 v(outn)=0.8 v(xdut.sump)=0.45 v(xdut.sumn)=0.45

.control
save v(outp) v(outn) v(clk)
tran 0.2n 9u 0 2n
set wr_singlescale
set wr_vecnames
wrdata response.txt v(outp)-v(outn) v(clk)
.endc
