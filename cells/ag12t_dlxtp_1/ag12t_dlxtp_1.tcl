# ---------------------------------------------------------------------------
# ag12t_dlxtp_1.tcl  positive D latch, Magic generator
# ---------------------------------------------------------------------------

source [file join [file dirname [info script]] .. .. magic frame.tcl]
frame::load_template

# Device widths, by schematic name
set w(MGN)  0.42
set w(MGP)  0.42
set w(MTN)  0.42
set w(MTP)  0.42
set w(MFN1) 0.42
set w(MFP1) 0.42
set w(MFN2) 0.42
set w(MFP2) 0.42
set w(MSN)  0.42
set w(MSP)  0.42
set w(MXN)  0.42
set w(MXP)  0.65
set w(MQN)  0.65
set w(MQP)  0.85
set w(MDN)  0.42
set w(MDP)  0.65

# Every nfet hangs from ntop and every pfet stands on pbottom, so that the
# poly crossing between them stays short. The gap holds one li1 track or one
# poly contact, which needs 0.19 um to ndiff and 0.235 um to pdiff.
set sites   13
set ntop    1.56
set pbottom 2.17

# Gate columns, left to right. The n and p rows of the latch core run in
# opposite orders, so that GATE (MTN, MFP1) and GN (MFN1, MTP) each have one
# straight column. MFP2 and MFN2 are then alone in their columns.
array set x {
    mg    0.475
    mfp2  0.950
    gate  1.425
    gn    1.900
    mfn2  2.330
    ms    2.910
    mx    3.860
    mq    4.490
    md    5.465
}

# Diffusion contact columns
array set cx {
    vgnd1 0.260   gn_n  0.690   gn_p  0.260   vpwr1 0.690
    dn_n  1.210   m     1.640   dn_p  2.115   vgnd2 2.545
    vpwr2 2.695   mb    3.125   qn    3.645   rail3 4.235
    q     4.705   dn_d  5.250   rail4 5.680
}

# Tracks outside the rows, by the centre of their cuts
set gap_y   1.85                  ;# M and QN pads in the gap
set gn_y    0.735                 ;# GN under the n row
set mb_y    0.485                 ;# MB under the n row, to MX
set mfn2_y  0.635                 ;# MB pad of MFN2
set gate_y  3.04                  ;# GATE pad over MGP
set mfp2_y  3.22                  ;# MB pad of MFP2
set d_y     3.49                  ;# D pad over MDP
set dn_y    2.80                  ;# DN in metal1 over the p row

# ---------------------------------------------------------------------------
# Drawing helpers
# ---------------------------------------------------------------------------

proc rect {layer x1 y1 x2 y2} {
    frame::rect $layer $x1 $y1 $x2 $y2
}

proc nbottom {device} {
    return [expr {$::ntop - $::w($device)}]
}

proc ptop {device} {
    return [expr {$::pbottom + $::w($device)}]
}

# Gate with its end caps
proc nfet {column device} {
    set c $::x($column)
    set bottom [nbottom $device]
    rect nfet [expr {$c - 0.075}] $bottom [expr {$c + 0.075}] $::ntop
    rect poly [expr {$c - 0.075}] [expr {$bottom - 0.13}] [expr {$c + 0.075}] $bottom
    rect poly [expr {$c - 0.075}] $::ntop [expr {$c + 0.075}] [expr {$::ntop + 0.13}]
}

proc pfet {column device} {
    set c $::x($column)
    set top [ptop $device]
    rect pfethvt [expr {$c - 0.075}] $::pbottom [expr {$c + 0.075}] $top
    rect poly [expr {$c - 0.075}] [expr {$::pbottom - 0.13}] [expr {$c + 0.075}] $::pbottom
    rect poly [expr {$c - 0.075}] $top [expr {$c + 0.075}] [expr {$top + 0.13}]
}

# Poly along a gate column
proc column {column y1 y2} {
    set c $::x($column)
    rect poly [expr {$c - 0.075}] $y1 [expr {$c + 0.075}] $y2
}

