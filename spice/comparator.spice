* comparator: double-tail dynamic latch with an sr latch that holds DEC
.subckt comparator INP INN CLK RST DEC VDD VSS

* clock input, minimum size so the bridge sees one small gate
xm_clk_in_p clk_b CLK VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm_clk_in_n clk_b CLK VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* clock buffer, minimum size: it drives three minimum gates
xm_clk_buf_p clk_buf clk_b VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm_clk_buf_n clk_buf clk_b VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* input pair, 24 um2 each for about 1.1 mV of pair offset; long channel so it conducts at ss_cold
xm_in_p first_p INP common VSS sg13_lv_nmos w=8u l=3u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xm_in_n first_n INN common VSS sg13_lv_nmos w=8u l=3u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* first stage precharge, minimum size: a few femtofarads to recharge in half a cycle
xm_pre_p first_p clk_buf VDD VDD sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm_pre_n first_n clk_buf VDD VDD sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* first tail
* about 400 kohm of rhigh sets the integration time, at least 5 ns at the slow corners
* the resistor sits above the switch so the discharged store never shares charge with the common node directly
xr_tail common tail VSS rhigh w=0.5u l=135u
* minimum switch, short channel for low leakage while CLK is low
xm_tail_switch tail clk_buf tail_store VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
* 40 fF store bounds the charge of one evaluation, so the common node stops near 0.55 V
* and the input pair stays in weak inversion, which keeps the gain high and the energy low
xc_tail tail_store VSS cap_cmim w=5.1u l=5.1u
* minimum clear, empties the store while CLK is low
xm_tail_clear tail_store clk_b VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* second tail, small: the latch only charges its own outputs
xm_latch_tail latch_top clk_b VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* regenerative pair
* the pmos sit next to the shared latch_top, so no internal node of the latch is left floating with a state-dependent charge
* pmos at 0.25 um2: no share of the offset of their own, and at 1 um2 they raised the nmos share fivefold
xm_cross_pp feed_p out_n latch_top VDD sg13_lv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm_cross_pn feed_n out_p latch_top VDD sg13_lv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* nmos at 1 um2, the largest latch term at ff_hot
xm_cross_np out_p out_n VSS VSS sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm_cross_nn out_n out_p VSS VSS sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* latch inputs, pmos because the first-stage outputs fall; 1 um2 for the offset
* short channel: its higher threshold engages the latch later, after more first-stage gain
xm_gate_p out_p first_p feed_p VDD sg13_lv_pmos w=4u l=0.25u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm_gate_n out_n first_n feed_n VDD sg13_lv_pmos w=4u l=0.25u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* output reset, minimum size: it only empties the latch outputs while CLK is low
xm_clear_p out_p clk_b VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm_clear_n out_n clk_b VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* output buffers
* strong pmos puts the threshold above the common rise of the latch outputs before they part
* they also give the latch a load that does not depend on the held state
xm_set_p set_b out_p VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm_set_n set_b out_p VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm_clr_p clear_b out_n VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm_clr_n clear_b out_n VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* sr latch, symmetric nand pair of near-minimum gates: every evaluation sets or clears it
* it is not skewed: no sizing makes an operating point at full supply pick one state, and a 4:1 skew
* made ngspice stop with a timestep too small as dec switched; RST clears it instead (below)
xm_q_p1 q set_b VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm_q_p2 q q_b VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm_q_n1 q set_b q_mid VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm_q_n2 q_mid q_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm_qb_p1 q_b clear_b VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm_qb_p2 q_b q VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm_qb_n1 q_b clear_b qb_mid VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm_qb_n2 qb_mid q VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* clear on RST (doc/comparator.rst): minimum input inverter, 1 um pmos to outdrive the nand's series nmos
xm_rst_p rst_b RST VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm_rst_n rst_b RST VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm_hold_clear q_b rst_b VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* output driver, minimum size for the logic's input
xm_out_p DEC q_b VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm_out_n DEC q_b VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
.ends comparator
