# tia_core layout from the kit's device generators, hand-placed, straight metal
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/tia_core.tcl
# Each MOS gets one dummy finger at each end of its row, gate tied to the bulk ring.

# MOS: type, fingers, unit finger W (um), L (um)
array set size {
    XMPHG {pmos  9 4 0.13}
    XMPH  {pmos 20 4 0.13}
    XMP1  {pmos 17 4 0.13}
    XMN1  {nmos 11 4 0.3}
    XMF   {nmos  6 4 0.3}
    XMPG  {pmos  9 4 0.13}
    XMPL  {pmos  5 4 0.13}
    XMNL  {nmos  4 4 0.3}
    XMNG  {nmos  3 4 0.13}
    XMPHGR {pmos 9 4 0.13}
    XMPHR {pmos 20 4 0.13}
    XMP1R {pmos 17 4 0.13}
    XMN1R {nmos 11 4 0.3}
    XMFR  {nmos  6 4 0.3}
    XMPGR {pmos  9 4 0.13}
    XMPLR {pmos  5 4 0.13}
    XMNLR {nmos  4 4 0.3}
    XMNGR {nmos  3 4 0.13}
    XMSN  {nmos  2 4 0.13}
    XMSP  {pmos  4 4 0.13}
    XMDN  {nmos  1 4 0.13}
    XMDP  {pmos  2 4 0.13}
    XMPI  {pmos  2 4 0.13}
    XMNI  {nmos  1 4 0.13}
    XMPW  {pmos  3 4 0.13}
    XMPE  {pmos  3 4 0.13}
    XMNW  {nmos  1 4 0.13}
    XMNE  {nmos  1 4 0.13}
}

# Main and replica devices that share source and gate are drawn as one row of
# fingers. Even finger counts go ABBA by drain column with sources at the ends,
# odd ones alternate with a single-finger drain at each end.
array set pairs {
    XMPH_XMPHR   {XMPH XMPHR}
    XMPHG_XMPHGR {XMPHG XMPHGR}
    XMNG_XMNGR   {XMNG XMNGR}
}

# resistors (rppd, W, L) and MIM capacitors (W, L), in um
array set resistor {
    XRF  {1 7.5}
    XRFR {1 7.5}
}
array set capacitor {
    XCPDR {18.2 18.2}
    XCH   {6 6}
}

# MOS nets: drain gate source bulk
array set nets {
    XMPHG {vdm_g pd vgd vgd}
    XMPH  {vdm pd vtia vtia}
    XMP1  {tia_out iin vdm vdm}
    XMN1  {tia_out iin vss vss}
    XMF   {tia_out hold iin vss}
    XMPG  {vgm hold_b vdm_g vdm_g}
    XMPL  {tia_out tia_out vgm vdm_g}
    XMNL  {tia_out tia_out sgm vss}
    XMNG  {sgm hold vss vss}
    XMPHGR {vdr_g pd vgd vgd}
    XMPHR {vdr pd vtia vtia}
    XMP1R {tia_ref inr vdr vdr}
    XMN1R {tia_ref inr vss vss}
    XMFR  {tia_ref hold inr vss}
    XMPGR {vgr hold_b vdr_g vdr_g}
    XMPLR {tia_ref tia_ref vgr vdr_g}
    XMNLR {tia_ref tia_ref sgr vss}
    XMNGR {sgr hold vss vss}
    XMSN  {prep pulse hold vss}
    XMSP  {prep pulse_b hold vdd}
    XMDN  {hold pulse_b hold vss}
    XMDP  {hold pulse hold vdd}
    XMPI  {hold_b hold vdd vdd}
    XMNI  {hold_b hold vss vss}
    XMPW  {hold hold_b pw vdd}
    XMPE  {pw pulse vlatch vdd}
    XMNW  {hold hold_b nw vss}
    XMNE  {nw pulse_b vss vss}
}

# a pair row: both drains, then the shared gate, source and bulk
foreach {row members} [array get pairs] {
    lassign $members main replica
    lassign $size($main) type nf w l
    set size($row) [list $type [expr {2 * $nf}] $w $l]
    set nets($row) [list [list [lindex $nets($main) 0] [lindex $nets($replica) 0]] {*}[lrange $nets($main) 1 end]]
    unset size($main) size($replica) nets($main) nets($replica)
}
# resistor: first end, second end (no ring, its body sits on the substrate);
# capacitor: top plate, bottom plate
array set nets {
    XRF   {tia_out iin}
    XRFR  {tia_ref inr}
    XCPDR {inr vss}
    XCH   {hold vss}
}

