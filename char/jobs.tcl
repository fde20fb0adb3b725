namespace eval ::dulvar::char {
    # Table axes: input slews (s) and loads (F) of a drive-1 cell. Slews
    # are 0.3 ns apart above 0.35 ns and loads less than a factor of two
    # apart below 3 fF, because a three-state enable with a slow input and
    # a small load is bent in both, and every table must hold within 5% or
    # 2 ps between its points (char/index_study.tcl).
    variable slews {0.01e-9 0.025e-9 0.06e-9 0.15e-9 0.35e-9 0.65e-9 0.95e-9 1.25e-9 1.5e-9}
    # edges that set a state rather than a figure move at the fastest slew
    variable fast_slew [lindex $slews 0]
    variable loads {0.0005e-12 0.0009e-12 0.0016e-12 0.003e-12 0.007e-12 0.017e-12 0.05e-12 0.16e-12}
    # Constraint tables run over the transitions of the related pin (the
    # clock or enable) and of the data pin, pulse rows over the related
    # pin's. The axes bend in different places, so each has its own index:
    # the related one is dense where the clock gate's setup and hold cross
    # zero and the 2 ps floor is the whole allowance, the data one where
    # the latch's setup for a falling D, long with a slow GATE and a fast
    # D, falls steeply as D slows and then levels off (char/index_study.tcl).
    variable related_slews {0.01e-9 0.06e-9 0.15e-9 0.25e-9 0.45e-9 0.55e-9 0.8e-9 1.1e-9 1.5e-9}
    variable data_slews {0.01e-9 0.025e-9 0.15e-9 0.35e-9 0.45e-9 0.65e-9 0.8e-9 1.5e-9}

    # first edge of a run, settling after an edge, and the check of a
    # stored value after the latch closes
    variable first 0.5e-9
    variable settle 3e-9
    variable settle_per_farad 5e4
    # The first output edge of a table run settles for longer before the
    # second input edge: 1.5e5 s/F is 6.9 time constants of a 21 kohm
    # driver, 0.1% of the swing. After 5e4 s/F the read driver's Z rose to
    # 96.7% at 0.16 pF at ss_n40C_1v60, the supply went on charging it as
    # the fall began, and the fall's energy was 12% above that of a window
    # twice as long.
    variable lead_per_farad 1.5e5
    variable check_after 2e-9
    # a study of the energy windows multiplies every window by this
    variable window_factor 1
    # A stored state holds nodes between two off devices (the feedback
    # stack's middle nodes) that settle over tens of microseconds, so the
    # leakage is read 2 ms after the state is set, and the two last
    # windows must agree.
    variable leakage_hold 2e-3
    variable leakage_window 0.2e-3
    variable leakage_step 5e-6
    variable leakage_agreement 0.02

    # bisection brackets {failing passing}, 4 ns wide so that 12 steps reach 1 ps
    variable setup_bracket {-1.5e-9 2.5e-9}
    variable hold_bracket {-2.0e-9 2.0e-9}
    variable pulse_bracket {0.0 4.0e-9}
    # ample margin: this far past the bracket's passing end
    variable ample_beyond 2e-9

    # Transient step. ngspice's own truncation-error control places the
    # steps, with tolerances tight enough for the femtofarad nodes of a
    # cell (its default charge tolerance of 1e-14 C is larger than a whole
    # node's charge, so it placed no step on an edge), under a bound of
    # edge_most on a table run and search_edge_most on a setup, hold or
    # pulse search. The reference rule is that of commit
    # ce421ce: default tolerances and a bound of a share of each input
    # ramp that a run measures and of its output edge once known, never
    # above step_most, or search_step_most in setup, hold and pulse
    # searches; a row of loads starts from the output edge of the load
    # before it, and a run whose output turns out faster than its step
    # allowed is run again, at most step_tries times.
    variable step_rule edges
    # Both sets name the same options, because an option that a run sets
    # stays in force in its ngspice process for the runs after it.
    variable edge_options "trtol=0.3 chgtol=1e-17 reltol=3e-4"
    variable search_edge_options "trtol=0.7 chgtol=1e-17 reltol=1e-3"
    variable edge_most 50e-12
    variable search_edge_most 100e-12
    variable input_share 0.2
    variable output_share 0.1
    variable step_most 2.5e-12
    variable search_step_most 10e-12
    variable step_slack 0.25
    variable step_tries 3
    # a study of the step's effect divides every bound by this
    variable step_divisor 1

    # A disabled three-state output keeps its charge, so no move of the
    # output times its disable. A disable run holds the output through
    # sense_resistance, disable_share of the swing off its driven level, and
    # the driver has let go once its current has fallen below let_go_share
    # of its value before the edge (job_disable). An enable run pulls the
    # floating output to the other rail through pull_resistance and lets it
    # go before the enable edge. A three-state output's capacitance is taken
    # through sense_resistance.
    variable disable_share 0.1
    variable let_go_share 0.1
    variable pull_resistance 1e3
    variable sense_resistance 1.0
}

# Options that the step rule sets for the runs of a job. A search only
# tells pass from fail to one bisection step, so it takes a looser
# truncation error than a table run.
proc ::dulvar::char::step_options {job} {
    variable step_rule
    variable edge_options
    variable search_edge_options
    if {$step_rule ne "edges"} {
        return ""
    }
    return [expr {[lindex $job 0] in {constraint pulse} ? $search_edge_options : $edge_options}]
}

# step limit of a run: inputs and outputs are the whole ramps (s) of the
# edges it measures, an unknown output edge given as ""
proc ::dulvar::char::step_for {inputs outputs kind} {
    variable input_share
    variable output_share
    variable step_divisor
    variable step_rule
    variable edge_most
    variable search_edge_most
    variable step_most
    variable search_step_most
    if {$kind ni {table search}} {
        error "a run is a table run or a search run, not '$kind'"
    }
    if {$step_rule eq "edges"} {
        return [expr {($kind eq "table" ? $edge_most : $search_edge_most) / $step_divisor}]
    }
    set most [expr {$kind eq "table" ? $step_most : $search_step_most}]
    set shares {}
    foreach ramps [list $inputs $outputs] share [list $input_share $output_share] {
        foreach ramp $ramps {
            if {$ramp eq ""} continue
            if {!($ramp > 0)} {
                error "an edge of $ramp s sets no step"
            }
            lappend shares [expr {$share * $ramp}]
        }
    }
    if {![llength $shares]} {
        error "no edge to set the step from"
    }
    return [expr {min($most, [tcl::mathfunc::min {*}$shares]) / $step_divisor}]
}

