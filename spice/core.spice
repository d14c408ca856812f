* core
.subckt core sump sumn outp outn vcm ph1 ph1b ph2 ph2b rst rstb trim0 trim1 trim2 trim3 trim4 trim5 iota icmfb idac vdd vss

* p summing node drives the inverting input, so each path is non-inverting
xota sumn sump out1a out1b outp outn vctl vbref vrep iota vdd vss ota
xcmfb outp outn vcm vctl vbref vrep ph1 ph1b ph2 ph2b rst rstb icmfb vdd vss cmfb

* raising the code pulls current from out1a, which raises outp
xdac out1a out1b trim0 trim1 trim2 trim3 trim4 trim5 idac vdd vss trimdac
.ends core
