# figures from the waveforms that a bench deck writes with wrdata
#   tclsh benches/post.tcl BENCH [FILE]
# FILE defaults to BENCH.txt in $SIGNOFF_DIR (or the current folder).

set target_v 1.2

# relative frequency gain of the vco pair per volt at FB, from the vco block run at typical
set kv_rel 1.96
# an operating point counts as settled when the averaged fr - ff is under this, as VOUT error in %
set settled_pct 0.1

proc fail {message} {
    puts "error: $message"
    exit 1
}

proc read_waves {file} {
    if {![file readable $file]} {fail "no waveform file $file"}
    set channel [open $file]
    set text [read $channel]
    close $channel
    set lines [split [string trim $text] \n]
    if {[llength $lines] < 3} {fail "$file holds no samples"}
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[lindex $names 0] ne "time"} {fail "$file has no time column"}
    foreach name $names {dict set waves $name {}}
    foreach line [lrange $lines 1 end] {
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != [llength $names]} {fail "$file: a line with [llength $values] columns"}
        foreach name $names value $values {
            if {![string is double -strict $value]} {fail "$file: '$value' is not a number"}
            dict lappend waves $name $value
        }
    }
    return $waves
}

proc column {waves name} {
    foreach key [dict keys $waves] {
        if {[string equal -nocase $key $name] || [string match -nocase "*($name)" $key]} {
            return [dict get $waves $key]
        }
    }
    fail "no column $name"
}

# time-weighted mean of y over t1..t2, for uneven time steps too
proc mean_between {time y t1 t2} {
    set area 0.0
    set span 0.0
    set previous_t {}
    foreach t $time v $y {
        if {$previous_t ne "" && $t > $t1 && $previous_t < $t2} {
            set a [expr {max($previous_t, $t1)}]
            set b [expr {min($t, $t2)}]
            if {$b > $a} {
                set area [expr {$area + 0.5 * ($previous_v + $v) * ($b - $a)}]
                set span [expr {$span + $b - $a}]
            }
        }
        set previous_t $t
        set previous_v $v
    }
    if {$span <= 0} {fail "no samples between $t1 and $t2"}
    return [expr {$area / $span}]
}

proc extremes_between {time y t1 t2} {
    set low Inf
    set high -Inf
    foreach t $time v $y {
        if {$t >= $t1 && $t <= $t2} {
            if {$v < $low} {set low $v}
            if {$v > $high} {set high $v}
        }
    }
    if {$low == Inf} {fail "no samples between $t1 and $t2"}
    return [list $low $high]
}

# interpolated rising crossings of level after t1
proc rising_edges {time y level t1} {
    set edges {}
    set previous_t {}
    foreach t $time v $y {
        if {$previous_t ne "" && $t > $t1 && $previous_v < $level && $v >= $level} {
            lappend edges [expr {$previous_t + ($level - $previous_v) * ($t - $previous_t) / ($v - $previous_v)}]
        }
        set previous_t $t
        set previous_v $v
    }
    return $edges
}

# fr - ff from the drift of the prescaled phase, as relative frequency error
proc frequency_error {time qr qf level t1 t2} {
    foreach at [list $t1 $t2] {
        set rise_r [rising_edges $time $qr $level $at]
        if {[llength $rise_r] == 0} {fail "no prescaled vco_r edge after $at"}
        set edge_r [lindex $rise_r 0]
        set rise_f [rising_edges $time $qf $level $edge_r]
        if {[llength $rise_f] == 0} {fail "no prescaled vco_f edge after $at"}
        lappend phase [expr {[lindex $rise_f 0] - $edge_r}]
        lappend anchor $edge_r
    }
    set edges [rising_edges $time $qr $level $t1]
    if {[llength $edges] < 2} {fail "fewer than two prescaled edges after $t1"}
    set period [expr {[lindex $edges 1] - [lindex $edges 0]}]
    set span [expr {[lindex $anchor 1] - [lindex $anchor 0]}]
    if {$span <= 0} {fail "no time between the phase readings"}
    # vco_r faster makes the reset edge come later after each set edge
    return [expr {([lindex $phase 1] - [lindex $phase 0]) / $span}]
}

# first and second extremum of the deviation from final after t0, the ring ratio
proc ring_ratio {time y final t0 t1} {
    set extrema {}
    set previous {}
    set direction 0
    foreach t $time v $y {
        if {$t < $t0 || $t > $t1} continue
        set d [expr {$v - $final}]
        if {$previous ne ""} {
            set slope [expr {$d - $previous}]
            if {$slope != 0} {
                set now [expr {$slope > 0 ? 1 : -1}]
                if {$direction != 0 && $now != $direction} {lappend extrema $previous}
                set direction $now
            }
        }
        set previous $d
    }
    if {[llength $extrema] < 1} {fail "no extremum after the step"}
    set first [lindex $extrema 0]
    if {$first == 0} {fail "the first extremum does not leave the final value"}
    # the second extremum is the largest one of the opposite sign that follows
    set second 0.0
    foreach e [lrange $extrema 1 end] {
        if {$e * $first < 0 && abs($e) > abs($second)} {set second $e}
    }
    return [expr {abs($second) / abs($first)}]
}

