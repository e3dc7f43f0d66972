# ---------------------------------------------------------------------------
# ag12t_dlxtp_1.tcl  positive D latch, Magic generator
# ---------------------------------------------------------------------------

source [file join [file dirname [info script]] .. .. magic frame.tcl]

# Device widths, by schematic name
set w(MQN)  0.65
set w(MQP)  0.90
set w(MGN)  0.42
set w(MGP)  0.42
set w(MFN2) 0.42
set w(MFP2) 0.42
set w(MFN1) 0.42
set w(MFP1) 0.42
set w(MTN)  0.42
set w(MTP)  0.42
set w(MDN)  0.42
set w(MDP)  0.42
set w(MSN)  0.42
set w(MSP)  0.42

set nbottom 0.29
set ptop    3.845

# Column centres, in diffusion order
#   Q MQ rail1 | GN MG rail2 MF2 MF1 M MT DN MD rail3 MS MB
# MF2 and MF1 are 0.43 apart, not 0.36, so that the MF2 pad keeps the poly
# spacing to the MF1 column. DN sits 0.04 further from MT and 0.125 further
# from MD than the minimum, to make room for the M and DN straps.
array set x {
    q     0.445   mq    0.660   rail1 0.875
    gn    1.395   mg    1.610   rail2 1.825   mf2  2.040
    mf1   2.470   m     2.685   mt    2.900
    dn    3.155   md    3.495   rail3 3.710   ms   3.925   mb   4.140
}

# Gate pad rows
set row(gn)       1.02
set row(d)        1.19
set row(gate)     1.56
set row(mb)       2.21
set row(m)        2.55
set row(gn_upper) 2.95

frame::start ag12t_dlxtp_1 10

# ---------------------------------------------------------------------------
# Drawing helpers
# ---------------------------------------------------------------------------

proc ntop {device} {
    return [expr {$::nbottom + $::w($device)}]
}

proc pbottom {device} {
    return [expr {$::ptop - $::w($device)}]
}

# Gate, outer end cap and diffusion from x1 to x2, for one n and p pair
proc device {n p column x1 x2} {
    set left  [expr {$::x($column) - 0.075}]
    set right [expr {$::x($column) + 0.075}]
    frame::rect ndiff   $x1 $::nbottom $x2 [ntop $n]
    frame::rect pdiff   $x1 [pbottom $p] $x2 $::ptop
    frame::rect nfet    $left $::nbottom $right [ntop $n]
    frame::rect pfethvt $left [pbottom $p] $right $::ptop
    frame::rect poly    $left [expr {$::nbottom - 0.13}] $right $::nbottom
    frame::rect poly    $left $::ptop $right [expr {$::ptop + 0.13}]
}

proc gate_poly {column n p} {
    set c $::x($column)
    frame::rect poly [expr {$c - 0.075}] [ntop $n] [expr {$c + 0.075}] [pbottom $p]
}

# Contact stack over the diffusion common to the devices, covered in li1.
# Returns the li1 span.
proc contacts {type column devices} {
    set c $::x($column)
    if {$type eq "ndiffc"} {
        set y1 [expr {$::nbottom + 0.06}]
        set y2 9
        foreach device $devices { set y2 [expr {min($y2, [ntop $device] - 0.06)}] }
    } else {
        set y1 0
        set y2 [expr {$::ptop - 0.06}]
        foreach device $devices { set y1 [expr {max($y1, [pbottom $device] + 0.06)}] }
    }
    set count [frame::stack $type [expr {$c - 0.085}] [expr {$c + 0.085}] $y1 $y2]
    set bottom [expr {($y1 + $y2 - $count * 0.34 + 0.17) / 2.0 - 0.08}]
    set top    [expr {$bottom + $count * 0.34 - 0.17 + 0.16}]
    frame::rect locali [expr {$c - 0.085}] $bottom [expr {$c + 0.085}] $top
    return [list $bottom $top]
}

# Poly contact with its poly and li1 pads, long sides vertical
proc gate_pad {xc yc} {
    frame::rect poly     [expr {$xc - 0.135}] [expr {$yc - 0.165}] [expr {$xc + 0.135}] [expr {$yc + 0.165}]
    frame::rect polycont [expr {$xc - 0.085}] [expr {$yc - 0.085}] [expr {$xc + 0.085}] [expr {$yc + 0.085}]
    frame::rect locali   [expr {$xc - 0.085}] [expr {$yc - 0.165}] [expr {$xc + 0.085}] [expr {$yc + 0.165}]
}