# the whole ramp of an output edge from its 20% and 80% crossings
proc ::dulvar::char::_output_ramp {values low high} {
    if {![dict exists $values $low] || ![dict exists $values $high]} {
        return ""
    }
    return [bench::ramp [expr {abs([dict get $values $high] - [dict get $values $low])}]]
}

# input capacitance is taken at the middle slew, with the least load
proc ::dulvar::char::capacitance_slew {} {
    variable slews
    return [expr {[llength $slews] / 2}]
}

proc ::dulvar::char::loads_of {description} {
    variable loads
    return [lmap load $loads {expr {$load * [dict get $description drive]}}]
}

proc ::dulvar::char::_gap {slew load drive} {
    variable settle
    variable settle_per_farad
    variable window_factor
    return [expr {$window_factor * ([bench::ramp $slew] + $settle + $settle_per_farad * $load / $drive)}]
}

# the window of the first edge of a table run, which the second follows
proc ::dulvar::char::_lead {slew load drive} {
    variable settle
    variable lead_per_farad
    variable window_factor
    return [expr {$window_factor * ([bench::ramp $slew] + $settle + $lead_per_farad * $load / $drive)}]
}

# levels of a product term such as "A&!B"
proc ::dulvar::char::levels {when vdd} {
    set levels [dict create]
    if {[string trim $when] eq ""} { return $levels }
    foreach literal [split $when &] {
        set literal [string trim $literal]
        if {![regexp {^(!?)([A-Za-z_][A-Za-z0-9_]*)$} $literal -> negated pin]} {
            error "cannot read the condition '$when'"
        }
        dict set levels $pin [expr {$negated eq "" ? $vdd : 0.0}]
    }
    return $levels
}

proc ::dulvar::char::_cross {name node level direction after {optional 1}} {
    return [list $name "meas tran $name when v($node)=$level $direction=1 td=$after" $optional]
}

# The last crossing of an output edge inside its window. An output can
# cross a level more than once as it switches: the read driver's Z at its
# least load dips to 78% of the swing by charge sharing as the enable
# opens, comes back and then falls, so a first crossing of 80% would time
# the dip and not the edge, and the transition would jump between loads.
proc ::dulvar::char::_last_cross {name node level direction from to} {
    return [list $name "meas tran $name when v($node)=$level $direction=LAST from=$from to=$to" 1]
}

# measures of one output event in [from, to): 50%, 20% and 80% crossings,
# the supply's charge, the output at both ends of the window and, in a
# latch or clock gate, the stored pin at its end
proc ::dulvar::char::_event_measures {tag index output direction from to vdd {stored ""}} {
    set node [bench::node $index $output]
    set supply [bench::supply $index]
    set measures [list \
        [_last_cross ${tag}_mid $node [expr {0.5 * $vdd}] $direction $from $to] \
        [_last_cross ${tag}_low $node [expr {0.2 * $vdd}] $direction $from $to] \
        [_last_cross ${tag}_high $node [expr {0.8 * $vdd}] $direction $from $to] \
        [list ${tag}_charge "meas tran ${tag}_charge integ i($supply) from=$from to=$to"] \
        [list ${tag}_begin "meas tran ${tag}_begin find v($node) at=$from"] \
        [list ${tag}_end "meas tran ${tag}_end find v($node) at=$to"]]
    if {$stored ne ""} {
        lappend measures [list ${tag}_stored "meas tran ${tag}_stored find v([bench::node $index $stored]) at=$to"]
    }
    return $measures
}

# The energy of an event before leakage is taken off: the supply's energy
# less, where the output rose, the load's charge over the swing that it
# reached in the window. Leakage is the DC supply power of the state the
# event ends in, known only once the leakage job has run (finish_energies).
proc ::dulvar::char::energy_record {charge vdd load rose begin end window state} {
    set supplied [expr {$vdd * $charge}]
    if {$rose} {
        set supplied [expr {$supplied - $load * $vdd * ($end - $begin)}]
    }
    return [list energy $supplied $window $state]
}

# the pin that shows a latch's or clock gate's stored value, or ""
proc ::dulvar::char::stored_pin {description} {
    if {[dict get $description latch] ne ""} {
        return [latch_output $description]
    }
    if {[dict get $description clock_gate] ne ""} {
        return [dict get $description clock_gate output]
    }
    return ""
}

# the state an event ends in: every input's level at `time`; a stored
# pin's level is added once it is measured (_with_stored)
proc ::dulvar::char::end_state {description waves time vdd} {
    set state [dict create]
    foreach pin [inputs $description] {
        dict set state $pin [expr {[bench::level_at [dict get $waves $pin] $time] > 0.5 * $vdd}]
    }
    return $state
}

proc ::dulvar::char::_with_stored {state stored values tag vdd} {
    if {$stored ne ""} {
        dict set state $stored [expr {[dict get $values ${tag}_stored] > 0.5 * $vdd}]
    }
    return $state
}

# delay, transition and energy record of one event. The delay may be
# negative: a strong driver with a slow input crosses 50% before its input
# does. The output must cross 20%, 50% and 80% inside the event's window.
proc ::dulvar::char::_event_figures {values tag middle direction from to vdd load state stored} {
    foreach level {low mid high} share {20% 50% 80%} {
        if {![dict exists $values ${tag}_$level]} {
            error "the output did not $direction through $share between [bench::_ns $from] and [bench::_ns $to] ns"
        }
        set $level [dict get $values ${tag}_$level]
        if {[set $level] < $from || [set $level] >= $to} {
            error "the output's $direction crossed $share at [bench::_ns [set $level]] ns,\
                   outside its window from [bench::_ns $from] to [bench::_ns $to] ns"
        }
    }
    set delay [expr {$mid - $middle}]
    set transition [expr {abs($high - $low)}]
    set energy [energy_record [expr {-[dict get $values ${tag}_charge]}] $vdd $load [expr {$direction eq "rise"}] \
                    [dict get $values ${tag}_begin] [dict get $values ${tag}_end] [expr {$to - $from}] \
                    [_with_stored $state $stored $values $tag $vdd]]
    return [list $delay $transition $energy]
}

proc ::dulvar::char::_params {index waves load_pin load} {
    set params [dict create]
    dict for {pin wave} $waves {
        set params [dict merge $params [bench::wave_params [bench::prefix $index $pin] $wave]]
    }
    if {$load_pin ne ""} {
        dict set params [bench::prefix $index $load_pin]_load $load
    }
    return $params
}

proc ::dulvar::char::_latch_pins {description} {
    set latch [dict get $description latch]
    return [list [dict get $latch enable] [dict get $latch data] [latch_output $description]]
}

