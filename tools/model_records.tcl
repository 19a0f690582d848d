#!/usr/bin/env tclsh

source [file join [file dirname [file normalize [info script]]] .. model fit.tcl]

namespace eval model_records {
    variable fit_loads {0 10p 30p 100p}
    variable sweep_loads {0 5p 10p 15p 20p 30p 40p 50p 60p 80p 100p}
    variable psr_corners {tt ss_hot}
    variable psr_loads {50u 10m}
    variable psr_caps {0 100p}
    variable psr_frequencies {1e3 1e5 1e6}
    variable bench_figures {transistor_undershoot_mv transistor_overshoot_mv model_undershoot_mv
        model_overshoot_mv model_psr_1k_db model_psr_100k_db undershoot_error_pct}

    # A gap of 6 dB is a factor of 2 in the ripple on VOUT.
    variable psr_gap_db 6

    # The load-step decks refuse a rest outside this window, and so does the rejection here.
    variable rest_window {1.17 1.23}
}

# READING
proc model_records::text {path} {
    if {![file exists $path] || [file size $path] == 0} {
        error "$path is missing or empty"
    }
    set stream [open $path]
    set text [read $stream]
    close $stream
    return $text
}

proc model_records::corners {limits} {
    set corners {}
    set inside 0
    foreach line [split [text $limits] \n] {
        set line [string trim $line]
        if {$line eq {[[corner]]}} {
            set inside 1
        } elseif {[string match {\[*} $line]} {
            set inside 0
        } elseif {$inside && [regexp {^name\s*=\s*"([^"]+)"} $line -> name]} {
            lappend corners $name
            set inside 0
        }
    }
    if {[llength $corners] == 0} {
        error "$limits names no corner"
    }
    return $corners
}

# A point is its corner and its parameters, as signoff names a run's folder (tt_cload_0.0_iload_50u).
# Values are compared as numbers, because signoff writes 0 as 0.0.
proc model_records::point_key {corner parameters} {
    set words [list $corner]
    foreach {name value} [lsort -stride 2 -index 0 $parameters] {
        lappend words "$name=[format %.6g [fit::number $value]]"
    }
    return [join $words]
}

proc model_records::folder_point {folder corners} {
    foreach corner [lsort -command {apply {{a b} {expr {[string length $b] - [string length $a]}}}} $corners] {
        if {![string match ${corner}_* $folder]} continue
        set parameters [split [string range $folder [string length ${corner}_] end] _]
        if {[llength $parameters] % 2 != 0} {
            error "the run folder $folder does not name each parameter with its value"
        }
        return [point_key $corner $parameters]
    }
    error "the run folder $folder names no corner of [join $corners {, }]"
}

proc model_records::supply {directory} {
    set header [file join $directory header.spice]
    if {![regexp -line {^\.param vdd=(\S+)\s*$} [text $header] -> vdd] || ![string is double -strict $vdd]} {
        error "$header sets no number as vdd"
    }
    return $vdd
}

# Every point of every corner, for each combination of the parameters' values
proc model_records::intended {corners sweeps} {
    set points [lmap corner $corners {list $corner {}}]
    foreach {name values} $sweeps {
        set grown {}
        foreach point $points {
            foreach value $values {
                lassign $point corner parameters
                lappend grown [list $corner [concat $parameters [list $name $value]]]
            }
        }
        set points $grown
    }
    return [lmap point $points {point_key {*}$point}]
}

# Runs found against runs intended: each intended point exactly once, and nothing else
proc model_records::match {found intended} {
    set runs [dict create]
    foreach {key directory} $found {
        if {[dict exists $runs $key]} {
            error "two runs hold $key: [dict get $runs $key] and $directory"
        }
        if {$key ni $intended} {
            error "$directory holds $key, which is no intended point"
        }
        dict set runs $key $directory
    }
    foreach key $intended {
        if {![dict exists $runs $key]} {
            error "no run holds $key"
        }
    }
    return $runs
}

proc model_records::runs {bench_folder corners intended} {
    if {![file isdirectory $bench_folder]} {
        error "$bench_folder is missing"
    }
    set found {}
    foreach directory [lsort [glob -nocomplain -type d -directory $bench_folder *]] {
        lappend found [folder_point [file tail $directory] $corners] $directory
    }
    return [match $found $intended]
}

# A model bench run: its figures, or the reason why the fit stopped. A log with neither is an error.
proc model_records::bench_result {text} {
    variable bench_figures
    if {[regexp -line {^fit: (.*)$} $text -> reason]} {
        return [dict create fitted 0 reason [string trim $reason]]
    }
    return [dict create fitted 1 figures [fit::figures $text $bench_figures]]
}

proc model_records::bench_run {directory} {
    set log [file join $directory command.log]
    if {![file exists $log]} {
        error "$log is missing"
    }
    set stream [open $log]
    set text [read $stream]
    close $stream
    if {[catch {bench_result $text} result]} {
        error "$log: $result"
    }
    set param [file join $directory reedrail_fit.param]
    if {[dict get $result fitted] && ![file exists $param]} {
        error "$param is missing, although the run printed its figures"
    }
    dict set result param [file normalize $param]
    return $result
}

# SPECTRA
# Rows {frequency value}, rising in frequency
proc model_records::spectrum {path column} {
    if {[catch {fit::table [text $path] [list frequency $column]} rows]} {
        error "$path: $rows"
    }
    set previous 0.0
    foreach row $rows {
        if {[lindex $row 0] <= $previous} {
            error "$path: the frequency does not rise at [lindex $row 0] Hz"
        }
        set previous [lindex $row 0]
    }
    return $rows
}

# Interpolated on a logarithmic frequency axis, as the points are spaced
proc model_records::at_frequency {rows frequency} {
    set previous {}
    foreach row $rows {
        lassign $row point value
        if {$point == $frequency} {
            return $value
        }
        if {$point > $frequency && $previous ne ""} {
            lassign $previous early early_value
            set share [expr {log($frequency/$early)/log($point/$early)}]
            return [expr {$early_value + $share*($value - $early_value)}]
        }
        if {$point > $frequency} break
        set previous $row
    }
    error "the spectrum does not reach [format %g $frequency] Hz"
}

# WORST
# Entries are dicts. The entry with the largest magnitude of FIELD, among those that have it.
proc model_records::largest {entries field} {
    set largest {}
    foreach entry $entries {
        if {![dict exists $entry $field]} continue
        if {$largest eq "" || abs([dict get $entry $field]) > abs([dict get $largest $field])} {
            set largest $entry
        }
    }
    return $largest
}

# MODEL RUNS
proc model_records::osdi {} {
    set path [file join $fit::root build model reedrail.osdi]
    if {![file exists $path]} {
        error "$path is missing, so the model cannot run"
    }
    return $path
}

proc model_records::loader {} {
    return "pre_set num_threads=1\npre_osdi [osdi]"
}

proc model_records::model_step {directory name param vdd cload} {
    set settings [dict create vdd $vdd cload $cload]
    set deck [fit::step_deck $settings "model at $cload" "nmodel vin 0 vref vout reedrail_fit" ".include $param" [loader]]
    set figures [fit::figures [fit::simulate $directory $name $deck] {undershoot_v overshoot_v}]
    return [dict create undershoot [expr {1e3*[dict get $figures undershoot_v]}] \
        overshoot [expr {1e3*[dict get $figures overshoot_v]}]]
}

# The model's DC solution can settle off regulation. The rejection deck prints VOUT at rest and stops
# outside 1.17 to 1.23 V, and a spectrum around a rest outside the window is refused here too.
proc model_records::rest_check {text} {
    variable rest_window
    set rest [dict get [fit::figures $text {vout_rest_v}] vout_rest_v]
    lassign $rest_window low high
    if {$rest < $low || $rest > $high} {
        error "the model rests at VOUT = [format %.4g $rest] V, outside $low to $high V"
    }
    return $rest
}

# The model's spectrum goes to TABLE with the header that make plots reads.
proc model_records::model_spectrum {directory name param vdd load cload table} {
    set settings [dict create vdd $vdd]
    set text [fit::simulate $directory $name [fit::psr_deck $settings $load $cload ".include $param" [loader] $name.txt]]
    rest_check $text
    set rows [spectrum [file join $directory $name.txt] rejection]
    set stream [open $table w]
    puts $stream "frequency psr_db"
    foreach row $rows {
        puts $stream [format "%.6g %.6g" {*}$row]
    }
    close $stream
    return $rows
}

# Model less transistors, in percent of the transistors' overshoot
proc model_records::overshoot_gap {model transistors} {
    if {$transistors <= 0} {
        error "the transistor overshoot is $transistors mV, so no relative gap exists"
    }
    return [expr {100.0*($model - $transistors)/$transistors}]
}

# WRITING
proc model_records::picofarads {value} {
    return [format %g [expr {1e12*[fit::number $value]}]]
}

proc model_records::cell {entry field {format %.1f}} {
    if {![dict exists $entry $field]} {
        return "no figure"
    }
    set text [format $format [dict get $entry $field]]
    # A value that rounds to zero is printed without its sign.
    if {[regexp {^-0\.?0*$} $text]} {
        set text [string range $text 1 end]
    }
    return $text
}

proc model_records::write {path lines} {
    set stream [open $path w]
    puts $stream [join $lines \n]
    close $stream
    puts "wrote $path"
}

proc model_records::made {fits} {
    return [string trim [text [file join $fits made]]]
}

# LOAD STEP RECORD
proc model_records::loadsweep {fits limits limit run out} {
    variable fit_loads
    variable sweep_loads
    set corners [corners $limits]
    set runs [runs [file join $fits spec model] $corners [intended $corners [list cload $fit_loads]]]
    set made [made $fits]
    osdi
    set work [file join $fit::root build model_loadsweep]
    file delete -force $work

    set entries {}
    set bench_rows {}
    set failures {}
    foreach corner $corners {
        set bench [dict create]
        foreach load $fit_loads {
            set directory [dict get $runs [point_key $corner [list cload $load]]]
            dict set bench [picofarads $load] [bench_run $directory]
        }
        set fit [dict get $bench 100]
        set vdd [supply [dict get $runs [point_key $corner {cload 100p}]]]
        file mkdir [file join $work $corner]
        foreach load $sweep_loads {
            set entry [dict create corner $corner cload [picofarads $load]]
            if {[dict get $fit fitted]} {
                set name step_[picofarads $load]p
                if {[catch {model_step [file join $work $corner] $name [dict get $fit param] $vdd $load} model]} {
                    lappend failures "$corner at [picofarads $load] pF: the model's load step gave no figure ($model)"
                } else {
                    dict set entry model_undershoot [dict get $model undershoot]
                    dict set entry model_overshoot [dict get $model overshoot]
                }
            }
            if {[dict exists $bench [picofarads $load]]} {
                set result [dict get $bench [picofarads $load]]
                if {[dict get $result fitted]} {
                    set figures [dict get $result figures]
                    dict set entry transistor_undershoot [dict get $figures transistor_undershoot_mv]
                    dict set entry transistor_overshoot [dict get $figures transistor_overshoot_mv]
                }
            }
            if {[dict exists $entry model_undershoot] && [dict exists $entry transistor_undershoot]} {
                dict set entry error [fit::undershoot_error [dict get $entry model_undershoot] [dict get $entry transistor_undershoot]]
            }
            if {[dict exists $entry model_overshoot] && [dict exists $entry transistor_overshoot]} {
                dict set entry overshoot_gap [overshoot_gap [dict get $entry model_overshoot] [dict get $entry transistor_overshoot]]
            }
            lappend entries $entry
        }
        foreach load $fit_loads {
            set result [dict get $bench [picofarads $load]]
            set row [dict create corner $corner cload [picofarads $load]]
            if {[dict get $result fitted]} {
                set row [dict merge $row [dict get $result figures]]
            } else {
                set failure "$corner at [picofarads $load] pF: the model bench's fit stopped ([dict get $result reason])"
                if {[picofarads $load] == 100} {
                    append failure ", so the model has no figure at this corner"
                }
                lappend failures $failure
            }
            lappend bench_rows $row
        }
    }

    set lines {}
    lappend lines "# Model load step against rail capacitance" ""
    lappend lines "We run the Verilog-A model through the load step of the model bench (50 uA to 10 mA and back, 200 ns"
    lappend lines "edges) at eleven rail capacitances from 0 to 100 pF. At every corner the model carries the parameters"
    lappend lines "that the bench fitted at 100 pF, so the rows below 100 pF show how far one fit holds over the range."
    lappend lines "The transistors' figures at 0, 10, 30 and 100 pF come from the same bench runs." ""
    lappend lines "Written by $run. The fits come from $made, in $fits."
    lappend lines "The transistor figures come from the extracted core with the other blocks as schematics, and all"
    lappend lines "others from the model. The undershoot error is the gap between model and transistors over the"
    lappend lines "transistors' undershoot, and an error above the specification's [format %g $limit] percent is marked as a miss." ""
    lappend lines "## With the fit at 100 pF" ""
    foreach corner $corners {
        lappend lines "### $corner" ""
        lappend lines "| rail capacitance (pF) | undershoot, model (mV) | undershoot, transistors (mV) | undershoot error (%) | overshoot, model (mV) | overshoot, transistors (mV) |"
        lappend lines "|---|---|---|---|---|---|"
        foreach entry $entries {
            if {[dict get $entry corner] ne $corner} continue
            set bench_point [expr {[dict get $entry cload] in [lmap load $fit_loads {picofarads $load}]}]
            if {$bench_point} {
                set error [cell $entry error %.2f]
                set transistor_under [cell $entry transistor_undershoot]
                set transistor_over [cell $entry transistor_overshoot]
            } else {
                lassign {- - -} error transistor_under transistor_over
            }
            if {[dict exists $entry error] && [dict get $entry error] > $limit} {
                append error " (miss)"
            }
            lappend lines "| [dict get $entry cload] | [cell $entry model_undershoot] | $transistor_under | $error | [cell $entry model_overshoot] | $transistor_over |"
        }
        lappend lines ""
    }
    set compared 0
    set missed 0
    foreach entry $entries {
        if {![dict exists $entry error]} continue
        incr compared
        if {[dict get $entry error] > $limit} {
            incr missed
        }
    }
    set worst [largest $entries error]
    if {$worst eq ""} {
        lappend lines "No capacitance has figures of both, so the fit at 100 pF is not compared with the transistors." ""
    } else {
        lappend lines "The error exceeds [format %g $limit] percent at $missed of the $compared points that have figures of both."
        lappend lines "The largest is [format %.2f [dict get $worst error]] percent, at [dict get $worst corner] with [dict get $worst cload] pF,\
            where the model reads [format %.1f [dict get $worst model_undershoot]] mV and the transistors\
            [format %.1f [dict get $worst transistor_undershoot]] mV." ""
    }

    set above 0
    set both 0
    foreach entry $entries {
        if {![dict exists $entry overshoot_gap]} continue
        incr both
        if {[dict get $entry overshoot_gap] > 0} {
            incr above
        }
    }
    set worst [largest $entries overshoot_gap]
    if {$worst ne ""} {
        lappend lines "The overshoot has no limit in the specification. The model overshoots more than the transistors at\
            $above of the $both points that have both, and the largest gap is [format %+.1f [dict get $worst overshoot_gap]] percent, at\
            [dict get $worst corner] with [dict get $worst cload] pF ([format %.1f [dict get $worst model_overshoot]] mV\
            against [format %.1f [dict get $worst transistor_overshoot]] mV)." ""
    }

    lappend lines "## With each capacitance's own fit" ""
    lappend lines "These are the bench's own figures, with the model fitted at the capacitance that it runs at. The"
    lappend lines "specification's row holds this error at 0 and 100 pF." ""
    lappend lines "| corner | rail capacitance (pF) | undershoot, model (mV) | undershoot, transistors (mV) | undershoot error (%) | overshoot, model (mV) | overshoot, transistors (mV) |"
    lappend lines "|---|---|---|---|---|---|---|"
    foreach row $bench_rows {
        set error [cell $row undershoot_error_pct %.2f]
        if {[dict exists $row undershoot_error_pct] && [dict get $row undershoot_error_pct] > $limit} {
            append error " (miss)"
        }
        lappend lines "| [dict get $row corner] | [dict get $row cload] | [cell $row model_undershoot_mv] | [cell $row transistor_undershoot_mv] | $error | [cell $row model_overshoot_mv] | [cell $row transistor_overshoot_mv] |"
    }
    lappend lines ""
    set worst [largest $bench_rows undershoot_error_pct]
    if {$worst ne ""} {
        lappend lines "The largest error with each capacitance's own fit is [format %.2f [dict get $worst undershoot_error_pct]] percent, at\
            [dict get $worst corner] with [dict get $worst cload] pF." ""
    }
    write $out [concat $lines [failure_lines $failures]]
}

# The runs that left no figure, as a section of a record
proc model_records::failure_lines {failures} {
    if {[llength $failures] == 0} {
        return {}
    }
    set lines [list "## Runs without a figure" ""]
    foreach failure $failures {
        lappend lines "- $failure"
    }
    return [concat $lines [list ""]]
}

# SUPPLY REJECTION RECORD
proc model_records::load_words {load} {
    return [dict get {50u "50 uA" 10m "10 mA"} $load]
}

proc model_records::frequency_words {frequency} {
    return [dict get {1e3 "1 kHz" 1e5 "100 kHz" 1e6 "1 MHz"} $frequency]
}

proc model_records::psr {fits transistors limits tables run out} {
    variable fit_loads
    variable psr_corners
    variable psr_loads
    variable psr_caps
    variable psr_frequencies
    variable psr_gap_db
    variable rest_window
    set corners [corners $limits]
    set runs [runs [file join $fits spec model] $corners [intended $corners [list cload $fit_loads]]]
    set transistor_runs [runs [file join $transistors spec psr] $corners [intended $psr_corners [list cload $psr_caps iload $psr_loads]]]
    set made [made $fits]
    osdi
    set tables_folder [file normalize $tables]
    file delete -force $tables_folder
    file mkdir [file join $tables_folder runs]

    set entries {}
    set failures {}
    foreach corner $corners {
        set directory [dict get $runs [point_key $corner {cload 100p}]]
        set fit [bench_run $directory]
        if {![dict get $fit fitted]} {
            lappend failures "$corner: the fit at 100 pF stopped ([dict get $fit reason]), so the model has no spectrum at this corner"
        }
        foreach load $psr_loads {
            foreach cload $psr_caps {
                set entry [dict create corner $corner load $load cload $cload]
                set name ${corner}_${load}_$cload
                if {[dict get $fit fitted]} {
                    if {[catch {model_spectrum [file join $tables_folder runs] $name [dict get $fit param] [supply $directory] $load $cload \
                            [file join $tables_folder $name.txt]} rows]} {
                        lappend failures "$corner, [load_words $load], [picofarads $cload] pF: no spectrum, because $rows"
                    } else {
                        foreach frequency $psr_frequencies {
                            dict set entry model_$frequency [at_frequency $rows $frequency]
                        }
                    }
                }
                if {$corner in $psr_corners} {
                    set run_folder [dict get $transistor_runs [point_key $corner [list cload $cload iload $load]]]
                    set path [file join $run_folder psr.txt]
                    if {![file exists $path]} {
                        lappend failures "$corner, [load_words $load], [picofarads $cload] pF: the transistors' bench left no spectrum in $run_folder"
                    } else {
                        set rows [spectrum $path rejection]
                        foreach frequency $psr_frequencies {
                            dict set entry transistors_$frequency [at_frequency $rows $frequency]
                            if {[dict exists $entry model_$frequency]} {
                                dict set entry gap_$frequency [expr {[dict get $entry model_$frequency] - [dict get $entry transistors_$frequency]}]
                            }
                        }
                    }
                }
                lappend entries $entry
            }
        }
    }

    set lines {}
    lappend lines "# Model supply rejection" ""
    lappend lines "We drive VIN of the Verilog-A model with ripple from 10 Hz to 100 MHz, at a steady 50 uA and 10 mA with"
    lappend lines "0 and 100 pF on the rail, with every corner's parameters fitted at 100 pF. At tt and ss_hot the"
    lappend lines "transistors take the same points in the supply rejection bench, which sweeps to 10 MHz. Figures are"
    lappend lines "VOUT over VIN in dB, so the lower figure is the better rejection. The model's DC solution can settle"
    lappend lines "off regulation, so a point where the model rests outside [join $rest_window { to }] V gives no spectrum." ""
    lappend lines "Written by $run. The fits come from $made, in $fits,"
    lappend lines "and the transistors' spectra from the runs in $transistors. The transistor figures come from the"
    lappend lines "extracted core with the other blocks as schematics, and all others from the model. The model's"
    lappend lines "spectra are left in $tables (CORNER_LOAD_CAPACITANCE.txt) for make plots." ""
    lappend lines "## Model against transistors" ""
    set header "| corner | load | rail capacitance (pF) |"
    foreach frequency $psr_frequencies {
        append header " [frequency_words $frequency], model (dB) | [frequency_words $frequency], transistors (dB) |"
    }
    lappend lines $header "|[string repeat ---| [expr {3 + 2*[llength $psr_frequencies]}]]"
    foreach entry $entries {
        if {[dict get $entry corner] ni $psr_corners} continue
        set line "| [dict get $entry corner] | [load_words [dict get $entry load]] | [picofarads [dict get $entry cload]] |"
        foreach frequency $psr_frequencies {
            append line " [cell $entry model_$frequency] | [cell $entry transistors_$frequency] |"
        }
        lappend lines $line
    }
    lappend lines ""

    lappend lines "The gap below is the model's figure less the transistors', so a negative gap is a model that rejects"
    lappend lines "more ripple than the circuit. A gap beyond $psr_gap_db dB, a factor of 2 in ripple, is marked." ""
    set header "| corner | load | rail capacitance (pF) |"
    foreach frequency $psr_frequencies {
        append header " gap at [frequency_words $frequency] (dB) |"
    }
    lappend lines $header "|[string repeat ---| [expr {3 + [llength $psr_frequencies]}]]"
    set gaps {}
    set better 0
    set worse 0
    foreach entry $entries {
        if {[dict get $entry corner] ni $psr_corners} continue
        set line "| [dict get $entry corner] | [load_words [dict get $entry load]] | [picofarads [dict get $entry cload]] |"
        foreach frequency $psr_frequencies {
            set gap [cell $entry gap_$frequency]
            if {[dict exists $entry gap_$frequency]} {
                set size [dict get $entry gap_$frequency]
                lappend gaps [dict merge $entry [dict create frequency $frequency gap $size]]
                if {$size < -$psr_gap_db} {
                    append gap " (model better)"
                    incr better
                } elseif {$size > $psr_gap_db} {
                    append gap " (model worse)"
                    incr worse
                }
            }
            append line " $gap |"
        }
        lappend lines $line
    }
    lappend lines ""
    set worst [largest $gaps gap]
    if {$worst eq ""} {
        lappend lines "No point has both spectra, so model and transistors are not compared." ""
    } else {
        set size [dict get $worst gap]
        set frequency [dict get $worst frequency]
        lappend lines "Of the [llength $gaps] points and frequencies, the model reads more than $psr_gap_db dB better than the\
            transistors at $better and more than $psr_gap_db dB worse at $worse. The largest gap is [format %.1f $size] dB, at\
            [dict get $worst corner], [load_words [dict get $worst load]], [picofarads [dict get $worst cload]] pF and\
            [frequency_words $frequency], where the model reads [format %.1f [dict get $worst model_$frequency]] dB and the\
            transistors [format %.1f [dict get $worst transistors_$frequency]] dB." ""
        if {$better > 0} {
            lappend lines "The model has no path for the ripple that the reference buffer and the core's own supply nodes carry"
            lappend lines "(Behavioural model, \"Limits of the model\"), so it is expected to read better than the transistors." ""
        }
    }

    lappend lines "## Model alone at the other corners" ""
    set header "| corner | load | rail capacitance (pF) |"
    foreach frequency $psr_frequencies {
        append header " [frequency_words $frequency] (dB) |"
    }
    lappend lines $header "|[string repeat ---| [expr {3 + [llength $psr_frequencies]}]]"
    foreach entry $entries {
        if {[dict get $entry corner] in $psr_corners} continue
        set line "| [dict get $entry corner] | [load_words [dict get $entry load]] | [picofarads [dict get $entry cload]] |"
        foreach frequency $psr_frequencies {
            append line " [cell $entry model_$frequency] |"
        }
        lappend lines $line
    }
    lappend lines ""
    write $out [concat $lines [failure_lines $failures]]
}

# MAIN
proc model_records::main {arguments} {
    variable fit_loads
    set usage "usage: model_records.tcl check FITS LIMITS | loadsweep FITS LIMITS LIMIT_PCT RUN OUT.md | psr FITS TRANSISTORS LIMITS TABLES RUN OUT.md"
    set arguments [lassign $arguments command]
    switch -- $command {
        check {
            if {[llength $arguments] != 2} {
                error $usage
            }
            lassign $arguments fits limits
            set runs [runs [file join $fits spec model] [corners $limits] [intended [corners $limits] [list cload $fit_loads]]]
            set stopped 0
            dict for {key directory} $runs {
                if {![dict get [bench_run $directory] fitted]} {
                    incr stopped
                }
            }
            puts "$fits holds the [dict size $runs] intended runs, $stopped of them without a fit"
        }
        loadsweep {
            if {[llength $arguments] != 5} {
                error $usage
            }
            lassign $arguments fits limits limit run out
            if {![string is double -strict $limit]} {
                error "the limit reads '$limit', which is no number"
            }
            loadsweep $fits $limits $limit $run $out
        }
        psr {
            if {[llength $arguments] != 6} {
                error $usage
            }
            psr {*}$arguments
        }
        default {
            error $usage
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {model_records::main $argv} message]} {
        puts stderr "model_records: $message"
        exit 1
    }
}
