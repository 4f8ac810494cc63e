# ==========================================================================
# cgen.tcl: drawn current generator, kit generators wired by hand
# ==========================================================================

# Sizes (um), as in cells/cgen.spice.
set stack_w      60     ;# MA1..MA16, MB1, XNRP
set stack_l      6
set stack_nf     6
set fol_w        2      ;# lvt follower, each device of a unit
set fol_l        20
set fol_series   2      ;# devices in series a unit (L = 40)
set src_w        1.5    ;# follower source unit
set src_l        12
set foot_units   24     ;# replica follower (level 1)
set level_units  2      ;# each upper level 2..16
set levels       16
set array_rows   3      ;# rows of followers, of sources
set dummy_wells  15     ;# isolated wells on I1OUT
set bias_w       1.5    ;# PMOS bias unit
set bias_l       12
set nbias_w      1      ;# NMOS bias unit
set nbias_l      8
set mir_w        2      ;# I_R mirror, pass device
set mir_l        8
set cas_w        2      ;# I_R cascodes
set cas_l        2
set prd_w        8      ;# pass-device replica
set prd_l        8
set prd_nf       4
set sw_w         0.42   ;# hold and preset switches
set sw_l         1
set hn_l         4      ;# VN hold switch
set fd_w         1      ;# follower drain switch
set fd_l         0.5
set bk1_w        1      ;# bias detector
set bk1_l        2
set gate_w       0.42   ;# NAND, inverter
set gate_l       0.5
set ls_w         8      ;# OTA level shifts
set ls_l         16
set lsrc_w       4      ;# their sources, two in series
set lsrc_l       16
set pair_w       8      ;# OTA pair
set pair_l       8
set load_w       8      ;# OTA mirror load
set load_l       16
set tail_w       2      ;# OTA tail
set tail_l       8
set ota_split    2      ;# units a pair or shift is cut into (ABBA)
set cc_side      68     ;# MIM C_C
set cbk_side     5      ;# MIM C_BOK
set cpb_side     66     ;# MIM C_PB

# Drawing pitches (um).
set gap          1.5    ;# between device outlines in a row
set lane         0.7    ;# least distance of two metal3 lanes
set track        0.6    ;# channel track pitch (metal2)
set spine_pitch  0.8    ;# metal3 spine pitch
set ports        {VDD VSS VREF EN IR IBC I1OUT I2OUT}

set out [file normalize [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]]
file mkdir $out
cd $out
file delete {*}[glob -nocomplain *.mag *.gds]
snap internal
drc off


# --------------------------------------------------------------------------
# Painting in um
# --------------------------------------------------------------------------
proc i {x} { return [expr {int(round($x * 200.0))}] }

proc paint_box {layer x1 y1 x2 y2} {
    box values [i [expr {min($x1,$x2)}]] [i [expr {min($y1,$y2)}]] \
               [i [expr {max($x1,$x2)}]] [i [expr {max($y1,$y2)}]]
    paint $layer
}

proc erase_box {layer x1 y1 x2 y2} {
    box values [i $x1] [i $y1] [i $x2] [i $y2]
    erase $layer
}

# metal1 to metal2; each pad long along its own direction (x or y).
proc pad {layer x y half long dir} {
    if {$dir eq "x"} {
        paint_box $layer [expr {$x-$long}] [expr {$y-$half}] [expr {$x+$long}] [expr {$y+$half}]
    } else {
        paint_box $layer [expr {$x-$half}] [expr {$y-$long}] [expr {$x+$half}] [expr {$y+$long}]
    }
}

proc via1_at {x y {m1 y} {m2 x}} {
    pad metal1 $x $y 0.13 0.19 $m1
    pad metal2 $x $y 0.13 0.19 $m2
    paint_box via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
}

# metal2 to metal3.
proc via2_at {x y {m2 x}} {
    pad metal2 $x $y 0.14 0.19 $m2
    paint_box metal3 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
    paint_box via2 [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]
}

