StackCap Column datasheet
=========================

StackCap Column computes n, the number of rows out of 16 whose stored weight W and wordline input X are both 1, and converts it to a 5-bit code equal to n. It is built on IHP SG13G2 with sg13_lv devices at 1.2 V and converts at 500 kS/s or 50 kS/s from a 4 MHz clock.

Principle
---------

Every unit is one cap_cmim of 1.8 um by 1.8 um (5.15 fF). Its top plate is on the compute line CL and its bottom plate is driven, so the bottom-plate parasitic sits on a driven node. CL carries 16 row units, 31 DAC units (16, 8, 4, 2 and 1) and an offset unit of about half a unit. Plates move between ground and VREF (0.75 V) and idle at ground.

During compute CL is held at VREF while each active row lifts its plate to VREF. At share CL is released and every row plate returns to ground, which lowers CL by n + 1/2 units of charge. Each decision then lifts a trial set of DAC plates (code D) to VREF, so that

    V(CL) - V(RL) = (D - n - 1/2) LSB,   LSB = VREF Cu / Ceff

The comparison is a charge balance, so Ceff and the line parasitics drop out and only the ratio of units sets the result. The offset unit places every threshold about midway between two levels (see the blocks below for its exact size).

The comparator's positive input is a replica line RL of 47 replica units and a replica offset unit, reset to VREF by a copy of CL's reset switch on the same edge. Kickback of the dynamic comparator and the reset switches' injection are therefore common mode. Each replica plate reaches ground through a copy of the bitcell's ground NMOS, so RL also matches CL while the plates settle.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - 1.08 to 1.32 V
   * - VREF
     - supply
     - plate level, 0.75 V, decoupled in the column with 1.2 pF of cap_cmim; the source and the pin's decoupling are given under Reference
   * - X0 to X15
     - in
     - wordline inputs, stable from the start of compute until COMPUTE falls
   * - WWL0 to WWL15
     - in
     - write wordlines, active high
   * - WDATA
     - in
     - write data for the row whose WWL is high
   * - RESET, COMPUTE, SEL4 to SEL0, CMPCLK
     - in
     - from sar_control
   * - DEC
     - out
     - high when CL is below RL, held by an SR latch between decisions, low while RESET is high

The SAR logic, sar_control, is a separate digital block with these pins:

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - CLK
     - in
     - 4 MHz conversion clock (8 MHz for 1 MS/s)
   * - RST_N
     - in
     - active-low reset; the column stays in its reset cycle while it is low
   * - SPEED
     - in
     - low for 500 kS/s (8 cycles a conversion), high for 50 kS/s (80 cycles)
   * - DEC
     - in
     - the column's DEC
   * - RESET, COMPUTE, SEL4 to SEL0, CMPCLK
     - out
     - to the column's pins of the same names
   * - CODE4 to CODE0
     - out
     - the code, held from one VALID to the next
   * - VALID
     - out
     - high for one cycle when a new code appears

Every block that takes a logic signal has its own input stage, so no bridge or source drives a switch gate directly. In every whole-column bench a kit standard cell drives each logic pin from its own supply source (sg13g2_buf_2 on COMPUTE, which carries seventeen row drivers, sg13g2_buf_1 on RESET, SEL4 to SEL0 and CMPCLK). The benches with a power row (conversion_500k, conversion_50k) also drive the write pins WWL0 to WWL15 and WDATA and the X inputs through sg13g2_buf_1, and that charge is counted in the power; the other benches drive those pins from a source through 1 kOhm with 1 ns edges.

Conversion
----------

.. list-table:: One conversion, eight cycles of the clock
   :header-rows: 1

   * - Cycle
     - RESET
     - COMPUTE
     - SEL
     - CMPCLK
     - Compute line
   * - 0 reset
     - 1
     - 0
     - 0
     - 0
     - held at VREF
   * - 1 compute
     - 1
     - 1
     - 0
     - 0
     - held while active plates rise to VREF
   * - 2 share
     - falls at the rising edge
     - falls at the falling edge
     - 0
     - 0
     - released, then lowered by n + 1/2 units
   * - 3 to 7 decide
     - 0
     - 0
     - trial code
     - high in the second half
     - VREF + (D - n - 1/2) LSB

The logic sets each trial at a rising edge and samples DEC at the next. A trial bit is kept when DEC is high. The code and VALID appear at the rising edge that starts the next reset cycle, and VALID is high for that one cycle. With SPEED high the column stays in reset for 72 more cycles, so one conversion takes 80 cycles.

