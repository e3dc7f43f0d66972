# ---------------------------------------------------------------------------
# ag12t_dlclkp_1.tcl  latch-based clock gate, Magic generator
# ---------------------------------------------------------------------------

source [file join [file dirname [info script]] .. .. magic frame.tcl]

# ---------------------------------------------------------------------------
# Device widths
# ---------------------------------------------------------------------------

set width(MCN)  0.42
set width(MCP)  0.42
set width(MDN)  0.42
set width(MDP)  0.42
set width(MTN)  0.42
set width(MTP)  0.42
set width(MEN)  0.42
set width(MEP)  0.42
set width(MFN1) 0.42
set width(MFN2) 0.42
set width(MFP1) 0.42
set width(MFP2) 0.42
set width(MNN1) 0.42
set width(MNN2) 0.42
set width(MNP1) 0.42
set width(MNP2) 0.42
set width(MQN)  0.65
set width(MQP)  0.90

set nmos {MCN MDN MTN MEN MFN1 MFN2 MNN1 MNN2 MQN}

frame::load_template

# ---------------------------------------------------------------------------
# Frame values
# ---------------------------------------------------------------------------

set sites    13
set nbottom  0.35                 ;# every ndiff starts here
set ptop     3.80                 ;# every pdiff ends here
set clock_y  1.70                 ;# poly contacts under the CLK wire
set enable_y 2.24                 ;# poly contacts under the CN and E wires
set pin_low  1.105                ;# CLK and GATE pins, tracks y = 1.19 and 2.89
set pin_high 2.975

# ---------------------------------------------------------------------------
# Helpers
# ---------------------------------------------------------------------------

# Magic exits with 0 after a script error, so a width that does not fit
# exits with 1 and removes the old layout to keep make from passing on it
proc need {condition message} {
    if {![uplevel 1 [list expr $condition]]} {
        puts stderr "ag12t_dlclkp_1: $message"
        file delete [file join $frame::root build mag ag12t_dlclkp_1.mag]
        exit 1
    }
}

proc snap {value} {
    return [expr {round($value * 200) / 200.0}]
}

proc is_nmos {device} {
    return [expr {[lsearch -exact $::nmos $device] >= 0}]
}

# Vertical extent of a device's diffusion
proc extent {device} {
    if {[is_nmos $device]} {
        return [list $::nbottom [expr {$::nbottom + $::width($device)}]]
    }
    return [list [expr {$::ptop - $::width($device)}] $::ptop]
}

proc diffusion {device x1 x2} {
    set layer [expr {[is_nmos $device] ? "ndiff" : "pdiff"}]
    lassign [extent $device] y1 y2
    frame::rect $layer $x1 $y1 $x2 $y2
}

proc gate {device x} {
    set layer [expr {[is_nmos $device] ? "nfet" : "pfethvt"}]
    lassign [extent $device] y1 y2
    frame::rect $layer $x $y1 [expr {$x + 0.15}] $y2
}

# A width step needs 0.25 um of the wider diffusion kept 0.075 um clear of
# the narrow gate, which opens a 0.28 um gap to 0.325 um
proc gap {base args} {
    foreach {first second} $args {
        if {$::width($first) != $::width($second)} {
            return [expr {max($base, 0.325)}]
        }
    }
    return $base
}

# Shared source or drain between two gates, the wider part 0.25 um long
proc shared {first second x1 x2} {
    set narrow [expr {$::width($first) <= $::width($second) ? $first : $second}]
    diffusion $narrow $x1 $x2
    if {$::width($first) > $::width($second)} {
        diffusion $first $x1 [expr {$x1 + 0.25}]
    } elseif {$::width($second) > $::width($first)} {
        diffusion $second [expr {$x2 - 0.25}] $x2
    }
}

