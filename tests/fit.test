# Model fit and sensitivity tests
package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib fit.tcl]
set cases [file join $root tests cases]
set scratch [makeDirectory fit_files]

# |H| of a second-order low-pass at f, in dB
proc lowpass_db {f fn q} {
    set x [expr {double($f) / $fn}]
    return [expr {-10.0 * log10(pow(1.0 - $x * $x, 2) + pow($x / $q, 2))}]
}

# Frequency where the low-pass first falls a dB below its DC gain, by bisection
proc lowpass_down {fn q a} {
    set low [expr {$fn * 1e-3}]
    set high [expr {$fn * 1e3}]
    for {set n 0} {$n < 200} {incr n} {
        set f [expr {sqrt($low * $high)}]
        if {[lowpass_db $f $fn $q] > -$a} { set low $f } else { set high $f }
    }
    return $f
}

# Largest gain of the low-pass, in dB, on a fine grid
proc lowpass_peak {fn q} {
    set best 0.0
    for {set n 0} {$n <= 4000} {incr n} {
        set best [expr {max($best, [lowpass_db [expr {$fn * $n / 1000.0}] $fn $q])}]
    }
    return $best
}

# Fit a low-pass from its own figures and print fn in MHz and Q
proc refit {fn q} {
    set f3 [lowpass_down $fn $q 3.0]
    set f6 [lowpass_down $fn $q 6.0]
    set result [fit::lowpass $f3 [lowpass_peak $fn $q] $f6]
    return [format "%.1f %.3f" [expr {[dict get $result fn] / 1e6}] [dict get $result q]]
}

test lowpass-peaked "a peaked low-pass gives back its fn and Q" -body {
    refit 500e6 0.8
} -result {500.0 0.800}

test lowpass-strongly-peaked "a strongly peaked low-pass gives back its fn and Q" -body {
    refit 320e6 1.4
} -result {320.0 1.400}

test lowpass-critical "a critically damped low-pass is read from its -6 dB point" -body {
    refit 400e6 0.5
} -result {400.0 0.500}

test lowpass-butterworth "a flat low-pass is read from its -6 dB point" -body {
    refit 700e6 0.7071
} -result {700.0 0.707}

test lowpass-known "fn = 500 MHz and Q = 0.8 are exactly 3 dB down at 556.8 MHz" -body {
    format %.1f [expr {[lowpass_down 500e6 0.8 3.0] / 1e6}]
} -result 556.8

test lowpass-no-peak-no-f6 "no peak and no -6 dB point fails" -body {
    fit::lowpass 400e6 0.0
} -returnCodes error -match glob -result "*-6 dB*"

test lowpass-single-pole "a single pole's -6 dB point is no second-order low-pass" -body {
    fit::lowpass 100e6 0.0 [expr {100e6 * sqrt((pow(10, 0.6) - 1) / (pow(10, 0.3) - 1))}]
} -returnCodes error -match glob -result "*no second-order*"

test lowpass-garbled "a -3 dB frequency that is no number fails" -body {
    fit::lowpass 5e8x 0.2
} -returnCodes error -match glob -result "*not a finite number*"

test lowpass-negative-peak "a negative peaking fails" -body {
    fit::lowpass 5e8 -0.2
} -returnCodes error -match glob -result "*negative*"

# Loop high-pass |H| in dB at f, for a unity frequency fi and a pole fp
proc highpass_db {f fi fp} {
    # H = s (s + wp) / (s^2 + s wp + wi wp), evaluated as complex numbers by hand
    set w [expr {double($f)}]
    set nr [expr {-$w * $w}]
    set ni [expr {$w * $fp}]
    set dr [expr {$fi * $fp - $w * $w}]
    set di [expr {$w * $fp}]
    return [expr {10.0 * log10(($nr * $nr + $ni * $ni) / ($dr * $dr + $di * $di))}]
}

# Fit the loop from its own corner and lift, found on a fine grid, and print fi and fp in kHz
proc refit_loop {fi fp} {
    set lift 0.0
    set corner ""
    for {set n 0} {$n <= 60000} {incr n} {
        set f [expr {$fi * pow(10.0, -2.0 + $n / 10000.0)}]
        set level [highpass_db $f $fi $fp]
        set lift [expr {max($lift, $level)}]
        if {$corner eq "" && $level >= -3.0} { set corner $f }
    }
    set result [fit::highpass $corner $lift]
    return [format "%.0f %.0f" [expr {[dict get $result fi] / 1e3}] [expr {[dict get $result fp] / 1e3}]]
}

