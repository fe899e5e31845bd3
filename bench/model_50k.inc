* the 50 kS/s case of conversion_50k without the pin buffers, one conversion a level with 72 idle cycles each
.options method=gear reltol=1e-3 klu
.param max_step=40n
.include tests/cases/model_50k/timing.inc
.include tests/cases/model_50k/stimulus.inc
.include bench/model_column.inc
