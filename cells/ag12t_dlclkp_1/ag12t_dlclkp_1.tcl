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
set width(MQN)  0.60
set width(MQP)  0.85

frame::load_template

# ---------------------------------------------------------------------------
# Frame values
# ---------------------------------------------------------------------------

# Every nfet hangs from ntop and every pfet stands on pbottom, so the gate
# columns across the gap stay short. The gap holds one li1 track or one
# poly contact, 0.19 um from ndiff and 0.235 um from pdiff.
set sites   12
set ntop    1.56
set pbottom 2.17
set gap_y   1.765                 ;# poly contacts and li1 in the gap

# Tracks outside the rows, by the bottom of their cuts. CN and CLK move
# away from the rows when the clock devices are wider.
set e_y         0.255             ;# E, lowest above the VGND rail
set low_y       0.780             ;# CN under the n row, at most
set clock_y     2.825             ;# CLK over the p row, at least
set clock_track 2.890             ;# CLK pin track, by its centre

# Gate columns by left edge, from the E inverter to the output inverter,
# where no diffusion steps around MD. The pass gate and feedback rows cross
# over: MFN1 and MTP take CLK, MTN and MFP1 take CN.
array set gate {
    me    0.400
    mf2   0.855
    mf1   1.215
    mt    1.935
    md    2.365
    mc    2.795
    mn1   3.845
    mn2   4.295
    mq    4.895
}

# Contact columns by left edge, where no diffusion steps around MD
array set contact {
    e     0.175
    rail1 0.605
    m     1.420
    gn    2.140
    rail5 2.570
    cn    3.000
    ng_n  3.620
    ng_p  4.050
    rail9 4.550
    gclk  5.100
}

# Diffusion strips of the latch and the NAND with the output inverter
set latch_left  0.135
set latch_right 3.210
set nand_left   3.580
set nand_right  5.310

set latch_n {me MEN mf2 MFN2 mf1 MFN1 mt MTN md MDN mc MCN}
set latch_p {me MEP mf2 MFP2 mf1 MFP1 mt MTP md MDP mc MCP}
set nand_n  {mn1 MNN1 mn2 MNN2 mq MQN}
set nand_p  {mn1 MNP1 mn2 MNP2 mq MQP}

# ---------------------------------------------------------------------------
# Helpers
# ---------------------------------------------------------------------------

proc rect {layer x1 y1 x2 y2} {
    frame::rect $layer $x1 $y1 $x2 $y2
}

proc nbottom {device} {
    return [expr {$::ntop - $::width($device)}]
}

proc ptop {device} {
    return [expr {$::pbottom + $::width($device)}]
}

# Bottom of the ndiff, or top of the pdiff, that every device given shares
proc shared_nbottom {devices} {
    return [tcl::mathfunc::max {*}[lmap device $devices {nbottom $device}]]
}

proc shared_ptop {devices} {
    return [tcl::mathfunc::min {*}[lmap device $devices {ptop $device}]]
}

# Extra gap for a diffusion step between two gate columns, 0.325 um in all
# against the contacted 0.28 um, when any pair of devices differs in width
proc step_room {args} {
    foreach {left right} $args {
        if {abs($::width($left) - $::width($right)) > 1e-6} {
            return 0.045
        }
    }
    return 0
}

# Diffusion of one row, a rectangle for each device between its steps.
# Where neighbours differ in width, the wider keeps its width for 0.25 um
# past its gate (poly.7) and the step stays 0.075 um clear of the narrower
# gate (poly.4).
proc diffusion {row left right devices} {
    set edges [list $left]
    foreach {column device} [lrange $devices 0 end-2] {next next_device} [lrange $devices 2 end] {
        set gap_left  [expr {$::gate($column) + 0.15}]
        set gap_right $::gate($next)
        set wider [expr {$::width($device) - $::width($next_device)}]
        if {abs($wider) < 1e-6} {
            lappend edges $gap_left
            continue
        }
        frame::need {[frame::fits 0.325 [expr {$gap_right - $gap_left}]]} \
            "$device and $next_device differ in width with no room for the step"
        lappend edges [expr {$wider > 0 ? $gap_left + 0.25 : $gap_right - 0.25}]
    }
    lappend edges $right
    foreach {column device} $devices x1 [lrange $edges 0 end-1] x2 [lrange $edges 1 end] {
        if {$row eq "n"} {
            rect ndiff $x1 [nbottom $device] $x2 $::ntop
        } else {
            rect pdiff $x1 $::pbottom $x2 [ptop $device]
        }
    }
}

