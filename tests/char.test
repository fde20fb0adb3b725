package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
foreach part {corners spice measure bench cell jobs liberty liberty_read write_pulse} {
    source [file join $root char $part.tcl]
}
source [file join $root char verilog.tcl]
set cases [file join $root tests cases char]

# bisection

proc threshold_at {limit x} {
    expr {$x >= $limit}
}

test char-1 "bisection lands within 1 ps above the threshold" -body {
    set found [::dulvar::char::bisect {threshold_at 0.3737e-9} -1.5e-9 2.5e-9]
    expr {$found >= 0.3737e-9 && $found - 0.3737e-9 <= 1e-12}
} -result 1

test char-2 "a bracket that passes at both ends fails" -body {
    ::dulvar::char::bisect {threshold_at -3e-9} -1.5e-9 2.5e-9
} -returnCodes error -match glob -result {bracket passes at both ends*}

test char-3 "a bracket that fails at both ends fails" -body {
    ::dulvar::char::bisect {threshold_at 3e-9} -1.5e-9 2.5e-9
} -returnCodes error -match glob -result {bracket fails at both ends*}

test char-4 "a reversed bracket fails" -body {
    ::dulvar::char::bisect {threshold_at 0.3e-9} 2.5e-9 -1.5e-9
} -returnCodes error -match glob -result {bracket is reversed*}

test char-5 "a bracket 4.096 ns wide reaches 1 ps in 12 steps" -body {
    set found [::dulvar::char::bisect {threshold_at 1.0001e-9} 0.0 4.096e-9]
    expr {$found - 1.0001e-9 <= 1e-12 && $found >= 1.0001e-9}
} -result 1

test char-6 "a bracket 4.097 ns wide does not reach 1 ps in 12 steps and fails" -body {
    ::dulvar::char::bisect {threshold_at 1.0001e-9} 0.0 4.097e-9
} -returnCodes error -match glob -result {bisection did not reach 1.0 ps in 12 steps*}

# bisection from a neighbouring result

proc counted {limit x} {
    incr ::evaluations
    lappend ::points $x
    expr {$x >= $limit}
}

proc near_search {limit centre {failing -1.5e-9} {passing 2.5e-9}} {
    set ::evaluations 0
    set ::points {}
    set found [::dulvar::char::bisect_near [list counted $limit] $centre $failing $passing]
    list [expr {$found >= $limit && $found - $limit <= 1e-12}] $::evaluations
}

test char-50 "a search 64 ps either side of its neighbour lands within 1 ps in 9 runs" -body {
    near_search 0.3737e-9 0.37e-9
} -result {1 9}

test char-51 "a narrow bracket that fails at both ends is widened upward twice" -body {
    near_search 0.5e-9 0.3e-9
} -result {1 11}

test char-52 "a narrow bracket that passes at both ends is widened downward twice" -body {
    near_search 0.1e-9 0.3e-9
} -result {1 11}

test char-53 "six doublings reach 4.096 ns; a threshold 1 ps beyond never brackets and fails" -body {
    list [near_search 4.095e-9 0.0 -10e-9 10e-9] \
        [catch {near_search 4.097e-9 0.0 -10e-9 10e-9} message] $message
} -result {{1 19} 1 {bracket fails at both ends (2.048e-9, 4.096e-9) after 6 doublings around 0.0}}

test char-54 "the same limit downward" -body {
    list [near_search -4.095e-9 0.0 -10e-9 10e-9] \
        [catch {near_search -4.097e-9 0.0 -10e-9 10e-9}]
} -result {{1 19} 1}

test char-55 "a widened bracket stops at the full bracket, and fails where it still passes there" -body {
    list [near_search 0.001e-9 0.1e-9 0.0 4.0e-9] \
        [catch {near_search 0.0 0.1e-9 0.0 4.0e-9} message] \
        [string match {bracket passes at both ends (0.0, 3.6*e-11) and has reached the full bracket (0.0, 4.0e-9)} $message]
} -result {{1 9} 1 1}

