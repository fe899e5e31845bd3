Comparator
==========

The comparator is a double-tail dynamic latch followed by an SR latch that holds
the decision between evaluations. It compares the replica line RL (INP) with the
compute line CL (INN), and DEC is high when V(INP) > V(INN), that is when CL is
below RL. All devices are sg13_lv MOS, one rhigh resistor and one cap_cmim, and
the netlist is spice/comparator.spice.

Ports
-----

=====  =========  ==========================================================
Port   Direction  Function
=====  =========  ==========================================================
INP    input      replica line RL
INN    input      compute line CL
CLK    input      evaluate while high, reset while low (from the logic)
RST    input      the column's RESET; clears the SR latch (DEC low) while high
DEC    output     high when V(INP) > V(INN), held while CLK is low
VDD    supply     1.08 V to 1.32 V
VSS    supply     ground
=====  =========  ==========================================================

Operation
---------

CLK enters through the comparator's own inverter and a buffer, so the bridge
from the logic drives one small gate and never a switch.

While CLK is low, the first-stage outputs (first_p, first_n) are precharged to
VDD, the latch outputs (out_p, out_n) are held at ground and the tail store is
emptied. The common source node of the input pair floats up until the pair is
off, so there is no static current and only leakage flows.

When CLK rises, the tail switch connects the common node to the discharged
40 fF store through a resistor of about 400 kOhm. The input pair starts to
conduct and discharges the first-stage outputs, the side of the higher input
faster. The resistor sets the integration time, and the store bounds the
charge of one evaluation. The common node falls only part of the way to ground,
so the input pair stays in weak inversion, where its gain per unit current is
highest and its channel charge is small. The latch inputs are PMOS devices
gated by the falling first-stage outputs. The side that falls first feeds its
latch output first, the cross-coupled pair regenerates, and the SR latch is set
or cleared through two buffers.

The two input devices, their drains and the whole of both stages are
symmetric, so the charge that the comparator draws from its inputs when it
fires lands equally on the two lines. With the replica line matched to the
compute line, this kickback is common mode.

The output buffers have a strong PMOS, which puts their threshold well above
the common rise of out_p and out_n that precedes the regeneration, so the SR
latch sees a single edge. They also give both latch outputs a load that does not
depend on the held state. An earlier version without them, with the SR latch
gates on the latch outputs, showed a trip point that depended on the previous
decision and an occasional glitch on DEC.

The PMOS devices of the regenerative pair sit next to the shared latch_top node
and the latch inputs next to the outputs, so that no node of the latch is left
floating on its own while CLK is low.

Start state
-----------

The SR latch holds DEC statically, so while CLK is low it has two stable states
and a metastable one. Every evaluation sets or clears it, and the logic reads
DEC only in decide cycles. Before the first decision its state would not be
defined by the latch alone: an operating point at full supply finds whichever
of the three solutions the solver reaches first, and no sizing changes that. A
latch skewed 4:1 towards q low was tried: its operating point settled with q
high at tt and at the metastable point at sf_cold, the reverse skew did the
same at other corners, and the skewed latch made ngspice stop with a timestep
too small as DEC switched. The latch is therefore symmetric, and RST, the
column's RESET, clears it: a 1 um PMOS pulls q_b high while RST is high, which
sets q low and DEC low. It is sized to outdrive the NAND's two series 0.3 um
NMOS when the latch held DEC high, and no testbench of its own checks that
at each corner. RST has its own minimum input inverter, so the pin drives one
small gate. RESET is high from power-up until the first share and
in every reset cycle, so DEC is low before every conversion's first decision,
and the clear is off whenever a decision is taken. At the metastable point
both NAND gates conduct: the operating point of the whole column drew 41 uA
from VDD there at ff_hot (droop bench) and 1.05 uA at ss_cold, against
0.09 uA with the latch at a rail.