# Contact column in the narrower device, at most reach um from the rail
# side, returns the span of its li1
proc contacts {x reach args} {
    set narrow [lindex $args 0]
    foreach device $args {
        if {$::width($device) < $::width($narrow)} {
            set narrow $device
        }
    }
    lassign [extent $narrow] y1 y2
    if {[is_nmos $narrow]} {
        set y2 [expr {min($y2, $y1 + $reach)}]
        set type ndiffc
    } else {
        set y1 [expr {max($y1, $y2 - $reach)}]
        set type pdiffc
    }
    set y1 [expr {$y1 + 0.06}]
    set y2 [expr {$y2 - 0.06}]
    set count [frame::stack $type $x [expr {$x + 0.17}] $y1 $y2]
    set bottom [expr {($y1 + $y2) / 2.0 - ($count * 0.34 - 0.17) / 2.0}]
    set top [expr {$bottom + ($count - 1) * 0.34 + 0.17}]
    return [list [expr {$bottom - 0.08}] [expr {$top + 0.08}]]
}

# Contact tied to VGND or VPWR
proc rail_contacts {x args} {
    lassign [contacts $x 0.54 {*}$args] bottom top
    if {[is_nmos [lindex $args 0]]} {
        frame::rect locali $x 0 [expr {$x + 0.17}] $top
    } else {
        frame::rect locali $x $bottom [expr {$x + 0.17}] [frame::value height]
    }
    return [list $bottom $top]
}

proc clear_of_diffusion {y args} {
    foreach device $args {
        lassign [extent $device] bottom top
        if {[is_nmos $device]} {
            need {$top + 0.19 <= $y} "$device too wide for the poly contact at y = $y"
        } else {
            need {$y + 0.17 + 0.235 <= $bottom} "$device too wide for the poly contact at y = $y"
        }
    }
}

proc nearest_track {x} {
    return [expr {0.23 + 0.46 * round(($x - 0.23) / 0.46)}]
}

# Poly contact centred on x with its pad and li1
proc poly_contact {x y} {
    set x1 [expr {$x - 0.085}]
    set x2 [expr {$x + 0.085}]
    frame::rect poly [expr {$x1 - 0.05}] [expr {$y - 0.08}] [expr {$x2 + 0.05}] [expr {$y + 0.25}]
    frame::rect polycont $x1 $y $x2 [expr {$y + 0.17}]
    frame::rect locali $x1 [expr {$y - 0.08}] $x2 [expr {$y + 0.25}]
}

proc via {x y} {
    frame::rect viali [expr {$x - 0.085}] $y [expr {$x + 0.085}] [expr {$y + 0.17}]
}

proc probe_label {name layer x1 y1 x2 y2} {
    box [frame::um $x1] [frame::um $y1] [frame::um $x2] [frame::um $y2]
    label $name center $layer
}

# ---------------------------------------------------------------------------
# Placement
# ---------------------------------------------------------------------------
# Latch part: CN |CLK| rail |GATE| GN |CN/CLK| M |CLK/CN| K |E| rail |M| E
# NAND and driver: NG |CLK| NK/NG |E| rail |NG| GCLK

# GATE pad on track x = 1.15
set left [expr {1.15 - 0.49 - [gap 0.28 MCN MDN MCP MDP]}]
need {$left >= 0.32} "diffusion reaches the left keep-out"
set x(1) [expr {$left + 0.265}]
set x(2) [expr {$x(1) + 0.15 + [gap 0.28 MCN MDN MCP MDP]}]
# GN and M run straight through the middle, 0.34 um from the gates each side
set x(3) [expr {$x(2) + 0.15 + 0.53}]
set x(4) [expr {$x(3) + 0.15 + 0.53}]
# Gates 4 and 5 carry pads, so their gap is a contacted one
set x(5) [expr {$x(4) + 0.15 + [gap 0.28 MFN1 MFN2 MFP1 MFP2]}]
set x(6) [expr {$x(5) + 0.15 + [gap 0.28 MFN2 MEN MFP2 MEP]}]
set latch_end [expr {$x(6) + 0.415}]
set nand_start [expr {$latch_end + 0.27}]
set x(7) [expr {$nand_start + 0.265}]
set x(8) [expr {$x(7) + 0.15 + [gap 0.28 MNN1 MNN2 MNP1 MNP2]}]
set x(9) [expr {$x(8) + 0.15 + [gap 0.28 MNN2 MQN MNP2 MQP]}]
set nand_end [expr {$x(9) + 0.415}]

