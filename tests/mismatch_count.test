package require tcltest
namespace import ::tcltest::*

set mismatch_count_tests [file dirname [file normalize [info script]]]
source [file join $mismatch_count_tests .. tools mismatch_count.tcl]

proc mismatch_count_case {name} {
    return [file join $::mismatch_count_tests cases $name]
}

proc mismatch_count_read {name} {
    set stream [open [mismatch_count_case $name]]
    set text [read $stream]
    close $stream
    return $text
}

proc mismatch_count_summary {name row count limit} {
    lassign [mismatch_count::samples [mismatch_count_read $name] $row $count] point unit values
    set counts [mismatch_count::count $values $limit]
    return [list [dict get $counts samples] [dict get $counts outside] [dict get $counts worst] \
        [format %.4f [dict get $counts worst_value]] [format %.4f [dict get $counts mean]] \
        [format %.5f [dict get $counts sigma]]]
}

# KNOWN ANSWERS
test count-known-max {4, 8, 6, 5 and 7 uA against at most 6.5: two outside, mean 6, sigma sqrt(2.5)} -body {
    mismatch_count_summary mismatch_count_values.csv ground_current_mismatch 5 {max 6.5}
} -result {5 2 2 8.0000 6.0000 1.58114}

test count-known-negative {rejection against at most -25 dB: the least negative sample is the worst} -body {
    mismatch_count_summary mismatch_count_values.csv psr_100k_mismatch 5 {max -25}
} -result {5 1 2 -24.7000 -26.0400 0.83546}

test count-known-min {output against at least 1.17 V: the lowest sample is the worst} -body {
    mismatch_count_summary mismatch_count_values.csv mismatch 5 {min 1.17}
} -result {5 1 2 1.1600 1.2100 0.04000}

test count-known-window {output against 1.15 to 1.25 V: the sample beyond the nearer bound is the worst} -body {
    mismatch_count_summary mismatch_count_values.csv mismatch 5 {min 1.15 max 1.25}
} -result {5 1 3 1.2600 1.2100 0.04000}

test count-line-window {the line gives the 3 sigma band against the limit and its distance from the mean} -body {
    lassign [mismatch_count::samples [mismatch_count_read mismatch_count_values.csv] mismatch 5] point unit values
    mismatch_count::line mismatch $point $unit {min 1.15 max 1.25} [mismatch_count::count $values {min 1.15 max 1.25}]
} -result {| mismatch | tt vdd=1.8 | 1.15 to 1.25 V | 5 | 1 | 1.26 V (3) | 1.21 V | 0.04 V | 1.09 to 1.33 V, outside | 1.0 sigma |}

test count-line-inside {a band within the limit says so} -body {
    mismatch_count::line psr_100k_mismatch {ss_hot cload=100p iload=10m} dB {max -20} \
        [mismatch_count::count {-26.2 -24.7 -25.9 -26.5 -26.9} {max -20}]
} -result {| psr_100k_mismatch | ss_hot cload=100p iload=10m | at most -20 dB | 5 | 0 | -24.7 dB (2) | -26.04 dB | 0.835 dB | -28.546 to -23.534 dB, inside | 7.2 sigma |}

# WORST IN BOTH ORDERS
test count-worst-max-ascending {at most: the largest sample is the worst when it comes last} -body {
    lrange [mismatch_count_summary mismatch_count_orders.csv ascending 3 {max 1.25}] 1 3
} -result {1 3 1.3000}

test count-worst-max-descending {at most: the largest sample is the worst when it comes first} -body {
    lrange [mismatch_count_summary mismatch_count_orders.csv descending 3 {max 1.25}] 1 3
} -result {1 1 1.3000}

test count-worst-min-ascending {at least: the smallest sample is the worst when it comes first} -body {
    lrange [mismatch_count_summary mismatch_count_orders.csv ascending 3 {min 1.15}] 1 3
} -result {1 1 1.1000}

test count-worst-min-descending {at least: the smallest sample is the worst when it comes last} -body {
    lrange [mismatch_count_summary mismatch_count_orders.csv descending 3 {min 1.15}] 1 3
} -result {1 3 1.1000}

# INPUTS THAT MUST FAIL
test count-missing-file {a values file that is not there is an error} -body {
    mismatch_count::main [list 5 [mismatch_count_case no_such_values.csv] mismatch {min 1.15 max 1.25}]
} -returnCodes error -match glob -result "*no_such_values.csv is missing or empty"

test count-missing-sample {a sample absent from the middle is an error} -body {
    mismatch_count::samples [mismatch_count_read mismatch_count_missing.csv] ground_current_mismatch 4
} -returnCodes error -result "ground_current_mismatch lacks 1 of 4 samples, the first being sample 3"

test count-missing-last {a sample absent from the end is an error} -body {
    mismatch_count::samples [mismatch_count_read mismatch_count_values.csv] ground_current_mismatch 6
} -returnCodes error -result "ground_current_mismatch lacks 1 of 6 samples, the first being sample 6"

test count-missing-row {a row with no samples is an error} -body {
    mismatch_count::samples [mismatch_count_read mismatch_count_values.csv] phase_margin_mismatch 5
} -returnCodes error -result "the values table has no samples of phase_margin_mismatch"

test count-nominal-only {a row without sample numbers is an error} -body {
    mismatch_count::samples [mismatch_count_read mismatch_count_values.csv] ground_current_light 5
} -returnCodes error -result "ground_current_light at tt vdd=1.8 is no mismatch sample"

test count-garbled-value {a value that is no number is an error} -body {
    mismatch_count::samples [mismatch_count_read mismatch_count_garbled.csv] ground_current_mismatch 3
} -returnCodes error -result "ground_current_mismatch sample 2 reads '5.O1', which is no number"

test count-no-header {a file without its header is an error} -body {
    mismatch_count::samples [join [lrange [split [mismatch_count_read mismatch_count_missing.csv] \n] 1 end] \n] ground_current_mismatch 3
} -returnCodes error -result "the values table has no header row,where,value,unit,netlist"

test count-bad-limit {a limit with no bound is an error} -body {
    mismatch_count::count {4 5 6} {below 6}
} -returnCodes error -result "the limit 'below 6' has a bound 'below', not min or max"

test count-main-table {the command line writes a header and one line for each record} -body {
    set file [mismatch_count_case mismatch_count_values.csv]
    mismatch_count::main [list 5 $file ground_current_mismatch {max 6.5} $file mismatch {min 1.15 max 1.25}]
} -match glob -output "| row | point | limit |*\n|---|*\n| ground_current_mismatch | tt vdd=1.8 | at most 6.5 uA | 5 | 2 | 8 uA (2) | 6 uA | 1.58 uA | 1.2566 to 10.743 uA, outside | 0.3 sigma |\n| mismatch |*|\n"

cleanupTests
