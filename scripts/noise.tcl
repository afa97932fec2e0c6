#!/usr/bin/env tclsh
# Noise estimate of the channel

set clockHz 20000.0
set bandLow 0.1
set bandHigh 50.0
set holdSeconds 25e-6
set sampledFloorHz 1000.0
set gain 6.0

proc fail {message} {
    puts stderr "noise: $message"
    exit 1
}

# Read a two-column spectrum in V/sqrt(Hz) as pairs of frequency and V^2/Hz
proc readSpectrum {path} {
    if {[catch {open $path} channel]} {
        fail "cannot read spectrum $path"
    }
    set pairs {}
    set lineNumber 0
    foreach line [split [read $channel] \n] {
        incr lineNumber
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} continue
        if {[llength $fields] != 2} {
            close $channel
            fail "cannot parse line $lineNumber of $path: [string trim $line]"
        }
        lassign $fields frequency density
        if {![string is double -strict $frequency] || ![string is double -strict $density]
                || [string match -nocase *nan* $density] || [string match -nocase *inf* $density]} {
            close $channel
            fail "line $lineNumber of $path has no number: [string trim $line]"
        }
        lappend pairs $frequency [expr {$density * $density}]
    }
    close $channel
    if {[llength $pairs] < 4} {
        fail "spectrum $path has fewer than two points"
    }
    set previous -1.0
    foreach {frequency power} $pairs {
        if {$frequency <= $previous} {
            fail "frequencies of $path do not rise"
        }
        set previous $frequency
    }
    return $pairs
}

# Integrate power over low..high with an optional weight, trapezoids on the points
proc integrate {pairs low high {weight {}}} {
    set total 0.0
    set lastFrequency {}
    foreach {frequency power} $pairs {
        if {$weight ne ""} {
            set power [expr {$power * [{*}$weight $frequency]}]
        }
        if {$lastFrequency ne ""} {
            set from [expr {max($lastFrequency, $low)}]
            set to [expr {min($frequency, $high)}]
            if {$to > $from} {
                set slope [expr {($power - $lastPower) / ($frequency - $lastFrequency)}]
                set powerFrom [expr {$lastPower + $slope * ($from - $lastFrequency)}]
                set powerTo [expr {$lastPower + $slope * ($to - $lastFrequency)}]
                set total [expr {$total + 0.5 * ($powerFrom + $powerTo) * ($to - $from)}]
            }
        }
        set lastFrequency $frequency
        set lastPower $power
    }
    set first [lindex $pairs 0]
    set last [lindex $pairs end-1]
    if {$low < $first * 0.999 || $high > $last * 1.001} {
        fail "spectrum covers $first to $last Hz, not $low to $high Hz"
    }
    return $total
}

# Weight of correlated double sampling, samples one hold time apart
proc doubleSampling {frequency} {
    global holdSeconds
    set pi [expr {acos(-1)}]
    return [expr {4.0 * sin($pi * $frequency * $holdSeconds) ** 2}]
}

# Noise of a core spectrum in the band, with its part above half the clock folded into it
proc coreBand {core} {
    global clockHz bandLow bandHigh
    set fold [expr {2.0 * ($bandHigh - $bandLow) / $clockHz}]
    return [expr {[integrate $core $bandLow $bandHigh]
        + [integrate $core [expr {$clockHz / 2}] [lindex $core end-1]] * $fold}]
}

# Combine the contributions, referred to vhi - vlo, in V^2
proc estimate {phase1 phase2 core beta} {
    global clockHz bandLow bandHigh sampledFloorHz gain
    if {![string is double -strict $beta] || $beta <= 0.0 || $beta >= 1.0} {
        fail "feedback factor '$beta' is not between 0 and 1"
    }
    set fold [expr {2.0 * ($bandHigh - $bandLow) / $clockHz}]
    set top [lindex $phase2 end-1]
    set frozen [integrate $phase1 $sampledFloorHz [lindex $phase1 end-1]]
    set settled [integrate $phase2 $sampledFloorHz $top]
    dict set parts phase1 [expr {$frozen / ($gain * $beta) ** 2 * $fold}]
    dict set parts amplifier [expr {$settled / $gain ** 2 * $fold}]
    dict set parts flicker [expr {[integrate $phase2 $bandLow $bandHigh doubleSampling] / $gain ** 2}]
    dict set parts core [coreBand $core]
    return $parts
}

