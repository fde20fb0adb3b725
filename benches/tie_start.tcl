# tclsh benches/tie_start.tcl LIMITS NETLIST FOLDER, from the project's root
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root char corners.tcl]
source [file join $root char bench.tcl]

namespace eval ::dulvar::tie {
    variable models [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    variable settle_time 20e-9
    variable settle_share 0.1
}

# the subcircuit's ports and the other nodes of its devices
proc ::dulvar::tie::nodes {path} {
    if {![file readable $path]} {
        error "cannot read the netlist '$path'"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    regsub -all {\n\+} $text { } text
    set name ""
    set ports {}
    set inner {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set name [lindex $words 1]
            set ports [lrange $words 2 end]
            continue
        }
        if {$name eq "" || ![regexp {^[mx]} $first]} continue
        if {[llength $words] < 6} {
            error "$path: a device line with too few nodes: [string trim $line]"
        }
        foreach node [lrange $words 1 4] {
            if {$node ni $ports && $node ni $inner} {
                lappend inner $node
            }
        }
    }
    if {$name eq ""} {
        error "$path: no .subckt"
    }
    foreach port {HI LO VPWR VGND} {
        if {$port ni $ports} {
            error "$path: $name has no port $port"
        }
    }
    return [list $name $ports $inner]
}

proc ::dulvar::tie::deck {corner netlist name ports inner level} {
    variable models
    variable settle_time
    set vdd [dict get $corner vdd]
    set lines [list "* tie cell from the wrong state" \
        {*}[::dulvar::char::bench::library_section $models [dict get $corner process]] \
        ".include \"[file normalize $netlist]\"" ".temp [dict get $corner temp]" \
        "vdd vpwr 0 $vdd" "x1 [lmap port $ports {expr {$port eq "VGND" ? 0 : [string tolower $port]}}] $name" \
        ".ic v(hi)=0 v(lo)=$vdd [join [lmap node $inner {format "v(x1.%s)=%s" $node [expr {$level * $vdd}]}]]" \
        ".control" "tran 1p $settle_time uic" \
        "meas tran hi_end find v(hi) at=$settle_time" "meas tran lo_end find v(lo) at=$settle_time" \
        ".endc" ".end"]
    return [join $lines \n]
}

# {hi lo} in volts at the end of the run
proc ::dulvar::tie::run {folder deck} {
    file mkdir $folder
    foreach {file text} [list .spiceinit "set num_threads=1\nset rndseed=1\nset ngbehavior=hsa\nset ng_nomodcheck\n" \
                             bench.sp $deck] {
        set handle [open [file join $folder $file] w]
        puts -nonewline $handle $text
        close $handle
    }
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on PATH"
    }
    catch {exec sh -c {cd "$1" && exec ngspice -b bench.sp 2>&1} sh $folder} output
    set values {}
    foreach key {hi_end lo_end} {
        if {![regexp -line "^$key\\s*=\\s*(\\S+)" $output -> value] || ![string is double -strict $value]} {
            error "$folder: ngspice gave no $key"
        }
        lappend values $value
    }
    return $values
}

# HI starts at 0 and LO at VDD, every inner node first at 0 and then at
# VDD, and both must reach their rails within the share by the settle time
proc ::dulvar::tie::main {argv} {
    variable settle_share
    variable settle_time
    lassign $argv limits netlist folder
    if {[llength $argv] != 3} {
        error "usage: tie_start.tcl LIMITS NETLIST FOLDER"
    }
    lassign [nodes $netlist] name ports inner
    set failed 0
    foreach corner [::dulvar::char::corners $limits] {
        set vdd [dict get $corner vdd]
        foreach level {0 1} {
            set run [file join $folder [dict get $corner name]_$level]
            lassign [run $run [deck $corner $netlist $name $ports $inner $level]] hi lo
            set pass [expr {$hi >= (1 - $settle_share) * $vdd && $lo <= $settle_share * $vdd}]
            puts [format "%s, inner nodes at %s: HI %.3f V, LO %.3f V at %.0f ns: %s" [dict get $corner name] \
                [expr {$level ? "VDD" : "0"}] $hi $lo [expr {$settle_time * 1e9}] [expr {$pass ? "pass" : "fail"}]]
            if {!$pass} {
                set failed 1
            }
        }
    }
    return $failed
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {::dulvar::tie::main $argv} status]} {
        puts stderr "tie_start: $status"
        exit 1
    }
    exit $status
}
