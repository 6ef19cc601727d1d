# Fit of the behavioural model's parameters, and the sensitivity estimate
package provide welkin::fit 1.0
source [file join [file dirname [info script]] simlog.tcl]

namespace eval fit {
    # Q at a BER of 1e-12
    variable q_ber 7.03
}

# Refuse anything but a finite number, naming what it was
proc fit::number {name value} {
    if {![string is double -strict $value] || $value != $value || abs($value) == Inf} {
        error "fit: $name '$value' is not a finite number"
    }
    return $value
}

# Refuse anything but a positive finite number
proc fit::positive {name value} {
    number $name $value
    if {$value <= 0} {
        error "fit: $name $value is not positive"
    }
    return $value
}

# Natural frequency and Q of a second-order low-pass from its -3 dB frequency and its peak
#
# With x = f/fn and k = 2 - 1/Q^2, the low-pass obeys 1/|H|^2 = x^4 - k x^2 + 1. Its peak
# (k > 0) is 1/|H|^2 = 1 - k^2/4 at x^2 = k/2. At a point a dB down, x^2 is the positive root of
# x^4 - k x^2 - c = 0 with c = 10^(a/10) - 1. A response with no peak (k <= 0) takes k from
# the ratio of its -6 dB frequency to its -3 dB frequency.
proc fit::lowpass {f3 peak_db {f6 {}}} {
    positive "-3 dB frequency" $f3
    number "peaking" $peak_db
    if {$peak_db < 0} {
        error "fit: peaking $peak_db dB is negative"
    }
    if {$peak_db > 0.01} {
        set k [expr {2.0 * sqrt(1.0 - pow(10.0, -$peak_db / 10.0))}]
    } else {
        if {$f6 eq ""} {
            error "fit: a response with no peak needs its -6 dB frequency"
        }
        positive "-6 dB frequency" $f6
        set ratio [expr {pow(double($f6) / $f3, 2)}]
        # the ratio of x^2 runs from its value at k = 0 up to c6/c3, a single pole's
        set top [expr {[down 6.0] / [down 3.0]}]
        if {$ratio < [root 0.0 6.0] / [root 0.0 3.0] - 1e-9 || $ratio >= $top * (1.0 - 1e-9)} {
            error "fit: -6 dB over -3 dB frequency [format %.4f [expr {sqrt($ratio)}]] is no second-order low-pass without peak"
        }
        set low -1e6
        set high 0.0
        for {set n 0} {$n < 200} {incr n} {
            set k [expr {($low + $high) / 2.0}]
            # the ratio grows as k falls
            if {[root $k 6.0] / [root $k 3.0] > $ratio} {
                set low $k
            } else {
                set high $k
            }
        }
    }
    return [dict create fn [expr {$f3 / sqrt([root $k 3.0])}] q [expr {1.0 / sqrt(2.0 - $k)}]]
}

# c = 10^(a/10) - 1 for a point a dB down
proc fit::down {a} {
    return [expr {pow(10.0, $a / 10.0) - 1.0}]
}

# x^2 at the point a dB down of the low-pass with this k
proc fit::root {k a} {
    set c [down $a]
    set s [expr {sqrt($k * $k + 4.0 * $c)}]
    # the same root, written so that neither form cancels
    if {$k >= 0} {
        return [expr {($k + $s) / 2.0}]
    }
    return [expr {2.0 * $c / ($s - $k)}]
}

# Integrator and pole of the offset-cancellation loop from its -3 dB corner and its lift
#
# A loop of unity frequency fi with one more pole fp leaves the band the high-pass
#   H(s) = s (s + wp) / (s^2 + s wp + wi wp),
# so with t = (f/fp)^2 and a = fi/fp, |H|^2 = (t^2 + t) / (t^2 - (2a - 1) t + a^2). Its lift
# above the band is largest at t = (a + sqrt(a^2 + 2a)) / 2 and grows with a, and it is c below
# the band at the positive root of (1 - c) t^2 + (1 + c (2a - 1)) t - c a^2 = 0.
proc fit::highpass {f_low lift_db} {
    positive "high-pass corner" $f_low
    number "lift" $lift_db
    if {$lift_db < 0} {
        error "fit: lift $lift_db dB is negative"
    }
    set low 1e-6
    set high 1e3
    if {$lift_db <= [lift $low]} {
        # no lift to read: a plain first-order corner, with the pole far above it
        set a $low
    } elseif {$lift_db >= [lift $high]} {
        error "fit: lift $lift_db dB is beyond a loop with one pole"
    } else {
        for {set n 0} {$n < 200} {incr n} {
            set a [expr {sqrt($low * $high)}]
            if {[lift $a] > $lift_db} {
                set high $a
            } else {
                set low $a
            }
        }
    }
    set c [expr {pow(10.0, -0.3)}]
    set b [expr {1.0 + $c * (2.0 * $a - 1.0)}]
    set t [expr {2.0 * $c * $a * $a / ($b + sqrt($b * $b + 4.0 * (1.0 - $c) * $c * $a * $a))}]
    set fp [expr {$f_low / sqrt($t)}]
    return [dict create fi [expr {$a * $fp}] fp $fp]
}