foreach k {1 2 3 4 5 6 7 8 9} {
    set center($k) [expr {$x($k) + 0.075}]
    set right($k) [expr {$x($k) + 0.15}]
}

set cell_width [expr {$sites * [frame::value site_width]}]
need {$cell_width - $nand_end >= 0.32} "diffusion reaches the right keep-out"

# CN and E contacts low over the nmos, the M contact high under the pmos
set cn_y   [expr {$nbottom + $width(MTN) + 0.205}]
set e_y    [expr {$nbottom + max($width(MFN1), $width(MFN2), $width(MEN)) + 0.205}]
set high_y [expr {$ptop - max($width(MFP2), $width(MEP)) - 0.235 - 0.17}]
need {$cn_y + 0.25 + 0.21 <= $clock_y - 0.08} "MTN too wide for the CN contact"
need {$e_y + 0.25 + 0.21 <= $clock_y - 0.08} "MFN1, MFN2 or MEN too wide for the E contact"
need {$high_y - 0.08 >= $enable_y + 0.25 + 0.17} "MFP2 or MEP too wide for the M contact"

frame::start ag12t_dlclkp_1 $sites

# ---------------------------------------------------------------------------
# Diffusion and gates
# ---------------------------------------------------------------------------

# Latch nmos
diffusion MCN $left $x(1)
gate      MCN $x(1)
shared    MCN MDN $right(1) $x(2)
gate      MDN $x(2)
shared    MDN MTN $right(2) $x(3)
gate      MTN $x(3)
shared    MTN MFN1 $right(3) $x(4)
gate      MFN1 $x(4)
shared    MFN1 MFN2 $right(4) $x(5)
gate      MFN2 $x(5)
shared    MFN2 MEN $right(5) $x(6)
gate      MEN $x(6)
diffusion MEN $right(6) $latch_end

# Latch pmos
diffusion MCP $left $x(1)
gate      MCP $x(1)
shared    MCP MDP $right(1) $x(2)
gate      MDP $x(2)
shared    MDP MTP $right(2) $x(3)
gate      MTP $x(3)
shared    MTP MFP1 $right(3) $x(4)
gate      MFP1 $x(4)
shared    MFP1 MFP2 $right(4) $x(5)
gate      MFP2 $x(5)
shared    MFP2 MEP $right(5) $x(6)
gate      MEP $x(6)
diffusion MEP $right(6) $latch_end

# NAND and driver nmos
diffusion MNN1 $nand_start $x(7)
gate      MNN1 $x(7)
shared    MNN1 MNN2 $right(7) $x(8)
gate      MNN2 $x(8)
shared    MNN2 MQN $right(8) $x(9)
gate      MQN $x(9)
diffusion MQN $right(9) $nand_end

# NAND and driver pmos
diffusion MNP1 $nand_start $x(7)
gate      MNP1 $x(7)
shared    MNP1 MNP2 $right(7) $x(8)
gate      MNP2 $x(8)
shared    MNP2 MQP $right(8) $x(9)
gate      MQP $x(9)
diffusion MQP $right(9) $nand_end

# ---------------------------------------------------------------------------
# Poly
# ---------------------------------------------------------------------------

set poly_bottom [expr {$nbottom - 0.13}]
set poly_top    [expr {$ptop + 0.13}]

# Endcaps of every gate
foreach k {1 2 3 4 5 6 7 8 9} {
    frame::rect poly $x($k) $poly_bottom $right($k) $nbottom
    frame::rect poly $x($k) $ptop $right($k) $poly_top
}

# Gates shared by both rows
foreach {k n p} {1 MCN MCP  2 MDN MDP  5 MFN2 MFP2  6 MEN MEP  7 MNN1 MNP1  8 MNN2 MNP2  9 MQN MQP} {
    frame::rect poly $x($k) [lindex [extent $n] 1] $right($k) [lindex [extent $p] 0]
}

