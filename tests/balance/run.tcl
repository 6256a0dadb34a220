# tests of the balance arithmetic in benches/accuracy.tcl, with known answers
set root [file normalize [file join [file dirname [info script]] .. ..]]
set script [file join $root benches accuracy.tcl]
set work [file join $root build tests balance]
file mkdir $work
set passed 0
set failed 0

# evaluates a command with accuracy.tcl loaded, in its own interpreter; returns {ok value} or {refused message}
proc evaluate {command} {
    global script
    set probe [file join $::work probe.tcl]
    set channel [open $probe w]
    puts $channel "source {$script}"
    puts $channel "puts \[$command\]"
    close $channel
    if {[catch {exec tclsh $probe 2>@1} output]} {return [list refused $output]}
    if {[string match "error:*" $output]} {return [list refused $output]}
    return [list ok [string trim $output]]
}

proc expect {case command expected tolerance} {
    global passed failed
    lassign [evaluate $command] status value
    set good [expr {$status eq "ok" && [llength $value] == [llength $expected]}]
    if {$good} {
        foreach v $value e $expected {
            if {abs($v - $e) > $tolerance} {set good 0}
        }
    }
    if {$good} {
        puts "ok   $case: $value"
        incr passed
    } else {
        puts "FAIL $case: got $status $value, expected $expected"
        incr failed
    }
}

proc expect_refusal {case command pattern} {
    global passed failed
    lassign [evaluate $command] status value
    if {$status eq "refused" && [string match -nocase "*$pattern*" $value]} {
        puts "ok   $case: refused ($pattern)"
        incr passed
    } else {
        puts "FAIL $case: expected a refusal matching '$pattern', got $status $value"
        incr failed
    }
}

# two square clocks: vco_r at fr, vco_f at ff, sampled every 0.1 ns over 2 us
proc write_clocks {name fr ff} {
    global work
    set file [file join $work $name.txt]
    set channel [open $file w]
    puts $channel "time ckr ckf iz icp"
    for {set i 0} {$i <= 20000} {incr i} {
        set t [expr {$i * 0.1e-9}]
        set r [expr {fmod($t * $fr, 1.0) < 0.5 ? 1.65 : 0.0}]
        set f [expr {fmod($t * $ff + 0.3, 1.0) < 0.5 ? 1.65 : 0.0}]
        puts $channel "$t $r $f 0 0"
    }
    close $channel
    return $file
}

# balance point and slope
expect "balance between readings" {balance_point 1.2 0.01 1.212 -0.002} {1.21 -1.0} 1e-9
expect "balance below the first reading" {balance_point 1.2 -0.004 1.212 -0.016} {1.196 -1.0} 1e-9
expect "balance with the readings swapped" {balance_point 1.212 -0.002 1.2 0.01} {1.21 -1.0} 1e-9
expect_refusal "rising characteristic" {balance_point 1.2 -0.01 1.212 0.002} "does not fall"
expect_refusal "equal levels" {balance_point 1.2 0.01 1.2 0.002} "equal"

# duty of q: gmz takes nothing, gives current, takes current
expect "duty with no gmz current" {pump_duty 5e-6 5e-6 0} {0.5} 1e-12
expect "duty with gmz pushing into the gate" {pump_duty 5e-6 5e-6 2e-6} {0.7} 1e-12
expect "duty with unequal pump currents" {pump_duty 4e-6 6e-6 -1e-6} {0.3} 1e-12
expect_refusal "up current missing" {pump_duty 0 5e-6 0} "not both positive"
expect_refusal "down current of the wrong sign" {pump_duty 5e-6 -5e-6 0} "not both positive"

# frequency difference from waveforms: vco_r 2 % fast, then 1 % slow
set fast [write_clocks fast 51e6 50e6]
set slow [write_clocks slow 49.5e6 50e6]
expect "vco_r 2 % fast" "difference \[read_waves {$fast}\] 0.825 {0.2e-6 1.8e-6}" {0.0198} 2e-4
expect "vco_r 1 % slow" "difference \[read_waves {$slow}\] 0.825 {0.2e-6 1.8e-6}" {-0.01005} 2e-4
expect_refusal "window without edges" "difference \[read_waves {$fast}\] 0.825 {1.95e-6 1.99e-6}" "fewer than 10"
expect_refusal "missing waveform file" "difference \[read_waves {[file join $work none.txt]}\] 0.825 {0.2e-6 1.8e-6}" "no waveform file"

puts "$passed passed, $failed failed"
if {$failed > 0} {exit 1}
