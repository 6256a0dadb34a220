#!/usr/bin/env tclsh
# usage: tclsh tests/window/run.tcl

set here [file dirname [file normalize [info script]]]
set script [file join $here .. .. model window.tcl]
set cases [file join $here .. cases window]

# case, expected sigma_df_hz, expected window_cycles
set known {
  known_spread.txt 1.154701e6 27
  known_pair.txt   0.593970e6 53
}
set failing {
  missing.txt empty.txt comments_only.txt single.txt no_spread.txt
  garbled_word.txt garbled_columns.txt garbled_commas.txt garbled_brace.txt
}

set passed 0
set failed 0
proc report {ok name detail} {
  global passed failed
  if {$ok} {
    incr passed
    puts "pass $name"
  } else {
    incr failed
    puts "FAIL $name: $detail"
  }
}

proc run {path} {
  global script
  set status [catch {exec [info nameofexecutable] $script $path 2>@1} output options]
  if {$status == 0} {return [list 0 $output]}
  set code [lindex [dict get $options -errorcode] 0]
  if {$code eq "CHILDSTATUS"} {return [list [lindex [dict get $options -errorcode] 2] $output]}
  return [list -1 $output]
}

# known answers
foreach {name sigma cycles} $known {
  lassign [run [file join $cases $name]] status output
  set got_sigma ""
  set got_cycles ""
  regexp -line {^sigma_df_hz = (\S+)$} $output -> got_sigma
  regexp -line {^window_cycles = (\S+)$} $output -> got_cycles
  set ok [expr {$status == 0 && [string is double -strict $got_sigma]
                && abs($got_sigma - $sigma) <= 1e-5 * $sigma && $got_cycles eq $cycles}]
  report $ok $name "status $status, got \"$output\", expected sigma $sigma and $cycles cycles"
}

# inputs that must be refused
foreach name $failing {
  lassign [run [file join $cases $name]] status output
  set ok [expr {$status > 0 && [string match "window.tcl: *" $output]
                && ![regexp {window_cycles} $output]}]
  report $ok $name "status $status, output \"$output\""
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