No testbench sets the latch with ``.ic``. The comparator testbenches tie RST
low, raise VDD and VREF from zero in 10 ns, so their operating point is unique
and the latch powers up by itself, and check before the first clock that q and
q_b sit at opposite rails and that DEC is at a rail, either way round. In the
CI run of 2026-12-25 it came up at a rail at every corner. The whole-column testbenches start
from the operating point at full supply, as a ramp of their supplies stopped
some corners with a timestep too small (doc/failures.rst). There the logic's
outputs are low at the operating point, so the latch may start at its
metastable point; RESET rises 0.4 ns into the run, when the logic's reset
takes effect, and clears it. In a short run of conversion_500k at ss_cold,
where the operating point held q and q_b at 0.53 V, q was at ground and q_b
at VDD 50 ns into the run, two microseconds before the first conversion.

Sizes
-----

===========================  ==============  ===================================================
Devices                      W/L (um)        Reason
===========================  ==============  ===================================================
input pair (NMOS)            8 / 3           24 um2 each, about 1.1 mV of pair offset; the long
                                             channel lowers the threshold so the pair conducts
                                             at ss_cold
first-stage precharge        0.15 / 0.13     recharges a few femtofarads in half a cycle
tail resistor (rhigh)        0.5 / 135       about 400 kOhm, sets the integration time
tail switch and clear        0.15 / 0.13     short channel for low leakage while CLK is low
tail store (cap_cmim)        5.1 / 5.1       40 fF, bounds the charge of one evaluation
latch inputs (PMOS)          4 / 0.25        1 um2 for the offset; the short channel's higher
                                             threshold lets the first stage integrate longer
regenerative NMOS pair       2 / 0.5         1 um2, the largest latch term at ff_hot
regenerative PMOS pair       0.5 / 0.5       0.25 um2: no measurable share of the offset
second tail (PMOS)           0.3 / 0.13      charges only the latch outputs
output reset (NMOS)          0.15 / 0.13     empties the latch outputs while CLK is low
output buffers               0.5 / 0.13 P    threshold above the common rise of the latch
                             0.15 / 0.13 N   outputs
SR latch                     0.3 / 0.13      symmetric, since a skew does not define the start
latch clear (PMOS)           1 / 0.13        sized to outdrive the NAND's two series NMOS
RST input inverter           minimum         one small gate on the column's RESET
DEC driver, clock input      minimum         logic loads only
===========================  ==============  ===================================================

The kit's mismatch model gives each device a threshold sigma (its delvto) of
3.9 mV um for NMOS and 2.2 mV um for PMOS, divided by the square root of the
gate area. The input pair's shift reaches the input whole, and each latch
pair's shift is divided by the gain of the first stage at the moment the latch
engages. The first column had the pair at 4 / 1.5 um (6 um2, 2.3 mV for the
pair) and every latch device at 0.5 / 0.5 um (0.25 um2). Its sigma was
2.12 mV at tt and ss_cold and 2.71 mV at ff_hot, and at ff_hot 2.19 mV of it
was the pair's own shift, so the latch gave about 1.6 mV. The gain of a weakly
inverted first stage is set by its common-mode swing, not by its size, so the
latch term does not shrink with the pair and both were resized.

The share of each latch pair was measured at ff_hot, nominal models, by a gate
offset of 5 mV on one device of the pair and one bisection of 9 decisions
(ngspice runs of the offset testbench outside signoff, 2026-12-26). In mV of
offset for each mV of shift:

==========================================  =========  =========  =========
Sizes of the latch (pair at 8 / 3 um)       NMOS pair  PMOS pair  Inputs
==========================================  =========  =========  =========
every latch device 0.5 / 0.5                0.30
every latch device 2 / 0.5                  0.79       0.00       0.14
PMOS pair 0.5 / 0.5, inputs 1 / 0.5         0.16                  0.15
PMOS pair 0.5 / 0.5, inputs 2 / 0.25        0.11                  0.15
PMOS pair 0.5 / 0.5, inputs 4 / 0.25        0.08                  0.16
==========================================  =========  =========  =========

