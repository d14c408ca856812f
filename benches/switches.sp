switches: on-resistance of tgate at vcmi and of bootsw from 0.4 to 1.4 V
* tgate: DC, en = vdd, a forced, b held 1 mV above a; R = 1 mV / I, swept over
* 0.40 to 0.50 V (tgate_vcmi_ohm, the worst) and at 0.9 V (tgate_midrail_ohm).
* bootsw: eleven copies, each with a driven through 1 kOhm from its own level and
* b loaded by 1 pF (kit MIM). A real 10 MHz enable (pulse source, 1 ns edges,
* 45 ns on-time) runs from an all-zero start: every node at 0 and vdd ramped
* over 20 ns (uic). During each on-time a 20 uA sink pulls on b, and
* R = v(a,b) / 20 uA, the worst over the eleven copies and over 345 to 368 ns
* (the last 23 ns of the fourth on-time), is bootsw_ohm. v(a) sits 20 mV below
* its source, so the sources are set 20 mV above 0.4 ... 1.4 V. The copies are
* bootsw_est, the switches outside the core with their estimated wire loads.

* the tgate's own steady supply (DC analysis), and the ramped one of the bootsw copies
vddt vddt 0 {vdd}
vdd vdd 0 pwl(0 0 20n {vdd})

* tgate
vtin ta 0 0.45
vtdv tb ta 1m
xtg ta tb vddt 0 vddt 0 tgate

* bootsw enable: on 26 to 71 ns and every 100 ns after (1 ns edges)
ven en 0 pulse(0 {vdd} 25n 1n 1n 45n 100n)
benb enb 0 v = v(vdd) - v(en)
* on-time sinks: 20 uA from 29 to 69 ns and every 100 ns after
vin0 in0 0 0.42
rin0 in0 a0 1k
xbs0 a0 b0 en enb vdd 0 bootsw_est
xcl0 b0 0 sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3
ib0 b0 0 pulse(0 20u 28n 1n 1n 40n 100n)
vin1 in1 0 0.52
rin1 in1 a1 1k
xbs1 a1 b1 en enb vdd 0 bootsw_est
xcl1 b1 0 sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3
ib1 b1 0 pulse(0 20u 28n 1n 1n 40n 100n)
vin2 in2 0 0.62
rin2 in2 a2 1k
xbs2 a2 b2 en enb vdd 0 bootsw_est
xcl2 b2 0 sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3
ib2 b2 0 pulse(0 20u 28n 1n 1n 40n 100n)
vin3 in3 0 0.72
rin3 in3 a3 1k
xbs3 a3 b3 en enb vdd 0 bootsw_est
xcl3 b3 0 sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3
ib3 b3 0 pulse(0 20u 28n 1n 1n 40n 100n)
vin4 in4 0 0.82
rin4 in4 a4 1k
xbs4 a4 b4 en enb vdd 0 bootsw_est
xcl4 b4 0 sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3
ib4 b4 0 pulse(0 20u 28n 1n 1n 40n 100n)
vin5 in5 0 0.92
rin5 in5 a5 1k
xbs5 a5 b5 en enb vdd 0 bootsw_est
xcl5 b5 0 sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3
ib5 b5 0 pulse(0 20u 28n 1n 1n 40n 100n)
vin6 in6 0 1.02
rin6 in6 a6 1k
xbs6 a6 b6 en enb vdd 0 bootsw_est
xcl6 b6 0 sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3
ib6 b6 0 pulse(0 20u 28n 1n 1n 40n 100n)
vin7 in7 0 1.12
rin7 in7 a7 1k
xbs7 a7 b7 en enb vdd 0 bootsw_est
xcl7 b7 0 sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3
ib7 b7 0 pulse(0 20u 28n 1n 1n 40n 100n)
vin8 in8 0 1.22
rin8 in8 a8 1k
xbs8 a8 b8 en enb vdd 0 bootsw_est
xcl8 b8 0 sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3
ib8 b8 0 pulse(0 20u 28n 1n 1n 40n 100n)
vin9 in9 0 1.32
rin9 in9 a9 1k
xbs9 a9 b9 en enb vdd 0 bootsw_est
xcl9 b9 0 sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3
ib9 b9 0 pulse(0 20u 28n 1n 1n 40n 100n)
vin10 in10 0 1.42
rin10 in10 a10 1k
xbs10 a10 b10 en enb vdd 0 bootsw_est
xcl10 b10 0 sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3
ib10 b10 0 pulse(0 20u 28n 1n 1n 40n 100n)
.control
save v(a0) v(b0) v(a1) v(b1) v(a2) v(b2) v(a3) v(b3) v(a4) v(b4) v(a5) v(b5)
+ v(a6) v(b6) v(a7) v(b7) v(a8) v(b8) v(a9) v(b9) v(a10) v(b10) i(vtdv)
* tgate over vcmi, 0.40 to 0.50 V, and at mid-rail for the record
dc vtin 0.4 0.5 0.005
let rtg = 1m/abs(i(vtdv))
meas dc tgate_vcmi_ohm max rtg
print tgate_vcmi_ohm
dc vtin 0.85 0.95 0.05
let rtm = 1m/abs(i(vtdv))
meas dc tgate_midrail_ohm find rtm at=0.9
print tgate_midrail_ohm
* bootsw from an all-zero start; w(t) is the largest v(a,b) of the eleven copies
tran 0.05n 380n uic
let w = v(a0) - v(b0)
let d = v(a1) - v(b1)
let w = (w + d + abs(w - d))/2
let d = v(a2) - v(b2)
let w = (w + d + abs(w - d))/2
let d = v(a3) - v(b3)
let w = (w + d + abs(w - d))/2
let d = v(a4) - v(b4)
let w = (w + d + abs(w - d))/2
let d = v(a5) - v(b5)
let w = (w + d + abs(w - d))/2
let d = v(a6) - v(b6)
let w = (w + d + abs(w - d))/2
let d = v(a7) - v(b7)
let w = (w + d + abs(w - d))/2
let d = v(a8) - v(b8)
let w = (w + d + abs(w - d))/2
let d = v(a9) - v(b9)
let w = (w + d + abs(w - d))/2
let d = v(a10) - v(b10)
let w = (w + d + abs(w - d))/2
meas tran bootsw_vab max w from=345n to=368n
let bootsw_ohm = bootsw_vab/20u
print bootsw_ohm
.endc
.end
