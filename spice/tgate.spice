* tgate
* Used only near vcmi, where the NMOS conducts. The small PMOS partly cancels the
* NMOS channel charge on the clock edges.
.subckt tgate_dev a b en enb vdd vss
xmn a en b vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=1
+ ad=2.9 as=2.9 pd=20.58 ps=20.58
xmp a enb b vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends tgate_dev

* the devices with estimated wire loads, where no layout is extracted
.subckt tgate a b en enb vdd vss
xd a b en enb vdd vss tgate_dev
cwa a vss 2f
cwb b vss 2f
.ends tgate
