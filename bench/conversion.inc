* whole-column conversion run shared by the converting benches; the deck includes its case first
* and sets power_row, 1 where a power row counts the kit buffers of bench/pin_buffers.inc

* gear with klu at reltol 1e-3 (doc/failures.rst): with sparse 1.3 one step flipped every bitcell
* during a decision and some runs stopped with a timestep too small; trap rang on a bitcell's nodes
* until it flipped and moved the comparator's decisions; reltol 1e-4 took twice the time for
* 0.0002 lsb of margin. ngspice cuts trtol to 1 for the xspice bridges, which the cosimulated logic
* needs: at 7, rejected steps reached back past events that icarus had already taken.
.options method=gear reltol=1e-3 klu

.include bench/column_netlist.inc
.include bench/sar_logic.inc
.param rsource=1k
.include bench/column_harness.inc

* a .meas line would run the analysis once more in batch mode, so the measures stay in .control
.csparam supply={vdd}
.csparam power_from={power_from}
.csparam power_to={power_to}
.csparam power_row={power_row}

* both lines float until the first reset, so they start from an initial condition at ground
.ic v(xcolumn.cl)=0 v(xcolumn.rl)=0
.save v(valid) v(code4) v(code3) v(code2) v(code1) v(code0) v(cmpclk) v(sel4) v(sel3) v(sel2) v(sel1) v(sel0)
+ v(xcolumn.cl) v(xcolumn.rl) v(vref) v(xcolumn.xcmp.out_p) v(xcolumn.xcmp.out_n) i(vdd) i(vref) i(vbuffers)

* the deck caps the step; ngspice would otherwise step at the print step throughout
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
wrdata conversion.txt valid code4 code3 code2 code1 code0 cmpclk sel4 sel3 sel2 sel1 sel0 cl rl vref out_p out_n

* every charge that the column sets, valued at vdd: its supply, the reference, and the buffers on its pins
if power_row > 0
  meas tran ivdd_mean avg i(vdd) from=$&power_from to=$&power_to
  meas tran ivref_mean avg i(vref) from=$&power_from to=$&power_to
  meas tran ibuffers_mean avg i(vbuffers) from=$&power_from to=$&power_to
  meas tran iinputs_mean avg i(vinputs) from=$&power_from to=$&power_to
  let power_uw = -supply * (ivdd_mean + ivref_mean + ibuffers_mean + iinputs_mean) * 1e6
  let power_column_uw = -supply * (ivdd_mean + ivref_mean) * 1e6
  let power_pins_uw = -supply * (ibuffers_mean + iinputs_mean) * 1e6
  echo "power_uw = $&power_uw"
  echo "power_column_uw = $&power_column_uw"
  echo "power_pins_uw = $&power_pins_uw"
end
.endc
