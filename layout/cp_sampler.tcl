# cp_sampler in Magic, run from build/layout (make layout):
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc ../../layout/cp_sampler.tcl

set netlists ../netlist
set grid 0.005

proc snapped {value} {
    global grid
    return [expr {round($value / $grid) * $grid}]
}

proc paint_box {layer x0 y0 x1 y1} {
    box [snapped $x0]um [snapped $y0]um [snapped $x1]um [snapped $y1]um
    paint $layer
}

# netlists

proc read_cells {path} {
    set text [read [open $path]]
    regsub -all {\n\+} $text " " text
    set cells {}
    set name ""
    foreach line [split $text "\n"] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0} continue
        set head [string tolower [lindex $words 0]]
        if {$head eq ".subckt"} {
            set name [lindex $words 1]
            dict set cells $name ports [lrange $words 2 end]
            dict set cells $name devices {}
        } elseif {$head eq ".ends"} {
            set name ""
        } elseif {$name ne "" && [string match x* $head]} {
            dict with cells $name { lappend devices $words }
        }
    }
    return $cells
}

proc parameter {words key} {
    foreach word $words {
        if {[regexp "^${key}=(.*)\$" $word -> value]} {
            regsub {u$} $value "" value
            if {[string match *e-6 $value]} { set value [expr {$value * 1e6}] }
            return $value
        }
    }
    return ""
}

set cells {}
foreach block {cp sampler nonoverlap} {
    set cells [dict merge $cells [read_cells $netlists/$block.spice]]
}
set cells [dict merge $cells [read_cells ../../spice/cp_sampler.spice]]
set top_ports [dict get $cells cp_sampler ports]

# block instances of the top level, with their ports mapped to top nets
set devices {}
foreach instance [dict get $cells cp_sampler devices] {
    set block [lindex $instance end]
    set prefix [lindex $instance 0]
    set actual [lrange $instance 1 end-1]
    set map {}
    foreach formal [dict get $cells $block ports] net $actual { dict set map $formal $net }
    foreach words [dict get $cells $block devices] {
        set name [lindex $words 0]
        if {![string match -nocase xm* $name] && ![string match -nocase xc* $name] && ![string match -nocase xr* $name]} continue
        switch -glob -nocase $name {
            xm* { set count 4 }
            xr* { set count 3 }
            default { set count 2 }
        }
        set nets {}
        foreach net [lrange $words 1 $count] {
            if {[dict exists $map $net]} {
                lappend nets [dict get $map $net]
            } else {
                lappend nets ${prefix}_$net
            }
        }
        set model [lindex $words [expr {$count + 1}]]
        dict set devices ${prefix}.$name [dict create block $block model $model nets $nets \
            w [parameter $words w] l [parameter $words l] ng [parameter $words ng]]
    }
}

# device cells

proc read_mag {path} {
    set scale 0.01
    set shapes {}
    set layer ""
    foreach line [split [read [open $path]] "\n"] {
        if {[regexp {^magscale (\d+) (\d+)} $line -> a b]} { set scale [expr {0.01 * $a / $b}] }
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x0 y0 x1 y1] && $layer ne "checkpaint"} {
            dict lappend shapes $layer [list [expr {$x0 * $scale}] [expr {$y0 * $scale}] \
                [expr {$x1 * $scale}] [expr {$y1 * $scale}]]
        }
    }
    return $shapes
}

# pieces of one stripe or gate contact joined by x
proc merged {items} {
    set joined {}
    foreach item [lsort -real -index 0 $items] {
        set last [lindex $joined end]
        if {[llength $joined] && abs([lindex $last 0] - [lindex $item 0]) < 0.01} {
            if {[llength $item] == 3} {
                lset joined end [list [lindex $last 0] [expr {min([lindex $last 1], [lindex $item 1])}] \
                    [expr {max([lindex $last 2], [lindex $item 2])}]]
            }
        } else {
            lappend joined $item
        }
    }
    return $joined
}