Timing
~~~~~~

Over the five corners (comparator_timing in the CI run of 2026-12-26 at commit 5ef6d21, comparator schematic on its lines with the slowest plate driver, inputs of about 1.07 mV):

.. list-table::
   :header-rows: 1

   * - Figure
     - Range over the corners
   * - plate time constant after a DAC step
     - 58 to 78 ps
   * - comparator integration, CMPCLK rise to latch outputs 10 % of VDD apart
     - 16.2 to 40.3 ns
   * - regeneration, CMPCLK rise to a latch output at VDD/2
     - 20.4 to 54.6 ns
   * - decision, CMPCLK rise to DEC at VDD/2
     - 21.8 to 48.8 ns
   * - comparator energy a decision
     - 70 to 227 fJ

These decisions fit the 62.5 ns of CMPCLK at 8 MHz, with no decision error at 4 or 8 MHz at any corner. On the column's lines the latch parts later than on the bench's, and the later the closer its input to the trip point: at ss_cold an input of 5.6 mV parts 43 ns after CMPCLK and one of about 0.2 mV would take the whole 62.5 ns (nominal memory run of 2026-12-26, doc/failures.rst), which at 1 MS/s needs an offset within 0.2 mV of a margin of about 5.6 mV.

Reference
~~~~~~~~~

Each trial of D = 16 draws about 87 fC from VREF while the line floats, so the reference's impedance sets an error term of every decision. The column was verified with this source, which the integrator must meet or better:

.. list-table::
   :header-rows: 1

   * - Item
     - Requirement
   * - reference output
     - 0.75 V, at most 10 ohm output resistance up to its bandwidth of 10 MHz (verified as 10 ohm in series with 160 nH)
   * - decoupling at the pin
     - 100 pF, placed by the integrator at the VREF pin and shared by a tile of columns
   * - routing from that capacitor to the column
     - at most 5 ohm
   * - VREF term at a decision
     - mean of V(VREF) - VREF over the comparator's integration window, at most 0.03 LSB at 4 and 8 MHz

With the column's own 1.2 pF alone the 160 nH would ring near 360 MHz. The 100 pF brings the dip of a trial under 0.5 mV and the ring near 40 MHz. Every bench models the reference this way (bench/reference.inc). The charge that VREF sources is counted in the power at VDD, because a reference buffer draws it from the supply.

Writing
~~~~~~~

A row is written while RESET is high, so that the lines are held. WDATA is set, the row's WWL is raised, and WDATA is held until WWL has fallen. One WWL is high at a time. The benches write with these times, which are the tested ones:

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
   * - WDATA setup before WWL rises
     - 20 ns
   * - WWL pulse width
     - 60 ns
   * - WDATA hold after WWL falls
     - 20 ns
   * - write slot, one row
     - 100 ns

At 500 kS/s the rows are written with RST_N low, between groups of conversions. At 50 kS/s one row is written in the 72 idle cycles of a conversion, while RESET is high.

Blocks
------

.. list-table::
   :header-rows: 1

   * - Block
     - Content
   * - bitcell
     - 6T storage with 0.2 um access devices, a 0.3 um read PMOS from ROW gated by QB, a minimum NMOS from the plate to ground gated by RRST, and one unit
   * - row_driver
     - NAND of X and COMPUTE giving RRST, with a slow pull-down (two 0.15/5 um NMOS in series) so that RRST falls over about 6 ns. An enable inverter with a low trip point opens the TG from VREF to ROW only once RRST is near ground (break before make)
   * - dac_cell
     - input inverter and a plate driver that is an inverter between VREF and ground (0.6 um PMOS, 0.3 um NMOS)
   * - offset_cell
     - a 1.19 um cap_cmim (0.45 of a unit on the schematic, 0.46 extracted) behind a copy of the bitcell's read port with its PMOS gate on VSS, driven by a seventeenth row_driver with X tied high, so it acts as a row with X and W both 1
   * - replica_cell, replica_offset_cell
     - unit or offset unit on RL with its plate held at ground by a copy of the bitcell's ground NMOS
   * - reset_switch
     - 0.3 um minimum-length TG with its own input inverter and buffer, one on CL and one on RL
   * - comparator
     - double-tail dynamic latch with an SR latch that holds DEC and that RESET clears (doc/comparator.rst)
   * - write_driver, wordline_driver
     - inverters for the write bitlines and a buffer for each write wordline
   * - cap_array, stackcap_column
     - the unit array with two dummies at each end of each line, exactly as drawn by layout/cap_array.py, and the column around it, typed out by spice/write_netlists.tcl

