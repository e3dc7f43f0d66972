# ---------------------------------------------------------------------------
# ag12t_dlxtp_1.tcl  positive D latch, Magic generator
# ---------------------------------------------------------------------------

source [file join [file dirname [info script]] .. .. magic frame.tcl]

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
set w(MDN)  0.80
set w(MDP)  0.80
set w(MQN)  0.60
set w(MQP)  0.42

# Every nfet hangs from ntop and every pfet stands on pbottom, so that the
# poly crossing between them stays short. The gap holds one li1 track or one
# poly contact, which needs 0.19 um to ndiff and 0.235 um to pdiff.
set ntop    1.56
set pbottom 2.17

# Gate columns, left to right. The n and p rows of the latch core run in
# opposite orders, so that GATE (MTN, MFP1) and GN (MFN1, MTP) each have one
# straight column. MFP2 and MFN2 are then alone in their columns.
array set x {
    mg    0.475
    mfp2  0.905
    gate  1.425
    gn    1.855
    mfn2  2.285
    ms    2.865
    mq    4.095
    md    4.585
}

# Diffusion contact columns
array set cx {
    vgnd1 0.26   gn_n  0.69   gn_p  0.26   vpwr1 0.69
    dn_n  1.21   m     1.64   dn_p  2.07   vgnd2 2.50
    mb    3.08   q     3.88   rail3 4.37   dn_d  4.80
}

frame::start ag12t_dlxtp_1 11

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

