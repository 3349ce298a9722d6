# hipq_ring layout: the whole redesigned ring (cells/hipq_ring.sch) drawn
# from the kit's device generators (magic::gencell sky130::*) and wired by
# the coordinates below: both delay cells with their start stacks and four
# first buffers, the V-to-I, the strength legs and the five-bit band bank.
# Run from the project's root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#         layout/hipq_ring.tcl </dev/null
# It writes build/layout/hipq_ring.gds (and the .mag files of its cells in
# build/layout/mag/) and prints "devices placed: N" last.
#
# Plan (um; x right, y up; the axis of the two delay cells at x = 0).
# Core: one P row over one N row, each device a column; where a pfet and an
# nfet share gate and drain (inverters, latches, first buffers) they stand
# in one column, gate contacts facing each other across the middle gap and
# joined there by one metal1 stub, drains joined by a metal2 stub across
# the gap. Each start stack's top device stands beside its latch half and
# joins its gate and drain in the N row. Sources go outward to metal2
# tracks above and below; the gap holds eleven metal3 lines, the nodes and
# outputs between vss shields in an order that gives all four nodes (and
# all four outputs) the same neighbours.
#   ntap rail (vdda, metal1)                   YTAP_T
#   top tracks (metal2)        sp vdda
#   P row, gate contacts below                 YPB (diffusion bottom)
#   gap (metal3)               vss n1p ip in n1n vss n2p qn qp n2n vss (bottom to top)
#   N row, gate contacts above                 YNT (diffusion top)
#   bottom tracks (metal2)     vss, the start stacks' middle nets
#   ptap rail (vss, metal1)                    0
# Cell 2 is cell 1 mirrored about x = 0; the four first buffers are alike.
# Outward of cell 1's start stacks the V-to-I stands in the same two rows
# (its nets on their own pieces of the gap lines), its two resistors lie
# above and below the core. Right of the core the nodes turn onto metal4
# buses, one along each row of the bank (a row a node, a column a bit).
# Over everything lies the legs' block: the strength legs and their
# switches as long strips (W along x), under it a channel of metal3 lines
# (sp, vbp, bn0..bn4) that joins it to the core, the V-to-I and the bank.

# ---------------------------------------------------------------------------
# Sizes (um): cells/hipq_ring.sch (netlist of 2026-12-21 09:20). Core:
set W_INV_P   4.0   ;# inverter pull-up (MIP*), source sp
set W_INV_N   3.0   ;# inverter pull-down (MIN*), source vss
set W_LAT_P   2.0   ;# latch pfet (MLP*), source sp
set W_LAT_N   1.5   ;# latch nfet (MLN*), source vss
set W_BUF_P   4.0   ;# first buffer pull-up (MBFP*)
set W_BUF_N   2.0   ;# first buffer pull-down (MBFN*)
set L_CORE    0.15  ;# inverters, latches and first buffers (the crossing devices)
set L_ST      0.15  ;# start stacks
set W_SA      2.0   ;# start stack, top device (MSA*): node to s, gate partner
set W_SB      1.0   ;# start stack, middle (MSB*): s to t, gate an output
set W_SC      1.0   ;# start stack, bottom (MSC*): t to vss, gate an output
set INV_PSRC  sp
set INV_NSRC  vss
set LAT_PSRC  sp
set LAT_NSRC  vss
# V-to-I: name kind W L m gate drain (row N: source vss; row P: source
# vdda). A unit of m > 1 is drawn m times, each its own device in its own
# column, side by side and alike (names NAME_1 .. NAME_m).
set VTOI {
    MCA pl 0.42 0.35 3 vcp na
    MNA n  2.0  1.0  3 na  na
    MNB n  0.625 1.0 3 na  pa
    MPA p  2.0  1.0  3 pa  pa
    MPE p  2.0  1.0  3 pa  vbp
    MCB pl 0.42 0.35 3 vcn nc
    MNC n  2.0  1.0  3 nc  nc
    MND n  1.04 1.0  3 nc  vbp
    MNS nl 1.0  6.0  3 vdg vbp
}
set L_RS      7.6   ;# RS1 to RS3, xhigh_po_0p35: vss to vbp, three in parallel
set M_RS      3
set P_RS      2.0   ;# the three XRS units' pitch (lying, one under another)
set L_RB      10.0  ;# XRB, high_po_0p69: sp to vdda
# the legs (lvt pfets, gate vbp) and their switches (pfets, gate bn_k)
set W_BASE    83.2  ;# MPL: the base leg, vdda to sp
set L_LEG     0.5
set W_MPR     57.0  ;# MPR: vbp's diode
set L_MPR     0.5
array set W_LEG {0 5.2 1 10.4 2 20.8 3 41.6 4 83.2}
array set W_LSW {0 5.2 1 10.4 2 20.8 3 41.6 4 83.2}
set L_LSW     0.15
# band bank: per bit and ring node a MIM (top plate on the node), a switch
# nfet MK (plate to vss, gate bn_k) and an nfet MT (node to plate, gate
# band[k]); per bit an inverter (band[k] -> bn_k)
set BITS      {0 1 2 3 4}
array set MIMS {0 1.55 1 2.19 2 3.1 3 4.38 4 6.2}
array set W_SW {0 0.6 1 1.2 2 2.4 3 4.8 4 9.6}
set W_MT      0.42
set L_SW      0.15  ;# MT, MK and the bit inverters
set W_BIP     1.0
set W_BIN     0.5

# ---------------------------------------------------------------------------
# Floorplan (um)
# the rows follow the widest device in each: a resize moves them
set W_NMAX [expr {max($W_INV_N, $W_LAT_N, $W_BUF_N, $W_SA, $W_SB, $W_SC)}]
set W_PMAX [expr {max($W_INV_P, $W_LAT_P, $W_BUF_P)}]
foreach {name kind w l m g d} $VTOI {
    if {[string match p* $kind]} { set W_PMAX [expr {max($W_PMAX, $w)}] } else { set W_NMAX [expr {max($W_NMAX, $w)}] }
}
set PITCH   [expr {max(1.2, max($L_CORE, $L_ST) + 1.05)}]  ;# core column pitch
set X0      0.8     ;# first column's distance from the axis
set YTAP_B  0.0     ;# ptap rail, 0.5 tall
set YB0     1.0     ;# bottom tracks: vss, loc, loc3, loc2 at YB0 + 0.5 k
set YNT     [expr {$YB0 + 1.9 + $W_NMAX}]      ;# N row: top of diffusion (its widest nfet clears the tracks)
set YG0     [expr {$YNT + 0.5}]                ;# gap lines at YG0 + GPITCH k (the first a shield, over the gate contacts)
set GPITCH  0.65    ;# 0.33 um metal3 lines, 0.32 apart
set NGAP    11      ;# the gap's lines (below)
set YPB     [expr {$YG0 + ($NGAP - 1)*$GPITCH + 0.5}]    ;# P row: bottom of diffusion
set YT0     [expr {$YPB + $W_PMAX + 0.4}]      ;# top tracks: sp, vdda at YT0 + 0.5 k
set YTAP_T  [expr {$YT0 + 0.6}]                ;# ntap rail, 0.5 tall
set TURN    1.2     ;# x from the core's last column to the first metal4 turn
set RP      10.4    ;# bank rows: bit 4's 9.6 um switch and its gate contact
# the generator, with one gate contact: diffusion centre off the cell's
# origin, gate contact's centre beyond the diffusion; MIM origin off its capm
set GOFF    0.18
set GPAD    0.32
set MIMOFF  0.73

