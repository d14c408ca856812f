stability bench, OTA loop gain in the phase-1, phase-2 and rst networks
* Loop gain by Tian's double injection: a 0 V source in series at the break and a
* current source into its driving side, one AC run each. The differential loop is
* broken at the OTA inputs, the common-mode loop at the control node and the replica
* loop at the replica drain.
* Lumped capacitors of the unit arrays' total area stand in for the arrays.
* Every case is run at trim codes 32, 0 and 63, because the trim DAC moves the
* first-stage operating point.

.include benches/network.inc

.control
* read the supply
op
let vhigh = v(vdd)
set high = "$&vhigh"

set pmdm = 180
set pmcm = 180
set pmrep = 180
set missing = 0
set names = ( rst phase1 phase2 )
set kinds = ( dm cm rep )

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

  * hold the control node where the rst-state amplifier puts the outputs at vcm
  * with the summing nodes left on their DC paths, because with them tied the
  * outputs saturate at codes 0 and 63 and that level is wrong for the clocked cases
  alter vph1 dc=$high
  alter vph1b dc=0
  alter vph2 dc=0
  alter vph2b dc=$high
  alter vrst dc=$high
  alter vrstb dc=0
  alter vtie dc=0
  alter vtieb dc=$high

  * apply the input offset that this code trims, so that the first stage is
  * balanced as in a trimmed part; the outputs move linearly with it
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
  let hold = v(yctl)
  let split = v(outp) - v(outn)
  alter vhold dc=$&hold
  echo "stability: code $code, input offset $trimmed V, outputs $&split V apart, control node held at $&hold V"

  * cases: 0 rst, 1 phase 1, 2 phase 2; loops: 0 differential, 1 common mode
  foreach case 0 1 2
    alter vph1 dc=0
    alter vph1b dc=$high
    alter vph2 dc=0
    alter vph2b dc=$high
    alter vrst dc=0
    alter vrstb dc=$high
    alter vtie dc=0
    alter vtieb dc=$high
    if $case = 0
      alter vrst dc=$high
      alter vrstb dc=0
      alter vtie dc=$high
      alter vtieb dc=0
    end
    if $case = 2
      alter vph2 dc=$high
      alter vph2b dc=0
    else
      alter vph1 dc=$high
      alter vph1b dc=0
    end

    * rst leaves the differential loop open, so only its common-mode loops are run
    foreach kind 0 1 2
      let skip = 0
      if $case = 0
        if $kind = 0
          let skip = 1
        end
      end

      * The trim DAC holds the first stage's common mode, so the replica loop is run at code 32 alone
      if $kind = 2
        if $code ne 32
          let skip = 1
        end
      end
      if skip = 0
        let index = $case + 1
        set name = $names[$&index]
        let index = $kind + 1
        set loopname = $kinds[$&index]
        set probe = sump
        set breaker = vdp
        if $kind = 1
          set probe = xctl
          set breaker = vcx
        end
        if $kind = 2
          set probe = yrep
          set breaker = vrx
        end

        * voltage injection
        alter vdp acmag=0
        alter vdn acmag=0
        alter vcx acmag=0
        alter vrx acmag=0
        alter irx acmag=0
        alter idp acmag=0
        alter idn acmag=0
        alter icx acmag=0
        alter vdn acphase=0
        alter idn acphase=0
        if $kind = 0
          alter vdp acmag=1
          alter vdn acmag=1
          alter vdn acphase=180
          alter idn acphase=180
        end
        if $kind = 1
          alter vcx acmag=1
        end
        if $kind = 2
          alter vrx acmag=1
        end
        ac dec 40 10k 2g
        let vx = v($probe)
        let ix = i($breaker)
        set first = $curplot

        * current injection
        alter vdp acmag=0
        alter vdn acmag=0
        alter vcx acmag=0
        alter vrx acmag=0
        if $kind = 0
          alter idp acmag=1
          alter idn acmag=1
        end
        if $kind = 1
          alter icx acmag=1
        end
        if $kind = 2
          alter irx acmag=1
        end
        ac dec 40 10k 2g
        let vx = v($probe)
        let ix = i($breaker)
        let t = -1/(1-1/(2*({$first}.ix*vx-{$first}.vx*ix)+{$first}.vx+ix))
        let tdb = db(t)
        let tph = 180/pi*cph(t)

        * a crossover that is not found leaves fc negative and voids the figures
        let fc = -1
        let phc = 0
        meas ac fc when tdb=0 fall=1
        meas ac phc find tph at=fc

        * void the figures where the phase starts by rising, because then the broken
        * loop is not a stable negative-feedback loop and the crossover phase alone
        * does not show stability; a start below 0 is only a pole under 10 kHz
        let phlow = tph[0]
        if phlow > 30
          set missing = 1
          echo "stability: code $code, $name $loopname starts at $&phlow deg, not a negative-feedback loop"
        end
        if fc < 0
          set missing = 1
          echo "stability: code $code, $name $loopname has no crossover"
        else
          * margin from the crossover phase, wrapped to -180 to 180 deg, against the
          * -180 deg of a negative-feedback loop's instability point
          let phwrap = phc - 360*floor((phc + 180)/360)
          let pm = 180 - abs(phwrap)
          echo "stability: code $code, $name $loopname crossover $&fc Hz, phase margin $&pm deg"
          if $kind = 0
            if $&pm < $pmdm
              set pmdm = "$&pm"
            end
          end
          if $kind = 1
            if $&pm < $pmcm
              set pmcm = "$&pm"
            end
          end
          if $kind = 2
            if $&pm < $pmrep
              set pmrep = "$&pm"
            end
          end
        end
      end
    end
  end
end
if $missing = 0
  echo "pm_dm_deg = $pmdm"
  echo "pm_cm_deg = $pmcm"
  echo "pm_replica_deg = $pmrep"
end
.endc
.end