test char-55a "a bracket widened toward either end of the full bracket never runs past it" -body {
    near_search 0.001e-9 0.1e-9 0.0 4.0e-9
    set low [tcl::mathfunc::min {*}$::points]
    near_search 3.999e-9 3.9e-9 0.0 4.0e-9
    list [expr {$low == 0.0}] [expr {[tcl::mathfunc::max {*}$::points] == 4.0e-9}]
} -result {1 1}

test char-56 "a reversed narrow bracket fails" -body {
    ::dulvar::char::bisect_near {apply {{x} {expr {$x < 0.3e-9}}}} 0.3e-9 -1.5e-9 2.5e-9
} -returnCodes error -match glob -result {bracket is reversed*}

test char-57 "every point of a table follows a neighbour, each point once" -body {
    set order [::dulvar::char::table_order 3 3]
    set steps {}
    foreach previous [lrange $order 0 end-1] next [lrange $order 1 end] {
        lappend steps [expr {abs([lindex $previous 0] - [lindex $next 0]) + abs([lindex $previous 1] - [lindex $next 1])}]
    }
    list [llength [lsort -unique $order]] [lsort -unique $steps] [lindex $order 0]
} -result {9 1 {0 0}}

# pass rules

test char-7 "a capture with the delay exactly 10% above ample passes, 0.01 ps more fails" -body {
    list [::dulvar::char::captured 1.8 1.8 1.8 110e-12 100e-12] \
        [::dulvar::char::captured 1.8 1.8 1.8 110.01e-12 100e-12]
} -result {1 0}

test char-8 "a capture 10% of swing from the rail passes, 1 mV further fails" -body {
    list [::dulvar::char::captured 1.8 1.8 1.62 100e-12 100e-12] \
        [::dulvar::char::captured 1.8 1.8 1.619 100e-12 100e-12] \
        [::dulvar::char::captured 1.8 0.0 0.18 100e-12 100e-12] \
        [::dulvar::char::captured 1.8 0.0 0.181 100e-12 100e-12]
} -result {1 0 1 0}

test char-9 "a capture without a Q crossing fails, and one without an ample delay is an error" -body {
    list [::dulvar::char::captured 1.8 1.8 1.8 "" 100e-12] \
        [catch {::dulvar::char::captured 1.8 1.8 1.8 100e-12 ""} message] $message
} -result {0 1 {no delay at ample margin to compare with}}

test char-10 "a hold moved by just under 10% of swing passes, 0.1 mV past it fails" -body {
    list [::dulvar::char::held 1.8 0.0 0.0 0.1799] \
        [::dulvar::char::held 1.8 0.0 0.0 0.1801] \
        [::dulvar::char::held 1.8 1.8 1.8 0.1799] \
        [::dulvar::char::held 1.8 1.8 1.5 0.1]
} -result {1 0 1 0}

test char-11 "the greatest value is picked in either order" -body {
    list [::dulvar::char::greatest {0.25e-9 0.21e-9}] [::dulvar::char::greatest {0.21e-9 0.25e-9}] \
        [catch {::dulvar::char::greatest {}}]
} -result {0.25e-9 0.25e-9 1}

test char-12 "internal energy takes leakage off, and the load's C V^2 only on a charged load" -body {
    list [format %.4g [::dulvar::char::internal_energy 10e-15 1.8 1e-9 10e-9 1e-15 0]] \
        [format %.4g [::dulvar::char::internal_energy 10e-15 1.8 1e-9 10e-9 1e-15 1]]
} -result {1.799e-14 1.475e-14}

# ngspice output

set measures {{delay "meas tran delay when v(n1_y)=0.9 fall=1 td=0" 1} {charge "meas tran charge integ i(vsup1) from=0 to=1n"}}

test char-13 "measured values are read by name" -body {
    ::dulvar::char::spice::parse {
        {delay               =  4.719336e-11 targ=  1.097193e-09 trig=  1.050000e-09}
        {charge              =  -7.85827e-16 from=  0.00000e+00 to=  3.00000e-09}
    } $::measures
} -result {delay 4.719336e-11 charge -7.85827e-16}

test char-14 "a garbled measurement line fails" -body {
    ::dulvar::char::spice::parse {
        {delay               =  4.7x9e-11}
        {charge              =  -7.85827e-16}
    } $::measures
} -returnCodes error -match glob -result {garbled measurement line*}

