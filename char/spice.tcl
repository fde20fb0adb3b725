namespace eval ::dulvar::char::spice {
    variable workers
    variable serial 0
    # runs of one transient that stopped just short of its end
    variable end_tries 3
}

# one ngspice process a worker, models loaded once, driven through its
# interactive pipe; a run inside a coroutine yields while ngspice works
proc ::dulvar::char::spice::start {folder deck} {
    variable workers
    variable serial
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on PATH"
    }
    file mkdir $folder
    _write [file join $folder .spiceinit] "set num_threads=1\nset rndseed=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"
    _write [file join $folder bench.sp] $deck
    set chan [open |[list sh -c {cd "$1" && exec ngspice -p bench.sp 2>&1} sh $folder] r+]
    fconfigure $chan -buffering line
    set id [incr serial]
    set workers($id) [dict create chan $chan params {} options "" marker 0 folder $folder]
    set lines [_exchange $id {}]
    foreach line $lines {
        if {[_fatal [string trim $line]]} {
            stop $id
            error "ngspice could not load $folder/bench.sp: $line"
        }
    }
    return $id
}

proc ::dulvar::char::spice::stop {id} {
    variable workers
    set chan [dict get $workers($id) chan]
    catch {fileevent $chan readable {}}
    catch {fconfigure $chan -blocking 1}
    catch {puts $chan quit; flush $chan}
    catch {read $chan}
    catch {close $chan}
    unset workers($id)
}

proc ::dulvar::char::spice::_write {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# params: name -> value in SI units; measures: list of {name command
# ?kind?} (parse); returns name -> value for every measure that ngspice gave
#
# The sources and loads that changed since the last run are set with
# `alter`, which needs no `reset`: a reset rebuilds the circuit and took
# 70 ms a run on the latch's bench, as long as a short transient.
proc ::dulvar::char::spice::run {id params stop step measures {options ""}} {
    variable workers
    variable end_tries
    set current [dict get $workers($id) params]
    set changed {}
    dict for {name value} $params {
        if {![dict exists $current $name] || [dict get $current $name] != $value} {
            dict set current $name $value
            dict set changed [::dulvar::char::bench::element $name] 1
        }
    }
    dict set workers($id) params $current
    set commands {}
    foreach element [dict keys $changed] {
        lappend commands [::dulvar::char::bench::alter $element $current]
    }
    if {$options ne [dict get $workers($id) options]} {
        lappend commands "option $options"
        dict set workers($id) options $options
    }

    # one step past the stop, so that a measure at the stop lies inside the run
    set end [expr {$stop + $step}]
    for {set tries 1} {1} {incr tries} {
        set run [list {*}$commands "tran [expr {$step / 10.0}] $end 0 $step"]
        foreach measure $measures {
            lappend run [lindex $measure 1]
        }
        lappend run "destroy all"
        set lines [_exchange $id $run]
        if {![_stuck_at_end $lines $end] || $tries == $end_tries} break
        set end [expr {$end + 0.5 * $step}]
        set commands {}
    }
    return [parse $lines $measures]
}

# ngspice can land a rounding error short of the stop time and then find
# the last step too small; such a run is repeated a little longer, which
# moves no measured window
proc ::dulvar::char::spice::_stuck_at_end {lines stop} {
    foreach line $lines {
        if {[regexp {Timestep too small; time = ([^,\s]+),} $line -> time]
                && [string is double -strict $time] && abs($time - $stop) <= 1e-6 * $stop} {
            return 1
        }
    }
    return 0
}

# the values an idle bench starts from, so that a diff sends only changes
proc ::dulvar::char::spice::assume {id params} {
    variable workers
    dict set workers($id) params [dict merge [dict get $workers($id) params] $params]
}

proc ::dulvar::char::spice::_exchange {id commands} {
    variable workers
    set chan [dict get $workers($id) chan]
    dict incr workers($id) marker
    set marker "@@done [dict get $workers($id) marker]"
    foreach command $commands {
        puts $chan $command
    }
    puts $chan "echo $marker"
    flush $chan

    set coroutine [info coroutine]
    if {$coroutine ne ""} {
        fconfigure $chan -blocking 0
        fileevent $chan readable [list $coroutine]
    }
    set lines {}
    while 1 {
        if {[gets $chan line] >= 0} {
            if {[string trim $line] eq $marker} break
            lappend lines $line
            continue
        }
        if {[eof $chan]} {
            catch {close $chan}
            error "ngspice stopped in [dict get $workers($id) folder]: [join [lrange $lines end-5 end] { | }]"
        }
        if {$coroutine eq ""} {
            error "ngspice pipe blocked outside a coroutine"
        }
        yield
    }
    if {$coroutine ne ""} {
        fileevent $chan readable {}
        fconfigure $chan -blocking 1
    }
    return $lines
}

# The slow corner's model cards set a negative Eta0, which BSIM4 reports
# at every setup of the devices; that one notice is not a failed run.
proc ::dulvar::char::spice::_fatal {line} {
    if {[regexp {^\s*Warning: Eta0 = -[0-9.e+-]+ is negative\.$} $line]} {
        return 0
    }
    return [regexp -nocase {error|warning|no such command|aborted|too small|singular|not found|cannot|can't} $line]
}

# Measured values from ngspice's output. A measure is {name command
# ?kind?}: kind 0 or none is a required value, 1 an optional one that may
# fail, and wave a required list of values that the command echoes on one
# line as "name = v1 v2 ...". Any other complaint stops the run.
proc ::dulvar::char::spice::parse {lines measures} {
    set wanted [dict create]
    foreach measure $measures {
        lassign $measure name command kind
        if {$kind eq ""} {
            set kind 0
        }
        if {$kind ni {0 1 wave}} {
            error "measure $name: kind '$kind' is not 0, 1 or wave"
        }
        dict set wanted [string tolower $name] $kind
    }
    set values [dict create]
    set failed {}
    foreach line $lines {
        set text [string trim $line]
        if {[regexp {^(\S+)\s*=\s*(.*)$} $text -> name value] && [dict exists $wanted [string tolower $name]]} {
            set key [string tolower $name]
            if {[dict get $wanted $key] eq "wave"} {
                set wave [regexp -all -inline {\S+} $value]
                set garbled [expr {![llength $wave]}]
                foreach number $wave {
                    if {![string is double -strict $number]} {
                        set garbled 1
                    }
                }
                if {$garbled} {
                    error "garbled wave line: '[string range $text 0 79]'"
                }
                dict set values $key [lmap number $wave {expr {double($number)}}]
                continue
            }
            set value [lindex [regexp -all -inline {\S+} $value] 0]
            if {![string is double -strict $value]} {
                error "garbled measurement line: '$text'"
            }
            dict set values $key [expr {double($value)}]
            continue
        }
        if {[regexp -nocase {^meas\s+\S+\s+(\S+)\s.*failed!$} $text -> name]} {
            lappend failed [string tolower $name]
            continue
        }
        if {[regexp -nocase {^Error: measure\s+(\S+)\s+.*out of interval} $text]} continue
        if {[_fatal $text]} {
            error "ngspice: $text"
        }
    }
    set result [dict create]
    dict for {name kind} $wanted {
        if {[dict exists $values $name]} {
            dict set result $name [dict get $values $name]
        } elseif {!($kind eq "1" && $name in $failed)} {
            error "ngspice gave no value for measure $name"
        }
    }
    return $result
}