# Gate to contact distance is raised on short gates so that a 0.2 um riser over
# the gate lies 0.4 um from the contact stripes' risers: at the minimum 0.21 um
# the clock of the phase generator's toggle coupled so much into its data
# nodes that the toggle stopped at ss.
proc device_cell {model w l nf} {
    global shapes_of
    set pmos [string match *pmos $model]
    # the generator keeps widths on a 10 nm grid: 0.363 um is drawn 0.36 um, within LVS's 1 %
    set finger [expr {round($w / $nf * 100) / 100.0}]
    set spacing [expr {max(0.19, ceil((0.6 - $l / 2.0) / 0.005) * 0.005)}]
    # on fingers under 0.5 um the generator's gate pad comes within 0.17 um of the stripes' Metal1
    if {$finger < 0.5} { set spacing [expr {max($spacing, 0.25)}] }
    set key "$model $finger $l $nf"
    if {[info exists shapes_of($key)]} { return $shapes_of($key) }
    set cell [magic::gencell_makecell sg13g2::$model w $finger l $l nf $nf guard 0 \
        topc $pmos botc [expr {!$pmos}] conn_gates 0 full_metal 1 gate_to_diffcont $spacing]
    load $cell
    save $cell
    set shapes [read_mag $cell.mag]
    set stripes {}
    set gates {}
    set x0 1e9; set y0 1e9; set x1 -1e9; set y1 -1e9
    dict for {layer rects} $shapes {
        foreach r $rects {
            lassign $r a b c d
            set x0 [expr {min($x0, $a)}]; set y0 [expr {min($y0, $b)}]
            set x1 [expr {max($x1, $c)}]; set y1 [expr {max($y1, $d)}]
            if {[string match *diffc $layer]} { lappend stripes [list [expr {($a + $c) / 2}] $b $d] }
            if {$layer eq "polycont"} { lappend gates [list [expr {($a + $c) / 2}] [expr {($b + $d) / 2}]] }
        }
    }
    set shapes_of($key) [dict create cell $cell bbox [list $x0 $y0 $x1 $y1] \
        stripes [merged $stripes] gates [merged $gates]]
    return $shapes_of($key)
}

# floorplan

# The two sampling paths are mirror images about the middle of the sampler,
# where the capacitors' risers come down between the preset switches.
set sampler_nmos {MNLO MNMID gap MNDPAout MNPA MNDPAcsa MNDSAcsa MNSA MNDSAvctrl
    MNPV MNWH axis MNHP MNPC MNDSBvctrl MNSB MNDSBcsb MNDPBcsb MNPB MNDPBout gap MNHI}
set sampler_pmos {MPLO MPMID MPWV MPWH MPDPAout MPPA MPDPAcsa MPDSAcsa
    MPSA MPDSAvctrl MPPV plates MPPC MPDSBvctrl MPSB MPDSBcsb MPDPBcsb MPPB MPDPBout MPHP MPHI}

proc row_items {prefix block kind} {
    global devices sampler_nmos sampler_pmos
    if {$block eq "sampler"} {
        set items {}
        foreach name [set sampler_$kind] {
            if {$name in {gap plates axis}} { lappend items $name } else { lappend items $prefix.X$name }
        }
        return $items
    }
    # The phase generator's output stages go last, next to the sampler, to
    # keep the phase lines short.
    global cells
    set outputs [lrange [dict get $cells nonoverlap ports] 8 end]
    set items [expr {$kind eq "pmos" ? "caps" : ""}]
    set last {}
    dict for {name device} $devices {
        if {[dict get $device block] eq $block && [string match *_${kind} [dict get $device model]]} {
            lassign [dict get $device nets] drain gate source
            if {$block eq "nonoverlap" && ($drain in $outputs || $source in $outputs)} {
                lappend last $name
            } else {
                lappend items $name
            }
        }
    }
    return [concat $items $last]
}

# well or oxide group of a device: its row breaks between groups
proc group_of {name} {
    global devices
    set device [dict get $devices $name]
    set model [dict get $device model]
    if {[string match *pmos $model]} { return "[lindex [dict get $device nets] 3] $model" }
    return $model
}

set pitch 0.63
set device_gap 0.5
set group_gap 2.4
set lead 1.0

