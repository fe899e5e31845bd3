* kit buffers on the x and write pins, for the benches with a power row; the stimulus drives their
* inputs (the _drive nodes)

* x inputs, one row driver each
vinputs inputs 0 {vdd}
.save i(vinputs)
xbuffer_x0 x0 x0_drive inputs 0 sg13g2_buf_1
xbuffer_x1 x1 x1_drive inputs 0 sg13g2_buf_1
xbuffer_x2 x2 x2_drive inputs 0 sg13g2_buf_1
xbuffer_x3 x3 x3_drive inputs 0 sg13g2_buf_1
xbuffer_x4 x4 x4_drive inputs 0 sg13g2_buf_1
xbuffer_x5 x5 x5_drive inputs 0 sg13g2_buf_1
xbuffer_x6 x6 x6_drive inputs 0 sg13g2_buf_1
xbuffer_x7 x7 x7_drive inputs 0 sg13g2_buf_1
xbuffer_x8 x8 x8_drive inputs 0 sg13g2_buf_1
xbuffer_x9 x9 x9_drive inputs 0 sg13g2_buf_1
xbuffer_x10 x10 x10_drive inputs 0 sg13g2_buf_1
xbuffer_x11 x11 x11_drive inputs 0 sg13g2_buf_1
xbuffer_x12 x12 x12_drive inputs 0 sg13g2_buf_1
xbuffer_x13 x13 x13_drive inputs 0 sg13g2_buf_1
xbuffer_x14 x14 x14_drive inputs 0 sg13g2_buf_1
xbuffer_x15 x15 x15_drive inputs 0 sg13g2_buf_1

* write pins, one wordline driver or write driver input each, on the logic pins' supply
xbuffer_wdata wdata wdata_drive buffers 0 sg13g2_buf_1
xbuffer_wwl0 wwl0 wwl0_drive buffers 0 sg13g2_buf_1
xbuffer_wwl1 wwl1 wwl1_drive buffers 0 sg13g2_buf_1
xbuffer_wwl2 wwl2 wwl2_drive buffers 0 sg13g2_buf_1
xbuffer_wwl3 wwl3 wwl3_drive buffers 0 sg13g2_buf_1
xbuffer_wwl4 wwl4 wwl4_drive buffers 0 sg13g2_buf_1
xbuffer_wwl5 wwl5 wwl5_drive buffers 0 sg13g2_buf_1
xbuffer_wwl6 wwl6 wwl6_drive buffers 0 sg13g2_buf_1
xbuffer_wwl7 wwl7 wwl7_drive buffers 0 sg13g2_buf_1
xbuffer_wwl8 wwl8 wwl8_drive buffers 0 sg13g2_buf_1
xbuffer_wwl9 wwl9 wwl9_drive buffers 0 sg13g2_buf_1
xbuffer_wwl10 wwl10 wwl10_drive buffers 0 sg13g2_buf_1
xbuffer_wwl11 wwl11 wwl11_drive buffers 0 sg13g2_buf_1
xbuffer_wwl12 wwl12 wwl12_drive buffers 0 sg13g2_buf_1
xbuffer_wwl13 wwl13 wwl13_drive buffers 0 sg13g2_buf_1
xbuffer_wwl14 wwl14 wwl14_drive buffers 0 sg13g2_buf_1
xbuffer_wwl15 wwl15 wwl15_drive buffers 0 sg13g2_buf_1