# floorplan, left to right: pmos row over nmos row (rows aligned right if so
# marked), or a capacitor over both
set sections {
    {{XMPHG_XMPHGR XMPH_XMPHR} {XMNG_XMNGR}}
    {{XMPG XMPL XMP1} {XMNL XMF XMN1} right}
    {{XRF XRFR} {}}
    {{XMP1R XMPLR XMPGR} {XMN1R XMFR XMNLR}}
    {XCPDR}
    {{XMSP XMDP} {XMSN XMDN}}
    {XCH}
    {{XMPI XMPW XMPE} {XMNI XMNW XMNE}}
}
set ports {iin tia_out tia_ref prep pulse pulse_b pd vtia vlatch vgd vdd vss}
# vdd runs above vtia, as both feed the pair rows on the left
set rails {vtia top vdd top2 vss bottom}
# The outputs take the top track and the inputs the bottom one, so that the
# input wires from the NMOS row and the output wires from the PMOS row stay
# short and the two seldom run side by side.
set pinned {tia_out top tia_ref top iin bottom inr bottom}
# iin runs on to the left towards its pad, so that it carries as much wiring
# as inr with XCPDR: at track width past the NMOS wires of the main section,
# then wider
set leads {iin {10.0 40.0 1.2}}
# XCPDR sits level with the inr track, so that its pad needs no wire of its own
set cap_pads {XCPDR inr}
# nets carrying the supply current get a wire for every third column, the rest one wire
set supplies {vtia vdd vss vgd vdm vdr vdm_g vdr_g}

# wiring sizes (um)
set gap 1.2
set wire 0.36
set track_width 0.5
set track_pitch 1.1
# extra room beside the input and output tracks
set pinned_space 0.6
set rail_width 3.0
set m4_space 0.25
# diffusion contact coverage of interleaved devices (%)
# A quarter of the finger width is the least that leaves room for the vias, and
# it keeps the wiring between the input gates and the output drains low.
set contact_cover 25

set cell [expr {[info exists cell_name] ? $cell_name : "tia_core"}]
set gds_out [expr {[info exists gds_path] ? $gds_path : "build/gds/$cell.gds"}]

proc rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

# device cells and their geometry in cell coordinates

# A missing label leaves the box where it was, so it starts far away.
proc label_point {cellname text} {
    box values 9999 9999 9999 9999
    findlabel $text
    lassign [box values] x y
    if {$x == 9999} {
        error "$cellname has no label $text"
    }
    return [list $x $y]
}

# After gencell_makecell the box belongs to another cell, so it is reset first.
proc load_cell {cellname} {
    load $cellname
    select top cell
    box values 0 0 0 0
    select top cell
    return [box values]
}

proc cell_geometry {cellname fingers} {
    load_cell $cellname
    lassign [label_point $cellname [expr {$fingers == 1 ? "D" : "D0"}]] c0x yc
    lassign [label_point $cellname G] gx yg
    return [list $c0x $yc $yg]
}

# The dummies are cells of their own, so that their diffusion is apart from the
# device's and LVS drops them as shorted. One ring is drawn round all three.
proc make_mos {name} {
    global size geom
    lassign $size($name) type nf w l
    if {$type eq "nmos"} {
        set gate_side {topc 1 botc 0}
    } else {
        set gate_side {topc 0 botc 1}
    }
    # interleaved columns get their via1 only under their own band, to keep
    # drain and source metal2 apart, and contacts over part of the width, which
    # cuts the metal1 beside the gates; pair rows keep full contacts, as their
    # two drain bands need the height
    set vias [expr {$nf == 1 ? 100 : 0}]
    set cover [expr {$nf == 1 || [info exists ::pairs($name)] ? 100 : $::contact_cover}]
    set main [magic::gencell_makecell sg13g2::sg13_lv_$type w $w l $l nf $nf \
        guard 0 conn_gates 1 viagate 100 viasrc $vias viadrn $vias diffcov $cover {*}$gate_side]
    set dummy [magic::gencell_makecell sg13g2::sg13_lv_$type w $w l $l nf 1 \
        guard 0 viagate 0 viasrc 0 viadrn 0 {*}$gate_side]
    lassign [cell_geometry $main $nf] c0x yc yg
    lassign [cell_geometry $dummy 1] d0x dyc dyg
    set pitch [expr {$l + 0.38}]
    set gap 0.51
    set left [expr {$c0x - $gap - $pitch - $d0x}]
    set right [expr {$c0x + $nf * $pitch + $gap - $d0x}]

    set dx1 [expr {$left + $d0x - 0.15}]
    set dx2 [expr {$right + $d0x + $pitch + 0.15}]
    set rx1 [expr {$dx1 - 0.4}]
    set rx2 [expr {$dx2 + 0.4}]
    if {$type eq "nmos"} {
        set ry1 [expr {$yc - $w / 2.0 - 0.55}]
        set ry2 [expr {$yg + 0.4}]
    } else {
        set ry1 [expr {$yg - 0.4}]
        set ry2 [expr {$yc + $w / 2.0 + 0.6}]
    }
    set margin [expr {$type eq "pmos" ? 0.46 : 0.2}]
    set bbox [list [expr {$rx1 - $margin}] [expr {$ry1 - $margin}] [expr {$rx2 + $margin}] [expr {$ry2 + $margin}]]
    set geom($name) [dict create cell $main dummy $dummy left $left right $right \
        bbox $bbox ring [list $rx1 $ry1 $rx2 $ry2] c0x $c0x d0x $d0x yc $yc yg $yg \
        pitch $pitch nf $nf w $w type $type cover $cover]
}

