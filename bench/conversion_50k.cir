whole column at 50 kS/s, one conversion a level, against the ideal popcount
* ngspice cuts trtol to 1 for the xspice bridges, and the cosimulated logic needs that:
* with trtol at 7, rejected steps reached back past events that icarus had already taken
* reltol 1e-3 against 1e-4 moved the smallest margin by 0.0002 lsb at half the run time
* klu: with sparse 1.3 one step flipped every bitcell during a decision (memory, sf_cold) and some
* runs stopped with a timestep too small; trap rang on a bitcell's nodes until it flipped, and moved
* the comparator's decisions (doc/failures.rst)
.options method=gear reltol=1e-3 klu
* 40 ns through the long idle stretches cut a fifth of the time and moved the margin by 0.0003 lsb
.param max_step=40n
.include tests/cases/conversion_50k/timing.inc
.include tests/cases/conversion_50k/stimulus.inc
.include bench/conversion.inc
.end
