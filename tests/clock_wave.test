# Hub clock wave tests

package require tcltest 2
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root scripts clock_wave.tcl]
set committed [file join $root benches clock_wave.spice]

proc readFile {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Write a fresh wave into a temporary file
proc freshWave {} {
    global script
    set path [makeFile {} clock_wave_fresh.spice]
    exec tclsh $script $path
    return $path
}

# Evaluate the point times of a wave at a given delay
proc pointTimes {text delay} {
    set times {}
    foreach line [split $text \n] {
        if {![regexp {^\+ (\S+) (\S+)$} $line -> time value]} continue
        set time [string map [list "\{" "" "\}" "" delay $delay] $time]
        lappend times [expr $time]
    }
    return $times
}

test clock-committed {the committed wave is the generator's output} {
    set path [freshWave]
    expr {[readFile $path] eq [readFile $committed]}
} 1

test clock-increasing {point times rise strictly at a 5 us delay} {
    set times [pointTimes [readFile [freshWave]] 5e-6]
    set rising 1
    for {set index 1} {$index < [llength $times]} {incr index} {
        if {[lindex $times $index] <= [lindex $times [expr {$index - 1}]]} { set rising 0 }
    }
    list [llength $times] $rising
} {178 1}

test clock-edges {the 44th rising edge starts at 5 us plus 43 periods} {
    set text [readFile [freshWave]]
    set times [pointTimes $text 5e-6]
    expr {abs([lindex $times [expr {2 + 4 * 43}]] - (5e-6 + 43 * 50e-6 + 5e-9)) < 1e-15}
} 1

test clock-high {each phase 1 lasts 25 us from mid-edge to mid-edge} {
    set times [pointTimes [readFile [freshWave]] 5e-6]
    set worst 0
    for {set cycle 0} {$cycle < 44} {incr cycle} {
        set rise [expr {([lindex $times [expr {1 + 4 * $cycle}]] + [lindex $times [expr {2 + 4 * $cycle}]]) / 2}]
        set fall [expr {([lindex $times [expr {3 + 4 * $cycle}]] + [lindex $times [expr {4 + 4 * $cycle}]]) / 2}]
        set worst [expr {max($worst, abs($fall - $rise - 25e-6))}]
    }
    expr {$worst < 1e-15}
} 1

cleanupTests
