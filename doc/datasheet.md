# Ullsift datasheet

Ullsift is a first-order switched-capacitor lowpass for the SKY130 PDK, built as a hard macro. It is a fully differential damped integrator clocked at 10 MS/s, with a 500 kHz pole set by a capacitor ratio, unity DC gain and a 6-bit offset trim. It is meant to sit between a current-sense front end and a SAR ADC that takes every fourth output (2.5 MS/s), and it gives the ADC its sample strobe. Its OTA is a two-stage Miller amplifier with a nulling resistor, a switched-capacitor CMFB and a trim DAC at its first stage, and the phases come from a NOR non-overlap clock generator.

```
                                   C2 (11 units)
            1 kOhm           +-------||--------+
 inp --/\/\--S1b--+--||--+---S4--+--S5--||--S7b-+
             ph1  |  C1  |  ph2e | ph2e  C3 ph2 |
                 S2      S3      |  (ph1: both  +-- outp -- ADC
                 ph2     ph1e    |  plates to   |
                vcmi    vcmi     |  vcmi)       |
                              +--+-------------+|
                              | ota + cmfb     +-+
 inn ---- mirror image -------+ + trimdac      +---- outn -- ADC
                              +----------------+
 clk -- clockgen -- ph1 ph1e ph2 ph2e       clk, reset -- ctrl -- rst, strobe
 ibias -- bias -- OTA, CMFB, trim DAC, vcmi      trim0..trim5 -- trimdac
```

Each output update obeys (C2 + C3) Vout[n] = C2 Vout[n-1] + C1 Vin[n-1/2], with C1 = C3 = 4 units and C2 = 11 units of 0.25 pF, so the pole is at z = 11/15 and the gain at 500 kHz is -3.03 dB below DC. The output is valid and held while clk is low (phase 1), and the ADC samples it on the fall of strobe.

## Pins

| Pin | Direction | Description |
|---|---|---|
| inp, inn | input | differential input, up to 1.6 Vpp around 0.9 V, from a 1 kOhm source |
| outp, outn | output | filter output around vcm, for up to 2 pF of ADC sampling capacitance a side |
| clk | input | 10 MHz clock; low is phase 1 (sample and hold), high is phase 2 (transfer) |
| reset | input | asynchronous, active high; rst follows it at once and is released at the third falling clk edge after reset falls |
| strobe | output | ADC sample strobe, high in phase 1 of every fourth cycle while rst is low. It rises with the clock generator's ph1, once phase 2's switches are open, 4.0 ns (ff_cold) to 6.8 ns (ss_hot) after clk falls (settling bench, clean-clone sign-off run on commit 05e1987), and falls as clk rises, ahead of ph2. The ADC tracks while it is high and holds on its fall |
| trim0 to trim5 | input | static offset trim code, trim5 is the MSB; raising the code raises v(outp) - v(outn) |
| ibias | input | 10 uA bias current sunk from the pin |
| vcm | input | 0.9 V output common-mode reference |
| vdd, vss | supply | 1.62 to 1.98 V |

## Operating conditions

| Condition | Range |
|---|---|
| Supply | 1.62 to 1.98 V |
| Temperature | -40 to 125 C |
| Clock | 10 MHz, 50% duty cycle, edges of about 1 ns |
| Bias current | 10 uA |
| Input | 1.6 Vpp differential at most, common mode 0.8 to 1.0 V, 1 kOhm source |
| Load | 2 pF a side on outp and outn, 20 fF on strobe |

The figures below are judged at five corners: tt (1.8 V, 27 C), ss_hot (1.62 V, 125 C), ss_cold (1.62 V, -40 C), ff_cold (1.98 V, -40 C) and ff_hot (1.62 V, 125 C), with the passives high at ss and low at ff.

## Figures

