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

The OTA is a two-stage Miller amplifier with a nulling resistor. Its LVT PMOS input pair runs at 160 uA with its bulk at vdd, its LVT NMOS first-stage loads are diode-connected for common mode through a resistive sense, and its LVT NMOS second stage runs at about 450 uA a side. The bulk at vdd lifts the tail by body effect most at fast and hot, where the pair's VSG is smallest, so the pair stays saturated at every corner. A switched-capacitor CMFB drives the second-stage PMOS sources against a replica of the second stage. While rst is high the summing nodes are tied to vcmi and a resistive sense with a small amplifier holds the output common mode at vcm, so the OTA compares its own offset open loop for the trim search. The trim DAC's reference current comes from a replica of the input pair whose gates sit 16.5 mV apart, so the trim step at the OTA input is a fixed fraction of that voltage and holds over temperature.

## Results

Every figure below is from the schematic, with no layout drawn or extracted yet. They come from one run of `.ci/run` on commit 9f76cca, in a fresh clone with an empty HOME on an idle 8-core machine, which took 23.5 minutes (the whole filter's sign-off 22.7 minutes, the core's 22 s). Rows judged at every corner show the five locked corners: tt (1.8 V, 27 C), ss_hot (1.62 V, 125 C), ss_cold (1.62 V, -40 C), ff_cold (1.98 V, -40 C) and ff_hot (1.62 V, 125 C), with passives high at ss and low at ff.

| Figure | Limit | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| Gain at 500 kHz relative to DC (dB) | -3.35 to -2.65 | -3.027 | -3.026 | -3.028 | -3.028 | -3.024 |
| DC gain (dB) | -0.25 to 0.25, at tt -0.1 to 0.1 | -0.020 | -0.025 | -0.019 | -0.017 | -0.038 |
| Settling error 40 ns into phase 2 (%) | at most 0.1 | 0.0023 | 0.0022 | 0.0025 | 0.0041 | 0.0050 |
| Supply rejection at 250 kHz (dB) | at least 46 | 83.2 | 84.9 | 83.8 | 91.5 | 84.8 |
| Differential loop phase margin (deg) | at least 60 | 70.3 | 72.4 | 80.1 | 66.8 | 65.3 |
| Same, core alone (signoff/core.toml) | at least 60 | 70.0 | 73.3 | 80.1 | 67.4 | 65.1 |
| Common-mode loop phase margin (deg) | at least 45 | 109.4 | 113.0 | 115.5 | 106.4 | 105.5 |
| Start-up to within 20 mV (us) | at most 5 | 0.12 | 0.42 | 4.72 | 0.92 | 0.02 |
| Smallest saturation margin, OTA and CMFB (mV) | at least 50 | 358 | 230 | 83 | 472 | 128 |
| Trim correction drift over temperature (%) | at most 10 | 1.3 | 1.0 | 1.0 | 2.0 | 3.2 |

| Figure | Limit | Result | Where |
|---|---|---|---|
| Offset after trim | at most 0.5 mV | 0.266 mV | tt, worst of 30 samples (codes 18 to 54) |
| Offset over temperature and supply with the 27 C code | at most 3 mV | 0.487 mV | tt, worst of 30 samples |
| Supply rejection, mismatch | at least 46 dB | 51.1 dB | tt, worst of 5 samples |
| Power | at most 3 mW | 2.32 mW | tt |
| DC gain, input common mode 0.8 and 1.0 V | -0.25 to 0.25 dB | -0.019 dB | ss_cold |
| Trim DAC worst step, mismatch | at most 0.25 LSB | 0.140 LSB | tt, worst of 30 samples |
| Input-referred noise (stretch) | at most 150 uV | 274 uV, unmet | tt, estimate |
| SFDR on the model (stretch) | at least 70 dB | not measured, no model yet | |

The stability figures cover the rst, phase-1 and phase-2 networks at trim codes 0, 32 and 63. The noise figure is an estimate from .noise on the phase-2 network plus kT/C. Two margins are thin. The outputs' common mode settles 18.5 mV below vcm at ss_cold and 15.0 mV above it at ff_cold, because the CMFB's replica sits at vbref rather than at vcm (doc/failures.md), so start-up at ss_cold takes 4.72 us of the 5 us allowed. The worst mismatch sample rejects the supply ripple by 51.1 dB, against 62.7 dB before the trim reference became a replica of the input pair (a single-bench run at tt on the earlier bias), which is above the 46 dB limit but below the 56 dB design target.