test char-15 "an optional measure that finds no crossing is left out" -body {
    ::dulvar::char::spice::parse {
        {Error: measure  delay  when : out of interval}
        { meas tran delay when v(n1_y)=0.9 fall=1 td=0 failed!}
        {charge              =  -7.85827e-16}
    } $::measures
} -result {charge -7.85827e-16}

test char-16 "a required measure that finds nothing fails" -body {
    ::dulvar::char::spice::parse {
        {delay               =  4.719336e-11}
        {Error: measure  charge  integ : out of interval}
        { meas tran charge integ i(vsup1) from=0 to=1n failed!}
    } $::measures
} -returnCodes error -result {ngspice gave no value for measure charge}

test char-17 "any other complaint of ngspice fails the run" -body {
    ::dulvar::char::spice::parse {
        {Error: no such vector as v(n9_y).}
        {delay               =  4.719336e-11}
        {charge              =  -7.85827e-16}
    } $::measures
} -returnCodes error -match glob -result {ngspice: Error: no such vector*}

test char-18 "the slow models' Eta0 notice passes, any other warning fails" -body {
    set lines {{Warning: Eta0 = -0.0286127 is negative.} {delay = 1e-11} {charge = 1e-15}}
    list [::dulvar::char::spice::parse $lines $::measures] \
        [catch {::dulvar::char::spice::parse [linsert $lines 0 {Warning: Pd = 0 is less than W.}] $::measures}]
} -result {{delay 1e-11 charge 1e-15} 1}

set small_deck "* resistor bench\nr1 a 0 1k\nv1 a 0 1\n.end\n"

test char-19 "ngspice runs a deck in its own folder and answers a run" -body {
    set id [::dulvar::char::spice::start [makeDirectory spice_run] $::small_deck]
    set values [::dulvar::char::spice::run $id {} 1e-9 1e-10 {{current "meas tran current avg i(v1) from=0 to=1n"}}]
    ::dulvar::char::spice::stop $id
    list [format %.3g [dict get $values current]] \
        [file exists [file join [temporaryDirectory] spice_run .spiceinit]]
} -result {-0.001 1}

test char-20 "a run with a measure of a missing node fails" -body {
    set id [::dulvar::char::spice::start [makeDirectory spice_error] $::small_deck]
    set failed [catch {::dulvar::char::spice::run $id {} 1e-9 1e-10 {{volts "meas tran volts find v(nowhere) at=0.5n"}}} message]
    ::dulvar::char::spice::stop $id
    list $failed $message
} -match glob -result {1 {ngspice: *no such vector*}}

test char-21 "a deck whose netlist is missing fails at load" -body {
    ::dulvar::char::spice::start [makeDirectory spice_missing] "* missing netlist\n.include \"/nonexistent/dulvar_inv_1.spice\"\n.end\n"
} -returnCodes error -match glob -result {*ngspice*}

test char-22 "a missing netlist fails before any run" -body {
    ::dulvar::char::bench::ports /nonexistent/dulvar_inv_1.spice dulvar_inv_1
} -returnCodes error -result {cannot read netlist '/nonexistent/dulvar_inv_1.spice'}

test char-23 "the characteriser stops with an error on a missing netlist" -body {
    set out [makeDirectory char_missing]
    list [catch {exec tclsh [file join $::root char char.tcl] --limits [file join $::root signoff dulvar.limits.toml] \
        --config [file join $::root signoff dulvar.toml] --netlists /nonexistent --lef [file join $::root lef dulvar.lef] --run $out --out $out dulvar_inv_1} message] \
        [string match "*cannot read netlist*" $message]
} -result {1 1}

test char-23a "cell areas are read from the LEF, and a missing LEF fails" -body {
    source [file join $::root char char.tcl]
    set areas [::dulvar::char::areas [file join $::root lef dulvar.lef]]
    list [dict get $areas dulvar_inv_1] [format %.4f [dict get $areas dulvar_latch_1]] \
        [catch {::dulvar::char::areas /nonexistent/dulvar.lef}]
} -result {3.1968 14.3856 1}

