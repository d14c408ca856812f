* ADC bench body: the whole filter read through an ADC front end that the strobe
* switches in, DC levels then a 500 kHz tone

* Steps of at most 0.5 ns at the default tolerance, as in the startup bench. Even so the
* gate-level counter that picks every fourth cycle slips in this transient, at most
* strobes at ff_cold. The control logic beside the extracted clock generator alone
* slips the same way with 0.5 ns steps and counts right with 0.02 ns steps, so the
* slips are the simulator's. The measurement prints them (strobe_slips) and reads the
* samples wherever they fall; each strobe still rises with ph1 and falls as clk rises,
* through the gate.

* supplies and references
vdd vdd 0 {vdd}
vcm vcm 0 0.9
iib ibias 0 10u

* differential input through 1 kOhm a side: +0.3 V to 2 us, then -0.3 V with a
* 500 kHz tone of 0.3 V peak on it
vdcp sp1 vcm pwl(0 0.15 2u 0.15 2.001u -0.15)
vacp sp sp1 sin(0 0.15 500k 2u)
vdcn sn1 vcm pwl(0 -0.15 2u -0.15 2.001u 0.15)
vacn sn sn1 sin(0 -0.15 500k 2u)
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

xdut inp inn outp outn clk rst t0 t1 t2 t3 t4 t5 ibias vcm ph1 vdd 0 ullsift

* Control logic for the strobe, reset for the first 10 ns, so that the strobe falls
* at 0.72 us and every 0.4 us after. Its rst output is left open: the filter's rst
* stays low, so the state set below is kept.
vreset reset 0 pwl(0 {vdd} 10n {vdd} 11n 0)
xctrl clk reset ph1 ctrl_rst strobe vdd 0 ctrl
cstrobe strobe 0 20f

* ADC front end: 2 pF a side through a 100 Ohm switch closed while the strobe is above
* vdd/2, and 0.05 pF of wiring on each output
.model adc_track sw vt={vdd/2} vh=0 ron=100 roff=1e12
sadcp outp ap strobe 0 adc_track
sadcn outn an strobe 0 adc_track
cap ap 0 2p
can an 0 2p
cwp outp 0 0.05p
cwn outn 0 0.05p

* Start at the +0.3 V level with both summing nodes alike, so that the first segment
* needs no time to settle from the floating phase-1 operating point.
.ic v(outp)=1.05 v(outn)=0.75 v(ap)=1.05 v(an)=0.75 v(xdut.sump)=0.45 v(xdut.sumn)=0.45

.control
save v(ap) v(an) v(strobe) v(clk)
tran 0.2n 6u 0 0.5n
set wr_singlescale
set wr_vecnames
wrdata adc.txt v(ap)-v(an) v(strobe) v(clk)
.endc
