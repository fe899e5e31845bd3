* the model's line terms: the column's control pins driven by the bench, v(cl) - v(rl) read before each
* clock rise; the same solver as the whole-column conversions that the model is compared with
.options method=gear reltol=1e-3 klu
.include tests/cases/model_lines/timing.inc
.param rsource=1k

* supplies as in the conversion benches; reset is high at the operating point
vdd vdd 0 {vdd}
vref vref_source 0 {vref}
.include bench/reference.inc

.include tests/cases/model_lines/stimulus.inc

xcolumn vdd 0 vref x0 x1 x2 x3 x4 x5 x6 x7 x8 x9 x10 x11 x12 x13 x14 x15
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ wdata reset compute sel4 sel3 sel2 sel1 sel0 cmpclk dec stackcap_column
cdec dec 0 2f

.save v(xcolumn.cl) v(xcolumn.rl)
.tran 2n {stop} 0 10n

.control
set wr_singlescale
set wr_vecnames
run
let cl = v(xcolumn.cl)
let rl = v(xcolumn.rl)
wrdata lines.txt cl rl
.endc
