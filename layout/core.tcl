# ==========================================================================
# core.tcl: Magic layout of the core (ota and cmfb)
# ==========================================================================
# Lengths in um, on Magic's 5 nm grid

# Magic reports a Tcl error in a startup script and still exits 0, so the script sources itself
# once more under catch and exits 1 on any error.
if {![info exists core_drawing]} {
    set core_drawing 1
    if {[catch {source [info script]}]} {
        puts stderr "core.tcl: $::errorInfo"
        exit 1
    }
    quit -noprompt
}

# ---- device sizes -----------------------------------------------------------
# w is the total width, as in cir/ota.sp and cir/cmfb.sp; each of the nf fingers is w/nf wide
#   key             kit device                       w      l      nf
set sizes {
    pair_main       sky130_fd_pr__pfet_01v8_lvt      5      4      2
    pair_cascode    sky130_fd_pr__pfet_01v8_lvt      20     1      2
    mirror_main     sky130_fd_pr__nfet_01v8          6      8      1
    mirror_cascode  sky130_fd_pr__nfet_01v8_lvt      12     1      2
    aux             sky130_fd_pr__nfet_01v8_lvt      40     1      8
    stage2_main     sky130_fd_pr__nfet_01v8          12     4      2
    stage2_cascode  sky130_fd_pr__nfet_01v8_lvt      24     1      2
    load_main       sky130_fd_pr__pfet_01v8_lvt      2      4      1
    load_cascode    sky130_fd_pr__pfet_01v8_lvt      6      1      1
    reset_switch    sky130_fd_pr__nfet_01v8          1      0.15   1
}
# MIM capacitors sky130_fd_pr__cap_mim_m3_1, top plate (OUT) first in the schematic
#   key             w      l
set mims {
    cc              13     13
    cc2             50     50
}

# ---- floorplan ----------------------------------------------------------------
set well_gap        1.5     ;# n-well to n-well; the rule is 1.27 between nets
set ring_margin     0.9     ;# device edge to tap ring centreline
set ring_nwell      0.5     ;# tap ring centreline to n-well edge
set unit_gap        0.6     ;# diffusion to diffusion between input units
set stack_gap       1.3     ;# main to cascode diffusion inside a unit
set device_gap      1.2     ;# diffusion to diffusion in the nmos rows and the load
set group_gap       2.0     ;# after a gate group, before the next group's gate drop
set track_pitch     1.0     ;# metal3 tracks in the channels
set track_width     0.4
set stub_width      0.3     ;# metal2 drops from devices to tracks
set spine_pitch     1.5     ;# metal4 spines that join the channels
set spine_width     0.5
set mim_gap         2.0

set output_dir      build/layout
set scratch_dir     build/layout/cells
file mkdir $output_dir $scratch_dir

# ---- drawing primitives -------------------------------------------------------
proc i {x} {
    return [expr {int(round($x * 200.0))}]
}

