network_caps: capacitor ratios of the switched-capacitor network with its switches held
* The phase-2 transfer moves charge onto each side's summing-node island (sum, c1r
* and c3l through S4 and S5) from the nodes that change between the phases, so the
* filter's ratios are the capacitances from those nodes to the island, with the
* other side's nodes moving the opposite way. Three copies of the network have every
* pin held by a voltage source at 0.45 V, and one AC run at 100 kHz reads each
* capacitance from the current into the held summing nodes:
*   xca, ph1 and ph2e high: +1 V on inp and -1 V on inn reach C1, c3r sits at vcmi: C1
*   xcb, ph1 and ph2e high: +1 V on outp and -1 V on outn, c3r still at vcmi: C2
*   xcc, phase 2 (ph2 and ph2e high): the same outputs, now also on c3r: C2 + C3
* The first state never occurs in operation, but it holds the island exactly as
* phase 2 does while C1's input plate follows inp.
* The bootstrapped switches' gates have no DC path with the enables held, so S1 and
* S7 conduct through their parallel PMOS only. At 0.9 V that PMOS is barely on at
* ss_cold, so every pin sits at 0.45 V, and the gain is withheld if any current is
* more than 0.5 deg from quadrature, as it is when a switch is not fully on.
* Each figure is printed for the p side, then the n side. dc_gain_db is
* 20 log10(C1/C3), pole is C2/(C2 + C3) (ideally 11/15).

vdd vdd 0 {vdd}
vhi hi 0 {vdd}

* switch states, pins ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb rst rstb
xca ina inb sa1 sa2 oa1 oa2 ma hi 0 0 hi 0 hi hi 0 0 hi vdd 0 network
xcb ib1 ib2 sb1 sb2 outpb outnb mb hi 0 0 hi 0 hi hi 0 0 hi vdd 0 network
xcc ic1 ic2 sc1 sc2 outpc outnc mc 0 hi 0 hi hi 0 hi 0 0 hi vdd 0 network

* held pins, the driven ones with AC
vina ina 0 dc 0.45 ac 1
vinb inb 0 dc 0.45 ac 1 180
vsa1 sa1 0 dc 0.45
vsa2 sa2 0 dc 0.45
voa1 oa1 0 dc 0.45
voa2 oa2 0 dc 0.45
vma ma 0 dc 0.45

vib1 ib1 0 dc 0.45
vib2 ib2 0 dc 0.45
vsb1 sb1 0 dc 0.45
vsb2 sb2 0 dc 0.45
voutpb outpb 0 dc 0.45 ac 1
voutnb outnb 0 dc 0.45 ac 1 180
vmb mb 0 dc 0.45

vic1 ic1 0 dc 0.45
vic2 ic2 0 dc 0.45
vsc1 sc1 0 dc 0.45
vsc2 sc2 0 dc 0.45
voutpc outpc 0 dc 0.45 ac 1
voutnc outnc 0 dc 0.45 ac 1 180
vmc mc 0 dc 0.45

.control
ac lin 1 100k 100k
let w = 2*pi*100e3

* capacitances in pF, from the imaginary part of each summing node's current
let c1p = 1e12*abs(imag(vsa1#branch))/w
let c1n = 1e12*abs(imag(vsa2#branch))/w
let c2p = 1e12*abs(imag(vsb1#branch))/w
let c2n = 1e12*abs(imag(vsb2#branch))/w
let c23p = 1e12*abs(imag(vsc1#branch))/w
let c23n = 1e12*abs(imag(vsc2#branch))/w
let c3p = c23p - c2p
let c3n = c23n - c2n

* ratios
let gainp = 20*log10(c1p/c3p)
let gainn = 20*log10(c1n/c3n)
let polep = c2p/c23p
let polen = c2n/c23n

* worst phase error of the held currents
let worst = 0
let dev = abs(abs(180/pi*cph(vsa1#branch)) - 90)
let worst = max(worst, dev)
let dev = abs(abs(180/pi*cph(vsa2#branch)) - 90)
let worst = max(worst, dev)
let dev = abs(abs(180/pi*cph(vsb1#branch)) - 90)
let worst = max(worst, dev)
let dev = abs(abs(180/pi*cph(vsb2#branch)) - 90)
let worst = max(worst, dev)
let dev = abs(abs(180/pi*cph(vsc1#branch)) - 90)
let worst = max(worst, dev)
let dev = abs(abs(180/pi*cph(vsc2#branch)) - 90)
let worst = max(worst, dev)
echo "network_caps: held currents within $&worst deg of quadrature"

set numdgt = 7
echo "c1_pf = $&c1p"
echo "c1_pf = $&c1n"
echo "c2_pf = $&c2p"
echo "c2_pf = $&c2n"
echo "c3_pf = $&c3p"
echo "c3_pf = $&c3n"
echo "pole = $&polep"
echo "pole = $&polen"
if worst < 0.5
  echo "dc_gain_db = $&gainp"
  echo "dc_gain_db = $&gainn"
else
  echo "network_caps: gain withheld, a switch is not fully on"
end
.endc
.end