proc make_res {name} {
    global resistor geom
    lassign $resistor($name) w l
    set cellname [magic::gencell_makecell sg13g2::rppd w $w l $l bar 0 guard 0]
    set bbox [load_cell $cellname]
    set r1 [label_point $cellname R1]
    set r2 [label_point $cellname R2]
    set geom($name) [dict create cell $cellname bbox $bbox r1 $r1 r2 $r2 type res]
}

proc make_cap {name} {
    global capacitor geom
    lassign $capacitor($name) w l
    set cellname [magic::gencell_makecell sg13g2::cap_cmim w $w l $l]
    set bbox [load_cell $cellname]
    # room on the left for the top plate's via down to metal5
    set bbox [lreplace $bbox 0 0 [expr {[lindex $bbox 0] - 4.0}]]
    set geom($name) [dict create cell $cellname bbox $bbox w $w l $l type cap]
}

foreach name [array names size] { make_mos $name }
foreach name [array names resistor] { make_res $name }
foreach name [array names capacitor] { make_cap $name }

# placement

proc height {name} {
    global geom
    set b [dict get $geom($name) bbox]
    return [expr {[lindex $b 3] - [lindex $b 1]}]
}
proc width {name} {
    global geom
    set b [dict get $geom($name) bbox]
    return [expr {[lindex $b 2] - [lindex $b 0]}]
}

# row heights
set ptall 0
set ntall 0
set captall 0
foreach section $sections {
    if {[llength $section] == 1} {
        set captall [expr {max($captall, [height [lindex $section 0]])}]
        continue
    }
    foreach name [lindex $section 0] { set ptall [expr {max($ptall, [height $name])}] }
    foreach name [lindex $section 1] { set ntall [expr {max($ntall, [height $name])}] }
}

# tracks need the channel height, which needs the track count: place x first
set x $gap
foreach section $sections {
    if {[llength $section] == 1} {
        set name [lindex $section 0]
        dict set place($name) x0 $x
        set x [expr {$x + [width $name] + $gap}]
        continue
    }
    set widths {}
    foreach row [lrange $section 0 1] {
        set rowwidth 0
        foreach name $row {
            set rowwidth [expr {$rowwidth + [width $name] + $gap}]
        }
        lappend widths $rowwidth
    }
    set span [tcl::mathfunc::max {*}$widths]
    foreach row [lrange $section 0 1] rowwidth $widths {
        set xr [expr {[lindex $section 2] eq "right" ? $x + $span - $rowwidth : $x}]
        foreach name $row {
            dict set place($name) x0 $xr
            set xr [expr {$xr + [width $name] + $gap}]
        }
    }
    set x [expr {$x + $span}]
}

