# accuracy: VOUT at which the vco pair balances, for one mismatch sample
#
# Runs benches/balance.sp twice or more in $SIGNOFF_DIR: once at two VOUT levels for the slope,
# then at the estimated balance point until fr - ff there is worth under 0.1 % of VOUT.

set bench_dir [file dirname [file normalize [info script]]]
source [file join $bench_dir post.tcl]

# settled gate and filter voltages at 1 mA, typical corner (dc bench)
set vg_op 0.838
set lf_op 0.837

# windows after EN and after the VOUT step, in s
set t_step 1.2e-6
set t_end 2.0e-6
set window_a {0.6e-6 1.2e-6}
set window_b {1.5e-6 2.0e-6}
set step_v 0.012
set max_checks 4

# mean frequency of the rising edges between t1 and t2
proc frequency {time clock level t1 t2} {
    set edges {}
    foreach t [rising_edges $time $clock $level $t1] {
        if {$t <= $t2} {lappend edges $t}
    }
    if {[llength $edges] < 10} {fail "fewer than 10 clock edges between $t1 and $t2"}
    return [expr {([llength $edges] - 1) / ([lindex $edges end] - [lindex $edges 0])}]
}

# relative frequency difference (fr - ff) / f0 in a window
proc difference {waves level window} {
    lassign $window t1 t2
    set time [column $waves time]
    set fr [frequency $time [column $waves ckr] $level $t1 $t2]
    set ff [frequency $time [column $waves ckf] $level $t1 $t2]
    return [expr {2 * ($fr - $ff) / ($fr + $ff)}]
}

# VOUT where the difference crosses zero, from two readings
proc balance_point {v_a d_a v_b d_b} {
    if {$v_b == $v_a} {fail "the two VOUT levels are equal"}
    set slope [expr {($d_b - $d_a) / ($v_b - $v_a)}]
    if {$slope >= 0} {fail "fr - ff does not fall as VOUT rises (slope $slope per V)"}
    return [list [expr {$v_a - $d_a / $slope}] $slope]
}

# duty of q at which the pump feeds what gmz takes from the gate: (1 - d) up - d down = -iz
proc pump_duty {i_up i_down i_z} {
    if {$i_up <= 0 || $i_down <= 0} {fail "pump currents up $i_up and down $i_down are not both positive"}
    return [expr {($i_up + $i_z) / ($i_up + $i_down)}]
}

proc run_balance {tag v_a v_b t_step t_end} {
    global env vg_op lf_op bench_dir
    set dir $env(SIGNOFF_DIR)
    set channel [open [file join $bench_dir balance.sp]]
    set body [read $channel]
    close $channel
    set deck [file join $dir balance_$tag.sp]
    set channel [open $deck w]
    puts $channel "* balance $tag"
    puts $channel ".include $env(SIGNOFF_HEADER)"
    puts $channel ".include $env(SIGNOFF_NETLIST)"
    puts $channel ".include [file join $bench_dir prescale_clock.inc]"
    puts $channel ".param vout_a=$v_a vout_b=$v_b t_step=$t_step t_end=$t_end vg_op=$vg_op lf_op=$lf_op"
    puts $channel ".csparam t_end={t_end}"
    puts $channel [join [lrange [split $body \n] 1 end] \n]
    close $channel
    file delete -force [file join $dir balance.txt]
    set log [file join $dir balance_$tag.log]
    if {[catch {exec sh -c "cd '$dir' && ngspice -b '$deck' > '$log' 2>&1"} message]} {
        fail "ngspice failed on balance_$tag: $message"
    }
    set channel [open $log]
    set text [read $channel]
    close $channel
    if {[regexp -nocase {timestep too small|simulation interrupted|error:} $text problem]} {
        fail "balance_$tag: $problem (see $log)"
    }
    file rename -force [file join $dir balance.txt] [file join $dir balance_$tag.txt]
    return [read_waves [file join $dir balance_$tag.txt]]
}

proc balance {} {
    global target_v t_step t_end window_a window_b step_v max_checks settled_pct
    set v_a $target_v
    set v_b [expr {$target_v + $step_v}]
    set waves [run_balance slope $v_a $v_b $t_step $t_end]
    set level [expr {$::env(SIGNOFF_VDD) / 2.0}]
    set d_a [difference $waves $level $window_a]
    set d_b [difference $waves $level $window_b]
    lassign [balance_point $v_a $d_a $v_b $d_b] v_eq slope

    set time [column $waves time]
    set iz_a [mean_between $time [column $waves iz] {*}$window_a]
    set iz_b [mean_between $time [column $waves iz] {*}$window_b]
    set i_up [mean_between $time [column $waves icp] {*}$window_a]
    set i_down [expr {-[mean_between $time [column $waves icp] {*}$window_b]}]

    # secant steps from the two slope readings, so that a bent characteristic still converges
    set points [list [list $v_a $d_a] [list $v_b $d_b]]
    for {set check 1} {$check <= $max_checks} {incr check} {
        set v_check $v_eq
        set waves [run_balance check$check $v_check $v_check $t_step $t_step]
        set d_eq [difference $waves $level $window_a]
        set residual_pct [expr {$d_eq / $slope / $target_v * 100}]
        if {abs($residual_pct) <= $settled_pct} break
        set points [list [lindex $points 1] [list $v_eq $d_eq]]
        lassign [balance_point {*}[lindex $points 0] {*}[lindex $points 1]] v_eq slope
    }
    if {abs($residual_pct) > $settled_pct} {fail "no balance within $max_checks checks: $residual_pct % of VOUT left"}
    set i_z [expr {$iz_a + ($iz_b - $iz_a) * ($v_check - $v_a) / ($v_b - $v_a)}]
    set duty [pump_duty $i_up $i_down $i_z]
    figure kv_rel_per_v [expr {-$slope}]
    figure residual_pct $residual_pct
    set balance_pct [expr {($v_check - $target_v) / $target_v * 100}]
    figure balance_pct $balance_pct
    figure duty_pct [expr {$duty * 100}]
    if {$duty < 0.05 || $duty > 0.95} {fail "the pump saturates: q would need a duty of [expr {$duty * 100}] %"}
    figure error_pct $balance_pct
}

if {[info script] eq $argv0} {
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD} {
        if {![info exists env($name)]} {fail "$name is not set"}
    }
    balance
}
