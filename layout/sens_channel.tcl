# Rovant sensor channel (sens_channel), drawn in Magic from the kit's own generators
# (sg13_lv_nmos, sg13_lv_pmos, cap_cmim, rppd) with straight wires and vias by coordinate.
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc sens_channel.tcl
# writes sens_channel.raw.gds in the working directory (or $::out); extblock.py then adds
# the EXTBlock layer that Magic leaves out for rppd. units are um; the device generators'
# cells are centred on their origin, so every device is placed by its centre.
if {![info exists ::out]} { set ::out sens_channel.raw.gds }

# ================================================================ helpers

proc g5 {v} { return [expr {round($v * 200.0) / 200.0}] }

proc setbox {x1 y1 x2 y2} {
    if {$x1 > $x2} { set t $x1; set x1 $x2; set x2 $t }
    if {$y1 > $y2} { set t $y1; set y1 $y2; set y2 $t }
    box values [g5 $x1]um [g5 $y1]um [g5 $x2]um [g5 $y2]um
}

proc rect {layer x1 y1 x2 y2} {
    setbox $x1 $y1 $x2 $y2
    paint $layer
}

# wire from (x1,y1) to (x2,y2), horizontal or vertical, width w, ends extended by w/2
proc wire {layer w x1 y1 x2 y2} {
    set h [expr {$w / 2.0}]
    if {$y1 == $y2} {
        rect $layer [expr {min($x1,$x2) - $h}] [expr {$y1 - $h}] [expr {max($x1,$x2) + $h}] [expr {$y1 + $h}]
    } elseif {$x1 == $x2} {
        rect $layer [expr {$x1 - $h}] [expr {min($y1,$y2) - $h}] [expr {$x1 + $h}] [expr {max($y1,$y2) + $h}]
    } else {
        error "wire not straight: $x1 $y1 $x2 $y2"
    }
}

# a path of straight wires through the points given
proc path {layer w args} {
    set pts $args
    for {set i 0} {$i + 3 < [llength $pts]} {incr i 2} {
        wire $layer $w {*}[lrange $pts $i [expr {$i + 3}]]
    }
}

set ::metal {0 m1 m2 m3 m4 m5 m6 m7}

# cut box for k cuts of a 0.19 via at 0.22 spacing (magic fills the box with cuts)
proc cutspan {k} { return [expr {0.2 + ($k - 1) * 0.41}] }

# via from metal n to n+1 (n = 1..4), nx by ny cuts centred at (x,y); metal1 and metal2
# 0.06 around the cut box, metal3 to metal5 0.095 around (0.39 um pads meet Mx.d alone)
proc via {n x y {nx 1} {ny 1}} {
    set a [expr {[cutspan $nx] / 2.0}]
    set b [expr {[cutspan $ny] / 2.0}]
    foreach m [list $n [expr {$n + 1}]] {
        set e [expr {$m <= 2 ? 0.06 : 0.095}]
        rect [lindex $::metal $m] [expr {$x - $a - $e}] [expr {$y - $b - $e}] [expr {$x + $a + $e}] [expr {$y + $b + $e}]
    }
    rect via$n [expr {$x - $a}] [expr {$y - $b}] [expr {$x + $a}] [expr {$y + $b}]
}

# topvia1 (metal5 to topmetal1): 0.42 cut, metal5 0.1 and topmetal1 0.42 around
proc tv1 {x y} {
    rect m5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
    rect m6 [expr {$x - 0.82}] [expr {$y - 0.82}] [expr {$x + 0.82}] [expr {$y + 0.82}]
    rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
}

# topvia2 (topmetal1 to topmetal2): 0.9 cut, both metals 0.5 around
proc tv2 {x y} {
    rect m6 [expr {$x - 1.0}] [expr {$y - 1.0}] [expr {$x + 1.0}] [expr {$y + 1.0}]
    rect m7 [expr {$x - 1.0}] [expr {$y - 1.0}] [expr {$x + 1.0}] [expr {$y + 1.0}]
    rect via6 [expr {$x - 0.95}] [expr {$y - 0.95}] [expr {$x + 0.95}] [expr {$y + 0.95}]
}

# one cell per parameter set, made by the kit's generator
proc gen {dev params} {
    # no port labels inside device cells: only the top cell names nets
    set p [dict merge [sg13g2::${dev}_defaults] [list doports 0] $params]
    set key [list $dev $p]
    if {[info exists ::gencache($key)]} { return $::gencache($key) }
    set name [magic::gencell_makecell sg13g2::$dev {*}$p]
    set ::gencache($key) $name
    return $name
}

# place a generated cell with its origin (the device centre) at (x,y)
proc put {dev inst x y params {orient 0}} {
    set g [gen $dev $params]
    if {$orient == 0} {
        getcell $g child 0 0 parent [g5 $x]um [g5 $y]um
    } else {
        getcell $g $orient child 0 0 parent [g5 $x]um [g5 $y]um
    }
    identify $inst
}

# mos device, centre (x,y); records the geometry the wiring needs:
#   ($n,sx,j) x of source/drain strip j (0..nf; even j drain, odd j source),
#   ($n,gy) y of the upper gate bar (the lower one at y - (gy - y)),
#   ($n,rx) ($n,ry) half size of the guard ring (centre line of its tap)
proc mos {type n x y w l nf {extra {}}} {
    set pitch [expr {$l + 0.38}]
    set p [list w $w l $l nf $nf guard 1 conn_gates [expr {$nf > 1}]]
    # shorter strip vias keep metal2 clear of the metal2 gate bar (M2.b)
    if {$nf > 1} { lappend p viasrc 80 viadrn 80 }
    set p [dict merge $p $extra]
    put sg13_lv_${type}mos $n $x $y $p
    set ::dev($n,x) $x
    set ::dev($n,y) $y
    set ::dev($n,w) $w
    set ::dev($n,nf) $nf
    set ::dev($n,pitch) $pitch
    for {set j 0} {$j <= $nf} {incr j} {
        set ::dev($n,sx,$j) [expr {$x + ($j - $nf / 2.0) * $pitch}]
    }
    set ::dev($n,gy) [expr {$y + $w / 2.0 + 0.22}]
    set ::dev($n,rx) [expr {$nf / 2.0 * $pitch + 0.51}]
    set ::dev($n,ry) [expr {$w / 2.0 + 0.59}]
}

# strips of one terminal: d (even) or s (odd)
proc strips {n which} {
    set out {}
    set first [expr {$which eq "d" ? 0 : 1}]
    for {set j $first} {$j <= $::dev($n,nf)} {incr j 2} { lappend out $::dev($n,sx,$j) }
    return $out
}

# metal3 strap across the strips of one terminal at height y, width sw, via2 on each strip;
# returns the strap's x span
proc strap {n which y {sw 0.5} {ext 0}} {
    set xs [strips $n $which]
    foreach sx $xs { svia2 $sx $y }
    set x1 [expr {[lindex $xs 0] - $ext}]
    set x2 [expr {[lindex $xs end] + $ext}]
    wire m3 $sw $x1 $y $x2 $y
    return [list $x1 $x2]
}

