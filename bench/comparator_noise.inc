* .noise runs on the default solver: klu breaks it
.options method=gear reltol=1e-4 trtol=1 num_threads=1
.param store_bias=0
.param cycle=250n

* free-running copy: gives the integration time and the tail store's voltage halfway through it
vdd vdd 0 {vdd}
vinp_free inp_free 0 {vref+1m}
vinn_free inn_free 0 {vref}
vclk clk_source 0 pulse(0 {vdd} {cycle/2-0.5n} 1n 1n {cycle/2-1n} {cycle})
rclk clk_source clk 1k
xfree inp_free inn_free clk 0 dec_free vdd 0 comparator

* biased copy: clock held high, tail store held at the halfway voltage, latch outputs held at ground
* so the latch cannot regenerate; the first-stage outputs are fed from vdd through noiseless
* inductors, which leaves the input pair's own noise as the only source at the output
vinp inp 0 dc {vref} ac 1
vinn inn 0 {vref}
xbiased inp inn vdd 0 dec_biased vdd 0 comparator
vstore xbiased.tail_store 0 {store_bias}
vout_p xbiased.out_p 0 0
vout_n xbiased.out_n 0 0
lfeed_p vdd xbiased.first_p 1
lfeed_n vdd xbiased.first_n 1

.control
save v(clk) v(xfree.out_p) v(xfree.out_n) v(xfree.tail_store)
tran 0.1n 250n 0 0.5n
meas tran supply find v(clk) at=200n
let half = supply/2
let tenth = supply/10
let apart = abs(v(xfree.out_p)-v(xfree.out_n))
meas tran clk_up when v(clk)=$&half rise=1
meas tran trip when apart=$&tenth rise=1 from=$&clk_up
let integration = trip - clk_up
let halfway = clk_up + integration/2
meas tran store_halfway find v(xfree.tail_store) at=$&halfway
set integration = $&integration
set store_halfway = $&store_halfway

alterparam store_bias=$store_halfway
reset
noise v(xbiased.first_p, xbiased.first_n) vinp dec 50 100k 10g

* input-referred noise through the integrate window, |sinc(pi f T)|^2 with T the integration time;
* below 100 khz the noise changes little over many conversions and reads as a drift of the offset
setplot noise1
let window = pi * frequency * $integration
let weighted = inoise_spectrum^2 * (sin(window)/window)^2
let total = integ(weighted)
let noise_uv = sqrt(total[length(total)-1]) * 1e6
* 50 points a decade from 100 khz, so point 50 is 1 mhz
let density_nv = inoise_spectrum[50] * 1e9
let integration_ns = $integration * 1e9
let store_mv = $store_halfway * 1e3
print noise_uv density_nv integration_ns store_mv
.endc
