Design failures
===============

Each entry is a failure met while the column was designed, with its cause and its fix. Figures are from the schematic and name the run that made them.

Row driver made before it broke
-------------------------------

The first row driver pulled RRST down through a 0.15/4 um NMOS and took its TG enable from an ordinary inverter. In a check of one row driver with a W = 1 and a W = 0 bitcell (``signoff sim``, tt and ss_cold), RRST fell from 90 % to 10 % in 1.3 ns and the enable crossed half the supply before RRST reached 0.1 V, so ROW began to rise while the W = 0 plate's NMOS still conducted.

Cause: a fast RRST edge and a symmetric enable inverter.

Fix: RRST is now the output of a NAND of X and COMPUTE whose pull-down is two 0.15/5 um NMOS in series, which gives a fall of 5.6 ns at tt, 6.1 ns at ss_cold and 6.4 ns at ff_hot. The enable inverter has a 0.15/1 um PMOS against a 1 um wide NMOS, so its trip point is low and it rises slowly, and ROW starts to rise 1.9 ns (tt) after RRST has passed half the supply.

Charge left on undriven W = 0 plates
------------------------------------

In the same check the W = 0 plate of a row with X = 1 sat at -8.4 mV at tt, -10.0 mV at ss_cold and -8.8 mV at ff_hot after RRST had fallen. At share the plate returns to ground and lifts CL by that voltage over VREF, in LSB. With 15 such rows (X all ones, n = 1) that is 0.17 LSB at tt and 0.20 LSB at ss_cold, against the 0.1 LSB of its budget line.

Cause: the charge of the read NMOS's overlap capacitance and channel, which a slower RRST edge reduces only in part. The NMOS is already at minimum size.

Fix: none yet. The term is systematic and of one sign, and it leaves the thresholds 0.3 LSB or more from a wrong code. The all-ones conversions with n = 0 to 3 in conversion_500k and conversion_50k cover it.

A measure in the deck ran the analysis twice
--------------------------------------------

The first conversion deck had ``.meas`` lines and a ``run`` in its ``.control`` block. In batch mode ngspice then runs the analysis once for the ``.meas`` lines and again for ``run``. The second run found the Icarus simulation already used ("This VVP simulation has already run and can not be reused") and ran with no logic.

Fix: every measure sits in the ``.control`` block after ``run``, with its time limits passed in by ``.csparam``.

Operating point of the whole column
-----------------------------------

At the operating point every output of the logic is low, because d_cosim delays its first events. RESET is then low and both lines float, so the operating point failed and ngspice fell back to a transient one. With ``uic`` the benches ran, but they then no longer started from an operating point, which the offset cell's DC path must be shown by.

Fix: the benches set an initial condition on both lines and start from their operating point, which then converges with no shunt option. The condition was first VREF; it is now ground (``.ic v(xcolumn.cl)=0 v(xcolumn.rl)=0`` in bench/conversion.inc), because the lines float until the first reset whatever their start.

Looser tolerance stopped the droop bench
----------------------------------------

With ``reltol=1e-3`` the droop bench stopped at 9.9 us with "timestep too small" on node vdd at tt. The droop bench keeps ``method=gear reltol=1e-4``. The conversion and memory benches, which now raise their supplies from zero and give ``.tran`` its maximum step, run at ``reltol=1e-3``: in four conversions at tt, before the array was drawn, that halved the run time (165 s to 90 s) and moved the smallest margin by 0.0002 LSB (0.39765 LSB against 0.39750 LSB at 1e-4) and the power by 0.3 % (0.50549 uW against 0.50697 uW). In the same four conversions the maximum step of 10 ns had taken 165 s against 190 s without it, with the same codes and a power of 0.50697 uW against 0.50653 uW.

Rejected steps reached back past the logic
------------------------------------------

With ``xtrtol=7``, which kept ngspice's default truncation tolerance although the XSPICE bridges were present, one whole sign-off run passed, but the next ones failed at random corners. conversion_50k stopped at 62.9 us at tt and at 241.8 us at ss_cold with "timestep too small ... cause unrecorded", conversion_500k at sf_cold and conversion_1m at ss_cold did the same, and conversion_500k at ff_hot and fs_hot printed "time reversal ... in Icarus Shim VPI". A 2 fF load on DEC or input bridges of 1 ns in place of 10 ps moved the failures, but did not remove them.

Cause: a step that ngspice rejects is taken again from an earlier time, but Icarus cannot go back once it has taken an event, which the time-reversal errors show. The stops with "cause unrecorded" are taken to have the same cause, which was not proven. ngspice cuts trtol to 1 where XSPICE devices are present so that fewer steps are rejected, and ``xtrtol=7`` undid that.

Fix: the whole-column benches keep ngspice's trtol of 1 with the bridges, at about a fifth more run time. A copy of the failing 50 kS/s deck stopped at 66 us then ran through at tt.

Stimulus times lost their 1 ns edges
------------------------------------

The first stimulus writer printed times with five significant digits, so beyond 100 us an edge of 1 ns vanished and ngspice warned of non-increasing PWL points. Times are now printed with ten digits.

Simulation time of the whole column
-----------------------------------

The column holds about 600 PSP transistors, and ngspice spent 90 % of its time loading the matrix (3.7 ms an iteration). The XSPICE bridges of the logic also cut the transient's truncation tolerance to 1. The fixes were an inverter between VREF and ground as each DAC cell's plate driver (four transistors in place of seven), a NAND in place of the row driver's input inverters and NOR (eleven in place of seventeen). ``xtrtol=7`` was tried and dropped (see above). KLU made no difference because loading, not solving, dominates.

Comparator input pair and tail
------------------------------

A PMOS input pair matched better, but at ss_cold it had only 0.33 V of gate drive at the top of the line's range and never decided. A 10 um long tail device made the common node jump at turn-on, and a diode-clamped tail took 46 to 56 ns to decide at ss_cold. A resistor alone as the tail, with the large input devices, cost 110 fJ a decision.

