# wake-up and load-step plots from the typical runs of signoff sim
#   tclsh benches/plot.tcl OUTDIR
set out [lindex $argv 0]
file mkdir $out

proc plot {data png title columns labels} {
    if {![file readable $data]} {
        puts stderr "plot.tcl: no waveform file $data"
        exit 1
    }
    set script [list "set terminal png size 800,500" "set output '$png'" "set title '$title'" \
        "set xlabel 'time (us)'" "set ylabel 'V'" "set grid" "set key bottom right"]
    set parts {}
    foreach column $columns label $labels {
        lappend parts "'$data' using (\$1*1e6):$column every ::1 with lines title '$label'"
    }
    lappend script "plot [join $parts {, }]"
    set channel [open |[list gnuplot] w]
    puts $channel [join $script \n]
    close $channel
}

set runs build/signoff
plot $runs/buktick.sim.wake/spec/wake/typical/wake.txt $out/wake.png \
    "buktick wake-up, 1 mA, typical" {3} {VOUT}
plot $runs/buktick.sim.loadstep/spec/loadstep/typical/loadstep.txt $out/loadstep.png \
    "buktick load step 0.1 to 3 mA in 100 ns, typical" {3} {VOUT}