proc rect {layer x0 y0 x1 y1} {
    box values [i [expr {min($x0, $x1)}]] [i [expr {min($y0, $y1)}]] \
        [i [expr {max($x0, $x1)}]] [i [expr {max($y0, $y1)}]]
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# via stacks, centred; each cut is wider than the kit's minimum, with 60 nm of metal around
proc via1 {x y} {
    square metal1 $x $y 0.22
    square metal2 $x $y 0.22
    square via1   $x $y 0.16
}

proc via2 {x y} {
    square metal2 $x $y 0.22
    square metal3 $x $y 0.22
    square via2   $x $y 0.16
}

proc via3 {x y} {
    square metal3 $x $y 0.25
    square metal4 $x $y 0.25
    square via3   $x $y 0.19
}

proc mcon {x y} {
    square locali $x $y 0.085
    square viali  $x $y 0.085
    square metal1 $x $y 0.22
}

# n-tap or p-tap ring by the kit's guard ring routine, on the centrelines x0 y0 x1 y1
proc tap_ring {kind x0 y0 x1 y1} {
    box values [i $x0] [i $y0] [i $x1] [i $y1]
    if {$kind eq "n"} {
        sky130::guard_ring_draw nsubdiffcont nsubdiff
    } else {
        sky130::guard_ring_draw psubdiffcont psubdiff
    }
}

proc label_port {name index layer x0 y0 x1 y1} {
    box values [i $x0] [i $y0] [i $x1] [i $y1]
    label $name c $layer
    port make $index
}

# ---- kit cells ----------------------------------------------------------------
# Each generated cell is saved once and its shapes read back: the stripes and gate contacts are
# taken from the cell itself, because the kit places them differently for nfets and pfets.
proc read_shapes {file} {
    set channel [open $file]
    set text [read $channel]
    close $channel
    set scale 0.01
    set layer ""
    set shapes [dict create]
    foreach line [split $text "\n"] {
        if {[regexp {^magscale (\d+) (\d+)} $line -> numerator denominator]} {
            set scale [expr {0.01 * $numerator / $denominator}]
        } elseif {[regexp {^<< (\S+) >>} $line -> layer]} {
        } elseif {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x0 y0 x1 y1]} {
            dict lappend shapes $layer [list [expr {$x0 * $scale}] [expr {$y0 * $scale}] \
                [expr {$x1 * $scale}] [expr {$y1 * $scale}]]
        }
    }
    return $shapes
}

proc bounds {rects} {
    set x0 1e9; set y0 1e9; set x1 -1e9; set y1 -1e9
    foreach r $rects {
        lassign $r a b c d
        set x0 [expr {min($x0, $a)}]; set y0 [expr {min($y0, $b)}]
        set x1 [expr {max($x1, $c)}]; set y1 [expr {max($y1, $d)}]
    }
    return [list $x0 $y0 $x1 $y1]
}

# saved from inside the folder: a save to a path would rename the cell after the path
proc save_cell {cell} {
    set here [pwd]
    load $cell
    cd $::scratch_dir
    save $cell
    cd $here
    return [read_shapes $::scratch_dir/$cell.mag]
}

# MOS geometry kept per key: cell, diffusion rows, stripe offsets, top gate contact row. The
# input pair uses both gate contacts; every other device only its top one.
set diffusion_layers {ndiff ndiffc pdiff pdiffc nmos nmoslvt pmos pmoslvt}
foreach {key device w l nf} $sizes {
    set finger [expr {double($w) / $nf}]
    set bottom_contact [string match pair_* $key]
    set cell [magic::gencell_makecell sky130::$device w $finger l $l nf $nf guard 0 \
        topc 1 botc $bottom_contact]
    set shapes [save_cell $cell]
    set stripes {}
    set diffusion {}
    foreach layer $diffusion_layers {
        if {![dict exists $shapes $layer]} continue
        lappend diffusion {*}[dict get $shapes $layer]
        if {[string match *diffc $layer]} {
            foreach r [dict get $shapes $layer] {
                lappend stripes [expr {([lindex $r 0] + [lindex $r 2]) / 2.0}]
            }
        }
    }
    lassign [bounds $diffusion] dx0 low dx1 high
    set gate_row {}
    foreach r [dict get $shapes metal1] {
        if {[lindex $r 1] > $high - 0.001} {lappend gate_row $r}
    }
    set mos($key,cell)    $cell
    set mos($key,low)     $low
    set mos($key,high)    $high
    set mos($key,half)    [expr {($high - $low) / 2.0}]
    set mos($key,stripes) [lsort -real $stripes]
    set mos($key,gate)    [bounds $gate_row]
    set outer [lindex $mos($key,stripes) end]
    set pitch [expr {$outer - [lindex $mos($key,stripes) end-1]}]
    set mos($key,edge)    [expr {$pitch < 1.0 ? $outer / $pitch + 0.22 : $outer + 0.145}]
}

