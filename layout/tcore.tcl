# drawn core tcore: discriminator, threshold dac and r_th
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/tcore.tcl

# sizes, equal to xschem/disc.sch and xschem/tdac*.sch
set unit_w 0.5
set unit_l 15
set switch_w 1
set switch_l 0.5
set bit_units {1 2 4 8 16}
set pedestal_units 4
set reference_units 11
set dummy_columns 1
set inverter_pw 0.84
set inverter_nw 0.42
set rth_w 0.35
set rth_l 23.5
set pair_w 160
set pair_l 1
set pair_fingers 16
set load_w 16
set load_l 4
set load_fingers 4
set second_w 8
set second_l 2
set hysteresis_w 0.6
set hysteresis_l 4
set buffer_pair_w 16
set buffer_pair_l 16
set buffer_mirror_w 4
set buffer_mirror_l 8
set buffer_out_w 178
set buffer_out_l 5
set miller_side 32

# layout choices (lvs merges fingers): the buffer's pair fingers a side, its output fingers, and the
# parts of the discriminator pair and load, each with a tap beside it to keep diffusion near a tap
set buffer_pair_fingers 2
set buffer_out_fingers 10
set pair_parts 2
set load_parts 2

# pitches
set column 2.6
set track 0.56

drc off
snap internal
load tcore -force
box values 0 0 0 0

# device cells from the kit's generators, made with internal units; the generators do not centre every
# device, so the gate area, the resistor bodies or the bottom plate give the centre
proc device {name args} {
    units internal
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__$name {*}$args]
    load $cell
    units microns
    select top cell
    lassign [box values] x1 y1 x2 y2
    # getcell aligns a fixed bounding box where the generator leaves one
    foreach pair [property] {
        if {[lindex $pair 0] eq "FIXED_BBOX"} { lassign [lrange $pair 1 end] x1 y1 x2 y2 }
    }
    select area pfet,pfetlvt,nfet,nfetlvt,ppolyres,m3
    lassign [select bbox] g1 h1 g2 h2
    set cx [expr {($g1 + $g2) / 2.0}]
    set cy [expr {($h1 + $h2) / 2.0}]
    set ::extent($cell) [list [expr {$x1 - $cx}] [expr {$y1 - $cy}] [expr {$x2 - $cx}] [expr {$y2 - $cy}]]
    select clear
    load tcore
    return $cell
}

# a frame maps local coordinates: x' = fx + s x, y' = fy + s y (s = -1 turns by 180 degrees)
set frame {0 0 1}
proc at {x y} {
    lassign $::frame fx fy s
    list [expr {$fx + $s * $x}] [expr {$fy + $s * $y}]
}
proc um {v} { format %.3fum [expr {round($v * 200) / 200.0}] }
proc rect {layer x1 y1 x2 y2} {
    lassign [at $x1 $y1] a c
    lassign [at $x2 $y2] b d
    box values [um [expr {min($a, $b)}]] [um [expr {min($c, $d)}]] \
        [um [expr {max($a, $b)}]] [um [expr {max($c, $d)}]]
    paint $layer
}
proc cbox {x y w h} {
    lassign [at $x $y] a b
    box values [um [expr {$a - $w / 2.0}]] [um [expr {$b - $h / 2.0}]] \
        [um [expr {$a + $w / 2.0}]] [um [expr {$b + $h / 2.0}]]
}
# the kit's via procedures read the box in internal units
proc kit_via {name x y size} {
    cbox $x $y $size $size
    units internal
    sky130::${name}_draw
    units microns
}
proc via1 {x y} { kit_via via1 $x $y 0.26 }
proc via2 {x y} { kit_via via2 $x $y 0.28 }
proc via3 {x y} { kit_via via3 $x $y 0.32 }
proc mcon {x y} { kit_via mcon $x $y 0.17 }
proc place {cell orient x y} {
    if {[lindex $::frame 2] < 0} { set orient [dict get {0 180 180 0 90 270 270 90} $orient] }
    lassign [at $x $y] a b
    lassign $::extent($cell) x1 y1 x2 y2
    lassign [dict get [list 0 [list $x1 $y1] 180 [list [expr {-$x2}] [expr {-$y2}]] \
        90 [list $y1 [expr {-$x2}]] 270 [list [expr {-$y2}] $x1]] $orient] dx dy
    box values [um [expr {$a + $dx}]] [um [expr {$b + $dy}]] [um [expr {$a + $dx}]] [um [expr {$b + $dy}]]
    getcell $cell $orient
}
# wires: vertical ones default to stub width, horizontal ones to track width
proc vwire {layer x y1 y2 {w 0.26}} { rect $layer [expr {$x - $w / 2}] $y1 [expr {$x + $w / 2}] $y2 }
proc hwire {layer y x1 x2 {w 0.36}} { rect $layer $x1 [expr {$y - $w / 2}] $x2 [expr {$y + $w / 2}] }

