* column and sar logic on the bench's supplies and clock; the deck gives period, rsource and the stimulus

* vdd straight from its source, so that every newton iterate holds it: behind 1 ohm and 100 pf, an
* iterate of node vdd flipped every bitcell at once or stopped runs with a timestep too small
* (doc/failures.rst)
vdd vdd 0 {vdd}
vref vref_source 0 {vref}
.include bench/reference.inc

* kit buffers on their own supply drive the logic pins, so their charge is counted
vbuffers buffers 0 {vdd}

* bench clock, rising edges at (m + 1/2) periods
vclk clk_source 0 pulse(0 {vdd} {period/2} 1n 1n {period/2-1n} {period})
rclk clk_source clk {rsource}

xcolumn vdd 0 vref x0 x1 x2 x3 x4 x5 x6 x7 x8 x9 x10 x11 x12 x13 x14 x15
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ wdata reset compute sel4 sel3 sel2 sel1 sel0 cmpclk dec stackcap_column
xlogic clk rst_n speed dec reset_logic compute_logic sel4_logic sel3_logic sel2_logic sel1_logic sel0_logic
+ cmpclk_logic code4 code3 code2 code1 code0 valid vdd 0 sar_logic

* logic pins; compute carries the seventeen row drivers, about 0.2 pF
xbuffer_reset reset reset_logic buffers 0 sg13g2_buf_1
xbuffer_compute compute compute_logic buffers 0 sg13g2_buf_2
xbuffer_sel4 sel4 sel4_logic buffers 0 sg13g2_buf_1
xbuffer_sel3 sel3 sel3_logic buffers 0 sg13g2_buf_1
xbuffer_sel2 sel2 sel2_logic buffers 0 sg13g2_buf_1
xbuffer_sel1 sel1 sel1_logic buffers 0 sg13g2_buf_1
xbuffer_sel0 sel0 sel0_logic buffers 0 sg13g2_buf_1
xbuffer_cmpclk cmpclk cmpclk_logic buffers 0 sg13g2_buf_1

* dec drives the logic's input register, and the code outputs each drive one downstream
cdec dec 0 2f
ccode4 code4 0 2f
ccode3 code3 0 2f
ccode2 code2 0 2f
ccode1 code1 0 2f
ccode0 code0 0 2f
cvalid valid 0 2f