# Read the run's log for the feedback factor and ngspice errors
proc readLog {path} {
    if {[catch {open $path} channel]} {
        fail "cannot read ngspice log $path"
    }
    set text [read $channel]
    close $channel
    foreach line [split $text \n] {
        if {[regexp {^\s*(Error|error:)} $line] || [string match -nocase "*simulation(s) aborted*" $line]} {
            fail "ngspice reported an error: [string trim $line]"
        }
    }
    if {![regexp -line {^beta = (\S+)\s*$} $text -> beta] || ![string is double -strict $beta]} {
        fail "no feedback factor in $path"
    }
    if {![regexp -line {^op_error_mv = (\S+)\s*$} $text -> opError] || ![string is double -strict $opError]} {
        fail "no operating-point check in $path"
    }
    return [list $beta $opError]
}

# Write and run the deck at this corner
proc simulate {root directory} {
    global env
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST PDK_ROOT} {
        if {![info exists env($name)]} { fail "$name is not set" }
    }
    set deck "* Zampt noise estimate\n"
    foreach path [list $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) \
            [file join $root build xschem zampt_ptat.spice] [file join $root build xschem zampt_bias.spice] \
            [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]] {
        if {![file readable $path]} { fail "cannot read $path" }
        append deck ".include $path\n"
    }
    set channel [open [file join $root benches noise.sp]]
    set body [read $channel]
    close $channel
    append deck [join [lrange [split $body \n] 1 end] \n]
    set deckPath [file join $directory noise_run.sp]
    set channel [open $deckPath w]
    puts -nonewline $channel $deck
    close $channel
    puts stderr "noise: running ngspice on $deckPath"
    set env(ROOT) $root
    set status [catch {exec -ignorestderr sh -c "cd '$directory' && ngspice -b noise_run.sp > noise.log 2>&1"} message]
    if {$status} {
        fail "ngspice failed: $message"
    }
}

# Main
set root [file dirname [file dirname [file normalize [info script]]]]
if {[llength $argv] == 2 && [lindex $argv 0] eq "--from"} {
    set directory [lindex $argv 1]
} elseif {[llength $argv] == 0} {
    if {![info exists env(SIGNOFF_DIR)]} { fail "SIGNOFF_DIR is not set" }
    set directory $env(SIGNOFF_DIR)
    simulate $root $directory
} else {
    fail "usage: noise.tcl ?--from DIRECTORY?"
}

lassign [readLog [file join $directory noise.log]] beta opError
foreach name {phase1 phase2 core pair mirror} {
    set spectrum($name) [readSpectrum [file join $directory $name.txt]]
}
set parts [estimate $spectrum(phase1) $spectrum(phase2) $spectrum(core) $beta]

# Report each contribution and the total, in uV rms
puts "noise: estimate from .noise, sampled terms folded into 0.1 to 50 Hz at 20 kHz"
set total 0.0
foreach name {phase1 amplifier flicker core} {
    set power [dict get $parts $name]
    set total [expr {$total + $power}]
    puts [format "noise_%s_uv = %.4g" $name [expr {sqrt($power) * 1e6}]]
}

# Report the shares of the core pair and its mirror, parts of the core term
foreach name {pair mirror} {
    puts [format "noise_%s_uv = %.4g" $name [expr {sqrt([coreBand $spectrum($name)]) * 1e6}]]
}
puts [format "feedback_factor = %.4g" $beta]
puts [format "noise_op_error_mv = %.4g" $opError]
puts [format "input_uv_rms = %.4g" [expr {sqrt($total) * 1e6}]]
