# SERAC six-transistor Schmitt inverter, drawn on the row template (SERAC architecture, sections 3 and 4).
# Magic Tcl, for a batch session under -dnull -noconsole; coordinates in internal units (0.005 um).
#
# Circuit: the conventional CMOS Schmitt trigger of *Analysis and modelling of the conventional
# CMOS Schmitt trigger in strong inversion* (title translated from Portuguese), chapter 2, Figure 1:
#   N0 vx A VSS, N1 Y A vx, N2 VDD Y vx (feedback);  P0 vy A VDD, P1 Y A vy, P2 VSS Y vy (feedback).
#
# Floor plan. Each device row is one line of Activ; gates are vertical GatPoly columns on a
# 0.51 um contacted pitch. Left to right:
#   N line: [N2 fingers] N1a Y N1b N0     contacts: ..VDD(n) vx Y vx VSS
#   P line:       P0 P1a Y P1b [P2 fingers] contacts:  VDD vy Y vy VSS(p)..
# so that N2's drain (VDD) always lies under P0's source (VDD) or under no P Activ, and P2's drain
# (VSS) always lies over N0's source (VSS) or over no N Activ: every supply column then reaches its
# rail on Metal1 without crossing another net. N1 and P1 are split in two fingers, so that the
# output Y sits in the middle of both lines and vx, vy each appear on both sides of Y. vx is joined
# below the N line (a Metal1 track above the VSS rail), vy above the P line (under the VDD rail).
# Gates: the N2 and P0 gate column (and the N0 and P2 one) is split in the band between the
# lines, since N2 is gated by Y and P0 by A. The band holds two levels: the lower one carries Y from
# the N2 gates to the output strap, the upper one A's contact and Y to the P2 gates.
# Metal1 only; no other metal is used.

namespace eval serac::stinv {
    # Vertical plan, internal units (um in brackets). The P line starts just inside NWell.c's
    # 0.31 um from the NWell edge; the band between the lines holds two GatPoly levels.
    variable N_TOP      248   ;# N Activ upper edge, all N devices aligned to it [1.24]; the
                              ;# tallest N gate then keeps pSD.j 0.30 um from the ptap1 pSD
    variable P_BOT      436   ;# P Activ lower edge, all P devices aligned to it [2.18]; their
                              ;# pSD (0.30 past the gate) then starts at 1.88 um, level with
                              ;# the pSD of the end Activ below
    # Where the P line ends at a side of the cell, its end Activ spans P_END (NWell.c 0.31 um
    # inside NWell, Act.b 0.21 um from the ntap1 Activ), so that its pSD runs from 1.88 um to
    # 3.60 um at the cell edge, as flat as the kit's pSD (1.76 to 3.60 um) next to it.
    variable P_END      {412 684}
    variable N_MAXW     148   ;# tallest N device [0.74]
    variable P_MAXW     224   ;# tallest P device: pSD, which stops 0.03 um short of the ntap1
                              ;# Activ, must pass its gate by pSD.i 0.30 um [1.12]
    variable LINK_N     {88 120}   ;# vx track above the VSS rail, M1.e 0.22 um from it [0.44 0.60]
    variable LINK_P     {636 668}  ;# vy track under the VDD rail [3.18 3.34]
    variable LOW_POLY   {262 322}  ;# lower band level, GatPoly
    variable LOW_CONT   {276 308}  ;# lower band level, Cont on GatPoly (Cnt.e 0.14 um from Activ)
    variable LOW_M1     {266 318}
    variable UP_POLY    {358 418}  ;# upper band level
    variable UP_CONT    {372 404}
    variable UP_M1      {362 414}
    # Contacts on Activ keep their Metal1 0.18 um from the band tracks (18 from the line's inner
    # edge) and, where a vx or vy track passes over a column of another net, from that track.
    variable INNER      18
    # Lateral rules used here, internal units.
    variable L          26    ;# gate length 0.13 um
    variable C          32    ;# Cont 0.16 um
    variable CG         22    ;# Cont on Activ to GatPoly, Cnt.f 0.11 um
    variable ENC        14    ;# Activ or GatPoly enclosure of Cont, Cnt.c and Cnt.d 0.07 um
    variable CSP        36    ;# Cont space, Cnt.b 0.18 um
    variable PA         14    ;# GatPoly space to Activ, Gat.d 0.07 um
    variable ENDCAP     36    ;# GatPoly past Activ, Gat.c 0.18 um
    variable PSP        36    ;# GatPoly space, Gat.b 0.18 um
    variable MSP        36    ;# Metal1 space, M1.b 0.18 um
    variable MEND       10    ;# Metal1 endcap on Cont, M1.c1 0.05 um
    variable PITCH      102   ;# contacted pitch, 0.51 um
    variable WIDE       110   ;# pitch where a contact column meets a narrower device
    variable EDGE       26    ;# end Activ to the cell edge [0.13]; P Activ at most 0.18 from the
                              ;# edge lets its pSD reach the edge, as the kit's pSD does
    variable DEPTH_MIN  64    ;# Activ height around one Cont, 0.32 um, with INNER
}

