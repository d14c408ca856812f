# Ullsift

Ullsift is a switched-capacitor lowpass hard macro for the SKY130 PDK. It is a first-order fully differential damped integrator clocked at 10 MS/s, with its pole set at 500 kHz by a capacitor ratio, and a 6-bit offset trim. It sits between a current-sense input and a SAR ADC that takes every fourth output at 2.5 MS/s. Its job is to remove switching content between the passband and the ADC's Nyquist frequency in a noisy automotive chip, so supply rejection decides the design.

```
                                   C2 (11 units)
            1 kOhm           +-------||--------+
 inp --/\/\--S1b--+--||--+---S4--+--S5--||--S7b-+
             ph1  |  C1  |  ph2e | ph2e  C3 ph2 |
                 S2      S3      |  (ph1: both  +-- outp -- 2 pF
                 ph2     ph1e    |  plates to   |
                vcmi    vcmi     |  vcmi)       |
                              +--+-------------+|
                              | ota + cmfb     +-+
 inn ---- mirror image -------+ + trimdac      +---- outn -- 2 pF
                              +----------------+
 clk -- clockgen -- ph1 ph1e ph2 ph2e and complements
 ibias -- bias -- OTA, CMFB, trim DAC, vcmi      trim0..trim5 -- trimdac
```

Each side samples its input on C1 in phase 1 and moves the charge onto its own summing node in phase 2. C3 is emptied to vcmi in phase 1 and sits between the summing node and the output in phase 2, so

    (C2 + C3) Vout[n] = C2 Vout[n-1] + C1 Vin[n-1/2]

