# vm_core layout: two Gilbert cells side by side, drawn from the kit's device generators.
# Run with magic -dnull -noconsole -rcfile <kit magicrc> layout/vm_core.tcl

set out build/layout
file mkdir $out
cd $out
snap internal

# start from the generators every time, never from an earlier run's cells
foreach stale [glob -nocomplain *.mag] { file delete $stale }

# Helpers, coordinates in um

proc grid {v} { return [expr {round($v * 200.0) / 200.0}] }

proc r {layer x1 y1 x2 y2} {
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

# via array centred on (x, y), w by h, with both metals padded; kind 23 stacks via2 and via3
proc via {kind x y {w 0} {h 0}} {
    if {$kind == 23} {
        via 2 $x $y [expr {max($w, 0.32)}] [expr {max($h, 0.32)}]
        via 3 $x $y [expr {max($w, 0.32)}] [expr {max($h, 0.32)}]
        return
    }
    set rule [dict get {1 {0.26 m1 0.05 m2 0.05} 2 {0.28 m2 0.05 m3 0.11} 3 {0.32 m3 0.09 m4 0.09}} $kind]
    lassign $rule size lower lower_pad upper upper_pad
    set a [expr {max($w, $size) / 2.0}]
    set b [expr {max($h, $size) / 2.0}]
    foreach {layer pad} [list $lower $lower_pad $upper $upper_pad] {
        r $layer [expr {$x - $a - $pad}] [expr {$y - $b - $pad}] [expr {$x + $a + $pad}] [expr {$y + $b + $pad}]
    }
    r via$kind [expr {$x - $a}] [expr {$y - $b}] [expr {$x + $a}] [expr {$y + $b}]
}

# substrate or well tie strip along a contact row (x1 y1 x2 y2 is the contact)
proc tie {kind x1 y1 x2 y2} {
    if {$kind eq "p"} { set diff psd; set cont psc } else { set diff nsd; set cont nsc }
    # the diffusion and li overhang the contact row at its ends only, as the kit's own ties do
    if {$x2 - $x1 > $y2 - $y1} { set gx 1; set gy 0 } else { set gx 0; set gy 1 }
    r $diff [expr {$x1 - 0.12 * $gx}] [expr {$y1 - 0.12 * $gy}] [expr {$x2 + 0.12 * $gx}] [expr {$y2 + 0.12 * $gy}]
    r $cont $x1 $y1 $x2 $y2
    r li [expr {$x1 - 0.08 * $gx}] [expr {$y1 - 0.08 * $gy}] [expr {$x2 + 0.08 * $gx}] [expr {$y2 + 0.08 * $gy}]
    r mcon $x1 $y1 $x2 $y2
    r m1 [expr {$x1 - 0.1}] [expr {$y1 - 0.1}] [expr {$x2 + 0.1}] [expr {$y2 + 0.1}]
}

proc place {cell x y} {
    box values [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    getcell $cell child 0 0
}

proc pin {name layer x1 y1 x2 y2} {
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    label $name c $layer
    port make
}

# Device cells

proc device {name gen params} {
    load $name
    box values 0 0 0 0
    sky130::${gen}_draw [dict merge [sky130::${gen}_defaults] $params]
    save $name
}

set lvt sky130_fd_pr__nfet_01v8_lvt
set nfet sky130_fd_pr__nfet_01v8
set pfet sky130_fd_pr__pfet_01v8

# Poly contacts alternate top and bottom at this length, so every gate is joined on both sides.
device lower_pair $lvt {w 6 l 0.15 nf 64 guard 0}
device lower_dummy $lvt {w 6 l 0.15 nf 1 guard 0}
# The quad fingers get no full-length metal 1: each source finger has its contact and metal only
# under the source band and each drain finger only under the drain band, because full-length
# metal on every finger couples the outputs to the lower-pair drains by about 25 fF.
device quad_half $lvt {w 6 l 0.15 nf 10 guard 0 viasrc 0 viadrn 0}
device cascode $nfet {w 4 l 0.15 nf 63 guard 0}
device drv_n1 $nfet {w 1 l 0.15 nf 1 guard 0 topc 0}
device drv_n4 $nfet {w 4 l 0.15 nf 1 guard 0 topc 0}
device drv_p2 $pfet {w 2 l 0.15 nf 1 guard 0 botc 0}
device drv_p8 $pfet {w 8 l 0.15 nf 1 guard 0 botc 0}
device decap sky130_fd_pr__cap_mim_m3_1 {w 16 l 16}
device gate_resistor sky130_fd_pr__res_high_po_0p35 {l 13.7 nx 8 snake 1 guard 0}
device damping_cap sky130_fd_pr__cap_mim_m3_1 {w 5 l 5}
device damping_resistor sky130_fd_pr__res_generic_po {w 1 l 6 guard 0}

load vm_core
box values 0 0 0 0

# Floorplan
set pitch 0.48
set tile_width 56.0
set core_width [expr {2 * $tile_width}]
set y_cap 10.5
set y_casc 29.5
set y_lower 37.5
set y_quad 47.5

# gate resistor row below the driver
set y_res -10.0
set y_term [expr {$y_res - 5.77}]

# corridor lines below the cascodes
set y_posneg 20.0
set y_vcasc 21.3
set y_vcm 22.5
set y_in(0) 23.7
set y_in(1) 24.9

# quad gate tracks and output buses
set y_pos [expr {$y_quad + 4.0}]
set y_neg [expr {$y_quad - 4.0}]
set outp_lo 53.95
set outp_hi 56.95
set outn_lo 57.75
set outn_hi 60.75

# tile: one Gilbert cell with its sign driver, cascode and decoupling
proc tile {index} {
    global pitch tile_width y_cap y_casc y_lower y_quad y_posneg y_vcasc y_vcm y_in
    global y_pos y_neg outp_lo outp_hi outn_lo outn_hi
    set ox [expr {$index * $tile_width}]
    set cx [expr {$ox + $tile_width / 2.0}]

    # Decoupling caps, top plate on the quad gate, bottom plate on vss
    # the bottom plate runs down to the guard ring, whose vias must stay clear of the MIM
    foreach x [list [expr {$ox + 9.6}] [expr {$ox + 46.4}]] {
        place decap $x $y_cap
        r m4 [expr {$x - 2.0}] [expr {$y_cap + 7.6}] [expr {$x + 2.0}] [expr {$y_posneg + 0.4}]
        r m3 [expr {$x - 6.0}] -1.5 [expr {$x - 2.0}] [expr {$y_cap - 8.0}]
        via 1 [expr {$x - 4.0}] -0.8 3.0 0.6
        via 2 [expr {$x - 4.0}] -0.8 3.0 0.6
    }

    # Sign driver: inverters in the order 3 1 2 4, PMOS on the vdd rail, NMOS above
    set cells {3 drv_p8 drv_n4 1 drv_p2 drv_n1 2 drv_p2 drv_n1 4 drv_p8 drv_n4}
    set widths {drv_p8 8 drv_p2 2 drv_n4 4 drv_n1 1}
    set slot 0
    foreach {inv pcell ncell} $cells {
        set x [expr {$ox + 22.0 + 4.0 * $slot}]
        set xg($inv) $x
        set wp [dict get $widths $pcell]
        set wn [dict get $widths $ncell]
        # one-sided gate contacts shift the generated device off its origin
        place $pcell $x [expr {1.9 + $wp / 2.0 + 0.18}]
        place $ncell $x [expr {12.0 + $wn / 2.0 - 0.155}]

        # gate from the PMOS top contact to the NMOS bottom contact, jog to the right
        r m1 [expr {$x - 0.145}] [expr {1.9 + $wp + 0.205}] [expr {$x + 0.145}] 11.795

        # sources on the rails
        r m1 [expr {$x + 0.105}] 0.5 [expr {$x + 0.335}] 1.95
        r m1 [expr {$x + 0.105}] [expr {12.0 + $wn - 0.05}] [expr {$x + 0.335}] 16.8

        # drains joined on m2
        via 1 [expr {$x - 0.22}] 2.4
        via 1 [expr {$x - 0.22}] 12.45 0.26 0.26
        r m2 [expr {$x - 0.4}] 2.2 [expr {$x - 0.04}] 12.7
        incr slot
    }
    r nwell [expr {$ox + 20.2}] 0.0 [expr {$ox + 36.4}] 10.4
    tie n [expr {$ox + 20.6}] 0.82 [expr {$ox + 35.8}] 0.99
    tie p [expr {$ox + 20.6}] 16.52 [expr {$ox + 35.8}] 16.69
    via 1 [expr {$ox + 20.8}] 16.605
    r m2 [expr {$ox + 20.6}] -1.3 [expr {$ox + 21.0}] 16.8
    via 1 [expr {$ox + 20.8}] -0.8

    # sign_b (inverter 1) to inverters 2 and 4, sign_d (inverter 2) to inverter 3
    set y_sb 10.5
    set y_sd 11.3
    foreach inv {2 4} {
        r m1 $xg($inv) [expr {$y_sb - 0.15}] [expr {$xg($inv) + 0.98}] [expr {$y_sb + 0.15}]
        via 1 [expr {$xg($inv) + 0.8}] $y_sb
        via 2 [expr {$xg($inv) + 0.8}] $y_sb
    }
    r m1 $xg(3) [expr {$y_sd - 0.15}] [expr {$xg(3) + 0.98}] [expr {$y_sd + 0.15}]
    via 1 [expr {$xg(3) + 0.8}] $y_sd
    via 2 [expr {$xg(3) + 0.8}] $y_sd
    via 2 [expr {$xg(1) - 0.22}] $y_sb
    via 2 [expr {$xg(2) - 0.22}] $y_sd
    r m3 [expr {$xg(1) - 0.42}] [expr {$y_sb - 0.19}] [expr {$xg(4) + 1.0}] [expr {$y_sb + 0.19}]
    r m3 [expr {$xg(3) + 0.6}] [expr {$y_sd - 0.19}] [expr {$xg(2) - 0.02}] [expr {$y_sd + 0.19}]

    # Gate resistors below the driver, each from a driver output to a riser up to the corridor
    # the resistor cell's li terminals sit at its lower corners, 2.905 um either side of its centre
    global y_res y_term
    # the risers keep 1.4 um from the decaps' bottom plates
    foreach {inv xc side} [list 3 [expr {$ox + 23.155}] 1 4 [expr {$ox + 32.795}] -1] {
        place gate_resistor $xc $y_res
        set x_drive [expr {$xc + $side * 2.905}]
        set x_rise [expr {$xc - $side * 2.905}]
        foreach x [list $x_drive $x_rise] {
            r mcon [expr {$x - 0.085}] [expr {$y_term - 0.85}] [expr {$x + 0.085}] [expr {$y_term + 0.85}]
            via 1 $x $y_term 0.26 1.8
        }
        set xo [expr {$xg($inv) - 0.22}]
        r m2 [expr {$xo - 0.18}] [expr {$y_term - 0.18}] [expr {$xo + 0.18}] 2.4
        r m2 [expr {min($xo, $x_drive) - 0.18}] [expr {$y_term - 0.18}] [expr {max($xo, $x_drive) + 0.18}] [expr {$y_term + 0.18}]
        r m2 [expr {$x_rise - 0.18}] [expr {$y_term - 0.18}] [expr {$x_rise + 0.18}] $y_posneg
        via 23 $x_rise $y_posneg
    }
    r m4 [expr {$ox + 1.0}] [expr {$y_posneg - 0.4}] [expr {$xg(3) + 0.0}] [expr {$y_posneg + 0.4}]
    r m4 [expr {$xg(4) - 0.44}] [expr {$y_posneg - 0.4}] [expr {$ox + 55.0}] [expr {$y_posneg + 0.4}]

    # pos and neg straps up to the quad gate tracks, mirrored about the tile
    r m4 [expr {$ox + 1.0}] [expr {$y_posneg - 0.4}] [expr {$ox + 2.0}] [expr {$y_pos + 0.3}]
    via 23 [expr {$ox + 1.5}] $y_pos
    r m4 [expr {$ox + 54.0}] [expr {$y_posneg - 0.4}] [expr {$ox + 55.0}] [expr {$y_neg + 0.3}]
    via 23 [expr {$ox + 54.5}] $y_neg

    # Cascode, 63 fingers of 4 um
    place cascode $cx $y_casc
    set n 63
    set x0 [expr {$cx - $n * $pitch / 2.0}]
    # i_tail and i_dac carry up to 3 mA: 1.8 um of m2 with m3 stacked on it
    r m2 [expr {$x0 - 0.2}] [expr {$y_casc + 0.15}] [expr {$x0 + $n * $pitch + 0.2}] [expr {$y_casc + 1.95}]
    r m2 [expr {$x0 - 0.2}] [expr {$y_casc - 1.95}] [expr {$x0 + $n * $pitch + 0.2}] [expr {$y_casc - 0.15}]
    for {set c 0} {$c <= $n} {incr c} {
        set x [expr {$x0 + $c * $pitch}]
        if {$c % 2 == 0} { set y [expr {$y_casc - 1.05}] } else { set y [expr {$y_casc + 1.05}] }
        via 1 $x $y 0.26 1.5
    }
    foreach y [list [expr {$y_casc + 1.05}] [expr {$y_casc - 1.05}]] {
        r m3 [expr {$x0 - 0.2}] [expr {$y - 0.9}] [expr {$x0 + $n * $pitch + 0.2}] [expr {$y + 0.9}]
        r via2 [expr {$x0}] [expr {$y - 0.7}] [expr {$x0 + $n * $pitch}] [expr {$y + 0.7}]
    }
    # gate rows on both sides, joined at the left end and taken down to vcasc
    set xj [expr {$x0 - 0.7}]
    foreach y [list [expr {$y_casc + 2.275}] [expr {$y_casc - 2.275}]] {
        r m1 [expr {$xj - 0.18}] [expr {$y - 0.115}] [expr {$x0 + $n * $pitch - 0.1}] [expr {$y + 0.115}]
        via 1 $xj $y
    }
    r m2 [expr {$xj - 0.18}] [expr {$y_vcasc - 0.2}] [expr {$xj + 0.18}] [expr {$y_casc + 2.4}]
    via 2 $xj $y_vcasc

    # Lower pair, 64 fingers in units of two around a shared drain, ABBA
    place lower_pair $cx $y_lower
    set n 64
    set x0 [expr {$cx - $n * $pitch / 2.0}]
    set x1 [expr {$x0 + $n * $pitch}]
    # tail track carries up to 3 mA: 3 um of m2, spaced 0.4 um for the wide-metal rule
    set tail_lo [expr {$y_lower - 3.05}]
    set tail_hi [expr {$y_lower - 0.05}]
    set dn_lo [expr {$y_lower + 0.35}]
    set dn_hi [expr {$y_lower + 1.55}]
    set dp_lo [expr {$y_lower + 1.75}]
    set dp_hi [expr {$y_lower + 2.95}]
    r m2 [expr {$x0 - 0.2}] $tail_lo [expr {$x1 + 0.2}] $tail_hi
    r m2 [expr {$cx - 19.9}] $dn_lo [expr {$cx + 19.9}] $dn_hi
    r m2 [expr {$cx - 19.9}] $dp_lo [expr {$cx + 19.9}] $dp_hi
    for {set c 0} {$c <= $n} {incr c} {
        set x [expr {$x0 + $c * $pitch}]
        if {$c % 2 == 0} {
            via 1 $x [expr {($tail_lo + $tail_hi) / 2.0}] 0.26 2.8
        } else {
            set unit [expr {($c - 1) / 2}]
            if {$unit % 4 == 0 || $unit % 4 == 3} {
                via 1 $x [expr {($dp_lo + $dp_hi) / 2.0}] 0.26 0.9
            } else {
                via 1 $x [expr {($dn_lo + $dn_hi) / 2.0}] 0.26 0.9
            }
        }
    }
    # gate tracks: A (the input) near on top and far below, B (vcm) the other way
    set top_near [expr {$y_lower + 3.9}]
    set top_far [expr {$y_lower + 4.6}]
    set bot_near [expr {$y_lower - 3.9}]
    set bot_far [expr {$y_lower - 4.6}]
    foreach y [list $top_near $top_far $bot_near $bot_far] {
        r m2 [expr {$cx - 17.95}] [expr {$y - 0.2}] [expr {$cx + 17.95}] [expr {$y + 0.2}]
    }
    for {set f 0} {$f < $n} {incr f} {
        set x [expr {$x0 + ($f + 0.5) * $pitch}]
        set unit [expr {$f / 2}]
        set a [expr {$unit % 4 == 0 || $unit % 4 == 3}]
        if {$f % 2 == 1} {
            if {$a} { set y $top_near } else { set y $top_far }
            r m1 [expr {$x - 0.145}] [expr {$y_lower + 3.16}] [expr {$x + 0.145}] [expr {$y + 0.18}]
        } else {
            if {$a} { set y $bot_far } else { set y $bot_near }
            r m1 [expr {$x - 0.145}] [expr {$y - 0.18}] [expr {$x + 0.145}] [expr {$y_lower - 3.16}]
        }
        via 1 $x $y
    }
    # input on the left end, vcm on the right, both from the corridor on m4
    set xa [expr {$cx - 17.7}]
    set xb [expr {$cx + 17.7}]
    r m4 [expr {$xa - 0.25}] [expr {$y_in($index) - 0.25}] [expr {$xa + 0.25}] [expr {$top_near + 0.25}]
    via 3 $xa $y_in($index)
    via 23 $xa $top_near
    via 23 $xa $bot_far
    r m4 [expr {$xb - 0.25}] [expr {$y_vcm - 0.25}] [expr {$xb + 0.25}] [expr {$top_far + 0.25}]
    via 3 $xb $y_vcm
    via 23 $xb $top_far
    via 23 $xb $bot_near

    # dummies at both ends, every terminal on vss
    foreach side {-1 1} {
        set xd [expr {$cx + $side * ($n * $pitch / 2.0 + 0.79)}]
        place lower_dummy $xd $y_lower
        set xt [expr {$xd + $side * 0.95}]
        tie p [expr {$xt - 0.085}] [expr {$y_lower - 2.5}] [expr {$xt + 0.085}] [expr {$y_lower + 2.5}]
        r m1 [expr {$xt - 0.2}] 32.2 [expr {$xt + 0.2}] [expr {$y_lower - 3.3}]
        if {$side < 0} {
            r m1 [expr {$xt - 0.2}] [expr {$y_lower - 3.39}] [expr {$xd + 0.34}] [expr {$y_lower + 3.39}]
        } else {
            r m1 [expr {$xd - 0.34}] [expr {$y_lower - 3.39}] [expr {$xt + 0.2}] [expr {$y_lower + 3.39}]
        }
    }

    # tail straps down to the cascode
    foreach dx {-11.25 -3.75 3.75 11.25} {
        set x [expr {$cx + $dx}]
        r m4 [expr {$x - 0.8}] [expr {$y_casc + 0.25}] [expr {$x + 0.8}] [expr {$tail_hi - 0.1}]
        via 3 $x [expr {$y_casc + 1.05}] 1.2 1.2
        via 23 $x [expr {($tail_lo + $tail_hi) / 2.0}] 1.2 2.4
    }

    # Upper quad, halves Q1 Q2 Q3 Q4 Q4 Q3 Q2 Q1
    set order {1 2 3 4 4 3 2 1}
    set gate {1 pos 2 neg 3 pos 4 neg}
    set drain {1 outp 2 outn 3 outn 4 outp}
    set source {1 dp 2 dp 3 dn 4 dn}
    set half_pitch [expr {12 * $pitch}]
    set d_lo [expr {$y_quad + 0.1}]
    set d_hi [expr {$y_quad + 2.95}]
    set s_lo [expr {$y_quad - 2.9}]
    set s_hi [expr {$y_quad - 0.1}]
    for {set h 0} {$h < 8} {incr h} {
        set q [lindex $order $h]
        set xh [expr {$cx + ($h - 3.5) * $half_pitch}]
        if {$h < 4} { set s 1 } else { set s -1 }
        place quad_half $xh $y_quad

        # drain band above, source band below
        r m2 [expr {$xh - 2.55}] $d_lo [expr {$xh + 2.55}] $d_hi
        r m2 [expr {$xh - 2.55}] $s_lo [expr {$xh + 2.55}] $s_hi
        for {set c 0} {$c <= 10} {incr c} {
            set x [expr {$xh + ($c - 5) * $pitch}]
            if {$c % 2 == 0} {
                set y [expr {($s_lo + $s_hi) / 2.0}]
            } else {
                set y [expr {($d_lo + $d_hi) / 2.0}]
            }
            r mcon [expr {$x - 0.085}] [expr {$y - 1.15}] [expr {$x + 0.085}] [expr {$y + 1.15}]
            via 1 $x $y 0.26 2.5
        }

        # gate rows: the pos track runs above the quad and the neg track below it, equally far,
        # so a half reaches its track by an m1 stub on the near side and an m3 riser from the far side
        r m1 [expr {$xh - 5 * $pitch + 0.1}] [expr {$y_quad + 3.16}] [expr {$xh + 5 * $pitch - 0.1}] [expr {$y_quad + 3.39}]
        r m1 [expr {$xh - 5 * $pitch + 0.1}] [expr {$y_quad - 3.39}] [expr {$xh + 5 * $pitch - 0.1}] [expr {$y_quad - 3.16}]
        set xs [expr {$xh + $s * 0.7}]
        set xr [expr {$xh - $s * 0.25}]
        if {[dict get $gate $q] eq "pos"} {
            set yt $y_pos
            set yb [expr {$y_quad - 3.4}]
            r m1 [expr {$xs - 0.18}] [expr {$y_quad + 3.16}] [expr {$xs + 0.18}] [expr {$yt + 0.18}]
        } else {
            set yt $y_neg
            set yb [expr {$y_quad + 3.4}]
            r m1 [expr {$xs - 0.18}] [expr {$yt - 0.18}] [expr {$xs + 0.18}] [expr {$y_quad - 3.16}]
        }
        via 1 $xs $yt
        via 1 $xr $yb
        via 2 $xr $yb
        r m3 [expr {$xr - 0.25}] [expr {min($yb, $yt) - 0.25}] [expr {$xr + 0.25}] [expr {max($yb, $yt) + 0.25}]
        via 2 $xr $yt

        # source strap down to the lower pair
        set xss [expr {$xh + $s * 1.0}]
        via 23 $xss [expr {($s_lo + $s_hi) / 2.0}] 0.6 2.2
        if {[dict get $source $q] eq "dp"} {
            set yl [expr {($dp_lo + $dp_hi) / 2.0}]
        } else {
            set yl [expr {($dn_lo + $dn_hi) / 2.0}]
        }
        via 23 $xss $yl 0.6 0.7
        r m4 [expr {$xss - 0.5}] [expr {$yl - 0.45}] [expr {$xss + 0.5}] [expr {$s_hi - 0.1}]

        # drain strap up across both output buses, so each strap sees the same bus pair
        # a half carries up to 1.5 mA: 1 um of m4
        set xd [expr {$xh - $s * 1.4}]
        via 23 $xd [expr {($d_lo + $d_hi) / 2.0}] 0.6 2.2
        r m4 [expr {$xd - 0.5}] [expr {$d_lo + 0.2}] [expr {$xd + 0.5}] $outn_hi
        if {[dict get $drain $q] eq "outp"} {
            via 3 $xd [expr {($outp_lo + $outp_hi) / 2.0}] 0.6 2.6
        } else {
            via 3 $xd [expr {($outn_lo + $outn_hi) / 2.0}] 0.6 2.6
        }
    }
    # quad gate tracks across the tile
    r m2 [expr {$ox + 1.2}] [expr {$y_pos - 0.2}] [expr {$ox + 54.8}] [expr {$y_pos + 0.2}]
    r m2 [expr {$ox + 1.2}] [expr {$y_neg - 0.2}] [expr {$ox + 54.8}] [expr {$y_neg + 0.2}]
}

tile 0
tile 1

# Global wires
set left -0.5
set right [expr {$core_width + 0.5}]
r m1 $left 0.5 $right 1.3
r m3 $left [expr {$y_vcasc - 0.3}] $right [expr {$y_vcasc + 0.3}]
r m3 $left [expr {$y_vcm - 0.3}] $right [expr {$y_vcm + 0.3}]
r m3 $left [expr {$y_in(0) - 0.3}] [expr {$tile_width / 2.0 - 17.7 + 0.3}] [expr {$y_in(0) + 0.3}]
r m3 $left [expr {$y_in(1) - 0.3}] [expr {1.5 * $tile_width - 17.7 + 0.3}] [expr {$y_in(1) + 0.3}]

# output buses, 3 um of m3 each for up to 3 mA, with a vss shield outside each
r m3 $left $outp_lo $right $outp_hi
r m3 $left $outn_lo $right $outn_hi
set shield_lo [list [expr {$outp_lo - 0.9}] [expr {$outp_lo - 0.6}]]
set shield_hi [list [expr {$outn_hi + 0.6}] [expr {$outn_hi + 0.9}]]

# Common-mode damping above the buses, in the gap between the tiles' drain straps
# a cap from each output to one node, and a resistor from it to vss; in differential mode
# that node is a virtual ground, so the LNA sees only the caps in series
set x_mid [expr {$core_width / 2.0}]
set y_damp 66.5
foreach {bus xc xs y_bus} [list outp [expr {$x_mid - 5.5}] [expr {$x_mid - 4.5}] [expr {($outp_lo + $outp_hi) / 2.0}] \
                                outn [expr {$x_mid + 4.0}] [expr {$x_mid + 1.7}] [expr {($outn_lo + $outn_hi) / 2.0}]] {
    place damping_cap $xc $y_damp
    r m4 [expr {$xs - 0.5}] [expr {$y_bus - 1.4}] [expr {$xs + 0.5}] [expr {$y_damp - 2.0}]
    via 3 $xs $y_bus 0.6 2.6
}
r m3 [expr {$x_mid - 8.93}] 69.0 [expr {$x_mid + 7.43}] 70.4
set y_rd 76.0
place damping_resistor $x_mid $y_rd
via 1 $x_mid [expr {$y_rd - 4.5}] 0.26 1.0
via 2 $x_mid [expr {$y_rd - 4.5}] 0.28 1.0
r m3 [expr {$x_mid - 0.4}] 69.0 [expr {$x_mid + 0.4}] [expr {$y_rd - 3.8}]
r m1 [expr {$x_mid - 0.45}] [expr {$y_rd + 3.1}] [expr {$x_mid + 0.45}] 83.0

# Guard ring, p taps on vss
set gx1 -2.0
set gy1 -18.8
set gx2 [expr {$core_width + 2.0}]
set gy2 83.0
tie p $gx1 $gy1 $gx2 [expr {$gy1 + 0.17}]
tie p $gx1 -1.0 $gx2 -0.83
tie p $gx1 [expr {$gy2 - 0.17}] $gx2 $gy2
tie p $gx1 $gy1 [expr {$gx1 + 0.17}] $gy2
tie p [expr {$gx2 - 0.17}] $gy1 $gx2 $gy2
r m1 [expr {$gx1 - 0.1}] [expr {$gy1 - 0.1}] [expr {$gx1 + 0.5}] [expr {$gy2 + 0.1}]
r m1 $gx1 -1.5 $gx2 -0.1

# tap rows between the device rows, the lower one with an m2 vss line for the dummies
tie p $gx1 32.21 $gx2 32.38
r m2 $gx1 32.1 $gx2 32.5
via 1 [expr {$core_width / 2.0}] 32.295 [expr {$core_width + 3.0}] 0.26
tie p $gx1 42.72 $gx2 42.89
r m1 [expr {$gx2 - 0.5}] [expr {$gy1 - 0.1}] [expr {$gx2 + 0.1}] [expr {$gy2 + 0.1}]
foreach band [list $shield_lo $shield_hi] {
    set y1 [lindex $band 0]
    set y2 [lindex $band 1]
    r m3 [expr {$gx1 + 0.2}] $y1 [expr {$gx2 - 0.2}] $y2
    foreach x [list [expr {$gx1 + 0.2}] [expr {$gx2 - 0.2}]] {
        via 1 $x [expr {($y1 + $y2) / 2.0}]
        via 2 $x [expr {($y1 + $y2) / 2.0}]
    }
}

# Ports
pin i m3 $left [expr {$y_in(0) - 0.3}] [expr {$left + 0.6}] [expr {$y_in(0) + 0.3}]
pin q m3 $left [expr {$y_in(1) - 0.3}] [expr {$left + 0.6}] [expr {$y_in(1) + 0.3}]
pin vcm m3 $left [expr {$y_vcm - 0.3}] [expr {$left + 0.6}] [expr {$y_vcm + 0.3}]
pin i_sign m1 [expr {26.0 - 0.145}] 5.0 [expr {26.0 + 0.145}] 5.4
pin q_sign m1 [expr {$tile_width + 26.0 - 0.145}] 5.0 [expr {$tile_width + 26.0 + 0.145}] 5.4
pin i_dac m3 [expr {$tile_width / 2.0 - 1.0}] [expr {$y_casc - 1.9}] [expr {$tile_width / 2.0 + 1.0}] [expr {$y_casc - 0.2}]
pin q_dac m3 [expr {1.5 * $tile_width - 1.0}] [expr {$y_casc - 1.9}] [expr {1.5 * $tile_width + 1.0}] [expr {$y_casc - 0.2}]
pin vcasc m3 $left [expr {$y_vcasc - 0.3}] [expr {$left + 0.6}] [expr {$y_vcasc + 0.3}]
pin outp m3 [expr {$right - 1.0}] $outp_lo $right $outp_hi
pin outn m3 [expr {$right - 1.0}] $outn_lo $right $outn_hi
pin vdd m1 $left 0.5 [expr {$left + 1.0}] 1.3
pin vss m1 [expr {$gx1 - 0.1}] 30.0 [expr {$gx1 + 0.5}] 31.0

save vm_core
gds write vm_core.gds
quit -noprompt