test highpass-lifted "a lifted loop gives back its integrator and pole" -body {
    refit_loop 150e3 700e3
} -result {150 700}

test highpass-flat "a loop with its pole far up gives back its integrator" -body {
    lindex [refit_loop 200e3 200e6] 0
} -result 200

test highpass-known "a = 0.2 lifts the band by 1.05 dB" -body {
    format %.2f [fit::lift 0.2]
} -result 1.05

test highpass-garbled "a corner that is no number fails" -body {
    fit::highpass abc 1.0
} -returnCodes error -match glob -result "*not a finite number*"

test highpass-negative "a negative lift fails" -body {
    fit::highpass 150e3 -0.5
} -returnCodes error -match glob -result "*negative*"

# A noise spectrum A + B/f + C/f^2 as densities, 20 points a decade from 1 kHz, as ngspice writes it
proc spectrum_file {path a b c} {
    set handle [open $path w]
    puts $handle "frequency inoise_spectrum"
    for {set n 0} {$n <= 108} {incr n} {
        set f [expr {1e3 * pow(10.0, $n / 20.0)}]
        puts $handle [format "%.10e %.10e" $f [expr {sqrt($a + $b / $f + $c / ($f * $f))}]]
    }
    close $handle
    return $path
}

# rms of A + B/f + C/f^2 from f1 to f2
proc band_rms {a b c f1 f2} {
    return [expr {sqrt($a * ($f2 - $f1) + $b * log($f2 / $f1) + $c * (1.0 / $f1 - 1.0 / $f2))}]
}

# Fit a spectrum written from A, B and C, and print iw in pA, fc in kHz and the loop term
proc refit_noise {name a b c} {
    set spectrum [fit::read_spectrum [spectrum_file [file join $::scratch $name.dat] $a $b $c]]
    set rms [band_rms $a $b $c [lindex $spectrum 0] [lindex $spectrum end-1]]
    set result [fit::noise $spectrum $rms]
    dict with result {
        return [format "%.3f pA %.1f kHz %.3g" [expr {sqrt($a) * 1e12}] [expr {$b / $a / 1e3}] [expr {sqrt($c)}]]
    }
}

test noise-known "white density, corner and loop term come back from their spectrum" -body {
    # 4.5 pA white, 50 kHz corner, 0.85 nA at 1 kHz from the loop
    refit_noise known [expr {4.5e-12 ** 2}] [expr {4.5e-12 ** 2 * 50e3}] [expr {(0.85e-9 * 1e3) ** 2}]
} -result {4.500 pA 50.0 kHz 8.5e-07}

test noise-white "a white spectrum has no corner and no loop term" -body {
    refit_noise white [expr {3e-12 ** 2}] 0 0
} -result {3.000 pA 0.0 kHz 0}

test noise-band "the band is the spectrum's own, 1 kHz to its last point" -body {
    set spectrum [fit::read_spectrum [spectrum_file [file join $scratch band.dat] 1e-23 0 0]]
    set result [fit::noise $spectrum 1e-7]
    format "%.0f %.4g" [dict get $result f1] [dict get $result f2]
} -result {1000 2.512e+08}

test noise-rms "the white density carries the rms that the shape leaves" -body {
    # twice the rms of a white spectrum is twice its density
    set spectrum [fit::read_spectrum [spectrum_file [file join $scratch twice.dat] [expr {3e-12 ** 2}] 0 0]]
    set rms [band_rms [expr {3e-12 ** 2}] 0 0 [lindex $spectrum 0] [lindex $spectrum end-1]]
    format "%.3f pA" [expr {sqrt([dict get [fit::noise $spectrum [expr {2 * $rms}]] a]) * 1e12}]
} -result {6.000 pA}

test noise-missing "a missing spectrum fails" -body {
    fit::read_spectrum [file join $scratch none.dat]
} -returnCodes error -match glob -result "*no spectrum file*"

test noise-garbled "a garbled spectrum line fails" -body {
    fit::read_spectrum [file join $cases spectrum_garbled.dat]
} -returnCodes error -match glob -result "*unreadable line*"

test noise-short "a spectrum line with one field fails" -body {
    fit::read_spectrum [file join $cases spectrum_short.dat]
} -returnCodes error -match glob -result "*short line*"