<!-- figures begin -->
| Figure | Limit | Least | Typical | Worst | Unit | Netlist |
|---|---|---|---|---|---|---|
| gain at 500 kHz relative to DC, whole filter on transistors with the extracted core | at least -3.35, at most -2.65 | -3.025 | -3.025 | -3.025 | dB | extracted leaves |
| after a -0.8 to +0.8 V differential input step and back, the worst over 12 updates each of \|v(40 ns after the phase-2 start) - v(end of that phase 2)\| / \|v(end of that phase 2)\| | at most 0.1 | 0.00072 | 0.00183 | 0.04323 | % | extracted leaves, gate-level logic |
| magnitude of the input-referred offset after trim at 27 C, 30 mismatch samples | at most 0.5 | 0.0127 |  | 0.2569 | mV | extracted leaves |
| largest input-referred offset magnitude over -40 to 125 C and 1.62 to 1.98 V with the 27 C trim code, 30 mismatch samples | at most 3 | 0.0368 |  | 0.3853 | mV | extracted leaves |
| rejection of a 20 mVpp 250 kHz supply ripple at the differential output | at least 46 | 72.14 | 73.66 | 72.14 | dB | extracted leaves |
| supply ripple rejection in each mismatch sample, 5 mismatch samples | at least 46 | 60.76 |  | 60.76 | dB | extracted leaves |
| mean supply power with the clock running, bias current included | at most 3 | 2.581 | 2.581 | 2.581 | mW | extracted leaves |
| model gain at 500 kHz less the transistor gain at 500 kHz, model parameters from this corner's block runs | at least -0.2, at most 0.2 | -0.0041 | -0.0028 | -0.0041 | dB | model and extracted leaves |
| DC gain of the whole filter from +0.2 and -0.2 V differential DC levels; a negative (inverting) gain prints no figure | at least -0.1, at most 0.1 | -0.0208 | -0.0208 | -0.0208 | dB | extracted leaves |
| DC gain of the whole filter at every corner; a negative gain prints no figure | at least -0.25, at most 0.25 | -0.0403 | -0.0208 | -0.0403 | dB | extracted leaves |
| differential loop phase margin, worse of the two phase configurations, 2 pF load per side | at least 60 | 73.22 | 78.42 | 73.22 | deg | schematic parts |
| common-mode feedback loop phase margin | at least 45 | 98.72 | 104 | 98.72 | deg | schematic parts |
| time from the supply ramp's end until both outputs stay within 20 mV of the common-mode reference, from an all-zero state, after a 1 us ramp of vdd, vcm and the bias current together, with reset not asserted | at most 5 | 0.119 | 0.218 | 2.219 | us | extracted leaves, gate-level logic |
| failed checks of the control logic's self-checking bench | at most 0 | 0 | 0 | 0 |  | RTL and model (Icarus) |
| outputs unknown after reset | at most 0 | 0 | 0 | 0 |  | RTL and model (Icarus) |
| routing and DRC violations after the flow | at most 0 | 0 | 0 | 0 |  | routed logic (OpenSTA) |
| worst setup or hold slack at the slow corner | at least 0 | 0.3272 | 0.3272 | 0.3272 | ns | routed logic (OpenSTA) |
| worst setup or hold slack at the fast corner | at least 0 | 0.3075 | 0.3075 | 0.3075 | ns | routed logic (OpenSTA) |
| SFDR for a 1.6 Vpp tone of 41 cycles in 4096 samples at 100.1 kHz (stretch) | at least 70 | 96.67 | 96.67 | 96.67 | dB | model and extracted leaves |
| input-referred noise estimated from .noise plus kT/C (stretch) | at most 150 | 229.5 | 229.5 | 229.5 | uV | schematic parts, estimate |
| worst on-resistance of a vcmi-level transmission gate from 0.4 to 0.5 V | at most 300 | 56.34 | 123.1 | 245.9 | Ohm | schematic |
| worst on-resistance of the bootstrapped switch from 0.4 to 1.4 V | at most 400 | 50.54 | 97.67 | 158.6 | Ohm | schematic |
| shortest gap between the phase-1 and phase-2 families at vdd/2 | at least 1.5 | 1.81 | 2.225 | 1.81 | ns | extracted clock generator |
| longest gap between the phase-1 and phase-2 families at vdd/2 | at most 3 | 1.837 | 2.26 | 2.848 | ns | extracted clock generator |
| gain at 500 kHz relative to DC read from the held samples of an ADC that keeps its previous sample between strobes, its 2 pF a side switched in through 100 Ohm while the strobe is high | at least -3.35, at most -2.65 | -3.026 | -3.024 | -3.026 | dB | extracted leaves, gate-level logic |
| DC gain from +0.3 and -0.3 V differential DC levels read from the held samples of an ADC that keeps its previous sample between strobes | at least -0.1, at most 0.1 | -0.0219 | -0.0219 | -0.0219 | dB | extracted leaves, gate-level logic |
| DC gain at every corner read from the held samples of an ADC that keeps its previous sample between strobes | at least -0.25, at most 0.25 | -0.0414 | -0.0219 | -0.0414 | dB | extracted leaves, gate-level logic |
| gain at 500 kHz relative to DC read from the held samples of an ADC reset to vcm between strobes, its 2 pF a side switched in through 100 Ohm while the strobe is high | at least -3.35, at most -2.65 | -3.025 | -3.025 | -3.025 | dB | extracted leaves, gate-level logic |
| DC gain from +0.3 and -0.3 V differential DC levels read from the held samples of an ADC reset to vcm between strobes | at least -0.1, at most 0.1 | -0.0218 | -0.0218 | -0.0218 | dB | extracted leaves, gate-level logic |
| DC gain at every corner read from the held samples of an ADC reset to vcm between strobes | at least -0.25, at most 0.25 | -0.0413 | -0.0218 | -0.0413 | dB | extracted leaves, gate-level logic |
| time from the ADC strobe's fall at vdd/2 to ph2 leaving ground (50 mV), worst of ten strobes, control logic as synthesised on the kit's cells | at least 1 | 3.72 | 4.507 | 3.72 | ns | extracted leaves, gate-level logic |
| time from ph2 reaching ground (50 mV) to the ADC strobe's rise at vdd/2, worst of ten strobes, control logic as synthesised on the kit's cells | at least 1 | 2.05 | 2.527 | 2.05 | ns | extracted leaves, gate-level logic |
| lead of the early phases' falling edges over the late phases' | at least 0.3 | 0.7129 | 0.8924 | 0.7129 | ns | extracted clock generator |
| width of phase 2 with a 10 MHz 50% clock | at least 45 | 45.64 | 46.67 | 45.64 | ns | extracted clock generator |
| OTA input common mode with the switched-capacitor load | at least 0.4, at most 0.5 | 0.4208 | 0.4428 | 0.4208 | V | extracted bias, schematic trim DAC |
| vcmi deviation 40 ns after each charge dump | at most 10 | 0.1068 | 0.1068 | 0.3787 | mV | extracted bias, schematic trim DAC |
| worst step of the trim DAC against its mean step | at most 0.25 | 0.0006603 | 0.001421 | 0.006206 | LSB | schematic |
| worst trim DAC step against its mean step in each mismatch sample, 30 mismatch samples | at most 0.25 | 0.01914 |  | 0.1716 | LSB | schematic |
| trim span at the filter input from code 0 to code 63, twice the DAC's differential current span over the gm of one input device | at least 30 | 31.85 | 32.38 | 31.85 | mV | schematic |
| largest change of idac over the input pair's gm from 27 C, over -40 to 125 C | at most 10 | 1.074 | 1.334 | 3.306 | % | schematic |
| DC gain of the whole filter with the input common mode at 0.8 and 1.0 V | at least -0.25, at most 0.25 | -0.0196 |  | -0.0196 | dB | extracted leaves |
| gain at 500 kHz relative to DC with the input common mode at 0.8 and 1.0 V | at least -3.35, at most -2.65 | -3.025 |  | -3.025 | dB | extracted leaves |
| mean of the held outputs' common mode less vcm over the last 1 us of the startup bench | at least -10, at most 10 | 2.448 | 3.087 | 3.599 | mV | extracted leaves, gate-level logic |
| phase margin of the loop that holds the CMFB replica's drain at vcm, worst of the rst, phase-1 and phase-2 networks at code 32 | at least 60 | 77.04 | 78.13 | 77.04 | deg | schematic parts |
| smallest VDS - VDSAT over the saturated devices of the OTA and CMFB, phase-1 hold at codes 0, 32 and 63 | at least 50 | 88.39 | 362.3 | 88.39 | mV | schematic parts |

