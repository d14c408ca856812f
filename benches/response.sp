response bench, DC levels then a 500 kHz tone
.include spice/ullsift.spice
.param incm_shift = 0
.include benches/response.inc
.end
