compute-line droop from share to the last decision
.options method=gear reltol=1e-4
.include bench/column_netlist.inc
.include tests/cases/droop/timing.inc
.param rsource=1k

* supplies as in the conversion benches; reset is high at the operating point, which clears the
* comparator's sr latch
vdd vdd 0 {vdd}
vref vref_source 0 {vref}
.include bench/reference.inc

* weights, inputs and the column's control pins, 1 kohm and 1 ns edges
.include tests/cases/droop/stimulus.inc

xcolumn vdd 0 vref x0 x1 x2 x3 x4 x5 x6 x7 x8 x9 x10 x11 x12 x13 x14 x15
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ wdata reset compute sel4 sel3 sel2 sel1 sel0 cmpclk dec stackcap_column
* dec drives one gate of the logic
cdec dec 0 2f

.save v(xcolumn.cl) v(xcolumn.rl) v(cmpclk) v(xcolumn.xcmp.out_p) v(xcolumn.xcmp.out_n)
.tran 2n {stop} 0 10n

.control
set wr_singlescale
set wr_vecnames
run
let cl = v(xcolumn.cl)
let rl = v(xcolumn.rl)
let cmpclk = v(cmpclk)
let out_p = v(xcolumn.xcmp.out_p)
let out_n = v(xcolumn.xcmp.out_n)
wrdata droop.txt cl rl cmpclk out_p out_n
.endc
.end
