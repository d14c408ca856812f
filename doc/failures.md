# Design failures

Each entry is a failure met while designing, with its cause and the fix.

## Low first-stage gain
The first OTA had an input pair and loads of L = 0.5 um, and the first stage gave only 17.6 dB at tt and 10 dB at ss_hot (open-loop OTA bench with an ideal common-mode servo, scratch run). The drain resistance of both devices at 80 uA was the cause. The pair, loads and second-stage NMOS went to L = 1 um with the same W/L, which gave 27 dB at tt and 22 dB at ss_hot, and 65 dB overall at tt.

## CMFB reference at 0.62 V
With pfet_01v8 second-stage sources and replica, the control node sat at 0.29 V in the rst state and the replica reference at 0.62 V, because pfet_01v8 needs about 1.2 V of VSG at 450 uA. LVT sources and replica bring both near 1.15 V at tt and 0.79 V at ss_cold.

## Tail cascode in triode at ss_cold
At ss, 1.62 V, -40 C the pair's VSG of about 0.8 V left the tail node at 1.24 V, and the tail cascode ran at 0.10 V against a saturation voltage of 0.16 V. The pfet_01v8 reference chain also starved, with its cascode gate at 10 mV. The tail is now one LVT device of L = 2 um mirrored from an LVT diode, with 0.38 V of headroom.

## Output common-mode loop at 27 degrees at ss_cold
The resistive sense of the first-stage common mode (100 kOhm into about 0.45 pF of load gates) put a pole near 3.5 MHz inside the output common-mode loop, which crossed over at 10 MHz. One 0.25 pF unit across each sense resistor removed it. The phase margin went from 27 to more than 110 degrees (stability bench with ideal bias, scratch runs at four corners).

## rst common-mode loop at 39 degrees
With a 4 uA tail, the rst amplifier's gm (about 40 uS) was comparable to the sense capacitors' admittance at the 10 MHz crossover. Its lagging path took 22 degrees from the loop. A 1 uA tail gives 81 degrees at tt.

## Transmission gate over budget at ss_hot
An 8/0.15 um NMOS gate measured 308 Ohm at 0.5 V at ss_hot, which is worse than ss_cold because mobility falls with temperature. The NMOS went to 10/0.15 um, 246 Ohm at ss_hot.

## Non-overlap spread of a gate chain
A plain inverter delay chain spread about 2 to 1 between ss_hot and ff_cold, the whole width of the 1.5 to 3 ns window. Resistor-capacitor delays read by a high-threshold inverter spread 1.49 to 1, and gave 1.71 to 2.55 ns over the first four corners. The rebuilt clock generator (see below) gives 1.75 to 2.74 ns over the five corners and the six crossings.

## Start-up read on the continuous outputs
The first start-up bench took the last time either output left a 20 mV band. The C3 reset step in every phase 2 leaves that band for a few nanoseconds, so the outputs never settled. The outputs are now read as held samples at the end of phase 1, where the ADC reads them.

## Stability bench shorting the output in phase 1
A first stability bench shorted S7b, so in the phase-1 case S8 tied the OTA output to vcmi. The bench now uses the real bootstrapped switch, which holds its gate at vss while off.

## Progress lines read as figures
signoff reads a command bench's standard error for figures too, so trim progress lines of the form `name = value` became extra figures. Progress lines now carry no equals sign.

## Trim DAC bits built from wider devices
The first trim DAC scaled each bit's sink by width from a W = 0.5 um unit. The narrow unit ran about 24% below its wider bits, because of the narrow-width threshold shift, so the step at the mid-scale carry was far off. Every bit is now a group of the same 0.5 um unit subcircuit.

## Trim DAC steps at 0.25 LSB
With a 0.5/20 um unit sink the worst step over 30 mismatch samples was 0.248 LSB, on the edge of the 0.25 LSB budget. The sink is now 0.5/32 um, drawn as two L = 16 um devices in series because a single L = 32 um is past the model bins. The worst step is 0.192 LSB over the same samples (trimdac bench, mismatch run).

