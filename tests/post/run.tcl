# tests of benches/post.tcl on synthetic waveforms with known figures
set root [file normalize [file join [file dirname [info script]] .. ..]]
set post [file join $root benches post.tcl]
set work [file join $root build tests post]
file mkdir $work
set pi [expr {acos(-1)}]
set passed 0
set failed 0

proc write_waves {name names rows} {
    global work
    set file [file join $work $name.txt]
    set channel [open $file w]
    puts $channel [join $names " "]
    foreach row $rows {puts $channel [join $row " "]}
    close $channel
    return $file
}

# runs post.tcl and returns its figures as a dict, or "failed" with its message
proc run_post {bench file} {
    global post
    if {[catch {exec tclsh $post $bench $file 2>@1} output]} {
        return [list failed $output]
    }
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {dict set figures $name $value}
    }
    return $figures
}

proc expect_figure {case figures name expected tolerance} {
    global passed failed
    if {[dict exists $figures failed]} {
        puts "FAIL $case: post.tcl failed: [dict get $figures failed]"
        incr failed
        return
    }
    if {![dict exists $figures $name]} {
        puts "FAIL $case: no figure $name"
        incr failed
        return
    }
    set value [dict get $figures $name]
    if {abs($value - $expected) > $tolerance} {
        puts "FAIL $case: $name = $value, expected $expected"
        incr failed
    } else {
        puts "ok   $case: $name = $value"
        incr passed
    }
}

proc expect_failure {case figures pattern} {
    global passed failed
    if {[dict exists $figures failed] && [string match -nocase "*$pattern*" [dict get $figures failed]]} {
        puts "ok   $case: refused ($pattern)"
        incr passed
    } else {
        puts "FAIL $case: expected a refusal matching '$pattern', got $figures"
        incr failed
    }
}

# prescaled clocks: period p, duty 50%, vco_f delayed by phase; relative error delta on vco_r
proc square {t period delay vdd} {
    set x [expr {fmod($t - $delay + 100 * $period, $period) / $period}]
    return [expr {$x < 0.5 ? $vdd : 0.0}]
}

# operating point: VOUT 1% high with 5 mV of ripple, equal frequencies, q high 100 ns of every 320 ns
proc operating_rows {vout_dc delta} {
    set rows {}
    set period 320e-9
    for {set i 0} {$i <= 40000} {incr i} {
        set t [expr {$i * 0.2e-9}]
        set vout [expr {$vout_dc + 0.0025 * sin(2 * acos(-1) * $t / $period)}]
        set qr [square $t [expr {$period / (1 + $delta)}] 0 1.65]
        set qf [square $t $period 100e-9 1.65]
        set q [expr {fmod($t + 10 * $period, $period) < 100e-9 ? 1.65 : 0.0}]
        lappend rows [list $t 1.65 $vout $qr $qf $q]
    }
    return $rows
}
set names {time vin vout qr qf q}
set figures [run_post dc [write_waves op_known $names [operating_rows 1.212 0]]]
expect_figure "dc known error" $figures error_pct 1.0 0.01
expect_figure "dc ripple" $figures ripple_mv 5.0 0.1
# the window holds 6.25 periods of q, six of them with 100 ns high
expect_figure "dc duty" $figures duty_pct 30.0 0.1
expect_figure "dc settled" $figures settle_pct 0.0 0.005
set figures [run_post dc [write_waves op_low $names [operating_rows 1.194 0]]]
expect_figure "dc low output" $figures error_pct -0.5 0.01
# vco_r 0.5% fast: 0.425% of VOUT, refused as unsettled, and the sign is kept
set figures [run_post dc [write_waves op_fast $names [operating_rows 1.2 0.005]]]
expect_failure "dc vco_r fast" $figures "has not settled: 0.4"
set figures [run_post dc [write_waves op_slow $names [operating_rows 1.2 -0.005]]]
expect_failure "dc vco_r slow" $figures "has not settled: -0.4"

