# oleslope core layout

# work in internal units, 0.005 um each
units internal
snap internal
set ::unit 0.005

proc um {value} { return [expr {round($value / $::unit)}] }

# set the box to a rectangle in um
proc box_um {x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
}

# paint one rectangle in um
proc rect {layer x1 y1 x2 y2} {
    box_um $x1 $y1 $x2 $y2
    paint $layer
}

# paint a rectangle and make it a labelled port
proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# place one kit device (full name, for example sky130_fd_pr__nfet_01v8_lvt) at (x, y) um, return its bounding box in um
proc device {instance type x y args} {
    box [um $x] [um $y] [um $x] [um $y]
    magic::gencell sky130::$type $instance {*}$args
    return [bounds $instance]
}

# bounding box of a placed instance in um
proc bounds {instance} {
    select cell $instance
    set values [box values]
    select clear
    return [lmap value $values {expr {$value * $::unit}}]
}

# drop a via1 at (x, y)
proc via1_at {x y} {
    rect m1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# drop a via2 at (x, y)
proc via2_at {x y} {
    rect m2 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    rect m3 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# drop a via3 at (x, y)
proc via3_at {x y} {
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect m4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# bias half

# place a kit device with its lower-left corner at (x, y) um, turned clockwise by rotation degrees
proc bias_place {instance type x y rotation args} {
    device $instance $type $x $y {*}$args
    if {$rotation != 0} {
        select cell $instance
        rotate $rotation
        move to [um $x] [um $y]
        select clear
    }
    return [bounds $instance]
}

# draw a tap ring 0.17 um wide inside the outer box
proc bias_ring {type x1 y1 x2 y2} {
    set diff [expr {$type eq "p" ? "psubdiff" : "nsubdiff"}]
    set contact [expr {$type eq "p" ? "psubdiffcont" : "nsubdiffcont"}]
    set w 0.17
    set sides [list \
        $x1 $y1 $x2 [expr {$y1 + $w}] \
        $x1 [expr {$y2 - $w}] $x2 $y2 \
        $x1 $y1 [expr {$x1 + $w}] $y2 \
        [expr {$x2 - $w}] $y1 $x2 $y2]
    foreach {a b c d} $sides {
        rect $diff $a $b $c $d
        rect locali $a $b $c $d
    }

    # keep contacts off the corners for the tap enclosure
    set inset 0.3
    rect $contact [expr {$x1 + $inset}] $y1 [expr {$x2 - $inset}] [expr {$y1 + $w}]
    rect $contact [expr {$x1 + $inset}] [expr {$y2 - $w}] [expr {$x2 - $inset}] $y2
    rect $contact $x1 [expr {$y1 + $inset}] [expr {$x1 + $w}] [expr {$y2 - $inset}]
    rect $contact [expr {$x2 - $w}] [expr {$y1 + $inset}] $x2 [expr {$y2 - $inset}]
}

# tie a ring side to the metal1 over it
proc bias_strap {x1 y1 x2 y2} {
    rect mcon $x1 $y1 $x2 $y2
    rect metal1 [expr {$x1 - 0.06}] [expr {$y1 - 0.03}] [expr {$x2 + 0.06}] [expr {$y2 + 0.03}]
}

# run metal1 at x from y to the track of net, with its via
proc bias_wire {net x y} {
    set track $::bias_track($net)
    set low [expr {min($y, $track) - 0.16}]
    set high [expr {max($y, $track) + 0.16}]
    rect metal1 [expr {$x - 0.16}] $low [expr {$x + 0.16}] $high
    rect via1 [expr {$x - 0.13}] [expr {$track - 0.13}] [expr {$x + 0.13}] [expr {$track + 0.13}]
    lappend ::bias_reach($net) $x
}

# paint a metal2 track at y over the vias at xs, from x_start or out to x_end where given
proc track_paint {y xs half {x_start {}} {x_end {}}} {
    set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.16}]
    set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.16}]
    if {$x_start ne ""} { set x1 $x_start }
    if {$x_end ne ""} { set x2 $x_end }
    rect metal2 $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

# paint the metal2 track of net over all its vias, or out to x_end
proc bias_track_paint {net {x_end {}}} {
    track_paint $::bias_track($net) $::bias_reach($net) 0.16 {} $x_end
}