The DC gain is C1/C3 = 1 and the pole is p = C2/(C2 + C3) = 11/15, which puts -3.03 dB at 500 kHz. The unit capacitor is a 0.25 pF cap_mim_m3_1, with C1 = C3 = 4 units and C2 = 11 units on each side. The summing nodes and every reference plate sit at vcmi (about 0.45 V), where an NMOS transmission gate conducts at every corner, and the switches that pass signal levels (S1b, S7b and the CMFB's output and vcm switches) have bootstrapped gates.

The OTA is a two-stage Miller amplifier with a nulling resistor. Its LVT PMOS input pair runs at 240 uA with its bulk at vdd, its LVT NMOS first-stage loads are diode-connected for common mode through a resistive sense, and its LVT NMOS second stage runs at about 480 uA a side. The pair's gm and the 2.8 pF Miller capacitors are sized for noise (doc/noise.md). The bulk at vdd lifts the tail by body effect most at fast and hot, where the pair's VSG is smallest, so the pair stays saturated at every corner. A switched-capacitor CMFB drives the second-stage PMOS sources against a 1/8 replica of the second stage, drawn with the second stage's own finger width, whose drain a small amplifier holds at vcm, so the outputs' common mode stays within a few millivolts of vcm at every corner. While rst is high the summing nodes are tied to vcmi and a resistive sense with a small amplifier holds the output common mode at vcm, so the OTA compares its own offset open loop for the trim search. The trim DAC's reference current comes from a replica of the input pair whose gates sit 16.5 mV apart, so the trim step at the OTA input is a fixed fraction of that voltage and holds over temperature.

## Results

The whole-filter figures below come from the four drawn leaves (core, network, bias and clock generator), each extracted by Magic (capacitance only), and the control logic as synthesised on the kit's cells, without the wiring between the leaves. The stability, headroom and noise rows and the block rows are judged on schematics where the Netlist column says so, and the model rows on the model. Every figure comes from one run of `.ci/run` on commit 05e1987, in a fresh clone with an empty HOME on 8 cores shared with other simulations, which ended SIGNOFF PASS for all five configurations (ullsift, core, network, bias, clockgen). The Sign-off time section below gives its run time, which is over the budgets. Rows judged at every corner show the five locked corners: tt (1.8 V, 27 C), ss_hot (1.62 V, 125 C), ss_cold (1.62 V, -40 C), ff_cold (1.98 V, -40 C) and ff_hot (1.62 V, 125 C), with passives high at ss and low at ff. doc/datasheet.md gives the same figures as least, typical and worst, with the main curves.

| Figure | Limit | Netlist | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|---|---|
| Gain at 500 kHz relative to DC (dB) | -3.35 to -2.65 | extracted leaves | -3.025 | -3.024 | -3.025 | -3.025 | -3.021 |
| Gain at 500 kHz relative to DC from the samples of an ADC that keeps its last sample, and of one reset to vcm (dB) | -3.35 to -2.65 | extracted leaves, gate-level logic | -3.024, -3.025 | -3.025, -3.025 | -3.026, -3.025 | -3.025, -3.025 | -3.023, -3.023 |
| DC gain (dB) | -0.25 to 0.25, at tt -0.1 to 0.1 | extracted leaves | -0.021 | -0.025 | -0.020 | -0.019 | -0.040 |
| DC gain from the samples of the same two ADCs (dB) | -0.25 to 0.25, at tt -0.1 to 0.1 | extracted leaves, gate-level logic | -0.022, -0.022 | -0.026, -0.026 | -0.020, -0.020 | -0.020, -0.020 | -0.041, -0.041 |
| Settling error 40 ns into phase 2 (%) | at most 0.1 | extracted leaves, gate-level logic | 0.0018 | 0.0217 | 0.0432 | 0.0007 | 0.0024 |
| Supply rejection at 250 kHz (dB) | at least 46 | extracted leaves | 73.7 | 73.3 | 72.1 | 72.5 | 72.3 |
| Differential loop phase margin, core alone (deg) | at least 60 | extracted core | 78.3 | 79.4 | 90.3 | 77.0 | 72.5 |
| Differential loop phase margin (deg) | at least 60 | schematic parts | 78.4 | 79.6 | 90.7 | 76.7 | 73.2 |
| Common-mode loop phase margin (deg) | at least 45 | schematic parts | 104.0 | 108.5 | 111.6 | 100.0 | 98.7 |
| Replica loop phase margin (deg) | at least 60 | schematic parts | 78.1 | 79.6 | 81.4 | 77.0 | 77.3 |
| Start-up to within 20 mV after a 1 us ramp of vdd, vcm and ibias, reset not asserted (us) | at most 5 | extracted leaves, gate-level logic | 0.22 | 0.52 | 2.22 | 0.72 | 0.12 |
| Output common mode less vcm, last 1 us of start-up (mV) | -10 to 10 | extracted leaves, gate-level logic | 3.09 | 2.47 | 2.64 | 3.60 | 2.45 |
| Strobe fall ahead of ph2 (ns) | at least 1 | extracted leaves, gate-level logic | 4.51 | 5.93 | 5.72 | 3.72 | 4.51 |
| Strobe rise after ph2 has reached ground (ns) | at least 1 | extracted leaves, gate-level logic | 2.53 | 3.22 | 2.99 | 2.05 | 2.54 |
| Model gain less transistor gain at 500 kHz (dB) | -0.2 to 0.2 | model, extracted leaves | -0.0028 | -0.0027 | -0.0032 | -0.0033 | -0.0041 |
| Non-overlap time, least and most (ns) | 1.5 to 3.0 | extracted clock generator | 2.23 / 2.26 | 2.82 / 2.85 | 2.56 / 2.64 | 1.81 / 1.84 | 2.27 / 2.31 |
| OTA input common mode vcmi (V) | 0.40 to 0.50 | extracted bias | 0.443 | 0.463 | 0.463 | 0.425 | 0.421 |
| Smallest saturation margin, OTA and CMFB (mV) | at least 50 | schematic parts | 362 | 234 | 88 | 474 | 169 |
| Trim correction drift over temperature (%) | at most 10 | schematic parts | 1.3 | 1.1 | 1.1 | 2.0 | 3.3 |
| Trim span at the filter input (mV) | at least 30 | schematic parts | 32.4 | 33.2 | 32.7 | 31.8 | 32.6 |

| Figure | Limit | Netlist | Result | Where |
|---|---|---|---|---|
| Offset after trim | at most 0.5 mV | extracted leaves | 0.257 mV | tt, worst of 30 samples |
| Offset over temperature and supply with the 27 C code | at most 3 mV | extracted leaves | 0.385 mV | tt, worst of 30 samples |
| Supply rejection, mismatch | at least 46 dB | extracted leaves | 60.8 dB | tt, worst of 5 samples |
| Power | at most 3 mW | extracted leaves | 2.58 mW | tt |
| DC gain, input common mode 0.8 and 1.0 V | -0.25 to 0.25 dB | extracted leaves | -0.020 dB | ss_cold |
| Trim DAC worst step, mismatch | at most 0.25 LSB | schematic | 0.172 LSB | tt, worst of 30 samples |
| C1/C3 of the drawn arrays | -0.02 to 0.02 dB | extracted network | within 0.0004 dB | every corner, both sides |
| Input-referred noise (stretch) | at most 150 uV | schematic parts | 229.5 uV, unmet | tt, estimate |
| SFDR on the model (stretch) | at least 70 dB | model | 96.7 dB | tt |
| Control logic bench failures, unknown outputs after reset | 0 | RTL and model | 0, 0 | Icarus |
| Flow violations, slack at slow and fast with 5% derate | 0, at least 0 ns | routed logic | 0, 0.327 ns, 0.308 ns | OpenSTA |

"Schematic parts" are benches that instantiate ota, cmfb and trimdac as schematics, because they probe devices by name or cut the loop inside the core. The stability figures cover the rst, phase-1 and phase-2 networks at trim codes 0, 32 and 63, and the replica loop at code 32. The noise figure is an estimate from .noise on the phase-2 network plus kT/C. The outputs' common mode settles within 3.6 mV of vcm at every corner, because the CMFB's replica drain is held at vcm and the replica is drawn with the second stage's finger width, so that what is left is the CMFB's own clocked part (doc/common_mode.md). That figure carries about 3 mV of numerical error at ss_cold (doc/signoff_time.md, Numerical accuracy). The worst settling update, 0.0432% at ss_cold, is one that ends within 60 mV of zero, where a few microvolts count. The worst mismatch sample rejects the supply ripple by 60.8 dB (sample 2), above the 46 dB limit and the 56 dB design target. Sample 5 read 53.2 dB in the run on commit 0d07a1e and reads 65.6 dB here: the trim samples of the two runs give the same worst offsets (0.257 mV), so the draws are alike, and the sample's figure moved with the change of netlist (ph1's port and wire load), as this figure moves with the time steps (doc/failures.md, Supply rejection near the simulator's resolution). The mismatch samples are other draws than in runs before commit ac5249f, because the network's subcircuit changed which device takes which draw (doc/failures.md). The noise estimate is out of reach of the stretch limit within the 3 mW power limit (doc/noise.md).

The block benches and the stability, headroom, settling and startup benches were run at seven crossings of process, supply, temperature and passives by `make crossings` on commit 0d07a1e, with every leaf extracted, and every row held (doc/crossings.md). The non-overlap time stays within 2.04 to 2.83 ns there, and the output common mode 0.6 to 3.6 mV above vcm, within its 5 mV design target (doc/common_mode.md). The trim procedure holds the drift limit at both ends of the trim range, whose span is 32.6 mV at the filter input on the extracted core (doc/trim_range.md, `make trim-range` on the circuit of commit 2deea64, whose core and trim DAC are unchanged since). The model's spectra at each corner and a trim run on the model for 1000 drawn offsets are in doc/model_spectra.md and doc/model_trim.md. signoff/pending lists every open row with its reason.

## Layout

The core (OTA, CMFB with its four bootstrapped switches, and trim DAC) is drawn with klayout.db on sky130A's layers by the scripts in layout/, one block a file, and layout/core.py places the blocks and wires them together. `make layout` writes build/layout/core.gds, which is not committed. The trim DAC sits at the bottom, the OTA in the middle and the CMFB on top, each mirror-symmetric about the core's vertical axis, with vdd and vss straps on met3 down both sides. The core measures 153.4 by 229.7 um (35,242 um², core.area_um2).

![Core layout](doc/core_layout.png)

The picture is made by `make layout-png` (tools/layout_png.py), with the implant and marker layers hidden.

- The input pair is one PMOS row of 24 fingers of 15 um in two-finger units, ABBAABBAABBA, with the tail as the shared source, a tail-tied dummy finger at each end and an n-tap guard ring around it. Each input wire runs a full-height vertical beside the ring, in mirror image, so that both summing nodes couple alike to the supply.
- The first-stage loads are ABBA ABBA in fingers of 7.5 um, and the second-stage NMOS and PMOS are ABBA ABBA in fingers of 15 um, each with its replica beside it as one finger of the same width, because the kit's models are binned by finger width.
- The Miller capacitors and nulling resistors, the common-mode sense resistors and their bypass capacitors are placed mirror-symmetric about the axis.
- The trim DAC's 79 units are strips in one row under shared gates. Each bit's units and the reference's are placed mirror-symmetric about the centre strip, so every centroid lies on the axis, with two dummy strips at each end, a p-tap guard ring and a tie row across the middle.
- The CMFB's clocks enter at its top edge and stay in its upper part, and none of its signal or clock wires runs over the OTA.
- The replica amplifier sits in the CMFB's centre above the rst amplifier, with its own guard rings, and its 0.25 pF Miller capacitor sits below the left refresh capacitor. That capacitor has no partner on the right, so the CMFB is not quite mirror-symmetric.

signoff/core.toml signs the core off (SIGNOFF PASS in the run above): KLayout's and Magic's DRC find no error, netgen matches the layout to the schematic, and the stability row holds on the extracted netlist at all five corners. The planted fault pair_drain_swapped (tests/cases/pair_drain_swapped.patch) swaps the drain straps of two units of the input pair, and LVS catches it. The extracted core carries 2314 fF of wiring capacitance (core.wiring_fF).

| Figure (worst over the five corners) | Schematic core | Extracted core |
|---|---|---|
| Gain at 500 kHz relative to DC (dB) | -3.028 | -3.028 |
| Settling error 40 ns into phase 2 (%) | 0.0034 | 0.0498 |
| Supply rejection at 250 kHz (dB) | 83.6 | 74.8 |
| Differential loop phase margin, core alone (deg) | 66.4 | 66.1 |

The schematic column comes from the same benches run with the core's schematic, on a copy of commit fd39fd7 whose configurations drop the core's layout key (scratch runs of `signoff sim` at each corner, and of signoff/core.toml). The settling figure rises on the extracted core in one update only, whose final value lies 40 mV from zero, so that its absolute error of 20 uV counts 0.050%. The supply rejection falls because the layout couples the supply a little more strongly to one summing node and one first-stage node than to their partners (doc/failures.md). These are the first drawn core's figures (commit fd39fd7), before the core was sized for noise. The headroom bench keeps the schematic leaves ota, cmfb and trimdac because its VDS and VDSAT probes name schematic devices.

### Leaves outside the core

The switched-capacitor network, the bias and the clock generator are drawn as leaves of their own (layout/network.py, layout/bias.py, layout/clockgen.py), and `make layout` writes each to build/layout/NAME.gds. Each has a configuration of its own, signoff/NAME.toml, which includes its copy of the locked corners and holds one row of the project's own on the leaf alone. The whole filter's configuration gives each leaf its layout, so every whole-filter bench simulates all four leaves extracted.

The sizes are the layout scripts' bounding boxes and the areas the leaves' own sign-offs (NAME.area_um2) in the run of `.ci/run` on commit 0d07a1e.

| Leaf | Size (um) | Area (um²) | Own row, on the extracted leaf |
|---|---|---|---|
| core | 153.4 x 229.7 | 35,242 | stability_dm, differential phase margin of the core alone in its phase networks |
| network | 232.3 x 128.0 | 29,741 | array_gain, C1/C3 of each side within 0.02 dB, from the charge a phase-2 transfer moves onto the summing node |
| bias | 128.2 x 143.6 | 18,405 | vcmi_level, 0.40 to 0.50 V with the switched-capacitor load (benches/bias_leaf.sp) |
| clockgen | 80.8 x 65.8 | 5,318 | nonoverlap_min, at least 1.5 ns |

![Network layout](doc/network_layout.png)

- The network's 38 units of C1, C2 and C3 sit in one array of 7 rows by 11 columns of 0.25 pF cap_mim_m3_1 units. The outer ring and the centre column are dummies with their plates tied together. The left half mirrors the right with p and n exchanged and the lower rows are the upper rows turned by 180 degrees, so all six capacitors have their centroids at the array's centre. p nets leave to the left and n nets to the right on met2 tracks in the channels between the rows, ordered as moving nets, vcmi, then the summing node, with an empty slot between the groups, because an early version coupled the moving nets onto the summing node and read +0.26 dB of gain on C1/C3 in the network's own bench on its extracted netlist (scratch runs before commit ac5249f). The switches of each side sit in a block beside the array, each in its own guard ring, the n block the mirror of the p block. The internal plate nets are labelled, so the extracted netlist keeps the names by which the characteriser finds the arrays.
- Magic counts the met4 over met3 overlap of each MIM unit's top-plate strap across the whole plate, about 11 fF a unit, so the extracted C1, C2 and C3 read about 4.4% high in the network bench (1.044 pF for C1 at tt in the network's sign-off in the run on commit 0d07a1e, against 1.0 pF drawn). Every unit carries the same amount, so the ratios that set the gain and the pole do not move.
- The bias places its pgate mirrors interdigitated in two arrays, the trim replica pair ABBA in one diffusion, and the idac mirror and the subtracting pairs common-centroid, each row in its own tap ring. The 44 um vcmi capacitor sits over the sink devices.
- The clock generator places each delay beside the NOR input that it drives and each NOR beside the lead delay and driver that it drives, because the wiring on those nets adds straight to the non-overlap time. Drawn with w = 8 um for the gap delay's MOS capacitor, the non-overlap time on the extracted leaf reached 3.07 ns at ss_hot (scratch runs of signoff/clockgen.toml before commit ac5249f), over the 3.0 ns limit, so the capacitor is 7 um wide (doc/failures.md).
- The whole-filter rows hold with every leaf extracted. The table gives what moved against the sign-off run on commit 2deea64, where the network, the bias and the clock generator were schematics with estimated wire loads, and why.

