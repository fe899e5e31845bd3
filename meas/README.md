# Measurements

The code-error, margin and droop figures are computed in Tcl from the waveforms that the benches write with ngspice's `wrdata`, with `wr_singlescale` and `wr_vecnames` set. The scripts run under plain tclsh 8.6 and share the reader in wave.tcl. A signal is found by name whether or not it is wrapped in `v(...)`, in upper or lower case. Signals are interpolated linearly in time.

Every figure is printed on stdout as `name = value`. Any error in the input stops the script with a message on stderr and exit status 1, and no figure is printed. A wave file is refused when it has no column names on its first line, no data rows, a row of the wrong length, a field that is not a number, or a time that goes backwards.

## Code error

    tclsh meas/code_error.tcl --wave FILE --levels FILE --vdd VOLTS [--table FILE]

The wave file must contain `valid` and `code4` to `code0`. The logic threshold is half of `--vdd`, the supply of that run. Each complete pulse of `valid` is one conversion, and its code is read at the middle of the pulse, halfway between the rising and falling crossings. A pulse that is already high at the start of the file or still high at its end is ignored, with a note on stderr.

The levels file gives the expected popcount of one conversion a line, in the order of the pulses, optionally followed by a label. Blank lines and lines starting with `#` are skipped. The number of lines must equal the number of complete pulses, and every level from 0 to 16 must appear at least once.

| Figure | Meaning |
|---|---|
| `code_error_lsb` | largest \|code - n\| over every conversion |
| `code_error_level_N` | largest \|code - n\| at level N, for N from 0 to 16 |
| `conversions` | number of conversions |
| `code_error_mean_lsb` | mean of code - n, whose sign shows the direction of a systematic error |

With `--table`, a CSV file is written with one row a conversion and the columns `index`, `n`, `code`, `error` (signed) and `label`. It needs the csv package of tcllib.

## Comparator evaluations

An evaluation runs from a rise of `cmpclk` to its next fall, or to the end of the file. The latch outputs `out_p` and `out_n` are held at ground while `cmpclk` is low, and one of them rises to VDD when the latch decides. An evaluation is decided at the first rising crossing of half of `--vdd` by either output. It is undecided when neither output crosses, and an output that is already above the threshold at the rise does not count as a decision. The procedure `margin::undecided` counts undecided evaluations, and bench/model.tcl can call it as it calls `margin::decisions` and `margin::slope`.

## Decision margin

    tclsh meas/margin.tcl --wave FILE --levels FILE --vdd VOLTS --vref VOLTS [--table FILE]

The wave file is the one that the conversion benches write, and must contain `valid`, `cmpclk`, `sel4` to `sel0`, `cl`, `rl`, `vref`, `out_p` and `out_n`. The levels file is read as for the code error, except that not every level needs to appear. Each complete pulse of `valid` closes one conversion, which owns the rises of `cmpclk` after the previous pulse falls and before its own pulse rises. A conversion must own exactly five rises. Rises after the last complete pulse are left out of the margin, with a note on stderr, but their evaluations are counted in `undecided`.

At each rise (the crossing of half of `--vdd`) the residue x = V(CL) - V(RL) and the trial code D, read from the `sel` bits, are taken. The LSB of a conversion is the least-squares slope s of x against D over its five decisions. A conversion whose trials all have one code gives no slope and is refused. A negative slope means that CL and RL are swapped, and it is refused too. The margin of a decision is -x/s when D <= n and x/s when D > n, in LSB. It is positive when the line was on the side that gives the right code, and ideally 0.5 LSB or more.

The reference error of a decision is the mean of V(VREF) - `--vref` over the window that the comparator integrates, from the rise of `cmpclk` to the decision of its evaluation, or to the end of the evaluation when it is undecided. The piecewise-linear wave is integrated exactly, with the window's ends interpolated between samples.

| Figure | Meaning |
|---|---|
| `margin_lsb` | smallest margin over every decision |
| `margin_conversion` | conversion that holds it, counted from 0 in the order of the pulses |
| `margin_decision` | its trial bit, from 4 (MSB) to 0 (LSB) |
| `margin_level` | n of that conversion |
| `lsb_mv` | mean of s over every conversion, in mV |
| `decisions` | number of decisions read |
| `undecided` | number of undecided evaluations in the whole file |
| `vref_error_mv` | reference error of the decision where it is largest in size, with its sign |
| `vref_term_lsb` | the size of `vref_error_mv` divided by `lsb_mv` |

