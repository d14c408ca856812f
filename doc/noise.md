# Noise

The noise row is an estimate, because ngspice has no periodic noise analysis. The noise bench holds the switches of the phase-2 network static and runs .noise from 1 kHz to 2 GHz on the differential output. The OTA's integrated output noise is taken as one independent sample each update and accumulated by the filter's recursion, 1/(1 - p^2) with p = 11/15, and the switches' kT/C on C1 and C3 is added. The filter's DC gain is 1, so the output figure is also the input-referred one. The bench also writes each noise generator's integrated output noise, and `measure/noise.py` groups them by block, white (thermal and shot) and flicker apart, and prints each block's share referred to the input in every sign-off run.

## Where the noise comes from

The table gives each block's input-referred share of the OTA part at tt. The first column is the first drawn core (the circuit of commit 69d1983, noise bench at tt on the schematic parts, as in the sign-off), the second is the present design from the sign-off run named under the table. Shares add in power, not in microvolts.

| Block | First drawn core (uV) | Share | Present design (uV) | Share |
|---|---|---|---|---|
| First-stage loads (xm3, xm4) | 164.7 | 37.0% | 124.7 | 31.8% |
| Second-stage NMOS (xm6a, xm6b) | 124.0 | 21.0% | 110.6 | 25.0% |
| Input pair (xm1, xm2) | 118.5 | 19.1% | 89.8 | 16.5% |
| Nulling resistors (xrza, xrzb) | 86.1 | 10.1% | 80.0 | 13.1% |
| Second-stage PMOS (xm7a, xm7b) | 70.6 | 6.8% | 62.9 | 8.1% |
| Trim DAC | 52.9 | 3.8% | 36.3 | 2.7% |
| Phase-2 switches | 39.1 | 2.1% | 35.5 | 2.6% |
| CMFB and its replica | 12.0 | 0.2% | 10.8 | 0.2% |
| Tail and bias | 0.7 | 0.0% | 0.5 | 0.0% |
| OTA part | 270.9 | | 221.1 | |
| kT/C of the switches | 61.8 | | 61.8 | |
| Noise row | 277.9 | | 229.6 | |

The present design's column is the noise bench in the sign-off run of .ci/run on commit 2deea64.

Flicker noise is small, because the bench's band runs to 2 GHz and the OTA's closed-loop band is near 100 MHz: 21.9 uV of the 270.9 uV on the first drawn core. Thermal noise of the devices sets the figure. In the kit's models the NMOS channel noise is about twice that of the PMOS at equal gm (gamma near 1.84 against 0.84 to 0.89 at tt, from the seeded-noise check below), which is why the first-stage loads give more than the input pair at a lower gm.

The first stage (pair, loads and trim DAC, whose currents enter the first-stage outputs) behaves as 2kT gamma n / (beta Cc) predicts. The second stage gives the rest. Above the loop's crossover the second stage is diode-connected through Cc, so its output resistance falls to about 1/gm6 and its noise fills the band up to the output pole. Its sampled noise is then of the order of kT gamma / Cout a side, set by the load and the feedback network at the output and not by gm6. The nulling resistor adds its own noise through Cc in the same band.

## Why 150 uV is out of reach

On the present design the second stage alone (NMOS, PMOS and nulling resistors) gives 150.3 uV at tt, and with the 61.8 uV of kT/C that is 162.5 uV before the first stage, the trim DAC and the switches add anything. To halve the second stage's noise power, Cout must double, and gm6 must double with it to hold the output pole against the loop's crossover and the phase margin. At the same current density that is another 0.96 mA, about 1.7 mW, which takes the filter to about 4.2 mW against the 3.0 mW limit. Larger feedback capacitors raise Cout and lower kT/C, but they load the OTA in the same way and need the same extra gm. The 150 uV stretch limit is therefore out of reach within 3.0 mW by this estimate, and the row stays in signoff/pending with its best figure.

## Attempts

Each attempt was run on the schematic parts with the noise, power, stability, headroom, settling and trimdac benches (`signoff sim ... --schematic`) at the corners named. Attempts 5 and 6 were also drawn and run through the whole sign-off on the extracted core. Every attempt scales the trim DAC's replica pair and its tail with the input pair, so that the trim step holds. The figures come from runs on the work tree of commit 69d1983 with only the named device changes, and attempt 6's extracted-core figures from the sign-off run of .ci/run on commit 2deea64.