The offset unit sits below half a unit because the extracted rows carry a little more charge than the ideal. Each row plate couples 0.087 fF to its own ROW, which rises while a W = 0 plate floats during compute, and that outweighs the charge that RRST leaves on the plate as it falls. With the offset unit at 0.46 the thresholds of random weights and of X all ones sit about equally either side of their ideal places.

No stability or start-up row applies, because the column has no feedback amplifier and no self-biased block. The comparator is a clocked stage whose tail is a resistor and a capacitor switched by CMPCLK, every other block is a switch, an inverter or a buffer, and VREF comes from outside the column. The one element with more than one DC solution is the comparator's SR latch, which RESET clears, so every conversion starts from DEC low.

Layout
------

The unit array, cap_array, is drawn by layout/cap_array.py from the kit's PCells (cap_cmim, sg13_lv_nmos, sg13_lv_pmos) and plain shapes; layout/README.md gives its floorplan and ports. It is 7.0 um by 208 um (1456 um2), two columns of 52 slots on a pitch of 4.0 um, CL on the left and RL on the right, each under a TopMetal1 strip 1.8 um wide. From the bottom each column holds two dummy units, the 16 bitcells (replica cells on RL), the offset cell (replica offset cell), the 31 DAC cells from SEL0 to SEL4 (replica cells) and two more dummies. Each MIM sits on a Metal5 plate that covers the devices and wires below it, and a VSS Metal5 shield 0.2 um wide lies on every slot boundary, so every unit sees grounded metal above and below it and not its neighbour's plate.

.. figure:: plots/cap_array.png

   The drawn array in two halves, slots 0 to 25 (left) and 26 to 51 (right), CL's column on the left of each and RL's on the right, with its ports. Drawn by layout/plot_cap_array.py from build/layout/cap_array.gds.

.. list-table:: Drawn array, extracted (signoff/cap_array.toml and the bench layout_rules, CI run of 2026-12-26 at commit 5ef6d21)
   :header-rows: 1

   * - Figure
     - Value
     - Limit
   * - DRC errors (kit's KLayout deck) and LVS
     - 0, matched
     - 0, matched
   * - C(RL) against C(CL)
     - -0.087 % at tt (-0.080 % at ss_cold, -0.095 % at ff_hot)
     - within 2 %
   * - offset unit against a row unit
     - 0.465 at tt (0.463 at ss_cold, 0.468 at ff_hot)
     - 0.43 to 0.49 (design 0.46)
   * - worst sum of switching-net coupling times swing, ff_hot
     - 0.0179 LSB
     - 0.07 LSB
   * - worst bitcell plate's coupling to the other plates
     - 0.0034 LSB at tt (0.0036 at ff_hot)
     - 0.03 LSB
   * - bottom-plate parasitic of one unit
     - 3.47 fF
     - reported
   * - total capacitance of CL (tt; ss_cold to ff_hot)
     - 286 fF (309 fF to 263 fF)
     - reported
   * - farthest N+ point from a substrate tie (LU.b), and wide-line spacing markers
     - 4.044 um, 0 (bench layout_rules, layout/rules.py on the drawn GDS)
     - 20 um, 0

The fault dac_top_plate, a DAC unit whose top plate misses the line, fails the array's LVS in the same run.

Results
-------

Every figure below names its run and says where it comes from. Unless a table says otherwise, the figures come from the CI run of 2026-12-26 at commit 5ef6d21 (``.ci/run`` on a clean clone, which runs ``signoff run`` on signoff/column.toml and signoff/cap_array.toml), in which the whole-column benches simulate the extracted netlist of the drawn unit array (``signoff extract`` of build/layout/cap_array.gds, capacitance only) with every other block, and the kit buffers on the pins, from their schematics. comparator_offset and comparator_timing simulate the comparator's schematic on estimated line loads. VREF comes through the reference model of the Reference section in every bench. One bench at one corner can be rerun with ``signoff sim signoff/column.toml BENCH --corner CORNER -j 1``. Rows that are not met, and parts not built yet, stand in signoff/pending.

.. list-table:: Conversion on the extracted array, CI run of 2026-12-26 at commit 5ef6d21
   :header-rows: 1

   * - Corner
     - 500 kS/s, 28 conversions: code error, smallest margin (level)
     - 1 MS/s, 17 conversions: code error, smallest margin (level)
     - 50 kS/s, 17 conversions: code error, smallest margin (level)
     - Memory read errors, 16 rows (smallest margin)
     - LSB
   * - tt, 1.20 V, 27 C
     - 0 LSB, 0.465 LSB (0)
     - 0 LSB, 0.466 LSB (8)
     - 0 LSB, 0.464 LSB (0)
     - 0 (0.463 LSB)
     - 12.04 mV
   * - ss_cold, 1.08 V, 0 C
     - 0 LSB, 0.463 LSB (2)
     - 0 LSB, 0.463 LSB (2)
     - 0 LSB, 0.473 LSB (16)
     - 0 (0.458 LSB)
     - 12.29 mV
   * - ff_hot, 1.32 V, 70 C
     - 0 LSB, 0.421 LSB (8)
     - 0 LSB, 0.459 LSB (4)
     - 0 LSB, 0.423 LSB (6)
     - 0 (0.461 LSB)
     - 11.75 mV
   * - sf_cold, 1.08 V, 0 C
     - 0 LSB, 0.467 LSB (8)
     - 0 LSB, 0.466 LSB (8)
     - not run (no row at this corner)
     - 0 (0.461 LSB)
     - 12.05 mV
   * - fs_hot, 1.08 V, 70 C
     - 0 LSB, 0.456 LSB (0)
     - 0 LSB, 0.466 LSB (8)
     - not run (no row at this corner)
     - 0 (0.462 LSB)
     - 12.03 mV

The smallest margin is the residue on the lines, V(RL) - V(CL) just before the clock, at the decision closest to its threshold, in LSB; half an LSB is the most that the charge balance leaves. It holds the line's own errors (RRST and switch residue, droop, the offset unit's placement, coupling) and not the comparator's offset, which is budgeted below. The level is the popcount of the conversion that holds that decision.

