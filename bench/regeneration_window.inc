* start of the short steps after the falling clock edge that raises cmpclk (about 1.1 ns before
* cmpclk), from comparator_timing at the corners of make mismatch, chosen by supply: ss_cold at
* 1.08 V, tt at 1.2 V, ff_hot at 1.32 V
.param window_from={vdd < 1.14 ? 9n : (vdd > 1.26 ? 5n : 7n)}