# metal3 to metal4.
proc via3_at {x y} {
    paint_box metal3 [expr {$x-0.3}] [expr {$y-0.3}] [expr {$x+0.3}] [expr {$y+0.3}]
    paint_box metal4 [expr {$x-0.3}] [expr {$y-0.3}] [expr {$x+0.3}] [expr {$y+0.3}]
    paint_box via3 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
}


# --------------------------------------------------------------------------
# Device cells from the kit's generators, read back from their .mag
# --------------------------------------------------------------------------
proc read_mag {path} {
    set rects [dict create]
    set layer ""
    set f [open $path]
    while {[gets $f line] >= 0} {
        if {[regexp {^<< (\S+) >>} $line -> layer]} { continue }
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} {
            dict lappend rects $layer [list [expr {$a/200.0}] [expr {$b/200.0}] \
                                            [expr {$c/200.0}] [expr {$d/200.0}]]
        }
    }
    close $f
    return $rects
}

proc bbox_of {rects} {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    dict for {layer list} $rects {
        if {$layer eq "checkpaint"} { continue }
        foreach r $list {
            lassign $r a b c d
            set x1 [expr {min($x1,$a)}]; set y1 [expr {min($y1,$b)}]
            set x2 [expr {max($x2,$c)}]; set y2 [expr {max($y2,$d)}]
        }
    }
    return [list $x1 $y1 $x2 $y2]
}

# A transistor cell: its outline, contact columns, top gate pads, ring side.
proc mos_cell {model w l nf} {
    global cells
    set name [string map {. p} "[string range $model 14 end]_w${w}_l${l}_nf${nf}"]
    if {[info exists cells($name)]} { return $name }
    load $name
    set p [dict merge [sky130::${model}_defaults] [list w [expr {$w/double($nf)}] l $l nf $nf]]
    sky130::${model}_draw $p
    save $name
    set r [read_mag $name.mag]
    set cols {}
    foreach layer {ndiffc pdiffc} {
        if {[dict exists $r $layer]} {
            foreach c [dict get $r $layer] {
                lassign $c a b c2 d
                lappend cols [list [expr {($a+$c2)/2}] $b $d]
            }
        }
    }
    set pads {}
    foreach c [dict get $r polycont] {
        lassign $c a b c2 d
        if {$b > 0} { lappend pads $c }
    }
    set ring {}
    foreach layer {psubdiffcont nsubdiffcont} {
        if {[dict exists $r $layer]} {
            foreach c [dict get $r $layer] {
                lassign $c a b c2 d
                if {($d-$b) > ($c2-$a) && ($ring eq "" || $a < [lindex $ring 0])} { set ring $c }
            }
        }
    }
    set well {}
    if {[dict exists $r pwell]} { set well [lindex [dict get $r pwell] 0] }
    set cells($name) [dict create bbox [bbox_of $r] cols [lsort -real -index 0 $cols] \
        pads [lsort -real -index 0 $pads] ring $ring well $well rects $r]
    return $name
}

# An isolated well with its tap ring only, equal to a transistor cell's.
proc well_cell {from} {
    global cells
    set name "well_$from"
    if {[info exists cells($name)]} { return $name }
    set r [dict get $cells($from) rects]
    load $name
    foreach c [dict get $r psubdiff] { lassign $c a b c2 d; paint_box psubdiff $a $b $c2 $d; paint_box locali $a $b $c2 $d }
    foreach c [dict get $r psubdiffcont] { lassign $c a b c2 d; paint_box psubdiffcont $a $b $c2 $d }
    lassign [dict get $cells($from) well] a b c2 d
    paint_box pwell $a $b $c2 $d
    save $name
    set cells($name) [dict create bbox [dict get $cells($from) bbox] cols {} pads {} \
        ring [dict get $cells($from) ring] well [dict get $cells($from) well] rects $r]
    return $name
}