# a MOS with its dummies and ring
proc place_mos {name x0 y0} {
    global geom
    set g $geom($name)
    dict with g {}
    set ox [expr {$x0 - [lindex $bbox 0]}]
    box values $ox $y0 $ox $y0
    getcell $cell child 0 0 parent $ox $y0
    identify $name
    foreach side {left right} {
        set dx [expr {$ox + [set $side]}]
        box values $dx $y0 $dx $y0
        getcell $dummy child 0 0 parent $dx $y0
        identify ${name}_dummy_$side
    }

    lassign $ring rx1 ry1 rx2 ry2
    if {$type eq "nmos"} {
        set params [dict merge $sg13g2::ruleset {plus_diff_type psd plus_contact_type psc sub_type psub}]
    } else {
        set params [dict merge $sg13g2::ruleset {plus_diff_type nsd plus_contact_type nsc sub_type nwell}]
        rect nwell [expr {$ox + $rx1 - 0.46}] [expr {$y0 + $ry1 - 0.46}] [expr {$ox + $rx2 + 0.46}] [expr {$y0 + $ry2 + 0.46}]
    }
    box values [expr {$ox + ($rx1 + $rx2) / 2.0}] [expr {$y0 + ($ry1 + $ry2) / 2.0}] \
        [expr {$ox + ($rx1 + $rx2) / 2.0}] [expr {$y0 + ($ry1 + $ry2) / 2.0}]
    sg13g2::guard_ring [expr {$rx2 - $rx1}] [expr {$ry2 - $ry1}] $params

    # dummy gate and both columns to the ring
    if {$type eq "nmos"} {
        set ring_gate [expr {$y0 + $ry2}]
        set ring_far [expr {$y0 + $ry1}]
    } else {
        set ring_gate [expr {$y0 + $ry1}]
        set ring_far [expr {$y0 + $ry2}]
    }
    set gy [expr {$y0 + $yg}]
    foreach side {left right} {
        set col [expr {$ox + [set $side] + $d0x}]
        set gx [expr {$col + $pitch / 2.0}]
        rect m1 [expr {$gx - 0.08}] [expr {min($gy, $ring_gate)}] [expr {$gx + 0.08}] [expr {max($gy, $ring_gate)}]
        foreach cx [list $col [expr {$col + $pitch}]] {
            set cy [expr {$y0 + $yc}]
            rect m1 [expr {$cx - 0.1}] [expr {min($cy, $ring_far)}] [expr {$cx + 0.1}] [expr {max($cy, $ring_far)}]
        }
    }
}