# centred moving average over window seconds, for ripple-free extrema
proc smooth {time y window} {
    set n [llength $time]
    set dt [expr {([lindex $time end] - [lindex $time 0]) / ($n - 1)}]
    set half [expr {max(1, int($window / $dt / 2))}]
    set sums [list 0.0]
    set total 0.0
    foreach v $y {
        set total [expr {$total + $v}]
        lappend sums $total
    }
    set out {}
    for {set i 0} {$i < $n} {incr i} {
        set a [expr {max(0, $i - $half)}]
        set b [expr {min($n, $i + $half + 1)}]
        lappend out [expr {([lindex $sums $b] - [lindex $sums $a]) / ($b - $a)}]
    }
    return $out
}

proc constant {waves name} {
    return [lindex [column $waves $name] 0]
}

proc figure {name value} {
    puts [format "%s = %.6g" $name $value]
}

proc operating_point {waves window} {
    global target_v kv_rel settled_pct
    set time [column $waves time]
    set vout [column $waves vout]
    set vdd [lindex [column $waves vin] end]
    set t_end [lindex $time end]
    set t1 [expr {$t_end - $window}]
    set level [expr {$vdd / 2}]

    set drift [frequency_error $time [column $waves qr] [column $waves qf] $level $t1 [expr {$t_end - 1e-6}]]
    set settle_pct [expr {$drift / $kv_rel * 2 / $target_v * 100}]
    lassign [extremes_between $time $vout $t1 $t_end] low high
    figure ripple_mv [expr {($high - $low) * 1000}]
    figure duty_pct [expr {[mean_between $time [column $waves q] $t1 $t_end] / $vdd * 100}]
    figure settle_pct $settle_pct
    if {abs($settle_pct) > $settled_pct} {fail "fr - ff has not settled: $settle_pct % of VOUT"}
    figure error_pct [expr {([mean_between $time $vout $t1 $t_end] - $target_v) / $target_v * 100}]
}

# enable to within 2% of the settled value for good, with the peak overshoot over the settled value
proc wake_from {time vout t_start t_stop} {
    global target_v
    set final [mean_between $time $vout [expr {$t_stop - 0.5e-6}] $t_stop]
    set last $t_start
    foreach t $time v $vout {
        if {$t >= $t_start && $t <= $t_stop && abs($v - $final) > 0.02 * $target_v} {set last $t}
    }
    if {$last >= $t_stop - 0.5e-6} {fail "VOUT is outside 2% at the end of the wake window"}
    lassign [extremes_between $time $vout $t_start $t_stop] low high
    return [list [expr {($last - $t_start) * 1e6}] [expr {($high - $final) * 1000}]]
}

# detector events between t1 and t2: releases from hold-high and entries into hold-low
proc detector_events {waves t1 t2} {
    set time [column $waves time]
    set vdd [lindex [column $waves vin] end]
    set level [expr {$vdd / 2}]
    set high_inverted {}
    foreach v [column $waves high] {lappend high_inverted [expr {$vdd - $v}]}
    set releases 0
    foreach t [rising_edges $time $high_inverted $level $t1] {if {$t <= $t2} {incr releases}}
    set entries 0
    foreach t [rising_edges $time [column $waves low] $level $t1] {if {$t <= $t2} {incr entries}}
    return [list $releases $entries]
}

# the wake after EN, ended by test mode or by the run; with after_test, also the wake after test mode
proc wake {waves after_test} {
    set time [column $waves time]
    set vout [column $waves vout]
    set t_en [constant $waves en_at]
    set t_tm [constant $waves tm_at]
    set t_tmoff [constant $waves tmoff_at]
    set t_end [lindex $time end]
    set t_stop [expr {min($t_tm, $t_end)}]
    lassign [wake_from $time $vout $t_en $t_stop] wake_us overshoot_mv
    figure wake_us $wake_us
    figure overshoot_mv $overshoot_mv
    lassign [detector_events $waves $t_en $t_stop] releases entries
    figure releases $releases
    figure hold_low_entries $entries
    if {!$after_test} return
    if {$t_tmoff >= $t_end} {fail "test mode does not end within the run"}
    lassign [wake_from $time $vout $t_tmoff $t_end] wake_us overshoot_mv
    figure wake_after_test_us $wake_us
    figure overshoot_after_test_mv $overshoot_mv
    lassign [detector_events $waves $t_tmoff $t_end] releases entries
    figure releases_after_test $releases
    figure hold_low_entries_after_test $entries
}

