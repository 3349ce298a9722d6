# hipq_ring layout, first round: the latched ring core (both delay cells,
# start stacks, four first buffers) and the five-bit band bank with its
# strength legs, drawn from the kit's device generators (magic::gencell
# sky130::*) and wired by the coordinates below; the V-to-I is not drawn
# yet. Run from the project's root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#         layout/hipq_ring.tcl </dev/null
# It writes build/layout/hipq_ring.gds (and the .mag files of its cells in
# build/layout/mag/) and prints "devices placed: N" last.
#
# Plan (um; x right, y up; the axis of the two delay cells at x = 0).
# Core: one P row over one N row, each device a column; where a pfet and an
# nfet share gate and drain (inverters, latches, first buffers) they stand
# in one column, gate contacts facing each other across the middle gap and
# joined there by a short metal1 stub, drains joined by a metal2 stub across
# the gap. Sources go outward to metal2 tracks above and below. The ring
# nodes run on metal3 tracks in the gap.
#   ntap rail (vdda, metal1)                   YTAP_T
#   top tracks (metal2)        sp vdda local
#   P row, gate contacts below                 YPB (diffusion bottom)
#   gap: node tracks (metal3)  n1p n2p n1n n2n (a cell's two nodes never side by side)
#   N row, gate contacts above                 YNT (diffusion top)
#   bottom tracks (metal2)     vss sn local
#   ptap rail (vss, metal1)                    0
# Cell 2 is cell 1 mirrored about x = 0; the four first buffers are alike.
# Right of the core the nodes turn onto metal4 buses, one along each row of
# the bank (one row a node, one column a bit), under whose MIMs stand each
# cell's switch and tie; the bit inverters under the bank, the strength
# legs in a row over it.

# ---------------------------------------------------------------------------
# Sizes (um). Core: the ring's schematic (cells/hipq_ring.sch, first cut)
set W_INV_P   3.2   ;# inverter pull-up (MIP*): strength against the latch
set W_INV_N   1.6   ;# inverter pull-down (MIN*)
set W_LAT_P   1.6   ;# latch pfet (MLP*)
set W_LAT_N   0.8   ;# latch nfet (MLN*)
set W_ST      0.42  ;# start stacks (MSA*, MSB*): two series minimum nfets
set W_BUF_P   2.0   ;# first buffer pull-up (MBFP*)
set W_BUF_N   1.0   ;# first buffer pull-down (MBFN*)
set L_CORE    0.15  ;# every core, start and buffer gate: minimum length
# the nets the core's sources go to (first cut: inverters starved, latches
# on the rails)
set INV_PSRC  sp
set INV_NSRC  sn
set LAT_PSRC  vdda
set LAT_NSRC  vss
set DRAW_START 1    ;# the start stacks
# band bank, one MIM, one switch and one tie a ring node a bit, one bit
# inverter a bit (the redesign's outline; sizes below are this round's
# placeholders): MIM sides sqrt(2^k) um (a 1 um2 unit, area binary),
# switches 0.42 x 2^k um (the first cut's switch units, one finger each)
set BITS      {0 1 2 3 4}
array set MIMS {0 1.0 1 1.41 2 2.0 3 2.83 4 4.0}
array set W_SW {0 0.42 1 0.84 2 1.68 3 3.36 4 6.72}
set W_TIE     0.42  ;# tie pfet (plate to vdda, gate bn_k): holds the off plate
set L_TIE     0.15
set W_BIP     1.0   ;# bit inverter (band[k] -> bn_k)
set W_BIN     0.5
# per bit a strength leg (pfet from vdda, gate vbp from the V-to-I) and its
# switch (pfet onto sp, gate bn_k): the first cut's MPS_k and MPX_k units,
# 2^k of them as one finger each
array set W_LEG {0 0.42 1 0.84 2 1.68 3 3.36 4 6.72}
set L_LEG     0.66
array set W_LSW {0 0.546 1 1.092 2 2.184 3 4.368 4 8.736}

