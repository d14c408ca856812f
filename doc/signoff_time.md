# Sign-off time

The sign-off of the whole filter runs each transient bench at the five corners, and the trim and supply-rejection benches over their mismatch samples, so a few single-threaded ngspice runs set its cost. A clean clone's `.ci/run` on commit f531d9b took 30.3 minutes on 8 cores shared with other runs, and 88.1 minutes and 174 CPU-minutes on two cores (`taskset -c 0,1`). The records below were shortened, or run differently, to bring it within the budgets of 140 CPU-minutes, 25 minutes on 8 cores and 75 minutes on two cores. No case, corner, sample, row or fault was dropped.

## Where the time goes

A whole-filter transient costs about 1 ms a Newton iteration, and most of the time points sit on the clock edges: in a confirming trim transient at tt (sample 1), about 100 of the 146 time points of a clock period lie within 10 ns after a clk edge, and ngspice's rusage gives 4.4 iterations a time point with 22% of the points rejected. The ff_cold runs take about twice as long as the others, because the clock generator's edges there need the most iterations. The minutes of each bench come from `tools/run_minutes.py` on the run folders, as the span of each run from its command line to its last output file.

| Bench | Runs | Minutes on f531d9b | Minutes on 57b46a2 |
|---|---|---|---|
| trim | 30 | 63 | 38.8 |
| psrr | 10 | 25 | 20.6 |
| model | 5 | 19 | 18.7 |
| startup | 5 | 20 | 16.7 |
| settling | 5 | 17 | 15.6 |
| response | 5 | 11 | 11.1 |
| response_cm | 2 | 4 | 3.9 |
| fault c3_unit_missing | 1 | 6 | 1.6 |
| the other benches and faults | 70 | 10 | 9.8 |
| all benches and faults | | 175 | 136.8 |

The minutes on f531d9b are those of its two-core run as Ullsift architecture records them (section Sign-off cost), and the minutes on 57b46a2 come from the two-core run below, each the sum of its runs' spans.

| Run of `.ci/run` in a clean clone | Wall time | CPU time |
|---|---|---|
| commit f531d9b, two cores (`taskset -c 0,1`) | 88.1 minutes | 174 minutes |
| commit 57b46a2, 8 cores, idle machine | 22.5 minutes | 147.3 minutes |
| commit 57b46a2, two cores (`taskset -c 0,1`), other simulations on the other six cores | 70.8 minutes | 139.2 minutes |
| commit 2deea64, two cores (`taskset -c 0,1`), up to six other simulations on the other six cores in its first 30 minutes | 77.0 minutes | 151.4 minutes |
| commit 99c7da8 (the circuit of 2deea64), 8 cores, idle machine | 26.6 minutes | 174.0 minutes |
| commit ac5249f (every leaf extracted; the strobe_lead row failed), 8 cores, idle machine | 38.3 minutes | 242.5 minutes |
| commit 0d07a1e (every leaf extracted), 8 cores, idle machine | 35.5 minutes | 236.7 minutes |
| commit 4f251e3 (the circuit of 0d07a1e), 8 cores, idle machine | 31.8 minutes | 207.0 minutes |
| commit 05e1987 (the ADC benches added), 8 cores, beside up to eight other simulations for most of its first 50 minutes | 76.9 minutes | 510.4 minutes |
| commit 689350c (the circuit of 05e1987), 8 cores, idle machine | 75.4 minutes | 508.8 minutes |

The CPU time is the user and system time of .ci/run and every process under it, as bash's `times` and GNU time report it. The two-core run is within its budgets of 75 minutes and 140 CPU-minutes, and the 8-core run within its 25 minutes. On 8 cores, where eight single-threaded simulations share the machine's caches and memory, the same runs took 147.3 CPU-minutes, over the 140 of the budget. The longest single run is the model bench at ff_cold, 5.5 minutes on the loaded 8-core run. The replica loop added to the stability bench on commit c01522e raises that bench from 2.2 to 3.1 minutes, in a clean-clone run on four cores beside two other simulations that took 41.7 minutes and 153.9 CPU-minutes. On commit a037109 the 8-core run on an idle machine took 23.8 minutes and 151.8 CPU-minutes. The two-core run was not repeated on either commit. Commit 2deea64 sizes the OTA for noise and redraws the core. Its two-core run took 77.0 minutes and 151.4 CPU-minutes, over the budgets of 75 minutes and 140 CPU-minutes, while `make crossings`, `make trim-range` and the seeded-noise check ran on the other cores for its first half hour. Its benches took 148.4 minutes in sum against 136.8 on commit 57b46a2, most of it in the trim (43.0 against 38.8), model (20.9 against 18.7) and startup (18.2 against 16.7) benches. The 8-core run of the same circuit on an idle machine (commit 99c7da8) took 26.6 minutes and 174.0 CPU-minutes, against 23.8 minutes and 151.8 CPU-minutes on commit a037109, so the larger extracted OTA costs time on its own, and the sign-off misses all three budgets. No record has been shortened for it yet. The extracted core has 534 devices and 1,364 capacitors against 516 and 1,356 on commit a037109, and the response and settling transients at tt keep the same number of time points (12,982 and 23,175 against 12,927 and 23,167), so the extra time lies in the work per time point, in Newton iterations or rejected steps, which were not counted.

