comparator on the real lines, trip point against the dac code
* trtol=1: with the default of 7 the trip point at tt read -0.076 lsb instead of zero
.options method=gear reltol=1e-4 trtol=1 num_threads=1
.include bench/column_netlist.inc
.param cycle=250n
.param ramp=10n
.param start=100n
.param code=0
.param nudge=0
.csparam cycle={cycle}
.csparam start={start}
.csparam vref={vref}

* short steps around the regeneration of each evaluation: breakpoints every 50 ps, after each of
* which ngspice restarts at a tenth of the gap, so no step in the window exceeds about 25 ps.
* the window holds the latch's parting in the bisections at both corners of the bench, 26 to 35 ns
* after the clock at fs_hot and 41 to 57.5 ns at ss_cold (latest_parting_ns without the window)
.param short_steps=1
.param window_from=24n
.param window_to=60n
.param window_at={start+3*cycle/2+window_from+(1-short_steps)*1}
vshort_steps short_steps 0 pulse(0 1m {window_at} 50p 50p 50p 200p {(window_to-window_from)/200p})
rshort_steps short_steps 0 1meg

* supplies rise from zero, so the operating point is unique and the sr latch powers up on its own
vdd vdd 0 pwl(0 0 {ramp} {vdd})
vbuffers buffers 0 pwl(0 0 {ramp} {vdd})
vref_source vref_source 0 pwl(0 0 {ramp} {vref})
.include bench/reference.inc

* column decoupling, 1.2 pF
xdecap0 vref 0 cap_cmim w=20u l=20u
xdecap1 vref 0 cap_cmim w=20u l=20u

* the array, extracted once drawn; rows idle, write port off
xarray 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ row0 row1 row2 row3 row4 row5 row6 row7 row8 row9 row10 row11 row12 row13 row14 row15
+ rrst0 rrst1 rrst2 rrst3 rrst4 rrst5 rrst6 rrst7 rrst8 rrst9 rrst10 rrst11 rrst12 rrst13 rrst14 rrst15
+ offset_row offset_rrst sel4 sel3 sel2 sel1 sel0 cl rl vref vdd 0 cap_array

* row drivers with x and compute low, so every row plate is held at ground through rrst
xrow0 0 0 row0 rrst0 vref vdd 0 row_driver
xrow1 0 0 row1 rrst1 vref vdd 0 row_driver
xrow2 0 0 row2 rrst2 vref vdd 0 row_driver
xrow3 0 0 row3 rrst3 vref vdd 0 row_driver
xrow4 0 0 row4 rrst4 vref vdd 0 row_driver
xrow5 0 0 row5 rrst5 vref vdd 0 row_driver
xrow6 0 0 row6 rrst6 vref vdd 0 row_driver
xrow7 0 0 row7 rrst7 vref vdd 0 row_driver
xrow8 0 0 row8 rrst8 vref vdd 0 row_driver
xrow9 0 0 row9 rrst9 vref vdd 0 row_driver
xrow10 0 0 row10 rrst10 vref vdd 0 row_driver
xrow11 0 0 row11 rrst11 vref vdd 0 row_driver
xrow12 0 0 row12 rrst12 vref vdd 0 row_driver
xrow13 0 0 row13 rrst13 vref vdd 0 row_driver
xrow14 0 0 row14 rrst14 vref vdd 0 row_driver
xrow15 0 0 row15 rrst15 vref vdd 0 row_driver
xrow_offset vdd 0 offset_row offset_rrst vref vdd 0 row_driver

* reset switches and comparator as in the column
xreset_cl reset cl vref vdd 0 reset_switch
xreset_rl reset rl vref vdd 0 reset_switch
xcmp rl cl cmpclk reset dec vdd 0 comparator
xload_p dec_b dec vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xload_n dec_b dec 0 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* logic pins through kit buffers on their own supply
* reset falls at the start of the first cycle, as at share; the trial is set one cycle later and
* decided in the second half of that cycle
vreset_logic reset_logic 0 pwl(0 0 {ramp} {vdd} {start} {vdd} {start+0.2n} 0)
vcmpclk_logic cmpclk_logic 0 pwl(0 0 {start+3*cycle/2} 0 {start+3*cycle/2+0.2n} {vdd} {start+2*cycle} {vdd} {start+2*cycle+0.2n} 0)
vsel4_logic sel4_logic 0 pwl(0 0 {start+cycle} 0 {start+cycle+0.2n} {vdd*floor(code/16-2*floor(code/32))})
vsel3_logic sel3_logic 0 pwl(0 0 {start+cycle} 0 {start+cycle+0.2n} {vdd*floor(code/8-2*floor(code/16))})
vsel2_logic sel2_logic 0 pwl(0 0 {start+cycle} 0 {start+cycle+0.2n} {vdd*floor(code/4-2*floor(code/8))})
vsel1_logic sel1_logic 0 pwl(0 0 {start+cycle} 0 {start+cycle+0.2n} {vdd*floor(code/2-2*floor(code/4))})
vsel0_logic sel0_logic 0 pwl(0 0 {start+cycle} 0 {start+cycle+0.2n} {vdd*floor(code/1-2*floor(code/2))})
xbuffer_reset reset reset_logic buffers 0 sg13g2_buf_1
xbuffer_cmpclk cmpclk cmpclk_logic buffers 0 sg13g2_buf_1
xbuffer_sel4 sel4 sel4_logic buffers 0 sg13g2_buf_1
xbuffer_sel3 sel3 sel3_logic buffers 0 sg13g2_buf_1
xbuffer_sel2 sel2 sel2_logic buffers 0 sg13g2_buf_1
xbuffer_sel1 sel1 sel1_logic buffers 0 sg13g2_buf_1
xbuffer_sel0 sel0 sel0_logic buffers 0 sg13g2_buf_1