set attach {}
# The sampling capacitors' plates, out and vctrl have a track at each edge of
# the channel, so that their risers from either row run beside the switches'
# gate risers only as far as the nearest edge, alike for both paths. The
# capacitors' risers join the plates' two tracks, and jumpers on either side of
# them join those of out and vctrl.
set held_plates {xsamp_csa xsamp_csb out vctrl}
proc track_key {net kind} {
    global held_plates
    if {$net ni $held_plates} { return $net }
    return "$net@[expr {$kind eq "nmos" ? "low" : "high"}]"
}

proc attach {net x layer} {
    global attach
    dict lappend attach [track_key $net $layer] [list $x $layer]
}

# Place one row: each device cell with its x origin, groups (wells and oxides)
# with their extents, and the slots left for the capacitors' risers.
proc place_row {items x} {
    global device_gap group_gap lead devices
    set placed {}
    set groups {}
    set slots {}
    set group ""
    foreach item $items {
        if {$item eq "gap"} { set x [expr {$x + 1.5}]; continue }
        if {$item eq "caps"} {
            lappend slots [expr {$x + 0.3}]
            set x [expr {$x + 3.0}]
            continue
        }
        if {$item eq "plates"} {
            lappend slots [expr {$x + 2.0}]
            set x [expr {$x + 6.2}]
            continue
        }
        if {$item eq "axis"} {
            lappend slots [expr {$x + 0.8 - 1.1}]
            set x [expr {$x + 1.6}]
            continue
        }
        set device [dict get $devices $item]
        set shapes [device_cell [dict get $device model] [dict get $device w] [dict get $device l] [dict get $device ng]]
        set this [group_of $item]
        if {$this ne $group} {
            if {$group ne ""} { set x [expr {$x + $group_gap}] }
            lappend groups [list $this $x $x]
            set group $this
            set x [expr {$x + $lead}]
        }
        lassign [dict get $shapes bbox] bx0 by0 bx1 by1
        set origin [snapped [expr {$x - $bx0}]]
        lappend placed [list $item $origin]
        set x [expr {$origin + $bx1 + $device_gap}]
        lset groups end 2 [expr {$x - $device_gap}]
    }
    return [list $placed $groups $slots $x]
}

set blocks {{xnov nonoverlap} {xsamp sampler} {xcp cp}}
set x 0
set rows {}
foreach entry $blocks {
    lassign $entry prefix block
    set nmos [place_row [row_items $prefix $block nmos] $x]
    set pmos [place_row [row_items $prefix $block pmos] $x]
    # the sampler's NMOS mirror axis lies under its capacitors' slot
    if {$block eq "sampler"} {
        set shift [expr {[lindex $pmos 2 0] - [lindex $nmos 2 0]}]
        if {$shift > 0} {
            set nmos [place_row [row_items $prefix $block nmos] [expr {$x + $shift}]]
        } else {
            set pmos [place_row [row_items $prefix $block pmos] [expr {$x - $shift}]]
        }
    }
    dict set rows $block [list $nmos $pmos]
    set x [expr {max([lindex $nmos 3], [lindex $pmos 3]) + 3.0}]
    if {$block eq "cp"} {
        set resistor_x [expr {[lindex $nmos 3] + 1.0}]
        set x [expr {max($x, $resistor_x + 6.0)}]
    }
}

# Capacitors sit over the slots, their risers 0.8 um apart: top plate, bottom
# plate, and the other top plate where there is one. The pump's dummy lies to
# the right of its slot; the sampling capacitors' halves lie A B B A about theirs.
set capacitors [list [list xcp.XCD [lindex [dict get $rows cp] 1 2 0] 1]]
set sampling_slot [expr {[lindex [dict get $rows sampler] 1 2 0] + 1.1}]
foreach capacitor $capacitors {
    lassign $capacitor name slot side
    set center [expr {$slot + 1.1}]
    lassign [dict get $devices $name nets] top bottom
    attach $top [expr {$center + $side * 0.8}] pmos
    attach $bottom $center pmos
}
foreach kind {nmos pmos} {
    attach xsamp_csa [expr {$sampling_slot - 0.8}] $kind
    attach xsamp_csb [expr {$sampling_slot + 0.8}] $kind
    foreach side {-1 1} {
        attach out [expr {$sampling_slot + $side * 1.6}] $kind
        attach vctrl [expr {$sampling_slot + $side * 2.4}] $kind
    }
}
attach vss $sampling_slot pmos