# the enable and data pins of a three-state output, the enable's driving
# and floating levels, and the data levels that make the output rise and fall
proc ::dulvar::char::_three_state_levels {description output vdd} {
    lassign [three_state $description $output] enable off data high
    set floating [expr {$off ? $vdd : 0.0}]
    set rise_data [expr {$high ? $vdd : 0.0}]
    return [list $enable $data [expr {$vdd - $floating}] $floating $rise_data [expr {$vdd - $rise_data}]]
}

proc ::dulvar::char::_gate_pins {description} {
    set gate [dict get $description clock_gate]
    return [list [dict get $gate clock] [dict get $gate enable] [dict get $gate output]]
}

# every input held at its given level, or at 0
proc ::dulvar::char::_start_waves {description levels} {
    set waves [dict create]
    foreach pin [inputs $description] {
        dict set waves $pin [bench::start [expr {[dict exists $levels $pin] ? [dict get $levels $pin] : 0.0}]]
    }
    return $waves
}

# Runs `measure step`, which returns {result ramp} where ramp is the
# output edge that it saw, until the step suits that edge too.
proc ::dulvar::char::_stepped {measure inputs estimate kind} {
    variable step_slack
    variable step_tries
    set step [step_for $inputs [list $estimate] $kind]
    for {set tries 1} {1} {incr tries} {
        lassign [{*}$measure $step] result ramp
        set wanted [step_for $inputs [list $ramp] $kind]
        if {$step <= (1 + $step_slack) * $wanted} {
            return [list $result $ramp $step]
        }
        if {$tries == $step_tries} {
            error "the output edge still needs a finer step after $step_tries runs\
                   ([format %.3g [expr {$step * 1e12}]] ps, then [format %.3g [expr {$wanted * 1e12}]] ps)"
        }
        set step $wanted
    }
}

# both events of a table point; returns their figures and the faster
# output ramp
proc ::dulvar::char::_table_run {sim params stop measures events vdd load step} {
    set values [{*}$sim $params $stop $measures $step]
    set figures {}
    set ramps {}
    foreach event $events {
        lassign $event tag middle direction from to state stored
        lappend figures $direction [_event_figures $values $tag $middle $direction $from $to $vdd $load $state $stored]
        lappend ramps [_output_ramp $values ${tag}_low ${tag}_high]
    }
    return [list $figures [tcl::mathfunc::min {*}$ramps]]
}

# the delay, transition and energy of one output edge at one table point
proc ::dulvar::char::_point_results {arc_number direction slew_index load_index event} {
    lassign $event delay transition energy
    return [list [list arc $arc_number cell_$direction $slew_index $load_index] $delay \
                [list arc $arc_number ${direction}_transition $slew_index $load_index] $transition \
                [list arc $arc_number ${direction}_power $slew_index $load_index] $energy]
}

# one row of an arc's tables: both output edges at every load of one slew
proc ::dulvar::char::job_table {sim corner index description arc_number slew_index} {
    variable fast_slew
    variable slews
    variable first
    set vdd [dict get $corner vdd]
    set drive [dict get $description drive]
    set arc [lindex [dict get $description arcs] $arc_number]
    set from [dict get $arc from]
    set output [dict get $arc to]
    set slew [lindex $slews $slew_index]
    set half [expr {[bench::ramp $slew] / 2.0}]
    set results {}
    set estimate ""
    set load_index 0
    foreach load [loads_of $description] {
        set gap [_gap $slew $load $drive]
        set lead [_lead $slew $load $drive]
        if {[dict get $arc type] eq "combinational"} {
            set waves [_start_waves $description [levels [dict get $arc when] $vdd]]
            dict set waves $from [bench::start 0.0]
            set first_edge [expr {$first + $half}]
            set second_edge [expr {$first_edge + $lead}]
            set wave [dict get $waves $from]
            bench::edge wave $first_edge $slew $vdd
            bench::edge wave $second_edge $slew 0.0
            dict set waves $from $wave
            set directions [expr {[dict get $arc sense] eq "positive_unate" ? {rise fall} : {fall rise}}]
        } else {
            # the opening edge: data is changed while the latch is opaque
            lassign [_latch_pins $description] enable data
            set fast [bench::ramp $fast_slew]
            set gate [bench::start $vdd]
            set input [bench::start 0.0]
            set time [expr {$first + $half}]
            bench::edge gate $time $slew 0.0
            set time [expr {$time + $half + $first + $fast / 2.0}]
            bench::edge input $time $fast_slew $vdd
            set first_edge [expr {$time + $fast / 2.0 + $first + $half}]
            bench::edge gate $first_edge $slew $vdd
            set time [expr {$first_edge + $lead}]
            bench::edge gate $time $slew 0.0
            set time [expr {$time + $half + $first + $fast / 2.0}]
            bench::edge input $time $fast_slew 0.0
            set second_edge [expr {$time + $fast / 2.0 + $first + $half}]
            bench::edge gate $second_edge $slew $vdd
            set waves [_start_waves $description {}]
            dict set waves $enable $gate
            dict set waves $data $input
            set directions [edge_directions $description $output]
        }
        set windows [list [expr {$first_edge - $half}] [expr {$first_edge - $half + $lead}] \
                         [expr {$second_edge - $half}] [expr {$second_edge - $half + $gap}]]
        set stored [stored_pin $description]
        set measures [concat \
            [_event_measures first $index $output [lindex $directions 0] {*}[lrange $windows 0 1] $vdd $stored] \
            [_event_measures second $index $output [lindex $directions 1] {*}[lrange $windows 2 3] $vdd $stored]]
        set events {}
        foreach tag {first second} middle [list $first_edge $second_edge] direction $directions \
                window [list [lrange $windows 0 1] [lrange $windows 2 3]] {
            lappend events [list $tag $middle $direction {*}$window \
                                [end_state $description $waves [lindex $window 1] $vdd] $stored]
        }
        set table_run [list ::dulvar::char::_table_run $sim [_params $index $waves $output $load] \
                           [lindex $windows 3] $measures $events $vdd $load]
        if {[catch {_stepped $table_run [list [bench::ramp $slew]] $estimate table} outcome]} {
            error "[dict get $description name] $from to $output: $outcome"
        }
        lassign $outcome figures estimate
        foreach {direction event} $figures {
            lappend results {*}[_point_results $arc_number $direction $slew_index $load_index $event]
        }
        incr load_index
    }
    return $results
}