proc mim_cell {side} {
    global cells
    set name "mim_$side"
    if {[info exists cells($name)]} { return $name }
    load $name
    sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] \
        [list w $side l $side]]
    save $name
    set r [read_mag $name.mag]
    set cells($name) [dict create bbox [bbox_of $r] rects $r \
        cap [bbox_of [dict filter $r key mimcap mimcapcontact]]]
    return $name
}


# --------------------------------------------------------------------------
# Placing a cell and its terminals' anchors
# --------------------------------------------------------------------------
# Each anchor is a via stack up to metal3, from which a lane runs to a
# channel track: {net x y}.
set anchors {}
set wells {}

proc place {name ox oy} {
    load cgen
    box values [i $ox] [i $oy] [i $ox] [i $oy]
    getcell $name child 0 0
}

proc add_anchor {net x y} { global anchors; lappend anchors [list $net $x $y] }

# A transistor: d g s b nets. Source columns even, drain columns odd.
proc mos_at {name ox oy d g s b} {
    global cells lane wells
    place $name $ox $oy
    set c [dict get $cells($name) cols]
    set n [llength $c]
    lassign [lindex $c 0] c0 cy1 cy2
    set c1 [lindex $c 1 0]
    set x0 [expr {$ox + $c0}]
    set x1 [expr {$ox + $c1}]
    set yc [expr {$oy + ($cy1 + $cy2)/2}]
    set h [expr {$cy2 - $cy1}]
    if {$n > 2 && $h < 1.2} { error "$name: fingers too narrow for two straps" }
    set ys [expr {$h >= 1.2 ? $yc + $h/4 : $yc}]
    set yd [expr {$h >= 1.2 ? $yc - $h/4 : $yc}]

    # Source and drain straps.
    foreach {net y first} [list $s $ys 0 $d $yd 1] {
        set xs {}
        for {set k $first} {$k < $n} {incr k 2} {
            set x [expr {$ox + [lindex $c $k 0]}]
            via1_at $x $y
            lappend xs $x
        }
        if {[llength $xs] > 1} {
            paint_box metal2 [expr {[lindex $xs 0]-0.22}] [expr {$y-0.15}] [expr {[lindex $xs end]+0.22}] [expr {$y+0.15}]
        }
    }
    add_anchor $s $x0 $ys
    via2_at $x0 $ys
    add_anchor $d $x1 $yd
    via2_at $x1 $yd

    # Gate bar over the top pads.
    set pads [dict get $cells($name) pads]
    set gy1 [expr {$oy + [lindex $pads 0 1] - 0.03}]
    set gy2 [expr {$oy + [lindex $pads 0 3] + 0.03}]
    set gx1 [expr {$ox + [lindex $pads 0 0] - 0.03}]
    set gx2 [expr {$ox + [lindex $pads end 2] + 0.03}]
    paint_box metal1 $gx1 $gy1 $gx2 $gy2
    set yg [expr {($gy1 + $gy2)/2}]
    set xg [expr {($x0 + $x1)/2}]
    via1_at $xg $yg x
    if {$x1 - $x0 >= 2*$lane} {
        set lg $xg
    } else {
        set lg [expr {$x1 + $lane}]
        paint_box metal2 [expr {$xg-0.22}] [expr {$yg-0.15}] [expr {$lg+0.22}] [expr {$yg+0.15}]
    }
    via2_at $lg $yg
    add_anchor $g $lg $yg

    # Tap ring: its left side on metal1, to the source or to its own lane.
    lassign [dict get $cells($name) ring] ra rb rc rd
    set rx [expr {$ox + ($ra + $rc)/2}]
    paint_box viali [expr {$ox+$ra}] [expr {$oy+$rb}] [expr {$ox+$rc}] [expr {$oy+$rd}]
    paint_box metal1 [expr {$ox+$ra-0.03}] [expr {$oy+$rb-0.06}] [expr {$ox+$rc+0.03}] [expr {$oy+$rd+0.06}]
    if {$b eq $s} {
        via1_at $rx $ys
        paint_box metal2 [expr {$rx-0.22}] [expr {$ys-0.15}] [expr {$x0+0.22}] [expr {$ys+0.15}]
    } else {
        set lb [expr {$rx - 0.15}]
        via1_at $rx $yc y y
        via2_at $lb $yc y
        add_anchor $b $lb $yc
    }
    set well [dict get $cells($name) well]
    if {$well ne ""} {
        lassign $well a b2 c2 d2
        lappend wells [list [expr {$ox+$a}] [expr {$oy+$b2}] [expr {$ox+$c2}] [expr {$oy+$d2}]]
    }
}

