* trtol=1: with the default of 7 the trip point of a mismatch sample moved by 0.5 mV with the
* maximum step, and one sample stopped with a timestep too small on vref
.options method=gear reltol=1e-4 trtol=1 num_threads=1
.param cycle=250n
.param ramp=10n
.param start=100n
.param preset=0
.param level=0
.csparam cycle={cycle}
.csparam start={start}
.csparam polarity_step={polarity_step}
.csparam plate_range={plate_range}
.csparam bisection_steps={bisection_steps}
.csparam directions={directions}

* short steps around the regeneration of the decision under test: breakpoints every 50 ps, after
* each of which ngspice restarts at a tenth of the gap, so no step in the window exceeds about 25 ps.
* the window holds the latest parting of a bisection (latest_parting_ns, 35 ns at tt and 23.5 ns at
* ff_hot), chosen by supply for ss_cold, tt and ff_hot; short_steps=0 moves it past the run's end
.param window_from={vdd < 1.14 ? 30n : (vdd > 1.26 ? 13n : 22n)}
.param window_to={vdd < 1.14 ? 58n : (vdd > 1.26 ? 28n : 40n)}
.param window_at={start+3*cycle/2-0.5n+window_from+(1-short_steps)*1}
vshort_steps short_steps 0 pulse(0 1m {window_at} 50p 50p 50p 200p {(window_to-window_from)/200p})
rshort_steps short_steps 0 1meg

* supplies rise from zero, so the operating point is unique and the sr latch powers up on its own
vdd vdd 0 pwl(0 0 {ramp} {vdd})
vref_source vref_source 0 pwl(0 0 {ramp} {vref})
.include bench/reference.inc
xdecouple1 vref 0 cap_cmim w=12.9u l=12.9u
xdecouple2 vref 0 cap_cmim w=12.9u l=12.9u
xdecouple3 vref 0 cap_cmim w=12.9u l=12.9u
xdecouple4 vref 0 cap_cmim w=12.9u l=12.9u

* clock, high in the second half of each cycle
vclk clk_source 0 pulse(0 {vdd} {start+cycle/2-0.5n} 1n 1n {cycle/2-1n} {cycle})
rclk clk_source clk 1k

* reset in the first half of each cycle
vreset reset_source 0 pulse({vdd} 0 {start+cycle/2-30n} 1n 1n {cycle/2+34n} {cycle})
rreset reset_source reset 1k

* plates: a first decision of known sign (preset), back to vref while the lines are held, then the
* decision under test (level)
vplate plate_source 0 pwl(0 0 {ramp} {vref} {start+cycle/2-20n} {vref} {start+cycle/2-19n} {vref+preset}
+ {start+cycle+20n} {vref+preset} {start+cycle+21n} {vref}
+ {start+3*cycle/2-20n} {vref} {start+3*cycle/2-19n} {vref+level})

* reset switches
xreset_rl reset rl vref vdd 0 reset_switch
xreset_cl reset cl vref vdd 0 reset_switch

* estimated wire loads
cwire_rl rl 0 20f
cwire_cl cl 0 20f
cwire_lines cl rl 4f

* comparator and its load
xcmp rl cl clk 0 dec vdd 0 comparator
xload_p dec_b dec vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xload_n dec_b dec 0 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* replica line
.include bench/replica_line.inc

