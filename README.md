# StackCap Column

StackCap Column is a 16-row charge-domain compute-in-memory column on IHP SG13G2. It stores one weight bit in each row, takes one input bit for each row on the wordlines, and converts the charge on its shared compute line to a 5-bit code equal to the popcount of weight AND input. Every row carries one cap_cmim unit of 5.15 fF between Metal5 and TopMetal1, and the SAR converter's DAC is built from the same units on the same line, so the row step and the DAC step share one capacitor and the line's parasitics drop out of their ratio. All devices are sg13_lv at 1.2 V.

```
  X0..X15 ──> row drivers ──ROW/RRST──> 16 bitcells ──┐ unit caps
  WWL0..15, WDATA ──> write port ──WBL/WBLB──┘         │
  SEL[4:0] ──> 31 dac cells (16 8 4 2 1) ──────────────┤ compute line CL
  COMPUTE ──> offset cell (0.46 unit) ────────────────┤
  RESET ──> reset switch ─── VREF ────────────────────>┤
                                                        ├──> comparator INN
  RESET ──> reset switch ─── VREF ──> replica line RL ──┴──> comparator INP ──> DEC
            47.46 replica units                CMPCLK ──┘
  CLK, RST_N, SPEED, DEC ──> sar_control ──> RESET COMPUTE SEL CMPCLK CODE VALID
```

A conversion takes eight cycles of the 4 MHz clock (reset, compute, share, five decisions), so the column converts at 500 kS/s, or at 50 kS/s with SPEED high. The design is described in doc/datasheet.rst. The decision polarity, timing and budgets are given there once.

## Results

Each figure names its run and where it comes from: the extracted array (the whole-column benches simulate the extracted netlist of the drawn unit array, with every other block from its schematic), the schematic, or the logic in Icarus. "CI" is the clean-clone run of `.ci/run` of 2026-12-26 at commit 5ef6d21 (`signoff run` on signoff/column.toml and signoff/cap_array.toml), which the datasheet tables.

| Row | Limit | Figure | Corners | From | Run |
|---|---|---|---|---|---|
| Code error, 17 levels, 500 kS/s | 1 LSB | 0 LSB over 28 conversions, smallest margin 0.421 LSB (ff_hot) | all five | extracted array | CI |
| Code error, 17 levels, 50 kS/s | 1 LSB | 0 LSB over 17 conversions, smallest margin 0.423 LSB (ff_hot) | tt, ss_cold, ff_hot | extracted array | CI |
| Code error, 17 levels, 1 MS/s (stretch) | 1 LSB | 0 LSB over 17 conversions, smallest margin 0.459 LSB (ff_hot) | all five | extracted array | CI |
| Memory read-back | 0 rows | 0 of 16 rows wrong | all five | extracted array | CI |
| Comparator offset sigma | 5 mV (1.5 mV, project row) | 1.07 mV at tt, 1.16 mV at ff_hot, over 30 fixed-seed samples | tt, ff_hot | schematic | CI |
| Droop, share to last decision | 0.5 LSB | 0.141 LSB (CL against RL 0.011 LSB) | ff_hot | extracted array | CI |
| Analog power, 500 kS/s | 1.5 uW | 0.795 uW (column 0.573, pin buffers 0.222) | tt | extracted array | CI |
| Analog power, 50 kS/s | 0.2 uW | 0.117 uW (column 0.077, pin buffers 0.040) | tt | extracted array | CI |
| Drawn array: DRC, LVS, C(RL) against C(CL) | 0, match, 2 % | 0, match, -0.087 % (tt) | tt, ss_cold, ff_hot | layout and its extraction | CI |
| Logic bench and reset test | 0 | 0 failures, 0 unknown outputs | none (Icarus) | logic | CI |
| SAR logic through the stock flow: routing violations, worst slack slow and fast | 0, 0 ns, 0 ns | 0, 0.373 ns, 0.129 ns (logic power 9.84 uW at 4 MHz) | slow and fast Liberty | the flow | CI |
| Model against transistors, largest difference per level | 0.5 LSB | 0.016 LSB at 500 kS/s, 0.022 LSB at 50 kS/s | tt | model and extracted array | CI |
| Model code error, 17 levels, parameters from the block runs | 0 LSB | 0 LSB (2 LSB with the planted half-width comparator device) | tt | model | CI |
| Dot-product SNR on the codes, 10,000 random vectors (stretch) | | at least 40.0 dB (no code wrong; 26.8 dB on the line before quantization) | tt | model | CI |

The margin is the residue on the lines at the decision closest to its threshold, half an LSB at most; it leaves out the comparator's offset, which doc/datasheet.rst budgets against it. Every bench that decides also counts the evaluations in which the comparator's latch did not part, and each count was 0. The datasheet gives every figure at every corner, the error budget with the expected share of columns off by one count, the reference and write timing that the column needs, and the mismatch runs, each with its run. Rows that are not met yet, and checks that were not run, are listed in signoff/pending with their best figure and reason; CI ends with that list and with the time of each bench. That run ended SIGNOFF PASS for the drawn array and for the column, exit 0, after 65 minutes on 8 cores and 370.6 CPU-minutes, over the 160 that CI budgets (ci_time in signoff/pending).