# via2 on a strip: metal2 no wider than the strip, so neighbours keep M2.b
proc svia2 {x y} {
    rect m2 [expr {$x - 0.1}] [expr {$y - 0.16}] [expr {$x + 0.1}] [expr {$y + 0.16}]
    rect m3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# via2 on the upper (side 1) or lower (side -1) gate bar at x, metal3 pad above it
proc gatevia {n side x} {
    set gy [expr {$::dev($n,y) + $side * ($::dev($n,gy) - $::dev($n,y))}]
    # over a finger, where the generator's own via pad already widens the bar
    set nf $::dev($n,nf)
    set p $::dev($n,pitch)
    set i [expr {round(($x - $::dev($n,x)) / $p + ($nf - 1) / 2.0)}]
    if {$i < 0} { set i 0 }
    if {$i > $nf - 1} { set i [expr {$nf - 1}] }
    set x [expr {$::dev($n,x) + ($i - ($nf - 1) / 2.0) * $p}]
    via 2 $x $gy
    return $x
}

# y of the gate bar on one side
proc gy {n side} { return [expr {$::dev($n,y) + $side * ($::dev($n,gy) - $::dev($n,y))}] }

# guard ring tap centre lines
proc ringx {n side} { return [expr {$::dev($n,x) + $side * $::dev($n,rx)}] }
proc ringy {n side} { return [expr {$::dev($n,y) + $side * $::dev($n,ry)}] }

# poly resistor (rppd, w 0.5) centred at (x,y), vertical, heads recorded for the wiring
proc res {n x y l} {
    put rppd $n $x $y [list w 0.5 l $l bar 0 vias 0]
    set ::dev($n,x) $x
    set ::dev($n,top) [expr {$y + $l / 2.0 + 0.28}]
    set ::dev($n,bot) [expr {$y - $l / 2.0 - 0.28}]
}

# a resistor head (top or bot) up to metal k; metal2 widened for M2.d
proc head {n which k} {
    set x $::dev($n,x)
    set y $::dev($n,$which)
    for {set i 1} {$i < $k} {incr i} { via $i $x $y }
    rect m2 [expr {$x - 0.3}] [expr {$y - 0.16}] [expr {$x + 0.3}] [expr {$y + 0.16}]
    return $y
}

# mim capacitor of side s centred at (x,y) (the generator's own limits of 2 to 30 um lifted)
proc cap {n x y s {extra {}}} {
    put cap_cmim $n $x $y [dict merge [list w $s l $s wmin 1 lmin 1 wmax 100 lmax 100] $extra]
}

# from topmetal2 (top 7) or topmetal1 (top 6) down to metal4 at one point
proc down {top x y} {
    if {$top == 7} { tv2 $x $y }
    tv1 $x $y
    via 4 $x $y
}

# port label on a drawn shape of the top cell
proc label_on {name layer x y} {
    setbox [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    label $name c $layer
    port make
}

# ---------------------------------------------------------------- unit capacitor array
# 7 x 15 units of about 3.6 um (20 fF) at pitch 5.2 um (bottom plates 4.8 um, 0.4 um apart),
# origin at unit (row 0, col 0), rows downwards, and one ring of dummy units around.
# col 7, the centre, holds the trim units (rows 0,1,5,6: bit 5; 2,4: bit 4; 3: bit 3);
# (3,0) and (3,14) are dummies joined to the ring; elsewhere C_in on (r+c) even and C_drr
# on (r+c) odd: a checkerboard point-symmetric about (3,7), so C_in (50), C_drr (46) and
# each trim bit share one centroid and a linear gradient cancels in C_in - C_drr.
# the summing side (S, and the bit nodes) is on the top plates, which see far less
# substrate than the metal5 bottom plates: parasitics on S raise C_S and G_lf.
set ::cp 5.2
proc unit_kind {r c} {
    if {$r < 0 || $r > 6 || $c < 0 || $c > 14} { return dummy }
    if {$c == 7} {
        return [lindex {b5 b5 b4 b3 b4 b5 b5} $r]
    }
    if {$r == 3 && ($c == 0 || $c == 14)} { return dummy }
    if {($r + $c) % 2 == 0} { return cin }
    # the C_drr units of rows 1 and 5 and the pair (3,2), (3,12) are drawn 0.01 um shorter:
    # 18 of 46, point-symmetric, balance code 32 finer than one size step can
    if {$r == 1 || $r == 5 || ($r == 3 && ($c == 2 || $c == 12))} { return cdrs }
    return cdrr
}

proc ux {c} { return [expr {$::ax + $c * $::cp}] }
proc uy {r} { return [expr {$::ay - $r * $::cp}] }

# the array itself: units, ring, top-plate straps on topmetal1, row lines on topmetal2,
# bottom-plate lines on metal4 (per row: LSEN above, VSS middle, LREF below)
proc draw_array {} {
    set P $::cp
    # one pitch for all; the plates of C_in and C_drr are a little smaller than the trim
    # units' 3.6 um, so that with S's strap coupling a trim step is 0.25 nH (schematic notes)
    set lim [list wmin 1 lmin 1 wmax 100 lmax 100]
    for {set r -1} {$r <= 7} {incr r} {
        for {set c -1} {$c <= 15} {incr c} {
            switch [unit_kind $r $c] {
                cin { set unit [concat [list w 3.56 l 3.55] $lim] }
                cdrr { set unit [concat [list w 3.55 l 3.55] $lim] }
                cdrs { set unit [concat [list w 3.55 l 3.54] $lim] }
                default { set unit [concat [list w 3.6 l 3.6] $lim] }
            }
            put cap_cmim cu_${r}_$c [ux $c] [uy $r] $unit
        }
    }
    # dummy ring: both plates on vss (a shorted dummy, no device for lvs); bottom plates
    # merged into one metal5 ring, top plates strapped on topmetal1
    set xl [expr {[ux -1] - 2.4}]; set xr [expr {[ux 15] + 2.4}]
    set yt [expr {[uy -1] + 2.4}]; set yb [expr {[uy 7] - 2.4}]
    rect m5 $xl [expr {[uy -1] - 2.4}] $xr $yt
    rect m5 $xl $yb $xr [expr {[uy 7] + 2.4}]
    rect m5 $xl $yb [expr {[ux -1] + 2.4}] $yt
    rect m5 [expr {[ux 15] - 2.4}] $yb $xr $yt
    path m6 1.64 [ux -1] [uy -1] [ux 15] [uy -1] [ux 15] [uy 7] [ux -1] [uy 7] [ux -1] [uy -1]
    # the two dummies of row 3 belong to the ring
    rect m5 [ux -1] [expr {[uy 3] - 2.4}] [expr {[ux 0] + 2.4}] [expr {[uy 3] + 2.4}]
    rect m5 [expr {[ux 14] - 2.4}] [expr {[uy 3] - 2.4}] [ux 15] [expr {[uy 3] + 2.4}]
    wire m6 1.64 [ux -1] [uy 3] [ux 0] [uy 3]
    wire m6 1.64 [ux 14] [uy 3] [ux 15] [uy 3]
    # ring tops to ring bottoms
    foreach {c r} {-0.5 -1  14.5 -1  -0.5 7  14.5 7  -1 -0.5  -1 6.5  15 -0.5  15 6.5  6.5 -1  6.5 7} {
        tv1 [ux $c] [uy $r]
    }
    # summing node: topmetal1 down each column, topmetal2 along rows 0 and 6 (the same
    # straps over every unit, so C_in and C_drr units see the same wiring)
    foreach c {0 1 2 3 4 5 6 8 9 10 11 12 13 14} {
        if {$c == 0 || $c == 14} {
            wire m6 1.64 [ux $c] [uy 0] [ux $c] [uy 2]
            wire m6 1.64 [ux $c] [uy 4] [ux $c] [uy 6]
        } else {
            wire m6 1.64 [ux $c] [uy 0] [ux $c] [uy 6]
        }
        tv2 [ux $c] [uy 0]
        tv2 [ux $c] [uy 6]
    }
    # trim units: bit 5 pairs joined on topmetal1, each row's unit up to topmetal2, whose
    # rows 1 to 5 carry the bit nodes out to the left
    wire m6 1.64 [ux 7] [uy 0] [ux 7] [uy 1]
    wire m6 1.64 [ux 7] [uy 5] [ux 7] [uy 6]
    foreach r {1 2 3 4 5} { tv2 [ux 7] [uy $r] }
    # bottom plates: per row an LSEN line, a VSS line that shields it, an LREF line
    for {set r 0} {$r <= 6} {incr r} {
        set y [uy $r]
        foreach {dy} {1.5 0 -1.5} {
            wire m4 0.6 $::a_m4left [expr {$y + $dy}] [ux 15] [expr {$y + $dy}]
        }
        for {set c -1} {$c <= 15} {incr c} {
            switch [unit_kind $r $c] {
                cin { via 4 [ux $c] [expr {$y + 1.5}] 4 1 }
                cdrr - cdrs - b5 - b4 - b3 { via 4 [ux $c] [expr {$y - 1.5}] 4 1 }
                dummy { via 4 [ux $c] $y 4 1 }
            }
        }
    }
}

# ---------------------------------------------------------------- rows of devices
# place devices left to right from x0 at height y; gap is the space between the outer
# edges of neighbouring guard-ring taps (-0.3 makes two rings share their tap)
# each item: name w l nf ?gap-before?
proc row {type x0 y items} {
    set x $x0
    set first 1
    foreach it $items {
        lassign $it n w l nf gap
        if {$gap eq ""} { set gap 0.6 }
        set rx [expr {$nf / 2.0 * ($l + 0.38) + 0.51}]
        if {$first} {
            set xc [expr {$x + $rx + 0.15}]
        } else {
            set xc [expr {$x + $gap + $rx + 0.15}]
        }
        set first 0
        mos $type $n $xc $y $w $l $nf
        set x [expr {$xc + $rx + 0.15}]
    }
    return $x
}

proc h3 {y x1 x2 {w 0.4}} { wire m3 $w $x1 $y $x2 $y }
proc h5 {y x1 x2 {w 0.5}} { wire m5 $w $x1 $y $x2 $y }
proc v4 {x y1 y2 {w 0.4}} { wire m4 $w $x $y1 $x $y2 }

# gate of a one-finger device: metal2 grown outward from its gate pad (side 1 top, -1
# bottom) to a via2, so the pad meets M2.d and the via clears the strips; returns the via's y
proc gate1 {n side {via 1}} {
    set x $::dev($n,x)
    set g [gy $n $side]
    set y2 [expr {$g + $side * 0.55}]
    rect m2 [expr {$x - 0.14}] [expr {$g - $side * 0.1}] [expr {$x + 0.14}] [expr {$y2 + $side * 0.16}]
    if {$via} {
        rect m2 [expr {$x - 0.16}] [expr {$y2 - 0.16}] [expr {$x + 0.16}] [expr {$y2 + 0.16}]
        via 2 $x $y2
    }
    return $y2
}

# guard ring to metal3 at (x,y) on one of its vertical sides
proc ring3 {x y} {
    via 1 $x $y
    via 2 $x $y
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.3}] [expr {$x + 0.16}] [expr {$y + 0.3}]
}

# the same on a horizontal side of a ring
proc ring3h {x y} {
    via 1 $x $y
    via 2 $x $y
    rect m2 [expr {$x - 0.3}] [expr {$y - 0.16}] [expr {$x + 0.3}] [expr {$y + 0.16}]
}

