package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
foreach part {corners spice measure bench cell jobs liberty liberty_read write_pulse} {
    source [file join $root char $part.tcl]
}
source [file join $root char char.tcl]
source [file join $root char verilog.tcl]
source [file join $root char compare.tcl]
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

test char-68 "a hold whose Q ends 170 mV from its rail passes, 190 mV fails" -body {
    list [::dulvar::char::held 1.8 0.0 0.17 0.0] [::dulvar::char::held 1.8 0.0 0.19 0.0] \
        [::dulvar::char::held 1.8 1.8 1.63 0.0] [::dulvar::char::held 1.8 1.8 1.61 0.0]
} -result {1 0 1 0}

# limits computed as the pass rules compute them, so that a case sits on
# the limit exactly; the step either side is one part in 10^9
set share $::dulvar::char::swing_share
set delay_limit [expr {(1 + $::dulvar::char::delay_share) * 100e-12}]

test char-69 "a hold on its limits: Q moved by exactly 10% fails, ending exactly 10% off passes" -body {
    set moved [expr {$::share * 1.8}]
    list [::dulvar::char::held 1.8 0.0 0.0 $moved] [::dulvar::char::held 1.8 0.0 0.0 [expr {$moved * (1 - 1e-9)}]] \
        [::dulvar::char::held 1.8 0.0 $moved 0.0] [::dulvar::char::held 1.8 0.0 [expr {$moved * (1 + 1e-9)}] 0.0]
} -result {0 1 1 0}

test char-70 "a capture on its limits: exactly 10% late passes, exactly 10% of swing off passes, a step past either fails" -body {
    set off [expr {$::share * 1.8}]
    list [::dulvar::char::captured 1.8 1.8 1.8 $::delay_limit 100e-12] \
        [::dulvar::char::captured 1.8 1.8 1.8 [expr {$::delay_limit * (1 + 1e-9)}] 100e-12] \
        [::dulvar::char::captured 1.8 0.0 $off 100e-12 100e-12] \
        [::dulvar::char::captured 1.8 0.0 [expr {$off * (1 + 1e-9)}] 100e-12 100e-12]
} -result {1 0 1 0}

test char-71 "a bracket that halves onto the resolution stops there" -body {
    set resolution [expr {$::dulvar::char::bisect_resolution * (1 + 1e-9)}]
    set ::evaluations 0
    set ::points {}
    set found [::dulvar::char::bisect [list counted [expr {0.3 * $resolution}]] 0.0 [expr {2 * $resolution}]]
    list [expr {$found == $resolution}] $::evaluations
} -result {1 3}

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

test char-23c "an unknown option and a finer step that is not a whole number from 1 fail" -body {
    set out [makeDirectory char_options]
    set common [list --limits [file join $::root signoff dulvar.limits.toml] --config [file join $::root signoff dulvar.toml] \
        --netlists /nonexistent --lef [file join $::root lef dulvar.lef] --run $out --out $out]
    list [catch {exec tclsh [file join $::root char char.tcl] {*}$common --finr 10 dulvar_inv_1} message] \
        [string match "*unknown option --finr*" $message] \
        [catch {exec tclsh [file join $::root char char.tcl] {*}$common --finer 0 dulvar_inv_1} message] \
        [string match "*--finer must be a whole number from 1: '0'*" $message]
} -result {1 1 1 1}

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
        return [dict create final $new delay [expr {$moves + $delay}] \
            low [expr {$moves + $delay - 10e-12}] high [expr {$moves + $delay + 10e-12}]]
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
        lassign [::dulvar::char::constraint_point {model_latch 0.34e-9 -0.2e-9} $::corner 1 $::latch setup $edge 0 0] value
        expr {$value >= 0.34e-9 - 1e-12 && $value <= 0.34e-9 + 1e-12}
    }
} -result {1 1}

