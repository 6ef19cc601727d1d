#!/usr/bin/env tclsh
# Behavioural model fit and check
#
# The sensitivity is an estimate from the model alone, since the transistors' devices are silent
# in a transient run.
set root [file normalize [file join [file dirname [info script]] ..]]
foreach library {session prbs eye fit trim} {
    source [file join $root lib $library.tcl]
}

# codes whose offsets the line is fitted to: each bit alone, the lower bits together, full scale
set codes {-31 -23 -16 -15 -8 -4 -2 -1 0 1 2 4 8 15 16 23 31}

# the long pattern: PRBS15 from 0 to 2 uA, near the sensitivity and close to the dark fit
set long_mean 1e-6
set long_oma 2e-6
set long_phases 20
set long_span 1.5

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_CORNER} {
    if {![info exists env($name)] || $env($name) eq ""} {
        puts stderr "model: $name is not set; run the bench through signoff (make model-check)"
        exit 2
    }
}
set folder $env(SIGNOFF_DIR)
set vdd $env(SIGNOFF_VDD)
set corner $env(SIGNOFF_CORNER)

# the compiled model must exist and be newer than its source
set source [file join $root model welkin_rx.va]
set osdi [file join $root build model welkin_rx.osdi]
if {![file exists $osdi]} {
    puts stderr "model: no compiled model $osdi; run make model"
    exit 1
}
if {[file mtime $osdi] < [file mtime $source]} {
    puts stderr "model: $osdi is older than $source; run make model"
    exit 1
}

# Run AC on an open session and measure the response of outp - outn to the current into in
#
# Both the transistors and the model go through these same lines. Peaking is over the whole
# sweep as the ac bench judges it; the low-pass's own peak is read from 10 MHz up and the offset
# loop's lift below 10 MHz.
proc response {session name} {
    session::checked $session "ac dec 50 1k 2G"
    session::checked $session "let zdb = db(v(outp)-v(outn))"
    session::checked $session "wrdata ${name}_ac.dat zdb"
    set midband [measure $session midband "find zdb at=10e6"]
    set highest [measure $session highest "max zdb"]
    set lp_top [measure $session lp_top "max zdb from=10e6 to=2e9"]
    set hp_top [measure $session hp_top "max zdb from=1e3 to=10e6"]
    set upper [measure $session upper "when zdb=[expr {$midband - 3}] fall=last"]
    set lower [measure $session lower "when zdb=[expr {$midband - 3}] rise=1"]
    # the -6 dB point serves only a fit without peak, so its absence is left to the fit
    if {[catch {measure $session upper6 "when zdb=[expr {$midband - 6}] fall=last"} f6]} {
        set f6 ""
    }
    return [dict create \
        zt_dbohm $midband \
        bw_mhz [expr {$upper / 1e6}] \
        peaking_db [expr {max(0.0, $highest - $midband)}] \
        lp_peak_db [expr {max(0.0, $lp_top - $midband)}] \
        lift_db [expr {max(0.0, $hp_top - $midband)}] \
        hp_khz [expr {$lower / 1e3}] \
        f3 $upper \
        f6 $f6]
}

# Run one AC measure and read its value back
proc measure {session name rest} {
    session::checked $session "meas ac $name $rest"
    return [session::value [session::checked $session "print $name"] $name]
}

# Run .noise on an open session from 1 kHz to stop and return the input and output rms
#
# The input spectrum is written to NAME_noise.dat. ngspice leaves the spectrum in the plot before
# the one that holds the totals.
proc noise {session name stop} {
    session::checked $session "noise v(outp,outn) iph dec 20 1k $stop"
    set input [session::value [session::checked $session "print inoise_total"] inoise_total]
    set output [session::value [session::checked $session "print onoise_total"] onoise_total]
    set text [session::checked $session {echo $curplot}]
    if {![regexp -line {^\s*(noise(\d+))\s*$} $text -> totals number]} {
        error "model: the noise totals are in an unexpected plot: $text"
    }
    session::checked $session "setplot noise[expr {$number - 1}]"
    session::checked $session "wrdata ${name}_noise.dat inoise_spectrum"
    session::checked $session "setplot $totals"
    return [dict create input $input output $output]
}

# Offsets at every code, on a session tightened as the trim search's is
proc offsets {session vdd codes} {
    trim::tighten $session
    set result {}
    foreach code $codes {
        lappend result [trim::offset $session $vdd $code]
    }
    return $result
}

# Write a deck and return its path
proc deck {path lines} {
    set handle [open $path w]
    puts $handle [join $lines "\n"]
    puts $handle ".end"
    close $handle
    return $path
}