# the pump's two resistors hang below the NMOS row past its end
set resistors {}
foreach name {xcp.XRN xcp.XRP} {
    set device [dict get $devices $name]
    lassign [dict get $device nets] first second
    attach $first $resistor_x nmos
    attach $second [expr {$resistor_x + 1.0}] nmos
    lappend resistors [list $name $resistor_x]
    set resistor_x [expr {$resistor_x + 2.6}]
}

# terminals and tracks

# NMOS contact stripes end at y = 0; the channel starts above them.
set nmos_cells {}
set pmos_cells {}
set risers {}
set straps {}
dict for {block pair} $rows {
    foreach kind {nmos pmos} row $pair {
        foreach entry [lindex $row 0] {
            lassign $entry name ox
            set device [dict get $devices $name]
            set shapes [device_cell [dict get $device model] [dict get $device w] [dict get $device l] [dict get $device ng]]
            lassign [dict get $device nets] drain gate source
            set ends [lmap stripe [dict get $shapes stripes] {lindex $stripe [expr {$kind eq "nmos" ? 2 : 1}]}]
            set oy [expr {$kind eq "nmos" ? -[tcl::mathfunc::max {*}$ends] : -[tcl::mathfunc::min {*}$ends]}]
            set terminals {drain {} source {} gate {}}
            set k 0
            foreach stripe [dict get $shapes stripes] {
                lassign $stripe sx sy0 sy1
                dict lappend terminals [expr {$k % 2 ? "source" : "drain"}] [list [expr {$ox + $sx}] [expr {$oy + $sy0}] [expr {$oy + $sy1}]]
                incr k
            }
            foreach pad [dict get $shapes gates] {
                lassign $pad gx gy
                dict lappend terminals gate [list [expr {$ox + $gx}] [expr {$oy + $gy}] [expr {$oy + $gy}]]
            }
            # Fingers of one terminal are strapped on Metal3 beside the device and
            # only the middle one goes on to the channel.
            dict for {role list} $terminals {
                set net [set $role]
                set lead [expr {[llength $list] / 2}]
                set strapped [expr {[llength $list] > 1}]
                set index 0
                foreach terminal $list {
                    lassign $terminal x y0 y1
                    set goes [expr {$index == $lead}]
                    lappend risers [list $kind $net $x $y0 $y1 $role $goes $strapped]
                    if {$goes} { attach $net $x $kind }
                    incr index
                }
                if {$strapped} {
                    lassign [lindex $list 0] first
                    lassign [lindex $list end] last
                    lappend straps [list $kind $role $first $last [lindex $list 0 1]]
                }
            }
            lappend ${kind}_cells [list $name $ox $oy $shapes]
        }
    }
}

# well and substrate ties sit in the lead of each group
dict for {block pair} $rows {
    foreach kind {nmos pmos} row $pair {
        foreach group [lindex $row 1] {
            lassign $group name x0 x1
            attach [expr {$kind eq "nmos" ? "vss" : [lindex $name 0]}] [expr {$x0 + 0.45}] $kind
        }
    }
}

