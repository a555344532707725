set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root layout netlist.tcl]

# UNITS AND PAINT
proc u {um} {return [expr {int(round($um * 200.0))}]}  ;# Magic's internal unit is 5 nm

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box values $x1 $y1 $x2 $y2
    paint $layer
}

proc centred {layer x y width height} {
    set half_width [expr {$width / 2}]
    set half_height [expr {$height / 2}]
    rect $layer [expr {$x - $half_width}] [expr {$y - $half_height}] [expr {$x + $half_width}] [expr {$y + $half_height}]
}

# RULES USED BY THE STRAPS
set gap_item [u 2.2]          ;# nwell to HV nwell is 2.0
set track_pitch [u 0.8]
set track_width [u 0.3]
set channel_margin [u 2.0]    ;# MIM to unrelated metal3 is 1.34
set spine_pitch [u 0.8]
set spine_width [u 0.4]
set stub_width [u 0.2]
set island_margin [u 2.5]     ;# with gap_item, other nwells stay 4.5 from deep nwell
set shielded {vref nbias xhold/vpr vg x en_l}

# DEVICE CELLS
# The body is strapped on the left side of the guard ring, which gets metal1 (viagl).
set device_cells [dict create]

proc device_cell {model w l} {
    global device_cells
    set key "$model $w $l"
    if {[dict exists $device_cells $key]} {return [dict get $device_cells $key]}
    box values 0 0 0 0
    magic::gencell sky130::$model gen_tmp w $w l $l nf 1 viagl 100
    select cell gen_tmp
    set name [instance list celldef]
    lassign [box values] bx1 by1 bx2 by2
    delete
    select clear
    lassign [cellname property $name FIXED_BBOX] fx1 fy1 fx2 fy2
    set info [dict create name $name ring_x $fx2 ring_y $fy2 \
        half_x [expr {($bx2 - $bx1) / 2}] half_y [expr {($by2 - $by1) / 2}]]
    dict set device_cells $key $info
    return $info
}

# ITEMS
# An item is a MOS, an end dummy, a MIM array or a deep n-well island. Placed, it returns its
# pins as {net x y layer}.

proc mim_units {side} {
    set count [expr {int(ceil($side / 20.0))}]
    return [list $count [expr {$side / $count}]]
}

proc item_size {item} {
    global devices gap_item island_margin
    lassign $item kind first
    if {$kind eq "mos" || $kind eq "dummy"} {
        if {$kind eq "mos"} {
            set device [dict get $devices $first]
            set cell [device_cell [dict get $device model] [dict get $device w] [dict get $device l]]
        } else {
            set cell [device_cell {*}[lrange $item 1 3]]
        }
        return [list [expr {2 * [dict get $cell half_x]}] [expr {2 * [dict get $cell half_y]}]]
    } elseif {$kind eq "mim"} {
        set device [dict get $devices $first]
        lassign [mim_units [dict get $device w]] count side
        set span [expr {$count * [u $side] + ($count - 1) * [u 1.0]}]
        return [list [expr {$span + [u 2.0]}] [expr {$span + [u 0.6]}]]
    } else {
        set width 0
        set height 0
        foreach path [lrange $item 1 end] {
            lassign [item_size [list mos $path]] w h
            if {$width > 0} {incr width $gap_item}
            incr width $w
            if {$h > $height} {set height $h}
        }
        set grow [expr {[u 3.0] + $island_margin}]
        return [list [expr {$width + 2 * $grow}] [expr {$height + 2 * $grow}]]
    }
}

# MOS
proc place_mos {path x y {flip 0}} {
    global devices
    set device [dict get $devices $path]
    draw_mos [dict get $device model] [dict get $device w] [dict get $device l] [dict get $device nets] $x $y $flip
}

proc draw_mos {model w l nets x y flip} {
    set cell [device_cell $model $w $l]
    getcell [dict get $cell name] child 0 0 parent $x $y
    lassign $nets drain gate source body
    if {$flip} {lassign [list $source $drain] drain source}
    set offset [u [expr {$l / 2.0 + 0.145}]]
    set ring_x [dict get $cell ring_x]
    set ring_y [dict get $cell ring_y]

    # The generator puts the top poly contact 138 units and the end of the ring's metal1 about
    # 25 units below the ring's centre line, whatever the size.
    return [list \
        [list $drain [expr {$x - $offset}] $y m1] \
        [list $gate $x [expr {$y + $ring_y - 138}] m1] \
        [list $source [expr {$x + $offset}] $y m1] \
        [list $body [expr {$x - $ring_x}] [expr {$y + $ring_y - 40}] m1]]
}

