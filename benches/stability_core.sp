stability of the core alone, differential loop in the phase-1 and phase-2 networks
* Tian's double injection as in the stability bench, broken between the network's
* summing nodes and the core's sump and sumn pins. Only the core's pins are probed,
* so that the deck also runs on the extracted core.

.include spice/bias.spice
.include spice/tgate.spice
.include spice/bootsw.spice
.include spice/bootsw_est.spice

.include benches/feedback.inc
.include benches/arrays.inc

* core, summing-node pins on the OTA side of the break
xcore yn yp outp outn vcm ph1 ph1b ph2 ph2b rst rstb t0 t1 t2 t3 t4 t5 iota icmfb idac vdd 0 core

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
