units internal
snap internal
drc off

# GEOMETRY
set pitch 0.42             ;# track and spine pitch, 0.26 um metal on 0.16 um space
set channel_gap 0.5        ;# between the last track of one channel and the first of the next
set metal_gap 0.3          ;# from device metal to the first track
set row_gap 1.0            ;# between the outlines of neighbouring rows
set well_row_gap 1.4       ;# when both rows hold an n-well
set tap_spacing 10.0       ;# latch-up rules LU.2 and LU.3 allow 15 um from diffusion to tap
set gaps {fet 0.35 tap 0.35 res 0.6 cap 1.2 block 1.5 well 1.5}
set ports {vdd vss sense reset out}

box values 0 0 1um 1um
set per_um [lindex [box values] 2]

# HELPERS
proc um {value} {
    return [format %.0f [expr {round($value * $::per_um)}]]
}

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc via1 {x y} {
    square via1 $x $y 0.26
}

proc vertical_wire {x y1 y2} {
    rect m1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
}

proc horizontal_wire {x1 x2 y} {
    rect m2 [expr {min($x1, $x2) - 0.16}] [expr {$y - 0.13}] [expr {max($x1, $x2) + 0.16}] [expr {$y + 0.13}]
}

proc measure {layers {area {-2000 -2000 2000 2000}}} {
    lassign $area x1 y1 x2 y2
    select clear
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    select area $layers
    set found [select bbox]
    select clear
    return [lmap value $found {expr {double($value) / $::per_um}}]
}

proc outline {} {
    select top cell
    set found [box values]
    select clear
    return [lmap value $found {expr {double($value) / $::per_um}}]
}

proc size_tag {value} {
    return [string map {. p} [format %g $value]]
}

proc extreme {function values} {
    return [tcl::mathfunc::$function {*}$values]
}

# DEVICE CELLS
# A terminal is a point on the cell's own metal and the direction its stub leaves in.

proc generate {cell generator parameters} {
    set parameters [dict merge [sky130::${generator}_defaults] $parameters]
    set parameters [sky130::${generator}_check $parameters]
    cellname create $cell
    load $cell
    sky130::${generator}_draw $parameters
}

proc union {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    return [list [expr {min($ax1, $bx1)}] [expr {min($ay1, $by1)}] [expr {max($ax2, $bx2)}] [expr {max($ay2, $by2)}]]
}

# The metal extent covers the instances placed by the router too.
proc record {cell terms} {
    load $cell
    set metal [measure m1,m2]
    if {[info exists ::children($cell)]} {
        foreach child $::children($cell) {
            lassign $child name x y
            lassign [dict get $::cells($name) metal] x1 y1 x2 y2
            set metal [union $metal [list [expr {$x + $x1}] [expr {$y + $y1}] [expr {$x + $x2}] [expr {$y + $y2}]]]
        }
    }
    set ::cells($cell) [dict create outline [outline] metal $metal terms $terms]
}

proc fet_cell {model w l} {
    set cell ph_${model}_w[size_tag $w]_l[size_tag $l]
    if {[info exists ::cells($cell)]} {return $cell}
    generate $cell sky130_fd_pr__$model [dict create w $w l $l nf 1 m 1 guard 0 topc 1 botc 0]
    lassign [measure ndc,pdc] x1 y1 x2 y2
    lassign [measure pc] gx1 gy1 gx2 gy2
    set bottom [expr {$y1 - 0.06}]
    record $cell [dict create \
        d [list [expr {$x1 + 0.085}] $bottom down] \
        g [list [expr {($gx1 + $gx2) / 2.0}] [expr {$gy2 + 0.03}] up] \
        s [list [expr {$x2 - 0.085}] $bottom down]]
    return $cell
}

proc res_cell {model l} {
    if {![regexp {_(\d+)p(\d+)$} $model -> whole fraction]} {
        error "resistor model $model names no width"
    }
    set cell ph_${model}_l[size_tag $l]
    if {[info exists ::cells($cell)]} {return $cell}
    generate $cell sky130_fd_pr__$model [dict create w $whole.$fraction l $l m 1 nx 1 guard 0]
    lassign [measure m1 {-2000 0 2000 2000}] tx1 ty1 tx2 ty2
    lassign [measure m1 {-2000 -2000 2000 0}] bx1 by1 bx2 by2
    record $cell [dict create \
        r0 [list [expr {($tx1 + $tx2) / 2.0}] $ty2 up] \
        r1 [list [expr {($bx1 + $bx2) / 2.0}] $by1 down]]
    return $cell
}