# MIM geometry: bottom plate (metal3), top plate, and the bottom plate's metal4 strip
foreach {key w l} $mims {
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $w l $l \
        wmax [expr {max(30, $w)}] lmax [expr {max(30, $l)}]]
    set shapes [save_cell $cell]
    set mim($key,cell)   $cell
    set mim($key,bottom) [bounds [dict get $shapes metal3]]
    set mim($key,top)    [bounds [dict get $shapes mimcapcontact]]
    set cut [bounds [dict get $shapes via3]]
    set strip {}
    foreach r [dict get $shapes metal4] {
        if {[lindex $r 0] >= [lindex $cut 0] - 0.1} {lappend strip $r}
    }
    set mim($key,strip) [bounds $strip]
}

cellname create core
load core
units internal
drc off

proc place {cell name x y {orientation 0}} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent [i $x] [i $y] $orientation
    identify $name
    if {[instance list celldef $name] ne $cell} {
        error "instance $name of $cell was not placed"
    }
}

# ---- channels -----------------------------------------------------------------
# A channel is a stack of metal3 tracks, one a net; devices drop to them on metal2 stubs and the
# channels are joined by metal4 spines at the sides. Track lengths follow what lands on them.
proc channel {name y direction nets} {
    foreach net $nets {
        set ::track($name,$net) $y
        set ::reach($name,$net) {}
        set y [expr {$y + $direction * $::track_pitch}]
    }
    set ::channel($name) $nets
    return [expr {$y - $direction * $::track_pitch}]
}

proc reach {name net x} {
    lappend ::reach($name,$net) $x
}

# metal2 from a point already on metal1 (via1 there) to the net's track (via2)
proc stub {name net x y} {
    set ty $::track($name,$net)
    via1 $x $y
    set half [expr {$::stub_width / 2.0}]
    rect metal2 [expr {$x - $half}] $y [expr {$x + $half}] $ty
    via2 $x $ty
    reach $name $net $x
}

proc draw_tracks {} {
    set half [expr {$::track_width / 2.0}]
    foreach name [array names ::channel] {
        foreach net $::channel($name) {
            set xs $::reach($name,$net)
            if {[llength $xs] == 0} continue
            set x0 [expr {[tcl::mathfunc::min {*}$xs] - 0.25}]
            set x1 [expr {max([tcl::mathfunc::max {*}$xs] + 0.25, $x0 + 1.0)}]
            set y $::track($name,$net)
            rect metal3 $x0 [expr {$y - $half}] $x1 [expr {$y + $half}]
            set ::track_span($name,$net) [list $x0 $x1]
        }
    }
}

# metal4 spine at x over the given channels' tracks of one net
proc spine {net x names} {
    set ys {}
    foreach name $names {
        set y $::track($name,$net)
        lappend ys $y
        via3 $x $y
        reach $name $net $x
    }
    set half [expr {$::spine_width / 2.0}]
    rect metal4 [expr {$x - $half}] [tcl::mathfunc::min {*}$ys] [expr {$x + $half}] \
        [tcl::mathfunc::max {*}$ys]
}

# ---- device rows ----------------------------------------------------------------
# Devices of a row share the top of their diffusion, so a gate group's top contacts line up
# under one metal1 bar. Stripes closer than 1 um (the l = 0.15 switch) fan out on metal1 first.
#   group: gate net, then {name key net net ...}, a net a stripe, left to right
proc mos_row {channel_name top x groups} {
    global mos device_gap group_gap
    foreach group $groups {
        set gate_net [lindex $group 0]
        set drop_x [expr {$x + 0.22}]
        set x [expr {$x + 0.22 + 0.6}]
        set bar_x1 $drop_x
        set bar_y0 1e9
        set bar_y1 -1e9
        foreach device [lrange $group 1 end] {
            set nets [lassign $device name key]
            set edge $mos($key,edge)
            set cx [expr {$x + $edge}]
            set cy [expr {$top - $mos($key,high)}]
            set low [expr {$cy + $mos($key,low)}]
            place $mos($key,cell) $name $cx $cy
            set stripes $mos($key,stripes)
            set pitch [expr {[lindex $stripes 1] - [lindex $stripes 0]}]
            foreach offset $stripes net $nets {
                set sx [expr {$cx + $offset}]
                if {$pitch >= 1.0} {
                    stub $channel_name $net $sx [expr {$low + 0.3}]
                } else {
                    set fx [expr {$cx + $offset / $pitch}]
                    set fy [expr {$low - 0.5}]
                    rect metal1 [expr {$sx - 0.115}] [expr {$fy - 0.115}] [expr {$sx + 0.115}] \
                        [expr {$low + 0.1}]
                    rect metal1 [expr {min($sx, $fx) - 0.115}] [expr {$fy - 0.115}] \
                        [expr {max($sx, $fx) + 0.115}] [expr {$fy + 0.115}]
                    stub $channel_name $net $fx $fy
                }
            }
            lassign $mos($key,gate) gx0 gy0 gx1 gy1
            set bar_x1 [expr {$cx + $gx1}]
            set bar_y0 [expr {min($bar_y0, $cy + $gy0)}]
            set bar_y1 [expr {max($bar_y1, $cy + $gy1)}]
            set x [expr {$cx + $edge + $device_gap}]
        }
        rect metal1 [expr {$drop_x - 0.22}] $bar_y0 $bar_x1 $bar_y1
        stub $channel_name $gate_net $drop_x [expr {($bar_y0 + $bar_y1) / 2.0}]
        set x [expr {$x - $device_gap + $group_gap}]
    }
    return $x
}

