#!/usr/bin/env tclsh

namespace eval mismatch_count {}

# SAMPLES OF ONE ROW
# Every sample from 1 to COUNT must be there exactly once. A sample that signoff could not run has
# no figure, and counting it as absent would raise the yield, so a gap is an error.
proc mismatch_count::samples {text row count} {
    set lines [split [string trim $text] \n]
    if {[llength $lines] == 0 || [string trim [lindex $lines 0]] ne "row,where,value,unit,netlist"} {
        error "the values table has no header row,where,value,unit,netlist"
    }
    set values [dict create]
    set point ""
    set unit ""
    foreach line [lrange $lines 1 end] {
        if {[string trim $line] eq ""} continue
        set cells [split $line ,]
        if {[llength $cells] != 5} {
            error "a values line has [llength $cells] cells, not 5: $line"
        }
        lassign $cells name where value line_unit
        if {$name ne $row} continue
        if {![regexp {^(.+) sample ([0-9]+)$} [string trim $where] -> line_point number]} {
            error "$row at $where is no mismatch sample"
        }
        set number [scan $number %d]
        if {$number < 1 || $number > $count} {
            error "$row has a sample $number outside 1 to $count"
        }
        if {[dict exists $values $number]} {
            error "$row sample $number appears twice"
        }
        # Tcl reads nan and inf as doubles, and neither is a figure.
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            error "$row sample $number reads '$value', which is no number"
        }
        if {$point eq ""} {
            set point $line_point
            set unit $line_unit
        } elseif {$line_point ne $point || $line_unit ne $unit} {
            error "$row has samples at $point ($unit) and at $line_point ($line_unit)"
        }
        dict set values $number [expr {double($value)}]
    }
    if {[dict size $values] == 0} {
        error "the values table has no samples of $row"
    }
    set missing {}
    for {set number 1} {$number <= $count} {incr number} {
        if {![dict exists $values $number]} {
            lappend missing $number
        }
    }
    if {[llength $missing] > 0} {
        error "$row lacks [llength $missing] of $count samples, the first being sample [lindex $missing 0]"
    }
    return [list $point $unit [lmap number [lsort -integer [dict keys $values]] {dict get $values $number}]]
}

# LIMITS
# A limit is a dictionary with min, max or both. The margin is the distance inside the nearer bound
# and goes negative outside.
proc mismatch_count::check_limit {limit} {
    if {[catch {dict size $limit} size] || $size == 0} {
        error "the limit '$limit' names neither min nor max"
    }
    dict for {bound value} $limit {
        if {$bound ni {min max}} {
            error "the limit '$limit' has a bound '$bound', not min or max"
        }
        if {![string is double -strict $value]} {
            error "the limit '$limit' has $bound '$value', which is no number"
        }
    }
    if {[dict exists $limit min] && [dict exists $limit max] && [dict get $limit min] > [dict get $limit max]} {
        error "the limit '$limit' has its min above its max"
    }
}

proc mismatch_count::margin {value limit} {
    set margins {}
    if {[dict exists $limit min]} {
        lappend margins [expr {$value - [dict get $limit min]}]
    }
    if {[dict exists $limit max]} {
        lappend margins [expr {[dict get $limit max] - $value}]
    }
    return [tcl::mathfunc::min {*}$margins]
}

# STATISTICS
# Sigma is the sample standard deviation (n - 1). On equal margins the lower sample number is the
# worst.
proc mismatch_count::count {values limit} {
    check_limit $limit
    set size [llength $values]
    if {$size < 2} {
        error "a spread needs two samples or more, not $size"
    }
    set outside 0
    set worst 0
    set number 0
    set sum 0.0
    foreach value $values {
        incr number
        set margin [margin $value $limit]
        if {$margin < 0} {
            incr outside
        }
        if {$worst == 0 || $margin < $worst_margin} {
            set worst_margin $margin
            set worst $number
        }
        set sum [expr {$sum + $value}]
    }
    set mean [expr {$sum / $size}]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    set sigma [expr {sqrt($squares / ($size - 1))}]
    set low [expr {$mean - 3 * $sigma}]
    set high [expr {$mean + 3 * $sigma}]
    set inside [expr {[margin $low $limit] >= 0 && [margin $high $limit] >= 0}]
    return [dict create samples $size outside $outside worst $worst \
        worst_value [lindex $values $worst-1] mean $mean sigma $sigma low $low high $high inside $inside]
}

# TABLE
proc mismatch_count::limit_text {limit unit} {
    if {[dict exists $limit min] && [dict exists $limit max]} {
        return "[format %g [dict get $limit min]] to [format %g [dict get $limit max]] $unit"
    }
    if {[dict exists $limit min]} {
        return "at least [format %g [dict get $limit min]] $unit"
    }
    return "at most [format %g [dict get $limit max]] $unit"
}

proc mismatch_count::header {} {
    return [join {
        "| row | point | limit | samples | outside | worst (sample) | mean | sigma | mean ± 3 sigma | limit from the mean |"
        "|---|---|---|---|---|---|---|---|---|---|"
    } \n]
}

proc mismatch_count::line {row point unit limit counts} {
    dict with counts {
        set band "[format %.5g $low] to [format %.5g $high] $unit, [expr {$inside ? {inside} : {outside}}]"
        if {$sigma > 0} {
            set distance "[format %.1f [expr {[margin $mean $limit] / $sigma}]] sigma"
        } else {
            set distance "no spread"
        }
        set cells [list $row $point [limit_text $limit $unit] $samples $outside \
            "[format %.5g $worst_value] $unit ($worst)" "[format %.5g $mean] $unit" \
            "[format %.3g $sigma] $unit" $band $distance]
    }
    return "| [join $cells { | }] |"
}

# RECORD
# Arguments are the number of samples, then a values file, a row and a limit for each line.
proc mismatch_count::main {arguments} {
    set usage "usage: mismatch_count.tcl COUNT VALUES.csv ROW LIMIT ?VALUES.csv ROW LIMIT ...?"
    set records [lassign $arguments count]
    if {[llength $records] == 0 || [llength $records] % 3 != 0} {
        error $usage
    }
    if {![string is integer -strict $count] || $count < 2} {
        error "the sample count reads '$count', which is no whole number of two or more"
    }
    set lines [list [header]]
    foreach {file row limit} $records {
        if {![file exists $file] || [file size $file] == 0} {
            error "$file is missing or empty"
        }
        set stream [open $file]
        set text [read $stream]
        close $stream
        lassign [samples $text $row $count] point unit values
        lappend lines [line $row $point $unit $limit [count $values $limit]]
    }
    puts [join $lines \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {mismatch_count::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
