frame dulvar_icg_1

set c      [expr {[t contact_size] / 2.0}]
set half   [expr {[t poly_width] / 2.0}]
set space  [t li1_spacing]
set clear  [expr {2 * $c + $space}]
set tall   [expr {$c + [t poly_contact_end]}]
set short  [expr {$c + [t poly_contact_enclosure]}]
set pad    [expr {$c + [t li1_contact_end]}]
set beside [expr {$short + [t poly_spacing] + $half}]
set reach  [expr {$clear - [t contact_to_gate] - $c - $half}]

# The clock gate's CLK contact stands a li1 spacing from the clk_n contact,
# so the GATE gate steps right. The stack gaps leave room for a contact pad
# beside the next gate, the x contact keeps its li1 clear of the input
# gate's contacts, and the output's rail gap holds the output's contact
# between the nand gate and the GCLK li1.
set step_clock [expr {($reach + $beside) / 2.0}]
columns [list \
    {contact clk_n net net} \
    {gate clock MPK MNK} \
    [list contact vdd_clock rail rail -most 1 -left $step_clock -right $step_clock] \
    {gate gate MPG MNG} \
    [list contact input_stack open open -left [expr {$beside / 2.0}] -right [expr {$beside / 2.0}]] \
    {gate input MPT MNT split} \
    [list contact x net net -left $clear] \
    {gate feedback MPC MNC split} \
    [list contact feedback_stack open open -left [expr {$beside / 2.0}] -right [expr {$beside / 2.0}]] \
    {gate data MPF MNF} \
    {contact vdd_latch rail rail -most 1} \
    {gate latch MPL MNL} \
    {contact m net net -side rail -most 1} \
    {break} \
    {contact gclk_n rail net -most 1} \
    {gate nand_m MPA MNA} \
    {contact gclk_n_high net open} \
    {gate nand_clock MPB MNB} \
    [list contact vdd_out rail rail -most 1 -left $step_clock -right $step_clock] \
    {gate output MPO MNO} \
    {contact gclk net net}]

set x_clk_n  [x clk_n]
set x_clock  [x clock]
set x_gate  [x gate]
set x_input  [x input]
set x_x  [x x]
set x_feedback  [x feedback]
set x_data  [x data]
set x_latch [x latch]
set x_m [x m]
set x_gclk_n [x gclk_n]
set x_nand_m  [x nand_m]
set x_gclk_n_high [x gclk_n_high]
set x_nand_clock  [x nand_clock]
set x_gclk  [x gclk]

# least centre distance in y of two tall poly pads dx apart, none where
# they keep the poly spacing in x
proc apart {dx} {
    variable tall
    variable short
    set across [expr {max(0.0, $dx - 2 * $short)}]
    if {$across > [t poly_spacing] - 1e-9} {
        return 0.0
    }
    return [expr {2 * $tall + sqrt([t poly_spacing] ** 2 - $across ** 2)}]
}

# A nitride cut over a group of poly contacts, from y1 to y2 between x1 and
# x2, that keeps the cut's spacing to every gate. Its edges follow the
# diffusion, and a dip or peak narrower than the cut's width is filled or
# cut off, so that no narrow part or notch is left.
proc npc_cover {x1 x2 y1 y2} {
    set step 0.005
    set keep [t npc_to_gate]
    set count [expr {round(($x2 - $x1) / $step)}]
    set width [expr {round([t npc_spacing] / $step)}]
    set lows {}
    set highs {}
    for {set i 0} {$i < $count} {incr i} {
        set x [expr {$x1 + $i * $step}]
        set a [expr {$x - $keep}]
        set b [expr {$x + $step + $keep}]
        lappend lows [expr {max($y1, [n_edge $a $b] + $keep)}]
        lappend highs [expr {min($y2, [p_edge $a $b] - $keep)}]
    }
    set lows [smooth $lows $width max min]
    set highs [smooth $highs $width min max]
    set start 0
    for {set i 1} {$i <= $count} {incr i} {
        if {$i < $count && [lindex $lows $i] == [lindex $lows $start] && [lindex $highs $i] == [lindex $highs $start]} continue
        set low [lindex $lows $start]
        set high [lindex $highs $start]
        fits "the nitride cut at x = [format %.3f [expr {$x1 + $start * $step}]] um" $low $high
        cut [expr {$x1 + $start * $step}] $low [expr {$x1 + $i * $step}] $high
        set start $i
    }
}