proc draw_bias {} {
    load oleslope_bias

    # Offsets inside devices (0.145 for a strip centre, 10.32 for a gate contact and
    # the like) are those of the kit generator's cells at these sizes.
    set width 74.4
    set height 30.6
    set pitch 4.85
    set row_y 1.65
    set strip_top [expr {$row_y + 10.13}]
    set plate_bottom 29.05

    # assign channel tracks
    array unset ::bias_track
    array unset ::bias_reach
    set y 13.0
    foreach net {RS ND VN VSS ST VP VC NBIAS} {
        set ::bias_track($net) $y
        set ::bias_reach($net) {}
        set y [expr {$y + 0.6}]
    }
    set ::bias_track(IBCMP) 18.2
    set ::bias_reach(IBCMP) {}

    # paint supply rails
    rect metal1 0 0 $width 1.5
    rect metal1 0 $plate_bottom $width $height

    # place the NMOS pair row
    set nfet {w 10 l 4 nf 1 guard 0 topc 1 botc 0 viagate 0 full_metal 0}
    set names {XMND_1 XMN2A XMN2B XMN1 XMN2C XMN2D XMND_2}
    for {set k 0} {$k < 7} {incr k} {
        set pair_x($k) [expr {0.95 + $k * $pitch}]
        bias_place [lindex $names $k] sky130_fd_pr__nfet_01v8_lvt $pair_x($k) $row_y 0 {*}$nfet
    }

    # drop dummies and XMN1 source to VSS
    foreach {k side} {0 0.145 0 4.435 3 0.145 6 0.145 6 4.435} {
        set x [expr {$pair_x($k) + $side}]
        rect metal1 [expr {$x - 0.115}] 1.3 [expr {$x + 0.115}] [expr {$row_y + 0.3}]
    }

    # tie dummy gates to outer strips
    rect locali [expr {$pair_x(0) + 0.06}] [expr {$row_y + 10.07}] [expr {$pair_x(0) + 0.29}] [expr {$row_y + 10.49}]
    rect locali [expr {$pair_x(6) + 4.29}] [expr {$row_y + 10.07}] [expr {$pair_x(6) + 4.52}] [expr {$row_y + 10.49}]

    # join VN gates to XMN1 drain
    rect locali [expr {$pair_x(1) + 0.29}] [expr {$row_y + 10.32}] [expr {$pair_x(5) + 4.29}] [expr {$row_y + 10.49}]
    rect locali [expr {$pair_x(3) + 4.35}] [expr {$row_y + 10.07}] [expr {$pair_x(3) + 4.52}] [expr {$row_y + 10.49}]

    # lift pair strips to tracks
    foreach k {1 2 4 5} {
        bias_wire RS [expr {$pair_x($k) + 0.145}] $strip_top
        bias_wire ND [expr {$pair_x($k) + 4.435}] $strip_top
    }
    bias_wire VN [expr {$pair_x(3) + 4.435}] $strip_top

    # ring the pair row
    set pair_right [expr {$pair_x(6) + 4.58 + 0.55}]
    bias_ring p 0.4 0.6 $pair_right 12.57
    bias_strap 0.7 0.6 [expr {$pair_right - 0.3}] 0.77

    # place the cascode pair
    set xmn1b_x [expr {$pair_right + 0.38}]
    set xmc_x [expr {$xmn1b_x + 9.45 + 0.27}]
    set narrow {guard 0 topc 1 botc 0 viagate 0 full_metal 0}
    bias_place XMN1B sky130_fd_pr__nfet_01v8_lvt $xmn1b_x $row_y 0 w 10 l 2 nf 4 {*}$narrow
    bias_place XMC sky130_fd_pr__nfet_01v8_lvt $xmc_x $row_y 0 w 10 l 1 nf 1 {*}$narrow

    # join VC gates to XMN1B drains
    rect locali [expr {$xmn1b_x + 0.29}] [expr {$row_y + 10.32}] [expr {$xmc_x + 1.29}] [expr {$row_y + 10.49}]
    foreach offset {2.35 6.93} {
        rect locali [expr {$xmn1b_x + $offset}] [expr {$row_y + 10.07}] [expr {$xmn1b_x + $offset + 0.17}] [expr {$row_y + 10.49}]
    }

    # lift cascode strips to tracks
    foreach offset {0.145 4.725 9.305} {
        bias_wire VN [expr {$xmn1b_x + $offset}] $strip_top
    }
    foreach offset {2.435 7.015} {
        bias_wire VC [expr {$xmn1b_x + $offset}] $strip_top
    }
    bias_wire ND [expr {$xmc_x + 0.145}] $strip_top
    bias_wire VP [expr {$xmc_x + 1.435}] $strip_top

    # ring the cascode pair
    set cascode_left [expr {$pair_right - 0.17}]
    set cascode_right [expr {$xmc_x + 1.58 + 0.55}]
    bias_ring p $cascode_left 0.6 $cascode_right 12.57
    bias_strap [expr {$cascode_left + 0.3}] 0.6 [expr {$cascode_right - 0.3}] 0.77

    # place the source resistor
    set resistor_x [expr {$cascode_right + 0.6}]
    set resistor [bias_place XRS sky130_fd_pr__res_high_po_1p41 $resistor_x $row_y 0 l 6.66 nx 9 guard 0]
    set resistor_top [lindex $resistor 3]
    set segment 1.89

    # chain segments from RS down to VSS
    for {set i 0} {$i < 8} {incr i} {
        set a [expr {$resistor_x + $i * $segment + 0.05}]
        set b [expr {$resistor_x + ($i + 1) * $segment + 1.36}]
        if {$i % 2 == 0} {
            rect metal1 $a [expr {$row_y + 0.03}] $b [expr {$row_y + 0.45}]
        } else {
            rect metal1 $a [expr {$resistor_top - 0.45}] $b [expr {$resistor_top - 0.03}]
        }
    }
    set last [expr {$resistor_x + 8 * $segment}]
    rect metal1 [expr {$last + 0.05}] 1.3 [expr {$last + 1.36}] [expr {$row_y + 0.45}]
    bias_wire RS [expr {$resistor_x + 0.705}] [expr {$resistor_top - 0.2}]

    # place start-up NMOS and XMN3
    set small_left [expr {$last + 1.41 + 0.6}]
    set xms2_x [expr {$small_left + 0.55}]
    set xms3_x [expr {$xms2_x + 1.58 + 0.27}]
    set xmn3_x [expr {$xms3_x + 1.58 + 0.59}]
    bias_place XMS2 sky130_fd_pr__nfet_01v8_lvt $xms2_x $row_y 0 w 2 l 1 nf 1 {*}$narrow
    bias_place XMS3 sky130_fd_pr__nfet_01v8_lvt $xms3_x $row_y 0 w 1 l 1 nf 1 {*}$narrow
    bias_place XMN3 sky130_fd_pr__nfet_01v8 $xmn3_x $row_y 0 w 1 l 2 nf 1 {*}$narrow

    # drop XMS2 and XMN3 sources to VSS
    foreach x [list [expr {$xms2_x + 0.145}] [expr {$xmn3_x + 0.145}]] {
        rect metal1 [expr {$x - 0.115}] 1.3 [expr {$x + 0.115}] [expr {$row_y + 0.3}]
    }

    # tie XMN3 gate to drain
    rect locali [expr {$xmn3_x + 2.21}] [expr {$row_y + 1.07}] [expr {$xmn3_x + 2.52}] [expr {$row_y + 1.49}]

    # lift small devices to tracks
    bias_wire VSS [expr {$xms2_x + 0.145}] [expr {$row_y + 2.13}]
    bias_wire ST [expr {$xms2_x + 1.435}] [expr {$row_y + 2.13}]
    rect mcon [expr {$xms2_x + 0.705}] [expr {$row_y + 2.32}] [expr {$xms2_x + 0.875}] [expr {$row_y + 2.49}]
    bias_wire VN [expr {$xms2_x + 0.79}] [expr {$row_y + 2.26}]
    bias_wire VN [expr {$xms3_x + 0.145}] [expr {$row_y + 1.13}]
    rect mcon [expr {$xms3_x + 0.705}] [expr {$row_y + 1.32}] [expr {$xms3_x + 0.875}] [expr {$row_y + 1.49}]
    bias_wire ST [expr {$xms3_x + 0.79}] [expr {$row_y + 1.26}]
    bias_wire VP [expr {$xms3_x + 1.435}] [expr {$row_y + 1.13}]
    bias_wire NBIAS [expr {$xmn3_x + 2.435}] [expr {$row_y + 1.13}]

    # ring the small devices
    set small_right [expr {$xmn3_x + 2.58 + 0.55}]
    bias_ring p $small_left 0.6 $small_right [expr {$row_y + 2.57 + 0.47}]
    bias_strap [expr {$small_left + 0.3}] 0.6 [expr {$small_right - 0.3}] 0.77

    # place the PMOS mirror row
    set mirror_y 20.45
    set pattern {XMPD XMP1 XMP2 XMP3 XMP4 XMP3 XMP2 XMP1 XMPD}
    set drain {XMP1 VP XMP2 VC XMP3 IBCMP XMP4 NBIAS}
    set finger {XMP1 8 XMP2 8 XMP3 8 XMP4 4 XMPD 4}
    array set count {XMP1 0 XMP2 0 XMP3 0 XMP4 0 XMPD 0}
    set x 0.85
    for {set k 0} {$k < 9} {incr k} {
        set name [lindex $pattern $k]
        set w [dict get $finger $name]
        set mirror_x($k) $x
        bias_place ${name}_[incr count($name)] sky130_fd_pr__pfet_01v8_lvt $x $mirror_y 90 w $w l 8 nf 1 guard 0 topc 0 botc 1

        # tie XMP1 and dummy gates to their lower strips
        if {$name in {XMP1 XMPD}} {
            rect metal1 [expr {$x + 0.065}] [expr {$mirror_y + 0.21}] [expr {$x + 0.6}] [expr {$mirror_y + 0.49}]
        }
        if {$name eq "XMPD"} {
            rect metal1 [expr {$x + 0.065}] [expr {$mirror_y + 8.4}] [expr {$x + 0.295}] [expr {$plate_bottom + 0.1}]
        } else {
            # Move the drop of finger 3 aside to clear the start-up ST wire below it.
            set offset [expr {$k == 3 ? 5.3 : 0.5 + $w / 2.0}]
            bias_wire [dict get $drain $name] [expr {$x + $offset}] [expr {$mirror_y + 0.3}]
        }
        set x [expr {$x + $w + 0.85}]
    }

    # join VP gates along the row
    rect metal1 [expr {$mirror_x(1) + 0.065}] [expr {$mirror_y + 4.3}] [expr {$mirror_x(7) + 0.295}] [expr {$mirror_y + 4.64}]

    # ring the mirror and draw its well
    set ring_bottom 20.03
    set mirror_right [expr {$mirror_x(8) + 4.81 + 0.14}]
    bias_ring n 0.4 $ring_bottom [expr {$mirror_right + 0.17}] 29.81
    bias_strap 0.7 29.64 [expr {$mirror_right - 0.13}] 29.81
    rect nwell 0.22 [expr {$ring_bottom - 0.18}] [expr {$mirror_right + 0.35}] 29.99

    # place the start-up pull-up under the mirror
    set startup_x 27.0
    set startup_y 18.6
    bias_place XMS1 sky130_fd_pr__pfet_01v8 $startup_x $startup_y 0 w 0.42 l 15 nf 3 guard 0 topc 0 botc 1 viagate 0 full_metal 0
    rect nwell $startup_x $startup_y [expr {$startup_x + 46.52}] $ring_bottom

    # tie start-up gates to VSS
    rect locali [expr {$startup_x + 0.47}] [expr {$startup_y + 0.095}] [expr {$startup_x + 46.05}] [expr {$startup_y + 0.265}]
    rect mcon 29.915 [expr {$startup_y + 0.095}] 30.085 [expr {$startup_y + 0.265}]
    bias_wire VSS 30.0 [expr {$startup_y + 0.18}]

    # connect start-up ends to ST and VDD
    bias_wire ST [expr {$startup_x + 0.325}] [expr {$startup_y + 0.7}]
    rect metal1 [expr {$startup_x + 46.08}] [expr {$startup_y + 0.5}] [expr {$startup_x + 46.58}] $plate_bottom

    # paint tracks
    foreach net {RS ND VN VSS ST VP VC} {
        bias_track_paint $net
    }
    bias_track_paint NBIAS $width
    bias_track_paint IBCMP $width

    # make ports
    pin VDD metal1 0 $plate_bottom $width $height
    pin VSS metal1 0 0 $width 1.5
    foreach net {IBCMP NBIAS} {
        set y $::bias_track($net)
        pin $net metal2 [expr {$width - 0.6}] [expr {$y - 0.3}] $width [expr {$y + 0.3}]
    }
}

