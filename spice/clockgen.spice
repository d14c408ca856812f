* clockgen

.subckt clockgen_inv i o vdd vss wn=1 wp=2
xp o i vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 nf=1
+ ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
xn o i vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 nf=1
+ ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
.ends clockgen_inv

.subckt clockgen_nor2 a b o vdd vss wn=1 wp=4
xpa x a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 nf=1
+ ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
xpb o b x vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 nf=1
+ ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
xna o a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 nf=1
+ ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
xnb o b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 nf=1
+ ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
.ends clockgen_nor2

* always-on transmission gate in place of an inverter's delay
.subckt clockgen_tgon i o vdd vss wn=1 wp=2
xn i vdd o vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 nf=1
+ ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
xp i vss o vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 nf=1
+ ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
.ends clockgen_tgon

* output pair, out follows i and outb is its complement
.subckt clockgen_drv i out outb vdd vss
xt i t vdd vss clockgen_tgon wn=0.42 wp=1
xs i s vdd vss clockgen_inv wn=0.42 wp=1
xpt t u vdd vss clockgen_inv wn=0.8 wp=3
xps s v vdd vss clockgen_inv wn=0.8 wp=3
xbt u out vdd vss clockgen_inv wn=2 wp=7.5 $ 0.3 ns edges into 250 fF at ff_cold, 0.8 ns at ss_hot
xbs v outb vdd vss clockgen_inv wn=2 wp=7.5 $ wp/wn balances rise and fall at ss_cold
xeu u vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ 34 fF
xev v vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ 34 fF
.ends clockgen_drv

* lead delay, inverting: a falling i reaches o after about 0.45 ns at ff_cold
.subckt clockgen_lead i o vdd vss
xr i r vss sky130_fd_pr__res_high_po w=0.35 l=12 $ 12 kOhm
xc vss r vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 17 fF while r is above vtn
xb r o vdd vss clockgen_inv wn=3 wp=2 $ low threshold, so only the falling edge is slow
.ends clockgen_lead

* non-overlap delay, inverting: a rising i reaches o after about 1.6 ns at ff_cold
.subckt clockgen_gap i o vdd vss
xr i r vss sky130_fd_pr__res_high_po w=0.35 l=22 $ 21 kOhm
xc vdd r vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=1.5 nf=1
+ ad=2.03 as=2.03 pd=14.58 ps=14.58 $ 88 fF below vdd - |vtp|; w=8 gave 3.07 ns at ss_hot once drawn
xb r o vdd vss clockgen_inv wn=2 wp=12 $ high threshold, so only the rising edge is slow
.ends clockgen_gap

* Each delay drives its resistor straight from the node before it, so the late
* nodes l1b and l2b are inverted and ph1 and ph2 come from the complement side
* of their drivers. From an all-zero start, clk = 0 forces phase 1.
.subckt clockgen clk ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb vdd vss
* buffer the clock
xi1 clk ckn vdd vss clockgen_inv wn=1 wp=2.5
xi2 ckn ckp vdd vss clockgen_inv wn=1 wp=2.5

* cross-couple the NORs
xnor1 ckp f2 n1 vdd vss clockgen_nor2 wn=1 wp=4
xnor2 ckn f1 n2 vdd vss clockgen_nor2 wn=1 wp=4

* delay the late phases
xl1 n1 l1b vdd vss clockgen_lead
xl2 n2 l2b vdd vss clockgen_lead

* delay the feedback
xg1 l1b f1 vdd vss clockgen_gap
xg2 l2b f2 vdd vss clockgen_gap

* drive the switches
xo1e n1 ph1e ph1eb vdd vss clockgen_drv
xo1 l1b ph1b ph1 vdd vss clockgen_drv
xo2e n2 ph2e ph2eb vdd vss clockgen_drv
xo2 l2b ph2b ph2 vdd vss clockgen_drv

* These 22 fF loads, with the 34 fF ones in the drivers, hold the internal edges
* near 15 V/ns at ff_cold. Sharper edges there cost ngspice about twice the
* Newton iterations a time point in the whole filter.
xeckn ckn vss sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xeckp ckp vss sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xen1 n1 vss sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xen2 n2 vss sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xel1 l1b vss sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xel2 l2b vss sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xef1 f1 vss sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xef2 f2 vss sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2

.ends clockgen
