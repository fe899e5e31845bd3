* comparator offset of one mismatch sample for the model: the comparator and both reset switches between
* two line capacitors at 4 MHz; a first decision of known sign, then a bisection of the plate level in
* one transient, in which the bench's own level store steps up after each high decision and down after
* each low one, by half the step before
* trtol=1 as in the offset benches: the default moved a mismatch sample's trip point by 0.5 mV
.options method=gear reltol=1e-4 trtol=1 num_threads=1
.param cycle=250n
.param ramp=10n
.param start=30n
* the first decision, with CL about 28 mV below RL, must come out high
.param preset=-0.4
* about the extracted line's capacitance; 20 fF of drive moves the input by 1/14 of the plate
.param line_cap=280f
.param drive_cap=20f
* +-0.24 v of plate is about +-17 mV at the input, eight sigma of the offset; 8 halvings leave 0.13 mV
.param plate_range=0.24
.param bisection_steps=8
.param store_cap=1p
.param update_width=20n
.csparam supply={vdd}
.csparam cycle={cycle}
.csparam start={start}
.csparam bisection_steps={bisection_steps}

* supplies rise from zero, so the operating point is unique
vdd vdd 0 pwl(0 0 {ramp} {vdd})
vref vref 0 pwl(0 0 {ramp} {vref})

* clock high in the second half of each cycle, reset in the first
vclk clk_source 0 pulse(0 {vdd} {start+cycle/2-0.5n} 1n 1n {cycle/2-1n} {cycle})
rclk clk_source clk 1k
vreset reset_source 0 pulse({vdd} 0 {start+cycle/2-30n} 1n 1n {cycle/2+34n} {cycle})
rreset reset_source reset 1k

* plate: at vref while the lines are held, at vref + preset + the stored level while they float
vgate gate 0 pulse(0 1 {start+cycle/2-19.5n} 1n 1n {cycle/2+39n} {cycle})
bplate plate_source 0 v = v(vref) + v(gate) * (preset + v(level))
rplate plate_source plate 1k

* level store: in a window after each plate returns, DEC high adds the step and DEC low takes it away;
* the first step undoes the preset, then each step is half the one before
* the b-sources name parameters only: time - {start+cycle+30n} read +250 ns at time 0, not -310 ns
.param update_origin={start+cycle+30n}
.param update_current={store_cap/update_width}
vupdate update 0 pulse(0 1 {start+cycle+39.5n} 1n 1n {update_width-1n} {cycle})
bstep step 0 v = floor((time - update_origin) / cycle) < 0.5 ? -preset
+ : plate_range * pow(2, -floor((time - update_origin) / cycle))
bstore 0 level i = update_current * v(update) * v(step) * (2 * v(dec) / vdd - 1)
cstore level 0 {store_cap}
rstore level 0 1e15

* lines
xreset_rl reset rl vref vdd 0 reset_switch
xreset_cl reset cl vref vdd 0 reset_switch
crl rl 0 {line_cap}
ccl cl 0 {line_cap-drive_cap}
cdrive cl plate {drive_cap}

* comparator, with a logic input's load
xcmp rl cl clk 0 dec vdd 0 comparator
cdec dec 0 2f

.control
save v(dec) v(rl) v(cl) v(level)
let stop = start + cycle/2 + bisection_steps*cycle + cycle/2 - 1n
set stop = $&stop
tran 0.5n $stop 0 5n
let half = supply/2
set threshold = $&half

* decision k at the k-th clock rise after the first, read just before the clock falls; the input is
* v(rl) - v(cl) 2 ns before the rise
let at = start + cycle - 2n
meas tran dec_preset find v(dec) at=$&at
if dec_preset lt $threshold
  echo "Error: the first decision, with CL well below RL, came out low"
end
set input_high = 1
set input_low = -1
set highs = 0
set lows = 0
let k = 1
while k le bisection_steps
  let sample_at = start + cycle/2 + k*cycle - 2n
  let decide_at = start + k*cycle + cycle - 2n
  meas tran dec_test find v(dec) at=$&decide_at
  meas tran rl_test find v(rl) at=$&sample_at
  meas tran cl_test find v(cl) at=$&sample_at
  let input = rl_test - cl_test
  * dec high: cl was below rl by more than the offset, so the closest high is the smallest input
  if dec_test gt $threshold
    if input lt $input_high
      set input_high = $&input
    end
    let count = $highs + 1
    set highs = $&count
  else
    if input gt $input_low
      set input_low = $&input
    end
    let count = $lows + 1
    set lows = $&count
  end
  let k = k + 1
end
if ($highs eq 0) or ($lows eq 0)
  echo "Error: the bisection did not find the trip point inside the plate range"
end
if $input_low gt $input_high
  echo "Error: a low decision at a larger input than a high one"
end

* offset at the trip point, and the bracket left around it by the closest decisions
let offset_mv = ($input_high + $input_low)/2 * 1e3
let residue_uv = ($input_high - $input_low)/2 * 1e6
print offset_mv residue_uv
.endc