.. list-table:: Power on the extracted array, CI run of 2026-12-26 at commit 5ef6d21
   :header-rows: 1

   * - Corner
     - 500 kS/s: total (column, pins)
     - 50 kS/s: total (column, pins)
   * - tt, 1.20 V, 27 C
     - 0.795 uW (0.573, 0.222)
     - 0.117 uW (0.077, 0.040)
   * - ss_cold, 1.08 V, 0 C
     - 0.584 uW (0.429, 0.155)
     - 0.073 uW (0.055, 0.018)
   * - ff_hot, 1.32 V, 70 C
     - 1.604 uW (1.031, 0.573)
     - 0.600 uW (0.262, 0.338)
   * - sf_cold, 1.08 V, 0 C
     - 0.606 uW (0.442, 0.164)
     - not run
   * - fs_hot, 1.08 V, 70 C
     - 0.699 uW (0.502, 0.197)
     - not run

Power is VDD times the sum of the mean currents from VDD, from VREF and from the supplies of the kit buffers that drive the logic pins, the write pins and the X inputs, over whole conversions. VREF's charge is valued at VDD, because a reference buffer draws it from the supply. The column's share is VDD and VREF; the pins' share is the buffers. At 500 kS/s it is taken over the 16 conversions of the fifteen-weights group, and at 50 kS/s over all 17 conversions with their idle cycles, which include one row write each. conversion_1m has no power row and no buffers on its X and write pins. The limits are 1.5 uW at 500 kS/s and 0.2 uW at 50 kS/s, at tt. At ff_hot the 41 buffers, mostly by their leakage, give 0.338 of the 0.600 uW at 50 kS/s. The resized comparator takes about 118 fJ a decision at tt (doc/comparator.rst); with it the power at 500 kS/s is 0.795 uW, against 0.685 uW with the first comparator (CI run at commit 6766589).

.. figure:: plots/code_against_popcount.png

   Code against popcount at 500 kS/s, every corner, extracted array (bench conversion_500k in the CI run of 2026-12-26 at commit 5ef6d21, drawn by tools/plot_datasheet.py; points of the corners are spread sideways to be seen).

.. figure:: plots/margin_against_level.png

   Margin at each conversion's closest decision against its popcount, 500 kS/s, every corner, extracted array, without mismatch (bench conversion_500k in the CI run of 2026-12-26 at commit 5ef6d21, meas/margin.tcl with ``--table``, drawn by tools/plot_datasheet.py). The dashed line is the plan's goal of 0.4 LSB; half an LSB is the most that the charge balance leaves. The dotted lines are three sigma of the comparator's offset over the 30 samples of comparator_offset at tt and ff_hot in the same run, in that corner's LSB: a column misses a decision when its offset exceeds the margin there.