# One row of an enable arc's tables, one run for each output edge. Each
# run starts with the output floating and its data at the new value, pulls
# the output to the other rail, lets it go, and then enables it, so that the
# cell's inner nodes start as they settle with the driver off.
proc ::dulvar::char::job_enable {sim corner index description arc_number slew_index} {
    variable fast_slew
    variable slews
    variable first
    variable pull_resistance
    set vdd [dict get $corner vdd]
    set drive [dict get $description drive]
    set arc [lindex [dict get $description arcs] $arc_number]
    set from [dict get $arc from]
    set output [dict get $arc to]
    set slew [lindex $slews $slew_index]
    set half [expr {[bench::ramp $slew] / 2.0}]
    lassign [_three_state_levels $description $output $vdd] enable data on off rise_data fall_data
    set pull [expr {$drive / $pull_resistance}]
    set results {}
    set estimates [dict create rise "" fall ""]
    set load_index 0
    foreach load [loads_of $description] {
        set gap [_gap $slew $load $drive]
        foreach direction {rise fall} level [list $rise_data $fall_data] {
            set start [expr {$direction eq "rise" ? 0.0 : $vdd}]
            set waves [_start_waves $description [dict create $enable $off $data $level]]
            set hold [bench::start $start]
            set conductance [bench::start 0.0]
            bench::edge conductance $first $fast_slew $pull
            set release [expr {2 * $first + 10 * $pull_resistance / $drive * $load}]
            bench::edge conductance $release $fast_slew 0.0
            set edge [expr {$release + $first + $half}]
            set wave [dict get $waves $enable]
            bench::edge wave $edge $slew $on
            dict set waves $enable $wave
            dict set waves [bench::hold $output] $hold
            dict set waves [bench::hold_conductance $output] $conductance

            set window [list [expr {$edge - $half}] [expr {$edge - $half + $gap}]]
            set stored [stored_pin $description]
            set measures [_event_measures first $index $output $direction {*}$window $vdd $stored]
            set event [list first $edge $direction {*}$window \
                           [end_state $description $waves [lindex $window 1] $vdd] $stored]
            set run [list ::dulvar::char::_table_run $sim [_params $index $waves $output $load] \
                         [lindex $window 1] $measures [list $event] $vdd $load]
            if {[catch {_stepped $run [list [bench::ramp $slew]] [dict get $estimates $direction] table} outcome]} {
                error "[dict get $description name] $from to $output, $output ${direction}s: $outcome"
            }
            lassign $outcome figures estimate
            dict set estimates $direction $estimate
            lappend results {*}[_point_results $arc_number $direction $slew_index $load_index [lindex $figures 1]]
        }
        incr load_index
    }
    return $results
}

# Disable delays at one enable slew. A source holds the output
# disable_share of the swing off the level that the driver drives it to,
# first high and then low, while the enable floats it; a second run holds
# it at the driven rail, where the only current through the hold is what
# the enable and its inverse couple through the enable devices. Each delay
# runs from the enable's 50% point until the driver's current, the first
# run's less the second's, last falls below let_go_share of its value
# before the edge.
proc ::dulvar::char::job_disable {sim corner index description arc_number slew_index} {
    variable fast_slew
    variable slews
    variable first
    variable disable_share
    variable let_go_share
    variable sense_resistance
    set vdd [dict get $corner vdd]
    set drive [dict get $description drive]
    set arc [lindex [dict get $description arcs] $arc_number]
    set output [dict get $arc to]
    set slew [lindex $slews $slew_index]
    set half [expr {[bench::ramp $slew] / 2.0}]
    set fast [expr {[bench::ramp $fast_slew] / 2.0}]
    set load [lindex [loads_of $description] 0]
    set gap [_gap $slew $load $drive]
    lassign [_three_state_levels $description $output $vdd] enable data on off rise_data fall_data

    set gate [bench::start $on]
    set input [bench::start $rise_data]
    set first_edge [expr {$first + $half}]
    bench::edge gate $first_edge $slew $off
    # the hold moves between the windows, while the driver is off
    set between [expr {$first_edge - $half + $gap + $first / 2.0}]
    set time [expr {$between + $first / 2.0}]
    bench::edge input $time $fast_slew $fall_data
    set time [expr {$time + 2 * $fast + $first}]
    bench::edge gate $time $fast_slew $on
    set second_edge [expr {$time + $fast + $gap + $half}]
    bench::edge gate $second_edge $slew $off
    set waves [_start_waves $description {}]
    dict set waves $enable $gate
    dict set waves $data $input
    dict set waves [bench::hold_conductance $output] [bench::start [expr {1.0 / $sense_resistance}]]

    # times are echoed in ps from each window's start, which keeps their
    # six digits where the current falls
    set events [list first $first_edge 1 cell_fall second $second_edge -1 cell_rise]
    set source [bench::hold_sense $index $output]
    set measures [list [list disable_current "let disable_current = i($source)\necho disable_current = \$&disable_current" wave]]
    foreach {tag edge sign quantity} $events {
        set start [expr {$edge - $half}]
        lappend measures [list ${tag}_time "let ${tag}_time = (time - $start) * 1e12\necho ${tag}_time = \$&${tag}_time" wave]
    }
    set stop [expr {$second_edge - $half + $gap}]
    set step [step_for [list [bench::ramp $slew]] {} table]
    foreach run {held rail} share [list $disable_share 0.0] {
        set hold [bench::start [expr {$vdd * (1 - $share)}]]
        bench::edge hold $between $fast_slew [expr {$vdd * $share}]
        dict set waves [bench::hold $output] $hold
        set values($run) [{*}$sim [_params $index $waves $output $load] $stop $measures $step]
    }

    set results {}
    foreach {tag edge sign quantity} $events {
        set start [expr {$edge - $half}]
        foreach run {held rail} {
            set wave($run) [list [lmap time [dict get $values($run) ${tag}_time] {expr {$time * 1e-12}}] \
                                [dict get $values($run) disable_current]]
        }
        if {[catch {let_go $wave(held) $wave(rail) 0.0 $gap $sign $let_go_share} released]} {
            error "[dict get $description name] $output, driven [expr {$sign > 0 ? "high" : "low"}]\
                   and disabled at [bench::_ns $edge] ns: $released"
        }
        lappend results [list arc $arc_number $quantity $slew_index] [expr {$start + $released - $edge}]
    }
    return $results
}