# Largest lift in dB of the loop's high-pass for a = fi/fp
proc fit::lift {a} {
    set t [expr {($a + sqrt($a * $a + 2.0 * $a)) / 2.0}]
    return [expr {10.0 * log10(($t * $t + $t) / ($t * $t - (2.0 * $a - 1.0) * $t + $a * $a))}]
}

# Read a two-column spectrum (frequency, density) written by ngspice wrdata
proc fit::read_spectrum {path} {
    if {[catch {simlog::read_pairs $path "spectrum file"} pairs]} {
        error "fit: $pairs"
    }
    set spectrum {}
    foreach frequency [lindex $pairs 0] density [lindex $pairs 1] {
        number "frequency in $path" $frequency
        number "density in $path" $density
        lappend spectrum $frequency $density
    }
    if {[llength $spectrum] < 4} {
        error "fit: fewer than two points in $path"
    }
    return $spectrum
}

# Input noise of the model from the transistors' input-referred spectrum
#
# The model's input noise density is S(f) = A + B/f + C/f^2: a white density iw^2 = A with a
# flicker corner fc = B/A, and the offset loop's own noise, which the loop holds at its null and
# which refers to the input as C/f^2. A, B and C are fitted to the spectrum by least squares on
# its relative error, a negative term is dropped and the rest fitted again, and A is then set so
# that the model's rms over the spectrum's band, f1 to f2, is the transistors':
#   rms^2 = A (f2 - f1) + B ln(f2/f1) + C (1/f1 - 1/f2)
#
# Returns A, B and C as a, b and c, with the band's ends f1 and f2.
proc fit::noise {spectrum rms} {
    positive "noise rms" $rms
    set frequencies {}
    set densities {}
    foreach {f d} $spectrum {
        positive "frequency" $f
        positive "density at $f Hz" $d
        if {[llength $frequencies] && $f <= [lindex $frequencies end]} {
            error "fit: spectrum frequencies do not rise at $f"
        }
        lappend frequencies $f
        lappend densities $d
    }
    if {[llength $frequencies] < 3} {
        error "fit: a noise fit needs at least three points"
    }
    set terms {0 1 2}
    while {1} {
        set coefficients [power_fit $frequencies $densities $terms]
        set dropped 0
        foreach term $terms value $coefficients {
            if {$term != 0 && $value < 0} {
                set terms [lsearch -all -inline -not -exact $terms $term]
                set dropped 1
                break
            }
        }
        if {!$dropped} break
    }
    set fitted [dict create 0 0.0 1 0.0 2 0.0]
    foreach term $terms value $coefficients {
        dict set fitted $term $value
    }
    set f1 [lindex $frequencies 0]
    set f2 [lindex $frequencies end]
    set b [dict get $fitted 1]
    set c [dict get $fitted 2]
    set a [expr {($rms * $rms - $b * log($f2 / $f1) - $c * (1.0 / $f1 - 1.0 / $f2)) / ($f2 - $f1)}]
    if {$a <= 0} {
        error "fit: the flicker and loop terms alone exceed the rms, so no white density is left"
    }
    return [dict create a $a b $b c $c f1 $f1 f2 $f2]
}

