* feedback networks of phase 1, phase 2 and rst around the core
* The including deck adds the C1, C2 and C3 arrays, lumped from benches/arrays.inc or
* as the unit instances that the model's characteriser writes.
* supplies, references and bias
vdd vdd 0 {vdd}
vcm vcm 0 dc 0.9 ac 0
iib ibias 0 10u
xbias ibias vcmi iota icmfb idac vdd 0 bias

* static phases, set in the control block
vph1 ph1 0 dc 0
vph1b ph1b 0 dc 0
vph2 ph2 0 dc 0
vph2b ph2b 0 dc 0
vrst rst 0 dc 0
vrstb rstb 0 dc 0

* summing-node ties of the rst state, off unless altered
vtie tie 0 dc 0
vtieb tieb 0 dc {vdd}

* trim code, mid-scale unless altered
vt0 t0 0 dc 0
vt1 t1 0 dc 0
vt2 t2 0 dc 0
vt3 t3 0 dc 0
vt4 t4 0 dc 0
vt5 t5 0 dc {vdd}

* loads
clp outp 0 2p
cln outn 0 2p

* p network
xs2p c1lp vcmi ph2 ph2b vdd 0 tgate
xs3p c1rp vcmi ph1 ph1b vdd 0 tgate
xs4p c1rp sump ph2 ph2b vdd 0 tgate
xs5p c3lp sump ph2 ph2b vdd 0 tgate
xs6p c3lp vcmi ph1 ph1b vdd 0 tgate
xs8p c3rp vcmi ph1 ph1b vdd 0 tgate
xs9p sump vcmi tie tieb vdd 0 tgate
xs7p outp c3rp ph2 ph2b vdd 0 bootsw_est

* n network
xs2n c1ln vcmi ph2 ph2b vdd 0 tgate
xs3n c1rn vcmi ph1 ph1b vdd 0 tgate
xs4n c1rn sumn ph2 ph2b vdd 0 tgate
xs5n c3ln sumn ph2 ph2b vdd 0 tgate
xs6n c3ln vcmi ph1 ph1b vdd 0 tgate
xs8n c3rn vcmi ph1 ph1b vdd 0 tgate
xs9n sumn vcmi tie tieb vdd 0 tgate
xs7n outn c3rn ph2 ph2b vdd 0 bootsw_est

* DC paths for the floating summing nodes, open at the loop's frequencies
rfp outp sump 1g noisy=0
rgp sump vcmi 100meg noisy=0
rfn outn sumn 1g noisy=0
rgn sumn vcmi 100meg noisy=0

* probes
vdp sump yn dc 0 ac 0
idp 0 sump dc 0 ac 0
vdn sumn yp dc 0 ac 0
idn 0 sumn dc 0 ac 0