# Terminals are {net x1 y1 x2 y2 wires layer preferred-position}: the rectangle
# on metal3 (or the ring's metal1, or metal4) where the wires to the net start.
proc mos_terminals {name x0 y0} {
    global geom nets
    set g $geom($name)
    dict with g {}
    lassign $nets($name) drain gate source bulk
    set ox [expr {$x0 - [lindex $bbox 0]}]
    set oy $y0
    set terms {}

    # columns: source on even ones, so even finger counts end in source;
    # the source band lies next to the gates, so that the gate bar faces no drain
    set ybot [expr {$oy + $yc - $w / 2.0 + 0.23}]
    set ytop [expr {$oy + $yc + $w / 2.0 - 0.23}]
    set ymid [expr {$oy + $yc}]
    set near [expr {$type eq "nmos" ? [list [expr {$ymid + 0.15}] $ytop] : [list $ybot [expr {$ymid - 0.15}]]}]
    set far [expr {$type eq "nmos" ? [list $ybot [expr {$ymid - 0.15}]] : [list [expr {$ymid + 0.15}] $ytop]}]
    if {$nf == 1} {
        set near [list $ybot $ytop]
        set far $near
    }
    set column_net {}
    if {[llength $drain] == 1} {
        for {set k 0} {$k <= $nf} {incr k} {
            lappend column_net [expr {$k % 2 ? $drain : $source}]
        }
        set bands [list $source $near $drain $far]
    } else {
        # pair row: the main drain band nearer the middle, the replica's outside it
        lassign $drain drain_a drain_b
        lassign $far f1 f2
        set fm [expr {($f1 + $f2) / 2.0}]
        if {$type eq "nmos"} {
            set band_a [list [expr {$fm + 0.15}] $f2]
            set band_b [list $f1 [expr {$fm - 0.15}]]
        } else {
            set band_a [list $f1 [expr {$fm - 0.15}]]
            set band_b [list [expr {$fm + 0.15}] $f2]
        }
        set bands [list $source $near $drain_a $band_a $drain_b $band_b]
        set half [expr {$nf / 2}]
        for {set k 0} {$k <= $nf} {incr k} {
            if {$half % 2 == 0} {
                set j [expr {($k - 1) / 2}]
                set owner [expr {$j % 4 == 0 || $j % 4 == 3 ? $drain_a : $drain_b}]
                lappend column_net [expr {$k % 2 ? $owner : $source}]
            } else {
                set owner [expr {($k / 2) % 2 ? $drain_b : $drain_a}]
                lappend column_net [expr {$k % 2 ? $source : $owner}]
            }
        }
    }
    foreach {net band} $bands {
        set role [expr {$net eq $source ? "s" : "d"}]
        set xs {}
        for {set k 0} {$k <= $nf} {incr k} {
            if {[lindex $column_net $k] ne $net} continue
            set cx [expr {$ox + $c0x + $k * $pitch}]
            lappend xs $cx
            set reach [expr {$cover / 100.0 * ($w / 2.0 - 0.07) - 0.05}]
            set v1 [expr {max([lindex $band 0] + 0.06, $ymid - $reach)}]
            set v2 [expr {min([lindex $band 1] - 0.06, $ymid + $reach)}]
            if {$nf > 1} {
                # short pieces are widened, then lengthened towards the middle
                # (away from the gate strip), to the metal2 minimum area
                set m2half [expr {min(0.14, max(0.1, 0.076 / ($v2 - $v1 + 0.12)))}]
                set m2grow [expr {max(0.0, 0.15 / (2 * $m2half) - ($v2 - $v1 + 0.12))}]
                set up [expr {$v1 + $v2 < 2 * $ymid ? $m2grow : 0.0}]
                set down [expr {$m2grow - $up}]
                rect m2 [expr {$cx - $m2half}] [expr {$v1 - 0.06 - $down}] [expr {$cx + $m2half}] [expr {$v2 + 0.06 + $up}]
                rect via1 [expr {$cx - 0.1}] $v1 [expr {$cx + 0.1}] $v2
            }
            rect via2 [expr {$cx - 0.1}] $v1 [expr {$cx + 0.1}] $v2
        }
        # a band spans its own columns, or the device's width when that is too short for two wires
        if {$nf == 1} {
            set x1 [expr {[lindex $xs 0] - ($role eq "s" ? 0.3 : 0.1)}]
            set x2 [expr {[lindex $xs end] + ($role eq "s" ? 0.1 : 0.3)}]
        } elseif {$nf == 2} {
            set x1 [expr {$ox + $c0x - 0.5}]
            set x2 [expr {$ox + $c0x + $nf * $pitch + 0.5}]
        } else {
            set x1 [expr {[lindex $xs 0] - 0.1}]
            set x2 [expr {[lindex $xs end] + 0.1}]
        }
        rect m3 $x1 [lindex $band 0] $x2 [lindex $band 1]
        set count [expr {$net in $::supplies ? max(1, [llength $xs] / 3) : 1}]
        lappend terms [list $net $x1 [lindex $band 0] $x2 [lindex $band 1] $count m3 \
            [expr {$role eq "s" ? 0.2 : 0.8}]]
    }

    # gates on one metal3 bar
    set gy [expr {$oy + $yg}]
    rect m2 [expr {$ox + $c0x + 0.5 * $pitch - 0.3}] [expr {$gy - 0.145}] [expr {$ox + $c0x + ($nf - 0.5) * $pitch + 0.3}] [expr {$gy + 0.145}]
    for {set f 0} {$f < $nf} {incr f} {
        set gx [expr {$ox + $c0x + ($f + 0.5) * $pitch}]
        rect via2 [expr {$gx - 0.1}] [expr {$gy - 0.1}] [expr {$gx + 0.1}] [expr {$gy + 0.1}]
    }
    set x1 [expr {$ox + $c0x - 1.2}]
    set x2 [expr {$ox + $c0x + $nf * $pitch + 1.2}]
    rect m3 $x1 [expr {$gy - 0.1}] $x2 [expr {$gy + 0.1}]
    lappend terms [list $gate $x1 [expr {$gy - 0.1}] $x2 [expr {$gy + 0.1}] 1]

    # bulk ring: metal1 to metal3 pads on the side away from the gates, placed with the wires
    lassign $ring rx1 ry1 rx2 ry2
    set ry_pad [expr {$oy + ($type eq "nmos" ? $ry1 : $ry2)}]
    set x1 [expr {$ox + $c0x}]
    set x2 [expr {$ox + $c0x + $nf * $pitch}]
    set count [expr {max(1, int(($x2 - $x1) / 6.0))}]
    lappend terms [list $bulk $x1 [expr {$ry_pad - 0.25}] $x2 [expr {$ry_pad + 0.25}] $count ring]
    return $terms
}

proc res_terminals {name x0 y0} {
    global geom nets
    set g $geom($name)
    dict with g {}
    lassign $nets($name) first second
    set ox [expr {$x0 - [lindex $bbox 0]}]
    set terms {}
    # the far end's wire runs down beside the body
    foreach net [list $first $second] point [list $r1 $r2] reach {1.4 0.4} {
        set px [expr {$ox + [lindex $point 0]}]
        set py [expr {$y0 + [lindex $point 1]}]
        rect via2 [expr {$px - 0.4}] [expr {$py - 0.1}] [expr {$px + 0.4}] [expr {$py + 0.1}]
        rect m3 [expr {$px - 0.4}] [expr {$py - 0.15}] [expr {$px + $reach}] [expr {$py + 0.15}]
        lappend terms [list $net [expr {$px - 0.4}] [expr {$py - 0.15}] [expr {$px + $reach}] [expr {$py + 0.15}] 1]
    }
    return $terms
}

