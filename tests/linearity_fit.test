# Linearity fit tests

package require tcltest 2
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root scripts linearity_fit.tcl]
set cases [file join $root tests cases]

# Run the fit on one log, returning exit status and stdout
proc fit {args} {
    global script
    set status [catch {exec tclsh $script {*}$args 2>@1} output]
    list [expr {$status ? 1 : 0}] $output
}

proc figure {output name} {
    if {![regexp "$name = (\\S+)" $output -> value]} { return none }
    return $value
}

proc near {value expected tolerance} {
    expr {$value ne "none" && abs($value - $expected) <= $tolerance}
}

# Known answers
test fit-bow {a bow of 0.001 mV/C2 about 32.5 C on 1.4 mV/C gives 1.53125 mV, 1.09375 C} {
    lassign [fit $cases/linearity_bow.log] status output
    list $status [near [figure $output max_deviation_c] 1.09375 1e-4] [near [figure $output fit_slope_mv_per_c] 1.4 1e-6]
} {0 1 1}

test fit-line {a straight line deviates by nothing} {
    lassign [fit $cases/linearity_line.log] status output
    list $status [near [figure $output max_deviation_c] 0 1e-9]
} {0 1}

test fit-worst-first {a 2.8 mV step at -20 C leaves 1.5 mV on a 1.382857 mV/C fit} {
    lassign [fit $cases/linearity_worst_first.log] status output
    list $status [near [figure $output max_deviation_c] 1.084711 1e-5]
} {0 1}

test fit-worst-last {the same step at 85 C leaves 1.5 mV on a 1.417143 mV/C fit} {
    lassign [fit $cases/linearity_worst_last.log] status output
    list $status [near [figure $output max_deviation_c] 1.058468 1e-5]
} {0 1}

test fit-falling {a falling output is judged on the slope's magnitude, and the slope keeps its sign} {
    lassign [fit $cases/linearity_falling.log] status output
    list $status [near [figure $output max_deviation_c] 0.410296 1e-5] [near [figure $output fit_slope_mv_per_c] -1.401429 1e-5]
} {0 1 1}

# Inputs that must fail
test fit-missing-file {a missing log fails} {
    lassign [fit $cases/no_such_run.log] status output
    list $status [string match "*cannot read*" $output]
} {1 1}

test fit-missing-dir {no SIGNOFF_DIR and no argument fails} {
    set saved [array get ::env SIGNOFF_DIR]
    unset -nocomplain ::env(SIGNOFF_DIR)
    lassign [fit] status output
    array set ::env $saved
    list $status [string match "*SIGNOFF_DIR*" $output]
} {1 1}

test fit-six-points {a missing temperature fails} {
    lassign [fit $cases/linearity_six_points.log] status output
    list $status [string match "*no point at 85*" $output]
} {1 1}

test fit-repeated {a repeated temperature fails} {
    lassign [fit $cases/linearity_repeated.log] status output
    list $status [string match "*twice*" $output]
} {1 1}

test fit-truncated {a truncated point line fails} {
    lassign [fit $cases/linearity_truncated.log] status output
    list $status [string match "*cannot parse*" $output]
} {1 1}

test fit-nan {a nan value fails} {
    lassign [fit $cases/linearity_nan.log] status output
    list $status [string match "*no number*" $output]
} {1 1}

test fit-error-line {an ngspice error line fails} {
    lassign [fit $cases/linearity_error_line.log] status output
    list $status [string match "*error*" $output]
} {1 1}

test fit-flat {a flat output has no slope and fails} {
    lassign [fit $cases/linearity_flat.log] status output
    list $status [string match "*slope is zero*" $output]
} {1 1}

cleanupTests