## vcmi from ibias times a resistor
Setting vcmi as ibias times one res_high_po moved it by about 17% over the corners, because the resistor spread is not tracked by anything. vcmi is now an NMOS diode at its zero-temperature-coefficient density, divided by a ratio of like resistors, which gives 0.435 to 0.476 V.

## Ringing of the vcmi shunt
The flipped voltage follower first had a capacitor on its shunt gate for compensation. The 20 uA follower current slewed that capacitor at every charge dump and vcmi rang. The shunt gate is now tied through 10 kOhm to a replica of the shunt at its loaded current.

## Follower gate kick
The follower's gate sits on a 90 kOhm node, and its gate-source capacitance kicked that node at every dump, which left a 25 ns tail on vcmi. A 0.5 pF capacitor from the follower gate to vss holds it.

## Weak charge pump in the bias bench
The bias bench dumps charge onto vcmi as the capacitor arrays do. Its first pump used plain transmission gates, which were too weak at ss_cold to move the charge in the phase time. The pump gates are now LVT devices. This was a bench fault, not a circuit fault.

## ngspice comparison in let
In the bias bench, `let x = a > b` wrote the vector to a file named b, because ngspice reads `>` in a let line as output redirection. The comparison is now done with `gt`.

## Common-mode loop with a low-frequency phase of 101 degrees at ss_cold
In the first full sign-off run, the phase-1 common-mode loop at ss_cold read -19.6 degrees. The loop gain there started at 48 dB and +101 degrees at 10 kHz, although a transient kick of the same network settled with no ringing. The OTA tail (80/2 um) ran at VDS 0.31 V against a VDSAT of 0.27 V, so its drain conductance was 75 uS. In phase 1 each summing node follows its output through C2, and the input common mode then reached the output common mode through the tail with a gain just above 1, a positive loop that made the broken loop unstable. The tail is now 160/2 um with the reference at 10/2 um, which brings VDSAT to 0.21 V and the drain conductance to 39 uS, and the same case reads 119 degrees (stability bench, ss_cold). The stability bench now voids its figures when a loop's phase starts more than 30 degrees above 0 at 10 kHz, because the crossover phase alone then does not show stability. It also reads the margin from the wrapped crossover phase against -180 degrees. The first bench read it from the phase drop after 10 kHz, which overstated the rst-state loop at ss_hot by 38 degrees, because that loop's dominant pole lies below 10 kHz.

## Stability bench at the ends of the trim range
Run at codes 0 and 63 with the rst-state hold level of the control node, the clocked cases found no crossover, because the rst state saturates the outputs differentially at those codes and its control level is wrong for the clocked networks. With the summing nodes left on their DC paths for the hold, the phase-2 differential loop at code 0 still started at +36 degrees, because the untrimmed 7 mV imbalance of the first stage coupled the differential injection into the common mode. A transient kick of that network settled without ringing (scratch run at ss_cold). The bench now applies the input offset that each code trims, found from two operating points, so the first stage is balanced as in a trimmed part.

## Sign-off run timed out at ff_cold
The first whole sign-off run of .ci/run on an 8-core machine of this kind (commit 3d1eca1) took 89 minutes and failed: the response bench at ff_cold had not finished after the 30 minutes a run may take. A 1.5 us slice of that run needed 9.4 Newton iterations a time point, and 15% of its time points were rejected; the trim transient at tt and 27 C needs 4.7. With ideal phases in place of the clock generator, the same slice needed 3.4 times fewer iterations, and the clock generator alone at ff_cold needs 7.9 iterations a point on its edges against 3.4 at tt. No node of the clock generator toggles more than twice a cycle (clock generator alone at ff_cold, 300 to 500 ns); the fast, high-gain inverters at ff and -40 C are simply hard for Newton. None of reltol, abstol, vntol, chgtol, trtol, gmin, itl4 or gear integration changed that (scratch runs of the clock generator alone). Every run now uses the KLU solver, the response bench caps its step at 2 ns in place of 0.5 ns (it reads only held samples), and the response and PSRR benches may run for 50 minutes. The response bench at tt (make response, run alone on the same machine before and after) went from 8.7 to 4.6 minutes, with -0.028 dB DC gain and -3.0238 dB at 500 kHz against -0.029 and -3.0235 before. The clock generator remained the cost to cut (next entries). ngspice's noise analysis refuses to run under KLU, which voided the noise figure in the next run, so the noise bench switches back to the default solver for itself. The whole run of .ci/run on commit 1afc41b then took 69 minutes and ended SIGNOFF OPEN, still over the 30 minutes it should take.