| Attempt | Change | Noise at tt (uV) | Power at tt (mW) | Worst phase margin (deg) | Other costs |
|---|---|---|---|---|---|
| First drawn core | | 277.9 | 2.316 | 66.7 (ff_hot) | settling 0.0022% (tt), 0.0033% (ff_cold) |
| 1 | pair, tail and loads at 1.5 times the width and current (240 uA tail), Cc 1.5 times (2.2 pF) | 254.4 | 2.482 | 72.6 (ff_hot) | none seen |
| 2 | attempt 1 with the loads and the second-stage NMOS at L = 2 um, to lower the loads' gm | 239.8 | 2.626 | 54.6 (ff_cold), under 60 | headroom -31.7 mV at ff_hot, under 50 mV; settling 0.046% at tt; rejected |
| 3 | attempt 1 with Cc 1.875 times (2.8 pF) | 243.6 | 2.482 | 79.0 (ff_hot) | settling 0.0141% at tt |
| 4 | attempt 3 with the nulling resistor halved and the second-stage PMOS at W/L = 60/1 | 226.5 | 2.482 | 72.9 (ff_hot); CM loop 77.6, replica loop 65.3 | settling 0.0067% (ss_cold), 0.0070% (ff_hot); PMOS VDSAT 0.43 V at tt |
| 5 | attempt 4 with the second-stage PMOS at W/L = 120/1 (L = 1 um) | 230.5 | 2.482 | 72.9 (ff_hot); CM loop 76.3, replica loop 68.9 | on the extracted core the held common mode is 11.0 mV from vcm at ff_hot, over the 10 mV limit; at ss_cold the phase-1 CM loop's phase rises to 167 deg at 10 kHz, which the stability bench does not accept; rejected |
| 6, kept | attempt 3 with the nulling resistor halved, and the CMFB replica at 1/8 (20 uA more) | 229.6 | 2.517 | 73.2 (ff_hot); CM loop 98.6, replica loop 77.1 | on the extracted core: settling 0.0225% (ss_cold) and 0.0372% on one update at ff_cold that ends at -59 mV, start-up 2.12 us at ss_cold, supply rejection 72.9 dB at the corners and 55.4 dB in the worst mismatch sample |

Attempt 2 raised the first-stage outputs, which sit at the loads' VGS, by about 0.2 V into the pair's headroom at ff_hot (margin 172.7 mV before, -31.7 mV after), and the longer second-stage NMOS lowered the output pole. The loads' gm cannot fall at their current without a larger VGS, so their share stays. Attempts 4 and 5 lowered the second-stage PMOS's gm with a longer or narrower device. Attempt 4 left a VDSAT of 0.43 V at tt, more than the 0.32 V that a 1.3 V output leaves on a 1.62 V supply. Attempt 5 lowered the PMOS's own share from 63 to 58 uV but moved both common-mode loops, as the table shows, and the cause was not traced further. The kept design returns the PMOS to W/L = 120/0.5, at 229.6 uV, within 3.1 uV of attempt 4.

## Budget

A budget that reaches 135 uV would need every contributor at or under the figures below. The second stage and the switches would have to fall by more than the power limit allows, as shown above.

| Contributor | Present design (uV) | Budget for 135 uV (uV) |
|---|---|---|
| kT/C of the switches | 61.8 | 61.8 |
| Second stage (NMOS, PMOS, nulling resistors) | 150.3 | 90 |
| First-stage loads | 124.7 | 50 |
| Input pair | 89.8 | 45 |
| Phase-2 switches | 35.5 | 30 |
| Trim DAC | 36.3 | 20 |
| CMFB, tail and bias | 10.8 | 10 |
| Total | 229.6 | 134 |

## Seeded-noise check

`make noise-check` (tools/noise_check.py) checks the estimate with one transient of the whole filter at tt, outside CI. It sizes a white current noise source for each of the OTA devices that give 90% of the output variance, from that device's .noise density at 100 MHz over the transimpedance of an AC current injected across the same device. Each source is a trrandom Gaussian held over 0.2 ns with a fixed seed and stands beside its device in a copy of the OTA. The held outputs of 200 updates after the first microsecond give the rms, and the estimate is the noise row's method for the same devices alone.

| Circuit | Devices with a source | Seeded transient (uV) | Estimate, same devices (uV) | Ratio | Lag-1 correlation |
|---|---|---|---|---|---|
| First drawn core | 9, 90.4% of the variance | 174.9 +/- 8.7 | 257.6 | 0.68 | -0.018 |
| Present design | 9, 90.4% of the variance | 141.8 +/- 7.1 | 210.2 | 0.67 | -0.031 |

Both runs are tools/noise_check.py at tt with seed 1, the first through `make noise-check` on commit 69d1983, the second on commit 2deea64 with only documents uncommitted. Each took about 25 minutes on one core. The error is the standard error of the rms of 200 uncorrelated samples (5%).

The held samples are not correlated from one update to the next (lag-1 correlation near zero against the pole's 0.733 that the estimate assumes), and their rms is close to the same devices' output noise taken once, without the recursion's 1/(1 - p^2). This agrees with what the filter stores. Its state is the charge of C2, which holds the difference of the output and the summing node, and the summing node follows the output through the feedback network. The difference then carries about 1 - beta = 0.3 of the OTA's output noise, under a tenth of its power, and the held output's noise is mostly the OTA's noise at the readout instant. The noise row keeps its method, so its estimate stands about 1.5 times above what the seeded transient shows. Flicker noise and the devices outside the 90% were not injected.