# Gate over its diffusion, end caps included
proc nfet {column device} {
    set x $::gate($column)
    set bottom [nbottom $device]
    rect nfet $x $bottom [expr {$x + 0.15}] $::ntop
    rect poly $x [expr {$bottom - 0.13}] [expr {$x + 0.15}] $bottom
    rect poly $x $::ntop [expr {$x + 0.15}] [expr {$::ntop + 0.13}]
}

proc pfet {column device} {
    set x $::gate($column)
    set top [ptop $device]
    rect pfethvt $x $::pbottom [expr {$x + 0.15}] $top
    rect poly $x [expr {$::pbottom - 0.13}] [expr {$x + 0.15}] $::pbottom
    rect poly $x $top [expr {$x + 0.15}] [expr {$top + 0.13}]
}

# Poly along a gate column
proc column {column y1 y2} {
    set x $::gate($column)
    rect poly $x $y1 [expr {$x + 0.15}] $y2
}

# Poly contact with its lower left corner at x, y. The poly reaches 0.08 um
# past the cut along y, or along x when long is x.
proc pad {x y {long y}} {
    lassign [expr {$long eq "y" ? {0.05 0.08} : {0.08 0.05}}] ex ey
    rect poly [expr {$x - $ex}] [expr {$y - $ey}] [expr {$x + 0.17 + $ex}] [expr {$y + 0.17 + $ey}]
    rect polycont $x $y [expr {$x + 0.17}] [expr {$y + 0.17}]
}

# Poly contact centred on a gate column
proc gate_pad {column y {long y}} {
    pad [expr {$::gate($column) - 0.01}] $y $long
}

# Diffusion contacts over a device's span with their li1, returns the
# bottom of the first cut and the top of the last. Without a pad the caller
# gives the li1 its 0.08 um along x.
proc contacts {type column y1 y2 {pad 1}} {
    set x $::contact($column)
    set count [frame::stack $type $x [expr {$x + 0.17}] [expr {$y1 + 0.06}] [expr {$y2 - 0.06}]]
    set first [expr {($y1 + $y2) / 2.0 - ($count * 0.34 - 0.17) / 2.0}]
    set last  [expr {$first + ($count - 1) * 0.34 + 0.17}]
    if {$pad} {
        rect locali $x [expr {$first - 0.08}] [expr {$x + 0.17}] [expr {$last + 0.08}]
    }
    return [list $first $last]
}

# li1 strip over a contact column
proc strip {column y1 y2} {
    set x $::contact($column)
    rect locali $x $y1 [expr {$x + 0.17}] $y2
}

proc mcon {x y} {
    rect viali $x $y [expr {$x + 0.17}] [expr {$y + 0.17}]
}

proc probe_label {name layer x1 y1 x2 y2} {
    box [frame::um $x1] [frame::um $y1] [frame::um $x2] [frame::um $y2]
    label $name center $layer
}

# ---------------------------------------------------------------------------
# Width checks and placement
# ---------------------------------------------------------------------------

foreach device {MNN2 MNP1 MNP2} {
    frame::need {$width($device) == $width(MNN1)} "NAND devices must share one width"
}

# MT and MC of another width than MD widen the gaps beside it by 0.045 um
# each. All that lies right of MD moves along except the output inverter,
# whose gap to MNN2 and MNP2 has room to spare.
set room_gn    [step_room MTN MDN MTP MDP]
set room_rail5 [step_room MDN MCN MDP MCP]
set shift      [expr {$room_gn + $room_rail5}]
set gate(md)       [expr {$gate(md) + $room_gn}]
set contact(rail5) [expr {$contact(rail5) + $room_gn}]
foreach column {mc mn1 mn2} {
    set gate($column) [expr {$gate($column) + $shift}]
}
foreach column {cn ng_n ng_p rail9} {
    set contact($column) [expr {$contact($column) + $shift}]
}
set latch_right [expr {$latch_right + $shift}]
set nand_left   [expr {$nand_left + $shift}]
frame::need {[frame::fits [expr {$contact(rail9) + 0.17 + 0.055}] $gate(mq)]} "the rail contacts run into MQN"