# OTA half

# paint a p or n tap strip
proc ota_tap {kind x1 y1 x2 y2} {
    set diffusion [expr {$kind eq "p" ? "psd" : "nsd"}]
    set contact [expr {$kind eq "p" ? "psc" : "nsc"}]
    rect $diffusion $x1 $y1 $x2 $y2
    rect li $x1 $y1 $x2 $y2
    set xc [expr {($x1 + $x2) / 2.0}]
    set yc [expr {($y1 + $y2) / 2.0}]
    if {$x2 - $x1 >= $y2 - $y1} {
        rect $contact [expr {$x1 + 0.2}] [expr {$yc - 0.085}] [expr {$x2 - 0.2}] [expr {$yc + 0.085}]
        rect mcon [expr {$x1 + 0.2}] [expr {$yc - 0.085}] [expr {$x2 - 0.2}] [expr {$yc + 0.085}]
    } else {
        rect $contact [expr {$xc - 0.085}] [expr {$y1 + 0.2}] [expr {$xc + 0.085}] [expr {$y2 - 0.2}]
        rect mcon [expr {$xc - 0.085}] [expr {$y1 + 0.2}] [expr {$xc + 0.085}] [expr {$y2 - 0.2}]
    }
    rect m1 $x1 $y1 $x2 $y2
}

# paint a tap ring 0.6 um wide
proc ota_ring {kind x1 y1 x2 y2} {
    ota_tap $kind $x1 $y1 $x2 [expr {$y1 + 0.6}]
    ota_tap $kind $x1 [expr {$y2 - 0.6}] $x2 $y2
    ota_tap $kind $x1 $y1 [expr {$x1 + 0.6}] $y2
    ota_tap $kind [expr {$x2 - 0.6}] $y1 $x2 $y2
}

# find the centre of strip k
proc ota_strip {x0 length k} {
    return [expr {$x0 + 0.145 + $k * ($length + 0.29)}]
}

# find the edges of gate k
proc ota_gate {x0 length k} {
    set left [expr {$x0 + 0.29 + $k * ($length + 0.29)}]
    return [list $left [expr {$left + $length}]]
}

# extend strip k in metal1
proc ota_extend {x0 length k ya yb} {
    set x [ota_strip $x0 $length $k]
    rect m1 [expr {$x - 0.115}] [expr {min($ya, $yb)}] [expr {$x + 0.115}] [expr {max($ya, $yb)}]
}

# join gate pads with a bar
proc ota_gate_bar {x0 length first last ya yb} {
    set left [lindex [ota_gate $x0 $length $first] 0]
    set right [lindex [ota_gate $x0 $length $last] 1]
    rect m1 [expr {$left + 0.02}] $ya [expr {$right - 0.02}] $yb
}

# extend the even strips of a row to a supply, drop the odd ones to an output line
proc ota_alternate {x0 length fingers ya yb y_out} {
    for {set k 0} {$k <= $fingers} {incr k} {
        if {$k % 2 == 0} {
            ota_extend $x0 $length $k $ya $yb
        } else {
            via1_at [ota_strip $x0 $length $k] $y_out
        }
    }
}

# tie a dummy's gate to its strips
proc ota_dummy_tie {x0 length ya yb} {
    rect m1 [expr {$x0 + 0.03}] $ya [expr {$x0 + 2 * 0.29 + $length - 0.03}] $yb
}

