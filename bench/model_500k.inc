* one conversion a level at 500 kS/s, every weight set; solver and step as in the conversion benches
* (trap rang on the bitcells and the comparator, doc/failures.rst)
.options method=gear reltol=1e-3 klu
.param max_step=10n
.include tests/cases/model_500k/timing.inc
.include tests/cases/model_500k/stimulus.inc
.include bench/model_column.inc
