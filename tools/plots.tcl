#!/usr/bin/env tclsh

namespace eval plots {
    variable colours {#1b5e9f #c0392b #2e8b57 #8e44ad #d68910}
    variable png_limit 100000
    variable bin_width 0.002
    variable width 640
}

# READING
proc plots::number {value} {
    # Tcl reads nan and inf as doubles, and neither is a figure.
    return [expr {[string is double -strict $value] && ![regexp -nocase {nan|inf} $value]}]
}

proc plots::lines {path} {
    if {![file exists $path] || [file size $path] == 0} {
        error "$path is missing or empty"
    }
    set stream [open $path]
    set text [read $stream]
    close $stream
    return [split [string trim $text] \n]
}

# wrdata tables and the model's spectra: a header of names, then one row of numbers a point
proc plots::table {path columns} {
    set lines [lines $path]
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    set positions {}
    foreach column $columns {
        set position [lsearch -exact $header $column]
        if {$position < 0} {
            error "$path has no column $column"
        }
        lappend positions $position
    }
    set rows {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} continue
        if {[llength $fields] != [llength $header]} {
            error "$path line $number has [llength $fields] fields, not [llength $header]"
        }
        set row {}
        foreach column $columns position $positions {
            set value [lindex $fields $position]
            if {![number $value]} {
                error "$path line $number reads '$value' as $column, which is no number"
            }
            lappend row [expr {double($value)}]
        }
        lappend rows $row
    }
    if {[llength $rows] < 2} {
        error "$path has fewer than two points"
    }
    return $rows
}

