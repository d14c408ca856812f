# Trim range

The trim DAC steers 63 units of idac/16 between the two first-stage outputs, so each code moves the OTA's input offset by a share of idac over gm1, the transconductance of one input device. The bias block makes idac with a replica of the input pair: two pfet_01v8_lvt devices at the pair's current per square, with bulk at vdd, fed by a copy of the OTA tail on its own gate. Their gates sit 16.5 mV apart near vcmi, taken from one divider unit split into six like segments, and an NMOS mirror subtracts one drain current from the other. idac is then gm x dV, and the step at the OTA input is a fixed fraction of dV, which holds over temperature and supply. At tt the step is 0.26 mV at the OTA input and 0.52 mV at the filter input, and idac is 2.95 uA.

| Figure | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| idac (uA) | 2.95 | 2.55 | 3.45 | 3.46 | 2.39 |
| idac/gm1 change from 27 C over -40 to 125 C (%) | 1.3 | 1.0 | 1.0 | 2.0 | 3.2 |
| Worst DAC step (LSB) | 0.0014 | 0.0065 | 0.0025 | 0.0007 | 0.0033 |
| Trim span at the filter input (mV) | 32.4 | 33.5 | 33.1 | 31.6 | 32.3 |
| vcmi (V) | 0.448 | 0.468 | 0.470 | 0.431 | 0.426 |
| vcmi 40 ns after a dump (mV) | 0.05 | 0.22 | 0.04 | 0.42 | 0.32 |

The table above is from the schematic and comes from the trimdac and bias benches in the sign-off run of signoff/ullsift.toml on the circuit of commit 2deea64, whose input pair and trim replica carry 1.5 times the current of the first drawn core. The span is twice the DAC's differential current from code 0 to code 63 over the gm of one input device, because the network's (C1 + C3) / C3 doubles the OTA's input offset at the filter input.

idac varies over the corners because gm1 does. Note that idac also follows vdd on purpose (the bias bench's idac_dvdd_pct is 4.6 to 8.7% from 1.62 to 1.98 V), because gm1 of the pair, whose bulk is at vdd, moves with it. Over 30 mismatch samples at tt (trimdac bench, a run of its own on the work tree before commit 8e65e5c, with the same bias and trim DAC) idac is 1.97 uA with a sigma of 0.11 uA, the worst step is 0.14 LSB (0.140 LSB again in the sign-off run on 9f76cca), and idac/gm1 changes by at most 1.8%. The tracking figure comes from the trimdac bench (tracking_pct), which drives the DAC from the bias block and reads gm1 from an OTA at -40, 27 and 125 C. In the same sign-off run, over its 30 mismatch samples at tt, idac is 2.97 uA with a sigma of 0.14 uA, the worst step is 0.11 LSB, and the span at the filter input is 30.1 to 36.1 mV.

## Running the range check

The trim search has to reach both ends of the range for the drift limit of 3 mV to hold for every part. Run it with:

    make trim-range

The target copies the work tree (without .git and build) into build/trim_range/low and build/trim_range/high, applies tests/cases/trim_range_low.patch or tests/cases/trim_range_high.patch to each copy, and draws the core's layout in each copy. Each patch is a deliberate test bug that puts +7.2 or -7.2 mV in series with the core's sumn pin, which is the OTA's inp input, in that copy only. That is 27.6 steps from mid-scale. The planted source sits in spice/ullsift.spice, so it reaches the extracted core as well as the schematic. The target then runs the nominal trim bench at tt in both copies side by side:

    signoff sim signoff/ullsift.toml trim --corner tt --samples 0 -j 1 --out build/trim_range/END/build/trim

It prints code, offset_mv and drift_mv for each end, and exits with an error if either drift is over 3 mV.

The trim range is given at the filter input, whose DC gain is 1 and whose offset is twice the OTA's input offset. Each end's kept offset is the native offset, plus twice the planted offset, plus the step times the code's distance from 31.5. The difference between the two ends removes the native offset and gives the step, and the range is 63 steps. The signed offsets are read from the trim bench's progress lines (command.log).

## Results

The first two runs were made on commit e3cf303 with the work tree's uncommitted changes, which include the same edits of spice/ota.spice in both (input pair with bulk at vdd, LVT first-stage loads and second stage, 240 um tail). The first run used the committed spice/bias.spice, where idac is mirrored from ibias. The second run used the replica bias described above. Those two runs were on the schematic core, with the offset planted inside spice/ota.spice. The third run was made on commit fd39fd7 with a clean work tree, on the extracted core, with the offset planted at the core's sumn pin as described above. The fourth run was made on commit 69d1983 with the circuit and layout changes of commit 2deea64 uncommitted, on its extracted core. There the input pair, its tail and the trim DAC's replica pair and tail all carry 1.5 times the current, so the step and the range hold (finding Q5 of the design review). The trimdac bench's row trim_span gives 31.6 to 33.5 mV at the five corners on the schematic.

| Run | End | Planted at the OTA input | Code | offset_mv | drift_mv | Drift |
|---|---|---|---|---|---|---|
| idac from ibias | low | +7.2 mV | 4 | 0.0631 | 2.9594 | met |
| idac from ibias | high | -7.2 mV | 59 | 0.0776 | 2.9509 | met |
| replica bias | low | +7.2 mV | 4 | 0.1993 | 0.3265 | met |
| replica bias | high | -7.2 mV | 59 | 0.2138 | 0.3504 | met |
| extracted core | low | +7.2 mV | 4 | 0.1431 | 0.2780 | met |
| extracted core | high | -7.2 mV | 59 | 0.1590 | 0.3006 | met |
| pair at 1.5 times | low | +7.2 mV | 4 | 0.1519 | 0.2420 | met |
| pair at 1.5 times | high | -7.2 mV | 59 | 0.1695 | 0.2652 | met |

| Run | Step at the filter input | Trim range at the filter input |
|---|---|---|
| idac from ibias | 0.521 mV | 32.83 mV (+/-16.41 mV) |
| replica bias | 0.516 mV | 32.52 mV (+/-16.26 mV) |
| extracted core | 0.518 mV | 32.64 mV (+/-16.32 mV) |
| pair at 1.5 times | 0.518 mV | 32.62 mV (+/-16.31 mV) |

In the first run the ends met the limit by only 0.04 mV. The offsets at the kept code moved from +1.91 mV (-40 C, 1.62 V) to -2.96 mV (125 C, 1.62 V) at code 4, because the correction grew with the fall of gm1 while idac stayed fixed. Codes 0 and 63 lie four steps further out, where the same error grows in proportion to about 3.3 mV. In the second run the largest offset at either end is 0.35 mV, at -40 C and 1.62 V.