# ---------------------------------------------------------------- trim switches
# one row per bit, left to right: n-tap | xmip (nwell) | xmin | p-tap | xmg | xms.
# small devices without generator vias or rings: strips joined by metal1 bridges at the
# row's centre line (a one-finger device's drain and source may be swapped), taps drawn here.
# each row: trim (gate line, metal2, above), tb (metal2, below), bit node b (metal3 at y0 or
# y0+1), s (metal2 to the s bus, metal4), vss (metal3 bus on the p-taps), vdd (metal3 bus).

proc nomos {type n x y w l nf} {
    mos $type $n $x $y $w $l $nf {guard 0 viasrc 0 viadrn 0 viagate 0}
}

# metal1 grown from a gate pad (side 1 up, -1 down) and a via1 on it; returns the via's y
proc gpad {n side {x ""}} {
    if {$x eq ""} { set x $::dev($n,x) }
    set g [gy $n $side]
    set yv [expr {$g + $side * 0.3}]
    rect m1 [expr {$x - 0.16}] [expr {$g - $side * 0.08}] [expr {$x + 0.16}] [expr {$yv + $side * 0.16}]
    via 1 $x $yv
    return $yv
}

proc tap {type x y h} {
    set d [expr {$type eq "p" ? "psd" : "nsd"}]
    set c [expr {$type eq "p" ? "psc" : "nsc"}]
    rect $d [expr {$x - 0.3}] [expr {$y - $h / 2.0 - 0.15}] [expr {$x + 0.3}] [expr {$y + $h / 2.0 + 0.15}]
    rect $c [expr {$x - 0.15}] [expr {$y - $h / 2.0}] [expr {$x + 0.15}] [expr {$y + $h / 2.0}]
}

# metal1 grown outward from an unused gate pad (M1.d)
proc gfill {n side} {
    set x $::dev($n,x)
    set g [gy $n $side]
    rect m1 [expr {$x - 0.13}] [expr {$g - $side * 0.08}] [expr {$x + 0.13}] [expr {$g + $side * 0.35}]
}

# via1 and via2 stacked, with enough metal2 for M2.d
proc v12 {x y} {
    via 1 $x $y
    via 2 $x $y
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.25}] [expr {$x + 0.16}] [expr {$y + 0.25}]
}

# draw the slice of bit k at (xb, y0); returns {b_x b_y s_x s_y trim_y}
proc trim_slice {k xb y0 wS nfS wG} {
    set wf [expr {$wS / double($nfS)}]
    set hm [expr {max($wf, $wG, 0.6)}]
    set yT [expr {$y0 + $hm / 2.0 + 1.3}]
    set yB [expr {$y0 - $hm / 2.0 - 1.3}]
    set ip xmip$k
    set in xmin$k
    set ig xmg$k
    set is xms$k
    nomos p $ip [expr {$xb + 1.5}] $y0 0.6 0.13 1
    nomos n $in [expr {$xb + 3.4}] $y0 0.3 0.13 1
    nomos n $ig [expr {$xb + 6.5}] $y0 $wG 0.25 1
    set xs [expr {$xb + 6.815 + 1.3 + ($nfS == 2 ? 0.63 : 0.315)}]
    nomos n $is $xs $y0 $wf 0.25 $nfS
    # taps
    tap n $xb $y0 [expr {max(1.0, $hm)}]
    tap p [expr {$xb + 4.8}] $y0 [expr {max(1.0, $hm)}]
    # bridges: vdd, tb, vss, b
    set bh 0.1
    rect m1 [expr {$xb}] [expr {$y0 - $bh}] [lindex [strips $ip d] 0] [expr {$y0 + $bh}]
    rect m1 [lindex [strips $ip s] 0] [expr {$y0 - $bh}] [lindex [strips $in d] 0] [expr {$y0 + $bh}]
    rect m1 [lindex [strips $in s] 0] [expr {$y0 - $bh}] [lindex [strips $ig d] 0] [expr {$y0 + $bh}]
    set yb [expr {$nfS == 2 ? $y0 + 1.0 : $y0}]
    rect m1 [lindex [strips $ig s] 0] [expr {$yb - $bh}] [lindex [strips $is d] 0] [expr {$yb + $bh}]
    # vdd and vss: up to metal3 on the taps
    v12 $xb $y0
    v12 [expr {$xb + 4.8}] $y0
    foreach n [list $ip $in $is] { gfill $n -1 }
    gfill $ig 1
    # trim: gates of xmip, xmin, xms on a metal2 line above
    foreach n [list $ip $in $is] {
        set yv [gpad $n 1]
        wire m2 0.3 $::dev($n,x) $yv $::dev($n,x) $yT
    }
    wire m2 0.3 [expr {$xb - 3.0}] $yT $xs $yT
    # tb: xmg's gate below, over to the tb bridge
    set xtb [expr {($xb + 1.755 + $xb + 3.145) / 2.0}]
    set yv [gpad $ig -1]
    path m2 0.3 $::dev($ig,x) $yv $::dev($ig,x) $yB $xtb $yB $xtb $y0
    via 1 $xtb $y0
    # b: via up from the bridge (and from the far strip of a two-finger switch)
    set xbb [expr {([lindex [strips $ig s] 0] + [lindex [strips $is d] 0]) / 2.0}]
    v12 $xbb $yb
    if {$nfS == 2} {
        set xe [lindex [strips $is d] end]
        via 1 $xe $yb
        wire m2 0.3 $xbb $yb $xe $yb
    }
    # s: the middle strip (two fingers) or the far strip, down to a metal2 run below
    set xss [lindex [strips $is s] 0]
    set ys [expr {$nfS == 2 ? $y0 - 1.0 : $y0}]
    via 1 $xss $ys
    set ysr [expr {$yB}]
    wire m2 0.3 $xss $ys $xss $ysr
    return [list $xbb $yb $xss $ysr $yT]
}

# ---------------------------------------------------------------- ota (core and cmfb)
# rows: P1 vdd well (y 0), input pair in the tail well (two rows), P3 own wells,
# N1 cascodes and cmfb mirrors, N2 long loads (two rows); the second stage stands right.
# metal3 runs along rows (straps over the strips, gate lines), metal4 runs up and down,
# metal5 carries the long runs between columns.