test char-37 "hold by bisection on a model latch, both data edges" -body {
    lmap edge {rise fall} {
        lassign [::dulvar::char::constraint_point {model_latch 0.34e-9 -0.2e-9} $::corner 1 $::latch hold $edge 1 2] value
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
    return [dict create final $new delay [expr {$rises + 100e-12}] \
        low [expr {$rises + 90e-12}] high [expr {$rises + 110e-12}]]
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

# an output that crosses 50% `offset` after its event's window opens, in
# the direction given for the event, with a whole ramp given as an
# expression of STEP; the steps of every run are kept
proc model_output {offsets ramp directions params stop measures step} {
    lappend ::steps $step
    set ramp [expr [string map [list STEP $step] $ramp]]
    set values [dict create]
    foreach measure $measures {
        lassign $measure name command
        if {![regexp {^(first|second)_(mid|low|high)$} $name -> tag level]} {
            dict set values $name 0.0
            continue
        }
        regexp {(rise|fall)=1 td=(\S+)} $command -> direction from
        if {$direction ne [dict get $directions $tag] || ![dict exists $offsets $tag]} continue
        set sign [expr {($level eq "high") == ($direction eq "rise") ? 1 : -1}]
        set shift [expr {$level eq "mid" ? 0.0 : $sign * 0.3 * $ramp}]
        dict set values $name [expr {$from + [dict get $offsets $tag] + $shift}]
    }
    return $values
}

proc ps {values} {
    lmap value $values {format %.4g [expr {$value * 1e12}]}
}

proc table_entries {table quantity} {
    set found {}
    foreach {key value} $table {
        if {[lindex $key 2] eq $quantity} { lappend found $value }
    }
    return [ps $found]
}

# the inverter's input ramp at 1.5 ns takes 2.5 ns, half of it 1.25 ns
set inverted {first fall second rise}
set slow_half 1.25e-9

test char-41 "an output that crosses 50% before its input is written with its negative delay" -body {
    set ::steps {}
    set offsets [dict create first [expr {$::slow_half - 54e-12}] second [expr {$::slow_half + 30e-12}]]
    set table [::dulvar::char::job_table [list model_output $offsets 20e-12 $::inverted] $::corner 1 $::inverter 0 4]
    list [table_entries $table cell_fall] [table_entries $table cell_rise] [table_entries $table fall_transition]
} -result {{-54 -54 -54 -54 -54} {30 30 30 30 30} {12 12 12 12 12}}

test char-41a "an output that never crosses 50%, or crosses after its window, fails" -body {
    set late [expr {[::dulvar::char::_gap 1.5e-9 0.0005e-12 1] + 1e-12}]
    list [catch {::dulvar::char::job_table [list model_output {first 1e-9} 20e-12 $::inverted] $::corner 1 $::inverter 0 4} message] \
        $message \
        [catch {::dulvar::char::job_table [list model_output [list first 1e-9 second $late] 20e-12 $::inverted] \
                    $::corner 1 $::inverter 0 4} message] \
        [string match "dulvar_inv_1 A to Y: the output's rise crossed 50% at * ns, outside its window from * to * ns" $message]
} -result {1 {dulvar_inv_1 A to Y: the output did not rise through 20% between 6.025 and 11.55 ns} 1 1}

test char-64 "the step is the least share of an input or output edge, in either order, and never above its bound" -body {
    list [ps [::dulvar::char::step_for {16.7e-12 40e-12} {} 10e-12]] [ps [::dulvar::char::step_for {40e-12 16.7e-12} {} 10e-12]] \
        [ps [::dulvar::char::step_for {} {30e-12 20e-12} 10e-12]] [ps [::dulvar::char::step_for {} {20e-12 30e-12} 10e-12]] \
        [ps [::dulvar::char::step_for {16.7e-12} {40e-12} 10e-12]] [ps [::dulvar::char::step_for {40e-12} {16.7e-12} 10e-12]] \
        [ps [::dulvar::char::step_for {2.5e-9} {""} 2.5e-12]] [ps [::dulvar::char::step_for {2.5e-9} {24.9e-12} 2.5e-12]] \
        [ps [::dulvar::char::step_for {2.5e-9} {25.1e-12} 2.5e-12]]
} -result {3.34 3.34 2 2 3.34 1.67 2.5 2.49 2.5}

test char-64a "a step from no edge, or from an edge of no length, fails" -body {
    lmap {inputs outputs} {{} {} {} {""} {0.0} {1e-9} {1e-9} {-1e-12}} {
        list [catch {::dulvar::char::step_for $inputs $outputs 10e-12} message] $message
    }
} -result {{1 {no edge to set the step from}} {1 {no edge to set the step from}} {1 {an edge of 0.0 s sets no step}} {1 {an edge of -1e-12 s sets no step}}}

test char-65 "a point whose output is faster than its step allowed runs again, and the row goes on from it" -body {
    set ::steps {}
    set offsets [dict create first $::slow_half second $::slow_half]
    ::dulvar::char::job_table [list model_output $offsets 16e-12 $::inverted] $::corner 1 $::inverter 0 4
    ps $::steps
} -result {2.5 1.6 1.6 1.6 1.6 1.6}

test char-65a "a step a quarter above the output's share is kept, and one just past it is run again" -body {
    set ::steps {}
    set offsets [dict create first $::slow_half second $::slow_half]
    ::dulvar::char::job_table [list model_output $offsets 20.1e-12 $::inverted] $::corner 1 $::inverter 0 4
    set first [ps $::steps]
    set ::steps {}
    ::dulvar::char::job_table [list model_output $offsets 19.9e-12 $::inverted] $::corner 1 $::inverter 0 4
    list $first [ps $::steps]
} -result {{2.5 2.01 2.01 2.01 2.01} {2.5 1.99 1.99 1.99 1.99 1.99}}

test char-65b "an output edge that keeps pace with the step fails after three runs" -body {
    set ::steps {}
    set offsets [dict create first $::slow_half second $::slow_half]
    list [catch {::dulvar::char::job_table [list model_output $offsets "2 * STEP" $::inverted] $::corner 1 $::inverter 0 4} message] \
        $message [ps $::steps]
} -result {1 {dulvar_inv_1 A to Y: the output edge still needs a finer step after 3 runs (0.1 ps, then 0.02 ps)} {2.5 0.5 0.1}}

set inverted_latch [::dulvar::char::describe [file join $cases kit sky130_fd_sc_hd__dlxbp_1 sky130_fd_sc_hd__dlxbp_1.arcs.tcl] sky130_fd_sc_hd__dlxbp_1]

test char-66 "an edge arc to an inverted output measures its fall, then its rise" -body {
    set ::steps {}
    set offsets [dict create first 108.33e-12 second 158.33e-12]
    set table [::dulvar::char::job_table [list model_output $offsets 20e-12 $::inverted] $::corner 1 $::inverted_latch 3 0]
    list [table_entries $table cell_fall] [table_entries $table cell_rise]
} -result {{100 100 100 100 100} {150 150 150 150 150}}

test char-66a "an edge arc to a true output still measures its rise, then its fall" -body {
    set offsets [dict create first 108.33e-12 second 158.33e-12]
    set table [::dulvar::char::job_table [list model_output $offsets 20e-12 {first rise second fall}] \
                   $::corner 1 $::inverted_latch 2 0]
    list [table_entries $table cell_rise] [table_entries $table cell_fall]
} -result {{100 100 100 100 100} {150 150 150 150 150}}

test char-66b "a latch with no true output, an edge arc to a logic output and an edge arc given a sense fail" -body {
    lmap name {no_true_output edge_to_logic edge_with_sense} {
        catch {::dulvar::char::describe [file join $::cases $name.arcs.tcl] $name} message
        string map [list $::cases/ ""] $message
    }
} -result {{no_true_output.arcs.tcl: a latch needs an output whose function is IQ} {edge_to_logic.arcs.tcl: edge arc to Y: its function must be IQ or IQ_N} {edge_with_sense.arcs.tcl: arc GATE to Q: an edge arc is non_unate, and its output edges follow the output's function}}

test char-67 "body ports tie to their cell's rails on the bench" -body {
    lassign [::dulvar::char::bench::deck $::corner models.lib "" \
        [list [dict create index 3 name body_inv netlist [file join $::cases body_ports.spice] inputs A outputs Y]]] deck
    lsearch -inline -all -regexp [split $deck \n] {^x3 }
} -result {{x3 n3_a 0 0 vpwr3 vpwr3 n3_y body_inv}}

test char-67a "a port that is neither a supply, a body port nor a pin still fails" -body {
    ::dulvar::char::bench::deck $::corner models.lib "" \
        [list [dict create index 3 name body_inv netlist [file join $::cases body_ports.spice] inputs {} outputs Y]]
} -returnCodes error -result {body_inv: port A is neither a supply nor a described pin}

# kit cells in ngspice: the kit's inv_4 with a slow input, and the edge
# arc to the kit's dlxbp_1 inverted output, both with body ports

test char-75 "the kit's inv_4 falls with a negative delay, and dlxbp_1's Q_N follows GATE inverted" -body {
    set netlist [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
    set models [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    set kit [file join $::cases kit]
    set kit_cells {}
    foreach index {1 2} name {sky130_fd_sc_hd__inv_4 sky130_fd_sc_hd__dlxbp_1} {
        set description [::dulvar::char::describe [file join $kit $name $name.arcs.tcl] $name]
        dict set kit_descriptions $index $description
        lappend kit_cells [dict create index $index name $name netlist $netlist \
            inputs [::dulvar::char::inputs $description] outputs [::dulvar::char::outputs $description]]
    }
    set kit_corner [::dulvar::char::corner [::dulvar::char::corners [file join $::root signoff dulvar.limits.toml]] tt_025C_1v80]
    lassign [::dulvar::char::bench::deck $kit_corner $models \
        [::dulvar::char::spice_options [file join $::root signoff dulvar.toml]] $kit_cells] deck idle
    set id [::dulvar::char::spice::start [makeDirectory kit_run] $deck]
    ::dulvar::char::spice::assume $id $idle
    set sim [list ::dulvar::char::_simulate $id $idle]
    set inverter_row [::dulvar::char::job_table $sim $kit_corner 1 [dict get $kit_descriptions 1] 0 4]
    set latch_row [::dulvar::char::job_table $sim $kit_corner 2 [dict get $kit_descriptions 2] 3 0]
    ::dulvar::char::spice::stop $id
    set fall [dict get $inverter_row {arc 0 cell_fall 4 0}]
    set rise [dict get $inverter_row {arc 0 cell_rise 4 0}]
    set positive [lsort -unique [lmap {key value} $latch_row {
        if {![string match cell_* [lindex $key 2]]} continue
        expr {$value > 0 && $value < 2e-9}
    }]]
    list [expr {$fall < 0}] [expr {$rise > 0}] $positive
} -result {1 1 1}

# input power runs

proc model_pin {params stop measures step} {
    set ::pin_params $params
    set values [dict create]
    foreach measure $measures {
        set name [lindex $measure 0]
        dict set values $name [expr {[string match *_input $name] ? -1.8e-15 : 0.0}]
    }
    return $values
}

test char-72 "D toggles after GATE has closed the latch, and GATE toggles with D low" -body {
    set data [::dulvar::char::job_pin model_pin $::corner 1 $::latch D 2]
    set gate_edges [half_crossings $::pin_params c1_gate]
    set data_edges [half_crossings $::pin_params c1_d]
    set first [list [dict get $::pin_params c1_gate_v0] [llength $gate_edges] [llength $data_edges] \
        [expr {[lindex $gate_edges 0] < [lindex $data_edges 0]}]]
    ::dulvar::char::job_pin model_pin $::corner 1 $::latch GATE 2
    list $first [dict get $::pin_params c1_gate_v0] [llength [half_crossings $::pin_params c1_gate]] \
        [dict get $::pin_params c1_d_v0] [llength [half_crossings $::pin_params c1_d]] \
        [format %.3g [dict get $data {pin D rise_capacitance}]]
} -result {{1.8 1 2 1} 1.8 2 0.0 0 1e-15}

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

proc written_cell {results} {
    set path [file join [makeDirectory liberty_latch] latch.lib]
    ::dulvar::char::liberty::write $path $::corner [list [list $::latch 14.3856 $results]]
    return [::dulvar::liberty::group [::dulvar::liberty::read $path] cell dulvar_latch_1]
}

test char-73 "each leakage state is written with its own condition and value, and the cell's leakage is their mean" -body {
    set filled [filled_results $::latch]
    set number 0
    foreach state [::dulvar::char::leakage_states $::latch] {
        dict set filled [list leakage [::dulvar::char::when_text $state]] [expr {[incr number] * 1e-9}]
    }
    set cell [written_cell $filled]
    list [::dulvar::liberty::attribute $cell cell_leakage_power] \
        [lmap group [::dulvar::liberty::groups $cell leakage_power] {
            list [::dulvar::liberty::attribute $group when] [::dulvar::liberty::attribute $group value]
        }]
} -result {3.5 {{!D&!GATE&Q 1} {!D&!GATE&!Q 2} {!D&GATE&!Q 3} {D&!GATE&Q 4} {D&!GATE&!Q 5} {D&GATE&Q 6}}}

test char-74 "internal power keeps each arc's and each pin's condition" -body {
    set cell [written_cell [filled_results $::latch]]
    set output [lmap group [::dulvar::liberty::groups [::dulvar::liberty::group $cell pin Q] internal_power] {
        list [::dulvar::liberty::attribute $group related_pin] \
            [expr {[::dulvar::liberty::has $group when] ? [::dulvar::liberty::attribute $group when] : "none"}]
    }]
    set inputs [lmap pin {D GATE} {
        set group [::dulvar::liberty::group [::dulvar::liberty::group $cell pin $pin] internal_power]
        expr {[::dulvar::liberty::has $group when] ? [::dulvar::liberty::attribute $group when] : "none"}
    }]
    list $output $inputs
} -result {{{D GATE} {GATE none}} {!GATE none}}

# Liberty comparison

proc inverter_library {name changes} {
    set results [filled_results $::inverter]
    foreach {key value} $changes {
        dict set results $key $value
    }
    set path [file join [makeDirectory compare] $name.lib]
    ::dulvar::char::liberty::write $path $::corner [list [list $::inverter 3.1968 $results]]
    return $path
}

proc compared {old new} {
    ::dulvar::compare::changes [::dulvar::compare::figures $old] [::dulvar::compare::figures $new]
}

test char-76 "a library compared with itself has no change and nothing outside the limits" -body {
    set path [inverter_library same {}]
    set changes [compared $path $path]
    set moved 0
    dict for {kind entries} $changes {
        foreach entry $entries {
            incr moved [expr {[::dulvar::compare::absolute $entry] != 0 || [::dulvar::compare::past $entry 1 0.2]}]
        }
    }
    list [lsort [dict keys $changes]] $moved
} -result {{capacitance {combinational cell_fall} {combinational cell_rise} {combinational fall_transition} {combinational rise_transition} {internal fall_power} {internal rise_power} leakage} 0}

test char-77 "the largest change is found in either order, and a tie keeps the first" -body {
    set small {a time 1.0 1.1}
    set large {b time 1.0 0.7}
    set same {c time 2.0 2.3}
    list [lindex [::dulvar::compare::_largest [list $small $large] ::dulvar::compare::absolute] 0] \
        [lindex [::dulvar::compare::_largest [list $large $small] ::dulvar::compare::absolute] 0] \
        [lindex [::dulvar::compare::_largest [list $large $same] ::dulvar::compare::absolute] 0] \
        [lindex [::dulvar::compare::_largest [list $same $small] ::dulvar::compare::relative] 0] \
        [lindex [::dulvar::compare::_largest [list $small $same] ::dulvar::compare::relative] 0]
} -result {b b b c c}

test char-78 "a time entry past 1% or past 0.2 ps is outside, one just within is not, and energy never is" -body {
    list [::dulvar::compare::past {a time 0.1 0.101001} 1 0.2] [::dulvar::compare::past {a time 0.1 0.100999} 1 0.2] \
        [::dulvar::compare::past {a time 0.01 0.010201} 1 0.2] [::dulvar::compare::past {a time 0.01 0.010199} 1 0.2] \
        [::dulvar::compare::past {a time 0.01 0.009799} 1 0.2] [::dulvar::compare::past {a energy 0.01 0.02} 1 0.2]
} -result {1 0 1 0 1 0}

test char-79 "the comparison names the moved entry of a table by row and column" -body {
    set old [inverter_library old {}]
    set new [inverter_library new {{arc 0 cell_rise 2 3} 1.0101e-10}]
    set entries [dict get [compared $old $new] {combinational cell_rise}]
    set largest [::dulvar::compare::_largest $entries ::dulvar::compare::absolute]
    list [::dulvar::compare::_show $largest] [::dulvar::compare::past $largest 1 0.2]
} -result {{+1.01 ps (+1.01%) at dulvar_inv_1 Y from A combinational cell_rise [2,3]} 1}

test char-80 "the command line fails on an entry outside the limits and passes within them" -body {
    set old [inverter_library old {}]
    set outside [inverter_library outside {{arc 0 cell_fall 4 4} 1.02e-10}]
    set within [inverter_library within {{arc 0 cell_fall 4 4} 1.005e-10}]
    set command [list tclsh [file join $::root char compare.tcl] $old]
    list [catch {exec {*}$command $outside --within 1 0.2} message] [lindex [split $message \n] end-1] \
        [catch {exec {*}$command $within --within 1 0.2}] \
        [catch {exec {*}$command $within --within one 0.2}]
} -result {1 {1 time entries moved more than 1% or 0.2 ps} 0 1}

test char-81 "a missing, garbled or foreign-unit library and libraries that differ in shape fail" -body {
    set old [inverter_library old {}]
    set handle [open $old]
    set text [read $handle]
    close $handle
    set folder [makeDirectory compare_bad]
    set at [string first "leakage_power ()" $text]
    set group "leakage_power () \{ when : \"A&!A\"; value : 1; \}\n        "
    set damaged [dict create \
        picoseconds [string map {{time_unit : "1ns"} {time_unit : "1ps"}} $text] \
        index [string map {{index_1 ("0.0100000} {index_1 ("0.0200000}} $text] \
        short [regsub {, 0\.1000000"\);} $text {");}] \
        extra [string cat [string range $text 0 $at-1] $group [string range $text $at end]] \
        twice [string map [list "leakage_power () \{" "${group}leakage_power () \{"] $text]]
    set outcomes {}
    dict for {name body} $damaged {
        set path [file join $folder $name.lib]
        set handle [open $path w]
        puts $handle $body
        close $handle
        catch {compared $old $path} message
        lappend outcomes [string map [list $folder/ ""] $message]
    }
    lappend outcomes [catch {compared $old [file join $::cases missing.lib]}] \
        [catch {compared $old [file join $::cases garbled.lib]}] [catch {compared $old [file join $::cases small.lib]}]
} -match glob -result {{picoseconds.lib: time_unit is 1ps, not 1ns} {dulvar_inv_1 Y from A combinational cell_rise: the tables' indices differ} {dulvar_inv_1 * 25 entries against 24} {only the second library has dulvar_inv_1 leakage when A&!A} {two figures at dulvar_inv_1 leakage when A&!A} 1 1 1}

# Verilog

test char-46 "specify delays are the tables' middle entries" -body {
    set cell [::dulvar::liberty::group [::dulvar::liberty::read [file join $cases small.lib]] cell dulvar_inv_1]
    ::dulvar::verilog::specify $cell
} -result {{        (A => Y) = (0.500, 1.500);}}

test char-46a "an edge arc to an inverted output takes the data's opposite polarity" -body {
    ::dulvar::verilog::specify [::dulvar::liberty::group [::dulvar::liberty::read [file join $cases inverted.lib]] cell two_output_latch]
} -result {{        (posedge GATE => (Q +: D)) = (0.300, 0.400);} {        (posedge GATE => (Q_N -: D)) = (0.500, 0.600);}}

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