# um -> internal units, exact on the 0.005 um grid.
proc serac::stinv::iu {um} {
    set v [expr {$um * 200.0}]
    set r [expr {round($v)}]
    if {abs($v - $r) > 1e-6} { error "serac: $um um is off the 0.005 um grid" }
    return $r
}

# Build the two lines. Returns a dict: cols (number of contact columns), and for each line
# (n, p) a list of contacts {column net} and of gates {column_right net width device}.
proc serac::stinv::lines {wn0 wn1 wn2 fn2 wp0 wp1 wp2 fp2} {
    foreach {w name} [list $wn0 N0 $wn1 N1 $wn2 N2 $wp0 P0 $wp1 P1 $wp2 P2] {
        if {$w <= 0} { error "serac: $name width $w" }
    }
    if {$wn1 % 2 || $wp1 % 2} { error "serac: N1 and P1 are two fingers; their widths must be even" }
    if {$wn2 % $fn2 || $wp2 % $fp2} { error "serac: feedback widths must divide into their fingers" }
    set f2n [expr {$wn2 / $fn2}]
    set f2p [expr {$wp2 / $fp2}]
    # N line: N2 fingers end on vx; the first contact is VDD for an odd count, vx for an even one.
    set ncon {}
    for {set i 0} {$i <= $fn2} {incr i} {
        lappend ncon [expr {($fn2 - $i) % 2 ? "VDDN" : "vx"}]
    }
    lappend ncon Y vx VSS
    set ngat {}
    for {set i 0} {$i < $fn2} {incr i} { lappend ngat [list Y $f2n N2] }
    lappend ngat [list A [expr {$wn1 / 2}] N1] [list A [expr {$wn1 / 2}] N1] [list A $wn0 N0]
    # P line starts two columns before Y.
    set poff [expr {$fn2 + 1 - 2}]
    set pcon {VDD vy Y vy}
    for {set i 1} {$i <= $fp2} {incr i} { lappend pcon [expr {$i % 2 ? "VSSP" : "vy"}] }
    set pgat [list [list A $wp0 P0] [list A [expr {$wp1 / 2}] P1] [list A [expr {$wp1 / 2}] P1]]
    for {set i 0} {$i < $fp2} {incr i} { lappend pgat [list Y $f2p P2] }
    set cols [expr {max([llength $ncon], $poff + [llength $pcon])}]
    # Column tables: net of each line's contact, or "" where the line has no Activ.
    set nnet [lrepeat $cols ""]; set pnet [lrepeat $cols ""]
    foreach net $ncon i [serac::stinv::range 0 [llength $ncon]] { lset nnet $i $net }
    foreach net $pcon i [serac::stinv::range $poff [expr {$poff + [llength $pcon]}]] { lset pnet $i $net }
    # Gate k lies between columns k-1 and k.
    set ng [lrepeat $cols ""]; set pg [lrepeat $cols ""]
    foreach g $ngat i [serac::stinv::range 1 [llength $ncon]] { lset ng $i $g }
    foreach g $pgat i [serac::stinv::range [expr {$poff + 1}] [expr {$poff + [llength $pcon]}]] { lset pg $i $g }
    # Every supply column must reach its rail without crossing another net.
    for {set c 0} {$c < $cols} {incr c} {
        set a [lindex $nnet $c]; set b [lindex $pnet $c]
        if {$a eq "VDDN" && $b ni {"" VDD}} { error "serac: column $c: N2 drain under $b" }
        if {$b eq "VSSP" && $a ni {"" VSS}} { error "serac: column $c: P2 drain over $a" }
    }
    return [dict create cols $cols nnet $nnet pnet $pnet ng $ng pg $pg]
}