| Figure | Schematic leaves (2deea64) | Extracted leaves (0d07a1e) | Why |
|---|---|---|---|
| Gain at 500 kHz relative to DC | -3.026 to -3.029 dB | -3.022 to -3.025 dB | wiring at the summing nodes and outputs; the arrays' own ratio holds within 0.0004 dB |
| DC gain | -0.016 to -0.036 dB | -0.019 to -0.040 dB | the same |
| Model gain less transistor gain | -0.0001 to 0.0007 dB | -0.0026 to -0.0041 dB | the model takes the unit counts, and the transistors see the network's wiring as well |
| Non-overlap time | 1.75 to 2.74 ns | 1.81 to 2.85 ns | 0.3 ns more from the drawn clock generator's wiring, 0.2 ns less from the narrower gap capacitor (doc/failures.md) |
| Strobe lead on ph2 | 2.91 to 4.81 ns | 3.75 to 6.19 ns | ph2 leaves ground later on the wired clock lines |
| Early-phase lead, least | 0.46 ns | 0.71 ns | the same |
| vcmi | 0.426 to 0.470 V | 0.421 to 0.463 V | the bias's wide devices are drawn as 4 um fingers, which the kit's models bin apart from one wide device |
| Start-up at ss_cold | 2.12 us | 2.22 us | one update more, from the bias's and the clocks' wiring |
| Power at tt | 2.54 mW | 2.58 mW | the clock lines' wiring |
| Settling error, worst | 0.0372% (ff_cold) | 0.0425% (ss_cold) | both are updates that end within 60 mV of zero, where a few microvolts of numerical error count (doc/signoff_time.md) |
| Offset after trim, drift | 0.226 mV, 0.351 mV | 0.257 mV, 0.389 mV | other mismatch draws |
| Supply rejection, mismatch | 55.4 dB | 53.2 dB | other mismatch draws |