# MIM ARRAY
# Square units of at most 20 um share one metal3 bottom plate and one metal4 top plate. The
# bottom plate comes up through via3 on a metal4 strap at the right.
proc place_mim {path x y} {
    global devices
    set device [dict get $devices $path]
    lassign [mim_units [dict get $device w]] count side
    set side [u $side]
    set pitch [expr {$side + [u 1.0]}]
    set span [expr {$count * $side + ($count - 1) * [u 1.0]}]
    set x0 [expr {$x + [u 0.3]}]
    set y0 [expr {$y + [u 0.3]}]
    rect metal3 [expr {$x0 - [u 0.3]}] [expr {$y0 - [u 0.3]}] [expr {$x0 + $span + [u 1.7]}] [expr {$y0 + $span + [u 0.3]}]
    for {set i 0} {$i < $count} {incr i} {
        for {set j 0} {$j < $count} {incr j} {
            set ux [expr {$x0 + $i * $pitch}]
            set uy [expr {$y0 + $j * $pitch}]
            rect mimcap $ux $uy [expr {$ux + $side}] [expr {$uy + $side}]
        }
    }
    rect metal4 [expr {$x0 + [u 0.19]}] [expr {$y0 + [u 0.19]}] [expr {$x0 + $span - [u 0.19]}] [expr {$y0 + $span - [u 0.19]}]
    for {set i 0} {$i < $count} {incr i} {
        for {set j 0} {$j < $count} {incr j} {
            set ux [expr {$x0 + $i * $pitch}]
            set uy [expr {$y0 + $j * $pitch}]
            rect mimcc [expr {$ux + [u 0.2]}] [expr {$uy + [u 0.2]}] [expr {$ux + $side - [u 0.2]}] [expr {$uy + $side - [u 0.2]}]
        }
    }
    set strap_x [expr {$x0 + $span + [u 1.16]}]
    rect metal4 [expr {$strap_x - [u 0.21]}] $y0 [expr {$strap_x + [u 0.21]}] [expr {$y0 + $span}]
    rect via3 [expr {$strap_x - [u 0.16]}] [expr {$y0 + [u 0.2]}] [expr {$strap_x + [u 0.16]}] [expr {$y0 + $span - [u 0.2]}]
    lassign [dict get $device nets] top bottom
    set pin_y [expr {$y0 + $span - [u 0.5]}]
    return [list [list $top [expr {$x0 + [u 1.0]}] $pin_y m4] [list $bottom $strap_x $pin_y m4]]
}

# DEEP N-WELL ISLAND
# NMOS with a body other than vss, in an isolated p-well. The nwell ring is tapped to vbat.
proc place_island {paths x y} {
    global island_margin gap_item
    lassign [item_size [concat island $paths]] width height
    set grow [expr {[u 3.0] + $island_margin}]
    set ix0 [expr {$x + $grow}]
    set iy0 [expr {$y + $grow}]
    set ix1 [expr {$x + $width - $grow}]
    set iy1 [expr {$y + $height - $grow}]
    set pins {}
    set cursor $ix0
    foreach path $paths {
        lassign [item_size [list mos $path]] w h
        lappend pins {*}[place_mos $path [expr {$cursor + $w / 2}] [expr {$iy0 + $h / 2}]]
        incr cursor [expr {$w + $gap_item}]
    }
    rect dnwell [expr {$ix0 - [u 3.0]}] [expr {$iy0 - [u 3.0]}] [expr {$ix1 + [u 3.0]}] [expr {$iy1 + [u 3.0]}]
    set outer [u 3.5]
    set inner [u 1.5]
    rect nwell [expr {$ix0 - $outer}] [expr {$iy1 + $inner}] [expr {$ix1 + $outer}] [expr {$iy1 + $outer}]
    rect nwell [expr {$ix0 - $outer}] [expr {$iy0 - $outer}] [expr {$ix1 + $outer}] [expr {$iy0 - $inner}]
    rect nwell [expr {$ix0 - $outer}] [expr {$iy0 - $outer}] [expr {$ix0 - $inner}] [expr {$iy1 + $outer}]
    rect nwell [expr {$ix1 + $inner}] [expr {$iy0 - $outer}] [expr {$ix1 + $outer}] [expr {$iy1 + $outer}]

    # TAP ON THE RING
    set tap_y [expr {$iy1 + [u 2.5]}]
    set xa [expr {$ix0 - [u 1.2]}]
    set xb [expr {$ix1 + [u 1.2]}]
    rect mvnsubdiff $xa [expr {$tap_y - [u 0.145]}] $xb [expr {$tap_y + [u 0.145]}]
    rect locali [expr {$xa + [u 0.04]}] [expr {$tap_y - [u 0.085]}] [expr {$xb - [u 0.04]}] [expr {$tap_y + [u 0.085]}]
    rect metal1 [expr {$xa + [u 0.24]}] [expr {$tap_y - [u 0.145]}] [expr {$xb - [u 0.24]}] [expr {$tap_y + [u 0.145]}]
    rect mvnsubdiffcont [expr {$xa + [u 0.12]}] [expr {$tap_y - [u 0.085]}] [expr {$xb - [u 0.12]}] [expr {$tap_y + [u 0.085]}]
    rect viali [expr {$xa + [u 0.3]}] [expr {$tap_y - [u 0.085]}] [expr {$xb - [u 0.3]}] [expr {$tap_y + [u 0.085]}]
    lappend pins [list vbat [expr {$xa + [u 0.5]}] $tap_y m1]
    return $pins
}