# the capacitance of a three-state output with its driver off: the charge
# that a ramp on the output draws through the hold, less the load's
proc ::dulvar::char::job_output {sim corner index description pin} {
    variable slews
    variable first
    variable sense_resistance
    set vdd [dict get $corner vdd]
    set slew [lindex $slews [capacitance_slew]]
    set half [expr {[bench::ramp $slew] / 2.0}]
    set load [lindex [loads_of $description] 0]
    set gap [_gap $slew $load [dict get $description drive]]
    lassign [_three_state_levels $description $pin $vdd] enable data on off

    set waves [_start_waves $description [dict create $enable $off]]
    set hold [bench::start 0.0]
    set first_edge [expr {$first + $half}]
    set second_edge [expr {$first_edge + $gap}]
    bench::edge hold $first_edge $slew $vdd
    bench::edge hold $second_edge $slew 0.0
    dict set waves [bench::hold $pin] $hold
    dict set waves [bench::hold_conductance $pin] [bench::start [expr {1.0 / $sense_resistance}]]
    set windows [list [expr {$first_edge - $half}] [expr {$first_edge - $half + $gap}] \
                     [expr {$second_edge - $half}] [expr {$second_edge - $half + $gap}]]
    set source [bench::hold_sense $index $pin]
    set measures {}
    foreach tag {first second} {from_time to_time} $windows {
        lappend measures [list ${tag}_input "meas tran ${tag}_input integ i($source) from=$from_time to=$to_time"]
    }
    set params [_params $index $waves $pin $load]
    set values [{*}$sim $params [lindex $windows 3] $measures [step_for [list [bench::ramp $slew]] {} table]]
    set results {}
    foreach tag {first second} direction {rise fall} {
        set capacitance [expr {abs([dict get $values ${tag}_input]) / $vdd - $load}]
        lappend results [list pin $pin ${direction}_capacitance] $capacitance
    }
    return $results
}

# an input toggled in its stated state: charge drawn from the pin and,
# where the pin has internal power, the supply energy
proc ::dulvar::char::job_pin {sim corner index description pin slew_index} {
    variable slews
    variable first
    set vdd [dict get $corner vdd]
    set drive [dict get $description drive]
    set slew [lindex $slews $slew_index]
    set half [expr {[bench::ramp $slew] / 2.0}]
    set load [lindex [loads_of $description] 0]
    set gap [_gap $slew $load $drive]
    set state [dict map {name level} [dict get $description pins $pin state] {
        expr {$level ? $vdd : 0.0}}]
    set latch [dict get $description latch]

    # a latch writes its data level first, then takes the state
    set time $first
    if {$latch ne ""} {
        lassign [_latch_pins $description] enable data
        set start [dict create $enable $vdd $data [expr {[dict exists $state $data] ? [dict get $state $data] : 0.0}]]
        set waves [_start_waves $description $start]
        if {$pin ne $enable && [dict exists $state $enable] && [dict get $state $enable] == 0} {
            set wave [dict get $waves $enable]
            bench::edge wave [expr {$time + $half}] $slew 0.0
            dict set waves $enable $wave
            set time [expr {$time + 2 * $half + $first}]
        }
    } else {
        set waves [_start_waves $description $state]
    }
    set wave [dict get $waves $pin]
    set from [bench::level $wave]
    set to [expr {$from > 0 ? 0.0 : $vdd}]
    set first_edge [expr {$time + $half}]
    set second_edge [expr {$first_edge + $gap}]
    bench::edge wave $first_edge $slew $to
    bench::edge wave $second_edge $slew $from
    dict set waves $pin $wave

    set windows [list [expr {$first_edge - $half}] [expr {$first_edge - $half + $gap}] \
                     [expr {$second_edge - $half}] [expr {$second_edge - $half + $gap}]]
    set measures {}
    set supply [bench::supply $index]
    set stored [stored_pin $description]
    foreach tag {first second} {from_time to_time} $windows {
        lappend measures \
            [list ${tag}_input "meas tran ${tag}_input integ i([bench::source $index $pin]) from=$from_time to=$to_time"] \
            [list ${tag}_charge "meas tran ${tag}_charge integ i($supply) from=$from_time to=$to_time"]
        if {$stored ne ""} {
            lappend measures [list ${tag}_stored "meas tran ${tag}_stored find v([bench::node $index $stored]) at=$to_time"]
        }
    }
    set output [lindex [outputs $description] 0]
    set values [{*}$sim [_params $index $waves $output $load] [lindex $windows 3] $measures \
                    [step_for [list [bench::ramp $slew]] {} table]]

    set results {}
    set directions [expr {$to > 0 ? {rise fall} : {fall rise}}]
    foreach tag {first second} direction $directions to_time [list [lindex $windows 1] [lindex $windows 3]] {
        set charge [expr {abs([dict get $values ${tag}_input])}]
        if {$slew_index == [capacitance_slew]} {
            lappend results [list pin $pin ${direction}_capacitance] [expr {$charge / $vdd}]
        }
        set state [_with_stored [end_state $description $waves $to_time $vdd] $stored $values $tag $vdd]
        lappend results [list pin $pin ${direction}_power $slew_index] \
            [energy_record [expr {-[dict get $values ${tag}_charge]}] $vdd 0 0 0 0 $gap $state]
    }
    return $results
}

# every input vector and, in a latch or clock gate, every stored state it
# can hold; a clock gate's output shows its stored state while the clock is
# high, and is low while it is open
proc ::dulvar::char::leakage_states {description} {
    set pins [inputs $description]
    set latch [dict get $description latch]
    set states {}
    set count [llength $pins]
    for {set vector 0} {$vector < (1 << $count)} {incr vector} {
        set levels [dict create]
        foreach pin $pins position [lreverse [_range $count]] {
            dict set levels $pin [expr {($vector >> $position) & 1}]
        }
        set gate [dict get $description clock_gate]
        if {$gate ne ""} {
            set output [dict get $gate output]
            if {[dict get $levels [dict get $gate clock]]} {
                lappend states [dict merge $levels [dict create $output 1]] [dict merge $levels [dict create $output 0]]
            } else {
                lappend states [dict merge $levels [dict create $output 0]]
            }
            continue
        }
        if {$latch eq ""} {
            lappend states $levels
            continue
        }
        set output [latch_output $description]
        if {[dict get $levels [dict get $latch enable]]} {
            lappend states [dict merge $levels [dict create $output [dict get $levels [dict get $latch data]]]]
        } else {
            lappend states [dict merge $levels [dict create $output 1]] [dict merge $levels [dict create $output 0]]
        }
    }
    return $states
}