# chopper

# place one transmission gate at x um, NMOS below and PMOS above, with its
# aligned strips on net a (the PMOS's on pa if given) and the others on net b,
# the NMOS gate on one clock and the PMOS gate on the other
# A mirrored gate puts net a on the right.
proc chopper_gate {name x a b nclock pclock wn wp lp {pa {}} {side normal}} {
    set yn $::chopper_y(nmos)
    set yp $::chopper_y(pmos)
    set mirror [expr {$side eq "mirror"}]
    set xp [expr {$mirror ? $x - 0.38 : $x - 0.18}]
    device ${name}N sky130_fd_pr__nfet_01v8_lvt $x $yn w $wn l 0.15 nf 1 guard 0 topc 0 botc 1
    device ${name}P sky130_fd_pr__pfet_01v8_lvt $xp $yp w $wp l $lp nf 1 guard 0 topc 1 botc 0
    set n_bottom [expr {$yn + 0.44}]
    set p_bottom [expr {$yp + 0.31}]
    set p_gate [expr {$p_bottom + $wp + 0.205}]

    # join the aligned strips through net a
    set xa [expr {$mirror ? $x + 0.585 : $x + 0.145}]
    set ya $::chopper_track($a)
    if {$pa eq ""} {
        rect m1 [expr {$xa - 0.115}] $n_bottom [expr {$xa + 0.115}] $p_bottom
    } else {
        set ypa $::chopper_track($pa)
        rect m1 [expr {$xa - 0.115}] $n_bottom [expr {$xa + 0.115}] $ya
        rect m1 [expr {$xa - 0.115}] $ypa [expr {$xa + 0.115}] $p_bottom
        via1_at $xa $ypa
        chopper_reach $pa $xa
    }
    via1_at $xa $ya
    chopper_reach $a $xa

    # join the other strips through net b
    set xbn [expr {$mirror ? $x + 0.145 : $x + 0.585}]
    set xbp [expr {$mirror ? $x - 0.055 : $x + 0.785}]
    set yb $::chopper_track($b)
    rect m1 [expr {$xbn - 0.115}] $n_bottom [expr {$xbn + 0.115}] $yb
    rect m1 [expr {$xbp - 0.115}] $yb [expr {$xbp + 0.115}] $p_bottom
    via1_at $xbn $yb
    via1_at $xbp $yb
    chopper_reach $b $xbp

    # drop the NMOS gate and lift the PMOS gate to their clocks
    set xg [expr {$x + 0.365}]
    set yg $::chopper_track(${nclock}_low)
    rect m1 [expr {$x + 0.22}] [expr {$yg - 0.16}] [expr {$x + 0.51}] [expr {$yn + 0.28}]
    via1_at $xg $yg
    chopper_reach ${nclock}_low $xg
    set xg [expr {$xp + 0.645}]
    set yg $::chopper_track(${pclock}_high)
    rect m1 [expr {$xp + 0.49}] $p_gate [expr {$xp + 0.8}] [expr {$yg + 0.16}]
    via1_at $xg $yg
    chopper_reach ${pclock}_high $xg
}

# place an always-off PMOS finger centred at x um, its strips on nets left and right, the gate on the VDD rail
proc chopper_leak {name x left right w} {
    set y $::chopper_y(leak)
    set xp [expr {$x - 0.645}]
    device $name sky130_fd_pr__pfet_01v8_lvt $xp $y w $w l 0.35 nf 1 guard 0 topc 1 botc 0
    set p_bottom [expr {$y + 0.31}]
    set p_gate [expr {$p_bottom + $w + 0.205}]

    # drop each strip to its track in metal3
    # The drops are pushed 0.1 um outward to keep metal3 spacing.
    set y_via [expr {$p_bottom - 0.19}]
    foreach {net strip drop} [list $left [expr {$xp + 0.325}] [expr {$xp + 0.225}] $right [expr {$xp + 0.965}] [expr {$xp + 1.065}]] {
        rect m1 [expr {$strip - 0.115}] [expr {$p_bottom - 0.35}] [expr {$strip + 0.115}] $p_bottom
        via1_at $drop $y_via
        via2_at $drop $y_via
        rect m3 [expr {$drop - 0.19}] $::chopper_track($net) [expr {$drop + 0.19}] $y_via
        via2_at $drop $::chopper_track($net)
        chopper_reach $net $drop
    }

    # tie the gate to the rail
    rect m1 [expr {$xp + 0.49}] $p_gate [expr {$xp + 0.8}] $::chopper_y(rail)
}

# note that a track reaches x
proc chopper_reach {net x} {
    lappend ::chopper_x($net) $x
}

# paint a track over every via on it, from its start if it has one
proc chopper_track_paint {net {x_end {}}} {
    set x_start {}
    if {[info exists ::chopper_from($net)]} { set x_start [expr {$::chopper_from($net) - 0.2}] }
    set half [expr {$net in {G1 G2 INN} ? 0.1 : 0.15}]
    track_paint $::chopper_track($net) $::chopper_x($net) $half $x_start $x_end
}