## Use

On a fresh machine, from the project's root:

| Command | What it does | Time |
|---|---|---|
| `.ci/run` | set-up and CI: installs what the project uses from the distribution (and KLayout's Python module if python3 lacks it), then runs `make check` | 65 minutes on 8 cores in the last CI run (about 6 hours on one core) |
| `make sweep` | the main job: one transistor-level conversion run of the whole column at tt, 28 conversions at 500 kS/s, printed as a table headed "code against popcount", followed by signoff's rows for that run | about 17 minutes (conversion_500k at tt took 17.0 in the last CI run) |
| `make check` | the tests (`make test`), then `signoff run` on each configuration in signoff/, then the pending list and the time of each bench | as `.ci/run` |

`make sweep` keeps signoff's whole output in build/sweep_tt.log and its run folder in build/sweep_tt/. It prints one line for each level, from n = 0 to n = 16, with the number of conversions at that level, the codes read and their errors (a level read as two different codes shows both), and then signoff's rows for the run (function, code error, power, smallest margin, VREF term and undecided evaluations). signoff words a row that holds as "met on the schematic" because some blocks of the run were simulated from their schematics, and a row is signed off only when it holds at every corner on extracted netlists. In this run the drawn unit array is simulated from its extracted netlist, and the drivers, reset switches, comparator and the kit buffers on the pins from their schematics. The last line of the log ("Not a sign-off. Schematic of ...") names those blocks. To run one bench at one corner on one core while working: `signoff sim signoff/column.toml conversion_500k --corner tt -j 1` (`-j 1` keeps it to one core; each ngspice run is one thread).

`make netlists` and `make cases` remake the generated netlists and bench stimuli, which are committed. `make layout` draws the unit array into build/layout/cap_array.gds and `make doc/plots/cap_array.png` its picture. Outside CI, `make crossings` (about 58 CPU-minutes) runs each block's shortest bench where the specification's ranges cross, and `make mismatch` the fixed-seed mismatch samples of the level sweep at tt, ss_cold and ff_hot, of the memory read at tt and ff_hot and of the comparator's offset at ss_cold, with short steps around each regeneration (about 1,600 CPU-minutes, estimated from a memory sample's 14 minutes; only part of it has been run, which doc/datasheet.rst records). `make model-records` runs the model over 100,000 fixed-seed random vectors for its transfer curve and code histogram. `make leakage` runs the off-current bench of doc/failures.rst at ff_hot, tt and ss_cold. `python3 tools/plot_datasheet.py build/signoff/column` draws the datasheet's plots from a finished `signoff run` and needs matplotlib.

## Tools

The project needs ngspice 45 with its XSPICE code models and d_cosim, Icarus Verilog 13 (the release that ngspice's ivlng plug-in loads; the 12.0 in /usr/bin is refused), tclsh 8.6 with tcllib, GNU make, KLayout 0.30 with the kit's PCells for the drawn array (layout/cap_array.py is Python, because KLayout runs Python and Ruby scripts and not Tcl), python3 with the klayout module for layout/rules.py, OpenROAD, Yosys and the stock OpenROAD flow in FLOW_HOME for flow/run_flow.tcl, the IHP SG13G2 PDK under PDK_ROOT, and `signoff`, the sign-off command installed on this machine. `signoff` judges every row of signoff/column.limits.toml and signoff/cap_array.limits.toml, copies of the locked limits, and the project rows of the two configurations. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending.

## Layout of the tree

| Folder | Content |
|---|---|
| spice/ | one block a file, hand-written, except cap_array.spice and stackcap_column.spice, which spice/write_netlists.tcl types out |
| layout/ | cap_array.py, which draws the unit array from the kit's PCells, the plot of it, and rules.py, which measures LU.b and the wide-line spacing on the drawn array |
| rtl/ | sar_control.sv, its clock gate, the cosimulation wrapper, and logic.f, the one list of the logic's sources |
| model/ | column_model.sv, the real-number model of the column, and the testbench that runs it under sar_control over given or random vectors (bench/model.tcl drives both model benches) |
| flow/ | the stock OpenROAD flow's configuration and constraints for sar_control, and run_flow.tcl, which runs it and reports routing, slack and power |
| bench/ | plain ngspice decks, one a bench, and the shared harness |
| meas/ | the code-error, margin, droop, read-back and array-capacitance measurements in Tcl |
| tests/ | tcltest suites (`tclsh tests/all.tcl`), Icarus testbenches, and the stimuli under tests/cases/, written by tools/make_cases.tcl |
| signoff/ | the configurations (column.toml for the column, cap_array.toml for the drawn array), the copies of the locked limits and the pending list |
| tools/ | make_cases.tcl, which writes the bench stimuli, bench_times.tcl, which tables the time of each run, crossing_corners.toml for make crossings, and plot_datasheet.py for the datasheet's plots |
| .ci/ | run, the CI entry point: installs what the project uses and runs `make check` |
| doc/ | datasheet, comparator, design review and failures |
