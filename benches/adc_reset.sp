ADC bench, an ADC whose capacitors are reset to vcm between strobes
.include spice/ullsift.spice
.include benches/adc.inc

* Reset: each 2 pF tied to vcm through 100 Ohm in every phase 2, from 10 ns after clk
* rises to 1 ns before it falls. The strobe is low in phase 2, so the ADC has held its
* sample and the capacitors are back at vcm before the next strobe.
vadcrst adcrst 0 pulse(0 1 31n 0.1n 0.1n 38.8n 100n)
.model adc_reset sw vt=0.5 vh=0 ron=100 roff=1e12
srstp ap vcm adcrst 0 adc_reset
srstn an vcm adcrst 0 adc_reset
.end
