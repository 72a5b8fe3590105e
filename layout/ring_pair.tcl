# master and slave rings as one common-centroid cell, sky130 magic device generators
# run from the project root: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/ring_pair.tcl

# device sizes of one ring, as type, w and l in um, fingers (the schematic's m), and the fingers joined into one
# drawn finger where that is not 1 (netgen adds parallel widths back)
# the control diode and the bias copy are drawn in four equal parts, one in each of the ring's tuning slots
set sizes {
    diode        {pfet_01v8_lvt 24 0.55 16 2}
    copy         {pfet_01v8_lvt 24 0.55 32 2}
    switch       {pfet_01v8 12 0.15 8 2}
    diode_n      {nfet_01v8 28 1 16 2}
    off          {nfet_01v8 4 0.15 1}
    tail_p       {pfet_01v8_lvt 24 0.55 16 2}
    tail_n       {nfet_01v8 28 1 8 2}
    inv_p        {pfet_01v8 12 0.15 10}
    inv_n        {nfet_01v8 20 0.15 3}
    keep_p       {pfet_01v8 11 0.15 2}
    keep_n       {nfet_01v8 11 0.15 1}
    hold_p       {pfet_01v8 12 0.15 5}
    hold_n       {nfet_01v8 16 0.15 2}
    dummy_p      {pfet_01v8 12 0.15 5}
    dummy_n      {nfet_01v8 16 0.15 2}
    en_p         {pfet_01v8 12 0.15 2}
    en_n         {nfet_01v8 12 0.15 1}
    end_p        {pfet_01v8 12 0.15 1}
    end_n        {nfet_01v8 4 0.15 1}
    kick         {cap_mim_m3_1 4.5 4.5 1}
}

# every cell is written into build/layout, where magic names it by its file name
# stale cells would be loaded and drawn over, so they go first
file mkdir build/layout
cd build/layout
foreach stale [glob -nocomplain *.mag *.gds] {
    file delete $stale
}
snap internal
drc off

# grid and shapes, in um