# Left-edge assignment: each net takes the lowest track free over its span.
# The plates' tracks are the outermost, then those of out and vctrl, then a
# supply's on either side.
set track_ends {1e9 1e9 1e9 1e9}
set track_of {}
set edges {xsamp_csa@low 0 xsamp_csb@low 0 out@low 1 vctrl@low 2 vss 3}
set spans {}
dict for {net points} $attach {
    set xs [lmap p $points {lindex $p 0}]
    set x0 [tcl::mathfunc::min {*}$xs]
    lappend spans [list $net $x0 [expr {max([tcl::mathfunc::max {*}$xs], $x0 + 0.6)}]]
}
foreach span [lsort -real -index 1 $spans] {
    lassign $span net x0 x1
    if {[dict exists $edges $net]} {
        dict set track_of $net [list [dict get $edges $net] $x0 $x1]
        continue
    }
    if {$net eq "vdd" || [string match *@high $net]} continue
    set chosen -1
    for {set k 0} {$k < [llength $track_ends]} {incr k} {
        if {[lindex $track_ends $k] < $x0 - 0.8} { set chosen $k; break }
    }
    if {$chosen < 0} { set chosen [llength $track_ends]; lappend track_ends 0 }
    lset track_ends $chosen $x1
    dict set track_of $net [list $chosen $x0 $x1]
}
set top [llength $track_ends]
foreach span $spans {
    lassign $span net x0 x1
    set above [dict create vdd 0 vctrl@high 1 out@high 2 xsamp_csa@high 3 xsamp_csb@high 3]
    if {[dict exists $above $net]} { dict set track_of $net [list [expr {$top + [dict get $above $net]}] $x0 $x1] }
}
set channel_bottom 1.7
set track_count [expr {$top + 4}]
set channel_top [expr {$channel_bottom + ($track_count - 1) * $pitch}]
set pmos_bottom [snapped [expr {$channel_top + 2.6}]]
proc track_y {net {kind ""}} {
    global track_of channel_bottom pitch
    if {$kind ne ""} { set net [track_key $net $kind] }
    return [snapped [expr {$channel_bottom + [lindex [dict get $track_of $net] 0] * $pitch}]]
}
puts "tracks: $track_count, nets: [dict size $track_of]"

# drawing

proc via_stack {x y layers} {
    foreach layer $layers { paint_box $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}] }
}

proc vertical {layer x y0 y1} {
    paint_box $layer [expr {$x - 0.1}] [expr {min($y0, $y1) - 0.15}] [expr {$x + 0.1}] [expr {max($y0, $y1) + 0.15}]
}

load cp_sampler
snap internal
box 0 0 0 0
foreach kind {nmos pmos} {
    foreach entry [set ${kind}_cells] {
        lassign $entry name ox oy shapes
        if {$kind eq "pmos"} { set oy [expr {$oy + $pmos_bottom}] }
        box [snapped $ox]um [snapped $oy]um [snapped $ox]um [snapped $oy]um
        getcell [dict get $shapes cell] child 0 0
        set bbox [dict get $shapes bbox]
        dict lappend extent $kind [list [expr {$ox + [lindex $bbox 0]}] [expr {$oy + [lindex $bbox 1]}] \
            [expr {$ox + [lindex $bbox 2]}] [expr {$oy + [lindex $bbox 3]}]]
    }
}

# risers: NMOS up on Metal2, PMOS down on Metal4, each finger's to its strap
# and the leading one's on to its track
set nmos_strap {drain 0.35 source 0.8 gate 1.25}
set pmos_stack {drain 0.6 source 1.5}
proc pmos_strap_y {role y} {
    global pmos_stack pmos_bottom
    if {$role eq "gate"} { return [expr {$y + $pmos_bottom + 0.3}] }
    return [expr {$pmos_bottom - [dict get $pmos_stack $role]}]
}
foreach riser $risers {
    lassign $riser kind net x y0 y1 role goes strapped
    set ty [track_y $net $kind]
    if {$kind eq "nmos"} {
        set strap [dict get $nmos_strap $role]
        set top [expr {$goes ? $ty : $strap}]
        vertical metal2 $x [expr {($y0 + $y1) / 2}] $top
        if {$strapped} { via_stack $x $strap via2 }
        if {$goes} { via_stack $x $ty via2 }
        if {$role ne "gate" && $y1 - $y0 < 0.5} {
            paint_box metal1 [expr {$x - 0.15}] [expr {($y0 + $y1) / 2}] [expr {$x + 0.15}] [expr {($y0 + $y1) / 2 + 0.45}]
        }
    } else {
        set y0 [expr {$y0 + $pmos_bottom}]
        set y1 [expr {$y1 + $pmos_bottom}]
        # Metal2 and Metal3 pads of unstrapped stacks are drawn long enough for the minimum area
        if {$role ne "gate"} {
            set stack [expr {$pmos_bottom - [dict get $pmos_stack $role]}]
            vertical metal2 $x $stack [expr {($y0 + $y1) / 2}]
            if {!$strapped} { vertical metal3 $x [expr {$stack - 0.45}] $stack }
            if {$y1 - $y0 < 0.5} {
                paint_box metal1 [expr {$x - 0.15}] [expr {($y0 + $y1) / 2 - 0.45}] [expr {$x + 0.15}] [expr {($y0 + $y1) / 2}]
            }
        } else {
            set stack $y0
            vertical metal2 $x $stack [expr {$stack + 0.45}]
            vertical metal3 $x $stack [expr {$stack + 0.45}]
        }
        via_stack $x $stack via2
        if {$goes} {
            via_stack $x $stack via3
            vertical metal4 $x $ty $stack
            via_stack $x $ty via3
        }
    }
}
foreach strap $straps {
    lassign $strap kind role x0 x1 y
    set y [expr {$kind eq "nmos" ? [dict get $nmos_strap $role] : [pmos_strap_y $role $y]}]
    paint_box metal3 [expr {$x0 - 0.15}] [expr {$y - 0.1}] [expr {$x1 + 0.15}] [expr {$y + 0.1}]
}

