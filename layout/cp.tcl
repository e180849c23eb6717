# charge pump: one row of devices between a gate channel below and a drain channel above,
# each net on its own metal2 track, metal1 stubs straight up or down to it
# run from the project root: magic -dnull -noconsole -rcfile <kit magicrc> layout/cp.tcl

# one row for each schematic device: name, model, unit width, length, units, drain, gate,
# source, body. The units are drawn as fingers of that width, so width times units is the
# schematic's W times mult. A resistor's upper end stands in the drain column and its
# lower end in the gate column.
set devices {
    # bias and logic
    M2   nfet_01v8      2    2     1  pbias         ib_cp         vss           vss
    M3   pfet_01v8_lvt  4    1     1  pbias         pbias         vdd           vdd
    M4   nfet_01v8      0.42 0.15  1  ib_cp         enb           vss           vss
    M5   pfet_01v8      0.42 0.15  1  pbias         en            vdd           vdd
    M8   pfet_01v8      0.84 0.15  1  enb           en            vdd           vdd
    M9   nfet_01v8      0.42 0.15  1  enb           en            vss           vss
    M10  pfet_01v8      0.84 0.15  1  presetb       preset        vdd           vdd
    M11  nfet_01v8      0.42 0.15  1  presetb       preset        vss           vss
    M12  nfet_01v8      4    0.15  1  out           preset        vmid          vss
    M13  pfet_01v8_lvt  4    0.35  1  out           presetb       vmid          vdd

    # matching amplifier
    M24  nfet_01v8      2    2     1  match_tail_n  ib_cp         vss           vss
    M25  nfet_01v8_lvt  2    0.5   2  match_source  replica       match_tail_n  vss
    M26  nfet_01v8_lvt  2    0.5   2  match_fold_p  out           match_tail_n  vss
    M27  pfet_01v8_lvt  4    1     1  match_tail_p  pbias         vdd           vdd
    M28  pfet_01v8_lvt  4    0.5   2  match_sink    replica       match_tail_p  match_tail_p
    M29  pfet_01v8_lvt  4    0.5   2  match_fold_n  out           match_tail_p  match_tail_p
    M30  pfet_01v8_lvt  2    1     1  match_source  match_source  vdd           vdd
    M31  pfet_01v8_lvt  2    1     1  up_gate       match_source  vdd           vdd
    M34  pfet_01v8_lvt  2    1     1  match_fold_p  match_fold_p  vdd           vdd
    M35  pfet_01v8_lvt  2    1     1  match_sink    match_fold_p  vdd           vdd
    M32  nfet_01v8      1    1     1  match_sink    match_sink    vss           vss
    M33  nfet_01v8      1    1     1  up_gate       match_sink    vss           vss
    M6   pfet_01v8      0.42 0.15  1  up_gate       en            vdd           vdd
    M36  nfet_01v8      1    1     1  match_fold_n  match_fold_n  vss           vss
    M37  nfet_01v8      1    1     1  match_source  match_fold_n  vss           vss
    R1   res_high_po    1    30    1  match_zero    up_gate       -             vss

    # replica
    M20  pfet_01v8_lvt  6    0.75  2  replica_up    up_gate       vdd           vdd
    M21  pfet_01v8_lvt  1    0.35  1  replica       vss           replica_up    vdd
    M22  nfet_01v8      1    0.35  1  replica       vdd           replica_down  vss
    M23  nfet_01v8      3.5  2     2  replica_down  ib_cp         vss           vss

    # up source and switches
    M14  pfet_01v8_lvt  6    0.75  10 up_drain      up_gate       vdd           vdd
    M15  pfet_01v8_lvt  1    0.35  5  out           upb           up_drain      vdd
    M16  pfet_01v8_lvt  1    0.35  5  buffer        up            up_drain      vdd
    M56  pfet_01v8_lvt  0.95 0.35  5  replica_up    dn            replica_up    vdd
    M57  pfet_01v8_lvt  1.05 0.35  5  replica_up    dnb           replica_up    vdd

    # down sink and switches
    M19  nfet_01v8      3.5  2     10 down_drain    ib_cp         vss           vss
    M17  nfet_01v8      1    0.35  5  out           dn            down_drain    vss
    M18  nfet_01v8      1    0.35  5  buffer        dnb           down_drain    vss
    M54  nfet_01v8      1    0.35  5  replica_down  up            replica_down  vss
    M55  nfet_01v8      1    0.35  5  replica_down  upb           replica_down  vss

    # mirror diode and buffer sink
    M1   nfet_01v8      4    2     1  ib_cp         ib_cp         vss           vss
    M53  nfet_01v8      4    2     11 buffer        ib_cp         vss           vss

    # buffer amplifier
    M38  nfet_01v8      2    2     1  buffer_tail_n ib_cp         vss           vss
    M39  nfet_01v8_lvt  2    0.5   2  buffer_source buffer        buffer_tail_n vss
    M40  nfet_01v8_lvt  2    0.5   2  buffer_fold_p out           buffer_tail_n vss
    M41  pfet_01v8_lvt  4    1     1  buffer_tail_p pbias         vdd           vdd
    M42  pfet_01v8_lvt  4    0.5   2  buffer_sink   buffer        buffer_tail_p buffer_tail_p
    M43  pfet_01v8_lvt  4    0.5   2  buffer_fold_n out           buffer_tail_p buffer_tail_p
    M44  pfet_01v8_lvt  2    1     1  buffer_source buffer_source vdd           vdd
    M45  pfet_01v8_lvt  2    1     1  buffer_gate   buffer_source vdd           vdd
    M48  pfet_01v8_lvt  2    1     1  buffer_fold_p buffer_fold_p vdd           vdd
    M49  pfet_01v8_lvt  2    1     1  buffer_sink   buffer_fold_p vdd           vdd
    M46  nfet_01v8      1    1     1  buffer_sink   buffer_sink   vss           vss
    M47  nfet_01v8      1    1     1  buffer_gate   buffer_sink   vss           vss
    M7   pfet_01v8      0.42 0.15  1  buffer_gate   en            vdd           vdd
    M50  nfet_01v8      1    1     1  buffer_fold_n buffer_fold_n vss           vss
    M51  nfet_01v8      1    1     1  buffer_source buffer_fold_n vss           vss
    M52  pfet_01v8_lvt  8    1     6  buffer        buffer_gate   vdd           vdd
    R2   res_high_po    1    6     1  buffer_zero   buffer_gate   -             vss
}

