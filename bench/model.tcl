#!/usr/bin/env tclsh
# usage: tclsh bench/model.tcl compare|budget
#        tclsh bench/model.tcl records --params FILE --out FOLDER --count N
# compare and budget run as command benches of signoff, in $SIGNOFF_DIR

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root meas margin.tcl]

# one random vector a column: code errors come from the few columns whose offset exceeds the margin, and
# 10,000 columns sample that tail a hundred times more finely than a hundred columns would
namespace eval model {
    variable root $::root
    variable times {}
    variable mismatch_samples 30
    variable vectors_per_column 1
}

proc model::environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq {}} {
        error "$name is not set; the bench runs under signoff"
    }
    return $::env($name)
}

proc model::timed {part script} {
    variable times
    set start [clock milliseconds]
    set result [uplevel 1 $script]
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    lappend times $part $seconds
    puts stderr [format "time: %s %.1f s" $part $seconds]
    return $result
}

proc model::write_file {path text} {
    set out [open $path w]
    puts -nonewline $out $text
    close $out
}

# ngspice's start file is the one that signoff writes for its own runs (one thread, the kit's compact
# models, the project's root for includes), in the spice folder beside the run's spec folder
proc model::spiceinit {folder} {
    set spice [file normalize [file join $folder .. .. .. spice]]
    if {![file exists [file join $spice .spiceinit]]} {
        error "signoff's start file [file join $spice .spiceinit] does not exist"
    }
    set ::env(SPICE_USERINIT_DIR) $spice
}

# the cosimulated logic's include, with the compiled logic linked into the run folder
proc model::logic_include {folder} {
    variable root
    set compiled [file join $root build logic sar_cosim.vvp]
    if {![file exists $compiled]} {
        error "$compiled does not exist (make logic)"
    }
    set link [file join $folder cosim.vvp]
    file delete $link
    file link -symbolic $link $compiled
    set channel [open [file join $root bench sar_logic.inc]]
    set text [read $channel]
    close $channel
    if {[string first {$ROOT/build/logic/sar_cosim.vvp} $text] < 0} {
        error "bench/sar_logic.inc no longer names \$ROOT/build/logic/sar_cosim.vvp"
    }
    set text [string map [list {$ROOT/build/logic/sar_cosim.vvp} ./cosim.vvp] $text]
    set path [file join $folder sar_logic.inc]
    write_file $path $text
    return $path
}

# one ngspice run of a deck made of the corner's header, the blocks and the bench's own files
proc model::spice {name title includes {header {}}} {
    variable root
    set folder [environment SIGNOFF_DIR]
    if {$header eq {}} {
        set header [environment SIGNOFF_HEADER]
    }
    set lines [list "$title" ".include $header" ".include [environment SIGNOFF_NETLIST]"]
    foreach path $includes {
        if {[file pathtype $path] ne "absolute"} {
            set path [file join $root $path]
        }
        if {![file exists $path]} {
            error "include $path does not exist"
        }
        lappend lines ".include $path"
    }
    lappend lines ".end"
    set deck [file join $folder $name.sp]
    write_file $deck "[join $lines \n]\n"

    set log [file join $folder $name.log]
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b $deck >& $log} message]
    cd $here
    set channel [open $log]
    set text [read $channel]
    close $channel
    if {$status} {
        error "ngspice run $name failed, see $log: $message"
    }
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*error|timestep too small|simulation interrupted} $line]} {
            error "ngspice run $name: $line (log $log)"
        }
    }
    set figures [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*(\w+)\s+=\s+(\S+)\s*$} $line -> key value] && [wave::number? $value]} {
            dict set figures $key [wave::to_number $value]
        }
    }
    return $figures
}

proc model::figure {figures name run} {
    if {![dict exists $figures $name]} {
        error "run $run printed no $name"
    }
    dict get $figures $name
}

