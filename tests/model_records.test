package require tcltest
namespace import ::tcltest::*

set model_records_tests [file dirname [file normalize [info script]]]
source [file join $model_records_tests .. tools model_records.tcl]

proc model_records_scratch {} {
    return [file join [temporaryDirectory] model_records_run]
}

proc model_records_case {name} {
    return [file join $::model_records_tests cases $name]
}

# A run folder in the temporary directory, holding one case as its command.log
proc model_records_run {case} {
    set directory [model_records_scratch]
    file delete -force $directory
    file mkdir $directory
    file copy [model_records_case $case] [file join $directory command.log]
    return $directory
}

# BENCH FIGURES
test records-bench-figures {a model bench log gives the load-step figures of both} -body {
    set result [model_records::bench_result [model_records::text [model_records_case model_records_command.log]]]
    set figures [dict get $result figures]
    list [dict get $result fitted] [dict get $figures transistor_undershoot_mv] [dict get $figures model_undershoot_mv] \
        [dict get $figures undershoot_error_pct] [dict get $figures model_psr_100k_db]
} -result {1 185.8 221.8 19.34 -52.12}

test records-bench-missing {a log without one of the figures is an error} -body {
    model_records::bench_result [model_records::text [model_records_case model_records_command_missing.log]]
} -returnCodes error -result "undershoot_error_pct was not printed"

test records-bench-garbled {a figure that is no number is an error} -body {
    model_records::bench_result [model_records::text [model_records_case model_records_command_garbled.log]]
} -returnCodes error -result "model_overshoot_mv reads 'nan', which is no number"

test records-bench-stopped {a fit that stopped gives its reason and no figures} -body {
    model_records::bench_result [model_records::text [model_records_case model_records_command_stopped.log]]
} -result {fitted 0 reason {the pull never conducts, so it has no law}}

test records-bench-run-no-param {a fitted run without its parameter card is an error} -body {
    model_records::bench_run [model_records_run model_records_command.log]
} -cleanup {
    file delete -force [model_records_scratch]
} -returnCodes error -match glob -result "*reedrail_fit.param is missing, although the run printed its figures"

test records-bench-run-no-log {a run folder without its log is an error} -body {
    model_records::bench_run [file join [temporaryDirectory] no_such_run]
} -returnCodes error -match glob -result "*no_such_run/command.log is missing"

test records-bench-run-empty {an empty log is an error that names the file} -setup {
    set directory [model_records_run model_records_command.log]
    close [open [file join $directory command.log] w]
} -body {
    model_records::bench_run $directory
} -cleanup {
    file delete -force $directory
} -returnCodes error -match glob -result "*command.log: transistor_undershoot_mv was not printed"

# SPECTRA
test records-spectrum-known {on a rise of 20 dB a decade, 1 kHz reads -60 dB and 100 kHz -20 dB} -body {
    set rows [model_records::spectrum [model_records_case model_records_spectrum.txt] psr_db]
    list [format %.3f [model_records::at_frequency $rows 1e3]] [format %.3f [model_records::at_frequency $rows 1e5]]
} -result {-60.000 -20.000}

test records-spectrum-point {a frequency on a point reads that point} -body {
    model_records::at_frequency [model_records::spectrum [model_records_case model_records_spectrum.txt] psr_db] 1e4
} -result -40.0

test records-spectrum-transistors {the transistors' table is read by its own column} -body {
    set rows [model_records::spectrum [model_records_case plots_psr.txt] rejection]
    format %.4f [model_records::at_frequency $rows 1e5]
} -result -28.6355

test records-spectrum-no-column {a spectrum without the asked column is an error} -body {
    model_records::spectrum [model_records_case plots_psr.txt] psr_db
} -returnCodes error -match glob -result "*plots_psr.txt: the table has no column psr_db"

test records-spectrum-garbled {a cell that is no number is an error} -body {
    model_records::spectrum [model_records_case model_records_spectrum_garbled.txt] rejection
} -returnCodes error -match glob -result "*: a table cell reads '-6.50030x0000e+01', which is no number"

test records-spectrum-missing {a missing spectrum is an error} -body {
    model_records::spectrum [model_records_case no_such_spectrum.txt] psr_db
} -returnCodes error -match glob -result "*no_such_spectrum.txt is missing or empty"

test records-spectrum-falling {a frequency that falls is an error} -body {
    model_records::spectrum [model_records_case model_records_spectrum_falling.txt] psr_db
} -returnCodes error -match glob -result "*: the frequency does not rise at 100.0 Hz"

test records-spectrum-beyond {a frequency beyond the sweep is an error} -body {
    model_records::at_frequency [model_records::spectrum [model_records_case model_records_spectrum.txt] psr_db] 1e7
} -returnCodes error -result "the spectrum does not reach 1e+07 Hz"

test records-spectrum-below {a frequency below the sweep is an error} -body {
    model_records::at_frequency [model_records::spectrum [model_records_case model_records_spectrum.txt] psr_db] 10
} -returnCodes error -result "the spectrum does not reach 10 Hz"

test records-rest-regulated {a model at rest within the window gives its VOUT} -body {
    model_records::rest_check "vout_rest_v = 1.2009\npsr_1k_db = -92.3"
} -result 1.2009

test records-rest-high {a model that rests near VIN is refused} -body {
    model_records::rest_check "vout_rest_v = 1.4991"
} -returnCodes error -result "the model rests at VOUT = 1.499 V, outside 1.17 to 1.23 V"

test records-rest-low {a model that rests near ground is refused} -body {
    model_records::rest_check "vout_rest_v = 0.3102"
} -returnCodes error -result "the model rests at VOUT = 0.3102 V, outside 1.17 to 1.23 V"