# Both plates come down to a via1 under the cap, the bottom plate by a met3 tab
# and the top plate by a met4 tab onto a met3 island.  The island must keep
# 1.34 um from the cap (capm.11).
proc cap_cell {model w l} {
    set cell ph_${model}_w[size_tag $w]_l[size_tag $l]
    if {[info exists ::cells($cell)]} {return $cell}
    set plate ${cell}_plate
    generate $plate sky130_fd_pr__$model [dict create w $w l $l nx 1 ny 1]
    lassign [measure m3] px1 py1 px2 py2
    lassign [measure mimcc] tx1 ty1 tx2 ty2
    lassign [measure mimcap] cx1 cy1 cx2 cy2

    cellname create $cell
    load $cell
    box values 0 0 0 0
    getcell $plate child 0 0

    set bottom_x [expr {$px2 - 0.5}]
    set top_x [expr {$tx1 + 0.6}]
    set island_top [expr {$cy1 - 1.4}]
    set via3_y [expr {$island_top - 0.35}]
    set via2_y [expr {$island_top - 1.0}]
    set via1_y [expr {$via2_y - 0.6}]

    rect m3 [expr {$bottom_x - 0.5}] [expr {$via2_y - 0.3}] [expr {$bottom_x + 0.5}] [expr {$py1 + 0.2}]
    rect m4 [expr {$top_x - 0.5}] [expr {$via3_y - 0.3}] [expr {$top_x + 0.5}] [expr {$ty1 + 0.5}]
    rect m3 [expr {$top_x - 0.5}] [expr {$via2_y - 0.3}] [expr {$top_x + 0.5}] $island_top
    square via3 $top_x $via3_y 0.32
    foreach x [list $bottom_x $top_x] {
        square via2 $x $via2_y 0.28
        rect m2 [expr {$x - 0.2}] [expr {$via1_y - 0.16}] [expr {$x + 0.2}] [expr {$via2_y + 0.185}]
        via1 $x $via1_y
        rect m1 [expr {$x - 0.13}] [expr {$via1_y - 0.16}] [expr {$x + 0.13}] [expr {$via1_y + 0.16}]
    }
    record $cell [dict create top [list $top_x $via1_y down] bottom [list $bottom_x $via1_y down]]
    return $cell
}

# Substrate and well taps
proc tap_cell {type height} {
    set cell ph_${type}tap_h[size_tag $height]
    if {[info exists ::cells($cell)]} {return $cell}
    cellname create $cell
    load $cell
    set half [expr {$height / 2.0}]
    if {$type eq "p"} {
        set diffusion psd
        set contact psc
    } else {
        set diffusion nsd
        set contact nsc
        rect nwell -0.385 [expr {-$half - 0.18}] 0.385 [expr {$half + 0.18}]
    }
    rect $diffusion -0.205 -$half 0.205 $half
    rect $contact -0.085 [expr {-$half + 0.12}] 0.085 [expr {$half - 0.12}]
    rect li -0.085 [expr {-$half + 0.04}] 0.085 [expr {$half - 0.04}]
    rect mcon -0.085 [expr {-$half + 0.12}] 0.085 [expr {$half - 0.12}]
    rect m1 -0.115 [expr {-$half + 0.06}] 0.115 [expr {$half - 0.06}]
    record $cell [dict create b [list 0.0 [expr {-$half + 0.06}] down]]
    return $cell
}

# ITEMS

proc device_item {name} {
    if {![dict exists $::devices $name]} {
        error "device $name is not in devices.tcl"
    }
    if {[info exists ::placed($name)]} {
        error "device $name is placed twice"
    }
    set ::placed($name) 1
    set device [dict get $::devices $name]
    set model [dict get $device model]
    set kind [dict get $device kind]
    switch $kind {
        fet {
            if {[dict get $device nf] != 1} {error "$name: only nf=1 is drawn"}
            set cell [fet_cell $model [dict get $device w] [dict get $device l]]
        }
        res {
            if {[dict get $device mult] != 1} {error "$name: only mult=1 is drawn"}
            set cell [res_cell $model [dict get $device l]]
        }
        cap {
            if {[dict get $device mf] != 1} {error "$name: only mf=1 is drawn"}
            set cell [cap_cell $model [dict get $device w] [dict get $device l]]
        }
        default {error "$name: unknown kind $kind"}
    }
    set terms {}
    dict for {term place} [dict get $::cells($cell) terms] {
        lassign $place x y direction
        lappend terms [list [dict get $device nets $term] $x $y $direction]
    }
    return [dict create name $name cell $cell kind $kind terms $terms]
}

proc tap_item {type net} {
    set cell [tap_cell $type 1.0]
    lassign [dict get $::cells($cell) terms b] x y direction
    return [dict create name {} cell $cell kind tap terms [list [list $net $x $y $direction]]]
}

proc is_pfet {name} {
    set device [dict get $::devices $name]
    return [expr {[dict get $device kind] eq "fet" && [string match pfet* [dict get $device model]]}]
}

