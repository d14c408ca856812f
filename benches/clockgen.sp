clockgen: non-overlap, early lead, phase-2 width, edges and skew
* clk: 10 MHz, 50 % at vdd/2, 1 ns edges, through 50 Ohm. The supply ramps from 0
* over 20 ns with every node at 0 (uic); clk stays low until 100 ns, so the
* measured periods (300 to 500 ns) are the third and fourth after the start.
* Each output carries 250 fF (kit MIM, 11.2 x 11.2 um).
* nonoverlap: late phase of one family falling to the early phase of the other
* rising, at vdd/2, both directions, two periods. early_lead: ph1 fall less ph1e
* fall and ph2 fall less ph2e fall. ph2_width: the shorter of ph2 and ph2e high
* at vdd/2. edge_max: the slowest 10-90 % edge of the eight outputs, both ways.
* skew_max: the largest gap at vdd/2 between an output and its complement.

vdd vdd 0 pwl(0 0 20n {vdd})
vclk clks 0 pulse(0 {vdd} 100n 1n 1n 49n 100n)
rclk clks clk 50
xcg clk ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb vdd 0 clockgen
xlph1 ph1 0 sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
xlph1b ph1b 0 sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
xlph1e ph1e 0 sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
xlph1eb ph1eb 0 sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
xlph2 ph2 0 sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
xlph2b ph2b 0 sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
xlph2e ph2e 0 sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
xlph2eb ph2eb 0 sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2

