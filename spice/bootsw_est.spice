* bootsw_est
* The bootstrapped switches outside the drawn core (filter input, C3 output side):
* the devices of bootsw with estimated wire loads on their internal nodes.
.subckt bootsw_est a b en enb vdd vss
xd a b en enb vdd vss top bot g bootsw_dev
cwtop top vss 10f
cwbot bot vss 20f
cwg g vss 3f
cwa a vss 3f
cwb b vss 3f
.ends bootsw_est
