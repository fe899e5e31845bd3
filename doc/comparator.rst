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
sets q low and DEC low. RESET is high from power-up until the first share and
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

===========================  ============  ===================================================
Devices                      W/L (um)      Reason
===========================  ============  ===================================================
input pair (NMOS)            4 / 1.5       6 um2 each for the offset; the long channel lowers
                                           the threshold so the pair conducts at ss_cold
first-stage precharge        0.15 / 0.13   recharges a few femtofarads in half a cycle
tail resistor (rhigh)        0.5 / 135     about 400 kOhm, sets the integration time
tail switch and clear        0.15 / 0.13   short channel for low leakage while CLK is low
tail store (cap_cmim)        5.1 / 5.1     40 fF, bounds the charge of one evaluation
latch inputs (PMOS)          0.5 / 0.5     mismatch over the first-stage gain well below 1 mV
regenerative pair            0.5 / 0.5     same
second tail (PMOS)           0.3 / 0.13    charges only the latch outputs
output reset (NMOS)          0.15 / 0.13   empties the latch outputs while CLK is low
output buffers               0.5 / 0.13 P  threshold above the common rise of the latch
                             0.15 / 0.13 N outputs
SR latch                     0.3 / 0.13    symmetric, since a skew does not define the start
latch clear (PMOS)           1 / 0.13      sized to outdrive the NAND's two series NMOS
RST input inverter           minimum       one small gate on the column's RESET
DEC driver, clock input      minimum       logic loads only
===========================  ============  ===================================================

