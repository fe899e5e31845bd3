* start of the short steps after the falling clock edge that raises cmpclk (about 1.1 ns before
* cmpclk): 5 ns before the decision of comparator_timing at 1.2 mV, so the 8 ns window holds a
* balanced latch's later parting. Chosen by supply, for the corners of make mismatch: ss_cold at
* 1.08 V, tt at 1.2 V, ff_hot at 1.32 V
.param window_from={vdd < 1.14 ? 34n : (vdd > 1.26 ? 11.5n : 21n)}
