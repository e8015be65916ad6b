# ----------------------------------------------------------------------------
# magic_pcells.tcl : Magic's sky130 PCells drawn for make bench
# ----------------------------------------------------------------------------

# bench/cell_bench.py sets devices, repetitions and out, then sources this
# file in a Magic session started with the kit's magicrc. The clock command
# is missing from Magic's Tcl, so CPU time is read from /proc/self/stat.

# ----------------------------------------------------------------------------
# CPU time
# ----------------------------------------------------------------------------

proc cpu_ticks {} {
    set handle [open /proc/self/stat]
    set stat [read $handle]
    close $handle

    # utime and stime, fields 14 and 15, counted after the command name
    set fields [string range $stat [expr {[string last ")" $stat] + 2}] end]
    return [expr {[lindex $fields 11] + [lindex $fields 12]}]
}

# ----------------------------------------------------------------------------
# PCell
# ----------------------------------------------------------------------------

# The same steps as magic::gencell_create, without placing an instance.
proc draw_device {cell generator parameters} {
    set parameters [dict merge [sky130::${generator}_defaults] $parameters]
    set parameters [sky130::${generator}_check $parameters]
    cellname create $cell
    pushstack $cell
    sky130::${generator}_draw $parameters
    popstack
}

proc write_device {cell folder} {
    load $cell
    gds write [file join $folder $cell.gds]
}

# ----------------------------------------------------------------------------
# Timed loop
# ----------------------------------------------------------------------------

proc run_bench {devices repetitions folder} {
    cellname create bench_blank
    set start [cpu_ticks]

    for {set repetition 1} {$repetition <= $repetitions} {incr repetition} {
        load bench_blank
        foreach device $devices {
            set cell [lindex $device 0]
            if {$repetition > 1} {
                cellname delete $cell -noprompt
            }
        }
        foreach device $devices {
            lassign $device cell generator width length fingers
            draw_device $cell $generator [dict create w $width l $length nf $fingers]
            write_device $cell $folder
        }
    }

    set ticks [expr {[cpu_ticks] - $start}]

    # drawn cells of the last repetition
    foreach device $devices {
        set cell [lindex $device 0]
        load $cell
        select top cell
        lassign [box values] left bottom right top
        if {$right <= $left || $top <= $bottom} {
            error "$cell is empty"
        }
    }
    return $ticks
}

# ----------------------------------------------------------------------------
# Result
# ----------------------------------------------------------------------------

if {[catch {run_bench $devices $repetitions $out} ticks]} {
    puts "magic_pcells: error [string map {"\n" " "} $ticks]"
    exit 1
}
puts "magic_pcells: cpu_ticks $ticks"
exit 0