## Input pair out of saturation at ff, 1.62 V, 125 C
At the fifth corner, ff_hot, the whole filter's DC gain was -0.383 dB against the +/-0.25 dB of the corner row, the settling error 0.055% and the worst of 5 mismatch samples rejected the supply ripple by only 49.0 dB. The headroom bench showed the input pair at VSD 0.144 V against VDSAT 0.229 V there (-84 mV of margin at code 32). The pair's VSG falls steeply with temperature, because the pair runs near weak inversion, while the first-stage outputs sit at the VGS of the NMOS loads, which run near their zero-temperature-coefficient point and hardly move. The tail, at vcmi + VSG, therefore fell onto the first-stage outputs at fast and hot. Three changes were tried one at a time on the headroom bench. LVT loads and second stage alone lowered the first-stage outputs by about 0.11 V and left 42 mV at ff_hot. Loads and second stage 1.5 times wider on top of that gave 72 mV at ff_hot but more gate capacitance on the first-stage outputs. The pair's bulk at vdd, in place of the tail, lifted the tail by body effect by about 0.12 V at ff_hot and 0.05 V at ss_cold, where the tail has the least room. The circuit now has LVT loads and second stage, the pair's bulk at vdd, and a tail of 240/2 um (reference 15/2 um) that lowers its VDSAT at ss_cold to make room for the body effect. The smallest margin is 79 mV (tail, ss_cold), the DC gain at ff_hot is -0.039 dB, the settling error 0.0018%, and the worst of 5 mismatch samples rejects the ripple by 69.7 dB at ff_hot and 62.7 dB at tt (headroom, response, settling and psrr benches, single-corner runs on the schematic).

## Clock generator edges at ff_cold
With KLU in place, the transient benches still needed about twice the Newton iterations at ff_cold that they needed at tt. The clock generator's internal nodes carried only 1 to 2 fF of wire and swung at 30 to 55 V/ns at ff_cold. In the settling bench they raised the iterations on every clock edge to 11 or 12 a time point, against 3.6 with ideal phases, and the outputs' 70 ps edges added a little more. Neither a linear delay capacitor nor another reader threshold helped, and slower output drivers alone helped only a little. A 22 fF MIM capacitor on every core node and 34 fF on every pre-driver output now hold the internal edges near 15 V/ns. The delay resistors are driven straight from the node before them, which removes two inverters from each phase family. The output drivers were resized for 0.3 ns edges at ff_cold and 0.8 ns at ss_hot. The 5 us settling deck at ff_cold went from 212,522 to 114,013 iterations and from 234 to 135 s of CPU, while tt stayed near 84,000 (settling deck on a frozen copy of the netlist, run by hand side by side). The non-overlap is 1.75 to 2.74 ns over the five corners and six crossings (clockgen bench), and the settling error is 0.0039% at ff_cold.

## Trim drift at the ends of the range
In the first run of `make trim-range`, parts whose planted offset needs codes 4 and 59 drifted by 2.96 and 2.95 mV, only 0.04 mV under the limit, and codes 0 and 63 would reach about 3.3 mV. idac was mirrored from the fixed ibias, while gm1 fell 15% by 125 C, rose 18% at -40 C and moved by about 2.7% with vdd through the pair's bulk. idac now comes from a replica of the input pair with its gates 16.5 mV apart, so the step is a fixed fraction of that voltage. The second run drifted by 0.33 and 0.35 mV (doc/trim_range.md).