# Energy records become energies once the leakage of every state is
# known: the record's energy less the DC supply power of the state it ends
# in over its window.
proc ::dulvar::char::finish_energies {description results} {
    set supplies [dict create]
    foreach state [leakage_states $description] {
        set key [list supply [when_text $state]]
        if {![dict exists $results $key]} {
            error "[dict get $description name]: no supply leakage for [when_text $state]"
        }
        dict set supplies [lsort -stride 2 -index 0 $state] [dict get $results $key]
    }
    dict for {key value} $results {
        if {[lindex $value 0] ne "energy"} continue
        lassign $value kind supplied window state
        set sorted [lsort -stride 2 -index 0 $state]
        if {![dict exists $supplies $sorted]} {
            error "[dict get $description name] $key: no leakage state [when_text $state]"
        }
        dict set results $key [expr {$supplied - [dict get $supplies $sorted] * $window}]
    }
    return $results
}

proc ::dulvar::char::_range {count} {
    set values {}
    for {set i 0} {$i < $count} {incr i} { lappend values $i }
    return $values
}

proc ::dulvar::char::when_text {levels} {
    return [join [lmap {pin level} $levels {expr {$level ? $pin : "!$pin"}}] &]
}

# power from every source in each state, averaged once the state has settled
proc ::dulvar::char::job_leakage {sim corner index description} {
    variable fast_slew
    variable first
    variable leakage_hold
    variable leakage_window
    variable leakage_step
    variable leakage_agreement
    set vdd [dict get $corner vdd]
    set latch [dict get $description latch]
    set slew $fast_slew
    set late [expr {$leakage_hold - $leakage_window}]
    set early [expr {$late - $leakage_window}]
    set results {}
    foreach state [leakage_states $description] {
        set levels [dict map {pin level} $state {expr {$level * $vdd}}]
        if {[dict get $description clock_gate] ne ""} {
            # the gate's latch takes the stored value while the clock is
            # low, then closes and the enable moves to its level
            lassign [_gate_pins $description] clock enable output
            set stored [expr {[dict get $levels $clock] > 0 ? [dict get $levels $output] : [dict get $levels $enable]}]
            set waves [_start_waves $description [dict create $clock 0.0 $enable $stored]]
            set time $first
            foreach pin [list $clock $enable] {
                set wave [dict get $waves $pin]
                if {[bench::level $wave] != [dict get $levels $pin]} {
                    bench::edge wave $time $slew [dict get $levels $pin]
                    set time [expr {$time + $first}]
                }
                dict set waves $pin $wave
            }
        } elseif {$latch eq ""} {
            set waves [_start_waves $description $levels]
        } else {
            lassign [_latch_pins $description] enable data output
            set waves [_start_waves $description [dict create $enable $vdd $data [dict get $levels $output]]]
            set time $first
            foreach pin [list $enable $data] {
                set wave [dict get $waves $pin]
                if {[bench::level $wave] != [dict get $levels $pin]} {
                    bench::edge wave $time $slew [dict get $levels $pin]
                    set time [expr {$time + $first}]
                }
                dict set waves $pin $wave
            }
        }
        set sources [list [bench::supply $index] $vdd]
        foreach pin [inputs $description] {
            lappend sources [bench::source $index $pin] [dict get $levels $pin]
        }
        set measures {}
        foreach {source level} $sources {
            foreach window {early late} from [list $early $late] {
                lappend measures [list ${window}_$source \
                    "meas tran ${window}_$source avg i($source) from=$from to=[expr {$from + $leakage_window}]"]
            }
        }
        set values [{*}$sim [_params $index $waves "" 0] $leakage_hold $measures $leakage_step]
        set power [dict create early 0.0 late 0.0]
        foreach {source level} $sources {
            foreach window {early late} {
                dict set power $window [expr {[dict get $power $window] - $level * [dict get $values ${window}_$source]}]
            }
        }
        set settled [dict get $power late]
        if {abs([dict get $power early] - $settled) > $leakage_agreement * abs($settled)} {
            error "[dict get $description name] [when_text $state]: leakage has not settled\
                   ([dict get $power early] W, then $settled W)"
        }
        lappend results [list leakage [when_text $state]] $settled \
            [list supply [when_text $state]] [expr {-$vdd * [dict get $values late_[bench::supply $index]]}]
    }
    return $results
}

# one setup or hold point of data against the latch's closing edge;
# edge is the data edge (rise or fall) and margin the time between them
proc ::dulvar::char::constraint_run {sim corner index description kind edge related_slew slew margin step} {
    variable first
    variable check_after
    set vdd [dict get $corner vdd]
    lassign [_latch_pins $description] enable data output
    set gate_half [expr {[bench::ramp $related_slew] / 2.0}]
    set data_half [expr {[bench::ramp $slew] / 2.0}]
    set new [expr {$edge eq "rise" ? $vdd : 0.0}]
    set old [expr {$vdd - $new}]

    # setup: data moves `margin` before the closing edge; hold: after it
    set offset [expr {$kind eq "setup" ? -$margin : $margin}]
    set close [expr {$first + max($gate_half, $data_half - $offset)}]
    set moves [expr {$close + $offset}]
    set check [expr {max($close + $gate_half, $moves + $data_half) + $check_after}]
    set gate [bench::start $vdd]
    bench::edge gate $close $related_slew 0.0
    set input [bench::start $old]
    bench::edge input $moves $slew $new
    set waves [_start_waves $description {}]
    dict set waves $enable $gate
    dict set waves $data $input

    set node [bench::node $index $output]
    set begin [expr {min($close - $gate_half, $moves - $data_half)}]
    set measures [list [list final "meas tran final find v($node) at=$check"]]
    if {$kind eq "setup"} {
        foreach name {delay low high} share {0.5 0.2 0.8} {
            lappend measures [_cross $name $node [expr {$share * $vdd}] $edge [expr {$moves - $data_half}]]
        }
    } else {
        lappend measures [list highest "meas tran highest max v($node) from=$begin to=$check"] \
            [list lowest "meas tran lowest min v($node) from=$begin to=$check"]
    }
    set load [lindex [loads_of $description] 0]
    set values [{*}$sim [_params $index $waves $output $load] [expr {$check + 0.1e-9}] $measures $step]
    set final [dict get $values final]
    if {$kind eq "setup"} {
        set delay [expr {[dict exists $values delay] ? [dict get $values delay] - $moves : ""}]
        return [list $final $delay [_output_ramp $values low high]]
    }
    set deviation [expr {$old > 0 ? $old - [dict get $values lowest] : [dict get $values highest]}]
    return [list $final $deviation]
}

proc ::dulvar::char::_setup_passes {sim corner index description edge related_slew slew ample step margin} {
    lassign [constraint_run $sim $corner $index $description setup $edge $related_slew $slew $margin $step] final delay
    set vdd [dict get $corner vdd]
    return [captured $vdd [expr {$edge eq "rise" ? $vdd : 0.0}] $final $delay $ample]
}