Cause: too little headroom for a PMOS pair at 1.08 V, and a tail that either limited too little charge or too much current.

Fix: an NMOS pair of 4/1.5 um, and a tail of an rhigh resistor (about 400 kOhm) into a 40 fF cap_cmim store that is emptied while CLK is low. The store bounds the charge of one evaluation, so the pair stays in weak inversion. comparator_timing gives 16.6 ns of integration and 19.2 ns to decide 1.2 mV at ss_cold, and 59 fJ a decision at tt.

The kit's matching figure of 3.9 mV um holds for one device, not for a pair, so 1.7 um2 of gate would have given about 4.2 mV of sigma. The input devices are 6 um2 each, and comparator_offset gives 2.12 mV over 30 samples.

Comparator output glitch
------------------------

With the SR latch's gates directly on the latch outputs, DEC glitched during regeneration and the trip point moved by about 2 mV with the previous decision. Two buffers with a strong PMOS now sit between the latch and the SR latch, so the SR latch sees one clean edge and both latch outputs see a load that does not depend on the held state. The ramp in the other direction has not been rerun since that change.

Whole-column run time
---------------------

With ngspice's trtol of 1, ``.ci/run`` took 53 minutes on 8 cores: 49 minutes for the rows of ``signoff run signoff/column.toml`` and 4 for the planted faults. conversion_500k takes about 23 minutes a corner and conversion_50k about 28, most of the latter in the 72 idle cycles of each conversion, where every edge of the bench clock restarts the time step. That is over the 30 minutes that CI aims at, and the run stands in signoff/pending.

Off-current against channel length
----------------------------------

Bench leakage (``make leakage``) holds a 0.15 um wide device of each kind off, with 0.75 V across it, at four lengths.

.. list-table:: Off-current in pA, schematic, bench leakage
   :header-rows: 1

   * - Device
     - Corner
     - 0.13 um
     - 0.3 um
     - 1 um
     - 10 um
   * - NMOS
     - ff_hot
     - 223
     - 1664
     - 3329
     - 1061
   * - NMOS
     - tt
     - 2.65
     - 16.6
     - 45.1
     - 26.0
   * - NMOS
     - ss_cold
     - 0.016
     - 0.114
     - 0.474
     - 0.543
   * - PMOS
     - ff_hot
     - 227
     - 132
     - 30.3
     - 3.29
   * - PMOS
     - tt
     - 1.13
     - 1.67
     - 0.336
     - 0.049
   * - PMOS
     - ss_cold
     - 0.0068
     - 0.026
     - 0.0079
     - 0.0035

An NMOS leaks up to 15 times more at 1 um than at 0.13 um, so every NMOS that holds charge on a line or a plate stays at 0.13 um. A longer PMOS leaks less, but the PMOS switches stay short too, because their injection grows with length and the replica copy only cancels what is common to both lines.

Layout rules met while drawing the array
----------------------------------------

The first drawing of cap_array failed the kit's DRC in five places. Every via pad of 0.2 by 0.29 um on Metal2 to Metal4 was under the minimum area of 0.144 um² (M2.d to M4.d), so the pads are now about 0.21 by 0.70 um, laid in whichever direction has no row line. The substrate tie of 0.3 um square was under the minimum active area (Act.d) and is now 0.3 by 0.45 um. Contacts and vias at wire ends lacked their 0.05 um end cap (M1.c1, V1.c1, V2.c1). Via pads on Metal3 sat 0.165 um from the next rail (M3.b), so the rail itself now serves as the pad.

Offset unit under a full-length plate
-------------------------------------

With the offset slot's Metal5 plate stretched like the others, the offset unit's extracted charge came to 0.64 of a unit at tt against its design value of 0.6, because the strip over the plate adds about the same fringe capacitance to the smaller MIM as to a full one. The offset slot's plate is now 2.59 um long, the MIM's enclosure, and the ratio is 0.618 at tt, 0.616 at ss_cold and 0.620 at ff_hot (array_caps, signoff/cap_array.toml).

Floating row plates coupled through the stretched plates
--------------------------------------------------------

The first whole-column run on the extracted array (conversion_500k at tt) read X all ones with n = 1, 2, 3 and 8 one count high, with a smallest decision margin of -0.21 LSB at n = 8, where the schematic had given +0.40 LSB. In the extracted netlist each bitcell's plate couples 0.71 fF to each neighbouring bitcell's plate across the 0.24 um gap of the stretched Metal5 plates, and 0.088 fF to its own ROW net. During compute the plate of a row with X = 1 and W = 0 floats while a neighbouring W = 1 plate rises to VREF, so it rises by about 54 mV and returns to ground at share, an error of about 0.07 LSB for each such neighbour.

Cause: the stretched plates shield the lower metals from the strip, but their gaps couple neighbouring plates, and a W = 0 plate is undriven during compute.

Fix: a Metal5 strip 0.2 um wide, tied to VSS, lies on every slot boundary of both columns, and the plates are 3.32 um long, at the wide-metal space from it. Neighbouring row plates now couple 0.015 fF, and array_caps prints the worst row plate's coupling to the other row plates and the offset plate over its own capacitance (row_plate_coupling_lsb, 0.0034 LSB at tt against 0.156 before). In the same run all 28 conversions of conversion_500k at tt came out exact, with a smallest margin of 0.31 LSB.

Offset unit centred on the extracted rows
-----------------------------------------

With the shields in, the thresholds of conversion_500k at tt sat 0.12 LSB (random weights) to 0.19 LSB (X all ones) above their ideal places, and the smallest margin was 0.31 LSB at X all ones with n = 0. The offset unit then weighed 0.611 of a unit extracted, chosen on the schematic to offset the RRST residue, which extraction turns round: each row plate also couples 0.087 fF to its own ROW, which rises while a W = 0 plate floats, and the larger extracted plate capacitance shrinks the residue.