# tap strip along x (or y with vertical 1): diffusion, contacts, li and optionally m1
proc tap {kind x1 x2 y {metal 1} {vertical 0}} {
    set diff [dict get {n nsd p psd} $kind]
    set cont [dict get {n nsc p psc} $kind]
    foreach {layer inset half} [list $diff 0 0.25 $cont 0.2 0.085 li 0.12 0.085] {
        if {$vertical} {
            rect $layer [expr {$y - $half}] [expr {$x1 + $inset}] [expr {$y + $half}] [expr {$x2 - $inset}]
        } else {
            rect $layer [expr {$x1 + $inset}] [expr {$y - $half}] [expr {$x2 - $inset}] [expr {$y + $half}]
        }
    }
    if {$metal} {
        if {$vertical} {
            rect mcon [expr {$y - 0.085}] [expr {$x1 + 0.2}] [expr {$y + 0.085}] [expr {$x2 - 0.2}]
            rect m1 [expr {$y - 0.145}] [expr {$x1 + 0.14}] [expr {$y + 0.145}] [expr {$x2 - 0.14}]
        } else {
            rect mcon [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
            rect m1 [expr {$x1 + 0.14}] [expr {$y - 0.145}] [expr {$x2 - 0.14}] [expr {$y + 0.145}]
        }
    }
}
proc ring {kind x1 y1 x2 y2} {
    tap $kind [expr {$x1 - 0.2}] [expr {$x2 + 0.2}] $y1 0
    tap $kind [expr {$x1 - 0.2}] [expr {$x2 + 0.2}] $y2 0
    tap $kind [expr {$y1 - 0.2}] [expr {$y2 + 0.2}] $x1 0 1
    tap $kind [expr {$y1 - 0.2}] [expr {$y2 + 0.2}] $x2 0 1
}

# contact and gate positions of a kit mosfet, in its own coordinates
proc contact_x {l nf k} { expr {($k - $nf / 2.0) * ($l + 0.29)} }
proc finger_x {l nf j} { expr {($j + 0.5 - $nf / 2.0) * ($l + 0.29)} }
proc gate_y {kind w} { expr {$w / 2.0 + ($kind eq "p" ? 0.32 : 0.275)} }

# bundles of horizontal m2 tracks; stubs register their x so that each track is drawn once, end to end
proc bundle {name y0 step nets} {
    set i 0
    foreach net $nets {
        set ::track_y($name,$net) [expr {$y0 + $i * $step}]
        set ::track_x($name,$net) {}
        incr i
    }
    lappend ::bundles $name
}
proc ty {name net} { return $::track_y($name,$net) }
proc reach {name net x} {
    lassign [at $x 0] gx
    lappend ::track_x($name,$net) $gx
}
# m1 stub from (x, y) to a track, with its via
proc stub {name net x y} {
    lassign $::frame fx fy s
    set yt [expr {($::track_y($name,$net) - $fy) * $s}]
    vwire m1 $x $y $yt
    via1 $x $yt
    reach $name $net $x
}
proc draw_bundles {} {
    set saved $::frame
    set ::frame {0 0 1}
    foreach name $::bundles {
        foreach key [array names ::track_x "$name,*"] {
            set xs $::track_x($key)
            if {[llength $xs] == 0} continue
            set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}]
            set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]
            hwire m2 $::track_y($key) $x1 $x2
        }
    }
    set ::frame $saved
}
set bundles {}

# dac array: two rows of unit columns turned by 180 degrees about a common centre

set unit_cell [device pfet_01v8_lvt w $unit_w l $unit_l nf 1 guard 0 topc 1 botc 0]
set switch_cell [device pfet_01v8_lvt w $switch_w l $switch_l nf 2 guard 0 topc 0 botc 1]

# code tracks between the rows, in global y, with vdd and vss for the pedestal's steering gates
set codes {c0 c1 c2 c3 c4 rnd}
set code_nets {}
foreach c $codes { lappend code_nets $c ${c}_n }
set code_nets [linsert $code_nets 0 vdd vss]
set code_top [expr {([llength $code_nets] - 1) / 2.0 * $track}]
bundle code $code_top [expr {-$track}] $code_nets

set switch_y [expr {$code_top + 0.18 + 0.2 + 0.43 + 0.6}]
set source_y [expr {$switch_y + $switch_w / 2.0 + 0.6 + $unit_l / 2.0 + 0.29}]
set unit_end [expr {$unit_l / 2.0 + 0.145}]
set bar_y [expr {$source_y + $unit_l / 2.0 + 0.29 + 0.62}]
set gate_x [expr {-[gate_y p $unit_w]}]

# column assignment: point-symmetric pairs share a local column in both rows
set pairs {}
foreach units [lrange $bit_units 1 end] bit {1 2 3 4} {
    for {set i 0} {$i < $units / 2} {incr i} { lappend pairs "unit c$bit" }
}
if {$pedestal_units % 2} { error "the pedestal needs an even number of units" }
for {set i 0} {$i < $pedestal_units / 2} {incr i} { lappend pairs pedestal }
for {set i 0} {$i < $reference_units / 2} {incr i} { lappend pairs reference }
set offsets {-1 -2}
for {set k 3} {[llength $offsets] < [llength $pairs]} {incr k} { lappend offsets $k -$k }
set half [tcl::mathfunc::max 2 {*}[lmap o $offsets {expr {abs($o)}}]]
set half [expr {$half + $dummy_columns}]
for {set o -$half} {$o <= $half} {incr o} {
    set kind(top,$o) dummy
    set kind(bottom,$o) dummy
}
foreach o $offsets what $pairs {
    set kind(top,$o) $what
    set kind(bottom,$o) $what
}
set kind(top,0) "unit c0"
set kind(bottom,0) [expr {$reference_units % 2 ? "reference" : "dummy"}]
set kind(top,1) first_half
set kind(top,2) "second_half rnd"
set kind(bottom,1) tail

