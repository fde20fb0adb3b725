package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root block masters.tcl]
source [file join $root block route_log.tcl]
set cases [file join $root tests cases block]
set fixtures [file join $root tests fixtures block]

proc report_of {path} {
    lassign [::dulvar::block::route_report $path] lines bad
    return [list [lrange $lines 1 end] $bad]
}

# [library] cells

test block-1 "the library's cells are read from the sign-off configuration" -body {
    ::dulvar::block::library_cells [file join $root signoff dulvar.toml]
} -result {dulvar_inv_1 dulvar_inv_2 dulvar_buf_4 dulvar_tie_1 dulvar_tap_1 dulvar_fill_1 dulvar_fill_2 dulvar_fill_4\
    dulvar_latch_1 dulvar_tbufn_1 dulvar_icg_1}

test block-2 "a list over several lines, with comments, in the library section only" -body {
    ::dulvar::block::library_cells [file join $cases cells_split.toml]
} -result {cell_a cell_b}

test block-3 "a configuration with no library cells fails" -body {
    ::dulvar::block::library_cells [file join $cases no_cells.toml]
} -returnCodes error -match glob -result {*no cells in \[library\]}

test block-4 "an unquoted cell name fails" -body {
    ::dulvar::block::library_cells [file join $cases garbled_cells.toml]
} -returnCodes error -match glob -result {*holds cell_b, not a cell name}

test block-5 "a list that is never closed fails" -body {
    ::dulvar::block::library_cells [file join $cases open_cells.toml]
} -returnCodes error -match glob -result {*cells is not closed}

test block-6 "an empty list fails" -body {
    ::dulvar::block::library_cells [file join $cases empty_cells.toml]
} -returnCodes error -match glob -result {*cells is empty}

test block-7 "a missing configuration fails" -body {
    ::dulvar::block::library_cells [file join $cases none.toml]
} -returnCodes error -match glob -result {*no such configuration}

test block-8 "the missing cells are named in the library's order" -body {
    list [::dulvar::block::missing {a b c} {c a}] [::dulvar::block::missing {a b c} {b c a}]
} -result {b {}}

# the flow's master check on copies of the sampler, each without every
# instance of one cell
proc sampler_without {master} {
    set handle [open [file join $::root block rtl dulvar_block.v]]
    set lines [split [read $handle] \n]
    close $handle
    set kept {}
    set dropped 0
    foreach line $lines {
        if {[regexp {^\s*\(\* keep \*\)\s+(\S+)\s} $line -> name] && $name eq $master} {
            incr dropped
            continue
        }
        lappend kept $line
    }
    if {!$dropped} {
        error "no instance of $master in the sampler"
    }
    set folder [file join [::tcltest::temporaryDirectory] block $master]
    file mkdir $folder
    set handle [open [file join $folder dulvar_block.v] w]
    puts -nonewline $handle [join $kept \n]
    close $handle
    return $folder
}

proc masters_said {folder args} {
    set status [catch {
        exec env BLOCK_OUT=$folder BLOCK_STOP=masters {*}$args openroad -exit -no_init block/flow.tcl 2>@1
    } output]
    return [list $status [regexp -line -inline {^masters: .*$} $output]]
}

set sampled {}
set handle [open [file join $root block rtl dulvar_block.v]]
foreach line [split [read $handle] \n] {
    if {[regexp {^\s*\(\* keep \*\)\s+(\S+)\s} $line -> master] && $master ni $sampled} {
        lappend sampled $master
    }
}
close $handle

test block-9 "the masters of the sampler are read from its instances" -body {
    lsort $sampled
} -result {dulvar_buf_4 dulvar_fill_1 dulvar_fill_2 dulvar_fill_4 dulvar_icg_1 dulvar_inv_1 dulvar_inv_2 dulvar_latch_1\
    dulvar_tbufn_1 dulvar_tie_1}

set here [pwd]
cd $root
set number 10
# the fill step may place a fill cell that the sampler lacks
foreach master [lsearch -all -inline -not $sampled dulvar_fill_*] {
    test block-$number "the master check fails on the sampler without $master" -body {
        set folder [sampler_without $master]
        masters_said $folder BLOCK_RTL=[file join $folder dulvar_block.v]
    } -result [list 1 [list "masters: the block has no instance of $master"]]
    incr number
}

test block-$number "the master check passes on the whole sampler" -body {
    set folder [file join [::tcltest::temporaryDirectory] block whole]
    file mkdir $folder
    masters_said $folder
} -result {0 {{masters: 11 row cells placed: dulvar_buf_4, dulvar_fill_1, dulvar_fill_2, dulvar_fill_4, dulvar_icg_1,\
    dulvar_inv_1, dulvar_inv_2, dulvar_latch_1, dulvar_tap_1, dulvar_tbufn_1, dulvar_tie_1}}}
cd $here

# pin-access failures in the routing log

test block-20 "a log of a routed block has no pin-access failure" -body {
    report_of [file join $fixtures routed.txt]
} -result {{{standard-cell pins: 7} {master                   failures} none} 0}