proc draw_ota {} {
    # row centres; the tail well sits 1.8 um of pwell from the vdd and cascode wells
    set ::yP1 0.0
    set ::yP2a -18.0
    set ::yP2b [expr {$::yP2a - 11.18}]
    set ::yP3 -48.0
    set ::yN1 -66.0
    set ::yN2a -88.5
    set ::yN2b [expr {$::yN2a - 21.18}]

    # ---- P1: every pmos with its source and well on vdd, 10 um fingers in one row
    set y $::yP1
    mos p xmq 3.42 $y 10 1 4        ;# XMQ 40/1: above XMR, its q3 drops straight down
    mos p xmb2 9.48 $y 10 1 2       ;# XMB2 20/1: pb diode
    mos p xm9 14.16 $y 10 1 2       ;# XM9 20/1: vnc bias
    mos p xm9b 24.0 $y 10 1 2       ;# XM9B 20/1: above XMBC2 (q2)
    mos p xmb 39.0 $y 10 1 2        ;# XMB 20/1: above XMBC (qb)
    mos p xm5b 44.37 $y 10 1 3      ;# XM5B 30/1: cmfb share of the tail
    mos p xm5 69.06 $y 10 1 30      ;# XM5 300/1: tail, over the pair's middle
    mos p xm22 92.12 $y 12 0.5 1    ;# XM22, XM23 12/0.5: rescue pair side by side
    mos p xm23 94.92 $y 12 0.5 1
    mos p xm8 100.04 $y 10 1 4      ;# XM8 40/1: cmfb tail, above XM12/XM13
    mos p xm21 106.79 $y 10 1 3     ;# XM21 30/1: nr
    mos p xm19 111.47 $y 9.5 1 1    ;# XM19 9.5/1: pd diode
    # XM10, XM11 400/0.5: second-stage sources as A B B A blocks of 20 fingers
    set x [expr {111.47 + 1.2 + 0.9 + 9.31}]
    foreach n {xm10a xm11a xm11b xm10b} {
        mos p $n $x $y 10 0.5 20
        set x [expr {$x + 18.62}]
    }
    set ::P1 {xmq xmb2 xm9 xm9b xmb xm5b xm5 xm22 xm23 xm8 xm21 xm19 xm10a xm11a xm11b xm10b}

    # ---- P2: input pair XM1, XM2 800/1, 80 fingers each as 4 blocks of 20 in two rows
    # (A B B A over B A A B: one centroid for both), shorted dummies at both ends of each row
    row p 0 $::yP2a {
        {xdp1 10 1 2} {xm1a 10 1 20 -0.3} {xm2a 10 1 20 -0.3} {xm2b 10 1 20 -0.3}
        {xm1b 10 1 20 -0.3} {xdp2 10 1 2 -0.3}
    }
    row p 0 $::yP2b {
        {xdp3 10 1 2} {xm2c 10 1 20 -0.3} {xm1c 10 1 20 -0.3} {xm1d 10 1 20 -0.3}
        {xm2d 10 1 20 -0.3} {xdp4 10 1 2 -0.3}
    }
    set ::P2a {xdp1 xm1a xm2a xm2b xm1b xdp2}
    set ::P2b {xdp3 xm2c xm1c xm1d xm2d xdp4}

    # ---- P3: wells on their own nets (sources), 2.6 um apart
    set y $::yP3
    mos p xmr 6.18 $y 10 1 8        ;# XMR 80/1 and XMPD 2/0.5: one well on q3
    mos p xmpd 14.06 $y 2 0.5 1
    mos p xmbc2 24.0 $y 10 1 8      ;# XMBC2 80/1: well on q2
    mos p xmbc 39.0 $y 10 1 8       ;# XMBC 80/1: well on qb
    mos p xm1cas 52.84 $y 10 0.5 10 ;# XM1C, XM2C 100/0.5: wells on d1, d2, side by side
    mos p xm2cas 65.56 $y 10 0.5 10
    mos p xm12 98.0 $y 10 1 2       ;# XM12, XM13 20/1: cmfb pair, one well on tcm
    mos p xm13 102.68 $y 10 1 2

    # ---- N1: load cascodes XM3C, XM4C 40/0.5 as A B B A blocks of 2 fingers
    set y $::yN1
    set x 55.03
    foreach n {xm3ca xm4ca xm4cb xm3cb} {
        mos n $n $x $y 10 0.5 2
        set x [expr {$x + 2.78}]
    }
    mos n xmnc 89.0 $y 4 0.5 1      ;# XMNC 4/0.5: next to XMNB (sr)
    # cmfb mirrors XM14, XM15 and their outputs XM18, XM20 (2/1), under XM12, XM13
    set x 94.0
    foreach n {xm14 xm15 xm18 xm20} {
        mos n $n $x $y 2 1 1
        set x [expr {$x + 3.3}]
    }

    # ---- second stage XM6, XM7 40/0.5 as A B B A blocks of 2 fingers, under XM10, XM11
    set y $::yP2a
    set x 136.0
    foreach n {xm6a xm7a xm7b xm6b} {
        mos n $n $x $y 10 0.5 2
        set x [expr {$x + 2.78}]
    }

    # ---- N2: loads XM3, XM4 180/8 as 9 + 9 units of 20/8 interdigitated unit by unit over
    # two rows (one centroid in x, 1/9 row apart in y); the 20/8 bias units at the row ends:
    # XMVB (vb diode, beside rnc), XMPS (vpc), XMNB (sr, beside XMNC), XMN2 (pb)
    set ia {{xmvb 20 8 1}}
    set ib {{xmps 20 8 1}}
    for {set k 0} {$k < 9} {incr k} {
        set a [expr {$k % 2 == 0 ? "xm3" : "xm4"}]
        set b [expr {$k % 2 == 0 ? "xm4" : "xm3"}]
        lappend ia [list ${a}_a$k 20 8 1 -0.3]
        lappend ib [list ${b}_b$k 20 8 1 -0.3]
    }
    lappend ia {xmnb 20 8 1 -0.3}
    lappend ib {xmn2 20 8 1 -0.3}
    row n 0 $::yN2a $ia
    row n 0 $::yN2b $ib
    set ::N2a {xmvb xm3_a0 xm4_a1 xm3_a2 xm4_a3 xm3_a4 xm4_a5 xm3_a6 xm4_a7 xm3_a8 xmnb}
    set ::N2b {xmps xm4_b0 xm3_b1 xm4_b2 xm3_b3 xm4_b4 xm3_b5 xm4_b6 xm3_b7 xm4_b8 xmn2}

    route_ota
}

proc route_ota {} {
    # ================= P1
    set y $::yP1
    # vdd: every source and every ring of the row on one metal3 line
    foreach n $::P1 {
        strap $n s 2.5 0.5
        ring3 [ringx $n -1] 2.5
        ring3 [ringx $n 1] 2.5
    }
    h3 2.5 [ringx xmq -1] [ringx xm10b 1] 0.5
    # drains
    foreach n {xmq xmb2 xm9 xm9b xmb xm22 xm23 xm8 xm21 xm19} { strap $n d -2.5 0.5 }
    strap xm5b d -2.5 0.5
    strap xm5 d -2.5 0.5
    h3 -2.5 [lindex [strips xm5b d] 0] [lindex [strips xm5 d] end] 0.5
    strap xm11a d -2.5 0.5
    strap xm11b d -2.5 0.5
    h3 -2.5 [lindex [strips xm11a d] 0] [lindex [strips xm11b d] end] 0.5
    strap xm10a d -3.7 0.3
    strap xm10b d -3.7 0.3
    h3 -3.7 [lindex [strips xm10a d] 0] [lindex [strips xm10b d] end]
    # ib on the upper gate bars
    set gt [gy xmq 1]
    h3 $gt [expr {$::dev(xmq,x) - 1}] [expr {$::dev(xm21,x) + 1}]
    foreach n {xmq xm9 xm9b xmb xm8 xm21} { gatevia $n 1 $::dev($n,x) }
    foreach dx {-15 0 15} { gatevia xm5 1 [expr {$::dev(xm5,x) + $dx}] }
    # pb diode (xmb2) and the loads' gates on the lower bars
    set gb [gy xmb2 -1]
    set xg [gatevia xmb2 -1 $::dev(xmb2,x)]
    wire m3 0.32 $xg $gb $xg -2.5
    h3 $gb [expr {$::dev(xm10a,x) - 8.8}] [expr {$::dev(xm10b,x) + 8.8}]
    foreach n {xm10a xm11a xm11b xm10b} { gatevia $n -1 $::dev($n,x) }
    # pd: xm5b gate, xm19 diode
    gatevia xm5b -1 $::dev(xm5b,x)
    set yg [gate1 xm19 -1]
    set xd [lindex [strips xm19 d] 0]
    path m3 0.3 $xd -2.5 $xd $yg $::dev(xm19,x) $yg
    # nr: rescue gates
    set yn [gate1 xm22 -1]
    gate1 xm23 -1
    h3 $yn $::dev(xm22,x) $::dev(xm23,x)
    gate1 xm22 1 0
    gate1 xm23 1 0
    gate1 xm19 1 0

    # ================= P2 (input pair)
    foreach n [concat $::P2a $::P2b] {
        ring3 [ringx $n -1] [expr {$::dev($n,y) + ($::dev($n,y) == $::yP2a ? 2.5 : -2.5)}]
        ring3 [ringx $n 1] [expr {$::dev($n,y) + ($::dev($n,y) == $::yP2a ? 2.5 : -2.5)}]
    }
    # tail: sources and dummies on the outer straps
    set ya [expr {$::yP2a + 2.5}]
    set yb [expr {$::yP2b - 2.5}]
    foreach n $::P2a { strap $n s $ya 0.5 }
    foreach n $::P2b { strap $n s $yb 0.5 }
    foreach n {xdp1 xdp2} { strap $n d $ya 0.5 }
    foreach n {xdp3 xdp4} { strap $n d $yb 0.5 }
    h3 $ya [ringx xdp1 -1] [ringx xdp2 1] 0.5
    h3 $yb [ringx xdp3 -1] [ringx xdp4 1] 0.5
    # dummy gates to their middle (tail) strip
    foreach n {xdp1 xdp2 xdp3 xdp4} {
        set xs $::dev($n,sx,1)
        set g [gy $n 1]
        rect m2 [expr {$xs - 1.08}] [expr {$g - 0.5}] [expr {$xs + 1.08}] [expr {$g + 0.1}]
        rect m2 [expr {$xs - 0.1}] [expr {$::dev($n,y) + 3.5}] [expr {$xs + 0.1}] [expr {$g - 0.4}]
    }
    # drains: d1 on blocks a (row a) and c,d (row b); d2 on the others
    set yd1 [expr {$::yP2a - 2.5}]
    set yj1 [expr {$::yP2a - 3.7}]
    strap xm1a d $yd1 0.5
    strap xm1b d $yd1 0.5
    foreach n {xm1a xm1b} { foreach sx [strips $n d] { via 2 $sx $yj1 } }
    h3 $yj1 [lindex [strips xm1a d] 0] [lindex [strips xm1b d] end]
    strap xm2a d $yd1 0.5
    strap xm2b d $yd1 0.5
    h3 $yd1 [lindex [strips xm2a d] 0] [lindex [strips xm2b d] end] 0.5
    set yd2 [expr {$::yP2b + 2.5}]
    set yj2 [expr {$::yP2b + 3.7}]
    strap xm1c d $yd2 0.5
    strap xm1d d $yd2 0.5
    h3 $yd2 [lindex [strips xm1c d] 0] [lindex [strips xm1d d] end] 0.5
    strap xm2c d $yd2 0.5
    strap xm2d d $yd2 0.5
    foreach n {xm2c xm2d} { foreach sx [strips $n d] { via 2 $sx $yj2 } }
    h3 $yj2 [lindex [strips xm2c d] 0] [lindex [strips xm2d d] end]
    # gates: inn on the outer bars, inp on the inner bars (one metal3 band)
    set yinn1 [gy xm2a 1]
    set yinn2 [gy xm2c -1]
    h3 $yinn1 -1.8 [ringx xdp2 1]
    h3 $yinn2 -1.8 [ringx xdp4 1]
    foreach n {xm2a xm2b} { foreach dx {-7 0 7} { gatevia $n 1 [expr {$::dev($n,x) + $dx}] } }
    foreach n {xm2c xm2d} { foreach dx {-7 0 7} { gatevia $n -1 [expr {$::dev($n,x) + $dx}] } }
    v4 -1.8 $yinn1 $yinn2
    via 3 -1.8 $yinn1
    via 3 -1.8 $yinn2
    set yia [gy xm1a -1]
    set yib [gy xm1c 1]
    rect m3 -1.8 [expr {$yib - 0.15}] [ringx xdp2 1] [expr {$yia + 0.15}]
    foreach n {xm1a xm1b} { foreach dx {-7 0 7} { gatevia $n -1 [expr {$::dev($n,x) + $dx}] } }
    foreach n {xm1c xm1d} { foreach dx {-7 0 7} { gatevia $n 1 [expr {$::dev($n,x) + $dx}] } }
    set ::yinp [expr {($yia + $yib) / 2.0}]
    set ::yinn1 $yinn1
    set ::yinn2 $yinn2

    # tail from xm5 down through both rows
    foreach x {48.5 58.5 74.0 82.0} {
        v4 $x -2.5 $yb
        via 3 $x -2.5
        via 3 $x $ya
        via 3 $x $yb
    }
    # d1, d2 down to the cascodes
    set ::yP3s [expr {$::yP3 + 2.5}]
    set ::yP3d [expr {$::yP3 - 2.5}]
    v4 54.0 $yj1 $::yP3s
    foreach yy [list $yj1 $yd2 $::yP3s] { via 3 54.0 $yy }
    v4 64.0 $yd1 $::yP3s
    foreach yy [list $yd1 $yj2 $::yP3s] { via 3 64.0 $yy }

    # ================= P3
    set ys $::yP3s
    set yd $::yP3d
    foreach n {xmr xmbc2 xmbc xm1cas xm2cas xm12 xm13} {
        strap $n s $ys 0.5
        strap $n d $yd 0.5
        h3 $ys [ringx $n -1] [ringx $n 1] 0.5
        ring3 [ringx $n -1] $ys
        ring3 [ringx $n 1] $ys
    }
    h3 $ys [ringx xm12 1] [ringx xm13 -1] 0.5
    # vcm on the upper bars
    set gt [gy xmr 1]
    h3 $gt [expr {$::dev(xmr,x) - 4}] [expr {$::dev(xm13,x) + 1}]
    foreach n {xmr xmbc2 xmbc} { foreach dx {-3 3} { gatevia $n 1 [expr {$::dev($n,x) + $dx}] } }
    gatevia xm13 1 $::dev(xm13,x)
    # vpc on the lower bars of the cascodes; cms on xm12's
    set gb [gy xm1cas -1]
    h3 $gb [expr {$::dev(xm1cas,x) - 4.4}] [expr {$::dev(xm2cas,x) + 4.4}]
    foreach n {xm1cas xm2cas} { foreach dx {-3 3} { gatevia $n -1 [expr {$::dev($n,x) + $dx}] } }
    gatevia xm12 -1 $::dev(xm12,x)
    # xmpd: source to its ring (metal2), its ring to xmr's (metal1), drain and gate to vpc
    set xs [lindex [strips xmpd s] 0]
    set xd [lindex [strips xmpd d] 0]
    set xr [ringx xmpd 1]
    via 1 $xr $::yP3
    rect m2 [expr {$xs - 0.1}] [expr {$::yP3 - 0.16}] [expr {$xr + 0.16}] [expr {$::yP3 + 0.16}]
    rect m1 [expr {[ringx xmr 1] - 0.08}] [expr {$::yP3 - 0.15}] [expr {[ringx xmpd -1] + 0.08}] [expr {$::yP3 + 0.15}]
    via 2 $xd $::yP3
    set yg [gate1 xmpd -1]
    path m3 0.39 $xd $::yP3 $xd $yg $::dev(xmpd,x) $yg
    gate1 xmpd 1 0
    set ::vpc_xmpd [list $::dev(xmpd,x) $yg]
    # q3, q2, qb, ib from the vdd row
    foreach {x top bot} [list 4.2 -2.5 $ys 24.0 -2.5 $ys 39.0 -2.5 $ys 41.0 [gy xmq 1] $yd] {
        v4 $x $top $bot
        via 3 $x $top
        via 3 $x $bot
    }
    route_ota2
}