# Where the diffusion steps between two neighbouring gates of different
# widths. The wider device keeps 0.25 um of diffusion past its gate, and
# the end cap of the narrower one keeps 0.075 um to the step.
proc step {left right} {
    lassign $left  lcolumn ldevice
    lassign $right rcolumn rdevice
    set ledge [expr {$::x($lcolumn) + 0.075}]
    set redge [expr {$::x($rcolumn) - 0.075}]
    if {$::w($ldevice) > $::w($rdevice)} {
        set at [expr {$ledge + 0.25}]
        frame::need {[frame::fits [expr {$at + 0.075}] $redge]} "$ldevice and $rdevice too close for their step"
    } elseif {$::w($ldevice) < $::w($rdevice)} {
        set at [expr {$redge - 0.25}]
        frame::need {[frame::fits [expr {$ledge + 0.075}] $at]} "$ldevice and $rdevice too close for their step"
    } else {
        set at [expr {($ledge + $redge) / 2.0}]
    }
    return $at
}

# Height shared by the given devices, for contacts between them
proc nspan {args} {
    return [list [tcl::mathfunc::max {*}[lmap device $args {nbottom $device}]] $::ntop]
}

proc pspan {args} {
    return [list $::pbottom [tcl::mathfunc::min {*}[lmap device $args {ptop $device}]]]
}

# Contact stack over a diffusion span, covered in li1. Returns the li1 span.
proc contacts {type xc span} {
    lassign $span y1 y2
    set count [frame::stack $type [expr {$xc - 0.085}] [expr {$xc + 0.085}] \
        [expr {$y1 + 0.06}] [expr {$y2 - 0.06}]]
    set first [expr {($y1 + $y2) / 2.0 - ($count * 0.34 - 0.17) / 2.0}]
    set bottom [expr {$first - 0.08}]
    set top    [expr {$first + $count * 0.34 - 0.17 + 0.08}]
    rect locali [expr {$xc - 0.085}] $bottom [expr {$xc + 0.085}] $top
    return [list $bottom $top]
}

proc li_bottom {key} { return [lindex $::span($key) 0] }
proc li_top    {key} { return [lindex $::span($key) 1] }

# li1 strip over a contact column
proc strip {column y1 y2} {
    set xc $::cx($column)
    rect locali [expr {$xc - 0.085}] $y1 [expr {$xc + 0.085}] $y2
}

# Poly contact with its poly and li1 pads, long sides vertical
proc gate_pad {xc yc} {
    rect poly     [expr {$xc - 0.135}] [expr {$yc - 0.165}] [expr {$xc + 0.135}] [expr {$yc + 0.165}]
    rect polycont [expr {$xc - 0.085}] [expr {$yc - 0.085}] [expr {$xc + 0.085}] [expr {$yc + 0.085}]
    rect locali   [expr {$xc - 0.085}] [expr {$yc - 0.165}] [expr {$xc + 0.085}] [expr {$yc + 0.165}]
}

# mcon with its metal1 pad, long sides along x
proc via {xc yc} {
    rect metal1 [expr {$xc - 0.145}] [expr {$yc - 0.115}] [expr {$xc + 0.145}] [expr {$yc + 0.115}]
    rect viali  [expr {$xc - 0.085}] [expr {$yc - 0.085}] [expr {$xc + 0.085}] [expr {$yc + 0.085}]
}

proc probe_label {name x1 y1 x2 y2} {
    box [frame::um $x1] [frame::um $y1] [frame::um $x2] [frame::um $y2]
    label $name center locali
}

# ---------------------------------------------------------------------------
# Width checks
# ---------------------------------------------------------------------------

# The storage and feedback devices share one height in each row
foreach device {MFN2 MSN} {
    frame::need {$w($device) == $w(MFN1)} "MFN1, MFN2 and MSN must share one width"
}
foreach device {MFP2 MSP} {
    frame::need {$w($device) == $w(MFP1)} "MFP1, MFP2 and MSP must share one width"
}

frame::need {[frame::fits [expr {[ptop MGP] + 0.235}] [expr {$gate_y - 0.085}]]} "MGP too wide for the GATE pad above it"
frame::need {[frame::fits [expr {$gn_y + 0.085 + 0.19}] [nbottom MTN]]} "MTN too wide for the GN pad below it"
frame::need {[frame::fits [expr {$mb_y + 0.085 + 0.19}] [nbottom MXN]]} "MXN too wide for the MB pad below it"
frame::need {[frame::fits [expr {$mfn2_y + 0.165 + 0.21}] [expr {[nbottom MSN] - 0.13}]]} "MSN too wide for the MFN2 pad below it"
frame::need {[frame::fits [expr {[ptop MDP] + 0.235}] [expr {$d_y - 0.085}]]} "MDP too wide for the D pad above it"
frame::need {[frame::fits [expr {[ptop MFP2] + 0.235}] [expr {$mfp2_y - 0.085}]]} "MFP2 too wide for its MB pad"