# Pass gate and feedback cross over: CLK drives MTP and MFN1 through a poly
# bar, CN drives MTN and MFP1 through contacts on either side of it
set bar_bottom [expr {$clock_y - 0.08}]
set bar_top    [expr {$clock_y + 0.25}]
frame::rect poly $x(3) [lindex [extent MTN] 1] $right(3) $cn_y
frame::rect poly $x(3) $bar_bottom $right(3) [lindex [extent MTP] 0]
frame::rect poly $x(4) [lindex [extent MFN1] 1] $right(4) $bar_top
frame::rect poly $x(4) $enable_y $right(4) [lindex [extent MFP1] 0]
frame::rect poly $x(3) $bar_bottom [expr {$center(4) + 0.135}] $bar_top

# Poly contacts
poly_contact $center(1) $clock_y
poly_contact $center(2) $enable_y
poly_contact $center(3) $cn_y
poly_contact $center(4) $clock_y
poly_contact $center(4) $enable_y
poly_contact $center(5) $e_y
poly_contact $center(6) $high_y
poly_contact $center(7) $clock_y
poly_contact $center(8) $enable_y
clear_of_diffusion $clock_y  MCN MDN MCP MDP
clear_of_diffusion $enable_y MCN MDN MTN MCP MDP MTP
clear_of_diffusion $cn_y     MTN
clear_of_diffusion $clock_y  MTN MFN1 MFN2 MTP MFP1 MFP2
clear_of_diffusion $enable_y MTN MFN1 MFN2 MTP MFP1 MFP2
clear_of_diffusion $e_y      MFN1 MFN2 MEN
clear_of_diffusion $high_y   MFP2 MEP
clear_of_diffusion $clock_y  MNN1 MNN2 MNP1 MNP2
clear_of_diffusion $enable_y MNN1 MNN2 MQN MNP1 MNP2 MQP

# ---------------------------------------------------------------------------
# Diffusion contacts
# ---------------------------------------------------------------------------

foreach k {1 2 3 4 5 6 7 8 9} {
    set next($k) [expr {$right($k) + 0.055}]
}
set cn_x   [expr {$left + 0.04}]
set gn_x   [expr {$center(2) + 0.255}]
set m_x    [expr {$center(3) + 0.255}]
set e_x    $next(6)
set ng_x   [expr {$nand_start + 0.04}]
set nk_x   $next(7)
set gclk_x $next(9)
set vgnd_x [snap [expr {($right(8) + $x(9) - 0.17) / 2.0}]]

# Rails
set span(rail1_n) [rail_contacts $next(1) MCN MDN]
set span(rail1_p) [rail_contacts $next(1) MCP MDP]
set span(rail5_n) [rail_contacts $next(5) MFN2 MEN]
set span(rail5_p) [rail_contacts $next(5) MFP2 MEP]
set span(rail7_p) [rail_contacts $ng_x MNP1]
set span(rail9_n) [rail_contacts $vgnd_x MNN2 MQN]
set span(rail9_p) [rail_contacts $vgnd_x MNP2 MQP]

# Signals, capped where they meet the routing
set span(cn_n)   [contacts $cn_x 0.54 MCN]
set span(cn_p)   [contacts $cn_x 0.54 MCP]
set span(gn_n)   [contacts $gn_x Inf MDN MTN]
set span(gn_p)   [contacts $gn_x Inf MDP MTP]
set span(m_n)    [contacts $m_x Inf MTN MFN1]
set span(m_p)    [contacts $m_x Inf MTP MFP1]
set span(e_n)    [contacts $e_x Inf MEN]
set span(e_p)    [contacts $e_x 0.54 MEP]
set span(ng_n)   [contacts $ng_x 0.65 MNN1]
set span(ng_p)   [contacts $nk_x 0.54 MNP1 MNP2]
set span(gclk_n) [contacts $gclk_x 0.65 MQN]
set span(gclk_p) [contacts $gclk_x 0.65 MQP]

foreach name [array names span] {
    lassign $span($name) li_bottom($name) li_top($name)
}

# ---------------------------------------------------------------------------
# Local interconnect
# ---------------------------------------------------------------------------