# wake: exponential rise with tau 0.5 us from 0.2 us reaches 2% at 0.5 ln 50 = 1.956 us; after
# test mode VOUT decays to 0.728 V, rises with tau 0.25 us from 7 us and carries a 30 mV bump at
# 8.5 us that leaves the 24 mV band at 8.5417 us
proc wake_rows {} {
    set rows {}
    set low [expr {1.2 * exp(-0.5)}]
    for {set i 0} {$i <= 11000} {incr i} {
        set t [expr {$i * 1e-9}]
        if {$t < 0.2e-6} {
            set v 0.0
        } elseif {$t < 6e-6} {
            set v [expr {1.2 * (1 - exp(-($t - 0.2e-6) / 0.5e-6))}]
        } elseif {$t < 7e-6} {
            set v [expr {1.2 * exp(-($t - 6e-6) / 2e-6)}]
        } else {
            set u [expr {($t - 8.5e-6) / 0.1e-6}]
            set v [expr {1.2 - (1.2 - $low) * exp(-($t - 7e-6) / 0.25e-6) + 0.03 * exp(-$u * $u)}]
        }
        # hold-high from the wake until 1 us and again from test mode until 8 us
        set high [expr {$t < 1e-6 || ($t >= 6e-6 && $t < 8e-6) ? 1.65 : 0.0}]
        lappend rows [list $t 1.65 $v 0 0 $high 0 0.2e-6 6e-6 7e-6]
    }
    return $rows
}
set wake_names {time vin vout bgood q high low en_at tm_at tmoff_at}
set figures [run_post wake_test [write_waves wake_known $wake_names [wake_rows]]]
expect_figure "wake from EN" $figures wake_us 1.956 0.003
expect_figure "wake overshoot" $figures overshoot_mv 0.0 0.1
expect_figure "wake after test mode" $figures wake_after_test_us 1.5417 0.003
expect_figure "overshoot after test mode" $figures overshoot_after_test_mv 28.8 0.3
expect_figure "one release after EN" $figures releases 1 0
expect_figure "one release after test mode" $figures releases_after_test 1 0
expect_figure "no hold-low after EN" $figures hold_low_entries 0 0

# the locked wake row's run holds no test mode: test mode set after the end, run ended at 6 us
set rows {}
foreach row [wake_rows] {
    if {[lindex $row 0] <= 6e-6} {lappend rows [lreplace $row end-1 end 1.0 2.0]}
}
set figures [run_post wake [write_waves wake_en_only $wake_names $rows]]
expect_figure "wake from EN, no test mode" $figures wake_us 1.956 0.003
expect_figure "one release, no test mode" $figures releases 1 0
if {[dict exists $figures wake_after_test_us]} {
    puts "FAIL wake without test mode: wake_after_test_us printed"
    incr failed
} else {
    puts "ok   wake without test mode: no figure after test mode"
    incr passed
}
# the after-test run refuses a waveform that ends inside test mode
set rows {}
foreach row [wake_rows] {
    if {[lindex $row 0] <= 6.5e-6} {lappend rows $row}
}
set figures [run_post wake_test [write_waves wake_cut $wake_names $rows]]
expect_failure "wake_test ended in test mode" $figures "does not end within the run"

# load step: a 80 mV dip after the step at 5 us, 2 mV of ripple before it
proc step_rows {depth} {
    set rows {}
    for {set i 0} {$i <= 7000} {incr i} {
        set t [expr {$i * 1e-9}]
        set v [expr {1.2 + 0.001 * sin(2 * acos(-1) * $t / 320e-9)}]
        if {$t > 5e-6} {set v [expr {$v - $depth * ($t - 5e-6) / 0.1e-6 * exp(1 - ($t - 5e-6) / 0.1e-6)}]}
        # a slip into hold-low at 5.2 us that releases at 5.5 us
        set low [expr {$t >= 5.2e-6 && $t < 5.5e-6 ? 1.65 : 0.0}]
        lappend rows [list $t 1.65 $v 0 $low 5e-6]
    }
    return $rows
}
set figures [run_post loadstep [write_waves step_known {time vin vout high low step_at} [step_rows 0.08]]]
expect_figure "loadstep undershoot" $figures undershoot_mv 81.0 1.2
expect_figure "loadstep ripple" $figures ripple_mv 2.0 0.1
expect_figure "loadstep hold-low entry" $figures hold_low_entries 1 0

