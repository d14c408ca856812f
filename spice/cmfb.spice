* cmfb
.subckt cmfb outp outn vcm vctl vbref vrep ph1 ph1b ph2 ph2b rst rstb icmfb vdd vss

* sense capacitors, always across output and control node (0.5 pF a side)
xccp1 vctl outp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xccp2 vctl outp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xccn1 vctl outn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xccn2 vctl outn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03

* refresh capacitors, one 0.25 pF unit a side
xcsp sbotp stopp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcsn sbotn stopn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03

* phase 1: refresh plates to vcm and the replica reference
xs1p vcm stopp ph1 ph1b vdd vss bootsw
xs1n vcm stopn ph1 ph1b vdd vss bootsw
xn1p sbotp ph1 vbref vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
xp1p sbotp ph1b vbref vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6
xn1n sbotn ph1 vbref vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
xp1n sbotn ph1b vbref vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6

* phase 2: refresh capacitors across output and control node
* Their charge matches in steady state, so these switches only set the refresh rate
xs2p outp stopp ph2 ph2b vdd vss bootsw
xs2n outn stopn ph2 ph2b vdd vss bootsw
xn2p sbotp ph2 vctl vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
xp2p sbotp ph2b vctl vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6
xn2n sbotn ph2 vctl vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
xp2n sbotn ph2b vctl vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6

* rst loop: resistive common-mode sense, 200 kOhm a side
xrsp outp vsense vss sky130_fd_pr__res_high_po w=0.35 l=215
xrsn outn vsense vss sky130_fd_pr__res_high_po w=0.35 l=215

* rst loop amplifier, lvt pair so the 0.9 V inputs leave room for the tail
xa1 am vsense at  vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.6 ps=8.6
xa2 ao vcm    at  vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.6 ps=8.6
xa3 am am  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.6 ps=4.6
xa4 ao am  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.6 ps=4.6

* tail 1 uA from the 2 uA reference, switched off outside rst. The low gm keeps this
* path well under the sense capacitors at the common-mode crossover
xa6 icmfb icmfb vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.6 ps=2.6
xa5 at icmfb aen vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.6 ps=2.6
xa7 aen rst vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6

* rst loop output onto the control node
xn3 ao rst vctl vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
xp3 ao rstb vctl vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6

* replica amplifier: drives vbref until the replica drain vrep sits at vcm
* vrep rising turns up the mirror and raises vbref, which turns the replica PMOS down.
xr1 rd vrep rt vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.6 ps=8.6 $ same pair as the rst amplifier
xr2 vbref vcm rt vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.6 ps=8.6
xr3 rd rd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.6 ps=4.6
xr4 vbref rd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.6 ps=4.6
xr5 rt icmfb vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.6 ps=2.6 $ 2 uA, the icmfb reference itself
.ends cmfb
