* ota
.subckt ota inp inn out1a out1b outp outn vctl vbref vrep iota vdd vss

* tail bias from the bias block's 10 uA sink at iota
xmref iota iota vdd vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=2 ad=4.35 as=4.35 pd=30.6 ps=30.6

* tail 240 uA, 24 times the reference. No cascode: with the pair's VSG near 0.9 V at
* ss cold only about 0.26 V is left below vdd. W/L = 180 keeps VDSAT near 0.17 V there.
* At W/L = 40 the tail's drain conductance let the input common mode reach the output
* through C2 with a loop gain above 1 in phase 1.
xmtail tail iota vdd vdd sky130_fd_pr__pfet_01v8_lvt w=360 l=2 ad=104.4 as=104.4 pd=720.6 ps=720.6

* input pair, lvt. The bulk goes to vdd so that body effect lifts the tail most where
* the pair's VSG is smallest: about 0.12 V at ff hot, where the tail would otherwise
* fall toward the first-stage outputs, and 0.05 V at ss cold, where the tail has the
* least room below vdd. L = 1 um doubles the first-stage gain and brings the pair's
* sigma under 1 mV. 120 uA a side in weak inversion. gm1 at 1.5 times and Cc at 1.9
* times those of the first drawn core lower the first stage's sampled noise.
xm1 out1a inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=180 l=1 ad=52.2 as=52.2 pd=360.6 ps=360.6
xm2 out1b inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=180 l=1 ad=52.2 as=52.2 pd=360.6 ps=360.6

* first-stage loads, diode-connected for common mode through the resistive sense
* and current sources for the differential signal. LVT keeps the first-stage outputs
* about 0.11 V lower, below the pair's drains at every corner.
xm3 out1a vcm1 vss vss sky130_fd_pr__nfet_01v8_lvt w=30 l=1 ad=8.7 as=8.7 pd=60.6 ps=60.6
xm4 out1b vcm1 vss vss sky130_fd_pr__nfet_01v8_lvt w=30 l=1 ad=8.7 as=8.7 pd=60.6 ps=60.6
xr1 out1a vcm1 vss sky130_fd_pr__res_high_po w=0.35 l=215
xr2 out1b vcm1 vss sky130_fd_pr__res_high_po w=0.35 l=215
* bypass the sense above a few MHz, where the load gates would otherwise add a pole
* inside the output common-mode loop
xcb1 vcm1 out1a sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcb2 vcm1 out1b sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03

* second stage, four times the load and of its type: about 480 uA and 5 mS a side
xm6a outp out1a vss vss sky130_fd_pr__nfet_01v8_lvt w=120 l=1 ad=34.8 as=34.8 pd=240.6 ps=240.6
xm6b outn out1b vss vss sky130_fd_pr__nfet_01v8_lvt w=120 l=1 ad=34.8 as=34.8 pd=240.6 ps=240.6
* current sources under common-mode control, lvt to keep the control node near
* 1 V and VSD near 0.25 V at 480 uA
xm7a outp vctl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=120 l=0.5 ad=34.8 as=34.8 pd=240.6 ps=240.6
xm7b outn vctl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=120 l=0.5 ad=34.8 as=34.8 pd=240.6 ps=240.6

* Miller compensation, 2.8 pF, nulling resistor places the zero in the left half
* plane. 0.62 squares at the kit's 1.41 um width: the P+ poly resistor comes only in
* discrete widths. The larger Cc lowers the first stage's noise and, with half the
* resistor of the first drawn core, the resistor's own noise at the output.
xrza out1a za vss sky130_fd_pr__res_high_po w=1.41 l=0.88
xrzb out1b zb vss sky130_fd_pr__res_high_po w=1.41 l=0.88
xcca za outp sky130_fd_pr__cap_mim_m3_1 w=37.3 l=37.3
xccb zb outn sky130_fd_pr__cap_mim_m3_1 w=37.3 l=37.3

* second-stage replica at 1/8 scale, one 15 um finger of each type as in the drawn
* second stage, because the kit's models are binned by finger width and narrower
* replica fingers shifted the gap vctl - vbref by up to 5.2 mV; its PMOS gate is the
* CMFB reference
* The CMFB's amplifier drives vbref so that the replica's drain vrep sits at vcm,
* where the outputs sit, so both PMOS run at the same VSD and current density.
xm6r vrep vcm1 vss vss sky130_fd_pr__nfet_01v8_lvt w=15 l=1 ad=4.35 as=4.35 pd=30.6 ps=30.6
xm7r vrep vbref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=0.5 ad=4.35 as=4.35 pd=30.6 ps=30.6
* Miller capacitor across the replica PMOS, the compensation of the replica loop
xcr vbref vrep sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 $ 0.25 pF
.ends ota
