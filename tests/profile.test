package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root char profile.tcl]
set cases [file join $root tests cases profile]

test profile-1 "runs, points and seconds are summed by corner and kind" -body {
    set totals [::dulvar::profile::totals [::dulvar::profile::read [file join $::cases small.csv]] {corner kind}]
    lmap key [lsort [dict keys $totals]] {list $key [format {%d %d %.2f} {*}[dict get $totals $key]]}
} -result {{{ss setup} {1 250 0.08}} {{tt load} {1 0 0.40}} {{tt table} {2 500 0.12}}}

test profile-2 "the report ends with the whole run" -body {
    lindex [::dulvar::profile::report [::dulvar::profile::read [file join $::cases small.csv]] {kind}] end
} -result {all                                            4        750        0.6}

test profile-3 "a missing, short, garbled, empty or foreign profile fails" -body {
    lmap name {missing short_line word empty header} {
        catch {::dulvar::profile::read [file join $::cases $name.csv]} message
        string map [list $::cases/ ""] $message
    }
} -result {{cannot read the profile 'missing.csv'} {short_line.csv:2: 5 fields in 'tt,inv,table,0.01,200'} {word.csv:2: points and seconds must be numbers in 'tt,inv,table,0.01,200,fast'} {empty.csv: no run} {header.csv: the first line is not 'corner,cell,kind,slew_ns,points,seconds'}}

cleanupTests
