weight pattern written through the write port and read back by one-hot conversions
.param max_step=10n
.param power_row=0
.include tests/cases/memory/timing.inc
.include tests/cases/memory/stimulus.inc
.include bench/conversion.inc
.end