.. figure:: plots/power_split.png

   Power of the column (VDD and VREF) and of its pin buffers at 500 kS/s and 50 kS/s at each corner where the bench runs, extracted array, with the limits, which apply at tt (benches conversion_500k and conversion_50k in the CI run of 2026-12-26 at commit 5ef6d21, drawn by tools/plot_datasheet.py).

SAR logic
~~~~~~~~~

sar_control goes through the kit's stock OpenROAD flow (flow/run_flow.tcl, the bench flow), constrained at the 8 MHz clock of the 1 MS/s case with a 5 % derate and timed at the slow and fast Liberty corners, each loaded alone. The comparator clock gate is the kit's sg13g2_lgcp_1. The logic's power comes from the flow and is kept apart from the column's analog power.

.. list-table:: SAR logic through the stock flow (bench flow, CI run of 2026-12-26 at commit 5ef6d21)
   :header-rows: 1

   * - Figure
     - Value
     - Limit
   * - Routing violations
     - 0
     - 0
   * - Worst slack, slow corner (1.08 V, 125 C)
     - 0.373 ns
     - at least 0
   * - Worst slack, fast corner (1.32 V, -40 C)
     - 0.129 ns
     - at least 0
   * - Logic power at 4 MHz, typical (1.2 V, 25 C), DEC toggling in 0.3 of the cycles
     - 9.84 uW
     - none

The worst slack at both corners is hold, on the code register's path back to its own input while it holds the code. The self-checking logic bench (tests/logic/sar_control_tb.sv) runs sar_control around the real-number model with every error term at zero over 35 conversions, and the reset test looks at the outputs and the state registers of three copies started with every input at 0, 1 and x.

Model
~~~~~

model/column_model.sv is a real-number model of the column with the pins of stackcap_column (VDD, VSS and VREF as real inputs). A bitcell follows WDATA while its wordline is high. At the fall of COMPUTE it counts the active rows n (W and X both 1) and the idle rows (X high, W low), and at each CMPCLK rise it forms the line's residue in LSB and the comparator's input:

    residue = D - n - 1/2 + injection + idle_row x idle rows + active_row x n + kickback x decisions + droop x time since the first decision

    input = residue + offset / LSB + noise

and DEC goes high when the input is below zero. RESET clears DEC. The parameters are read at run time from a file (+model_params), and without it every term is zero. The bench model_budget simulates the blocks at its corner (the lines with the DAC stepping, a bisection of 12 decisions for the offset, a .noise run for the noise) and runs the model under sar_control over the 17 levels; the bench model does the same, then simulates the whole column at 500 kS/s and 50 kS/s over the 17 levels and compares the residue at the last decision of each level. kT/C, the decision delay and the DAC's nonlinearity are not in the model. Mismatch enters only through the comparator's offset, drawn for the SNR as below.

.. list-table:: Model parameters at tt (bench model, CI run of 2026-12-26 at commit 5ef6d21, schematic blocks on the extracted array)
   :header-rows: 1

   * - Parameter
     - Value
   * - lsb_mv
     - 12.055
   * - injection_lsb
     - 0.0327
   * - idle_row_lsb, for each idle row
     - -0.0044
   * - active_row_lsb, for each active row
     - 0.00005
   * - kickback_lsb, for each decision
     - 0.0003
   * - droop_lsb_per_us
     - -0.00007
   * - offset_mv
     - 0.014
   * - noise_uv (estimate from .noise)
     - 211

In that run the model and the transistors agreed within 0.016 LSB at 500 kS/s and 0.022 LSB at 50 kS/s (model_agreement, limit 0.5 LSB), and the transistor column converted all 17 levels exactly at both speeds. Both whole-column runs count the evaluations in which neither latch output crossed VDD/2 before CMPCLK fell (row model_undecided, at most 0), and a run with one is not compared. With one comparator input device at half width (the planted fault) the offset is 27.6 mV and the model's codes come out up to two counts low (model_budget at tt on the patched copy, 2026-12-26).

The dot product's SNR is scored on the codes. The bench measures the comparator's offset at its corner over 30 fixed-seed mismatch samples of a deck of its own (the comparator and both reset switches between two line capacitors, a first decision of known sign, then a bisection of 8 decisions), and converts each of 10,000 fixed-seed random vectors on a column of its own, whose offset is drawn from the measured mean and sigma, with the noise estimate. The bench fails if the sigma of the drawn offsets is more than 5 % from the measured one. snr_db is the variance of n over the mean square of the code less n; line_snr_db is the same ratio for the line's estimate of n at the last decision, before quantization.