test char-23b "a cell without a LEF macro fails" -body {
    set out [makeDirectory char_no_macro]
    set lef [makeFile "MACRO dulvar_inv_1\n  SIZE 0.960 BY 3.330 ;\nEND dulvar_inv_1\n" only_inv.lef $out]
    list [catch {exec tclsh [file join $::root char char.tcl] --limits [file join $::root signoff dulvar.limits.toml] \
        --config [file join $::root signoff dulvar.toml] --netlists /nonexistent --lef $lef \
        --run $out --out $out dulvar_latch_1} message] [string match "*no LEF macro for dulvar_latch_1*" $message]
} -result {1 1}

# corners

test char-24 "the corners of the limits file are read" -body {
    ::dulvar::char::corners [file join $root signoff dulvar.limits.toml]
} -result {{name tt_025C_1v80 process tt vdd 1.80 temp 25} {name ss_100C_1v60 process ss vdd 1.60 temp 100} {name ss_n40C_1v60 process ss vdd 1.60 temp -40}}

test char-25 "a garbled vdd fails" -body {
    ::dulvar::char::corners [file join $cases garbled_corner.toml]
} -returnCodes error -match glob -result {*vdd is neither a string nor a number*}

test char-26 "a corner without vdd fails" -body {
    ::dulvar::char::corners [file join $cases no_vdd.toml]
} -returnCodes error -match glob -result {*corner without vdd}

test char-27 "an unknown process fails" -body {
    ::dulvar::char::corners [file join $cases unknown_process.toml]
} -returnCodes error -match glob -result {*unknown process 'nokit'}

test char-28 "a file without corners, an unreadable line and a missing file fail" -body {
    lmap name {no_corner.toml unreadable_line.toml missing.toml} {
        catch {::dulvar::char::corners [file join $::cases $name]}
    }
} -result {1 1 1}

test char-28a "the simulator options of the sign-off configuration are read" -body {
    list [::dulvar::char::spice_options [file join $root signoff dulvar.toml]] \
        [::dulvar::char::spice_options [file join $cases no_corner.toml]]
} -result {gmin=1e-15 {}}

test char-28b "unquoted simulator options and a missing configuration fail" -body {
    lmap name {unquoted_options.toml missing.toml} {
        catch {::dulvar::char::spice_options [file join $::cases $name]}
    }
} -result {1 1}

# cell descriptions

test char-29 "the cells' descriptions are read" -body {
    lmap name {dulvar_inv_1 dulvar_latch_1 dulvar_tap_1 dulvar_fill_1} {
        set description [::dulvar::char::describe [file join $::root cells $name $name.arcs.tcl] $name]
        list [::dulvar::char::inputs $description] [llength [dict get $description arcs]] [dict get $description physical]
    }
} -result {{A 1 {}} {{D GATE} 2 {}} {{} 0 welltap} {{} 0 fill}}

test char-30 "a description with a foreign command, a wrong arc, an idle input, pins on a physical cell or no sense fails" -body {
    lmap name {unknown_command arc_to_input unused_input physical_pins no_sense missing} {
        catch {::dulvar::char::describe [file join $::cases $name.arcs.tcl] dulvar_inv_1}
    }
} -result {1 1 1 1 1 1}

test char-31 "a latch has six leakage states, an inverter two" -body {
    list [lmap state [::dulvar::char::leakage_states \
            [::dulvar::char::describe [file join $root cells dulvar_latch_1 dulvar_latch_1.arcs.tcl] dulvar_latch_1]] {
        ::dulvar::char::when_text $state
    }] [llength [::dulvar::char::leakage_states \
        [::dulvar::char::describe [file join $root cells dulvar_inv_1 dulvar_inv_1.arcs.tcl] dulvar_inv_1]]]
} -result {{!D&!GATE&Q !D&!GATE&!Q !D&GATE&!Q D&!GATE&Q D&!GATE&!Q D&GATE&Q} 2}

# stimulus

