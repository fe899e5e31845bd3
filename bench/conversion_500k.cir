whole column at 500 kS/s against the ideal popcount
.param max_step=10n
.param power_row=1
.include tests/cases/conversion_500k/timing.inc
.include tests/cases/conversion_500k/stimulus.inc
.include bench/pin_buffers.inc
.include bench/conversion.inc
.end
