weight pattern read back by one-hot conversions with short steps around each regeneration, for mismatch samples
.param max_step=10n
.param power_row=0
.include tests/cases/memory/timing.inc
.include tests/cases/memory/stimulus.inc
.include bench/regeneration_window.inc
.include tests/cases/memory/regeneration.inc
.include bench/conversion.inc
.end