test noise-too-much "an rms below the low-frequency terms fails" -body {
    set spectrum [fit::read_spectrum [spectrum_file [file join $scratch low.dat] 1e-23 0 [expr {1e-6 ** 2}]]]
    fit::noise $spectrum 1e-9
} -returnCodes error -match glob -result "*no white density*"

test noise-not-rising "spectrum frequencies that do not rise fail" -body {
    fit::noise {1e3 1e-12 1e3 1e-12 1e4 1e-12} 1e-9
} -returnCodes error -match glob -result "*do not rise*"

test noise-two-points "a spectrum of two points is too short for three terms" -body {
    fit::noise {1e3 1e-12 1e4 1e-12} 1e-9
} -returnCodes error -match glob -result "*at least three*"

test noise-one-point "a spectrum file of one point fails" -body {
    fit::read_spectrum [file join $cases spectrum_one.dat]
} -returnCodes error -match glob -result "*fewer than two*"

test highpass-beyond "a lift beyond a loop with one pole fails" -body {
    fit::highpass 150e3 80.0
} -returnCodes error -match glob -result "*beyond*"

# Noise rise above the band, from output rms values made by a linear model of known slopes
proc rise_case {a_true d_true a_base} {
    set b 2.4e-18
    set c 7.2e-19
    set f1 1e3
    set f2 2.5118864e8
    set ka 1.6e17
    set kd 1.0e35
    set bc 1e-8
    set trial 1e-41
    set in [expr {sqrt($a_true * ($f2 - $f1) + $d_true * (pow($f2, 3) - pow($f1, 3)) / 3.0
        + $b * log($f2 / $f1) + $c * (1.0 / $f1 - 1.0 / $f2))}]
    set out [expr {sqrt($bc + $a_true * $ka + $d_true * $kd)}]
    set base [expr {sqrt($bc + $a_base * $ka)}]
    set white [expr {sqrt($bc + 2.0 * $a_base * $ka)}]
    set rise [expr {sqrt($bc + $a_base * $ka + $trial * $kd)}]
    set result [fit::noise_rise $a_base $b $c $f1 $f2 $in $out $base $white $rise $trial]
    format "%.4g %.4g" [dict get $result a] [dict get $result d]
}

test rise-known "white density and rise come back from the in-band and whole-response rms" -body {
    rise_case 2.0e-23 5.0e-41 2.2e-23
} -result {2e-23 5e-41}

test rise-none "a model already noisier above the band gets no rise, and the in-band white" -body {
    # with d = 0 the solve is exact too; a negative d is clipped to 0
    list [rise_case 2.0e-23 0 2.0e-23] [lindex [rise_case 2.0e-23 -1e-41 2.0e-23] 1]
} -result {{2e-23 0} 0}

test rise-flat "an output that does not grow with the input noise fails" -body {
    fit::noise_rise 2e-23 0 0 1e3 2.5e8 7e-8 2e-3 1.7e-3 1.7e-3 1.8e-3 1e-41
} -returnCodes error -match glob -result "*does not grow*"

test rise-garbled "an output rms that is no number fails" -body {
    fit::noise_rise 2e-23 0 0 1e3 2.5e8 7e-8 x 1.7e-3 2e-3 1.8e-3 1e-41
} -returnCodes error -match glob -result "*not a finite number*"

# Conversions
test from-db "80 dB is 10000 and 6.0206 dB is 2" -body {
    format "%.1f %.4f" [fit::from_db 80] [fit::from_db 6.0206]
} -result {10000.0 2.0000}

test loop-noise "the loop's noise at its null is iloop zt / fi" -body {
    # 0.85 nA at 1 kHz refers 850 fA Hz; times 17 kOhm over 190 kHz
    format %.4g [fit::loop_noise 8.5e-7 17e3 190e3]
} -result 7.605e-08

test loop-noise-negative "a negative loop term fails" -body {
    fit::loop_noise -1e-7 17e3 190e3
} -returnCodes error -match glob -result "*negative*"

test bandwidth-error "the error is a share of the transistors' bandwidth, in both orders" -body {
    list [format %.4f [fit::bandwidth_error 110 100]] [format %.4f [fit::bandwidth_error 100 110]]
} -result {10.0000 9.0909}

test bandwidth-error-garbled "a bandwidth that is no number fails" -body {
    fit::bandwidth_error 460 {}
} -returnCodes error -match glob -result "*not a finite number*"

