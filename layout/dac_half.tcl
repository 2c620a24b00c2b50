# Bridge DAC half layout

set root [pwd]
set outdir $root/build/layout
file mkdir $outdir
cd $outdir
units microns
snap internal
drc off
crashbackups stop

# shapes and vias

proc q {v} { return [expr {round($v * 200.0) / 200.0}] }

proc bx {x1 y1 x2 y2} {
    box [q $x1]um [q $y1]um [q $x2]um [q $y2]um
}

proc rect {layer x1 y1 x2 y2} {
    bx $x1 $y1 $x2 $y2
    paint $layer
}

proc pad {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Stacked vias with 0.4 um pads, so every landing meets the minimum metal area.
proc stack {x y from to} {
    set metals {- m1 m2 m3 m4 m5 m6}
    set vias {- via1 via2 via3 via4 via5}
    for {set level $from} {$level < $to} {incr level} {
        if {$level == 5} {
            pad m6 $x $y 0.82
            pad via5 $x $y 0.31
        } else {
            pad [lindex $metals $level] $x $y 0.2
            pad [lindex $metals [expr {$level + 1}]] $x $y 0.2
            pad [lindex $vias $level] $x $y 0.1
        }
    }
}

proc label_on {text layer x1 y1 x2 y2} {
    bx $x1 $y1 $x2 $y2
    label $text c $layer
}

proc place {cell x y} {
    box [q $x]um [q $y]um [q $x]um [q $y]um
    getcell $cell child 0 0 parent [q $x]um [q $y]um
}

# Read the label centres of a saved cell, in microns.
proc cell_labels {cell} {
    set file [open $cell.mag]
    set scale 0.01
    set found {}
    foreach line [split [read $file] "\n"] {
        if {[lindex $line 0] eq "magscale"} {
            set scale [expr {0.01 * [lindex $line 1] / [lindex $line 2]}]
        } elseif {[lindex $line 0] eq "rlabel"} {
            set x [expr {([lindex $line 2] + [lindex $line 4]) * 0.5 * $scale}]
            set y [expr {([lindex $line 3] + [lindex $line 5]) * 0.5 * $scale}]
            lappend found [list [lindex $line 7] $x $y]
        }
    }
    close $file
    return $found
}

# capacitor cells
# The top-plate contact covers 45% of the width, which takes the extracted
# fringe of TopMetal1 onto its bottom plate from 0.36 to 0.14 fF and onto the
# substrate from 0.52 to 0.38 fF a unit.
proc make_cap {name side coverage} {
    load $name
    sg13g2::cap_cmim_draw [dict merge [sg13g2::cap_cmim_defaults] \
        [list w $side l $side ccov $coverage doports 0]]
    save $name
}
make_cap unit_cap 4 45
make_cap bridge_cap 4.35 45
make_cap trim_cap 2.81 50

# transistor cells, measured once drawn
array set device {}
proc make_mos {kind width length fingers} {
    global device
    set name [string map {. p} "${kind}_w${width}_l${length}_f${fingers}"]
    if {[info exists device($name)]} { return $name }
    load $name
    set parameters [list w $width l $length nf $fingers topc 1 botc 0 viagate 0 doports 1]
    if {$kind eq "n"} {
        sg13g2::sg13_lv_nmos_draw [dict merge [sg13g2::sg13_lv_nmos_defaults] $parameters]
    } else {
        sg13g2::sg13_lv_pmos_draw [dict merge [sg13g2::sg13_lv_pmos_defaults] $parameters]
    }
    save $name

    # Lift the gate contacts by 0.15 um and fill the poly below: the
    # generator leaves them too close to the source and drain metal of
    # narrow fingers.
    set lift 0.15
    select top cell
    lassign [box values] x1 y1 x2 y2
    set gy {}
    set gxs {}
    foreach item [cell_labels $name] {
        lassign $item text x y
        if {[string match G* $text]} { set gy $y; lappend gxs $x }
    }
    bx $x1 [expr {$gy - 0.16}] $x2 [expr {$y2 + 0.01}]
    select area pc,poly,m1
    move n ${lift}um
    select clear
    foreach x $gxs {
        rect poly [expr {$x - $length / 2.0}] [expr {$gy - 0.22}] [expr {$x + $length / 2.0}] [expr {$gy + 0.01}]
    }
    select top cell
    set bbox [box values]
    save $name
    set drains {}
    set sources {}
    set gates {}
    set stripe_y 0
    foreach item [cell_labels $name] {
        lassign $item text x y
        switch -glob $text {
            D* { lappend drains $x; set stripe_y $y }
            S* { lappend sources $x }
            G* { lappend gates [list $x $y] }
        }
    }
    # drop the generator's labels, the top cell names every net
    select top cell
    erase labels
    save $name
    # The generator labels every stripe but the last one.
    set first [tcl::mathfunc::min {*}$drains]
    set pitch [expr {[tcl::mathfunc::min {*}$sources] - $first}]
    set drains {}
    set sources {}
    for {set i 0} {$i <= $fingers} {incr i} {
        if {$i % 2 == 0} {
            lappend drains [expr {$first + $i * $pitch}]
        } else {
            lappend sources [expr {$first + $i * $pitch}]
        }
    }
    set device($name) [list $bbox $drains $sources $gates $stripe_y]
    load dac_half
    return $name
}

# Split a width into fingers of at most 2 um on the 10 nm grid.
proc fingers {width} {
    set count [expr {int(ceil($width / 2.0 - 1e-9))}]
    while {abs(round($width / $count * 100.0) - $width / $count * 100.0) > 1e-6} {
        incr count
    }
    return $count
}

# Place a transistor with its top-left corner at (left, top) and bring its
# terminals out on Metal3 bars: gate at the top, source and drain below.
# Returns the bottom of the slot and the y of the gate, source and drain bars.
proc mos {kind width length left top} {
    global device
    set count [fingers $width]
    set finger [expr {round($width / $count * 100.0) / 100.0}]
    set name [make_mos $kind $finger $length $count]
    lassign $device($name) bbox drains sources gates stripe_y
    lassign $bbox x1 y1 x2 y2
    set ox [expr {$left - $x1}]
    set oy [expr {$top - $y2}]
    place $name $ox $oy

    # gates joined on Metal2, one via up
    set gxs {}
    foreach gate $gates { lappend gxs [lindex $gate 0] }
    set gy [expr {[lindex $gates 0 1] + $oy}]
    set gmin [expr {[tcl::mathfunc::min {*}$gxs] + $ox}]
    set gmax [expr {[tcl::mathfunc::max {*}$gxs] + $ox}]
    set right [expr {$x2 + $ox}]
    set gate_x [expr {[lindex [lsort -real [concat $drains $sources]] end] + $ox + 0.5}]
    rect m1 [expr {$gmin - 0.215}] [expr {$gy - 0.105}] [expr {$gate_x + 0.2}] [expr {$gy + 0.105}]
    stack $gate_x $gy 1 3

    # source and drain stripes down to their bars
    set bottom [expr {$y1 + $oy}]
    set ys [expr {$bottom - 0.35}]
    set yd [expr {$ys - 0.6}]
    set sy [expr {$stripe_y + $oy}]
    foreach x [concat $sources $drains] {
        set x [expr {$x + $ox}]
        rect m1 [expr {$x - 0.13}] [expr {$sy - 0.45}] [expr {$x + 0.13}] $sy
    }
    foreach x $sources {
        set x [expr {$x + $ox}]
        rect m2 [expr {$x - 0.1}] [expr {$ys - 0.15}] [expr {$x + 0.1}] $sy
        pad via2 $x $ys 0.1
    }
    foreach x $drains {
        set x [expr {$x + $ox}]
        rect m2 [expr {$x - 0.1}] [expr {$yd - 0.15}] [expr {$x + 0.1}] $sy
        pad via2 $x $yd 0.1
    }
    return [list [expr {$yd - 0.15}] $gy $gate_x $ys [expr {[lindex $sources 0] + $ox}] \
        $yd [expr {[lindex $drains 0] + $ox}] $right]
}

# Metal3 bar from a terminal to a Metal4 track, with the via at the track.
proc bar {from y to} {
    rect m3 [expr {$from - 0.15}] [expr {$y - 0.15}] [expr {$to + 0.15}] [expr {$y + 0.15}]
    pad via3 $to $y 0.1
}

proc track {x ylo yhi} {
    rect m4 [expr {$x - 0.15}] [expr {$ylo - 0.15}] [expr {$x + 0.15}] [expr {$yhi + 0.15}]
}

proc tap {kind x1 x2 top} {
    if {$kind eq "p"} { set diff psd; set contact psc } else { set diff nsd; set contact nsc }
    rect $diff $x1 [expr {$top - 1.5}] $x2 [expr {$top - 0.5}]
    rect $contact [expr {$x1 + 0.07}] [expr {$top - 1.43}] [expr {$x2 - 0.07}] [expr {$top - 0.57}]
    rect m1 $x1 [expr {$top - 1.45}] $x2 [expr {$top - 0.1}]
    return [expr {$top - 0.4}]
}

# floor plan
# Rows from the top: dummy ring, MSB rows A0 and A1, the central group B0 to
# B2 with the bridge in the middle, MSB rows C0 and C1, dummy ring.
load dac_half
set rowy [dict create R1 30.8 A0 24.4 A1 18.0 B0 6.4 B1 0.0 B2 -6.4 C0 -18.0 C1 -24.4 R2 -30.8]
set ring_west -13.5
set ring_east 55.5
set gap_c [expr {([dict get $rowy C0] + [dict get $rowy C1]) / 2.0}]
set spare_x 18.0
set bridge_x 21.0
set contact_x 23.81
proc msb_x {column} { return [expr {6.0 * $column}] }
proc band_x {column} { return [expr {3.0 + 6.0 * $column}] }

# MSB sites in common centroid, point symmetric about the bridge
# The bridge route meets the top plate between the units of column 4 in rows
# C0 and C1 and adds about 0.2 fF to each of them, so a 4C and a 16C unit
# sit there, where that costs the least weight error.
set msb_sites {
    A0 {bm4 bm4 bm3 bm4 bm3 bm4 bm4 bm4}
    A1 {bm4 bm3 bm1 bm2 bm0 bm2 bm3 bm4}
    C0 {bm4 bm3 bm2 spare bm2 bm1 bm3 bm4}
    C1 {bm4 bm4 bm4 bm3 bm4 bm3 bm4 bm4}
}

# central group, LSB array around the bridge with the trim beside it
set band_sites {
    B0 {bl3 bl3 bl2 bl0 bl2 bl3 bl3}
    B1 {bl1 bt1 bt2 bridge bt2 bt0 bl1}
    B2 {bl3 bl3 bl2 bd bl2 bl3 bl3}
}

# units and their bottom plates
set units {}
foreach {row nets} $msb_sites {
    for {set column 0} {$column < 8} {incr column} {
        lappend units [list [lindex $nets $column] [msb_x $column] [dict get $rowy $row] unit_cap 2.0]
    }
}
foreach {row nets} $band_sites {
    for {set column 0} {$column < 7} {incr column} {
        set net [lindex $nets $column]
        set cell unit_cap
        set half 2.0
        if {$net eq "bridge"} { set cell bridge_cap; set half 2.175 }
        if {$net eq "bt0"} { set cell trim_cap; set half 1.405 }
        lappend units [list $net [band_x $column] [dict get $rowy $row] $cell $half]
    }
}
foreach unit $units {
    lassign $unit net x y cell
    place $cell $x $y
}

# Widen the bottom plates of the central group to 0.3 um gaps, so the fringe
# of the LSB plates ends on plates of its own array and not on the
# substrate. Plates facing the bridge and the LSB reset contact keep their
# gap.
foreach unit $units {
    lassign $unit net x y cell
    if {$net ne "bridge" && abs($y) < 7.0} {
        set west [expr {$x - 2.85}]
        set east [expr {$x + 2.85}]
        set south [expr {$y - 3.05}]
        set north [expr {$y + 3.05}]
        if {abs($y) < 0.1 && abs($x - 15.0) < 0.1} { set east [expr {$x + 2.6}] }
        if {abs($y) < 0.1 && abs($x - 27.0) < 0.1} { set west [expr {$x - 2.6}] }
        if {abs($x - 21.0) < 0.1} {
            if {$y > 0} { set south [expr {$y - 2.6}] } else { set north [expr {$y + 2.6}] }
        }
        if {abs($x - 9.0) < 0.1 && $y > 0} { set south [expr {$y - 2.6}] }
        if {abs($x - 9.0) < 0.1 && abs($y) < 0.1} { set north [expr {$y + 2.6}] }
        rect m5 $west $south $east $north
    }
}

# ring of dummy units, both plates on vss
set ring {}
foreach row {R1 A0 A1 B0 B1 B2 C0 C1 R2} {
    lappend ring [list $ring_west [dict get $rowy $row]]
}
for {set column 0} {$column < 8} {incr column} {
    lappend ring [list [msb_x $column] [dict get $rowy R2]]
}
foreach row {R2 C1 C0 B2 B1 B0 A1 A0 R1} {
    lappend ring [list $ring_east [dict get $rowy $row]]
}
for {set column 7} {$column >= 0} {incr column -1} {
    lappend ring [list [msb_x $column] [dict get $rowy R1]]
}
foreach site $ring {
    place unit_cap {*}$site
}
set previous [lindex $ring end]
foreach site $ring {
    lassign $previous xa ya
    lassign $site xb yb
    if {$ya == $yb} {
        rect m5 [expr {min($xa, $xb)}] [expr {$ya - 0.5}] [expr {max($xa, $xb)}] [expr {$ya + 0.5}]
        rect m6 [expr {min($xa, $xb)}] [expr {$ya - 0.82}] [expr {max($xa, $xb)}] [expr {$ya + 0.82}]
    } else {
        rect m5 [expr {$xa - 0.5}] [expr {min($ya, $yb)}] [expr {$xa + 0.5}] [expr {max($ya, $yb)}]
        rect m6 [expr {$xa - 0.82}] [expr {min($ya, $yb)}] [expr {$xa + 0.82}] [expr {max($ya, $yb)}]
    }
    set previous $site
}
stack -6.5 [dict get $rowy R1] 5 6
label_on vss m6 [expr {$ring_west - 0.5}] [dict get $rowy R1] [expr {$ring_west + 0.5}] [expr {[dict get $rowy R1] + 0.5}]

# MSB top plate
# Straps run along every row and join each column to its inner row; the two
# halves meet in bars beside the central group. The outer rows get a strap of
# their own, which joins nothing new, so that every unit has the same
# TopMetal1 over the margin of its bottom plate and its fringe scales with
# the unit count of the group. The straps leave out the spare site.
foreach {outer inner} {A0 A1 C1 C0} {
    set yo [dict get $rowy $outer]
    set yi [dict get $rowy $inner]
    for {set column 0} {$column < 8} {incr column} {
        set x [msb_x $column]
        if {[lindex [dict get $msb_sites $inner] $column] eq "spare"} { continue }
        rect m6 [expr {$x - 0.82}] [expr {min($yo, $yi)}] [expr {$x + 0.82}] [expr {max($yo, $yi)}]
    }
    if {"spare" in [dict get $msb_sites $inner]} {
        rect m6 -9.02 [expr {$yi - 0.82}] [expr {$spare_x - 2.6}] [expr {$yi + 0.82}]
        rect m6 [expr {$spare_x + 2.6}] [expr {$yi - 0.82}] 51.02 [expr {$yi + 0.82}]
    } else {
        rect m6 -9.02 [expr {$yi - 0.82}] 51.02 [expr {$yi + 0.82}]
    }
    rect m6 -3.2 [expr {$yo - 0.82}] 45.2 [expr {$yo + 0.82}]
}
set bar_y [expr {[dict get $rowy A1] + 0.82}]
rect m6 -9.02 -$bar_y -7.38 $bar_y
rect m6 49.38 -$bar_y 51.02 $bar_y
label_on top m6 -9.02 -1.0 -7.38 1.0

# grounded strips in the row gaps
# The column straps cross the gaps between the two rows of each half above
# bottom-plate tracks. A Metal5 strip on vss shields the tracks there.
foreach {upper lower} {A0 A1 C0 C1} {
    set y [expr {([dict get $rowy $upper] + [dict get $rowy $lower]) / 2.0}]
    if {$upper eq "C0"} {
        rect m5 $ring_west [expr {$y - 0.3}] [expr {$contact_x - 0.55}] [expr {$y + 0.3}]
        rect m5 [expr {$contact_x + 0.55}] [expr {$y - 0.3}] $ring_east [expr {$y + 0.3}]
    } else {
        rect m5 $ring_west [expr {$y - 0.3}] $ring_east [expr {$y + 0.3}]
    }
}

# LSB node
# The straps form a tree: every column joins B0 to B2, row B1 is strapped
# on either side of the bridge, and the two sides meet in row B0 over the
# bridge. The bridge joins only upwards and no strap runs along the shield,
# so the LSB node sees little but its own plates.
for {set column 0} {$column < 7} {incr column} {
    set x [band_x $column]
    if {$column == 3} {
        rect m6 [expr {$x - 0.82}] 0 [expr {$x + 0.82}] 6.4
    } else {
        rect m6 [expr {$x - 0.82}] -6.4 [expr {$x + 0.82}] 6.4
    }
}
foreach {row from to} {B1 0 2 B1 4 6 B0 2 4 B2 2 3} {
    set y [dict get $rowy $row]
    rect m6 [band_x $from] [expr {$y - 0.82}] [band_x $to] [expr {$y + 0.82}]
}
label_on lsb m6 [expr {[band_x 1] - 0.5}] 5.9 [expr {[band_x 1] + 0.5}] 6.9

# grounded shield around the central group
# It keeps 1.64 um from the MSB plates and as far as it can from the LSB
# straps, whose sidewall coupling to it counts in Cp,L.
set lane [expr {[dict get $rowy A1] - 1.8 - 1.66}]
rect m6 -5.7 [expr {$lane - 1.64}] 47.7 $lane
rect m6 -5.7 -$lane 47.7 [expr {1.64 - $lane}]
rect m6 -5.7 -$lane -4.06 $lane
rect m6 46.06 -$lane 47.7 $lane
pad via5 -4.88 0 0.31
label_on vss m6 -5.7 -1.0 -4.06 1.0
rect m5 -11.5 -0.5 -4.45 0.5

# spare MSB site as a dummy
# Both plates go to vss, the top plate up to the shield and the bottom plate
# into the grounded strip below it, so the neighbours see no top plate here.
set spare_y [dict get $rowy C0]
rect m6 [expr {$spare_x - 0.82}] [expr {$spare_y + 1.0}] [expr {$spare_x + 0.82}] -$lane
rect m5 [expr {$spare_x - 0.5}] $gap_c [expr {$spare_x + 0.5}] [expr {$spare_y - 2.5}]

# The unit below the spare gets a short strap over the margin of its bottom
# plate, up to the TopMetal1 space from the spare, so that its fringe comes
# close to that of the other units.
set below_y [dict get $rowy C1]
rect m6 [expr {$spare_x - 0.82}] [expr {$below_y + 1.0}] [expr {$spare_x + 0.82}] [expr {$spare_y - 1.8 - 1.64}]

# bottom-plate tracks
# Tracks are Metal4 lines on a 0.6 um grid, each under its units' plates.
# Where they cross the central group they keep off the LSB straps and the
# bridge, so the LSB node only sees its own plates.
array set taken {}
proc slot_free {x ylo yhi} {
    global taken
    set key [expr {round($x / 0.6)}]
    if {![info exists taken($key)]} { return 1 }
    foreach span $taken($key) {
        lassign $span a b
        if {$ylo < $b + 0.6 && $yhi > $a - 0.6} { return 0 }
    }
    return 1
}
proc take {x ylo yhi} {
    global taken
    lappend taken([expr {round($x / 0.6)}]) [list $ylo $yhi]
}
proc first_free {candidates ylo yhi} {
    foreach x $candidates {
        if {[slot_free $x $ylo $yhi]} {
            take $x $ylo $yhi
            return $x
        }
    }
    error "no free track between $ylo and $yhi among $candidates"
}

# channel below the array
set channel_nets {vss vcm bm4 bm3 bm2 bm1 bm0 bl3 bl2 bl1 bl0 bd vdd vrefp}
set channel_top [expr {[dict get $rowy R2] - 3.8}]
array set busy {}
array set bus_x {}
proc on_bus {net x} {
    global bus_x
    lappend bus_x($net) $x
}
set index 0
foreach net $channel_nets {
    set busy($net) [expr {$channel_top - 0.3 - 1.2 * $index}]
    incr index
}
set channel_bottom [expr {$busy(vrefp) - 0.3}]

# reserved spots: LSB reset contact, bridge route and its shield
take 9.0 2.6 3.8
foreach x {19.8 20.4 21.0 21.6 22.2} { take $x [expr {$gap_c - 0.5}] 14.0 }
foreach x {22.2 22.8 23.4 24.0} { take $x [expr {$gap_c - 0.5}] [expr {$gap_c + 0.5}] }

set bottom_tracks {}
proc add_tracks {net members candidates} {
    global busy bottom_tracks
    set ytop -1e9
    foreach member $members {
        lassign $member y half
        set ytop [expr {max($ytop, $y - $half - 0.3)}]
    }
    set x [first_free $candidates $busy($net) $ytop]
    track $x $busy($net) $ytop
    pad via3 $x $busy($net) 0.1
    on_bus $net $x
    foreach member $members {
        lassign $member y half
        pad via4 $x [expr {$y - $half - 0.3}] 0.1
    }
    lappend bottom_tracks [list $net $x]
}

proc msb_candidates {column through_band} {
    set x [msb_x $column]
    set list {}
    if {$through_band} {
        set offsets {-1.8 -1.2 -0.6 0.6 1.2 1.8}
    } else {
        set offsets {-1.8 -1.2 -0.6 0.6 1.2 1.8 0.0}
    }
    foreach offset $offsets {
        set candidate [expr {$x + $offset}]
        # keep MSB tracks from under the bridge plate
        if {$through_band && $candidate > 18.0 && $candidate < 24.0} { continue }
        lappend list $candidate
    }
    return $list
}

# MSB groups, column by column
for {set column 0} {$column < 8} {incr column} {
    foreach rows {{A0 A1} {C0 C1}} {
        set groups [dict create]
        foreach row $rows {
            set net [lindex [dict get $msb_sites $row] $column]
            if {$net eq "spare"} { continue }
            dict lappend groups $net [list [dict get $rowy $row] 2.0]
        }
        dict for {net members} $groups {
            add_tracks $net $members [msb_candidates $column [expr {[lindex $rows 0] eq "A0"}]]
        }
    }
}

# central group, column by column
for {set column 0} {$column < 7} {incr column} {
    set groups [dict create]
    foreach row {B0 B1 B2} {
        set net [lindex [dict get $band_sites $row] $column]
        if {$net eq "bridge"} { continue }
        set half [expr {$net eq "bt0" ? 1.405 : 2.0}]
        dict lappend groups $net [list [dict get $rowy $row] $half]
    }
    set x [band_x $column]
    set candidates {}
    foreach offset {-1.8 1.8 -1.2 1.2 -2.4 2.4 -0.6 0.6} {
        lappend candidates [expr {$x + $offset}]
    }
    dict for {net members} $groups {
        if {[string match bt* $net]} { continue }
        # The unit above the bridge leaves on a Metal3 jog, so that its track
        # does not run under the bridge's bottom plate.
        if {$column == 3 && [llength $members] == 1 && [lindex $members 0 0] > 0} {
            lassign [lindex $members 0] y half
            set yv [expr {$y + $half + 0.3}]
            set xt [first_free {24.6 25.2 25.8 26.4 27.0 27.6} $busy($net) $yv]
            track $xt $busy($net) $yv
            pad via3 $xt $busy($net) 0.1
            on_bus $net $xt
            pad via4 19.2 $yv 0.1
            pad m4 19.2 $yv 0.2
            pad via3 19.2 $yv 0.1
            pad via3 $xt $yv 0.1
            rect m3 [expr {min($xt, 19.2) - 0.2}] [expr {$yv - 0.2}] [expr {max($xt, 19.2) + 0.2}] [expr {$yv + 0.2}]
            take 19.2 [expr {$yv - 0.3}] [expr {$yv + 0.3}]
            continue
        }
        add_tracks $net $members $candidates
    }
}

# ring to vss
add_tracks vss [list [list [dict get $rowy R2] 2.0]] [list $ring_west [expr {$ring_west + 0.6}] [expr {$ring_west - 0.6}]]

# bridge bottom plate to the MSB top plate
# The route runs on Metal3 under a grounded Metal4 cover down to the strip
# between rows C0 and C1, then jogs east to a contact under the top-plate
# strap of column 4. Without the cover the route couples 0.5 fF into the
# dummy LSB unit above it. The top via sits as far west and as low as the
# TopMetal1 enclosure and the Metal5 space allow, away from the 4C plate
# and from the 8C track at 24.6 um.
set plate_y -2.475
pad via4 $bridge_x $plate_y 0.1
pad m4 $bridge_x $plate_y 0.2
pad via3 $bridge_x $plate_y 0.1
rect m3 [expr {$bridge_x - 0.15}] [expr {$gap_c - 0.15}] [expr {$bridge_x + 0.15}] [expr {$plate_y + 0.15}]
rect m3 [expr {$bridge_x - 0.15}] [expr {$gap_c - 0.15}] [expr {$contact_x + 0.15}] [expr {$gap_c + 0.15}]
stack $contact_x $gap_c 3 4
pad via4 $contact_x $gap_c 0.1
pad via5 $contact_x [expr {$gap_c - 0.08}] 0.31
rect m4 [expr {$bridge_x - 0.9}] [expr {$gap_c - 0.9}] [expr {$bridge_x + 0.9}] [expr {$plate_y - 0.46}]
rect m4 [expr {$bridge_x - 1.35}] [expr {-$lane}] [expr {$bridge_x + 1.35}] [expr {$plate_y - 0.46}]
rect m4 [expr {$bridge_x - 0.9}] [expr {$gap_c - 0.9}] [expr {$contact_x - 0.65}] [expr {$gap_c + 0.9}]
pad via4 $bridge_x $gap_c 0.1

# grounded strips beside the bridge
# The bridge plate faces the dummy below and the unit C above across 1 um.
# A Metal5 strip on vss in each gap takes that sidewall coupling off both.
foreach y {-3.3 3.3} {
    rect m5 [expr {$bridge_x - 2.85}] [expr {$y - 0.2}] [expr {$bridge_x + 2.85}] [expr {$y + 0.2}]
    pad via4 $bridge_x $y 0.1
}
track $bridge_x 3.3 [expr {$lane - 0.82}]
stack $bridge_x [expr {$lane - 0.82}] 4 6

# transistors under the array
# The LSB reset sits under the central group next to its contact, and the
# top-plate short west of the array under the end of the row C0 strap, so
# neither node needs a long wire and no top-plate wire passes under a group
# plate. Their gates, sources and ties leave on Metal2.
set local_lines {}
proc local_mos {width length left top drain_x drain_y gate_net source_net tie_x} {
    global local_lines
    lassign [mos n $width $length $left $top] bottom gy gx ys sx yd dx right
    set gate_x [expr {$drain_x - 2.4}]
    set source_x [expr {$drain_x - 1.8}]
    rect m3 [expr {$gx - 0.15}] [expr {$gy - 0.15}] [expr {$gate_x + 0.15}] [expr {$gy + 0.15}]
    stack $gate_x $gy 2 3
    rect m3 [expr {$sx - 0.15}] [expr {$ys - 0.15}] [expr {$source_x + 0.15}] [expr {$ys + 0.15}]
    stack $source_x $ys 2 3
    rect m3 [expr {$dx - 0.15}] [expr {$yd - 0.15}] [expr {$drain_x + 0.15}] [expr {$yd + 0.15}]
    rect m3 [expr {$drain_x - 0.15}] [expr {$yd - 0.15}] [expr {$drain_x + 0.15}] [expr {$drain_y + 0.15}]
    lappend local_lines [list $gate_net $gate_x $gy] [list $source_net $source_x $ys]

    # substrate tie beside the device
    rect psd [expr {$tie_x - 0.5}] [expr {$bottom}] [expr {$tie_x + 0.5}] $top
    rect psc [expr {$tie_x - 0.43}] [expr {$bottom + 0.07}] [expr {$tie_x + 0.43}] [expr {$top - 0.07}]
    rect m1 [expr {$tie_x - 0.45}] [expr {$bottom + 0.02}] [expr {$tie_x + 0.45}] [expr {$top - 0.02}]
    stack $tie_x [expr {($bottom + $top) / 2.0}] 1 2
    lappend local_lines [list vss $tie_x [expr {($bottom + $top) / 2.0}]]
}
stack 9.0 3.2 3 6
local_mos 2.0 0.5 4.4 1.8 9.0 3.2 lrst vcm 3.0
set short_y [dict get $rowy C0]
stack -5.0 $short_y 3 6
local_mos 4.0 0.5 -10.6 [expr {$gap_c - 0.9}] -5.0 $short_y shrt vcm -12.0

# bridge trim switches
# They sit under row B2 with short Metal2 runs to their plates: a trim plate
# floats while its switch is off, and whatever it sees to ground then shunts
# the LSB node in series with the trim capacitor.
set trim_routes {bt1 -4.0 {9.0 2.0} bt2 -4.6 {15.0 2.0 27.0 2.0} bt0 -5.2 {33.0 1.405}}
set trim_drains {bt0 34.5 bt2 40.5 bt1 46.5}
foreach {net y_route plates} $trim_routes {
    set drain_x [dict get $trim_drains $net]
    set xs {}
    foreach {x half} $plates {
        set ym [expr {-$half - 0.3}]
        set candidates {}
        foreach offset {1.2 1.8 2.4 -1.2 -1.8 -2.4} {
            if {$net eq "bt1" && $offset < 0} { continue }
            lappend candidates [expr {$x + $offset}]
        }
        set xp [first_free $candidates [expr {$ym - 0.3}] [expr {$ym + 0.3}]]
        stack $xp $ym 3 4
        pad via4 $xp $ym 0.1
        rect m3 [expr {$xp - 0.15}] $y_route [expr {$xp + 0.15}] $ym
        stack $xp $y_route 2 3
        lappend xs $xp
    }
    lappend xs $drain_x
    rect m2 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {$y_route - 0.15}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] [expr {$y_route + 0.15}]
    stack $drain_x $y_route 2 3
    local_mos 0.3 0.13 [expr {$drain_x - 4.2}] -6.0 $drain_x $y_route btrim[string index $net end] vss [expr {$drain_x - 5.6}]
}
foreach line $local_lines {
    lassign $line net x y
    if {$net eq "vss" || $net eq "vcm"} {
        set ylo $busy($net)
        pad via2 $x $ylo 0.1
        on_bus $net $x
    } else {
        set ylo [expr {$channel_top + 0.5}]
        label_on $net m2 [expr {$x - 0.15}] $ylo [expr {$x + 0.15}] [expr {$ylo + 0.3}]
    }
    rect m2 [expr {$x - 0.15}] [expr {$ylo - 0.15}] [expr {$x + 0.15}] $y
}