# White density and f^2 rise of the input noise from the in-band rms and the whole output noise
#
# The in-band fit leaves the noise A + B/f + C/f^2 (a, b, c), with A set by the in-band rms. Above
# the band the transistors' input noise rises as D f^2, which the in-band fit cannot see. The
# model's output noise power is linear in A and D, so three model runs give its slopes:
#   base, the output rms with (a, b, c, 0); white, with (2a, b, c, 0); rise, with (a, b, c, trial)
# A and D then solve, over the band f1 to f2 and the whole response,
#   A (f2 - f1) + D (f2^3 - f1^3)/3 = in_rms^2 - B ln(f2/f1) - C (1/f1 - 1/f2)
#   A kA + D kD = out_rms^2 - (base^2 - a kA)
# A D below zero (the model already noisier than the transistors above the band) is set to zero.
proc fit::noise_rise {a b c f1 f2 in_rms out_rms base white rise trial} {
    foreach {name value} [list "white density" $a "rise trial" $trial "lowest frequency" $f1 \
            "input rms" $in_rms "output rms" $out_rms "base output rms" $base \
            "output rms with twice the white noise" $white "output rms with the trial rise" $rise] {
        positive $name $value
    }
    number "flicker term" $b
    number "loop term" $c
    if {$f2 <= $f1} {
        error "fit: the band $f1 to $f2 Hz is empty"
    }
    set ka [expr {($white * $white - $base * $base) / $a}]
    set kd [expr {($rise * $rise - $base * $base) / $trial}]
    if {$ka <= 0 || $kd <= 0} {
        error "fit: the model's output noise does not grow with its input noise"
    }
    set ga [expr {$f2 - $f1}]
    set gd [expr {(pow($f2, 3) - pow($f1, 3)) / 3.0}]
    set inside [expr {$in_rms * $in_rms - $b * log(double($f2) / $f1) - $c * (1.0 / $f1 - 1.0 / $f2)}]
    set outside [expr {$out_rms * $out_rms - ($base * $base - $a * $ka)}]
    set determinant [expr {$ga * $kd - $gd * $ka}]
    if {$determinant == 0} {
        error "fit: the white and rising noise cannot be told apart"
    }
    set white_term [expr {($inside * $kd - $gd * $outside) / $determinant}]
    set rise_term [expr {($ga * $outside - $ka * $inside) / $determinant}]
    if {$rise_term < 0} {
        set rise_term 0.0
        set white_term [expr {$inside / $ga}]
    }
    if {$white_term <= 0} {
        error "fit: no white density is left for the in-band rms"
    }
    return [dict create a $white_term d $rise_term]
}

# Linear value of a figure in dB (20 log10)
proc fit::from_db {db} {
    number "level in dB" $db
    return [expr {pow(10.0, $db / 20.0)}]
}

# The loop's noise at its null from its input-referred term iloop / f, en = iloop zt / fi
proc fit::loop_noise {iloop zt fi} {
    number "loop term" $iloop
    positive "transimpedance" $zt
    positive "integrator frequency" $fi
    if {$iloop < 0} {
        error "fit: loop term $iloop is negative"
    }
    return [expr {$iloop * $zt / $fi}]
}

# Model bandwidth against the transistors', as a positive percentage of theirs
proc fit::bandwidth_error {model transistors} {
    positive "model bandwidth" $model
    positive "transistor bandwidth" $transistors
    return [expr {100.0 * abs($model - $transistors) / $transistors}]
}

# The LSB that offset errors are counted in: the smaller step of the two signs
proc fit::lsb {step_pos step_neg} {
    number "positive step" $step_pos
    number "negative step" $step_neg
    set lsb [expr {min(abs($step_pos), abs($step_neg))}]
    if {$lsb == 0} {
        error "fit: the trim code does not move the offset"
    }
    return $lsb
}

# Least squares of power densities d^2 on the terms f^-n, n in terms, weighted by 1/d^2
#
# The frequency is scaled by 1 MHz so that the normal equations stay well conditioned.
proc fit::power_fit {frequencies densities terms} {
    set rows {}
    set targets {}
    foreach f $frequencies d $densities {
        set p [expr {$d * $d}]
        set g [expr {1e6 / $f}]
        set row {}
        foreach n $terms {
            lappend row [expr {pow($g, $n) / $p}]
        }
        lappend rows $row
        lappend targets 1.0
    }
    set result {}
    foreach value [least_squares $rows $targets] n $terms {
        # undo the 1 MHz scale: the term in f^-n carries (1e6)^n
        lappend result [expr {$value * pow(1e6, $n)}]
    }
    return $result
}