# tracks, with the cell's ports labelled at their left ends
dict for {net span} $track_of {
    lassign $span k x0 x1
    set ty [track_y $net]
    paint_box metal3 [expr {$x0 - 0.15}] [expr {$ty - 0.1}] [expr {$x1 + 0.15}] [expr {$ty + 0.1}]
    lassign [split $net @] plain edge
    if {$plain in $top_ports && $edge ne "high"} {
        box [snapped $x0]um [snapped $ty]um [snapped $x0]um [snapped $ty]um
        label $plain c metal3
        port make
    }
}

# wells, taps and their ties

proc horizontal {layer x0 x1 y} {
    paint_box $layer $x0 [expr {$y - 0.15}] $x1 [expr {$y + 0.15}]
}

proc tap_strip {x0 x1 y diffusion contact} {
    paint_box $diffusion $x0 [expr {$y - 0.25}] $x1 [expr {$y + 0.25}]
    paint_box $contact [expr {$x0 + 0.1}] [expr {$y - 0.08}] [expr {$x1 - 0.1}] [expr {$y + 0.08}]
    horizontal metal1 $x0 $x1 $y
}

set nmos_rail [expr {[tcl::mathfunc::min {*}[lmap b [dict get $extent nmos] {lindex $b 1}]] - 0.9}]
set guard_y 1.0
set pmos_rail [expr {[tcl::mathfunc::max {*}[lmap b [dict get $extent pmos] {lindex $b 3}]] + 0.6}]
dict for {block pair} $rows {
    foreach kind {nmos pmos} row $pair {
        foreach group [lindex $row 1] {
            lassign $group name x0 x1
            set thin [string match *_lv_* $name]
            set tie [expr {$x0 + 0.45}]
            if {$kind eq "nmos"} {
                set diffusion [expr {$thin ? "psd" : "hvpsd"}]
                set contact [expr {$thin ? "psc" : "hvpsc"}]
                tap_strip [expr {$x0 + 0.9}] $x1 $nmos_rail $diffusion $contact
                horizontal metal1 [expr {$x0 + 0.2}] $x1 $nmos_rail
                via_stack $tie $nmos_rail via1
                horizontal metal2 [expr {$tie - 0.25}] [expr {$tie + 0.25}] $nmos_rail
                # A second tap over the devices guards the channel side and joins the
                # thick oxide of narrow devices to their neighbours'.
                tap_strip [expr {$x0 + 0.9}] $x1 $guard_y $diffusion $contact
                horizontal metal1 [expr {$x0 + 0.2}] $x1 $guard_y
                via_stack $tie $guard_y via1
                vertical metal2 $tie $nmos_rail [track_y vss]
                via_stack $tie [track_y vss] via2
            } else {
                set net [lindex $name 0]
                set diffusion [expr {$thin ? "nsd" : "hvnsd"}]
                set contact [expr {$thin ? "nsc" : "hvnsc"}]
                paint_box nwell $x0 [expr {$pmos_bottom - 0.75}] $x1 [expr {$pmos_rail + 1.0}]
                tap_strip [expr {$x0 + 0.9}] [expr {$x1 - 0.8}] $pmos_rail $diffusion $contact
                horizontal metal1 [expr {$x0 + 0.2}] [expr {$x1 - 0.6}] $pmos_rail
                via_stack $tie $pmos_rail {via1 via2 via3}
                horizontal metal2 [expr {$tie - 0.25}] [expr {$tie + 0.25}] $pmos_rail
                horizontal metal3 [expr {$tie - 0.25}] [expr {$tie + 0.25}] $pmos_rail
                vertical metal4 $tie [track_y $net] $pmos_rail
                via_stack $tie [track_y $net] via3
            }
        }
    }
}

