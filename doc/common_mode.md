# Output common mode

The switched-capacitor CMFB refreshes its capacitors to vcm and vbref in phase 1 and hangs them between the outputs and the second stage's control node vctl in phase 2. In steady state the outputs' common mode therefore sits at vcm plus the gap vctl - vbref, plus what the CMFB's switches leave on its capacitors when they open (the clocked part). vbref is the gate of a 1/8 replica of the second stage, one finger of each type at the second stage's own 15 um finger width. In the first drawn core the replica PMOS was diode-connected, so its drain sat at vbref while the real outputs sit at vcm, and channel-length modulation set the gap. Now a five-transistor amplifier in the CMFB (xr1 to xr5, 2 uA from the icmfb reference) drives vbref until the replica's drain vrep sits at vcm, with a 0.25 pF Miller capacitor across the replica PMOS. In rst the resistive sense and its own amplifier still drive vctl, and the replica loop only sets vbref, which the refresh capacitors see in phase 1.

## How the parts are measured

Two benches split the error, each run with `signoff sim` at the five corners (signoff/ullsift.toml) and at two crossings (benches/crossings.toml), on the extracted core.

| Bench | State | Figures |
|---|---|---|
| cm_rst | operating point with rst high, clk low, inputs at vcm, code 32 | rst_cm_mv, the outputs' common mode less vcm, and rst_gap_mv, vctl - vbref |
| cm_split | clocked with rst low for 3 us from both outputs at vcm, read at 2.918 us, just before the last rising clk | clocked_cm_mv, the held common mode less vcm, and clocked_gap_mv, vctl - vbref at the same instant |

The clocked part is clocked_cm_mv less clocked_gap_mv. The startup bench's row cm_error reads the same common mode as the mean over the last microsecond of a start-up from an all-zero state.

## Before and after

Before is the core of commit 57b46a2 with the diode-connected replica, after is commit c01522e with the replica amplifier. The crossing ss_cold_rc_low is slow transistors with low passives at 1.62 V and -40 C, and ss_hot_high_supply is slow transistors with high passives at 1.98 V and 125 C.

| Corner | Gap before (mV) | Clocked part before (mV) | Held common mode before (mV) | Gap after (mV) | Clocked part after (mV) | Held common mode after (mV) |
|---|---|---|---|---|---|---|
| tt | +6.07 | +3.35 | +9.42 | -2.99 | +2.72 | -0.27 |
| ss_hot | +1.51 | +2.55 | +4.07 | +0.32 | +2.45 | +2.77 |
| ss_cold | -15.18 | +0.38 | -14.80 | -6.07 | +3.24 | -2.83 |
| ff_cold | +12.47 | +4.40 | +16.87 | -6.56 | +3.04 | -3.52 |
| ff_hot | +13.64 | +3.42 | +17.06 | -0.63 | +2.41 | +1.78 |
| ss_cold_rc_low | -15.01 | -3.43 | -18.44 | -5.92 | +1.27 | -4.65 |
| ss_hot_high_supply | +20.78 | +3.65 | +24.42 | +0.57 | +2.45 | +3.02 |

The rst-state operating points give a gap of -16.21 mV at ss_cold and +21.88 mV at ss_hot_high_supply before, and -6.46 and +0.51 mV after, with the outputs held 3.3 to 6.9 mV above vcm by the rst loop in both versions. The replica part was the error, and the amplifier removes most of it. What was left of the gap, up to -6.6 mV at the cold corners on the extracted core against -0.9 to -3.0 mV on the schematic, came from the replica's finger width (below). The clocked part is +1.3 to +3.2 mV after the change. The startup bench's mean over its last microsecond, the row cm_error, holds within 10 mV at every corner and crossing, but misses the 5 mV design target at three crossings: -7.3 mV at ss_cold_rc_low, +6.1 mV at sf_hot and -8.0 mV at fs_cold (doc/crossings.md, commit c01522e). At ss_cold_rc_low the 3 us hold of cm_split reads 2.7 mV closer to vcm than the startup bench, so the common mode is still moving at 3 us. Dummy or matched switches on the refresh path, and the process skews' share of the gap, have not been tried yet.

The figures before come from the same two decks run on the circuit and extracted core of commit 57b46a2, and after from commit c01522e, each with `signoff sim` at every corner and crossing.

## Replica finger width

The kit's models are binned by finger width. The drawn second stage is eight fingers of 15 um, and its replica was two fingers of 5 um, so on the extracted netlist the replica did not carry 1/12 of the second stage's current at equal gate voltages. Splitting the schematic's devices into their drawn fingers moves the rst-state gap by +2.7 mV at ff_hot and -5.2 mV at ss_cold, in the same direction as the extracted core's gap. The replica is now one finger of each type at the second stage's 15 um width, 1/8 of the second stage and 60 uA.

| Corner | Gap (mV) | Clocked part (mV) | Held common mode (mV) |
|---|---|---|---|
| tt | +0.17 | +2.91 | +3.08 |
| ss_hot | +0.09 | +2.45 | +2.54 |
| ss_cold | -0.06 | +4.92 | +4.86 |
| ff_cold | +0.25 | +3.40 | +3.64 |
| ff_hot | +0.28 | +2.50 | +2.78 |
| ss_cold_rc_low | +0.06 | +2.63 | +2.69 |
| ss_hot_high_supply | +0.06 | +2.37 | +2.43 |

The gap is now within 0.3 mV at every corner and crossing, and the held common mode is the clocked part alone, which is positive everywhere. The rst-state operating points hold the outputs 3.3 to 6.9 mV above vcm, as before. The figures come from cm_rst and cm_split with `signoff sim` on the circuit and extracted core of commit 2deea64, which also lowers the OTA's noise (doc/noise.md). `make crossings` on the same circuit holds the row cm_error at +1.3 to +3.6 mV at the seven crossings (doc/crossings.md), within the 5 mV design target, which three crossings missed before. With the gap gone, the clocked part sets the row cm_error, and cancelling it on the refresh path is the next step.