# CN and CLK pads keep 0.19 um to ndiff and 0.235 um to pdiff
set latch_nbottom [tcl::mathfunc::min {*}[lmap {column device} $latch_n {nbottom $device}]]
set latch_ptop    [tcl::mathfunc::max {*}[lmap {column device} $latch_p {ptop $device}]]
set low_y   [expr {min($low_y, $latch_nbottom - 0.17 - 0.19)}]
set clock_y [expr {max($clock_y, $latch_ptop + 0.235)}]
set high_y  [expr {$clock_y + 0.34}]
frame::need {[frame::fits [expr {$e_y + 0.34}] $low_y]} "latch nfets too wide for the CN track under them"
frame::need {[frame::fits [expr {$high_y + 0.34}] [expr {[frame::value height] - 0.085}]]} \
    "latch pfets too wide for the CN track over them"
frame::need {[frame::fits [expr {$e_y + 0.17 + 0.19}] [nbottom MNN2]]} "MNN2 too wide for its E contact"
foreach device {MNP1 MQP} {
    frame::need {[frame::fits [expr {[ptop $device] + 0.13 + 0.105}] [frame::value height]]} "$device too wide for the row"
}

set cell_width [expr {$sites * [frame::value site_width]}]
frame::need {[frame::fits [expr {$nand_right + 0.135}] $cell_width]} "diffusion reaches the right keep-out"

frame::start ag12t_dlclkp_1 $sites

# ---------------------------------------------------------------------------
# Diffusion and gates
# ---------------------------------------------------------------------------

diffusion n $latch_left $latch_right $latch_n
diffusion p $latch_left $latch_right $latch_p
diffusion n $nand_left $nand_right $nand_n
diffusion p $nand_left $nand_right $nand_p

foreach {column n p} {
    me  MEN  MEP
    mf2 MFN2 MFP2
    mf1 MFN1 MFP1
    mt  MTN  MTP
    md  MDN  MDP
    mc  MCN  MCP
    mn1 MNN1 MNP1
    mn2 MNN2 MNP2
    mq  MQN  MQP
} {
    nfet $column $n
    pfet $column $p
}

# Straight columns across the gap
foreach column {me mf2 md mc mn1 mn2 mq} {
    column $column $ntop $pbottom
}

# ---------------------------------------------------------------------------
# Pass gate and feedback crossover
# ---------------------------------------------------------------------------

# CLK steps up from MFN1 to MTP, 0.21 um clear of the CN end caps of MTN
# and MFP1. The step sets the M node at 0.57 um.
set x1 $gate(mf1)
set x2 $gate(mt)
frame::need {[frame::fits 0.72 [expr {$x2 - $x1}]]} "the CLK step needs 0.57 um between MFN1 and MTN"
rect poly $x1 1.635 [expr {$x1 + 0.51}] 1.785
rect poly [expr {$x1 + 0.36}] 1.635 [expr {$x1 + 0.51}] 2.075
rect poly [expr {$x1 + 0.36}] 1.925 [expr {$x2 + 0.15}] 2.075
rect poly $x2 1.925 [expr {$x2 + 0.15}] $pbottom

# CN of MTN below the n row, CN of MFP1 above the p row
column mt [expr {$low_y - 0.08}] [nbottom MTN]
gate_pad mt $low_y
column mf1 [ptop MFP1] [expr {$high_y + 0.25}]
gate_pad mf1 $high_y

# ---------------------------------------------------------------------------
# Gate contacts
# ---------------------------------------------------------------------------

# M of the E inverter, right of the gate to clear the E strap
pad [expr {$gate(me) + 0.025}] $gap_y

# E of MFN2 and MNN2 below the rows
column mf2 [expr {$e_y - 0.08}] [nbottom MFN2]
gate_pad mf2 $e_y
column mn2 [expr {$e_y - 0.08}] [nbottom MNN2]
gate_pad mn2 $e_y

# CLK of MTP and MC above the p row, and from MC to the NAND under the CN
# strap
column mt [ptop MTP] [expr {$clock_y + 0.25}]
gate_pad mt $clock_y
column mc [ptop MCP] [expr {$clock_y + 0.25}]
gate_pad mc $clock_y
rect poly [expr {$gate(mc) + 0.15}] 1.70 $gate(mn1) 1.85