## Replica pair mismatch at L = 1 um
The first replica, two 15/1 um devices, gave idac a sigma of 21% over 30 samples (trimdac bench, scratch run), because about 2.3 mV of threshold mismatch stood against 16.5 mV of dV. The replica keeps the pair's current per square at L = 4 um, and the subtracting and output mirrors are larger. The sigma is now 5.7%, and the correction still holds within 3.5% over temperature.

## Planted offset outside the trim range
A planted offset of 8.25 mV, sized from the planned 0.3 mV step, put the nominal part outside the trim range (trim bench, no sign change between codes 0 and 1). With the current OTA the step is 0.26 mV at the OTA input, so the range-end patches plant 7.2 mV, which ends at codes 4 and 59.

## Output common mode 20 mV off at ff_cold
The first sign-off run of this circuit (.ci/run on commit 8e65e5c, in a fresh clone) failed the startup bench at ff_cold, because the held outputs settled 20.3 mV above vcm and never entered the 20 mV band. The switched-capacitor CMFB holds the control node at vbref plus the output's common-mode error, so the error equals the gap between the control level that the second stage needs and the replica's vbref. The replica's drains sit at vbref, 1.30 V at ff_cold and 0.79 V at ss_cold, while the outputs sit at vcm, so channel-length modulation in both replica devices gave +19.8 mV at ff_cold, +10.5 mV at tt and -8.1 mV at ss_cold (operating points in the rst state, scratch copy of the headroom bench). The first circuit had the same error at 17.5 mV, and the LVT second stage added 2.3 mV. An NMOS cascode under vbref moved every corner by about -10 mV but squeezed the replica NMOS at ss_cold to -19 mV. The replica PMOS is now 5% wider (10.5 um), which centres the spread at +14.3 mV (ff_cold) to -13.1 mV (ss_cold) on those operating points. In the clocked start-up the held outputs settle at +15.0 mV at ff_cold and -18.5 mV at ss_cold (startup bench in the sign-off run of .ci/run on commit 9f76cca), because the CMFB's switches add a few millivolts there, so start-up at ss_cold takes 4.72 us of the 5 us allowed. The margin is thin on both sides. A replica whose drain is forced to vcm by a small amplifier would remove the supply dependence, and is the fix to take next.

## Ideal wire loads in the drawn switch
The bootstrapped switch carried estimated wire loads as ideal capacitors, which LVS refuses in a drawn cell. The devices moved into bootsw_dev, whose internal nodes are ports. bootsw, as drawn in the core, is bootsw_dev alone, and bootsw_est adds the estimates for the switches outside the core that are not drawn yet.

## Nulling resistor of a width the kit does not make
The nulling resistor was a res_high_po 2 um wide. The P+ poly resistor comes only in the kit's discrete widths, so it became 1.41 um wide and 1.76 um long (the same 1.25 squares). The differential phase margin at ff_hot went from 65.3 to 66.7 degrees (stability bench on the schematic, scratch run).

## Guard ring corners
The first guard rings were four tap strips, each with its li and met1 inset 0.04 um, which left 0.08 um notches at every corner (li.3, m1.2 in both DRC decks). The ring now runs li and met1 the full length of its sides.

## Latch-up spacing in the tall rows
Magic checks that every n-diffusion lies within 15 um of a p-tap and every p-diffusion within 15 um of an n-tap. The trim DAC's 36 um unit strips failed in their middle, so a p-tap row crosses the array between the two sinks, and the node between them is contacted on both sides and joined over the row on met1. The OTA's 15 um PMOS rows got n-tap strips at their ends.

## Pin taken as the whole net
The first assembly read each block pin as the bounding box of all the met3 that its label touches. The OTA's inp wire runs inward from its pin, so the via stack to the met4 port wire covered the OTA's met4 output trunk, and LVS found sumn and sump shorted to the outputs. Pins are now read only within 1 um of the block edge that they meet.