# mcon with its metal1 pad, long sides along x unless told otherwise
proc via {xc yc {long x}} {
    if {$long eq "x"} {
        lassign {0.145 0.115} dx dy
    } else {
        lassign {0.115 0.145} dx dy
    }
    frame::rect metal1 [expr {$xc - $dx}] [expr {$yc - $dy}] [expr {$xc + $dx}] [expr {$yc + $dy}]
    frame::rect viali  [expr {$xc - 0.085}] [expr {$yc - 0.085}] [expr {$xc + 0.085}] [expr {$yc + 0.085}]
}

proc m1_wire {x1 x2 y} {
    frame::rect metal1 $x1 [expr {$y - 0.07}] $x2 [expr {$y + 0.07}]
}

# ---------------------------------------------------------------------------
# Devices
# ---------------------------------------------------------------------------

# Diffusion past a contact centre
set reach 0.125

# Output inverter, a run of its own
device MQN MQP mq [expr {$x(q) - $reach}] [expr {$x(rail1) + $reach}]

# Main run
device MGN  MGP  mg  [expr {$x(gn) - $reach}]    [expr {$x(rail2) + $reach}]
device MFN2 MFP2 mf2 [expr {$x(rail2) - $reach}] $x(mf1)
device MFN1 MFP1 mf1 $x(mf2)                     [expr {$x(m) + $reach}]
device MTN  MTP  mt  [expr {$x(m) - $reach}]     [expr {$x(dn) + $reach}]
device MDN  MDP  md  [expr {$x(dn) - $reach}]    [expr {$x(rail3) + $reach}]
device MSN  MSP  ms  [expr {$x(rail3) - $reach}] [expr {$x(mb) + $reach}]

# Full gate columns
gate_poly mq  MQN  MQP
gate_poly mg  MGN  MGP
gate_poly mf2 MFN2 MFP2
gate_poly md  MDN  MDP
gate_poly ms  MSN  MSP

# ---------------------------------------------------------------------------
# Diffusion contacts
# ---------------------------------------------------------------------------

# Sources to the rails
foreach {column n p} {
    rail1 MQN          MQP
    rail2 {MGN MFN2}   {MGP MFP2}
    rail3 {MDN MSN}    {MDP MSP}
} {
    lassign [contacts ndiffc $column $n] bottom top
    frame::rect locali [expr {$x($column) - 0.085}] 0 [expr {$x($column) + 0.085}] $top
    lassign [contacts pdiffc $column $p] bottom top
    frame::rect locali [expr {$x($column) - 0.085}] $bottom [expr {$x($column) + 0.085}] [frame::value height]
}

# Signal contacts, joined across the middle below
foreach {column n p} {
    q     MQN          MQP
    gn    MGN          MGP
    m     {MFN1 MTN}   {MFP1 MTP}
    dn    {MTN MDN}    {MTP MDP}
    mb    MSN          MSP
} {
    set nspan($column) [contacts ndiffc $column $n]
    set pspan($column) [contacts pdiffc $column $p]
}

# ---------------------------------------------------------------------------
# Split gates of MF1 and MT
# ---------------------------------------------------------------------------

set f $x(mf1)
set t $x(mt)

# MF1 n on GN, pad low on the column
frame::rect poly [expr {$f - 0.075}] [ntop MFN1] [expr {$f + 0.075}] [expr {$row(gn) - 0.165}]
gate_pad $f $row(gn)

# GATE from MT n jogs left under the M strap and runs on up to MF1 p
frame::rect poly [expr {$t - 0.075}] [ntop MTN] [expr {$t + 0.075}] [expr {$row(gate) - 0.015}]
frame::rect poly [expr {$f - 0.075}] [expr {$row(gate) - 0.165}] [expr {$t + 0.075}] [expr {$row(gate) - 0.015}]
frame::rect poly [expr {$f - 0.075}] [expr {$row(gate) - 0.165}] [expr {$f + 0.075}] [pbottom MFP1]
gate_pad $f $row(gate)

# MT p on GN, pad high on the column
frame::rect poly [expr {$t - 0.075}] [expr {$row(gn_upper) + 0.165}] [expr {$t + 0.075}] [pbottom MTP]
gate_pad $t $row(gn_upper)

# ---------------------------------------------------------------------------
# Gate pads and input pins
# ---------------------------------------------------------------------------