# An isolated well with no device: its ring to metal2, where one strap
# joins the row's wells (the MIMs above leave no room for lanes).
set strap {}
proc well_at {name ox oy net} {
    global cells wells strap
    place $name $ox $oy
    lassign [dict get $cells($name) ring] ra rb rc rd
    set rx [expr {$ox + ($ra + $rc)/2}]
    set yc [expr {$oy + ($rb + $rd)/2}]
    paint_box viali [expr {$ox+$ra}] [expr {$oy+$rb}] [expr {$ox+$rc}] [expr {$oy+$rd}]
    paint_box metal1 [expr {$ox+$ra-0.03}] [expr {$oy+$rb-0.06}] [expr {$ox+$rc+0.03}] [expr {$oy+$rd+0.06}]
    via1_at $rx $yc y x
    if {$strap eq ""} {
        via2_at [expr {$rx - 0.15}] $yc
        add_anchor $net [expr {$rx - 0.15}] $yc
        set strap [list $rx $yc]
    }
    paint_box metal2 [expr {[lindex $strap 0]-0.3}] [expr {$yc-0.15}] [expr {$rx+0.2}] [expr {$yc+0.15}]
    lassign [dict get $cells($name) well] a b2 c2 d2
    lappend wells [list [expr {$ox+$a}] [expr {$oy+$b2}] [expr {$ox+$c2}] [expr {$oy+$d2}]]
}

# A MIM capacitor: top plate (metal4) and bottom plate (metal3) led down.
proc mim_at {name ox oy top bottom} {
    global cells
    place $name $ox $oy
    lassign [dict get $cells($name) bbox] a b c d
    lassign [dict get $cells($name) cap] ca cb cc cd
    set xb [expr {$ox + $a + 1.0}]
    set yb [expr {$oy + $b - 2.5}]   ;# capm.2b, capm.11: unrelated metal3 1.34 um off
    paint_box metal3 [expr {$xb-0.2}] $yb [expr {$xb+0.2}] [expr {$oy+$b+0.5}]
    add_anchor $bottom $xb [expr {$yb + 0.2}]
    set xt [expr {$ox + ($ca + $cc)/2}]
    paint_box metal4 [expr {$xt-0.3}] [expr {$yb-0.3}] [expr {$xt+0.3}] [expr {$oy+$cb+1.0}]
    via3_at $xt $yb
    add_anchor $top $xt $yb
}


# --------------------------------------------------------------------------
# Rows and their channels
# --------------------------------------------------------------------------
# A row item: {kind cell nets}; kind mos (nets d g s b), well (net), mim
# (top bottom). Items sit side by side on the row's floor, gap apart.
proc row {items x y} {
    global cells gap
    set top $y
    foreach item $items {
        lassign $item kind name nets
        lassign [dict get $cells($name) bbox] a b c d
        set ox [expr {$x - $a}]
        set oy [expr {$y - $b}]
        switch $kind {
            mos  { mos_at $name $ox $oy {*}$nets }
            well { well_at $name $ox $oy $nets }
            mim  { mim_at $name $ox $oy {*}$nets }
        }
        set x [expr {$x + $c - $a + $gap}]
        set top [expr {max($top, $y + $d - $b)}]
    }
    return [list $x $top]
}

