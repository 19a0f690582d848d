package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] .. tools compensation_share.tcl]

set share_netlist "XCMP V1 VOUT cap W=14.1 L=14.1\nXCA FP VOUT cap W=7.1 L=7.1\nXCAB FP VOUT cap W=1 L=1\nXCQ VG Y5 cap W=12.2 L=12.2"

# VARIANTS
test strip-named {only the named capacitors go, and a longer name sharing the prefix stays} -body {
    share::strip_capacitors $share_netlist {XCA XCQ}
} -result "XCMP V1 VOUT cap W=14.1 L=14.1\nXCAB FP VOUT cap W=1 L=1"

test strip-missing {a capacitor that is not in the netlist is an error} -body {
    share::strip_capacitors $share_netlist {XCGD}
} -returnCodes error -result "XCGD appears 0 times in the netlist"

test strip-twice {a capacitor that appears twice is an error} -body {
    share::strip_capacitors "$share_netlist\nXCQ VG Y5 cap W=1 L=1" {XCQ}
} -returnCodes error -result "XCQ appears 2 times in the netlist"

# PARSING
set share_runs {stability tt cload=0 iload=50u: crossing=none, vout_op_v=1.2001, pm_deg=76.292, gbw_mhz=0.30269
stability tt cload=100p iload=50u: crossing=none, zout_peaking_db=3.0624..3.0624, pm_deg=70.461, gbw_mhz=0.31466
stability ss_cold cload=100p iload=50u sample 4: pm_deg=46.517, gbw_mhz=0.2
stability ss_cold cload=100p iload=50u sample 5: pm_deg=52.1, gbw_mhz=0.2
stability ff_hot cload=0 iload=10m: ngspice: Error: no convergence; see run.log
row phase_margin, met on the schematic: 46.5 deg}

test parse-points {every run line gives a point, the bare rail as 0} -body {
    share::parse_runs $share_runs
} -result {{tt 0 50u {} 76.292 {}} {tt 100p 50u {} 70.461 3.0624} {ss_cold 100p 50u 4 46.517 {}} {ss_cold 100p 50u 5 52.1 {}} {ff_hot 0 10m {} {} {}}}

test parse-nothing {output without a run line is an error} -body {
    share::parse_runs "row phase_margin, not measured"
} -returnCodes error -result "no stability run was printed"

test parse-garbled {a margin that is no number is an error} -body {
    share::parse_runs "stability tt cload=0 iload=50u: pm_deg=abc, gbw_mhz=0.3"
} -returnCodes error -result "pm_deg reads 'abc' at tt cload=0 iload=50u"

# WORST
test worst-first-lower {the lower margin wins when it comes first} -body {
    share::worst {{ss_cold 100p 50u 4 46.5} {ss_cold 100p 50u 5 52.1}} ss_cold 100p 50u
} -result {46.5 4}

test worst-second-lower {the lower margin wins when it comes second} -body {
    share::worst {{ss_cold 100p 50u 4 52.1} {ss_cold 100p 50u 5 46.5}} ss_cold 100p 50u
} -result {46.5 5}

test worst-negative {an encircled loop, printed negative, is the worst} -body {
    share::worst {{tt 0 50u {} 12.0} {tt 0 50u {} -20.5}} tt 0 50u
} -result {-20.5 {}}

test worst-no-value {a run without a value is worse than any margin} -body {
    share::worst {{ff_hot 0 10m {} 70.0} {ff_hot 0 10m {} {}}} ff_hot 0 10m
} -result {none {}}

test worst-missing-point {a point that was not run is an error} -body {
    share::worst {{tt 0 50u {} 76.3}} tt 100p 50u
} -returnCodes error -result "no run at tt cload=100p iload=50u"

test cell-text {a margin prints to one decimal with its sample} -body {
    list [share::cell_text {46.517 4}] [share::cell_text {70.46 {}}] [share::cell_text {none {}}]
} -result {{46.5 (sample 4)} 70.5 {no value}}

# PEAKING
test peaking-garbled {a peaking that is no number is an error} -body {
    share::parse_runs "stability tt cload=100p iload=50u: zout_peaking_db=x..x, pm_deg=70.1"
} -returnCodes error -result "zout_peaking_db reads 'x' at tt cload=100p iload=50u"

test peaking-first-higher {the higher peaking wins when it comes first, and the bare rail is left out} -body {
    share::highest_peaking {{tt 100p 50u {} 70 8.7} {ss_hot 100p 50u {} 69 2.5} {ff_hot 0 50u {} 60 {}}} 50u
} -result {8.7 tt}

test peaking-second-higher {the higher peaking wins when it comes second} -body {
    share::highest_peaking {{tt 100p 50u {} 70 -0.5} {ss_cold 100p 50u {} 69 13.1}} 50u
} -result {13.1 ss_cold}

test peaking-missing {a 100 pF run without a peaking gives no value} -body {
    share::highest_peaking {{tt 100p 10m {} 70 1.0} {ss_cold 100p 10m {} 69 {}}} 10m
} -result none

test peaking-no-run {a load that was not run is an error} -body {
    share::highest_peaking {{tt 100p 50u {} 70 1.0}} 10m
} -returnCodes error -result "no run at iload=10m with 100 pF"

# SAMPLES
set share_csv {row,where,value,unit,netlist
phase_margin,ss_cold cload=100p iload=50u,65.8,deg,schematic
phase_margin_mismatch,ss_cold cload=100p iload=50u sample 1,61.9,deg,schematic
phase_margin_mismatch,ss_cold cload=100p iload=50u sample 2,33.3,deg,schematic}

test samples-read {only the mismatch rows are read, each with its sample} -body {
    share::parse_samples $share_csv 2
} -result {{ss_cold 100p 50u 1 61.9 {}} {ss_cold 100p 50u 2 33.3 {}}}

test samples-short {fewer samples than expected is an error} -body {
    share::parse_samples $share_csv 30
} -returnCodes error -result "2 of 30 samples were recorded"

test samples-garbled {a sample value that is no number is an error} -body {
    share::parse_samples "phase_margin_mismatch,ss_cold cload=100p iload=50u sample 3,abc,deg,schematic" 1
} -returnCodes error -result "sample 3 reads 'abc'"
