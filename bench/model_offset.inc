* comparator offset for the model: the offset bench's bisection with 12 decisions over a plate range
* of 0.86 v, about 65 mV or five lsb at the input, so that a systematic offset is still bracketed
.param directions=1
.param plate_range=0.86
.param polarity_step=1.0
.param bisection_steps=12
.param short_steps=1
.include bench/comparator_offset.inc