set cell_width [expr {$sites * [frame::value site_width]}]

# ---------------------------------------------------------------------------
# Diffusion
# ---------------------------------------------------------------------------

# Strip ends, 0.04 um past the end contacts
foreach {name column} {
    mg_left vgnd1  mg_right gn_n  core_left dn_n  core_n_right mb  core_p_right dn_p
    store_left vpwr2  out_left qn  out_right q  data_left dn_d  data_right rail4
} {
    set side [expr {[string match *left $name] ? -1 : 1}]
    set edge($name) [expr {$cx($column) + $side * 0.125}]
}

frame::need {[frame::fits [expr {$edge(mg_right) + 0.27}] $edge(core_left)]} "MG strip too close to the core"
frame::need {[frame::fits [expr {$edge(core_p_right) + 0.27}] $edge(store_left)]} "MSP too close to the core"
frame::need {[frame::fits [expr {$edge(core_n_right) + 0.27}] $edge(out_left)]} "core too close to MX"
frame::need {[frame::fits [expr {$edge(out_right) + 0.27}] $edge(data_left)]} "MQ too close to MD"
frame::need {[frame::fits [expr {$edge(data_right) + 0.135}] $cell_width]} "diffusion reaches the right keep-out"

frame::start ag12t_dlxtp_1 $sites

# MGN alone, then the latch core with MSN
set core_step [step {gate MTN} {gn MFN1}]
rect ndiff $edge(mg_left) [nbottom MGN] $edge(mg_right) $ntop
rect ndiff $edge(core_left) [nbottom MTN] $core_step $ntop
rect ndiff $core_step [nbottom MFN1] $edge(core_n_right) $ntop

# MGP and the latch core, narrowing to MFP2 and MFP1 and widening to MTP
set vpwr_step [step {mg MGP} {mfp2 MFP2}]
set m_step    [step {gate MFP1} {gn MTP}]
rect pdiff $edge(mg_left) $pbottom $vpwr_step [ptop MGP]
rect pdiff $vpwr_step $pbottom $m_step [ptop MFP2]
rect pdiff $m_step $pbottom $edge(core_p_right) [ptop MTP]

# MSP alone, since the p core ends in DN
rect pdiff $edge(store_left) $pbottom $edge(core_n_right) [ptop MSP]

# MX and MQ share the rails
set out_step_n [step {mx MXN} {mq MQN}]
set out_step_p [step {mx MXP} {mq MQP}]
rect ndiff $edge(out_left) [nbottom MXN] $out_step_n $ntop
rect ndiff $out_step_n [nbottom MQN] $edge(out_right) $ntop
rect pdiff $edge(out_left) $pbottom $out_step_p [ptop MXP]
rect pdiff $out_step_p $pbottom $edge(out_right) [ptop MQP]

# D inverter
rect ndiff $edge(data_left) [nbottom MDN] $edge(data_right) $ntop
rect pdiff $edge(data_left) $pbottom $edge(data_right) [ptop MDP]

# ---------------------------------------------------------------------------
# Gates
# ---------------------------------------------------------------------------

foreach {column device} {
    mg MGN  gate MTN  gn MFN1  mfn2 MFN2  ms MSN  mx MXN  mq MQN  md MDN
} {
    nfet $column $device
}
foreach {column device} {
    mg MGP  mfp2 MFP2  gate MFP1  gn MTP  ms MSP  mx MXP  mq MQP  md MDP
} {
    pfet $column $device
}

# Columns across the gap
foreach column {mg gate gn ms mx mq md} {
    column $column $ntop $pbottom
}

# ---------------------------------------------------------------------------
# Diffusion contacts
# ---------------------------------------------------------------------------

foreach {key column devices} {
    vgnd1  vgnd1 MGN
    gn_n   gn_n  MGN
    dn_n   dn_n  MTN
    m_n    m     {MTN MFN1}
    vgnd2  vgnd2 {MFN2 MSN}
    mb_n   mb    MSN
    qn_n   qn    MXN
    vgnd3  rail3 {MXN MQN}
    q_n    q     MQN
    dn_dn  dn_d  MDN
    vgnd4  rail4 MDN
} {
    set span($key) [contacts ndiffc $cx($column) [nspan {*}$devices]]
}
foreach {key column devices} {
    gn_p   gn_p  MGP
    vpwr1  vpwr1 {MGP MFP2}
    m_p    m     {MFP1 MTP}
    dn_p   dn_p  MTP
    vpwr2  vpwr2 MSP
    mb_p   mb    MSP
    qn_p   qn    MXP
    vpwr3  rail3 {MXP MQP}
    q_p    q     MQP
    vpwr4  rail4 MDP
} {
    set span($key) [contacts pdiffc $cx($column) [pspan {*}$devices]]
}

