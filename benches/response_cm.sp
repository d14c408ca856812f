response bench at a shifted input common mode, DC levels then a 500 kHz tone
* incm_shift is set by the configuration
.include spice/ullsift.spice
.include benches/response.inc
.end