proc route_ota2 {} {
    set ys $::yP3s
    set yd $::yP3d
    # ================= long runs on metal5 between the pmos rows (pb, pd, nr)
    set ::y5pb -8.0
    set ::y5pd -9.0
    set ::y5nr -10.0
    # pb: xmb2 diode down, loads' gate line, and on down to xmn2
    set xg [gatevia xmb2 -1 $::dev(xmb2,x)]
    set gb [gy xmb2 -1]
    v4 $xg $gb $::y5pb
    via 3 $xg $gb
    via 4 $xg $::y5pb
    set ::xpb 120.0
    h5 $::y5pb $xg $::xpb
    via 4 $::xpb $::y5pb
    via 3 $::xpb $gb
    # pd
    set xg [gatevia xm5b -1 $::dev(xm5b,x)]
    v4 $xg $gb $::y5pd
    via 3 $xg $gb
    via 4 $xg $::y5pd
    set x19 $::dev(xm19,x)
    set y19 [expr {[gy xm19 -1] - 0.55}]
    v4 $x19 $y19 $::y5pd
    via 3 $x19 $y19
    via 4 $x19 $::y5pd
    h5 $::y5pd $xg $x19
    # nr
    set yn [expr {[gy xm22 -1] - 0.55}]
    v4 93.5 $yn $::y5nr
    via 3 93.5 $yn
    via 4 93.5 $::y5nr
    v4 106.0 -2.5 $::y5nr
    via 3 106.0 -2.5
    via 4 106.0 $::y5nr
    h5 $::y5nr 93.5 106.0

    # ================= cascode drains x1, x2 on metal5 under the pair
    set ::y5x1 -37.0
    set ::y5x2 -38.5
    set xx1 [lindex [strips xm22 d] 0]
    set xx2 [lindex [strips xm23 d] 0]
    v4 $xx1 -2.5 $::y5x1
    via 3 $xx1 -2.5
    via 4 $xx1 $::y5x1
    v4 $xx2 -2.5 $::y5x2
    via 3 $xx2 -2.5
    via 4 $xx2 $::y5x2

    # ================= N1: load cascodes
    set y $::yN1
    set ydn [expr {$y + 2.5}]
    set yjn [expr {$y + 3.7}]
    set yxe [expr {$y + 1.3}]
    set ysn [expr {$y - 2.5}]
    set yjs [expr {$y - 3.7}]
    strap xm3ca d $ydn 0.5
    strap xm3cb d $ydn 0.5
    foreach n {xm3ca xm3cb} { foreach sx [strips $n d] { svia2 $sx $yjn } }
    h3 $yjn [lindex [strips xm3ca d] 0] [lindex [strips xm3cb d] end]
    strap xm4ca d $ydn 0.5
    strap xm4cb d $ydn 0.5
    h3 $ydn [lindex [strips xm4ca d] 0] [lindex [strips xm4cb d] end] 0.5
    foreach n {xm4ca xm4cb} { foreach sx [strips $n d] { svia2 $sx $yxe } }
    h3 $yxe [lindex [strips xm4ca d] 0] 65.5
    strap xm3ca s $ysn 0.5
    strap xm3cb s $ysn 0.5
    foreach n {xm3ca xm3cb} { foreach sx [strips $n s] { svia2 $sx $yjs } }
    h3 $yjs [lindex [strips xm3ca s] 0] [lindex [strips xm3cb s] end]
    strap xm4ca s $ysn 0.5
    strap xm4cb s $ysn 0.5
    h3 $ysn [lindex [strips xm4ca s] 0] [lindex [strips xm4cb s] end] 0.5
    # vnc on the upper gate bars
    set gt [gy xm3ca 1]
    h3 $gt [expr {$::dev(xm3ca,x) - 0.9}] [expr {$::dev(xm3cb,x) + 0.9}]
    foreach n {xm3ca xm4ca xm4cb xm3cb} { gatevia $n 1 $::dev($n,x) }
    # x1, x2 down from metal5 through the cascode drains
    v4 56.0 $::y5x1 $yjn
    foreach yy [list $::y5x1 $yd $yjn] { via 3 56.0 $yy }
    via 4 56.0 $::y5x1
    v4 65.5 $::y5x2 $yxe
    foreach yy [list $yd $yxe] { via 3 65.5 $yy }
    via 4 65.5 $::y5x2
    h5 $::y5x1 56.0 [expr {$::dev(xm6a,x)}]
    h5 $::y5x2 65.5 141.0

    # ================= second stage
    set y $::yP2a
    strap xm7a d [expr {$y + 2.5}] 0.5
    strap xm7b d [expr {$y + 2.5}] 0.5
    h3 [expr {$y + 2.5}] [lindex [strips xm7a d] 0] [lindex [strips xm7b d] end] 0.5
    strap xm6a d [expr {$y + 3.7}] 0.3
    strap xm6b d [expr {$y + 3.7}] 0.3
    h3 [expr {$y + 3.7}] [lindex [strips xm6a d] 0] [lindex [strips xm6b d] end]
    foreach n {xm6a xm7a xm7b xm6b} { strap $n s [expr {$y - 2.5}] 0.5 }
    h3 [expr {$y - 2.5}] [ringx xm6a -1] [ringx xm6b 1] 0.5
    ring3 [ringx xm6a -1] [expr {$y - 2.5}]
    ring3 [ringx xm6b 1] [expr {$y - 2.5}]
    set gt [gy xm7a 1]
    h3 $gt [expr {$::dev(xm7a,x) - 0.9}] [expr {$::dev(xm7b,x) + 0.9}]
    gatevia xm7a 1 $::dev(xm7a,x)
    gatevia xm7b 1 $::dev(xm7b,x)
    set gb [gy xm6a -1]
    h3 $gb [expr {$::dev(xm6a,x) - 0.9}] [expr {$::dev(xm6b,x) + 0.9}]
    gatevia xm6a -1 $::dev(xm6a,x)
    gatevia xm6b -1 $::dev(xm6b,x)
    set xa [expr {$::dev(xm6a,x)}]
    v4 $xa $::y5x1 $gb
    via 4 $xa $::y5x1
    via 3 $xa $gb
    v4 141.0 $::y5x2 $gt
    via 4 141.0 $::y5x2
    via 3 141.0 $gt
    # outputs from the loads
    v4 135.5 -3.7 [expr {$y + 3.7}]
    via 3 135.5 -3.7
    via 3 135.5 [expr {$y + 3.7}]
    v4 139.2 -2.5 [expr {$y + 2.5}]
    via 3 139.2 -2.5
    via 3 139.2 [expr {$y + 2.5}]

    # ================= N2: loads in two rows
    set ya $::yN2a
    set yb $::yN2b
    set ::ys1a [expr {$ya + 6.5}]
    set ::ys2a [expr {$ya + 5.3}]
    set ::yva [expr {$ya - 6.5}]
    set ::ys1b [expr {$yb + 6.5}]
    set ::ys2b [expr {$yb + 5.3}]
    set ::yvb [expr {$yb - 6.5}]
    foreach n $::N2a {
        if {[string match xm3_* $n]} { svia2 [lindex [strips $n d] 0] $::ys1a }
        if {[string match xm4_* $n]} { svia2 [lindex [strips $n d] 0] $::ys2a }
        svia2 [lindex [strips $n s] 0] $::yva
        ring3 [ringx $n -1] $::yva
        ring3 [ringx $n 1] $::yva
    }
    foreach n $::N2b {
        if {[string match xm3_* $n]} { svia2 [lindex [strips $n d] 0] $::ys1b }
        if {[string match xm4_* $n]} { svia2 [lindex [strips $n d] 0] $::ys2b }
        svia2 [lindex [strips $n s] 0] $::yvb
        ring3 [ringx $n -1] $::yvb
        ring3 [ringx $n 1] $::yvb
    }
    h3 $::ys1a [lindex [strips xm3_a0 d] 0] [lindex [strips xm3_a8 d] 0]
    h3 $::ys2a [lindex [strips xm4_a1 d] 0] [lindex [strips xm4_a7 d] 0]
    h3 $::ys1b [lindex [strips xm3_b1 d] 0] [lindex [strips xm3_b7 d] 0]
    h3 $::ys2b [lindex [strips xm4_b0 d] 0] [lindex [strips xm4_b8 d] 0]
    h3 $::yva [ringx xmvb -1] 105.2 0.5
    h3 $::yvb [ringx xmps -1] [ringx xmn2 1] 0.5
    # nb: upper bars of row a, lower bars of row b, joined at the right
    set gta [gy xm3_a0 1]
    set gbb [gy xm4_b0 -1]
    h3 $gta [expr {$::dev(xm3_a0,x) - 3.9}] 106.5
    h3 $gbb [expr {$::dev(xmps,x) - 3.9}] 106.5
    foreach n [lrange $::N2a 1 end] { gatevia $n 1 $::dev($n,x) }
    foreach n $::N2b { gatevia $n -1 $::dev($n,x) }
    v4 106.5 $gta $gbb
    via 3 106.5 $gta
    via 3 106.5 $gbb
    # nb from xmbc2 (p3) down to row a
    v4 28.0 $yd $gta
    via 3 28.0 $yd
    via 3 28.0 $gta
    # s1, s2 from the cascode sources down through both rows
    v4 55.5 $yjs $::ys1b
    foreach yy [list $yjs $::ys1a $::ys1b] { via 3 55.5 $yy }
    v4 60.0 $ysn $::ys2b
    foreach yy [list $ysn $::ys2a $::ys2b] { via 3 60.0 $yy }
    # xmvb diode (vb): upper gate pad to its drain
    set xd [lindex [strips xmvb d] 0]
    gatevia xmvb 1 $::dev(xmvb,x)
    path m3 0.32 $::dev(xmvb,x) $gta $xd $gta $xd [expr {$ya + 7.5}]
    svia2 $xd [expr {$ya + 7.5}]
    set ::vb_pt [list $xd $ya]
    # xmps drain (vpc) and xmn2 drain (pb)
    set xd [lindex [strips xmps d] 0]
    svia2 $xd $yb
    h3 $yb $xd 1.6
    via 3 1.6 $yb
    set ::y5vpc -55.5
    v4 1.6 $yb $::y5vpc
    via 4 1.6 $::y5vpc
    set xd [lindex [strips xmn2 d] 0]
    svia2 $xd $yb
    h3 $yb $xd $::xpb
    via 3 $::xpb $yb
    v4 $::xpb [gy xmb2 -1] $yb

    # ================= vpc (channel p3-n1): xmpd, xmps, cascode gates
    lassign $::vpc_xmpd xd yg
    v4 $xd $yg $::y5vpc
    via 3 $xd $yg
    via 4 $xd $::y5vpc
    set gbc [gy xm1cas -1]
    v4 50.5 $gbc $::y5vpc
    via 3 50.5 $gbc
    via 4 50.5 $::y5vpc
    h5 $::y5vpc 1.6 50.5

    # ================= vnc (channel p3-n1): xm9, cascode gates, xmnc gate, rnc
    set ::y5vnc -57.5
    set xv 15.3
    v4 $xv -2.5 $::y5vnc
    via 3 $xv -2.5
    via 4 $xv $::y5vnc
    v4 59.5 $::y5vnc [gy xm3ca 1]
    via 4 59.5 $::y5vnc
    via 3 59.5 [gy xm3ca 1]
    set yg [gate1 xmnc 1]
    v4 $::dev(xmnc,x) $::y5vnc $yg
    via 4 $::dev(xmnc,x) $::y5vnc
    via 3 $::dev(xmnc,x) $yg
    h5 $::y5vnc -4.0 $::dev(xmnc,x)
    # xmnc: drain to nb (row a gate line), source (sr) to xmnb's drain
    set xd [lindex [strips xmnc d] 0]
    set xs [lindex [strips xmnc s] 0]
    svia2 $xd $::yN1
    v4 $xd $::yN1 $gta
    via 3 $xd $::yN1
    via 3 $xd $gta
    svia2 $xs [expr {$::yN1 - 1.0}]
    h3 [expr {$::yN1 - 1.0}] $xs 91.0
    via 3 91.0 [expr {$::yN1 - 1.0}]
    set xnb [lindex [strips xmnb d] 0]
    v4 91.0 [expr {$::yN1 - 1.0}] [expr {$ya + 3.0}]
    via 3 91.0 [expr {$ya + 3.0}]
    h3 [expr {$ya + 3.0}] 91.0 $xnb
    svia2 $xnb [expr {$ya + 3.0}]
    gate1 xmnc -1 0

    # xmr's drain to vss (row a's source line)
    v4 8.0 $yd $::yva
    via 3 8.0 $yd
    via 3 8.0 $::yva

    # ================= tcm, cma, cmd (cmfb)
    v4 101.0 -2.5 $ys
    via 3 101.0 -2.5
    via 3 101.0 $ys
    set y $::yN1
    set yt [gate1 xm14 1]
    foreach n {xm15 xm18 xm20} { gate1 $n 1 }
    h3 $yt [lindex [strips xm15 d] 0] $::dev(xm20,x)
    foreach n {xm14 xm15 xm18 xm20} { svia2 [lindex [strips $n d] 0] $y ; svia2 [lindex [strips $n s] 0] $y }
    # diodes
    set xd [lindex [strips xm14 d] 0]
    path m3 0.32 $xd $y $xd $yt $::dev(xm14,x) $yt
    set xd [lindex [strips xm15 d] 0]
    wire m3 0.32 $xd $y $xd $yt
    # cma from xm12's drain strap
    h3 $yd 94.0 [lindex [strips xm12 d] 0] 0.5
    v4 94.0 $yd $yt
    via 3 94.0 $yd
    via 3 94.0 $yt
    # cmd from xm13's drain strap
    v4 102.5 $yd $yt
    via 3 102.5 $yd
    via 3 102.5 $yt
    # pd from xm18, nr from xm20
    set xd [lindex [strips xm18 d] 0]
    v4 $xd $y $::y5pd
    via 3 $xd $y
    via 4 $xd $::y5pd
    set xd [lindex [strips xm20 d] 0]
    v4 $xd $y $::y5nr
    via 3 $xd $y
    via 4 $xd $::y5nr
    # sources and rings to vss
    set yv [expr {[ringy xm14 -1] - 0.2}]
    foreach n {xm14 xm15 xm18 xm20} {
        set xs [lindex [strips $n s] 0]
        wire m3 0.32 $xs $y $xs $yv
        ring3h $::dev($n,x) $yv
    }
    h3 $yv [expr {$::dev(xm14,x) - 0.4}] 104.59
    v4 104.59 $yv $::yva
    via 3 104.59 $yv
    via 3 104.59 $::yva
    # cms: xm12 gate (lower bar)
    set ::cms_pt [list [gatevia xm12 -1 $::dev(xm12,x)] [gy xm12 -1]]
}