proc iq {waves} {
    set time [column $waves time]
    set t_step [constant $waves step_at]
    figure iq_ua [expr {[mean_between $time [column $waves iin] [expr {$t_step - 1e-6}] $t_step] * 1e6}]
    stepring $waves
}

proc loadstep {waves} {
    set time [column $waves time]
    set vout [column $waves vout]
    set t_step [constant $waves step_at]
    set before [mean_between $time $vout [expr {$t_step - 0.5e-6}] $t_step]
    lassign [extremes_between $time $vout $t_step [lindex $time end]] low high
    figure undershoot_mv [expr {($before - $low) * 1000}]
    lassign [extremes_between $time $vout [expr {$t_step - 1e-6}] $t_step] low high
    figure ripple_mv [expr {($high - $low) * 1000}]
    lassign [detector_events $waves $t_step [lindex $time end]] releases entries
    figure releases $releases
    figure hold_low_entries $entries
}

proc loadreg {waves} {
    set time [column $waves time]
    set vout [column $waves vout]
    set t_step [constant $waves step_at]
    set t_end [lindex $time end]
    set light [mean_between $time $vout [expr {$t_step - 1e-6}] $t_step]
    set heavy [mean_between $time $vout [expr {$t_end - 1e-6}] $t_end]
    figure drop_mv [expr {($light - $heavy) * 1000}]
}

proc stepring {waves} {
    set time [column $waves time]
    set t_step [constant $waves step_at]
    set t_end [lindex $time end]
    # one prescaled period of smoothing removes the pump ripple
    set raw [column $waves vout]
    lassign [extremes_between $time $raw [expr {$t_step - 1e-6}] $t_step] low high
    figure ripple_mv [expr {($high - $low) * 1000}]
    set vout [smooth $time $raw [constant $waves tsmooth]]
    set final [mean_between $time $vout [expr {$t_end - 1e-6}] $t_end]
    figure ring_ratio [ring_ratio $time $vout $final $t_step $t_end]
}

# window length in CLK cycles, the parameter W of the test-mode logic
proc rtl_window {file} {
    if {![file readable $file]} {fail "no RTL file $file"}
    set channel [open $file]
    set text [read $channel]
    close $channel
    if {![regexp {parameter\s+int\s+W\s*=\s*(\d+)} $text -> window]} {fail "no parameter W in $file"}
    return $window
}

# the serial code, MSB first, sampled in the middle of each CLK cycle while SDV is high
proc serial_code {time sdo sdv level period} {
    set start [rising_edges $time $sdv $level 0]
    if {[llength $start] == 0} {fail "SDV never rose"}
    set t0 [lindex $start 0]
    set code 0
    for {set bit 0} {$bit < 8} {incr bit} {
        set at [expr {$t0 + ($bit + 0.5) * $period}]
        if {$at > [lindex $time end]} {fail "the run ends before bit $bit of the code"}
        set index [lsearch -sorted -real -bisect $time $at]
        if {[lindex $sdv $index] < $level} {fail "SDV fell before bit $bit"}
        set code [expr {2 * $code + ([lindex $sdo $index] > $level)}]
    }
    if {$code >= 128} {incr code -256}
    return $code
}

proc testmode {waves window} {
    set time [column $waves time]
    set sdo [column $waves sdo]
    set sdv [column $waves sdv]
    set high [::tcl::mathfunc::max {*}$sdv]
    if {$high < 0.5} {fail "SDV never rose"}
    set level [expr {$high / 2}]
    set code [serial_code $time $sdo $sdv $level 1e-6]
    set expected [expr {([constant $waves fr_hz] - [constant $waves ff_hz]) * $window * 1e-6}]
    figure code_lsb $code
    figure expected_lsb $expected
    figure code_err_lsb [expr {$code - $expected}]
}

if {[info script] eq $argv0} {
    if {[llength $argv] < 1} {fail "usage: post.tcl BENCH \[FILE\]"}
    set bench [lindex $argv 0]
    if {[llength $argv] > 1} {
        set file [lindex $argv 1]
    } elseif {[info exists env(SIGNOFF_DIR)]} {
        set file [file join $env(SIGNOFF_DIR) $bench.txt]
    } else {
        set file $bench.txt
    }
    set waves [read_waves $file]
    switch -- $bench {
        dc {operating_point $waves 2e-6}
        iq {iq $waves}
        wake {wake $waves 0}
        wake_test {wake $waves 1}
        loadstep {loadstep $waves}
        loadreg {loadreg $waves}
        stepring {stepring $waves}
        testmode {testmode $waves [rtl_window [file join [file dirname [info script]] .. ip rtl tm_logic.sv]]}
        default {fail "no figures for bench $bench"}
    }
}
