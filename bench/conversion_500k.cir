whole column at 500 kS/s against the ideal popcount
* ngspice cuts trtol to 1 for the xspice bridges, and the cosimulated logic needs that:
* with trtol at 7, rejected steps reached back past events that icarus had already taken
* reltol 1e-3 against 1e-4 moved the smallest margin by 0.0002 lsb at half the run time
* klu: with sparse 1.3 one step flipped every bitcell during a decision (memory, sf_cold) and some
* runs stopped with a timestep too small; trap rang on a bitcell's nodes until it flipped, and moved
* the comparator's decisions (doc/failures.rst)
.options method=gear reltol=1e-3 klu
.param max_step=10n
.include tests/cases/conversion_500k/timing.inc
.include tests/cases/conversion_500k/stimulus.inc
.include bench/conversion.inc
.end