- The planted fault network_c2_unit_crossed (signoff/network.toml) taps one C2 unit of the p side to the n side's plates, and LVS catches it. c3_unit_missing now removes the fourth C3 unit of each side in the network's schematic and draws it as a dummy in its layout script, so LVS still matches, the extracted array lacks the unit, and the DC gain rises by 2.5 dB.

## Model

model/ullsift.sv is a real-number SystemVerilog model of the filter for Icarus Verilog (`iverilog -g2012`). On each rising clk it applies the phase-2 charge balance of the summing node with the unit counts of C1, C2 and C3 and the summing node's parasitic Cp. The OTA's error voltage is vos + trim(code) - vx, and the OTA's measured DC transfer curve sets the output through its inverse, verr = curve1 v + curve2 v^2 + ... + curve9 v^9, up to the swing where the fit ends. The step then settles over the phase-2 time t2, at the slew rate sr while the remaining step is larger than the linear range, and after that as a two-pole loop with the measured crossover frequency and phase margin. The result is held through phase 1, where the ADC reads it. While rst is high the output is the OTA's open-loop response to its own offset and the trim correction, whose sign the trim search reads.

The parameters come from a text file named by `+params=FILE`, one `name value` pair a line. The model bench writes it at each corner from block runs on the extracted core (model/characterise.py):

