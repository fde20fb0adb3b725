package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases tie]
set bench [file join $root benches tie_start.tcl]
set runs [makeDirectory tie]

# exit status and printed lines of the bench
proc tie_start {limits netlist} {
    set folder [file join $::runs [file rootname [file tail $netlist]]]
    set status [catch {exec tclsh $::bench $limits $netlist $folder 2>@1} output options]
    if {$status} {
        set status [lindex [dict get $options -errorcode] end]
    }
    set lines [lsearch -all -inline -not -exact [split $output \n] "child process exited abnormally"]
    return [list $status $lines]
}

test tie-1 "the drawn tie cell reaches both rails from the wrong start at every corner" -body {
    lassign [tie_start [file join $root signoff dulvar.limits.toml] [file join $root build extracted dulvar_tie_1.spice]] status lines
    list $status [llength $lines] [llength [lsearch -all $lines *pass]]
} -result {0 8 8}

test tie-2 "a tie whose outputs hold each other's device on keeps the wrong start and fails" -body {
    lassign [tie_start [file join $cases one_corner.toml] [file join $cases cross_coupled.spice]] status lines
    list $status [lindex $lines 0]
} -result {1 {tt_025C_1v80, inner nodes at 0: HI 0.412 V, LO 2.258 V at 20 ns: fail}}

test tie-3 "HI at 90.5% and LO at 9.5% of VDD pass" -body {
    tie_start [file join $cases one_corner.toml] [file join $cases near.spice]
} -result {0 {{tt_025C_1v80, inner nodes at 0: HI 1.629 V, LO 0.171 V at 20 ns: pass} {tt_025C_1v80, inner nodes at VDD: HI 1.629 V, LO 0.171 V at 20 ns: pass}}}

test tie-4 "HI at 89.5% of VDD fails, and so does LO at 10.5%" -body {
    lmap name {past_hi past_lo} {
        lassign [tie_start [file join $cases one_corner.toml] [file join $cases $name.spice]] status lines
        list $status [lindex $lines 0]
    }
} -result {{1 {tt_025C_1v80, inner nodes at 0: HI 1.611 V, LO 0.171 V at 20 ns: fail}} {1 {tt_025C_1v80, inner nodes at 0: HI 1.629 V, LO 0.189 V at 20 ns: fail}}}

test tie-5 "a netlist without an output port, a missing netlist and a missing limits file fail" -body {
    lmap {limits netlist} {one_corner.toml no_port.spice one_corner.toml none.spice none.toml near.spice} {
        lassign [tie_start [file join $::cases $limits] [file join $::cases $netlist]] status lines
        list $status [string map [list $::cases/ ""] [lindex $lines 0]]
    }
} -result {{1 {tie_start: no_port.spice: no_port has no port LO}} {1 {tie_start: cannot read the netlist 'none.spice'}}\
    {1 {tie_start: cannot read corners from 'none.toml'}}}

cleanupTests
