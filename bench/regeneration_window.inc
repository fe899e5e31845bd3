* window start after the falling clock edge that raises cmpclk, by supply for the corners of make
* mismatch (ss_cold 1.08 V, tt 1.2 V, ff_hot 1.32 V). in the column the latch parts about 2.6, 4.4
* and 5.9 ns later for each factor e of smaller input at ff_hot, tt and ss_cold, so the 20 ns
* window holds inputs from about 1 mV down to a few tens of microvolts
.param window_from={vdd < 1.14 ? 53n : (vdd > 1.26 ? 17n : 37n)}
