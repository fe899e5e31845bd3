weight pattern written through the write port and read back by one-hot conversions
* ngspice cuts trtol to 1 for the xspice bridges, and the cosimulated logic needs that:
* with trtol at 7, rejected steps reached back past events that icarus had already taken
* reltol 1e-3 against 1e-4 moved the smallest margin by 0.0002 lsb at half the run time
.options method=gear reltol=1e-3
.param max_step=10n
.include tests/cases/memory/timing.inc
.include tests/cases/memory/stimulus.inc
.include bench/conversion.inc
.end