# first over every window of size samples, then second over the windows
# that hold each sample: max then min fills each dip narrower than the
# window, min then max cuts off each such peak
proc smooth {values size first second} {
    set count [llength $values]
    set size [expr {min($size, $count)}]
    set windows {}
    for {set s 0} {$s + $size <= $count} {incr s} {
        lappend windows [tcl::mathfunc::$first {*}[lrange $values $s [expr {$s + $size - 1}]]]
    }
    set result {}
    for {set i 0} {$i < $count} {incr i} {
        set from [expr {max(0, $i - $size + 1)}]
        set to [expr {min($i, [llength $windows] - 1)}]
        lappend result [tcl::mathfunc::$second {*}[lrange $windows $from $to]]
    }
    return $result
}

# the grid point nearest the middle of low to high, which must hold one
proc middle {what low high} {
    set first [expr {ceil($low / 0.005 - 1e-6) * 0.005}]
    set last [expr {floor($high / 0.005 + 1e-6) * 0.005}]
    fits $what $first $last
    return [grid [expr {floor(($first + $last) / 0.01 + 1e-6) * 0.005}]]
}

# li1 runs low across the rail contacts, and high under them
set rails_low [tcl::mathfunc::max {*}[lmap name {vdd_clock vdd_latch} {lindex [contact_li $name n] 1}]]
set rails_high [tcl::mathfunc::min {*}[lmap name {vdd_clock vdd_latch} {lindex [contact_li $name p] 0}]]
set y_route [expr {$rails_low + $space + $c}]
set y_ceiling [expr {$rails_high - $space - $c}]

# The input and feedback gates take opposite clock phases in each strip:
# clk_n joins the input gate's n half to the feedback gate's p half through
# a poly jog, and CLK joins the other two through li1 that crosses x between
# its two branches.
set y_clk_n [expr {max([contact_low $x_input], $y_route)}]
set x_feedback_contact [expr {max($x_input + $beside, min($x_feedback, $x_data - 2 * $short - [t poly_spacing]))}]
set y_feedback [expr {max([contact_low $x_feedback_contact], $y_route + $clear)}]
set jog_low [expr {$y_feedback + $tall + [t poly_spacing]}]
set jog_high [expr {$jog_low + [t poly_width]}]
set y_input [expr {$jog_high + [t poly_spacing] + $tall}]
fits "the input gate's CLK contact" $y_input [contact_high $x_input]
set y_x_high [expr {$y_input + $clear}]
fits "the upper x branch" $y_x_high $y_ceiling

rect poly [expr {$x_input - $half}] [expr {[n_top input] + [t poly_endcap]}] [expr {$x_input + $half}] $jog_high clk_n
poly clk_n $x_input [expr {$jog_low + $half}] $x_feedback [expr {$jog_low + $half}]
rect poly [expr {$x_feedback - $half}] $jog_low [expr {$x_feedback + $half}] [expr {[p_bottom feedback] - [t poly_endcap]}] clk_n
rect poly [expr {$x_feedback - $half}] [expr {[n_top feedback] + [t poly_endcap]}] [expr {$x_feedback + $half}] $y_feedback CLK
rect poly [expr {$x_input - $half}] $y_input [expr {$x_input + $half}] [expr {[p_bottom input] - [t poly_endcap]}] CLK
poly_contact clk_n $x_input $y_clk_n
poly_contact CLK $x_feedback_contact $y_feedback tall wide
poly_contact CLK $x_input $y_input tall wide