proc nwell_of {item} {
    global devices
    lassign $item kind first
    if {$kind eq "dummy"} {return [lindex $item end]}
    if {$kind ne "mos"} {return ""}
    set device [dict get $devices $first]
    if {![string match *pfet* [dict get $device model]]} {return ""}
    return [lindex [dict get $device nets] 3]
}

proc place_item {item x y} {
    lassign $item kind first
    lassign [item_size $item] w h
    if {$kind eq "mos"} {
        return [place_mos $first [expr {$x + $w / 2}] [expr {$y + $h / 2}] [expr {"flip" in $item}]]
    } elseif {$kind eq "dummy"} {
        lassign $item kind model width length net
        return [draw_mos $model $width $length [list $net $net $net $net] [expr {$x + $w / 2}] [expr {$y + $h / 2}] 0]
    } elseif {$kind eq "mim"} {
        return [place_mim $first $x $y]
    } else {
        return [place_island [lrange $item 1 end] $x $y]
    }
}

# ROWS
# Everything on vref is in the first row, so vref stays in one channel: the guard's devices gated
# by vref with the input pair side by side, C_hold, the bypass and the PR row. The PR gate switches
# sit beside the PR row to keep prg and prd short, since vg and vpr supply the charge of every fF
# on them at each smp edge. PR is flipped so that its vref side faces the vref-side dummy.
set taken {}

proc take {items} {
    global taken
    foreach item $items {
        if {[lindex $item 0] in {mos island mim}} {
            lappend taken {*}[lsearch -all -inline -not -exact [lrange $item 1 end] flip]
        }
    }
    return $items
}

proc row_of {prefix} {
    global device_order taken
    set items {}
    foreach path $device_order {
        if {$path in $taken} continue
        if {$prefix eq "top" ? [string first / $path] < 0 : [string match $prefix $path]} {
            lappend items [item_for $path]
        }
    }
    return [take $items]
}

proc item_for {path} {
    global devices
    if {[string match *cap_mim* [dict get $devices $path model]]} {return [list mim $path]}
    return [list mos $path]
}

set end_dummy {dummy sky130_fd_pr__pfet_g5v0d10v5 2 2 vg}