With `--table`, a CSV file is written with one row a conversion and the columns `index`, `n`, `margin_lsb` (its closest decision), `decision` (that decision's trial bit) and `label`.

## Conversion benches

    tclsh meas/conversion.tcl --wave FILE --levels FILE --vdd VOLTS --vref VOLTS

This is the post of every conversion bench. It runs code_error.tcl and margin.tcl on the same files, each in its own tclsh, and prints the figures of both only when both succeed. A bench gives the corner's reference as `--vref $SIGNOFF_VREF`, because signoff exports every entry of a corner's `params` to a post as `SIGNOFF_` and the upper-case name.

## Droop

    tclsh meas/droop.tcl --wave FILE --windows FILE --vdd VOLTS

The wave file must contain `cl`, `rl`, `cmpclk`, `out_p` and `out_n`. The windows file has one window a line, with comments and blank lines as above:

| Field | Meaning |
|---|---|
| n | popcount held |
| d | DAC code held during the window |
| t_hold | a time while both lines are still held at VREF |
| t_start | a time after share and after the DAC step have settled |
| t_end | the end of the last decision cycle |
| label | optional |

With x = V(CL) - V(RL), the LSB of a window is (x(t_hold) - x(t_start)) / (n + 0.5 - d). A window is refused when \|n + 0.5 - d\| is below 2, when its times are not in the order t_hold < t_start < t_end or fall outside the wave, or when its LSB is zero or negative, which means the share step has the wrong sign. Only the change from t_start to t_end counts as droop, so the lines may still move between share and t_start. The comparator's evaluations are read as for the margin, with half of `--vdd` as the threshold.

| Figure | Meaning |
|---|---|
| `droop_lsb` | largest \|V(CL)(t_end) - V(CL)(t_start)\| / LSB over every window, the compute-line droop of the specification |
| `droop_worst_window` | window that sets `droop_lsb`, counted from 1 in file order |
| `droop_rl_lsb` | largest \|x(t_end) - x(t_start)\| / LSB over every window, CL against RL |
| `droop_rl_worst_window` | window that sets `droop_rl_lsb` |
| `lsb_mv` | LSB of the window that sets `droop_lsb`, in mV |
| `windows` | number of windows |
| `undecided` | number of undecided evaluations in the whole file |
| `droop_window_K` | droop of CL alone in window K |
| `droop_rl_window_K` | droop of CL against RL in window K |

## Array capacitances

    tclsh meas/array_caps.tcl --netlist FILE --log FILE --vdd VOLTS --vref VOLTS

This is the post of the bench array_caps of the drawn array. The netlist is the extracted one, and must hold the subcircuit `cap_array` with its 16 row units, its offset unit and its 31 DAC units on CL. The log is the deck's, which prints `cmim_unit_ff` and `cmim_offset_ff`, the capacitance of a lone unit and of a lone offset unit at the corner. A unit's charge is `cmim_unit_ff` times `--vref`. The coupling beside the MIM is left out of it, so the coupling sum reads a little high.

| Figure | Meaning |
|---|---|
| `unit_bottom_plate_ff` | mean capacitance of a row unit's plate to everything but CL |
| `unit_beside_mim_ff` | mean extracted coupling of a row unit's plate to CL, beside its MIM |
| `offset_ratio` | the offset unit's capacitance onto CL over a row unit's, each with its coupling beside the MIM |
| `row_plate_coupling_lsb` | largest coupling of a row unit's plate to the other row plates and the offset plate, over the plate's whole capacitance |
| `row_to_plate_lsb` | sum over the rows of each ROW net's coupling to its own plate, over the plate's whole capacitance |
| `NET_cl_ff`, `NET_rl_ff` | coupling of each switching net (SEL, ROW, RRST, WWL, the offset cell's nets, WBL, WBLB) to CL and to RL |
| `selbN_cl_ff`, `selbN_rl_ff` | coupling of the inner nets of the DAC cells of SEL bit N to CL and to RL |
| `unit_charge_fc` | charge of one unit at the reference |
| `coupling_sum_lsb` | sum of the size of each net's coupling to CL less its coupling to RL, times the net's swing, over `unit_charge_fc`: every ROW net at VREF, every RRST net at VDD, and the SEL nets and the DAC's inner nets at VDD for the DAC code up to 17 that gives the largest sum |

## Tests

The tests are in tests/meas/. Their waves, levels and windows are in tests/cases/meas/, written by tests/cases/meas/generate.tcl, and the netlists and logs of the array capacitances are in tests/cases/array_caps/. Run every test with `tclsh tests/all.tcl`.