proc column {o what} {
    global unit_cell switch_cell column switch_y source_y unit_end bar_y gate_x
    set x [expr {$o * $column}]
    set bottom_pad [expr {$source_y - $unit_end}]
    set top_pad [expr {$source_y + $unit_end}]
    place $unit_cell 270 $x $source_y
    lassign $what role bit

    # source to the vdd bar, gate to iref
    if {$role ne "second_half"} {
        rect m1 [expr {$x - 0.25}] [expr {$top_pad - 0.1}] [expr {$x + 0.25}] [expr {$bar_y - 0.1}]
    }
    if {$role ne "dummy"} { via1 [expr {$x + $gate_x}] $source_y }

    # diode connection of references and dummies
    if {$role in {reference dummy}} {
        rect m1 [expr {$x + $gate_x - 0.115}] [expr {$bottom_pad - 0.115}] [expr {$x + 0.25}] [expr {$bottom_pad + 0.115}]
        rect m1 [expr {$x + $gate_x - 0.115}] [expr {$bottom_pad - 0.115}] [expr {$x + $gate_x + 0.115}] [expr {$bottom_pad + 0.4}]
    }
    if {$role eq "dummy"} {
        rect m1 [expr {$x - 0.25}] [expr {$bottom_pad - 0.115}] [expr {$x + 0.9}] [expr {$bottom_pad + 0.115}]
    }

    # steering pair, or a dummy pair tied to vdd; the pedestal steers to vth for good
    place $switch_cell 0 $x $switch_y
    set pad_y [expr {$switch_y - [gate_y p $::switch_w]}]
    if {$role in {unit second_half pedestal}} {
        vwire m1 $x [expr {$switch_y + 0.4}] [expr {$bottom_pad + 0.1}] 0.23
        via1 [expr {$x - 0.79}] [expr {$switch_y + 0.25}]
        via1 [expr {$x + 0.79}] [expr {$switch_y - 0.25}]
        if {$role eq "pedestal"} {
            stub code vss [expr {$x - 0.395}] $pad_y
            stub code vdd [expr {$x + 0.395}] $pad_y
        } else {
            stub code ${bit}_n [expr {$x - 0.395}] $pad_y
            stub code $bit [expr {$x + 0.395}] $pad_y
        }
    } else {
        rect m1 [expr {$x - 0.905}] [expr {$switch_y + 0.4}] [expr {$x + 0.9}] [expr {$switch_y + 0.65}]
        rect m1 [expr {$x - 0.905}] [expr {$pad_y - 0.115}] [expr {$x + 0.905}] [expr {$pad_y + 0.115}]
        rect m1 [expr {$x - 0.905}] [expr {$pad_y - 0.115}] [expr {$x - 0.675}] [expr {$switch_y - 0.4}]
        rect m1 [expr {$x + 0.6}] [expr {$pad_y - 0.115}] [expr {$x + 0.905}] [expr {$bar_y - 0.1}]
    }

    # series half-lsb sources: drain of the first to the source of the second through m3
    if {$role eq "first_half"} {
        set mid [expr {$x + $column / 2.0}]
        via1 $x $bottom_pad
        hwire m2 $bottom_pad [expr {$x - 0.13}] [expr {$mid + 0.14}]
        via2 $mid $bottom_pad
        vwire m3 $mid $bottom_pad $top_pad 0.38
        via2 $mid $top_pad
        hwire m2 $top_pad [expr {$mid - 0.14}] [expr {$x + $column + 0.13}]
        via1 [expr {$x + $column}] $top_pad
    }
    if {$role eq "tail"} {
        set mid [expr {$x + $column / 2.0}]
        via1 $x $bottom_pad
        hwire m2 $bottom_pad [expr {$x - 0.13}] [expr {$mid + 0.14}]
        via2 $mid $bottom_pad
        vwire m3 $mid $bottom_pad [expr {$bar_y + 2}] 0.38
        set ::tail_exit [at $mid [expr {$bar_y + 2}]]
    }
}

set row_frames [list top {0 0 1} bottom [list [expr {$column / 2.0}] 0 -1]]
foreach {row frame} $row_frames {
    for {set o -$half} {$o <= $half} {incr o} { column $o $kind($row,$o) }
    set left [expr {-$half * $column - 1.2}]
    set right [expr {$half * $column + 1.2}]

    # vdd bar on the well tap, iref line, vth and vb tracks
    tap n $left $right $bar_y
    rect m1 $left [expr {$bar_y - 0.2}] $right [expr {$bar_y + 0.2}]
    hwire m2 $source_y $left $right
    hwire m2 [expr {$switch_y + 0.25}] $left $right
    hwire m2 [expr {$switch_y - 0.25}] $left $right

    # strap from the bar to the well tap between the rows
    vwire m1 $left 0 $bar_y
    mcon $left 0
}
set frame {0 0 1}

set array_left [expr {-$half * $column - 1.2}]
set array_right [expr {$half * $column + 1.2 + $column / 2.0}]
tap n [expr {$array_left - 0.3}] [expr {$array_right + 0.3}] 0 0
rect nwell [expr {$array_left - 0.5}] [expr {-$bar_y - 0.6}] [expr {$array_right + 0.5}] [expr {$bar_y + 0.6}]