| Name | Meaning | How it is measured |
|---|---|---|
| c1, c2, c3 | unit counts of the arrays | counted in the ullsift netlist by the nets that the units join, p and n sides must agree |
| cp | summing-node parasitic, in units | from the feedback factor of the phase-2 loop at 1 MHz, beta = (c2 + c3) / (c1 + c2 + c3 + cp) |
| vos | OTA offset at mid-scale (V) | mean of the input-referred offsets at codes 31 and 32 in the rst state |
| curve1 to curve9, swing | inverse DC transfer curve (V) | DC sweep of the core in the rst state with the summing nodes tied, fitted over the output range where the gain stays above a tenth of its peak |
| crossover, margin | loop crossover (Hz) and phase margin (deg) | loop gain of the phase-2 network at code 32, double injection as in the stability benches |
| sr | slew rate of the differential output (V/s) | a large step in the static phase-2 network, steepest 1 ns slope between 20 and 80% of the transition |
| t2 | phase-2 time (s) | the clock generator alone, from the later of ph2 and ph2e rising to ph2e falling, at vdd/2 |
| trim0 to trim63, trim_tc, temp | correction of each code (V), its temperature coefficient (1/K), the temperature of the run (C) | offsets of all 64 codes in the rst state, and the span at -40 and 125 C |

