# Control logic flow

The control logic (rtl/ctrl.sv) releases the filter's reset through a synchroniser on the falling clk edge and counts clk cycles to pick every fourth one for the ADC strobe. The strobe is gated with clk low and with the clock generator's ph1 high. It rises with ph1, which the clock generator raises only once ph2 has fallen, so the ADC's capacitors reach the outputs after phase 2's switches have opened. It falls as clk rises, ahead of ph1's fall and of ph2. This folder takes the logic to a transistor-level netlist and through the stock OpenROAD flow on sky130hd.

| Port | Direction | Function |
|---|---|---|
| clk | input | 10 MHz clock (100 ns period) |
| reset | input | asynchronous reset from outside, active high |
| ph1 | input | the clock generator's phase 1 (port ph1 of the ullsift subcircuit) |
| rst | output | filter reset, released on a falling clk edge |
| strobe | output | ADC strobe, enable and clk low and ph1 high |
| vdd, vss | supply | in the SPICE netlist only |

## Gate-level SPICE

Run `make logic`. Yosys synthesises the RTL with the typical Liberty of sky130_fd_sc_hd (flow/logic.tcl) and writes build/logic/ctrl.spice, a subcircuit `ctrl` with the ports `clk reset ph1 rst strobe vdd vss` in that order. It takes about a second.

The kit's Liberty and Verilog views order their ports unlike its SPICE subcircuits, and Yosys's write_spice connects each cell by the port order of the module it has read. The script therefore reads the mapped netlist back against build/logic/sky130_fd_sc_hd_spice_order.v, which holds a blackbox for every cell in the SPICE port order with the power pins. `make logic` first runs tools/cell_blackboxes.py, which writes that file from the kit's .subckt lines, so it is build output and never committed. VPWR and VPB are tied to vdd, VGND and VNB to vss.

| File under build/logic | Contents |
|---|---|
| ctrl.spice | the SPICE netlist |
| ctrl.json, ctrl.v | the same netlist as Yosys holds it, with power pins |
| ctrl_gates.v | the mapped netlist without power pins |
| ctrl_cells.txt | cell count and area |

To simulate it, include the models, the kit's cells and the netlist in your deck:

    .lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
    .include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
    .include build/logic/ctrl.spice
    xctrl clk reset ph1 rst strobe vdd 0 ctrl

## Place and route

Run `make flow`. flow/run.sh calls the ORFS Makefile in $FLOW_HOME with flow/config.mk and flow/constraint.sdc, from build/flow, so that every output lands there and nothing is written under $FLOW_HOME. A whole run empties build/flow first and takes about a minute on two cores. `flow/run.sh TARGET` runs one ORFS target on the existing results, for example `drc` or `gui_final`.

The flow repairs timing at two corners at once, so setup is fixed at the slow corner and hold at the fast one.

| Setting | Value |
|---|---|
| slow corner | sky130_fd_sc_hd__ss_100C_1v60.lib |
| fast corner | sky130_fd_sc_hd__ff_n40C_1v95.lib |
| hold and setup margins | 0.15 ns and 0.1 ns |
| die | 50 by 50 um |
| port buffers | sky130_fd_sc_hd__buf_4 |

| Constraint | Value |
|---|---|
| clk period and uncertainty | 100 ns, 0.25 ns |
| drivers and loads | buf_4 on the inputs, 20 fF on the outputs |
| reset input delay | 20 ns |
| ph1 input delay | 10 ns after the falling clk edge |
| rst output delay | 20 ns |
| strobe output delay | 0 ns before the falling clk edge |
| clk rising to strobe | at most 1.5 ns |

The ADC holds on the strobe's fall, which follows clk rising through the gate, and it must land before ph2 rises. The clk-to-strobe path is therefore bounded by the clock generator's least non-overlap (1.5 ns). The enable and ph1 paths to strobe are timed to the falling clk edge, where the gate opens; the strobe rises with ph1 4.0 to 6.8 ns after clk falls (settling bench at the five corners, sign-off run on commit 05e1987), and the 10 ns input delay on ph1 bounds that. Hold is not checked at strobe, because clk itself reaches it and the flow would otherwise add delay to the strobe.

## Flow bench

After `make flow`, run `python3 -m flow` from the project's root. It reads the finished flow and prints three figures. It exits non-zero when a file is missing, a report lacks its figure or cannot be read, or openroad fails.

| Figure | Source |
|---|---|
| violations | detailed-routing violations listed in 5_route_drc.rpt (which must agree with the last count in 5_2_route.log), plus nets that fail the flow's last antenna check in 5_2_route.log, plus signal nets without wires in 6_final.odb |
| slack_slow_ns | worst setup or hold slack with only the slow Liberty loaded |
| slack_fast_ns | the same with only the fast Liberty loaded |

The slacks come from flow/timing.tcl on 6_final.odb with 6_final.sdc and the flow's extracted 6_final.spef, clocks propagated. Cell and net delays are derated by 0.95 early and 1.05 late, which makes setup and hold both pessimistic. Each run's paths are kept in build/flow/timing_slow.log and timing_fast.log.

| Figure | Result |
|---|---|
| violations | 0 |
| slack_slow_ns | 0.416 (setup, clk to strobe) |
| slack_fast_ns | 0.304 (hold, rst synchroniser) |

## Tests

tests/test_gates.py synthesises the logic and checks every cell instance of the SPICE netlist, node by node, against the net that Yosys puts on the pin of that name in the kit's port order. The test generates its own blackbox file from the kit, checks that it has a module in the SPICE port order for every cell, and a copy of it with two ports of one used cell swapped must fail the node-by-node check. tests/test_flow.py covers the bench's readers on good and garbled reports. Neither needs a finished flow.