* compute line, four of its units driven by the plate source
xcl_offset cl vdd 0 replica_offset_cell
xcl1 cl vdd 0 replica_cell
xcl2 cl vdd 0 replica_cell
xcl3 cl vdd 0 replica_cell
xcl4 cl vdd 0 replica_cell
xcl5 cl vdd 0 replica_cell
xcl6 cl vdd 0 replica_cell
xcl7 cl vdd 0 replica_cell
xcl8 cl vdd 0 replica_cell
xcl9 cl vdd 0 replica_cell
xcl10 cl vdd 0 replica_cell
xcl11 cl vdd 0 replica_cell
xcl12 cl vdd 0 replica_cell
xcl13 cl vdd 0 replica_cell
xcl14 cl vdd 0 replica_cell
xcl15 cl vdd 0 replica_cell
xcl16 cl vdd 0 replica_cell
xcl17 cl vdd 0 replica_cell
xcl18 cl vdd 0 replica_cell
xcl19 cl vdd 0 replica_cell
xcl20 cl vdd 0 replica_cell
xcl21 cl vdd 0 replica_cell
xcl22 cl vdd 0 replica_cell
xcl23 cl vdd 0 replica_cell
xcl24 cl vdd 0 replica_cell
xcl25 cl vdd 0 replica_cell
xcl26 cl vdd 0 replica_cell
xcl27 cl vdd 0 replica_cell
xcl28 cl vdd 0 replica_cell
xcl29 cl vdd 0 replica_cell
xcl30 cl vdd 0 replica_cell
xcl31 cl vdd 0 replica_cell
xcl32 cl vdd 0 replica_cell
xcl33 cl vdd 0 replica_cell
xcl34 cl vdd 0 replica_cell
xcl35 cl vdd 0 replica_cell
xcl36 cl vdd 0 replica_cell
xcl37 cl vdd 0 replica_cell
xcl38 cl vdd 0 replica_cell
xcl39 cl vdd 0 replica_cell
xcl40 cl vdd 0 replica_cell
xcl41 cl vdd 0 replica_cell
xcl42 cl vdd 0 replica_cell
xcl43 cl vdd 0 replica_cell
xdrive1 cl plate1 cap_cmim w=1.8u l=1.8u
xdrive2 cl plate2 cap_cmim w=1.8u l=1.8u
xdrive3 cl plate3 cap_cmim w=1.8u l=1.8u
xdrive4 cl plate4 cap_cmim w=1.8u l=1.8u
rplate1 plate_source plate1 1k
rplate2 plate_source plate2 1k
rplate3 plate_source plate3 1k
rplate4 plate_source plate4 1k

.control
save v(dec) v(rl) v(cl) v(vdd) v(xcmp.out_p) v(xcmp.out_n)
* state that outlives one analysis is kept in variables, because each run opens a new plot
let preset_at = start + cycle - 1n
let sample_at = start + 3*cycle/2 - 2n
let decide_at = start + 2*cycle - 1n
let stop = start + 2*cycle
let preset_from = start + cycle/2
let preset_to = start + cycle
let test_from = start + 3*cycle/2
set preset_at = $&preset_at
set sample_at = $&sample_at
set decide_at = $&decide_at
set stop = $&stop
set preset_from = $&preset_from
set preset_to = $&preset_to
set test_from = $&test_from
set step = $&polarity_step
set undecided = 0
set lost = 0
set latest_parting = 0