# ---------------------------------------------------------------- tia passives
# left of the ota: C_f and C_s pairs side by side (tops, the virtual grounds, reached from
# topmetal2 rows inp and inn), the cmfb caps as a pair, and a bank of ten straight rppd in
# one orientation: R_f (XR1, XR2, 116.5 um) one device each, so no extra heads add to the
# gain, then the cmfb sense resistors (389 um) as four 97.25 um segments in series each.
# right of the second stage: the miller caps as a pair and the nulling resistors.
# XRNC (48 um) stands beside the loads, between vnc and XMVB.
proc draw_passives {} {
    # ---- resistor bank
    set ybot -118.0
    set lrf 116.5
    set lrs 97.25
    set xs {-40.8 -38.4 -36.0 -33.6 -31.2 -28.8 -26.4 -24.0 -21.6 -19.2}
    set names {xr1 xr2 xrs1a xrs1b xrs1c xrs1d xrs2d xrs2c xrs2b xrs2a}
    foreach n $names x $xs {
        set l [expr {[string match xr? $n] ? $lrf : $lrs}]
        res $n $x [expr {$ybot + $l / 2.0 + 0.28}] $l
    }
    # serpentine joints of the sense resistors (a-b top, b-c bottom, c-d top)
    foreach {a b w} {xrs1a xrs1b top xrs1b xrs1c bot xrs1c xrs1d top xrs2a xrs2b top xrs2b xrs2c bot xrs2c xrs2d top} {
        set y [head $a $w 2]
        head $b $w 2
        wire m2 0.32 $::dev($a,x) $y $::dev($b,x) $y
    }
    # cms: bottoms of 1d and 2d
    set yb [head xrs1d bot 4]
    head xrs2d bot 4
    wire m3 0.39 $::dev(xrs1d,x) $yb $::dev(xrs2d,x) $yb
    set ::y5cms -56.5
    set ::y5cmsb -119.5
    set xc -27.6
    v4 $xc $::y5cmsb $::y5cms
    via 3 $xc $yb
    via 4 $xc $::y5cms
    via 4 $xc $::y5cmsb
    lassign $::cms_pt cx cy
    h5 $::y5cms $xc $cx
    v4 $cx $::y5cms $cy
    via 4 $cx $::y5cms
    via 3 $cx $cy

    # ---- c_f, c_s, cmfb caps
    set xa -92.6
    set xb -57.0
    set y1 -21.0
    set y2 -63.65
    cap xc1 $xa $y1 39.95
    cap xc2 $xa $y2 39.95
    cap xc3 $xb $y1 25.8
    cap xc4 $xb $y2 25.8
    cap xcs1 -103.0 -93.3 14
    cap xcs2 -86.3 -93.3 14
    # inp, inn along topmetal2 over their caps
    wire m7 2.0 -118 $y1 -3.2 $y1
    wire m7 2.0 -118 $y2 -1.8 $y2
    foreach x [list $xa $xb] { tv2 $x $y1; tv2 $x $y2 }
    # to r_f tops
    foreach {n y} [list xr1 $y1 xr2 $y2] {
        set x $::dev($n,x)
        down 7 $x $y
        set yt [head $n top 4]
        v4 $x $y $yt
        via 3 $x $yt
    }
    # to the pair: inp band, inn join
    down 7 -3.2 $y1
    v4 -3.2 $y1 $::yinp
    via 3 -3.2 $::yinp
    h3 $::yinp -3.2 -1.8 1.0
    down 7 -1.8 $y2
    v4 -1.8 $y2 $::yinn2

    # ---- outputs along the bottom: vosp, vosn on metal5, cms under them
    set ::y5vosp -121.5
    set ::y5vosn -123.5
    foreach {n net} {xr1 vosn xr2 vosp xrs1a vosp xrs2a vosn} {
        set x $::dev($n,x)
        set yh [head $n bot 4]
        set yt [set ::y5$net]
        v4 $x $yh $yt
        via 3 $x $yh
        via 4 $x $yt
    }
    # c_f bottoms
    v4 -112.0 -40.0 $::y5vosn
    via 4 -112.0 -40.0
    via 4 -112.0 $::y5vosn
    v4 -75.0 -83.0 $::y5vosp
    via 4 -75.0 -83.0
    via 4 -75.0 $::y5vosp
    # cmfb caps: tops (vosp on xcs1, vosn on xcs2) down a topmetal1 tab, bottoms to cms
    foreach {n xt net xb} {xcs1 -100.0 vosp -108.0 xcs2 -83.0 vosn -91.0} {
        set yt -104.0
        wire m6 1.64 $xt -93.3 $xt $yt
        tv1 $xt $yt
        via 4 $xt $yt
        v4 $xt $yt [set ::y5$net]
        via 4 $xt [set ::y5$net]
        v4 $xb -100.0 $::y5cmsb
        via 4 $xb -100.0
        via 4 $xb $::y5cmsb
    }
    h5 $::y5cmsb -108.0 $xc
    h5 $::y5vosp -100.0 $::dev(xrs1a,x)
    h5 $::y5vosn -112.0 $::dev(xrs2a,x)
    # c_s bottoms to vss
    v4 -45.0 -33.0 $::y5vss
    foreach yy {-33.0 -52.0 } { via 4 -45.0 $yy }
    via 4 -45.0 $::y5vss

    # ---- rnc: vnc at the top, vb at the bottom to xmvb's drain
    res xrnc -6.0 -67.6 48
    set yt [head xrnc top 4]
    v4 -6.0 $::y5vnc $yt
    via 3 -6.0 $yt
    via 4 -6.0 $::y5vnc
    h5 $::y5vnc -6.0 -4.0
    set yb [head xrnc bot 3]
    lassign $::vb_pt xv yv
    h3 $yb -6.0 $xv 0.39
    svia2 $xv $yb

    # ---- miller caps and nulling resistors (second stage column)
    cap xcc1 165.0 -27.0 33
    cap xcc2 165.0 -63.0 33
    set xz 146.0
    res xrz1 $xz -30.0 1.5
    res xrz2 $xz -48.0 1.5
    # x1 to rz1's lower head, z1 from its upper head to cc1's top plate
    set yb [head xrz1 bot 4]
    h5 $::y5x1 $::dev(xm6a,x) $xz
    v4 $xz $::y5x1 $yb
    via 4 $xz $::y5x1
    via 3 $xz $yb
    set yt [head xrz1 top 5]
    tv1 $xz $yt
    wire m6 1.64 $xz $yt 150.0 $yt
    # x2 to rz2's upper head, z2 from its lower head to cc2's top plate
    set yt [head xrz2 top 4]
    h5 $::y5x2 141.0 [expr {$xz + 1.2}]
    v4 [expr {$xz + 1.2}] $::y5x2 $yt
    via 4 [expr {$xz + 1.2}] $::y5x2
    h3 $yt $xz [expr {$xz + 1.2}] 0.39
    via 3 [expr {$xz + 1.2}] $yt
    set yb [head xrz2 bot 5]
    tv1 $xz $yb
    wire m6 1.64 $xz $yb 150.0 $yb
    # outputs to the bottom plates
    v4 150.0 -3.7 -11.0
    via 3 150.0 -3.7
    via 4 150.0 -11.0
    v4 152.0 -2.5 -47.0
    via 3 152.0 -2.5
    via 4 152.0 -47.0
}