# In a well segment a pattern takes only the pfets whose body is that well.
# Ring stages and ring loads are left to the ring cell.
proc matching {pattern well} {
    set found {}
    foreach name [lsort -dictionary [dict keys $::devices]] {
        if {[info exists ::placed($name)] || ![string match $pattern $name]} continue
        if {[regexp {^(M[UDS]|CR)[0-9]+$} $name]} continue
        if {[is_pfet $name] != ($well ne {})} continue
        if {$well ne {} && [dict get $::devices $name nets b] ne $well} continue
        lappend found $name
    }
    return $found
}

# ROWS

proc pack_row {items {x 0.0}} {
    set placed {}
    set previous {}
    foreach item $items {
        lassign [dict get $::cells([dict get $item cell]) outline] x1 y1 x2 y2
        set kind [dict get $item kind]
        if {$previous ne {}} {
            set gap [expr {max([dict get $::gaps $kind], [dict get $::gaps $previous])}]
            if {[dict exists $item gap]} {set gap [dict get $item gap]}
            set x [expr {$x + $gap}]
        }
        dict set item x [expr {$x - $x1}]
        dict set item yoff [expr {-$y1}]
        set x [expr {$x - $x1 + $x2}]
        set previous $kind
        lappend placed $item
    }
    return $placed
}

proc build_row {spec {ready {}}} {
    set items {}
    set wells {}
    set well {}
    set apart 0
    set since {}
    foreach token $spec {
        set added {}
        if {[dict exists $ready $token]} {
            set added [list [dict get $ready $token]]
        } elseif {[string match well:* $token]} {
            if {$well ne {} && [llength $items] > $start} {
                lappend wells [list $well $start [expr {[llength $items] - 1}]]
            }
            set well [string range $token 5 end]
            set start [llength $items]
            set apart [expr {$start > 0}]
            set since {}
        } else {
            foreach name [matching $token $well] {
                lappend added [device_item $name]
            }
        }
        foreach item $added {
            if {[dict get $item kind] eq "fet"} {
                lassign [dict get $::cells([dict get $item cell]) outline] x1 y1 x2 y2
                set width [expr {$x2 - $x1 + [dict get $::gaps fet]}]
                if {$since eq {} || $since + $width > $::tap_spacing} {
                    if {$well eq {}} {set tap [tap_item p vss]} else {set tap [tap_item n $well]}
                    if {$apart} {dict set tap gap [dict get $::gaps well]}
                    set apart 0
                    lappend items $tap
                    set since 0.0
                }
                set since [expr {$since + $width}]
            }
            if {$apart} {
                dict set item gap [dict get $::gaps well]
                set apart 0
            }
            lappend items $item
        }
    }
    if {$well ne {} && [llength $items] > $start} {
        lappend wells [list $well $start [expr {[llength $items] - 1}]]
    }
    return [dict create items [pack_row $items] wells $wells]
}

proc row_extent {row key} {
    set low {}
    set high {}
    foreach item [dict get $row items] {
        lassign [dict get $::cells([dict get $item cell]) $key] x1 y1 x2 y2
        set y1 [expr {$y1 + [dict get $item yoff]}]
        set y2 [expr {$y2 + [dict get $item yoff]}]
        if {$low eq {} || $y1 < $low} {set low $y1}
        if {$high eq {} || $y2 > $high} {set high $y2}
    }
    return [list $low $high]
}

# ROUTER
# Gates leave upwards into the channel above their row, sources and drains
# downwards into the one below.  Stubs on met1 meet met2 tracks, which are
# packed from the left, and a net found in several channels gets a met1 spine
# in its lane or in a column beside the rows.  A reserved track is left free
# between two spines for the caller to draw.  Shielded nets get tracks of
# their own at the far side of each channel and the outer columns, with vss
# tracks and vss columns on both sides of each.

proc pack_intervals {intervals spacing} {
    set slots {}
    set ends {}
    foreach interval [lsort -real -index 1 $intervals] {
        lassign $interval key low high
        set slot 0
        while {$slot < [llength $ends] && [lindex $ends $slot] + $spacing > $low} {incr slot}
        if {$slot == [llength $ends]} {lappend ends $high} else {lset ends $slot $high}
        dict set slots $key $slot
    }
    return $slots
}