# Contact stack over a diffusion span, covered in li1. Returns the li1 span.
proc contacts {type xc y1 y2} {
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

# ---------------------------------------------------------------------------
# Diffusion
# ---------------------------------------------------------------------------

set nshort [nbottom MGN]
set pshort [ptop MGP]

# MGN, then the latch core with MSN
rect ndiff 0.135 $nshort 0.815 $ntop
rect ndiff 1.085 $nshort 3.205 $ntop

# MQN and MDN share VGND. The step keeps 0.075 um to the MQN end cap, and
# MDN keeps 0.25 um of source beyond its gate.
rect ndiff 3.755 [nbottom MQN] 4.245 $ntop
rect ndiff 4.245 [nbottom MDN] 4.925 $ntop

# MGP and the latch core
rect pdiff 0.135 $pbottom 2.195 $pshort

# MSP reaches VPWR through a finger of its source with the contact under the
# rail, so that the MB track to MFP2 can cross it in li1. MSP drives only
# the feedback, so the finger's resistance is harmless.
rect pdiff 2.465 $pbottom 3.205 $pshort
rect pdiff 2.465 $pshort 2.715 3.945

# MQP and MDP share VPWR
rect pdiff 3.755 $pbottom 4.245 [ptop MQP]
rect pdiff 4.245 $pbottom 4.925 [ptop MDP]

# ---------------------------------------------------------------------------
# Gates
# ---------------------------------------------------------------------------

nfet mg   MGN
nfet gate MTN
nfet gn   MFN1
nfet mfn2 MFN2
nfet ms   MSN
nfet mq   MQN
nfet md   MDN

pfet mg   MGP
pfet mfp2 MFP2
pfet gate MFP1
pfet gn   MTP
pfet ms   MSP
pfet mq   MQP
pfet md   MDP

# Columns across the gap
foreach column {mg gate gn ms mq md} {
    column $column $ntop $pbottom
}

# ---------------------------------------------------------------------------
# Diffusion contacts
# ---------------------------------------------------------------------------

# 0.42 um devices
foreach {key xc} [list gn_n $cx(gn_n) vgnd1 $cx(vgnd1) dn_n $cx(dn_n) m_n $cx(m) \
        vgnd2 $cx(vgnd2) mb_n $cx(mb)] {
    set span($key) [contacts ndiffc $xc $nshort $ntop]
}
foreach {key xc} [list gn_p $cx(gn_p) vpwr1 $cx(vpwr1) m_p $cx(m) dn_p $cx(dn_p) \
        mb_p $cx(mb) q_p $cx(q)] {
    set span($key) [contacts pdiffc $xc $pbottom $pshort]
}

# Output and data inverters
set span(q_n)   [contacts ndiffc $cx(q)     [nbottom MQN] $ntop]
set span(vgnd3) [contacts ndiffc $cx(rail3) [nbottom MDN] $ntop]
set span(dn_dn) [contacts ndiffc $cx(dn_d)  [nbottom MDN] $ntop]
set span(vpwr3) [contacts pdiffc $cx(rail3) $pbottom [ptop MDP]]
set span(dn_dp) [contacts pdiffc $cx(dn_d)  $pbottom [ptop MDP]]

# MSP source, under the VPWR rail
rect pdiffc 2.505 3.715 2.675 3.885
rect locali 2.505 3.635 2.675 4.08

# Straps to the rails
foreach key {vgnd1 vgnd2 vgnd3} xc [list $cx(vgnd1) $cx(vgnd2) $cx(rail3)] {
    rect locali [expr {$xc - 0.085}] 0 [expr {$xc + 0.085}] [li_top $key]
}
foreach key {vpwr1 vpwr3} xc [list $cx(vpwr1) $cx(rail3)] {
    rect locali [expr {$xc - 0.085}] [li_bottom $key] [expr {$xc + 0.085}] 4.08
}

# ---------------------------------------------------------------------------
# GATE
# ---------------------------------------------------------------------------

# Bar from MG to the GATE column, 0.21 um below the MFP2 end cap
rect poly 0.40 1.635 1.50 1.785

# Pad above MGP, narrowed away from the VPWR strap, and pin on track x = 0.23.
# The contact keeps 0.235 um from the side, so that its nitride cut clears
# the one of a mirrored neighbour (npc.2).
column mg $pshort 2.895
rect poly     0.14 2.745 0.55 2.895
rect poly     0.14 2.895 0.455 3.075
rect polycont 0.235 2.825 0.405 2.995
set gate_pin {0.145 2.745 0.405 3.315}
rect locali {*}$gate_pin

# ---------------------------------------------------------------------------
# GN
# ---------------------------------------------------------------------------

# MG drains joined across the gap
rect locali 0.175 1.75 0.345 [li_bottom gn_p]
rect locali 0.175 1.75 0.775 1.92
rect locali 0.605 [li_top gn_n] 0.775 1.92

# Below the n row to the MFN1 pad. The pad poly is long in y and its li1
# long in x, which keeps 0.21 um of poly to the GATE end cap and to MFN2.
rect locali 0.605 0.78 0.775 [li_bottom gn_n]
rect locali 0.605 0.78 2.02 0.95
rect poly     1.72 0.70 1.99 1.03
rect polycont 1.77 0.78 1.94 0.95
column gn 1.03 $nshort

# ---------------------------------------------------------------------------
# DN
# ---------------------------------------------------------------------------

# Over KP and above the p row to the MTP drain, clear of the M strap
rect locali 1.125 [li_top dn_n] 1.295 2.885
rect locali 1.125 2.715 2.155 2.885
rect locali 1.985 [li_top dn_p] 2.155 2.885

# Metal1 over MS and MQ to the D inverter
via 2.07 2.80
via $cx(dn_d) 2.80
rect metal1 2.07 2.73 $cx(dn_d) 2.87

# D inverter drains
rect locali [expr {$cx(dn_d) - 0.085}] [li_top dn_dn] [expr {$cx(dn_d) + 0.085}] [li_bottom dn_dp]

# ---------------------------------------------------------------------------
# M
# ---------------------------------------------------------------------------

# Strap, then along the gap to the pad beside MS
rect locali 1.555 [li_top m_n] 1.725 [li_bottom m_p]
rect locali 1.555 1.75 2.825 1.92
gate_pad 2.74 1.85

# MS to MQ, under the MB and Q straps
rect poly 2.79 1.765 4.17 1.915

# ---------------------------------------------------------------------------
# MB
# ---------------------------------------------------------------------------

rect locali 2.995 [li_top mb_n] 3.165 [li_bottom mb_p]

# Above the p row to MFP2, whose poly steps right over its end cap
rect locali 2.995 [li_top mb_p] 3.165 3.29
rect locali 0.95 3.12 3.165 3.29
column mfp2 $pshort [expr {$pshort + 0.13}]
rect poly 0.83 [expr {$pshort + 0.13}] 1.12 [expr {$pshort + 0.28}]
rect poly 0.90 [expr {$pshort + 0.28}] 1.12 3.22
gate_pad 1.035 3.22

# Below the n row to MFN2. Its poly turns right under the VGND strap, so
# that the pad sits beside the MB drain.
rect locali 2.995 0.47 3.165 [li_bottom mb_n]
rect locali 2.755 0.47 3.165 0.80
column mfn2 0.65 $nshort
rect poly 2.21 0.65 2.975 0.80
gate_pad 2.84 0.635

# ---------------------------------------------------------------------------
# Q and D
# ---------------------------------------------------------------------------

# Q strap, widened right for track x = 3.91
set q_pin [list 3.795 [li_bottom q_n] 3.995 [li_top q_p]]
rect locali {*}$q_pin

# D pad above MQP, on the same track. The shared VPWR strap leaves no room
# for a pad at the MD column, so the poly runs over the top of MDP.
column md [ptop MDP] 3.765
rect poly     3.965 3.615 4.66 3.765
rect poly     3.73 3.525 4.00 3.855
rect polycont 3.78 3.605 3.95 3.775
rect locali   3.70 3.605 4.03 3.775
set d_pin {3.825 3.145 3.995 3.775}
rect locali {*}$d_pin

# ---------------------------------------------------------------------------
# Ports and labels
# ---------------------------------------------------------------------------

frame::implants
frame::port D    locali {*}$d_pin    input  signal
frame::port GATE locali {*}$gate_pin input  signal
frame::port Q    locali {*}$q_pin    output signal
frame::supplies

# Probe labels on the storage nodes
box [frame::um 1.555] [frame::um 1.75] [frame::um 1.725] [frame::um 1.92]
label M center locali
box [frame::um 2.995] [frame::um 1.75] [frame::um 3.165] [frame::um 1.92]
label MB center locali

frame::finish CORE cells/ag12t_dlxtp_1/ag12t_dlxtp_1.tcl
quit -noprompt
