comparator timing and energy on the replica and compute lines
* trtol=1: with the default of 7 the trip point of a mismatch sample moved by 0.5 mV with the
* maximum step, and one sample stopped with a timestep too small on vref
.options method=gear reltol=1e-4 trtol=1 num_threads=1
.param cycle=250n
.param step=16m
.param ramp=10n
.param start=200n
.param probe_at={start-40n}
.csparam start={start}
.csparam probe_at={probe_at}

* supplies rise from zero, so the operating point is unique and the sr latch powers up on its own;
* the first cycle starts once vref has settled behind the reference model
vdd vdd 0 pwl(0 0 {ramp} {vdd})
vdd_cmp vdd_cmp 0 pwl(0 0 {ramp} {vdd})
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

* plate level steps down on even cycles and up on odd ones
vplate_mid plate_mid 0 pwl(0 0 {ramp} {vref})
vplate_down plate_mid plate_x pulse(0 {step} {start+cycle/2-20n} 1n 1n {cycle/2+29n} {2*cycle})
vplate_up plate_source plate_x pulse(0 {step} {start+3*cycle/2-20n} 1n 1n {cycle/2+29n} {2*cycle})
rplate plate_source plate 10

* reset switches
xreset_rl reset rl vref vdd 0 reset_switch
xreset_cl reset cl vref vdd 0 reset_switch

* estimated wire loads
cwire_rl rl 0 20f
cwire_cl cl 0 20f
cwire_lines cl rl 4f

* comparator and its load
xcmp rl cl clk 0 dec vdd_cmp 0 comparator
xload_p dec_b dec vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xload_n dec_b dec 0 0 sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* replica line
.include bench/replica_line.inc

* compute line as in an msb trial: sixteen dac plates held at vref through their pmos
xcl_msb1 vdd cl vref vdd 0 dac_cell
xcl_msb2 vdd cl vref vdd 0 dac_cell
xcl_msb3 vdd cl vref vdd 0 dac_cell
xcl_msb4 vdd cl vref vdd 0 dac_cell
xcl_msb5 vdd cl vref vdd 0 dac_cell
xcl_msb6 vdd cl vref vdd 0 dac_cell
xcl_msb7 vdd cl vref vdd 0 dac_cell
xcl_msb8 vdd cl vref vdd 0 dac_cell
xcl_msb9 vdd cl vref vdd 0 dac_cell
xcl_msb10 vdd cl vref vdd 0 dac_cell
xcl_msb11 vdd cl vref vdd 0 dac_cell
xcl_msb12 vdd cl vref vdd 0 dac_cell
xcl_msb13 vdd cl vref vdd 0 dac_cell
xcl_msb14 vdd cl vref vdd 0 dac_cell
xcl_msb15 vdd cl vref vdd 0 dac_cell
xcl_msb16 vdd cl vref vdd 0 dac_cell

* four dac plates held at the stepping plate level, the input, through the same pmos
xcl_step1 vdd cl plate vdd 0 dac_cell
xcl_step2 vdd cl plate vdd 0 dac_cell
xcl_step3 vdd cl plate vdd 0 dac_cell
xcl_step4 vdd cl plate vdd 0 dac_cell

* rest of the compute line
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

* plate time constants: each kind of plate driver on its own unit, its line pin stepped by 10 mV
vprobe probe 0 pwl(0 0 {probe_at} 0 {probe_at+10p} 10m)
xprobe_vref vdd probe vref vdd 0 dac_cell
xprobe_ground 0 probe vref vdd 0 dac_cell
xprobe_replica probe vdd 0 replica_cell

.control
save v(clk) v(dec) v(rl) v(cl) v(vdd) v(xcmp.out_p) v(xcmp.out_n) v(xcmp.q) v(xcmp.q_b) i(vdd_cmp)
+ v(xprobe_vref.plate) v(xprobe_ground.plate) v(xprobe_replica.plate)
let errors = vector(2)
set undecided = 0
set earliest = 1
set latest = 0
let integration = vector(2)
let period = vector(2)
let period[0] = 250n
let period[1] = 125n

