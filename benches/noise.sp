noise bench, input-referred noise estimate from .noise plus kT/C
* ngspice has no periodic noise analysis, so this is an estimate. The OTA's noise at
* the differential output of the phase-2 network, integrated to 2 GHz, is taken as an
* independent sample each update, so the filter's state holds 1/(1 - p^2) of it. The
* switch noise is kT/C sampled twice on C1 and once on C3 each update, referred to the
* input through C1 and filtered by the recursion.

.include benches/network.inc

* temperature for kT/C
bkelvin kelvin 0 v='temper + 273.15'

.control
* ngspice's noise analysis does not run with the KLU solver that every run is given
option sparse
* set the control node from the rst state, then run the phase-2 network
op
let vhigh = v(vdd)
set high = "$&vhigh"
alter vrst dc=$high
alter vph1 dc=$high
alter vph2b dc=$high
op
let hold = v(yctl)
alter vhold dc=$&hold
alter vrst dc=0
alter vrstb dc=$high
alter vph1 dc=0
alter vph1b dc=$high
alter vph2 dc=$high
alter vph2b dc=0
op
let kelvin = v(kelvin)
set kelvin = "$&kelvin"
* one summary point, so that every generator's integrated noise is kept for measure/noise.py
noise v(outp,outn) vcm dec 20 1k 2g 1
print all > noise_contrib.txt
let ota_var = onoise_total^2

* switch noise on the unit arrays
let kt = 1.380649e-23*$kelvin
let c1 = 1e-12
let c3 = 1e-12
let gain = 4/15
let pole = 11/15
let ktc_var = 2*kt*(2*c1 + c3)/(c1*c1) * gain*gain/(1 - pole*pole)

let noise_uvrms = sqrt(ktc_var + ota_var/(1 - pole*pole))*1e6
let ota_uvrms = sqrt(ota_var/(1 - pole*pole))*1e6
let ktc_uvrms = sqrt(ktc_var)*1e6
echo "noise: OTA $&ota_uvrms uVrms, kT/C $&ktc_uvrms uVrms"
echo "noise_uvrms = $&noise_uvrms"
.endc
.end