# signoff's values.csv behind one comment line that names the run which wrote it
proc plots::values {path row} {
    set lines [lines $path]
    set note [string trim [lindex $lines 0]]
    if {![string match #* $note]} {
        error "$path does not begin with a comment line that names its run"
    }
    set note [string trim [string range $note 1 end]]
    if {[string trim [lindex $lines 1]] ne "row,where,value,unit,netlist"} {
        error "$path has no header row,where,value,unit,netlist"
    }
    set values {}
    foreach line [lrange $lines 2 end] {
        if {[string trim $line] eq ""} continue
        set cells [split $line ,]
        if {[llength $cells] != 5} {
            error "$path has a line of [llength $cells] cells, not 5: $line"
        }
        lassign $cells name where value unit
        if {$name ne $row} continue
        if {![number $value]} {
            error "$row at $where reads '$value', which is no number"
        }
        if {$unit ne "V"} {
            error "$row at $where is given in '$unit', not V"
        }
        lappend values [expr {double($value)}]
    }
    if {[llength $values] == 0} {
        error "$path has no values of the row $row"
    }
    return [list $note $values]
}

# The bounds of one [[spec]] row of the specification's TOML
proc plots::bounds {path row} {
    set rows {}
    set fields {}
    set inside 0
    foreach line [concat [lines $path] {{[end]}}] {
        set line [string trim $line]
        if {[string match {\[*} $line]} {
            if {$inside} {
                lappend rows $fields
            }
            set inside [expr {$line eq {[[spec]]}}]
            set fields {}
        } elseif {$inside && [regexp {^(\w+)\s*=\s*(.*?)\s*$} $line -> key value]} {
            dict set fields $key $value
        }
    }
    foreach fields $rows {
        if {![dict exists $fields name] || [dict get $fields name] ne "\"$row\""} continue
        set bounds {}
        foreach key {min max} {
            if {![dict exists $fields $key] || ![number [dict get $fields $key]]} {
                error "the row $row in $path has no number for $key"
            }
            lappend bounds [expr {double([dict get $fields $key])}]
        }
        return $bounds
    }
    error "$path has no row $row"
}

# Each curve argument is LABEL=PATH, or LABEL=PATH,PATH where a curve has two files.
proc plots::curves {arguments files} {
    if {[llength $arguments] == 0} {
        error "no curve is given"
    }
    set curves {}
    foreach argument $arguments {
        set split [string first = $argument]
        set label [string range $argument 0 [expr {$split - 1}]]
        set paths [split [string range $argument [expr {$split + 1}] end] ,]
        if {$split <= 0 || [llength $paths] != $files || "" in $paths} {
            error "a curve reads '$argument', not LABEL=[join [lrepeat $files PATH] ,]"
        }
        lappend curves $label $paths
    }
    return $curves
}

# FIGURES OF OUR OWN
# A value on a bin edge belongs to the upper bin, and the tolerance keeps a decimal edge such as
# 1.2 V from falling below itself in binary.
proc plots::histogram {values origin width} {
    set counts [dict create]
    foreach value $values {
        dict incr counts [expr {int(floor(($value - $origin)/$width + 1e-9))}]
    }
    set bins {}
    foreach bin [lsort -integer [dict keys $counts]] {
        lappend bins [list [expr {$origin + ($bin + 0.5)*$width}] [dict get $counts $bin]]
    }
    return $bins
}

proc plots::extremes {values} {
    set low [lindex $values 0]
    set high $low
    foreach value $values {
        if {$value < $low} {
            set low $value
        }
        if {$value > $high} {
            set high $value
        }
    }
    return [list $low $high]
}

# GNUPLOT
proc plots::quote {text} {
    return "\"[string map {\\ \\\\ \" \\\"} $text]\""
}

proc plots::block {name rows {scales {}}} {
    set lines [list "\$$name << EOD"]
    foreach row $rows {
        if {[llength $scales] > 0} {
            set row [lmap value $row scale $scales {expr {$value*$scale}}]
        }
        lappend lines [join $row " "]
    }
    lappend lines EOD
    return [join $lines \n]
}

proc plots::colour {index} {
    variable colours
    return [lindex $colours [expr {$index % [llength $colours]}]]
}

# The caption takes the lines it needs at the foot of the picture, and the plot is placed above it
# with room for its tick labels and axis label.
proc plots::caption {run height} {
    set text "Made by tools/plots.tcl from $run"
    set lines {}
    set line ""
    foreach word [split $text] {
        if {$line ne "" && [string length "$line $word"] > 110} {
            lappend lines $line
            set line $word
        } else {
            set line [string trim "$line $word"]
        }
    }
    lappend lines $line
    set count [llength $lines]
    set text [string map [list \n {\n}] [quote [join $lines \n]]]
    set top [format %.4f [expr {(10.0 + 13.0*($count - 1))/$height}]]
    set bottom [format %.4f [expr {(62.0 + 13.0*($count - 1))/$height}]]
    return [list "set label 99 $text at screen 0.01, screen $top font \",8\"" $bottom]
}

proc plots::draw {out height script} {
    variable png_limit
    variable width
    file mkdir [file dirname $out]
    file delete -force $out
    set head [list "set terminal pngcairo size $width,$height font \"DejaVu Sans,9\" noenhanced" \
        "set output [quote $out]"]
    if {[catch {exec gnuplot << [join [concat $head [list $script]] \n]} message]} {
        error "gnuplot failed on $out: $message"
    }
    if {![file exists $out]} {
        error "gnuplot wrote no $out"
    }
    set stream [open $out rb]
    set signature [read $stream 8]
    close $stream
    if {$signature ne "\x89PNG\r\n\x1a\n"} {
        error "$out is no PNG"
    }
    if {[file size $out] >= $png_limit} {
        error "$out has [file size $out] bytes, more than the $png_limit allowed"
    }
}

# PLOTS
proc plots::loop_gain {curves run} {
    set script {}
    set gains {}
    set phases {}
    set index 0
    foreach {label paths} $curves {
        set rows [table [lindex $paths 0] {frequency loop_db loop_deg}]
        lappend script [block c$index $rows]
        set style "with lines lw 2 lc rgb [quote [colour $index]]"
        lappend gains "\$c$index using 1:2 $style title [quote $label]"
        lappend phases "\$c$index using 1:3 $style notitle"
        incr index
    }
    set height 560
    lassign [caption $run $height] label bottom
    lappend script $label \
        "set multiplot layout 2,1 margins 0.12,0.96,$bottom,0.97 spacing 0,0.04" \
        "set logscale x" "set grid" "set key top right" "set format x \"\"" \
        "set ylabel \"loop gain (dB)\"" \
        "plot [join $gains {, }], 0 with lines lc rgb \"gray40\" dt 2 notitle" \
        "set format x \"%.0s%c\"" "set xlabel \"frequency (Hz)\"" \
        "set ylabel \"phase (deg)\"" "set ytics 90" \
        "plot [join $phases {, }]" "unset multiplot"
    return [list $height [join $script \n]]
}

proc plots::load_step {curves run} {
    set script {}
    set rising {}
    set falling {}
    set index 0
    foreach {label paths} $curves {
        lassign $paths rise fall
        lappend script [block r$index [table $rise {time v(vout)}] {1e6 1}]
        lappend script [block f$index [table $fall {time v(vout)}] {1e6 1}]
        set style "with lines lw 2 lc rgb [quote [colour $index]]"
        lappend rising "\$r$index using 1:2 $style title [quote $label]"
        lappend falling "\$f$index using 1:2 $style notitle"
        incr index
    }
    set height 420
    lassign [caption $run $height] label bottom
    lappend script $label \
        "set multiplot layout 1,2 margins 0.11,0.97,$bottom,0.92 spacing 0.09,0" \
        "set grid" "set xlabel \"time (us)\"" "set format x \"%.1f\"" "set xtics 0.2" \
        "set ylabel \"VOUT (V)\"" "set title \"load rising, 50 uA to 10 mA\"" "set key bottom right" \
        "plot [join $rising {, }]" \
        "unset ylabel" "set title \"load falling, 10 mA to 50 uA\"" \
        "plot [join $falling {, }]" "unset multiplot"
    return [list $height [join $script \n]]
}

proc plots::psr {curves run} {
    set script {}
    set plotted {}
    set index 0
    foreach {label paths} $curves {
        lassign $paths transistors model
        lappend script [block t$index [table $transistors {frequency rejection}]]
        lappend script [block m$index [table $model {frequency psr_db}]]
        set colour [quote [colour $index]]
        lappend plotted "\$t$index using 1:2 with lines lw 2 lc rgb $colour title [quote "$label, transistors"]"
        lappend plotted "\$m$index using 1:2 with lines lw 2 dt 2 lc rgb $colour title [quote "$label, model"]"
        incr index
    }
    set height 420
    lassign [caption $run $height] label bottom
    lappend script $label "set bmargin at screen $bottom" "set logscale x" "set grid" \
        "set format x \"%.0s%c\"" "set xlabel \"frequency (Hz)\"" \
        "set ylabel \"supply rejection (dB)\"" "set key top left" \
        "plot [join $plotted {, }]"
    return [list $height [join $script \n]]
}

proc plots::startup {curves run} {
    set script {}
    set voltages {}
    set currents {}
    set index 0
    foreach {label paths} $curves {
        set rows [table [lindex $paths 0] {time v(vin) v(vout) bias}]
        lappend script [block s$index $rows {1e6 1 1 1e9}]
        set colour "lc rgb [quote [colour $index]]"
        lappend voltages "\$s$index using 1:3 with lines lw 2 $colour title [quote $label]"
        lappend voltages "\$s$index using 1:2 with lines lw 1 dt 2 $colour notitle"
        lappend currents "\$s$index using 1:4 with lines lw 2 $colour notitle"
        incr index
    }
    set height 560
    lassign [caption $run $height] label bottom
    lappend script $label \
        "set multiplot layout 2,1 margins 0.12,0.96,$bottom,0.97 spacing 0,0.04" \
        "set grid" "set xrange \[0:30\]" "set offsets 0, 0, 0.1, 0" "set format x \"\"" \
        "set key bottom right" \
        "set ylabel \"VOUT, VIN dashed (V)\"" "plot [join $voltages {, }]" \
        "set format x \"%g\"" "set xlabel \"time (us)\"" \
        "set ylabel \"bias current (nA)\"" "plot [join $currents {, }]" "unset multiplot"
    return [list $height [join $script \n]]
}

proc plots::dropout {curves run} {
    set script {}
    set plotted {}
    set index 0
    foreach {label paths} $curves {
        lappend script [block d$index [table [lindex $paths 0] {v(vin) v(vout)}]]
        lappend plotted "\$d$index using 1:2 with lines lw 2 lc rgb [quote [colour $index]] title [quote $label]"
        incr index
    }
    lappend plotted "x with lines lc rgb \"gray40\" dt 2 title \"VOUT = VIN\""
    set height 420
    lassign [caption $run $height] label bottom
    lappend script $label "set bmargin at screen $bottom" "set grid" "set xlabel \"VIN (V)\"" \
        "set ylabel \"VOUT (V)\"" "set key bottom right" "plot [join $plotted {, }]"
    return [list $height [join $script \n]]
}

proc plots::load_regulation {curves run} {
    set script {}
    set plotted {}
    set index 0
    foreach {label paths} $curves {
        lappend script [block l$index [table [lindex $paths 0] {load v(vout)}] {1e3 1}]
        lappend plotted "\$l$index using 1:2 with lines lw 2 lc rgb [quote [colour $index]] title [quote $label]"
        incr index
    }
    set height 420
    lassign [caption $run $height] label bottom
    lappend script $label "set bmargin at screen $bottom" "set lmargin 11" "set grid" \
        "set xlabel \"load current (mA)\"" "set ylabel \"VOUT (V)\"" "set format y \"%.4f\"" \
        "set key outside right" "plot [join $plotted {, }]"
    return [list $height [join $script \n]]
}

proc plots::mismatch_histogram {arguments run} {
    variable bin_width
    if {[llength $arguments] != 3} {
        error "a histogram takes VALUES.csv LIMITS.toml ROW"
    }
    lassign $arguments values_file limits_file row
    lassign [values $values_file $row] note values
    lassign [bounds $limits_file $row] low high
    lassign [extremes $values] least greatest
    set bins [histogram $values $low $bin_width]
    set tallest [tcl::mathfunc::max {*}[lmap bin $bins {lindex $bin 1}]]
    set step [expr {max(1, int(ceil($tallest/5.0)))}]
    set margin [expr {2*$bin_width}]
    set title [format "%d samples, from %.4f to %.4f V" [llength $values] $least $greatest]
    set height 420
    lassign [caption "$run, with the values of $values_file ($note)" $height] label bottom
    set script [list [block h $bins] $label \
        "set bmargin at screen $bottom" "set grid ytics" "set style fill solid 0.6 border -1" \
        "set xrange \[[expr {$low - $margin}]:[expr {$high + $margin}]\]" "set yrange \[0:*\]" "set ytics $step" \
        "set xlabel \"VOUT at 10 mA (V)\"" "set ylabel \"samples\"" "set title [quote $title]" \
        "set arrow 1 from $low, graph 0 to $low, graph 1 nohead lw 2 lc rgb \"#c0392b\"" \
        "set arrow 2 from $high, graph 0 to $high, graph 1 nohead lw 2 lc rgb \"#c0392b\"" \
        "plot \$h using 1:2:($bin_width) with boxes lc rgb \"#1b5e9f\" title \"samples\", NaN with lines lw 2 lc rgb \"#c0392b\" title [quote "limits, $low and $high V"]"]
    return [list $height [join $script \n]]
}

# COMMAND
proc plots::main {arguments} {
    set kinds {loop_gain 1 load_step 2 psr 2 startup 1 dropout 1 load_regulation 1}
    if {[llength $arguments] < 4} {
        error "usage: plots.tcl KIND OUT.png RUN INPUT..., KIND one of [dict keys $kinds] mismatch_histogram"
    }
    lassign $arguments kind out run
    set inputs [lrange $arguments 3 end]
    if {$kind eq "mismatch_histogram"} {
        lassign [mismatch_histogram $inputs $run] height script
    } elseif {[dict exists $kinds $kind]} {
        lassign [$kind [curves $inputs [dict get $kinds $kind]] $run] height script
    } else {
        error "no plot is called $kind"
    }
    draw $out $height $script
    puts "wrote $out"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {plots::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