# height of the top gate contacts over the diffusion, and depth of a row below its top
proc gate_height {keys} {
    set height 0
    foreach key $keys {
        lassign $::mos($key,gate) gx0 gy0 gx1 gy1
        set height [expr {max($height, $gy1 - $::mos($key,high))}]
    }
    return $height
}

proc row_depth {keys} {
    set depth 0
    foreach key $keys {
        set depth [expr {max($depth, $::mos($key,high) - $::mos($key,low))}]
    }
    return [expr {$depth + 1.0}]
}

# ==============================================================================
# Input pair: four n-wells, INN INP INP INN
# ==============================================================================
# A unit is one self-cascode input device: main below, cascode above, on one axis. Slots
# across the row (D dummy, A on INN, B on INP, R the cmfb replica of that side):
#   INN | D A1 A2 |  INP | RB D B1 B2 |  INP | B3 B4 D |  INN | RA A3 A4 D |
# A and B share their centroid, and the replicas sit in mirrored slots (3 and 10 of 0-13; the
# wells' spacing shifts them from the mirror image by half a well gap). The dummies inside the
# INP wells give both inputs the same well area, so the same well capacitance and leakage.
#   well       net  n-well gap before (um)  slots: kind name
set wells {
    inn_left   INN  {}          {dummy DL}  {unit A1}  {unit A2}
    inp_left   INP  $well_gap   {replica RB}  {dummy DPL}  {unit B1}  {unit B2}
    inp_right  INP  $well_gap   {unit B3}  {unit B4}  {dummy DPR}
    inn_right  INN  $well_gap   {replica RA}  {unit A3}  {unit A4}  {dummy DR}
}
# drain of each side's units
array set drain_net {INN X  INP Y}

set main_half      $mos(pair_main,half)
set cascode_half   $mos(pair_cascode,half)
set main_edge      $mos(pair_main,edge)
set cascode_edge   $mos(pair_cascode,edge)
set unit_edge      [expr {max($main_edge, $cascode_edge)}]
set unit_pitch     [expr {2 * $unit_edge + $unit_gap}]
lassign $mos(pair_main,gate)    main_gx0    main_gy0    main_gx1    main_gy1
lassign $mos(pair_cascode,gate) cascode_gx0 cascode_gy0 cascode_gx1 cascode_gy1

# main centred at y = 0
set main_y         0.0
set cascode_y      [expr {$main_half + $stack_gap + $cascode_half}]
set unit_low       [expr {$main_y - $main_gy1}]
set unit_high      [expr {$cascode_y + $cascode_gy1}]
set ring_low       [expr {$unit_low - $ring_margin}]
set ring_high      [expr {$unit_high + $ring_margin}]
# gate bar between the main's top contacts and the cascode's bottom ones
set vb_bar_low     [expr {$main_y + $main_gy0}]
set vb_bar_high    [expr {$cascode_y - $cascode_gy0}]
set sa_y           [expr {($vb_bar_low + $vb_bar_high) / 2.0}]