proc lay_out {cell rows options} {
    global pitch channel_gap metal_gap row_gap well_row_gap
    set options [dict merge {lanes {} reach {} reserved {} sides 0 keep_right {} shields {}} $options]
    dict with options {}

    # CHANNEL MEMBERSHIP
    set stubs {}
    set channels {}
    set stub_x {}
    set left {}
    set right {}
    for {set r 0} {$r < [llength $rows]} {incr r} {
        foreach item [dict get [lindex $rows $r] items] {
            set x0 [dict get $item x]
            set y0 [dict get $item yoff]
            lassign [dict get $::cells([dict get $item cell]) outline] x1 y1 x2 y2
            if {$left eq {} || $x0 + $x1 < $left} {set left [expr {$x0 + $x1}]}
            if {$right eq {} || $x0 + $x2 > $right} {set right [expr {$x0 + $x2}]}
            foreach term [dict get $item terms] {
                lassign $term net x y direction
                set channel [expr {2 * $r + ($direction eq "down")}]
                lappend stubs [list $channel $net [expr {$x0 + $x}] [expr {$y0 + $y}] $r]
                dict set channels $net $channel 1
                dict lappend stub_x $net [expr {$x0 + $x}]
            }
        }
    }
    set last_channel [expr {2 * [llength $rows]}]
    set middle [expr {($left + $right) / 2.0}]
    foreach net $shields {
        if {![dict exists $channels $net]} {error "shielded net $net has no terminal in $cell"}
        foreach channel [dict keys [dict get $channels $net]] {dict set channels vss $channel 1}
    }

    # SPINES
    set spine_x {}
    set columns {left {} right {}}
    set shielded {left {} right {}}
    dict for {net seen} $channels {
        if {[dict exists $lanes $net]} {
            dict set spine_x $net [dict get $lanes $net]
            continue
        }
        if {[dict size $seen] < 2 && ![dict exists $reach $net]} continue
        set low [extreme min [dict keys $seen]]
        set high [extreme max [dict keys $seen]]
        if {[dict exists $reach $net]} {
            if {"top" in [dict get $reach $net]} {set low -1}
            if {"bottom" in [dict get $reach $net]} {set high $last_channel}
        }
        set xs [dict get $stub_x $net]
        set side right
        if {$sides && $net ni $keep_right && [::tcl::mathop::+ {*}$xs] / [llength $xs] < $middle} {
            set side left
        }
        if {$net in $shields} {
            dict lappend shielded $side $net
        } else {
            dict lappend columns $side [list $net $low $high]
        }
    }
    set shield_x {}
    foreach side {right left} sign {1 -1} {
        set edge [expr {$side eq "right" ? $right + 0.63 : $left - 0.63}]
        set slots [pack_intervals [dict get $columns $side] 1]
        dict for {net slot} $slots {
            dict set spine_x $net [expr {$edge + $sign * $slot * $pitch}]
        }
        set next [expr {[dict size $slots] ? [extreme max [dict values $slots]] + 1 : 0}]
        if {[llength [dict get $shielded $side]] == 0} continue
        lappend shield_x [expr {$edge + $sign * $next * $pitch}]
        foreach net [lsort [dict get $shielded $side]] {
            dict set spine_x $net [expr {$edge + $sign * ($next + 1) * $pitch}]
            lappend shield_x [expr {$edge + $sign * ($next + 2) * $pitch}]
            incr next 2
        }
    }
    if {[llength $shields] && ![dict exists $spine_x vss]} {error "no vss spine in $cell to tie the shields to"}

    # TRACKS
    set spans {}
    foreach stub $stubs {
        lassign $stub channel net x
        dict lappend spans $channel,$net $x
    }
    set track_of {}
    set track_count {}
    set shield_tracks {}
    for {set channel 0} {$channel < $last_channel} {incr channel} {
        set intervals {}
        set group {}
        dict for {key xs} $spans {
            lassign [split $key ,] c net
            if {$c != $channel} continue
            if {[dict exists $spine_x $net]} {lappend xs [dict get $spine_x $net]}
            dict set spans $key $xs
            if {$net in $shields} {
                lappend group $net
                continue
            }
            lappend intervals [list $net [expr {[extreme min $xs] - 0.16}] [expr {[extreme max $xs] + 0.16}]]
        }
        dict for {name wanted} $reserved {
            lassign $wanted c net_a net_b
            if {$c != $channel} continue
            set xs [list [dict get $spine_x $net_a] [dict get $spine_x $net_b]]
            lappend intervals [list reserved:$name [expr {[extreme min $xs] - 0.16}] [expr {[extreme max $xs] + 0.16}]]
        }
        set slots [pack_intervals $intervals 0.14]
        set count [expr {[dict size $slots] ? [extreme max [dict values $slots]] + 1 : 0}]
        if {[llength $group]} {
            set xs [list [dict get $spine_x vss] {*}$shield_x]
            foreach net $group {lappend xs {*}[dict get $spans $channel,$net]}
            set span [list [expr {[extreme min $xs] - 0.16}] [expr {[extreme max $xs] + 0.16}]]
            dict set shield_tracks $channel,$count $span
            foreach net [lsort $group] {
                dict set slots $net [incr count]
                dict set shield_tracks $channel,[incr count] $span
            }
            incr count
        }
        dict for {net slot} $slots {dict set track_of $channel,$net $slot}
        dict set track_count $channel $count
    }

    # VERTICAL PLACEMENT
    set track_y {}
    set row_y {}
    set last_track {}
    set last_metal {}
    set last_outline {}
    set last_well 0
    for {set r 0} {$r < [llength $rows]} {incr r} {
        set row [lindex $rows $r]
        set well [expr {[llength [dict get $row wells]] > 0}]
        lassign [row_extent $row metal] metal_low metal_high
        lassign [row_extent $row outline] outline_low outline_high

        set up [expr {2 * $r}]
        set count [dict get $track_count $up]
        set limits {}
        if {$count > 0} {
            set top 0.0
            if {$last_track ne {}} {set top [expr {$last_track - $channel_gap}]}
            if {$last_metal ne {}} {set top [expr {min($top, $last_metal - $metal_gap)}]}
            for {set k 0} {$k < $count} {incr k} {
                dict set track_y $up,$k [expr {$top - ($count - 1 - $k) * $pitch}]
            }
            lappend limits [expr {$top - ($count - 1) * $pitch - $metal_gap - $metal_high}]
        } else {
            if {$last_track ne {}} {lappend limits [expr {$last_track - $channel_gap - $metal_high}]}
            if {$last_metal ne {}} {lappend limits [expr {$last_metal - $metal_gap - $metal_high}]}
        }
        if {$last_outline ne {}} {
            set gap [expr {$well && $last_well ? $well_row_gap : $row_gap}]
            lappend limits [expr {$last_outline - $gap - $outline_high}]
        }
        set base [expr {[llength $limits] ? [extreme min $limits] : -$outline_high}]
        lappend row_y $base

        set down [expr {2 * $r + 1}]
        set count [dict get $track_count $down]
        set first [expr {$base + $metal_low - $metal_gap}]
        for {set k 0} {$k < $count} {incr k} {
            dict set track_y $down,$k [expr {$first - $k * $pitch}]
        }
        set last_track {}
        if {$count > 0} {set last_track [expr {$first - ($count - 1) * $pitch}]}
        set last_metal [expr {$base + $metal_low}]
        set last_outline [expr {$base + $outline_low}]
        set last_well $well
    }

    # INSTANCES AND WELLS
    for {set r 0} {$r < [llength $rows]} {incr r} {
        set row [lindex $rows $r]
        set base [lindex $row_y $r]
        foreach item [dict get $row items] {
            set x [dict get $item x]
            set y [expr {$base + [dict get $item yoff]}]
            box values [um $x] [um $y] [um $x] [um $y]
            set instance [getcell [dict get $item cell] child 0 0]
            lappend ::children($cell) [list [dict get $item cell] $x $y]
            if {[dict get $item name] ne {}} {
                select cell $instance
                identify [dict get $item name]
                select clear
            }
        }
        foreach well [dict get $row wells] {
            lassign $well net from to
            set box {}
            foreach item [lrange [dict get $row items] $from $to] {
                lassign [dict get $::cells([dict get $item cell]) outline] x1 y1 x2 y2
                set x [dict get $item x]
                set y [expr {$base + [dict get $item yoff]}]
                set corners [list [expr {$x + $x1}] [expr {$y + $y1}] [expr {$x + $x2}] [expr {$y + $y2}]]
                if {$box eq {}} {set box $corners}
                lassign $box bx1 by1 bx2 by2
                lassign $corners cx1 cy1 cx2 cy2
                set box [list [expr {min($bx1, $cx1)}] [expr {min($by1, $cy1)}] \
                    [expr {max($bx2, $cx2)}] [expr {max($by2, $cy2)}]]
            }
            rect nwell {*}$box
        }
    }

    # STUBS
    foreach stub $stubs {
        lassign $stub channel net x y r
        set y [expr {$y + [lindex $row_y $r]}]
        set ty [dict get $track_y $channel,[dict get $track_of $channel,$net]]
        if {$ty < $y} {
            vertical_wire $x [expr {$ty - 0.16}] [expr {$y + 0.05}]
        } else {
            vertical_wire $x [expr {$y - 0.05}] [expr {$ty + 0.16}]
        }
        via1 $x $ty
    }

    # TRACKS AND SPINES
    set spine_y {}
    dict for {key xs} $spans {
        lassign [split $key ,] channel net
        set ty [dict get $track_y $channel,[dict get $track_of $key]]
        horizontal_wire [extreme min $xs] [extreme max $xs] $ty
        if {[dict exists $spine_x $net]} {
            via1 [dict get $spine_x $net] $ty
            dict lappend spine_y $net $ty
        }
    }
    set shield_y {}
    dict for {key span} $shield_tracks {
        lassign [split $key ,] channel slot
        set ty [dict get $track_y $channel,$slot]
        horizontal_wire {*}$span $ty
        foreach x [list [dict get $spine_x vss] {*}$shield_x] {via1 $x $ty}
        dict lappend spine_y vss $ty
        lappend shield_y $ty
    }
    set shield_columns {}
    foreach x $shield_x {
        set low [expr {[extreme min $shield_y] - 0.16}]
        set high [expr {[extreme max $shield_y] + 0.16}]
        vertical_wire $x $low $high
        lappend shield_columns [list $x $low $high]
    }
    set spines {}
    dict for {net x} $spine_x {
        set ys [dict get $spine_y $net]
        set low [expr {[extreme min $ys] - 0.16}]
        set high [expr {[extreme max $ys] + 0.16}]
        vertical_wire $x $low $high
        dict set spines $net [list $x $low $high]
    }
    set kept {}
    dict for {name wanted} $reserved {
        set channel [lindex $wanted 0]
        dict set kept $name [dict get $track_y $channel,[dict get $track_of $channel,reserved:$name]]
    }
    set all_tracks [dict values $track_y]
    return [dict create spines $spines reserved $kept top [extreme max $all_tracks] \
        bottom [extreme min $all_tracks] shields $shield_columns]
}

