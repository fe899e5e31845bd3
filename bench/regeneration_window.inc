* start of the short steps after the falling clock edge that raises cmpclk (about 1.1 ns before
* it). In the column the latch parts later the smaller its input, by about 2.6, 4.4 and 5.9 ns for
* each factor e at ff_hot, tt and ss_cold, so each window holds the parting of inputs from about
* 1 mV down to a few tens of microvolts; larger inputs part earlier under the bench's own steps.
* Chosen by supply for the corners of make mismatch (ss_cold at 1.08 V, tt at 1.2 V, ff_hot at 1.32 V)
.param window_from={vdd < 1.14 ? 53n : (vdd > 1.26 ? 17n : 37n)}