# The DN contacts of MDP stop 0.17 um below the D pin, which reaches down to
# track y = 3.23
set d_bottom 3.145
lassign [pspan MDP] y1 y2
set span(dn_dp) [contacts pdiffc $cx(dn_d) [list $y1 [expr {min($y2, $d_bottom - 0.17)}]]]
frame::need {[frame::fits [expr {[li_top dn_dp] + 0.17}] $d_bottom]} "MDP contacts too close to the D pin"

# Straps to the rails
set height [frame::value height]
foreach {key column} {vgnd1 vgnd1  vgnd2 vgnd2  vgnd3 rail3  vgnd4 rail4} {
    strip $column 0 [li_top $key]
}
foreach {key column} {vpwr1 vpwr1  vpwr2 vpwr2  vpwr3 rail3  vpwr4 rail4} {
    strip $column [li_bottom $key] $height
}

# ---------------------------------------------------------------------------
# GATE
# ---------------------------------------------------------------------------

# Bar from MG to the GATE column, 0.21 um below the MFP2 end cap
rect poly [expr {$x(mg) - 0.075}] 1.635 [expr {$x(gate) + 0.075}] 1.785

# Pad above MGP and pin on track x = 0.23, clear of the VPWR strap. The
# contact keeps 0.235 um from the side, so that its nitride cut clears the
# one of a mirrored neighbour (npc.2).
column mg [ptop MGP] [expr {$gate_y + 0.165}]
rect poly     0.185 [expr {$gate_y - 0.165}] 0.455 [expr {$gate_y + 0.165}]
rect polycont 0.235 [expr {$gate_y - 0.085}] 0.405 [expr {$gate_y + 0.085}]
set gate_pin {0.145 2.805 0.405 3.655}
frame::need {[frame::fits [expr {[li_top gn_p] + 0.17}] [lindex $gate_pin 1]]} "GN contacts too close to the GATE pin"
rect locali {*}$gate_pin

# ---------------------------------------------------------------------------
# GN
# ---------------------------------------------------------------------------

# MG drains joined across the gap
rect locali 0.175 1.75 0.345 [li_bottom gn_p]
rect locali 0.175 1.75 0.775 1.92
strip gn_n [li_top gn_n] 1.92

# Below the n row to the MFN1 pad, 0.21 um of poly from the GATE end cap
# and from MFN2
set low [expr {$gn_y - 0.085}]
strip gn_n $low [li_bottom gn_n]
rect locali 0.605 $low [expr {$x(gn) + 0.165}] [expr {$gn_y + 0.085}]
gate_pad $x(gn) $gn_y
column gn [expr {$gn_y + 0.165}] [nbottom MFN1]

# ---------------------------------------------------------------------------
# DN
# ---------------------------------------------------------------------------

# Over KP and above the p row to the MTP drain, clear of the M strap
set bar [expr {$dn_y - 0.085}]
strip dn_n [li_top dn_n] [expr {$bar + 0.17}]
rect locali 1.125 $bar [expr {$cx(dn_p) + 0.085}] [expr {$bar + 0.17}]
strip dn_p [li_top dn_p] [expr {$bar + 0.17}]

# Metal1 over MS, MX and MQ to the D inverter
via $cx(dn_p) $dn_y
via $cx(dn_d) $dn_y
rect metal1 $cx(dn_p) [expr {$dn_y - 0.07}] $cx(dn_d) [expr {$dn_y + 0.07}]

# D inverter drains, up to the via
strip dn_d [li_top dn_dn] [expr {max([li_top dn_dp], $bar + 0.17)}]

# ---------------------------------------------------------------------------
# M
# ---------------------------------------------------------------------------

# Strap, then along the gap to the pad beside MS
strip m [li_top m_n] [li_bottom m_p]
set pad [expr {$x(ms) - 0.125}]
rect locali 1.555 1.75 [expr {$pad + 0.085}] 1.92
gate_pad $pad $gap_y

