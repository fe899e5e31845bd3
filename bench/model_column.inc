* whole column under the cosimulated logic; the deck includes its case and the logic first
.param rsource=1k
.include bench/column_harness.inc

* both lines float until the first reset, so they start from an initial condition at ground
.ic v(xcolumn.cl)=0 v(xcolumn.rl)=0
.save v(valid) v(code4) v(code3) v(code2) v(code1) v(code0) v(cmpclk) v(sel4) v(sel3) v(sel2) v(sel1) v(sel0)
+ v(xcolumn.cl) v(xcolumn.rl) v(vref) v(xcolumn.xcmp.out_p) v(xcolumn.xcmp.out_n)
.tran 2n {stop} 0 {max_step}

.control
set wr_singlescale
set wr_vecnames
run
let valid = v(valid)
let code4 = v(code4)
let code3 = v(code3)
let code2 = v(code2)
let code1 = v(code1)
let code0 = v(code0)
let cmpclk = v(cmpclk)
let sel4 = v(sel4)
let sel3 = v(sel3)
let sel2 = v(sel2)
let sel1 = v(sel1)
let sel0 = v(sel0)
let cl = v(xcolumn.cl)
let rl = v(xcolumn.rl)
let vref = v(vref)
let out_p = v(xcolumn.xcmp.out_p)
let out_n = v(xcolumn.xcmp.out_n)
wrdata column.txt valid code4 code3 code2 code1 code0 cmpclk sel4 sel3 sel2 sel1 sel0 cl rl vref out_p out_n
.endc