The table is generated by tools/datasheet_table.py from the values of the sign-off run of .ci/run on commit 05e1987. Least and worst are taken over the five corners and, where the row names them, the mismatch samples, and worst is the value nearest the limit. Typical is the nominal tt run.
<!-- figures end -->

Every whole-filter figure comes from ngspice with the four drawn leaves (core, network, bias, clock generator) extracted by Magic (capacitance only) and the control logic as synthesised on the kit's cells, without the wiring between them. "Schematic parts" are benches that instantiate the OTA, CMFB and trim DAC as schematics because they probe devices by name or cut a loop inside the core. The model figures come from the real-number model with the parameters that its characteriser measured at the same corner on the extracted leaves. The noise figure is an estimate from .noise on the phase-2 network plus kT/C, because ngspice has no periodic noise analysis.

## Offset and trim

The trim DAC moves the offset at the filter input by about 0.52 mV a code. On the tt model, whose trim table the characteriser measured on the extracted leaves in the sign-off run on commit 0d07a1e, code 0 gives -16.37 mV and code 63 gives +16.39 mV, a range of 32.8 mV, and `make trim-range` found 32.6 mV on the transistors of the circuit of commit 2deea64, whose core and trim DAC are unchanged (doc/trim_range.md). The trimdac bench's row trim_span holds the span at 31.8 to 33.2 mV over the corners, at least 30 mV. Trim runs at 27 C with rst high and clk low: the successive-approximation search reads the sign of the open-loop output, and a short clocked transient then confirms the code, and its neighbour where the remaining offset exceeds a third of a step.