## What was changed

| Change | Bench | Figure before | Figure after | Saving |
|---|---|---|---|---|
| One ngspice session a sample, the deck read once and the code, supply and temperature set by `alter` and `option` | trim | sample 1 at tt: offset 0.1589 mV, drift 0.1770 mV, 129 s | the same figures, 80 s | 38% of the trim bench |
| Drift transients of 0.7 us with rst released at 0.1 us, in place of 1.0 us and 0.2 us | trim | worst drift 0.4628 mV (sample 29) | 0.4196 mV (sample 29), each of the 120 drift readings within 0.058 mV (0.022 mV rms) | 15% of the trim bench |
| Initial condition at vcm on both outputs and at 0.45 V on both summing nodes, ripple read over 2 to 6 us in place of 4 to 8 us | psrr | tt 75.53, ff_hot 74.76, worst sample 53.71 dB | tt 75.57, ff_hot 74.81, worst sample 53.56 dB | 25% of the psrr bench |
| Initial condition at the +0.2 V level, segments of 2 us in place of 3 us for the first level, record 9 us in place of 10 us | response, response_cm, model | tt -0.0201 / -3.0274 dB, ff_hot -0.0372 / -3.0246 dB, ss_cold -0.0184 / -3.0278 dB (DC gain / gain at 500 kHz) | tt -0.0202 / -3.0273, ff_hot -0.0371 / -3.0247, ss_cold -0.0184 / -3.0278 | 10% of those benches |
| Record of 7 us in place of 8 us | startup | ss_cold 4.118 us, ff_cold 1.119 us | the same | 12% of the startup bench |
| The neighbour code measured only where the remaining offset exceeds 0.33 of a step, below which no neighbour can read less (quarter-step DNL, least span of the mismatch samples) | trim | the kept code and offset of every sample | the same by construction; tests/test_trim.py checks 20,000 random offsets and step tables | one of the two or three confirming transients in about two thirds of the samples |
| Truncation tolerance trtol=10 in the trim session | trim | 12 readings of samples 1 and 2, tt | within 0.020 mV of trtol=1, as at the default (Numerical accuracy, below) | 19% fewer iterations in a confirming transient |
| trtol=10 in the response deck | response, response_cm, model | tt -0.0191 / -3.0282 dB | tt -0.0188 / -3.0283 dB, within 0.0004 dB of trtol=1 at tt and ff_cold | 16% fewer iterations (61,794 in place of 73,535 at tt) |

The last three rows were read with single-corner runs of `signoff sim` on the circuit of commit e3ec902 (the tolerance trials below). For the others, the figures before are single-corner runs of `signoff sim` with the benches of commit f531d9b, and after are runs of the changed benches (trim: 30 samples of each version, on commits f964755 and d7ca154). The trim session read the same offsets as separate runs of each deck on two samples, and its 30 samples reproduce the least and worst trimmed offset (0.0006 and 0.230 mV) and drift (0.0532 and 0.4628 mV) of the sign-off run on commit e75b446. The start-up records of 8 us at ss_cold and ff_cold were cut at 7 us and read again with the same result before the bench was changed.

The supply-rejection figure of a corner is read from an output ripple of about 2 uV, near what ngspice resolves, and it moves by up to 1 dB with the window and the step (below). The mismatch sample that binds the row moved by 0.15 dB. Against the sign-off run on commit e75b446, the whole-filter figures of the run on commit 57b46a2 moved as follows, and every other figure is the same to its printed digits: supply rejection 75.5, 75.6, 75.5, 76.5, 74.8 dB to 75.6, 75.4, 74.4, 76.0, 74.8 dB (tt, ss_hot, ss_cold, ff_cold, ff_hot), worst mismatch sample 53.71 to 53.56 dB, worst drift 0.463 to 0.420 mV, model agreement within 0.0003 to within 0.0002 dB, DC gain and gain at 500 kHz by 0.0001 dB at most.

## The extracted leaves

