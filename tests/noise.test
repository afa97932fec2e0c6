# Noise estimate tests

package require tcltest 2
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root scripts noise.tcl]
set cases [file join $root tests cases]

# Run the estimate on one case folder, returning exit status and output
proc estimate {args} {
    global script
    set status [catch {exec tclsh $script {*}$args 2>@1} output]
    list [expr {$status ? 1 : 0}] $output
}

proc figure {output name} {
    if {![regexp -line "^$name = (\\S+)$" $output -> value]} { return none }
    return $value
}

proc near {value expected tolerance} {
    expr {$value ne "none" && abs($value - $expected) <= $tolerance * abs($expected)}
}

# Known answers from flat spectra: 1, 2 and 0.3 uV/rtHz, feedback factor 0.125
test noise-phase1 {frozen phase-1 noise of 1 uV/rtHz from 1 kHz to 1 MHz, over (6 x 0.125)^2, folded: 94.139 uV} {
    lassign [estimate --from $cases/noise_flat] status output
    list $status [near [figure $output noise_phase1_uv] 94.1395 1e-3]
} {0 1}

test noise-amplifier {phase-2 output noise of 2 uV/rtHz over a gain of 6, folded: 23.535 uV} {
    lassign [estimate --from $cases/noise_flat] status output
    list $status [near [figure $output noise_amplifier_uv] 23.5349 1e-3]
} {0 1}

test noise-flicker {double sampling 25 us apart leaves 0.010688 uV of a flat 2 uV/rtHz in 0.1 to 50 Hz} {
    lassign [estimate --from $cases/noise_flat] status output
    list $status [near [figure $output noise_flicker_uv] 0.0106879 0.03]
} {0 1}

test noise-core {core noise of 0.3 uV/rtHz in band plus its folded part above 10 kHz: 67.015 uV} {
    lassign [estimate --from $cases/noise_flat] status output
    list $status [near [figure $output noise_core_uv] 67.0149 1e-3]
} {0 1}

test noise-pair {pair share of 0.1 uV/rtHz, a third of the core's 0.3: 22.338 uV} {
    lassign [estimate --from $cases/noise_flat] status output
    list $status [near [figure $output noise_pair_uv] 22.3383 1e-3]
} {0 1}

test noise-mirror {mirror share of 0.2 uV/rtHz, two thirds of the core's 0.3: 44.677 uV} {
    lassign [estimate --from $cases/noise_flat] status output
    list $status [near [figure $output noise_mirror_uv] 44.6766 1e-3]
} {0 1}

test noise-total {contributions add in power: 117.928 uV} {
    lassign [estimate --from $cases/noise_flat] status output
    list $status [near [figure $output input_uv_rms] 117.9285 1e-3]
} {0 1}

# Inputs that must fail
test noise-missing-spectrum {a missing core spectrum fails} {
    lassign [estimate --from $cases/noise_missing] status output
    list $status [string match "*cannot read spectrum*core.txt*" $output] [figure $output input_uv_rms]
} {1 1 none}

test noise-missing-pair {a missing pair spectrum fails} {
    lassign [estimate --from $cases/noise_nopair] status output
    list $status [string match "*cannot read spectrum*pair.txt*" $output] [figure $output input_uv_rms]
} {1 1 none}

test noise-ngspice-error {an error line in the ngspice log fails} {
    lassign [estimate --from $cases/noise_error] status output
    list $status [string match "*ngspice reported an error*" $output] [figure $output input_uv_rms]
} {1 1 none}

test noise-no-beta {a log without a feedback factor fails} {
    lassign [estimate --from $cases/noise_nobeta] status output
    list $status [string match "*no feedback factor*" $output]
} {1 1}

test noise-garbled-spectrum {a nan in a spectrum fails} {
    lassign [estimate --from $cases/noise_garbled] status output
    list $status [string match "*has no number*" $output]
} {1 1}

test noise-narrow-spectrum {a core spectrum that misses the band fails} {
    lassign [estimate --from $cases/noise_narrow] status output
    list $status [string match "*not 0.1 to 50*" $output]
} {1 1}

test noise-no-folder {no folder and no SIGNOFF_DIR fails} {
    set saved [array get ::env SIGNOFF_DIR]
    unset -nocomplain ::env(SIGNOFF_DIR)
    lassign [estimate] status output
    array set ::env $saved
    list $status [string match "*SIGNOFF_DIR is not set*" $output]
} {1 1}

cleanupTests