Every name is required, and a missing file, a missing, repeated or unknown name, a value that does not parse and a curve that does not rise stop the run. tests/test_model.py checks the model against answers known without it: the ideal first-order response at DC, 500 kHz and 2.5 MHz, a capacitor ratio off by a factor of two, a swapped phase, settling against a numerical integration of the slewing two-pole loop, a slew limit whose triangle gives a third harmonic of -19.08 dBc, the finite-gain DC error, the third harmonic of a cubic curve, the open-loop sign in rst, and the bad parameter files. tests/test_characterise.py covers the characteriser's netlist reader and its fits on inputs with known answers.

The model bench (`python3 -m model`, bench model in signoff/ullsift.toml) runs the characteriser, then the model, and then the whole filter on transistors with the response bench's stimulus, at each corner. It prints model.gain_error_db, the model's gain at 500 kHz relative to DC less the transistors', and model.sfdr_db, the SFDR of the model for a 1.6 Vpp tone of 41 cycles in 4096 samples (100.1 kHz). Only these two rows, the long records below and the trim transfer curve of the datasheet come from the model, and the control logic's bench runs the RTL around the model. Every other figure in this README comes from transistors, or from the routed logic for the flow's rows.

## Control logic

rtl/ctrl.sv releases rst into the filter through a two-flop synchroniser and an output flop on the falling clk edge, so rst falls at the start of a phase 1, and gives the ADC a strobe in phase 1 of every fourth cycle once rst is low. The strobe is gated with clk low and with the clock generator's ph1 high, which the ullsift subcircuit brings out on its port ph1. It therefore rises with ph1, once phase 2 has ended and its switches are open, and falls as clk rises, ahead of ph2. It is verified in Icarus around the model by rtl/ctrl_tb.sv (self-checking) and rtl/ctrl_reset_tb.sv (unknown outputs after reset), run as the logic bench (`python3 -m logic`). `make logic` synthesises it on the kit's sky130_fd_sc_hd cells and writes a SPICE netlist, which runs with the whole filter on transistors in the settling and startup benches. The settling bench holds the strobe's fall ahead of ph2 (row strobe_lead) and its rise after ph2 has reached ground (row strobe_lag) at every corner, and the adc_keep and adc_reset benches read the filter's gain from the samples of an ADC that the strobe switches onto the outputs. `make flow` takes it through the stock OpenROAD flow, and the flow bench (`python3 -m flow`) times the result again at the slow and fast corners with a 5% derate. flow/README.md gives the details.

## Pins

| Pin | Direction | Description |
|---|---|---|
| inp, inn | input | differential input, up to 1.6 Vpp around 0.9 V, from 1 kOhm |
| outp, outn | output | filter output around vcm, 2 pF ADC sampling capacitance per side |
| clk | input | 10 MHz clock, low is phase 1 (sample and hold), high is phase 2 (transfer) |
| reset | input | asynchronous, high asserts rst at once, rst is released through a synchroniser at the third falling clk edge after reset falls (a phase-1 start) |
| strobe | output | ADC sample strobe, high in phase 1 of every fourth cycle while rst is low. It rises with ph1, after ph2 has fallen, 4.0 ns (ff_cold) to 6.8 ns (ss_hot) after clk falls (settling bench, clean-clone sign-off run on commit 05e1987), and falls as clk rises, ahead of ph2. The ADC tracks while it is high and holds on its fall |
| trim0 to trim5 | input | static offset trim code, trim5 is the MSB, raising the code raises v(outp) - v(outn) |
| ibias | input | 10 uA bias current sunk from the pin |
| vcm | input | 0.9 V output common-mode reference |
| vdd, vss | supply | 1.62 to 1.98 V |

## Files