set OUT [file normalize build/layout]
# start from nothing: an old hipq_ring.mag would be loaded and drawn over
file delete -force $OUT/mag $OUT/hipq_ring.gds
file mkdir $OUT/mag
cd $OUT/mag

# ---------------------------------------------------------------------------
# Drawing helpers (um)
proc B {x0 y0 x1 y1} {
    box [format %.3fum $x0] [format %.3fum $y0] [format %.3fum $x1] [format %.3fum $y1]
}
proc R {layer x0 y0 x1 y1} {
    B [expr {min($x0,$x1)}] [expr {min($y0,$y1)}] [expr {max($x0,$x1)}] [expr {max($y0,$y1)}]
    paint $layer
}
proc M1V {x y0 y1} { R metal1 [expr {$x-0.115}] $y0 [expr {$x+0.115}] $y1 }
proc M1H {y x0 x1} { R metal1 $x0 [expr {$y-0.115}] $x1 [expr {$y+0.115}] }
proc M1G {x y0 y1} { R metal1 [expr {$x-0.145}] $y0 [expr {$x+0.145}] $y1 }
proc M2V {x y0 y1} { R metal2 [expr {$x-0.07}] $y0 [expr {$x+0.07}] $y1 }
proc M2H {y x0 x1} { R metal2 $x0 [expr {$y-0.07}] $x1 [expr {$y+0.07}] }
proc M3V {x y0 y1} { R metal3 [expr {$x-0.165}] $y0 [expr {$x+0.165}] $y1 }
proc M4V {x y0 y1} { R metal4 [expr {$x-0.2}] $y0 [expr {$x+0.2}] $y1 }
# contacts are drawn at the size of their metal overlap (Magic grows the
# cut on GDS output), with pads for the end-of-line enclosures
proc V1 {x y} {
    R via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
    R metal1 [expr {$x-0.13}] [expr {$y-0.16}] [expr {$x+0.13}] [expr {$y+0.16}]
    R metal2 [expr {$x-0.16}] [expr {$y-0.13}] [expr {$x+0.16}] [expr {$y+0.13}]
}
# the same with the metal1 pad lying (for a horizontal metal1 end)
proc V1H {x y} {
    R via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
    R metal1 [expr {$x-0.16}] [expr {$y-0.13}] [expr {$x+0.16}] [expr {$y+0.13}]
    R metal2 [expr {$x-0.13}] [expr {$y-0.16}] [expr {$x+0.13}] [expr {$y+0.16}]
}
proc V2 {x y} {
    R via2 [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]
    R metal2 [expr {$x-0.14}] [expr {$y-0.185}] [expr {$x+0.14}] [expr {$y+0.185}]
    R metal3 [expr {$x-0.165}] [expr {$y-0.165}] [expr {$x+0.165}] [expr {$y+0.165}]
}
proc V3 {x y {h 0.31}} {
    # metal3 0.4 x 0.62: alone (a via stack's middle) it still has met3.6's
    # 0.24 um2; on a line (h 0.2) the line gives the area
    R metal3 [expr {$x-0.2}] [expr {$y-$h}] [expr {$x+0.2}] [expr {$y+$h}]
    R via3 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
    R metal4 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
}
proc LBL {name layer x y} {
    B [expr {$x-0.05}] [expr {$y-0.05}] [expr {$x+0.05}] [expr {$y+0.05}]
    label $name c $layer
}
# a ptap or ntap square with its li, contact and metal1 (centre x, y)
proc TAP {kind x y} {
    if {$kind eq "p"} { set d psubdiff ; set c psubdiffcont } else { set d nsubdiff ; set c nsubdiffcont }
    R $d [expr {$x - 0.205}] [expr {$y - 0.17}] [expr {$x + 0.205}] [expr {$y + 0.17}]
    R $c [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    R locali [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
    R viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    R metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}
# a tap rail: diffusion, li, contacts every 0.6 um, metal1 (y0: bottom edge)
proc RAIL {kind x0 x1 y0} {
    if {$kind eq "p"} { set d psubdiff ; set c psubdiffcont } else { set d nsubdiff ; set c nsubdiffcont }
    R $d $x0 $y0 $x1 [expr {$y0 + 0.5}]
    R locali $x0 $y0 $x1 [expr {$y0 + 0.5}]
    R metal1 $x0 $y0 $x1 [expr {$y0 + 0.5}]
    for {set x [expr {$x0 + 0.4}]} {$x <= $x1 - 0.4 + 1e-6} {set x [expr {$x + 0.6}]} {
        R $c [expr {$x-0.085}] [expr {$y0+0.165}] [expr {$x+0.085}] [expr {$y0+0.335}]
        R viali [expr {$x-0.085}] [expr {$y0+0.165}] [expr {$x+0.085}] [expr {$y0+0.335}]
    }
}

# Tracks: points by key LAYER:GROUP:Y, each drawn at the end from its first
# point to its last (a group a net, so that two nets may share a y apart).
proc PT {key x} { lappend ::pts($key) $x }
set Y(b:vss)  $YB0
set Y(b:loc)  [expr {$YB0 + 0.5}]
set Y(b:loc3) [expr {$YB0 + 1.0}]
set Y(b:loc2) [expr {$YB0 + 1.5}]
set Y(t:sp)   $YT0
set Y(t:vdda) [expr {$YT0 + 0.5}]
# gap lines, bottom to top: vss, n1p ip in n1n, vss, n2p qn qp n2n, vss.
# With the outputs' phases ip 0, qp 90, in 180, qn 270 deg, n1p runs with
# ip, n2n with qp, n1n with in, n2p with qn: a quarter cycle on maps the
# lower half (n1p ip in n1n) onto the upper half read downwards (n2n qp qn
# n2p), and half a cycle maps the lower half onto itself read downwards.
# Every node lies between a vss shield and the output in phase with it,
# every output between its node and its partner output, so that all four
# nodes (and all four outputs) see the same neighbours. (In the first
# order, ip in qp qn n1p n2p n1n n2n, the unequal couplings between these
# lines were worth 1.8 deg of the extracted ring's 3.0 deg of systematic
# quadrature error, quad bench at tt, no mismatch.) The V-to-I's nets lie
# at the same heights on pieces of their own, left of the shields.
foreach {net k} {n1p 1 ip 2 in 3 n1n 4 n2p 6 qn 7 qp 8 n2n 9
                 vcp 1 vcn 2 na 3 nc 4 pa 6 vbp 7 vdg 8} {
    set Y(g:$net) [expr {$YG0 + $GPITCH*$k}]
}
foreach k {0 5 10} { set Y(g:sh$k) [expr {$YG0 + $GPITCH*$k}] }
# a key is GROUP:NET (y from Y(GROUP:NET)) or GROUP:TRACK:NET (y from
# Y(GROUP:TRACK), a piece of its own named NET)
proc KY {key} {
    set p [split $key :]
    return $::Y([lindex $p 0]:[lindex $p 1])
}
proc KG {key} {
    set p [split $key :]
    return [lindex $p 0][lindex $p end]
}

# A kit transistor with its origin at (x, y) given by the diffusion edge
# facing the gap (top for N, bottom for P); gate contact on the gap side.
set ::devs {}
proc GEN {kind} {
    switch $kind {
        n  { return sky130::sky130_fd_pr__nfet_01v8 }
        nl { return sky130::sky130_fd_pr__nfet_01v8_lvt }
        p  { return sky130::sky130_fd_pr__pfet_01v8 }
        pl { return sky130::sky130_fd_pr__pfet_01v8_lvt }
    }
}
# make a device cell and place its origin at (x, y), turned by rot
proc PLACE {name gen x y rot args} {
    B $x $y $x $y
    magic::gencell $gen $name {*}$args
    # gencell drops the device by its corner; put its origin at (x, y)
    set def [instance list celldef $name]
    select cell $name
    delete
    if {$rot == 0} {
        getcell $def child 0 0 parent [format %.3fum $x] [format %.3fum $y]
    } else {
        getcell $def $rot child 0 0 parent [format %.3fum $x] [format %.3fum $y]
    }
    identify $name
}
proc FETARGS {w l topc} {
    return [list w $w l $l nf 1 m 1 guard 0 topc $topc botc [expr {!$topc}] \
        full_metal 1 viasrc 100 viadrn 100 viagate 100]
}
proc FET {name kind w l x yedge} {
    set p [string match p* $kind]
    if {$p} { set yc [expr {$yedge + $w/2.0 - $::GOFF}] } else { set yc [expr {$yedge - $w/2.0 + $::GOFF}] }
    PLACE $name [GEN $kind] $x $yc 0 {*}[FETARGS $w $l [expr {!$p}]]
    lappend ::devs [list $name $kind $w $l $x $yc]
}
# an upright transistor with its diffusion centred on (x, yc), gate contact
# above (top 1) or below (top 0)
proc UFET {name kind w l x yc {top 1}} {
    if {$top} { set yo [expr {$yc + $::GOFF}] } else { set yo [expr {$yc - $::GOFF}] }
    PLACE $name [GEN $kind] $x $yo 0 {*}[FETARGS $w $l $top]
    lappend ::devs [list $name $kind $w $l $x $yc]
}
# a lying transistor (W along x) with its diffusion centred on (xc, yc),
# gate contact at its right end (side 1) or left end (side -1). Its S/D
# strips lie at yc +- (l/2 + 0.145).
proc LFET {name kind w l xc yc side} {
    if {$side > 0} { set xo [expr {$xc + $::GOFF}] ; set top 1 } else { set xo [expr {$xc - $::GOFF}] ; set top 0 }
    PLACE $name [GEN $kind] $xo $yc 90 {*}[FETARGS $w $l $top]
    lappend ::devs [list $name $kind $w $l $xc $yc]
    # the gate contact's centre
    return [expr {$xc + $side*($w/2.0 + $::GPAD)}]
}

# A gate at column x onto gap line `key`: a metal1 strap (jogging by jog
# toward -side for the drain stub's room), then via1 and via2 onto metal3.
proc GATE {x side key y0 {jog 0.45} {reach ""}} {
    set y [KY $key]
    set xv [expr {$x - $jog*$side}]
    M1G $x $y0 $y
    if {$reach ne ""} { M1G $x $y0 $reach }
    R metal1 [expr {min($x,$xv)-0.13}] [expr {$y-0.13}] [expr {max($x,$xv)+0.13}] [expr {$y+0.13}]
    V1 $xv $y ; V2 $xv $y
    PT m3:[KG $key]:$y $xv
}
# A source or drain strip from inside the diffusion (yin) out to a metal2
# track `key` (t:NET, b:NET or b:TRACK:NET).
proc OUTW {x yin key} {
    set y [KY $key]
    M1V $x $yin $y ; V1 $x $y
    PT m2:[KG $key]:$y $x
}
# A drain strip (diffusion centre ym) up or down a metal2 stub to gap line key.
proc TOGAP {x ym key} {
    set y [KY $key]
    V1 $x $ym ; M2V $x $ym $y ; V2 $x $y
    PT m3:[KG $key]:$y $x
}

# A pfet over an nfet sharing gate g (a gap line) and drain; sources to the
# tracks ps (above) and ns (below). d: a gap line to join the drain stub
# to. Returns the drain stub's x.
proc PAIR {tag x side wp lp wn ln g d ps ns {pk p} {nk n}} {
    global YPB YNT GPAD
    FET MP$tag $pk $wp $lp $x $YPB
    FET MN$tag $nk $wn $ln $x $YNT
    set dxp [expr {$lp/2.0 + 0.145}]
    set dxn [expr {$ln/2.0 + 0.145}]
    GATE $x $side $g [expr {$YNT + $GPAD}]
    M1G $x [expr {$YNT + $GPAD}] [expr {$YPB - $GPAD}]
    set xd [expr {$x + $dxn*$side}]
    set xdp [expr {$x + $dxp*$side}]
    set yn [expr {$YNT - $wn/2.0}]
    set yp [expr {$YPB + $wp/2.0}]
    V1 $xd $yn ; V1 $xdp $yp
    M2V $xd $yn $yp
    if {$xdp != $xd} { R metal2 [expr {min($xd,$xdp)-0.07}] [expr {$yp-0.07}] [expr {max($xd,$xdp)+0.07}] [expr {$yp+0.07}] }
    V2 $xd [KY $d] ; PT m3:[KG $d]:[KY $d] $xd
    OUTW [expr {$x - $dxp*$side}] [expr {$YPB + $wp - 0.3}] $ps
    OUTW [expr {$x - $dxn*$side}] [expr {$YNT - $wn + 0.3}] $ns
    return $xd
}

# A transistor alone in the N row (row n) or the P row (row p): gate onto
# gap line g; drain d and source s each an outer track (b:..., t:...) or a
# gap line (g:..., by a metal2 stub).
proc ONE {tag row x side kind w l g d s {reach ""}} {
    global YNT YPB GPAD
    if {$row eq "n"} {
        FET $tag $kind $w $l $x $YNT
        set ygp [expr {$YNT + $GPAD}] ; set ym [expr {$YNT - $w/2.0}] ; set yin [expr {$YNT - $w + 0.3}]
    } else {
        FET $tag $kind $w $l $x $YPB
        set ygp [expr {$YPB - $GPAD}] ; set ym [expr {$YPB + $w/2.0}] ; set yin [expr {$YPB + $w - 0.3}]
    }
    set jog [expr {$l >= 0.6 ? 0.0 : 0.45}]
    GATE $x $side $g $ygp $jog $reach
    set dx [expr {$l/2.0 + 0.145}]
    foreach {key xt} [list $d [expr {$x + $dx*$side}] $s [expr {$x - $dx*$side}]] {
        if {[string match g:* $key]} { TOGAP $xt $ym $key } else { OUTW $xt $yin $key }
    }
}

# ---------------------------------------------------------------------------
load hipq_ring -force
box 0 0 0 0

# One delay cell, columns outward from the axis: the two inverters (driven
# by the other cell), the two latch halves, the two first buffers, the
# start stacks. side -1: cell 1 (left), +1: cell 2.
array set OUTOF {n1p in n1n ip n2p qp n2n qn}
proc xk {side k} { return [expr {$side * ($::X0 + $k*$::PITCH)}] }
proc CELL {side mp mn ip in sb sc} {
    global W_INV_P W_INV_N W_LAT_P W_LAT_N W_SA W_SB W_SC W_BUF_P W_BUF_N L_CORE L_ST
    global INV_PSRC INV_NSRC LAT_PSRC LAT_NSRC OUTOF
    set n1 [string range $mp 1 end] ; set n2 [string range $mn 1 end]
    PAIR I$mp [xk $side 0] $side $W_INV_P $L_CORE $W_INV_N $L_CORE g:$ip g:$mp t:$INV_PSRC b:$INV_NSRC
    PAIR I$mn [xk $side 1] $side $W_INV_P $L_CORE $W_INV_N $L_CORE g:$in g:$mn t:$INV_PSRC b:$INV_NSRC
    # each latch half with its start stack's top device beside it (same gate,
    # same drain), joined to it in the N row: no stub of theirs in the gap
    set xd [PAIR L$mp [xk $side 3] $side $W_LAT_P $L_CORE $W_LAT_N $L_CORE g:$mn g:$mp t:$LAT_PSRC b:$LAT_NSRC]
    SA MSA$n1 [xk $side 2] $side [xk $side 3] $xd b:loc:s$n1
    set xd [PAIR L$mn [xk $side 4] $side $W_LAT_P $L_CORE $W_LAT_N $L_CORE g:$mp g:$mn t:$LAT_PSRC b:$LAT_NSRC]
    SA MSA$n2 [xk $side 5] [expr {-$side}] [xk $side 4] $xd b:loc3:s$n2
    set k 6
    foreach node [list $mp $mn] {
        set o $OUTOF($node)
        set xd [PAIR BF$o [xk $side $k] $side $W_BUF_P $L_CORE $W_BUF_N $L_CORE g:$node g:$o t:vdda b:vss]
        LBL $o metal3 $xd [KY g:$o]
        incr k
    }
    # the stacks' lower devices: B from s to t, C from t to vss, gated by the
    # other cell's outputs; their gate straps all run up to the gap's top
    # shield, so that every output's straps cross the same lines (cell 1's
    # outputs lie low in the gap, cell 2's high)
    set top [KY g:sh10]
    foreach {nn gb gc} [list $n1 $sb $sc $n2 $sc $sb] {
        set sk [expr {$nn eq $n1 ? "loc" : "loc3"}]
        ONE MSB$nn n [xk $side $k] $side n $W_SB $L_ST g:$gb b:$sk:s$nn b:loc2:t$nn $top ; incr k
        ONE MSC$nn n [xk $side $k] $side n $W_SC $L_ST g:$gc b:loc2:t$nn b:vss $top ; incr k
    }
    return $k
}
# A start stack's top device at x beside its latch half's column xl: its
# drain (on the o side) joined to the latch's drain stub xd by metal2 in the
# N row, its gate contact to the latch's by metal1 over the row; its source
# down to track key.
proc SA {tag x o xl xd key} {
    global YNT GPAD W_SA W_LAT_N L_ST
    FET $tag n $W_SA $L_ST $x $YNT
    set dx [expr {$L_ST/2.0 + 0.145}]
    set ygp [expr {$YNT + $GPAD}]
    R metal1 [expr {min($x,$xl) - 0.145}] [expr {$ygp - 0.145}] [expr {max($x,$xl) + 0.145}] [expr {$ygp + 0.145}]
    set xdr [expr {$x + $dx*$o}]
    set ym [expr {$YNT - $W_SA/2.0}]
    set yl [expr {$YNT - $W_LAT_N/2.0}]
    # metal2 as tall and as wide as the via pads it joins (no notch)
    V1 $xdr $ym
    R metal2 [expr {min($xdr,$xd) - 0.16}] [expr {$ym - 0.13}] [expr {max($xdr,$xd) + 0.16}] [expr {$ym + 0.13}]
    R metal2 [expr {$xd - 0.16}] [expr {min($ym,$yl) - 0.13}] [expr {$xd + 0.16}] [expr {max($ym,$yl) + 0.13}]
    OUTW [expr {$x - $dx*$o}] [expr {$YNT - $W_SA + 0.3}] $key
}
set k1 [CELL -1 n1p n1n n2n n2p qp qn]
set k2 [CELL  1 n2p n2n n1p n1n ip in]
set XCORE [expr {$X0 + ([expr {max($k1,$k2)}] - 1)*$PITCH + 0.6}]
foreach n {n1p n1n n2p n2n} { LBL $n metal3 0 $Y(g:$n) ; PT m3:g$n:$Y(g:$n) 0 }
# the four node lines start where the farthest of them has to, and the
# four output lines span what the widest of them has to, so that each of a
# kind carries the same length; the shields end at the core's right edge
# (the nodes go on to their turns) and are tied to vss by a metal2 riser at
# the core's left edge
set x0 0.0
foreach n {n1p n1n n2p n2n} { set x0 [expr {min($x0, [lindex [lsort -real $::pts(m3:g$n:$Y(g:$n))] 0])}] }
foreach n {n1p n1n n2p n2n} { PT m3:g$n:$Y(g:$n) $x0 }
set x0 0.0 ; set x1 0.0
foreach n {ip in qp qn} {
    set xs [lsort -real $::pts(m3:g$n:$Y(g:$n))]
    set x0 [expr {min($x0, [lindex $xs 0])}] ; set x1 [expr {max($x1, [lindex $xs end])}]
}
foreach n {ip in qp qn} { PT m3:g$n:$Y(g:$n) $x0 ; PT m3:g$n:$Y(g:$n) $x1 }
set XSH [expr {-$XCORE - 0.4}]
foreach k {0 5 10} {
    PT m3:gsh$k:$Y(g:sh$k) $XSH
    PT m3:gsh$k:$Y(g:sh$k) [expr {$XCORE + 0.2}]
    V2 $XSH $Y(g:sh$k)
}
M2V $XSH $Y(b:vss) $Y(g:sh10)
V1 $XSH $Y(b:vss)
# Balance loads on in and qn: the gap's two halves are each other read
# upside down, and the N row below is not the P row above; in and qn
# (next to the middle shield's nodes) came out lighter than ip and qp and
# their edges early (quad bench, extracted, no mismatch: 1.16 deg at tt;
# 0.20 deg with 1.5 fF put on each of in and qn in the extracted netlist).
# Each gets a metal4 riser and a metal3 strip in quiet ground, mirror
# images of each other: in's goes down under cell 1's ptap rail, qn's up
# over cell 2's ntap rail; drawn, they add 1.6 fF each and the bench reads
# 0.25 deg at tt (0.30 deg with the taller rows of the 06:45 netlist, whose
# longer risers put in 0.25 fF over qn).
# The strips lie 1.0 um under the ptap rail's bottom edge (in) and 1.9 um
# over the ntap rail's (qn), so that they stay in quiet ground when the
# rows grow; the risers run from the gap to them.
set YBAL(in) [expr {$YTAP_B - 1.0}]
set YBAL(qn) [expr {$YTAP_T + 1.9}]
set WBAL   5.0      ;# the strips' length
foreach {n dir x0} [list in -1 -1.0 qn 1 1.0] {
    set yl $Y(g:$n) ; set ys $YBAL($n)
    PT m3:g$n:$yl $x0
    V3 $x0 $yl 0.165 ; M4V $x0 [expr {min($yl,$ys)}] [expr {max($yl,$ys)}] ; V3 $x0 $ys
    set x1 [expr {$x0 + ($x0 < 0 ? -$WBAL : $WBAL)}]
    R metal3 [expr {min($x0,$x1) - 0.165}] [expr {$ys - 0.15}] [expr {max($x0,$x1) + 0.165}] [expr {$ys + 0.15}]
}

# The V-to-I, outward of cell 1's stacks in the same rows; each device in
# its own column, its drain on its net's piece of a gap line.
set xv [expr {-$XCORE - 0.9}]
foreach {name kind w l m g d} $VTOI {
    for {set u 1} {$u <= $m} {incr u} {
        set tag [expr {$m > 1 ? "${name}_$u" : $name}]
        set half [expr {$l/2.0 + 0.6}]
        set xv [expr {$xv - $half}]
        if {[string match p* $kind]} {
            ONE $tag p $xv -1 $kind $w $l g:$g g:$d t:vdda
        } else {
            ONE $tag n $xv -1 $kind $w $l g:$g g:$d b:vss
        }
        set VX($tag) $xv
        set xv [expr {$xv - $half}]
    }
}
LBL vcp metal3 [lindex $::pts(m3:gvcp:$Y(g:vcp)) 0] $Y(g:vcp)
LBL vcn metal3 [lindex $::pts(m3:gvcn:$Y(g:vcn)) 0] $Y(g:vcn)
# MNS's gate: its gap piece up a metal4 riser onto the vdda track
set xg [lindex $::pts(m3:gvdg:$Y(g:vdg)) 0]
set xg [expr {$xg - 0.6}]
PT m3:gvdg:$Y(g:vdg) $xg
V3 $xg $Y(g:vdg) 0.165 ; M4V $xg $Y(g:vdg) $Y(t:vdda) ; V3 $xg $Y(t:vdda) ; V2 $xg $Y(t:vdda)
PT m2:tvdda:$Y(t:vdda) $xg
# vbp's piece: the x of its risers (up to the channel, down to XRS)
set vbps [lsort -real $::pts(m3:gvbp:$Y(g:vbp))]
set XVBP_UP [expr {[lindex $vbps 0] - 0.7}]
set XVBP_DN [expr {[lindex $vbps 0] - 1.4}]
PT m3:gvbp:$Y(g:vbp) $XVBP_DN
set XVL [expr {min($xv - 0.3, $XVBP_DN - 0.6)}]
LBL vbp metal3 $XVBP_UP $Y(g:vbp)

# ---------------------------------------------------------------------------
# The nodes turn onto metal4 right of the core: the two bound for the lower
# bank rows go down (the lowest first), the two for the upper rows go up,
# so that no bus crosses another.
set XA [expr {$XCORE + $TURN}]
set XB [expr {$XA + 0.8}]
set YMID [expr {$YG0 + 5*$GPITCH}]    ;# the node lines' middle
foreach {n r} {n1p 0 n1n 1 n2p 2 n2n 3} { set ROW($n) [expr {$YMID + ($r - 1.5)*$RP}] }
set TURNX(n1p) $XA ; set TURNX(n1n) $XB ; set TURNX(n2p) $XB ; set TURNX(n2n) $XA
foreach n {n1p n2p n1n n2n} {
    PT m3:g$n:$Y(g:$n) $TURNX($n)
    V3 $TURNX($n) $Y(g:$n) 0.2
    R metal4 [expr {$TURNX($n)-0.2}] [expr {min($Y(g:$n),$ROW($n))-0.2}] [expr {$TURNX($n)+0.2}] [expr {max($Y(g:$n),$ROW($n))+0.2}]
}
# the two inner rows' turns are shorter than the outer rows': each goes on
# past its row by the difference, so that the four nodes carry equal metal4
set LT [expr {abs($Y(g:n1p) - $ROW(n1p))}]
foreach n {n1n n2p} {
    set d [expr {$LT - abs($Y(g:$n) - $ROW($n))}]
    set dir [expr {$ROW($n) < $Y(g:$n) ? -1 : 1}]
    M4V $TURNX($n) $ROW($n) [expr {$ROW($n) + $dir*$d}]
}

# ---------------------------------------------------------------------------
# The band bank, right of the turns: one column a bit, one row a ring node.
# In a column (x from its left edge xk): the band[k] line (metal2, xa), the
# node's via stack down from the row's metal4 bus (xq), MT (xt: node to
# plate, gate band[k]), MK (xn: plate to vss, gate bn_k), the bn_k line
# (xb), the vss line (xs) and a ptap. MT and MK share the plate's strap,
# whose via stack meets the MIM's bottom plate; the MIM (turned so that its
# bottom-plate contact lies below it) lies over MK, its capm 1.34 um clear
# of the node's stack and of the next column's (capm.11). The bit
# inverters stand over the bank's top row under an ntap rail.
set XK0 [expr {$XB + 1.5}]
set YBR  [expr {$ROW(n1p) - $RP/2.0 - 0.4}]      ;# bank's ptap rail (bottom edge)
set YINV [expr {$ROW(n2n) + $RP/2.0 + 1.5}]      ;# bit inverters' diffusion centre
set YTR  [expr {$YINV + 1.2}]                    ;# bank's ntap rail (bottom edge)
set cn(n1p) c1p ; set cn(n1n) c1n ; set cn(n2p) c2p ; set cn(n2n) c2n
set xk $XK0
foreach k $BITS {
    set s $MIMS($k)
    set xa [expr {$xk + 0.3}] ; set xq [expr {$xk + 0.75}] ; set xt [expr {$xk + 1.4}]
    set xn [expr {$xk + 2.5}] ; set xb [expr {$xk + 3.2}] ; set xs [expr {$xk + 3.7}]
    set xc [expr {($xt + $xn)/2.0}]
    set xm [expr {$xq + 1.6 + $s/2.0}]
    set XBN($k) $xb
    # column lines
    M2V $xa [expr {$ROW(n1p) - 0.6}] [expr {$YINV - 0.5}]
    M2V $xb [expr {$ROW(n1p) - 0.3}] [expr {$YTR + 0.8}]
    M2V $xs [expr {$YBR + 0.25}] $YINV
    V1 $xs [expr {$YBR + 0.25}]
    LBL band\[$k\] metal2 $xa [expr {$ROW(n1p) - 0.5}]
    # the bit inverter: pfet at xq (in its own nwell), nfet at xn, gates
    # below joined and taken to the band line, drains onto the bn line
    UFET MBP$k p $W_BIP $L_SW $xq $YINV 0
    UFET MBN$k n $W_BIN $L_SW $xn $YINV 0
    R nwell [expr {$xq - 0.65}] [expr {$YINV - 0.75}] [expr {$xq + 0.6}] [expr {$YTR + 0.9}]
    M1V [expr {$xq - 0.22}] $YINV [expr {$YTR + 0.25}]
    R metal1 [expr {$xq + 0.105}] [expr {$YINV - 0.13}] [expr {$xn - 0.105}] [expr {$YINV + 0.13}]
    V1H $xc $YINV ; M2H $YINV $xc $xb
    M1H $YINV [expr {$xn + 0.22}] [expr {$xs + 0.13}] ; V1 $xs $YINV
    set ygp [expr {$YINV - $W_BIP/2.0 - $GPAD}]
    set ygn [expr {$YINV - $W_BIN/2.0 - $GPAD}]
    set yg [expr {$ygp - 0.1}]
    M1G $xq $yg $ygp ; M1G $xn $yg $ygn
    R metal1 [expr {$xa - 0.13}] [expr {$yg - 0.145}] [expr {$xn + 0.145}] [expr {$yg + 0.145}]
    V1 $xa $yg
    LBL bn$k metal2 $xb $YINV
    foreach node {n1p n2p n1n n2n} {
        set yr $ROW($node)
        set c $cn($node)_$k
        set nn [string range $node 1 end]
        UFET MT${nn}_$k n $W_MT $L_SW $xt $yr
        UFET MK${nn}_$k n $W_SW($k) $L_SW $xn $yr
        # MT's node side up a via stack onto the row's bus
        M1H $yr [expr {$xq - 0.13}] [expr {$xt - 0.22}]
        V1 $xq $yr ; V2 $xq $yr ; V3 $xq $yr
        # the plate's strap, MK's source to the vss line
        R metal1 [expr {$xt + 0.105}] [expr {$yr - 0.16}] [expr {$xn - 0.105}] [expr {$yr + 0.16}]
        M1H $yr [expr {$xn + 0.22}] [expr {$xs + 0.13}] ; V1 $xs $yr
        LBL $c metal1 $xc $yr
        # a ptap right of the vss line (LU.2)
        set yt [expr {$yr - 1.0}]
        TAP p [expr {$xs + 0.45}] $yt
        M1H $yt [expr {$xs - 0.13}] [expr {$xs + 0.45}] ; V1 $xs $yt
        # gates: MT onto the band line, MK onto the bn line
        set ygt [expr {$yr + $W_MT/2.0 + $GPAD}]
        set ygs [expr {$yr + $W_SW($k)/2.0 + $GPAD}]
        R metal1 [expr {$xa - 0.13}] [expr {$ygt - 0.145}] [expr {$xt + 0.145}] [expr {$ygt + 0.145}] ; V1 $xa $ygt
        R metal1 [expr {$xn - 0.145}] [expr {$ygs - 0.145}] [expr {$xb + 0.13}] [expr {$ygs + 0.145}] ; V1 $xb $ygs
        # the MIM over MK, its bottom plate reached from the strap's via stack
        PLACE CM${nn}_$k sky130::sky130_fd_pr__cap_mim_m3_1 $xm [expr {$yr - $MIMOFF}] 90 \
            w $s l $s wmin 1.0 lmin 1.0
        lappend ::devs [list CM${nn}_$k mim $s $s $xm $yr]
        V1 $xc $yr ; V2 $xc $yr
        R metal3 [expr {$xc - 0.165}] [expr {$yr - 0.165}] $xm [expr {$yr + 0.165}]
    }
    set xk [expr {$xk + max(4.65, $s + 3.25)}]
}
set XEND [expr {$xk + 0.2}]
# the node buses along the rows
foreach n {n1p n2p n1n n2n} {
    R metal4 [expr {$TURNX($n) - 0.2}] [expr {$ROW($n) - 0.2}] [expr {$XEND - 0.6}] [expr {$ROW($n) + 0.2}]
}
# the bank's rails, joined to the core's by metal1 straps at the bank's left
RAIL p $XK0 $XEND $YBR
R metal1 [expr {$XK0 - 0.8}] $YBR $XK0 [expr {$YBR + 0.5}]
RAIL n $XK0 $XEND $YTR
R metal1 [expr {$XK0 - 0.8}] $YTR $XK0 [expr {$YTR + 0.5}]
R nwell [expr {$XK0 - 0.4}] [expr {$YTR - 0.4}] [expr {$XEND + 0.4}] [expr {$YTR + 0.9}]
M1V [expr {$XK0 - 0.6}] $YBR [expr {$YTAP_B + 0.5}]
M1V [expr {$XK0 - 0.6}] $YTAP_T [expr {$YTR + 0.5}]

# ---------------------------------------------------------------------------
# Rails of the core (and V-to-I): ptap (vss) at the bottom, ntap (vdda) on
# top inside the nwell, each joined to its track by metal1 straps.
set XL [expr {$XVL - 0.4}]
set XCE [expr {$XK0 - 0.4}]   ;# the core's rails end at the bank's straps
RAIL p $XL $XCE $YTAP_B
R nwell [expr {$XL-0.4}] [expr {$YPB-0.7}] [expr {$XCE+0.4}] [expr {$YTAP_T+0.9}]
RAIL n $XL $XCE $YTAP_T
foreach x [list [expr {$XL + 0.4}] [expr {$XCE - 0.6}]] {
    OUTW $x $YTAP_B b:vss
    OUTW $x $YTAP_T t:vdda
}

# ---------------------------------------------------------------------------
# The two resistors, lying: XRS under the core's ptap rail (vbp to vss),
# XRB over the core's ntap rail (sp to vdda). Their generator draws them
# upright, contacts at the ends: turned 90, the contacts lie left and right.
# XRS's m units lie one under another, P_RS apart, their ends joined by
# metal1 verticals (vbp left, vss right).
set YRS [expr {$YTAP_B - 1.3}]
set xrs [expr {$XVBP_DN + $L_RS/2.0 + 2.0}]
for {set u 1} {$u <= $M_RS} {incr u} {
    set y [expr {$YRS - ($u - 1)*$P_RS}]
    PLACE XRS_$u sky130::sky130_fd_pr__res_xhigh_po_0p35 $xrs $y 90 l $L_RS nx 1 m 1 guard 0
    lappend ::devs [list XRS_$u res 0.35 $L_RS $xrs $y]
}
set YRSL [expr {$YRS - ($M_RS - 1)*$P_RS}]
set xl [expr {$xrs - $L_RS/2.0 - 0.95}] ; set xr [expr {$xrs + $L_RS/2.0 + 0.95}]
# vbp end: metal4 down from vbp's gap piece, then via3, via2, via1
M1H $YRS $xl $XVBP_DN
M1V $xl $YRSL $YRS
V3 $XVBP_DN $Y(g:vbp) 0.165 ; M4V $XVBP_DN $YRS $Y(g:vbp) ; V3 $XVBP_DN $YRS ; V2 $XVBP_DN $YRS ; V1H $XVBP_DN $YRS
# vss end: metal1 up to the rail
M1V $xr $YRSL [expr {$YTAP_B + 0.25}]
set YRB [expr {$YTAP_T + 2.6}]
set XSPV [expr {-0.5}]                 ;# sp's metal3 vertical, channel to core
set xrb [expr {$XSPV - $L_RB/2.0 - 1.2}]
PLACE XRB sky130::sky130_fd_pr__res_high_po_0p69 $xrb $YRB 90 l $L_RB nx 1 m 1 guard 0
lappend ::devs [list XRB res 0.69 $L_RB $xrb $YRB]
set xl [expr {$xrb - $L_RB/2.0 - 1.05}] ; set xr [expr {$xrb + $L_RB/2.0 + 1.05}]
M1V $xl $YRB [expr {$YTAP_T + 0.25}]
M1H $YRB $xr $XSPV ; V1H $XSPV $YRB ; V2 $XSPV $YRB
PT m2:tsp:$Y(t:sp) $XSPV
V2 $XSPV $Y(t:sp)

# ---------------------------------------------------------------------------
# The channel (metal3 lines, sp lowest so that its vertical to the core
# crosses none) and, over it, the legs' block: lying strips in one nwell,
# between two ntap rails, each strip's facing S/D strips joined by metal1
# bands where they are one net.
#   top rail (vdda)
#   S6  MPR        [vbp  | vdda]   gate vbp (left)
#   S5  MPS3..0    [xp_k | sp  ]   gates bn_k (right ends)
#   S4  MPL3..0    [vdda | xp_k]   gates vbp (left ends)
#   S3  MPL4       [xp_4 | vdda]   gate vbp (left)
#   S2  MPS4       [sp   | xp_4]   gate bn4 (right)
#   S1  MPL (base) [vdda | sp  ]   gate vbp (left)
#   bottom rail (vdda)
set YCH0 [expr {$YTR + 1.6}]
set chn {sp vbp bn4 bn3 bn2 bn1 bn0}
set i 0
foreach n $chn { set Y(c:$n) [expr {$YCH0 + 0.7*$i}] ; incr i }
set YLB [expr {$Y(c:bn0) + 0.9}]          ;# legs' bottom rail (bottom edge)
# the strips' left end: the first from XL + 2 at which no vertical of the
# legs' that ends in the channel comes within 0.6 um of one from the bank
set vbank [list [expr {$XK0 + 0.1}] [expr {$XEND - 0.4}]]
foreach k $BITS { lappend vbank $XBN($k) }
set vlegs {-0.32 10 43.28 66.08 78.48 41.92 64.72 77.12 84.32 83.52 15 35 58 74 82.5}
for {set d 0.0} {$d < 5.0} {set d [expr {$d + 0.1}]} {
    set XLEG0 [expr {$XL + 2.0 + $d}]
    set ok 1
    foreach a $vbank { foreach b $vlegs { if {abs($a - $XLEG0 - $b) < 0.6} { set ok 0 } } }
    if {$ok} { break }
}
set DS 0.5                                 ;# diffusion spacing between strips
proc HD {l} { return [expr {$l/2.0 + 0.29}] }
set yc1 [expr {$YLB + 0.5 + 0.45 + [HD $L_LEG]}]
set yc2 [expr {$yc1 + [HD $L_LEG] + $DS + [HD $L_LSW]}]
set yc3 [expr {$yc2 + [HD $L_LSW] + $DS + [HD $L_LEG]}]
set yc4 [expr {$yc3 + [HD $L_LEG] + $DS + [HD $L_LEG]}]
set yc5 [expr {$yc4 + [HD $L_LEG] + $DS + [HD $L_LSW]}]
set yc6 [expr {$yc5 + [HD $L_LSW] + 0.8 + [HD $L_MPR]}]
set YLT [expr {$yc6 + [HD $L_MPR] + 0.45}]  ;# legs' top rail (bottom edge)
proc LO {yc l} { return [expr {$yc - $l/2.0 - 0.145}] }
proc HI {yc l} { return [expr {$yc + $l/2.0 + 0.145}] }
# a metal1 band joining two strips' facing lines over x0..x1
proc BAND {x0 x1 ylo yhi} { R metal1 $x0 [expr {$ylo - 0.115}] $x1 [expr {$yhi + 0.115}] }
set XW [expr {$XLEG0 + $W_BASE}]
# S1..S3: full length
set g1 [LFET MPL   pl $W_BASE   $L_LEG [expr {$XLEG0 + $W_BASE/2.0}] $yc1 -1]
set g2 [LFET MPS4  p  $W_LSW(4) $L_LSW [expr {$XLEG0 + $W_BASE/2.0}] $yc2 1]
set g3 [LFET MPL4  pl $W_LEG(4) $L_LEG [expr {$XLEG0 + $W_BASE/2.0}] $yc3 -1]
BAND $XLEG0 $XW [expr {$YLB + 0.25}] [LO $yc1 $L_LEG]
BAND $XLEG0 $XW [HI $yc1 $L_LEG] [LO $yc2 $L_LSW]
BAND $XLEG0 $XW [HI $yc2 $L_LSW] [LO $yc3 $L_LEG]
LBL xp_4 metal1 [expr {$XLEG0 + 1.0}] [HI $yc2 $L_LSW]
# S4, S5: bits 3, 2, 1, 0 end to end, 2 um apart
set x $XLEG0
foreach k {3 2 1 0} {
    set w $W_LEG($k)
    set XS4($k) $x
    set G4($k) [LFET MPL$k pl $w $L_LEG [expr {$x + $w/2.0}] $yc4 -1]
    set G5($k) [LFET MPS$k p  $W_LSW($k) $L_LSW [expr {$x + $w/2.0}] $yc5 1]
    BAND $x [expr {$x + $w}] [HI $yc3 $L_LEG] [LO $yc4 $L_LEG]
    BAND $x [expr {$x + $w}] [HI $yc4 $L_LEG] [LO $yc5 $L_LSW]
    LBL xp_$k metal1 [expr {$x + 1.0}] [HI $yc4 $L_LEG]
    set x [expr {$x + $w + 2.0}]
}
set XLEGE [expr {$x - 2.0}]
# S6: vbp's diode
set g6 [LFET MPR pl $W_MPR $L_MPR [expr {$XLEG0 + $W_MPR/2.0}] $yc6 -1]
BAND $XLEG0 [expr {$XLEG0 + $W_MPR}] [HI $yc6 $L_MPR] [expr {$YLT + 0.25}]
# rails and the block's nwell
set XRE [expr {$XLEGE + 1.2}]
RAIL n [expr {$XLEG0 - 1.2}] $XRE $YLB
RAIL n [expr {$XLEG0 - 1.2}] $XRE $YLT
R nwell [expr {$XLEG0 - 1.6}] [expr {$YLB - 0.4}] [expr {$XRE + 0.4}] [expr {$YLT + 0.9}]
# gates onto their channel lines: vbp's left-end contacts, bn_k's right-end
proc GDOWN {xg yg net} {
    V1 $xg $yg
    M2V $xg [KY c:$net] $yg
    V2 $xg [KY c:$net]
    PT m3:c$net:[KY c:$net] $xg
}
foreach yg [list $yc1 $yc3 $yc4 $yc6] { V1 $g1 $yg }
GDOWN $g1 $yc1 vbp
M2V $g1 $yc1 $yc6
foreach k {2 1 0} { GDOWN $G4($k) $yc4 vbp }
GDOWN $g2 $yc2 bn4
foreach k {3 2 1 0} { GDOWN $G5($k) $yc5 bn$k }
# MPR's drain (vbp, its lower line) down to the channel
set xd6 [expr {$XLEG0 + 10.0}]
GDOWN $xd6 [LO $yc6 $L_MPR] vbp
# vdda: verticals from the bottom rail to the top one through the S3/S4 bands
foreach dx {5 25 55 72 81.5} {
    set x [expr {$XLEG0 + $dx}]
    M2V $x [expr {$YLB + 0.25}] [expr {$YLT + 0.25}]
    V1 $x [expr {$YLB + 0.25}] ; V1 $x [expr {$YLT + 0.25}]
    V1 $x [expr {([HI $yc3 $L_LEG] + [LO $yc4 $L_LEG])/2.0}]
}
# sp: verticals from S5's upper lines through the S1/S2 band to the channel
foreach dx {15 35 58 74 82.5} {
    set x [expr {$XLEG0 + $dx}]
    V1 $x [HI $yc5 $L_LSW]
    V1 $x [expr {([HI $yc1 $L_LEG] + [LO $yc2 $L_LSW])/2.0}]
    GDOWN $x [HI $yc5 $L_LSW] sp
}
# the channel's ends: sp down to the core's sp track, vbp down to the
# V-to-I (metal4), bn_k down the bank's columns; the legs' vdda down to the
# bank's ntap rail
PT m3:csp:$Y(c:sp) $XSPV
M3V $XSPV $Y(t:sp) $Y(c:sp)
PT m3:cvbp:$Y(c:vbp) $XVBP_UP
V3 $XVBP_UP $Y(c:vbp) 0.2 ; M4V $XVBP_UP $Y(g:vbp) $Y(c:vbp) ; V3 $XVBP_UP $Y(g:vbp) 0.165
PT m3:gvbp:$Y(g:vbp) $XVBP_UP
foreach k $BITS {
    set x $XBN($k)
    M2V $x $YTR [KY c:bn$k] ; V2 $x [KY c:bn$k]
    PT m3:cbn$k:[KY c:bn$k] $x
}
foreach x [list [expr {$XK0 + 0.1}] [expr {$XEND - 0.4}]] {
    if {$x < $XRE - 0.5} {
        M2V $x [expr {$YTR + 0.25}] [expr {$YLB + 0.25}]
        V1 $x [expr {$YTR + 0.25}] ; V1 $x [expr {$YLB + 0.25}]
    }
}
# the legs' rails to the core's ntap rail at the left
M1V [expr {$XLEG0 - 0.9}] [expr {$YTAP_T + 0.25}] [expr {$YLB + 0.25}]

# ---------------------------------------------------------------------------
# tracks
foreach key [array names ::pts] {
    if {[llength $::pts($key)] < 1} { continue }
    lassign [split $key :] layer grp y
    set xs [lsort -real $::pts($key)]
    set x0 [lindex $xs 0] ; set x1 [lindex $xs end]
    # a line with one point still gets a piece long enough for its metal's area
    if {$x1 - $x0 < 0.5} { set x0 [expr {($x0+$x1)/2.0 - 0.25}] ; set x1 [expr {$x0 + 0.5}] }
    if {$layer eq "m2"} {
        R metal2 [expr {$x0-0.16}] [expr {$y-0.07}] [expr {$x1+0.16}] [expr {$y+0.07}]
    } else {
        R metal3 [expr {$x0-0.165}] [expr {$y-0.165}] [expr {$x1+0.165}] [expr {$y+0.165}]
    }
}

# ports and the nets that other benches probe, labelled on metal in the top cell
LBL vdda metal1 0 [expr {$YTAP_T+0.25}]
LBL vss  metal1 0 [expr {$YTAP_B+0.25}]
LBL sp   metal2 [expr {$XSPV + 0.6}] $Y(t:sp)
LBL na   metal3 [lindex $::pts(m3:gna:$Y(g:na)) 0] $Y(g:na)
LBL nc   metal3 [lindex $::pts(m3:gnc:$Y(g:nc)) 0] $Y(g:nc)
LBL pa   metal3 [lindex $::pts(m3:gpa:$Y(g:pa)) 0] $Y(g:pa)

select top cell
writeall force
gds write $OUT/hipq_ring.gds
puts "devices placed: [llength $::devs]"
quit -noprompt