proc ::dulvar::char::_hold_passes {sim corner index description edge related_slew slew step margin} {
    lassign [constraint_run $sim $corner $index $description hold $edge $related_slew $slew $margin $step] final deviation
    set vdd [dict get $corner vdd]
    return [held $vdd [expr {$edge eq "rise" ? 0.0 : $vdd}] $final $deviation]
}

# One setup or hold point of a clock gate's enable against the rising
# clock. The clock's edge must pulse the output where the enable's value at
# the edge is 1 and leave it low where it is 0: a setup point is judged by
# the enable's new value, a hold point by its old one. Returns the output
# at the check, its clock-to-output delay or "", its edge, and its highest
# level from the clock edge on.
proc ::dulvar::char::gate_run {sim corner index description kind edge related_slew slew margin step} {
    variable first
    variable check_after
    set vdd [dict get $corner vdd]
    lassign [_gate_pins $description] clock enable output
    set clock_half [expr {[bench::ramp $related_slew] / 2.0}]
    set data_half [expr {[bench::ramp $slew] / 2.0}]
    set new [expr {$edge eq "rise" ? $vdd : 0.0}]
    set old [expr {$vdd - $new}]

    set offset [expr {$kind eq "setup" ? -$margin : $margin}]
    set rise [expr {$first + max($clock_half, $data_half - $offset)}]
    set moves [expr {$rise + $offset}]
    set check [expr {max($rise + $clock_half, $moves + $data_half) + $check_after}]
    set wave [bench::start 0.0]
    bench::edge wave $rise $related_slew $vdd
    set input [bench::start $old]
    bench::edge input $moves $slew $new
    set waves [_start_waves $description {}]
    dict set waves $clock $wave
    dict set waves $enable $input

    set node [bench::node $index $output]
    set begin [expr {$rise - $clock_half}]
    set measures [list [list final "meas tran final find v($node) at=$check"] \
                      [list highest "meas tran highest max v($node) from=$begin to=$check"]]
    foreach name {delay low high} share {0.5 0.2 0.8} {
        lappend measures [_cross $name $node [expr {$share * $vdd}] rise $begin]
    }
    set load [lindex [loads_of $description] 0]
    set values [{*}$sim [_params $index $waves $output $load] [expr {$check + 0.1e-9}] $measures $step]
    set delay [expr {[dict exists $values delay] ? [dict get $values delay] - $rise : ""}]
    return [list [dict get $values final] $delay [_output_ramp $values low high] [dict get $values highest]]
}

# the enable's value that the clock edge must pass on
proc ::dulvar::char::gate_value {kind edge} {
    return [expr {($kind eq "setup") == ($edge eq "rise")}]
}

proc ::dulvar::char::_gate_passes {sim corner index description kind edge related_slew slew ample step margin} {
    lassign [gate_run $sim $corner $index $description $kind $edge $related_slew $slew $margin $step] \
        final delay ramp highest
    set vdd [dict get $corner vdd]
    if {[gate_value $kind $edge]} {
        return [captured $vdd $vdd $final $delay $ample]
    }
    return [held $vdd 0.0 $final $highest]
}

# points of a table in an order where each follows a neighbour
proc ::dulvar::char::table_order {rows columns} {
    set order {}
    for {set row 0} {$row < $rows} {incr row} {
        set across [_range $columns]
        if {$row % 2} { set across [lreverse $across] }
        foreach column $across {
            lappend order [list $row $column]
        }
    }
    return $order
}

# bisection over the full bracket, or from a neighbouring result
proc ::dulvar::char::_search {evaluate bracket near} {
    lassign $bracket failing passing
    if {$near eq ""} {
        return [bisect $evaluate $failing $passing]
    }
    return [bisect_near $evaluate $near $failing $passing]
}

# The delay at ample margin, which the search compares with, and the
# output edge that sets the search's step; a delay of "" is no capture.
proc ::dulvar::char::_ample {run vdd rail what step} {
    lassign [{*}$run $step] final ample ramp
    if {$ample eq "" || ![captured $vdd $rail $final $ample $ample]} {
        error "no capture $what"
    }
    if {$ramp eq ""} {
        error "the output crossed 50% but not 20% and 80% $what"
    }
    return [list $ample $ramp]
}

# setup or hold of one table point, searched from `near` where given, with
# the step set by the output edge `estimate` where known; returns the
# point and the output edge it saw
proc ::dulvar::char::constraint_point {sim corner index description kind edge related_index slew_index {near ""} {estimate ""}} {
    variable related_slews
    variable data_slews
    variable setup_bracket
    variable hold_bracket
    variable ample_beyond
    set related_slew [lindex $related_slews $related_index]
    set slew [lindex $data_slews $slew_index]
    label_slew [format %g/%g [expr {$related_slew * 1e9}] [expr {$slew * 1e9}]]
    set ramps [list [bench::ramp $related_slew] [bench::ramp $slew]]
    if {[dict get $description clock_gate] ne ""} {
        set vdd [dict get $corner vdd]
        set bracket [expr {$kind eq "setup" ? $setup_bracket : $hold_bracket}]
        set ample ""
        set step [step_for $ramps {} search]
        if {[gate_value $kind $edge]} {
            set margin [expr {[lindex $bracket 1] + $ample_beyond}]
            set run [list ::dulvar::char::gate_run $sim $corner $index $description $kind $edge \
                         $related_slew $slew $margin]
            lassign [_stepped [list ::dulvar::char::_ample $run $vdd $vdd \
                                   "at ample $kind margin ($edge, slews $related_slew $slew)"] \
                         $ramps $estimate search] ample estimate step
        }
        set value [_search [list ::dulvar::char::_gate_passes $sim $corner $index $description $kind $edge \
                                $related_slew $slew $ample $step] $bracket $near]
        return [list $value $estimate]
    }
    if {$kind eq "setup"} {
        set vdd [dict get $corner vdd]
        set margin [expr {[lindex $setup_bracket 1] + $ample_beyond}]
        set run [list ::dulvar::char::constraint_run $sim $corner $index $description setup $edge \
                     $related_slew $slew $margin]
        lassign [_stepped [list ::dulvar::char::_ample $run $vdd [expr {$edge eq "rise" ? $vdd : 0.0}] \
                               "at ample setup margin ($edge, slews $related_slew $slew)"] \
                     $ramps $estimate search] ample estimate step
        set value [_search [list ::dulvar::char::_setup_passes $sim $corner $index $description $edge \
                                $related_slew $slew $ample $step] $setup_bracket $near]
        return [list $value $estimate]
    }
    set value [_search [list ::dulvar::char::_hold_passes $sim $corner $index $description $edge \
                            $related_slew $slew [step_for $ramps {} search]] $hold_bracket $near]
    return [list $value $estimate]
}