* one unit on each line for the search; the rl unit is held still
* the cl unit's plate steps down by code times vref as the dac steps up, which returns exactly the
* trial's charge, plus the nudge under search. Its plate goes far below ground, which a cap_cmim
* takes linearly (area and perimeter terms only).
vbench bench_source 0 pwl(0 0 {start+cycle} 0 {start+cycle+1n} {nudge-code*vref})
rbench bench_source bench_plate 1k
xbench_cl cl bench_plate cap_cmim w=1.8u l=1.8u
xbench_rl rl 0 cap_cmim w=1.8u l=1.8u

.control
save v(dec) v(cl) v(rl) v(vdd) v(xcmp.out_p) v(xcmp.out_n)
* state that outlives one analysis is kept in variables, because each run opens a new plot
let sample_at = start + 3*cycle/2 - 2n
let decide_at = start + 2*cycle - 1n
let stop = start + 2*cycle + 1n
set sample_at = $&sample_at
set decide_at = $&decide_at
set stop = $&stop
set vref = $&vref
let clock_rise = start + 3*cycle/2
let clock_fall = start + 2*cycle
set clock_rise = $&clock_rise
set clock_fall = $&clock_fall
set undecided = 0
set lost = 0
set latest_parting = 0

* one lsb of input, from the line's step for one unit of nudge at code 0
alterparam code=0
foreach side 0 1
  let nudge = ($side - 0.5) * $vref
  alterparam nudge=$&nudge
  reset
  tran 1n $stop 0 5n
  meas tran rl_side find v(rl) at=$sample_at
  meas tran cl_side find v(cl) at=$sample_at
  meas tran supply find v(vdd) at=$decide_at
  let upper = v(xcmp.out_p)*(v(xcmp.out_p) ge v(xcmp.out_n)) + v(xcmp.out_n)*(v(xcmp.out_p) lt v(xcmp.out_n))
  meas tran peak max upper from=$clock_rise to=$clock_fall
  let count = $undecided + (peak lt supply/2)
  set undecided = $&count
  let input = rl_side - cl_side
  set input_$side = $&input
end
let lsb = abs($input_1 - $input_0)
set lsb = $&lsb

* bisection of the nudge for each code; the bench unit returns the trial's charge only to within
* the extracted unit's extra fringe, so the search spans two lsb either side and the trip point is
* read as the input across the comparator just before its clock
foreach code 0 16 31
  alterparam code=$code
  set low = -2
  set high = 2
  set highs = 0
  set lows = 0
  repeat 10
    let middle = ($low + $high)/2
    set middle = $&middle
    let nudge = $middle * $vref
    alterparam nudge=$&nudge
    reset
    tran 1n $stop 0 5n
    meas tran supply find v(vdd) at=$decide_at
    meas tran dec_test find v(dec) at=$decide_at
    meas tran rl_test find v(rl) at=$sample_at
    meas tran cl_test find v(cl) at=$sample_at
    let input = rl_test - cl_test

    * an undecided evaluation ends the search: dec still holds the previous decision
    let upper = v(xcmp.out_p)*(v(xcmp.out_p) ge v(xcmp.out_n)) + v(xcmp.out_n)*(v(xcmp.out_p) lt v(xcmp.out_n))
    meas tran peak max upper from=$clock_rise to=$clock_fall
    if peak lt supply/2
      let count = $undecided + 1
      set undecided = $&count
      set lost = 1
      echo "Error: undecided evaluation at code $code, nudge $middle lsb"
      break
    end
    let half = supply/2
    set half = $&half
    meas tran parted when upper=$half rise=1 from=$clock_rise
    let latest = max($latest_parting, (parted - $clock_rise)*1e9)
    set latest_parting = $&latest

    * dec high: cl is still below rl, so the nudge goes up
    if dec_test gt supply/2
      set low = $middle
      set input_high = $&input
      let count = $highs + 1
      set highs = $&count
    else
      set high = $middle
      set input_low = $&input
      let count = $lows + 1
      set lows = $&count
    end
  end
  if ($highs eq 0) or ($lows eq 0)
    echo "Error: no trip point within two lsb at code $code"
  end
  let trip = ($input_high + $input_low)/2 / $lsb
  set trip_$code = $&trip
end

* trip points as input in lsb, and their spread over the codes
let lsb_mv = $lsb * 1e3
let trip_d0_lsb = $trip_0
let trip_d16_lsb = $trip_16
let trip_d31_lsb = $trip_31
let highest = max(max(trip_d0_lsb, trip_d16_lsb), trip_d31_lsb)
let lowest = min(min(trip_d0_lsb, trip_d16_lsb), trip_d31_lsb)
let trip_spread_lsb = highest - lowest
let trip_mean_lsb = (trip_d0_lsb + trip_d16_lsb + trip_d31_lsb)/3
let undecided = $undecided
let latest_parting_ns = $latest_parting
print undecided latest_parting_ns
if $lost eq 0
  print lsb_mv trip_d0_lsb trip_d16_lsb trip_d31_lsb trip_spread_lsb trip_mean_lsb
end
.endc
.end
