* array reader case: C1 2, C2 5, C3 2 units a side
.subckt ota_stub a b
xc1p1 c1rp c1lp sky130_fd_pr__cap_mim_m3_1 w=20 l=20
.ends ota_stub

.subckt network inp inn outp outn vdd vss
* switches are left out
xs4p c1rp sump ph2e ph2eb vdd vss tgate
xc1p1 c1rp c1lp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xc1p2 c1rp c1lp sky130_fd_pr__cap_mim_m3_1
+ w=11.03 l=11.03
xc1n1 c1rn c1ln sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XC1N2 C1RN C1LN sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
xc2p1 sump outp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xc2p2 sump outp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xc2p3 sump outp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xc2p4 sump outp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xc2p5 sump outp sky130_fd_pr__cap_mim_m3_1 w=11.030 l=11.030
xc2n1 sumn outn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xc2n2 sumn outn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xc2n3 sumn outn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xc2n4 sumn outn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xc2n5 sumn outn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xc3p1 c3lp c3rp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xc3p2 c3lp c3rp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xc3n1 c3ln c3rn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xc3n2 c3ln c3rn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
* a decoupling capacitor on other nets does not count
xdecap vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends network