# capacitor: top plate through metal6 and via5 to a metal5 pad on the left,
# bottom plate straight down on metal4
proc cap_terminals {name x0 y0} {
    global geom nets m4segs
    set g $geom($name)
    dict with g {}
    lassign $nets($name) top bottom
    set cx [expr {$x0 - [lindex $bbox 0]}]
    set plate [expr {$w / 2.0 + 0.6}]
    set padx [expr {$cx - $plate - 2.2}]
    rect m6 [expr {$padx - 1.0}] [expr {$y0 - 1.0}] $cx [expr {$y0 + 1.0}]
    rect m5 [expr {$padx - 0.6}] [expr {$y0 - 0.6}] [expr {$padx + 0.6}] [expr {$y0 + 0.6}]
    rect via5 [expr {$padx - 0.4}] [expr {$y0 - 0.4}] [expr {$padx + 0.4}] [expr {$y0 + 0.4}]
    rect via4 [expr {$padx - 0.3}] [expr {$y0 - 0.3}] [expr {$padx + 0.3}] [expr {$y0 + 0.3}]
    set terms [list [list $top [expr {$padx - 0.3}] [expr {$y0 - 0.3}] [expr {$padx + 0.3}] [expr {$y0 + 0.3}] 1 m4]]
    set by [expr {$y0 - $l / 2.0}]
    foreach bx [list [expr {$cx - $w / 4.0}] [expr {$cx + $w / 4.0}]] {
        rect via4 [expr {$bx - 0.3}] [expr {$by - 0.3}] [expr {$bx + 0.3}] [expr {$by + 0.3}]
        lappend terms [list $bottom [expr {$bx - 0.3}] [expr {$by - 0.3}] [expr {$bx + 0.3}] [expr {$by + 0.3}] 1 m4]
    }
    return $terms
}

# metal4 verticals, each at an x where no other one runs

set m4segs {}
proc m4_free {net x1 y1 x2 y2} {
    global m4segs m4_space
    foreach seg $m4segs {
        lassign $seg a1 b1 a2 b2 other
        # pieces of one net may overlap, which merges them
        if {$other eq $net && $x1 <= $a2 && $x2 >= $a1 && $y1 <= $b2 && $y2 >= $b1} continue
        if {$x1 < $a2 + $m4_space && $x2 > $a1 - $m4_space && $y1 < $b2 + $m4_space && $y2 > $b1 - $m4_space} {
            return 0
        }
    }
    return 1
}