Fix: the offset unit is a 1.19 um MIM, 0.45 of a unit on the schematic and 0.463 to 0.468 extracted (array_caps at tt, ss_cold and ff_hot). The next run of conversion_500k at tt was exact with a smallest margin of 0.46 LSB, again at X all ones with n = 0.

A skewed SR latch did not define its start
------------------------------------------

The comparator benches had set the SR latch with ``.ic v(xcmp.q)=0``. Without it, a latch skewed 4 to 1 came up from the operating point with q high at tt, q low at ss_cold, ff_hot and fs_hot, and at the metastable point at sf_cold, and the reverse skew failed at other corners. In the whole column at tt the operating point left q and q_b both at 0.58 V and DEC at 0.50 V until the first decision. The skew also stopped ngspice with "timestep too small" as DEC switched.

Cause: a static latch has three solutions at DC, and the operating point takes whichever the solver finds first.

Fix: the latch is symmetric again, no bench has an ``.ic`` on it, and every bench ramps its supplies from zero in 10 ns, so the operating point is unique and the latch settles to a rail during the ramp. In a short conversion run the latch stood at a rail 200 ns after the ramp at tt, sf_cold and ss_cold, and the first conversions after reset were right with margins of 0.47 LSB. The whole-column benches later went back to the operating point at full supply, with the latch cleared by RESET, because the ramp stopped some corners (below).

Decisions near the threshold with the default truncation tolerance
--------------------------------------------------------------------

With ngspice's default trtol of 7 the comparator benches judged decisions near the threshold poorly. One mismatch sample's offset moved by 0.5 mV with the maximum step, the nominal hysteresis read -0.7 to -1.1 mV, the trip point on the line read -0.076 LSB at tt, and one sample stopped with "timestep too small" on vref.

Fix: the comparator decks set ``trtol=1``. Sample 14 then gave -1.2089 mV at maximum steps of 5, 2 and 0.5 ns.

First decision at 8 MHz after power-up
--------------------------------------

In comparator_timing the first decision at 8 MHz came out wrong, because VREF was still settling behind its 10 ohm and the 1.2 pF of decoupling when the first reset opened. The first cycle now starts 200 ns after the supply ramp.

Trip point on the real lines read from the nudge
------------------------------------------------

comparator_line first read the trip point as the bench unit's nudge over VREF, searched within half an LSB. On the extracted array at ss_cold it stopped with "no trip point within half an lsb" at D = 16 and D = 31: every decision of the bisection came out the same way.

Cause: the bench's cap_cmim on CL, stepped down by D times VREF, was meant to return exactly the DAC's charge, but each drawn unit carries about 0.3 fF of fringe from its stretched plate and strip that a bare cap_cmim lacks, so at D = 16 and D = 31 the bench unit gave back less charge than the trial took by more than the half LSB of the search.

Fix: the bench measures the LSB as the step of V(RL) - V(CL) for one unit of nudge at D = 0, searches the nudge over two LSB either side, and reads the trip point as V(RL) - V(CL) just before CMPCLK rises, midway between the closest high and low decisions. At ss_cold the spread over D is then 0.0004 LSB and at fs_hot 0.0042 LSB (runs of 2026-12-25, extracted array).

Timestep collapse in five mismatch samples
------------------------------------------

In ``make mismatch`` (run of 2026-12-25, extracted array) five of 53 runs stopped with "Timestep too small": conversion_500k samples 3 and 5 at tt (at 6.4 ns, while the supplies were still rising, and at 57.3 us), samples 6 and 10 at ss_cold (44.5 us and 59.5 us) and memory sample 11 at tt (1.37 us). The log names no node ("cause unrecorded"); just before the failure of sample 3 the kit's rhigh model in the comparator's tail resistor warned that its voltage exceeded its vmax. Every other sample converted exactly.

Cause: the deck of sample 3, cut to 1 us and run again by hand with the same seed, failed at 6.4 ns again at ``reltol=1e-3`` and ran through at 1e-4, so the tolerance of the conversion benches plays a part; the ramp of the supplies and the bare VDD node were the other part (next entries).

Fix: at 1e-4 the conversion benches take about twice as long, which CI's time budget does not hold, so they stay at 1e-3. The benches now start from the operating point with 100 pF on VDD (below); the decks of samples 3 and 11, changed that way and cut short past their failure points, ran through. make mismatch has not been run again with the present benches, and the stopped samples stand in signoff/pending.

Rerun (2026-12-26, the present benches, VDD straight from its source): none of the 53 runs of make mismatch stopped (22 of the 500 kS/s sweep and 31 of the memory read, the nominal runs included), and every 500 kS/s run converted every level exactly. mismatch_timestep has left signoff/pending.

Read-back lost in three mismatch samples
----------------------------------------

In ``make mismatch`` (run of 2026-12-25, memory at tt with 30 fixed-seed samples, extracted array, write pins then still driven by ideal sources) 26 of the 29 samples that ran through read all 16 rows back, and sample 11 stopped with "Timestep too small". Sample 29 read all twelve stored ones as 0, sample 25 read four stored zeros as 1 and four stored ones as 2, and sample 30 read one stored one as 0. In each of them the smallest residue on the lines at any decision was still 0.45 to 0.46 LSB (margin_lsb), so the lines were right and the comparator decided against a residue of about half an LSB (5.9 mV at tt): in samples 25 and 30 for some rows only, where the row's own residue was a little smaller.