# clk_n runs low from its contact to the input gate
li clk_n $x_clk_n [lindex [contact_li clk_n n] 1] $x_clk_n [lindex [contact_li clk_n p] 0]
li clk_n $x_clk_n $y_route $x_input $y_route $x_input $y_clk_n

# The GATE pin takes the two met1 tracks over the clk_n run on the track
# beside the clock gate's contact, which stands above them.
set x_clock_contact [expr {$x_clk_n + $clear}]
set gate_track [track_x [expr {round(($x_clock_contact - [t met2_offset]) / [t met2_pitch])}]]
set first [track_above [expr {$y_route + $c + $space + $c}]]
set gate_bottom [track_y $first]
set gate_top [track_y [expr {$first + 1}]]
set y_clock_contact [expr {max($y_input, $gate_top + $c + $space + $tall)}]
fits "the clock gate's CLK contact" $y_clock_contact [contact_high $x_clock_contact]
poly_contact CLK $x_clock_contact $y_clock_contact
li CLK $x_clock_contact $y_clock_contact $x_clock_contact $y_input $x_feedback $y_input $x_feedback $y_feedback

# The CLK pin hangs on a block of li1 between the x branches, which also
# fills the slot that the pin would leave beside the feedback gate's contact.
set clock_track [track_x [expr {round(($x_x - [t met2_offset]) / [t met2_pitch])}]]
set clock_floor [expr {$y_clk_n + $pad + $space}]
rect locali [expr {$clock_track - $c}] $clock_floor [expr {$x_feedback + $c}] [expr {$y_input + $c}] CLK
rect locali [expr {min($x_feedback_contact - $pad, $x_feedback - $c)}] [expr {$y_feedback - $c}] [expr {max($x_feedback_contact + $pad, $x_feedback + $c)}] $clock_floor CLK

set x_gate_contact [expr {max($x_clock + $beside, min($x_gate, $x_input - 2 * $short - [t poly_spacing]))}]
set g_low [expr {max([contact_low $x_gate_contact], $y_clk_n + [apart [expr {$x_input - $x_gate_contact}]], $y_route + $clear, $gate_bottom)}]
set g_high [expr {min([contact_high $x_gate_contact], $y_input - [apart [expr {$x_input - $x_gate_contact}]],
                      $y_clock_contact - [apart [expr {$x_gate_contact - $x_clock_contact}]], $y_input - $clear, $gate_top)}]
set y_gate [middle "the GATE contact" $g_low $g_high]
poly_contact GATE $x_gate_contact $y_gate tall wide
li GATE $gate_track $gate_bottom $gate_track $gate_top
li GATE $gate_track $y_gate $x_gate_contact $y_gate

# Each x contact reaches the latch gate on its own, below and above the
# CLK li1, and the latch gate's poly joins the two. The lower branch rises
# before the latch rail contact, away from the m contact's li1.
set beside_low [expr {max([lindex [contact_li vdd_latch n] 1], [lindex [contact_li m n] 1]) + $space + $pad}]
set beside_high [expr {min([lindex [contact_li vdd_latch p] 0], [lindex [contact_li m p] 0]) - $space - $pad}]
set y_low [expr {max([contact_low $x_latch], $y_route, $beside_low)}]
set y_high [expr {min([contact_high $x_latch], $beside_high)}]
set drop [expr {$x_latch - $clear}]
li x $x_x [contact_y x n] $x_x $y_route $drop $y_route $drop $y_low $x_latch $y_low
li x $x_x [contact_y x p] $x_x $y_x_high $drop $y_x_high $drop $y_high $x_latch $y_high
poly_contact x $x_latch $y_low
poly_contact x $x_latch $y_high

# m steps right of the latch gate's contacts, then runs left to the data
# gate between the x branches and right to the nand through a poly bar. The
# bar's contact keeps a poly spacing from the latch gate's contacts, so it
# takes no room in y.
set x_bar [expr {$x_latch + 2 * $short + [t poly_spacing]}]
set m_low [expr {max($y_low + [apart [expr {$x_latch - $x_data}]], $y_feedback + [apart [expr {$x_data - $x_feedback_contact}]],
                     $y_route + $c + $space + $tall, $y_low + $pad + $space + $c,
                     [contact_low $x_data], [contact_low $x_bar])}]