| Folder | Contents |
|---|---|
| spice/ | one hand-written subcircuit a block: ullsift (top), core, ota, cmfb, trimdac, network, bias, clockgen, bootsw, bootsw_est, tgate |
| layout/ | the layout scripts for klayout.db, one file a block: kit.py with the kit's layers and device primitives, ota.py, bootsw.py, cmfb.py, trimdac.py and core.py, which assembles the core, the leaves network.py, bias.py and clockgen.py, and rows.py, the rows-and-channels placer that the bias and the clock generator share |
| model/ | ullsift.sv, the real-number SystemVerilog model of the filter and its testbench, the characteriser, the model runs and the model bench |
| rtl/ | ctrl.sv, the control logic, its self-checking testbench and reset test |
| logic/ | the logic bench, which runs the two Icarus testbenches |
| flow/ | the synthesis script, the stock OpenROAD flow's configuration and constraints, and the flow bench |
| benches/ | ngspice decks, one a bench, and the crossings' configuration |
| measure/ | post-processing of the transient benches (held samples, DFT, settling) |
| trim/ | the production trim procedure, also run as the trim bench |
| signoff/ | the sign-off configurations of the whole filter and of each drawn leaf, their locked limits and the list of open items (signoff/pending) |
| tests/ | pytest tests of the measurements, the trim procedure and the model, and in tests/cases/ their inputs and the planted patches |
| tools/ | the scripts behind `make crossings`, `make trim-range`, `make model-spectra`, `make model-trim`, `make noise-check` and `make layout-png`, the generator of the kit's SPICE-order blackboxes (written to build/logic by `make logic`), and the datasheet's curves and table |
| doc/ | design review table, design failures, the long runs' records and the layout picture |

## Running it

You need the sky130A PDK under $PDK_ROOT, ngspice, Magic, netgen, Icarus Verilog, Yosys with read_slang, OpenROAD with OpenROAD-flow-scripts under $FLOW_HOME, Python 3.11 with numpy, pytest and the klayout module, and the `signoff` command. `signoff` is the project's sign-off tool: it runs every bench at every locked corner and mismatch sample and holds each figure to the specification. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on signoff/pending.

Set up and run the main job, the whole filter's response at the typical corner:

    python3 -m pip install pytest numpy klayout && make response

Run the tests:

    make test

`make layout` draws the four leaves (core, network, bias, clockgen) into build/layout/NAME.gds, and every target that simulates builds them first, because the whole-filter benches run their extracted netlists. `make signoff` runs the whole filter's sign-off, and `make sim BENCH=settling CORNER=ss_hot` runs one bench at one corner. Each leaf has its own sign-off, `signoff run signoff/NAME.toml`: DRC, LVS, extraction and one bench on the extracted leaf alone (for the core, a stability bench that runs it in its phase-1 and phase-2 networks). CI (`.ci/run`) installs the Python packages, draws the layout, synthesises the control logic and runs its flow (`make all`), runs the tests and then `signoff run` on every configuration in signoff/, and fails on SIGNOFF FAIL or ERROR in any. The datasheet's curves and table are made from a sign-off run's records by `python3 tools/datasheet_plots.py build/signoff/ullsift/spec` (which needs matplotlib) and `python3 tools/datasheet_table.py build/signoff/ullsift/spec/values.csv --run NAME`.

Four longer runs are kept out of CI and their results are recorded in doc/:

| Target | What it runs | Record |
|---|---|---|
| `make crossings` | the block benches and the stability, headroom, settling and startup benches at seven crossings of process, supply, temperature and passives (43 minutes on commit 0d07a1e, beside other runs) | doc/crossings.md, generated |
| `make trim-range` | the trim procedure on two copies with a planted offset at the OTA input that needs codes near 4 and 59 | doc/trim_range.md |
| `make model-spectra` | the model bench at each corner, then a 4096-sample spectrum of the model at 1.6 Vpp with its largest spurs | doc/model_spectra.md, generated |
| `make model-trim` | the model bench on 30 mismatch samples at tt, then the trim procedure on the model for 1000 offsets drawn from their spread | doc/model_trim.md, generated |
| `make noise-check` | one transient of the whole filter at tt with seeded white noise sources, sized from .noise, beside the OTA devices that give 90% of its noise (about 25 minutes on one core) | doc/noise.md |

## Sign-off time

The sign-off must fit a machine of two cores, so `.ci/run` is held to 140 CPU-minutes, 25 minutes on 8 cores and 75 minutes on two cores (`taskset -c 0,1`, since signoff sizes its pool from the CPU affinity). CI prints the minutes of each bench of each configuration (tools/run_minutes.py) and its own wall and CPU time. The sign-off is over all three budgets now that every leaf is extracted, and signoff/pending says so.

| Bench | Runs | Minutes on 57b46a2, two cores | Minutes on 0d07a1e, 8 cores |
|---|---|---|---|
| trim | 30 | 38.8 | 50.5 |
| settling | 5 | 15.6 | 40.8 |
| psrr | 10 | 20.6 | 38.6 |
| startup | 5 | 16.7 | 28.6 |
| model | 5 | 18.7 | 21.7 |
| response | 5 | 11.1 | 19.9 |
| response_cm | 2 | 3.9 | 4.9 |
| stability, trimdac, bias, clockgen, power, headroom, switches, noise, logic, flow | 64 | 8.9 | 20.4 |
| faults c3_unit_missing, pair_bulk_on_tail, strobe_ungated | 7 | 2.5 | 3.1 |