test char-32 "a ramp's 50% crossing is at its time, and its 20% to 80% time is the slew" -body {
    set wave [::dulvar::char::bench::start 0.0]
    ::dulvar::char::bench::edge wave 1e-9 0.6e-9 1.8
    lassign [lindex $wave 1] start
    lassign [lindex $wave 2] end
    list [format %.3g [expr {($start + $end) / 2}]] [format %.3g [expr {0.6 * ($end - $start)}]]
} -result {1e-09 6e-10}

test char-33 "an edge that starts before the wave's last point fails" -body {
    set wave [::dulvar::char::bench::start 0.0]
    ::dulvar::char::bench::edge wave 1e-9 0.06e-9 1.8
    ::dulvar::char::bench::edge wave 1.05e-9 0.06e-9 0.0
} -returnCodes error -match glob -result {an edge at 1.05 ns starts before*}

test char-34 "a pulse shorter than its ramp keeps its 50% crossings" -body {
    set wave [::dulvar::char::bench::start 0.0]
    ::dulvar::char::bench::pulse wave 2e-9 0.1e-9 0.6e-9 1.8
    lassign $wave origin rise peak fall
    # crossings of 0.9 V on each side of the peak
    set up [expr {[lindex $rise 0] + (0.9 - [lindex $rise 1]) / ([lindex $peak 1] - [lindex $rise 1]) * ([lindex $peak 0] - [lindex $rise 0])}]
    set down [expr {[lindex $peak 0] + ([lindex $peak 1] - 0.9) / ([lindex $peak 1] - [lindex $fall 1]) * ([lindex $fall 0] - [lindex $peak 0])}]
    list [format %.4g $up] [format %.4g [expr {$down - $up}]]
} -result {2e-09 1e-10}

test char-35 "a wave of more points than the bench takes fails" -body {
    set wave [::dulvar::char::bench::start 0.0]
    for {set k 1} {$k <= 8} {incr k} {
        ::dulvar::char::bench::edge wave [expr {$k * 1e-9}] 0.01e-9 [expr {$k % 2 ? 1.8 : 0.0}]
    }
    ::dulvar::char::bench::wave_params c1_a $wave
} -returnCodes error -result {c1_a: 17 points, the bench takes 16}

# jobs on a model latch: Q takes the new value when D moves at least 0.34 ns
# before GATE falls, 10% late at exactly 0.34 ns, and loses a stored value
# when the late D edge comes earlier than 0.2 ns before GATE falls

proc crossing {params prefix} {
    set start [dict get $params ${prefix}_t1]
    set end [dict get $params ${prefix}_t2]
    return [expr {($start + $end) / 2.0}]
}

proc model_latch {setup_limit hold_limit params stop measures {limit ""}} {
    set closes [crossing $params c1_gate]
    set moves [crossing $params c1_d]
    set rising [expr {[dict get $params c1_d_v2] > 0}]
    set new [dict get $params c1_d_v2]
    set old [dict get $params c1_d_v0]
    set names [lmap measure $measures {lindex $measure 0}]
    if {"delay" in $names} {
        set margin [expr {$closes - $moves}]
        if {$margin < $setup_limit - 0.05e-9} {
            return [dict create final $old]
        }
        set delay [expr {100e-12 + max(0.0, $setup_limit + 0.01e-9 - $margin)}]
        return [dict create final $new delay [expr {$moves + $delay}]]
    }
    set early [expr {$closes - $moves > -$hold_limit}]
    set deviation [expr {$early ? 1.8 : 0.0}]
    set final [expr {$early ? $new : $old}]
    return [dict create final $final highest [expr {$old > 0 ? 1.8 : $deviation}] \
        lowest [expr {$old > 0 ? 1.8 - $deviation : 0.0}]]
}

set corner {name tt_025C_1v80 process tt vdd 1.8 temp 25}
set latch [::dulvar::char::describe [file join $root cells dulvar_latch_1 dulvar_latch_1.arcs.tcl] dulvar_latch_1]

test char-36 "setup by bisection on a model latch, both data edges" -body {
    lmap edge {rise fall} {
        set value [::dulvar::char::constraint_point {model_latch 0.34e-9 -0.2e-9} $::corner 1 $::latch setup $edge 0 0]
        expr {$value >= 0.34e-9 - 1e-12 && $value <= 0.34e-9 + 1e-12}
    }
} -result {1 1}

