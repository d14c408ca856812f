Design review
=============

The plan was reviewed before design work by reviewers who saw only the
specification and the plan. Each finding below was worked as a concrete case at
the worst corner. The table gives the failing case, its severity, the fix in this
design and the bench or test that covers it. Figures quoted here are from the
schematic, in the whole sign-off run of ``.ci/run`` on commit 9f76cca, unless a
row names another run.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A transmission gate passing 0.9 V is off at ss, 1.62 V, -40 C. A 10/0.15 um
       gate measured 56 kOhm there, so every mid-rail switch would miss settling.
     - high
     - Summing nodes and reference plates sit at vcmi (0.45 V) with a PMOS input
       pair. S1b, S7b and the CMFB's vcm and output switches are bootstrapped.
       The CMFB's plates on the control side stay plain gates, because they carry
       no charge in steady state and only set the refresh rate.
     - switches bench, rows tgate_on (246 Ohm worst, ss_hot) and bootsw_on
       (159 Ohm worst, ss_hot) at every corner, which also prints
       tgate_midrail_ohm for the record
   * - R2
     - Cross-connected inputs give a DC gain of -1, which a gain row in dB cannot
       see.
     - high
     - No cross-connection. The p summing node drives the OTA's inverting input,
       so each path is non-inverting.
     - response bench: the measurement prints no dc_gain_db for a negative gain
       (tests/test_measure.py, inverting-filter cases)
   * - R3
     - With common-mode control on the second stage only, the first-stage
       outputs are undefined and a one-sided trim DAC moves them by 0.6 V.
     - high
     - The first-stage loads are diode-connected for common mode through a
       resistive sense. The trim DAC steers each unit between the two sides, so
       its total current is constant.
     - trimdac bench (total_spread_pct), trim bench (cm_code0_mv and
       cm_code63_mv, at most 25 mV from vcm over 30 samples), stability bench at
       codes 0, 32 and 63 with the input offset that each code trims (65.3 deg
       differential and 105.5 deg common mode at worst)
   * - R4
     - In rst the remaining common-mode path is positive and the DC solution
       sits at the rails, so the trim search reads noise.
     - high
     - rst ties the summing nodes to vcmi and a resistive sense with a small
       amplifier closes a DC common-mode loop on the CMFB control node. The
       search rejects a point whose output common mode is more than 100 mV from
       vcm.
     - trim bench (cm_code0_mv, cm_code63_mv), tests/test_trim.py (common-mode
       rejection)
   * - R5
     - A sign-only search leaves up to 0.6 mV, more than the 0.5 mV offset row.
     - high
     - 0.3 mV OTA step, a clocked confirming transient that moves the code by
       the measured offset, and the better of two neighbouring codes is kept
       (the neighbour is run only where the remaining offset exceeds 0.33 of a
       step, below which no neighbour can read less).
     - trim bench (offset_trimmed, 0.266 mV worst over 30 samples),
       tests/test_trim.py (planted offset, sign-swapped and garbled readings)
   * - R6
     - At 60 degrees and beta x GBW of 35 MHz an update takes 42 to 44 ns.
     - high
     - Miller capacitor of 1.5 pF for beta x GBW near 35 to 55 MHz over the
       corners, about 75 degrees in phase 2.
     - settling bench at every corner (0.0050% worst, ff_hot), stability bench
       (pm_dm_deg, 65.3 deg worst, ff_hot)
   * - R7
     - The second update after a full-scale step must land within 0.1% of
       -60 mV, which is 0.019% of its 313 mV move.
     - high
     - Measured exactly as the row defines, on every update.
     - settling bench, tests/test_measure.py (known error at 40 ns)
   * - R8
     - An input common mode of 1.0 V puts the summing node where the tail has
       no margin at ss_cold.
     - medium
     - Every reference plate at vcmi with C1 = C3, which cancels the common-mode
       charge.
     - rows function_input_cm and gain_500k_input_cm of the project's own
       configuration, the response bench at ss_cold with the input common mode
       at 0.8 and 1.0 V (-0.019 dB at DC and -3.028 dB at 500 kHz at worst)
   * - R9
     - With a fixed trim unit current, the correction drifts by 2.4 mV at the
       filter input over temperature.
     - medium
     - idac comes from a replica of the input pair at its current per square,
       with its gates 16.5 mV apart on a divider of like resistors across the
       zero-TC diode, so idac is gm x dV and the step at the OTA input holds
       within 3.2% over -40 to 125 C at every corner.
     - trimdac bench, row trim_tracking (tracking_pct at most 10%, every
       corner), trim bench (offset_drift over 30 samples), and the recorded
       run of ``make trim-range`` (doc/trim_range.md)
   * - S1
     - The confirming transient starts from outputs stored near saturation on
       C2. After 25 updates 0.6 mV of the start remains, so a wrong code reads
       as a good one.
     - high
     - The offset is the final value extrapolated from the last held updates,
       (V[n] - p V[n-1]) / (1 - p) with p = 11/15, over a 1.7 us transient.
     - tests/test_trim.py (extrapolation of a known geometric sequence)
   * - S2
     - The ADC strobe has no pin and no defined edge, and can race phase 2.
     - medium
     - The strobe has its own pin and the ADC holds on its fall. rtl/ctrl.sv
       gates it with clk low, so it falls as clk rises, and the flow bounds the
       path from clk to strobe by 1.5 ns.
     - row strobe_lead (settling bench, control logic as synthesised on the
       kit's cells, at every corner); the logic bench's check that the strobe
       falls on the rising clk edge; fault strobe_ungated
   * - S3
     - The rst common-mode loop used by the trim is not in the stability bench.
       The first circuit had 39 degrees there, because the rst amplifier's gm
       matched the sense capacitors' admittance at crossover.
     - high
     - The rst configuration is a case of the stability bench and part of
       pm_cm_deg. The rst amplifier's tail is 1 uA.
     - stability bench (pm_cm_deg, rst case) at every corner and at codes 0,
       32 and 63 (105.5 deg worst, ff_hot)
   * - S4
     - The strobe rose before ph2 fell, so an ADC's 2 pF met the outputs
       with C3 still on: -3.47 dB at 500 kHz (tt).
     - high
     - rtl/ctrl.sv gates the strobe with ph1.
     - rows adc_keep_*, adc_reset_*, strobe_lag
   * - V1
     - At ff, 1.62 V, 125 C with passives low the input pair ran at VSD
       0.144 V against VDSAT 0.229 V, because its VSG falls with temperature
       while the first-stage outputs sit at the near-zero-TC VGS of the NMOS
       loads. The DC gain there was -0.383 dB against +/-0.25 dB.
     - high
     - LVT first-stage loads and second stage, the pair's bulk at vdd so that
       body effect lifts the tail most at fast and hot, and a wider tail for
       room at ss_cold.
     - ff_hot as a locked corner for every row, and the headroom bench (row
       headroom, at least 50 mV of VDS - VDSAT over the OTA's and CMFB's
       saturated devices at codes 0, 32 and 63, every corner), run again at the
       crossings by ``make crossings`` (doc/crossings.md). The planted fault
       pair_bulk_on_tail shows that the row catches the old connection.
   * - V2
     - The trim drift grows with the code's distance from mid-scale, so a part
       trimmed near either end of the range would reach 3 to 4.4 mV.
     - medium
     - The replica bias of R9.
     - the recorded run of ``make trim-range`` on parts whose planted offset
       needs codes 4 and 59 (doc/trim_range.md): 2.96 and 2.95 mV with idac
       from ibias, 0.33 and 0.35 mV with the replica bias
   * - P1
     - The slowest run of the sign-off filled the 30 minutes on a loaded
       machine, and the fifth corner and the core's own sign-off add to it.
     - high
     - The clock generator's internal nodes carry small MIM capacitors that
       hold their edges near 15 V/ns, each delay drives its resistor straight
       from the node before it, and the outputs have 0.3 ns edges at ff_cold.
       This nearly halves the Newton iterations of a transient at ff_cold. In
       addition the response bench reads its DC levels and tone
       with the filter's decay fitted out, so it stops at 10 us in place of
       13 us.
     - the run times of ``.ci/run`` recorded in the README
   * - P2
     - With no layout the core's row cannot be met.
     - medium
     - signoff/core.toml lists core with an empty layout key, its stability
       bench runs the core alone in its phase-1 and phase-2 networks, and the
       item stability_dm/schematic must hold at every corner.
     - signoff/core.toml: stability_dm held on the schematic at every corner
       while the layout key was empty, and now holds on the extracted core
       (66.1 degrees worst, ff_hot, in the sign-off run of ``.ci/run`` on
       commit fd39fd7)
   * - P3
     - Device probes of the headroom bench do not reach an extracted netlist.
     - high
     - The headroom bench instantiates the schematic leaves ota, cmfb and
       trimdac, and never core, so its row is judged on those schematics while
       every whole-filter bench runs the extracted core.
     - headroom bench, on the schematic leaves ota, cmfb and trimdac, which
       stay listed in signoff/ullsift.toml for it (note beside the headroom
       row)
   * - P4
     - Yosys's write_spice connects each cell by the port order of the module
       it has read, and the kit's Verilog order differs from its SPICE
       subcircuits' (nand2_1), so the logic would be silently miswired.
     - high
     - tools/cell_blackboxes.py types out blackbox modules in the SPICE order
       with the power pins from the kit's .subckt lines, and the synthesis
       script reads the mapped netlist back against them before write_spice.
     - tests/test_gates.py (every instance's nodes against Yosys's own
       netlist, and a swapped port in a copy of the blackboxes must fail)
   * - P5
     - The model had no trim input and no rst state, so the trim procedure
       could not run on it, and the residual's causes (the DAC's step, DNL and
       drift) were missing from the many-seed run.
     - high
     - The model takes the six trim pins and rst. The characteriser measures
       the input-referred correction of all 64 codes on the extracted core at
       the bench's corner, and the span at -40 and 125 C for the temperature
       coefficient. In rst the model gives the OTA's open-loop response to its
       offset and the correction, whose sign the trim search reads.
     - tests/test_model.py (rst sign over seven codes at two temperatures);
       the model bench, which writes the table at every corner;
       ``make model-trim`` (doc/model_trim.md), which runs the search and
       refinement of trim/ on the model with the DAC tables of 30 mismatch
       samples
   * - V4
     - A clean clone's sign-off on commit f531d9b needed 174 CPU-minutes, 88.1
       minutes on two cores, while a machine of this project may have only two
       cores and CI stops at 120 minutes.
     - high
     - The trim bench runs each part in one ngspice session and its drift
       transients are 0.7 us long, and the supply-rejection, response and
       start-up records start from an initial condition or end as early as
       their readings allow. Each change was checked at its worst corner
       before and after (doc/signoff_time.md).
     - clean-clone runs of ``.ci/run`` on commit 57b46a2 on 8 cores and on two
       cores (``taskset -c 0,1``), with the minutes of each bench, in the
       README's Sign-off time table
   * - V3
     - The outputs' common mode follows the diode-connected replica's drain
       level: -16.4 mV at ss_cold and +16.6 mV at ff_cold, and 21.5 and
       24.5 mV from vcm at two crossings, where start-up never ends (startup
       bench on commit 57b46a2).
     - high
     - A five-transistor amplifier in the CMFB drives vbref so that the
       replica's drain sits at vcm, compensated by a 0.25 pF Miller capacitor
       across the replica PMOS. In rst the resistive sense still drives the
       control node.
     - startup bench rows cm_error (within 10 mV at every corner) and
       startup, stability bench row replica_stability (at least 60 degrees),
       and ``make crossings``, which runs the startup bench at every crossing
       including slow transistors with high passives at 1.98 V and 125 C
   * - Q1
     - Drawing the capacitor arrays as a leaf would leave the characteriser,
       which counted the C1, C2 and C3 units inside the ullsift subcircuit,
       with none to count, so the model bench would stop at every corner and
       the c3_unit_missing patch would no longer apply.
     - high
     - The switches and arrays moved into the network leaf (spice/network.spice,
       layout/network.py). The characteriser reads the units from the first
       netlist of the simulation that defines network, which is the extracted
       leaf once it is drawn, as ngspice keeps the first definition. The fault
       is planted in the network's schematic and its layout script together
       (the fourth C3 unit of each side is drawn as a dummy), so LVS still
       matches and the extracted array lacks the unit.
     - model bench at every corner with the network extracted, the
       c3_unit_missing fault (built with ``make -B layout``),
       tests/test_characterise.py (the first definition is taken)
   * - Q2
     - One locked limits file cannot serve three leaf configurations, because
       each configuration includes the limits file of its own name.
     - medium
     - network.limits.toml, bias.limits.toml and clockgen.limits.toml (kind,
       kit and the five corners, no row) are copied from the lock, and each
       leaf's configuration signoff/NAME.toml includes its own and adds one
       row of the project's own on the leaf alone.
     - ``signoff run`` on signoff/network.toml, bias.toml and clockgen.toml
       (its lock check compares each copy with the lock)
   * - Q3
     - The replica amplifier leaves the CMFB's own clocked error, about -6 mV
       at ss_cold and more with low passives.
     - medium
     - The replica part and the clocked part were measured apart at the
       corners and two crossings before and after the change
       (doc/common_mode.md). On the extracted core the clocked part is +1.3
       to +3.2 mV and the held common mode -4.7 to +3.0 mV. The row holds
       within 10 mV at every crossing, but three crossings missed the 5 mV
       design target (-8.0 mV worst, fs_cold). The remaining gap came from
       the replica's narrower fingers, which the kit's models bin apart from
       the second stage's. Drawn as one finger of the second stage's width
       (commit 2deea64) the replica leaves a gap within 0.3 mV, and the row
       reads +2.6 to +3.6 mV at the corners and +1.3 to +3.6 mV at the
       crossings. Dummy switches for the clocked part have not been tried.
     - cm_rst and cm_split benches (doc/common_mode.md), row cm_error at
       every corner and in ``make crossings``
   * - Q4
     - With Cc = 1.48 pF and beta = 0.70 the plan's 2kT gamma n / (beta Cc)
       gives 152 to 222 uV, so most of the 271 uV of the OTA lay outside the
       levers the plan named, and the settling margin allows only about 20%
       less loop bandwidth.
     - medium
     - The noise bench writes every generator's integrated noise and
       measure/noise.py prints each block's share in every sign-off run. On
       the first drawn core the first-stage loads gave 37% of the OTA's
       variance, the second stage (NMOS, PMOS, nulling resistors) 38% and the
       pair 19%. The second stage's share is of the order of kT gamma / Cout
       and not reachable within 3.0 mW. Six attempts are recorded in
       doc/noise.md. The kept one (gm1 1.5 times, Cc 1.9 times, half the
       nulling resistor) lowers the estimate from 277.9 to 229.6 uV at tt,
       for 0.21 mW more (2.54 mW). A seeded-noise transient reads about two thirds
       of the estimate for the same devices.
     - noise bench breakdown figures (noise_*_uv) in every sign-off run,
       doc/noise.md and the datasheet's Noise section, ``make noise-check``,
       and the pending row noise
   * - Q5
     - Doubling the input pair's gm with the trim replica unchanged halves the
       trim step and the span at the filter input (16.3 mV), and no row
       notices because the mismatch samples still trim.
     - medium
     - The replica pair, its tail and the subtracting mirrors in the bias
       block were scaled by 1.5 with the input pair, so idac grows from 1.97
       to 2.95 uA and the step holds. A row of the project's own holds the
       span from code 0 to code 63 at the filter input at 30 mV or more.
     - trimdac bench row trim_span at every corner (31.6 to 33.5 mV), and
       ``make trim-range`` on the extracted core (32.6 mV)