set rows [list \
    [take [list {mos xguard/xmf1c} {mos xguard/xmfb} {mos xguard/xmn2c} {mos xguard/xmn2} \
          {mos xguard/xmn1} {mos xguard/xmn1c} {mim xhold/xch} {mos xhold/xmbp} \
          {island xhold/xmbn xhold/xmpvn} $end_dummy {mos xhold/xmrp1} {mos xhold/xmrp2} \
          {mos xhold/xmrp3} {mos xhold/xmpdr} {mos xhold/xmpr flip} {mos xhold/xmpdx} \
          {mos xhold/xmrp4} {mos xhold/xmrp5} {mos xhold/xmrp6} $end_dummy {mos xhold/xmgh} \
          {mos xhold/xmgs} {mos xhold/xmds} {mos xhold/xmdh} {mos xhold/xmpvp}]] \
    [concat [take [list {mim xhold/xcpr} {mim xhold/xcvg} {mos xsw/xms1p} {mos xsw/xms1d} \
          {mos xsw/xmrel} {island xsw/xms1n} {mos xhold/xmrb}]] [row_of xguard/*]] \
    [row_of top] \
    [concat [row_of xlsen/*] [row_of xlson/*] [row_of xlscn/*] [row_of xlssm/*] [row_of xlsby/*]] \
    [concat [row_of xlst4/*] [row_of xlst3/*] [row_of xlst2/*] [row_of xlst1/*] [row_of xlst0/*]]]

# CHECK
set placed {}
foreach row $rows {
    foreach item $row {
        if {[lindex $item 0] ni {mos island mim}} continue
        lappend placed {*}[lsearch -all -inline -not -exact [lrange $item 1 end] flip]
    }
}
if {[lsort $placed] ne [lsort $device_order]} {
    error "rows do not hold every device once: [llength $placed] placed of [llength $device_order]"
}

# DRAW
load skaref_sh
snap internal
drc off
box values 0 0 0 0

set row_pins {}
set row_tops {}
set row_right 0
set y 0
foreach row $rows {
    set x 0
    set height 0
    foreach item $row {
        lassign [item_size $item] w h
        if {$h > $height} {set height $h}
    }
    set pins {}
    set previous {}
    foreach item $row {
        lassign [item_size $item] w h
        set bottom [expr {$y + $height - $h}]
        lappend pins {*}[place_item $item $x $bottom]

        # neighbouring PMOS on one body share their nwell (the X well, the replica wells)
        set well [nwell_of $item]
        if {$well ne "" && [lindex $previous 0] eq $well} {
            rect nwell [lindex $previous 1] [expr {max($bottom, [lindex $previous 2])}] $x [expr {$y + $height}]
        }
        set previous [list $well [expr {$x + $w}] $bottom]
        incr x [expr {$w + $gap_item}]
    }
    if {$x > $row_right} {set row_right $x}
    lappend row_pins $pins
    lappend row_tops [expr {$y + $height}]

    set nets [lsort -unique [lmap pin $pins {lindex $pin 0}]]
    set y [expr {$y + $height + 2 * $channel_margin + ([llength $nets] + 2 * [llength $shielded]) * $track_pitch}]
}

# CHANNELS AND SPINES
set channels_of [dict create]
set index 0
foreach pins $row_pins {
    foreach pin $pins {
        set net [lindex $pin 0]
        if {![dict exists $channels_of $net] || [lsearch [dict get $channels_of $net] $index] < 0} {
            dict lappend channels_of $net $index
        }
    }
    incr index
}
set spine_x [dict create]
set next_spine [expr {$row_right + [u 3.0]}]
foreach net [lsort [dict keys $channels_of]] {
    if {[llength [dict get $channels_of $net]] > 1} {
        set space [expr {$net in $shielded ? 3 * $spine_pitch : $spine_pitch}]
        if {[dict size $spine_x] > 0} {incr next_spine $space}
        dict set spine_x $net $next_spine
        if {$net in $shielded} {incr next_spine [expr {2 * $spine_pitch}]}
    }
}

proc via1_pad {x y} {
    centred metal1 $x $y [u 0.26] [u 0.32]
    centred metal2 $x $y [u 0.26] [u 0.32]
    centred via1 $x $y [u 0.26] [u 0.26]
}

proc via2_pad {x y} {
    centred metal2 $x $y [u 0.28] [u 0.37]
    centred metal3 $x $y [u 0.33] [u 0.33]
    centred via2 $x $y [u 0.28] [u 0.28]
}

proc via3_pad {x y} {
    centred metal3 $x $y [u 0.38] [u 0.38]
    centred metal4 $x $y [u 0.4] [u 0.4]
    centred via3 $x $y [u 0.32] [u 0.32]
}

set track_y [dict create]
set label_at [dict create]
set index 0
foreach pins $row_pins top $row_tops {
    set nets [lsort -unique [lmap pin $pins {lindex $pin 0}]]
    set base [expr {$top + $channel_margin + $track_pitch / 2}]

    # Shielded nets come first, each between vss tracks, with vref on the channel's own vss
    # track. Unshielded, nbias took 85 fF from the level shifters' outputs and the hold bench's
    # edge figure rose from 0.26 to 2 mV at tt.
    # en_l is shielded as well. Beside it in alphabetical order, en_h fed its own fall back into
    # en_l and held the en latch from flipping after a vdd18 loss.
    set order {}
    set shields {}
    set span [dict create]
    foreach net $nets {
        set xs [lmap pin $pins {if {[lindex $pin 0] ne $net} continue; lindex $pin 1}]
        dict set span $net [list [expr {[tcl::mathfunc::min {*}$xs] - [u 1.0]}] [expr {[tcl::mathfunc::max {*}$xs] + [u 1.0]}]]
    }
    foreach net $shielded {
        if {$net ni $nets} continue
        if {$order eq ""} {
            if {"vss" in $nets} {lappend order vss} else {lappend order shield; lappend shields [dict get $span $net]}
        }
        lappend order $net shield
        lappend shields [dict get $span $net]
    }
    set nets [concat $order [lmap net $nets {if {$net in $order} continue; set net}]]

    set slot 0
    foreach net $nets {
        set ty [expr {$base + $slot * $track_pitch}]
        incr slot
        if {$net eq "shield"} {
            lassign [lindex $shields 0] x1
            set shields [lrange $shields 1 end]
            set x2 [dict get $spine_x vss]
            rect metal3 $x1 [expr {$ty - $track_width / 2}] [expr {$x2 + [u 0.2]}] [expr {$ty + $track_width / 2}]
            via3_pad $x2 $ty
            dict lappend track_y vss $ty
            continue
        }
        dict lappend track_y $net $ty
        set xs [lmap pin $pins {if {[lindex $pin 0] ne $net} continue; lindex $pin 1}]
        if {$net eq "vss" && [llength $order] > 1 && [lindex $order 0] eq "vss"} {
            lappend xs {*}[dict get $span [lindex $order 1]]
        }
        set x1 [tcl::mathfunc::min {*}$xs]
        set x2 [tcl::mathfunc::max {*}$xs]
        if {[dict exists $spine_x $net]} {
            set x2 [tcl::mathfunc::max $x2 [dict get $spine_x $net]]
            via3_pad [dict get $spine_x $net] $ty
        }
        if {![dict exists $label_at $net]} {dict set label_at $net [list $x1 $ty]}
        rect metal3 [expr {$x1 - [u 0.2]}] [expr {$ty - $track_width / 2}] [expr {$x2 + [u 0.2]}] [expr {$ty + $track_width / 2}]

        # two pins of one net closer than the via2 spacing share one via2 bar (a gate on its source)
        set near [lsort -integer [lmap pin $pins {if {[lindex $pin 0] ne $net || [lindex $pin 3] ne "m1"} continue; lindex $pin 1}]]
        foreach left [lrange $near 0 end-1] right [lrange $near 1 end] {
            if {$right - $left < [u 0.7]} {
                rect metal2 [expr {$left - [u 0.14]}] [expr {$ty - [u 0.185]}] [expr {$right + [u 0.14]}] [expr {$ty + [u 0.185]}]
                rect metal3 [expr {$left - [u 0.165]}] [expr {$ty - [u 0.165]}] [expr {$right + [u 0.165]}] [expr {$ty + [u 0.165]}]
                rect via2 [expr {$left - [u 0.14]}] [expr {$ty - [u 0.14]}] [expr {$right + [u 0.14]}] [expr {$ty + [u 0.14]}]
            }
        }

        foreach pin $pins {
            lassign $pin name px py layer
            if {$name ne $net} continue
            if {$layer eq "m1"} {
                via1_pad $px $py
                rect metal2 [expr {$px - $stub_width / 2}] $py [expr {$px + $stub_width / 2}] $ty
                via2_pad $px $ty
            } else {
                rect metal4 [expr {$px - $spine_width / 2}] $py [expr {$px + $spine_width / 2}] [expr {$ty + [u 0.2]}]
                via3_pad $px $ty
            }
        }
    }
    incr index
}

dict for {net x} $spine_x {
    set ys [dict get $track_y $net]
    rect metal4 [expr {$x - $spine_width / 2}] [expr {[tcl::mathfunc::min {*}$ys] - [u 0.2]}] \
        [expr {$x + $spine_width / 2}] [expr {[tcl::mathfunc::max {*}$ys] + [u 0.2]}]
}

# PORTS
set port_index 0
foreach port $top_ports {
    if {![dict exists $label_at $port]} {error "port $port has no track"}
    lassign [dict get $label_at $port] px ty
    box values $px [expr {$ty - $track_width / 2}] [expr {$px + [u 0.2]}] [expr {$ty + $track_width / 2}]
    label $port c metal3
    port make [incr port_index]
}

# OUTPUT
select clear
box values 0 0 0 0
save skaref_sh
writeall force
gds write skaref_sh.gds
quit -noprompt
