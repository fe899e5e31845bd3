# SAR control

sar_control sequences one conversion of the column in eight cycles of the 4 MHz clock. It drives the reset switches, the row drivers and the DAC, gates the comparator clock, and collects the five decisions MSB first into the code. It is plain synthesisable SystemVerilog. The comparator clock passes through clock_gate (rtl/clock_gate.sv), which instantiates the kit's latch-based gate sg13g2_lgcp_1 in synthesis (SYNTHESIS defined) and models it with a latch and an AND gate in simulation.

## Ports

| Port | Direction | Function |
|---|---|---|
| clk | in | conversion clock, 4 MHz (8 MHz for the stretch row) |
| rst_n | in | asynchronous reset, active low |
| speed | in | high for one conversion every 80 cycles (50 kS/s), low for one every 8 (500 kS/s) |
| dec | in | comparator decision, high when the line is below its replica |
| reset | out | line and replica held at VREF |
| compute | out | rows with X = 1 lift their plates to VREF |
| sel[4:0] | out | trial code on the DAC, 0 outside the decide cycles |
| cmpclk | out | comparator clock, high in the second half of each decide cycle only |
| code[4:0] | out | result, held until the next valid |
| valid | out | high for the first cycle of the reset that follows a conversion |

After rst_n every output is low except reset, so the column idles in reset.

## Sequence

| Cycle | reset | compute | sel | cmpclk |
|---|---|---|---|---|
| 0 reset | 1 | 0 | 0 | 0 |
| 1 compute | 1 | 1 | 0 | 0 |
| 2 share | 0 from the rising edge | 1 until the falling edge | 0 | 0 |
| 3 to 7 decide | 0 | 0 | trial | ~clk |

speed is sampled at the rising edge that ends the reset cycle. When it is high the column stays in reset for 72 more cycles, so a conversion takes 80 cycles.

At the rising edge that starts decide cycle 3 the trial is 10000. At each later rising edge dec is sampled, the current trial bit is kept when dec is high and dropped when it is low, and the next lower bit is set. The edge that ends cycle 7 takes the last decision, loads code and raises valid for one cycle.

compute is the OR of a rising-edge flop (cycles 1 and 2) and a falling-edge copy of it, so it falls half a cycle after reset and only one input of the OR changes at a time. cmpclk is the gate's output on ~clk with decide as its enable, ANDed with decide. The gate's latch is transparent while clk is high, so the enable is stable for the whole low phase of clk and cmpclk cannot glitch. The kit's gate has no reset and its latch powers up unknown. decide, which rst_n clears at once, holds cmpclk low until the latch has seen a high phase of clk, and an asynchronous reset in a decide cycle ends the pulse at once, as the testbench expects. decide rises at the edge that starts cycle 3, while the gated clock is low, and falls at the edge that ends cycle 7, where the gated clock falls too, so the AND cannot glitch either. OpenSTA infers no gating check on that AND, so the flow does not time this pair.

An unknown dec in simulation drops the trial bit, so an x on the comparator never reaches the state.

## Cosimulation

ngspice runs the logic through d_cosim with Icarus (simulation="ivlng"). Verilator's port generator reorders ports, so the wrapper sar_cosim has one input vector and one output vector. The first node of each list in the d_cosim instance is the vector's most significant bit.

| in | Signal |
|---|---|
| 3 | clk |
| 2 | rst_n |
| 1 | speed |
| 0 | dec |

| out | Signal |
|---|---|
| 13 | reset |
| 12 | compute |
| 11 to 7 | sel[4] to sel[0] |
| 6 | cmpclk |
| 5 to 1 | code[4] to code[0] |
| 0 | valid |

rtl/logic.f lists the logic's sources, one path a line from the project's root; `make logic`, the logic benches (tests/logic/run.sh), the model benches (bench/model.tcl) and the flow (flow/config.mk) all read it. `make logic` compiles rtl/sar_cosim.sv and the sources of rtl/logic.f (rtl/sar_control.sv and rtl/clock_gate.sv) into build/logic/sar_cosim.vvp with the iverilog on the path (or IVERILOG). It must be the Icarus release of ngspice's libvvp (13.0 here), because libvvp refuses a file compiled by another release. The Icarus 12.0 in /usr/bin is one such. The subcircuit sar_logic in bench/sar_logic.inc loads that file and has the ports

    sar_logic CLK RST_N SPEED DEC RESET COMPUTE SEL4 SEL3 SEL2 SEL1 SEL0 CMPCLK CODE4 CODE3 CODE2 CODE1 CODE0 VALID VDD VSS

VDD and VSS are not connected inside, because the bridges take their levels from the parameter vdd. The bridges draw no input current and drive every output as a source to ground.