# CN, moved to the left margin to clear the CLK pad
set margin 0.13
frame::rect locali $cn_x $li_bottom(cn_n) [expr {$cn_x + 0.17}] $li_top(cn_n)
frame::rect locali $cn_x $li_bottom(cn_p) [expr {$cn_x + 0.17}] $li_top(cn_p)
frame::rect locali $margin [expr {$li_top(cn_n) - 0.17}] [expr {$cn_x + 0.17}] $li_top(cn_n)
frame::rect locali $margin $li_bottom(cn_p) [expr {$cn_x + 0.17}] [expr {$li_bottom(cn_p) + 0.17}]
frame::rect locali $margin [expr {$li_top(cn_n) - 0.17}] [expr {$margin + 0.17}] [expr {$li_bottom(cn_p) + 0.17}]

# CN riser from the MTN contact up to the CN wire
frame::rect locali [expr {$center(3) - 0.085}] [expr {$cn_y - 0.08}] [expr {$center(3) + 0.085}] [expr {$enable_y + 0.25}]

# GN and M straight through
frame::rect locali $gn_x $li_bottom(gn_n) [expr {$gn_x + 0.17}] $li_top(gn_p)
frame::rect locali $m_x $li_bottom(m_n) [expr {$m_x + 0.17}] $li_top(m_p)

# M to the gates of MEN and MEP
frame::rect locali $m_x $high_y [expr {$center(6) + 0.085}] [expr {$high_y + 0.17}]
need {$high_y + 0.25 + 0.17 <= min($li_bottom(rail5_p), $li_bottom(e_p))} "contacts too close to the M contact"

# E, moved right of the M pad, and its run to the gates of MFN2 and MFP2
set e_strip [expr {$center(6) + 0.255}]
frame::rect locali $e_x $li_bottom(e_n) [expr {$e_x + 0.17}] $li_top(e_n)
frame::rect locali $e_x $li_bottom(e_p) [expr {$e_x + 0.17}] $li_top(e_p)
frame::rect locali $e_strip [expr {$li_top(e_n) - 0.17}] [expr {$e_strip + 0.17}] [expr {$li_bottom(e_p) + 0.17}]
frame::rect locali [expr {$center(5) - 0.085}] $e_y [expr {$e_strip + 0.17}] [expr {$e_y + 0.17}]
need {$e_y - 0.08 >= $li_top(rail5_n) + 0.17} "VGND contact too close to the E contact"

# NG: MNN1 drain, MNP1 and MNP2 drains, driver gate
set ng_low  [expr {$clock_y - 0.08 - 0.17 - 0.17}]
set ng_high [expr {$li_bottom(gclk_p) - 0.17}]
set ng_gate [expr {max($ng_low + 0.08, $nbottom + max($width(MNN2), $width(MQN)) + 0.19)}]
need {$ng_low >= max($li_top(gclk_n), $li_top(rail9_n)) + 0.17} "contacts too close to the NG wire"
need {$ng_high <= $li_bottom(rail9_p) - 0.17} "VPWR contact too close to the NG wire"
need {$ng_high - 0.17 >= $enable_y + 0.25 + 0.17} "GCLK contacts too close to the NG wire"
need {$ng_gate + 0.25 + 0.21 <= $enable_y - 0.08} "MQN too wide for the NG contact"
clear_of_diffusion $ng_gate MNN2 MQN MNP2 MQP
frame::rect locali $ng_x $li_bottom(ng_n) [expr {$ng_x + 0.17}] [expr {$ng_low + 0.17}]
frame::rect locali $ng_x $ng_low [expr {$center(9) + 0.085}] [expr {$ng_low + 0.17}]
frame::rect locali [expr {$center(9) - 0.085}] $ng_low [expr {$center(9) + 0.085}] $ng_high
frame::rect locali $nk_x [expr {$ng_high - 0.17}] [expr {$center(9) + 0.085}] $ng_high
frame::rect locali $nk_x [expr {$ng_high - 0.17}] [expr {$nk_x + 0.17}] $li_top(ng_p)
poly_contact $center(9) $ng_gate