.. list-table:: Dot product over 10,000 fixed-seed random vectors (bench model, CI run of 2026-12-26 at commit 5ef6d21, model with parameters from schematic blocks on the extracted array)
   :header-rows: 1

   * - Figure
     - Value
   * - snr_db, on the codes
     - 40.0 dB, a lower bound: no code of the 10,000 was wrong, and the mean square is taken as 3/10,000
   * - line_snr_db, before quantization
     - 26.8 dB
   * - comparator offset drawn from
     - mean 0.26 mV, sigma 0.82 mV (30 samples of the model's own deck; 0.81 mV over the 10,000 columns drawn)

The model's deck measured a sigma of 0.82 mV, against 1.07 mV from comparator_offset's 30 samples at tt in the same run. Its draws are suspect: over its 30 samples the drawn threshold shifts of the two input devices (0.71 and 0.67 mV of sigma, about 0.80 mV expected at 24 um2) correlate at 0.34, so the pair's shift has 0.79 mV of sigma against 1.11 mV in comparator_offset (read from the CI run's mismatch decks with an operating-point run of each, 2026-12-26). The cause was not traced, so the SNR above is optimistic and stands in signoff/pending; with either sigma the 10,000 columns' offsets stay inside the smallest margin at tt (5.6 mV) except beyond about five sigma.

``make model-records`` runs the model over 100,000 fixed-seed random vectors, with popcounts drawn evenly over 0 to 16 and parameters from its own block runs at tt, and writes the transfer curve and the code histogram to build/model_records (about 2 minutes). In its run of 2026-12-25 every one of the 100,000 codes equalled its popcount, so the mean code at each n is n with no spread, and the histogram holds 5,812 to 6,123 conversions at each code from 0 to 16. At tt the model's terms leave at least 0.46 LSB of margin, and that run drew no offset, so only the offset drawn for the SNR above moves a code.

Error budget
~~~~~~~~~~~~