# channel above the pair (drops come up) and below it (drops go down)
set top_channel_y  [expr {$ring_high + $ring_nwell + 1.2}]
set top_channel_end [channel top $top_channel_y 1 {INN INP VB X Y}]
set mid_channel_y  [expr {$ring_low - $ring_nwell - 1.2}]
set mid_channel_end [channel mid $mid_channel_y -1 {VDD}]

proc unit {name x kind net} {
    global mos main_y cascode_y main_half cascode_half sa_y drain_net
    place $mos(pair_main,cell)    ${name}_main    $x $main_y
    place $mos(pair_cascode,cell) ${name}_cascode $x $cascode_y
    lassign $mos(pair_main,stripes)    ms0 ms1 ms2
    lassign $mos(pair_cascode,stripes) cs0 cs1 cs2
    # main sources to VDD below
    foreach offset [list $ms0 $ms2] {
        stub mid VDD [expr {$x + $offset}] [expr {$main_y - $main_half + 0.3}]
    }
    # inner node: main drain up to the cascode's sources, on metal2 across the gate bar
    set main_via [expr {$main_y + $main_half - 0.3}]
    set cascode_via [expr {$cascode_y - $cascode_half + 0.3}]
    via1 [expr {$x + $ms1}] $main_via
    via1 [expr {$x + $cs0}] $cascode_via
    via1 [expr {$x + $cs2}] $cascode_via
    rect metal2 [expr {$x + $ms1 - 0.15}] $main_via [expr {$x + $ms1 + 0.15}] [expr {$sa_y + 0.15}]
    rect metal2 [expr {$x + $cs0 - 0.15}] [expr {$sa_y - 0.15}] [expr {$x + $cs2 + 0.15}] \
        [expr {$sa_y + 0.15}]
    foreach offset [list $cs0 $cs2] {
        rect metal2 [expr {$x + $offset - 0.15}] [expr {$sa_y - 0.15}] \
            [expr {$x + $offset + 0.15}] $cascode_via
    }
    if {$kind eq "unit"} {
        stub top $drain_net($net) [expr {$x + $cs1}] [expr {$cascode_y + $cascode_half - 0.3}]
    } else {
        # replica: cascode drain to its own top gate contacts (VB, diode)
        lassign $mos(pair_cascode,gate) gx0 gy0 gx1 gy1
        rect metal1 [expr {$x + $gx0}] [expr {$cascode_y + $gy0}] [expr {$x + $gx1}] \
            [expr {$cascode_y + $gy1}]
        rect metal1 [expr {$x + $cs1 - 0.115}] [expr {$cascode_y + $cascode_half - 0.2}] \
            [expr {$x + $cs1 + 0.115}] [expr {$cascode_y + $gy0 + 0.05}]
    }
}

# dummy: main and cascode under one metal1 plate, tied to the well's ring when it ends the
# well, otherwise to the well's track
proc dummy {name x net ring_x} {
    global mos main_y cascode_y unit_low unit_high
    place $mos(pair_main,cell)    ${name}_main    $x $main_y
    place $mos(pair_cascode,cell) ${name}_cascode $x $cascode_y
    set half [expr {[lindex $mos(pair_main,stripes) end] + 0.115}]
    if {$ring_x eq ""} {
        rect metal1 [expr {$x - $half}] $unit_low [expr {$x + $half}] $unit_high
        stub top $net $x [expr {$unit_high - 0.3}]
        return [list [expr {$x - $half}] [expr {$x + $half}]]
    }
    set x0 [expr {min($x - $half, $ring_x - 0.2)}]
    set x1 [expr {max($x + $half, $ring_x + 0.2)}]
    rect metal1 $x0 $unit_low $x1 $unit_high
    rect viali [expr {$ring_x - 0.085}] [expr {$unit_low + 0.2}] [expr {$ring_x + 0.085}] \
        [expr {$unit_high - 0.2}]
    return [list $x0 $x1]
}