# code inverters on the code tracks, in a guard ring of their own

set inverter_p [device pfet_01v8 w $inverter_pw l 0.15 nf 1 guard 0 topc 0 botc 1 viagate 0]
set inverter_n [device nfet_01v8 w $inverter_nw l 0.15 nf 1 guard 0 topc 1 botc 0 viagate 0]
set inverter_pitch 1.6
set ring_right [expr {$array_left - 2.0}]
set last_inverter [expr {$ring_right - 1.8}]
set first_inverter [expr {$last_inverter - ([llength $codes] - 1) * $inverter_pitch}]
set ring_left [expr {$first_inverter - 1.8}]
set p_y 4.8
set n_y -4.8
set vdd_y 6.1
set vss_y -6.1

foreach c $codes i [lsearch -all $codes *] {
    set x [expr {$first_inverter + $i * $inverter_pitch}]
    place $inverter_p 0 $x $p_y
    place $inverter_n 0 $x $n_y
    vwire m1 [expr {$x - 0.22}] $p_y [expr {$vdd_y + 0.1}] 0.23
    vwire m1 [expr {$x - 0.22}] [expr {$vss_y - 0.1}] $n_y 0.23
    vwire m1 [expr {$x + 0.22}] $n_y $p_y 0.23
    via1 [expr {$x + 0.22}] [ty code ${c}_n]
    reach code ${c}_n [expr {$x + 0.22}]

    # gate: poly from pad to pad, contact beside the output at the input track
    set yt [ty code $c]
    rect poly [expr {$x - 0.085}] [expr {$n_y + [gate_y n $inverter_nw]}] [expr {$x + 0.085}] [expr {$p_y - [gate_y p $inverter_pw]}]
    rect poly [expr {$x - 0.715}] [expr {$yt - 0.165}] [expr {$x + 0.085}] [expr {$yt + 0.165}]
    rect pc [expr {$x - 0.635}] [expr {$yt - 0.085}] [expr {$x - 0.465}] [expr {$yt + 0.085}]
    rect li [expr {$x - 0.715}] [expr {$yt - 0.085}] [expr {$x - 0.385}] [expr {$yt + 0.085}]
    mcon [expr {$x - 0.55}] $yt
    via1 [expr {$x - 0.55}] $yt
    reach code $c [expr {$ring_left - 1.0}]
}
rect nwell [expr {$first_inverter - 1.0}] 3.6 [expr {$last_inverter + 1.0}] 6.6
tap n [expr {$first_inverter - 0.8}] [expr {$last_inverter + 0.8}] $vdd_y
rect m1 [expr {$first_inverter - 0.8}] [expr {$vdd_y - 0.2}] [expr {$array_left + 0.13}] [expr {$vdd_y + 0.2}]
ring p $ring_left $vss_y $ring_right 7.4
tap p [expr {$ring_left - 0.2}] [expr {$ring_right + 0.2}] $vss_y

# risers at the right end of the array: vth, vb and iref of both rows

set vth_x [expr {$array_right + 1.8}]
set vb_x [expr {$vth_x + 1.0}]
set iref_x [expr {$vb_x + 1.0}]
foreach {row frame} $row_frames {
    set ::frame $frame
    lassign $frame fx fy s
    set end [expr {($half * $column + 1.2) - 0.01}]
    hwire m2 [expr {$switch_y + 0.25}] $end [expr {($vth_x - $fx) * $s + 0.14 * $s}]
    hwire m2 [expr {$switch_y - 0.25}] $end [expr {($vb_x - $fx) * $s + 0.14 * $s}]
    hwire m2 $source_y $end [expr {($iref_x - $fx) * $s + 0.14 * $s}]
}
set frame {0 0 1}
foreach y [list [expr {$switch_y + 0.3}] [expr {-$switch_y - 0.3}]] { via2 $vth_x $y }
foreach y [list [expr {$switch_y - 0.3}] [expr {-$switch_y + 0.3}]] { via2 $vb_x $y }
foreach y [list $source_y [expr {-$source_y}]] { via2 $iref_x $y }
vwire m3 $iref_x [expr {-$source_y - 0.2}] [expr {$source_y + 0.2}] 0.38

# r_th between two dummies in one guard ring; vth at the top end, vb at the bottom

set rth_cell [device res_high_po_0p35 w $rth_w l $rth_l nx 3 guard 1]
set rth_x [expr {$iref_x + 4.0}]
place $rth_cell 0 $rth_x 0
set rth_end [expr {$rth_l / 2.0 + 1.0}]
set rth_ring [expr {$rth_l / 2.0 + 2.645}]
set rth_pitch 0.83
foreach s {1 -1} {
    set frame [list $rth_x 0 $s]
    foreach d [list -$rth_pitch $rth_pitch] {
        rect m1 [expr {$d - 0.125}] [expr {$rth_end - 0.5}] [expr {$d + 0.125}] [expr {$rth_ring - 0.2}]
    }
    rect m1 -1.2 [expr {$rth_ring - 0.2}] 1.2 [expr {$rth_ring + 0.165}]
    rect mcon -1.0 [expr {$rth_ring - 0.085}] 1.0 [expr {$rth_ring + 0.085}]
    via1 0 $rth_end
}
set frame {0 0 1}
hwire m2 $rth_end [expr {$vth_x - 0.14}] [expr {$rth_x + 0.13}]
hwire m2 -$rth_end [expr {$vb_x - 0.14}] [expr {$rth_x + 0.13}]
via2 $vth_x $rth_end
vwire m3 $vth_x [expr {-$switch_y - 0.5}] [expr {$rth_end + 0.2}] 0.38
via2 $vb_x -$rth_end