The smallest margin on the lines already holds every systematic term of the line at the decision closest to its threshold (the RRST and switch residue, droop, coupling, VREF, the offset unit's placement), so at each corner the random terms of the comparator are set against it. A column misses a code by one count when its offset, with the decision's noise and kT/C, is larger than the margin of a decision near a trip point and of the sign that tips it. With the offset sigma, the noise and kT/C added as sigmas, the expected share of columns that miss is at most 2 Q(margin / sigma), counting both signs.

.. list-table:: Error budget at the decision closest to its threshold (CI run of 2026-12-26 at commit 5ef6d21 unless named; extracted array for the lines, schematic for the comparator)
   :header-rows: 1

   * - Term
     - tt
     - ss_cold
     - ff_hot
   * - LSB, from the step of the lines (conversion_500k)
     - 12.04 mV
     - 12.29 mV
     - 11.75 mV
   * - smallest margin over the conversion and memory benches (bench)
     - 0.463 LSB, 5.57 mV (memory)
     - 0.458 LSB, 5.63 mV (memory)
     - 0.421 LSB, 4.94 mV (conversion_500k)
   * - systematic terms of the lines, 0.5 LSB less that margin
     - 0.037 LSB
     - 0.042 LSB
     - 0.079 LSB
   * - comparator offset, sigma of 30 fixed-seed samples (comparator_offset)
     - 1.07 mV
     - 1.05 mV (make mismatch's run, doc/comparator.rst)
     - 1.16 mV
   * - comparator noise, rms (estimate from .noise, comparator_noise, doc/comparator.rst)
     - 0.21 mV
     - 0.20 mV
     - 0.26 mV
   * - kT/C of the two lines, rms (sqrt(2kT/C), computed)
     - 0.16 mV
     - 0.15 mV
     - 0.17 mV
   * - random terms together, sigma
     - 1.10 mV, 0.091 LSB
     - 1.08 mV, 0.088 LSB
     - 1.20 mV, 0.103 LSB
   * - total: systematic terms and three sigma of the random ones (limit 0.5 LSB)
     - 0.311 LSB
     - 0.305 LSB
     - 0.387 LSB
   * - expected share of columns off by one count, 2 Q(margin / sigma)
     - 4 in 10 million
     - 2 in 10 million
     - 4 in 100,000
   * - measured in make mismatch (2026-12-26)
     - 0 of 30 memory samples read a row wrong
     - not run
     - 0 of 15 memory samples read a row wrong

The other systematic terms, each already inside the margin, at their worst corner in the same run:

.. list-table::
   :header-rows: 1

   * - Term
     - LSB
     - Source
   * - VREF not recovered, mean of V(VREF) - VREF over the integration window
     - 0.0042 (1 MS/s, tt)
     - conversion benches under the reference model (project rows, 0.03 LSB)
   * - droop of CL alone, share to the last decision, ff_hot
     - 0.141
     - droop (limit 0.5 LSB)
   * - droop of CL against RL, ff_hot
     - 0.011
     - droop (project row, 0.03 LSB)
   * - kickback: spread of the trip point over D = 0, 16 and 31, and its mean
     - 0.0059 and -0.0012 (spread at ss_cold, mean at fs_hot)
     - comparator_line at ss_cold and fs_hot (project rows, 0.05 LSB each)
   * - switching nets coupled to CL less RL, worst sum times swing, ff_hot
     - 0.0179
     - array_caps (project row, 0.07 LSB)
   * - a bitcell plate's coupling to the other plates, ff_hot
     - 0.0036
     - array_caps (project row, 0.03 LSB)


Corners where the ranges cross
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make crossings`` runs each block's shortest bench once, outside CI, at three corners where the specification's ranges cross (tools/crossing_corners.toml): ff_hot_low (fast, 70 C, 1.08 V, where the reset switch's PMOS is off by only 0.11 V), ff_hot_wcs (fast transistors at 1.32 V and 70 C with the passives at their wcs corner) and ss_cold_bcs (slow transistors at 1.08 V and 0 C with the passives at bcs). The figures come from the run of 2026-12-25 (``signoff sim build/crossings/column.toml comparator_timing droop memory conversion_500k --corner ff_hot_low,ff_hot_wcs,ss_cold_bcs``, 58 CPU-minutes), on the extracted array, with the comparator's first sizes (input pair 4/1.5 um) and VREF through a flat 10 ohm; it has not been run with the present comparator and reference. No case stopped working or missed a row's limit, so none is kept as a row or listed.

.. list-table:: Crossings of the ranges, extracted array
   :header-rows: 1

   * - Figure
     - ff_hot_low
     - ff_hot_wcs
     - ss_cold_bcs
   * - conversion_500k code error, 28 conversions
     - 0 LSB
     - 0 LSB
     - 0 LSB
   * - smallest decision margin (level)
     - 0.455 LSB (8)
     - 0.415 LSB (8)
     - 0.466 LSB (3)
   * - worst V(VREF) - VREF at a CMPCLK rise
     - 1.0e-5 LSB
     - 6.1e-6 LSB
     - 9.0e-6 LSB
   * - power at 500 kS/s, column and pins
     - 0.80 uW
     - 1.33 uW
     - 0.49 uW
   * - memory read errors, 16 rows (smallest margin)
     - 0 (0.469 LSB)
     - 0 (0.463 LSB)
     - 0 (0.466 LSB)
   * - droop of CL alone, share to last decision
     - 0.066 LSB
     - 0.053 LSB
     - 0.061 LSB
   * - droop of CL against RL
     - 0.011 LSB
     - 0.0047 LSB
     - 0.0015 LSB
   * - comparator decision errors at 4 and 8 MHz
     - 0 and 0
     - 0 and 0
     - 0 and 0
   * - comparator integration and decision time
     - 8.0 ns, 10.0 ns
     - 9.7 ns, 11.9 ns
     - 13.1 ns, 15.4 ns
   * - integration over the plate time constant
     - 171
     - 165
     - 149

Mismatch
~~~~~~~~

``make mismatch`` runs, outside CI and on the extracted array, the 500 kS/s sweep with 10 fixed-seed mismatch samples at tt, ss_cold and ff_hot (bench mismatch_500k), the memory read with 30 samples at tt and ff_hot (mismatch_memory) and comparator_offset with 30 samples at ss_cold. The two whole-column decks are conversion_500k and memory with short steps around the regeneration: a breakpoint every 50 ps over 20 ns, from 16, 36 and 52 ns after CMPCLK rises at ff_hot, tt and ss_cold (bench/regeneration_window.inc), which hold the latch's parting for inputs from about 1 mV down to a few tens of microvolts. They fall only on the trials whose residue is half an LSB, D = n or n + 1, the only ones that can come within millivolts of a trip point; tools/make_cases.tcl lists them for each case in tests/cases/conversion_500k/regeneration.inc and tests/cases/memory/regeneration.inc, one pulse train of 100 pulses a trial. Each sample draws its own mismatch in the order of the deck's devices, so sample k of one bench is not sample k of another.

The runs of 2026-12-26 below were made with the present comparator, deck and windows: the memory read at tt at commit 81d0b21 (``signoff sim signoff/column.toml mismatch_memory --corner tt --samples 30 -j 8``, 405 CPU-minutes), and at ff_hot in a copy of commit 99ddfbf holding the comparator and the window placement, whose comparator netlist differs from the committed one in comments only and whose windows fell on both the D = 2 and the D = 1 trial of every conversion, a superset of the present ones. Not all of make mismatch was run: it takes about 14 minutes of one core a memory sample and more a sweep sample, and the runs that were not made stand in signoff/pending.

.. list-table:: Mismatch samples, extracted array, runs of 2026-12-26
   :header-rows: 1

   * - Bench and corner
     - Samples run
     - Rows read wrong or code error
     - Smallest margin on the lines
     - Undecided evaluations
   * - mismatch_memory, ff_hot
     - 15 of 30 (samples 1 to 15)
     - 0 rows in each
     - 0.445 to 0.474 LSB
     - 0 in each
   * - mismatch_memory, tt
     - 30 of 30
     - 0 rows in each
     - 0.445 to 0.473 LSB
     - 0 in each
   * - mismatch_500k, tt, ss_cold, ff_hot
     - not run
     -
     -
     -
   * - comparator_offset, ss_cold
     - 30 of 30
     - sigma 1.05 mV, largest +2.36 mV (sample 26)
     -
     - 0 in each

The ss_cold offset run used the deck of that day with its 11 decisions and without the short steps; the tt and ff_hot offsets are in the error budget above. A mismatch sample of memory at ff_hot took 12.7 to 16.4 minutes beside other runs (about 90,000 time points), against about 7 minutes and 33,000 points for the nominal deck, so the windows about double the run.

An earlier column with an input pair of 4/1.5 um read twelve of its sixteen rows wrong in the memory deck's sample 29 at tt: its pair's threshold shift was +7.21 mV (3.2 sigma of that pair), and its latch stood balanced through those twelve evaluations, which the undecided count now catches (doc/failures.rst).

CI time
~~~~~~~

Each whole-column bench gives ``.tran`` its maximum step (10 ns; 40 ns at 50 kS/s, where 72 of every 80 cycles are idle) and solves under gear at ``reltol=1e-3`` with KLU, for the reasons in doc/failures.rst. conversion_500k and conversion_1m simulate every level once from fixed-seed patterns, conversion_500k with the all-ones and history cases too. Only the benches with a power row (conversion_500k, conversion_50k) carry the kit buffers on the X and write pins. tools/bench_times.tcl prints the time of every run at the end of ``make signoff``.

In the CI run of 2026-12-26 at commit 5ef6d21 (``.ci/run`` on a clean clone, 65 minutes on 8 cores, SIGNOFF PASS for the drawn array and for the column) the runs added up to 370.6 CPU-minutes, against a budget of 160: conversion_500k 86.5 at its five corners, conversion_50k 50.7, conversion_1m 36.8, memory 35.9, model 27.1, comparator_offset 71.0 at tt and ff_hot, comparator_line 39.5, droop and its fault 13.8, and the rest 9.3. The reference model's ring near 40 MHz about doubles the time points of every whole-column run (doc/failures.rst), and the short steps of the offset and line bisections take about half of those benches' time (doc/comparator.rst). A machine of two cores would need at least 185 minutes, over CI's 120, so ci_time stands in signoff/pending.

conversion_500k contains the groups below, 28 conversions. conversion_1m contains fifteen_weights and the all_inputs case of n = 16, 17 conversions:

.. list-table::
   :header-rows: 1

   * - Group
     - Weights
     - Inputs
     - Conversions
   * - fifteen_weights
     - all ones but one row
     - random, giving n = 0 to 15 once each
     - 16
   * - all_inputs
     - 16, 0, 1, 2, 3 and 8 rows weighted
     - all ones
     - 6
   * - history_w0_rows, after_history
     - one row
     - all ones but the weighted row four times (n = 0), then all ones (the all_inputs case of n = 1), then n = 0 and n = 1 again
     - 6

Level 16 is reached only with all weights at 1, so it comes from one weight pattern. At 50 kS/s all rows are written to 0 first, one row is written to 1 in each idle stretch and X is all ones, so the 17 conversions are n = 0 to 16 in turn. The memory bench writes a weight word and reads it back through 16 one-hot conversions.
