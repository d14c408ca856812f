headroom bench, saturation margins of the core in the phase-1 hold state
* The blocks are the schematic leaves, because device probes need their names.
* Each code gets the input offset that it trims, as in the stability bench.

.include benches/network.inc

.control
op
let vhigh = v(vdd)
set high = "$&vhigh"

* devices of the OTA and CMFB that must stay saturated
set nmos = "msky130_fd_pr__nfet_01v8"
set nlvt = "msky130_fd_pr__nfet_01v8_lvt"
set plvt = "msky130_fd_pr__pfet_01v8_lvt"
set devices = ( xota.xmref.$plvt xota.xmtail.$plvt xota.xm1.$plvt xota.xm2.$plvt xota.xm3.$nlvt xota.xm4.$nlvt xota.xm6a.$nlvt xota.xm6b.$nlvt xota.xm7a.$plvt xota.xm7b.$plvt xota.xm6r.$nlvt xota.xm7r.$plvt xcmfb.xa6.$nmos )
set cascodes = ( xdac.xbit0.xcascode.$nlvt xdac.xbit5a.x1.x1.x1.x1.xcascode.$nlvt xdac.xbit5b.x2.x2.x2.x2.xcascode.$nlvt )

set worst = 10
set worstname = none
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

  * hold phase 1 with the rst loop as the DC common-mode servo
  * The switched-capacitor CMFB has no DC path, and the rst loop puts the outputs at
  * vcm as the clocked loop does, which a control level typed back in cannot do.
  * Then apply the input offset that this code trims.
  alter vph1 dc=$high
  alter vph1b dc=0
  alter vph2 dc=0
  alter vph2b dc=$high
  alter vrst dc=$high
  alter vrstb dc=0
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
  let out1cm = 0.5*(v(out1a) + v(out1b))
  let tailv = v(xota.tail)
  echo "headroom: code $code, input offset $trimmed V, tail $&tailv V, first stage $&out1cm V, outputs $&v(outp) and $&v(outn) V"

  * smallest |VDS| - |VDSAT|
  foreach device $devices
    let vds = abs(@m.{$device}[vds])
    let vdsat = abs(@m.{$device}[vdsat])
    let margin = vds - vdsat
    echo "headroom: code $code, $device VDS $&vds V, VDSAT $&vdsat V, margin $&margin V"
    if $&margin < $worst
      set worst = "$&margin"
      set worstname = "$device at code $code"
    end
  end

  * trim DAC cascodes at the first-stage outputs, for the record
  foreach device $cascodes
    let vds = abs(@m.{$device}[vds])
    let vdsat = abs(@m.{$device}[vdsat])
    let margin = vds - vdsat
    echo "headroom: code $code, $device VDS $&vds V, VDSAT $&vdsat V, margin $&margin V (not in the row)"
  end
end
echo "headroom: smallest margin at $worstname"
let margin_mv = 1e3*$worst
print margin_mv
.endc
.end