proc draw_chopper {x0 W H} {
    # assign tracks
    set ::chopper_y(nmos) 4.2
    set ::chopper_y(pmos) 19.2
    set ::chopper_y(leak) 22.3
    set ::chopper_y(rail) [expr {$H - 1.4}]
    array set ::chopper_track {
        CHOP_low 1.9 CHOPT_low 2.5 CHOPB_low 3.1 VDD_low 3.7
        INP 10.6 INN 11.2 CHOP 11.8 VSS 12.4 CHOPB 13.0 VDD 13.6 CHOPT 14.2 DIODE 14.8 STAGE1 15.4
        VSS_high 26.0 CHOPT_high 26.6 CHOPB_high 27.2 CHOP_high 27.8
    }
    array unset ::chopper_x
    foreach net [array names ::chopper_track] { set ::chopper_x($net) {} }

    # bring the load's drains down to the pair's drain tracks
    foreach net {D1 D2} {
        lassign $::chopper_load($net) x y
        via2_at $x $y
        rect m3 [expr {$x - 0.19}] $::chopper_track($net) [expr {$x + 0.19}] $y
        via2_at $x $::chopper_track($net)
        chopper_reach $net $x
    }

    # bring DIODE and STAGE1 down from the mirror
    foreach net {DIODE STAGE1} {
        lassign $::chopper_reach($net) x y
        set x [expr {$x + 0.2}]
        via2_at $x $y
        rect m3 [expr {$x - 0.19}] $::chopper_track($net) [expr {$x + 0.19}] $y
        via2_at $x $::chopper_track($net)
        chopper_reach $net $x
    }

    # place the choppers, the D1 and G1 side mirrored into the D2 and G2 side
    # Every input gate is a copy of the one on INN, so that G1 and G2 carry the
    # same junctions.
    set x [expr {$x0 + 2.0}]
    foreach {name a b nclock pclock side} {
        XOA D1 DIODE CHOPB CHOPT normal
        XOD D1 STAGE1 CHOPT CHOPB normal
        XSA INN G1 CHOPB CHOPT normal
        XSD INP G1 CHOPT CHOPB normal
        XSC INN G2 CHOPT CHOPB mirror
        XSB INP G2 CHOPB CHOPT mirror
        XOC D2 DIODE CHOPT CHOPB mirror
        XOB D2 STAGE1 CHOPB CHOPT mirror
    } {
        if {[string match XS* $name]} {
            chopper_gate $name $x $a $b $nclock $pclock 0.42 0.5 0.35 {} $side
        } else {
            chopper_gate $name $x $a $b $nclock $pclock 1 2 0.35 {} $side
        }
        set x [expr {$x + 2.0}]
    }

    # place the leakage fingers above the input switches
    # Each finger has one strip on INN and one on INP, so that the two inputs
    # carry the same junctions. The G2 side is the mirror image of the G1 side.
    set axis [expr {$x0 + 9.365}]
    foreach {name offset left right} {
        XLEAKA 3.9 INN INP
        XLEAKB 1.9 INN INP
        XLEAKC -1.9 INP INN
        XLEAKD -3.9 INP INN
    } {
        chopper_leak $name [expr {$axis - $offset}] $left $right 4.7
    }

    # place the clock inverter and its matching pass gate
    chopper_gate XMC $x VSS CHOPB CHOP CHOP 0.42 0.84 0.35 VDD
    set x [expr {$x + 2.0}]
    chopper_gate XMT $x CHOP CHOPT VDD VSS 0.42 0.84 0.35
    set x_right [expr {$x + 1.6}]

    # run the clocks up and down the right side, CHOP from the bottom edge
    set x_riser $x_right
    foreach clock {CHOPB CHOPT CHOP} {
        set nets [list ${clock}_low $clock ${clock}_high]
        foreach net $nets {
            via2_at $x_riser $::chopper_track($net)
            chopper_reach $net $x_riser
        }
        set y_low [expr {$clock eq "CHOP" ? 0 : $::chopper_track(${clock}_low)}]
        rect m3 [expr {$x_riser - 0.19}] $y_low [expr {$x_riser + 0.19}] $::chopper_track(${clock}_high)
        set x_riser [expr {$x_riser + 0.8}]
    }
    set x_chop [expr {$x_riser - 0.8}]
    pin CHOP m3 [expr {$x_chop - 0.4}] 0 [expr {$x_chop + 0.4}] 0.8

    # drop VSS from its tracks to the rail
    set x_vss [expr {$x_right + 2.3}]
    foreach net {VSS VSS_high} {
        via1_at $x_vss $::chopper_track($net)
        chopper_reach $net $x_vss
    }
    rect m1 [expr {$x_vss - 0.16}] 1.0 [expr {$x_vss + 0.16}] $::chopper_track(VSS_high)

    # tie the well and the VDD tracks to the rail
    # The strip keeps every chopper PMOS within 15 um of an n-tap (LU.3).
    set x_tap [expr {$x_right + 3.0}]
    ota_tap n $x_tap [expr {$::chopper_y(pmos) + 0.2}] [expr {$x_tap + 0.42}] [expr {$H - 1.5}]
    rect m1 $x_tap [expr {$::chopper_track(VDD_low) - 0.16}] [expr {$x_tap + 0.42}] [expr {$H - 1.5}]
    foreach net {VDD_low VDD} {
        via1_at [expr {$x_tap + 0.21}] $::chopper_track($net)
        chopper_reach $net [expr {$x_tap + 0.21}]
    }

    # shield the clock tracks from the lanes with the supply tracks
    # A clock that couples more to one gate line than to the other moves charge
    # from VCM to INN at every flip, about 1.6 fC per fF of difference. Without
    # these tracks, Magic coupled the lowest gate line to the clock tracks.
    set ::chopper_from(VDD_low) [expr {$x0 + 1.6}]
    set ::chopper_from(VSS_high) [expr {$x0 + 1.6}]

    # paint the tracks
    foreach net [array names ::chopper_track] {
        if {$net ni {INN INP}} { chopper_track_paint $net }
    }
    foreach net {INN INP} {
        chopper_track_paint $net $W
    }
    pin INP m2 [expr {$W - 0.6}] [expr {$::chopper_track(INP) - 0.15}] $W [expr {$::chopper_track(INP) + 0.15}]
    pin INN m2 [expr {$W - 0.6}] [expr {$::chopper_track(INN) - 0.1}] $W [expr {$::chopper_track(INN) + 0.1}]
}