set m_high [expr {min($y_high - [apart [expr {$x_latch - $x_data}]], $y_high - $pad - $space - $c,
                      $y_x_high - $c - $space - $tall, [contact_high $x_data], [contact_high $x_bar])}]
set y_m [middle "the data gate's m contact" $m_low $m_high]
set step [expr {$x_latch + $clear}]
set bottom [expr {[lindex [contact_li m n] 1] - $c}]
set top [expr {[lindex [contact_li m p] 0] + $c}]
li m $x_m $bottom $step $bottom $step $top $x_m $top
li m $step $y_m $x_data $y_m
poly_contact m $x_data $y_m
poly_contact m $x_bar $y_m
poly m $x_bar $y_m $x_nand_m $y_m

# gclk_n runs below and above the nand's CLK contact to the output gate's
# contact, which keeps a poly spacing from the nand gate. The output's wide
# diffusion leaves a short band there, so the CLK contact stays low and the
# output's contact high.
set y_low_out [expr {[lindex [contact_li vdd_out n] 1] + $space + $c}]
set y_high_out [expr {[lindex [contact_li vdd_out p] 0] - $space - $c}]
set x_output_contact [expr {$x_nand_clock + $half + [t poly_spacing] + $short}]
set y_clock [expr {max([contact_low $x_nand_clock], $y_low_out + $clear)}]
fits "the nand's CLK contact" $y_clock [contact_high $x_nand_clock]
set y_met [track_y [track_above [expr {max($y_clock, $y_feedback) - $c}]]]
set y_gn_high [expr {max($y_clock, $y_met) + $c + $space + $c}]
fits "the upper gclk_n run" $y_gn_high $y_high_out
set out_low [expr {max([contact_low $x_output_contact], $y_clock + [apart [expr {$x_output_contact - $x_nand_clock}]])}]
set out_high [contact_high $x_output_contact]
set y_out [middle "the output gate's contact" $out_low $out_high]
li gclk_n $x_gclk_n [contact_y gclk_n n] $x_gclk_n $y_low_out $x_output_contact $y_low_out $x_output_contact [expr {max($y_gn_high, $y_out)}]
li gclk_n $x_output_contact $y_gn_high $x_gclk_n_high $y_gn_high $x_gclk_n_high [contact_y gclk_n_high p]
poly_contact gclk_n $x_output_contact $y_out
poly_contact CLK $x_nand_clock $y_clock tall wide
li CLK $x_nand_clock $y_clock $x_nand_clock $y_met

# CLK reaches the nand on met1
mcon CLK $x_feedback $y_met
mcon CLK $x_nand_clock $y_met
m1 CLK $x_feedback $y_met $x_nand_clock $y_met

# nitride cuts over each run's poly contacts
set npc [expr {$c + [t npc_enclosure]}]
set run_contacts [list $x_clock_contact $y_clock_contact $x_gate_contact $y_gate $x_input $y_clk_n $x_input $y_input $x_feedback_contact $y_feedback $x_data $y_m $x_latch $y_low $x_latch $y_high $x_bar $y_m]
set out_contacts [list $x_nand_clock $y_clock $x_output_contact $y_out]
foreach contacts [list $run_contacts $out_contacts] {
    set xs [lmap {x y} $contacts {set x}]
    set ys [lmap {x y} $contacts {set y}]
    npc_cover [expr {[tcl::mathfunc::min {*}$xs] - $npc}] [expr {[tcl::mathfunc::max {*}$xs] + $npc}] \
        [expr {[tcl::mathfunc::min {*}$ys] - $npc}] [expr {[tcl::mathfunc::max {*}$ys] + $npc}]
}

li GCLK $x_gclk [lindex [contact_li gclk n] 1] $x_gclk [lindex [contact_li gclk p] 0]

pin GATE $gate_track
pin CLK $clock_track
pin GCLK $x_gclk
