* start of the short steps after the falling clock edge that raises cmpclk (about 1.1 ns before
* it), so that the window holds the parting of a latch whose input is within a few millivolts of
* its trip point. Chosen by supply for the corners of make mismatch (ss_cold at 1.08 V, tt at
* 1.2 V, ff_hot at 1.32 V) from the latch's parting against the residue in the column's runs
.param window_from={vdd < 1.14 ? 34n : (vdd > 1.26 ? 17n : 21n)}
