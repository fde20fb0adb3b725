set here [file dirname [file normalize [info script]]]
foreach part {corners spice measure bench cell jobs liberty} {
    source [file join $here $part.tcl]
}

namespace eval ::dulvar::char {
    variable queues
    variable results
    variable failures {}
    variable running 0
    variable done 0
    variable runs 0
}

proc ::dulvar::char::usage {} {
    puts stderr "usage: char.tcl --limits FILE --config FILE --netlists DIR --lef FILE --run DIR --out DIR\
                 ?--arcs DIR? ?--workers N? ?--finer N? ?--corner NAME ...? CELL ..."
    exit 2
}

# cell areas from the SIZE of each LEF macro
proc ::dulvar::char::areas {path} {
    if {![file readable $path]} {
        error "cannot read LEF '$path'"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set areas [dict create]
    set macro ""
    foreach line [split $text \n] {
        if {[regexp {^\s*MACRO\s+(\S+)} $line -> macro]} continue
        if {$macro ne "" && [regexp {^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;} $line -> width height]} {
            dict set areas $macro [expr {$width * $height}]
        }
    }
    return $areas
}

proc ::dulvar::char::_simulate {id idle params stop measures step} {
    variable runs
    incr runs
    return [spice::run $id [dict merge $idle $params] $stop $step $measures]
}

# A worker keeps one bench loaded while it has jobs, then moves to the
# bench with the most jobs left. A bench holds one cell at one corner,
# because every transient simulates every circuit on its bench.
proc ::dulvar::char::worker {number setup} {
    variable queues
    variable results
    variable failures
    variable running
    variable done
    set current ""
    set id ""
    while {$failures eq ""} {
        set bench $current
        if {$bench eq "" || ![llength $queues($bench)]} {
            set bench ""
            set most 0
            foreach name [lsort [array names queues]] {
                if {[llength $queues($name)] > $most} {
                    set most [llength $queues($name)]
                    set bench $name
                }
            }
        }
        if {$bench eq ""} break
        set job [lindex $queues($bench) 0]
        set queues($bench) [lrange $queues($bench) 1 end]
        set corner [dict get $setup $bench corner name]
        if {[catch {
            if {$bench ne $current} {
                if {$id ne ""} { spice::stop $id }
                set id ""
                set folder [dict get $setup $bench folder]
                set idle [dict get $setup $bench idle]
                set id [spice::start [file join $folder w$number] [dict get $setup $bench deck]]
                spice::assume $id $idle
                set current $bench
            }
            lassign $job index description task
            set sim [list ::dulvar::char::_simulate $id $idle]
            set values [run_job $sim [dict get $setup $bench corner] $index $description $task]
            dict for {key value} $values {
                dict set results($corner) [list [dict get $description name] {*}$key] $value
            }
        } message]} {
            lappend failures "$corner [dict get [lindex $job 1] name] {[lindex $job 2]}: $message"
        }
    }
    if {$id ne ""} { catch {spice::stop $id} }
    incr running -1
    if {$running == 0} { set done 1 }
}

proc ::dulvar::char::main {argv} {
    variable queues
    variable results
    variable failures
    variable running
    variable done
    variable runs

    variable step_divisor
    set root [file dirname [file dirname [file normalize [info script]]]]
    set options [dict create --workers "" --corner {} --finer 1 --arcs [file join $root cells]]
    set cells {}
    while {[llength $argv]} {
        set argv [lassign $argv word]
        if {[string match --* $word]} {
            if {$word ni {--limits --config --netlists --lef --run --out --arcs --workers --finer --corner}} {
                puts stderr "char.tcl: unknown option $word"
                usage
            }
            if {![llength $argv]} { usage }
            set argv [lassign $argv value]
            if {$word eq "--corner"} {
                dict lappend options --corner $value
            } else {
                dict set options $word $value
            }
        } else {
            lappend cells $word
        }
    }
    foreach key {--limits --config --netlists --lef --run --out} {
        if {![dict exists $options $key]} { usage }
    }
    if {![llength $cells]} { usage }
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set models [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    if {![file readable $models]} {
        error "cannot read the models '$models'"
    }
    set workers [dict get $options --workers]
    if {$workers eq ""} {
        set workers [exec nproc]
    }
    if {![string is integer -strict $workers] || $workers < 1} {
        error "--workers must be a whole number from 1: '$workers'"
    }
    set step_divisor [dict get $options --finer]
    if {![string is integer -strict $step_divisor] || $step_divisor < 1} {
        error "--finer must be a whole number from 1: '$step_divisor'"
    }

    set corners [corners [dict get $options --limits]]
    if {[llength [dict get $options --corner]]} {
        set corners [lmap name [dict get $options --corner] {corner $corners $name}]
    }
    set areas [areas [dict get $options --lef]]
    set spice_options [spice_options [dict get $options --config]]

    # descriptions, and the cells that are simulated
    set described {}
    set simulated {}
    set index 0
    foreach name $cells {
        set description [describe [file join [dict get $options --arcs] $name $name.arcs.tcl] $name]
        if {![dict exists $areas $name]} {
            error "no LEF macro for $name"
        }
        lappend described $description
        if {[dict get $description physical] eq ""} {
            incr index
            set netlist [file normalize [file join [dict get $options --netlists] $name.spice]]
            lappend simulated [dict create index $index name $name netlist $netlist \
                inputs [inputs $description] outputs [outputs $description] \
                holds [three_state_outputs $description] description $description]
        }
    }

    # one deck and one queue for each cell at each corner
    set setup [dict create]
    foreach corner $corners {
        set name [dict get $corner name]
        set results($name) [dict create]
        foreach cell $simulated {
            set bench [list $name [dict get $cell name]]
            lassign [bench::deck $corner $models $spice_options [list $cell]] deck idle
            dict set setup $bench [dict create corner $corner deck $deck idle $idle \
                                       folder [file join [dict get $options --run] $name [dict get $cell name]]]
            set queues($bench) {}
            foreach task [jobs [dict get $cell description]] {
                lappend queues($bench) [list [dict get $cell index] [dict get $cell description] $task]
            }
        }
    }

    set started [clock milliseconds]
    set running $workers
    for {set number 1} {$number <= $workers} {incr number} {
        coroutine ::dulvar::char::worker$number ::dulvar::char::worker $number $setup
    }
    if {$running > 0} {
        vwait ::dulvar::char::done
    }
    if {$failures ne ""} {
        foreach failure $failures {
            puts stderr "characterisation failed: $failure"
        }
        exit 1
    }

    foreach corner $corners {
        set name [dict get $corner name]
        set entries {}
        foreach description $described {
            set cell [dict get $description name]
            set own [dict create]
            dict for {key value} $results($name) {
                if {[lindex $key 0] eq $cell} {
                    dict set own [lrange $key 1 end] $value
                }
            }
            lappend entries [list $description [dict get $areas $cell] $own]
        }
        set path [file join [dict get $options --out] dulvar_$name.lib]
        liberty::write $path $corner $entries
        puts "wrote $path"
    }
    puts "[llength $corners] corners, $runs transient runs, $workers workers,\
          [format %.1f [expr {([clock milliseconds] - $started) / 1000.0}]] s"
}

if {[info script] eq $::argv0} {
    interp bgerror {} [list apply {{message options} {
        puts stderr "characterisation failed: $message"
        exit 1
    }}]
    if {[catch {::dulvar::char::main $argv} message]} {
        puts stderr "characterisation failed: $message"
        exit 1
    }
    exit 0
}