# Write a model card from the noise terms and the other fitted parameters
#
# The noise terms are power densities at the input: a white, b/f flicker, c/f^2 from the loop
# and d f^2 rising above the band.
proc card {path corner fitted terms} {
    dict with terms {
        set iw [expr {sqrt($a)}]
        set fc [expr {$b / $a}]
        set en [fit::loop_noise [expr {sqrt($c)}] [dict get $fitted zt] [dict get $fitted fi]]
        set fh [expr {$d > 0 ? sqrt($a / $d) : 1e15}]
    }
    set handle [open $path w]
    puts $handle "* welkin-rx model parameters fitted at $corner; generated by model/model.tcl, do not edit"
    puts $handle ".model welkin_rx_fit welkin_rx"
    foreach name {zt fn q fi fp vos0 vlsb_pos vlsb_neg vin vcm} {
        puts $handle [format "+ %s=%.6g" $name [dict get $fitted $name]]
    }
    foreach name {iw fc fh en} {
        puts $handle [format "+ %s=%.6g" $name [set $name]]
    }
    close $handle
    return [dict create iw $iw fc $fc fh $fh en $en]
}

# Output rms of the model over its whole response, with one card
proc model_output_noise {folder name root osdi vdd params} {
    set path [deck [file join $folder $name.sp] [concat \
        [model_lines "welkin-rx model noise, $name" $root $osdi $vdd $params "Iph 0 in dc 0 ac 1"] \
        [list ".options sparse"]]]
    session::with $path [file join $folder $name.log] session {
        set result [dict get [noise $session $name 20g] output]
    }
    return $result
}

# The model's fixture: supply, bias and trim pins, photodiode junction, the fitted model
proc model_lines {title root osdi vdd params photocurrent} {
    return [list \
        "* $title" \
        ".control" "pre_osdi $osdi" ".endc" \
        ".param vdd=$vdd" \
        ".include [file join $root benches supply.inc]" \
        ".include $params" \
        "Cpd in 0 200f" \
        "Nrx vdd 0 in outp outn trim_s trim_m4 trim_m3 trim_m2 trim_m1 trim_m0 ib_nc ib_pa ib_oc ib_dac welkin_rx_fit" \
        $photocurrent]
}