# Carry the shield columns on to height y, beside shielded spines carried there.
proc reach_shields {routed y} {
    foreach column [dict get $routed shields] {
        lassign $column x low high
        if {$y < $low} {vertical_wire $x [expr {$y - 0.16}] $low}
        if {$y > $high} {vertical_wire $x $high [expr {$y + 0.16}]}
    }
}

# Carry a spine on to height y.
proc reach_spine {spines net y} {
    lassign [dict get $spines $net] x low high
    if {$y < $low} {vertical_wire $x [expr {$y - 0.16}] $low}
    if {$y > $high} {vertical_wire $x $high [expr {$y + 0.16}]}
}

# Join two nets by a met2 strap between their spines at height y.
proc link {spines net_a net_b y} {
    reach_spine $spines $net_a $y
    reach_spine $spines $net_b $y
    set xa [lindex [dict get $spines $net_a] 0]
    set xb [lindex [dict get $spines $net_b] 0]
    horizontal_wire $xa $xb $y
    via1 $xa $y
    via1 $xb $y
}

# Nets of the devices in the rows that some other device also uses, or that are ports.
proc row_exits {rows} {
    set names {}
    foreach row $rows {
        foreach item [dict get $row items] {
            if {[dict get $item name] ne {}} {lappend names [dict get $item name]}
        }
    }
    return [shared_nets $names]
}