# load regulation: 12 mV lower after the step at 6 us
proc reg_rows {drop} {
    set rows {}
    for {set i 0} {$i <= 12000} {incr i} {
        set t [expr {$i * 1e-9}]
        set v [expr {$t < 6e-6 ? 1.2 : 1.2 - $drop * (1 - exp(-($t - 6e-6) / 0.5e-6))}]
        lappend rows [list $t 1.5 $v 6e-6]
    }
    return $rows
}
set figures [run_post loadreg [write_waves reg_known {time vin vout step_at} [reg_rows 0.012]]]
expect_figure "loadreg drop" $figures drop_mv 12.0 0.1
set figures [run_post loadreg [write_waves reg_rise {time vin vout step_at} [reg_rows -0.012]]]
expect_figure "loadreg rise" $figures drop_mv -12.0 0.1

# ring: a damped 1 MHz ring whose second extremum is a quarter of the first, both signs
proc ring_rows {sign ratio} {
    set rows {}
    set decay [expr {-log($ratio) / 0.5e-6}]
    for {set i 0} {$i <= 9000} {incr i} {
        set t [expr {$i * 1e-9}]
        set v 1.2
        if {$t > 5e-6} {
            set x [expr {$t - 5e-6}]
            set v [expr {1.2 - $sign * 0.02 * exp(-$decay * $x) * sin(2 * acos(-1) * 1e6 * $x)}]
        }
        lappend rows [list $t 1.65 $v 5e-6 50e-9]
    }
    return $rows
}
set figures [run_post stepring [write_waves ring_down {time vin vout step_at tsmooth} [ring_rows 1 0.25]]]
expect_figure "ring ratio, dip first" $figures ring_ratio 0.25 0.02
expect_figure "ring ripple" $figures ripple_mv 0.0 0.01
set figures [run_post stepring [write_waves ring_up {time vin vout step_at tsmooth} [ring_rows -1 0.25]]]
expect_figure "ring ratio, peak first" $figures ring_ratio 0.25 0.02
set figures [run_post stepring [write_waves ring_half {time vin vout step_at tsmooth} [ring_rows 1 0.5]]]
expect_figure "ring ratio, half" $figures ring_ratio 0.5 0.03

# serial code, MSB first: -5 is 11111011 and +5 is 00000101; fr - ff = 0.1 MHz gives 1.2 LSB at the
# RTL's W of 12
proc serial_rows {code} {
    set bits {}
    set value [expr {$code & 0xff}]
    for {set bit 7} {$bit >= 0} {incr bit -1} {lappend bits [expr {($value >> $bit) & 1}]}
    set rows {}
    for {set i 0} {$i <= 2000} {incr i} {
        set t [expr {$i * 10e-9}]
        set sdv [expr {$t >= 5e-6 && $t < 13e-6 ? 1.2 : 0.0}]
        set sdo 0.0
        if {$sdv > 0} {set sdo [expr {1.2 * [lindex $bits [expr {int(($t - 5e-6) / 1e-6)}]]}]}
        lappend rows [list $t $sdo $sdv 100.1e6 100.0e6]
    }
    return $rows
}
set figures [run_post testmode [write_waves code_minus5 {time sdo sdv fr_hz ff_hz} [serial_rows -5]]]
expect_figure "code -5" $figures code_lsb -5 0
expect_figure "code -5 against 1.2" $figures code_err_lsb -6.2 0.01
set figures [run_post testmode [write_waves code_plus5 {time sdo sdv fr_hz ff_hz} [serial_rows 5]]]
expect_figure "code +5" $figures code_lsb 5 0
expect_figure "expected code" $figures expected_lsb 1.2 0.01

# missing and garbled inputs must be refused
expect_failure "missing file" [run_post dc [file join $work no_such_file.txt]] "no waveform file"
foreach {case bench pattern} {
    empty.txt dc "no samples"
    garbled_number.txt dc "not a number"
    short_line.txt dc "columns"
    no_time.txt dc "no time column"
    no_qr.txt dc "no column qr"
    no_sdv_rise.txt testmode "SDV never rose"
    flat_output.txt stepring "extremum"
} {
    expect_failure "case $case" [run_post $bench [file join $root tests cases post $case]] $pattern
}
expect_failure "unknown bench" [run_post nobench [file join $work op_known.txt]] "no figures for bench"

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