# V(CL) - V(RL) before each clock rise of the line run's conversions
proc model::line_terms {wave_path decisions_path} {
    set wave [wave::read $wave_path]
    set times [wave::times $wave]
    set line [wave::column $wave cl]
    set replica [wave::column $wave rl]
    set residues [dict create]
    foreach {number text} [wave::entries $decisions_path decisions] {
        set entry [wave::fields $text]
        if {[llength $entry] != 10} {
            error "$decisions_path line $number: expected label n idle_rows d clocked and five times"
        }
        lassign $entry label n idle code clocked
        set values {}
        foreach time [lrange $entry 5 9] {
            lappend values [expr {[wave::at $times $line $time] - [wave::at $times $replica $time]}]
        }
        dict set residues $label [list $n $idle $code $clocked $values [lrange $entry 5 9]]
    }
    foreach label {empty idle_rows unclocked active_rows dac} {
        if {![dict exists $residues $label]} {
            error "$decisions_path has no conversion $label"
        }
    }

    # the dac's step over 16 codes is the lsb, and each term is the excess over D - n - 1/2
    set empty [lindex [dict get $residues empty] 4]
    set dac [lindex [dict get $residues dac] 4]
    set lsb [expr {([lindex $dac 0] - [lindex $empty 0]) / 16.0}]
    if {$lsb <= 0} {
        error "the dac step gives no positive lsb ($lsb V)"
    }
    set excess [dict create]
    dict for {label record} $residues {
        lassign $record n idle code clocked values
        dict set excess $label [expr {[lindex $values 0] / $lsb - ($code - $n - 0.5)}]
    }
    set unclocked [lindex [dict get $residues unclocked] 4]
    set span [expr {[lindex [dict get $residues unclocked] 5 4] - [lindex [dict get $residues unclocked] 5 0]}]
    set drift [expr {([lindex $unclocked 4] - [lindex $unclocked 0]) / $lsb}]
    set clocked_drift [expr {([lindex $empty 4] - [lindex $empty 0]) / $lsb}]

    set idle [lindex [dict get $residues idle_rows] 1]
    set active [lindex [dict get $residues active_rows] 0]
    return [dict create \
        lsb_mv [expr {$lsb * 1e3}] \
        injection_lsb [dict get $excess empty] \
        idle_row_lsb [expr {([dict get $excess idle_rows] - [dict get $excess empty]) / $idle}] \
        active_row_lsb [expr {([dict get $excess active_rows] - [dict get $excess empty]) / $active}] \
        kickback_lsb [expr {($clocked_drift - $drift) / 4.0}] \
        droop_lsb_per_us [expr {$drift / ($span * 1e6)}]]
}

# the corner's header with the kit's mismatch section of each library that has one, drawing sample seed
proc model::mismatch_header {text seed} {
    set lines {}
    set transistors 0
    set seeds 0
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.lib\s+("?)(\S+?)\1\s+(\w+)\s*$} $line -> quote path section]} {
            if {[library_has $path ${section}_mismatch]} {
                set line ".lib $path ${section}_mismatch"
                if {[string match -nocase cornerMOSlv.lib [file tail $path]]} {
                    incr transistors
                }
            }
        } elseif {[regexp -nocase {^\s*\.options?\s+seed=\d+(.*)$} $line -> rest]} {
            set line ".option seed=$seed$rest"
            incr seeds
        }
        lappend lines $line
    }
    if {$transistors != 1} {
        error "the header loads no low-voltage MOS section that has a mismatch twin"
    }
    if {$seeds != 1} {
        error "the header has $seeds lines .option seed=N, expected one"
    }
    join $lines \n
}