A large regenerative PMOS pair slows the common rise of the latch outputs, so
the NMOS pair engages while the first stage has little gain, and its share
grows fivefold. The PMOS pair has no measurable share of its own, so it stays
at 0.25 um2. Short latch inputs engage later, when the first stage has
integrated further, which lowers the NMOS pair's share. A tail store of twice
the area did not change any share and cost 12 fJ more.

Testbenches
-----------

Each testbench is run with ``signoff sim signoff/column.toml NAME --corner
CORNER`` from the project root (``--samples 30`` for the mismatch run). Every
deck sets ``method=gear reltol=1e-4 trtol=1``. With ngspice's default trtol the
bisection's result for one mismatch sample moved by 0.5 mV with the maximum
step, the nominal hysteresis read -0.7 to -1.1 mV instead of zero, the trip
point of comparator_line at tt read -0.076 LSB instead of zero, and one sample
stopped with a timestep too small. With trtol at 1 the result held to
0.1 uV from a maximum step of 5 ns down to 0.5 ns. VREF comes from its source
through the reference model, bench/reference.inc (10 Ohm and 160 nH, 100 pF at
the pin, 5 Ohm of routing), and comparator_offset and comparator_timing take
their replica line from bench/replica_line.inc.

=====================  ====================================================  ===============
Testbench              Content                                               Time
=====================  ====================================================  ===============
comparator_offset      comparator between two lines of replica units with    70 s a sample
                       both reset switches; a step of each sign, then one    at tt, with
                       bisection of 9 decisions after a high decision        short steps
comparator_hysteresis  the same deck with a second bisection after a low
                       decision; prints the difference of the two
comparator_timing      comparator on its lines, 16 DAC cells held at VREF    25 s at tt
                       and 4 stepping the input through the same PMOS,
                       4 MHz and 8 MHz, and a step on one unit of each kind
                       of plate driver
comparator_line        comparator on the extracted unit array, row drivers,  19.6 min at
                       reset switches, kit buffers on SEL, RESET and         ss_cold, 19.9 min
                       CMPCLK; bisection of 10 decisions at each of D = 0,   at fs_hot
                       16 and 31
comparator_noise       .noise of the first stage at the point where it       2 s at tt
                       integrates
=====================  ====================================================  ===============

Times are CPU time on one core (runs of 2026-12-26). comparator_offset,
comparator_timing and comparator_line run in CI. comparator_hysteresis and
comparator_noise have no row and are run with ``signoff sim``; their figures
below name the run.

Every deciding testbench counts its undecided evaluations, in which neither
out_p nor out_n crossed VDD/2 before CLK fell, prints ``undecided = N`` and
has a row that holds it at 0 at each corner where it runs. Near its trip point
a latch integrated with steps of nanoseconds can stay balanced for the whole
evaluation, so the bisections of comparator_offset and comparator_line force
short steps in a window around the regeneration of the decision under test. A
pulse source with NP pulses (short_steps in the deck) places a breakpoint every
50 ps in the window, and after each breakpoint ngspice restarts at a tenth of
the gap and doubles its step, so no step in the window is longer than about
25 ps. In comparator_offset the window is placed by supply: from 22 ns to 40 ns
after CLK rises at tt, from 13 ns to 28 ns at ff_hot and from 30 ns to 58 ns at
ss_cold. The bench prints the latest parting of the latch over its bisection
(latest_parting_ns), 34 to 35 ns at tt and 23.3 to 23.5 ns at ff_hot in runs of
two samples, and the window holds it at each corner. In comparator_line, which
runs at ss_cold and fs_hot, both at 1.08 V, the window runs from 24 ns to 60 ns
after CLK rises, which holds the latest parting of 34.8 ns at fs_hot and
57.5 ns at ss_cold that the bench printed without the window (35.4 ns and 58.0 ns
with it, in the CI run of 2026-12-26 at commit 5ef6d21, where the spread and
mean trip point came out as without the window). The decision of known sign before it is 2 LSB from its trip
point and keeps the long steps.

The short steps cost this, at tt, one sample each, the same deck with
short_steps at 1 and at 0 (runs of 2026-12-26):