# vb buffer below the array: pmos pair in abba order in a well of its own on t, nmos mirror and output device

set pair_finger_w [expr {double($buffer_pair_w) / $buffer_pair_fingers}]
set out_finger_w [expr {double($buffer_out_w) / $buffer_out_fingers}]
set buffer_p [device pfet_01v8_lvt w $pair_finger_w l $buffer_pair_l nf [expr {2 * $buffer_pair_fingers}] \
    guard 0 topc 1 botc 0 polycov 50 viagate 50]
set buffer_mirror [device nfet_01v8 w $buffer_mirror_w l $buffer_mirror_l nf 1 guard 0 topc 0 botc 1 polycov 50 viagate 50]
set buffer_out [device nfet_01v8 w $out_finger_w l $buffer_out_l nf $buffer_out_fingers guard 0 topc 0 botc 1 \
    polycov 50 viagate 50]

# rows below the array well, from the gate bundle down
set array_well [expr {-$bar_y - 0.6}]
bundle buffer_gates [expr {$array_well - 1.0}] -$track {vb vref}
set bp_y [expr {$array_well - 2.6 - $pair_finger_w / 2.0}]
set ntap_y [expr {$bp_y - $pair_finger_w / 2.0 - 0.8}]
bundle buffer_middle [expr {$bp_y - $pair_finger_w / 2.0 - 1.9}] -$track {t bd1 g}
set ptap_y [expr {[ty buffer_middle g] - 1.0}]
set nmos_top [expr {$ptap_y - 0.8}]
set bm_y [expr {$nmos_top - $buffer_mirror_w / 2.0}]
set bo_y [expr {$nmos_top - $out_finger_w / 2.0}]
bundle buffer_low [expr {$bo_y - [gate_y n $out_finger_w] - 1.03}] -$track {bd1 g vb vss}

# pair: even contacts alternate between the two drains, fingers run fb in in fb
set nf [expr {2 * $buffer_pair_fingers}]
set bp_x [expr {$column / 4.0}]
place $buffer_p 0 $bp_x $bp_y
set pad [expr {$bp_y + [gate_y p $pair_finger_w]}]
for {set j 0} {$j < $nf} {incr j} {
    set net [expr {(($j + $j % 2) / 2) % 2 ? "vref" : "vb"}]
    stub buffer_gates $net [expr {$bp_x + [finger_x $buffer_pair_l $nf $j]}] $pad
}
for {set k 0} {$k <= $nf} {incr k} {
    set net [expr {$k % 2 ? "t" : ($k / 2 % 2 ? "g" : "bd1")}]
    stub buffer_middle $net [expr {$bp_x + [contact_x $buffer_pair_l $nf $k]}] $bp_y
}
set outer [expr {[contact_x $buffer_pair_l $nf $nf]}]
rect nwell [expr {$bp_x - $outer - 3.85}] [expr {$ntap_y - 0.6}] \
    [expr {$bp_x + $outer + 3.85}] [expr {$bp_y + $pair_finger_w / 2.0 + 0.6}]
set tap_left [expr {$bp_x - $outer - 2.355}]
set tap_right [expr {$bp_x + $outer + 2.355}]
foreach x [list $tap_left $tap_right] {
    tap n [expr {$ntap_y - 0.25}] [expr {$bp_y + $pair_finger_w / 2.0 - 0.5}] $x 1 1
    stub buffer_middle t $x [expr {$bp_y - $pair_finger_w / 2.0 + 0.8}]
}
tap n [expr {$tap_left - 0.2}] [expr {$tap_right + 0.2}] $ntap_y 0

# mirror and output device, gates and contacts down to the low bundle
set mirror_half [expr {($buffer_mirror_l + 0.29) / 2.0}]
set xa [expr {$bp_x - $outer + $mirror_half}]
set xb [expr {$xa + 2 * $mirror_half + 2.0}]
set out_half [expr {($buffer_out_fingers * ($buffer_out_l + 0.29)) / 2.0}]
set xo [expr {$xb + $mirror_half + 2.5 + $out_half}]
place $buffer_mirror 0 $xa $bm_y
place $buffer_mirror 0 $xb $bm_y
place $buffer_out 0 $xo $bo_y
set pad [expr {$bm_y - [gate_y n $buffer_mirror_w]}]
stub buffer_low bd1 $xa $pad
stub buffer_low bd1 $xb $pad
foreach {x net} [list [expr {$xa - $mirror_half}] bd1 [expr {$xa + $mirror_half}] vss \
    [expr {$xb - $mirror_half}] g [expr {$xb + $mirror_half}] vss] { stub buffer_low $net $x $bm_y }
set pad [expr {$bo_y - [gate_y n $out_finger_w]}]
for {set j 0} {$j < $buffer_out_fingers} {incr j} {
    stub buffer_low g [expr {$xo + [finger_x $buffer_out_l $buffer_out_fingers $j]}] $pad
}
for {set k 0} {$k <= $buffer_out_fingers} {incr k} {
    stub buffer_low [expr {$k % 2 ? "vss" : "vb"}] [expr {$xo + [contact_x $buffer_out_l $buffer_out_fingers $k]}] $bo_y
}
tap p [expr {$xa - $mirror_half - 2.0}] [expr {$xo + $out_half + 2.0}] [ty buffer_low vss]
tap p [expr {$xa - $mirror_half - 2.0}] [expr {$xo + $out_half + 2.0}] $ptap_y