.control
save v(vdd) v(clk) v(ph1) v(ph1b) v(ph1e) v(ph1eb) v(ph2) v(ph2b) v(ph2e) v(ph2eb)
tran 0.01n 500n uic
let vh = vecmax(v(vdd))/2
let v10 = vecmax(v(vdd))*0.1
let v90 = vecmax(v(vdd))*0.9
* two periods: clk rises at 300.5 and 400.5 ns, falls at 350.5 and 450.5 ns
meas tran no_a1 trig v(ph1) val=$&vh fall=1 td=295n targ v(ph2e) val=$&vh rise=1 td=295n
meas tran no_b1 trig v(ph2) val=$&vh fall=1 td=345n targ v(ph1e) val=$&vh rise=1 td=345n
meas tran no_a2 trig v(ph1) val=$&vh fall=1 td=395n targ v(ph2e) val=$&vh rise=1 td=395n
meas tran no_b2 trig v(ph2) val=$&vh fall=1 td=445n targ v(ph1e) val=$&vh rise=1 td=445n
meas tran ld_1 trig v(ph1e) val=$&vh fall=1 td=295n targ v(ph1) val=$&vh fall=1 td=295n
meas tran ld_2 trig v(ph2e) val=$&vh fall=1 td=345n targ v(ph2) val=$&vh fall=1 td=345n
meas tran w_l trig v(ph2) val=$&vh rise=1 td=295n targ v(ph2) val=$&vh fall=1 td=345n
meas tran w_e trig v(ph2e) val=$&vh rise=1 td=295n targ v(ph2e) val=$&vh fall=1 td=345n
meas tran e0 trig v(ph1) val=$&v10 rise=1 td=295n targ v(ph1) val=$&v90 rise=1 td=295n
meas tran e1 trig v(ph1) val=$&v90 fall=1 td=295n targ v(ph1) val=$&v10 fall=1 td=295n
meas tran e2 trig v(ph1b) val=$&v10 rise=1 td=295n targ v(ph1b) val=$&v90 rise=1 td=295n
meas tran e3 trig v(ph1b) val=$&v90 fall=1 td=295n targ v(ph1b) val=$&v10 fall=1 td=295n
meas tran e4 trig v(ph1e) val=$&v10 rise=1 td=295n targ v(ph1e) val=$&v90 rise=1 td=295n
meas tran e5 trig v(ph1e) val=$&v90 fall=1 td=295n targ v(ph1e) val=$&v10 fall=1 td=295n
meas tran e6 trig v(ph1eb) val=$&v10 rise=1 td=295n targ v(ph1eb) val=$&v90 rise=1 td=295n
meas tran e7 trig v(ph1eb) val=$&v90 fall=1 td=295n targ v(ph1eb) val=$&v10 fall=1 td=295n
meas tran e8 trig v(ph2) val=$&v10 rise=1 td=295n targ v(ph2) val=$&v90 rise=1 td=295n
meas tran e9 trig v(ph2) val=$&v90 fall=1 td=295n targ v(ph2) val=$&v10 fall=1 td=295n
meas tran e10 trig v(ph2b) val=$&v10 rise=1 td=295n targ v(ph2b) val=$&v90 rise=1 td=295n
meas tran e11 trig v(ph2b) val=$&v90 fall=1 td=295n targ v(ph2b) val=$&v10 fall=1 td=295n
meas tran e12 trig v(ph2e) val=$&v10 rise=1 td=295n targ v(ph2e) val=$&v90 rise=1 td=295n
meas tran e13 trig v(ph2e) val=$&v90 fall=1 td=295n targ v(ph2e) val=$&v10 fall=1 td=295n
meas tran e14 trig v(ph2eb) val=$&v10 rise=1 td=295n targ v(ph2eb) val=$&v90 rise=1 td=295n
meas tran e15 trig v(ph2eb) val=$&v90 fall=1 td=295n targ v(ph2eb) val=$&v10 fall=1 td=295n
meas tran s0 trig v(ph1) val=$&vh rise=1 td=295n targ v(ph1b) val=$&vh fall=1 td=295n
meas tran s1 trig v(ph1) val=$&vh fall=1 td=295n targ v(ph1b) val=$&vh rise=1 td=295n
meas tran s2 trig v(ph1e) val=$&vh rise=1 td=295n targ v(ph1eb) val=$&vh fall=1 td=295n
meas tran s3 trig v(ph1e) val=$&vh fall=1 td=295n targ v(ph1eb) val=$&vh rise=1 td=295n
meas tran s4 trig v(ph2) val=$&vh rise=1 td=295n targ v(ph2b) val=$&vh fall=1 td=295n
meas tran s5 trig v(ph2) val=$&vh fall=1 td=295n targ v(ph2b) val=$&vh rise=1 td=295n
meas tran s6 trig v(ph2e) val=$&vh rise=1 td=295n targ v(ph2eb) val=$&vh fall=1 td=295n
meas tran s7 trig v(ph2e) val=$&vh fall=1 td=295n targ v(ph2eb) val=$&vh rise=1 td=295n
let nomin = no_a1
let nomax = no_a1
let nomin = (nomin + no_b1 - abs(nomin - no_b1))/2
let nomax = (nomax + no_b1 + abs(nomax - no_b1))/2
let nomin = (nomin + no_a2 - abs(nomin - no_a2))/2
let nomax = (nomax + no_a2 + abs(nomax - no_a2))/2
let nomin = (nomin + no_b2 - abs(nomin - no_b2))/2
let nomax = (nomax + no_b2 + abs(nomax - no_b2))/2
let ldmin = (ld_1 + ld_2 - abs(ld_1 - ld_2))/2
let wmin = (w_l + w_e - abs(w_l - w_e))/2
let emax = e0
let emax = (emax + e1 + abs(emax - e1))/2
let emax = (emax + e2 + abs(emax - e2))/2
let emax = (emax + e3 + abs(emax - e3))/2
let emax = (emax + e4 + abs(emax - e4))/2
let emax = (emax + e5 + abs(emax - e5))/2
let emax = (emax + e6 + abs(emax - e6))/2
let emax = (emax + e7 + abs(emax - e7))/2
let emax = (emax + e8 + abs(emax - e8))/2
let emax = (emax + e9 + abs(emax - e9))/2
let emax = (emax + e10 + abs(emax - e10))/2
let emax = (emax + e11 + abs(emax - e11))/2
let emax = (emax + e12 + abs(emax - e12))/2
let emax = (emax + e13 + abs(emax - e13))/2
let emax = (emax + e14 + abs(emax - e14))/2
let emax = (emax + e15 + abs(emax - e15))/2
let smax = abs(s0)
let smax = (smax + abs(s1) + abs(smax - abs(s1)))/2
let smax = (smax + abs(s2) + abs(smax - abs(s2)))/2
let smax = (smax + abs(s3) + abs(smax - abs(s3)))/2
let smax = (smax + abs(s4) + abs(smax - abs(s4)))/2
let smax = (smax + abs(s5) + abs(smax - abs(s5)))/2
let smax = (smax + abs(s6) + abs(smax - abs(s6)))/2
let smax = (smax + abs(s7) + abs(smax - abs(s7)))/2
let nonoverlap_min_ns = nomin*1e9
let nonoverlap_max_ns = nomax*1e9
let early_lead_min_ns = ldmin*1e9
let ph2_width_ns = wmin*1e9
let edge_max_ns = emax*1e9
let skew_max_ns = smax*1e9
print nonoverlap_min_ns
print nonoverlap_max_ns
print early_lead_min_ns
print ph2_width_ns
print edge_max_ns
print skew_max_ns
.endc
.end