# ---------------------------------------------------------------- supplies and the whole tia
proc draw_supplies {} {
    # vdd: metal5 rail above the vdd row, fed from its source line
    set ::y5vdd 8.0
    wire m5 1.0 -118.0 $::y5vdd 188.5 $::y5vdd
    foreach x {1.0 30.0 60.0 85.0 125.0 160.0 185.0} {
        v4 $x 2.5 $::y5vdd
        via 3 $x 2.5
        via 4 $x $::y5vdd
    }
    # vss: metal5 rail under the loads, fed from both source lines of the loads
    wire m5 1.0 -118.0 $::y5vss 188.5 $::y5vss
    foreach x {8.0 33.0 70.0 100.0} {
        v4 $x $::yva $::y5vss
        via 3 $x $::yva
        via 3 $x $::yvb
        via 4 $x $::y5vss
    }
    # second stage sources and rings
    v4 137.5 [expr {$::yP2a - 2.5}] $::y5vss
    via 3 137.5 [expr {$::yP2a - 2.5}]
    via 4 137.5 $::y5vss
    # load cascodes' ring
    set xr [ringx xm3ca -1]
    ring3 $xr $::yN1
    h3 $::yN1 52.5 $xr 0.39
    v4 52.5 $::yN1 $::yva
    via 3 52.5 $::yN1
    via 3 52.5 $::yva
}