gate_pad $x(mq)  $row(m)
gate_pad $x(ms)  $row(m)
gate_pad $x(mf2) $row(mb)
gate_pad $x(mg)  $row(gate)
gate_pad $x(md)  $row(d)

# GATE pin on track x = 1.61, and its row to the MF1 p pad
set gate_pin [list [expr {$x(mg) - 0.085}] 1.395 [expr {$x(mg) + 0.085}] 1.955]
frame::rect locali {*}$gate_pin
frame::rect locali [expr {$x(mg) - 0.085}] 1.445 [expr {$f + 0.085}] 1.645

# D pin reaches track x = 3.91 over the middle of rail3 and the MS column
set d_pin [list [expr {$x(md) - 0.085}] 1.025 3.995 1.615]
frame::rect locali {*}$d_pin

# ---------------------------------------------------------------------------
# Straps across the middle region
# ---------------------------------------------------------------------------

# Q, widened to the edge for track x = 0.23
set q_pin [list 0.145 [lindex $nspan(q) 0] [expr {$x(q) - 0.04}] [lindex $pspan(q) 1]]
frame::rect locali {*}$q_pin

# GN, moved left off its contacts to clear the MG pad, and its row to MF1 n
set c $x(gn)
frame::rect locali [expr {$c - 0.21}] [lindex $nspan(gn) 0] [expr {$c - 0.04}] [lindex $pspan(gn) 1]
frame::rect locali [expr {$c - 0.21}] [expr {$row(gn) - 0.085}] [expr {$f + 0.085}] [expr {$row(gn) + 0.085}]

# M steps right past the two MF1 pads, then left past the MT p pad
set c $x(m)
frame::rect locali [expr {$c + 0.04}] [lindex $nspan(m) 0] [expr {$c + 0.21}] 2.065
frame::rect locali [expr {$c - 0.21}] 1.895 [expr {$c + 0.21}] 2.065
frame::rect locali [expr {$c - 0.21}] 1.895 [expr {$c - 0.04}] [lindex $pspan(m) 1]

# DN steps right past the MT p pad
set c $x(dn)
frame::rect locali [expr {$c - 0.085}] [lindex $nspan(dn) 0] [expr {$c + 0.085}] 2.615
frame::rect locali $c 2.445 [expr {$c + 0.17}] [lindex $pspan(dn) 1]

# MB runs outside its contacts to clear the MS pad and the M metal1 pad
set c $x(mb)
set mb_strap [list 4.265 [lindex $nspan(mb) 0] 4.435 [lindex $pspan(mb) 1]]
frame::rect locali {*}$mb_strap
frame::rect locali [expr {$c - 0.085}] [lindex $nspan(mb) 0] 4.435 [lindex $nspan(mb) 1]
frame::rect locali [expr {$c - 0.085}] [lindex $pspan(mb) 0] 4.435 [lindex $pspan(mb) 1]

# ---------------------------------------------------------------------------
# Metal1
# ---------------------------------------------------------------------------

# M from the MQ pad over its strap to the MS pad
via $x(mq) $row(m)
via [expr {$x(m) - 0.125}] $row(m)
via $x(ms) $row(m)
m1_wire $x(mq) $x(ms) $row(m)

# MB from its strap to the MF2 pad
via $x(mf2) $row(mb)
via 4.35 $row(mb) y
m1_wire $x(mf2) 4.35 $row(mb)

# GN from its strap to the MT p pad
via [expr {$x(gn) - 0.125}] $row(gn_upper)
via $t $row(gn_upper)
m1_wire [expr {$x(gn) - 0.125}] $t $row(gn_upper)

# ---------------------------------------------------------------------------
# Ports and labels
# ---------------------------------------------------------------------------

frame::implants
frame::port D    locali {*}$d_pin    input  signal
frame::port GATE locali {*}$gate_pin input  signal
frame::port Q    locali {*}$q_pin    output signal
frame::supplies

# Probe labels on the storage nodes
box [frame::um [expr {$x(m) - 0.21}]] [frame::um 2.75] [frame::um [expr {$x(m) - 0.04}]] [frame::um 2.92]
label M center locali
box [frame::um 4.265] [frame::um 1.50] [frame::um 4.435] [frame::um 1.67]
label MB center locali

frame::finish CORE cells/ag12t_dlxtp_1/ag12t_dlxtp_1.tcl
quit -noprompt