# the row, left to right. A device named k times is drawn as k cells of units / k fingers
# each (common centroid, ABBA); devices in an interleave group are drawn as one-finger
# cells taken in turn. The sources and sinks stand beside their own switches, and each
# set of gate dummies beside the switches whose gate nets it shares.
set row {
    M2 M3 M4 M5 M8 M9 M10 M11 M12 M13
    M24 M25 M26 M26 M25 M27 M28 M29 M29 M28 M30 M31 M34 M35 M32 M33 M6 M36 M37 R1
    M21 M22
    M14 M20 M14
    {interleave M15 M16} {interleave M54 M55} {interleave M56 M57} {interleave M17 M18}
    M19 M23 M1 M23 M19 M53
    M38 M39 M40 M40 M39 M41 M42 M43 M43 M42 M44 M45 M48 M49 M46 M47 M7 M50 M51 M52 R2
}

# table rows by name
set table [dict create]
foreach line [split $devices \n] {
    set line [string trim $line]
    if {$line eq "" || [string index $line 0] eq "#"} continue
    if {[llength $line] != 9} {
        error "device row needs nine columns: $line"
    }
    dict set table [lindex $line 0] [lrange $line 1 end]
}

# cells of the row, each as name, model, width, length, fingers, drain, gate, source, body
set uses [dict create]
set placed {}
foreach entry $row {
    if {[lindex $entry 0] eq "interleave"} {
        lappend placed {*}[lrange $entry 1 end]
    } else {
        dict incr uses $entry
        lappend placed $entry
    }
}
foreach name [dict keys $table] {
    if {[lsearch -exact $placed $name] < 0} {
        error "$name is in the device table but not in the row"
    }
}
foreach name $placed {
    if {![dict exists $table $name]} {
        error "$name is in the row but not in the device table"
    }
}

proc unit_name {name index} {
    return $name[format %c [expr {97 + $index}]]
}