=======================  ============  ============  ==================
Run                      CPU time      Time points   Comparator_offset
                         a sample      a transient   tt and ff_hot,
                                                     60 samples
=======================  ============  ============  ==================
without short steps      53 s          1555          55 CPU-minutes
short steps 15 to 65 ns  149 s         5886          about 150
short steps by corner    70 s                        71.0 CPU-minutes
=======================  ============  ============  ==================

The last row is the committed deck, with the window of each corner and 9
decisions, in the CI run of 2026-12-26 at commit 5ef6d21; the first two are
the deck with 11 decisions.

Both are over the 16 CPU-minutes that CI's budget gives comparator_offset at
tt and ff_hot. The reference model is half of the cost without short steps:
its 100 pF and 160 nH ring near 40 MHz after the supplies rise and at each
reset edge, and the steps follow the ring, 1555 time points a transient
against 675 with VREF through 10 Ohm (28 s a sample at tt, with the latch
devices then all at 2 / 0.5 um).

Results
-------

The figures of comparator_offset, comparator_timing, comparator_hysteresis
and comparator_noise come from the schematic (transistors, the kit's models,
estimated wire loads on the lines). Those of comparator_line come from the
schematic of the comparator, row drivers and reset switches on the extracted
netlist of the drawn unit array.

Offset
~~~~~~

comparator_offset runs 30 fixed-seed mismatch samples, clocked at 4 MHz.
Each decision starts from power-up: one decision of known sign (CL 23.4 mV,
about 2 LSB, below or above RL), a reset of both lines, and the decision under
test, whose plate level is set by a bisection of 9 decisions over +-0.09 V of
plate, which moves the input by about +-6.8 mV, six sigma of the offset. The offset is V(INP) - V(INN)
measured on the lines midway between the closest high and low decisions, and
the residue is half the distance between them. comparator_hysteresis is the
same deck with a second bisection after a low decision, and prints the
difference of the two as the hysteresis. In every sample the step with CL
2 LSB below RL must set DEC high and the step with CL 2 LSB above RL must give
DEC low (polarity_ok).