# bottom-plate switches
# One column a switch: the reference pair in its own n-well on vrefp, the
# ground and VCM branches, the PMOS of the driver in an n-well on vdd and the
# NMOS of the driver. Every net of the switch has a Metal4 track beside the
# devices; the shared nets rise on Metal2 into the channel.
# The devices of one switch come from the schematic's dac_switch, sized for
# its units and drive. PMOS on vrefp form region R, the unit-scaled NMOS
# region NB, the other PMOS region P and the other NMOS region NL.
proc switch_devices {units drive} {
    global root
    set file [open $root/spice/dac_half.spice]
    set text [read $file]
    close $file
    set inside 0
    set regions [dict create R {} NB {} P {} NL {}]
    foreach line [split $text "\n"] {
        set line [lindex [split $line ";"] 0]
        if {[string match -nocase ".subckt dac_switch *" $line]} { set inside 1; continue }
        if {!$inside} { continue }
        if {[string match -nocase ".ends*" $line]} { break }
        if {![string match -nocase "x*" $line]} { continue }
        set words [regexp -all -inline {\S+} $line]
        lassign $words name d g s b model
        set size [dict create]
        foreach word [lrange $words 6 end] {
            lassign [split $word =] key value
            if {$key ni {w l}} { continue }
            set value [string map {"{" "" "}" "" units $units drive $drive} $value]
            regsub -all {([0-9.]+)u\M} $value {\1} value
            dict set size $key [expr $value]
        }
        set kind [expr {[string match -nocase "*nmos" $model] ? "n" : "p"}]
        set scaled [string match "*units*" $line]
        if {$kind eq "p"} {
            set region [expr {$b eq "vrefp" ? "R" : "P"}]
        } else {
            set region [expr {$scaled ? "NB" : "NL"}]
        }
        dict lappend regions $region [list $kind $d $g $s [dict get $size w] [dict get $size l]]
    }
    return $regions
}
set switch_nets {}
foreach {region list} [switch_devices 16 2] {
    foreach entry $list {
        foreach net [lrange $entry 1 3] {
            if {$net ni $switch_nets} { lappend switch_nets $net }
        }
    }
}
set switches {
    xsd bd park_d up_d 1 1
    xsl0 bl0 park_l0 up_l0 1 1
    xsl1 bl1 park_l1 up_l1 2 1
    xsl2 bl2 park_l2 up_l2 4 1
    xsl3 bl3 park_l3 up_l3 8 2
    xsm4 bm4 park_m4 up_m4 16 2
    xsm3 bm3 park_m3 up_m3 8 2
    xsm2 bm2 park_m2 up_m2 4 1
    xsm1 bm1 park_m1 up_m1 2 1
    xsm0 bm0 park_m0 up_m0 1 1
}
set column_width [expr {5.6 + 0.6 * [llength $switch_nets] + 0.6}]
set device_width 5.6