test records-rest-missing {a run that printed no rest is an error} -body {
    model_records::rest_check "psr_1k_db = -92.3"
} -returnCodes error -result "vout_rest_v was not printed"

# POINTS
test records-quantity {SPICE numbers are read with their scale} -body {
    lmap value {10p 0.0 50u 1meg 1e-11 2.5m} {format %.6g [fit::number $value]}
} -result {1e-11 0 5e-05 1e+06 1e-11 0.0025}

test records-quantity-garbled {a word that is no SPICE number is an error} -body {
    fit::number 10pf
} -returnCodes error -result "'10pf' is no SPICE number"

test records-folder {a run folder gives its corner and parameters as numbers} -body {
    list [model_records::folder_point ss_hot_cload_0.0_iload_50u {tt ss_hot}] [model_records::folder_point tt_cload_10p {tt ss_hot}]
} -result {{ss_hot cload=0 iload=5e-05} {tt cload=1e-11}}

test records-folder-longer {a corner whose name begins another corner's is told apart} -body {
    list [model_records::folder_point ss_hot_cload_0 {ss ss_hot}] [model_records::folder_point ss_hot_cload_0 {ss_hot ss}]
} -result {{ss_hot cload=0} {ss_hot cload=0}}

test records-folder-no-corner {a folder of another corner is an error} -body {
    model_records::folder_point ff_hot_cload_0.0 {tt ss_hot}
} -returnCodes error -result "the run folder ff_hot_cload_0.0 names no corner of tt, ss_hot"

test records-folder-odd {a parameter without its value is an error} -body {
    model_records::folder_point tt_cload {tt}
} -returnCodes error -result "the run folder tt_cload does not name each parameter with its value"

test records-folder-garbled {a value that is no SPICE number is an error} -body {
    model_records::folder_point tt_cload_ten {tt}
} -returnCodes error -result "'ten' is no SPICE number"

test records-supply {a run's header gives its supply} -setup {
    set directory [model_records_scratch]
    file mkdir $directory
    file copy -force [model_records_case model_records_header.spice] [file join $directory header.spice]
} -body {
    model_records::supply $directory
} -cleanup {
    file delete -force $directory
} -result 1.5

test records-supply-missing {a run without its header is an error} -body {
    model_records::supply [file join [temporaryDirectory] no_such_run]
} -returnCodes error -match glob -result "*no_such_run/header.spice is missing or empty"

test records-corners {the corners are read in order, and a row's name is none} -body {
    model_records::corners [model_records_case model_records_limits.toml]
} -result {tt ss_hot}

test records-intended {every corner takes every combination} -body {
    model_records::intended {tt ss_hot} {cload {0 100p} iload {10m}}
} -result {{tt cload=0 iload=0.01} {tt cload=1e-10 iload=0.01} {ss_hot cload=0 iload=0.01} {ss_hot cload=1e-10 iload=0.01}}

test records-match-exact {runs at exactly the intended points are matched} -body {
    model_records::match {{tt cload=0} a {tt cload=1e-10} b} {{tt cload=0} {tt cload=1e-10}}
} -result {{tt cload=0} a {tt cload=1e-10} b}

test records-match-missing {an intended point without a run is an error} -body {
    model_records::match {{tt cload=0} a} {{tt cload=0} {tt cload=1e-10}}
} -returnCodes error -result "no run holds tt cload=1e-10"

test records-match-extra {a run at a point not intended is an error} -body {
    model_records::match {{tt cload=0} a {tt cload=2e-11} c} {{tt cload=0}}
} -returnCodes error -result "c holds tt cload=2e-11, which is no intended point"

test records-match-twice {two runs at one point are an error} -body {
    model_records::match {{tt cload=0} a {tt cload=0} b} {{tt cload=0}}
} -returnCodes error -result "two runs hold tt cload=0: a and b"

# OVERSHOOT
test records-overshoot-above {a model overshoot of 150 mV against 100 mV is 50 percent above} -body {
    model_records::overshoot_gap 150.0 100.0
} -result 50.0

test records-overshoot-below {the pair swapped is a third below} -body {
    format %.2f [model_records::overshoot_gap 100.0 150.0]
} -result -33.33

test records-overshoot-none {no transistor overshoot leaves no gap} -body {
    model_records::overshoot_gap 100.0 0.0
} -returnCodes error -result "the transistor overshoot is 0.0 mV, so no relative gap exists"

# CELLS
test records-cell {a figure is rounded, a missing one named, and a rounded zero has no sign} -body {
    list [model_records::cell {gap -11.34} gap] [model_records::cell {gap 4.8} gap %.2f] [model_records::cell {} gap] \
        [model_records::cell {gap -0.04} gap]
} -result {-11.3 4.80 {no figure} 0.0}

# LARGEST
test records-largest-first {the largest error is taken when it comes first} -body {
    dict get [model_records::largest {{corner ss_hot error 31.0} {corner tt error 12.5} {corner ff_hot}} error] corner
} -result ss_hot

test records-largest-last {the largest error is taken when it comes last} -body {
    dict get [model_records::largest {{corner ff_hot} {corner tt error 12.5} {corner ss_hot error 31.0}} error] corner
} -result ss_hot

test records-largest-magnitude {a gap is judged by its size, whichever its sign and order} -body {
    list [dict get [model_records::largest {{corner tt gap 3.0} {corner ss_hot gap -14.0}} gap] corner] \
        [dict get [model_records::largest {{corner ss_hot gap -14.0} {corner tt gap 3.0}} gap] corner] \
        [dict get [model_records::largest {{corner tt gap -3.0} {corner ss_hot gap 14.0}} gap] corner]
} -result {ss_hot ss_hot ss_hot}

test records-largest-none {no entry with the field gives nothing} -body {
    model_records::largest {{corner tt}} error
} -result {}

cleanupTests