# Coefficients x that minimise the sum of (row . x - target)^2, by the normal equations
proc fit::least_squares {rows targets} {
    set size [llength [lindex $rows 0]]
    for {set i 0} {$i < $size} {incr i} {
        for {set j 0} {$j <= $size} {incr j} {
            set m($i,$j) 0.0
        }
    }
    foreach row $rows target $targets {
        lappend row $target
        for {set i 0} {$i < $size} {incr i} {
            for {set j 0} {$j <= $size} {incr j} {
                set m($i,$j) [expr {$m($i,$j) + [lindex $row $i] * [lindex $row $j]}]
            }
        }
    }
    # Gauss-Jordan elimination with partial pivoting
    for {set k 0} {$k < $size} {incr k} {
        set pivot $k
        for {set i [expr {$k + 1}]} {$i < $size} {incr i} {
            if {abs($m($i,$k)) > abs($m($pivot,$k))} { set pivot $i }
        }
        if {$m($pivot,$k) == 0} {
            error "fit: the terms cannot be told apart on these points"
        }
        for {set j 0} {$j <= $size} {incr j} {
            set swap $m($k,$j)
            set m($k,$j) $m($pivot,$j)
            set m($pivot,$j) $swap
        }
        for {set i 0} {$i < $size} {incr i} {
            if {$i == $k} continue
            set factor [expr {$m($i,$k) / $m($k,$k)}]
            for {set j $k} {$j <= $size} {incr j} {
                set m($i,$j) [expr {$m($i,$j) - $factor * $m($k,$j)}]
            }
        }
    }
    set result {}
    for {set i 0} {$i < $size} {incr i} {
        lappend result [expr {$m($i,$size) / $m($i,$i)}]
    }
    return $result
}

# Offset against signed code: one step a code for each sign, about a shared offset at code 0
#
# A sign-magnitude DAC steers its current through one path for each sign, so the two halves
# can differ in step. The fit is offset + step_pos * max(code, 0) + step_neg * min(code, 0), by
# least squares, and returns the largest distance of a point from it as well.
proc fit::trim_line {codes offsets} {
    if {[llength $codes] != [llength $offsets]} {
        error "fit: [llength $codes] codes against [llength $offsets] offsets"
    }
    set rows {}
    set positive 0
    set negative 0
    foreach code $codes offset $offsets {
        number "code" $code
        number "offset" $offset
        lappend rows [list 1.0 [expr {max($code, 0.0)}] [expr {min($code, 0.0)}]]
        incr positive [expr {$code > 0}]
        incr negative [expr {$code < 0}]
    }
    if {$positive < 2 || $negative < 2 || [llength $codes] < 5} {
        error "fit: the offset line needs two codes of each sign and code 0 or another point"
    }
    lassign [least_squares $rows $offsets] offset step_pos step_neg
    set worst 0.0
    foreach code $codes value $offsets {
        set line [expr {$offset + $step_pos * max($code, 0.0) + $step_neg * min($code, 0.0)}]
        set worst [expr {max($worst, abs($value - $line))}]
    }
    return [dict create offset $offset step_pos $step_pos step_neg $step_neg worst $worst]
}

# Largest distance between two sets of offsets, in steps of lsb
proc fit::worst_error {model transistors lsb} {
    if {[llength $model] != [llength $transistors] || [llength $model] == 0} {
        error "fit: [llength $model] model offsets against [llength $transistors] transistor offsets"
    }
    number "step" $lsb
    if {$lsb == 0} {
        error "fit: the trim step is zero"
    }
    set worst 0.0
    foreach a $model b $transistors {
        number "model offset" $a
        number "transistor offset" $b
        set worst [expr {max($worst, abs($a - $b))}]
    }
    return [expr {$worst / abs($lsb)}]
}

# Optical modulation amplitude at which half the eye opening is q_ber times the output noise
#
# opening is the deterministic eye height at the oma it was run with; both in any one unit each.
proc fit::sensitivity {opening oma noise_rms} {
    variable q_ber
    positive "eye opening" $opening
    positive "modulation amplitude" $oma
    positive "output noise" $noise_rms
    set per_unit [expr {double($opening) / $oma}]
    return [expr {2.0 * $q_ber * $noise_rms / $per_unit}]
}