proc draw_ota {} {
    cellname create oleslope_ota
    load oleslope_ota

    # set out the columns
    # The cap's bottom plate keeps 1.2 um from the left edge, so that a
    # neighbour's metal3 at the edge meets capm.2b and capm.11.
    set H 32.6
    set xc 1.2
    set xr [expr {$xc + 26.86 + 0.14}]
    set x_ntap [expr {$xr + 0.69 + 0.8}]
    set xn [expr {$x_ntap - 0.18}]
    set x6 [expr {$x_ntap + 0.42 + 0.27 - 0.18}]
    set nf6 7
    set x6_right [expr {$x6 + $nf6 * 2.29 + 0.65}]
    set x_ntap_right [expr {$x6_right - 0.18 + 0.27}]
    set xn_right [expr {$x_ntap_right + 0.42 + 0.18}]
    set ring_left [expr {$xn_right + 0.2}]
    set ring_right [expr {$ring_left + 17.21}]
    set x_chopper [expr {$ring_right + 0.6}]
    set W [expr {$x_chopper + 25.8}]
    set mirror_left [expr {$ring_right - 29.21}]

    # draw the rails and VSS tap
    pin VDD m1 0 [expr {$H - 1.5}] $W $H
    pin VSS m1 0 0 $W 1.5
    ota_tap p 0.2 0.4 [expr {$W - 0.2}] 1.1

    # set the bottom bus heights
    set y_tail 1.85
    set y_d2 2.45
    set y_d1 3.05

    # place the second-stage sink
    # XM7 keeps eight fingers and is made wider, because ten fingers would
    # push XM5 into the resistor column. The NBIAS line and the cap rise with it.
    set x7 1.7
    set w7 3.3
    device XM7 sky130_fd_pr__nfet_01v8 $x7 1.77 w $w7 l 2 nf 8 guard 0 topc 1 botc 0
    set y_out7 3.15
    set y_nbias [expr {1.77 + $w7 + 0.51}]
    ota_alternate $x7 2 8 1.4 1.9 $y_out7
    rect m2 [ota_strip $x7 2 1] [expr {$y_out7 - 0.15}] [ota_strip $x7 2 7] [expr {$y_out7 + 0.15}]
    ota_gate_bar $x7 2 0 7 [expr {$y_nbias - 0.22}] [expr {$y_nbias + 0.22}]

    # place the tail sink
    set x5 [expr {$x7 + 18.61 + 0.3}]
    set y5 [expr {$y_nbias - 2.51}]
    device XM5 sky130_fd_pr__nfet_01v8 $x5 $y5 w 2 l 2 nf 2 guard 0 topc 1 botc 0
    ota_extend $x5 2 0 1.4 [expr {$y5 + 0.13}]
    ota_extend $x5 2 2 1.4 [expr {$y5 + 0.13}]
    ota_extend $x5 2 1 [expr {$y_tail - 0.1}] [expr {$y5 + 0.13}]
    via1_at [ota_strip $x5 2 1] $y_tail
    ota_gate_bar $x5 2 0 1 [expr {$y_nbias - 0.22}] [expr {$y_nbias + 0.22}]

    # run NBIAS to both gates
    pin NBIAS m2 0 [expr {$y_nbias - 0.3}] 0.6 [expr {$y_nbias + 0.3}]
    rect m2 0 [expr {$y_nbias - 0.15}] [expr {$x5 + 4.87}] [expr {$y_nbias + 0.15}]
    via1_at [expr {$x7 + 4}] $y_nbias
    via1_at [expr {$x7 + 14}] $y_nbias
    via1_at [expr {$x5 + 2.43}] $y_nbias

    # place the Miller cap
    # The cap is flipped so that its bottom-plate strip lies on the far side
    # and the top plate can reach the resistor in metal4.
    set yc [expr {$y_nbias + 0.52}]
    device XCC sky130_fd_pr__cap_mim_m3_1 $xc $yc w 25 l 25
    select cell XCC
    sideways
    select clear
    set cap_right [expr {$xc + 26.86}]
    set plate_right [expr {$xc + 26.46}]

    # join XM7 drains to the plate
    foreach x [list [expr {$x7 + 3.58}] [expr {$x7 + 8.16}] [expr {$x7 + 12.74}]] {
        via2_at $x $y_out7
        rect m3 [expr {$x - 0.19}] $y_out7 [expr {$x + 0.19}] [expr {$yc + 0.5}]
    }

    # place the nulling resistor
    set yr 1.7
    set resistor [device XRZ sky130_fd_pr__res_high_po_0p69 $xr $yr l 12.8 guard 0]
    set xr_mid [expr {$xr + 0.345}]
    via1_at $xr_mid $y_d2
    set y_cz [expr {[lindex $resistor 3] - 1.08}]

    # take CZ to the top plate
    # Metal3 of another net must keep 1.34 um from the MiM cap, so the
    # via2 and via3 of CZ sit to the right of the resistor.
    set x_cz [expr {$cap_right + 1.5}]
    via1_at $xr_mid [expr {$y_cz - 0.6}]
    rect m2 [expr {$xr_mid - 0.16}] [expr {$y_cz - 0.75}] [expr {$x_cz + 0.19}] [expr {$y_cz - 0.45}]
    rect m2 [expr {$x_cz - 0.19}] [expr {$y_cz - 0.75}] [expr {$x_cz + 0.19}] $y_cz
    via2_at $x_cz $y_cz
    rect m3 [expr {$x_cz - 0.2}] $y_cz [expr {$x_cz + 0.2}] [expr {$y_cz + 0.6}]
    via3_at $x_cz [expr {$y_cz + 0.6}]
    rect m4 [expr {$plate_right - 0.4}] [expr {$y_cz + 0.3}] [expr {$x_cz + 0.2}] [expr {$y_cz + 0.9}]

    # place the second-stage PMOS
    set y6 2.3
    device XM6 sky130_fd_pr__pfet_01v8_lvt $x6 $y6 w 16 l 2 nf $nf6 guard 0 topc 0 botc 1
    set d6 [expr {$x6 + 0.18}]
    set y_out6 10.8
    ota_alternate $d6 2 $nf6 18.8 19.3 $y_out6
    ota_gate_bar $d6 2 0 [expr {$nf6 - 1}] 2.3 2.595
    foreach offset {3.5 8.0 12.5} {
        via1_at [expr {$d6 + $offset}] $y_d2
    }

    # add well taps beside XM6
    # The mirror's ring alone leaves the foot of XM6 more than 15 um from
    # an n-tap (LU.3), so a strip runs up each side. The left one is tied
    # to source s0, the right one runs up to the ring.
    ota_tap n $x_ntap 3.0 [expr {$x_ntap + 0.42}] 18.0
    rect m1 $x_ntap 3.0 [expr {[ota_strip $d6 2 0] + 0.115}] 18.0
    ota_tap n $x_ntap_right 3.0 [expr {$x_ntap_right + 0.42}] 18.0
    rect m1 $x_ntap_right 3.0 [expr {$x_ntap_right + 0.42}] 19.3

    # join XM6 drains to the plate
    rect m2 [expr {$cap_right - 0.2}] [expr {$y_out6 - 0.15}] [ota_strip $d6 2 $nf6] [expr {$y_out6 + 0.15}]
    rect m3 [expr {$cap_right - 0.4}] [expr {$y_out6 - 0.3}] [expr {$cap_right + 0.3}] [expr {$y_out6 + 0.3}]
    via2_at [expr {$cap_right + 0.1}] $y_out6

    # place the input pair rows
    # The lower row has its gate pads on top and the upper row below, so
    # that INP and INN run between the rows.
    set xrow [expr {$ring_left + 1.0}]
    set xmain [expr {$xrow + 2.88}]
    set xdummy_right [expr {$xmain + 9.45 + 0.3}]
    set yb 3.37
    set yt 10.15
    device pair_bottom sky130_fd_pr__nfet_01v8_lvt $xmain $yb w 5 l 2 nf 4 guard 0 topc 1 botc 0
    device pair_top sky130_fd_pr__nfet_01v8_lvt $xmain $yt w 5 l 2 nf 4 guard 0 topc 0 botc 1
    device pair_dummy1 sky130_fd_pr__nfet_01v8_lvt $xrow $yb w 5 l 2 nf 1 guard 0 topc 1 botc 0
    device pair_dummy2 sky130_fd_pr__nfet_01v8_lvt $xdummy_right $yb w 5 l 2 nf 1 guard 0 topc 1 botc 0
    device pair_dummy3 sky130_fd_pr__nfet_01v8_lvt $xrow $yt w 5 l 2 nf 1 guard 0 topc 0 botc 1
    device pair_dummy4 sky130_fd_pr__nfet_01v8_lvt $xdummy_right $yt w 5 l 2 nf 1 guard 0 topc 0 botc 1

    # tie the pair dummies to VSS
    set yb_top [expr {$yb + 5.13}]
    set yt_bottom [expr {$yt + 0.44}]
    set yt_top [expr {$yt + 5.44}]
    foreach x [list $xrow $xdummy_right] {
        ota_dummy_tie $x 2 $yb_top [expr {$yb + 5.52}]
        ota_dummy_tie $x 2 [expr {$yt + 0.05}] $yt_bottom
        foreach k {0 1} {
            ota_extend $x 2 $k 1.4 [expr {$yb + 0.13}]
            ota_extend $x 2 $k $yt_top 17.8
        }
    }

    # take the pair to its buses
    set y_tail_top 16.05
    set y_d2_top 16.65
    set y_d1_top 17.25
    set bottom_nets {d2 tail d1 tail d2}
    set top_nets {d1 tail d2 tail d1}
    for {set k 0} {$k <= 4} {incr k} {
        set x [ota_strip $xmain 2 $k]
        set y [set y_[lindex $bottom_nets $k]]
        ota_extend $xmain 2 $k [expr {$y - 0.1}] [expr {$yb + 0.13}]
        via1_at $x $y
        set y [set y_[lindex $top_nets $k]_top]
        ota_extend $xmain 2 $k $yt_top [expr {$y + 0.1}]
        via1_at $x $y
    }

    # join the buses on the left
    set x_tail [expr {$xrow + 0.3}]
    set x_d2 [expr {$xrow + 1.1}]
    set x_d1 [expr {$xrow + 1.9}]
    set xbus_right [ota_strip $xmain 2 4]
    rect m2 [expr {$x_tail - 0.2}] [expr {$y_d1 - 0.15}] $xbus_right [expr {$y_d1 + 0.15}]
    rect m2 [expr {$x_tail - 0.2}] [expr {$y_tail_top - 0.15}] $xbus_right [expr {$y_tail_top + 0.15}]
    rect m2 [expr {$x5 + 2.2}] [expr {$y_tail - 0.15}] $xbus_right [expr {$y_tail + 0.15}]
    via2_at $x_tail $y_tail
    via2_at $x_tail $y_tail_top
    rect m3 [expr {$x_tail - 0.19}] $y_tail [expr {$x_tail + 0.19}] $y_tail_top
    via2_at $x_d1 $y_d1
    via2_at $x_d1 $y_d1_top
    rect m3 [expr {$x_d1 - 0.19}] $y_d1 [expr {$x_d1 + 0.19}] $y_d1_top

    # join the D2 buses on the right, between the dummy's strips
    set x_d2_right [expr {$xdummy_right + 1.29}]
    set x_first [ota_strip $xmain 2 0]
    rect m2 [expr {$x_first - 0.16}] [expr {$y_d2 - 0.15}] [expr {$x_d2_right + 0.19}] [expr {$y_d2 + 0.15}]
    via2_at $x_d2_right $y_d2
    via2_at $x_d2_right $y_d2_top
    rect m3 [expr {$x_d2_right - 0.19}] $y_d2 [expr {$x_d2_right + 0.19}] $y_d2_top

    # split off the second stage's input at the left
    # The bottom D2 row used to feed XM6 and Rz straight. Through the output
    # chopper that bus is STAGE1, and the pair's own D2 strips start right of it.
    rect m2 [expr {$xr_mid - 0.2}] [expr {$y_d2 - 0.15}] [expr {$x_d2 + 0.19}] [expr {$y_d2 + 0.15}]
    via2_at $x_d2 $y_d2

    # run the gate lines
    # Each gate line carries INN for half the time, so both are kept narrow.
    set y_inp 9.25
    set y_inn 9.88
    for {set k 0} {$k <= 3} {incr k} {
        lassign [ota_gate $xmain 2 $k] left right
        # wire the lower row (B A A B)
        set y [expr {$k == 0 || $k == 3 ? $y_inp : $y_inn}]
        set x [expr {$left + 0.36}]
        rect m1 [expr {$x - 0.16}] [expr {$yb + 5.29}] [expr {$x + 0.16}] [expr {$y + 0.16}]
        via1_at $x $y
        # wire the upper row (A B B A)
        set y [expr {$k == 0 || $k == 3 ? $y_inn : $y_inp}]
        set x [expr {$right - 0.36}]
        rect m1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$yt + 0.28}]
        via1_at $x $y
    }
    set x_inp [expr {[lindex [ota_gate $xmain 2 0] 0] + 0.2}]
    set x_inn [expr {[lindex [ota_gate $xmain 2 0] 1] - 0.52}]
    set ::chopper_track(G2) $y_inp
    set ::chopper_track(G1) $y_inn
    set ::chopper_from(G2) [expr {$x_inp + 0.2}]
    set ::chopper_from(G1) [expr {$x_inn + 0.2}]

    # ring the pair with p-taps
    ota_ring p $ring_left 0.4 $ring_right 18.35

    # draw the PMOS n-well
    set ring_bottom 19.1
    rect nwell $xn $y6 $xn_right [expr {$ring_bottom + 0.2}]
    rect nwell $xn [expr {$ring_bottom - 0.18}] [expr {$W - 0.2}] [expr {$H - 0.42}]

    # place the mirror load
    set xm [expr {$mirror_left + 1.0}]
    set xm_main [expr {$xm + 4.58 + 0.3}]
    set xm_right [expr {$xm_main + 17.45 + 0.3}]
    set ym 20.0
    device mirror sky130_fd_pr__pfet_01v8_lvt [expr {$xm_main - 0.18}] $ym w 8 l 4 nf 4 guard 0 topc 0 botc 1
    device mirror_dummy1 sky130_fd_pr__pfet_01v8_lvt [expr {$xm - 0.18}] $ym w 8 l 4 nf 1 guard 0 topc 0 botc 1
    device mirror_dummy2 sky130_fd_pr__pfet_01v8_lvt [expr {$xm_right - 0.18}] $ym w 8 l 4 nf 1 guard 0 topc 0 botc 1
    set ym_bottom [expr {$ym + 0.5}]
    set ym_top [expr {$ym + 8.5}]

    # tie the mirror dummies to VDD
    foreach x [list $xm $xm_right] {
        ota_dummy_tie $x 4 [expr {$ring_bottom + 0.6}] $ym_bottom
        ota_extend $x 4 0 $ym_top [expr {$H - 1.5}]
        ota_extend $x 4 1 $ym_top [expr {$H - 1.5}]
    }

    # wire the mirror
    ota_extend $xm_main 4 1 $ym_top [expr {$H - 1.5}]
    ota_extend $xm_main 4 3 $ym_top [expr {$H - 1.5}]
    set x_s0 [ota_strip $xm_main 4 0]
    set x_s4 [ota_strip $xm_main 4 4]
    rect m1 [expr {$x_s0 - 0.115}] $ym [expr {$x_s4 + 0.115}] [expr {$ym + 0.295}]

    # take the diode side out to the chopper
    set y_bar [expr {$ym + 0.15}]
    via1_at $x_d1 $y_bar
    rect m2 [expr {$x_d1 - 0.16}] [expr {$y_bar - 0.15}] [expr {$x_chopper + 0.39}] [expr {$y_bar + 0.15}]
    set ::chopper_reach(DIODE) [list $x_chopper $y_bar]

    # take STAGE1 up past the mirror and on to the chopper
    set y_d2_mirror [expr {($ym_bottom + $ym_top) / 2.0}]
    rect m3 [expr {$x_d2 - 0.19}] $y_d2 [expr {$x_d2 + 0.19}] $y_d2_mirror
    via2_at $x_d2 $y_d2_mirror
    rect m2 $x_d2 [expr {$y_d2_mirror - 0.15}] [expr {$x_chopper + 1.19}] [expr {$y_d2_mirror + 0.15}]
    set ::chopper_reach(STAGE1) [list [expr {$x_chopper + 0.8}] $y_d2_mirror]

    # take the load's drains out to the chopper, XM3 on D1 and XM4 on D2
    set x_s2 [ota_strip $xm_main 4 2]
    set y_load_d2 [expr {$y_d2_mirror - 2.0}]
    set y_load_d1 [expr {$y_d2_mirror - 1.0}]
    via1_at $x_s2 $y_load_d2
    rect m2 [expr {$x_s2 - 0.16}] [expr {$y_load_d2 - 0.15}] [expr {$x_chopper + 2.79}] [expr {$y_load_d2 + 0.15}]
    via1_at $x_s0 $y_load_d1
    via1_at $x_s4 $y_load_d1
    rect m2 [expr {$x_s0 - 0.16}] [expr {$y_load_d1 - 0.15}] [expr {$x_chopper + 1.99}] [expr {$y_load_d1 + 0.15}]
    set ::chopper_load(D1) [list [expr {$x_chopper + 1.8}] $y_load_d1]
    set ::chopper_load(D2) [list [expr {$x_chopper + 2.6}] $y_load_d2]

    # draw the choppers beside the pair and the mirror
    set ::chopper_track(D2) $y_d2_top
    set ::chopper_track(D1) $y_d1_top
    set ::chopper_from(D2) $x_tail
    set ::chopper_from(D1) $x_tail
    draw_chopper $x_chopper $W $H

    # ring the mirror with n-taps
    # The ring reaches left over the whole of XM6, whose source strips end
    # in its bottom side.
    ota_ring n [expr {$x6 + 0.3}] $ring_bottom $ring_right [expr {$H - 0.6}]

    # run OUT to the right edge
    set y_out 29.45
    rect m3 [expr {$cap_right - 0.4}] [expr {$y_out - 0.3}] [expr {$cap_right + 0.5}] [expr {$y_out + 0.3}]
    via2_at [expr {$cap_right + 0.2}] $y_out
    rect m2 [expr {$cap_right}] [expr {$y_out - 0.15}] $W [expr {$y_out + 0.15}]
    pin OUT m2 [expr {$W - 0.6}] [expr {$y_out - 0.3}] $W [expr {$y_out + 0.3}]

    return [list $W $H]
}