Cause: in sample 29 the comparator's own offset, together with a latch that the integrator froze (next entry). The memory deck draws its own mismatch in the order of its devices, and its comparator comes after about 700 others, so its sample 29 is not comparator_offset's sample 29, which an earlier version of this entry named. In the memory deck's sample 29 the input pair's threshold shift is +7.21 mV (xm_in_p +2.20 mV, xm_in_n -5.01 mV, printed from the deck's own draw), 3.2 sigma of the pair's 2.25 mV at 6 um2 a device, and its sign raises the trip point: a stored one leaves V(RL) - V(CL) at +0.5 LSB (6.5 mV) at the trial D = 1, and the comparator decided it low, so the one read as 0. The latch's NMOS pair in the same sample is 16.3 mV apart.

Fix: the comparator is resized for a smaller offset (entry on the comparator's offset over the margin at 70 C), and the mismatch runs hold short steps around each regeneration. The finding stands in signoff/pending until make mismatch reads every row back.

Rerun (2026-12-26, the benches of that time, VDD straight from its source, ``signoff sim signoff/column.toml memory --corner tt --samples 30``): 29 of 30 samples read all 16 rows back, samples 25 and 30 among them. Sample 29 again read each of its twelve stored ones as 0 and its four zeros right, with the lines' smallest margin 0.458 LSB. It drew 0.829 uW against 0.497 to 0.509 uW for the others, the excess from VDD: the frozen latch of the next entry.

A balanced latch frozen by the integrator
-----------------------------------------

In the memory deck's sample 29 at tt (commit 79e4319, gear at ``reltol=1e-3`` with a 10 ns maximum step; rerun of 2026-12-26 with the latch outputs saved) 12 of the 80 evaluations never decided: from each CMPCLK rise to its fall out_p stayed at 0.418 V and out_n at 0.431 V, the latch's balance point, with about 7 uA from VDD, and DEC kept its previous value. Those were the trials D = 1 of the twelve stored ones. The deck cut at 6.2 us took 3210 accepted time points and 57 s. With breakpoints every 50 ps from 8 ns to 19 ns after each CMPCLK rise (steps of at most 27 ps there) the latch parted at 4.0141 us and 6.0142 us, 13.0 ns after the rise, against 8 to 12 ns for the other decisions, and the run took 12888 time points and 135 s, about 970 points and 7.8 s more for each window. Both decisions came out low, so both rows still read 0.

Cause: the latch's nodes hold about 2 fC, under ngspice's chgtol of 10 fC, so the truncation error does not bound the step on them, and with steps of nanoseconds the gear rule damps the latch's unstable mode. A latch whose input lies within about a millivolt of its trip point then sits at its balance point for the whole evaluation.

Fix: every deciding bench counts the evaluations in which neither latch output crossed VDD/2 before CMPCLK fell (undecided, a row of at most 0 wherever the bench runs), and a measurement that finds one fails. Short steps are forced only where a decision can fall within a few millivolts of its trip point: the bisections of comparator_offset and comparator_line, and the mismatch runs of make mismatch. The nominal conversion benches keep their steps under the margin row and the count.

Timestep collapse at the supply ramp and on node vdd
----------------------------------------------------

A CI run of 2026-12-25 stopped two benches with "Timestep too small": memory at ff_hot at 4.6 ns, while the supplies were still rising, and droop at ff_hot at 10.2 us with "trouble with node vdd", although droop runs at ``reltol=1e-4``. Both had come out right in earlier runs of nearly the same decks, and five mismatch samples had stopped the same way (above).

Cause: two stiff spots of the benches rather than of the column. All supplies rose from zero in 10 ns, which the benches did only so that the comparator's SR latch would not start at its metastable point, and VDD reached the column through its 1 ohm with nothing but the devices' own capacitance on the node.

First fix, rejected: supplies raised in 100 ns with 100 pF of decoupling on VDD. Short reruns of the four failing decks ran through, but the next CI run stopped four other runs, three of them during the ramp (conversion_50k at tt at 55 ns, conversion_500k and conversion_1m at sf_cold) and conversion_1m at ss_cold at 22.3 us.

Fix: the whole-column benches start from the operating point at full supply, as they did before the ramp, and keep the 100 pF on VDD; the comparator takes the column's RESET and clears its SR latch while it is high (doc/comparator.rst), so the latch no longer needs the ramp. In short runs of the failing decks started from the operating point, before the clear was added (memory and droop at ff_hot, conversion_50k at tt, conversion_500k and conversion_1m at sf_cold, conversion_1m at ss_cold past 22.3 us, conversion_500k sample 3 and memory sample 11 of the mismatch runs), every one ran through. With the ramp alone memory sample 11 had still stopped at 1.37 us, with the decoupling alone memory at ff_hot at 4.7 ns, and ``rshunt=1e12`` left both failing. The decoupling carries no charge on average, so power is unchanged.

Buffered write pins and a wrong count at 50 kS/s
------------------------------------------------

With kit buffers (sg13g2_buf_1 on the logic pins' supply) between the stimulus and WWL0 to WWL15 and WDATA, conversion_50k at tt read n = 11 from its sixth conversion on (CI run of 2026-12-25, extracted array): the residues on the lines matched n = 11 at every decision of those conversions, so the comparator and the logic followed the lines, and ss_cold and ff_hot read every level right. A rerun of that deck with probes, cut at 150 us, showed the bitcells holding the written pattern before and after the sixth write and the other wordlines low through it.

Cause: not found. The line read five more rows than the bitcells held.

First fix, since replaced: the write pins went back on their sources through 1 kOhm, unbuffered, and the same deck so changed read its first seven levels right, but their charge was then not counted in power_uw.

Fix: the write pins are behind kit buffers again, and the whole-column benches, after a detour through the trapezoidal rule, solve with KLU (last entries). With the buffers and the trapezoidal rule, the whole 50 kS/s deck at tt (``signoff sim``, 2026-12-25) read all 17 levels right with a smallest margin of 0.459 LSB and a power of 0.1066 uW, write pins included. The rerun with probes looked at the bitcells only around the sixth write, so whether they flipped later in that run, as in the last entry, was not seen.

Timestep collapse of conversion_500k at ss_cold in the last CI run
------------------------------------------------------------------

In the CI run of 2026-12-25 on the present design, conversion_500k at ss_cold stopped at 20.0 us with "Timestep too small" ("cause unrecorded"). The previous CI run, whose design differed only in kit buffers on the write pins, ran the same bench at ss_cold through with every code exact and a smallest margin of 0.465 LSB.

Cause: not found beyond what the mismatch runs showed: at ``reltol=1e-3`` the conversion benches stop in a few runs in twenty, at times that move with any change of the deck, and at ``reltol=1e-4`` the one such deck that was rerun ran through.

Fix: KLU in the whole-column benches (last entry). ``reltol=1e-4`` would have roughly doubled their time.

Four rows read wrong at sf_cold
-------------------------------

In the CI run of 2026-12-25 on the present design (write pins on their sources, benches from the operating point, latch cleared by RESET), the memory bench at sf_cold read rows 12 to 15 wrong: three stored ones as 0 and a stored zero as 1, with a smallest margin of -0.53 LSB, so the lines themselves carried the wrong charge. The other four corners read all 16 rows right, and so did every corner in the CI run before it, whose only difference was kit buffers on the write pins.

Cause: the simulator, not the column (next entry): in one accepted time step every bitcell flipped.

Fix: KLU in the whole-column benches (last entry).

Bitcells flipped in one time step under the gear rule
-----------------------------------------------------

The memory deck of the entry above, run again at sf_cold with q and the wordline of rows 10 to 15 probed (copy of the CI run folder, 2026-12-25), showed those writes landing: each q stood at its written value 2 us into the run. At 26.01 us, 10 ns after a CMPCLK rise and while the comparator's latch regenerated, all six probed bitcells changed state in one accepted time step, q from 1.08 V to 0.10 V in the rows that held a one and to 0.93 V in the row that held a zero, with no wordline above 1 mV; the conversions that read rows 12 to 15 came after it. No circuit does that: the cells share only VDD, VSS and the write bitlines, and a sagging supply would not swap q and qb. The stop of conversion_500k at ss_cold (entry before) came at the same moment of a decision, 15 ns after a CMPCLK rise, as the latch's outputs parted.

Cause: ngspice's gear integration at ``reltol=1e-3`` accepts a Newton solution in another of the bitcells' stable states, or cannot find a step at all, while the comparator's latch regenerates. Which of the solver's steps goes wrong was not traced. Any change of the deck moves it: the same memory deck ran through without a flip at ``reltol=1e-4``, at 3e-4, with ``abstol=1e-11 vntol=1e-5`` and with ``method=trap``, and the conversion deck ran past 20.0 us at 1e-4, at 3e-4 and with trap, but not with the looser abstol.

First fix, rejected (two entries below): the conversion and memory benches integrated with ``method=trap`` at ``reltol=1e-3``. Copies of the CI run folders (2026-12-25) so changed ran through every deck that had failed: conversion_500k at ss_cold (all 28 codes exact, margin 0.466 LSB), conversion_1m at sf_cold (exact, 0.467 LSB) and memory at sf_cold (no flip); with the write pins buffered again, ``signoff sim`` of the whole memory bench at sf_cold read all 16 rows right with a smallest margin of 0.463 LSB. At tt conversion_500k gave the same codes as gear, a smallest margin of 0.4586 LSB against 0.4572 LSB and a power of 0.6915 uW against 0.6800 uW (1.7 % more; which rule is nearer the true charge was not settled), in 7.0 minutes against 8.2 in the CI run. The comparator benches kept gear at ``reltol=1e-4``, and the droop bench kept gear too.

Stops at a write pin's edge under the trapezoidal rule
------------------------------------------------------

In ``make mismatch`` (run of 2026-12-25, trapezoidal rule, write pins buffered) two of the twenty 500 kS/s runs stopped with "Timestep too small" ("cause unrecorded"): tt sample 3 at 38.6079 us, 0.4 ns into the 1 ns edge of WWL9's source, and ss_cold sample 1 at 63.8878 us, 0.3 ns into an edge of WDATA's, so in both the input of a write pin's kit buffer was near its threshold. Copies of the run folders, cut short past those times, stopped at the same times again. The same tt deck ran through with the Sparse 1.3 solver swapped for KLU, with ``gmin=1e-10``, at ``reltol=1e-4`` (7.5 minutes against 4.5) and with WWL9's buffer bypassed; under gear it stopped earlier, at 22.0 us, 11 ns after a CMPCLK rise.

Cause: not found. Every stop so far came while a regenerative stage switched (the comparator's latch, a kit buffer's first inverter), and any change of the deck moves it, so one rerun that passes shows little. A retry inside the deck is not possible: after ``reset`` and a second ``run`` the cosimulated logic stayed dead.

Fix: KLU, which ran the tt deck through with residues at every CMPCLK rise within 0.006 mV of Sparse 1.3's, in 4.2 minutes against 4.5 (next entry). It did not make the stops rarer: under gear with KLU two of the 20 runs of the 500 kS/s mismatch sweep stopped again (tt sample 5 at 29.5 us, ss_cold sample 9 at 63.3 us, run of 2026-12-25), so the stops stand in signoff/pending.

Ringing under the trapezoidal rule
----------------------------------

The next CI run (2026-12-25, trapezoidal rule with KLU, write pins buffered) stopped no run, but conversion_500k at sf_cold read seven of 28 conversions one count high from 14 us on, with a smallest margin of -0.48 LSB, and conversion_1m at fs_hot read level 15 as 16 although the residue at that decision was +0.52 LSB. A copy of the sf_cold run folder with every bitcell's q probed showed q of row 13 (a stored zero) alternating in sign from one time step to the next after an edge of the X inputs at 12.375 us, the trapezoidal rule's ringing, until it jumped to 1.03 V at 12.38 us and stayed there. The fs_hot deck, cut after level 15, read level 15 wrong again under trap, read every level right under gear at ``reltol=1e-3`` and at 1e-4, and with ``xmu=0.3`` (trap with damping) read eleven of 16 conversions wrong with every residue above 0.46 LSB, so the method changed the comparator's decisions themselves.

Cause: the trapezoidal rule does not damp the fast modes of the bitcells and of the comparator's latch, so an edge leaves them ringing from step to step, which can flip a cell or tip the latch.

Fix: back to gear at ``reltol=1e-3``, now with KLU. With gear and KLU the decks that had failed ran through right: the memory deck at sf_cold of the CI run before (none of the six probed bitcells flipped), conversion_500k at ss_cold past 20.0 us, tt mismatch sample 3 past 22.0 us, conversion_500k at sf_cold of this run (no bitcell flipped up to 15 us) and conversion_1m at fs_hot (every level right, 4.0 minutes against 3.0 under trap and 7.2 at ``reltol=1e-4``). Each of those failures moved with any change of the deck, so these reruns show that gear with KLU passes them, not that it never stops.

Weights lost in the model bench's 500 kS/s case
-----------------------------------------------

The bench model simulates the whole column at 500 kS/s with every weight written to 1 in the first 2 us and one conversion a level. In its first run (``signoff sim`` at tt, 2026-12-25, gear with KLU) the first thirteen conversions came out right and the last four (levels 13, 14, 1 and 15, from about 29 us on) came out 0, with no write after the first 2 us. The stimulus holds the right X words at every one of those conversions (checked from its PWL sources), so the lines carried the charge of no row at all.

The next CI run (commit bae91fd) lost the same four conversions. A copy of its deck with every bitcell's q probed, cut at 29.6 us, showed all sixteen bitcells changing state in one time step at 28.0096 us, 9.6 ns after a CMPCLK rise, while the comparator's latch regenerated.

Cause: the simulator, as in the entry on bitcells flipped in one time step under gear with Sparse 1.3: KLU does not prevent it. The step is traced in the next entry.

Fix: the next entry.

A digital bench clock reached back past the logic's events
----------------------------------------------------------

To cut CI time, the bench clock was tried as a digital node: a d_osc at the clock's frequency straight into the logic, in place of the pulse source and its bridge. In the 50 kS/s deck at tt, cut at 45 us (copies of the CI run folder, 2026-12-25), each edge of the pulse source had restarted the integration from a tenth of a nanosecond, about 15 time points an edge, so the idle cycles took 30 points a cycle; with the digital clock the run took 73 s against 114 s, with half the time points, the same two codes and a power within 0.8 %. ``make sweep`` (conversion_500k at tt) so changed read all 28 conversions right with a smallest margin of 0.4565 LSB against 0.4572 LSB.

But the 50 kS/s run printed "time reversal (41.375 us -> 41.3548 us) in Icarus Shim VPI": the analog step that ended on a clock edge was rejected after Icarus had taken the edge, and the logic cannot go back, so an output event of that edge can be lost. The model bench's 500 kS/s deck with the digital clock stopped with "Timestep too small" at 26.0 us.

Cause: with the pulse source the steps are a tenth of a nanosecond where the edge is seen, so a step that holds a clock edge is almost never rejected; an event of d_osc is reached by a step of any length.

Fix: none; the benches keep the pulse source through its bridge.

The bitcells flipped through the Newton iterates of node vdd
------------------------------------------------------------

The deck of the entry above, cut at 29.6 us with every bitcell's q, the wordlines, the write bitlines, WDATA, VDD and the lines probed (copy of the CI run folder of commit bae91fd, run of 2026-12-26), flips the sixteen cells in the same step each time it runs: from 28.00958 us to 28.01054 us every q went from 1.200 V to 0.010 V and every qb from 0 to 1.166 V, then overshot to 1.207 V, with every wordline at 0, WDATA and WBL at 1.2 V, VDD at 1.200 V at both ends of the step and CMPCLK high since 28.001 us. So the cells were not written; the solver took them to their other state inside one step. The same flip came at the same time with ``newtrunc`` and with ``itl4=30`` (thirty Newton iterations a step in place of ten), so the Newton solve converged there in the normal way; ``abstol=1e-13`` moved it to 21.5 us.

The sixteen cells share only VDD, VSS, the write bitlines and the line through their caps, and they flipped as one, so a shared node's iterate had to be far off during that solve. VDD was the one shared node that the solver was free to move: the benches fed it from its source through 1 ohm with 100 pF on it (entry on the timestep collapse at the supply ramp).

Fix: the whole-column benches, the model's line bench and the droop bench feed VDD straight from its source, so that every Newton iterate holds it at the supply. Runs so changed (copies of the run folders, 2026-12-26):

- the deck above: no flip to 29.6 us; it took the same time points as before up to 28.00958 us, then one step of 1.42 ns to 28.01100 us with every q at 1.200 V, and 13288 time points in all against 13287;
- the bench model at tt with the present benches (``signoff sim signoff/column.toml model --corner tt -j 1``, 2026-12-26): the column converted all 17 levels exactly at both speeds, and the model agreed within 0.018 LSB at 500 kS/s and 0.023 LSB at 50 kS/s (model_agreement, limit 0.5 LSB);
- tt sample 5 and ss_cold sample 9 of the 500 kS/s mismatch sweep, which had stopped with "Timestep too small" at 29.5 us and 63.3 us: both ran through with every code right, smallest margins 0.4277 and 0.4418 LSB, in 9.5 and 9.7 minutes against 9.5 for the nominal deck beside them.

Tried beside it: a tighter charge tolerance. ngspice bounds a capacitor's truncation error by its reltol times the larger of its charge and ``chgtol`` (1e-14 C by default), so on a bitcell node of about 1.5 fF, whose whole charge at 1.2 V is below chgtol, the bound is set by chgtol alone. At ``chgtol=3e-15`` the same three decks ran through too (model deck cut at 29.6 us; the two mismatch samples with the same codes and margins within 0.0001 LSB of the direct supply), but the whole-column runs took 15 % (50 kS/s) to 28 to 38 % (memory, 1 MS/s, 500 kS/s; memory and 1 MS/s measured with a 20 ns maximum step) longer, which CI's budget does not hold; at tt it moved the smallest margin of conversion_500k from 0.4572 to 0.4612 LSB and of conversion_50k from 0.4574 to 0.4614 LSB, and ``chgtol=1e-15`` gave 0.4615 LSB at 500 kS/s.

The model bench's time counted from the compiled logic
------------------------------------------------------

tools/bench_times.tcl gave the bench model 28.2 minutes in the CI run of commit bae91fd, while its folder's files span 15.4 minutes (22:02:41 to 22:18:04). A run without a deck, as a command bench is, was timed from its oldest file, and ``file mtime`` on the link to the compiled logic, which the bench puts into its folder, read the time of build/logic/sar_cosim.vvp, written by ``make logic`` before the run began.

Cause: the time of the file that a link names was read in place of the link's own.

Fix: bench_times reads each file's own time (``file lstat``), with tests of a deck bench, of a command bench holding a link to a file two hours older, and of a folder without runs (tests/tools/bench_times.test). Read again so, that CI run added up to 178.5 CPU-minutes, not 191.4.

A comparator's first decision after power-up is not its offset
---------------------------------------------------------------

The model's mismatch deck was first tried with one decision a transient, from power-up, to halve its time. Mismatch sample 1 (tt, run of 2026-12-26) then tripped at -0.15 mV, while the same deck with one decision before the one under test gave +1.74 mV, and the sample's input pair has a threshold shift of +2.99 mV. Releasing the lines 300 ns or 1 us after power-up gave -0.19 and -0.32 mV, and clearing DEC through RST changed nothing. With one earlier decision the result was 1.736 to 1.738 mV whether that decision came 220 ns, 2 us or 18 us before.

Cause: an internal state of the comparator that only an evaluation sets. In the column every decision follows an earlier one.

Fix: every offset deck decides once, with CL well below RL, before the decision under test.

A brace expression inside a B-source came out wrong
---------------------------------------------------

In the same deck the level store's step was written as ``floor((time - {start+cycle+30n}) / {cycle})``. The bisection never left the preset level, and a small deck showed ``v = time - {start+cycle+30n}`` reading +250 ns at time 0 (start 30 ns, cycle 250 ns) where -310 ns was meant, while the same sum in a ``.param`` line was right.

Cause: ngspice's substitution of a brace expression inside a B-source's expression, not traced further.

Fix: the sum is a ``.param`` (update_origin), and the B-sources name parameters only.

Neighbouring seeds of $dist_normal in Icarus
--------------------------------------------

Drawing each simulated column's offset from its own seed, seed k for column k, was checked in Icarus 13 before use. Over seeds 1 to 20,000 the first draw of ``$dist_normal(seed, 0, 1000000)`` had a mean of -0.56 and a variance of 0.62 in units of the sigma (a mean square of 0.94), and a correlation of 0.33 between neighbouring seeds.

Cause: the generator's first step from a seed is close to that from the next seed.

Fix: the testbench takes each column's seed from one ``$random`` stream (+column_seed). Over 20,000 columns seeded from the bench's stream (seed 7423) the draws had a mean of -0.009, a variance of 0.996 and a neighbour correlation of 0.003, and the model bench fails if the sigma of the columns' drawn offsets is more than 5 % from the measured one.

The reference's ring doubled the whole-column runs
--------------------------------------------------

The model bench took 27.3 CPU-minutes at tt (``signoff sim signoff/column.toml model --corner tt``, run of 2026-12-26 at commit 1ee7344), against 14 in its budget: 3.2 for the block runs and the model, 8.9 for the whole column at 500 kS/s (36,655 time points) and 15.3 at 50 kS/s (76,411). Through every cycle of the 500 kS/s run the step stayed near 1 ns, with V(VREF) ringing about every 25 ns. The first 9 us of that deck were run again with the reference changed, the rest as in the bench:

.. list-table::
   :header-rows: 1

   * - Reference
     - Time points
     - CPU-seconds
   * - bench/reference.inc (10 ohm, 160 nH, 100 pF, 5 ohm)
     - 8,190
     - 113
   * - 10 ohm, 100 pF and 5 ohm, no inductor
     - 3,871
     - 59
   * - 10 ohm alone, as before the reference model
     - 3,859
     - 67

The first row's time points are from the bench's own run, and its CPU time from the same deck with ``abstol=1e-9``, which took 8,172 points.

Cause: the integrator follows the ring of the 160 nH with the 100 pF near 40 MHz, which each trial and clock edge starts again, whatever its amplitude (a few microvolts late in a cycle). A larger abstol did not change it. ngspice bounds an inductor's truncation error by reltol times the larger of its flux and ``chgtol`` (1e-14), and at 160 nH a flux of 1e-14 Wb is a current of 62 nA, so the step stays short until the ring's current has fallen below that, long after its voltage stops mattering. A deck of the reference alone (10 ohm, 160 nH, 100 pF, 5 ohm, the column's 1.2 pF and 87 fC drawn at each cycle's start, 5 us at 8 MHz, gear at ``reltol=1e-3`` and ``trtol=1``, run of 2026-12-26) took 5807 time points, against 1495 without the inductor, 3776 with 33 ohm in series with the 100 pF, 3692 with 300 pF and 2373 with 1 nF; the mean of V(VREF) - VREF over the second half of a cycle was 0.007 mV with the 100 pF.

Fix: none. The reference stays as the datasheet states it in every bench, and the time it costs stands in ci_time in signoff/pending.

Regeneration windows placed from the comparator's own bench
-----------------------------------------------------------

The first short-step windows of the mismatch decks were placed from comparator_timing, whose decision of a 1.2 mV input comes 15.5 ns after CMPCLK at ff_hot, 24.8 ns at tt and 38.4 ns at ss_cold with the resized comparator. In the column (memory at ff_hot, mismatch sample 1, 2026-12-26) the latch outputs crossed VDD/2 from 11.3 ns after CMPCLK for residues of 170 mV to 21.0 ns for residues of 5.4 to 5.6 mV, so an 8 ns window from 10.4 ns held none of the decisions that can fall near a trip point, while the steps at those crossings were up to 1.0 ns.

Cause: the comparator parts more slowly on the column's lines than on the bench's, and the closer its input to the trip point the later it parts: about 2.6 ns later for each factor e of smaller input at ff_hot, 4.4 ns at tt and 5.9 ns at ss_cold (nominal memory runs of the same day), which puts an input of 1 mV at 25, 38 and 53 ns and one of 20 uV at 36, 55 and 76 ns.

Fix: the windows are 20 ns long from 16, 36 and 52 ns after CMPCLK at ff_hot, tt and ss_cold (bench/regeneration_window.inc), and fall only on the trials whose residue is half an LSB (D = n or n + 1), which in the memory read are the trials D = 2 and D = 1. A window repeated on every clock period would have added about 480,000 time points to a sample of the 500 kS/s sweep; tools/make_cases.tcl now lists the near trials of each case, 49 in conversion_500k and 28 in memory, as pulse trains with a breakpoint every 50 ps (a first run placed them one period late, on the D = 1 trial and the next reset, which the largest step of 2.2 ns inside the intended window of the D = 2 trial showed). With the resized comparator's regeneration time constant of 2.6 to 5.9 ns the steps of 1.1 to 1.8 ns that the bench takes before the window part a latch as the nominal runs show; a latch still balanced at a window's end is counted as undecided.

The comparator's offset over the margin at 70 C
-----------------------------------------------

With the input pair at 4/1.5 um and every latch device at 0.5/0.5 um, comparator_offset gave an offset sigma of 2.12 mV at tt and ss_cold and 2.71 mV at ff_hot over 30 fixed-seed samples, with samples at +5.89 and -5.75 mV at ff_hot, where the smallest decision margin of the column is 0.42 LSB (about 5 mV). About one column in twenty would then miss a code by one count at 70 C and fail its one-hot read-back.

Cause: the pair was sized for the 3 mV of the first budget, and at ff_hot about 1.6 mV of the sigma comes from the latch, which a larger pair does not shrink, because the first stage's gain when the latch engages is set by its common-mode swing and not by its size.

Fix: the pair at 8/3 um and the latch's input PMOS and NMOS pair at 1 um2 (next entry). comparator_offset then gave 1.07 mV at tt, 1.05 mV at ss_cold and 1.16 mV at ff_hot (doc/comparator.rst), which puts three sigma with the noise and kT/C at 0.31 to 0.39 LSB of total error with the lines' own terms (doc/datasheet.rst, error budget).

The latch grown whole gave its NMOS pair a larger share of the offset
---------------------------------------------------------------------

With the input pair at 8 / 3 um and every latch device at 2 / 0.5 um (1 um2), a gate offset of 5 mV on one device of the regenerative NMOS pair moved the comparator's offset by 3.96 mV at ff_hot and by 0.58 mV at tt (nominal models, one bisection of 9 decisions in the offset testbench, ngspice runs of 2026-12-26 outside signoff). With the NMOS pair's 5.5 mV of sigma that alone would have been about 4 mV of offset sigma at ff_hot, and the comparator took 127 fJ a decision at tt against 61 fJ before.

Cause: the large regenerative PMOS pair slows the common rise of the latch outputs, so at ff_hot the NMOS pair engages while the first stage has integrated little.

Fix: the PMOS pair back at 0.5 / 0.5 um (no measurable share of its own) and the latch inputs at 4 / 0.25 um, which engage later. The NMOS pair's share fell to 0.08 mV a mV, and comparator_offset gave 1.07 mV at tt and 1.16 mV at ff_hot over 30 samples (doc/comparator.rst).

The resized comparator is over its energy budget
------------------------------------------------

comparator_timing at tt (run of 2026-12-26) gives 118 fJ a decision, 0.59 pJ for the five decisions of a conversion against the 0.4 pJ of the power budget.

Cause: the latch devices at 1 um2 put their gate capacitance on the latch outputs, one of which charges to VDD at every decision. The sizes near 80 fJ a decision left the NMOS pair a share of about 1.6 mV of offset at ff_hot.

Fix: none yet. The offset was given priority. The column's power rows (limits of 1.5 uW and 0.2 uW) have not been rerun with this comparator.

The short steps cost more than CI's budget
------------------------------------------

With the short-step window from 15 ns to 65 ns after each CLK rise of a bisection, which holds the regeneration of every corner (20.4 ns at ff_hot to 54.6 ns at ss_cold, comparator_timing, 2026-12-26), one sample of comparator_offset at tt took 149 s against 53 s without it, and one transient of comparator_line at ss_cold about 5640 time points against 1290. Without the window comparator_offset already takes 27 and 28 CPU-minutes at tt and ff_hot, against the 16 CPU-minutes that CI's budget gives the two together, and half of that is the reference model's ring near 40 MHz (1555 time points a transient against 675 behind 10 Ohm).

Cause: the resized comparator regenerates over a wider spread of times across the corners, so one window that holds them all is 50 ns long, and a breakpoint every 50 ps gives about 90 time points a nanosecond.

Fix: none yet. The offset and line runs of 2026-12-26 were made without the window, and none of their evaluations was undecided.