| Offset at the filter input, 30 mismatch samples at tt | Result |
|---|---|
| Before trim, code 32 | -5.75 to +10.23 mV |
| After trim at 27 C | 0.257 mV worst, limit 0.5 mV |
| Same codes over -40 to 125 C and 1.62 to 1.98 V | 0.389 mV worst, limit 3 mV |
| Codes chosen | 12 to 43 |

The offset before trim is not simulated at code 32 for every sample. It is the offset measured at the chosen code, carried back to code 32 with the step between the two codes that the sample's confirming transients measured, or the nominal 0.52 mV a code where only one code was measured. All rows come from the trim bench in the sign-off run of .ci/run on commit 0d07a1e. The network's subcircuit changed which device takes which draw, so its 30 mismatch samples are other draws than those of earlier runs. On the model, the same procedure run for 1000 offsets drawn from the measured spread leaves at most 0.301 mV (doc/model_trim.md). The trim transfer below is the model at tt.

![Offset before and after trim](offset_trim.png)

![Trim transfer](trim_transfer.png)

## Response

By its capacitor ratios the filter passes DC at unity gain and puts its pole at 497.7 kHz. The curve below is the model with the parameters that the model bench measured at tt, and the points are the transistors' gain at 500 kHz on the extracted leaves at each corner, both from the sign-off run of .ci/run on commit 0d07a1e.

![Frequency response](response.png)

A full-scale step from -0.8 to +0.8 V differential and back settles each update to within 0.1% 40 ns into its phase 2. The record below is the settling bench at tt on the extracted leaves, from the same run. The output changes at the start of each phase 2 and is held while clk is low.

![Full-scale step](step.png)

## Linearity

On the model, a 1.6 Vpp differential tone at 100.1 kHz gives an SFDR of 96.7 dB at tt in the sign-off run on commit 0d07a1e, and 71.8 to 102.3 dB over the corners with the OTA of commit 63a9fdc, with the third or fifth harmonic as the largest spur (doc/model_spectra.md, `make model-spectra` on commit 63a9fdc). The model's distortion comes from the OTA's measured DC transfer curve, its slew and its two-pole settling. The switches' own distortion is not in it. The model's gain at 500 kHz agrees with the transistors' within 0.0041 dB at every corner in the sign-off run on commit 0d07a1e, where the transistors see the drawn network's wiring and the model only its unit counts, and within 0.0014 dB over the 30 mismatch samples of the `make model-trim` run on commit 63a9fdc.

## Noise

The input-referred noise estimate is 229.5 uV at tt in the sign-off run on commit 0d07a1e (229.6 uV on commit 2deea64, whose breakdown the table gives), above the 150 uV stretch limit. It comes from .noise on the phase-2 network, whose OTA noise is taken as one independent sample each update and accumulated by the filter's recursion, plus the switches' kT/C on C1 and C3. The noise bench prints each block's share in every sign-off run. The table gives the figures at tt from the sign-off run of .ci/run on commit 2deea64, with the budget per contributor that 135 uV would need.