set status [catch {
    cd $folder

    # simulate the transistors
    set tr_deck [deck [file join $folder transistors.sp] [list \
        "* welkin-rx transistors for the model fit, $corner" \
        ".include [file normalize $env(SIGNOFF_HEADER)]" \
        ".include [file normalize $env(SIGNOFF_NETLIST)]" \
        ".include [file join $root design welkin_rx.spice]" \
        ".include [file join $root benches supply.inc]" \
        ".include [file join $root benches load.inc]" \
        ".include [file join $root benches receiver.inc]" \
        "Iph 0 in dc 0 ac 1" \
        ".options sparse"]]
    puts "model: transistors, $tr_deck"
    session::with $tr_deck [file join $folder transistors.log] session {
        session::checked $session "op"
        set vin [session::value [session::checked $session "print v(in)"] "v(in)"]
        session::checked $session "let common = (v(outp) + v(outn))/2"
        set vcm [session::value [session::checked $session "print common"] common]
        set tr_response [response $session transistors]
        set tr_noise [noise $session transistors 251.2meg]
        set tr_wide [noise $session transistors_wide 20g]
        set tr_offsets [offsets $session $vdd $codes]
    }

    # fit the parameters
    set lowpass [fit::lowpass [dict get $tr_response f3] [dict get $tr_response lp_peak_db] \
        [dict get $tr_response f6]]
    set loop [fit::highpass [expr {[dict get $tr_response hp_khz] * 1e3}] [dict get $tr_response lift_db]]
    set line [fit::trim_line $codes $tr_offsets]
    set vlsb [fit::lsb [dict get $line step_pos] [dict get $line step_neg]]
    set fitted [dict create zt [fit::from_db [dict get $tr_response zt_dbohm]] \
        fn [dict get $lowpass fn] q [dict get $lowpass q] fi [dict get $loop fi] fp [dict get $loop fp] \
        vos0 [dict get $line offset] vlsb_pos [dict get $line step_pos] vlsb_neg [dict get $line step_neg] \
        vin $vin vcm $vcm]

    # fit the noise in band, then its rise above the band from three model runs
    set spectrum [fit::read_spectrum [file join $folder transistors_noise.dat]]
    set in_band [fit::noise $spectrum [dict get $tr_noise input]]
    set a [dict get $in_band a]
    set terms [dict create a $a b [dict get $in_band b] c [dict get $in_band c] d 0.0]
    set trial [expr {$a / 1e18}]
    set runs [dict create base $terms white [dict replace $terms a [expr {2.0 * $a}]] \
        rise [dict replace $terms d $trial]]
    set calibration [dict create]
    dict for {name variant} $runs {
        set path [file join $folder noise_$name.spice]
        card $path $corner $fitted $variant
        puts "model: noise calibration, $name"
        dict set calibration $name [model_output_noise $folder noise_$name $root $osdi $vdd $path]
    }
    set levels [fit::noise_rise $a [dict get $terms b] [dict get $terms c] \
        [dict get $in_band f1] [dict get $in_band f2] [dict get $tr_noise input] [dict get $tr_wide output] \
        [dict get $calibration base] [dict get $calibration white] [dict get $calibration rise] $trial]
    set terms [dict merge $terms $levels]

    set params [file join $folder model_params.spice]
    set noise_card [card $params $corner $fitted $terms]

    # run the model through the same measurements
    set model_deck [deck [file join $folder model.sp] [concat \
        [model_lines "welkin-rx behavioural model, $corner" $root $osdi $vdd $params "Iph 0 in dc 0 ac 1"] \
        [list ".options sparse"]]]
    puts "model: model, $model_deck"
    session::with $model_deck [file join $folder model.log] session {
        session::checked $session "op"
        set model_response [response $session model]
        set model_noise [noise $session model 251.2meg]
        # the output noise over the model's whole response, for the sensitivity
        set model_wide [noise $session model_wide 20g]
        set model_offsets [offsets $session $vdd $codes]
    }

    # run the model on PRBS15
    # PRBS15 and eight more bits, so that the last measured bit is followed by the pattern
    set bits [prbs::prbs15]
    set low [expr {$long_mean - $long_oma / 2.0}]
    set high [expr {$long_mean + $long_oma / 2.0}]
    set points [prbs::pwl [concat $bits [lrange $bits 0 7]] $prbs::ui 100e-12 $prbs::start \
        $low $high $long_mean]
    set handle [open [file join $folder prbs15.txt] w]
    foreach {time level} $points {
        puts $handle "$time $level"
    }
    close $handle
    set stop [expr {[lindex $points end-1] + $prbs::ui}]

    set long_deck [deck [file join $folder long.sp] [concat \
        [model_lines "welkin-rx behavioural model on PRBS15, $corner" $root $osdi $vdd $params \
            "Aph %id(\[0 in\]) photocurrent"] \
        [list ".model photocurrent filesource (file=\"[file join $folder prbs15.txt]\" amploffset=\[0\] amplscale=\[1\] timeoffset=0 timescale=1 timerelative=false amplstep=false)"]]]
    puts "model: long PRBS, $long_deck"
    session::with $long_deck [file join $folder long.log] session {
        session::checked $session "save v(outp) v(outn)"
        session::checked $session "tran 100p $stop 0 50p"
        session::checked $session "let vdiff = v(outp) - v(outn)"
        session::checked $session "linearize vdiff"
        session::checked $session "set wr_singlescale"
        session::checked $session "wrdata long.dat vdiff"
    }
    lassign [eye::read_waveform [file join $folder long.dat]] times values
    set long_eye [eye::measure $times $values $bits $prbs::start $prbs::ui $long_phases $long_span]
    if {[dict get $long_eye errors] != 0} {
        error "model: the long PRBS eye is closed"
    }
    set sensitivity [fit::sensitivity [dict get $long_eye height] [expr {$long_oma * 1e6}] \
        [dict get $model_wide output]]
    set offset_error [fit::worst_error $model_offsets $tr_offsets $vlsb]

    # offsets against code, for the datasheet
    set handle [open [file join $folder offsets.dat] w]
    puts $handle "code transistors_mv model_mv"
    foreach code $codes tr $tr_offsets md $model_offsets {
        puts $handle [format "%d %.5f %.5f" $code [expr {$tr * 1e3}] [expr {$md * 1e3}]]
    }
    close $handle
} message]
if {$status} {
    puts stderr "model: $message"
    exit 1
}

# print the figures
set tr_bw [dict get $tr_response bw_mhz]
set model_bw [dict get $model_response bw_mhz]
set bw_error [fit::bandwidth_error $model_bw $tr_bw]

# the model beside the transistors, for make model-check
set handle [open [file join $folder comparison.txt] w]
puts $handle "welkin-rx behavioural model against its transistors at $corner, dark, trim code 0"
puts $handle "(transistors: the extracted core where it is drawn, every other block its schematic)"
puts $handle ""
puts $handle [format "%-44s %12s %12s" "figure" "transistors" "model"]
foreach {label key unit digits} {
    "Differential transimpedance at 10 MHz" zt_dbohm dBOhm 3
    "-3 dB bandwidth" bw_mhz MHz 2
    "Peaking over the whole sweep" peaking_db dB 3
    "Offset-cancellation high-pass corner" hp_khz kHz 2
} {
    puts $handle [format "%-44s %12.${digits}f %12.${digits}f" "$label ($unit)" \
        [dict get $tr_response $key] [dict get $model_response $key]]
}
puts $handle [format "%-44s %12.3f %12.3f" "Input noise, 1 kHz to 251 MHz (nA rms)" \
    [expr {[dict get $tr_noise input] * 1e9}] [expr {[dict get $model_noise input] * 1e9}]]