# a whole setup or hold table; each point after the first starts from the
# result of the point before it
proc ::dulvar::char::job_constraint {sim corner index description kind edge} {
    variable related_slews
    variable data_slews
    set results {}
    set near ""
    set estimate ""
    foreach point [table_order [llength $related_slews] [llength $data_slews]] {
        lassign $point related slew
        if {[catch {constraint_point $sim $corner $index $description $kind $edge $related $slew \
                        $near $estimate} outcome]} {
            error "$kind $edge at slews [lindex $related_slews $related] [lindex $data_slews $slew]: $outcome"
        }
        lassign $outcome near estimate
        lappend results [list $kind $edge $related $slew] $near
    }
    return $results
}

# a high pulse on the enable that writes `value`; returns the final Q and
# the enable-to-Q delay
proc ::dulvar::char::pulse_run {sim corner index description value related_slew width step} {
    variable fast_slew
    variable first
    variable check_after
    set vdd [dict get $corner vdd]
    lassign [_latch_pins $description] enable data output
    set half [expr {[bench::ramp $related_slew] / 2.0}]
    set fast [expr {[bench::ramp $fast_slew] / 2.0}]
    set new [expr {$value ? $vdd : 0.0}]
    set old [expr {$vdd - $new}]

    set gate [bench::start $vdd]
    set input [bench::start $old]
    set time [expr {$first + $half}]
    bench::edge gate $time $related_slew 0.0
    set time [expr {$time + $half + $first + $fast}]
    bench::edge input $time $fast_slew $new
    set opens [expr {$time + $fast + $first + $half}]
    bench::pulse gate $opens $width $related_slew $vdd
    set check [expr {$opens + $width + $half + $check_after}]
    set waves [_start_waves $description {}]
    dict set waves $enable $gate
    dict set waves $data $input

    set node [bench::node $index $output]
    set measures [list [list final "meas tran final find v($node) at=$check"]]
    foreach name {delay low high} share {0.5 0.2 0.8} {
        lappend measures [_cross $name $node [expr {$share * $vdd}] [expr {$value ? "rise" : "fall"}] \
                              [expr {$opens - $half}]]
    }
    set load [lindex [loads_of $description] 0]
    set values [{*}$sim [_params $index $waves $output $load] [expr {$check + 0.1e-9}] $measures $step]
    set delay [expr {[dict exists $values delay] ? [dict get $values delay] - $opens : ""}]
    return [list [dict get $values final] $delay [_output_ramp $values low high]]
}

proc ::dulvar::char::_pulse_passes {sim corner index description value related_slew ample step width} {
    lassign [pulse_run $sim $corner $index $description $value $related_slew $width $step] final delay
    set vdd [dict get $corner vdd]
    return [captured $vdd [expr {$value ? $vdd : 0.0}] $final $delay $ample]
}

# The data edge comes while the latch is opaque, so only the enable's
# ramp and the output edge set the step.
proc ::dulvar::char::pulse_point {sim corner index description value related_index {near ""} {estimate ""}} {
    variable related_slews
    variable pulse_bracket
    variable ample_beyond
    set related_slew [lindex $related_slews $related_index]
    label_slew [format %g [expr {$related_slew * 1e9}]]
    set vdd [dict get $corner vdd]
    set ample_width [expr {[lindex $pulse_bracket 1] + $ample_beyond}]
    set run [list ::dulvar::char::pulse_run $sim $corner $index $description $value $related_slew $ample_width]
    lassign [_stepped [list ::dulvar::char::_ample $run $vdd [expr {$value ? $vdd : 0.0}] \
                           "with an ample pulse (value $value, slew $related_slew)"] \
                 [list [bench::ramp $related_slew]] $estimate search] ample estimate step
    set width [_search [list ::dulvar::char::_pulse_passes $sim $corner $index $description $value \
                            $related_slew $ample $step] $pulse_bracket $near]
    return [list $width $estimate]
}

# the pulse widths that write `value` at every enable slew, each searched
# from the one before
proc ::dulvar::char::job_pulse {sim corner index description value} {
    variable related_slews
    set results {}
    set near ""
    set estimate ""
    foreach related [_range [llength $related_slews]] {
        if {[catch {pulse_point $sim $corner $index $description $value $related $near $estimate} outcome]} {
            error "pulse writing $value at slew [lindex $related_slews $related]: $outcome"
        }
        lassign $outcome near estimate
        lappend results [list pulse $value $related] $near
    }
    return $results
}

# every job of a cell at one corner, the longest first
proc ::dulvar::char::jobs {description} {
    variable slews
    set long {}
    set short {}
    if {[dict get $description physical] ne ""} { return {} }
    foreach constraint [dict get $description constraints] {
        foreach kind {setup hold} {
            foreach edge {rise fall} {
                lappend long [list constraint $kind $edge]
            }
        }
    }
    foreach pulse [dict get $description pulses] {
        foreach value {1 0} {
            lappend long [list pulse $value]
        }
    }
    for {set arc 0} {$arc < [llength [dict get $description arcs]]} {incr arc} {
        set kind [dict get {combinational table rising_edge table three_state_enable enable three_state_disable disable} \
                      [dict get [lindex [dict get $description arcs] $arc] type]]
        for {set slew 0} {$slew < [llength $slews]} {incr slew} {
            lappend short [list $kind $arc $slew]
        }
    }
    foreach pin [three_state_outputs $description] {
        lappend short [list output $pin]
    }
    foreach pin [inputs $description] {
        if {[dict exists $description pins $pin power]} {
            for {set slew 0} {$slew < [llength $slews]} {incr slew} {
                lappend short [list pin $pin $slew]
            }
        } else {
            lappend short [list pin $pin [capacitance_slew]]
        }
    }
    lappend short leakage
    return [concat $long $short]
}

# a job's kind and input slew in ns for the cost profile; a search
# names its slews as it visits each point
proc ::dulvar::char::job_label {job} {
    variable slews
    lassign $job kind first second
    switch -- $kind {
        table - enable - disable - pin {
            return [list $kind [format %g [expr {[lindex $slews $second] * 1e9}]]]
        }
        output { return [list output [format %g [expr {[lindex $slews [capacitance_slew]] * 1e9}]]] }
        constraint { return [list $first -] }
        default { return [list $kind -] }
    }
}

proc ::dulvar::char::run_job {sim corner index description job} {
    set arguments [lassign $job kind]
    return [job_$kind $sim $corner $index $description {*}$arguments]
}
