settling bench, full-scale differential steps
.include spice/ullsift.spice

* supplies and references
vdd vdd 0 {vdd}
vcm vcm 0 0.9
iib ibias 0 10u

* differential input: -0.8 V, +0.8 V at 2.5 us, back to -0.8 V at 3.7 us, 1 ns edges
vstp sp vcm pwl(0 -0.4 2.5u -0.4 2.501u 0.4 3.7u 0.4 3.701u -0.4)
vstn sn vcm pwl(0 0.4 2.5u 0.4 2.501u -0.4 3.7u -0.4 3.701u 0.4)
rinp inp sp 1k
rinn inn sn 1k

* 10 MHz clock with real edges, mid-scale trim
vclk clk 0 pulse(0 {vdd} 20n 1n 1n 49n 100n)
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

* control logic, reset for the first 100 ns, and the ADC's strobe input
vreset reset 0 pwl(0 {vdd} 100n {vdd} 101n 0)
xctrl clk reset ph1 rst strobe vdd 0 ctrl
cstrobe strobe 0 20f

.control
save v(outp) v(outn) v(clk) v(strobe) v(xdut.ph2) v(rst)
tran 0.1n 5u 0 0.25n

* strobe's fall at vdd/2 ahead of ph2 leaving ground (50 mV), worst of ten strobes
meas tran vhigh max v(clk)
let half = vhigh/2
let lead = 1
foreach number 1 2 3 4 5 6 7 8 9 10
  meas tran fall when v(strobe)=$&half fall=$number td=0.5u
  meas tran rise when v(xdut.ph2)=0.05 rise=1 td=$&fall
  if rise - fall < lead
    let lead = rise - fall
  end
end
let strobe_lead_ns = lead*1e9
print strobe_lead_ns

* strobe's rise at vdd/2 after ph2 has reached ground (50 mV), worst of ten strobes,
* and the latest rise after clk falls through vdd/2
let lag = 1
let delay = 0
foreach number 1 2 3 4 5 6 7 8 9 10
  meas tran up when v(strobe)=$&half rise=$number td=0.5u
  let window = up - 20n
  meas tran down when v(xdut.ph2)=0.05 fall=1 td=$&window
  meas tran clkfall when v(clk)=$&half fall=1 td=$&window
  if up - down < lag
    let lag = up - down
  end
  if up - clkfall > delay
    let delay = up - clkfall
  end
end
let strobe_lag_ns = lag*1e9
let strobe_rise_ns = delay*1e9
print strobe_lag_ns
print strobe_rise_ns
set wr_singlescale
set wr_vecnames
wrdata settling.txt v(outp)-v(outn) v(clk)
.endc
.end