# ---------------------------------------------------------------------------
# Floorplan (um)
set PITCH   1.2     ;# device column pitch
set X0      0.8     ;# first column's distance from the axis
set YTAP_B  0.0     ;# ptap rail, 0.5 tall
set YB0     1.0     ;# bottom tracks: vss, sn, local at YB0 + 0.5 k
set YNT     4.6     ;# N row: top of diffusion
set YG0     5.6     ;# gap tracks at YG0 + GPITCH k
set GPITCH  0.7     ;# gap track pitch (1.0 left the nodes' coupling as it was)
set YPB     8.7     ;# P row: bottom of diffusion
set YT0     12.5    ;# top tracks: sp, vdda, local at YT0 + 0.5 k
set YTAP_T  14.0    ;# ntap rail, 0.5 tall
set TURN    1.2     ;# x from the core's last column to the first metal4 turn
set RP      7.8     ;# bank rows (one a node): largest MIM + its bottom contact (1.66) + capm.11 (1.34)
set CW0     4.2     ;# bank column (one a bit): at least the devices and taps' 4.2 um, or MIM + 2.0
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
proc M1G {x y0 y1} { R metal1 [expr {$x-0.145}] $y0 [expr {$x+0.145}] $y1 }
proc M2V {x y0 y1} { R metal2 [expr {$x-0.07}] $y0 [expr {$x+0.07}] $y1 }
# contacts are drawn at the size of their metal overlap (Magic grows the
# cut on GDS output), with pads for the end-of-line enclosures
proc V1 {x y} {
    R via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
    R metal1 [expr {$x-0.13}] [expr {$y-0.16}] [expr {$x+0.13}] [expr {$y+0.16}]
    R metal2 [expr {$x-0.16}] [expr {$y-0.13}] [expr {$x+0.16}] [expr {$y+0.13}]
}
proc V2 {x y} {
    R via2 [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]
    R metal2 [expr {$x-0.14}] [expr {$y-0.185}] [expr {$x+0.14}] [expr {$y+0.185}]
    R metal3 [expr {$x-0.165}] [expr {$y-0.165}] [expr {$x+0.165}] [expr {$y+0.165}]
}
proc V3 {x y} {
    R metal3 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
    R via3 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
    R metal4 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
}
proc LBL {name layer x y} {
    B [expr {$x-0.05}] [expr {$y-0.05}] [expr {$x+0.05}] [expr {$y+0.05}]
    label $name c $layer
}

# Tracks: points by key LAYER:GROUP:Y, each drawn at the end from its first
# point to its last.
proc PT {key x} { lappend ::pts($key) $x }
set Y(b:vss) $YB0
set Y(b:sn) [expr {$YB0 + 0.5}]
set Y(b:loc) [expr {$YB0 + 1.0}]
set Y(t:sp) $YT0
set Y(t:vdda) [expr {$YT0 + 0.5}]
set Y(t:loc) [expr {$YT0 + 1.0}]
foreach {net k} {n1p 0 n2p 1 n1n 2 n2n 3} { set Y(g:$net) [expr {$YG0 + $GPITCH*$k}] }

# A kit transistor with its origin at (x, y) given by the diffusion edge
# facing the gap (top for N, bottom for P); gate contact on the gap side.
set ::devs {}
proc FET {name kind w l x yedge} {
    switch $kind {
        n  { set g sky130::sky130_fd_pr__nfet_01v8 ; set p 0 }
        nl { set g sky130::sky130_fd_pr__nfet_01v8_lvt ; set p 0 }
        p  { set g sky130::sky130_fd_pr__pfet_01v8 ; set p 1 }
        pl { set g sky130::sky130_fd_pr__pfet_01v8_lvt ; set p 1 }
    }
    if {$p} { set yc [expr {$yedge + $w/2.0 - $::GOFF}] } else { set yc [expr {$yedge - $w/2.0 + $::GOFF}] }
    B $x $yc $x $yc
    magic::gencell $g $name w $w l $l nf 1 m 1 guard 0 topc [expr {!$p}] botc $p \
        full_metal 1 viasrc 100 viadrn 100 viagate 100
    # gencell drops the device by its corner; put its origin at (x, yc)
    set def [instance list celldef $name]
    select cell $name
    delete
    getcell $def child 0 0 parent [format %.3fum $x] [format %.3fum $yc]
    identify $name
    lappend ::devs [list $name $kind $w $l $x $yc]
}