* 4 mhz, then 8 mhz: decisions alternate high and low, the first one right after power-up
let run = 0
while run lt 2
  let cycle = period[run]
  alterparam cycle=$&cycle
  reset
  let stop = start + 4.5*cycle + 5n
  * a 1 ns cap stopped at ss_cold with a timestep too small on vref as the latch fired
  tran 0.1n $&stop 0 0.5n

  let before = start - 5n
  meas tran supply find v(vdd) at=$&before
  let half = supply/2
  let tenth = supply/10

  * start state: the sr latch at its rails and dec at a rail before the first clock, either way round
  meas tran dec_start find v(dec) at=$&before
  meas tran q_start find v(xcmp.q) at=$&before
  meas tran qb_start find v(xcmp.q_b) at=$&before
  let errors[run] = (abs(qb_start - q_start) lt supply - 2*tenth) + (dec_start gt tenth)*(dec_start lt supply - tenth)

  * dec at the end of each evaluation and again just before the next evaluation; an evaluation in
  * which neither latch output reached vdd/2 before the clock fell is lost, whatever dec shows
  let upper = v(xcmp.out_p)*(v(xcmp.out_p) ge v(xcmp.out_n)) + v(xcmp.out_n)*(v(xcmp.out_p) lt v(xcmp.out_n))
  let k = 0
  while k lt 4
    let expected = (k % 2) eq 0
    let held_at = start + (k+1)*cycle - 1n
    let kept_at = start + (k+1)*cycle + cycle/2 - 5n
    meas tran held find v(dec) at=$&held_at
    meas tran kept find v(dec) at=$&kept_at
    let errors[run] = errors[run] + ((held gt half) ne expected) + ((kept gt half) ne expected)

    * regeneration: clock rise to the first latch output's crossing of vdd/2
    let from_rise = start + k*cycle
    meas tran rise_at when v(clk)=$&half rise=1 from=$&from_rise
    meas tran fall_at when v(clk)=$&half fall=1 from=$&rise_at
    meas tran peak max upper from=$&rise_at to=$&fall_at
    if peak gt half
      meas tran parted_at when upper=$&half rise=1 from=$&rise_at
      let regeneration = parted_at - rise_at
      let bound = min($earliest, regeneration)
      set earliest = $&bound
      let bound = max($latest, regeneration)
      set latest = $&bound
    else
      let count = $undecided + 1
      set undecided = $&count
      let errors[run] = errors[run] + 1
    end
    let k = k + 1
  end

  * integration of cycles 2 and 3, from the clock edge until the latch outputs part by a tenth of vdd
  let apart = abs(v(xcmp.out_p)-v(xcmp.out_n))
  let from_up = start + 2*cycle
  let from_down = start + 3*cycle
  meas tran clk_up when v(clk)=$&half rise=1 from=$&from_up
  meas tran clk_down when v(clk)=$&half rise=1 from=$&from_down
  meas tran trip_up when apart=$&tenth rise=1 from=$&clk_up
  meas tran trip_down when apart=$&tenth rise=1 from=$&clk_down
  let integration_up = trip_up - clk_up
  let integration_down = trip_down - clk_down
  let integration[run] = integration_up*(integration_up lt integration_down) + integration_down*(integration_up ge integration_down)
  let run = run + 1
  if run eq 1
    * only the 4 mhz run gives decision time, energy, input and the plate time constant
    meas tran dec_up when v(dec)=$&half rise=1 from=$&clk_up
    meas tran dec_down when v(dec)=$&half fall=1 from=$&clk_down
    let sample_up = clk_up - 2n
    let sample_down = clk_down - 2n
    let end_down = clk_down + cycle - 2n
    meas tran rl_up find v(rl) at=$&sample_up
    meas tran cl_up find v(cl) at=$&sample_up
    meas tran rl_down find v(rl) at=$&sample_down
    meas tran cl_down find v(cl) at=$&sample_down
    meas tran charge_up integ i(vdd_cmp) from=$&sample_up to=$&sample_down
    meas tran charge_down integ i(vdd_cmp) from=$&sample_down to=$&end_down
    let decision_up = dec_up-clk_up
    let decision_down = dec_down-clk_down
    let decision = decision_up*(decision_up gt decision_down) + decision_down*(decision_up le decision_down)
    let input_up = rl_up-cl_up
    let input_down = cl_down-rl_down
    let input_mv = 1e3 * (input_up * (input_up lt input_down) + input_down * (input_up ge input_down))
    let energy_up = -charge_up*supply
    let energy_down = -charge_down*supply
    let energy_fj = 1e15 * (energy_up * (energy_up gt energy_down) + energy_down * (energy_up le energy_down))
    let decision_ns = decision*1e9

    * slowest plate: time to fall to 1/e of the deviation left at the end of the probe's edge
    let probe_end = probe_at + 10p
    let probe_before = probe_at - 1n
    meas tran base_vref find v(xprobe_vref.plate) at=$&probe_before
    meas tran peak_vref find v(xprobe_vref.plate) at=$&probe_end
    let level = base_vref + (peak_vref - base_vref)/exp(1)
    meas tran decay_vref when v(xprobe_vref.plate)=$&level fall=1 from=$&probe_end
    meas tran peak_ground find v(xprobe_ground.plate) at=$&probe_end
    let level = peak_ground/exp(1)
    meas tran decay_ground when v(xprobe_ground.plate)=$&level fall=1 from=$&probe_end
    meas tran peak_replica find v(xprobe_replica.plate) at=$&probe_end
    let level = peak_replica/exp(1)
    meas tran decay_replica when v(xprobe_replica.plate)=$&level fall=1 from=$&probe_end
    let plate_tau = decay_vref
    let plate_tau = plate_tau * (plate_tau ge decay_ground) + decay_ground * (plate_tau lt decay_ground)
    let plate_tau = plate_tau * (plate_tau ge decay_replica) + decay_replica * (plate_tau lt decay_replica)
    let plate_tau = plate_tau - probe_at
    set plate_tau = $&plate_tau
    set decision_ns = $&decision_ns
    set energy_fj = $&energy_fj
    set input_mv = $&input_mv
  end
end

* results of the 4 mhz run were kept as variables, since its plot is no longer current
let plate_tau = $plate_tau
let decision_ns = $decision_ns
let energy_fj = $energy_fj
let input_mv = $input_mv
let decision_errors_4m = errors[0]
let decision_errors_8m = errors[1]
let shortest = integration[0]*(integration[0] lt integration[1]) + integration[1]*(integration[0] ge integration[1])
let integration_ratio = shortest / plate_tau
let integration_ns = integration[0]*1e9
let plate_tau_ps = plate_tau*1e12
let regeneration_earliest_ns = $earliest*1e9
let regeneration_latest_ns = $latest*1e9
let undecided = $undecided
print decision_errors_4m decision_errors_8m integration_ratio undecided
print integration_ns decision_ns energy_fj input_mv plate_tau_ps
print regeneration_earliest_ns regeneration_latest_ns
.endc
.end