puts $handle [format "%-44s %12.4f %12.4f" "Output noise, whole response (mV rms)" \
    [expr {[dict get $tr_wide output] * 1e3}] [expr {[dict get $model_wide output] * 1e3}]]
puts $handle [format "%-44s %12.4f %12.4f" "Offset at code 0 (mV)" \
    [expr {[lindex $tr_offsets [lsearch -exact $codes 0]] * 1e3}] \
    [expr {[lindex $model_offsets [lsearch -exact $codes 0]] * 1e3}]]
puts $handle ""
puts $handle [format "Bandwidth error of the model: %.3f %%" $bw_error]
puts $handle [format "Worst offset error over %d trim codes: %.3f LSB of %.4f mV" \
    [llength $codes] $offset_error [expr {$vlsb * 1e3}]]
puts $handle [format "Model only: PRBS15 eye from 0 to %.0f uA, %.3f mV by %.2f UI" \
    [expr {$long_oma * 1e6}] [expr {[dict get $long_eye height] * 1e3}] [dict get $long_eye width]]
puts $handle [format "Model only: sensitivity estimate at a BER of 1e-12 (Q = %.2f): %.3f uA OMA" \
    $fit::q_ber $sensitivity]
puts $handle "Fitted parameters: $params"
close $handle

puts "model: fitted parameters in $params"
puts [format "fn_mhz = %.2f" [expr {[dict get $lowpass fn] / 1e6}]]
puts [format "q = %.4f" [dict get $lowpass q]]
puts [format "iw_pa = %.4f" [expr {[dict get $noise_card iw] * 1e12}]]
puts [format "fc_khz = %.2f" [expr {[dict get $noise_card fc] / 1e3}]]
puts [format "fh_mhz = %.2f" [expr {[dict get $noise_card fh] / 1e6}]]
puts [format "en_nv = %.3f" [expr {[dict get $noise_card en] * 1e9}]]
puts [format "fi_khz = %.2f" [expr {[dict get $loop fi] / 1e3}]]
puts [format "fp_khz = %.2f" [expr {[dict get $loop fp] / 1e3}]]
puts [format "vos0_mv = %.4f" [expr {[dict get $line offset] * 1e3}]]
puts [format "trim_step_pos_mv = %.5f" [expr {[dict get $line step_pos] * 1e3}]]
puts [format "trim_step_neg_mv = %.5f" [expr {[dict get $line step_neg] * 1e3}]]
puts [format "trim_fit_lsb = %.4f" [expr {[dict get $line worst] / abs($vlsb)}]]

puts [format "tr_zt_dbohm = %.3f" [dict get $tr_response zt_dbohm]]
puts [format "tr_bw_mhz = %.2f" $tr_bw]
puts [format "tr_peaking_db = %.3f" [dict get $tr_response peaking_db]]
puts [format "tr_hp_khz = %.2f" [dict get $tr_response hp_khz]]
puts [format "tr_in_rms_na = %.3f" [expr {[dict get $tr_noise input] * 1e9}]]

puts [format "zt_dbohm = %.3f" [dict get $model_response zt_dbohm]]
puts [format "bw_mhz = %.2f" $model_bw]
puts [format "peaking_db = %.3f" [dict get $model_response peaking_db]]
puts [format "hp_khz = %.2f" [dict get $model_response hp_khz]]
puts [format "in_rms_na = %.3f" [expr {[dict get $model_noise input] * 1e9}]]
puts [format "tr_out_rms_mv = %.4f" [expr {[dict get $tr_wide output] * 1e3}]]
puts [format "out_rms_mv = %.4f" [expr {[dict get $model_wide output] * 1e3}]]
puts [format "offset_error_lsb = %.4f" $offset_error]
puts [format "long_eye_mv = %.3f" [expr {[dict get $long_eye height] * 1e3}]]
puts [format "long_eye_width_ui = %.3f" [dict get $long_eye width]]
puts [format "eye_per_ua_mv = %.4f" [expr {[dict get $long_eye height] * 1e3 / ($long_oma * 1e6)}]]
puts [format "sensitivity_ua = %.4f" $sensitivity]
puts [format "bw_error_pct = %.3f" $bw_error]
