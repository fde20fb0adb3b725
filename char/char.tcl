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
    # one row a run for the cost profile, labelled by each worker's job
    variable profile {}
    variable labels
}

proc ::dulvar::char::usage {} {
    puts stderr "usage: char.tcl --limits FILE --config FILE --netlists DIR --lef FILE --run DIR --out DIR\
                 ?--arcs DIR? ?--workers N? ?--finer N | --reference N? ?--longer N? ?--corner NAME ...? CELL ..."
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

proc ::dulvar::char::_simulate {id idle options params stop measures step} {
    variable runs
    variable profile
    incr runs
    lappend measures [list run_points "let run_points = length(time)\nprint run_points"]
    set started [clock microseconds]
    set values [spice::run $id [dict merge $idle $params] $stop $step $measures $options]
    set seconds [expr {([clock microseconds] - $started) * 1e-6}]
    lappend profile [list {*}[_label] [expr {round([dict get $values run_points])}] $seconds]
    return [dict remove $values run_points]
}

# what the running worker is doing: corner, cell, job kind and input slew
proc ::dulvar::char::_label {} {
    variable labels
    set worker [info coroutine]
    if {![info exists labels($worker)]} {
        return {- - - -}
    }
    return $labels($worker)
}

proc ::dulvar::char::label_slew {slew} {
    variable labels
    set worker [info coroutine]
    if {[info exists labels($worker)]} {
        lset labels($worker) 3 $slew
    }
}

proc ::dulvar::char::write_profile {path} {
    variable profile
    set handle [open $path w]
    puts $handle "corner,cell,kind,slew_ns,points,seconds"
    foreach row $profile {
        puts $handle [join $row ,]
    }
    close $handle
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
    variable labels
    variable profile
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
                set started [clock microseconds]
                set id [spice::start [file join $folder w$number] [dict get $setup $bench deck]]
                lappend profile [list $corner [lindex $bench 1] load - 0 \
                                     [expr {([clock microseconds] - $started) * 1e-6}]]
                spice::assume $id $idle
                set current $bench
            }
            lassign $job index description task
            set labels([info coroutine]) [list $corner [dict get $description name] {*}[job_label $task]]
            set sim [list ::dulvar::char::_simulate $id $idle [step_options $task]]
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

# options of the characteriser and of the studies that share its benches;
# every option in `required` and one cell at least must be given
proc ::dulvar::char::options {argv allowed defaults required} {
    set options $defaults
    set cells {}
    while {[llength $argv]} {
        set argv [lassign $argv word]
        if {[string match --* $word]} {
            if {$word ni $allowed} {
                error "unknown option $word"
            }
            if {![llength $argv]} {
                error "option $word has no value"
            }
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
    foreach key $required {
        if {![dict exists $options $key]} {
            error "option $key is missing"
        }
    }
    if {![llength $cells]} {
        error "no cell is named"
    }
    return [list $options $cells]
}

proc ::dulvar::char::_count {options key} {
    set value [dict get $options $key]
    if {![string is integer -strict $value] || $value < 1} {
        error "$key must be a whole number from 1: '$value'"
    }
    return $value
}

# the corners, descriptions and benches of a run: a dict of corners,
# described (every cell), simulated (cells with transistors), areas,
# models and spice_options
proc ::dulvar::char::prepare {options cells} {
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set models [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    if {![file readable $models]} {
        error "cannot read the models '$models'"
    }
    set corners [corners [dict get $options --limits]]
    if {[llength [dict get $options --corner]]} {
        set corners [lmap name [dict get $options --corner] {corner $corners $name}]
    }
    set areas [areas [dict get $options --lef]]
    set spice_options [spice_options [dict get $options --config]]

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
    return [dict create corners $corners described $described simulated $simulated areas $areas \
                models $models spice_options $spice_options]
}

# Runs the jobs that `select` keeps, one deck and one queue for each cell
# at each corner, on `workers` workers; returns corner -> results, each
# keyed by the cell's name and then the job's own key.
proc ::dulvar::char::pool {run folder workers select} {
    variable queues
    variable results
    variable failures
    variable running
    variable done
    array unset queues
    array unset results
    set failures {}
    set setup [dict create]
    foreach corner [dict get $run corners] {
        set name [dict get $corner name]
        set results($name) [dict create]
        foreach cell [dict get $run simulated] {
            set bench [list $name [dict get $cell name]]
            lassign [bench::deck $corner [dict get $run models] [dict get $run spice_options] [list $cell]] deck idle
            dict set setup $bench [dict create corner $corner deck $deck idle $idle \
                                       folder [file join $folder $name [dict get $cell name]]]
            set queues($bench) {}
            foreach task [jobs [dict get $cell description]] {
                if {![{*}$select $task]} continue
                lappend queues($bench) [list [dict get $cell index] [dict get $cell description] $task]
            }
        }
    }

    set done 0
    set running $workers
    for {set number 1} {$number <= $workers} {incr number} {
        coroutine ::dulvar::char::worker$number ::dulvar::char::worker $number $setup
    }
    if {$running > 0} {
        vwait ::dulvar::char::done
    }
    if {$failures ne ""} {
        error [join $failures "\n"]
    }
    return [array get results]
}

# a cell's own results, keyed without its name
proc ::dulvar::char::cell_results {results cell} {
    set own [dict create]
    dict for {key value} $results {
        if {[lindex $key 0] eq $cell} {
            dict set own [lrange $key 1 end] $value
        }
    }
    return $own
}

proc ::dulvar::char::main {argv} {
    variable runs
    variable step_divisor
    set root [file dirname [file dirname [file normalize [info script]]]]
    if {[catch {options $argv {--limits --config --netlists --lef --run --out --arcs --workers --finer --reference
                               --longer --corner} \
                    [dict create --workers [exec nproc] --corner {} --finer 1 --reference 0 --longer 1 \
                         --arcs [file join $root cells]] \
                    {--limits --config --netlists --lef --run --out}} parsed]} {
        puts stderr "char.tcl: $parsed"
        usage
    }
    lassign $parsed options cells
    set workers [_count $options --workers]
    set step_divisor [_count $options --finer]
    variable step_rule
    if {[dict get $options --reference] != 0} {
        set step_rule reference
        set step_divisor [_count $options --reference]
        if {[dict get $options --finer] != 1} {
            error "--finer and --reference are two rules; give one"
        }
    }
    variable window_factor [_count $options --longer]
    set run [prepare $options $cells]

    set started [clock milliseconds]
    if {[catch {pool $run [dict get $options --run] $workers {apply {task {return 1}}}} outcome]} {
        foreach failure [split $outcome \n] {
            puts stderr "characterisation failed: $failure"
        }
        exit 1
    }
    foreach corner [dict get $run corners] {
        set name [dict get $corner name]
        set entries {}
        foreach description [dict get $run described] {
            set cell [dict get $description name]
            set own [cell_results [dict get $outcome $name] $cell]
            if {[dict get $description physical] eq ""} {
                set own [finish_energies $description $own]
            }
            lappend entries [list $description [dict get $run areas $cell] $own]
        }
        set path [file join [dict get $options --out] dulvar_$name.lib]
        liberty::write $path $corner $entries
        puts "wrote $path"
    }
    write_profile [file join [dict get $options --run] profile.csv]
    puts "[llength [dict get $run corners]] corners, $runs transient runs, $workers workers,\
          [format %.1f [expr {([clock milliseconds] - $started) / 1000.0}]] s"
    return 0
}

# Runs a script's main and exits with the status that it returns. An error
# in the main, or in a worker that the event loop resumed, prints what
# failed and exits with 1.
proc ::dulvar::char::script {label main argv} {
    interp bgerror {} [list apply {{label message options} {
        puts stderr "$label failed: $message"
        exit 1
    }} $label]
    if {[catch {{*}$main $argv} status]} {
        puts stderr "$label failed: $status"
        exit 1
    }
    exit $status
}

if {[info script] eq $::argv0} {
    ::dulvar::char::script characterisation ::dulvar::char::main $argv
}