proc draw_tia {} {
    set ::y5vss -126.5
    draw_ota
    draw_passives
    draw_supplies
}

# ================================================================ the cells
# ---------------------------------------------------------------- tia cell
cellname create tia
load tia
draw_tia

# ---------------------------------------------------------------- top cell
# left to right: trim switches, unit array, mixer, tia (its passives, then the ota)
cellname create sens_channel
load sens_channel
set ::tx 218.0
set ::ty 4.0
getcell tia child 0 0 parent [g5 $::tx]um [g5 $::ty]um
identify xtia

# unit array, origin at unit (0,0)
set ::ax 0.0
set ::ay 0.0
set ::a_m4left -12.6
draw_array
# bottom plates: metal3 buses left of the ring (lsen, lref, vss)
set ::xlsen -9.0
set ::xlref -10.5
set ::xavss -12.0
foreach {x dy y2} [list $::xlsen 1.5 -33.0 $::xlref -1.5 -47.0 $::xavss 0 -122.5] {
    wire m3 1.0 $x 2.0 $x $y2
    for {set r 0} {$r <= 6} {incr r} { via 3 $x [expr {[uy $r] + $dy}] 2 2 }
}

# ---------------------------------------------------------------- trim switches
set ::xb -37.0
set y 4.0
foreach {k wS nfS wG} {5 15 2 7.5 4 8 2 4 3 4.6 1 2.3 2 2.6 1 1.3 1 1.5 1 0.75 0 0.9 1 0.45} {
    set wf [expr {$wS / double($nfS)}]
    set hm [expr {max($wf, $wG, 0.6)}]
    set y [expr {$y - $hm / 2.0 - 1.8}]
    set ::slice($k) [trim_slice $k $::xb $y $wS $nfS $wG]
    set ::y0($k) $y
    set y [expr {$y - $hm / 2.0 - 1.8}]
}
set ::ybank_bot $y
rect nwell [expr {$::xb - 0.6}] 3.5 [expr {$::xb + 2.3}] [expr {$::ybank_bot + 0.5}]
# vdd and vss buses of the bank (metal3 on the taps)
wire m3 0.6 $::xb 12.0 $::xb [expr {$::y0(0)}]
wire m3 0.6 [expr {$::xb + 4.8}] [expr {$::y0(5)}] [expr {$::xb + 4.8}] -122.5

# bit nodes of the array's trim units: topmetal2 rows down to metal4 columns
set ::xB(5) -15.5
set ::xB(4) -17.5
set ::xB(3) -19.5
foreach {r k} {1 5 5 5 2 4 4 4 3 3} {
    wire m7 2.0 $::xB($k) [uy $r] [ux 7] [uy $r]
    down 7 $::xB($k) [uy $r]
}
foreach {k rtop rbot} {5 1 5 4 2 4 3 3 3} {
    lassign $::slice($k) xbb yb
    v4 $::xB($k) $yb [uy $rbot]
    h3 $yb $xbb $::xB($k)
    via 3 $::xB($k) $yb
}
# bits 2..0 (2.53, 1.775, 1.24 um squares) beside the array, tops (bit nodes) to the bank,
# bottoms to lref; bit 0 brings its contact in to 0.05 um so one vmim cut fits (MIM.h).
# magic's 5 nm grid draws the centred 1.775 um square as 1.78 um (+0.56% area)
set ycap -46.0
foreach {k s x} {2 2.53 -21.5 1 1.775 -17.5 0 1.24 -13.5} {
    set ex [expr {$k == 0 ? [list cap_surround 0.05] : {}}]
    cap xc$k $x $ycap $s $ex
    lassign $::slice($k) xbb yb
    set yi -42.0
    wire m6 1.64 $x $ycap $x $yi
    tv1 $x $yi
    via 4 $x $yi
    v4 $x $yb $yi
    h3 $yb $xbb $x
    via 3 $x $yb
    via 4 $x $ycap
}
wire m4 0.6 -21.5 $ycap $::xlref $ycap
via 3 $::xlref $ycap 2 1

# summing node: array rows 0 and 6 to the bank's s bus (left) and the mixer (right)
set ::xsb [expr {$::xb + 11.5}]
set ::xsm 89.0
foreach r {0 6} {
    wire m7 2.0 $::xsb [uy $r] $::xsm [uy $r]
    down 7 $::xsb [uy $r]
    tv2 $::xsm [uy $r]
}
v4 $::xsb [uy 0] [expr {$::ybank_bot - 0.5}]
foreach k {5 4 3 2 1 0} {
    lassign $::slice($k) xbb yb xss ysr
    wire m2 0.3 $xss $ysr $::xsb $ysr
    via 2 $::xsb $ysr
    via 3 $::xsb $ysr
}
wire m6 1.64 $::xsm [uy 0] $::xsm [uy 6]

# ---------------------------------------------------------------- mixer
# XM1 (ph1, s to p = inn) and XM2 (ph2, s to n = inp), 12/0.25 each as two 6 um fingers
# with the summing node on the outer strips, fed from the topmetal1 strap beside them
set ::xmix 92.0
set ym1 -10.0
set ym2 -21.0
mos n xmix1 $::xmix $ym1 6 0.25 2
mos n xmix2 $::xmix $ym2 6 0.25 2
foreach {n ym} [list xmix1 $ym1 xmix2 $ym2] {
    set ys [expr {$ym + 1.5}]
    strap $n d $ys 0.5
    h3 $ys $::xsm [lindex [strips $n d] end] 0.5
    tv1 $::xsm $ys
    via 4 $::xsm $ys
    via 3 $::xsm $ys
    strap $n s [expr {$ym - 1.5}] 0.5
    ring3 [ringx $n -1] $ym
    h3 $ym 87.0 [ringx $n -1] 0.39
    via 3 87.0 $ym
}
v4 87.0 $ym1 -122.5
via 4 87.0 -122.5
# p (inn) from xmix1, n (inp) from xmix2, up to the tia's topmetal2 lines
set yinp [expr {$::ty - 21.0}]
set yinn [expr {$::ty - 63.65}]
h3 [expr {$ym1 - 1.5}] $::xmix 97.0 0.5
via 3 97.0 [expr {$ym1 - 1.5}]
v4 97.0 [expr {$ym1 - 1.5}] $yinn
down 7 97.0 $yinn
wire m7 2.0 97.0 $yinn [expr {$::tx - 118.0}] $yinn
h3 [expr {$ym2 - 1.5}] $::xmix 95.0 0.5
via 3 95.0 [expr {$ym2 - 1.5}]
v4 95.0 [expr {$ym2 - 1.5}] $yinp
down 7 95.0 $yinp
wire m7 2.0 95.0 $yinp [expr {$::tx - 118.0}] $yinp
# clock gates
set g1 [gy xmix1 1]
set g2 [gy xmix2 -1]
gatevia xmix1 1 $::xmix
gatevia xmix2 -1 $::xmix
h3 $g1 [expr {$::xmix - 0.8}] [expr {$::xmix + 2.5}]
h3 $g2 [expr {$::xmix - 0.8}] [expr {$::xmix + 2.5}]

# ---------------------------------------------------------------- supplies
set yvdd [expr {$::ty + 8.0}]
set yvss [expr {$::ty - 126.5}]
wire m5 1.0 [expr {$::xb - 1.0}] $yvdd [expr {$::tx + 188.5}] $yvdd
wire m5 1.0 [expr {$::xb - 1.0}] $yvss [expr {$::tx + 188.5}] $yvss
via 3 $::xb $yvdd
via 4 $::xb $yvdd
foreach x [list [expr {$::xb + 4.8}] $::xavss] {
    via 3 $x $yvss
    via 4 $x $yvss
}

# ---------------------------------------------------------------- ports
label_on VDD m5 [expr {$::xb}] $yvdd
label_on VSS m5 [expr {$::xb + 4.8}] $yvss
label_on LSEN m3 $::xlsen -20.0
label_on LREF m3 $::xlref -20.0
label_on PH1 m3 [expr {$::xmix + 2.3}] $g1
label_on PH2 m3 [expr {$::xmix + 2.3}] $g2
foreach k {5 4 3 2 1 0} {
    lassign $::slice($k) xbb yb xss ysr yT
    label_on TRIM$k m2 [expr {$::xb - 2.9}] $yT
}
# tia outputs and inputs, on top-cell metal over the tia's own
proc tport {name layer x y} {
    set x [expr {$x + $::tx}]
    set y [expr {$y + $::ty}]
    rect $layer [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    label_on $name $layer $x $y
}
tport OAP m4 150.0 -7.0
tport OAN m4 152.0 -7.0
tport VOSP m5 -60.0 -121.5
tport VOSN m5 -60.0 -123.5
tport VCM m3 30.0 [expr {-48.0 + 5.22}]
tport IB m3 30.0 5.22

gds write $::out
puts "wrote $::out"
