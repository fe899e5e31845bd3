comparator offset on the replica and compute lines, bisection after a high decision
.param directions=1
* the plate range of 0.171 v moves the input by about 13 mv, six sigma of the offset
.param plate_range=0.171
.param polarity_step=0.314
.param bisection_steps=11
.param short_steps=1
.include bench/comparator_offset.inc
.end