set pieces {}
set drawn [dict create]
set cells_of [dict create]
foreach entry $row {
    if {[lindex $entry 0] eq "interleave"} {
        set names [lrange $entry 1 end]
        set most 0
        foreach name $names {
            set most [expr {max($most, [lindex [dict get $table $name] 3])}]
        }
        for {set k 0} {$k < $most} {incr k} {
            foreach name $names {
                lassign [dict get $table $name] model w l units drain gate source body
                if {$k < $units} {
                    lappend pieces [list [unit_name $name $k] $model $w $l 1 $drain $gate $source $body]
                    dict lappend cells_of $name [unit_name $name $k]
                }
            }
        }
        continue
    }
    lassign [dict get $table $entry] model w l units drain gate source body
    set count [dict get $uses $entry]
    if {$units % $count} {
        error "$entry: $units units do not split into $count equal cells"
    }
    set label $entry
    if {$count > 1} {
        dict incr drawn $entry
        set label [unit_name $entry [expr {[dict get $drawn $entry] - 1}]]
    }
    lappend pieces [list $label $model $w $l [expr {$units / $count}] $drain $gate $source $body]
    dict lappend cells_of $entry $label
}

# capacitors above the drain channel, each over its amplifier: name, side, top plate,
# bottom plate, device whose first cell it stands above
set capacitors {
    {C1 16 match_zero  replica M27}
    {C2 16 buffer_zero buffer  M41}
    {C3 22 buffer      vss     M41}
}

set ports {up upb dn dnb en preset vmid ib_cp out vdd vss}

set pitch 0.5
set stub 0.23

# rings 0.5 um apart, so that n-wells on one net merge; 1.2 um from an n-well to a
# substrate ring and 2 um between n-wells on different nets
proc spacing {previous well} {
    if {$previous eq $well} {
        return 0.5
    }
    if {$previous eq "" || $well eq ""} {
        return 1.2
    }
    return 2.0
}