test char-37 "hold by bisection on a model latch, both data edges" -body {
    lmap edge {rise fall} {
        set value [::dulvar::char::constraint_point {model_latch 0.34e-9 -0.2e-9} $::corner 1 $::latch hold $edge 1 2]
        expr {abs($value - -0.2e-9) <= 1e-12}
    }
} -result {1 1}

test char-38 "setup of a model latch that never captures fails at ample margin" -body {
    ::dulvar::char::constraint_point {model_latch 9e-9 -0.2e-9} $::corner 1 $::latch setup rise 0 0
} -returnCodes error -match glob -result {*no capture at ample setup margin*}

test char-39 "hold of a model latch that holds even 2 ns early fails as a non-bracketing start" -body {
    ::dulvar::char::constraint_point {model_latch 0.34e-9 -3e-9} $::corner 1 $::latch hold rise 0 0
} -returnCodes error -match glob -result {bracket passes at both ends*}

proc counted_latch {args} {
    incr ::evaluations
    model_latch {*}$args
}

test char-58 "a whole setup table: every point within 1 ps, the first at 15 runs and each other at 10" -body {
    set ::evaluations 0
    set table [::dulvar::char::job_constraint {counted_latch 0.34e-9 -0.2e-9} $::corner 1 $::latch setup fall]
    set close [lsort -unique [lmap {key value} $table {expr {abs($value - 0.34e-9) <= 1e-12}}]]
    list [llength $table] $close $::evaluations
} -result {18 1 95}

test char-59 "a table point that cannot be bracketed names its point" -body {
    ::dulvar::char::job_constraint {model_latch 0.34e-9 -3e-9} $::corner 1 $::latch hold rise
} -returnCodes error -result {hold rise at slews 0.01e-9 0.01e-9: bracket passes at both ends (-2.0e-9, 2.0e-9)}

# a model latch written by a high GATE pulse at least `limit` wide, 50% to 50%
proc half_crossings {params prefix} {
    set times {}
    set previous [list 0.0 [dict get $params ${prefix}_v0]]
    for {set k 1} {[dict exists $params ${prefix}_t$k]} {incr k} {
        set point [list [dict get $params ${prefix}_t$k] [dict get $params ${prefix}_v$k]]
        lassign $previous t0 v0
        lassign $point t1 v1
        if {($v0 - 0.9) * ($v1 - 0.9) < 0} {
            lappend times [expr {$t0 + ($t1 - $t0) * (0.9 - $v0) / ($v1 - $v0)}]
        }
        set previous $point
    }
    return $times
}

proc model_pulse {limit params stop measures {limit_step ""}} {
    incr ::evaluations
    lassign [half_crossings $params c1_gate] closes rises falls
    set new [dict get $params c1_d_v2]
    if {$falls eq "" || $falls - $rises < $limit} {
        return [dict create final [expr {1.8 - $new}]]
    }
    return [dict create final $new delay [expr {$rises + 100e-12}]]
}

test char-60 "pulse widths at every GATE slew, each from the one before" -body {
    set ::evaluations 0
    set widths [::dulvar::char::job_pulse {model_pulse 0.25e-9} $::corner 1 $::latch 0]
    list [lmap {key value} $widths {list $key [expr {$value >= 0.25e-9 && $value - 0.25e-9 <= 1e-12}]}] $::evaluations
} -result {{{{pulse 0 0} 1} {{pulse 0 1} 1} {{pulse 0 2} 1}} 35}

proc leaky {early late params stop measures {limit ""}} {
    set values [dict create]
    foreach measure $measures {
        set name [lindex $measure 0]
        dict set values $name [expr {[string match early_vsup* $name] ? -$early : ([string match late_vsup* $name] ? -$late : 0.0)}]
    }
    return $values
}

set inverter [::dulvar::char::describe [file join $root cells dulvar_inv_1 dulvar_inv_1.arcs.tcl] dulvar_inv_1]