test lsb-smaller "the LSB is the smaller step, whatever its side or sign" -body {
    list [fit::lsb 0.15 -0.17] [fit::lsb -0.17 0.15] [fit::lsb -0.15 0.17]
} -result {0.15 0.15 0.15}

test lsb-zero "a zero step fails" -body {
    fit::lsb 0.0 0.15
} -returnCodes error -match glob -result "*does not move*"

test least-squares-singular "two equal columns cannot be told apart" -body {
    fit::least_squares {{1 1} {2 2} {3 3}} {1 2 3}
} -returnCodes error -match glob -result "*told apart*"

# Offset against code
proc refit_trim {offset pos neg codes} {
    set offsets {}
    foreach code $codes {
        lappend offsets [expr {$offset + ($code > 0 ? $pos : $neg) * $code}]
    }
    set result [fit::trim_line $codes $offsets]
    format "%.3f mV %.4f mV %.4f mV %.4f mV" [expr {[dict get $result offset] * 1e3}] \
        [expr {[dict get $result step_pos] * 1e3}] [expr {[dict get $result step_neg] * 1e3}] \
        [expr {[dict get $result worst] * 1e3}]
}

test trim-line-rising "a rising line with unequal halves comes back" -body {
    refit_trim 0.4e-3 0.15e-3 0.17e-3 {-31 -16 -8 0 8 16 31}
} -result {0.400 mV 0.1500 mV 0.1700 mV 0.0000 mV}

test trim-line-falling "a falling line keeps its sign" -body {
    refit_trim -0.2e-3 -0.12e-3 -0.11e-3 {-31 -16 -1 0 1 16 31}
} -result {-0.200 mV -0.1200 mV -0.1100 mV 0.0000 mV}

test trim-line-bump "one point off the line shows as its distance" -body {
    # offsets 0 at every code but 8, which is 1 up: the positive half fits 0, 8 and 16 by
    # least squares (with code 0 shared) and leaves 8 the farthest
    set result [fit::trim_line {-16 -8 0 8 16} {0 0 0 1 0}]
    expr {[dict get $result worst] > 0.5}
} -result 1

test trim-line-count "codes and offsets of unequal count fail" -body {
    fit::trim_line {-2 -1 0 1 2} {0 1 0 1}
} -returnCodes error -match glob -result "*codes against*"

test trim-line-one-sign "codes of one sign alone fail" -body {
    fit::trim_line {0 1 2 4 8} {0 1 2 4 8}
} -returnCodes error -match glob -result "*each sign*"

test trim-line-garbled "an offset that is no number fails" -body {
    fit::trim_line {-2 -1 0 1 2} {0 1 x 1 2}
} -returnCodes error -match glob -result "*not a finite number*"

test worst-error "the worst distance is counted in steps, either order" -body {
    list [fit::worst_error {0.1 0.5 0.2} {0.1 0.2 0.2} 0.15] [fit::worst_error {0.1 0.2 0.2} {0.1 0.5 0.2} -0.15]
} -result {2.0 2.0}

test worst-error-count "model and transistor offsets of unequal count fail" -body {
    fit::worst_error {0.1 0.2} {0.1 0.2 0.3} 0.15
} -returnCodes error -match glob -result "*model offsets against*"

test worst-error-zero-step "a zero step fails" -body {
    fit::worst_error {0.1} {0.1} 0
} -returnCodes error -match glob -result "*step is zero*"

# Sensitivity
test sensitivity-known "half the opening at the sensitivity is 7.03 times the noise" -body {
    # 20 mV at 2 uA is 10 mV/uA; 2 * 7.03 * 1 mV / 10 mV/uA = 1.406 uA
    format %.4f [fit::sensitivity 20e-3 2.0 1e-3]
} -result 1.4060

test sensitivity-scaling "twice the noise needs twice the modulation" -body {
    format %.4f [expr {[fit::sensitivity 20e-3 2.0 2e-3] / [fit::sensitivity 20e-3 2.0 1e-3]}]
} -result 2.0000

test sensitivity-closed "a closed eye fails" -body {
    fit::sensitivity -1e-3 2.0 1e-3
} -returnCodes error -match glob -result "*not positive*"

test sensitivity-garbled "a noise that is no number fails" -body {
    fit::sensitivity 20e-3 2.0 {}
} -returnCodes error -match glob -result "*not a finite number*"

cleanupTests