# Nets of the given devices that some other device also uses, or that are ports.
proc shared_nets {names} {
    set inside {}
    foreach name $names {
        foreach net [dict values [dict get $::devices $name nets]] {dict set inside $net 1}
    }
    set shared {}
    dict for {name device} $::devices {
        if {$name in $names} continue
        foreach net [dict values [dict get $device nets]] {
            if {[dict exists $inside $net] && $net ni $shared} {lappend shared $net}
        }
    }
    foreach net $::ports {
        if {[dict exists $inside $net] && $net ni $shared} {lappend shared $net}
    }
    return [lsort $shared]
}

# RING
# Stage i stacks MU<i>, MD<i> and MS<i> in one column, and the lane right of it
# carries the spines of r<i> and f<i>.  Stage 1's inputs are routed as net loop,
# which only the feedback wire joins to the last stage's output.  The load caps
# must stay in one row, because no lane spine may cross them.

proc draw_ring {cell} {
    set count [llength [lsearch -all -regexp [dict keys $::devices] {^MU\d+$}]]
    if {$count < 3} {error "ring has $count stages"}
    set last r$count

    # STAGE DEVICES
    set columns {}
    set width 0.0
    for {set i 1} {$i <= $count} {incr i} {
        set stage {}
        foreach group {MU MD MS} {
            set item [device_item $group$i]
            if {$i == 1 && $group ne "MS"} {
                set terms {}
                foreach term [dict get $item terms] {
                    lassign $term net x y direction
                    if {$net eq $last && $direction eq "up"} {set net loop}
                    lappend terms [list $net $x $y $direction]
                }
                dict set item terms $terms
            }
            lassign [dict get $::cells([dict get $item cell]) outline] x1 y1 x2 y2
            set width [expr {max($width, $x2 - $x1)}]
            dict set stage $group $item
        }
        lappend columns $stage
    }

    # COLUMNS AND LANES
    set tap_width [expr {[lindex [dict get $::cells([tap_cell n 1.0]) outline] 2] * 2.0}]
    set lanes [dict create loop [expr {$tap_width + 0.27}]]
    set center [expr {$tap_width + 0.54 + $width / 2.0}]
    set step [expr {$width + 0.27 + $::pitch + 0.27}]
    set column_x {}
    for {set i 1} {$i <= $count} {incr i} {
        set x [expr {$center + ($i - 1) * $step}]
        lappend column_x $x
        if {$i < $count} {
            dict set lanes r$i [expr {$x + $width / 2.0 + 0.27}]
            dict set lanes f$i [expr {$x + $width / 2.0 + 0.27 + $::pitch}]
        }
    }

    # LOAD CAPS
    # Each cap slides right until its stubs clear every lane spine.
    set rows {}
    set loads {}
    foreach name [lsort -dictionary [dict keys $::devices]] {
        if {[regexp {^CR[0-9]+$} $name]} {lappend loads [device_item $name]}
    }
    if {[llength $loads] > 0} {
        set shift 0.0
        set items {}
        foreach item [pack_row $loads] {
            set x [expr {[dict get $item x] + $shift}]
            set clear 0
            while {!$clear} {
                set clear 1
                foreach term [dict get $item terms] {
                    foreach lane [dict values $lanes] {
                        if {abs($x + [lindex $term 1] - $lane) < 0.45} {set clear 0}
                    }
                }
                if {!$clear} {
                    set x [expr {$x + 0.05}]
                    set shift [expr {$shift + 0.05}]
                }
            }
            dict set item x $x
            lappend items $item
        }
        lappend rows [dict create items $items wells {}]
    }

    # STAGE ROWS
    set pull_up_row [llength $rows]
    foreach group {MU MD MS} {
        set items {}
        for {set i 1} {$i <= $count} {incr i} {
            set item [dict get [lindex $columns [expr {$i - 1}]] $group]
            lassign [dict get $::cells([dict get $item cell]) outline] x1 y1 x2 y2
            dict set item x [expr {[lindex $column_x [expr {$i - 1}]] - ($x1 + $x2) / 2.0}]
            dict set item yoff [expr {-$y1}]
            lappend items $item
        }
        # taps at both ends of the pull-up and sense rows
        set wells {}
        if {$group ne "MD"} {
            foreach x [list [expr {$tap_width / 2.0}] \
                    [expr {[lindex $column_x end] + $width / 2.0 + [dict get $::gaps tap] + $tap_width / 2.0}]] {
                if {$group eq "MU"} {set tap [tap_item n vloc]} else {set tap [tap_item p vss]}
                dict set tap x $x
                dict set tap yoff [expr {-[lindex [dict get $::cells([dict get $tap cell]) outline] 1]}]
                lappend items $tap
            }
        }
        if {$group eq "MU"} {set wells [list [list vloc 0 end]]}
        lappend rows [dict create items $items wells $wells]
    }

    set exits [row_exits $rows]

    cellname create $cell
    load $cell
    set reach [dict create $last top]
    foreach net $exits {dict lappend reach $net bottom}
    set reserved [dict create feedback [list [expr {2 * $pull_up_row}] loop $last]]
    set routed [lay_out $cell $rows [dict create lanes $lanes reach $reach reserved $reserved]]
    set spines [dict get $routed spines]

    # FEEDBACK WIRE
    link $spines loop $last [dict get $routed reserved feedback]

    # GUARD RING
    # Contacts stop short of the corners, where li could not enclose them (li.5).
    lassign [outline] x1 y1 x2 y2
    set x1 [expr {$x1 - 0.81}]
    set y1 [expr {$y1 - 0.81}]
    set x2 [expr {$x2 + 0.81}]
    set y2 [expr {$y2 + 0.81}]
    foreach side [list \
            [list $x1 $y1 [expr {$x1 + 0.41}] $y2] [list [expr {$x2 - 0.41}] $y1 $x2 $y2] \
            [list $x1 $y1 $x2 [expr {$y1 + 0.41}]] [list $x1 [expr {$y2 - 0.41}] $x2 $y2]] {
        lassign $side sx1 sy1 sx2 sy2
        rect psd $sx1 $sy1 $sx2 $sy2
        rect li [expr {$sx1 + 0.12}] [expr {$sy1 + 0.12}] [expr {$sx2 - 0.12}] [expr {$sy2 - 0.12}]
    }
    foreach side [list \
            [list $x1 [expr {$y1 + 0.7}] [expr {$x1 + 0.41}] [expr {$y2 - 0.7}]] \
            [list [expr {$x2 - 0.41}] [expr {$y1 + 0.7}] $x2 [expr {$y2 - 0.7}]] \
            [list [expr {$x1 + 0.7}] $y1 [expr {$x2 - 0.7}] [expr {$y1 + 0.41}]] \
            [list [expr {$x1 + 0.7}] [expr {$y2 - 0.41}] [expr {$x2 - 0.7}] $y2]] {
        lassign $side sx1 sy1 sx2 sy2
        rect psc [expr {$sx1 + 0.12}] [expr {$sy1 + 0.12}] [expr {$sx2 - 0.12}] [expr {$sy2 - 0.12}]
    }

    # EXITS
    # Shared nets leave through the bottom of the guard ring, and vss ties the ring on its way.
    set terms {}
    set exit_y [expr {$y1 - 0.3}]
    foreach net $exits {
        reach_spine $spines $net $exit_y
        lappend terms [list $net [lindex [dict get $spines $net] 0] [expr {$exit_y - 0.16}] down]
    }
    square mcon [lindex [dict get $spines vss] 0] [expr {$y1 + 0.205}] 0.17

    record $cell $terms
    return [dict create name ring cell $cell kind block terms $terms]
}