# t from the tail column, bd1 and g between the bundles
lassign $tail_exit tx ty_exit
vwire m3 $tx [ty buffer_middle t] $ty_exit 0.38
via2 $tx [ty buffer_middle t]
reach buffer_middle t $tx
foreach net {bd1 g} x [list [expr {$xa - $mirror_half - 3.0}] [expr {$xa - $mirror_half - 4.0}]] {
    vwire m3 $x [ty buffer_low $net] [ty buffer_middle $net] 0.38
    via2 $x [ty buffer_low $net]
    via2 $x [ty buffer_middle $net]
    reach buffer_low $net $x
    reach buffer_middle $net $x
}

# vb from the riser to both buffer bundles and the capacitor's top plate
vwire m3 $vb_x [ty buffer_low vb] [expr {$switch_y - 0.2}] 0.38
foreach b {buffer_gates buffer_low} {
    via2 $vb_x [ty $b vb]
    reach $b vb $vb_x
}

# miller capacitor: bottom plate (m3) on g, top plate (m4) on vb
set cap_cell [device cap_mim_m3_1 w $miller_side l $miller_side]
set plate_half [expr {$miller_side / 2.0 + 0.93}]
set cap_x [expr {$rth_x + 7.0 + $plate_half}]
set cap_y [ty buffer_middle g]
place $cap_cell 0 $cap_x $cap_y
set plate_left [expr {$cap_x - $plate_half}]
rect m3 [expr {$plate_left - 1.6}] [expr {[ty buffer_middle g] - 0.3}] [expr {$plate_left + 0.05}] [expr {[ty buffer_middle g] + 0.3}]
via2 [expr {$plate_left - 1.3}] [ty buffer_middle g]
reach buffer_middle g [expr {$plate_left - 1.3}]
set top_via [expr {$cap_y + $plate_half + 1.1}]
vwire m3 $vb_x $top_via [ty buffer_gates vb] 0.38
hwire m3 $top_via $vb_x [expr {$cap_x - 2.0}] 0.38
via3 [expr {$cap_x - 2.0}] $top_via
vwire m4 [expr {$cap_x - 2.0}] [expr {$cap_y + $miller_side / 2.0 - 1.0}] [expr {$top_via + 0.2}] 0.4

# discriminator above the array: pmos row (gates down, drains up), middle bundle, nmos row, and the
# output stages in a guard ring on the left, whose gates and drains meet the middle bundle

set dp_y 31.5
set dn_y 45.2
bundle disc_gates 24.2 $track {vth inp ib}
bundle disc_middle 37.3 $track {vdd tail d1 out1 out2 hsrc ib a b hit}
bundle disc_low 48.3 $track {d1 out1 out2 vss}

set pair_cell [device pfet_01v8_lvt w [expr {double($pair_w) / $pair_fingers}] l $pair_l \
    nf [expr {2 * $pair_fingers / $pair_parts}] guard 0 topc 0 botc 1]
set load_cell [device nfet_01v8_lvt w [expr {double($load_w) / $load_fingers}] l $load_l \
    nf [expr {2 * $load_fingers / $load_parts}] guard 0 topc 1 botc 0 polycov 50 viagate 50]
set m8_cell [device pfet_01v8_lvt w $hysteresis_w l $hysteresis_l nf 1 guard 0 topc 0 botc 1 polycov 50 viagate 50]
set m6_cell [device pfet_01v8_lvt w 4 l 2 nf 1 guard 0 topc 0 botc 1 polycov 50 viagate 50]
set mirror_cell [device pfet_01v8_lvt w 4 l 2 nf 2 guard 0 topc 0 botc 1 polycov 50 viagate 50]
set m7_cell [device nfet_01v8_lvt w [expr {$second_w / 2.0}] l $second_l nf 2 guard 0 topc 1 botc 0 polycov 50 viagate 50]

# pmos row: m8, m6, m0 (ib diode), m5 (tail) and the input pair
proc row_device {cell x y bundle_sd sd_nets bundle_g g_nets w l nf kind} {
    place $cell 0 $x $y
    set pad [expr {$kind eq "p" ? $y - [gate_y p $w] : $y + [gate_y n $w]}]
    foreach net $sd_nets k [lsearch -all $sd_nets *] {
        stub $bundle_sd $net [expr {$x + [contact_x $l $nf $k]}] $y
    }
    foreach net $g_nets j [lsearch -all $g_nets *] {
        stub $bundle_g $net [expr {$x + [finger_x $l $nf $j]}] $pad
    }
}
row_device $m8_cell 3.0 $dp_y disc_middle {hsrc vdd} disc_gates {ib} $hysteresis_w $hysteresis_l 1 p
row_device $m6_cell 7.5 $dp_y disc_middle {out2 vdd} disc_gates {ib} 4 2 1 p
row_device $mirror_cell 12.5 $dp_y disc_middle {ib vdd ib} disc_gates {ib ib} 4 2 2 p
row_device $mirror_cell 18.5 $dp_y disc_middle {tail vdd tail} disc_gates {ib ib} 4 2 2 p