proc vertical {term target_y} {
    global m4segs wire
    lassign $term net x1 y1 x2 y2 count layer prefer
    if {$prefer eq ""} { set prefer 0.5 }
    set ym [expr {($y1 + $y2) / 2.0}]
    if {$target_y < $ym} {
        set lo [expr {$target_y - 0.25}]
        set hi [expr {$ym + 0.15}]
    } else {
        set lo [expr {$ym - 0.15}]
        set hi [expr {$target_y + 0.25}]
    }
    set half [expr {$wire / 2.0}]
    set span [expr {$x2 - $x1}]
    for {set i 0} {$i < $count} {incr i} {
        if {$count == 1} {
            set want [expr {$x1 + $prefer * $span}]
        } else {
            set want [expr {$x1 + ($i + 0.5) * $span / $count}]
        }
        # a wire of the same net in reach is shared first
        set candidates {}
        foreach seg $m4segs {
            lassign $seg a1 b1 a2 b2 other
            set mid [expr {($a1 + $a2) / 2.0}]
            if {$other eq $net && $mid - $half >= $x1 - 1e-6 && $mid + $half <= $x2 + 1e-6} {
                lappend candidates $mid
            }
        }
        for {set step 0} {$step < 400} {incr step} {
            lappend candidates [expr {$want + (($step + 1) / 2) * 0.05 * ($step % 2 ? 1 : -1)}]
        }
        set found ""
        foreach vx $candidates {
            if {$vx - $half < $x1 + 0.0 - 1e-6 && $span >= $wire} continue
            if {$vx + $half > $x2 + 1e-6 && $span >= $wire} continue
            if {[m4_free $net [expr {$vx - $half}] $lo [expr {$vx + $half}] $hi]} {
                set found $vx
                break
            }
        }
        if {$found eq ""} {
            foreach seg $m4segs {
                lassign $seg a1 b1 a2 b2 other
                if {$a1 < $x2 + 0.5 && $a2 > $x1 - 0.5 && $b1 < $hi + 0.3 && $b2 > $lo - 0.3} { puts "blocked by $seg" }
            }
            error "no room for a metal4 wire of $net at x $want from $lo to $hi: $x1 $x2"
        }
        set vx [expr {round($found * 200) / 200.0}]
        lappend m4segs [list [expr {$vx - $half}] $lo [expr {$vx + $half}] $hi $net]
        rect m4 [expr {$vx - $half}] $lo [expr {$vx + $half}] $hi
        if {$layer eq "ring"} {
            rect m1 [expr {$vx - 0.25}] $y1 [expr {$vx + 0.25}] $y2
            rect m2 [expr {$vx - 0.25}] $y1 [expr {$vx + 0.25}] $y2
            rect via1 [expr {$vx - 0.15}] [expr {$ym - 0.15}] [expr {$vx + 0.15}] [expr {$ym + 0.15}]
            rect via2 [expr {$vx - 0.15}] [expr {$ym - 0.15}] [expr {$vx + 0.15}] [expr {$ym + 0.15}]
            rect m3 [expr {$vx - 0.25}] $y1 [expr {$vx + 0.25}] $y2
        }
        if {$layer ne "m4"} {
            rect via3 [expr {$vx - $half}] [expr {$ym - 0.1}] [expr {$vx + $half}] [expr {$ym + 0.1}]
        }
        rect via3 [expr {$vx - $half}] [expr {$target_y - 0.15}] [expr {$vx + $half}] [expr {$target_y + 0.15}]
        lappend ::taps($net) $vx
    }
}

# pass 1 at y = 0 finds terminal x ranges, pass 2 draws at the final rows
proc place_all {ptop nbottom capmid draw} {
    global sections geom place cell
    set terms {}
    foreach section $sections {
        if {[llength $section] == 1} {
            set name [lindex $section 0]
            set b [dict get $geom($name) bbox]
            set x0 [dict get $place($name) x0]
            set y0 $capmid
            if {$draw && [dict exists $::cap_pads $name]} {
                set y0 $::track_y([dict get $::cap_pads $name])
            }
            if {$draw} {
                box values [expr {$x0 - [lindex $b 0]}] $y0 [expr {$x0 - [lindex $b 0]}] $y0
                getcell [dict get $geom($name) cell] child 0 0 parent [expr {$x0 - [lindex $b 0]}] $y0
                identify $name
            }
            lappend terms {*}[cap_terminals $name $x0 $y0]
            continue
        }
        foreach row [lrange $section 0 1] top [list 1 0] {
            foreach name $row {
                set b [dict get $geom($name) bbox]
                set x0 [dict get $place($name) x0]
                if {$top} {
                    set y0 [expr {$ptop - [lindex $b 3]}]
                } else {
                    set y0 [expr {$nbottom - [lindex $b 1]}]
                }
                set kind [dict get $geom($name) type]
                if {$draw && $kind eq "res"} {
                    set cx [expr {$x0 - [lindex $b 0]}]
                    box values $cx $y0 $cx $y0
                    getcell [dict get $geom($name) cell] child 0 0 parent $cx $y0
                    identify $name
                } elseif {$draw} {
                    place_mos $name $x0 $y0
                }
                if {$draw} {
                    puts [format "device %-6s x %.1f to %.1f um" $name $x0 [expr {$x0 + [width $name]}]]
                }
                if {$kind eq "res"} {
                    lappend terms {*}[res_terminals $name $x0 $y0]
                } else {
                    lappend terms {*}[mos_terminals $name $x0 $y0]
                }
            }
        }
    }
    return $terms
}

# scratch pass for terminal spans
cellname create scratch_pass
load scratch_pass
set probe [place_all 0 -100 -50 0]
foreach term $probe {
    lassign $term net x1 y1 x2 y2
    if {![info exists spanx($net)]} {
        set spanx($net) [list $x1 $x2]
    } else {
        lassign $spanx($net) a b
        set spanx($net) [list [expr {min($a, $x1)}] [expr {max($b, $x2)}]]
    }
}