proc serac::stinv::range {a b} {
    set r {}
    for {set i $a} {$i < $b} {incr i} { lappend r $i }
    return $r
}

# Draw the cell. Sizes in um. Returns the width in sites.
proc serac::stinv::draw {cellname path sizes} {
    variable N_TOP; variable P_BOT; variable N_MAXW; variable P_MAXW
    variable LINK_N; variable LINK_P
    variable LOW_POLY; variable LOW_CONT; variable LOW_M1; variable UP_POLY; variable UP_CONT; variable UP_M1
    variable INNER
    variable P_END
    variable L; variable C; variable CG; variable ENC; variable CSP; variable PA; variable ENDCAP
    variable PSP; variable MSP; variable MEND; variable PITCH; variable WIDE; variable EDGE; variable DEPTH_MIN

    foreach k {wn0 wn1 wn2 fn2 wp0 wp1 wp2 fp2} {
        if {![dict exists $sizes $k]} { error "serac: size $k missing" }
    }
    set wn0 [iu [dict get $sizes wn0]]; set wn1 [iu [dict get $sizes wn1]]; set wn2 [iu [dict get $sizes wn2]]
    set wp0 [iu [dict get $sizes wp0]]; set wp1 [iu [dict get $sizes wp1]]; set wp2 [iu [dict get $sizes wp2]]
    set fn2 [dict get $sizes fn2]; set fp2 [dict get $sizes fp2]
    set t [lines $wn0 $wn1 $wn2 $fn2 $wp0 $wp1 $wp2 $fp2]
    dict with t {}
    foreach g [concat $ng $pg] {
        if {$g eq ""} continue
        lassign $g net w dev
        if {$w < 30} { error "serac: $dev finger of [expr {$w / 200.0}] um is below 0.15 um" }
        if {[string index $dev 0] eq "N" && $w > $N_MAXW} { error "serac: $dev finger $w exceeds the N row" }
        if {[string index $dev 0] eq "P" && $w > $P_MAXW} { error "serac: $dev finger $w exceeds the P row" }
    }

    # --- Horizontal plan. Gate c lies between contact columns c-1 and c. The gap between the
    # GatPoly edges around column c is 2 CG + C, or 8 more where the Activ around the Cont must be
    # taller than a neighbouring device (its GatPoly then keeps PA from that Activ): the Cont sits
    # CG from the taller device's gate.
    set half [expr {$L / 2}]
    set gap [lrepeat $cols 0]
    for {set c 1} {$c < $cols - 1} {incr c} {
        set g [expr {2 * $CG + $C}]
        foreach gl [list [lindex $ng $c] [lindex $pg $c]] gr [list [lindex $ng [expr {$c + 1}]] [lindex $pg [expr {$c + 1}]]] {
            if {$gl eq "" || $gr eq ""} continue
            set a [lindex $gl 1]; set b [lindex $gr 1]
            if {max($a, $b, $DEPTH_MIN) > min($a, $b)} {
                if {$a == $b} { error "serac: column $c holds two equal devices under 0.30 um" }
                set g [expr {2 * $CG + $C + 8}]
            }
        }
        lset gap $c $g
    }
    set gx [lrepeat $cols ""]
    lset gx 1 0
    for {set c 2} {$c < $cols} {incr c} {
        lset gx $c [expr {[lindex $gx [expr {$c - 1}]] + $L + [lindex $gap [expr {$c - 1}]]}]
    }
    # Contact x in each line and column.
    foreach line {n p} g [list $ng $pg] nets [list $nnet $pnet] {
        for {set c 0} {$c < $cols} {incr c} {
            if {[lindex $nets $c] eq ""} continue
            set gl [lindex $g $c]
            set gr [expr {$c + 1 < $cols ? [lindex $g [expr {$c + 1}]] : ""}]
            if {$gl ne "" && $gr ne ""} {
                set a [lindex $gl 1]; set b [lindex $gr 1]
                set xl [expr {[lindex $gx $c] + $half}]
                set xr [expr {[lindex $gx [expr {$c + 1}]] - $half}]
                if {max($a, $b, $DEPTH_MIN) <= min($a, $b)} {
                    set x [expr {($xl + $xr) / 2}]
                } elseif {$a > $b} {
                    set x [expr {$xl + $CG + $C / 2}]
                } else {
                    set x [expr {$xr - $CG - $C / 2}]
                }
            } elseif {$gl ne ""} {
                set x [expr {[lindex $gx $c] + $half + $CG + [serac::stinv::end_extra $ng $pg $c] + $C / 2}]
            } else {
                set x [expr {[lindex $gx [expr {$c + 1}]] - $half - $CG - [serac::stinv::end_extra $ng $pg [expr {$c + 1}]] - $C / 2}]
            }
            set cx($line,$c) $x
        }
    }
    # Cell width: the end contacts' Activ plus EDGE on each side, rounded up to whole sites, and
    # the plan centred in it.
    set xmin 1e9; set xmax -1e9
    foreach k [array names cx] {
        set xmin [expr {min($xmin, $cx($k) - $C / 2 - $ENC)}]
        set xmax [expr {max($xmax, $cx($k) + $C / 2 + $ENC)}]
    }
    set span [expr {$xmax - $xmin + 2 * $EDGE}]
    set nsites [expr {($span + $serac::SITE - 1) / $serac::SITE}]
    set W [expr {$nsites * $serac::SITE}]
    set off [expr {$EDGE + ($W - $span) / 2 - $xmin}]
    for {set c 1} {$c < $cols} {incr c} { lset gx $c [expr {[lindex $gx $c] + $off}] }
    foreach k [array names cx] { set cx($k) [expr {$cx($k) + $off}] }

    serac::row_begin $cellname $nsites {A Y VDD VSS}

    # --- Activ, Cont and the Metal1 over each contact column.
    set strips {}   ;# line column -> {x1 y1 x2 y2} of the Metal1 over its contacts
    set vxc [lsearch -all -exact $nnet vx]
    set vyc [lsearch -all -exact $pnet vy]
    foreach line {n p} nets [list $nnet $pnet] g [list $ng $pg] {
        set diff [expr {$line eq "n" ? "ndiff" : "pdiff"}]
        set ctype [expr {$line eq "n" ? "ndc" : "pdc"}]
        set first -1; set last -1
        for {set c 0} {$c < $cols} {incr c} {
            if {[lindex $nets $c] ne ""} { if {$first < 0} { set first $c }; set last $c }
        }
        for {set c $first} {$c <= $last} {incr c} {
            set net [lindex $nets $c]
            set x $cx($line,$c)
            set gl [lindex $g $c]
            set gr [expr {$c + 1 < $cols ? [lindex $g [expr {$c + 1}]] : ""}]
            set wl [expr {$gl ne "" ? [lindex $gl 1] : 0}]
            set wr [expr {$gr ne "" ? [lindex $gr 1] : 0}]
            set depth [expr {max($wl, $wr, $DEPTH_MIN)}]
            # x extent of this contact region: gate edge to gate edge; a line end reaches EDGE from
            # the cell edge where it is the cell's end column, else ENC past its Cont.
            set x1 [expr {$gl ne "" ? [lindex $gx $c] + $half : ($c == 0 ? $EDGE : $x - $C / 2 - $ENC)}]
            set x2 [expr {$gr ne "" ? [lindex $gx [expr {$c + 1}]] - $half : ($c == $cols - 1 ? $W - $EDGE : $x + $C / 2 + $ENC)}]
            # The part next to each gate has that gate's width; the rest has the full depth and
            # keeps PA from a narrower gate's GatPoly.
            set d1 [expr {$gl ne "" ? $wl : $depth}]
            set d2 [expr {$gr ne "" ? $wr : $depth}]
            set xa [expr {$gl ne "" && $wl < $depth ? $x1 + $PA : $x1}]
            set xb [expr {$gr ne "" && $wr < $depth ? $x2 - $PA : $x2}]
            serac::stinv::activ $line $diff $x1 $xa $d1
            serac::stinv::activ $line $diff $xa $xb $depth
            serac::stinv::activ $line $diff $xb $x2 $d2
            if {$line eq "p" && $gl eq "" && $c == 0} {
                serac::paint_box $diff $x1 [lindex $P_END 0] [expr {$x2 - $PA}] [lindex $P_END 1]
            }
            if {$line eq "p" && $gr eq "" && $c == $cols - 1} {
                serac::paint_box $diff [expr {$x1 + $PA}] [lindex $P_END 0] $x2 [lindex $P_END 1]
            }
            if {$x - $C / 2 - $ENC < $xa || $x + $C / 2 + $ENC > $xb} {
                error "serac: column $c ($line): Cont at $x not enclosed in $xa..$xb"
            }
            # Contacts, stacked from the line's inner edge outwards.
            if {$line eq "n"} {
                set lo [expr {$N_TOP - $depth + $ENC}]
                if {$net ne "vx" && $c > [lindex $vxc 0] && $c < [lindex $vxc end]} {
                    set lo [expr {max($lo, [lindex $LINK_N 1] + $MSP)}]
                }
                set hi [expr {$N_TOP - $INNER}]
            } else {
                set lo [expr {$P_BOT + $INNER}]
                set hi [expr {$P_BOT + $depth - $ENC}]
                if {$net ne "vy" && $c > [lindex $vyc 0] && $c < [lindex $vyc end]} {
                    set hi [expr {min($hi, [lindex $LINK_P 0] - $MSP)}]
                }
            }
            set n [expr {($hi - $lo - $C) / ($C + $CSP) + 1}]
            if {$hi - $lo < $C} { error "serac: column $c ($line, $net): no room for a Cont" }
            set ys {}
            for {set i 0} {$i < $n} {incr i} {
                if {$line eq "n"} {
                    lappend ys [expr {$hi - $C - $i * ($C + $CSP)}]
                } else {
                    lappend ys [expr {$lo + $i * ($C + $CSP)}]
                }
            }
            foreach y $ys {
                serac::paint_box $ctype [expr {$x - $C / 2}] $y [expr {$x + $C / 2}] [expr {$y + $C}]
            }
            set ylo [tcl::mathfunc::min {*}$ys]
            set yhi [expr {[tcl::mathfunc::max {*}$ys] + $C}]
            set m1 [list [expr {$x - $C / 2 - $MEND}] $ylo [expr {$x + $C / 2 + $MEND}] $yhi]
            serac::paint_box metal1 {*}$m1
            dict set strips $line,$c $m1
        }
    }

    # --- Metal1 from each contact column to its rail, link or partner.
    set H $serac::HEIGHT
    set vx_cols {}; set vy_cols {}
    for {set c 0} {$c < $cols} {incr c} {
        set a [lindex $nnet $c]; set b [lindex $pnet $c]
        set sn [expr {[dict exists $strips n,$c] ? [dict get $strips n,$c] : ""}]
        set sp [expr {[dict exists $strips p,$c] ? [dict get $strips p,$c] : ""}]
        switch -- $a {
            vx   { lappend vx_cols $c; lassign $sn x1 y1 x2 y2; serac::paint_box metal1 $x1 [lindex $LINK_N 0] $x2 $y2 }
            VSS  { lassign $sn x1 y1 x2 y2; serac::paint_box metal1 $x1 0 $x2 $y2 }
        }
        switch -- $b {
            vy   { lappend vy_cols $c; lassign $sp x1 y1 x2 y2; serac::paint_box metal1 $x1 $y1 $x2 [lindex $LINK_P 1] }
            VDD  { lassign $sp x1 y1 x2 y2; serac::paint_box metal1 $x1 $y1 $x2 $H }
        }
        # Lines that cross the band: N2's drain up to VDD, P2's drain down to VSS, and Y.
        if {$a in {VDDN Y} || $b eq "VSSP" || ($a eq "VSS" && $b eq "VSSP")} {
            if {$sn ne ""} { set xc [expr {([lindex $sn 0] + [lindex $sn 2]) / 2}] } else { set xc [expr {([lindex $sp 0] + [lindex $sp 2]) / 2}] }
            if {$sn ne "" && $sp ne "" && ([lindex $sn 0] != [lindex $sp 0])} {
                error "serac: column $c: N and P contacts not aligned for a band line"
            }
            set ylo [expr {$sn ne "" ? [lindex $sn 3] - 1 : 0}]
            set yhi [expr {$sp ne "" ? [lindex $sp 1] + 1 : $H}]
            # The output strap is as wide as its contact strips, so that the Y tracks that join it
            # leave no notch; supply lines are a minimum-width line.
            set hw [expr {$a eq "Y" ? $C / 2 + $MEND : $C / 2}]
            serac::paint_box metal1 [expr {$xc - $hw}] $ylo [expr {$xc + $hw}] $yhi
            if {$a eq "Y"} { set ystrap [list [expr {$xc - $hw}] $ylo [expr {$xc + $hw}] $yhi] }
        }
    }
    # vx and vy links; no rail column may lie between their ends.
    foreach cl [list $vx_cols $vy_cols] line {n p} link [list $LINK_N $LINK_P] bad {VSS VDD} nets [list $nnet $pnet] name {vx vy} {
        set c1 [lindex $cl 0]; set c2 [lindex $cl end]
        for {set c $c1} {$c <= $c2} {incr c} {
            if {[lindex $nets $c] eq $bad} { error "serac: the $name link crosses the $bad column $c" }
        }
        set x1 [lindex [dict get $strips $line,$c1] 0]
        set x2 [lindex [dict get $strips $line,$c2] 2]
        serac::paint_box metal1 $x1 [lindex $link 0] $x2 [lindex $link 1]
        serac::net_label $name $x1 [lindex $link 0] $x2 [lindex $link 1]
    }

    # --- GatPoly columns.
    for {set c 1} {$c < $cols} {incr c} {
        set gn [lindex $ng $c]; set gp [lindex $pg $c]
        set x1 [expr {[lindex $gx $c] - $half}]; set x2 [expr {[lindex $gx $c] + $half}]
        set nlo [expr {$gn ne "" ? $N_TOP - [lindex $gn 1] - $ENDCAP : ""}]
        set phi [expr {$gp ne "" ? $P_BOT + [lindex $gp 1] + $ENDCAP : ""}]
        if {$gn ne "" && $gp ne "" && [lindex $gn 0] eq [lindex $gp 0]} {
            serac::paint_box poly $x1 $nlo $x2 $phi
        } else {
            if {$gn ne ""} { serac::paint_box poly $x1 $nlo $x2 [lindex $LOW_POLY 1] }
            if {$gp ne ""} { serac::paint_box poly $x1 [lindex $UP_POLY 0] $x2 $phi }
        }
        # The channels: Magic keeps GatPoly and Activ apart unless the transistor type is painted.
        if {$gn ne ""} { serac::paint_box nmos $x1 [expr {$N_TOP - [lindex $gn 1]}] $x2 $N_TOP }
        if {$gp ne ""} { serac::paint_box pmos $x1 $P_BOT $x2 [expr {$P_BOT + [lindex $gp 1]}] }
    }
    # Named gate columns: the last N2 gate (gP0 shares its column with P0), the two A columns
    # around Y, the first P2 gate (shares its column with N0).
    set gN2 {}; set gP2 {}; set gA {}
    for {set c 1} {$c < $cols} {incr c} {
        set gn [lindex $ng $c]; set gp [lindex $pg $c]
        if {$gn ne "" && [lindex $gn 2] eq "N2"} { lappend gN2 $c }
        if {$gp ne "" && [lindex $gp 2] eq "P2"} { lappend gP2 $c }
        if {$gn ne "" && $gp ne "" && [lindex $gn 2] eq "N1"} { lappend gA $c }
    }
    lassign $gA gA1 gA2
    set gx_l  [lindex $gx [lindex $gN2 end]]
    set gx_a1 [lindex $gx $gA1]
    set gx_a2 [lindex $gx $gA2]
    set gx_r  [lindex $gx [lindex $gP2 0]]
    lassign $LOW_POLY ylp1 ylp2; lassign $UP_POLY yup1 yup2

    # Y, lower level: bar over the N2 gates and a pad right of the last one, with its Cont.
    set x1 [expr {[lindex $gx [lindex $gN2 0]] - $half}]
    set padR [expr {$gx_a1 - $half - $PSP}]
    serac::paint_box poly $x1 $ylp1 $padR $ylp2
    set ycl_x1 [expr {$padR - $ENC - $C}]
    serac::paint_box pc $ycl_x1 [lindex $LOW_CONT 0] [expr {$padR - $ENC}] [lindex $LOW_CONT 1]
    # Y, upper level: bar over the P2 gates and a pad left of the first one.
    set x2 [expr {[lindex $gx [lindex $gP2 end]] + $half}]
    set padL [expr {$gx_a2 + $half + $PSP}]
    serac::paint_box poly $padL $yup1 $x2 $yup2
    set ycu_x2 [expr {$padL + $ENC + $C}]
    serac::paint_box pc [expr {$padL + $ENC}] [lindex $UP_CONT 0] $ycu_x2 [lindex $UP_CONT 1]
    # A, upper level from the P0 gate to the second A gate; lower level from the second A gate
    # to the N0 gate.
    serac::paint_box poly [expr {$gx_l - $half}] $yup1 [expr {$gx_a2 + $half}] $yup2
    serac::paint_box poly [expr {$gx_a2 - $half}] $ylp1 [expr {$gx_r + $half}] $ylp2
    set xa [expr {($gx_l + $gx_a1) / 2}]
    serac::paint_box pc [expr {$xa - $C / 2}] [lindex $UP_CONT 0] [expr {$xa + $C / 2}] [lindex $UP_CONT 1]

    # --- Metal1 in the band: Y tracks and the A pin.
    lassign $ystrap sx1 sy1 sx2 sy2
    serac::paint_box metal1 $ycl_x1 [lindex $LOW_M1 0] $sx2 [lindex $LOW_M1 1]
    serac::paint_box metal1 $sx1 [lindex $UP_M1 0] $ycu_x2 [lindex $UP_M1 1]
    # A pad: as wide as the Metal1 space to the Y strap and to the band line on its left allow.
    set left_limit -1e9
    for {set c 0} {$c < $cols} {incr c} {
        if {[lindex $nnet $c] eq "VDDN" && $cx(n,$c) < $xa} {
            set left_limit [expr {max($left_limit, $cx(n,$c) + $C / 2 + $MSP)}]
        }
    }
    set ax1 [expr {max($xa - 50, $left_limit)}]
    set ax2 [expr {min($xa + 50, $sx1 - $MSP)}]
    serac::paint_box metal1 $ax1 [lindex $UP_M1 0] $ax2 [lindex $UP_M1 1]

    serac::pin A input $ax1 [lindex $UP_M1 0] $ax2 [lindex $UP_M1 1]
    serac::pin Y output $sx1 [lindex $LOW_M1 0] $sx2 [lindex $UP_M1 1]
    serac::row_end $path
    return $nsites
}

# Paint Activ of LINE between x1 and x2 with DEPTH from the line's inner edge.
proc serac::stinv::activ {line type x1 x2 depth} {
    variable N_TOP; variable P_BOT
    if {$x2 <= $x1} return
    if {$line eq "n"} {
        serac::paint_box $type $x1 [expr {$N_TOP - $depth}] $x2 $N_TOP
    } else {
        serac::paint_box $type $x1 $P_BOT $x2 [expr {$P_BOT + $depth}]
    }
}

# Extra Cont-to-GatPoly distance at a line end next to gate column C: 8 where a device of either
# line in that column is narrower than the Activ around one Cont, so that this Activ keeps PA from
# its GatPoly; the same in both lines, so that the end contacts stay aligned.
proc serac::stinv::end_extra {ng pg c} {
    variable DEPTH_MIN
    foreach g [list [lindex $ng $c] [lindex $pg $c]] {
        if {$g ne "" && [lindex $g 1] < $DEPTH_MIN} { return 8 }
    }
    return 0
}