With the network, the bias and the clock generator drawn and extracted, the whole filter's transients cost far more per Newton iteration. The first clean-clone run of `.ci/run` with every leaf extracted (commit ac5249f, 8 cores, idle machine) took 38.3 minutes and 242.5 CPU-minutes, with the benches' runs summing to 233.8 minutes: trim 49.9, psrr 39.9, settling 35.8, startup 33.0, model 23.0, response 17.9. The run on commit 0d07a1e, which mends the clock coupling that failed strobe_lead there, took 35.5 minutes and 236.7 CPU-minutes (trim 50.5, settling 40.8, psrr 38.6, startup 28.6, model 21.7, response 19.9). Against the 8-core run on commit 99c7da8 the psrr, settling and startup benches took 56 to 85% longer, although the trim session and the response deck now run at trtol=10 and the trim bench measures fewer neighbours.

The cost was traced in the response deck at tt, shortened to 3 us, with each leaf taken back to its schematic in turn (ngspice's rusage, load time over transient iterations):

| Netlist | Load time per iteration |
|---|---|
| every leaf extracted | 2.84 ms |
| bias as schematic | 1.93 ms |
| clock generator as schematic | 2.22 ms |
| network as schematic | 2.40 ms |
| bias, clock generator and network as schematics | 1.55 ms |
| every leaf extracted, the bias's 499 wiring capacitors left out | 2.09 ms |
| every leaf extracted, every wiring capacitor left out | 1.61 ms |
| every leaf extracted, the 1,010 wiring capacitors below 0.1 fF left out | 1.82 ms |

The extra devices of the drawn leaves (fingers that the schematics hold as one device) cost little. The wiring capacitors cost most, and the small ones as much as the large: the 1,010 capacitors below 0.1 fF hold 38 fF of the 7.5 pF of wiring in the four leaves, yet leaving them out shortened the 3 us run from 78.4 to 54.9 s. The sign-off has not been changed for this yet. The tool's pex check allows a netlist of the project's own (`extracted`), which must match the schematic and hold at least half of Magic's capacitance, so one way is a netlist of Magic's extraction with the couplings below a threshold left out, once each whole-filter figure is shown not to move at its worst corner with them gone. The supply-rejection figure needs the most care there, because it rests on asymmetries of a fraction of a femtofarad between the two summing nodes (doc/failures.md).

A first check of that way was run on the circuit of commit 0d07a1e: `signoff extract` wrote the four leaves' netlists, the 1,014 capacitors below 0.1 fF (37.7 of 7,541 fF) were left out, and the whole filter's configuration named the results under `extracted`, in a scratch copy. Against the sign-off run on commit 0d07a1e:

| Figure | Magic's netlists | Capacitors below 0.1 fF left out |
|---|---|---|
| supply rejection, tt | 73.51 dB | 73.60 dB |
| supply rejection, mismatch samples 1 to 5 at tt | 79.4, 61.9, 61.1, 72.0, 53.2 dB | 72.3, 66.5, 61.9, 68.8, 52.6 dB |
| settling error, ss_cold (the worst corner) | 0.0425% | 0.0428% |
| strobe lead, ss_cold | 5.96 ns | 5.95 ns |
| start-up time and common-mode error, ss_cold | 2.219 us, +1.45 mV | 2.218 us, +1.40 mV |

The binding mismatch sample moved by 0.6 dB and the samples above 60 dB by up to 7 dB, which is the size of their numerical spread (the tolerance trials above moved one of them from 59 to 78 dB), and the other figures did not move beyond their last digits. The sign-off does not use these netlists yet: every other whole-filter figure still has to be read at its worst corner with them, and the netlists have to be built by `make` from the layouts in CI.

## Numerical accuracy of the records

The trials of a looser truncation tolerance were read against the same benches at trtol=1, the tightest setting, one bench at its worst corner on commit e3ec902 (the circuit of 2deea64). The table gives the figure at each setting.

| Figure | trtol=1 | trtol=7 (default) | trtol=10 | trtol=20 |
|---|---|---|---|---|
| settling error, ff_cold | 0.0056% | 0.0372% | 0.0276% | 0.0020% |
| start-up time, ss_cold | 2.218 us | 2.119 us | 2.719 us | 2.618 us |
| common-mode error at start-up, ss_cold | +1.95 mV | +3.40 mV | -3.07 mV | +0.64 mV |
| DC gain and gain at 500 kHz, tt | -0.0192, -3.0280 dB | -0.0191, -3.0282 dB | -0.0188, -3.0283 dB | -0.0195, -3.0277 dB |
| DC gain and gain at 500 kHz, ff_cold | -0.0162, -3.0289 dB | -0.0160, -3.0288 dB | -0.0163, -3.0285 dB | |
| DC gain and gain at 500 kHz with the input common mode 0.1 V low and high, tt | -0.0188, -3.0282 and -0.0195, -3.0281 dB | -0.0189, -3.0281 and -0.0195, -3.0282 dB | -0.0186, -3.0283 and -0.0193, -3.0284 dB | |
| trim offsets of two mismatch samples at tt (12 readings), difference from trtol=1 | | 0.010 mV rms, 0.022 mV at most | 0.010 mV rms, 0.020 mV at most | 0.028 mV rms, 0.045 mV at most |

The gains and the trim offsets are as close to the tight setting at trtol=10 as at the default, so the trim session and the response deck (response, response_cm and the model bench's transistor run) run at trtol=10 (above). The settling error, the start-up time and its common-mode error are not converged at the default. The settling error at ff_cold is the trapezoidal sawtooth of a few microvolts on an update that ends near 0 V, and reads 0.0056% at the tight setting against the 0.0372% that the sign-off prints, so the row's figure errs on the high side. The common mode at the end of the start-up record is still moving at ss_cold (it rises by 1 mV over the last 2 us at the default setting) and moves by about 3 mV either way with the tolerance, so the cm_error row's figure carries about 3 mV of numerical error against its 10 mV limit. The sign-off keeps the default for these benches.

## What was tried and not kept

| Trial | Result |
|---|---|
| Truncation tolerance trtol=20 in place of 7 in every bench | 39% fewer Newton iterations in the response transient at tt, but the start-up time at ss_cold read 2.618 in place of 2.119 us, the settling error at ff_cold 0.0020 in place of 0.0372%, and the trim offsets moved by up to 0.045 mV |
| trtol=10 in every bench | 16% fewer iterations, but the start-up time at ss_cold read 2.719 us and its common-mode error -3.07 in place of +3.40 mV, the settling error at ff_cold 0.0276%, and the supply rejection of one mismatch sample at tt 78.0 in place of 59.2 dB |
| One DC sweep of an index in place of separate operating points in the characteriser, the probe and the trim pins following the index through PWL sources | every point of the sweep still ran ngspice's gmin stepping, because plain Newton did not converge from the point before, even with 200 iterations or a 1 TOhm shunt on every node; 18% faster on the 60 trim codes and no faster on the OTA curve |
| Step cap of the settling bench 1 ns in place of 0.25 ns, ff_cold | settling error 0.0747% in place of 0.0073%, and the gate-level logic dropped a strobe, so strobe_lead had no value |
| Step cap of the settling bench 0.5 ns, ff_cold and ss_cold | 0.0155% and 0.0047% in place of 0.0073% and 0.0031%, and no faster at ff_cold |
| Step cap of the startup bench 2 ns and 1 ns, ss_cold | 3.919 and 3.918 us in place of 4.118 us, because the common mode sits 16 mV inside the 20 mV band there |
| Step cap of the psrr bench 1 ns | 29% faster at tt, but the worst mismatch sample read 64.7 dB in place of 53.6 dB; with 0.25 ns it reads 54.2 dB, so 0.5 ns stays |
| Step cap of the psrr bench 2 ns | tt 75.85 and ff_hot 74.21 dB in place of 75.53 and 74.76 dB |
| Step cap of the trim transient 4 ns and 8 ns in place of 2 ns | at most 10% faster, offsets moved by up to 0.010 mV |
| Device bypass (`option bypass=1`) on a trim transient | 15% faster, offset 0.330 mV in place of 0.159 mV |
| Gear integration on a trim transient | 1.5 times slower (12,311 iterations in place of 8,272) |
| Confirming transients with rst released at 0.1 us, 0.9 us long | offsets moved by up to 0.023 mV on two samples for about 10% of those transients, against the 0.27 mV margin of the trimmed offset; not taken |

## The ADC benches

Commit 6175611 adds the adc_keep and adc_reset benches: the whole filter with each output's 2 pF switched in by the strobe, 6 us a run at steps of at most 0.5 ns (benches/adc.inc), at the five corners. Their record was cut from the 10.1 us of the first version by reading the second DC level and the tone together on the same samples. Steps of 2 ns, which took about a quarter less time in a 2.1 us trial at ff_hot, let the gate-level counter slip at ff_hot and ss_hot (doc/failures.md). In the clean-clone run on commit 05e1987, which ran beside up to eight other simulations, the two benches took 49.0 and 44.7 minutes, the settling bench 52.1. The run on commit 689350c, on an idle machine, took nearly as long, 75.4 minutes and 508.8 CPU-minutes, with the two benches at 47.3 and 48.7 minutes. Every bench took about twice its minutes on commit 0d07a1e there too, among them the trim DAC's schematic bench (21.3 minutes for 35 runs), which holds neither ph1 nor the control logic. That points at the machine rather than the netlist, but no run has separated the two.
