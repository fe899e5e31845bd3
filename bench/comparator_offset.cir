comparator offset on the replica and compute lines, bisection after a high decision
.param directions=1
* the plate range of 0.09 v moves the input by about 6.8 mv, six sigma of the offset, which nine
* decisions bracket within about 27 uv
.param plate_range=0.09
.param polarity_step=0.314
.param bisection_steps=9
.param short_steps=1
.include bench/comparator_offset.inc
.end