# track levels, first fit from the left
set railnets [dict keys $rails]
set signal {}
foreach net [array names spanx] {
    if {$net ni $railnets} { lappend signal $net }
}
set signal [lsort -command {apply {{a b} {
    expr {[lindex $::spanx($a) 0] < [lindex $::spanx($b) 0] ? -1 : 1}
}}} $signal]
set levels {{}}
foreach net $signal {
    if {[dict exists $pinned $net]} continue
    lassign $spanx($net) a b
    set level 1
    while {1} {
        set ok 1
        foreach other [lindex $levels $level] {
            lassign $spanx($other) c d
            if {$a < $d + 1.0 && $b > $c - 1.0} { set ok 0; break }
        }
        if {$ok} break
        incr level
    }
    while {[llength $levels] <= $level} { lappend levels {} }
    lset levels $level [concat [lindex $levels $level] [list $net]]
    set level_of($net) $level
}
set bottom_level [llength $levels]
lappend levels {}
foreach {net side} $pinned {
    set level [expr {$side eq "top" ? 0 : $bottom_level}]
    lset levels $level [concat [lindex $levels $level] [list $net]]
    set level_of($net) $level
}
set nlevels [llength $levels]

# rows
set ptop 0.0
set channel_top [expr {$ptop - $ptall - $gap}]
set channel_bottom [expr {$channel_top - $nlevels * $track_pitch - 2 * $pinned_space}]
set nbottom [expr {$channel_bottom - $gap - $ntall}]
set capmid [expr {($channel_top + $channel_bottom) / 2.0}]
foreach net $signal {
    set level $level_of($net)
    set extra [expr {($level > 0) + ($level == $bottom_level)}]
    set track_y($net) [expr {$channel_top - ($level + 0.5) * $track_pitch - $extra * $pinned_space}]
}
set caplow $capmid
foreach {name net} $cap_pads {
    set caplow [expr {min($caplow, $track_y($net))}]
}
set top_rail [expr {max($ptop, $capmid + $captall / 2.0) + $gap + $rail_width / 2.0}]
set bottom_rail [expr {min($nbottom, $caplow - $captall / 2.0) - $gap - $rail_width / 2.0}]

cellname delete scratch_pass
cellname create $cell
load $cell
set terms [place_all $ptop $nbottom $capmid 1]

foreach {net side} $rails {
    set track_y($net) [dict get [list top $top_rail top2 [expr {$top_rail + $rail_width + $gap}] bottom $bottom_rail] $side]
}

# wires, narrow terminals first as they have the fewest places
foreach term [lsort -command {apply {{a b} {
    expr {([lindex $a 3] - [lindex $a 1]) < ([lindex $b 3] - [lindex $b 1]) ? -1 : 1}
}}} $terms] {
    vertical $term $track_y([lindex $term 0])
}

# tracks and rails over the x range their wires reach
foreach net [array names taps] {
    set xs [lsort -real $taps($net)]
    if {$net in $railnets} {
        set half [expr {$rail_width / 2.0}]
        set x1 [expr {[lindex $xs 0] - 1.0}]
        set x2 [expr {[lindex $xs end] + 1.0}]
    } else {
        set half [expr {$track_width / 2.0}]
        set x1 [expr {[lindex $xs 0] - 0.3}]
        set x2 [expr {[lindex $xs end] + 0.3}]
    }
    if {[dict exists $leads $net]} {
        lassign [dict get $leads $net] narrow wide width
        set x0 [expr {$x1 - $narrow}]
        rect m3 [expr {$x0 - $wide}] [expr {$track_y($net) - $width / 2.0}] $x0 [expr {$track_y($net) + $width / 2.0}]
        set x1 [expr {$x0 - $wide}]
    }
    rect m3 $x1 [expr {$track_y($net) - $half}] $x2 [expr {$track_y($net) + $half}]
    set track_x($net) $x1
}

# flat copy, so that implants merge across the device cells
flatten -dotoplabels ${cell}_flat
load ${cell}_flat
cellname delete $cell
cellname rename ${cell}_flat $cell

# ports
set index 0
foreach net $ports {
    incr index
    if {![info exists track_x($net)]} continue
    # at the track's end, clear of the first via, so that the text stays on metal3
    set lx [expr {$track_x($net) + 0.02}]
    box values $lx [expr {$track_y($net) - 0.1}] [expr {$lx + 0.08}] [expr {$track_y($net) + 0.1}]
    label $net c m3
    port make $index
}

select top cell
puts "tia_core: [box values] with $nlevels track levels"
foreach net $signal {
    lassign $spanx($net) a b
    puts [format "track %-8s level %d from %.1f to %.1f um" $net $level_of($net) $a $b]
}
file mkdir [file dirname $gds_out]
gds write $gds_out
quit -noprompt