## Start-up at ss_cold on the extracted core
On the extracted core the outputs' common mode settled at -19.1 mV at ss_cold, against -18.5 mV on the schematic, and start-up there took 4.92 of the 5 us allowed (sign-off run of `.ci/run` on commit 2fc880b). The cause is the CMFB replica's drain at vbref rather than at vcm, which the layout moved by a further 0.6 mV. The replica PMOS went from 10.5 to 10.3 um, which puts the common mode at -16.4 mV at ss_cold and +16.6 mV at ff_cold, and start-up at 4.22 and 1.12 us (scratch runs of the startup bench at those two corners; 10.4 um gave 4.62 us). A replica whose drain is forced to vcm by an amplifier would remove the error, and is not built.

## Supply rejection of the extracted core
On the extracted core the rejection at 250 kHz fell from 83 to 92 dB on the schematic to 71 to 73 dB (whole sign-off run on the first drawn core, before commit 2fc880b). The extracted netlist showed 5.57 fF from sumn to vdd and 4.40 fF from sump to vdd. That 1.2 fF difference moves charge from the supply ripple onto one summing node only, about -70 dB against the 3.75 pF of C2 and C3. The inp wire ran 9 um further than the inn wire beside the n-well's vdd bar. Both input verticals now run the full height between the pair's gate bars, so the two wires pass the same neighbours in mirror image, and the difference fell to 0.4 fF. The rejection at tt went from 72.2 to 75.6 dB (sign-off run of `.ci/run` on commit 2fc880b). The rest comes from smaller asymmetries of the first-stage nodes (out1a has 0.3 fF more to vdd than out1b, because their wires leave the second-stage row on opposite sides), which are not mended.

## Trim operating point that fell back to a transient
In the sign-off run of `.ci/run` on commit 7ceeab9, mismatch sample 13 of the trim bench found no operating point at code 32: dynamic gmin stepping, true gmin stepping and source stepping all failed within ngspice's default 100 Newton iterations, and ngspice fell back to a transient operating point, which the trim procedure refuses. The same deck run by hand converged by true gmin stepping with itl1 = 300, at the output the transient had reached (-0.470 against -0.469 V). The trim decks now set itl1 = 300.