# GCLK, moved right of the NG riser and out to the next track
set gclk_strip [expr {$center(9) + 0.27}]
set gclk_track [expr {0.23 + 0.46 * ceil(($gclk_strip + 0.085 - 0.23) / 0.46 - 1e-6)}]
set gclk_edge  [expr {max($gclk_strip + 0.17, $gclk_track + 0.085)}]
need {$gclk_edge <= $cell_width - 0.085} "GCLK strip reaches the right keep-out"
frame::rect locali $gclk_x $li_bottom(gclk_n) [expr {$gclk_x + 0.17}] $li_top(gclk_n)
frame::rect locali $gclk_x $li_bottom(gclk_p) [expr {$gclk_x + 0.17}] $li_top(gclk_p)
set gclk_bottom [expr {$li_top(gclk_n) - 0.17}]
set gclk_top    [expr {$li_bottom(gclk_p) + 0.17}]
frame::rect locali $gclk_strip $gclk_bottom $gclk_edge $gclk_top

# CLK and GATE pins
need {$pin_low >= max($li_top(cn_n), $li_top(rail1_n)) + 0.17} "contacts too close to the CLK and GATE pins"
need {$pin_high <= min($li_bottom(cn_p), $li_bottom(rail1_p)) - 0.17} "contacts too close to the CLK and GATE pins"
set clk_track [nearest_track $center(1)]
set clk_left  [expr {min($center(1), $clk_track) - 0.085}]
set clk_right [expr {max($center(1), $clk_track) + 0.085}]
frame::rect locali $clk_left $pin_low $clk_right $pin_high
frame::rect locali [expr {$center(2) - 0.085}] $pin_low [expr {$center(2) + 0.085}] $pin_high

# ---------------------------------------------------------------------------
# Metal1
# ---------------------------------------------------------------------------

# CLK: its pin, the poly bar and the NAND gate
via $center(1) $clock_y
via $center(4) $clock_y
via $center(7) $clock_y
frame::rect metal1 [expr {$center(1) - 0.145}] [expr {$clock_y - 0.03}] [expr {$center(7) + 0.145}] [expr {$clock_y + 0.20}]

# CN: the margin strip, the MTN riser and the MFP1 gate
set margin_center [expr {$margin + 0.085}]
via $margin_center $enable_y
via $center(3) $enable_y
via $center(4) $enable_y
frame::rect metal1 [expr {$margin - 0.03}] [expr {$enable_y - 0.03}] [expr {$center(4) + 0.145}] [expr {$enable_y + 0.20}]
frame::rect metal1 [expr {$margin - 0.03}] [expr {$enable_y - 0.06}] [expr {$margin + 0.20}] [expr {$enable_y + 0.23}]

# E: its strip and the NAND gate
via [expr {$e_strip + 0.085}] $enable_y
via $center(8) $enable_y
frame::rect metal1 [expr {$e_strip - 0.06}] [expr {$enable_y - 0.03}] [expr {$center(8) + 0.145}] [expr {$enable_y + 0.20}]

# ---------------------------------------------------------------------------
# Labels and ports
# ---------------------------------------------------------------------------

probe_label M locali $m_x [expr {$clock_y - 0.08}] [expr {$m_x + 0.17}] [expr {$clock_y + 0.25}]
probe_label E locali $e_strip [expr {$enable_y + 0.40}] [expr {$e_strip + 0.17}] [expr {$enable_y + 0.57}]

frame::implants
# Magic trims a label box that holds an mcon, so CLK is labelled above its contact
frame::port CLK  locali $clk_left [expr {$clock_y + 0.17}] $clk_right $pin_high input signal
frame::port GATE locali [expr {$center(2) - 0.085}] $pin_low [expr {$center(2) + 0.085}] $pin_high input signal
frame::port GCLK locali $gclk_strip $gclk_bottom $gclk_edge $gclk_top output signal
frame::supplies
frame::finish CORE cells/ag12t_dlclkp_1/ag12t_dlclkp_1.tcl
quit -noprompt