| Contributor | Input-referred (uV) | Share of the OTA part | Budget for 135 uV (uV) |
|---|---|---|---|
| First-stage loads | 124.7 | 31.8% | 50 |
| Second-stage NMOS | 110.6 | 25.0% | 90 for the second stage |
| Nulling resistors | 80.0 | 13.1% | (in the second stage) |
| Second-stage PMOS | 62.9 | 8.1% | (in the second stage) |
| Input pair | 89.8 | 16.5% | 45 |
| Trim DAC | 36.3 | 2.7% | 20 |
| Phase-2 switches | 35.5 | 2.6% | 30 |
| CMFB, tail and bias | 10.8 | 0.2% | 10 |
| OTA part | 221.1 | | |
| kT/C of the switches | 61.8 | | 61.8 |
| Total | 229.6 | | 134 |

Flicker noise gives 18.4 uV of the OTA part. The second stage alone (NMOS, PMOS and nulling resistors) gives 150.3 uV, which is of the order of kT gamma / Cout a side and is not lowered by more gm at the same load. Halving its noise power would need twice the output capacitance and twice the second stage's current, about 1.7 mW more, so the stretch limit is out of reach within the 3.0 mW power limit. doc/noise.md gives the analysis and the six attempts behind the present sizes.

A seeded-noise transient of the whole filter at tt, with white current sources sized from .noise beside the nine OTA devices that give 90% of the OTA's noise, reads 141.8 +/- 7.1 uV at the held outputs against 210.2 uV from the estimate for the same devices (tools/noise_check.py on commit 2deea64, seed 1). The held samples are not correlated from one update to the next, so the recursion does not accumulate the OTA's noise as the estimate assumes, and the estimate is about 1.5 times the transient's figure. The noise row keeps the estimate's method.

## Area

Every analog block is drawn as a leaf of its own. The areas are the leaves' bounding boxes as the sign-off of each leaf measures them (NAME.area_um2), in the run of .ci/run on commit 0d07a1e.

| Leaf | Size (um) | Area (um2) |
|---|---|---|
| Core: OTA, CMFB with its four bootstrapped switches, trim DAC | 153.4 x 229.7 | 35,242 |
| Network: C1, C2 and C3 of both sides, 14 transmission gates, 4 bootstrapped switches | 232.3 x 128.0 | 29,741 |
| Bias | 128.2 x 143.6 | 18,405 |
| Clock generator | 80.8 x 65.8 | 5,318 |
| Total of the drawn leaves | | 88,706 |

The macro is not assembled yet. The control logic's routed block holds 195 um2 of standard cells and takes about 2,000 um2 with its rails. With the core in one column and the network above the bias, clock generator and logic in a second, 10 um channels between them for the wiring and an 8 um supply ring round the edge, the macro is estimated at 412 by 298 um, about 0.12 mm2, of which the leaves fill three quarters.

![Network layout](network_layout.png)

![Core layout](core_layout.png)

## Limitations

- Start-up at ss_cold takes 2.22 us of the 5 us allowed, counted from the end of a 1 us ramp of vdd, vcm and the bias current together, with reset not asserted, so much of the start-up takes place inside the ramp. The outputs' common mode settles 2.4 to 3.6 mV above vcm at every corner (sign-off run on commit 05e1987), which is the CMFB's clocked part (doc/common_mode.md), with about 3 mV of numerical error at ss_cold (doc/signoff_time.md).
- The worst of 5 mismatch samples rejects supply ripple by 60.8 dB in the sign-off run on commit 05e1987, above the 46 dB limit; the same draws gave 53.2 dB on commit 0d07a1e, and the binding sample's figure has moved by 11 dB with the psrr bench's step cap alone (doc/failures.md).
- The input-referred noise estimate is 229.5 uV at tt, above the 150 uV stretch limit, which is out of reach within 3.0 mW (doc/noise.md).
- Every analog block is drawn and simulated extracted, but the macro is not assembled: the wiring between the leaves is not extracted, and the control logic is simulated as the synthesised netlist without wiring.
- The model has no charge injection, noise or switch distortion.
