ADC bench, an ADC that keeps its previous sample between strobes
.include spice/ullsift.spice
.include benches/adc.inc
.end