# input pair interdigitated as ABBA in each part: even contacts alternate between the two drains
set nf [expr {2 * $pair_fingers / $pair_parts}]
set part_half [expr {($nf * ($pair_l + 0.29) + 0.29) / 2.0}]
set sd {}
for {set k 0} {$k <= $nf} {incr k} {
    lappend sd [expr {$k % 2 ? "tail" : ($k / 2 % 2 ? "out1" : "d1")}]
}
set gates {}
for {set j 0} {$j < $nf} {incr j} {
    lappend gates [expr {(($j + $j % 2) / 2) % 2 ? "vth" : "inp"}]
}
set well_taps {0 22.5}
set pair_xs {}
for {set i 0} {$i < $pair_parts} {incr i} {
    set x [expr {[lindex $well_taps end] + 1.0 + $part_half}]
    lappend pair_xs $x
    row_device $pair_cell $x $dp_y disc_middle $sd disc_gates $gates \
        [expr {double($pair_w) / $pair_fingers}] $pair_l $nf p
    lappend well_taps [expr {$x + $part_half + 1.0}]
}
set disc_right [lindex $well_taps end]
set pair_x [expr {([lindex $pair_xs 0] + [lindex $pair_xs end]) / 2.0}]
foreach x $well_taps {
    tap n [expr {$dp_y - 4}] [expr {$dp_y + 4}] $x 1 1
    stub disc_middle vdd $x [expr {$dp_y + 3.7}]
}
rect nwell -0.6 [expr {$dp_y - 5.6}] [expr {$disc_right + 0.6}] [expr {$dp_y + 5.4}]

# nmos row: load as ABBA parts on either side of the centre of the pair, a tap between them, m7
set nf [expr {2 * $load_fingers / $load_parts}]
set load_half [expr {($nf * ($load_l + 0.29) + 0.29) / 2.0}]
set sd {}
for {set k 0} {$k <= $nf} {incr k} {
    lappend sd [expr {$k % 2 ? "vss" : ($k / 2 % 2 ? "out1" : "d1")}]
}
set load_taps [list [expr {$pair_x - $load_parts * ($load_half + 1.0)}]]
for {set i 0} {$i < $load_parts} {incr i} {
    set x [expr {[lindex $load_taps end] + 1.0 + $load_half}]
    row_device $load_cell $x $dn_y disc_low $sd disc_low [lrepeat $nf d1] \
        [expr {double($load_w) / $load_fingers}] $load_l $nf n
    lappend load_taps [expr {$x + $load_half + 1.0}]
}
set m7_x [expr {17.7 + $second_l + 0.29}]
row_device $m7_cell $m7_x $dn_y disc_low {out2 vss out2} disc_low {out1 out1} [expr {$second_w / 2.0}] $second_l 2 n
foreach x [concat 16.0 $load_taps] {
    tap p [expr {$dn_y - 2.5}] [expr {$dn_y + 2.5}] $x 1 1
    stub disc_low vss $x [expr {$dn_y + 2.2}]
}

# risers between the bundles
set riser [expr {max($disc_right + 2.0, $vth_x + 1.5)}]
foreach {net x b1 b2} [list ib -1.2 disc_gates disc_middle d1 $riser disc_middle disc_low \
    out1 [expr {$riser + 1}] disc_middle disc_low out2 [expr {$riser + 2}] disc_middle disc_low] {
    vwire m3 $x [ty $b1 $net] [ty $b2 $net] 0.38
    foreach b [list $b1 $b2] {
        via2 $x [ty $b $net]
        reach $b $net $x
    }
}
vwire m3 $vth_x [expr {$rth_end - 0.2}] [ty disc_gates vth] 0.38
via2 $vth_x [ty disc_gates vth]
reach disc_gates vth $vth_x

