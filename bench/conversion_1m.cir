whole column at 1 MS/s with an 8 MHz clock against the ideal popcount
* ngspice cuts trtol to 1 for the xspice bridges, and the cosimulated logic needs that:
* with trtol at 7, rejected steps reached back past events that icarus had already taken
* reltol 1e-3 against 1e-4 moved the smallest margin by 0.0002 lsb at half the run time
* trapezoidal: with gear at this reltol one step flipped all sixteen bitcells at once with no write
* (memory, sf_cold) and others stopped with a timestep too small (doc/failures.rst); trap ran
* those decks through in the same time, margins within 0.002 lsb and power within 2 %
* klu: sparse 1.3 stopped two of twenty mismatch runs under trap, at a write pin's edge; klu ran
* one of them through with residues within 0.006 mv (doc/failures.rst)
.options method=trap reltol=1e-3 klu
.param max_step=10n
.include tests/cases/conversion_1m/timing.inc
.include tests/cases/conversion_1m/stimulus.inc
.include bench/conversion.inc
.end