| Stage | Model | Setting |
|---|---|---|
| inputs | adc_bridge | threshold vdd/2, rise and fall delay 10 ps |
| logic | d_cosim | output delay 0.2 ns |
| outputs | dac_bridge | 0 to vdd, rise and fall 0.2 ns |

From the 50 % point of clk to the 50 % point of an output the delay is 0.35 to 0.56 ns, because adc_bridge sees a crossing only at the next time point of the transient.

At the operating point every output of sar_logic is low, since d_cosim delays its first events. RESET is low there, so a line behind a reset switch floats and the operating point fails. A bench must give such nodes an initial condition (the whole-column benches set both lines to ground).

The model line names the compiled file as `$ROOT/build/logic/sar_cosim.vvp`. signoff replaces `$ROOT` with the project root in a deck and in every file that it includes, and links the file into the run folder, because ngspice lowers the case of a string in sim_args. A plain ngspice run expands `$ROOT` in an .include path from the environment, but not in sim_args. There Icarus reports that it cannot open the file and d_cosim runs with no ports, so by hand a copy with the path written out must be used.

## Verification

| Test | What it checks | Result |
|---|---|---|
| tests/logic/sar_control_tb.sv | every level from 0 to 16 at both speeds against a behavioural comparator (dec = trial <= n), every output in both halves of every cycle, and an asynchronous reset in a decide cycle | failures = 0 |
| tests/logic/reset_tb.sv | three copies from power-up with every input at 0, 1 and x, through reset and 170 cycles after it; counts the outputs and the bits of the state registers (cycle, holding, hold_count, bit_mask, compute_rise, compute_fall, decide) of each copy that were ever x or z after reset | unknown_outputs = 0, unknown_registers = 0 |

tests/logic/run.sh builds and runs both Icarus testbenches (`make logic-test`) and prints failures, unknown_outputs and unknown_registers. It exits non-zero when either fails to compile or run, or a figure is missing. Icarus takes the else branch of a condition that is x, so a register without reset whose x only steers an if leaves every output known. The reset test therefore looks at the state registers too, and the planted fault tests/faults/hold_flag_without_reset.patch (the hold flag without its reset) must raise unknown_registers while unknown_outputs stays 0. The clock gate's latch is left out: the kit's gate has no reset, and decide holds cmpclk low until the latch has seen a high phase of clk.

## Flow

`tclsh flow/run_flow.tcl` takes sar_control from the RTL through the kit's stock OpenROAD flow ($FLOW_HOME, platform ihp-sg13g2) on one core, in build/flow. It then times the final design in one OpenROAD session for each corner, with only that corner's Liberty loaded and the parasitics that the flow extracted, and reports the power at the typical corner. It prints four figures and exits non-zero when a step fails or a figure is missing from its report. signoff runs it as the bench flow of signoff/column.toml.

| Figure | Meaning |
|---|---|
| route_violations | DRC markers of the detailed router's check on the final design |
| slack_slow_ns | worst setup or hold slack at slow (1.08 V, 125 C) |
| slack_fast_ns | worst setup or hold slack at fast (1.32 V, -40 C) |
| logic_power_uw | total power at typical (1.2 V, 25 C) with the 4 MHz clock |

flow/constraint.sdc constrains the 8 MHz clock of the 1 MS/s case (125 ns), so the 4 MHz case holds as well. Every data input and output has a budget of 20 % of the period against clk, and dec one of 30 % against cmpclk, a generated clock on the cmpclk port. The derate is 5 % early and late on cells and nets. The power report reads the same constraints with LOGIC_CLOCK_NS = 250. Its activity is set on the inputs: dec toggles in 0.3 of the cycles, rst_n stays high and speed low (500 kS/s), and OpenSTA propagates the rest. The activity is given as a density, because OpenSTA's `set_power_activity -activity` divides by a clock period that reads 0 before the first timing update and then gives densities near 5e10 per second.

flow/config.mk follows the flow's known settings for this kit. The flow repairs at both corners (CORNERS = slow fast) with a hold margin of 0.1 ns. The clock tree has clusters of 8, the Liberty's fanout limit. The tracks lie on the cells' grid (flow/make_tracks.tcl), and global routing keeps 30 % of each layer back (flow/fastroute.tcl). The fill cells exclude decaps. The core is placed at 30 % utilization.

| Run | route_violations | slack_slow_ns | slack_fast_ns | logic_power_uw | Time |
|---|---|---|---|---|---|
| `signoff sim signoff/column.toml flow -j 1` | 0 | 0.373 | 0.129 | 9.84 | 65 to 78 s on one core |

The worst slack at both corners is hold, on the code register's path from its own output back to its input while it holds the code. Setup has more than 23 ns of slack at slow, on dec.