# GATE and NG in the gap
gate_pad md $gap_y
gate_pad mq $gap_y

# ---------------------------------------------------------------------------
# Diffusion contacts
# ---------------------------------------------------------------------------

# Between devices of two widths the cuts stay on the narrower diffusion
foreach {column n p} {
    e     MEN         MEP
    rail1 {MEN MFN2}  {MEP MFP2}
    m     {MFN1 MTN}  {MFP1 MTP}
    gn    {MTN MDN}   {MTP MDP}
    rail5 {MDN MCN}   {MDP MCP}
    cn    MCN         MCP
} {
    lassign [contacts ndiffc $column [shared_nbottom $n] $ntop] n_cut($column) n_top($column)
    lassign [contacts pdiffc $column $pbottom [shared_ptop $p]] p_cut($column) p_top($column)
}
lassign [contacts ndiffc ng_n  [nbottom MNN1] $ntop] n_cut(ng) n_top(ng)
lassign [contacts pdiffc ng_n  $pbottom [ptop MNP1]] p_cut(vpwr7) p_top(vpwr7)
lassign [contacts pdiffc ng_p  $pbottom [ptop MNP1]] p_cut(ng) p_top(ng)
lassign [contacts ndiffc rail9 [shared_nbottom {MNN2 MQN}] $ntop] n_cut(rail9) n_top(rail9)
lassign [contacts pdiffc rail9 $pbottom [shared_ptop {MNP2 MQP}]] p_cut(rail9) p_top(rail9)
lassign [contacts ndiffc gclk  [nbottom MQN] $ntop 0] n_cut(gclk) n_top(gclk)
lassign [contacts pdiffc gclk  $pbottom [ptop MQP] 0] p_cut(gclk) p_top(gclk)

# ---------------------------------------------------------------------------
# Rails
# ---------------------------------------------------------------------------

set height [frame::value height]

# VPWR in li1 where no track passes above the p row
strip rail1 $p_top(rail1) $height
strip ng_n  $p_top(vpwr7) $height
strip rail9 $p_top(rail9) $height

# VGND in metal1 over the E and CN tracks
foreach column {rail1 rail5 rail9} {
    set x $contact($column)
    mcon $x $n_cut($column)
    rect metal1 [expr {$x - 0.03}] 0 [expr {$x + 0.20}] [expr {$n_cut($column) + 0.23}]
}

# VPWR of MD and MC in metal1 over the CLK and CN tracks. It steps right
# below the CLK track to leave track x = 2.53 free for the CLK pin.
set x $contact(rail5)
mcon $x $p_cut(rail5)
rect metal1 [expr {$x - 0.03}] [expr {$p_cut(rail5) - 0.06}] 2.955 [expr {$p_top(rail5) + 0.06}]
rect metal1 2.815 [expr {$p_cut(rail5) - 0.06}] 2.955 $height

# ---------------------------------------------------------------------------
# E
# ---------------------------------------------------------------------------

# Strap moved to the side in the gap to clear the M pad
set x    $contact(e)
set side 0.085
rect locali $side $n_cut(e) [expr {$x + 0.17}] $n_top(e)
rect locali $side $n_cut(e) [expr {$side + 0.17}] $p_top(e)
rect locali $side $p_cut(e) [expr {$x + 0.17}] $p_top(e)

# Down to the track under both rows, out to MFN2 and MNN2
strip e $e_y $n_top(e)
rect locali $x $e_y [expr {$gate(mn2) + 0.24}] [expr {$e_y + 0.17}]

# ---------------------------------------------------------------------------
# M and GN
# ---------------------------------------------------------------------------

strip m $n_cut(m) $p_top(m)
set x [expr {$gate(me) + 0.025}]
rect locali $x $gap_y [expr {$contact(m) + 0.17}] [expr {$gap_y + 0.17}]
rect locali $x [expr {$gap_y - 0.08}] [expr {$x + 0.17}] [expr {$gap_y + 0.25}]

