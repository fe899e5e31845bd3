whole column at 50 kS/s, one conversion a level, against the ideal popcount
* 40 ns through the long idle stretches cut a fifth of the time and moved the margin by 0.0003 lsb
.param max_step=40n
.param power_row=1
.include tests/cases/conversion_50k/timing.inc
.include tests/cases/conversion_50k/stimulus.inc
.include bench/pin_buffers.inc
.include bench/conversion.inc
.end