# Start the row where no supply riser meets a line from under the array.
set column_count [expr {[llength $switches] / 6}]
foreach row_left {-60.0 -60.3 -60.6 -60.9 -61.2 -61.5 -61.8 -62.1 -62.4 -62.7 -63.0} {
    set clear 1
    for {set column 0} {$column < $column_count} {incr column} {
        foreach net {vcm vss} {
            set index [lsearch $switch_nets $net]
            set rx [expr {$row_left + $column * $column_width + $device_width + 0.6 * $index}]
            foreach line $local_lines {
                if {abs([lindex $line 1] - $rx) < 0.6} { set clear 0 }
            }
        }
    }
    if {$clear} { break }
}
set switch_top [expr {$channel_bottom - 1.0}]

# region heights come from the largest switch
proc slot_height {kind width length} {
    global device
    set count [fingers $width]
    set finger [expr {round($width / $count * 100.0) / 100.0}]
    set name [make_mos $kind $finger $length $count]
    lassign [lindex $device($name) 0] x1 y1 x2 y2
    return [expr {$y2 - $y1 + 1.45}]
}
array set region_height {}
foreach {region list} [switch_devices 16 2] {
    set height 0
    foreach entry $list {
        lassign $entry kind d g s width length
        set height [expr {$height + [slot_height $kind $width $length]}]
    }
    set region_height($region) $height
}
set gap 2.0
set region_top(R) [expr {$switch_top - 0.8}]
set region_top(NB) [expr {$region_top(R) - 1.6 - $region_height(R) - $gap}]
set region_top(P) [expr {$region_top(NB) - 1.6 - $region_height(NB) - $gap}]
set region_top(NL) [expr {$region_top(P) - 1.6 - $region_height(P) - 1.6 - $gap}]
set row_bottom [expr {$region_top(NL) - 1.6 - $region_height(NL) - 1.6}]
set row_right [expr {$row_left + $column_count * $column_width}]

