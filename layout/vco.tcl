units microns
snap internal
drc off

proc f {v} {return [format %.3f $v]}

proc rect {layer x0 y0 x1 y1} {
    if {$x0 > $x1} {lassign [list $x1 $x0] x0 x1}
    if {$y0 > $y1} {lassign [list $y1 $y0] y0 y1}
    box values [f $x0] [f $y0] [f $x1] [f $y1]
    paint $layer
}

# a 0.2 um cut with 0.05 um of metal round it on both sides
proc via {n x y} {
    set layers {{m1 m2} {m2 m3} {m3 m4} {m4 m5}}
    lassign [lindex $layers [expr {$n - 1}]] lo hi
    rect $lo [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect $hi [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect via$n [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# intermediate pads 0.4 um square for the minimum metal area
proc stack {from to x y} {
    for {set n $from} {$n < $to} {incr n} {
        via $n $x $y
        if {$n > $from} {rect m$n [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]}
    }
}

# one device from the kit's generator, centred on (x, y) with its gate contacts on one side. Via1
# covers only the gate half of a contact, where the m3 bars run, and no source tied to a rail,
# because the generator's full-height via1 and metal2 doubled the coupling between a drain on the
# ring and its neighbouring sources.
proc mos {type w l nf x y side {source via}} {
    global edit_cell device_cells
    set key "$type $w $l $nf $side $source"
    if {![info exists device_cells($key)]} {
        set topc [expr {$side eq "top"}]
        if {$topc} {set cover -45} else {set cover +45}
        set device_cells($key) [magic::gencell_makecell sg13g2::sg13_lv_$type \
            w $w l $l nf $nf guard 0 topc $topc botc [expr {1 - $topc}] \
            conn_gates 1 viagate 0 doports 0 viadrn $cover \
            viasrc [expr {$source eq "rail" ? 0 : $cover}]]
        load $edit_cell
    }
    box values 0 0 0 0
    getcell $device_cells($key) child 0 0 parent [f $x] [f $y]
}

proc column {x nf l k} {return [expr {$x + ($k - $nf / 2.0) * ($l + 0.38)}]}

# m2 column of a device stretched to y, and a vertical m1 line
proc m2col {x y0 y1} {rect m2 [expr {$x - 0.1}] $y0 [expr {$x + 0.1}] $y1}
proc m1line {x y0 y1} {rect m1 [expr {$x - 0.1}] $y0 [expr {$x + 0.1}] $y1}
proc m4line {x y0 y1} {rect m4 [expr {$x - 0.1}] $y0 [expr {$x + 0.1}] $y1}
proc hline {layer y x0 x1} {rect $layer $x0 [expr {$y - 0.1}] $x1 [expr {$y + 0.1}]}
proc bar {y x0 x1} {rect m3 $x0 [expr {$y - 0.15}] $x1 [expr {$y + 0.15}]}

set cell_width 36.6
set port_y 1.5
set start_x 32.4

# one half of the delay cell, ip to op above the vss rail for s = 1 and in to on below it, mirrored,
# for s = -1. The lower half's output spine sits 0.8 um further out so that both spines can cross
# the rail to the other half's latch switches.
proc half {s} {
    global cell_width port_y start_x
    set yn [expr {$s * 3.3}]
    set yp [expr {$s * 12.3}]
    set nside [expr {$s > 0 ? "top" : "bot"}]
    set pside [expr {$s > 0 ? "bot" : "top"}]
    set spine [expr {$s > 0 ? 35.0 : 35.8}]
    set other [expr {$s > 0 ? 35.8 : 35.0}]

    # devices, left to right: main inverter, cascodes, minimum-latch device, latch switch, start
    # or dummy; finger widths as in the schematic's ng split, so the extracted junctions match it
    mos pmos 4 0.13 8 2.6 $yp $pside rail
    mos nmos 4 0.13 4 2.6 $yn $nside rail
    mos nmos 4 1.2 13 14.9 $yn $nside
    mos nmos 1.6 0.18 1 26.15 $yn $nside
    mos nmos 4.25 0.18 4 28.45 $yn $nside rail
    mos nmos 4 0.13 6 $start_x $yn $nside rail
    mos pmos 4 0.4 5 7.8 $yp $pside
    mos pmos 3.2 0.18 1 10.85 $yp $pside
    mos pmos 4 0.18 5 13.2 $yp $pside rail

    # nmos drains and cascode sources on m3 bars
    set op_n [expr {$s * 4.9}]
    set xn [expr {$s * 3.9}]
    bar $op_n 1.4 [expr {$spine + 0.15}]
    bar $xn 6.0 29.75
    foreach k {0 2 4} {via 2 [column 2.6 4 0.13 $k] $op_n}
    foreach k {0 2 4 6 8 10 12} {via 2 [column 14.9 13 1.2 $k] $op_n}
    foreach k {1 3 5 7 9 11 13} {via 2 [column 14.9 13 1.2 $k] $xn}
    foreach k {0 2 4} {via 2 [column 28.45 4 0.18 $k] $xn}
    foreach k {0 2 4 6} {via 2 [column $start_x 6 0.13 $k] $op_n}
    m2col 25.87 $yn [expr {$s * 5.05}]
    m2col 26.43 $yn [expr {$s * 4.05}]
    via 2 25.87 $op_n
    via 2 26.43 $xn

    # nmos sources to the vss rail on metal1
    foreach {x nf l w} [list 2.6 4 0.13 4 28.45 4 0.18 4.25 $start_x 6 0.13 4] {
        for {set k 1} {$k <= $nf} {incr k 2} {
            m1line [column $x $nf $l $k] 0 [expr {$yn - $s * ($w / 2.0 - 0.1)}]
        }
    }

    # pmos drains and cascode sources on m3 bars
    set op_p [expr {$s * 10.6}]
    set xp [expr {$s * 11.5}]
    bar $op_p 0.4 [expr {$spine + 0.15}]
    bar $xp 6.45 14.25
    foreach k {0 2 4 6 8} {via 2 [column 2.6 8 0.13 $k] $op_p}
    foreach k {0 2 4} {via 2 [column 7.8 5 0.4 $k] $op_p}
    foreach k {1 3 5} {via 2 [column 7.8 5 0.4 $k] $xp}
    foreach k {0 2 4} {via 2 [column 13.2 5 0.18 $k] $xp}
    m2col 10.57 $yp [expr {$s * 10.45}]
    m2col 11.13 $yp [expr {$s * 11.35}]
    via 2 10.57 $op_p
    via 2 11.13 $xp

    # pmos sources to the vdd rail on metal1
    foreach {x nf l} {2.6 8 0.13 13.2 5 0.18} {
        for {set k 1} {$k <= $nf} {incr k 2} {
            m1line [column $x $nf $l $k] [expr {$yp + $s * 1.9}] [expr {$s * 15.6}]
        }
    }

    # gates, m1 stubs to m2 tracks between the rows
    set t_vr [expr {$s * 6.5}]
    set t_on [expr {$s * 7.0}]
    set t_ip [expr {$s * 7.5}]
    set t_vdd [expr {$s * 8.0}]
    set t_vss [expr {$s * 8.5}]
    set t_vf [expr {$s * 9.0}]
    m1line 2.6 [expr {$s * 5.45}] [expr {$s * 10.15}]
    m1line 14.9 [expr {$s * 5.45}] [expr {$s * 6.65}]
    m1line 26.15 [expr {$s * 4.25}] [expr {$s * 8.15}]
    m1line 28.45 [expr {$s * 5.575}] [expr {$s * 7.15}]
    m1line $start_x [expr {$s * 5.45}] [expr {$s * 6.15}]
    m1line 7.8 [expr {$s * 10.15}] [expr {$s * 8.85}]
    m1line 10.85 [expr {$s * 10.55}] [expr {$s * 8.35}]
    m1line 13.2 [expr {$s * 10.15}] [expr {$s * 6.85}]
    hline m2 $t_vr 0 $cell_width
    hline m2 $t_vf 0 $cell_width
    hline m2 $t_on 13.05 [expr {$other + 0.15}]
    hline m2 $t_ip 0.35 2.75
    hline m2 $t_vdd 25.25 26.3
    hline m2 $t_vss 9.75 11.0
    via 1 2.6 $t_ip
    via 1 14.9 $t_vr
    via 1 26.15 $t_vdd
    via 1 28.45 $t_on
    via 1 7.8 $t_vf
    via 1 10.85 $t_vss
    via 1 13.2 $t_on

    # vdd and vss ties for the fixed gates of the minimum-latch devices
    stack 2 4 25.4 $t_vdd
    m4line 25.4 $t_vdd [expr {$s * 15.6}]
    stack 1 4 25.4 [expr {$s * 15.6}]
    stack 2 4 9.9 $t_vss
    m4line 9.9 $t_vss 0
    stack 1 4 9.9 0

    # output spine to its bars, the port and the other half's latch switches
    m4line $spine $op_p [expr {-$s * 7.0}]
    via 3 $spine $op_p
    via 3 $spine $op_n
    via 4 $spine [expr {$s * $port_y}]
    hline m5 [expr {$s * $port_y}] [expr {$spine - 0.15}] $cell_width
    stack 2 4 $spine [expr {-$s * 7.0}]
    via 3 $other $t_on

    # input port on m5, down an m4 spine to the ip track
    hline m5 [expr {$s * $port_y}] 0 0.65
    via 4 0.5 [expr {$s * $port_y}]
    m4line 0.5 [expr {$s * $port_y}] $t_ip
    stack 2 4 0.5 $t_ip

    # start or dummy gate, brought out on m4 for the ring to tie to st or vss
    stack 1 4 $start_x [expr {$s * 5.9}]
    m4line $start_x [expr {$s * 5.9}] [expr {$s * 1.2}]

    # vdd rail with its n-well tap
    set yt [expr {$s * 15.6}]
    rect nwell -0.4 [expr {$s * 9.3}] [expr {$cell_width + 0.4}] [expr {$s * 16.3}]
    rect nsc 0.3 [expr {$yt - 0.08}] [expr {$cell_width - 0.3}] [expr {$yt + 0.08}]
    rect nsd 0.23 [expr {$yt - 0.15}] [expr {$cell_width - 0.23}] [expr {$yt + 0.15}]
    rect m1 0 [expr {$yt - 0.4}] $cell_width [expr {$yt + 0.4}]
}

proc vco_cell_draw {} {
    global edit_cell cell_width port_y start_x
    set edit_cell vco_cell
    load vco_cell
    half 1
    half -1
    stack 2 4 1.2 6.5
    stack 2 4 1.2 -6.5
    m4line 1.2 -6.5 6.5
    stack 2 4 1.8 9.0
    stack 2 4 1.8 -9.0
    m4line 1.8 -9.0 9.0
    # vss rail with its substrate tap
    rect psc 0.3 -0.08 [expr {$cell_width - 0.3}] 0.08
    rect psd 0.23 -0.15 [expr {$cell_width - 0.23}] 0.15
    rect m1 0 -0.45 $cell_width 0.45

    foreach {name layer x y} [list ip m5 0.1 $port_y in m5 0.1 -$port_y op m5 [expr {$cell_width - 0.1}] $port_y \
            on m5 [expr {$cell_width - 0.1}] -$port_y vf m2 0.1 9.0 vr m2 0.1 6.5 vdd m1 0.1 15.6 \
            vss m1 0.1 0 gp m4 $start_x 1.2 gn m4 $start_x -1.2] {
        box values $x $y $x $y
        label $name c $layer
        port make
    }
}

# the ring runs X0 to X1 along the lower row and X2 to X3 back along the upper row, mirrored in x,
# so that every hop is one straight m5 run of the same length. The gap between the columns is the
# row pitch plus the two stubs out to the m4 risers at the row ends. The crossing at n3 needs no
# change of layer, because its risers nest and n3n's stubs pass over n3p's riser.
set pitch 32.6
set gap 35.8
set right [expr {2 * $cell_width + $gap}]
set centre [expr {$cell_width + $gap / 2.0}]

proc place {cell orient x y} {
    box values 0 0 0 0
    getcell $cell $orient child 0 0 parent [f $x] [f $y]
}

# where a point of cell k lands, with X2 and X3 mirrored in x
proc at {k x y} {
    global cell_width gap pitch
    switch $k {
        0 {return [list $x $y]}
        1 {return [list [expr {$cell_width + $gap + $x}] $y]}
        2 {return [list [expr {2 * $cell_width + $gap - $x}] [expr {$pitch + $y}]]}
        3 {return [list [expr {$cell_width - $x}] [expr {$pitch + $y}]]}
    }
}

proc pin {name layer x y} {
    box values [f $x] [f $y] [f $x] [f $y]
    label $name c $layer
    port make
}

proc vco_bank_box {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# one cut with 0.4 um pads on both metals, enough for the pads' minimum area
proc vco_bank_via {via lower upper x y} {
    vco_bank_box $lower [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    vco_bank_box $upper [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    vco_bank_box $via [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc vco_bank_pin {name layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    select area label
    port make
    select clear
}

proc vco_bank_draw {} {
    # with a selection, cellname reports the selected cell rather than the edit cell
    select clear
    set edited [cellname list self]
    set saved_units [units]
    units microns
    load vco_bank
    box values -1000um -1000um 1000um 1000um
    select area
    delete
    erase *

    # caps left to right as bit, w and l, and switches as bit, finger width and fingers
    set caps {5 12.31 24.38  4 12.32 12.05  3 6.22 11.83  2 6.06 6.06  1 3.49 5.2  0 3.05 3.05}
    set switches {0 {0.5 1} 1 {1 1} 2 {2 1} 3 {2 2} 4 {2 4} 5 {2 8}}

    # rows, bottom up. The top edge clears the tallest plate by 1 um, so abutted copies meet only at
    # the buses.
    set height 35.4
    set active_top 7.0
    set bar_y 7.4
    set vss_y1 7.9
    set vss_y2 8.3
    set plate_y 8.8
    set mim_y 9.4

    # band lines on metal2 under the switches, bit 5 lowest, so that a gate drops onto its own line
    # with only the lines of the bits to its left passing below it
    set x 3.0
    foreach {k w l} $caps {
        set line_y($k) [expr {1.0 + (5 - $k) * 0.6}]
        set plate_x($k) $x
        set mid($k) [expr {$x + ($w + 1.2) / 2.0}]
        set x [expr {$x + $w + 1.8}]
    }
    set plates_end [expr {$x - 0.6}]
    set vss_x [expr {$plates_end + 1.0}]

    # mim caps, with the metal5 bottom plate 0.6 um larger than the mim on every side
    foreach {k w l} $caps {
        box values $plate_x($k)um ${plate_y}um $plate_x($k)um ${plate_y}um
        magic::gencell sg13g2::cap_cmim c$k w $w l $l doports 0
        set mim_x2($k) [expr {$plate_x($k) + 0.6 + $w}]
    }

    # switches with the tops of their active aligned. The vias are drawn here rather than by the
    # generator, because its drain via clashes with its gate via at w = 0.5 um.
    foreach {k size} $switches {
        lassign $size wf nf
        set cx $mid($k)
        set width [expr {$nf * 0.51 + 0.3}]
        set bottom [expr {$active_top + 0.18 - $wf - 0.55}]
        box values [expr {$cx - $width / 2.0}]um ${bottom}um [expr {$cx - $width / 2.0}]um ${bottom}um
        magic::gencell sg13g2::sg13_lv_nmos m$k w $wf l 0.13 nf $nf topc 0 botc 1 \
            conn_gates 1 viasrc 0 viadrn 0 viagate 100 guard 0 doports 0
        select cell m$k
        set placed [box values]
        select clear
        if {abs([lindex $placed 1] - $bottom) > 0.001 || abs([lindex $placed 2] - [lindex $placed 0] - $width) > 0.001} {
            error "vco_bank: switch m$k drawn as $placed, not where the wiring expects it"
        }

        # odd columns to the bottom plate through a via at the drain bar, even ones to vss
        set xs {}
        for {set i 0} {$i <= $nf} {incr i} {
            set c [expr {$cx + ($i - $nf / 2.0) * 0.51}]
            if {$i % 2} {
                vco_bank_box m1 [expr {$c - 0.13}] [expr {$active_top - 0.3}] [expr {$c + 0.13}] [expr {$bar_y + 0.2}]
                vco_bank_box via1 [expr {$c - 0.1}] [expr {$bar_y - 0.1}] [expr {$c + 0.1}] [expr {$bar_y + 0.1}]
                lappend xs $c
            } else {
                vco_bank_box m1 [expr {$c - 0.13}] [expr {$active_top - 0.3}] [expr {$c + 0.13}] $vss_y2
            }
        }
        set x1 [expr {[lindex $xs 0] - 0.1}]
        set x2 [expr {[lindex $xs end] + 0.1}]
        set stack [expr {([lindex $xs 0] + [lindex $xs end]) / 2.0}]
        vco_bank_box m2 [expr {min($x1, $stack - 0.2)}] [expr {$bar_y - 0.15}] [expr {max($x2, $stack + 0.2)}] [expr {$bar_y + 0.15}]

        # bottom plate straight up to its mim
        vco_bank_via via2 m2 m3 $stack $bar_y
        vco_bank_via via3 m3 m4 $stack $bar_y
        vco_bank_via via4 m4 m5 $stack $bar_y
        vco_bank_box m5 [expr {$stack - 0.3}] [expr {$bar_y - 0.2}] [expr {$stack + 0.3}] $plate_y

        # gate bar down to its band line, then the line across to its bus
        set bus_x [expr {$vss_x + 1.5 + 0.7 * $k}]
        set half [expr {$nf * 0.51 / 2.0}]
        vco_bank_box m2 [expr {$cx - $half}] [expr {$bottom - 0.1}] [expr {$cx + $half}] [expr {$bottom + 0.2}]
        vco_bank_box m2 [expr {$cx - 0.15}] $line_y($k) [expr {$cx + 0.15}] $bottom
        vco_bank_box m2 [expr {$cx - 0.15}] $line_y($k) [expr {$bus_x + 0.3}] [expr {$line_y($k) + 0.3}]
        vco_bank_box via2 [expr {$bus_x + 0.05}] [expr {$line_y($k) + 0.05}] [expr {$bus_x + 0.25}] [expr {$line_y($k) + 0.25}]
        vco_bank_box m3 $bus_x 0 [expr {$bus_x + 0.3}] $height
    }

    # vss source bar over a substrate tap along the switches, vss buses on metal1 and metal3, and
    # the band buses at 0.7 um pitch
    vco_bank_box m1 3.0 $vss_y1 [expr {$vss_x + 1.0}] $vss_y2
    vco_bank_box psd 3.0 [expr {$vss_y1 + 0.05}] [expr {$vss_x - 0.5}] [expr {$vss_y2 - 0.05}]
    vco_bank_box psc 3.07 [expr {$vss_y1 + 0.12}] [expr {$vss_x - 0.57}] [expr {$vss_y2 - 0.12}]
    vco_bank_box m1 $vss_x 0 [expr {$vss_x + 1.0}] $height
    vco_bank_box m3 $vss_x 0 [expr {$vss_x + 1.0}] $height
    foreach y [list [expr {($vss_y1 + $vss_y2) / 2.0}] 17.5 26.5] {
        foreach x [list [expr {$vss_x + 0.25}] [expr {$vss_x + 0.75}]] {
            vco_bank_box via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
            vco_bank_box via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
        }
        vco_bank_box m2 [expr {$vss_x + 0.05}] [expr {$y - 0.2}] [expr {$vss_x + 0.95}] [expr {$y + 0.2}]
    }

    # n is one topmetal1 strap over the low edge of every top plate, 0.2 um inside the mims over the
    # top plates' own metal, and down to metal2 at the left edge
    set strap_y [expr {$mim_y + 0.2}]
    vco_bank_box m6 0.9 $strap_y [expr {$mim_x2(0) - 0.2}] [expr {$strap_y + 1.64}]
    set ny [expr {$strap_y + 0.82}]
    vco_bank_box m5 1.31 [expr {$ny - 0.41}] 2.13 [expr {$ny + 0.41}]
    vco_bank_box via5 1.41 [expr {$ny - 0.31}] 2.03 [expr {$ny + 0.31}]
    vco_bank_via via4 m4 m5 1.72 $ny
    vco_bank_via via3 m3 m4 1.72 $ny
    vco_bank_via via2 m2 m3 1.72 $ny
    vco_bank_box m2 0 [expr {$ny - 0.3}] 1.92 [expr {$ny + 0.3}]

    # ports
    vco_bank_pin n m2 0 [expr {$ny - 0.3}] 0.6 [expr {$ny + 0.3}]
    for {set k 0} {$k < 6} {incr k} {
        set bus_x [expr {$vss_x + 1.5 + 0.7 * $k}]
        vco_bank_pin b$k m3 $bus_x [expr {$height - 1.0}] [expr {$bus_x + 0.3}] $height
    }
    vco_bank_pin vss m3 $vss_x [expr {$height - 1.0}] [expr {$vss_x + 1.0}] $height
    vco_bank_pin vss m1 $vss_x 0 [expr {$vss_x + 1.0}] 1.0

    select top cell
    set bbox [box values]
    select clear
    if {$edited ne "" && $edited ne "vco_bank"} {
        load $edited
    }
    units {*}$saved_units
    return $bbox
}

proc vco_draw {} {
    global edit_cell cell_width pitch gap right centre port_y start_x
    vco_cell_draw
    set bank_box [vco_bank_draw]
    set bank_width [lindex $bank_box 2]
    set bank_height [lindex $bank_box 3]
    load vco_bank
    set lines {}
    foreach name {b0 b1 b2 b3 b4 b5 vss} {
        findlabel $name
        lassign [box values] x0
        lappend lines $name [expr {$x0 + ($name eq "vss" ? 0.5 : 0.15)}]
    }
    findlabel n
    set pin_y [expr {([lindex [box values] 1] + [lindex [box values] 3]) / 2.0}]

    set edit_cell vco
    load vco
    place vco_cell 0 0 0
    place vco_cell 0 [expr {$cell_width + $gap}] 0
    place vco_cell h $right $pitch
    place vco_cell h $cell_width $pitch

    # hops across the gap, n0 in the lower row and n2 in the upper
    set py $port_y
    foreach y [list $py -$py [expr {$pitch + $py}] [expr {$pitch - $py}]] {
        hline m5 $y $cell_width [expr {$cell_width + $gap}]
    }

    # risers at the row ends, where n1p's stubs run on past its riser as far as n1n's so that the
    # two carry the same metal
    foreach {x y0 y1 stub} [list [expr {$right + 0.1}] $py [expr {$pitch + $py}] 1.6 \
            [expr {$right + 1.6}] -$py [expr {$pitch - $py}] 1.6] {
        hline m5 $y0 $right [expr {$right + $stub + 0.15}]
        hline m5 $y1 $right [expr {$right + $stub + 0.15}]
        via 4 $x $y0
        via 4 $x $y1
        m4line $x $y0 $y1
    }
    foreach {x y0 y1} [list -0.1 [expr {$pitch + $py}] -$py -3.1 [expr {$pitch - $py}] $py] {
        hline m5 $y0 [expr {$x - 0.15}] 0
        hline m5 $y1 [expr {$x - 0.15}] 0
        via 4 $x $y0
        via 4 $x $y1
        m4line $x $y0 $y1
    }

    # band banks, a pair under the lower gap and over the upper one with their pins facing across
    # the hop's drop, and a column of two beside each riser, 32 um out so that their branches match
    # the drops
    set reach 32.0
    set below -19.0
    set above [expr {$pitch + 19.0}]
    set column_y [expr {$pitch / 2.0 - $bank_height}]
    place vco_bank 180 [expr {$centre - 1.5}] $below
    place vco_bank v [expr {$centre + 1.5}] $below
    place vco_bank h [expr {$centre - 1.5}] $above
    place vco_bank 0 [expr {$centre + 1.5}] $above
    place vco_bank v [expr {$right + $reach}] [expr {$column_y + $bank_height}]
    place vco_bank 0 [expr {$right + $reach}] [expr {$column_y + $bank_height}]
    place vco_bank 180 [expr {-$reach}] [expr {$column_y + $bank_height}]
    place vco_bank h [expr {-$reach}] [expr {$column_y + $bank_height}]
    set low_pin [expr {$column_y + $bank_height - $pin_y}]
    set high_pin [expr {$column_y + $bank_height + $pin_y}]

    # drops from the gap hops to the pairs
    foreach {x y0 y1 edge} [list [expr {$centre - 0.5}] $py [expr {$below - $pin_y}] [expr {$centre - 2.1}] \
            [expr {$centre + 0.5}] -$py [expr {$below - $pin_y}] [expr {$centre + 2.1}] \
            [expr {$centre - 0.5}] [expr {$pitch + $py}] [expr {$above + $pin_y}] [expr {$centre - 2.1}] \
            [expr {$centre + 0.5}] [expr {$pitch - $py}] [expr {$above + $pin_y}] [expr {$centre + 2.1}]] {
        via 4 $x $y0
        m4line $x $y0 $y1
        via 3 $x $y1
        via 2 $x $y1
        rect m3 [expr {$x - 0.15}] [expr {$y1 - 0.3}] [expr {$x + 0.15}] [expr {$y1 + 0.3}]
        hline m2 $y1 $x $edge
    }

    # branches from the risers to the columns
    foreach {x y edge} [list [expr {$right + 0.1}] $high_pin [expr {$right + $reach + 0.6}] \
            [expr {$right + 1.6}] $low_pin [expr {$right + $reach + 0.6}] \
            -0.1 $high_pin [expr {-$reach - 0.6}] -3.1 $low_pin [expr {-$reach - 0.6}]] {
        set stack_x [expr {$edge > 0 ? $edge - 1.0 : $edge + 1.0}]
        via 4 $x $y
        hline m5 $y $x $stack_x
        stack 2 5 $stack_x $y
        hline m2 $y $stack_x $edge
    }

    # st to the start devices of X0 and X3 on m5 over the cells, and the gate of every other start
    # device, a dummy, down to the vss rail
    lassign [at 0 $start_x 1.2] x0 y0
    lassign [at 3 $start_x 1.2] x3 y3
    via 4 $x0 $y0
    via 4 $x3 $y3
    rect m5 [expr {$x0 - 0.15}] $y0 [expr {$x0 + 0.15}] $y3
    hline m5 $y3 $x3 [expr {$x0 + 0.15}]
    foreach {k y} {0 -1.2 1 1.2 1 -1.2 2 1.2 2 -1.2 3 -1.2} {
        lassign [at $k $start_x $y] x y
        set rail [expr {$y > $pitch / 2.0 ? $pitch : 0}]
        m4line $x $y $rail
        foreach n {1 2 3} {via $n $x $rail}
        rect m2 [expr {$x - 0.15}] [expr {$rail - 0.3}] [expr {$x + 0.15}] [expr {$rail + 0.3}]
        rect m3 [expr {$x - 0.15}] [expr {$rail - 0.3}] [expr {$x + 0.15}] [expr {$rail + 0.3}]
    }

    # rails, vdd on m1 at the row edges and vss along each row's middle, joined on m3 in the gap
    set west [expr {-$reach + 1.0}]
    foreach y [list -15.6 [expr {$pitch + 15.6}]] {
        rect m1 0 [expr {$y - 0.4}] $right [expr {$y + 0.4}]
    }
    rect m1 0 15.2 $right [expr {$pitch - 15.2}]
    rect m1 $west -0.45 $right 0.45
    rect m1 $west [expr {$pitch - 0.45}] $right [expr {$pitch + 0.45}]
    set strap [expr {$cell_width + 2.0}]
    rect m3 [expr {$strap - 0.5}] -15.6 [expr {$strap + 0.5}] [expr {$pitch + 15.6}]
    foreach y [list -15.6 16.3 [expr {$pitch + 15.6}]] {
        stack 1 3 $strap $y
    }

    # vf and vr tracks of each row run on across the gap, where the rows are joined on m3
    foreach y {6.5 9.0} {
        foreach row [list [expr {-$y}] $y [expr {$pitch - $y}] [expr {$pitch + $y}]] {
            hline m2 $row $cell_width [expr {$cell_width + $gap}]
        }
    }
    set vr_x [expr {$cell_width + 3.5}]
    set vf_x [expr {$cell_width + 5.0}]
    rect m3 [expr {$vr_x - 0.15}] 6.5 [expr {$vr_x + 0.15}] [expr {$pitch - 6.5}]
    rect m3 [expr {$vf_x - 0.15}] 9.0 [expr {$vf_x + 0.15}] [expr {$pitch - 9.0}]
    foreach {x y} [list $vr_x 6.5 $vr_x [expr {$pitch - 6.5}] $vf_x 9.0 $vf_x [expr {$pitch - 9.0}]] {via 2 $x $y}

    # the banks' band lines and vss run on to one m2 bus under the ring and one over it. The
    # columns' lines carry the lower bus to the upper one, and the ring's vss rails reach the bus
    # on an m3 strap west of the ring.
    set bottom [expr {$below - $bank_height}]
    set top [expr {$above + $bank_height}]
    set column_lo $column_y
    set column_hi [expr {$column_y + 2 * $bank_height}]
    set xs {}
    set k 0
    foreach {name x} $lines {
        set low($name) [expr {$bottom - 1.2 - 0.8 * $k}]
        set high($name) [expr {$top + 1.2 + 0.8 * $k}]
        set width [expr {$name eq "vss" ? 1.0 : 0.3}]
        foreach {xb lo hi} [list [expr {$centre - 1.5 - $x}] $low($name) $bottom \
                [expr {$centre + 1.5 + $x}] $low($name) $bottom \
                [expr {$centre - 1.5 - $x}] $top $high($name) \
                [expr {$centre + 1.5 + $x}] $top $high($name) \
                [expr {$right + $reach + $x}] $low($name) $high($name) \
                [expr {-$reach - $x}] $low($name) $high($name)] {
            rect m3 [expr {$xb - $width / 2.0}] [expr {$lo - 0.3}] [expr {$xb + $width / 2.0}] [expr {$hi + 0.3}]
        }
        foreach {xb y} [list [expr {$centre - 1.5 - $x}] $low($name) \
                [expr {$centre + 1.5 + $x}] $low($name) \
                [expr {$centre - 1.5 - $x}] $high($name) \
                [expr {$centre + 1.5 + $x}] $high($name) \
                [expr {$right + $reach + $x}] $low($name) [expr {$right + $reach + $x}] $high($name) \
                [expr {-$reach - $x}] $low($name) [expr {-$reach - $x}] $high($name)] {
            via 2 $xb $y
        }
        foreach y [list $low($name) $high($name)] {
            rect m2 [expr {-$reach - $x - 0.5}] [expr {$y - 0.2}] [expr {$right + $reach + $x + 0.5}] [expr {$y + 0.2}]
        }
        incr k
    }
    set west_x [expr {-$reach + 1.5}]
    rect m3 [expr {$west_x - 0.5}] [expr {$low(vss) - 0.3}] [expr {$west_x + 0.5}] [expr {$pitch + 0.3}]
    via 2 $west_x $low(vss)
    foreach y [list 0 $pitch] {
        stack 1 3 $west_x $y
    }

    # ports
    foreach {name layer x y} [list \
            n0p m5 $centre $py n0n m5 $centre -$py \
            n2p m5 $centre [expr {$pitch + $py}] n2n m5 $centre [expr {$pitch - $py}] \
            n1p m4 [expr {$right + 0.1}] [expr {$pitch / 2.0}] n1n m4 [expr {$right + 1.6}] [expr {$pitch / 2.0}] \
            n3p m4 -0.1 [expr {$pitch / 2.0}] n3n m4 -3.1 [expr {$pitch / 2.0}] \
            st m5 $x0 [expr {$pitch / 2.0}] vf m3 $vf_x [expr {$pitch / 2.0}] vr m3 $vr_x [expr {$pitch / 2.0}] \
            vdd m1 $centre -15.6 vss m1 $centre 0] {
        pin $name $layer $x $y
    }
    foreach name {b0 b1 b2 b3 b4 b5} {pin $name m2 $centre $low($name)}
}

vco_draw

load vco
gds write vco.gds
quit -noprompt