# ---------------------------------------------------------------------------
# MB
# ---------------------------------------------------------------------------

strip mb [li_top mb_n] [li_bottom mb_p]

# Metal1 above the p row to MFP2, whose pad sits right of its column to
# clear the VPWR strap. In li1 the track would block the VPWR strap of MSP.
set pad [expr {$x(mfp2) + 0.085}]
strip mb [li_top mb_p] [expr {$mfp2_y + 0.085}]
column mfp2 [ptop MFP2] $mfp2_y
gate_pad $pad $mfp2_y
via $pad $mfp2_y
via $cx(mb) $mfp2_y
rect metal1 $pad [expr {$mfp2_y - 0.07}] $cx(mb) [expr {$mfp2_y + 0.07}]

# Below the n row to MFN2. Its poly turns right under the VGND strap, so
# that the pad sits beside the MB drain.
set pad [expr {$x(ms) - 0.025}]
strip mb [expr {$mb_y - 0.085}] [li_bottom mb_n]
rect locali [expr {$pad - 0.085}] [expr {$mfn2_y - 0.165}] [expr {$cx(mb) + 0.085}] [expr {$mfn2_y + 0.165}]
column mfn2 [expr {$mfn2_y + 0.015}] [nbottom MFN2]
rect poly [expr {$x(mfn2) - 0.075}] [expr {$mfn2_y + 0.015}] [expr {$pad + 0.135}] [expr {$mfn2_y + 0.165}]
gate_pad $pad $mfn2_y

# On along the same track under QN to the MX pad
rect locali [expr {$cx(mb) - 0.085}] [expr {$mb_y - 0.085}] [expr {$x(mx) + 0.085}] [expr {$mb_y + 0.085}]
gate_pad $x(mx) $mb_y
column mx [expr {$mb_y + 0.165}] [nbottom MXN]

# ---------------------------------------------------------------------------
# QN
# ---------------------------------------------------------------------------

strip qn [li_top qn_n] [li_bottom qn_p]

# Along the gap to the MQ pad. The pad sits left of its gate, 0.21 um of
# poly from MX, with its li1 long in x to keep 0.17 um from the Q strap.
set pad [expr {$x(mq) - 0.21}]
set cut [list [expr {$pad - 0.085}] [expr {$gap_y - 0.085}] [expr {$pad + 0.085}] [expr {$gap_y + 0.085}]]
rect locali [expr {$cx(qn) - 0.085}] [lindex $cut 1] [expr {$pad + 0.165}] [lindex $cut 3]
rect poly [expr {$pad - 0.135}] [expr {$gap_y - 0.165}] $x(mq) [expr {$gap_y + 0.165}]
rect polycont {*}$cut

# ---------------------------------------------------------------------------
# Q and D
# ---------------------------------------------------------------------------

# Q strap, widened right for track x = 4.83 and reaching down to track
# y = 1.19 over a narrow MQN
set q_pin [list [expr {$cx(q) - 0.085}] [expr {min([li_bottom q_n], 1.105)}] 4.915 [li_top q_p]]
rect locali {*}$q_pin

# D pad above MDP on track x = 5.29, clear of the VPWR strap
column md [ptop MDP] [expr {$d_y + 0.165}]
rect poly     5.155 [expr {$d_y - 0.165}] 5.425 [expr {$d_y + 0.165}]
rect polycont 5.205 [expr {$d_y - 0.085}] 5.375 [expr {$d_y + 0.085}]
set d_pin [list 5.205 $d_bottom 5.375 [expr {$d_y + 0.165}]]
rect locali {*}$d_pin

# ---------------------------------------------------------------------------
# Ports and labels
# ---------------------------------------------------------------------------

frame::implants
frame::port D    locali {*}$d_pin    input  signal
frame::port GATE locali {*}$gate_pin input  signal
frame::port Q    locali {*}$q_pin    output signal
frame::supplies

# Probe labels on the storage and buffer nodes
probe_label M  1.555 1.75 1.725 1.92
probe_label MB [expr {$cx(mb) - 0.085}] 1.75 [expr {$cx(mb) + 0.085}] 1.92
probe_label QN [expr {$cx(qn) - 0.085}] [lindex $cut 1] [expr {$cx(qn) + 0.085}] [lindex $cut 3]

frame::finish CORE cells/ag12t_dlxtp_1/ag12t_dlxtp_1.tcl
quit -noprompt