# wells and ties across the row
set switch_right $row_right
rect nwell [expr {$row_left - 0.5}] [expr {$region_top(R) - 1.6 - $region_height(R) - 0.3}] \
    [expr {$switch_right + 0.5}] [expr {$region_top(R) + 0.3}]
rect nwell [expr {$row_left - 0.5}] [expr {$region_top(P) - 1.6 - $region_height(P) - 1.9}] \
    [expr {$switch_right + 0.5}] [expr {$region_top(P) + 0.3}]
set tie(R) [tap n $row_left $switch_right $region_top(R)]
set tie(NB) [tap p $row_left $row_right $region_top(NB)]
set tie(P) [tap n $row_left $switch_right $region_top(P)]
set tie(P2) [tap n $row_left $switch_right [expr {$region_top(P) - 1.6 - $region_height(P)}]]
set tie(NL) [tap p $row_left $row_right $region_top(NL)]
set tie(NL2) [tap p $row_left $row_right [expr {$region_top(NL) - 1.6 - $region_height(NL)}]]

# Draw one column of devices and wire them to their tracks. Returns the
# track positions by net.
proc draw_column {left regions nets} {
    global region_top device_width
    set tracks [dict create]
    set index 0
    foreach net $nets {
        dict set tracks $net [expr {$left + $device_width + 0.6 * $index}]
        incr index
    }
    set reach [dict create]
    foreach {region list} $regions {
        set top [expr {$region_top($region) - 1.8}]
        foreach entry $list {
            lassign $entry kind d g s width length
            lassign [mos $kind $width $length [expr {$left + 0.4}] $top] bottom gy gx ys sx yd dx right
            foreach {net y x} [list $g $gy $gx $s $ys $sx $d $yd $dx] {
                set tx [dict get $tracks $net]
                bar $x $y $tx
                dict lappend reach $net $y
            }
            set top [expr {$bottom - 0.3}]
        }
    }
    return [list $tracks $reach]
}