# capacitors: the top plate leaves on TopMetal1 to a via stack beside the
# plate, the bottom plate on a Metal5 tab; both come down on Metal4
set cap_base [expr {$pmos_rail + 1.6}]
foreach capacitor $capacitors {
    lassign $capacitor name slot side
    set device [dict get $devices $name]
    set center [expr {$slot + 1.1}]
    lassign [dict get $device nets] top bottom
    set cell [magic::gencell_makecell sg13g2::cap_cmim w [dict get $device w] l [dict get $device l]]
    set half [expr {[dict get $device l] / 2.0 + 0.6}]
    set plate_bottom [expr {$cap_base + 2.2}]
    set cx [expr {$center + $side * (0.9 + [dict get $device w] / 2.0 + 0.6)}]
    set cy [expr {$plate_bottom + $half}]
    load cp_sampler
    box [snapped $cx]um [snapped $cy]um [snapped $cx]um [snapped $cy]um
    getcell $cell child 0 0

    set tab [expr {$center + $side * 3.0}]
    set riser [expr {$center + $side * 0.8}]
    paint_box metal6 [expr {$tab - 1.0}] [expr {$cap_base - 0.65}] [expr {$tab + 1.0}] $cy
    paint_box metal5 [expr {$tab - 0.65}] [expr {$cap_base - 0.65}] [expr {$tab + 0.65}] [expr {$cap_base + 0.65}]
    paint_box via5 [expr {$tab - 0.31}] [expr {$cap_base - 0.31}] [expr {$tab + 0.31}] [expr {$cap_base + 0.31}]
    via_stack $tab $cap_base via4
    horizontal metal4 [expr {min($tab, $riser) - 0.1}] [expr {max($tab, $riser) + 0.1}] $cap_base
    vertical metal4 $riser [track_y $top] $cap_base
    via_stack $riser [track_y $top] via3

    set foot [expr {$center + $side * 1.5}]
    set drop [expr {$cap_base + 1.2}]
    paint_box metal5 [expr {$foot - 0.4}] [expr {$drop - 0.3}] [expr {$foot + 0.4}] [expr {$plate_bottom + 0.1}]
    via_stack $foot $drop via4
    horizontal metal4 [expr {min($foot, $center) - 0.1}] [expr {max($foot, $center) + 0.1}] $drop
    vertical metal4 $center [track_y $bottom] $drop
    via_stack $center [track_y $bottom] via3
}

# CsA and CsB in halves, A B B A on one Metal5 sheet (vss). CsB's halves are
# joined on TopMetal1 and CsA's outer halves on TopMetal2 over them.
set center $sampling_slot
set unit [dict get $devices xsamp.XCSA1]
set half_w [expr {[dict get $unit w] / 2.0 + 0.6}]
set half_l [expr {[dict get $unit l] / 2.0 + 0.6}]
set cell [magic::gencell_makecell sg13g2::cap_cmim w [dict get $unit w] l [dict get $unit l]]
set step [expr {2 * $half_w + 1.0}]
set plate_bottom [expr {$cap_base + 2.2}]
set cy [expr {$plate_bottom + $half_l}]
load cp_sampler
foreach k {0 1 2 3} {
    set ux [expr {$center + ($k - 1.5) * $step}]
    box [snapped $ux]um [snapped $cy]um [snapped $ux]um [snapped $cy]um
    getcell $cell child 0 0
}
set outer [expr {1.5 * $step}]
paint_box metal5 [expr {$center - $outer - $half_w}] $plate_bottom [expr {$center + $outer + $half_w}] [expr {$plate_bottom + 2 * $half_l}]
paint_box metal6 [expr {$center - 0.5 * $step}] [expr {$cy - 3.0}] [expr {$center + 0.5 * $step}] [expr {$cy + 3.0}]

