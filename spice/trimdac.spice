* trimdac
.subckt trimdac outa outb t0 t1 t2 t3 t4 t5 idac vdd vss

* define the 0.18 uA unit
* Every bit and the reference repeat this one unit, because a width-scaled
* sink of W = 0.5 runs 25% low against a wide one (narrow-width shift).
* The LVT cascode shares the sink gate, so the threshold difference holds the
* sink drain near 0.28 V and the outputs comply down to about 0.4 V.
.subckt trimdac_unit d g vss
xsink y g z vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ upper half of a 0.5/32 sink, 0.8% unit sigma
xsinklow z g vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ lower half, a single L = 32 is past the model bins
xcascode d g y vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak inversion, VGS about 0.28 V below the sink's
.ends trimdac_unit

* group the units in binary
.subckt trimdac_unit2 d g vss
x1 d g vss trimdac_unit
x2 d g vss trimdac_unit
.ends trimdac_unit2

.subckt trimdac_unit4 d g vss
x1 d g vss trimdac_unit2
x2 d g vss trimdac_unit2
.ends trimdac_unit4

.subckt trimdac_unit8 d g vss
x1 d g vss trimdac_unit4
x2 d g vss trimdac_unit4
.ends trimdac_unit8

.subckt trimdac_unit16 d g vss
x1 d g vss trimdac_unit8
x2 d g vss trimdac_unit8
.ends trimdac_unit16

* steer one bit to outa or outb
* Both switch gates come from inverters, so a trim pin sees one small gate.
.subckt trimdac_steer d t outa outb vdd vss
xinvn tb t vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static logic
xinvp tb t vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the NMOS width
xbufn ta tb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static logic
xbufp ta tb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the NMOS width
xswa outa ta d vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ triode, at most 46 mV across it at 6 uA
xswb outb tb d vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as the outa switch
.ends trimdac_steer

* take idac into a 16-unit diode
xref idac idac vss trimdac_unit16

* sink the bits
xbit0 d0 idac vss trimdac_unit
xbit1 d1 idac vss trimdac_unit2
xbit2 d2 idac vss trimdac_unit4
xbit3 d3 idac vss trimdac_unit8
xbit4 d4 idac vss trimdac_unit16
xbit5a d5 idac vss trimdac_unit16
xbit5b d5 idac vss trimdac_unit16

* steer the bits
xsteer0 d0 t0 outa outb vdd vss trimdac_steer
xsteer1 d1 t1 outa outb vdd vss trimdac_steer
xsteer2 d2 t2 outa outb vdd vss trimdac_steer
xsteer3 d3 t3 outa outb vdd vss trimdac_steer
xsteer4 d4 t4 outa outb vdd vss trimdac_steer
xsteer5 d5 t5 outa outb vdd vss trimdac_steer
.ends trimdac