| Run of `.ci/run` in a clean clone | Wall time | CPU time |
|---|---|---|
| commit 57b46a2, 8 cores, idle machine | 22.5 minutes | 147.3 minutes |
| commit 57b46a2, two cores, other simulations on the other six | 70.8 minutes | 139.2 minutes |
| commit 2deea64 (the OTA sized for noise), two cores, up to six other simulations on the other six cores in its first 30 minutes | 77.0 minutes | 151.4 minutes |
| commit 99c7da8 (the circuit of 2deea64), 8 cores, idle machine | 26.6 minutes | 174.0 minutes |
| commit ac5249f (every leaf extracted; strobe_lead failed), 8 cores, idle machine | 38.3 minutes | 242.5 minutes |
| commit 0d07a1e (every leaf extracted), 8 cores, idle machine | 35.5 minutes | 236.7 minutes |
| commit 4f251e3 (the circuit of 0d07a1e), 8 cores, idle machine | 31.8 minutes | 207.0 minutes |
| commit 05e1987 (the ADC benches added), 8 cores, beside up to eight other simulations for most of its first 50 minutes | 76.9 minutes | 510.4 minutes |
| commit 689350c (the circuit of 05e1987), 8 cores, idle machine | 75.4 minutes | 508.8 minutes |

The trim bench now measures a neighbour code only where it could read less, and the trim session and the response deck run at trtol=10, which reads the same figures as trtol=1 there. A looser tolerance everywhere was tried and not kept, because the settling, start-up and supply-rejection figures moved with it. With the leaves extracted, a Newton iteration of the whole filter costs 1.8 times what it did with the schematic leaves, and most of that is the leaves' wiring capacitors, whatever their size: the 1,010 below 0.1 fF, 0.5% of the wiring, cost 30% of a whole-filter transient. doc/signoff_time.md records each change, the trials, the figures at trtol=1 and that trace. The two-core run was not repeated on commits ac5249f or 0d07a1e. The adc_keep and adc_reset benches of commit 6175611 add ten whole-filter runs of 6 us at steps of at most 0.5 ns; in the idle run on commit 689350c they took 47.3 and 48.7 minutes against 47.6 for the settling bench. Every bench of that run took about twice its minutes on commit 0d07a1e, the trim bench 91.6 against 50.5 and the trim DAC's schematic bench, which holds neither ph1 nor the control logic, 21.3 minutes, which points at the machine rather than the netlist; no run has separated the two.

## Trim procedure

With rst high, clk held low and both inputs at vcm, `python3 -m trim` runs a successive-approximation search from trim5 down to trim0 on DC operating points, reading the sign of v(outp) - v(outn). It rejects an operating point whose output common mode is more than 100 mV from vcm, and it requires the reading to change sign between the final code and its neighbour. A clocked transient of 1.0 us (0.8 us after rst falls) then measures the filter's offset, including charge injection, as the final value extrapolated from the last held updates with the pole p = 11/15. The pole in the transistor records is 0.7331 at 27 C and about 0.732 at 125 C. The code is moved by the measured offset over the 0.52 mV step, the neighbour toward the remaining offset is measured when that offset exceeds 0.33 steps (below that no neighbour can read less, with the quarter-step DNL and the least span of the mismatch samples), and the best code measured is kept. The same code is then run at -40 and 125 C and at 1.62 and 1.98 V for the drift figure, in transients of 0.7 us with rst released at 0.1 us. The session's transients run at trtol=10: against transients at trtol=1 on two mismatch samples their offsets were off by 0.010 mV rms and 0.020 mV at most, the same as at the default of 7, with 16 to 19% fewer iterations.

Every analysis of one part runs in one ngspice session (pipe mode): the deck is read once, and each operating point and transient sets its trim code, supply and temperature with `alter` and `option`, so the mismatch draw is the same for all of them. Separate runs of each deck and the session read the same offsets to the last printed digit on the two samples compared, and over all 30 samples the session gives the least and worst trimmed offset and drift of the sign-off run on commit e75b446. The 180 confirming transients of the sign-off run on commit 8915ca3, which stopped at 1.7 us, were cut at 1.0 us and read again, and the offsets moved by 0.062 mV at most, against the 0.27 mV between the worst trimmed offset and its limit. The 120 drift transients of 0.7 us read at most 0.058 mV (0.022 mV rms) away from the same transients of 1.0 us, against the 2.5 mV between the worst drift and its limit (doc/signoff_time.md).
