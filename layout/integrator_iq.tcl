# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/integrator_iq.tcl

# magic exits 0 after a script error, so every error is caught here and turned into a failed build
set script_dir [file dirname [file normalize [info script]]]
if {[catch {
    set out_dir [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/layout"}]
    file delete -force $out_dir/integrator_iq.gds

    # ota sizes: name type w l drawn-fingers drain gate source
    # w is the total width in um, as in cells/ota.sp
    # drawn fingers equal the schematic's ng: a mirror's fingers are as wide as its reference's,
    # since 10 um fingers against a 4 um reference carried 27 to 31 % more current a micron
    set ota_bias {
        m0  nmos 4   1    1 ibias ibias vss
        m1  nmos 4   1    1 pbias ibias vss
        m19 nmos 1   4    1 cbias cbias vss
        m3  nmos 80  1   20 tail  ibias vss
        m14 nmos 2   0.13 1 firstn kick vss
        m15 nmos 2   0.13 1 firstp kick vss
    }
    # one row each, so that no row is wider than the load row
    set ota_sinks {
        m12 nmos 160 1   32 sinkp ibias vss
        m13 nmos 160 1   32 sinkn ibias vss
    }
    set ota_cascode {
        m16 nmos 80  0.5  8 drivep cbias sinkp
        m17 nmos 80  0.5  8 driven cbias sinkn
    }
    set ota_pair {w 64 l 1.5 nf 8 dummy_w 8 dummy_nf 1}
    set ota_load {
        m2  pmos 6.5 3    1 pbias pbias vdd
        m18 pmos 6.5 3    1 cbias pbias vdd
        m6  pmos 36  3    6 firstn pbias vdd
        m7  pmos 36  3    6 firstp pbias vdd
        m8  pmos 24  1    4 firstn cmc vdd
        m9  pmos 24  1    4 firstp cmc vdd
    }
    set ota_second {
        m10 pmos 192 0.3 16 drivep firstn vdd
        m11 pmos 192 0.3 16 driven firstp vdd
    }
    set ota_nulling {w 1 l 4.2 segments 1}
    set ota_miller {w 34.6 l 34.6}

    # phase lead in series with each bank: 6.75 unit widths at the unit's length, so R/6.75;
    # the width is the parameter to tune
    set lead {w 13.5 l 38.4 segments 1}

    # cmfb sizes
    set cmfb_n {
        c1 nmos 16 1   4 ctail ibias vss
        c2 nmos 6  0.5 1 cmc sense ctail
        c3 nmos 6  0.5 1 dump vcm ctail
        c9 nmos 2  1   1 mirror mirror vss
        c7 nmos 8  1   2 kick mirror vss
    }
    set cmfb_p {
        c4 pmos 12  1 2 cmc cmc vdd
        c5 pmos 12  1 2 dump dump vdd
        c6 pmos 6   1 1 kick dump vdd
        c8 pmos 6   1 1 mirror cmc vdd
    }
    set cmfb_sense {w 0.5 l 88 segments 8}
    set cmfb_bypass {w 8.2 l 8.2}

    # bank switches, per bit: series pmos width (um) and drawn fingers
    set switch_w {3 6 12 24 48 96}
    set switch_nf {1 1 1 2 4 8}
    set inverter {pmos 1 nmos 0.5}
    set park {pmos 1 nmos 0.5}

    # reset switch
    set reset {
        r1 pmos 1   0.13 1 rstn rst vdd
        r4 pmos 8   0.13 1 sump rstn outn
        r6 pmos 8   0.13 1 sumn rstn outp
        r2 nmos 0.5 0.13 1 rstn rst vss
        r3 nmos 4   0.13 1 sump rst outn
        r5 nmos 4   0.13 1 sumn rst outp
    }

    # capacitor array
    set unit_w 4.805
    set pitch_x 6.81
    set pitch_y 8.12
    set columns 11
    set fixed_units 33
    set array_track_pitch 0.6
    set rows 44

    drc off
    snap internal
    cellname create integrator_iq
    load integrator_iq
    tech unlock *

    # geometry helpers, in um; mirror flips x for the q half
    set mirror 1

    proc snap {v} { return [expr {round($v * 200.0) / 200.0}] }

    proc mx {x} { return [snap [expr {$::mirror * $x}]] }

    proc rect {layer x0 y0 x1 y1} {
        set a [mx $x0]
        set b [mx $x1]
        if {$a > $b} { set t $a; set a $b; set b $t }
        box values $a [snap $y0] $b [snap $y1]
        paint $layer
    }

    proc via {type x y {size 0.2}} {
        set h [expr {$size / 2.0}]
        rect $type [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    }

    proc hwire {layer x0 x1 y w} {
        set h [expr {$w / 2.0}]
        rect $layer [expr {min($x0, $x1)}] [expr {$y - $h}] [expr {max($x0, $x1)}] [expr {$y + $h}]
    }

    proc vwire {layer x y0 y1 w} {
        set h [expr {$w / 2.0}]
        rect $layer [expr {$x - $h}] [expr {min($y0, $y1)}] [expr {$x + $h}] [expr {max($y0, $y1)}]
    }

    proc tag {name layer x y} {
        set a [mx $x]
        box values $a [snap $y] $a [snap $y]
        label $name c $layer
        port make
    }

    # square pad, big enough for the minimum metal area
    proc pad {layer x y} {
        rect $layer [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    }

    # m3 to m4 stack on a track end
    proc m34 {x y} {
        pad m3 $x $y
        pad m4 $x $y
        via v3 $x $y
    }

    # kit device cells, generated once for each parameter set
    set generated [dict create]

    proc device {kind args} {
        set key [list $kind {*}$args]
        if {![dict exists $::generated $key]} {
            dict set ::generated $key [magic::gencell_makecell sg13g2::$kind {*}$args doports 0]
        }
        return [dict get $::generated $key]
    }

    proc place {cell x y} {
        box values 0 0 0 0
        getcell $cell child 0 0 parent [mx $x]um [snap $y]um
    }

    # capacitor array
    # rows alternate i q q i, so both channels share one centroid, and each q row repeats the
    # assignment of its i neighbour. A channel's cells pair up through the array centre, and
    # both cells of a pair go to one bit of one bank.
    set unit [device cap_cmim w $unit_w l $unit_w]
    set row_channel {}
    set i_rows {}
    set q_rows {}
    for {set r 0} {$r < $rows} {incr r} {
        set ch [expr {($r % 4 == 0 || $r % 4 == 3) ? "i" : "q"}]
        lappend row_channel $ch
        lappend ${ch}_rows $r
    }

    # Each row carries one bank, so an off plate's track lies between grounded tracks among its
    # own bank's nets. Rows alternate between the banks in mirrored pairs. The centre pair holds
    # both banks, split about the centre column, with fixed units only and bit 0 in the middle.
    set centre_r [expr {($rows - 1) / 2.0}]
    set centre_c [expr {($columns - 1) / 2.0}]
    set middle_j [expr {[llength $i_rows] / 2 - 1}]
    set middle_c [expr {($columns - 1) / 2}]
    set pairs(p) {}
    set pairs(n) {}
    for {set j 0} {$j <= $middle_j} {incr j} {
        set r [lindex $i_rows $j]
        for {set c 0} {$c < $columns} {incr c} {
            if {$j < $middle_j} {
                set bank [expr {$j % 2 == 0 ? "p" : "n"}]
            } elseif {$c == $middle_c} {
                continue
            } else {
                set bank [expr {$c < $middle_c ? "p" : "n"}]
            }
            set d [expr {hypot(($r - $centre_r) * $pitch_y, ($c - $centre_c) * $pitch_x)}]
            lappend pairs($bank) [list $d $r $c [expr {$j == $middle_j}]]
        }
    }

    # bit 0 takes the centre pair, split between the banks. In each bank the other bits, the
    # fixed part and the dummies that trim it are dealt out in proportion, so each spreads from
    # the centre to the edge.
    set assignment [dict create]
    dict set assignment [lindex $i_rows $middle_j],$middle_c {p 0 n 0}
    foreach bank {p n} {
        set centre_pairs {}
        set outer_pairs {}
        foreach pair [lsort -real -index 0 $pairs($bank)] {
            if {[lindex $pair 3]} { lappend centre_pairs $pair } else { lappend outer_pairs $pair }
        }
        # An odd fixed part takes one unit of the centre pair nearest bit 0 from bank p and gives
        # it to bank n, as bit 0 does. Bank n's own nearest pair then holds two dummies.
        set centre_units [expr {2 * [llength $centre_pairs] - $fixed_units % 2}]
        foreach pair $centre_pairs {
            set category f
            set mirror_bank $bank
            if {$fixed_units % 2 && $pair eq [lindex $centre_pairs 0]} {
                if {$bank eq "p"} { set mirror_bank n } else { set category d }
            }
            dict set assignment [lindex $pair 1],[lindex $pair 2] [list $bank $category $mirror_bank $category]
        }
        set fixed_left [expr {($fixed_units - $centre_units) / 2}]
        set dummies [expr {[llength $outer_pairs] - 31 - $fixed_left}]
        if {$fixed_left < 0 || $dummies < 0} { error "$fixed_units fixed units do not fit bank $bank" }
        # A tie goes to the bits, then the dummies, then the fixed part. With the fixed part ahead
        # of the dummies, the step from code 31 to 32 fell to 0.51 units at fast_hot.
        set quota [list 1 1 2 2 3 4 4 8 5 16 d $dummies f $fixed_left]
        set categories [dict keys $quota]
        set given [lrepeat [llength $categories] 0]
        set total [llength $outer_pairs]
        set step 0
        foreach pair $outer_pairs {
            incr step
            set best -1
            set best_lag -1e9
            for {set k 0} {$k < [llength $categories]} {incr k} {
                set count [dict get $quota [lindex $categories $k]]
                set lag [expr {$count * $step / double($total) - [lindex $given $k]}]
                if {[lindex $given $k] < $count && $lag > $best_lag + 1e-9} {
                    set best $k
                    set best_lag $lag
                }
            }
            lset given $best [expr {[lindex $given $best] + 1}]
            set category [lindex $categories $best]
            dict set assignment [lindex $pair 1],[lindex $pair 2] [list $bank $category $bank $category]
        }
    }

    # net of each active cell: {top bottom}, names local to a half
    proc cell_nets {bank category} {
        set sum [expr {$bank eq "p" ? "banksump" : "banksumn"}]
        set out [expr {$bank eq "p" ? "outn" : "outp"}]
        if {$category eq "f"} { return [list $sum $out] }
        return [list ${bank}plate$category $out]
    }

    # dummies inside the array have both plates on the grid, as those of the ring
    set cell_net [dict create]
    dict for {key value} $assignment {
        lassign [split $key ,] r c
        set j [lsearch $i_rows $r]
        set jm [expr {[llength $i_rows] - 1 - $j}]
        set cm [expr {$columns - 1 - $c}]
        lassign $value bank_a category_a bank_b category_b
        foreach {rows_list ch} [list $i_rows i $q_rows q] {
            foreach row [list [lindex $rows_list $j] [lindex $rows_list $jm]] column [list $c $cm] \
                    bank [list $bank_a $bank_b] category [list $category_a $category_b] {
                if {$category eq "d"} {
                    dict set cell_net $row,$column [list $ch dummy dummy]
                } else {
                    dict set cell_net $row,$column [list $ch {*}[cell_nets $bank $category]]
                }
            }
        }
    }

    proc unit_x {c} { return [expr {($c - ($::columns - 1) / 2.0) * $::pitch_x}] }
    proc unit_y {r} { return [expr {($r - ($::rows - 1) / 2.0) * $::pitch_y}] }

    set array_left [expr {[unit_x -1] - 3.565}]
    set array_right [expr {-$array_left}]
    set array_bottom [expr {[unit_y -2] + 4.22}]
    set array_top [expr {[unit_y $rows] + 4.86}]

    # units, risers and grounded grid
    for {set r -1} {$r <= $rows} {incr r} {
        for {set c -1} {$c <= $columns} {incr c} {
            set x [unit_x $c]
            set y [unit_y $r]
            place $unit $x $y
            rect m6 [expr {$x - 0.82}] [expr {$y + 2.0}] [expr {$x + 0.82}] [expr {$y + 4.27}]
            rect v5 [expr {$x - 0.31}] [expr {$y + 3.33}] [expr {$x + 0.31}] [expr {$y + 3.95}]
            set dummy [expr {$r < 0 || $r >= $rows || $c < 0 || $c >= $columns}]
            if {!$dummy} { set dummy [expr {[lindex [dict get $cell_net $r,$c] 1] eq "dummy"}] }
            if {$dummy} {
                # dummies tie both plates to the grid
                rect m5 [expr {$x - 0.31}] [expr {$y + 3.33}] [expr {$x + 1.10}] [expr {$y + 4.40}]
                rect m5 [expr {$x + 1.90}] [expr {$y + 2.90}] [expr {$x + 2.90}] [expr {$y + 4.40}]
            } else {
                rect m5 [expr {$x - 0.31}] [expr {$y + 3.33}] [expr {$x + 1.10}] [expr {$y + 3.95}]
                rect m5 [expr {$x + 1.90}] [expr {$y + 2.90}] [expr {$x + 2.90}] [expr {$y + 3.95}]
                via v4 [expr {$x + 0.82}] [expr {$y + 3.64}]
                via v4 [expr {$x + 2.40}] [expr {$y + 3.64}]
            }
        }
    }
    for {set r -2} {$r <= $rows} {incr r} {
        set y [unit_y $r]
        rect m5 $array_left [expr {$y + 4.22}] $array_right [expr {$y + 4.86}]
    }
    # columns of the grid at the array's two outer edges only: a column beside every unit sat
    # 0.2 um from the bottom plates and put most of a pf on each output. The rows of the grid,
    # which part the i and q rows, stay.
    foreach c [list -2 $columns] {
        set x [unit_x $c]
        rect m5 [expr {$x + 3.245}] $array_bottom [expr {$x + 3.565}] $array_top
    }

    # spine: one m4 trunk for each array net, left of the array for i, mirrored for q
    # Each bank's output and summing node come first, side by side, since their coupling is
    # fixed feedback capacitance. A grounded trunk parts every other two neighbours, so a plate
    # track crosses its bank's output and summing node alike and faces no other plate.
    set spine_signals {banksump outn outp banksumn pplate0 pplate1 pplate2 pplate3 pplate4 pplate5
        nplate5 nplate4 nplate3 nplate2 nplate1 nplate0}
    set spine_nets {}
    set shields {}
    foreach net $spine_signals {
        if {$net ni {outn banksumn}} {
            set shield [expr {$net eq "outp" ? "vss" : "shield[llength $shields]"}]
            lappend shields $shield
            lappend spine_nets $shield
        }
        lappend spine_nets $net
    }
    lappend shields shield[llength $shields]
    lappend spine_nets [lindex $shields end]
    set spine_x [dict create]
    set k 0
    foreach net $spine_nets {
        dict set spine_x $net [expr {$array_left - 1.8 - 0.7 * $k}]
        incr k
    }
    set spine_left [expr {[dict get $spine_x [lindex $shields end]] - 0.15}]
    set spans(i) [dict create]
    set spans(q) [dict create]

    proc span {half net y} {
        upvar #0 spans($half) s
        if {[dict exists $s $net]} {
            lassign [dict get $s $net] lo hi
            dict set s $net [list [expr {min($lo, $y)}] [expr {max($hi, $y)}]]
        } else {
            dict set s $net [list $y $y]
        }
    }

    # row tracks under the units, out to the spine of their channel
    for {set r 0} {$r < $rows} {incr r} {
        set y [unit_y $r]
        set ch [lindex $row_channel $r]
        set side [expr {$ch eq "i" ? 1 : -1}]
        set stubs [dict create]
        for {set c 0} {$c < $columns} {incr c} {
            lassign [dict get $cell_net $r,$c] cch top bottom
            if {$top eq "dummy"} continue
            set x [unit_x $c]
            dict lappend stubs $bottom [expr {$x + 2.40}]
            dict lappend stubs $top [expr {$x + 0.82}]
        }
        # Outputs first, each beside its summing node, whose coupling is fixed feedback
        # capacitance. A grounded track then parts every two nets.
        set order {}
        foreach net {outn banksump outp banksumn} partner {banksump outn banksumn outp} {
            if {![dict exists $stubs $net]} continue
            if {[llength $order] && [lindex $order end] ne $partner} { lappend order shield }
            lappend order $net
        }
        foreach k {0 1 2 3 4 5} {
            foreach net [list pplate$k nplate$k] {
                if {[dict exists $stubs $net]} { lappend order shield $net }
            }
        }
        if {[llength $order] > 12} { error "row $r needs [llength $order] tracks" }
        set t 0
        set lowest_shield {}
        foreach net $order {
            set ty [expr {$y + 2.90 - $array_track_pitch * $t}]
            incr t
            if {$net eq "shield"} {
                # grounded on every spine shield it crosses and on the grid over the dummy column
                set near [expr {$side * $spine_left}]
                set far [expr {$side * [unit_x $columns]}]
                hwire m3 $near $far $ty 0.2
                foreach shield $shields {
                    via v3 [expr {$side * [dict get $spine_x $shield]}] $ty
                    span $ch $shield $ty
                }
                via v3 [expr {$side * ([unit_x -1] + 1.5)}] $ty
                set lowest_shield $ty
                continue
            }
            set trunk [expr {$side * [dict get $spine_x $net]}]
            set far $trunk
            foreach xs [dict get $stubs $net] {
                vwire m4 $xs [expr {$y + 3.84}] [expr {$ty - 0.15}] 0.28
                via v3 $xs $ty
                if {abs($xs - $trunk) > abs($far - $trunk)} { set far $xs }
            }
            hwire m3 [expr {$trunk - $side * 0.15}] [expr {$far + $side * 0.15}] $ty 0.2
            via v3 $trunk $ty
            span $ch $net $ty
        }
        if {$lowest_shield ne ""} {
            set xs [expr {$side * ([unit_x -1] + 1.5)}]
            vwire m4 $xs [expr {$lowest_shield - 0.15}] [expr {$y + 4.70}] 0.28
            via v4 $xs [expr {$y + 4.54}]
        }
    }

    # grid to the vss trunk, through the dummy row below the array
    foreach side {1 -1} ch {i q} {
        set y [unit_y -1]
        set x [expr {$side * ($array_left + 0.16)}]
        set trunk [expr {$side * [dict get $spine_x vss]}]
        via v4 $x $y
        m34 $x $y
        hwire m3 [expr {$trunk - $side * 0.15}] [expr {$x + $side * 0.15}] $y 0.3
        via v3 $trunk $y
        span $ch vss $y
    }

    # circuit rows
    # a row is a kind (n, p or passive) and a list of items; every terminal drops an m4 stub
    # into the row's channel below it, one m3 track a net
    proc mos_item {name type w l nf d g s} { return [list mos $name $type $w $l $nf $d $g $s] }

    proc item_width {item} {
        switch [lindex $item 0] {
            mos {
                lassign $item kind name type w l nf
                set diff [expr {$nf * ($l + 0.38) + 0.3}]
                return [list [expr {$diff / 2.0 + 0.45}] [expr {$diff / 2.0 + 1.85}]]
            }
            res {
                lassign $item kind name w l segments
                set last [expr {max($w / 2.0 + 0.5, 1.1)}]
                return [list [expr {$w / 2.0 + 0.5}] [expr {($segments - 1) * ($w + 1.2) + $last}]]
            }
            mim {
                lassign $item kind name w l
                return [list [expr {$w / 2.0 + 0.7}] [expr {$w / 2.0 + 1.95}]]
            }
        }
    }

    # draws one item with its origin at x; returns its stubs as {net x top}
    proc draw_item {item x yb} {
        set stubs {}
        switch [lindex $item 0] {
            mos {
                lassign $item kind name type w l nf d g s
                set p [expr {$l + 0.38}]
                set wf [snap [expr {double($w) / $nf}]]
                place [device sg13_lv_$type w $wf l $l nf $nf conn_gates 1 botc 0 viagate 0] $x [expr {$yb + $wf / 2.0 + 0.095}]
                set edge [expr {$x + ($nf * $p + 0.3) / 2.0}]
                set xg [expr {$edge + 0.45}]
                set xa [expr {$edge + 1.0}]
                set xb [expr {$edge + 1.55}]
                set gc [expr {$yb + $wf + 0.22}]
                for {set i 0} {$i <= $nf} {incr i} {
                    set xc [expr {$x + ($i - $nf / 2.0) * $p}]
                    if {$i % 2 == 0} {
                        vwire m2 $xc [expr {$yb + 0.2}] [expr {$yb - 0.6}] 0.2
                        via v2 $xc [expr {$yb - 0.45}]
                    } else {
                        vwire m2 $xc [expr {$yb + 0.2}] [expr {$yb - 1.15}] 0.2
                        via v2 $xc [expr {$yb - 1.0}]
                    }
                }
                set x0 [expr {$x - $nf / 2.0 * $p}]
                hwire m3 [expr {$x0 - 0.15}] [expr {$xa + 0.15}] [expr {$yb - 0.45}] 0.3
                hwire m3 [expr {$x0 + $p - 0.15}] [expr {$xb + 0.15}] [expr {$yb - 1.0}] 0.3
                via v3 $xa [expr {$yb - 0.45}]
                via v3 $xb [expr {$yb - 1.0}]
                # the kit's gate via sits too close to the source and drain metal, so the
                # gate bar is taken out on metal1 and stacked up beside the device
                set g0 [expr {$x0 + 0.5 * $p}]
                hwire m1 $g0 [expr {$xg + 0.2}] $gc 0.21
                pad m1 $xg $gc
                via v1 $xg $gc
                pad m2 $xg $gc
                via v2 $xg $gc
                m34 $xg $gc
                lappend stubs [list $g $xg [expr {$gc + 0.15}]]
                lappend stubs [list $d $xa [expr {$yb - 0.3}]]
                lappend stubs [list $s $xb [expr {$yb - 0.85}]]
            }
            res {
                lassign $item kind name w l segments a b
                set cell [device rppd w $w l $l bar 0 guard 0]
                set sp [expr {$w + 1.2}]
                set ybot [expr {$yb + 0.5}]
                set ytop [expr {$ybot + $l + 0.56}]
                for {set j 0} {$j < $segments} {incr j} {
                    set xs [expr {$x + $j * $sp}]
                    place $cell $xs [expr {$ybot + $l / 2.0 + 0.28}]
                    if {$j < $segments - 1} {
                        set yj [expr {$j % 2 == 0 ? $ytop : $ybot}]
                        hwire m2 [expr {$xs - 0.15}] [expr {$xs + $sp + 0.15}] $yj 0.3
                    }
                }
                set xl [expr {$x + ($segments - 1) * $sp}]
                pad m2 $x $ybot
                via v2 $x $ybot
                m34 $x $ybot
                lappend stubs [list $a $x [expr {$ybot + 0.15}]]
                if {$segments % 2 == 0} {
                    pad m2 $xl $ybot
                    via v2 $xl $ybot
                    m34 $xl $ybot
                    lappend stubs [list $b $xl [expr {$ybot + 0.15}]]
                } else {
                    pad m2 $xl $ytop
                    via v2 $xl $ytop
                    hwire m3 [expr {$xl - 0.15}] [expr {$xl + 0.85}] $ytop 0.3
                    m34 [expr {$xl + 0.7}] $ytop
                    lappend stubs [list $b [expr {$xl + 0.7}] [expr {$ytop + 0.15}]]
                }
            }
            mim {
                lassign $item kind name w l top bottom
                set cy [expr {$yb + 1.6 + $l / 2.0}]
                place [device cap_cmim w $w l $l] $x $cy
                set hw [expr {$w / 2.0}]
                # bottom plate tab, with via4 0.81 um or more from the mim
                rect m5 [expr {$x + $hw - 1.1}] $yb [expr {$x + $hw - 0.1}] [expr {$yb + 1.2}]
                via v4 [expr {$x + $hw - 0.6}] [expr {$yb + 0.35}]
                pad m4 [expr {$x + $hw - 0.6}] [expr {$yb + 0.35}]
                lappend stubs [list $bottom [expr {$x + $hw - 0.6}] [expr {$yb + 0.5}]]
                # top plate out to a landing beside the bottom plate
                rect m6 [expr {$x + $hw - 1.0}] [expr {$cy - 0.82}] [expr {$x + $hw + 1.89}] [expr {$cy + 0.82}]
                rect v5 [expr {$x + $hw + 0.95}] [expr {$cy - 0.31}] [expr {$x + $hw + 1.57}] [expr {$cy + 0.31}]
                rect m5 [expr {$x + $hw + 0.95}] [expr {$cy - 1.0}] [expr {$x + $hw + 1.57}] [expr {$cy + 0.31}]
                via v4 [expr {$x + $hw + 1.26}] [expr {$cy - 0.75}]
                lappend stubs [list $top [expr {$x + $hw + 1.26}] [expr {$cy - 0.6}]]
            }
        }
        return $stubs
    }

    proc item_height {item} {
        switch [lindex $item 0] {
            mos { lassign $item kind name type w l nf; return [expr {double($w) / $nf}] }
            res { lassign $item kind name w l; return [expr {$l + 0.56 + 0.5}] }
            mim { lassign $item kind name w l; return [expr {$l + 2.2}] }
        }
    }

    proc item_nets {item} {
        switch [lindex $item 0] {
            mos { return [lrange $item 6 8] }
            res { return [lrange $item 5 6] }
            mim { return [lrange $item 4 5] }
        }
    }

    # the i half; the q half is the same drawing mirrored about the array's centre line
    proc build_rows {} {
        set rows_list {}

        set items {}
        lappend items [list mim xc1 {*}[dict values $::cmfb_bypass] outp sense]
        lappend items [list mim xc2 {*}[dict values $::cmfb_bypass] outn sense]
        lappend rows_list [list passive $items]

        set items {}
        lassign [dict values $::cmfb_sense] w l segments
        lappend items [list res xr1 $w [expr {$l / $segments}] $segments outp sense]
        lappend items [list res xr2 $w [expr {$l / $segments}] $segments outn sense]
        lappend rows_list [list passive $items]

        set items {}
        foreach {name type w l nf d g s} $::cmfb_p { lappend items [mos_item $name $type $w $l $nf $d $g $s] }
        lappend rows_list [list p $items]

        set items {}
        foreach {name type w l nf d g s} $::cmfb_n { lappend items [mos_item $name $type $w $l $nf $d $g $s] }
        lappend rows_list [list n $items]

        set items {}
        foreach {name type w l nf d g s} $::ota_load { lappend items [mos_item $name $type $w $l $nf $d $g $s] }
        lappend rows_list [list p $items]

        set items {}
        foreach {name type w l nf d g s} $::ota_second { lappend items [mos_item $name $type $w $l $nf $d $g $s] }
        lappend rows_list [list p $items]

        # lead resistors beside the input pair, so the long wiring is on the bank side
        set items {}
        lassign [dict values $::lead] w l segments
        lappend items [list res xrleadp $w [expr {$l / $segments}] $segments sump banksump]
        lappend items [list res xrleadn $w [expr {$l / $segments}] $segments sumn banksumn]
        lappend rows_list [list passive $items]

        # input pair, split in two halves a side and laid out a b b a between dummies
        lassign [dict values $::ota_pair] w l nf dummy_w dummy_nf
        set half_w [expr {$w / 2.0}]
        set half_nf [expr {$nf / 2}]
        set items {}
        lappend items [mos_item pd1 nmos $dummy_w $l $dummy_nf vss vss vss]
        lappend items [mos_item m4a nmos $half_w $l $half_nf firstn sump tail]
        lappend items [mos_item m5a nmos $half_w $l $half_nf firstp sumn tail]
        lappend items [mos_item m5b nmos $half_w $l $half_nf firstp sumn tail]
        lappend items [mos_item m4b nmos $half_w $l $half_nf firstn sump tail]
        lappend items [mos_item pd2 nmos $dummy_w $l $dummy_nf vss vss vss]
        lappend rows_list [list n $items]

        # reset switch under the pair, so the summing nodes stay short
        set p_items {}
        set n_items {}
        foreach {name type w l nf d g s} $::reset {
            if {$type eq "pmos"} {
                lappend p_items [mos_item $name $type $w $l $nf $d $g $s]
            } else {
                lappend n_items [mos_item $name $type $w $l $nf $d $g $s]
            }
        }
        lappend rows_list [list p $p_items] [list n $n_items]

        set items {}
        foreach {name type w l nf d g s} $::ota_bias { lappend items [mos_item $name $type $w $l $nf $d $g $s] }
        lappend rows_list [list n $items]

        foreach {name type w l nf d g s} $::ota_sinks {
            lappend rows_list [list n [list [mos_item $name $type $w $l $nf $d $g $s]]]
        }

        set items {}
        foreach {name type w l nf d g s} $::ota_cascode { lappend items [mos_item $name $type $w $l $nf $d $g $s] }
        lappend rows_list [list n $items]

        set items {}
        lassign [dict values $::ota_nulling] w l segments
        lappend items [list res xrzp $w [expr {$l / $segments}] $segments firstn zp]
        lappend items [list res xrzn $w [expr {$l / $segments}] $segments firstp zn]
        lappend rows_list [list passive $items]

        set items {}
        lappend items [list mim xccp {*}[dict values $::ota_miller] zp drivep]
        lappend items [list mim xccn {*}[dict values $::ota_miller] zn driven]
        lappend rows_list [list passive $items]

        foreach bank {p n} {
            set sum [expr {$bank eq "p" ? "banksump" : "banksumn"}]
            set out [expr {$bank eq "p" ? "outn" : "outp"}]
            set p_items {}
            set n_items {}
            for {set k 5} {$k >= 0} {incr k -1} {
                set plate ${bank}plate$k
                set inverted ${bank}code$k
                lappend p_items [mos_item ms$k pmos [lindex $::switch_w $k] 0.13 [lindex $::switch_nf $k] $sum $inverted $plate]
                lappend p_items [mos_item mtp$k pmos [dict get $::park pmos] 0.13 1 $plate b$k $out]
                lappend p_items [mos_item mip$k pmos [dict get $::inverter pmos] 0.13 1 $inverted b$k vdd]
                lappend n_items [mos_item mtn$k nmos [dict get $::park nmos] 0.13 1 $plate $inverted $out]
                lappend n_items [mos_item min$k nmos [dict get $::inverter nmos] 0.13 1 $inverted b$k vss]
            }
            lappend rows_list [list p $p_items] [list n $n_items]
        }
        return $rows_list
    }

    set global_nets {vss vdd vcm rst b0 b1 b2 b3 b4 b5}
    set track_pitch 0.6
    set port_nets {ibias drivep driven sump sumn}
    set edge [expr {$spine_left - 0.8}]
    set circuit_rows [build_rows]

    # which nets need a lane trunk: those of two rows or more, and ports and globals
    set net_rows [dict create]
    foreach row $circuit_rows {
        set seen {}
        foreach item [lindex $row 1] {
            foreach net [item_nets $item] {
                if {$net ni $seen} { lappend seen $net; dict incr net_rows $net }
            }
        }
    }
    set lane_nets {}
    dict for {net count} $net_rows {
        if {$net in $spine_nets && $net ne "vss"} continue
        if {$count > 1 || $net in $global_nets || $net in $port_nets} { lappend lane_nets $net }
    }
    foreach net {vss vdd} { if {$net ni $lane_nets} { lappend lane_nets $net } }

    # one order for lane trunks and channel tracks: each first-stage node stays away from the
    # other side's output, because a capacitor between them bypasses the nulling resistor
    # with the wrong sign and the loop peaks near 100 mhz; each summing node lies beside the
    # first-stage node of its own gate, where coupling only adds to the pair's gate-drain
    # capacitance, and away from the other one, where it would feed back in phase.
    set net_order {firstn sump banksump zp vdd drivep sinkp ibias pbias cbias tail ctail cmc kick
        mirror dump sense vcm sinkn driven vss zn banksumn sumn firstp}
    proc by_order {nets} {
        set ranked {}
        set rest {}
        foreach net $nets {
            set k [lsearch $::net_order $net]
            if {$k < 0} { lappend rest $net } else { lappend ranked [list $k $net] }
        }
        return [concat [lmap pair [lsort -integer -index 0 $ranked] {lindex $pair 1}] $rest]
    }
    set lane_nets [by_order $lane_nets]

    # row placement, right-aligned to the spine, stacked down from the array top
    set widest 0
    set layout_rows {}
    foreach row $circuit_rows {
        lassign $row kind items
        set width 0
        foreach item $items {
            lassign [item_width $item] left right
            set width [expr {$width + $left + $right + 1.0}]
        }
        set widest [expr {max($widest, $width)}]
    }
    set lane_right [expr {$edge - 1.6 - $widest - 1.0}]
    set lane_x [dict create]
    set k 0
    foreach net $lane_nets {
        dict set lane_x $net [expr {$lane_right - 0.55 * $k}]
        incr k
    }
    set lane_left [expr {$lane_right - 0.55 * ($k - 1) - 0.14}]

    proc circuit_half {half} {
        global circuit_rows edge lane_x spine_x spine_nets global_nets
        set ::mirror [expr {$half eq "i" ? 1 : -1}]
        set y [expr {$::array_top - 1.0}]
        foreach row $circuit_rows {
            lassign $row kind items
            set nets {}
            foreach item $items {
                foreach net [item_nets $item] { if {$net ni $nets} { lappend nets $net } }
            }
            set nets [by_order $nets]
            set hmax 0
            foreach item $items { set hmax [expr {max($hmax, [item_height $item])}] }

            # vertical frame: rail on top for transistor rows, then items, then channel
            if {$kind eq "passive"} {
                set top $y
                set yb [expr {$top - $hmax - 0.6}]
                set first_track [expr {$yb - 0.7}]
            } else {
                set top $y
                set rail [expr {$top - 0.4 - 0.62}]
                set yb [expr {$rail - 0.9 - $hmax}]
                set first_track [expr {$yb - 1.75}]
            }

            # items from the spine side inwards
            set x [expr {$edge - 1.6}]
            set stubs {}
            set row_left $x
            foreach item [lreverse $items] {
                lassign [item_width $item] left right
                set ox [expr {$x - $right}]
                lappend stubs {*}[draw_item $item $ox $yb]
                set x [expr {$ox - $left - 1.0}]
                set row_left [expr {$ox - $left}]
            }

            # taps and wells
            if {$kind ne "passive"} {
                set tap_l [expr {$row_left - 0.3}]
                set tap_r [expr {$edge - 1.9}]
                if {$kind eq "p"} {
                    rect nwell [expr {$tap_l - 0.4}] [expr {$yb - 0.45}] [expr {$tap_r + 0.4}] [expr {$rail + 0.62 + 0.4}]
                    rect nsd $tap_l $rail $tap_r [expr {$rail + 0.62}]
                    rect nsc [expr {$tap_l + 0.2}] [expr {$rail + 0.2}] [expr {$tap_r - 0.2}] [expr {$rail + 0.42}]
                    set supply vdd
                } else {
                    rect psd $tap_l $rail $tap_r [expr {$rail + 0.62}]
                    rect psc [expr {$tap_l + 0.2}] [expr {$rail + 0.2}] [expr {$tap_r - 0.2}] [expr {$rail + 0.42}]
                    set supply vss
                }
                set ry [expr {$rail + 0.31}]
                set xt [dict get $lane_x $supply]
                rect m1 [expr {$xt - 0.15}] [expr {$rail + 0.15}] [expr {$tap_r - 0.15}] [expr {$rail + 0.47}]
                via v1 $xt $ry
                pad m2 $xt $ry
                via v2 $xt $ry
                m34 $xt $ry
                span $half lane:$supply $ry
            }

            # channel
            set t 0
            foreach net $nets {
                set ty [expr {$first_track - $::track_pitch * $t}]
                set lo 1e9
                set hi -1e9
                foreach stub $stubs {
                    lassign $stub sn sx sy
                    if {$sn ne $net} continue
                    vwire m4 $sx $sy [expr {$ty - 0.15}] 0.28
                    via v3 $sx $ty
                    set lo [expr {min($lo, $sx)}]
                    set hi [expr {max($hi, $sx)}]
                }
                if {[dict exists $lane_x $net]} {
                    set xt [dict get $lane_x $net]
                    via v3 $xt $ty
                    set lo [expr {min($lo, $xt)}]
                    span $half lane:$net $ty
                }
                if {$net in $spine_nets && $net ne "vss"} {
                    # feeder pads alternate in x, so neighbouring tracks keep their spacing
                    set xe [expr {$edge - 0.65 * ($t % 2)}]
                    m34 $xe $ty
                    pad m5 $xe $ty
                    via v4 $xe $ty
                    set xt [dict get $spine_x $net]
                    hwire m5 $xe [expr {$xt + 0.15}] $ty 0.26
                    via v4 $xt $ty
                    set hi [expr {max($hi, $xe)}]
                    span $half $net $ty
                }
                hwire m3 [expr {$lo - 0.15}] [expr {$hi + 0.15}] $ty 0.24
                incr t
            }
            set y [expr {$first_track - $::track_pitch * ($t - 1) - 0.12 - 0.8}]
        }
        set ::circuit_bottom($half) $y
    }

    circuit_half i
    circuit_half q

    # bottom channel joins the halves' global nets
    set bottom [expr {min($array_bottom, min($circuit_bottom(i), $circuit_bottom(q))) - 1.0}]
    set mirror 1
    set k 0
    foreach net $global_nets {
        set ty [expr {$bottom - 0.5 * $k}]
        set xt [dict get $lane_x $net]
        hwire m3 [expr {$xt - 0.15}] [expr {-$xt + 0.15}] $ty 0.24
        foreach half {i q} side {1 -1} {
            via v3 [expr {$side * $xt}] $ty
            span $half lane:$net $ty
            if {$net eq "vss"} {
                foreach shield $shields {
                    via v3 [expr {$side * [dict get $spine_x $shield]}] $ty
                    span $half $shield $ty
                }
            }
        }
        set global_y($net) $ty
        incr k
    }

    # trunks
    foreach half {i q} side {1 -1} {
        set mirror $side
        dict for {key extent} $spans($half) {
            lassign $extent lo hi
            if {[string match lane:* $key]} {
                set xt [dict get $lane_x [string range $key 5 end]]
                vwire m4 $xt [expr {$lo - 0.15}] [expr {$hi + 0.15}] 0.28
            } else {
                set xt [dict get $spine_x $key]
                vwire m4 $xt [expr {$lo - 0.15}] [expr {$hi + 0.15}] 0.3
            }
        }
    }

    # ports
    foreach half {i q} side {1 -1} {
        set mirror $side
        foreach net {outp outn} {
            lassign [dict get $spans($half) $net] lo hi
            tag ${net}_$half metal4 [dict get $spine_x $net] $hi
        }
        foreach net {drivep driven sump sumn} {
            lassign [dict get $spans($half) lane:$net] lo hi
            tag ${net}_$half metal4 [dict get $lane_x $net] $hi
        }
        lassign [dict get $spans($half) lane:ibias] lo hi
        tag ibias_$half metal4 [dict get $lane_x ibias] $hi
    }
    set mirror 1
    foreach net $global_nets {
        tag $net metal3 0 $global_y($net)
    }

    select top cell
    file mkdir $out_dir
    gds write $out_dir/integrator_iq.gds
    puts "integrator_iq written to $out_dir/integrator_iq.gds"

    # magic leaves extblock off its rppd
    if {![info exists env(PYTHON_EXE)]} { error "PYTHON_EXE must name a python with the klayout module" }
    puts [exec $env(PYTHON_EXE) $script_dir/extblock.py $out_dir/integrator_iq.gds]
} message]} {
    puts stderr $::errorInfo
    exit 1
}
exit 0
