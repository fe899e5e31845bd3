capacitances of the extracted unit array
.options num_threads=1

* idle levels: every plate is held at ground by its own switch
vdd vdd 0 {vdd}
vref vref 0 {vref}
vrrst rrst 0 {vdd}

* one array driven on cl, one on rl
vcl cl_a 0 dc {vref} ac 1
vrl rl_a 0 dc {vref}
xline 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 rrst rrst rrst rrst rrst rrst rrst rrst rrst rrst rrst rrst rrst rrst rrst rrst 0 rrst 0 0 0 0 0 cl_a rl_a vref vdd 0 cap_array
vcl_b cl_b 0 dc {vref}
vrl_b rl_b 0 dc {vref} ac 1
xreplica 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 rrst rrst rrst rrst rrst rrst rrst rrst rrst rrst rrst rrst rrst rrst rrst rrst 0 rrst 0 0 0 0 0 cl_b rl_b vref vdd 0 cap_array

* lone units at the same corner
vunit unit 0 dc 0 ac 1
xunit unit 0 cap_cmim w=1.8u l=1.8u
voffset offset 0 dc 0 ac 1
xoffset offset 0 cap_cmim w=1.19u l=1.19u

.control
ac lin 1 1e6 1e6
let scale = 1e15 / (2 * pi * 1e6)
let line_total_ff = abs(imag(vcl#branch)) * scale
let rl_total_ff = abs(imag(vrl_b#branch)) * scale
let rl_match_pct = (rl_total_ff - line_total_ff) / line_total_ff * 100
let cmim_unit_ff = abs(imag(vunit#branch)) * scale
let cmim_offset_ff = abs(imag(voffset#branch)) * scale
echo "line_total_ff = $&line_total_ff"
echo "rl_total_ff = $&rl_total_ff"
echo "rl_match_pct = $&rl_match_pct"
echo "cmim_unit_ff = $&cmim_unit_ff"
echo "cmim_offset_ff = $&cmim_offset_ff"
.endc
.end
