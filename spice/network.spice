* network
* Switches and capacitor arrays of both sides. C1, C2 and C3 are 0.25 pF units;
* the top plate of C1 faces the summing-node switch.
.subckt network inp inn sump sumn outp outn vcmi ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb rst rstb vdd vss

* p path: sample on C1 in phase 1, transfer into sump in phase 2
xs1p inp c1lp ph1 ph1b vdd vss bootsw
xs2p c1lp vcmi ph2 ph2b vdd vss tgate_dev
xs3p c1rp vcmi ph1e ph1eb vdd vss tgate_dev
xs4p c1rp sump ph2e ph2eb vdd vss tgate_dev

* p path: damping capacitor, reset to vcmi in phase 1
xs5p c3lp sump ph2e ph2eb vdd vss tgate_dev
xs6p c3lp vcmi ph1e ph1eb vdd vss tgate_dev
xs7p outp c3rp ph2 ph2b vdd vss bootsw
xs8p c3rp vcmi ph1 ph1b vdd vss tgate_dev

* p path: rst ties the summing node to vcmi
xs9p sump vcmi rst rstb vdd vss tgate_dev

* n path, mirror image
xs1n inn c1ln ph1 ph1b vdd vss bootsw
xs2n c1ln vcmi ph2 ph2b vdd vss tgate_dev
xs3n c1rn vcmi ph1e ph1eb vdd vss tgate_dev
xs4n c1rn sumn ph2e ph2eb vdd vss tgate_dev
xs5n c3ln sumn ph2e ph2eb vdd vss tgate_dev
xs6n c3ln vcmi ph1e ph1eb vdd vss tgate_dev
xs7n outn c3rn ph2 ph2b vdd vss bootsw
xs8n c3rn vcmi ph1 ph1b vdd vss tgate_dev
xs9n sumn vcmi rst rstb vdd vss tgate_dev

* C1, four units a side
xc1p1 c1rp c1lp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xc1p2 c1rp c1lp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xc1p3 c1rp c1lp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xc1p4 c1rp c1lp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xc1n1 c1rn c1ln sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xc1n2 c1rn c1ln sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xc1n3 c1rn c1ln sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xc1n4 c1rn c1ln sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03

* C2, eleven units a side, sets the pole with C3
xc2p1 sump outp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xc2p2 sump outp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xc2p3 sump outp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xc2p4 sump outp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xc2p5 sump outp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xc2p6 sump outp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xc2p7 sump outp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xc2p8 sump outp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xc2p9 sump outp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xc2p10 sump outp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xc2p11 sump outp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xc2n1 sumn outn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xc2n2 sumn outn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xc2n3 sumn outn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xc2n4 sumn outn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xc2n5 sumn outn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xc2n6 sumn outn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xc2n7 sumn outn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xc2n8 sumn outn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xc2n9 sumn outn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xc2n10 sumn outn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xc2n11 sumn outn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03

* C3, four units a side, equal to C1 for unity DC gain and cancelled common-mode charge
xc3p1 c3lp c3rp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xc3p2 c3lp c3rp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xc3p3 c3lp c3rp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xc3p4 c3lp c3rp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xc3n1 c3ln c3rn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xc3n2 c3ln c3rn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xc3n3 c3ln c3rn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xc3n4 c3ln c3rn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
.ends network