test block-21 "one pin with no access point on a Dulvar cell fails" -body {
    report_of [file join $fixtures no_access.txt]
} -result {{{routing stopped at a pin-access error} {master                   failures} {dulvar_inv_1             1  sample_inv_d/A}} 1}

test block-22 "a failure on another library's cell is counted and passes" -body {
    report_of [file join $cases foreign.txt]
} -result {{{routing stopped at a pin-access error} {master                   failures} {nokit_inv_1              1  u1/A}} 0}

test block-23 "failures are counted per master" -body {
    report_of [file join $cases two_masters.txt]
} -result {{{standard-cell pins: 9} {master                   failures} {dulvar_inv_1             2  u1/A u3/A} {nokit_nand_1             1  u2/B}} 1}

test block-24 "a missing log fails" -body {
    report_of [file join $cases none.txt]
} -returnCodes error -match glob -result {*no routing log}

test block-25 "a pin-access line that names no master fails" -body {
    report_of [file join $cases garbled.txt]
} -returnCodes error -match glob -result {*garbled.txt:2: unreadable pin-access line: *}

test block-26 "pins without access points that no line names fail" -body {
    report_of [file join $cases unnamed.txt]
} -result {{{standard-cell pins: 7} {master                   failures} {(unnamed)                1  ?}} 1}

test block-27 "an unreadable count fails" -body {
    report_of [file join $cases bad_count.txt]
} -returnCodes error -match glob -result {*unreadable count: #stdCellPinNoAp*}

proc cut_log {name pattern} {
    set handle [open [file join $::fixtures routed.txt]]
    set text [read $handle]
    close $handle
    set lines [split $text \n]
    set index [lsearch -regexp $lines $pattern]
    if {$index < 0} {
        error "no line $pattern in the routed log"
    }
    set path [file join [::tcltest::temporaryDirectory] $name.txt]
    set handle [open $path w]
    puts $handle [join [lrange $lines 0 [expr {$index - 1}]] \n]
    close $handle
    return $path
}

test block-28 "a log cut off just before detailed routing ends fails" -body {
    report_of [cut_log before_end {^\[INFO DRT-0198\]}]
} -returnCodes error -match glob -result {*cut off before detailed routing ends}

test block-29 "a log cut off just before pin access fails" -body {
    report_of [cut_log before_access {^\[INFO DRT-0165\]}]
} -returnCodes error -match glob -result {*cut off before pin access}

# widest fill first

set fills {1 2 4}

test block-30 "gaps filled widest first pass, in any order within the gap" -body {
    ::dulvar::block::fill_misses {{{1 0} {4 1} {2 1} {1 1} {2 0} {1 0}} {{1 0} {1 1} {4 1} {2 0} {2 1} {1 1}}} $fills
} -result {}

test block-31 "a gap of three sites takes two and one, and a gap of four one fill of four" -body {
    list [::dulvar::block::fill_misses {{{2 0} {2 1} {1 1} {2 0}}} $fills] \
        [::dulvar::block::fill_misses {{{2 0} {2 1} {2 1} {2 0}}} $fills]
} -result {{} {{row 1: a gap of 4 sites holds fill of 2 + 2 sites, not 4}}}

test block-32 "a gap at either end of a row is judged, in both orders of its fill" -body {
    list [::dulvar::block::fill_misses {{{1 1} {1 1} {2 0}}} $fills] \
        [::dulvar::block::fill_misses {{{2 0} {2 1} {1 1} {2 1}}} $fills] \
        [::dulvar::block::fill_misses {{{2 0} {1 1} {2 1} {2 1}}} $fills]
} -result {{{row 1: a gap of 2 sites holds fill of 1 + 1 sites, not 2}}\
    {{row 1: a gap of 5 sites holds fill of 2 + 1 + 2 sites, not 4 + 1}}\
    {{row 1: a gap of 5 sites holds fill of 1 + 2 + 2 sites, not 4 + 1}}}

test block-33 "fill that the placer put beside the fill step's is no part of the gap" -body {
    ::dulvar::block::fill_misses {{{2 0} {2 0} {2 1} {1 1} {4 0} {1 1}}} $fills
} -result {}

test block-34 "a gap that the widest-first fills cannot make is a miss" -body {
    ::dulvar::block::fill_misses {{{2 0} {3 1} {3 1} {2 0}}} {3 4}
} -result {{row 1: a gap of 6 sites has no widest-first fill}}

test block-35 "a garbled instance, a garbled fill size and no fill master fail" -body {
    lmap arguments {{{{{2 0} {4}}} {1 2 4}} {{{{2 0}}} {1 two}} {{{{2 0}}} {}}} {
        list [catch {::dulvar::block::fill_misses {*}$arguments} message] $message
    }
} -result {{1 {row 1: '4' is not a size in sites and a fill mark}} {1 {a fill master of 'two' sites}} {1 {no fill master}}}

cleanupTests
