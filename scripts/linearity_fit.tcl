#!/usr/bin/env tclsh
# Linearity fit of the channel output

proc fail {message} {
    puts stderr "linearity_fit: $message"
    exit 1
}

# Find the ngspice log
if {[llength $argv] > 1} {
    fail "usage: linearity_fit.tcl ?LOG?"
} elseif {[llength $argv] == 1} {
    set logPath [lindex $argv 0]
} elseif {[info exists env(SIGNOFF_DIR)]} {
    set logPath [file join $env(SIGNOFF_DIR) run.log]
} else {
    fail "SIGNOFF_DIR is not set and no log was given"
}
if {[catch {open $logPath} channel]} {
    fail "cannot read $logPath"
}
set text [read $channel]
close $channel

# Collect the settled points
set expected {-20 -2.5 15 32.5 50 67.5 85}
array set output {}
foreach line [split $text \n] {
    if {[regexp {^\s*(Error|error:)} $line] || [string match -nocase "*simulation(s) aborted*" $line]} {
        fail "ngspice reported an error: [string trim $line]"
    }
    if {![regexp {^\s*point\M} $line]} continue
    set fields [regexp -all -inline {\S+} $line]
    if {[llength $fields] != 3} {
        fail "cannot parse point line: [string trim $line]"
    }
    lassign $fields -> temperature value
    if {![string is double -strict $temperature] || ![string is double -strict $value]
            || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
        fail "point line has no number: [string trim $line]"
    }
    set key [format %g $temperature]
    if {[info exists output($key)]} {
        fail "temperature $key C appears twice"
    }
    set output($key) $value
}
foreach temperature $expected {
    if {![info exists output([format %g $temperature])]} {
        fail "no point at $temperature C"
    }
}
if {[array size output] != [llength $expected]} {
    fail "expected [llength $expected] points, found [array size output]"
}
puts stderr "linearity_fit: [array size output] points read from $logPath"

# Fit a least-squares line
set count 0
set sumT 0.0
set sumV 0.0
foreach key [array names output] {
    incr count
    set sumT [expr {$sumT + $key}]
    set sumV [expr {$sumV + $output($key)}]
}
set meanT [expr {$sumT / $count}]
set meanV [expr {$sumV / $count}]
set sxx 0.0
set sxy 0.0
foreach key [array names output] {
    set sxx [expr {$sxx + ($key - $meanT)**2}]
    set sxy [expr {$sxy + ($key - $meanT) * ($output($key) - $meanV)}]
}
set slope [expr {$sxy / $sxx}]
if {$slope == 0.0} {
    fail "the fitted slope is zero"
}

# Take the worst residual in degrees
set worst 0.0
foreach key [array names output] {
    set residual [expr {abs($output($key) - $meanV - $slope * ($key - $meanT))}]
    if {$residual > $worst} { set worst $residual }
}
puts [format "fit_slope_mv_per_c = %.6g" $slope]
puts [format "max_deviation_c = %.6g" [expr {$worst / abs($slope)}]]