# COMPARATOR
# The output comparator is a cell of its own, so that its inner nets stay
# within its few microns and only its shared nets reach the top level, all
# through its bottom edge.  The two ring nodes at its inputs and the bias vbp
# run between vss shields, away from the full-swing nets c3, c4 and out.  The
# ring hold MH and its inverter sit here too.

set comparator_rows {
    {well:vdd MCT MC1 MC2 MCP MIP MOP MHP well:vloc MH}
    {MCM1 MCM2 MCN MIN MON MHN}
}

proc draw_block {cell name specs {shields {}}} {
    set rows {}
    foreach spec $specs {
        set row [build_row $spec]
        if {[llength [dict get $row items]] > 0} {lappend rows $row}
    }
    if {[llength $rows] == 0} {error "block $name has no devices"}

    # Rows are aligned on the right, where the spines are, to keep tracks short.
    set edges {}
    foreach row $rows {
        set edge {}
        foreach item [dict get $row items] {
            set x2 [expr {[dict get $item x] + [lindex [dict get $::cells([dict get $item cell]) outline] 2]}]
            if {$edge eq {} || $x2 > $edge} {set edge $x2}
        }
        lappend edges $edge
    }
    set right [extreme max $edges]
    set aligned {}
    foreach row $rows edge $edges {
        set items {}
        foreach item [dict get $row items] {
            dict set item x [expr {[dict get $item x] + $right - $edge}]
            lappend items $item
        }
        dict set row items $items
        lappend aligned $row
    }
    set rows $aligned

    set exits [row_exits $rows]

    cellname create $cell
    load $cell
    set reach {}
    foreach net $exits {dict set reach $net bottom}
    set routed [lay_out $cell $rows [dict create reach $reach shields $shields]]
    set spines [dict get $routed spines]

    set terms {}
    set exit_y [expr {[dict get $routed bottom] - 0.5}]
    foreach net $exits {
        reach_spine $spines $net $exit_y
        lappend terms [list $net [lindex [dict get $spines $net] 0] [expr {$exit_y - 0.16}] down]
    }
    reach_shields $routed $exit_y
    record $cell $terms
    return [dict create name $name cell $cell kind block terms $terms]
}