# A gate at column x onto gap line `key` (g:NET): a metal1 jog
# away from the drain side, then via1 and via2 onto the metal3 line.
proc GATE {x side key y0} {
    set y $::Y($key)
    set xv [expr {$x - 0.45*$side}]
    M1G $x $y0 $y
    R metal1 [expr {min($x,$xv)-0.13}] [expr {$y-0.13}] [expr {max($x,$xv)+0.13}] [expr {$y+0.13}]
    V1 $xv $y ; V2 $xv $y
    PT m3:[lindex [split $key :] 0]:$y $xv
}
# A source or drain strip from inside the diffusion (yin) out to a metal2
# track `key` (t:NET or b:NET).
proc OUTW {x yin key} {
    set y $::Y($key)
    M1V $x $yin $y ; V1 $x $y
    PT m2:[lindex [split $key :] 0]:$y $x
}

# A pfet over an nfet sharing gate g (a gap line) and drain; sources to the
# tracks ps (above) and ns (below). d: a gap line to join the drain stub
# to, or "" (the caller wires it). Returns the drain stub's x.
proc PAIR {tag x side wp lp wn ln g d ps ns {pk p} {nk n}} {
    global YPB YNT GPAD
    FET MP$tag $pk $wp $lp $x $YPB
    FET MN$tag $nk $wn $ln $x $YNT
    set dxp [expr {$lp/2.0 + 0.145}]
    set dxn [expr {$ln/2.0 + 0.145}]
    # gates: one metal1 stub across the gap, jogging onto its line
    GATE $x $side $g [expr {$YNT + $GPAD}]
    M1G $x [expr {$YNT + $GPAD}] [expr {$YPB - $GPAD}]
    # drains: a metal2 stub from the nfet's drain to the pfet's
    set xd [expr {$x + $dxn*$side}]
    set xdp [expr {$x + $dxp*$side}]
    set yn [expr {$YNT - $wn/2.0}]
    set yp [expr {$YPB + $wp/2.0}]
    V1 $xd $yn ; V1 $xdp $yp
    M2V $xd $yn $yp
    if {$xdp != $xd} { R metal2 [expr {min($xd,$xdp)-0.07}] [expr {$yp-0.07}] [expr {max($xd,$xdp)+0.07}] [expr {$yp+0.07}] }
    if {$d ne ""} { V2 $xd $::Y($d) ; PT m3:[lindex [split $d :] 0]:$::Y($d) $xd }
    # sources outward
    OUTW [expr {$x - $dxp*$side}] [expr {$YPB + $wp - 0.3}] $ps
    OUTW [expr {$x - $dxn*$side}] [expr {$YNT - $wn + 0.3}] $ns
    return $xd
}

# An nfet alone: gate onto gap line g; drain d and source s each either a
# bottom track (b:NET) or a gap line (g:NET, by a metal2 stub up into the gap).
proc NONE {tag x side w l g d s {k n}} {
    global YNT GPAD
    FET MN$tag $k $w $l $x $YNT
    GATE $x $side $g [expr {$YNT + $GPAD}]
    set dx [expr {$l/2.0 + 0.145}]
    foreach {key xt} [list $d [expr {$x + $dx*$side}] $s [expr {$x - $dx*$side}]] {
        if {[string match b:* $key]} {
            OUTW $xt [expr {$YNT - $w + 0.3}] $key
        } else {
            set yn [expr {$YNT - $w/2.0}]
            V1 $xt $yn ; M2V $xt $yn $::Y($key) ; V2 $xt $::Y($key)
            PT m3:[lindex [split $key :] 0]:$::Y($key) $xt
        }
    }
}

# ---------------------------------------------------------------------------
load hipq_ring -force
box 0 0 0 0

