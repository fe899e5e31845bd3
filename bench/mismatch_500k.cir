whole column at 500 kS/s with short steps around each regeneration, for mismatch samples
.param max_step=10n
.param power_row=1
.include tests/cases/conversion_500k/timing.inc
.include tests/cases/conversion_500k/stimulus.inc
.include bench/pin_buffers.inc
.include bench/regeneration_window.inc
.include tests/cases/conversion_500k/regeneration.inc
.include bench/conversion.inc
.end
