* short steps where the latch regenerates, from each clock period's start (cmpclk rises about 1.1 ns
* after it); the window holds every decision of comparator_timing at the corners of make mismatch,
* chosen by supply: ss_cold at 1.08 V, tt at 1.2 V, ff_hot at 1.32 V
.param window_from={vdd < 1.14 ? 9n : (vdd > 1.26 ? 5n : 7n)}
.include tests/cases/regeneration_steps/steps.inc