# One delay cell, columns outward from the axis: the two inverters (driven
# by the other cell), the two latch halves, the two first buffers, the
# start stacks. side -1: cell 1 (left), +1: cell 2.
array set OUTOF {n1p in n1n ip n2p qp n2n qn}
proc CELL {side mp mn ip in} {
    global W_INV_P W_INV_N W_LAT_P W_LAT_N W_ST W_BUF_P W_BUF_N L_CORE
    global INV_PSRC INV_NSRC LAT_PSRC LAT_NSRC X0 PITCH DRAW_START OUTOF
    set k 0
    proc xk {side k} { return [expr {$side * ($::X0 + $k*$::PITCH)}] }
    PAIR I$mp [xk $side $k] $side $W_INV_P $L_CORE $W_INV_N $L_CORE g:$ip g:$mp t:$INV_PSRC b:$INV_NSRC ; incr k
    PAIR I$mn [xk $side $k] $side $W_INV_P $L_CORE $W_INV_N $L_CORE g:$in g:$mn t:$INV_PSRC b:$INV_NSRC ; incr k
    PAIR L$mp [xk $side $k] $side $W_LAT_P $L_CORE $W_LAT_N $L_CORE g:$mn g:$mp t:$LAT_PSRC b:$LAT_NSRC ; incr k
    PAIR L$mn [xk $side $k] $side $W_LAT_P $L_CORE $W_LAT_N $L_CORE g:$mp g:$mn t:$LAT_PSRC b:$LAT_NSRC ; incr k
    foreach node [list $mp $mn] {
        set x [xk $side $k]
        set xd [PAIR BF$OUTOF($node) $x $side $W_BUF_P $L_CORE $W_BUF_N $L_CORE g:$node "" t:vdda b:vss]
        LBL $OUTOF($node) metal2 $xd $::Y(g:n2p)
        incr k
    }
    if {$DRAW_START} {
        # a stack on each node: A from the node to the middle, gate on the
        # partner; B from the middle to vss, gate on the node
        foreach {node partner} [list $mp $mn $mn $mp] {
            set xa [xk $side $k] ; set xb [xk $side [expr {$k+1}]]
            NONE SA$node $xa $side $W_ST $L_CORE g:$partner g:$node b:loc
            NONE SB$node $xb $side $W_ST $L_CORE g:$node b:loc b:vss
            # the two middle strips on their own short piece of the local track
            set dx [expr {$L_CORE/2.0 + 0.145}]
            set y $::Y(b:loc)
            set k1 m2:b:$y
            set ::pts($k1) [lrange $::pts($k1) 0 end-2]
            R metal2 [expr {min($xa - $dx*$side, $xb + $dx*$side) - 0.16}] [expr {$y-0.07}] \
                     [expr {max($xa - $dx*$side, $xb + $dx*$side) + 0.16}] [expr {$y+0.07}]
            incr k 2
        }
    }
    return $k
}
set ::pts(m2:b:$Y(b:loc)) {}
set k1 [CELL -1 n1p n1n n2n n2p]
set k2 [CELL  1 n2p n2n n1p n1n]
set XCORE [expr {$X0 + ([expr {max($k1,$k2)}] - 1)*$PITCH + 0.6}]
foreach n {n1p n1n n2p n2n} { LBL $n metal3 0 $Y(g:$n) }
foreach n {n1p n1n n2p n2n} { PT m3:g:$Y(g:$n) 0 }

# ---------------------------------------------------------------------------
# The nodes turn onto metal4 right of the core: the two bound for the lower
# MIM rows go down (the lowest first), the two for the upper rows go up (the
# highest first), so that no bus crosses another.
set XA [expr {$XCORE + $TURN}]
set XB [expr {$XA + 0.8}]
# bank rows centred on the gap's middle, one a node in the tracks' order
set YMID [expr {$YG0 + 1.5*$GPITCH}]
foreach {n r} {n1p 0 n2p 1 n1n 2 n2n 3} { set ROW($n) [expr {$YMID + ($r - 1.5)*$RP}] }
set TURNX(n1p) $XA ; set TURNX(n2p) $XB ; set TURNX(n1n) $XB ; set TURNX(n2n) $XA
foreach n {n1p n2p n1n n2n} {
    PT m3:g:$Y(g:$n) $TURNX($n)
    V3 $TURNX($n) $Y(g:$n)
    R metal4 [expr {$TURNX($n)-0.2}] [expr {min($Y(g:$n),$ROW($n))-0.2}] [expr {$TURNX($n)+0.2}] [expr {max($Y(g:$n),$ROW($n))+0.2}]
}

