#!/usr/bin/env tclsh
# Zampt test runner

package require tcltest 2

set testDir [file dirname [file normalize [info script]]]

# Read the listed misses
set misses {}
set missFile [file join $testDir misses.txt]
if {[file exists $missFile]} {
    set channel [open $missFile]
    foreach line [split [read $channel] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        lappend misses [lindex $line 0]
    }
    close $channel
}

# Run each suite in its own interpreter
set passed 0
set failed 0
set unlisted {}
set logFile [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] zampt-tests-[pid].log]
foreach suite [lsort [glob -nocomplain -directory $testDir *.test]] {
    puts "running [file tail $suite]"
    set child [interp create]
    $child eval [list set argv {}]
    $child eval {package require tcltest 2}
    $child eval [list tcltest::configure -testdir $testDir -outfile $logFile]
    $child eval {
        proc tcltest::cleanupTestsHook {} {
            variable numTests
            set ::suiteCounts [list $numTests(Passed) $numTests(Failed)]
        }
    }
    set status [catch {$child eval [list source $suite]} message]
    interp delete $child
    set channel [open $logFile]
    set log [read $channel]
    close $channel
    file delete $logFile
    puts -nonewline $log
    if {$status || ![regexp {Passed\s+(\d+)\s+Skipped\s+\d+\s+Failed\s+(\d+)} $log -> suitePassed suiteFailed]} {
        puts "error in [file tail $suite]: [expr {$status ? $message : {no summary}}]"
        incr failed
        lappend unlisted [file tail $suite]
        continue
    }
    incr passed $suitePassed
    incr failed $suiteFailed
    foreach {-> name} [regexp -all -inline -line {^==== (\S+) .*FAILED$} $log] {
        if {$name ni $misses && $name ni $unlisted} { lappend unlisted $name }
    }
}

# Report the totals
if {[llength $unlisted] > 0} {
    puts "failed and not listed as misses: [join $unlisted {, }]"
}
puts "$passed passed, $failed failed"
exit [expr {[llength $unlisted] > 0}]