set x 0.0
set first_unit ""
set last_unit ""
set gap_centres {}
set bridges {}
foreach line [split [string trim $wells] "\n"] {
    set slots [lassign $line well net gap]
    if {$gap ne ""} {
        set gap [expr [subst $gap]]
        lappend gap_centres [expr {$x + $ring_nwell + $gap / 2.0}]
        set x [expr {$x + 2 * $ring_nwell + $gap}]
    }
    set ring_x0 $x
    set cx [expr {$x + $ring_margin + $unit_edge}]
    set ring_x1 [expr {$ring_x0 + 2 * $ring_margin + [llength $slots] * $unit_pitch - $unit_gap}]
    set k 0
    foreach slot $slots {
        lassign $slot kind name
        if {$kind eq "dummy"} {
            set ring_side ""
            if {$k == 0} {set ring_side $ring_x0}
            if {$k == [llength $slots] - 1} {set ring_side $ring_x1}
            lappend bridges {*}[dummy $name $cx $net $ring_side]
        } else {
            unit $name $cx $kind $net
            if {$first_unit eq ""} {set first_unit $cx}
            set last_unit $cx
        }
        set cx [expr {$cx + $unit_pitch}]
        incr k
    }
    rect nwell [expr {$ring_x0 - $ring_nwell}] [expr {$ring_low - $ring_nwell}] \
        [expr {$ring_x1 + $ring_nwell}] [expr {$ring_high + $ring_nwell}]
    tap_ring n $ring_x0 $ring_low $ring_x1 $ring_high
    # ring tap to the input's track
    set tap_x [expr {$ring_x0 + 0.5}]
    mcon $tap_x $ring_high
    stub top $net $tap_x $ring_high
    set x $ring_x1
}
set pair_x0 [expr {-$ring_nwell}]
set pair_x1 [expr {$x + $ring_nwell}]

# VB: one bar through every unit, bridged on metal2 over the dummies between them, and joined to its
# track in each well gap
set bar_x0 [expr {$first_unit + $main_gx0}]
foreach {plate_x0 plate_x1} $bridges {
    if {$plate_x1 < $first_unit || $plate_x0 > $last_unit} continue
    set end [expr {$plate_x0 - 0.5}]
    set start [expr {$plate_x1 + 0.5}]
    rect metal1 $bar_x0 $vb_bar_low $end $vb_bar_high
    via1 [expr {$end - 0.22}] $sa_y
    via1 [expr {$start + 0.22}] $sa_y
    rect metal2 [expr {$end - 0.22}] [expr {$sa_y - 0.15}] [expr {$start + 0.22}] [expr {$sa_y + 0.15}]
    set bar_x0 $start
}
rect metal1 $bar_x0 $vb_bar_low [expr {$last_unit + $main_gx1}] $vb_bar_high
foreach gx $gap_centres {
    set vb_y $track(top,VB)
    rect metal1 [expr {$gx - 0.25}] $vb_bar_low [expr {$gx + 0.25}] $vb_y
    stub top VB $gx $vb_y
}

# ==============================================================================
# NMOS block: mirror row, then the aux pair, switch and stage 2 with the pmos load
# ==============================================================================
# Each row has its own p-tap ring (VSS), which keeps every n-diffusion within the latch-up
# distance of a tap.
set nmos_x0 [expr {$pair_x0 + 2.0}]
set ring1_high [expr {$mid_channel_end - 1.5}]

# mirror: A B B A mains round A B B A cascodes, every gate on X
set mirror_keys {mirror_main mirror_cascode}
set row1_top [expr {$ring1_high - $ring_margin - [gate_height $mirror_keys]}]
set ring1_low [expr {$row1_top - [row_depth $mirror_keys] - 0.3}]
set m1_channel_y [expr {$ring1_low - 1.2}]
set m1_channel_end [channel row1 $m1_channel_y -1 {VSS NX NY X Y}]

