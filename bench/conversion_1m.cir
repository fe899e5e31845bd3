whole column at 1 MS/s with an 8 MHz clock, every level once, against the ideal popcount
.param max_step=10n
.param power_row=0
.include tests/cases/conversion_1m/timing.inc
.include tests/cases/conversion_1m/stimulus.inc
.include bench/conversion.inc
.end