Each sample prints the drawn threshold shift (the model's delvto) of each input
device and the difference of that shift across each latch pair beside its
offset, read from the devices before any analysis:

=======================  ======================================================
Figure                   Content
=======================  ======================================================
inp_shift_mv             shift of xm_in_p (INP, RL)
inn_shift_mv             shift of xm_in_n (INN, CL)
pair_shift_mv            inp_shift_mv less inn_shift_mv
latch_input_shift_mv     xm_gate_p less xm_gate_n
latch_nmos_shift_mv      xm_cross_np less xm_cross_nn
latch_pmos_shift_mv      xm_cross_pp less xm_cross_pn
undecided                evaluations in which neither latch output crossed
                         VDD/2 before CLK fell
offset_mv, residue_uv    offset and residue, printed only if no evaluation of
                         the bisection was undecided
=======================  ======================================================

An undecided evaluation leaves DEC at its previous value, so the bisection
stops there, prints an error and no offset, and the sample fails its row.

The table comes from ``signoff sim signoff/column.toml comparator_offset
--corner CORNER --samples 30 -j 2`` at each corner (runs of 2026-12-26,
schematic, 30 samples, the sizes above). These runs were made with the short
steps off (short_steps=0 in the deck) and a bisection of 11 decisions over
+-0.171 V; no evaluation of any sample was undecided. The committed deck, with
9 decisions and the short steps in the window of each corner, gave 1.07 mV at
tt and 1.16 mV at ff_hot over the same 30 samples (runs of 2026-12-26), with no
undecided evaluation and the latest parting at 33.9 to 35.2 ns and 22.7 to
24.2 ns, inside the windows.
A sample k draws the same device shifts at every corner. The shares are the
coefficients of a least-squares fit of the 30 offsets to the four shifts,
times the sigma of each shift.

==========================================  ==========  ==========  ==========
Figure (30 samples)                         tt          ss_cold     ff_hot
==========================================  ==========  ==========  ==========
offset sigma                                1.07 mV     1.05 mV     1.16 mV
offset mean                                 -0.01 mV    0.00 mV     -0.02 mV
largest offset (sample 26)                  2.25 mV     2.36 mV     2.01 mV
share of the input pair                     1.07 mV     1.08 mV     1.05 mV
share of the latch inputs                   0.33 mV     0.27 mV     0.47 mV
share of the regenerative NMOS pair         0.18 mV     0.11 mV     0.40 mV
share of the regenerative PMOS pair         0.01 mV     0.01 mV     0.01 mV
offset left by the fit, sigma               0.11 mV     0.08 mV     0.17 mV
offset less the pair's shift, sigma         0.43 mV     0.32 mV     0.70 mV
undecided evaluations                       0           0           0
residue at the closest decisions            5.7 uV      5.8 uV      5.5 uV
polarity step                               passed      passed      passed
CPU time of the run                         27.0 min    26.5 min    27.9 min
==========================================  ==========  ==========  ==========

Over the 30 samples the shifts' sigmas are 1.11 mV for the input pair,
2.78 mV for the latch inputs, 5.29 mV for the NMOS pair and 6.90 mV for the
PMOS pair. The input pair sets most of each offset, and the latch's share is
largest at ff_hot, where the first stage has the least gain when the latch
engages. A sigma from 30 samples reads about a tenth low (a 100-sample run of
the first column at tt gave 2.34 mV against 2.12 mV), which leaves each
corner's sigma under the 1.5 mV of the budget.

Timing and energy
~~~~~~~~~~~~~~~~~

comparator_timing gives inputs of about 1.07 mV of either sign, measured on the
lines, at 4 MHz and 8 MHz. Integration is the time from CLK rising through VDD/2
until the latch outputs are 10% of VDD apart, the point at which the latch has
tripped and the first stage no longer sets the result. Decision is the time
from CLK rising to DEC crossing VDD/2. Regeneration is the time from CLK rising
through VDD/2 to the first crossing of VDD/2 by out_p or out_n, given as the
earliest and latest of the eight evaluations (four at each clock). Energy is
the charge drawn from VDD over one whole 250 ns cycle in which DEC changes
state, times VDD, the larger of the two directions. The plate time constant is
the time for a plate to recover to 1/e of a 10 mV step on its unit's line side,
the largest of a DAC plate held at VREF through its PMOS (always the slowest),
a DAC plate held at ground and a replica plate. The decision errors count wrong
start states, wrong decisions at the end of each evaluation, decisions lost
before the next one, and undecided evaluations, over four cycles at each clock.
An undecided evaluation is also counted on its own (undecided, held at 0 at
every corner).

The table comes from ``signoff sim signoff/column.toml comparator_timing
--corner CORNER -j 2`` at each corner (runs of 2026-12-26, schematic, the
sizes above, VREF through the reference model of bench/reference.inc).

=========  ===========  =========  ============  ======  ========  ===========  ======  ======  =========
Corner     Integration  Decision   Regeneration  Energy  Plate     Integration  Errors  Errors  Undecided
           (ns)         (ns)       (ns)          (fJ)    tau (ps)  ratio        4 MHz   8 MHz
=========  ===========  =========  ============  ======  ========  ===========  ======  ======  =========
tt         25.9         32.9       30.5 to 37.9  118     73        339          0       0       0
ss_cold    40.3         48.8       44.2 to 54.6  70      78        488          0       0       0
ff_hot     16.2         21.8       20.4 to 25.0  227     60        259          0       0       0
sf_cold    29.4         36.7       33.1 to 41.7  80      58        480          0       0       0
fs_hot     23.1         28.9       27.4 to 32.4  89      76        290          0       0       0
=========  ===========  =========  ============  ======  ========  ===========  ======  ======  =========

The integration ratio is the shorter integration time of the two clocks over
the plate time constant, and must be at least 10. Every decision at ss_cold is
taken 49 ns after CLK rises, inside the 62.5 ns half cycle of the 8 MHz clock.

The comparator's budget is 0.4 pJ for the five decisions of a conversion at
tt, 80 fJ a decision. The resized comparator takes 118 fJ (0.59 pJ for five
decisions), so it does not meet that budget. The first column's comparator took
61 fJ. Runs of comparator_timing at tt with other sizes (ngspice outside
signoff, 2026-12-26) show where the energy goes:

========================================================  ======
Sizes                                                     Energy
                                                          (fJ)
========================================================  ======
first column: pair 4 / 1.5, latch 0.5 / 0.5               61
pair 8 / 3, latch 0.5 / 0.5                               69
pair 4 / 1.5, every latch device 2 / 0.5                  118
pair 8 / 3, every latch device 2 / 0.5                    127
pair 8 / 3, NMOS pair 0.5 / 0.5, inputs 1 / 0.5           73
pair 8 / 3, NMOS pair 1.4 / 0.5, inputs 2 / 0.25          90
pair 8 / 3, NMOS pair 2 / 0.5, inputs 2 / 0.25            98
pair 8 / 3, NMOS pair 2 / 0.5, inputs 4 / 0.25 (chosen)   118
========================================================  ======

The PMOS pair is at 0.5 / 0.5 um in the last four lines. Most of the energy
is the gate capacitance of the latch devices, which one latch output charges to
VDD at every decision. The one set of sizes under 80 fJ (73 fJ, NMOS pair at
0.25 um2) leaves that pair a share of about 1.6 mV at ff_hot, estimated from
the shares above, and 90 fJ (NMOS pair at 0.7 um2) still leaves a sigma of
about 1.45 mV in all, so the offset was given priority.

Trip point on the real lines
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

comparator_line runs the comparator on the extracted netlist of the drawn unit
array, with its DAC, offset unit, replica line, row drivers and both reset
switches, and kit buffers on RESET, CMPCLK and SEL. The lines are reset,
released as at share, and one cycle later the DAC steps from 0 to D while a
bench unit (cap_cmim, 1.8 um square) on CL steps down by D times VREF, plus a
nudge. An identical unit on RL is held still. The bench unit lacks the extra
fringe of a drawn unit, so it does not return the trial's charge exactly, and
the difference grows with D; the trip point is therefore read as the input
that the comparator sees, not as the nudge. One
LSB is the step of V(RL) - V(CL) for a step of one unit times VREF of nudge at
D = 0. A bisection of 10 decisions over a nudge of two LSB either side brackets
the trip point at each D, and the trip point is V(RL) - V(CL), taken 2 ns
before CMPCLK rises, midway between the closest high and low decisions, in LSB.
Its spread over D must stay within 0.05 LSB at ss_cold and fs_hot.

Its mean over D must also stay within 0.05 LSB at the same corners: RL falls
at each CMPCLK rise by the comparator's kickback, common mode, and a
capacitance mismatch between the lines turns a part of it into a difference.
The kickback grows with the input pair's gate area, so the mean is watched
beside the spread.

Runs of ``signoff sim signoff/column.toml comparator_line --corner CORNER -j 2``
(2026-12-26), comparator (with RST on the bench's RESET) and drivers from the
schematic, array extracted, short steps off (short_steps=0 in the deck):

=========  ========  ==========  ==========  ==========  ==========  ==========  =========  ========
Corner     LSB       D = 0       D = 16      D = 31      Spread      Mean        Undecided  CPU
           (mV)      (LSB)       (LSB)       (LSB)       (LSB)       (LSB)                  (min)
=========  ========  ==========  ==========  ==========  ==========  ==========  =========  ========
ss_cold    11.56     0.0022      0.0013      -0.0038     0.0059      -0.0001     0          9.4
fs_hot     11.26     -0.0012      -0.0015      -0.0010      0.0006      -0.0012     0          8.8
=========  ========  ==========  ==========  ==========  ==========  ==========  =========  ========

The bracket of 10 decisions is about 0.004 LSB wide, so the spreads are near
the bisection's resolution. The LSB is about 7 % below the first column's
(12.36 mV at ss_cold), because the larger input pair adds its gate
capacitance to each line: 11.56 mV is a line capacitance of about 334 fF
against 312 fF. The integration time is more than 100 times the slowest
plate's time constant, so the kickback is shared alike between the lines
whatever the DAC's state.

With the short steps on, one transient of this testbench at ss_cold took about
5640 time points against about 1290 without them (the first two transients of
a run that was stopped, 2026-12-26), so the two corners would take about four
times the 18.2 CPU-minutes above, against 10 CPU-minutes that CI's budget gives
comparator_line and comparator_timing together (comparator_timing takes
2.0 CPU-minutes at its five corners). An earlier version of this testbench read
the trip point as the nudge over VREF within half an LSB; on the extracted
array at ss_cold it found no trip point at D = 16 and 31, because of the bench
unit's missing fringe (doc/failures.rst).

Noise
~~~~~

Both figures below are estimates. The table comes from ``signoff sim
signoff/column.toml comparator_noise --corner CORNER`` at each corner (runs
of 2026-12-26, schematic, the sizes above). ngspice has no periodic noise
analysis, and its devices are silent in transient. comparator_noise first runs one
evaluation of a free copy of the comparator with 1 mV of input, which gives the
integration time T and the tail store's voltage halfway through it. A second
copy is then biased as it integrates: CLK high, the tail store held at that
voltage, the latch outputs held at ground so the latch cannot regenerate, and
the first-stage outputs fed from VDD through noiseless inductors. The
input-referred spectrum of the .noise run (from V(first_p, first_n) back to
INP), weighted by the integrate window (sin(pi f T)/(pi f T))^2 and integrated
from 100 kHz to 10 GHz, gives the comparator noise. Noise below 100 kHz changes
little over many conversions and reads as a drift of the offset. The kit's MOS
models are PSP 103.6, loaded as OSDI, and the run uses ngspice's default solver
because KLU breaks .noise. The density at 1 MHz is 51 to 92 nV/sqrt(Hz). With
the first column's pair it stayed within 10% of its 1 MHz value from 100 kHz to
100 MHz at tt, the white noise of the weakly inverted pair; that flatness was
not checked again for the present pair. The free copy's inputs are ideal
sources, so its integration time is longer than on the lines
(comparator_timing).

=========  ==============  ===============  ==============
Corner     T (ns)          Density at       Comparator
                           1 MHz (nV/rtHz)  noise (uV rms)
=========  ==============  ===============  ==============
tt         42.5            62.9             211
ss_cold    103.0           92.3             198
ff_hot     18.5            51.1             257
sf_cold    61.4            72.8             203
fs_hot     29.1            59.2             239
=========  ==============  ===============  ==============

The first column's comparator gave 277 uV at tt and 333 uV at ff_hot in the
same testbench (runs of 2026-12-25).

Each line is sampled by its reset switch when RESET falls, which leaves kT/C
of the line's own capacitance on it. The comparator's input capacitance is a
part of that line capacitance and adds no kT/C of its own. With about 334 fF on
each line (from the LSB of comparator_line at ss_cold) this is 0.11 mV rms at
27 C and 0.12 mV at 70 C on one line, and 0.16 mV and 0.17 mV on the
difference of the two lines, which the comparator sees (sqrt(2 kT/C)).

Notes
-----

Energy at ff_hot is about twice the tt figure, because the store charges to a
higher voltage, the gates swing 1.32 V and the latch engages earlier. Only the
tt figure is budgeted.

The two figures below are of the first column's comparator (input pair at
4 / 1.5 um, latch devices at 0.5 / 0.5 um) and were not rerun for the present
sizes. The small-signal input capacitance of each input was 11.1 fF at tt with
CLK low (a separate AC run of the comparator alone at 1 MHz, schematic). With
CLK low the comparator drew 0.12 nA at tt and 5.8 nA at ff_hot, all of it
leakage (separate transient runs of the comparator alone with CLK held low for
300 ns, schematic). The input pair of four times the area adds its gate
capacitance to each line alike, which lowers the LSB (see the trip point above)
and leaves the charge balance unchanged.