set mirror_group {X
    {M4A1 mirror_main VSS NX}  {M4B1 mirror_main VSS NY}  {M4B2 mirror_main VSS NY}
    {M4A2 mirror_main VSS NX}
    {M3A1 mirror_cascode NX X NX}  {M3B1 mirror_cascode NY Y NY}
    {M3B2 mirror_cascode NY Y NY}  {M3A2 mirror_cascode NX X NX}
    {M4A3 mirror_main VSS NX}  {M4B3 mirror_main VSS NY}  {M4B4 mirror_main VSS NY}
    {M4A4 mirror_main VSS NX}
}
set row1_x1 [mos_row row1 $row1_top $nmos_x0 [list $mirror_group]]

proc nmos_ring {channel_name x0 y0 x1 y1} {
    tap_ring p $x0 $y0 $x1 $y1
    set tap_x [expr {$x0 + 0.5}]
    mcon $tap_x $y0
    stub $channel_name VSS $tap_x $y0
}
set ring_x0 [expr {$nmos_x0 - 1.5}]
nmos_ring row1 $ring_x0 $ring1_low [expr {$row1_x1 - $group_gap + 1.5}] $ring1_high

# multi-finger nets, source on the outer and every other stripe, the drain between
proc finger_nets {key source drain} {
    set nets {}
    set k 0
    foreach offset $::mos($key,stripes) {
        lappend nets [expr {$k % 2 == 0 ? $source : $drain}]
        incr k
    }
    return $nets
}

set row2_keys {aux stage2_main stage2_cascode reset_switch load_main load_cascode}
set load_keys {load_main load_cascode}
set ring2_high [expr {$m1_channel_end - 1.2}]
set row2_top [expr {$ring2_high - 0.6 - $ring_nwell - $ring_margin - [gate_height $row2_keys]}]
set ring2_low [expr {$row2_top - [row_depth $row2_keys] - $ring_margin - $ring_nwell - 0.6}]
set r2_channel_y [expr {$ring2_low - 1.2}]
set r2_channel_end [channel row2 $r2_channel_y -1 \
    {X Y IBA AZ VMID RST YC N2 OUT P2 VBP2 VDD VSS}]

set aux_group_1 [list AZ   [concat {MA1 aux} [finger_nets aux IBA X]]]
set aux_group_2 [list VMID [concat {MA2 aux} [finger_nets aux IBA Y]]]
set stage2_group [list Y \
    [concat {M6M stage2_main} [finger_nets stage2_main VSS N2]] \
    [concat {M6C stage2_cascode} [finger_nets stage2_cascode N2 OUT]]]
set switch_group {RST {SWC reset_switch Y YC}}
set load_x0 [mos_row row2 $row2_top $nmos_x0 \
    [list $aux_group_1 $aux_group_2 $switch_group $stage2_group]]

# pmos load in its own VDD well, inside the row's p-tap ring
set load_group {VBP2
    {M5M1 load_main VDD P2}  {M5M2 load_main VDD P2}  {M5M3 load_main VDD P2}
    {M5M4 load_main VDD P2}
    {M5C1 load_cascode P2 OUT}  {M5C2 load_cascode P2 OUT}  {M5C3 load_cascode P2 OUT}
    {M5C4 load_cascode P2 OUT}
}
set load_ring_x0 [expr {$load_x0 + $ring_nwell}]
set load_x1 [mos_row row2 $row2_top [expr {$load_ring_x0 + $ring_margin - 0.2}] \
    [list $load_group]]
set load_ring_x1 [expr {$load_x1 - $group_gap + $ring_margin}]
set load_ring_high [expr {$row2_top + [gate_height $load_keys] + $ring_margin}]
set load_ring_low [expr {$row2_top - [row_depth $load_keys] - $ring_margin}]
rect nwell [expr {$load_ring_x0 - $ring_nwell}] [expr {$load_ring_low - $ring_nwell}] \
    [expr {$load_ring_x1 + $ring_nwell}] [expr {$load_ring_high + $ring_nwell}]
tap_ring n $load_ring_x0 $load_ring_low $load_ring_x1 $load_ring_high
mcon $load_ring_x1 $load_ring_low
stub row2 VDD $load_ring_x1 $load_ring_low