# A channel at y: one metal2 track a net; the anchors taken so far run up
# (or down) to it on metal3 lanes. Returns the channel's top.
set tracks {}
proc channel {y} {
    global anchors track tracks
    set nets [lsort -unique [lmap a $anchors {lindex $a 0}]]
    set k 0
    foreach net $nets {
        set ty [expr {$y + $k * $track}]
        set xs {}
        foreach a $anchors {
            lassign $a n x ay
            if {$n ne $net} { continue }
            if {$ay < $ty} {
                paint_box metal3 [expr {$x-0.2}] [expr {$ay-0.2}] [expr {$x+0.2}] [expr {$ty+0.2}]
            } else {
                paint_box metal3 [expr {$x-0.2}] [expr {$ty-0.2}] [expr {$x+0.2}] [expr {$ay+0.2}]
            }
            via2_at $x $ty
            lappend xs $x
        }
        lappend tracks [list $net $ty [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
        incr k
    }
    set anchors {}
    return [expr {$y + $k * $track}]
}


# --------------------------------------------------------------------------
# The devices, row by row
# --------------------------------------------------------------------------
set nf8 sky130_fd_pr__nfet_01v8
set pf8 sky130_fd_pr__pfet_01v8
set plv sky130_fd_pr__pfet_01v8_lvt

load cgen
set stack  [mos_cell $nf8 $stack_w $stack_l $stack_nf]
set fol    [mos_cell $plv $fol_w $fol_l 1]
set src    [mos_cell $pf8 $src_w $src_l 1]
set dwell  [well_cell $stack]

proc v {k} { global levels; return [expr {$k == 0 ? "VSS" : ($k == $levels ? "VN" : "V$k")}] }

# Stack: dummy, even levels, MA1 and MB1 at the centre, odd levels, dummy.
set items [list [list mos $stack {VSS VSS VSS VSS}]]
for {set k $levels} {$k >= 2} {incr k -1} {
    if {$k % 2 == 0} { lappend items [list mos $stack [list [v $k] G$k [v [expr {$k-1}]] [v [expr {$k-1}]]]] }
}
lappend items [list mos $stack {V1 VR VSS VSS}] [list mos $stack {G1 G1 VSS VSS}]
for {set k 3} {$k <= $levels} {incr k} {
    if {$k % 2 == 1} { lappend items [list mos $stack [list [v $k] G$k [v [expr {$k-1}]] [v [expr {$k-1}]]]] }
}
lappend items [list mos $stack {VSS VSS VSS VSS}]
set stack_items $items

# Dummy wells on I1OUT, and the MIM capacitors over three of them.
set well_items {}
for {set k 0} {$k < $dummy_wells} {incr k} { lappend well_items [list well $dwell I1OUT] }

# A chain of equal devices in series, from out to drain; bodies on body.
proc chain {cell n drain gate out body tag} {
    set items {}
    for {set s 1} {$s <= $n} {incr s} {
        set d [expr {$s == $n ? $drain : "${tag}_$s"}]
        set src [expr {$s == 1 ? $out : "${tag}_[expr {$s-1}]"}]
        lappend items [list mos $cell [list $d $gate $src $body]]
    }
    return $items
}

# Followers and their sources, array_rows rows alike: a dummy at each end,
# each upper level's units split about the row's centre, the foot's units
# between them.
set fol_rows  {}
set src_rows  {}
set uppers    [expr {$levels - 1}]
set unit      0
for {set r 0} {$r < $array_rows} {incr r} {
    set ks {}
    for {set k [expr {2 + $r*$uppers/$array_rows}]} {$k < 2 + ($r+1)*$uppers/$array_rows} {incr k} { lappend ks $k }
    set feet [expr {($r+1)*$foot_units/$array_rows - $r*$foot_units/$array_rows}]
    set fi [list [list mos $fol {VDD VDD VDD VDD}]]
    set si [list [list mos $src {VDD VDD VDD VDD}]]
    foreach half {left right} {
        set side [expr {$half eq "left" ? [lreverse $ks] : $ks}]
        set n [expr {$half eq "left" ? $level_units/2 : $level_units - $level_units/2}]
        foreach k $side {
            for {set u 0} {$u < $n} {incr u} {
                lappend fi {*}[chain $fol $fol_series FD [v [expr {$k-1}]] G$k G$k F[incr unit]]
                lappend si [list mos $src [list G$k PB VDD VDD]]
            }
        }
        for {set u 0} {$half eq "left" && $u < $feet} {incr u} {
            lappend fi {*}[chain $fol $fol_series VSS VSS VR VR F[incr unit]]
            lappend si [list mos $src {VR PB VDD VDD}]
        }
    }
    lappend fi [list mos $fol {VDD VDD VDD VDD}]
    lappend si [list mos $src {VDD VDD VDD VDD}]
    lappend fol_rows $fi
    lappend src_rows $si
}

# The two OTAs: tail, pair ABBA, load, level shifts ABBA, their sources.
proc ota {x inp inn out shift} {
    global nf8 pf8 ota_split ls_w ls_l lsrc_w lsrc_l pair_w pair_l load_w load_l tail_w tail_l
    set pair [mos_cell $nf8 [expr {$pair_w / double($ota_split)}] $pair_l 1]
    set ls   [mos_cell $shift [expr {$ls_w / double($ota_split)}] $ls_l 1]
    set load [mos_cell $pf8 $load_w $load_l 1]
    set tail [mos_cell $nf8 $tail_w $tail_l 1]
    set cs   [mos_cell $pf8 $lsrc_w $lsrc_l 1]
    set a  [list mos $pair [list ${x}_D1 ${x}_SP ${x}_T VSS]]
    set b  [list mos $pair [list $out ${x}_SN ${x}_T VSS]]
    set la [list mos $ls [list VSS $inp ${x}_SP ${x}_SP]]
    set lb [list mos $ls [list VSS $inn ${x}_SN ${x}_SN]]
    set items [list [list mos $tail [list ${x}_T NB VSS VSS]]]
    for {set u 0} {$u < $ota_split/2} {incr u} { lappend items $a $b }
    for {set u 0} {$u < $ota_split - $ota_split/2} {incr u} { lappend items $b $a }
    lappend items [list mos $load [list ${x}_D1 ${x}_D1 VDD VDD]] [list mos $load [list $out ${x}_D1 VDD VDD]]
    for {set u 0} {$u < $ota_split/2} {incr u} { lappend items $la $lb }
    for {set u 0} {$u < $ota_split - $ota_split/2} {incr u} { lappend items $lb $la }
    lappend items {*}[chain $cs 2 VDD IBC ${x}_SP VDD ${x}_CP] {*}[chain $cs 2 VDD IBC ${x}_SN VDD ${x}_CN]
    return $items
}
set ota_items [concat [ota XOS VR G1 PB $plv] [ota XOR VN VREF PG $pf8]]

# Bias, I_R mirror, pass device and its preset.
set pb  [mos_cell $pf8 $bias_w $bias_l 1]
set nb  [mos_cell $nf8 $nbias_w $nbias_l 1]
set mir [mos_cell $pf8 $mir_w $mir_l 1]
set cas [mos_cell $pf8 $cas_w $cas_l 1]
set prd [mos_cell $pf8 $prd_w $prd_l $prd_nf]
set bias_items [list \
    [list mos $pb  {IBC IBC VDD VDD}] [list mos $pb {IBC IBC VDD VDD}] \
    [list mos $pb  {IBC IBC VDD VDD}] [list mos $pb {IBC IBC VDD VDD}] \
    [list mos $pb  {NB IBC VDD VDD}]  [list mos $nb {NB NB VSS VSS}] \
    [list mos $pb  {PC1 PC1 VDD VDD}] [list mos $pb {PCAS PCAS PC1 PC1}] [list mos $nb {PCAS NB VSS VSS}] \
    [list mos $mir {R1 IR VDD VDD}]   [list mos $mir {IR IR VDD VDD}] [list mos $mir {R2 IR VDD VDD}] \
    [list mos $cas {G1 PCAS R1 VDD}]  [list mos $cas {I2OUT PCAS R2 VDD}] \
    [list mos $mir {VN PG VDD VDD}]   [list mos $mir {I1OUT PG VDD VDD}] \
    [list mos $prd {PREP PREP VDD VDD}] [list mos $stack {PREP G1 VSS VSS}] ]

# Holds, presets, follower drain switch, bias detector, NAND and inverter.
set sw  [mos_cell $pf8 $sw_w $sw_l 1]
set hn  [mos_cell $nf8 $sw_w $hn_l 1]
set fds [mos_cell $nf8 $fd_w $fd_l 1]
set bk1 [mos_cell $pf8 $bk1_w $bk1_l 1]
set gp  [mos_cell $pf8 $gate_w $gate_l 1]
set gn  [mos_cell $nf8 $gate_w $gate_l 1]
set rs  [mos_cell $nf8 $sw_w $sw_l 1]
set logic_items [list [list mos $fds {FD HOLDB VSS VSS}] [list mos $hn {VN HOLD VREF VSS}] \
    [list mos $sw {PB HOLDB IBC VDD}] [list mos $sw {PG HOLDB VDD VDD}] [list mos $sw {PREP HOLDB VDD VDD}]]
for {set k 2} {$k <= $levels} {incr k} { lappend logic_items [list mos $sw [list G$k HOLDB VDD VDD]] }
# Off replicas of the hold switches on VR, one a pair of foot units.
for {set u 0} {$u < $foot_units/$level_units} {incr u} { lappend logic_items [list mos $sw {VR VDD VDD VDD}] }
lappend logic_items [list mos $bk1 {BOK IBC VDD VDD}] [list mos $nb {BOK NB VSS VSS}] \
    [list mos $gp {HOLD EN VDD VDD}] [list mos $gp {HOLD BOK VDD VDD}] \
    [list mos $gn {HOLD EN HA VSS}]  [list mos $gn {HA BOK VSS VSS}] \
    [list mos $gp {HOLDB HOLD VDD VDD}] [list mos $gn {HOLDB HOLD VSS VSS}]
# BOK's reset from EN and its latch.
lappend logic_items [list mos $gp {ENB EN VDD VDD}] [list mos $gn {ENB EN VSS VSS}] \
    [list mos $rs {BOK ENB VSS VSS}] [list mos $sw {BOK HOLD VDD VDD}]

# MIM capacitors, top plate first.
set mims [list [list [mim_cell $cc_side] PREP PG] [list [mim_cell $cpb_side] PB IBC] [list [mim_cell $cbk_side] BOK VSS]]


# --------------------------------------------------------------------------
# Floor plan: spine of shared nets on the left, rows upwards
# --------------------------------------------------------------------------
load cgen
set x0 0.0
set y  0.0

# Stack row and the dummy-well row in one deep n-well; the MIMs over the
# dummy wells lead down to the channel between the two rows.
set dn_y1 $y
set y [expr {$y + 3.0}]
lassign [row $stack_items $x0 $y] xa ya
set ya [expr {$ya + 1.0}]
set nets_a [lsort -unique [concat [lmap a $anchors {lindex $a 0}] I1OUT [lmap m $mims {lrange $m 1 2}]]]
set nets_a [lsort -unique [concat {*}$nets_a]]
set yb_row [expr {$ya + [llength $nets_a] * $track + 3.0}]
lassign [row $well_items $x0 $yb_row] xb yb

# The MIMs side by side over the dummy wells, clear of the first well's lane.
set wb [dict get $cells($dwell) bbox]
set cx [expr {$x0 + [lindex $wb 2] - [lindex $wb 0]}]
foreach m $mims {
    lassign $m name top bottom
    lassign [dict get $cells($name) bbox] a b c d
    mim_at $name [expr {$cx - $a}] [expr {$yb_row - $b}] $top $bottom
    set cx [expr {$cx + $c - $a + 3.0}]
    set yb [expr {max($yb, $yb_row + $d - $b)}]
}
set ytop [channel $ya]
set dn_y2 [expr {$yb_row + [lindex $wb 3] - [lindex $wb 1] + 2.0}]
set dn_x1 [expr {$x0 - 2.5}]
set dn_x2 [expr {max($xa, $xb) + 1.0}]

# Deep n-well: the kit's ring, n-well everywhere but the isolated wells;
# its left side tied to VDD within the stack row's height.
box values [i $dn_x1] [i $dn_y1] [i $dn_x2] [i $dn_y2]
sky130::deep_nwell_draw
load cgen
paint_box nwell $dn_x1 $dn_y1 $dn_x2 $dn_y2
foreach w $wells { erase_box nwell {*}$w }
set tx [expr {$dn_x1 - 0.03}]
set ty [expr {$dn_y1 + 8.0}]
paint_box viali [expr {$tx-0.085}] [expr {$dn_y1+2.0}] [expr {$tx+0.085}] [expr {$dn_y1+12.0}]
paint_box metal1 [expr {$tx-0.115}] [expr {$dn_y1+1.94}] [expr {$tx+0.115}] [expr {$dn_y1+12.06}]
via1_at $tx $ty
lappend tracks [list VDD $ty $tx $tx]

set y [expr {max($yb, $dn_y2) + 6.0}]
foreach items [concat $fol_rows $src_rows [list $ota_items $bias_items $logic_items]] {
    lassign [row $items $x0 $y] xr yr
    set y [expr {[channel [expr {$yr + 1.0}]] + 1.5}]
}


# --------------------------------------------------------------------------
# Spine: a metal3 lane for each net on more than one channel, and the pins
# --------------------------------------------------------------------------
set shared {}
foreach t $tracks { dict lappend shared [lindex $t 0] [lindex $t 1] }
set spine [lsort -unique [concat $ports [dict keys [dict filter $shared script {n ys} {expr {[llength $ys] > 1}}]]]]
set k 0
foreach net $spine {
    set sx [expr {$x0 - 5.0 - $k * $spine_pitch}]
    set ys {}
    foreach t $tracks {
        lassign $t n ty tx1 tx2
        if {$n ne $net} { continue }
        paint_box metal2 [expr {$sx-0.22}] [expr {$ty-0.15}] [expr {$tx1+0.22}] [expr {$ty+0.15}]
        via2_at $sx $ty
        lappend ys $ty
    }
    set sy1 [expr {[tcl::mathfunc::min {*}$ys] - 0.2}]
    set sy2 [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
    paint_box metal3 [expr {$sx-0.2}] $sy1 [expr {$sx+0.2}] $sy2
    paint_box metal3 [expr {$sx-0.2}] [expr {$sy2-1.0}] [expr {$sx+0.2}] $sy2
    box values [i [expr {$sx-0.2}]] [i [expr {$sy2-1.0}]] [i [expr {$sx+0.2}]] [i $sy2]
    label $net c metal3
    if {$net in $ports} { port make }
    incr k
}
foreach t $tracks {
    lassign $t n ty tx1 tx2
    paint_box metal2 [expr {$tx1-0.22}] [expr {$ty-0.15}] [expr {$tx2+0.22}] [expr {$ty+0.15}]
    if {$n ni $spine} {
        box values [i $tx1] [i [expr {$ty-0.15}]] [i $tx1] [i [expr {$ty+0.15}]]
        label $n c metal2
    }
}

select top cell
save cgen
gds write cgen.gds
puts "cgen: [llength $spine] shared nets, [llength $tracks] tracks"
quit -noprompt