# top level

# rectangle of a label of a cell, in um in that cell's frame
proc label_rect {cell name} {
    load $cell
    # Reset the box, because findlabel fails on a box left in another cell.
    box 0 0 0 0
    findlabel $name
    set values [box values]
    return [lmap value $values {expr {$value * $::unit}}]
}

# upper-right corner of a cell whose lower-left corner is the origin, in um
proc cell_size {cell} {
    load $cell
    select top cell
    set values [box values]
    select clear
    return [lmap value [lrange $values 2 3] {expr {$value * $::unit}}]
}

proc draw_core {} {
    lassign [cell_size oleslope_bias] bias_width bias_height
    lassign [cell_size oleslope_ota] ota_width ota_height
    set bias_pins {}
    foreach port {IBCMP NBIAS} { dict set bias_pins $port [label_rect oleslope_bias $port] }
    set ota_pins {}
    foreach port {NBIAS INP INN OUT CHOP} { dict set ota_pins $port [label_rect oleslope_ota $port] }

    # place the bias on the left and the OTA to its right, a wiring channel between them
    load oleslope_core
    set gap 6.0
    set left $bias_width
    set right [expr {$bias_width + $gap}]
    box 0 0 0 0
    getcell oleslope_bias child 0 0
    box [um $right] 0 [um $right] 0
    getcell oleslope_ota child 0 0

    # join the VSS rails across the channel
    pin VSS metal1 $left 0 $right 1.5

    # join the VDD rails through a column in the channel
    set column [expr {$left + 2.2}]
    set low [expr {min($bias_height, $ota_height) - 1.5}]
    set high [expr {max($bias_height, $ota_height)}]
    rect metal1 $left [expr {$bias_height - 1.5}] [expr {$column + 1.2}] $bias_height
    rect metal1 $column [expr {$ota_height - 1.5}] $right $ota_height
    pin VDD metal1 $column $low [expr {$column + 1.2}] $high

    # run NBIAS in metal2 across the channel
    lassign [dict get $bias_pins NBIAS] - from_low - from_high
    lassign [dict get $ota_pins NBIAS] - to_low - to_high
    set jog [expr {$left + 4.2}]
    rect metal2 $left $from_low [expr {$jog + 0.8}] $from_high
    rect metal2 $jog [expr {min($from_low, $to_low)}] [expr {$jog + 0.8}] [expr {max($from_high, $to_high)}]
    rect metal2 $jog $to_low $right $to_high

    # take IBCMP down the channel in metal3 to the bottom edge
    lassign [dict get $bias_pins IBCMP] - ib_low - ib_high
    set ib_y [expr {($ib_low + $ib_high) / 2}]
    rect metal2 $left $ib_low [expr {$left + 1.4}] $ib_high
    via2_at [expr {$left + 1.0}] $ib_y
    rect metal3 [expr {$left + 0.6}] 0 [expr {$left + 1.4}] $ib_y
    pin IBCMP metal3 [expr {$left + 0.6}] 0 [expr {$left + 1.4}] 0.8

    # label the OTA's signal pins in the top cell
    foreach {port layer} {INP metal2 INN metal2 OUT metal2 CHOP metal3} {
        lassign [dict get $ota_pins $port] x1 y1 x2 y2
        pin $port $layer [expr {$x1 + $right}] $y1 [expr {$x2 + $right}] $y2
    }
}

# draw the core
puts "drawing oleslope_bias"
draw_bias
puts "drawing oleslope_ota"
draw_ota
puts "drawing oleslope_core"
draw_core

# Write the GDS without running Magic's DRC here, because loading its full
# style drops the RPM implant from any later GDS output.
load oleslope_core
gds write oleslope_core
puts "wrote oleslope_core.gds"
quit -noprompt