proc u {x} {
    return [expr {int(round($x * 200.0))}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [u $x1] [u $y1] [u $x2] [u $y2]
    paint $layer
}

proc at {x y half_w half_h} {
    box values [u [expr {$x - $half_w}]] [u [expr {$y - $half_h}]] [u [expr {$x + $half_w}]] [u [expr {$y + $half_h}]]
}

# via1 with the wider enclosure along dir (v or h)
proc via1 {x y dir} {
    at $x $y 0.13 0.13
    paint via1
    if {$dir eq "v"} {
        at $x $y 0.13 0.18
    } else {
        at $x $y 0.18 0.13
    }
    paint m1
    paint m2
}

proc via2 {x y} {
    at $x $y 0.14 0.14
    sky130::via2_draw
}

proc via3 {x y} {
    at $x $y 0.16 0.16
    sky130::via3_draw
}

proc stack {x y} {
    via1 $x $y v
    via2 $x $y
    via3 $x $y
}

# tap column: diffusion, contact, li and a metal1 strip
proc tap {kind x y1 y2} {
    if {$kind eq "n"} {
        set contact nsc
        set diffusion nsd
    } else {
        set contact psc
        set diffusion psd
    }
    rect $diffusion [expr {$x - 0.205}] [expr {$y1 - 0.12}] [expr {$x + 0.205}] [expr {$y2 + 0.12}]
    rect $contact [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2
    rect li [expr {$x - 0.085}] [expr {$y1 - 0.08}] [expr {$x + 0.085}] [expr {$y2 + 0.08}]
    box values [u [expr {$x - 0.085}]] [u [expr {$y1 + 0.06}]] [u [expr {$x + 0.085}]] [u [expr {$y2 - 0.06}]]
    sky130::mcon_draw vert
}

# device cells, one for each size, drawn by the kit's generators

array set made {}

proc device_cell {type w l nf {inner 0} {outer_gate 0}} {
    global made
    set name [string map {. p} "${type}_w${w}_l${l}_nf${nf}"]
    if {$inner} {append name _in}
    if {$outer_gate} {append name _og}
    if {![info exists made($name)]} {
        set generator sky130_fd_pr__$type
        # one gate contact, on the side of the gate channel, and metal1 on a fifth of each source and drain
        # at the end of its via, which more than halves the coupling between a drain and its source
        # an inner device has its drain via at the gate channel's end
        if {[string match pfet* $type]} {
            set contacts {topc 0 botc 1 viadrn -20 viasrc -20}
            if {$inner} {dict set contacts viadrn +20}
        } else {
            set contacts {topc 1 botc 0 viadrn +20 viasrc +20}
            if {$inner} {dict set contacts viadrn -20}
        }
        if {$w < 1.5} {
            set contacts [dict merge $contacts {viadrn 100 viasrc 100}]
        }
        if {$outer_gate} {
            dict set contacts topc [expr {1 - [dict get $contacts topc]}]
            dict set contacts botc [expr {1 - [dict get $contacts botc]}]
        }
        set params [dict merge [sky130::${generator}_defaults] [list w $w l $l nf $nf guard 0] $contacts]
        set here $::current_block
        load $name -silent
        box values 0 0 0 0
        sky130::${generator}_draw $params
        save $name
        load $here -silent
        set made($name) 1
    }
    return $name
}

proc finger_pitch {l nf} {
    if {$nf > 1 && $l < 0.185} {
        return [expr {0.185 + 0.29}]
    }
    return [expr {$l + 0.29}]
}

proc device_width {device} {
    if {$device eq ""} {return 0}
    lassign $device type w l nf
    return [expr {$nf * [finger_pitch $l $nf] + 0.29}]
}

# terminals of one device centred at cx, as {role net x}, before anything is drawn
# a single finger whose gate is its source is tied on metal2 across the device and has no gate terminal
proc device_terminals {device cx {inner 0}} {
    lassign $device type w l nf drain source gate outer
    set outer [expr {$outer eq "outer"}]
    set pitch [finger_pitch $l $nf]
    set terminals {}
    for {set i 0} {$i <= $nf} {incr i} {
        if {$i % 2 == 0} {set role drain; set net $drain} else {set role source; set net $source}
        set x [expr {$cx + ($i - $nf / 2.0) * $pitch}]
        if {$outer && $role eq "source"} {set x [expr {$cx + 0.43}]}
        lappend terminals [list $role $net $x]
    }
    if {$nf == 1 && $gate eq $source} {
        return $terminals
    }
    for {set k 0} {$k < $nf} {incr k} {
        set xg [expr {$cx + ($k - ($nf - 1) / 2.0) * $pitch}]
        if {$outer} {
            lappend terminals [list outergate $gate $xg]
            continue
        }
        if {$inner} {set xg [expr {$xg + 0.3}]}
        lappend terminals [list gate $gate $xg]
    }
    return $terminals
}

# one single-finger device of an inner block, centred at (cx, yc): the drain via sits at the gate channel's end
# and a metal2 vertical takes it to its track there, the gate goes to its track on metal1 and steps aside by 0.3
# to its vias, clear of the drain's metal2; the source via faces the row's own channel
# a device marked outer has its gate contact on the row's own channel instead
# lane_y gives each gate channel net's track; returns the terminals of the row's channel as {role net x y}
proc place_inner {device cx yc kind lane_y} {
    lassign $device type w l nf drain source gate outer
    set outer [expr {$outer eq "outer"}]
    if {$nf != 1} {error "inner block: $type has $nf fingers"}
    set pitch [finger_pitch $l 1]
    set cell [device_cell $type $w $l 1 1 $outer]
    box values [u $cx] [u $yc] [u $cx] [u $yc]
    getcell $cell child 0 0 parent [u $cx] [u $yc]
    if {$kind eq "p"} {set out 1} else {set out -1}
    if {$w < 1.0} {set inset 0.03} else {set inset 0.18}
    set outer_y [expr {$yc + $out * ($w / 2.0 - $inset)}]
    if {$kind eq "p"} {
        set gate_y [expr {$yc - $w / 2.0 - 0.32}]
    } else {
        set gate_y [expr {$yc + $w / 2.0 + 0.275}]
    }
    set x_drain [expr {$cx - $pitch / 2.0}]
    set x_source [expr {$cx + $pitch / 2.0}]

    # drain; on a narrow device its via stays at the far end, away from the gate contact
    set y [dict get $lane_y $drain]
    if {$w < 1.0} {
        set drain_y $outer_y
        via1 $x_drain $drain_y v
    } else {
        set drain_y [expr {$yc - $out * ($w / 2.0 - 0.3)}]
        via1 $x_drain $drain_y h
    }
    rect m2 [expr {$x_drain - 0.13}] [expr {min($drain_y, $y)}] [expr {$x_drain + 0.13}] [expr {max($drain_y, $y)}]
    via2 $x_drain $y

    # an outer gate takes the row's own channel, and the source steps aside from it on metal2
    if {$outer} {
        set source_y [expr {$yc + $out * ($w / 2.0 - 0.3)}]
        via1 $x_source $source_y h
        set x_step [expr {$cx + 0.43}]
        rect m2 $x_source [expr {$source_y - 0.13}] [expr {$x_step + 0.13}] [expr {$source_y + 0.13}]
        if {$kind eq "p"} {
            set outer_gate_y [expr {$yc + $w / 2.0 + 0.275}]
        } else {
            set outer_gate_y [expr {$yc - $w / 2.0 - 0.32}]
        }
        via1 $cx $outer_gate_y v
        return [list [list sd $source $x_step $source_y] [list outergate $gate $cx $outer_gate_y]]
    }

    # source
    via1 $x_source $outer_y v

    # gate, or a tie to the source on metal2 beside the drain's vertical
    if {$gate eq $source} {
        set x_tie [expr {$cx + 0.25}]
        rect m1 [expr {$cx - 0.1}] [expr {$gate_y - 0.18}] [expr {$x_tie + 0.13}] [expr {$gate_y + 0.18}]
        via1 $x_tie $gate_y v
        rect m2 [expr {$x_tie - 0.13}] [expr {min($gate_y, $outer_y)}] [expr {$x_tie + 0.13}] [expr {max($gate_y, $outer_y)}]
    } else {
        set y [dict get $lane_y $gate]
        set x_jog [expr {$cx + 0.3}]
        # the metal1 runs under the vias, 0.3 off the gate's centre and clear of the drain's metal2
        set x_run [expr {$cx + 0.3}]
        rect m1 [expr {$cx - 0.18}] [expr {$gate_y - 0.13}] [expr {$x_run + 0.115}] [expr {$gate_y + 0.13}]
        rect m1 [expr {$x_run - 0.115}] [expr {min($gate_y, $y)}] [expr {$x_run + 0.115}] [expr {max($gate_y, $y)}]
        rect m1 [expr {$x_run - 0.115}] [expr {$y - 0.18}] [expr {$x_jog + 0.13}] [expr {$y + 0.18}]
        via1 $x_jog $y v
        via2 $x_jog $y
    }
    return [list [list sd $source $x_source $outer_y]]
}

# one device centred at (cx, yc)
# source and drain vias face the row's own channel, gate vias face the shared gate channel
# returns terminals as {role net x y}, y at the via
proc place_device {device cx yc kind} {
    lassign $device type w l nf drain source gate
    set pitch [finger_pitch $l $nf]
    set cell [device_cell $type $w $l $nf]
    box values [u $cx] [u $yc] [u $cx] [u $yc]
    getcell $cell child 0 0 parent [u $cx] [u $yc]
    # on a narrow device the via goes to the far end of the contact, clear of the gate contact's metal1
    if {$w < 1.0} {set inset 0.03} else {set inset 0.18}
    if {$kind eq "p"} {
        set sd_y [expr {$yc + $w / 2.0 - $inset}]
        set gate_y [expr {$yc - $w / 2.0 - 0.32}]
    } else {
        set sd_y [expr {$yc - $w / 2.0 + $inset}]
        set gate_y [expr {$yc + $w / 2.0 + 0.275}]
    }
    set terminals {}
    foreach terminal [device_terminals $device $cx] {
        lassign $terminal role net x
        if {$role ne "gate"} {
            via1 $x $sd_y v
            lappend terminals [list sd $net $x $sd_y]
        } else {
            lappend terminals [list gate $net $x $gate_y]
        }
    }
    for {set k 0} {$k < $nf} {incr k} {
        set xg [expr {$cx + ($k - ($nf - 1) / 2.0) * $pitch}]
        via1 $xg $gate_y h
    }
    if {$nf == 1 && $gate eq $source} {
        set xs [expr {$cx + $pitch / 2.0}]
        rect m2 [expr {$xs - 0.13}] [expr {min($gate_y, $sd_y) - 0.13}] [expr {$xs + 0.13}] [expr {max($gate_y, $sd_y) + 0.13}]
    }
    return $terminals
}

# extent of a metal3 track through the given x positions, at least the metal3 minimum area
proc track_extent {xs} {
    set xs [lsort -real $xs]
    set x1 [expr {[lindex $xs 0] - 0.25}]
    set x2 [expr {[lindex $xs end] + 0.25}]
    if {$x2 - $x1 < 0.8} {
        set middle [expr {($x1 + $x2) / 2.0}]
        set x1 [expr {$middle - 0.4}]
        set x2 [expr {$middle + 0.4}]
    }
    return [list $x1 $x2]
}

# horizontal metal3 tracks of one channel, each spanning the x positions in xs_of (net -> list)
# returns {net y x1 x2} for every track drawn
proc channel {track_y terminals xs_of stripes} {
    set drawn {}
    dict for {net y} $track_y {
        foreach terminal $terminals {
            lassign $terminal tx_net tx ty
            if {$tx_net ne $net} continue
            rect m2 [expr {$tx - 0.13}] [expr {min($ty, $y)}] [expr {$tx + 0.13}] [expr {max($ty, $y)}]
            via2 $tx $y
        }
        if {[dict exists $stripes $net]} {
            via3 [dict get $stripes $net] $y
        }
        if {![dict exists $xs_of $net]} continue
        lassign [track_extent [dict get $xs_of $net]] x1 x2
        rect m3 $x1 [expr {$y - 0.17}] $x2 [expr {$y + 0.17}]
        lappend drawn [list $net $y $x1 $x2]
    }
    return $drawn
}

# first-fit packing of nets into shared lanes, by the start of each net's track
proc pack_lanes {nets xs_of} {
    set spans {}
    foreach net $nets {
        if {![dict exists $xs_of $net]} continue
        lappend spans [concat $net [track_extent [dict get $xs_of $net]]]
    }
    set lanes {}
    set ends {}
    foreach span [lsort -real -index 1 $spans] {
        lassign $span net x1 x2
        set placed 0
        for {set i 0} {$i < [llength $lanes]} {incr i} {
            if {$x1 >= [lindex $ends $i] + 0.3} {
                lset lanes $i [concat [lindex $lanes $i] $net]
                lset ends $i $x2
                set placed 1
                break
            }
        }
        if {!$placed} {
            lappend lanes [list $net]
            lappend ends $x2
        }
    }
    return $lanes
}

# one block: nmos source-drain channel, nmos row, shared gate channel, pmos row, pmos source-drain channel
# columns hold a pmos and an nmos device centred on the same x; a shared column has the same gate net on both,
# or a pmos gate on a track above the nmos gate's, so the two gate verticals never meet
# spec keys: columns, psd, gate, nsd (lanes from the bottom up: a net, a list of nets that share one lane, or
# {pack NET...} for nets that may share lanes), stripes (metal4 nets), stripe_first (nets whose stripes are placed
# first), full (shield tracks across the whole block), stripe_at (a stripe's wanted x),
# stripe_from (sd: a stripe stands over its net's source and drain terminals where it has any),
# stripes_through (stripes from the bottom edge to the top, the same whichever way the level above leaves),
# inner (drains in the gate channel, see place_inner), row_p and row_n (row heights), stripe_pitch, track_pitch
proc block {name spec} {
    set ::current_block $name
    load $name -silent
    set margin 1.6
    set column_gap 0.6
    set options [dict merge {row_p 5.5 row_n 5.5 stripe_pitch 1.8 track_pitch 0.7 stripe_from all stripe_first {} full {} stripe_at {} stripes_through {}} $spec]
    set row_half_p [expr {[dict get $options row_p] / 2.0}]
    set row_half_n [expr {[dict get $options row_n] / 2.0}]
    set track_pitch [dict get $options track_pitch]
    set inner [dict exists $options inner]
    set full [dict get $options full]

    # columns
    set placements {}
    set planned {}
    set x $margin
    set tap_x [list 0.8]
    foreach column [dict get $spec columns] {
        if {$column eq "tap"} {
            lappend tap_x [expr {$x + 0.4}]
            set x [expr {$x + 0.8 + $column_gap}]
            continue
        }
        lassign $column pmos nmos
        set width [expr {max([device_width $pmos], [device_width $nmos])}]
        set cx [expr {$x + $width / 2.0}]
        foreach device [list $pmos $nmos] kind {p n} {
            if {$device eq ""} continue
            lappend placements [list $device $cx $kind]
            foreach terminal [device_terminals $device $cx $inner] {
                lassign $terminal role net tx
                if {$role eq "gate" || ($inner && $role eq "drain")} {set where gate} else {set where ${kind}sd}
                if {$role in {gate outergate}} {set role gate} else {set role sd}
                lappend planned [list $where $net $tx $role]
            }
        }
        set x [expr {$x + $width + $column_gap}]
    }
    set width [expr {$x - $column_gap + $margin}]

    # metal4 stripes over the middle of each net's own terminals, at least a stripe pitch apart
    set wanted {}
    foreach net [dict get $spec stripes] {
        set all {}
        set sd {}
        foreach terminal $planned {
            lassign $terminal where tx_net tx role
            if {$tx_net ne $net} continue
            lappend all $tx
            if {$role eq "sd"} {lappend sd $tx}
        }
        if {[dict get $options stripe_from] eq "sd" && [llength $sd] > 0} {set all $sd}
        if {[dict exists $options stripe_at $net]} {
            set mean [dict get $options stripe_at $net]
        } elseif {[llength $all] == 0} {
            set mean [expr {$width / 2.0}]
        } else {
            set mean [expr {[tcl::mathop::+ {*}$all] / [llength $all]}]
        }
        lappend wanted [list $net $mean]
    }
    set wanted [lsort -real -index 1 $wanted]
    set stripe_pitch [dict get $options stripe_pitch]
    set low [expr {$margin + 0.5}]
    set high [expr {$width - $margin - 0.5}]
    set span [expr {([llength $wanted] - 1) * $stripe_pitch}]
    if {$span > $high - $low} {
        set high [expr {$low + $span}]
        set width [expr {$high + $margin + 0.5}]
    }
    # with stripe_first, those nets are placed first and every other stripe takes the free place nearest its own
    set first [dict get $options stripe_first]
    set later {}
    if {[llength $first] > 0} {
        set later [lmap entry $wanted {expr {[lindex $entry 0] in $first ? [continue] : $entry}}]
        set wanted [lmap entry $wanted {expr {[lindex $entry 0] in $first ? $entry : [continue]}}]
    }
    set placed {}
    set previous -1e9
    foreach entry $wanted {
        lassign $entry net mean
        set sx [expr {max($mean, $previous + $stripe_pitch, $low)}]
        lappend placed [list $net $sx]
        set previous $sx
    }
    set excess [expr {$previous - $high}]
    if {$excess > 0} {
        set shifted {}
        set next 1e9
        foreach entry [lreverse $placed] {
            lassign $entry net sx
            set sx [expr {min($sx, $next - $stripe_pitch, $high)}]
            lappend shifted [list $net $sx]
            set next $sx
        }
        set placed [lreverse $shifted]
    }
    foreach entry $later {
        lassign $entry net mean
        set best {}
        for {set step 0} {$step < 2000 && $best eq ""} {incr step} {
            foreach sign {1 -1} {
                set sx [expr {$mean + $sign * $step * 0.05}]
                if {$sx < $low || $sx > $high} continue
                set free 1
                foreach other $placed {
                    if {abs([lindex $other 1] - $sx) < $stripe_pitch - 1e-6} {
                        set free 0
                        break
                    }
                }
                if {$free} {
                    set best $sx
                    break
                }
            }
        }
        if {$best eq ""} {error "$name: no place for the stripe of $net"}
        lappend placed [list $net $best]
    }
    set stripe_x {}
    foreach entry $placed {
        lassign $entry net sx
        dict set stripe_x $net [expr {round($sx * 20.0) / 20.0}]
    }

    # taps at both ends of each row and in tap columns, taken to the supply tracks
    lappend tap_x [expr {$width - 0.8}]
    foreach tx $tap_x {
        lappend planned [list psd vdd $tx sd] [list nsd vss $tx sd]
    }

    # x positions each channel's track of a net must reach
    set xs_of {}
    foreach channel_name {psd gate nsd} {
        set channel_xs {}
        foreach terminal $planned {
            lassign $terminal where net tx
            if {$where eq $channel_name} {dict lappend channel_xs $net $tx}
        }
        set listed [dict keys $channel_xs]
        foreach entry [dict get $spec $channel_name] {
            if {[lindex $entry 0] ne "pack"} {lappend listed {*}$entry}
        }
        foreach net [lsort -unique $listed] {
            if {[dict exists $stripe_x $net]} {dict lappend channel_xs $net [dict get $stripe_x $net]}
        }
        foreach net $full {
            if {$net in $listed} {dict lappend channel_xs $net 0.8 [expr {$width - 0.8}]}
        }
        dict set xs_of $channel_name $channel_xs
    }

    # lanes and vertical plan
    set track_y {}
    set y 0.4
    foreach channel_name {nsd gate psd} {
        if {$channel_name eq "gate"} {
            set y [expr {$y + 0.3}]
            set y_n [expr {$y + $row_half_n}]
            set y [expr {$y_n + $row_half_n}]
        }
        if {$channel_name eq "psd"} {
            set y [expr {$y + 0.3}]
            set y_p [expr {$y + $row_half_p}]
            set y [expr {$y_p + $row_half_p}]
        }
        set lanes {}
        foreach entry [dict get $spec $channel_name] {
            if {[lindex $entry 0] eq "pack"} {
                set lanes [concat $lanes [pack_lanes [lrange $entry 1 end] [dict get $xs_of $channel_name]]]
            } elseif {[llength $entry] > 1} {
                set lane [pack_lanes $entry [dict get $xs_of $channel_name]]
                if {[llength $lane] != 1} {error "$name: the tracks of $entry overlap"}
                lappend lanes [lindex $lane 0]
            } else {
                lappend lanes [list $entry]
            }
        }
        dict set track_y $channel_name {}
        foreach lane $lanes {
            foreach net $lane {
                dict set track_y $channel_name $net [expr {$y + 0.35}]
            }
            set y [expr {$y + $track_pitch}]
        }
        # a terminal with no track of its own net would be left open
        foreach net [dict keys [dict get $xs_of $channel_name]] {
            if {![dict exists $track_y $channel_name $net]} {
                error "$name: net $net has terminals but no track in channel $channel_name"
            }
        }
    }
    set height [expr {$y + 0.4}]

    # devices
    set terminals {}
    foreach placement $placements {
        lassign $placement device cx kind
        if {$kind eq "p"} {set row_y $y_p} else {set row_y $y_n}
        if {$inner} {
            set terminals [concat $terminals [place_inner $device $cx $row_y $kind [dict get $track_y gate]]]
        } else {
            set terminals [concat $terminals [place_device $device $cx $row_y $kind]]
        }
    }

    # each stripe spans its own tracks; the level above carries it on to the bus
    set stripe_ends {}
    dict for {net sx} $stripe_x {
        set ys {}
        foreach channel_name {nsd gate psd} {
            if {[dict exists $track_y $channel_name $net]} {lappend ys [dict get $track_y $channel_name $net]}
        }
        if {[llength $ys] == 0 || $net in [dict get $options stripes_through]} {
            set ys [list 0.17 [expr {$height - 0.17}]]
        }
        set ys [lsort -real $ys]
        set y1 [expr {[lindex $ys 0] - 0.17}]
        set y2 [expr {[lindex $ys end] + 0.17}]
        rect m4 [expr {$sx - 0.17}] $y1 [expr {$sx + 0.17}] $y2
        dict set stripe_ends $net [list $y1 $y2]
    }

    # wells and taps
    rect nwell 0.3 [expr {$y_p - $row_half_p + 0.25}] [expr {$width - 0.3}] [expr {$y_p + $row_half_p - 0.25}]
    foreach tx $tap_x {
        tap n $tx [expr {$y_p - $row_half_p + 0.95}] [expr {$y_p + $row_half_p - 0.95}]
        tap p $tx [expr {$y_n - $row_half_n + 0.95}] [expr {$y_n + $row_half_n - 0.95}]
        set top_y [dict get $track_y psd vdd]
        rect m1 [expr {$tx - 0.115}] $y_p [expr {$tx + 0.115}] $top_y
        via1 $tx $top_y v
        lappend terminals [list sd vdd $tx $top_y]
        set bottom_y [dict get $track_y nsd vss]
        rect m1 [expr {$tx - 0.115}] $bottom_y [expr {$tx + 0.115}] $y_n
        via1 $tx $bottom_y v
        lappend terminals [list sd vss $tx $bottom_y]
    }

    # channels
    set sd_p {}
    set sd_n {}
    set gates {}
    foreach terminal $terminals {
        lassign $terminal role net tx ty
        if {$role eq "gate"} {
            lappend gates [list $net $tx $ty]
        } elseif {$ty > ($y_n + $y_p) / 2.0} {
            lappend sd_p [list $net $tx $ty]
        } else {
            lappend sd_n [list $net $tx $ty]
        }
    }
    set tracks {}
    foreach channel_name {psd gate nsd} channel_terminals [list $sd_p $gates $sd_n] {
        foreach track [channel [dict get $track_y $channel_name] $channel_terminals [dict get $xs_of $channel_name] $stripe_x] {
            lappend tracks [concat $channel_name $track]
        }
    }

    box values 0 0 [u $width] [u $height]
    property FIXED_BBOX "0 0 [u $width] [u $height]"
    save $name
    return [dict create width $width height $height stripe_x $stripe_x row_p $y_p stripe_ends $stripe_ends tracks $tracks]
}

# a device of the table as {type w l fingers drain source gate ?outer?}, with its fingers divided by parts
# a device of fewer fingers than parts is divided in width instead, which netgen merges back in parallel
proc device {group drain source gate {outer ""} {parts 1}} {
    lassign [dict get $::sizes $group] type w l fingers join
    if {$join ne ""} {
        if {$fingers % $join != 0} {error "$group: $fingers fingers do not join by $join"}
        set w [expr {$w * $join}]
        set fingers [expr {$fingers / $join}]
    }
    if {$fingers < $parts} {
        set w [expr {$w * $fingers / double($parts)}]
        set fingers $parts
    }
    if {$fingers % $parts != 0} {error "$group: $fingers fingers do not divide into $parts parts"}
    set device [list $type $w $l [expr {$fingers / $parts}] $drain $source $gate]
    if {$outer ne ""} {lappend device $outer}
    return $device
}

proc widest {groups} {
    set most 0
    foreach group $groups {
        lassign [dict get $::sizes $group] type w l fingers join
        if {$join eq ""} {set join 1}
        set most [expr {max($most, $w * $join)}]
    }
    return $most
}

# a column of the core as single-finger columns, one for each unit, with the nmos units in the first columns
proc unit_columns {column} {
    lassign $column pmos nmos
    set count [expr {max([lindex $pmos 3], [lindex $nmos 3])}]
    set columns {}
    for {set i 0} {$i < $count} {incr i} {
        set pair {}
        foreach device [list $pmos $nmos] {
            if {$device ne "" && $i < [lindex $device 3]} {
                lappend pair [lreplace $device 3 3 1]
            } else {
                lappend pair {}
            }
        }
        lappend columns $pair
    }
    return $columns
}

# tap columns wherever the columns since the last tap grow wider than the latch-up distance allows
proc with_taps {columns} {
    set result {}
    set run 0
    foreach column $columns {
        if {$column eq "tap"} {
            set run 0
        } else {
            lassign $column pmos nmos
            set width [expr {max([device_width $pmos], [device_width $nmos]) + 0.6}]
            if {$run + $width > 20.0} {
                lappend result tap
                set run 0
            }
            set run [expr {$run + $width}]
        }
        lappend result $column
    }
    return $result
}

# a column wider than the limit split into columns of fewer fingers, so that taps can stand between them
proc split_wide {columns limit} {
    set result {}
    foreach column $columns {
        lassign $column pmos nmos
        set width [expr {max([device_width $pmos], [device_width $nmos])}]
        set pieces [expr {int(ceil($width / $limit))}]
        if {$pieces < 2} {
            lappend result $column
            continue
        }
        for {set piece 0} {$piece < $pieces} {incr piece} {
            set pair {}
            foreach device [list $pmos $nmos] {
                if {$device eq ""} {
                    lappend pair {}
                    continue
                }
                set fingers [lindex $device 3]
                set share [expr {($fingers * ($piece + 1)) / $pieces - ($fingers * $piece) / $pieces}]
                if {$share == 0} {
                    lappend pair {}
                } else {
                    lappend pair [lreplace $device 3 3 $share]
                }
            }
            lappend result $pair
        }
    }
    return $result
}

# tuning path of one stage: a quarter of its ring's control diode, bias copy, bias switch, nmos bias diode and
# bias off switch, and the stage's own tails
set tune_spec [dict create \
    columns [with_taps [split_wide [list \
        [list [device diode ictl vdd ictl "" 4] [device diode_n vbn vss vbn "" 4]] \
        [list [device copy copy_d vdd ictl "" 4] [device tail_n rail_n vss vbn]] \
        [list [device tail_p rail_p vdd ictl] {}] \
        [list [device switch vbn copy_d en_b "" 4] [device off vbn vss en_b "" 4]]] 18.0]] \
    psd {rail_p vbn copy_d ictl vdd vss} \
    gate {vbn en_b ictl} \
    nsd {vss vbn rail_n} \
    stripes {vss vdd en_b ictl vbn copy_d rail_p rail_n} \
    stripes_through {vss vdd en_b ictl vbn copy_d rail_p rail_n} \
    row_p [expr {[widest {diode copy tail_p switch}] + 1.5}] \
    row_n [expr {[widest {diode_n tail_n off}] + 1.5}] \
    full {vss}]

# array end: shorted dummies on the tuning rows, at the same heights
set end_spec [dict create \
    columns [list \
        [list [device diode vdd vdd vdd "" 4] [device diode_n vss vss vss "" 2]] \
        [list [device end_p vdd vdd vdd] [device end_n vss vss vss]]] \
    psd [dict get $tune_spec psd] gate {vss none vdd} nsd [dict get $tune_spec nsd] full {vss} \
    stripes {vss vdd} \
    stripes_through {vss vdd} \
    row_p [dict get $tune_spec row_p] \
    row_n [dict get $tune_spec row_n]]

# phase-node devices of one stage, by column: inverters a and b, hold and dummy of out_n, keeper a,
# dummy and hold of out_p, keeper b; stage 0 takes its inputs crossed
proc stage_columns {stage mirrored} {
    set out_p ph$stage
    set out_n ph[expr {$stage + 4}]
    set previous [expr {($stage + 3) % 4}]
    if {$stage == 0} {
        set in_p ph7
        set in_n ph3
    } else {
        set in_p ph$previous
        set in_n ph[expr {$previous + 4}]
    }
    set rail_p rail_p$stage
    set rail_n rail_n$stage
    set columns [list \
        [list [device inv_p $out_n $rail_p $in_p] [device inv_n $out_n $rail_n $in_p]] \
        [list [device inv_p $out_p $rail_p $in_n] [device inv_n $out_p $rail_n $in_n]] \
        [list [device hold_p $out_n vdd en outer] [device dummy_n $out_n vss vss]] \
        [list [device keep_p $out_n $rail_p $out_p] [device keep_n $out_n $rail_n $out_p]] \
        [list [device dummy_p $out_p vdd vdd] [device hold_n $out_p vss en_b outer]] \
        [list [device keep_p $out_p $rail_p $out_n] [device keep_n $out_p $rail_n $out_n]]]
    set columns [concat {*}[lmap column $columns {unit_columns $column}]]
    if {$mirrored} {
        return [lreverse $columns]
    }
    return $columns
}

# one ring's core: the four stages side by side in the order 0 1 3 2, stages 0 and 3 mirrored so that every stage's
# inverters face the stage that drives them; a tap column in the middle and the enable inverter at the end
set core_columns [with_taps [concat [stage_columns 0 1] [stage_columns 1 0] tap [stage_columns 3 1] [stage_columns 2 0] \
    [unit_columns [list [device en_p en_b vdd en outer] [device en_n en_b vss en outer]]]]]
set phases {ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7}
set rails_p {rail_p0 rail_p1 rail_p2 rail_p3}
set rails_n {rail_n0 rail_n1 rail_n2 rail_n3}
set core_spec [dict create \
    columns $core_columns \
    inner 1 \
    psd [list [concat pack $rails_p] vdd en] \
    gate {ph1 {ph0 ph2 en_b} ph3 {ph4 ph6} ph5 ph7} \
    nsd [list vss en en_b [concat pack $rails_n]] \
    stripes [concat $rails_p $rails_n en en_b vdd vss $phases] \
    stripe_from sd \
    stripe_first [concat $phases en_b] \
    stripe_pitch 1.2 \
    row_p [expr {[widest {inv_p keep_p hold_p dummy_p en_p}] + 1.5}] \
    row_n [expr {[widest {inv_n keep_n hold_n dummy_n en_n}] + 1.0}] \
    full {vss}]

set tune [block ring_tune $tune_spec]
set end [block ring_end $end_spec]
set core [block ring_core $core_spec]

# start charge cancel cap: bottom plate on metal3 with a metal4 tab at (w/2 + 0.67, 0), top plate contact at (-0.73, 0),
# metal3 out to w/2 + 0.93 either side
load ring_kick -silent
box values 0 0 0 0
lassign [dict get $sizes kick] kick_type kick_w kick_l
sky130::sky130_fd_pr__${kick_type}_draw [dict merge [sky130::sky130_fd_pr__${kick_type}_defaults] [list w $kick_w l $kick_l]]
save ring_kick

# top cell
load ring_pair -silent
set fence_w 3.0
set tune_w [dict get $tune width]
set tune_h [dict get $tune height]
set end_w [dict get $end width]

# tuning array along x: each slave slot stands where the mirror in x puts its master slot, so both rings' slots
# have their centroid at the centre and see the same neighbours
set order {end {m 0} {s 3} {s 2} {m 1} {s 1} {m 2} {m 3} {s 0} end}
set x 0
set slot_origin {}
set fence_x {}
set index 0
foreach slot $order {
    if {$index > 0} {
        lappend fence_x [expr {$x + $fence_w / 2.0}]
        set x [expr {$x + $fence_w}]
    }
    if {$slot eq "end"} {
        getcell ring_end child 0 0 parent [u $x] 0
        lappend slot_origin [list end $x]
        set x [expr {$x + $end_w}]
    } else {
        getcell ring_tune child 0 0 parent [u $x] 0
        lappend slot_origin [list $slot $x]
        set x [expr {$x + $tune_w}]
    }
    incr index
}
set array_w $x

# buses, master above the array and slave below, each with a vss shield track next to the array
# ictl, vbn and copy_d, which only the array takes, are nearest the array and en, which only the core takes, furthest
set bus_nets [concat vss ictl vbn copy_d vdd en_b $rails_p $rails_n en]
set bus_gap 3.0
# ictl stands further from its neighbours, since its wiring loads the control node
proc bus_pitch {net} {
    if {$net in {vss ictl}} {return 2.4}
    return 1.4
}
set north_y {}
set south_y {}
set offset $bus_gap
foreach net $bus_nets {
    dict set north_y $net [expr {$tune_h + $offset}]
    dict set south_y $net [expr {-$offset}]
    set offset [expr {$offset + [bus_pitch $net]}]
}
set bus_depth [expr {$offset - [bus_pitch en]}]
set north_top [expr {$tune_h + $bus_depth}]
set south_bottom [expr {-$bus_depth}]

# metal4 drops onto a bus, kept for the check that no two nets' drops meet
# each drop is also checked against the other ring's drops mirrored about the array's centre line, so a drop
# that passes has the same neighbours in both rings
set drops {}
proc drop_clear {candidates {clearance 0.7}} {
    set mirrored {}
    foreach drop $::drops {
        lassign $drop other ox oy1 oy2
        lappend mirrored $drop [list $other $ox [expr {$::tune_h - $oy2}] [expr {$::tune_h - $oy1}]]
    }
    set gap [expr {$clearance - 0.4}]
    foreach candidate $candidates {
        lassign $candidate net x y1 y2
        foreach drop $mirrored {
            lassign $drop other ox oy1 oy2
            if {$other eq $net} continue
            if {abs($ox - $x) < $clearance && $y1 < $oy2 + $gap && $oy1 < $y2 + $gap} {return 0}
        }
    }
    return 1
}
proc drop_draw {candidates} {
    foreach candidate $candidates {
        lassign $candidate net x y1 y2 track_y
        rect m4 [expr {$x - 0.17}] $y1 [expr {$x + 0.17}] $y2
        via3 $x $track_y
        lappend ::drops [list $net $x $y1 $y2]
    }
}
# a drop from y_from onto the named track of a bus
proc drop_to {bus_y net x y_from} {
    set y [dict get $bus_y $net]
    return [list $net $x [expr {min($y_from, $y) - 0.17}] [expr {max($y_from, $y) + 0.17}] $y]
}

array set bus_x {}
set tune_ends [dict get $tune stripe_ends]
set end_ends [dict get $end stripe_ends]
foreach entry $slot_origin {
    lassign $entry slot x0
    if {$slot eq "end"} {
        foreach net {vss vdd} {
            set sx [expr {$x0 + [dict get $end stripe_x $net]}]
            drop_draw [list [drop_to $north_y vss $sx [lindex [dict get $end_ends $net] 1]]]
            drop_draw [list [drop_to $south_y vss $sx [lindex [dict get $end_ends $net] 0]]]
        }
        continue
    }
    lassign $slot ring stage
    dict for {net sx_local} [dict get $tune stripe_x] {
        set sx [expr {$x0 + $sx_local}]
        if {$net in {rail_p rail_n}} {set bus_net $net$stage} else {set bus_net $net}
        if {$ring eq "m"} {
            set candidate [drop_to $north_y $bus_net $sx [lindex [dict get $tune_ends $net] 1]]
        } else {
            set candidate [drop_to $south_y $bus_net $sx [lindex [dict get $tune_ends $net] 0]]
        }
        if {![drop_clear [list $candidate]]} {error "tuning drop of $bus_net at $sx meets another net's"}
        drop_draw [list $candidate]
        lappend bus_x($ring,$bus_net) $sx
    }
}

# cores, mirrored about the array's centre line, each over its own bus with its phase tracks on the cell's edge
# both cores stand at one x, found by sliding from the centre until every drop of the core keeps the clearance
# from the array's drops of either ring, since a neighbour that only one ring has would unbalance its wiring
set core_clearance 1.5
set core_w [dict get $core width]
set core_h [dict get $core height]
set core_gap 2.0
set core_ends [dict get $core stripe_ends]
proc core_drops {ring core_x} {
    global core core_ends north_y south_y north_top south_bottom core_gap core_h phases
    set candidates {}
    dict for {net sx_local} [dict get $core stripe_x] {
        if {$net in $phases} continue
        set sx [expr {$core_x + $sx_local}]
        if {$ring eq "m"} {
            lappend candidates [drop_to $north_y $net $sx [expr {$north_top + $core_gap + [lindex [dict get $core_ends $net] 0]}]]
        } else {
            lappend candidates [drop_to $south_y $net $sx [expr {$south_bottom - $core_gap - [lindex [dict get $core_ends $net] 0]}]]
        }
    }
    return $candidates
}
proc slide {make centre clearance {signs {1 -1}}} {
    for {set step 0} {$step < 400} {incr step} {
        foreach sign $signs {
            set x [expr {$centre + $sign * $step * 0.1}]
            set candidates [{*}$make $x]
            if {[drop_clear $candidates $clearance]} {return [list $x $candidates]}
        }
    }
    error "no place found for $make"
}
set core_origin {}
set core_x [lindex [slide [list core_drops m] [expr {($array_w - $core_w) / 2.0}] $core_clearance] 0]
foreach ring {m s} {
    set candidates [core_drops $ring $core_x]
    drop_draw $candidates
    foreach candidate $candidates {
        lappend bus_x($ring,[lindex $candidate 0]) [lindex $candidate 1]
    }
    if {$ring eq "m"} {
        set core_y [expr {$north_top + $core_gap}]
        getcell ring_core child 0 0 parent [u $core_x] [u $core_y]
    } else {
        set core_y [expr {$south_bottom - $core_gap}]
        getcell ring_core v child 0 0 parent [u $core_x] [u $core_y]
    }
    dict set core_origin $ring [list $core_x $core_y]
}

# kick caps left of the cores, the top plate dropped onto ictl and the bottom plate onto en
set cap_half_h [expr {$kick_l / 2.0 + 0.2}]
set cap_reach [expr {$kick_w / 2.0 + 0.93}]
proc cap_drops {ring cap_x} {
    global north_y south_y north_top south_bottom core_gap cap_half_h kick_w
    if {$ring eq "m"} {
        set cap_y [expr {$north_top + $core_gap + $cap_half_h}]
        set bus_y $north_y
    } else {
        set cap_y [expr {$south_bottom - $core_gap - $cap_half_h}]
        set bus_y $south_y
    }
    set tab_x [expr {$cap_x + $kick_w / 2.0 + 0.67}]
    return [list [drop_to $bus_y ictl [expr {$cap_x - 0.73}] $cap_y] [drop_to $bus_y en $tab_x $cap_y]]
}
set cap_x [lindex [slide [list cap_drops m] [expr {$core_x - $cap_reach - 1.0}] $core_clearance -1] 0]
if {$cap_x + $cap_reach > $core_x - 0.7} {error "kick cap overlaps its core"}
foreach ring {m s} {
    set candidates [cap_drops $ring $cap_x]
    drop_draw $candidates
    foreach candidate $candidates {
        lappend bus_x($ring,[lindex $candidate 0]) [lindex $candidate 1]
    }
    if {$ring eq "m"} {
        set cap_y [expr {$north_top + $core_gap + $cap_half_h}]
    } else {
        set cap_y [expr {$south_bottom - $core_gap - $cap_half_h}]
    }
    getcell ring_kick child 0 0 parent [u $cap_x] [u $cap_y]
}

# bus tracks, each spanning its own net's drops in both rings, so that the two buses carry the same tracks
foreach ring {m s} {
    if {$ring eq "m"} {set bus_y $north_y} else {set bus_y $south_y}
    foreach net $bus_nets {
        if {$net eq "vss"} {
            set xs [list 0.3 [expr {$array_w - 0.3}]]
        } elseif {[info exists bus_x(m,$net)] && [info exists bus_x(s,$net)]} {
            set xs [lsort -real [concat $bus_x(m,$net) $bus_x(s,$net)]]
        } else {
            error "bus net $net has no drop in one of the rings"
        }
        set x1 [expr {[lindex $xs 0] - 0.3}]
        set x2 [expr {[lindex $xs end] + 0.3}]
        set y [dict get $bus_y $net]
        rect m3 $x1 [expr {$y - 0.17}] $x2 [expr {$y + 0.17}]
        dict set bus_ends $net $x1
    }
}

# vss fences between slots: substrate tap, metal1 to metal4 walls, the metal3 wall tied to both shield tracks
set south_vss [dict get $south_y vss]
set north_vss [dict get $north_y vss]
foreach fx $fence_x {
    tap p $fx 0.3 [expr {$tune_h - 0.3}]
    rect m1 [expr {$fx - 0.115}] 0.3 [expr {$fx + 0.115}] [expr {$tune_h - 0.3}]
    rect m2 [expr {$fx - 0.25}] 0 [expr {$fx + 0.25}] $tune_h
    rect m3 [expr {$fx - 0.25}] $south_vss [expr {$fx + 0.25}] $north_vss
    rect m4 [expr {$fx - 0.25}] 0 [expr {$fx + 0.25}] $tune_h
    foreach fy [list 1.0 [expr {$tune_h / 2.0}] [expr {$tune_h - 1.0}]] {
        stack $fx $fy
    }
}

# ports
proc port_label {name layer x y index} {
    box values [u $x] [u $y] [u $x] [u $y]
    label $name center $layer
    port make $index
}
set index 1
foreach {ring suffix phase} {m _m pm s _s ps} {
    if {$ring eq "m"} {set bus_y $north_y} else {set bus_y $south_y}
    foreach net {ictl en} {
        port_label $net$suffix m3 [expr {[dict get $bus_ends $net] + 0.5}] [dict get $bus_y $net] $index
        incr index
    }
    # each phase's stripe runs on to the core's outer edge, where the port is
    lassign [dict get $core_origin $ring] core_x core_y
    for {set k 0} {$k < 8} {incr k} {
        set px [expr {$core_x + [dict get $core stripe_x ph$k]}]
        set from [lindex [dict get $core_ends ph$k] 1]
        if {$ring eq "m"} {
            set y1 [expr {$core_y + $from}]
            set y2 [expr {$core_y + $core_h}]
            set py [expr {$y2 - 0.2}]
        } else {
            set y1 [expr {$core_y - $core_h}]
            set y2 [expr {$core_y - $from}]
            set py [expr {$y1 + 0.2}]
        }
        rect m4 [expr {$px - 0.17}] $y1 [expr {$px + 0.17}] $y2
        port_label $phase$k m4 $px $py $index
        incr index
    }
}
port_label vdd_m m3 [expr {[dict get $bus_ends vdd] + 0.5}] [dict get $north_y vdd] $index
incr index
port_label vdd_s m3 [expr {[dict get $bus_ends vdd] + 0.5}] [dict get $south_y vdd] $index
incr index
port_label vss m3 0.5 $north_vss $index

select top cell
save ring_pair
gds write ring_pair.gds
quit -noprompt