# output stages: one column each, pmos over nmos, gate poly through the bundle
set digital_p_y 45.5
set digital_n_y 35.0
set digital_vdd 48.2
set digital_vss 33.3
set digital_pitch 1.8
set digital_right -3.0
proc digital_column {x pw nw l gate link top} {
    global digital_p_y digital_n_y digital_vdd digital_vss
    set pcell [device pfet_01v8 w $pw l $l nf 1 guard 0 topc 0 botc 1 viagate 0]
    set ncell [device nfet_01v8 w $nw l $l nf 1 guard 0 topc 1 botc 0 viagate 0]
    place $pcell 0 $x $digital_p_y
    place $ncell 0 $x $digital_n_y
    set h [expr {$l / 2.0 + 0.145}]
    vwire m1 [expr {$x + $h}] $digital_n_y $digital_p_y 0.23
    via1 [expr {$x + $h}] [ty disc_middle $link]
    reach disc_middle $link [expr {$x + $h}]
    vwire m1 [expr {$x - $h}] [expr {$digital_vss - 0.1}] $digital_n_y 0.23
    if {$top eq "vdd"} {
        vwire m1 [expr {$x - $h}] $digital_p_y [expr {$digital_vdd + 0.1}] 0.23
    } else {
        set drop [expr {$x - 1.0}]
        via1 [expr {$x - $h}] $digital_p_y
        hwire m2 $digital_p_y [expr {$drop - 0.14}] [expr {$x - $h + 0.13}]
        via2 $drop $digital_p_y
        vwire m3 $drop [ty disc_middle $top] $digital_p_y 0.38
        via2 $drop [ty disc_middle $top]
        reach disc_middle $top $drop
    }
    set yt [ty disc_middle $gate]
    rect poly [expr {$x - 0.085}] [expr {$digital_n_y + [gate_y n $nw]}] [expr {$x + 0.085}] [expr {$digital_p_y - [gate_y p $pw]}]
    rect poly [expr {$x - 0.715}] [expr {$yt - 0.165}] [expr {$x + 0.085}] [expr {$yt + 0.165}]
    rect pc [expr {$x - 0.635}] [expr {$yt - 0.085}] [expr {$x - 0.465}] [expr {$yt + 0.085}]
    rect li [expr {$x - 0.715}] [expr {$yt - 0.085}] [expr {$x - 0.385}] [expr {$yt + 0.085}]
    mcon [expr {$x - 0.55}] $yt
    via1 [expr {$x - 0.55}] $yt
    reach disc_middle $gate [expr {$x - 0.55}]
}
set x [expr {$digital_right - 4 * $digital_pitch}]
digital_column $x 0.42 0.42 0.15 b hsrc out1
digital_column [expr {$x + $digital_pitch}] 1 0.5 0.5 out2 a vdd
digital_column [expr {$x + 2 * $digital_pitch}] 1 0.5 0.15 a b vdd
digital_column [expr {$x + 3 * $digital_pitch}] 4 2 0.15 b hit vdd
set digital_left [expr {$x - 2.8}]
rect nwell [expr {$digital_left + 1.0}] [expr {$digital_p_y - 2.6}] [expr {$digital_right - 0.8}] [expr {$digital_vdd + 0.6}]
tap n [expr {$digital_left + 1.2}] [expr {$digital_right - 1.0}] $digital_vdd
rect m1 [expr {$digital_left + 1.2}] [expr {$digital_vdd - 0.2}] [expr {$digital_right - 1.0}] [expr {$digital_vdd + 0.2}]
ring p $digital_left $digital_vss $digital_right [expr {$digital_vdd + 1.4}]
tap p [expr {$digital_left - 0.2}] [expr {$digital_right + 0.2}] $digital_vss

# supplies: every rail runs left to an m4 strap (vss inside, vdd outside)

set vss_x -50.0
set vdd_x -52.0
proc stack {x y {from 1}} {
    if {$from <= 1} { via1 $x $y }
    if {$from <= 2} { via2 $x $y }
    rect m3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    via3 $x $y
}
rect m1 $vdd_x [expr {$bar_y - 0.2}] $array_left [expr {$bar_y + 0.2}]
rect m1 $vdd_x [expr {-$bar_y - 0.2}] [expr {$column / 2.0 + $array_left}] [expr {-$bar_y + 0.2}]
rect m1 $vdd_x [expr {$digital_vdd - 0.2}] [expr {$digital_left + 1.3}] [expr {$digital_vdd + 0.2}]
foreach y [list $bar_y -$bar_y $digital_vdd] { stack $vdd_x $y }
foreach net {vdd vss} x [list $vdd_x $vss_x] {
    reach code $net $x
    stack $x [ty code $net] 2
}
reach disc_middle vdd $vdd_x
stack $vdd_x [ty disc_middle vdd] 2

rect m1 $vss_x [expr {$vss_y - 0.2}] $ring_left [expr {$vss_y + 0.2}]
rect m1 $vss_x [expr {$digital_vss - 0.2}] $digital_left [expr {$digital_vss + 0.2}]
rect m1 $vss_x [expr {$ptap_y - 0.2}] [expr {$xa - $mirror_half - 1.8}] [expr {$ptap_y + 0.2}]
foreach y [list $vss_y $digital_vss $ptap_y] { stack $vss_x $y }
foreach b {disc_low buffer_low} {
    reach $b vss $vss_x
    stack $vss_x [ty $b vss] 2
}
stack $rth_x -$rth_ring
hwire m4 -$rth_ring $vss_x $rth_x 0.4

set low [expr {[ty buffer_low vss] - 1.0}]
set high [expr {[ty disc_low vss] + 1.0}]
rect m4 [expr {$vss_x - 0.5}] $low [expr {$vss_x + 0.5}] $high
rect m4 [expr {$vdd_x - 0.5}] $low [expr {$vdd_x + 0.5}] $high

# ports, labelled on metal of this cell

proc pin {name layer x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    label $name FreeSans 0.2um 0 0 0 c $layer
    port make
}
set pin_x [expr {$digital_left - 1.0}]
foreach net {inp ib} { reach disc_gates $net $pin_x }
reach disc_middle hit $pin_x
reach buffer_gates vref $pin_x
draw_bundles

set edge [expr {$ring_left - 0.8}]
pin inp m2 $pin_x [ty disc_gates inp]
pin vref m2 $pin_x [ty buffer_gates vref]
pin iref m3 $iref_x 0
pin ib m2 $pin_x [ty disc_gates ib]
foreach c $codes { pin $c m2 $edge [ty code $c] }
pin hit m2 $pin_x [ty disc_middle hit]
pin vth m3 $vth_x [expr {$rth_end + 2.0}]
pin vdd m4 $vdd_x 0
pin vss m4 $vss_x 0

box values 0 0 0 0
gds write build/layout/tcore.gds
quit -noprompt