test char-40 "leakage whose last windows differ by 1.9% is taken, by 2.1% fails" -body {
    list [lindex [::dulvar::char::job_leakage {leaky 1.019e-10 1e-10} $::corner 1 $::inverter] 1] \
        [catch {::dulvar::char::job_leakage {leaky 1.021e-10 1e-10} $::corner 1 $::inverter} message] \
        [string match "*leakage has not settled*" $message]
} -result {1.8e-10 1 1}

proc early_output {params stop measures {limit ""}} {
    set values [dict create]
    foreach measure $measures {
        dict set values [lindex $measure 0] 0.1e-9
    }
    return $values
}

test char-41 "an output that crosses 50% before its input fails" -body {
    ::dulvar::char::job_table early_output $::corner 1 $::inverter 0 0
} -returnCodes error -match glob -result {*crossed 50% before the input}

# Liberty

proc filled_results {description} {
    set results [dict create]
    foreach task [::dulvar::char::jobs $description] {
        switch -- [lindex $task 0] {
            table {
                foreach quantity {cell_rise cell_fall rise_transition fall_transition rise_power fall_power} {
                    for {set row 0} {$row < 5} {incr row} {
                        for {set column 0} {$column < 5} {incr column} {
                            dict set results [list arc [lindex $task 1] $quantity $row $column] 1e-10
                        }
                    }
                }
            }
            pin {
                lassign $task kind pin slew
                foreach quantity {rise_capacitance fall_capacitance} {
                    dict set results [list pin $pin $quantity] 1e-15
                }
                foreach quantity {rise_power fall_power} {
                    dict set results [list pin $pin $quantity $slew] 1e-15
                }
            }
            constraint {
                set count [llength $::dulvar::char::constraint_slews]
                foreach point [::dulvar::char::table_order $count $count] {
                    dict set results [list {*}[lrange $task 1 end] {*}$point] 1e-10
                }
            }
            pulse {
                foreach related [::dulvar::char::_range [llength $::dulvar::char::constraint_slews]] {
                    dict set results [list {*}$task $related] 1e-10
                }
            }
            leakage {
                foreach state [::dulvar::char::leakage_states $description] {
                    dict set results [list leakage [::dulvar::char::when_text $state]] 1e-9
                }
            }
        }
    }
    return $results
}

