Design review
=============

The plan was reviewed before design work by working concrete cases through it. Each row gives the failing case that was shown, its severity, the fix taken into the design, and the bench or run that covers it. A second reading of the plan added the cases under "Second reading". Results are from the schematic and name their run in doc/datasheet.rst. Where a run has not been made yet, the row says so and the item stands in signoff/pending.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Comparator kickback of 8 to 11 fC landed on the floating line alone while the other input sat on a driven VREF, so CL moved by 2 to 3 LSB and n = 8 read as 6.
     - serious
     - The comparator's INP sits on a replica line RL of 47 replica units and a half unit, reset by an identical switch on the same edge, so kickback and reset injection are common mode.
     - comparator_offset (mean and each sample's offset); conversion_500k at every corner; droop prints CL alone and CL against RL.
   * - R2
     - A W = 0 plate behind a transmission-gate read port floated, leaked at ff_hot and after about 25 conversions sat near 0.1 V, so n = 0 read as 1 to 3.
     - serious
     - Read port of a PMOS from ROW gated by QB and an NMOS from the plate to ground gated by RRST. Plates idle at ground and are driven whenever the line floats.
     - conversion_500k holds six conversions with X = 1 on every W = 0 row, then n = 1 and n = 0; droop repeats that history before its last two windows.
   * - R3
     - Long channels raise leakage in this PDK (NMOS threshold 0.50 V at 0.13 um, 0.20 V at 10 um) and raised the reset switch's injection to 0.2 to 0.7 LSB.
     - serious
     - Every switch that holds charge is at minimum length. The reset switch's injection is cancelled by its copy on RL.
     - bench leakage, off-current against length per device kind, recorded in doc/failures.rst.
   * - R4
     - A minimum-length reset switch leaks sub-pA, so the planted droop fault of the first plan could not move droop.
     - serious
     - The planted droop fault returns the reset switch's NMOS gate to VREF instead of ground when off.
     - [[fault]] with fails = "spec:droop" once droop is met at ff_hot (signoff/pending until then).
   * - R5
     - At ff_hot the one-hot read of n = 1 is decided at +0.5 LSB in the last cycle, where the systematic terms summed to 0.5 LSB.
     - moderate
     - Systematic terms are budgeted within 0.3 LSB at every corner.
     - memory at all five corners.
   * - R6
     - Two units in series for the offset cell left a node with no DC path, and its parasitic made the half unit 0.46 to 0.48.
     - moderate
     - One cap_cmim of 1.26 um square (0.502 of a unit).
     - The whole-column benches start from their operating point with no shunt option. Both lines take an initial condition there (ground), because the logic's outputs are low at that point and the lines float until the first reset.
   * - R7
     - The 50 kS/s bench simulates ten times the time of the 500 kS/s one and CI was unbudgeted.
     - moderate
     - conversion_50k runs one conversion a level.
     - The duration of .ci/run is printed on its last line. .ci/run took 53 minutes on 8 cores, over the aim (signoff/pending, row ci_time).
   * - R8
     - 35 fF of comparator input gives about 3.6 mV of offset sigma against a 3 mV target.
     - moderate
     - The plan's 50 fF was not needed. 4/1.5 um input devices (6 um2 each) in weak inversion give 11 fF of input capacitance and 2.12 mV of sigma, so Ceff is about 276 fF and the LSB 14 mV (doc/comparator.rst).
     - comparator_offset over 30 samples, and the project row comparator_offset_budget (3 mV).
   * - R9
     - Comparator and drivers come to about 1 pJ a conversion, not 0.55 pJ.
     - moderate
     - Power budget of 0.6 uW at 500 kS/s and 0.07 uW at 50 kS/s.
     - power_500k and power_50k.
   * - C1
     - The first fix put RL on INN, which with DEC high for V(INP) > V(INN) gave code 31 for n = 5.
     - serious
     - INP is RL and INN is CL. DEC is high when CL is below RL, and a trial bit is kept when DEC is high.
     - comparator_offset applies CL 2 LSB above RL, which must give DEC low (polarity_ok).
   * - C2
     - RL matched CL only at DC. At ss_cold the DAC plates recover in 0.25 to 0.4 ns while a fast first stage decides in 0.1 to 0.3 ns, so n = 15 read as 16.
     - serious
     - The first stage integrates for at least ten plate time constants, VREF is decoupled with 1.2 pF of cap_cmim in the column, and each replica plate reaches ground through a copy of the bitcell's ground NMOS.
     - comparator_timing gives an integration time of 16.6 ns at ss_cold, 12.3 ns at sf_cold and 7.1 ns at ff_hot, against a DAC plate time constant of about 0.1 ns at ss_cold (99.5 % of VREF 1.24 ns after SEL). The mean offset on the real line at D = 0, 16 and 31 is not run yet and stands in signoff/pending.
   * - C3
     - When RRST falls, each W = 0 plate of a row with X = 1 keeps the charge of its NMOS, which at share lifts CL by about 0.02 LSB a row.
     - serious against the budget
     - The NMOS stays at minimum width and RRST falls over 5.6 to 6.4 ns. The term is budgeted at 0.1 LSB. The schematic leaves -8.4 mV on such a plate at tt and -10 mV at ss_cold, which is 0.17 to 0.2 LSB for 15 rows (doc/failures.rst).
     - conversion_500k and conversion_50k include X all ones with n = 0 to 3.
   * - C4
     - A schematic RL outside the drawn block would miss the 1.5 to 5 % of CL's capacitance that comes from its strip and dummies.
     - moderate
     - RL is a second column of units in the same drawn block, with its own dummies under a matching strip.
     - The array's configuration will print C(CL) and C(RL). The array is not drawn yet (signoff/pending).

Second reading
--------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The code-error rows allow one count and the offset row allows 5 mV, so DAC units 6 % heavy (an error of 1 at n = 15) and a 3-sigma offset of 0.75 LSB together give an error of 2, and every row still passes.
     - serious
     - Two rows of the project's own configuration: code error 0 at every corner without mismatch for all 17 levels at 500 kS/s, and comparator offset sigma at most 3 mV.
     - code_exact_500k and comparator_offset_budget in signoff/column.toml.
   * - S2
     - The conversion and droop benches include the hand-written cap_array.spice, so the binding rows that name the extracted array would pass on the schematic. 0.35 fF from each DAC cell's SEL wiring to CL makes the units 11 % heavy and n = 16 read as 14 in the drawn column.
     - serious
     - conversion_500k, conversion_50k and droop must run on the extracted cap_array once it is drawn. Until then their extracted-array rows stay open.
     - signoff/pending, row extracted_array.
   * - S3
     - With X all ones and n = 8, ROW could rise while RRST was still falling, so the jump of CL was trapped on W = 0 plates whose NMOS had not turned off. The error scales with n (16 - n), and the all-ones cases stopped at n = 3.
     - moderate
     - The row driver breaks before it makes. Its TG enable comes from RRST through an inverter with a low trip point, so ROW rises only once RRST is near ground.
     - conversion_500k includes X all ones with n = 8.

Review of the first column and of the drawn array
-------------------------------------------------

The landed column was read as a design review (netlists, benches, measurements, the sign-off configuration and the waveforms of conversion_500k at tt), and the plan was read again as changed for the drawn array. Figures in the last column come from the extracted array unless they say otherwise, and name their run.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The array's netlist could not pass LVS. The offset cell held nine MOS in one slot, and cap_array held three ideal wire capacitors.
     - serious
     - The offset cell is a unit of 0.46 behind a copy of the bitcell's read port with its PMOS gate on VSS, driven by a seventeenth row_driver with X tied high. cap_array.spice holds exactly what layout/cap_array.py draws, with two dummies at each end of each column, and the wire loads are gone with the extracted array.
     - signoff/cap_array.toml: DRC clean and LVS matched (SIGNOFF PASS), and the fault dac_top_plate fails its LVS.
   * - L2
     - Switching wires coupled onto the floating line, 0.35 fF a DAC cell, and a sum over 51 nets could reach 0.3 LSB.
     - serious
     - Metal5 plates cover the lower metals, switching wires cross the gaps only at right angles, and a VSS Metal5 shield lies in every gap. The shield came from the first extraction, where neighbouring row plates coupled 0.71 fF and turned n = 8 into 9 (doc/failures.rst).
     - array_caps: coupling_sum_lsb 0.016 LSB at ff_hot against 0.07 (0.0179 with the unit charge taken from the extracted unit, case M8), row_plate_coupling_lsb 0.0036 LSB against 0.03, both project rows of signoff/cap_array.toml.
   * - L3
     - RRST leaves 0.2 LSB on undriven W = 0 plates, twice its first budget line.
     - serious against the budget
     - The extracted rows also couple 0.087 fF from ROW to their own plate, of the other sign. The offset unit was sized on the extracted array (0.46 of a unit) so that the thresholds of random weights and of X all ones sit about equally either side of their ideal places.
     - conversion_500k at every corner holds X all ones with n = 0 to 3 and 8. Its smallest margin is a project row, decision_margin_500k, at least 0.4 LSB.
   * - L4
     - VREF had not recovered when the comparator decided: the MSB trial was 0.10 LSB low at tt through 100 ohm.
     - serious
     - The datasheet states a reference output impedance of at most 10 ohm, and every bench drives VREF through 10 ohm into the column's 1.2 pF.
     - The conversion benches print vref_term_lsb, the worst V(VREF) - VREF at a CMPCLK rise, held by vref_recovery_500k and vref_recovery_1m within 0.03 LSB.
   * - L5
     - Power was under-counted, because ideal bridges drove the logic pins and the X inputs.
     - serious against the row
     - Kit buffers (sg13g2_buf_2 on COMPUTE, sg13g2_buf_1 elsewhere) on their own supplies drive RESET, COMPUTE, SEL4 to SEL0, CMPCLK, WWL0 to WWL15, WDATA and the sixteen X inputs, and power_uw adds both supplies' charge at VDD. The write pins were unbuffered for two CI runs while a wrong count at 50 kS/s was taken for theirs; it was the simulator's (doc/failures.rst, bitcells flipped in one time step).
     - power_500k and power_50k, which print the column's and the pins' shares.
   * - L6
     - polarity_ok gated nothing, comparator_timing was not in the configuration, and the planned check on the line could find no trip point at D = 0 or 31.
     - serious
     - Project rows on polarity_ok (each of 30 samples), on decision errors at 4 and 8 MHz and on integration time at every corner, and comparator_line on the extracted array, where the DAC steps to D = 0, 16 and 31 while a bisection moves a bench cap_cmim on CL against an identical one on RL held still, and the trip point is read as the input across the comparator. tests/logic/cosim_check.cir is deleted.
     - comparator_polarity, comparator_decisions_4m and _8m, comparator_integration and comparator_line_spread in signoff/column.toml.
   * - L7
     - CI needed about 360 CPU-minutes, more than a machine of two cores can give in 120 minutes.
     - serious
     - Every cosimulated deck caps its step at 10 ns, reltol is 1e-3 in the conversion benches (the smallest margin moved by 0.0002 LSB), the 500 kS/s and 1 MS/s benches hold 28 conversions, and the offset is a bisection of 11 decisions after one polarity step.
     - The time of each run, which tools/bench_times.tcl prints at the end of CI, and ci_time in signoff/pending while the total is over the budget (then 180 CPU-minutes, now 160).
   * - L8
     - Smaller faults: the droop window and case, exact codes only at 500 kS/s, the offset unit's ratio, the memory read with mismatch, the latch started by ``.ic``, three dummies a column.
     - moderate
     - The droop window runs from share to the last decision's clock with the high line at n = 0 and D = 16, and droop_lsb is CL alone. code_exact_50k holds the 50 kS/s codes. array_caps prints the offset unit's ratio. make mismatch reads the memory with every offset sample. The comparator takes RESET and clears its SR latch while it is high, so no bench sets the latch, and the whole-column benches start from a unique operating point (a ramp of their supplies, tried first, stopped some corners with a timestep too small; doc/failures.rst). Two dummies stand at each end.
     - droop and droop_against_replica at ff_hot, code_exact_50k, offset_ratio in signoff/cap_array.toml, make mismatch (outside CI).

Review of the signed-off column
-------------------------------

The column as signed off at commit 79e4319 was read again (netlists, benches, waveforms), mismatch samples were rerun with finer steps, comparator_offset was run at ss_cold and ff_hot, and the README was followed as a new user would (cases M1 to M9). The plan as changed for those cases was then read again (cases P1 to P5). The case L4 above was wrong: 100 ohm with 1.2 pF is a time constant of 120 ps, and the 0.10 LSB seen on the MSB trial was the idle-row term, -0.0066 LSB for each of 15 rows; VREF had recovered.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - In the memory deck's mismatch sample 29 at tt the latch sat at its balance point (out_p 0.418 V, out_n 0.431 V) through 12 evaluations, drawing about 7 uA, and DEC kept its previous value. The latch's 2 fC nodes are under chgtol, so step control does not see them, and gear with steps of nanoseconds damps the regeneration.
     - serious
     - Every deciding bench prints the evaluations in which neither latch output crossed VDD/2 before CMPCLK fell, and a measurement that finds one fails. Short steps are forced around the regeneration in the bisections of comparator_offset and comparator_line and in make mismatch.
     - Rows conversion_500k_undecided, conversion_50k_undecided, conversion_1m_undecided, memory_undecided, droop_undecided, model_undecided and those of the comparator benches, each at most 0. Sample 29 rerun with breakpoints every 50 ps around each regeneration: the latch parts 13.0 ns after CMPCLK rises and still decides low, at about 7.8 s of run time a window (doc/failures.rst).
   * - M2
     - comparator_offset gave 2.12, 2.12 and 2.71 mV of sigma at tt, ss_cold and ff_hot, while the smallest margin at ff_hot was 0.42 LSB (5.3 mV), so about one column in twenty would miss a code there.
     - serious
     - The input pair at 8/3 um (24 um2, four times its area), the latch's input PMOS at 4/0.25 um and its NMOS pair at 2/0.5 um (1 um2 each); the latch's PMOS pair stays at 0.5/0.5 um, because at 1 um2 it raised the NMOS pair's share fivefold at ff_hot (doc/failures.rst).
     - comparator_offset, 30 fixed-seed samples each (schematic, 2026-12-26): sigma 1.07 mV at tt, 1.05 mV at ss_cold and 1.16 mV at ff_hot; comparator_offset_budget at most 1.5 mV at tt and ff_hot, ss_cold in make mismatch. The comparator now takes 118 fJ a decision at tt, over its 0.4 pJ budget for five (doc/comparator.rst).
   * - M3
     - A flat 10 ohm source onto the column's 1.2 pF holds VREF better than a real reference above its bandwidth, so the VREF rows could not fail (worst term 1e-7 LSB).
     - serious
     - Every bench models the reference (bench/reference.inc) as a buffer of 10 ohm and 160 nH (10 MHz), into 100 pF of cap_cmim at the pin through 5 ohm of routing, which the datasheet asks the integrator to place. The VREF term is the mean of V(VREF) - VREF from each CMPCLK rise to the decision.
     - vref_recovery_500k and vref_recovery_1m, 0.03 LSB: worst 0.0011 LSB at 500 kS/s and 0.0042 LSB at 1 MS/s, both at tt (CI run of 2026-12-26 at commit 5ef6d21). The reference's ring about doubles the time points of every whole-column run (doc/failures.rst).
   * - M4
     - layout_rules_row stood in signoff/pending as a tool item although signoff judges a command bench with no_corners, and the test rules-array-1 judged the product in its place.
     - moderate
     - The command bench layout_rules runs layout/rules.py on the drawn array, with rows on LU.b violations, the worst distance to a tie and wide-line violations. The pending row and the test are gone.
     - layout_lu_b, layout_lu_b_distance and layout_wide_lines in signoff/column.toml.
   * - M5
     - With Activ deleted from the GDS, layout/rules.py reported no violation and a worst distance of 0.
     - serious
     - The script fails when a layer that it reads is absent (unless named as absent), when the cell has no N+ area or when it has no substrate tie.
     - tests/layout/rules.test, one case for each.
   * - M6
     - meas/margin.tcl refused only a zero slope, so CL and RL swapped gave the same margin.
     - moderate
     - A negative slope is refused.
     - tests/meas/margin.test, a swapped-line case.
   * - M7
     - dot_product_snr scored the residue, an analog value the column never outputs, while every code equalled n, and the model's offset was the nominal 0.015 mV.
     - moderate
     - The model bench scores the codes of 10,000 fixed-seed vectors, each on a simulated column whose offset is drawn from the sigma that the bench measures in its own fixed-seed mismatch run, with the noise estimate. The line's SNR before quantization is printed beside it as line_snr_db.
     - dot_product_snr on the codes: at least 40.0 dB, no code of the 10,000 wrong, with line_snr_db 26.8 dB beside it and an offset sigma of 0.82 mV from the model's own 30 samples, whose draws are suspect (model_offset_draw in signoff/pending; bench model, CI run of 2026-12-26 at commit 5ef6d21); tests/model/model.test holds the scores.
   * - M8
     - The documents tied the read-back miss of memory sample 29 to comparator_offset's sample 29 and gave it the wrong sign; VREF's charge was said to be valued at VREF; array_caps typed the unit charge (3.86 fC) into its coupling sum; the README's times did not hold.
     - moderate
     - The memory deck draws its own mismatch: a pair shift of +7.21 mV (3.2 sigma), decided low at D = 1 (doc/failures.rst). VREF's charge is valued at VDD in the text as in the bench. array_caps takes the unit charge from the extracted unit at the corner. The README gives the times of the last CI run.
     - array_caps at ff_hot: coupling sum 0.0179 LSB against 0.0162 with the typed charge (tests/meas/array_caps.test holds the worst-plate pick in both orders).
   * - M9
     - CI took 214.6 CPU-minutes loaded and 191.2 quiet, over a budget that two cores must meet within 120 minutes.
     - serious
     - conversion_1m simulates the 17 levels once, the kit buffers on the bench-driven X and write pins stay only in the benches with a power row (bench/pin_buffers.inc), and the model's 50 kS/s run drives its pins the same way.
     - The CI run of 2026-12-26 at commit 5ef6d21 added up to 370.6 CPU-minutes, over the 160: the reference model (case M3) about doubled the whole-column runs and the short steps (case M1) the bisections, which together outweigh the cuts; ci_time stands in signoff/pending with its figures.
   * - P1
     - At ff_hot the pair's own threshold shift gave 2.19 mV of the 2.71, so about 1.6 mV comes from the latch, and a pair of four times the area alone would give about 1.9 mV.
     - serious
     - The pair and the latch are resized together, to a sigma of at most 1.5 mV at every corner.
     - comparator_offset prints each sample's threshold shifts of the input pair and of the latch's pairs beside its offset (doc/comparator.rst).
   * - P2
     - A lower chgtol cannot cure the frozen latch, and 20 ps steps through every evaluation would cost about thirty times the run.
     - serious
     - Short steps only in a window around the regeneration, in the bisections and the mismatch runs, placed at each corner from the latest parting that the bisections print and, in the mismatch decks, from the latch's parting against its input in the column's runs (comparator_timing's decisions came too early for the column's lines, doc/failures.rst). The nominal conversion benches keep their steps under the margin row and the undecided count.
     - The window's cost, measured on sample 29 above and on comparator_offset (doc/comparator.rst).
   * - P3
     - 10 ohm and 160 nH with the column's 1.2 pF alone rings near 360 MHz and leaves about 5 mV at the 8 MHz decision, and needs steps of 0.1 ns.
     - serious
     - 100 pF at the pin (a dip under 0.5 mV, a ring near 40 MHz), and the row on the mean of V(VREF) - VREF over the integration window, which is what the comparator sees.
     - vref_recovery_500k and vref_recovery_1m under bench/reference.inc.
   * - P4
     - 150 CPU-minutes could not be met with the levers named (166).
     - serious
     - A budget of 160 CPU-minutes with a budget for each bench.
     - The time of each run, printed by tools/bench_times.tcl at the end of CI; ci_time in signoff/pending while the total is over.
   * - P5
     - Four times the input capacitance raises the kickback to about 5 LSB of common mode on each line, and a capacitance mismatch d between CL and RL turns it into 5d LSB between them, which the spread over D does not see.
     - moderate
     - A row on comparator_line's mean trip point beside its spread; the drawn lines match within 0.1 %.
     - comparator_line_trip_mean, within 0.05 LSB at ss_cold and fs_hot: -0.0001 and -0.0012 LSB beside spreads of 0.0059 and 0.0006 LSB (extracted array, CI run of 2026-12-26 at commit 5ef6d21, with the short steps; the same without them).