# FLOORPLAN

set floorplan {
    {ring comparator CL RB[0-9]*}
    {CG CF CS MP[0-9]* MF}
    {well:vdd MPB* MPR* MPF[0-9]* MSU[0-9]* * well:vloc *}
    {MB1 MB2_[0-9]* MBC MBN MBL[0-9]* MFD MFX MSU[0-9]* MR MBQ MBR CBP *}
}

proc draw_top {cell blocks} {
    set rows {}
    foreach spec $::floorplan {
        set row [build_row $spec $blocks]
        if {[llength [dict get $row items]] > 0} {lappend rows $row}
    }
    foreach name [dict keys $::devices] {
        if {![info exists ::placed($name)]} {error "device $name has no place in the floorplan"}
    }

    cellname create $cell
    load $cell
    set reach {}
    foreach net [list {*}$::ports fg vloc] {dict set reach $net top}
    set routed [lay_out $cell $rows [dict create reach $reach sides 1 keep_right {fg vloc} shields fg]]
    set spines [dict get $routed spines]

    # The columns of fg and vloc reach the top clear of every other net, so
    # that a test can strap the two at strap_y with link.
    set strap_y [expr {[dict get $routed top] + 0.5}]

    # PORTS
    set label_y [expr {$strap_y + 0.5}]
    set index 0
    foreach net $::ports {
        reach_spine $spines $net $label_y
        set x [lindex [dict get $spines $net] 0]
        box values [um [expr {$x - 0.13}]] [um [expr {$label_y - 0.13}]] \
            [um [expr {$x + 0.13}]] [um [expr {$label_y + 0.13}]]
        label $net c m1
        port make [incr index]
    }
    puts "$cell outline [outline] um"
}

proc main {} {
    file delete -force ph_ring.gds
    namespace eval :: {source devices.tcl}
    set blocks [dict create ring [draw_ring ph_ring_osc]]
    set quiet [list [dict get $::devices MC1 nets g] [dict get $::devices MC2 nets g] [dict get $::devices MCT nets g]]
    dict set blocks comparator [draw_block ph_ring_comparator comparator $::comparator_rows $quiet]
    draw_top ph_ring $blocks
    load ph_ring
    gds write ph_ring
}

if {[catch main]} {
    puts stderr $errorInfo
    exit 1
}
quit -noprompt