## Overlapping via arrays at the rail joins
The first assembly joined the blocks' supply rails with metal straps whose via1 arrays overlapped the rails' own arrays at other positions. The merged cuts were no longer rectangles and sat closer than the via spacing (via.1a and via.2 in KLayout's deck). The straps now carry vias only where the rails have none, in the channel between the blocks and outside each block's edge.

## Feedback factor read with the common mode in it
The characteriser first took the phase-2 feedback factor as |T/A| at 1 MHz from the p-side probes alone, with T the loop gain of the double injection and A the OTA's loaded gain. That reading carries the common-mode loop too, which at ff_cold peaks near 10 MHz and halved |T/A| at 1 MHz (0.298), so the summing node's parasitic came out as 31 units. The probes are now read as the differential half, (sump - sumn)/2 against (i(vdp) - i(vdn))/2, which gives 0.699 and 2.5 units at ff_cold, and 0.709 against 0.692 single-ended at tt (scratch runs of the characteriser on the extracted core).

## Printed values broken by ngspice's notes
ngspice writes some notes to stderr while it prints to stdout, and in the characteriser's logs a note landed inside a printed line, which then did not parse. The characteriser's decks now write their values to a file of their own with `print ... >> FILE`, and every log is still read for errors.

## Operating points that need gmin stepping
Plain Newton iteration never converges on the extracted core with the bias block, because of the replica subtraction that makes idac, so every operating point falls back to gmin stepping and takes 0.25 to 0.45 s. The characteriser's decks set `option noopiter` to go to gmin stepping at once, and fail if an operating point falls back to a transient operating point.

## Strobe path through a delay buffer
In the first flow run of the control logic the stock port buffering put a clkdlybuf4s15_1 on the strobe output, which added about half a nanosecond to the path from clk to strobe, the path that must stay inside the clock generator's least non-overlap of 1.5 ns. The flow now names sky130_fd_sc_hd__buf_4 as the port buffer (flow/config.mk), and the slow corner's derated slack on that path is 0.416 ns (flow bench, `make flow` on the work tree before commit 0e58e16).

## Sign-off over its time budget
The first whole run with the model bench took 32.7 minutes (`.ci/run` on commit 8915ca3), and the settling and startup benches had not run in it, because the control logic's cell named its gate-level netlist under `netlist`, which the sign-off run does not take as the cell's schematic (it names it under `schematic` now). The trim bench took 127 of the 218 CPU minutes of the specification's runs, 89% of it in its six confirming transients a sample, each 1.7 us long. Those 180 records, cut at 1.0 us and read again with the same extrapolation, moved the offsets by 0.062 mV at most, so the confirming transient now stops at 1.0 us, which saves about 50 CPU minutes. The model bench is listed second, beside the response bench, so that its five long runs start early and the trim bench's samples fill the cores around them.

The run on commit e75b446 with the 1.0 us transients took 33.9 minutes and passed (SIGNOFF PASS for both configurations), still over the 30 minutes. The sign-off starts the benches in the order of the rows in the locked limits, so the model bench and the startup bench, whose ss_cold and ff_cold runs take 6 and 10 minutes, start after the trim and supply-rejection samples, about 23 minutes in, and end the run. The next levers are a shorter transistor tone in the model bench (DC levels and tone in one segment) and a shorter record in the startup bench.

On a machine of two cores the same sign-off took 88.1 minutes and 174 CPU-minutes (commit f531d9b). The trim bench now runs each part in one ngspice session with shorter drift transients, and the supply-rejection, response and start-up records are shorter (doc/signoff_time.md). The clean-clone run on commit 57b46a2 took 22.5 minutes on 8 cores and 70.8 minutes and 139.2 CPU-minutes on two cores.

## Supply rejection near the simulator's resolution
At about 75 dB the corners' supply rejection is read from an output ripple of about 2 uV, and it moved by up to 1.6 dB when the psrr bench's step cap went from 0.5 to 1 or 2 ns, or when its reading window moved by a microsecond. The worst mismatch sample, which binds the row, read 64.7 dB with a 1 ns cap, 53.6 dB with 0.5 ns and 54.2 dB with 0.25 ns (`signoff sim` at tt, samples 1 and 2, on commit d7ca154 with the cap changed). The likely cause is the charge injected at the clock edges, whose swing follows vdd and whose mismatch between the sides is a small difference of two large charges that a coarse step resolves less well; no run has separated it. The step cap stays at 0.5 ns, and a change of the psrr bench is judged on the worst mismatch sample.

## Output common mode outside the band at two crossings
With the replica PMOS diode-connected, the outputs' common mode followed the gap between vbref and the control level that the second stage needs. At slow transistors with low passives (1.62 V, -40 C) and with high passives (1.98 V, 125 C) the held outputs stayed 21.5 and 24.5 mV from vcm, so the startup bench never found them inside its 20 mV band (startup bench at both crossings, commit 57b46a2). The gap was -15 to +21 mV over the corners and crossings, and the CMFB's own switches added -3.4 to +4.4 mV (doc/common_mode.md). A five-transistor amplifier in the CMFB now drives vbref so that the replica's drain sits at vcm. The held common mode in cm_split is -4.7 to +3.0 mV on the extracted core, the startup bench's row cm_error holds within 10 mV at every corner and crossing (-8.0 mV worst, fs_cold), and start-up takes at most 2.62 us (ss_cold), a little over the 2.5 us design target.

## Replica loop read around its own compensation
The first loop-gain run of the replica loop crossed over at 97 to 875 MHz, with the phase rising from +46 degrees in phase 2. The Miller capacitor was written into the CMFB's subcircuit, on the amplifier's side of the break at vbref, so it closed a loop of its own that the double injection did not open. The capacitor now belongs to the OTA's subcircuit beside the replica, the loop is broken at the amplifier's input (vrep), and the loop crosses over near 11 MHz with 74 to 80 degrees of margin (stability bench, every corner).

## LVT mirror in the replica amplifier
LVT PMOS of 1/2 um in the amplifier's mirror, at the replica's current density, were tried to bring the mirror's diode to the level of vbref. The remaining gap moved from -0.9 to -3.0 mV to -1.2 to -3.3 mV on the schematic (cm_split at the corners and crossings), so the mirror stays 2/1 um standard-threshold PMOS.


## Longer first-stage loads
To lower the first-stage loads' share of the noise, the loads and the second-stage NMOS that mirrors them were taken to L = 2 um at the same current (attempt 2 in doc/noise.md). The loads' VGS rose by about 0.1 V, which lifted the first-stage outputs into the input pair's headroom (-31.7 mV against the 50 mV margin at ff_hot), and the longer second-stage NMOS lowered the output pole (phase margin 54.6 degrees at ff_cold). The loads stay at L = 1 um, and the noise was lowered through gm1 and Cc instead.

## Second-stage PMOS at L = 1 um
Two attempts lowered the second-stage PMOS's gm to cut its share of the noise (doc/noise.md). W/L = 60/1 left a VDSAT of 0.43 V at tt, above the 0.32 V of VSD left at a 1.3 V output on a 1.62 V supply. W/L = 120/1 kept a VDSAT of 0.33 V, but the whole-filter sign-off on the redrawn core then held the output common mode 11.0 mV above vcm at ff_hot (limit 10 mV), and at ss_cold the phase-1 common-mode loop's phase rose to 167 degrees at 10 kHz, so the stability bench gave no margin there. The PMOS went back to W/L = 120/0.5, which gave 229.6 uV against 230.5 uV.

## Replica gap on the extracted core
On the extracted core the replica gap (vctl - vbref) differs from the schematic's: +6.7 mV against -0.9 mV at ff_hot with attempt 5's core, and -6.6 mV at the cold corners against -0.9 to -3.0 mV on the first core with the replica amplifier (doc/common_mode.md). The drawn second stage is eight fingers of 15 um and its replica two fingers of 5 um, and the kit's models are binned by finger width, so the 1/12 ratio does not hold on the extracted netlist. With each device of the kept design's schematic split into its drawn fingers, the gap moves by +2.7 mV at ff_hot and -5.2 mV at ss_cold (cm_rst, scratch runs), and with the replica as one 15 um finger of each type it falls to 0.03 mV at ff_hot and 0.003 mV at ss_cold. The replica is now drawn that way, at 1/8 of the second stage (xm6r and xm7r of 15 um), which costs 20 uA.

## Non-overlap time of the drawn clock generator
Extracted, the clock generator's non-overlap time rose by about 0.3 ns at every corner and reached 3.07 ns at ss_hot, over the 3.0 ns of the nonoverlap_max row. Taking the extracted capacitance off one net at a time at ss_hot gave 0.24 ns from the two gap-delay nodes (about 8.5 fF each), 0.15 ns from f1 and f2 and 0.12 ns from n1 and n2. Moving the blocks to shorten those nets took it from 3.40 to 3.07 ns, and the rest is coupling at the gates themselves. The gap delay's MOS capacitor is now 7 um wide in place of 8 um, which gives 1.81 ns at ff_cold and 2.85 ns at ss_hot on the extracted leaf (`signoff sim signoff/clockgen.toml clockgen` at the five corners), inside the 1.5 to 3.0 ns window with 0.3 and 0.15 ns to spare.

## Mismatch draws move with the netlist
Moving the switches and arrays into the network subcircuit changed which device takes which draw for the same seeds, so the 30 trim samples and the 5 supply-rejection samples are new draws. With the network as a schematic subcircuit, sample 1 of the trim bench read -0.078 mV after trim and sample 2 +0.064 mV, where the same bench on the old hierarchy read +0.188 and +0.159 mV (`signoff sim ... trim --samples 2` at tt, both at trtol=10). A mismatch figure compared across a change of the netlist's hierarchy compares two different sets of parts.

## Clock coupling in the network's band
With the network drawn, the strobe_lead row failed at ff_cold with 0.944 ns (at least 1 ns) in the first sign-off run with every leaf extracted (`.ci/run` on commit ac5249f). The row reads ph2 leaving ground at 50 mV, and ph2 crossed it about 2 ns early on the phase-1 edge: in the met4 band under the array ph1eb ran beside ph2 for the full width of the leaf, 30 fF of coupling, and ph1eb rises as phase 1 ends. Both clock families and rst now run in their own groups in the band and in the vertical lines, with vss, vcmi and vdd between the families in the band and the static rst pair between them in the vertical lines, so that no clock lies beside a line that moves while it must hold. The ph1eb to ph2 coupling fell to 0.4 fF, and at ff_cold the lead reads 3.75 ns and the settling error 0.0006% (`signoff sim ... settling --corner ff_cold` on commit 0d07a1e).

## The ADC strobe rose inside phase 2
The strobe was enable and clk low, so it rose with clk's fall at the pin, while the clock generator still held phase 2: in runs with every leaf extracted it crossed vdd/2 1.2 ns (ff_cold) to 2.25 ns (ss_cold) before ph2 fell through vdd/2. An ADC that tracks while the strobe is high then shares its 2 pF with the outputs while C1 and C3 are still on the summing nodes, and C3 leaves with part of that charge. The whole-filter benches hid it, because each loads the outputs with a static 2 pF. The adc_keep and adc_reset benches switch 2 pF a side onto the outputs through 100 Ohm while the strobe is high, for an ADC that keeps its last sample and for one reset to vcm in each phase 2, and read the gain from the ADC's own samples. On the circuit of commit 79e3d83 (`signoff sim` at each corner; tt and ss_hot with the deck at trtol=10, the others at the default tolerance) the keeping ADC read -3.47, -3.40, -3.41, -3.45 and -3.40 dB at 500 kHz relative to DC (tt, ss_hot, ss_cold, ff_cold, ff_hot; limit -3.35 to -2.65 dB), and the resetting ADC a DC gain of -0.65, -0.55, -0.58, -0.66 and -0.58 dB (limit -0.25 to 0.25 dB). rtl/ctrl.sv now gates the strobe with the clock generator's ph1 as well, which rises only after the gap that follows ph2's fall, so the strobe rises 3.0 ns after ph2 has reached ground at ss_cold (row strobe_lag) and still falls as clk rises. With that change the keeping ADC reads -3.0248 dB at tt, -3.0245 dB at ff_cold and -3.0227 dB at ff_hot (`signoff sim`, adc_keep), against -3.025, -3.025 and -3.022 dB from the static load, and in the clean-clone sign-off run on commit 05e1987 both ADCs read -3.0227 to -3.0255 dB and a DC gain of -0.020 to -0.041 dB at the five corners.

The gate-level counter that picks every fourth cycle does not keep count in these whole-filter transients at every corner: at ff_cold most strobes come 200 or 300 ns apart in place of 400 ns (9 and 11 of 14 gaps on the circuits before and after the change), and with 2 ns steps it slipped at ff_hot and ss_hot as well, where a rst flop toggled on a rising clk edge. The same netlist alone at ff_cold, with an ideal ph1, counts right with steps of 0.5 and 0.02 ns. Beside the extracted clock generator alone it slips the same way with 0.5 ns steps (gaps of 100 to 300 ns from 0.52 us on) and counts right with 0.02 ns steps over 3 us, so the slips come from the simulator's steps at the clock edges, not from the circuit. The startup and settling benches run the same netlist with 0.5 and 0.25 ns steps and were not checked for slips. The ADC benches print the count (strobe_slips) and read the samples where they fall; a strobe that is not at a rising clk edge fails the measurement.