The kit's mismatch model gives each NMOS a threshold sigma of 3.9 mV um
divided by the square root of its gate area, so a pair of 1.7 um2 devices
alone would give about 4.2 mV (computed from the model's parameter). The
6 um2 devices give about 2.3 mV for the pair, and the latch devices are
referred to the input through the gain of the first stage. A PMOS input pair
(2.2 mV um) was tried in the timing testbench and rejected: at ss_cold, with
VDD at 1.08 V and the lines at 0.75 V, it has only 0.33 V of gate drive and did
not decide within the cycle.

Testbenches
-----------

Each testbench is run with ``signoff sim signoff/column.toml NAME --corner
CORNER`` from the project root (``--samples 30`` for the mismatch run). Every
deck sets ``method=gear reltol=1e-4 trtol=1``. With ngspice's default trtol the
bisection's result for one mismatch sample moved by 0.5 mV with the maximum
step, the nominal hysteresis read -0.7 to -1.1 mV instead of zero, the trip
point of comparator_line at tt read -0.076 LSB instead of zero, and one sample
stopped with a timestep too small. With trtol at 1 the result held to
0.1 uV from a maximum step of 5 ns down to 0.5 ns.

=====================  ====================================================  ===============
Testbench              Content                                               Time
=====================  ====================================================  ===============
comparator_offset      comparator between two lines of replica units with    31 s a sample
                       both reset switches and VREF through 10 Ohm; a step   at tt
                       of each sign, then one bisection of 11 decisions
                       after a high decision
comparator_hysteresis  the same deck with a second bisection after a low     59 s a sample
                       decision; prints the difference of the two            at tt
comparator_timing      comparator on its lines, 16 DAC cells held at VREF    23 s at tt
                       and 4 stepping the input through the same PMOS,
                       4 MHz and 8 MHz, and a step on one unit of each kind
                       of plate driver
comparator_line        comparator on the extracted unit array, row drivers,  4.1 min at
                       reset switches, kit buffers on SEL, RESET and         fs_hot, 4.7 min
                       CMPCLK; bisection of 10 decisions at each of D = 0,   at ss_cold
                       16 and 31
comparator_noise       .noise of the first stage at the point where it       2 s at tt
                       integrates
=====================  ====================================================  ===============

comparator_offset, comparator_timing and comparator_line run in CI.
comparator_hysteresis and comparator_noise have no row and are run with
``signoff sim``; their figures below name the run.

Results
-------

The figures of comparator_offset, comparator_timing, comparator_hysteresis
and comparator_noise come from the schematic (transistors, the kit's models,
estimated wire loads on the lines). Those of comparator_line come from the
schematic of the comparator, row drivers and reset switches on the extracted
netlist of the drawn unit array.

Offset
~~~~~~

comparator_offset runs 30 fixed-seed mismatch samples at tt, clocked at
4 MHz. Each decision starts from power-up: one decision of known sign
(CL 23.4 mV, about 2 LSB, below or above RL), a reset of both lines, and
the decision under test, whose plate level is set by a bisection of 11
decisions over +-0.171 V of plate, which moves the input by about +-13 mV,
six sigma of the offset. The offset is V(INP) - V(INN) measured on the lines
midway between the closest high and low decisions, and the residue is half
the distance between them. comparator_hysteresis is the same deck with a
second bisection after a low decision, and prints the difference of the two
as the hysteresis. Each sample prints the threshold shift of its input pair,
read at the operating point from the model's vth of both devices, beside its
offset, so every sample shows its own draw. In every sample the step with CL
2 LSB below RL set DEC high and the step with CL 2 LSB above RL gave DEC low
(polarity_ok = 1).

The table comes from ``signoff sim signoff/column.toml comparator_hysteresis
--corner tt --samples 30`` (run of 2026-12-25, schematic, 29.4 CPU-minutes),
made before the SR latch got its clear; the clear sits behind the dynamic
latch and is off while RST is low, as in these benches. The first bisection of
comparator_hysteresis is the whole of comparator_offset, whose sigma in the CI
run of 2026-12-25, with the clear, is given in doc/datasheet.rst.

==========================================  ======================
Figure                                      Value
==========================================  ======================
offset sigma                                2.12 mV
offset mean                                 -0.06 mV
offset range                                -4.36 mV to 4.63 mV
threshold shift of the input pair, sigma    2.19 mV
correlation of offset and threshold shift   0.94
offset less threshold shift, sigma          0.75 mV
hysteresis                                  -0.024 mV to 0.036 mV
residue at the closest decisions            6.0 uV to 6.1 uV
polarity step                               passed in every sample
==========================================  ======================

The threshold shift of the input pair sets most of each sample's offset, and
the rest comes from the latch devices. The hysteresis stays within two steps
of the bisection, so the previous decision does not move the trip point.

Timing and energy
~~~~~~~~~~~~~~~~~

comparator_timing gives inputs of about 1.16 mV of either sign, measured on the
lines, at 4 MHz and 8 MHz. Integration is the time from CLK rising through VDD/2
until the latch outputs are 10% of VDD apart, the point at which the latch has
tripped and the first stage no longer sets the result. Decision is the time
from CLK rising to DEC crossing VDD/2. Energy is the charge drawn from VDD over
one whole 250 ns cycle in which DEC changes state, times VDD, the larger of the
two directions. The plate time constant is the time for a plate to recover to
1/e of a 10 mV step on its unit's line side, the largest of a DAC plate held at
VREF through its PMOS (always the slowest), a DAC plate held at ground and a
replica plate. The decision errors count wrong start states, wrong decisions
at the end of each evaluation, and decisions lost before the next one, over
four cycles at each clock.

The table comes from the CI run of 2026-12-25 (schematic, comparator with its
latch clear, RST low).

=========  ===========  ============  =========  ========  ===========  =========  =========
Corner     Integration  Decision      Energy     Plate     Integration  Errors     Errors
           (ns)         (ns)          (fJ)       tau (ps)  ratio        4 MHz      8 MHz
=========  ===========  ============  =========  ========  ===========  =========  =========
tt         11.3         13.5          61         69        158          0          0
ss_cold    16.9         19.5          41         100       163          0          0
ff_hot     7.5          9.3           109        50        147          0          0
sf_cold    12.6         14.8          44         56        218          0          0
fs_hot     10.8         13.5          53         72        145          0          0
=========  ===========  ============  =========  ========  ===========  =========  =========

The integration ratio is the shorter integration time of the two clocks over
the plate time constant, and must be at least 10.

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

CI run of 2026-12-25, comparator (with RST on the bench's RESET) and drivers
from the schematic, array extracted:

=========  ========  ==========  ==========  ==========  ==========
Corner     LSB       D = 0       D = 16      D = 31      Spread
           (mV)      (LSB)       (LSB)       (LSB)       (LSB)
=========  ========  ==========  ==========  ==========  ==========
ss_cold    12.36     0.0022      -0.0021     -0.0018     0.0043
fs_hot     12.12     0.0020      0.0017      -0.0016     0.0036
=========  ========  ==========  ==========  ==========  ==========

The bracket of 10 decisions is about 0.004 LSB wide, so both spreads are at
the bisection's resolution. The integration time is more than 100 times the
slowest plate's time constant, so the kickback is shared alike between the
lines whatever the DAC's state. An earlier version of this bench read the trip
point as the nudge over VREF within half an LSB; on the extracted array at
ss_cold it found no trip point at D = 16 and 31, because of the bench unit's
missing fringe (doc/failures.rst).

Noise
~~~~~

Both figures below are estimates. The table comes from ``signoff sim
signoff/column.toml comparator_noise --corner CORNER`` at each corner (runs
of 2026-12-25, schematic, made before the SR latch got its clear, which the
first stage does not see). ngspice has no periodic noise analysis, and
its devices are silent in transient. comparator_noise first runs one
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
because KLU breaks .noise. The density at 1 MHz is 46 to 57 nV/sqrt(Hz), and at
tt it stays within 10% of that from 100 kHz to 100 MHz, so the figure is set by
the white noise of the weakly inverted pair. The free copy's inputs are ideal
sources, so its integration time is longer than on the lines (comparator_timing).

=========  ==============  ===============  ==============
Corner     T (ns)          Density at       Comparator
                           1 MHz (nV/rtHz)  noise (uV rms)
=========  ==============  ===============  ==============
tt         15.6            50.0             277
ss_cold    27.4            57.2             240
ff_hot     8.9             45.6             333
sf_cold    19.7            51.2             253
fs_hot     13.2            51.7             310
=========  ==============  ===============  ==============

Each line is sampled by its reset switch when RESET falls, which leaves kT/C on
it. With 276 fF on each line this is 122 uV rms at 27 C and 131 uV at 70 C
on one line, and 173 uV and 185 uV on the difference of the two lines, which
the comparator sees (sqrt(2 kT/C)).

Notes
-----

Energy at ff_hot is above the tt figure because the store charges to a higher
voltage and the gates swing 1.32 V. Only the tt figure is budgeted.

The small-signal input capacitance of each input is 11.1 fF at tt with CLK low
(a separate AC run of the comparator alone at 1 MHz, schematic). This is well
below the 50 fF that the line's budget allows, so the line capacitance is about
276 fF rather than 320 fF.

With CLK low the comparator draws 0.12 nA at tt and 5.8 nA at ff_hot, all of it
leakage (separate transient runs of the comparator alone with CLK held low for
300 ns, schematic).