set ax [expr {$center - $outer}]
set bx [expr {$center + 3.0}]
set join [expr {$cap_base + 1.6}]
foreach x [list $ax [expr {$center + $outer}]] {
    paint_box metal6 [expr {$x - 1.0}] [expr {$cap_base - 0.65}] [expr {$x + 1.0}] $cy
    paint_box via6 [expr {$x - 0.95}] [expr {$join - 0.95}] [expr {$x + 0.95}] [expr {$join + 0.95}]
}
paint_box metal7 [expr {$ax - 1.0}] [expr {$join - 1.0}] [expr {$center + $outer + 1.0}] [expr {$join + 1.0}]
paint_box metal6 [expr {$bx - 1.0}] [expr {$cap_base - 0.65}] [expr {$bx + 1.0}] $cy
foreach {x riser net} [list $ax [expr {$center - 0.8}] xsamp_csa $bx [expr {$center + 0.8}] xsamp_csb] {
    paint_box metal5 [expr {$x - 0.65}] [expr {$cap_base - 0.65}] [expr {$x + 0.65}] [expr {$cap_base + 0.65}]
    paint_box via5 [expr {$x - 0.31}] [expr {$cap_base - 0.31}] [expr {$x + 0.31}] [expr {$cap_base + 0.31}]
    via_stack $x $cap_base via4
    horizontal metal4 [expr {min($x, $riser) - 0.1}] [expr {max($x, $riser) + 0.1}] $cap_base
    vertical metal4 $riser [track_y $net nmos] $cap_base
    via_stack $riser [track_y $net pmos] via3
    via_stack $riser [track_y $net nmos] via3
}
foreach side {-1 1} {
    foreach {offset net} {1.6 out 2.4 vctrl} {
        set x [expr {$center + $side * $offset}]
        vertical metal4 $x [track_y $net nmos] [track_y $net pmos]
        via_stack $x [track_y $net nmos] via3
        via_stack $x [track_y $net pmos] via3
    }
}

# csb's Metal4 runs out as far as csa's, so that both plates see the same wire
horizontal metal4 $bx [expr {$center + $outer + 0.1}] $cap_base
set drop [expr {$cap_base + 1.2}]
paint_box metal5 [expr {$center - 0.4}] [expr {$drop - 0.3}] [expr {$center + 0.4}] [expr {$plate_bottom + 0.1}]
via_stack $center $drop via4
vertical metal4 $center [track_y vss] $drop
via_stack $center [track_y vss] via3

# resistors
foreach resistor $resistors {
    lassign $resistor name rx
    set device [dict get $devices $name]
    lassign [dict get $device nets] first second
    set cell [magic::gencell_makecell sg13g2::rppd w [dict get $device w] l [dict get $device l] guard 0 bar 0]
    set length [dict get $device l]
    set ends [expr {$length / 2.0 + 0.28}]
    set ry [expr {-0.3 - $ends}]
    load cp_sampler
    box [snapped $rx]um [snapped $ry]um [snapped $rx]um [snapped $ry]um
    getcell $cell child 0 0
    vertical metal2 $rx [expr {$ry + $ends}] [track_y $first]
    via_stack $rx [track_y $first] via2
    horizontal metal2 [expr {$rx - 0.1}] [expr {$rx + 1.1}] [expr {$ry - $ends}]
    vertical metal2 [expr {$rx + 1.0}] [expr {$ry - $ends}] [track_y $second]
    via_stack [expr {$rx + 1.0}] [track_y $second] via2
}

gds write cp_sampler.gds
quit -noprompt