proc finish_tracks {tracks reach rise labels} {
    global busy switch_top row_bottom tie
    dict for {net x} $tracks {
        if {![dict exists $reach $net]} { continue }
        set ys [dict get $reach $net]
        set ylo [tcl::mathfunc::min {*}$ys]
        set yhi [tcl::mathfunc::max {*}$ys]
        if {[dict exists $rise $net]} {
            set yhi [expr {$switch_top - 0.3}]
            rect m3 [expr {$x - 0.15}] [expr {$yhi - 0.3}] [expr {$x + 0.15}] [expr {$yhi + 0.3}]
            pad via3 $x $yhi 0.1
            pad via2 $x $yhi 0.1
            set bus $busy([dict get $rise $net])
            rect m2 [expr {$x - 0.15}] [expr {$yhi - 0.15}] [expr {$x + 0.15}] [expr {$bus + 0.15}]
            pad via2 $x $bus 0.1
            on_bus [dict get $rise $net] $x
        }
        if {[dict exists $labels $net]} {
            set ylo [expr {$row_bottom + 0.3}]
            label_on [dict get $labels $net] m4 [expr {$x - 0.15}] $ylo [expr {$x + 0.15}] [expr {$ylo + 0.3}]
        }
        foreach {supply ties} {vss {NB NL NL2} vdd {P P2} vrefp {R}} {
            if {$net ne $supply} { continue }
            foreach name $ties {
                if {[info exists tie($name)]} {
                    stack $x $tie($name) 1 4
                    set ylo [expr {min($ylo, $tie($name))}]
                    set yhi [expr {max($yhi, $tie($name))}]
                }
            }
        }
        track $x $ylo $yhi
    }
}

