stability of the core alone, differential loop in the phase-1 and phase-2 networks
* Tian's double injection as in the stability bench, broken between the network's
* summing nodes and the core's sump and sumn pins. Only the core's pins are probed,
* so that the deck also runs on the extracted core.

.include spice/bias.spice
.include spice/tgate.spice
.include spice/bootsw.spice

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

* summing-node ties, always off
vtie tie 0 dc 0
vtieb tieb 0 dc {vdd}

* trim code, mid-scale unless altered
vt0 t0 0 dc 0
vt1 t1 0 dc 0
vt2 t2 0 dc 0
vt3 t3 0 dc 0
vt4 t4 0 dc 0
vt5 t5 0 dc {vdd}

* core, summing-node pins on the OTA side of the break
xcore yn yp outp outn vcm ph1 ph1b ph2 ph2b rst rstb t0 t1 t2 t3 t4 t5 iota icmfb idac vdd 0 core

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
xc1p c1rp c1lp sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xc2p sump outp sky130_fd_pr__cap_mim_m3_1 w=36.93 l=36.93
xc3p c3lp c3rp sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xs7p outp c3rp ph2 ph2b vdd 0 bootsw

* n network
xs2n c1ln vcmi ph2 ph2b vdd 0 tgate
xs3n c1rn vcmi ph1 ph1b vdd 0 tgate
xs4n c1rn sumn ph2 ph2b vdd 0 tgate
xs5n c3ln sumn ph2 ph2b vdd 0 tgate
xs6n c3ln vcmi ph1 ph1b vdd 0 tgate
xs8n c3rn vcmi ph1 ph1b vdd 0 tgate
xs9n sumn vcmi tie tieb vdd 0 tgate
xc1n c1rn c1ln sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xc2n sumn outn sky130_fd_pr__cap_mim_m3_1 w=36.93 l=36.93
xc3n c3ln c3rn sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xs7n outn c3rn ph2 ph2b vdd 0 bootsw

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

.control
* read the supply
op
let vhigh = v(vdd)
set high = "$&vhigh"

set pmdm = 180
set missing = 0

foreach code 32 0 63
  * set the trim code
  alter vt0 dc=0
  alter vt1 dc=0
  alter vt2 dc=0
  alter vt3 dc=0
  alter vt4 dc=0
  alter vt5 dc=0
  if $code = 32
    alter vt5 dc=$high
  end
  if $code = 63
    alter vt0 dc=$high
    alter vt1 dc=$high
    alter vt2 dc=$high
    alter vt3 dc=$high
    alter vt4 dc=$high
    alter vt5 dc=$high
  end

  * hold phase 1 with rst high, also through the AC runs
  * ngspice solves a new operating point before every AC run, and with rst low the
  * CMFB's control node (no pin) has no DC path, which left the outputs near 1.19 V
  * at tt. The rst loop drives only that node, which a balanced differential
  * injection leaves still.
  alter vph1 dc=$high
  alter vph1b dc=0
  alter vph2 dc=0
  alter vph2b dc=$high
  alter vrst dc=$high
  alter vrstb dc=0

  * apply the input offset that this code trims
  alter vdp dc=0
  op
  let split0 = v(outp) - v(outn)
  set split0 = "$&split0"
  alter vdp dc=1e-3
  op
  let split1 = v(outp) - v(outn)
  let trimmed = 1e-3*$split0/($split0 - split1)
  set trimmed = "$&trimmed"
  alter vdp dc=$trimmed
  op
  let split = v(outp) - v(outn)
  let outcm = 0.5*(v(outp) + v(outn))
  echo "stability_core: code $code, input offset $trimmed V, outputs $&split V apart around $&outcm V"

  * cases: 1 phase 1, 2 phase 2
  foreach case 1 2
    set name = phase1
    alter vph1 dc=$high
    alter vph1b dc=0
    alter vph2 dc=0
    alter vph2b dc=$high
    if $case = 2
      set name = phase2
      alter vph1 dc=0
      alter vph1b dc=$high
      alter vph2 dc=$high
      alter vph2b dc=0
    end

    * voltage injection
    alter idp acmag=0
    alter idn acmag=0
    alter vdp acmag=1
    alter vdn acmag=1
    alter vdn acphase=180
    alter idn acphase=180
    ac dec 40 10k 2g
    let vx = v(sump)
    let ix = i(vdp)
    set first = $curplot

    * current injection
    alter vdp acmag=0
    alter vdn acmag=0
    alter idp acmag=1
    alter idn acmag=1
    ac dec 40 10k 2g
    let vx = v(sump)
    let ix = i(vdp)
    let t = -1/(1-1/(2*({$first}.ix*vx-{$first}.vx*ix)+{$first}.vx+ix))
    let tdb = db(t)
    let tph = 180/pi*cph(t)

    * find the crossover, or leave fc negative
    let fc = -1
    let phc = 0
    meas ac fc when tdb=0 fall=1
    meas ac phc find tph at=fc

    * void the figure where the phase starts by rising
    * Then the broken loop is not a negative-feedback loop, and the crossover
    * phase alone does not show stability.
    let phlow = tph[0]
    if phlow > 30
      set missing = 1
      echo "stability_core: code $code, $name starts at $&phlow deg, not a negative-feedback loop"
    end
    if fc < 0
      set missing = 1
      echo "stability_core: code $code, $name has no crossover"
    else
      * wrap the crossover phase to -180 to 180 deg
      let phwrap = phc - 360*floor((phc + 180)/360)
      let pm = 180 - abs(phwrap)
      echo "stability_core: code $code, $name crossover $&fc Hz, phase margin $&pm deg"
      if $&pm < $pmdm
        set pmdm = "$&pm"
      end
    end
  end
end
if $missing = 0
  echo "pm_dm_deg = $pmdm"
end
.endc
.end
