* bootsw
* While off, the capacitor charges to vdd and the gate is held at vss. While on, the
* capacitor sits between a and the gate, so VGS stays near vdd and no oxide sees much
* more than vdd. The enable inverter is internal so that the gate stays low even with
* en and enb both low during a supply ramp. PMOS devices on the top plate keep their
* body there.
* bootsw_dev holds the devices, with the internal nodes as ports so that the
* estimated wire loads in bootsw_est can reach them.
.subckt bootsw_dev a b en enb vdd vss top bot g
* main switch and parallel PMOS
xms a g b vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=1
+ ad=2.9 as=2.9 pd=20.58 ps=20.58
xmpar a enb b vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
* bootstrap capacitor: capm (c0) on top, m3 (c1) on bot
xcb top bot sky130_fd_pr__cap_mim_m3_1 w=12 l=12
* internal enable inverter
xmiip enbi en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xmiin enbi en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* charge path (off)
xmptop vdd g top top sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnbot bot enbi vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
* gate pull-down (off), mng1 shields mng2 from the boosted gate
xmng1 g vdd n1 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1
+ ad=0.87 as=0.87 pd=6.58 ps=6.58
xmng2 n1 enbi vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1
+ ad=0.87 as=0.87 pd=6.58 ps=6.58
* boost path (on)
xmpon g pg top top sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnin bot g a vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
* control of mpon's gate
xmppg pg g top top sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
xmnpga pg g bot vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnpgb pg en bot vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends bootsw_dev

* the switch as drawn in the core: its wiring comes from the extracted layout
.subckt bootsw a b en enb vdd vss
xd a b en enb vdd vss top bot g bootsw_dev
.ends bootsw