set left $row_left
set riser_x {}
foreach {name plate park up units drive} $switches {
    lassign [draw_column $left [switch_devices $units $drive] $switch_nets] tracks reach
    set rise [dict create bot $plate vcm vcm vss vss vdd vdd vrefp vrefp]
    finish_tracks $tracks $reach $rise [dict create park $park up $up]
    foreach net {vcm vss} { lappend riser_x [dict get $tracks $net] }
    set left [expr {$left + $column_width}]
}

# The lines of the transistors under the array must not meet a riser.
foreach line $local_lines {
    set x [lindex $line 1]
    foreach rx $riser_x {
        if {abs($x - $rx) < 0.6} { error "line at $x meets a riser at $rx" }
    }
}

# channel buses and supply labels
# Each bus runs only between its own contacts, so neighbouring bottom plates
# couple over the overlap alone.
foreach net $channel_nets {
    set y $busy($net)
    set xlo [expr {[tcl::mathfunc::min {*}$bus_x($net)] - 0.5}]
    set xhi [expr {[tcl::mathfunc::max {*}$bus_x($net)] + 0.5}]
    rect m3 $xlo [expr {$y - 0.3}] $xhi [expr {$y + 0.3}]
    if {$net in {vss vcm vdd vrefp}} {
        label_on $net m3 $xlo [expr {$y - 0.2}] [expr {$xlo + 0.4}] [expr {$y + 0.2}]
    }
}

# write
save dac_half
gds write dac_half.gds
puts "dac_half written to $outdir"
quit -noprompt