The same benches were run at six crossings of process, supply, temperature and passives by `make crossings`, and every row held (doc/crossings.md). The trim procedure holds the drift limit at both ends of the trim range, whose span is 32.5 mV at the filter input (doc/trim_range.md). The model, the control logic, its flow run and the layout are not built yet, so their rows are open. signoff/pending lists every open row with its reason.

## Pins

| Pin | Direction | Description |
|---|---|---|
| inp, inn | input | differential input, up to 1.6 Vpp around 0.9 V, from 1 kOhm |
| outp, outn | output | filter output around vcm, 2 pF ADC sampling capacitance per side |
| clk | input | 10 MHz clock, low is phase 1 (sample and hold), high is phase 2 (transfer) |
| rst | input | high ties the summing nodes to vcmi and closes a DC common-mode loop |
| trim0 to trim5 | input | static offset trim code, trim5 is the MSB, raising the code raises v(outp) - v(outn) |
| ibias | input | 10 uA bias current sunk from the pin |
| vcm | input | 0.9 V output common-mode reference |
| vdd, vss | supply | 1.62 to 1.98 V |

## Files

| Folder | Contents |
|---|---|
| spice/ | one hand-written subcircuit a block: ullsift (top), core, ota, cmfb, trimdac, bias, clockgen, bootsw, bootsw_est, tgate |
| layout/ | core.py, which draws the core (OTA, CMFB, trim DAC) with klayout.db |
| benches/ | ngspice decks, one a bench, and the crossings' configuration |
| measure/ | post-processing of the transient benches (held samples, DFT, settling) |
| trim/ | the production trim procedure, also run as the trim bench |
| signoff/ | the sign-off configurations of the whole filter and of the core, their locked limits and the list of open items (signoff/pending) |
| tests/ | pytest tests of the measurements and the trim procedure, and in tests/cases/ their inputs and the planted patches |
| tools/ | the scripts behind `make crossings`, `make trim-range` and `make layout-png` |
| doc/ | design review table, design failures, the long runs' records and the layout picture |

## Running it

You need the sky130A PDK under $PDK_ROOT, ngspice, Magic, netgen, Python 3.11 with numpy, pytest and the klayout module, and the `signoff` command. `signoff` is the project's sign-off tool: it runs every bench at every locked corner and mismatch sample and holds each figure to the specification. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on signoff/pending.

Set up and run the main job, the whole filter's response at the typical corner:

    python3 -m pip install pytest numpy klayout && make response

Run the tests:

    make test

`make layout` draws the core into build/layout/core.gds, and every target that simulates builds it first, because the whole-filter benches run its extracted netlist. `make signoff` runs the whole filter's sign-off, and `make sim BENCH=settling CORNER=ss_hot` runs one bench at one corner. The core (OTA, CMFB and trim DAC) has its own sign-off, `signoff run signoff/core.toml`: DRC, LVS, extraction, and a stability bench that runs the extracted core alone in its phase-1 and phase-2 networks. CI (`.ci/run`) installs the Python packages, draws the layout, runs the tests and then `signoff run` on every configuration in signoff/, and fails on SIGNOFF FAIL or ERROR in any.

Two longer runs are kept out of CI and their results are recorded in doc/:

| Target | What it runs | Record |
|---|---|---|
| `make crossings` | the block benches, the headroom bench and the settling bench at six crossings of process, supply, temperature and passives (about 11 minutes) | doc/crossings.md, generated |
| `make trim-range` | the trim procedure on two copies with a planted offset at the OTA input that needs codes near 4 and 59 | doc/trim_range.md |

## Trim procedure

With rst high, clk held low and both inputs at vcm, `python3 -m trim` runs a successive-approximation search from trim5 down to trim0 on DC operating points, reading the sign of v(outp) - v(outn). It rejects an operating point whose output common mode is more than 100 mV from vcm, and it requires the reading to change sign between the final code and its neighbour. A clocked transient of 1.7 us (1.5 us after rst falls) then measures the filter's offset, including charge injection, as the final value extrapolated from the last held updates with the pole p = 11/15. The pole in the transistor records is 0.7331 at 27 C and about 0.732 at 125 C, and stopping at 1.7 us rather than 2.5 us moved the offsets by less than 0.03 mV (records of an earlier sign-off run, cut short and read again). The code is moved by the measured offset over the 0.52 mV step, and the best code measured is kept. The same code is then run at -40 and 125 C and at 1.62 and 1.98 V for the drift figure.