# GN crosses the gap left of the MT gate, out of the way of the GATE pin
set jog [expr {$contact(m) + 0.34}]
set x   [expr {$contact(gn) + 0.17}]
rect locali $jog $n_cut(gn) $x $n_top(gn)
rect locali $jog $p_cut(gn) $x $p_top(gn)
rect locali $jog $n_cut(gn) [expr {$jog + 0.17}] $p_top(gn)

# ---------------------------------------------------------------------------
# CN
# ---------------------------------------------------------------------------

# Drains, then under the n row to MTN
strip cn $low_y $p_top(cn)
rect locali [expr {$gate(mt) - 0.09}] $low_y [expr {$contact(cn) + 0.17}] [expr {$low_y + 0.17}]

# Over the p row to MFP1, moved right to clear the CLK pad of MC
set edge [expr {$gate(mc) + 0.58}]
rect locali $contact(cn) [expr {$p_cut(cn) - 0.08}] $edge [expr {$p_top(cn) + 0.08}]
rect locali [expr {$edge - 0.17}] $p_cut(cn) $edge [expr {$high_y + 0.17}]
rect locali [expr {$gate(mf1) - 0.09}] $high_y $edge [expr {$high_y + 0.17}]

# ---------------------------------------------------------------------------
# NG and GCLK
# ---------------------------------------------------------------------------

strip ng_n $n_top(ng) [expr {$gap_y + 0.17}]
rect locali $contact(ng_n) $gap_y [expr {$gate(mq) + 0.16}] [expr {$gap_y + 0.17}]
strip ng_p $gap_y $p_cut(ng)

# The NG cut of MQ takes its 0.08 um along y, since GCLK is close on the right
set x [expr {$gate(mq) - 0.01}]
rect locali $x [expr {$gap_y - 0.08}] [expr {$x + 0.17}] [expr {$gap_y + 0.25}]

# GCLK widened right for track x = 5.29, 0.17 um clear of the NG pad. Its
# pads reach tracks y = 0.85 and 2.89 beyond the cuts of the narrow output
# devices, which keeps four crossings.
set x      [expr {$contact(gclk) - 0.08}]
set right  5.395
set bottom [expr {min($n_cut(gclk), 0.765)}]
set top    [expr {max($p_top(gclk), 2.975)}]
rect locali $x $bottom $right $n_top(gclk)
rect locali $x $p_cut(gclk) $right $top
rect locali [expr {$right - 0.17}] $n_top(gclk) $right $p_cut(gclk)

# ---------------------------------------------------------------------------
# Pins
# ---------------------------------------------------------------------------

# CLK over the p row from MTP to MC, on tracks x = 2.07 and 2.53
set clk_pin [list [expr {$gate(mt) - 0.09}] [expr {$clock_track - 0.085}] \
    [expr {$gate(mc) + 0.24}] [expr {$clock_y + 0.17}]]
foreach column {gn rail5 cn} {
    frame::need {[frame::fits [expr {$p_top($column) + 0.25}] [lindex $clk_pin 1]]} "latch pfet contacts run into the CLK pin"
}
rect locali {*}$clk_pin

# GATE in the gap on track x = 2.53 only. A second track would take the pin
# over MC and push the CN strap right, which adds about 0.07 fF to CLK and
# CN together.
set gate_pin [list [expr {$gate(md) - 0.09}] $gap_y [expr {$gate(md) + 0.25}] [expr {$gap_y + 0.19}]]
rect locali {*}$gate_pin

# ---------------------------------------------------------------------------
# Labels and ports
# ---------------------------------------------------------------------------

probe_label M locali $contact(m) 1.975 [expr {$contact(m) + 0.17}] $p_cut(m)
probe_label E locali $side [expr {$n_top(e) + 0.08}] [expr {$side + 0.17}] $p_cut(e)

frame::implants
# Port labels sit clear of the cuts, which Magic would trim them around
frame::port CLK  locali [expr {$gate(mt) + 0.16}] [lindex $clk_pin 1] \
    [expr {$gate(mc) - 0.01}] [lindex $clk_pin 3] input signal
frame::port GATE locali [expr {$gate(md) + 0.16}] $gap_y {*}[lrange $gate_pin 2 3] input signal
frame::port GCLK locali [expr {$right - 0.17}] $n_top(gclk) $right $p_cut(gclk) output signal
frame::supplies
frame::finish CORE cells/ag12t_dlclkp_1/ag12t_dlclkp_1.tcl
quit -noprompt
