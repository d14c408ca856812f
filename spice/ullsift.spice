* ullsift
.subckt ullsift inp inn outp outn clk rst trim0 trim1 trim2 trim3 trim4 trim5 ibias vcm ph1 vdd vss

* clocks, bias and the OTA core
xclk clk ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb vdd vss clockgen
xbias ibias vcmi iota icmfb idac vdd vss bias
xcore sump sumn outp outn vcm ph1 ph1b ph2 ph2b rst rstb trim0 trim1 trim2 trim3 trim4 trim5 iota icmfb idac vdd vss core

* switched-capacitor network
xnet inp inn sump sumn outp outn vcmi ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb rst rstb vdd vss network

* ph1 leaves for the control logic, which gates the ADC strobe with it. Estimated
* wire: about 300 um across the macro at 0.13 fF/um.
cph1 ph1 vss 40f

* rst complement
xrstn rstb rst vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
xrstp rstb rst vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6
.ends ullsift