proc grid {value} {
    return [expr {round($value * 200) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

proc bounds {cell} {
    set result {}
    foreach value [cellname list property $cell FIXED_BBOX] {
        lappend result [expr {$value / 200.0}]
    }
    return $result
}

proc place {cell name x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent [grid $x]um [grid $y]um
    identify $name
}

# a terminal on metal1 at (x, y) joins its net's track in the given channel
proc terminal {net channel x y} {
    global terminals
    lappend terminals [list $net $channel $x $y]
}

# tap ring tied at its top left corner
proc tie {net x y} {
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect metal1 [expr {$x - 0.115}] [expr {$y - 0.145}] [expr {$x + 0.115}] [expr {$y + 0.145}]
    terminal $net drain $x $y
}

# a net used in both channels crosses the row once, beside its first device;
# returns the room taken after the last ring edge
proc cross {nets} {
    global both crossed edge
    set count 0
    foreach net $nets {
        if {[lsearch -exact $both $net] >= 0 && [lsearch -exact $crossed $net] < 0} {
            lappend crossed $net
            incr count
            terminal $net gate [expr {$edge + 0.6 * $count}] none
            terminal $net drain [expr {$edge + 0.6 * $count}] none
        }
    }
    return [expr {$count ? 0.6 * ($count + 1) : 0.0}]
}

# ring gap after the crossings, wide enough to part two n-wells
proc room {nets previous well} {
    set gap [spacing $previous $well]
    set taken [cross $nets]
    if {$taken > 0 && ($previous ne "" || $well ne "")} {
        set gap 2.0
    }
    return [expr {max($gap, $taken)}]
}

set gate_nets {}
set drain_nets {}
foreach device $pieces {
    lassign $device name model w l nf drain gate source body
    lappend gate_nets $gate
    lappend drain_nets $drain $source $body
}
set both {}
foreach net [lsort -unique $gate_nets] {
    if {[lsearch -exact $drain_nets $net] >= 0} {
        lappend both $net
    }
}
set crossed {}

load cp_parts
set terminals {}
set generated [dict create]

# the row; resistors stand upright, one end to each channel
set edge 0.0
set last_well ""
set row_top 0.0
set centre [dict create]
foreach device $pieces {
    lassign $device name model w l nf drain gate source body
    set well [expr {[string match pfet* $model] ? $body : ""}]
    set x [expr {$edge + [room [list $gate $drain $source $body] $last_well $well]}]
    set key "$model $w $l $nf"
    if {![dict exists $generated $key]} {
        if {$model eq "res_high_po"} {
            set cell [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 \
                w $w l $l guard 1]
        } else {
            set cell [magic::gencell_makecell sky130::sky130_fd_pr__$model \
                w $w l $l nf $nf topc 0 botc 1 guard 1]
        }
        dict set generated $key $cell
    }
    set cell [dict get $generated $key]
    lassign [bounds $cell] left bottom right top
    set cx [grid [expr {$x - $left}]]
    set cy [grid [expr {-$bottom}]]
    place $cell $name $cx $cy
    dict set centre $name $cx
    set edge [expr {$cx + $right}]
    set last_well $well

    if {$model eq "res_high_po"} {
        terminal $drain drain $cx [expr {$cy + $l / 2.0 + 1.0}]
        terminal $gate gate $cx [expr {$cy - $l / 2.0 - 1.0}]
        tie $body [expr {$cx + $left}] [expr {$cy + $top}]
        continue
    }

    # the generator centres the diffusion this far above the origin and draws the gate
    # contacts this far below the diffusion
    if {[string match pfet* $model]} {
        set lift 0.18
        set drop 0.32
    } else {
        set lift 0.155
        set drop 0.275
    }
    set finger [expr {$l + 0.29}]
    set diffusion_top [expr {$cy + $w / 2.0 + $lift}]
    set diffusion_bottom [expr {$cy - $w / 2.0 + $lift}]
    for {set k 0} {$k <= $nf} {incr k} {
        set net [expr {$k % 2 ? $drain : $source}]
        terminal $net drain [expr {$cx + ($k - $nf / 2.0) * $finger}] [expr {$diffusion_top - 0.1}]
    }
    for {set k 0} {$k < $nf} {incr k} {
        terminal $gate gate [expr {$cx + ($k + 0.5 - $nf / 2.0) * $finger}] \
            [expr {$diffusion_bottom - $drop}]
    }
    tie $body [expr {$cx + $left}] [expr {$cy + $top}]
    set row_top [expr {max($row_top, $cy + $top)}]
}

# tracks, one per net in each channel. The switch gates take the tracks next to the row,
# with nets that switch together side by side (upb with dnb, up with dn), one empty track
# apart, and two between the pairs, so that no gate track runs beside its complement.
# en, steady while the pump runs, parts them from ib_cp, which a switch edge would
# otherwise kick and so shift the sinks' charge.
set tracks [dict create gate {upb {} dnb {} {} up {} dn {} en {} ib_cp {}} drain {up_drain {} down_drain {}}]

# the amplifiers' inputs and outputs and the bias lines keep an empty track on either side
set spaced {replica up_gate buffer buffer_gate out ib_cp pbias}

# then the shortest nets nearest the row, so that the local nodes get the shortest stubs
set reach [dict create]
foreach item $terminals {
    lassign $item net channel x
    set key [list $channel $net]
    if {[dict exists $reach $key]} {
        lassign [dict get $reach $key] low high
        dict set reach $key [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    } else {
        dict set reach $key [list $x $x]
    }
}
set order {}
dict for {key range} $reach {
    lappend order [list {*}$key [expr {[lindex $range 1] - [lindex $range 0]}]]
}
foreach item [lsort -real -index 2 $order] {
    lassign $item channel net
    set stack [dict get $tracks $channel]
    if {[lsearch -exact $stack $net] >= 0} continue
    if {$net eq "out"} {
        lappend stack {} {} $net {} {}
    } elseif {[lsearch -exact $spaced $net] >= 0} {
        if {[lindex $stack end] ne ""} {
            lappend stack {}
        }
        lappend stack $net {}
    } else {
        lappend stack $net
    }
    dict set tracks $channel $stack
}
proc track_y {net channel} {
    global tracks pitch row_top
    set index [lsearch -exact [dict get $tracks $channel] $net]
    if {$channel eq "gate"} {
        return [expr {-1.2 - $index * $pitch}]
    }
    return [expr {$row_top + 1.2 + $index * $pitch}]
}
set channel_top [expr {$row_top + 1.2 + [llength [dict get $tracks drain]] * $pitch}]

# capacitors above the drain channel, bottom plate on metal3, top plate on metal4
set x 0.0
foreach capacitor $capacitors {
    lassign $capacitor name side upper lower above
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $side l $side]
    lassign [bounds $cell] left bottom right top
    set x [expr {max($x, [dict get $centre [lindex [dict get $cells_of $above] 0]])}]
    set cx [grid [expr {$x - $left}]]
    set cy [grid [expr {$channel_top + 2.0 - $bottom}]]
    place $cell $name $cx $cy

    set plate_x [expr {$cx + $side / 2.0 - 3.0}]
    set ty [track_y $lower drain]
    rect metal3 [expr {$plate_x - 0.2}] [expr {$ty - 0.25}] [expr {$plate_x + 0.2}] [expr {$cy - $side / 2.0}]
    rect via2 [expr {$plate_x - 0.14}] [expr {$ty - 0.14}] [expr {$plate_x + 0.14}] [expr {$ty + 0.14}]
    lappend terminals [list $lower drain $plate_x none]

    # the top plate lies 0.73 um left of the cell's origin
    set top_x [expr {$cx - 0.73}]
    set ty [track_y $upper drain]
    rect metal4 [expr {$top_x - 0.3}] [expr {$ty - 0.3}] [expr {$top_x + 0.3}] [expr {$cy - $side / 2.0 + 0.5}]
    rect metal3 [expr {$top_x - 0.3}] [expr {$ty - 0.3}] [expr {$top_x + 1.0}] [expr {$ty + 0.3}]
    rect via3 [expr {$top_x - 0.2}] [expr {$ty - 0.2}] [expr {$top_x + 0.2}] [expr {$ty + 0.2}]
    rect via2 [expr {$top_x + 0.56}] [expr {$ty - 0.14}] [expr {$top_x + 0.84}] [expr {$ty + 0.14}]
    lappend terminals [list $upper drain [expr {$top_x + 0.7}] none]

    set x [expr {$cx + $right + 3.0}]
}

# crossings of the row
foreach net $crossed {
    foreach item $terminals {
        lassign $item name channel tx ty
        if {$name eq $net && $ty eq "none"} {
            set y1 [track_y $net gate]
            set y2 [track_y $net drain]
            rect metal1 [expr {$tx - $stub / 2}] [expr {$y1 - 0.2}] [expr {$tx + $stub / 2}] [expr {$y2 + 0.2}]
            foreach y [list $y1 $y2] {
                rect metal1 [expr {$tx - 0.13}] [expr {$y - 0.16}] [expr {$tx + 0.13}] [expr {$y + 0.16}]
                rect via1 [expr {$tx - 0.13}] [expr {$y - 0.13}] [expr {$tx + 0.13}] [expr {$y + 0.13}]
            }
            break
        }
    }
}

# stubs and vias
foreach item $terminals {
    lassign $item net channel tx ty
    if {$ty eq "none"} continue
    set y [track_y $net $channel]
    if {$y > $ty} {
        rect metal1 [expr {$tx - $stub / 2}] $ty [expr {$tx + $stub / 2}] [expr {$y + 0.2}]
    } else {
        rect metal1 [expr {$tx - $stub / 2}] [expr {$y - 0.2}] [expr {$tx + $stub / 2}] $ty
    }
    rect metal1 [expr {$tx - 0.13}] [expr {$y - 0.16}] [expr {$tx + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$tx - 0.13}] [expr {$y - 0.13}] [expr {$tx + 0.13}] [expr {$y + 0.13}]
}

# tracks from their first to their last terminal
foreach channel {gate drain} {
    foreach net [dict get $tracks $channel] {
        if {$net eq ""} continue
        set xs {}
        foreach item $terminals {
            if {[lindex $item 0] eq $net && [lindex $item 1] eq $channel} {
                lappend xs [lindex $item 2]
            }
        }
        set y [track_y $net $channel]
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.5}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.5}]
        rect metal2 $x1 [expr {$y - 0.16}] $x2 [expr {$y + 0.16}]
    }
}

# port labels at the left end of their tracks
foreach net $ports {
    set channel [expr {[lsearch -exact [dict get $tracks drain] $net] >= 0 ? "drain" : "gate"}]
    set y [track_y $net $channel]
    set xs {}
    foreach item $terminals {
        if {[lindex $item 0] eq $net && [lindex $item 1] eq $channel} {
            lappend xs [lindex $item 2]
        }
    }
    set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.5}]
    rect metal2 $x1 [expr {$y - 0.16}] [expr {$x1 + 0.3}] [expr {$y + 0.16}]
    label $net c metal2
    port make
}

# one flat cell
select top cell
flatten cp
load cp
cd build/layout
save cp
gds write cp
cd ../..
quit -noprompt