set ring2_x1 [expr {$load_ring_x1 + $ring_nwell + 1.0}]
nmos_ring row2 $ring_x0 $ring2_low $ring2_x1 $ring2_high
set nmos_ring_x0 $ring_x0
set nmos_ring_x1 [expr {max($ring2_x1, $row1_x1 - $group_gap + 1.5)}]

# ==============================================================================
# Spines, MIM capacitors, tracks and ports
# ==============================================================================
set left_x  [expr {min($pair_x0, $nmos_ring_x0) - 2.0}]
set right_x [expr {max($pair_x1, $nmos_ring_x1) + 2.0}]

set x_spine_x   $left_x
set vss_spine_x [expr {$left_x - $spine_pitch}]
set y_spine_x   $right_x
set vdd_spine_x [expr {$right_x + $spine_pitch}]
set out_spine_x [expr {$right_x + 2 * $spine_pitch}]

spine X   $x_spine_x   {top row1 row2}
spine VSS $vss_spine_x {row1 row2}
spine Y   $y_spine_x   {top row1 row2}
spine VDD $vdd_spine_x {mid row2}

# Cc2 at the right: its top plate over the OUT spine, its bottom plate's strip on the YC spine
lassign $mim(cc2,bottom) b0 b1 b2 b3
lassign $mim(cc2,top)    t0 t1 t2 t3
lassign $mim(cc2,strip)  s0 s1 s2 s3
set mim_low [expr {$track(top,Y) + $track_width / 2.0 + 1.5}]
set cc2_x [expr {$out_spine_x - $t2 + $spine_width / 2.0 + 0.5}]
set cc2_y [expr {$mim_low - $b1}]
place $mim(cc2,cell) XCC2 $cc2_x $cc2_y
set yc_spine_x [expr {$cc2_x + ($s0 + $s2) / 2.0}]
set half [expr {$spine_width / 2.0}]
rect metal4 [expr {$out_spine_x - $half}] $track(row2,OUT) [expr {$out_spine_x + $half}] \
    [expr {$cc2_y + $t1 + 1.0}]
via3 $out_spine_x $track(row2,OUT)
reach row2 OUT $out_spine_x
set strip_half [expr {min($half, ($s2 - $s0) / 2.0)}]
rect metal4 [expr {$yc_spine_x - $strip_half}] $track(row2,YC) [expr {$yc_spine_x + $strip_half}] \
    [expr {$cc2_y + $s1 + 1.0}]
via3 $yc_spine_x $track(row2,YC)
reach row2 YC $yc_spine_x

# Cc mirrored to the left of Cc2, so that its bottom strip faces away; top plates joined on metal4
lassign $mim(cc,bottom) c0 c1 c2 c3
lassign $mim(cc,top)    u0 u1 u2 u3
set cc_x [expr {$cc2_x + $b0 - $mim_gap + $c0}]
set cc_y [expr {$mim_low - $c1}]
place $mim(cc,cell) XCC $cc_x $cc_y h
rect metal4 [expr {$cc_x - $u0 - 1.0}] [expr {$cc_y + $u1 + 1.0}] [expr {$cc2_x + $t0 + 1.0}] \
    [expr {$cc_y + $u3 - 1.0}]
# Cc's bottom plate straight down onto the Y track
rect metal3 [expr {$cc_x - 0.5}] [expr {$track(top,Y) - $track_width / 2.0}] [expr {$cc_x + 0.5}] \
    [expr {$mim_low + 0.5}]
reach top Y [expr {$cc_x - 0.25}]
reach top Y [expr {$cc_x + 0.25}]

draw_tracks

# ports, in the schematic's order, on the tracks' left ends
set index 1
foreach {port channel_name} {
    VDD mid  VSS row1  INP top  INN top  VB top  AZ row2  VMID row2  IBA row2  VBP2 row2
    OUT row2  RST row2
} {
    set y $track($channel_name,$port)
    set x0 [lindex $track_span($channel_name,$port) 0]
    label_port $port $index metal3 $x0 [expr {$y - 0.2}] [expr {$x0 + 0.4}] [expr {$y + 0.2}]
    incr index
}

select top cell
gds write $output_dir/core.gds
cd $output_dir
save core