proc model::library_has {path section} {
    if {![file readable $path]} {
        error "model library $path cannot be read"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    regexp -nocase -line "^\\s*\\.lib\\s+$section\\s*$" $text
}

# mean and sigma (n - 1) of the samples' offsets; equal samples mean that mismatch did not act
proc model::offset_statistics {offsets} {
    set count [llength $offsets]
    if {$count < 2} {
        error "$count offset samples, at least two are needed for a sigma"
    }
    set sum 0.0
    foreach offset $offsets {
        if {![string is double -strict $offset]} {
            error "offset sample $offset is not a number"
        }
        set sum [expr {$sum + $offset}]
    }
    set mean [expr {$sum / $count}]
    set square 0.0
    foreach offset $offsets {
        set square [expr {$square + ($offset - $mean) ** 2}]
    }
    set sigma [expr {sqrt($square / ($count - 1))}]
    if {$sigma == 0} {
        error "all $count offset samples are equal, so mismatch did not act"
    }
    list $mean $sigma
}

# the comparator's offset over fixed-seed mismatch samples of a deck of its own
proc model::offset_mismatch {samples} {
    set folder [environment SIGNOFF_DIR]
    set channel [open [environment SIGNOFF_HEADER]]
    set text [read $channel]
    close $channel
    set offsets {}
    for {set seed 1} {$seed <= $samples} {incr seed} {
        set name [format mismatch_%02d $seed]
        set header [file join $folder $name.header.spice]
        write_file $header "[mismatch_header $text $seed]\n"
        set figures [spice $name "model comparator offset, mismatch sample $seed" [list bench/model_mismatch.inc] $header]
        lappend offsets [figure $figures offset_mv $name]
    }
    offset_statistics $offsets
}

# block runs at the corner, and the model's parameter file from them
proc model::parameters {{mismatch_samples 0}} {
    set folder [environment SIGNOFF_DIR]
    spiceinit $folder
    set parameters [timed blocks_lines {
        spice lines "model line terms, column driven by the bench" [list spice/stackcap_column.spice bench/model_lines.inc]
        line_terms [file join $folder lines.txt] [file join $::model::root tests cases model_lines decisions.txt]
    }]
    set offset [timed blocks_offset {
        spice offset "model comparator offset, bisection after a high decision" [list bench/model_offset.inc]
    }]
    if {[figure $offset polarity_ok offset] != 1} {
        error "the comparator's polarity step failed in the offset run"
    }
    dict set parameters offset_mv [figure $offset offset_mv offset]
    set noise [timed blocks_noise {
        spice noise "model comparator noise, estimate from .noise" [list bench/comparator_noise.inc]
    }]
    dict set parameters noise_uv [figure $noise noise_uv noise]
    if {$mismatch_samples > 0} {
        lassign [timed blocks_mismatch {offset_mismatch $mismatch_samples}] mean sigma
        dict set parameters offset_mean_mv $mean
        dict set parameters offset_sigma_mv $sigma
        puts "offset_samples = $mismatch_samples"
    }

    set text {}
    dict for {name value} $parameters {
        append text "$name [format %.9g $value]\n"
    }
    write_file [file join $folder model_params.txt] $text
    return [file join $folder model_params.txt]
}

proc model::compile {folder} {
    variable root
    set compiled [file join $folder column_model_tb.vvp]
    # the logic's sources, one path a line from the project's root
    set channel [open [file join $root rtl logic.f]]
    set paths [split [string trim [read $channel]] \n]
    close $channel
    set logic {}
    foreach path $paths {
        lappend logic [file join $root $path]
    }
    exec iverilog -g2012 -Wall -o $compiled \
        [file join $root model column_model_tb.sv] [file join $root model column_model.sv] \
        {*}$logic >& [file join $folder iverilog.log]
    set channel [open [file join $folder iverilog.log]]
    set text [string trim [read $channel]]
    close $channel
    if {$text ne {}} {
        error "iverilog warned: $text"
    }
    return $compiled
}

# one model run; each result is {n code last_trial line_lsb estimate offset_mv}
proc model::run_model {compiled params name arguments} {
    set folder [file dirname $compiled]
    set results [file join $folder $name.results]
    set log [file join $folder $name.log]
    if {[catch {exec vvp -n $compiled +model_params=$params +results=$results {*}$arguments >& $log} message]} {
        error "model run $name failed, see $log: $message"
    }
    set channel [open $log]
    set text [read $channel]
    close $channel
    set taken [dict create]
    foreach line [split $text \n] {
        if {[regexp -nocase {error|fatal|warning} $line]} {
            error "model run $name: $line"
        }
        if {[regexp {^column_model: (\w+) = (\S+)$} $line -> key value]} {
            dict set taken $key $value
        }
    }
    list $taken [read_results $results]
}

proc model::read_results {path} {
    if {![file readable $path]} {
        error "results file $path cannot be read"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    parse_results $text $path
}

proc model::parse_results {text path} {
    set rows {}
    foreach line [split $text \n] {
        if {[string trim $line] eq {}} continue
        set fields [wave::fields $line]
        if {[llength $fields] != 6} {
            error "$path: unreadable line $line"
        }
        foreach field $fields {
            if {![string is double -strict $field]} {
                error "$path: unreadable line $line"
            }
        }
        lappend rows $fields
    }
    if {$rows eq {}} {
        error "$path holds no conversion"
    }
    return $rows
}

proc model::read_parameters {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    parse_parameters $text $path
}

proc model::parse_parameters {text path} {
    set parameters [dict create]
    foreach line [split $text \n] {
        if {[string trim $line] eq {}} continue
        set fields [wave::fields $line]
        if {[llength $fields] != 2 || ![string is double -strict [lindex $fields 1]]} {
            error "$path: unreadable line $line"
        }
        dict set parameters {*}$fields
    }
    return $parameters
}

# every parameter written must come back from the model as taken
proc model::check_taken {params taken} {
    foreach name [dict keys [read_parameters $params]] {
        if {![dict exists $taken $name]} {
            error "the model did not take $name"
        }
        puts "$name = [wave::plain [wave::to_number [dict get $taken $name]]]"
    }
}

proc model::levels {path} {
    set levels {}
    foreach entry [code_error::levels $path 0] {
        lappend levels [lindex $entry 0]
    }
    return $levels
}

# transistor conversions: code and V(CL) - V(RL) in lsb at the last decision, one row a conversion,
# with the evaluations that the latch left undecided
proc model::column_run {name title include levels_path} {
    set folder [environment SIGNOFF_DIR]
    spice $name $title [list spice/stackcap_column.spice [logic_include $folder] $include]
    file rename -force [file join $folder column.txt] [file join $folder $name.txt]
    set wave [wave::read [file join $folder $name.txt]]
    column_rows $wave $levels_path [expr {[environment SIGNOFF_VDD] / 2.0}] $name
}

proc model::column_rows {wave levels_path threshold name} {
    set codes [code_error::conversions $wave $threshold]
    set conversions [margin::decisions $wave $threshold]
    set levels [levels $levels_path]
    if {[llength $codes] != [llength $levels] || [llength $conversions] != [llength $levels]} {
        error "$name: [llength $codes] codes for [llength $levels] levels"
    }
    set rows {}
    foreach code $codes found $conversions level $levels {
        if {[llength $found] != 5} {
            error "$name: a conversion of level $level has [llength $found] decisions"
        }
        set lsb [margin::slope $found]
        if {$lsb eq {} || $lsb <= 0} {
            error "$name: no positive lsb in the conversion of level $level"
        }
        lappend rows [list $level $code [expr {[lindex $found end 2] / $lsb}]]
    }
    dict create rows $rows undecided [margin::undecided $wave $threshold]
}

# a run with an undecided evaluation holds codes that the latch never decided, so it is not compared
proc model::agreement {model run name} {
    set undecided [dict get $run undecided]
    if {$undecided != 0} {
        error "$name: $undecided comparator evaluations undecided, so the codes of this run are no decisions"
    }
    compare $model [dict get $run rows] $name
}

proc model::compare {model column name} {
    if {[llength $model] != [llength $column]} {
        error "$name: [llength $model] model conversions against [llength $column] on transistors"
    }
    set worst 0.0
    foreach modelled $model simulated $column {
        lassign $modelled n code trial line
        lassign $simulated level column_code residue
        if {$n != $level} {
            error "$name: the model converted n = $n where the column converted n = $level"
        }
        set difference [expr {max(abs($line - $residue), abs($code - $column_code))}]
        set worst [expr {max($worst, $difference)}]
    }
    return $worst
}

proc model::code_error {rows} {
    set worst 0
    foreach row $rows {
        lassign $row n code
        set worst [expr {max($worst, abs($code - $n))}]
    }
    return $worst
}

# signal: variance of n over the vectors; noise: mean square of the code less n, and for the line, of the
# estimate of n at the last decision less n
# with no code wrong, snr_db is a lower bound: the mean square is taken as 3 / count, the one-sided 95 %
# limit on the rate of one-count errors when none is seen
proc model::snr {rows} {
    set count [llength $rows]
    if {$count < 2} {
        error "$count conversions are too few for an snr"
    }
    set sum 0.0
    set square 0.0
    set code_error 0.0
    set line_error 0.0
    set wrong 0
    foreach row $rows {
        lassign $row n code trial line estimate
        set sum [expr {$sum + $n}]
        set square [expr {$square + $n * $n}]
        set code_error [expr {$code_error + ($code - $n) ** 2}]
        set line_error [expr {$line_error + ($estimate - $n) ** 2}]
        if {$code != $n} {
            incr wrong
        }
    }
    set variance [expr {$square / $count - ($sum / $count) ** 2}]
    if {$variance <= 0} {
        error "n does not vary over the conversions"
    }
    if {$line_error == 0} {
        error "the estimate on the line has no error at all, so its snr is unbounded"
    }
    set bound [expr {$wrong == 0}]
    if {$bound} {
        set code_error 3.0
    }
    dict create \
        snr_db [expr {10 * log10($variance / ($code_error / $count))}] \
        snr_lower_bound $bound \
        wrong_codes $wrong \
        line_snr_db [expr {10 * log10($variance / ($line_error / $count))}]
}

# sigma of the offsets of the simulated columns, one entry a column
proc model::column_offsets {rows vectors_per_column} {
    set offsets {}
    set index 0
    foreach row $rows {
        if {$index % $vectors_per_column == 0} {
            lappend offsets [lindex $row 5]
        }
        incr index
    }
    offset_statistics $offsets
}

proc model::main {arguments} {
    variable root
    set mode [lindex $arguments 0]
    switch -- $mode {
        compare {
            variable mismatch_samples
            variable vectors_per_column
            set params [parameters $mismatch_samples]
            set folder [environment SIGNOFF_DIR]
            set compiled [compile $folder]
            set cases [file join $root tests cases]
            lassign [timed model {
                set fast [run_model $compiled $params fast \
                    [list +vectors=[file join $cases model_500k vectors.txt] +speed=0]]
                set slow [run_model $compiled $params slow \
                    [list +vectors=[file join $cases model_50k vectors.txt] +speed=1]]
                set random [run_model $compiled $params random [list +random=10000 +vector_seed=7421 \
                    +vectors_per_column=$vectors_per_column +column_seed=7423]]
                list $fast $slow $random
            }] fast slow random
            check_taken $params [lindex $fast 0]
            puts "model_code_error_lsb = [code_error [concat [lindex $fast 1] [lindex $slow 1]]]"

            # dot-product snr, with the line's own beside it
            set scores [snr [lindex $random 1]]
            puts "snr_db = [wave::plain [dict get $scores snr_db]]"
            puts "line_snr_db = [wave::plain [dict get $scores line_snr_db]]"
            puts "snr_lower_bound = [dict get $scores snr_lower_bound]"
            puts "wrong_codes = [dict get $scores wrong_codes]"
            puts "random_code_error_lsb = [code_error [lindex $random 1]]"

            # the columns must have drawn the measured sigma, within 5 % for 10,000 of them
            set drawn [lindex [column_offsets [lindex $random 1] $vectors_per_column] 1]
            set measured [dict get [read_parameters $params] offset_sigma_mv]
            if {abs($drawn / $measured - 1) > 0.05} {
                error "the simulated columns drew an offset sigma of $drawn mV against $measured mV"
            }
            puts "columns = [expr {[llength [lindex $random 1]] / $vectors_per_column}]"
            puts "column_offset_sigma_mv = [wave::plain $drawn]"

            set column_fast [timed column_500k {
                column_run column_500k "model against transistors, 500 kS/s" bench/model_500k.inc \
                    [file join $cases model_500k levels.txt]
            }]
            set column_slow [timed column_50k {
                column_run column_50k "model against transistors, 50 kS/s" bench/model_50k.inc \
                    [file join $cases model_50k levels.txt]
            }]
            set undecided_fast [dict get $column_fast undecided]
            set undecided_slow [dict get $column_slow undecided]
            puts "undecided = [expr {$undecided_fast + $undecided_slow}]"
            puts "undecided_500k = $undecided_fast"
            puts "undecided_50k = $undecided_slow"

            set fast_difference [agreement [lindex $fast 1] $column_fast 500k]
            set slow_difference [agreement [lindex $slow 1] $column_slow 50k]
            puts "code_error_diff_lsb = [wave::plain [expr {max($fast_difference, $slow_difference)}]]"
            puts "code_error_diff_500k_lsb = [wave::plain $fast_difference]"
            puts "code_error_diff_50k_lsb = [wave::plain $slow_difference]"
            puts "column_code_error_500k_lsb = [code_error [dict get $column_fast rows]]"
            puts "column_code_error_50k_lsb = [code_error [dict get $column_slow rows]]"
        }
        budget {
            set params [parameters]
            set folder [environment SIGNOFF_DIR]
            set compiled [compile $folder]
            set levels [timed model {
                run_model $compiled $params levels \
                    [list +vectors=[file join $root tests cases model_500k vectors.txt] +speed=0]
            }]
            check_taken $params [lindex $levels 0]
            puts "code_error_lsb = [code_error [lindex $levels 1]]"
        }
        records {
            records [lrange $arguments 1 end]
        }
        default {
            error "usage: tclsh bench/model.tcl compare|budget|records ..."
        }
    }
}

# transfer curve and code histogram over fixed-seed random vectors
proc model::records {arguments} {
    foreach {name value} $arguments {
        switch -- $name {
            --params { set params $value }
            --out    { set out $value }
            --count  { set count $value }
            default  { error "unknown option $name" }
        }
    }
    foreach name {params out count} {
        if {![info exists $name]} {
            error "records needs --$name"
        }
    }
    if {![file exists $params]} {
        error "parameter file $params does not exist"
    }
    file mkdir $out
    file copy -force $params [file join $out model_params.txt]
    set compiled [compile $out]
    set rows [lindex [timed model {
        run_model $compiled [file join $out model_params.txt] records \
            [list +random=$count +vector_seed=7422 +uniform_levels]
    }] 1]

    for {set n 0} {$n <= 16} {incr n} {
        set sum($n) 0.0
        set square($n) 0.0
        set seen($n) 0
    }
    for {set code 0} {$code <= 31} {incr code} {
        set histogram($code) 0
    }
    foreach row $rows {
        lassign $row n code
        set sum($n) [expr {$sum($n) + $code}]
        set square($n) [expr {$square($n) + $code * $code}]
        incr seen($n)
        incr histogram($code)
    }
    set text "n conversions mean_code rms_error\n"
    for {set n 0} {$n <= 16} {incr n} {
        if {$seen($n) == 0} {
            append text [format "%d 0 - -\n" $n]
            continue
        }
        set mean [expr {$sum($n) / $seen($n)}]
        set rms [expr {sqrt(($square($n) - 2 * $n * $sum($n)) / $seen($n) + $n * $n)}]
        append text [format "%d %d %.4f %.4f\n" $n $seen($n) $mean $rms]
    }
    write_file [file join $out transfer.txt] $text
    set text "code conversions\n"
    for {set code 0} {$code <= 31} {incr code} {
        if {$histogram($code) > 0} {
            append text [format "%d %d\n" $code $histogram($code)]
        }
    }
    write_file [file join $out histogram.txt] $text
    puts "conversions = [llength $rows]"
    puts "code_error_lsb = [code_error $rows]"
}

if {[file normalize [info script]] eq [file normalize $argv0]} {
    if {[catch {model::main $argv} message]} {
        puts stderr "model: $message"
        exit 1
    }
}