proc pulse_row {results} {
    set text [join [::dulvar::char::liberty::cell $::latch 14.3856 $results] \n]
    regexp {min_pulse_width;\s*rise_constraint \("pulse_template"\) \{\s*index_1 \("[^"]*"\);\s*values \("([^"]*)"\)} $text -> row
    return $row
}

test char-42 "the pulse width is the greater of writing 1 and writing 0, in either order" -body {
    set filled [filled_results $::latch]
    dict set filled {pulse 1 0} 0.25e-9
    dict set filled {pulse 0 0} 0.21e-9
    set first [pulse_row $filled]
    dict set filled {pulse 1 0} 0.21e-9
    dict set filled {pulse 0 0} 0.25e-9
    list $first [pulse_row $filled]
} -result {{0.2500000, 0.1000000, 0.1000000} {0.2500000, 0.1000000, 0.1000000}}

test char-43 "a missing table entry fails the Liberty" -body {
    set filled [dict remove [filled_results $::latch] {arc 1 cell_fall 2 3}]
    ::dulvar::char::liberty::cell $::latch 14.3856 $filled
} -returnCodes error -result {no result for arc 1 cell_fall 2 3}

test char-44 "a Liberty written here reads back" -body {
    set path [file join [makeDirectory liberty] small.lib]
    ::dulvar::char::liberty::write $path $::corner [list [list $::inverter 3.1968 [filled_results $::inverter]]]
    set library [::dulvar::liberty::read $path]
    set cell [::dulvar::liberty::group $library cell dulvar_inv_1]
    list [::dulvar::liberty::attribute $cell area] \
        [::dulvar::liberty::attribute [::dulvar::liberty::group $cell pin Y] function]
} -result {3.1968 !A}

test char-45 "a garbled, unterminated or unbalanced Liberty file and a missing one fail" -body {
    lmap name {garbled.lib unterminated.lib extra_brace.lib missing.lib} {
        catch {::dulvar::liberty::read [file join $::cases $name]}
    }
} -result {1 1 1 1}

# Verilog

test char-46 "specify delays are the tables' middle entries" -body {
    set cell [::dulvar::liberty::group [::dulvar::liberty::read [file join $cases small.lib]] cell dulvar_inv_1]
    ::dulvar::verilog::specify $cell
} -result {{        (A => Y) = (0.500, 1.500);}}

test char-47 "a body without endmodule fails" -body {
    ::dulvar::verilog::write [file join $cases small.lib] [file join [makeDirectory verilog] out.v] \
        [file join $cases broken] dulvar_inv_1
} -returnCodes error -match glob -result {*does not end with endmodule}

test char-48 "the body and its specify block make one module" -body {
    set out [file join [makeDirectory verilog_body] out.v]
    ::dulvar::verilog::write [file join $cases small.lib] $out [file join $root cells] dulvar_inv_1
    set handle [open $out]
    set text [read $handle]
    close $handle
    list [regexp -all {endmodule} $text] [regexp {assign Y = ~A;\n\n    specify\n        \(A => Y\) = \(0.500, 1.500\);\n    endspecify\nendmodule} $text]
} -result {1 1}

test char-48a "a cell missing from the Liberty fails the Verilog" -body {
    ::dulvar::verilog::write [file join $cases small.lib] [file join [makeDirectory verilog_missing] out.v] \
        [file join $root cells] dulvar_latch_1
} -returnCodes error -match glob -result {*has 0 cell groups named 'dulvar_latch_1'}

# the latch write bench

test char-49 "the write bench pulses GATE for the greater slow minimum pulse width, at its slew" -body {
    set libraries [::dulvar::char::slow_libraries [file join $root signoff dulvar.limits.toml] [file join $root lib]]
    lassign [::dulvar::char::greatest_pulse $libraries dulvar_latch_1 GATE] width slew
    set handle [open [file join $root benches latch_write.sp]]
    set deck [read $handle]
    close $handle
    regexp {\.param write_pulse = ([0-9.]+)n} $deck -> pulse
    regexp {\.param ramp = '([0-9.]+)n / 0.6'} $deck -> ramp
    list [lmap path $libraries {file tail $path}] [expr {$pulse == $width}] [expr {$ramp == $slew}]
} -result {{dulvar_ss_100C_1v60.lib dulvar_ss_n40C_1v60.lib} 1 1}

test char-61 "the write pulse is the greater of two slow libraries, in either order" -body {
    set hot [file join $cases pulse_hot.lib]
    set cold [file join $cases pulse_cold.lib]
    list [::dulvar::char::greatest_pulse [list $hot $cold] dulvar_latch_1 GATE] \
        [::dulvar::char::greatest_pulse [list $cold $hot] dulvar_latch_1 GATE]
} -match glob -result {{0.2998047 0.01 */pulse_cold.lib} {0.2998047 0.01 */pulse_cold.lib}}

test char-62 "a missing, garbled or incomplete slow library fails the write pulse" -body {
    set hot [file join $cases pulse_hot.lib]
    lmap other {missing.lib garbled.lib pulse_none.lib pulse_short.lib small.lib} {
        list [catch {::dulvar::char::greatest_pulse [list $hot [file join $cases $other]] dulvar_latch_1 GATE} message] \
            [string map [list $cases/ ""] $message]
    }
} -result {{1 {cannot read Liberty file 'missing.lib'}} {1 {garbled.lib:3: expected ';', found 'cell'}} {1 {pulse_none.lib: dulvar_latch_1 pin GATE: 0 min_pulse_width timing groups from GATE}} {1 {pulse_short.lib: dulvar_latch_1 pin GATE has 2 pulse widths for 3 slews}} {1 {library (small) has 0 cell groups named 'dulvar_latch_1'}}}

test char-63 "the write pulse needs a library, and a limits file with a slow corner" -body {
    list [catch {::dulvar::char::greatest_pulse {} dulvar_latch_1 GATE} message] $message \
        [catch {::dulvar::char::slow_libraries [file join $cases typical_only.toml] lib} message] \
        [file tail $message]
} -result {1 {no Liberty file to take the pulse width from} 1 {typical_only.toml: no slow corner}}

cleanupTests