# ---------------------------------------------------------------------------
# The band bank, right of the turns: one column a bit, one row a ring node.
# A bank cell (node, bit): the tie pfet (in the column's nwell strip, to
# vdda) and the switch nfet (to vss) side by side, both gated by bn_k, their
# drains the switch node on one metal1 strap; over them the MIM, turned so
# that its bottom-plate contact lies below it, its top plate on the node's
# metal4 bus along the row, its bottom plate reached by a via stack on the
# tie's drain. Down each column run metal2 lines: vdda, bn_k, vss. Under
# row 0, the bit inverter; a ptap rail under the bank, an ntap rail over it.
set XK0 [expr {$XB + 1.5}]
set YINV [expr {$ROW(n1p) - $RP/2.0 - 1.2}]     ;# bit inverters' diffusion centre
set YBR  [expr {$YINV - 2.2}]                    ;# bank's ptap rail (bottom)
# the legs' row over the bank: its diffusions' bottom, sp's and vbp's
# metal3 lines (1.34 um clear of the top row's MIMs, capm.11)
set WLMAX 0.0
foreach k $BITS { set WLMAX [expr {max($WLMAX, $W_LSW($k), $W_LEG($k))}] }
set WSMAX 0.0
foreach k $BITS { set WSMAX [expr {max($WSMAX, $W_SW($k))}] }
set YLEG [expr {$ROW(n2n) + $WSMAX/2.0 + $GPAD + 0.75}]
set YSP  [expr {$YLEG + 0.3}]
set YVBP [expr {$YLEG + $WLMAX + $GPAD + 0.8}]
set YTR  [expr {$YVBP + 0.7}]                    ;# bank's ntap rail (bottom edge)
# an upright transistor with its diffusion centred on (x, yc), gate contact above
proc UFET {name kind w l x yc} {
    switch $kind { n { set g sky130::sky130_fd_pr__nfet_01v8 } p { set g sky130::sky130_fd_pr__pfet_01v8 } }
    B $x $yc $x $yc
    magic::gencell $g $name w $w l $l nf 1 m 1 guard 0 topc 1 botc 0 \
        full_metal 1 viasrc 100 viadrn 100 viagate 100
    set def [instance list celldef $name]
    select cell $name
    delete
    getcell $def child 0 0 parent [format %.3fum $x] [format %.3fum [expr {$yc + $::GOFF}]]
    identify $name
    lappend ::devs [list $name $kind $w $l $x $yc]
}
set xk $XK0
foreach k $BITS {
    set s $MIMS($k)
    set cw [expr {max($CW0, $s + 2.0)}]
    set xv [expr {$xk + 0.3}] ; set xp [expr {$xk + 0.95}] ; set xb [expr {$xk + 1.7}]
    set xn [expr {$xk + 2.45}] ; set xs [expr {$xk + 3.15}]
    set ytop [expr {$YTR + 0.25}]
    # column lines
    M2V $xv [expr {$YINV - 0.3}] $ytop
    M2V $xb [expr {$YINV - 0.3}] [expr {$YLEG + $W_LSW($k) + $GPAD + 0.2}]
    M2V $xs [expr {$YBR + 0.25}] [expr {$ROW(n2n) + 0.3}]
    V1 $xv $ytop ; M1V $xv $ytop $YTR
    V1 $xs [expr {$YBR + 0.25}]
    R nwell [expr {$xk - 0.15}] [expr {$YINV - 1.0}] [expr {$xk + 1.5}] [expr {$YTR + 0.9}]
    # the bit inverter: pfet at xp, nfet at xn, drains onto the bn line
    UFET MBP$k p $W_BIP $L_CORE $xp $YINV
    UFET MBN$k n $W_BIN $L_CORE $xn $YINV
    M1V [expr {$xp - 0.22}] $YINV $YINV ; R metal1 [expr {$xv - 0.13}] [expr {$YINV - 0.115}] [expr {$xp - 0.22}] [expr {$YINV + 0.115}] ; V1 $xv $YINV
    R metal1 [expr {$xn + 0.22}] [expr {$YINV - 0.115}] [expr {$xs + 0.13}] [expr {$YINV + 0.115}] ; V1 $xs $YINV
    R metal1 [expr {$xp + 0.22}] [expr {$YINV - 0.115}] [expr {$xn - 0.22}] [expr {$YINV + 0.115}] ; V1 $xb $YINV
    set ygp [expr {$YINV + $W_BIP/2.0 + $GPAD}]
    set ygn [expr {$YINV + $W_BIN/2.0 + $GPAD}]
    set yg [expr {$ygp + 0.45}]
    M1G $xp $ygp $yg ; M1G $xn $ygn $yg
    R metal1 [expr {$xp - 0.145}] [expr {$yg - 0.145}] [expr {$xn + 0.145}] [expr {$yg + 0.145}]
    LBL band\[$k\] metal1 $xb $yg
    LBL bn$k metal2 $xb [expr {$YINV - 0.2}]
    foreach node {n1p n2p n1n n2n} {
        set yr $ROW($node)
        set cn c[string range $node 1 end]_$k
        UFET MT${node}_$k p $W_TIE $L_TIE $xp $yr
        UFET MK${node}_$k n $W_SW($k) $L_CORE $xn $yr
        # sources to vdda and vss; drains strapped (the switch node)
        R metal1 [expr {$xv - 0.13}] [expr {$yr - 0.115}] [expr {$xp - 0.22}] [expr {$yr + 0.115}] ; V1 $xv $yr
        R metal1 [expr {$xn + 0.22}] [expr {$yr - 0.115}] [expr {$xs + 0.13}] [expr {$yr + 0.115}] ; V1 $xs $yr
        R metal1 [expr {$xp + 0.22}] [expr {$yr - 0.115}] [expr {$xn - 0.22}] [expr {$yr + 0.115}]
        LBL $cn metal1 [expr {($xb + $xn)/2.0 - 0.1}] $yr
        # taps within 15 um of every device (LU.2, LU.3): an ntap in the
        # column's nwell strip on the vdda line, a ptap right of the vss line
        set yt [expr {$yr - 1.0}]
        R nsubdiff [expr {$xv - 0.205}] [expr {$yt - 0.17}] [expr {$xv + 0.205}] [expr {$yt + 0.17}]
        R nsubdiffcont [expr {$xv - 0.085}] [expr {$yt - 0.085}] [expr {$xv + 0.085}] [expr {$yt + 0.085}]
        R locali [expr {$xv - 0.17}] [expr {$yt - 0.17}] [expr {$xv + 0.17}] [expr {$yt + 0.17}]
        R viali [expr {$xv - 0.085}] [expr {$yt - 0.085}] [expr {$xv + 0.085}] [expr {$yt + 0.085}]
        V1 $xv $yt
        set xpt [expr {$xs + 0.4}]
        R psubdiff [expr {$xpt - 0.205}] [expr {$yt - 0.17}] [expr {$xpt + 0.205}] [expr {$yt + 0.17}]
        R psubdiffcont [expr {$xpt - 0.085}] [expr {$yt - 0.085}] [expr {$xpt + 0.085}] [expr {$yt + 0.085}]
        R locali [expr {$xpt - 0.17}] [expr {$yt - 0.17}] [expr {$xpt + 0.17}] [expr {$yt + 0.17}]
        R viali [expr {$xpt - 0.085}] [expr {$yt - 0.085}] [expr {$xpt + 0.085}] [expr {$yt + 0.085}]
        R metal1 [expr {$xs - 0.13}] [expr {$yt - 0.16}] [expr {$xpt + 0.17}] [expr {$yt + 0.16}]
        V1 $xs $yt
        # gates onto bn_k
        set ygt [expr {$yr + $W_TIE/2.0 + $GPAD}]
        set ygs [expr {$yr + $W_SW($k)/2.0 + $GPAD}]
        R metal1 [expr {$xp - 0.145}] [expr {$ygt - 0.145}] [expr {$xb + 0.13}] [expr {$ygt + 0.145}] ; V1 $xb $ygt
        R metal1 [expr {$xb - 0.13}] [expr {$ygs - 0.145}] [expr {$xn + 0.145}] [expr {$ygs + 0.145}] ; V1 $xb $ygs
        # the MIM: capm's left edge 0.14 clear of the via stack's via2 (capm.8)
        set xm [expr {$xp + 0.22 + 0.165 + 0.16 + $s/2.0}]
        B $xm $yr $xm $yr
        magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 CM${node}_$k w $s l $s wmin 1.0 lmin 1.0
        set def [instance list celldef CM${node}_$k]
        select cell CM${node}_$k
        delete
        getcell $def 90 child 0 0 parent [format %.3fum $xm] [format %.3fum [expr {$yr - $MIMOFF}]]
        identify CM${node}_$k
        lappend ::devs [list CM${node}_$k mim $s $s $xm $yr]
        # bottom plate: via1 and via2 on the tie's drain, metal3 into the plate
        set xd [expr {$xp + 0.22}]
        V1 $xd $yr ; V2 $xd $yr
        R metal3 [expr {$xd - 0.165}] [expr {$yr - 0.165}] $xm [expr {$yr + 0.165}]
    }
    # the strength leg (at xp) and its switch (at xn) in the legs' row
    UFET MPL_$k p $W_LEG($k) $L_LEG $xp [expr {$YLEG + $W_LEG($k)/2.0}]
    UFET MPX_$k p $W_LSW($k) $L_CORE $xn [expr {$YLEG + $W_LSW($k)/2.0}]
    set dxl [expr {$L_LEG/2.0 + 0.145}]
    set y0 [expr {$YLEG + 0.3}]
    R metal1 [expr {$xv - 0.13}] [expr {$y0 - 0.115}] [expr {$xp - $dxl}] [expr {$y0 + 0.115}] ; V1 $xv $y0
    R metal1 [expr {$xp + $dxl}] [expr {$y0 - 0.115}] [expr {$xn - 0.22}] [expr {$y0 + 0.115}]
    LBL xp_$k metal1 [expr {$xb + 0.3}] $y0
    V1 [expr {$xn + 0.22}] $YSP ; V2 [expr {$xn + 0.22}] $YSP ; PT m3:sp:$YSP [expr {$xn + 0.22}]
    set ygl [expr {$YLEG + $W_LEG($k) + $GPAD}]
    M1G $xp $ygl $YVBP ; V1 $xp $YVBP ; V2 $xp $YVBP ; PT m3:vbp:$YVBP $xp
    set ygx [expr {$YLEG + $W_LSW($k) + $GPAD}]
    R metal1 [expr {$xb - 0.13}] [expr {$ygx - 0.145}] [expr {$xn + 0.145}] [expr {$ygx + 0.145}] ; V1 $xb $ygx
    set xk [expr {$xk + $cw}]
}
set XEND [expr {$xk + 0.4}]
# the legs' row in one nwell; sp joins the core's sp track by a metal3
# vertical at the bank's left edge
R nwell [expr {$XK0 - 0.4}] [expr {$YLEG - 0.45}] [expr {$XEND + 0.4}] [expr {$YTR + 0.9}]
set xsp [expr {$XK0 - 0.25}]
PT m3:sp:$YSP $xsp
V2 $xsp $Y(t:sp) ; PT m2:t:$Y(t:sp) $xsp
R metal3 [expr {$xsp - 0.165}] $Y(t:sp) [expr {$xsp + 0.165}] $YSP
LBL vbp metal3 [expr {$XEND - 1.0}] $YVBP
PT m3:vbp:$YVBP [expr {$XEND - 1.0}]
# the node buses along the rows
foreach n {n1p n2p n1n n2n} {
    R metal4 [expr {$TURNX($n) - 0.2}] [expr {$ROW($n) - 0.2}] [expr {$XEND - 0.8}] [expr {$ROW($n) + 0.2}]
}
# the bank's rails, joined to the core's by metal1 straps at the bank's left
R psubdiff $XK0 $YBR [expr {$XEND}] [expr {$YBR + 0.5}]
R locali   $XK0 $YBR [expr {$XEND}] [expr {$YBR + 0.5}]
R metal1   [expr {$XK0 - 0.8}] $YBR [expr {$XEND}] [expr {$YBR + 0.5}]
R nsubdiff $XK0 $YTR [expr {$XEND}] [expr {$YTR + 0.5}]
R locali   $XK0 $YTR [expr {$XEND}] [expr {$YTR + 0.5}]
R metal1   [expr {$XK0 - 0.8}] $YTR [expr {$XEND}] [expr {$YTR + 0.5}]
R nwell    [expr {$XK0 - 0.4}] [expr {$YTR - 0.4}] [expr {$XEND + 0.4}] [expr {$YTR + 0.9}]
for {set x [expr {$XK0 + 0.4}]} {$x <= $XEND - 0.4 + 1e-6} {set x [expr {$x + 0.6}]} {
    foreach {y c} [list $YBR psubdiffcont $YTR nsubdiffcont] {
        R $c [expr {$x-0.085}] [expr {$y+0.165}] [expr {$x+0.085}] [expr {$y+0.335}]
        R viali [expr {$x-0.085}] [expr {$y+0.165}] [expr {$x+0.085}] [expr {$y+0.335}]
    }
}
M1V [expr {$XK0 - 0.6}] $YBR [expr {$YTAP_B + 0.5}]
M1V [expr {$XK0 - 0.6}] $YTAP_T [expr {$YTR + 0.5}]

