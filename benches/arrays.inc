* capacitor arrays of the feedback networks, lumped to each array's total area

* p network
xc1p c1rp c1lp sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xc2p sump outp sky130_fd_pr__cap_mim_m3_1 w=36.93 l=36.93
xc3p c3lp c3rp sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

* n network
xc1n c1rn c1ln sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xc2n sumn outn sky130_fd_pr__cap_mim_m3_1 w=36.93 l=36.93
xc3n c3ln c3rn sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
