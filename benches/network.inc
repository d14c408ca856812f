* schematic leaves of the core in the phase-1, phase-2 and rst networks
.include benches/feedback.inc
.include benches/arrays.inc

* OTA, CMFB and trim DAC
xota yp yn out1a out1b outp outn yctl vbref yrep iota vdd 0 ota
xcmfb outp outn vcm xctl vbref vrep ph1 ph1b ph2 ph2b rst rstb icmfb vdd 0 cmfb
xdac out1a out1b t0 t1 t2 t3 t4 t5 idac vdd 0 trimdac

* DC path for the floating control node, open at the loop's frequencies
rhold yctl vhold 1g noisy=0
vhold vhold 0 dc 1

* common-mode probes
vcx xctl yctl dc 0 ac 0
icx 0 xctl dc 0 ac 0

* replica loop probes, between the replica drain and the CMFB's amplifier, which
* carries both the amplifier input and the Miller capacitor
vrx yrep vrep dc 0 ac 0
irx 0 yrep dc 0 ac 0