* drawn threshold shifts (the sample's delvto) of the input devices and of each latch pair
let shift = @n.xcmp.xm_in_p.nsg13_lv_nmos[delvto]*1e3
set inp_shift = $&shift
let shift = @n.xcmp.xm_in_n.nsg13_lv_nmos[delvto]*1e3
set inn_shift = $&shift
let shift = (@n.xcmp.xm_gate_p.nsg13_lv_pmos[delvto] - @n.xcmp.xm_gate_n.nsg13_lv_pmos[delvto])*1e3
set latch_input_shift = $&shift
let shift = (@n.xcmp.xm_cross_np.nsg13_lv_nmos[delvto] - @n.xcmp.xm_cross_nn.nsg13_lv_nmos[delvto])*1e3
set latch_nmos_shift = $&shift
let shift = (@n.xcmp.xm_cross_pp.nsg13_lv_pmos[delvto] - @n.xcmp.xm_cross_pn.nsg13_lv_pmos[delvto])*1e3
set latch_pmos_shift = $&shift

* polarity: cl 2 lsb below rl must give dec high, then 2 lsb above must give dec low
let preset = -$step
alterparam preset=$&preset
alterparam level=$step
reset
tran 1n $stop 0 5n
meas tran supply find v(vdd) at=$preset_at
meas tran dec_first find v(dec) at=$preset_at
meas tran dec_second find v(dec) at=$decide_at
let half = supply/2
set threshold = $&half

* an evaluation is decided when a latch output crossed vdd/2 before the clock fell
let upper = v(xcmp.out_p)*(v(xcmp.out_p) ge v(xcmp.out_n)) + v(xcmp.out_n)*(v(xcmp.out_p) lt v(xcmp.out_n))
meas tran peak_preset max upper from=$preset_from to=$preset_to
meas tran peak_test max upper from=$test_from to=$stop
let count = $undecided + (peak_preset lt half) + (peak_test lt half)
set undecided = $&count
let polarity_ok = (dec_first gt half) * (dec_second lt half) * (peak_preset gt half) * (peak_test gt half)
print polarity_ok

* bisection on the plate level after a high decision, and with two directions after a low one too
let plate_low = -plate_range
set plate_low = $&plate_low
set plate_high = $&plate_range
set steps = $&bisection_steps
foreach direction -1 1
  if ($direction gt 0) and (directions lt 2)
    break
  end
  set low = $plate_low
  set high = $plate_high
  set input_high = 0
  set input_low = 0
  set highs = 0
  set lows = 0
  repeat $steps
    let middle = ($low + $high)/2
    set middle = $&middle
    let preset = $direction*$step
    alterparam preset=$&preset
    alterparam level=$middle
    reset
    tran 1n $stop 0 5n
    meas tran dec_preset find v(dec) at=$preset_at
    meas tran dec_test find v(dec) at=$decide_at
    meas tran rl_test find v(rl) at=$sample_at
    meas tran cl_test find v(cl) at=$sample_at
    let upper = v(xcmp.out_p)*(v(xcmp.out_p) ge v(xcmp.out_n)) + v(xcmp.out_n)*(v(xcmp.out_p) lt v(xcmp.out_n))
    meas tran peak_preset max upper from=$preset_from to=$preset_to
    meas tran peak_test max upper from=$test_from to=$stop
    let count = $undecided + (peak_preset lt $threshold) + (peak_test lt $threshold)
    set undecided = $&count
    let input = rl_test - cl_test
    if (dec_preset gt $threshold) eq ($direction gt 0)
      echo "Error: the decision before the bisection step came out the wrong way"
    end

    * an undecided evaluation ends the search: dec still holds the previous decision
    if peak_test lt $threshold
      echo "Error: undecided evaluation at plate level $middle, no offset for this sample"
      set lost = 1
      break
    end
    meas tran parted when upper=$threshold rise=1 from=$test_from
    let latest = max($latest_parting, (parted - $test_from)*1e9)
    set latest_parting = $&latest

    * dec high: cl is still below rl, so the plate goes higher
    if dec_test gt $threshold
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
    echo "Error: the bisection did not find the trip point inside the plate range"
  end
  let offset = ($input_high + $input_low)/2
  let residue = ($input_high - $input_low)/2
  if $direction lt 0
    set offset_after_high = $&offset
    set residue_after_high = $&residue
  else
    set offset_after_low = $&offset
    set residue_after_low = $&residue
  end
end

* the sample's shifts and its undecided count, then its offset at the trip point and the bracket
* left around it by the closest decisions, unless an evaluation was undecided
let inp_shift_mv = $inp_shift
let inn_shift_mv = $inn_shift
let pair_shift_mv = $inp_shift - $inn_shift
let latch_input_shift_mv = $latch_input_shift
let latch_nmos_shift_mv = $latch_nmos_shift
let latch_pmos_shift_mv = $latch_pmos_shift
let undecided = $undecided
let latest_parting_ns = $latest_parting
print latest_parting_ns
print inp_shift_mv inn_shift_mv pair_shift_mv latch_input_shift_mv latch_nmos_shift_mv latch_pmos_shift_mv
print undecided
if $lost eq 0
  if directions lt 2
    let offset_mv = $offset_after_high * 1e3
    let residue_uv = $residue_after_high * 1e6
    print offset_mv residue_uv
  else
    let offset_mv = ($offset_after_high + $offset_after_low)/2 * 1e3
    let hysteresis_mv = ($offset_after_high - $offset_after_low) * 1e3
    let residue_uv = max($residue_after_high, $residue_after_low) * 1e6
    print offset_mv hysteresis_mv residue_uv
  end
end
.endc