# ---------------------------------------------------------------------------
# Rails: ptap (vss) at the bottom, ntap (vdda) on top inside the nwell, each
# joined to its track by a metal1 strap at both ends.
set XL [expr {-$XCORE - 0.8}]
set XCE [expr {$XK0 - 0.4}]   ;# the core's rails end at the bank's straps
R psubdiff $XL $YTAP_B $XCE [expr {$YTAP_B+0.5}]
R locali   $XL $YTAP_B $XCE [expr {$YTAP_B+0.5}]
R metal1   $XL $YTAP_B $XCE [expr {$YTAP_B+0.5}]
R nwell    [expr {$XL-0.4}] [expr {$YPB-0.7}] [expr {$XCE+0.4}] [expr {$YTAP_T+0.9}]
R nsubdiff $XL $YTAP_T $XCE [expr {$YTAP_T+0.5}]
R locali   $XL $YTAP_T $XCE [expr {$YTAP_T+0.5}]
R metal1   $XL $YTAP_T $XCE [expr {$YTAP_T+0.5}]
for {set x [expr {$XL + 0.4}]} {$x <= $XCE - 0.4 + 1e-6} {set x [expr {$x + 0.6}]} {
    foreach {y c} [list $YTAP_B psubdiffcont $YTAP_T nsubdiffcont] {
        R $c [expr {$x-0.085}] [expr {$y+0.165}] [expr {$x+0.085}] [expr {$y+0.335}]
        R viali [expr {$x-0.085}] [expr {$y+0.165}] [expr {$x+0.085}] [expr {$y+0.335}]
    }
}
foreach x [list [expr {$XL + 0.4}] [expr {$XCE - 0.6}]] {
    OUTW $x $YTAP_B b:vss
    OUTW $x $YTAP_T t:vdda
}
PT m2:b:$Y(b:sn) [expr {$XL + 0.4}]
PT m2:t:$Y(t:sp) [expr {$XL + 0.4}]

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

# ports, labelled on metal in the top cell
LBL vdda metal1 0 [expr {$YTAP_T+0.25}]
LBL vss  metal1 0 [expr {$YTAP_B+0.25}]
LBL sp   metal2 [expr {$XL + 0.4}] $Y(t:sp)
LBL sn   metal2 [expr {$XL + 0.4}] $Y(b:sn)

select top cell
writeall force
gds write $OUT/hipq_ring.gds
puts "devices placed: [llength $::devs]"
quit -noprompt
