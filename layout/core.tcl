# Drawn core of atrium-pipe

set out $::env(LAYOUT_OUT)

# paint and label in microns
proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# place a generated device with its origin at (x, y)
proc device {gencell name x y bbox args} {
    lassign $bbox left bottom
    box values [expr {$x + $left}]um [expr {$y + $bottom}]um [expr {$x + $left}]um [expr {$y + $bottom}]um
    magic::gencell $gencell $name {*}$args
}

# square about (x, y)
proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# stack vias from metal1 to metal4
# Magic's via layers include their enclosure, so each is drawn at its rule's full width.
proc stack14 {x y} {
    foreach layer {metal1 metal2 metal3 metal4} { square $layer $x $y 0.3 }
    square via1 $x $y 0.15
    square via2 $x $y 0.15
    square via3 $x $y 0.17
}

proc via12 {x y} {
    square metal1 $x $y 0.2
    square metal2 $x $y 0.2
    square via1 $x $y 0.15
}

# First pipeline stage
# Columns hold a dummy, I+, Q+, Q-, I- and a dummy, so the I and Q centroids coincide. Each column's
# charge dummy sits right of its switch, and the LO inverters sit in the gaps after I+ and Q-.
proc pipe_first {} {
    cellname create pipe_first
    load pipe_first
    set w 2
    set half [expr {$w / 2.0}]
    set nfet_box [list -0.79 [expr {-($half + 0.63)}]]
    set dummy_w 1.15
    set dummy_half [expr {$dummy_w / 2.0}]
    set dummy_box [list -0.79 [expr {-($dummy_half + 0.63)}]]
    set mim_box {-4.68 -3.95}
    set columns {dummy ip qp qn in dummy}
    set pitch 10.6
    set y_mim 1.9
    set y_via 7.6
    set y_fet 10.5
    set y_lo_i 13.2
    set y_lo_q 14.2
    set y_vss 15.3
    set y_lo_i_b 16.3
    set y_shield 17.3
    set y_lo_q_b 18.3
    set y_vdd 19.4
    set n_half 0.42
    set p_half 0.84
    set right [expr {$pitch * [llength $columns]}]

    for {set i 0} {$i < [llength $columns]} {incr i} {
        set path [lindex $columns $i]
        set x [expr {5.3 + $pitch * $i}]
        set xd [expr {$x + 2.4}]
        device sky130::sky130_fd_pr__cap_mim_m3_1 c_$i $x $y_mim $mim_box w 7.5 l 7.5
        device sky130::sky130_fd_pr__nfet_01v8 m_$i $x $y_fet $nfet_box w $w l 0.15 nf 1 guard 1 topc 1 botc 0 full_metal 1
        device sky130::sky130_fd_pr__nfet_01v8 d_$i $xd $y_fet $dummy_box w $dummy_w l 0.15 nf 1 guard 1 topc 1 botc 0 full_metal 1

        # top plate up to the switch's drain
        rect metal4 [expr {$x + 0.15}] [expr {$y_mim + 3.4}] [expr {$x + 0.85}] [expr {$y_via + 0.3}]
        stack14 [expr {$x + 0.5}] $y_via
        rect metal1 [expr {$x + 0.105}] $y_via [expr {$x + 0.335}] [expr {$y_fet - $half}]
        rect metal1 [expr {$x + 0.105}] [expr {$y_via - 0.3}] [expr {$xd + 0.115}] [expr {$y_via + 0.3}]

        # tie the guard rings to vss and the shield
        rect viali [expr {$x - 0.875}] [expr {$y_fet - 0.085}] [expr {$x - 0.705}] [expr {$y_fet + 0.085}]
        rect metal1 [expr {$x - 0.905}] [expr {$y_fet - 0.15}] [expr {$x - 0.675}] [expr {$y_shield + 0.2}]
        via12 [expr {$x - 0.79}] $y_vss
        via12 [expr {$x - 0.79}] $y_shield
        rect locali [expr {$x + 0.705}] [expr {$y_fet - 0.085}] [expr {$xd - 0.705}] [expr {$y_fet + 0.085}]

        # join the charge dummy's source and drain to the switch's drain
        rect metal1 [expr {$xd - 0.335}] [expr {$y_fet - $dummy_half - 0.45}] [expr {$xd + 0.335}] [expr {$y_fet - $dummy_half - 0.1}]
        rect metal1 [expr {$xd - 0.115}] $y_via [expr {$xd + 0.115}] [expr {$y_fet - $dummy_half - 0.1}]

        if {$path eq "dummy"} {
            # short every terminal of the dummies to vss
            rect metal1 [expr {$x - 0.905}] [expr {$y_fet - $half - 0.25}] [expr {$x + 0.37}] [expr {$y_fet - $half}]
            rect metal1 [expr {$x - 0.905}] [expr {$y_fet - $half - 0.25}] [expr {$x - 0.675}] [expr {$y_fet - 0.15}]
            rect metal1 [expr {$x - 0.40}] [expr {$y_fet - $half - 0.25}] [expr {$x - 0.10}] [expr {$y_fet - $half + 0.2}]
            rect metal1 [expr {$x - 0.905}] [expr {$y_fet + $half}] [expr {$x + 0.145}] [expr {$y_fet + $half + 0.23}]
            rect metal3 [expr {$x + 0.2}] [expr {$y_mim + 3.9}] [expr {$x + 0.8}] [expr {$y_via + 0.3}]
            rect metal1 [expr {$xd - 0.145}] [expr {$y_fet + $dummy_half}] [expr {$xd + 0.145}] [expr {$y_vss + 0.2}]
            via12 $xd $y_vss
            continue
        }

        # source down to the port at the bottom edge
        rect metal1 [expr {$x - 0.40}] -0.6 [expr {$x - 0.10}] [expr {$y_fet - $half + 0.2}]
        pin prev_$path metal1 [expr {$x - 0.40}] -0.6 [expr {$x - 0.10}] -0.3
        pin next_$path metal2 [expr {$x + 0.2}] [expr {$y_via - 0.3}] [expr {$x + 0.8}] [expr {$y_via + 0.3}]

        # gate up to its LO bus
        if {$path eq "ip" || $path eq "in"} { set y_bus $y_lo_i } else { set y_bus $y_lo_q }
        rect metal1 [expr {$x - 0.145}] [expr {$y_fet + $half}] [expr {$x + 0.145}] [expr {$y_bus + 0.16}]
        via12 $x $y_bus

        # take the charge dummy's gate up to the inverted bus
        set y_dummy_bus [dict get [list ip $y_lo_i_b in $y_lo_i_b qp $y_lo_q_b qn $y_lo_q_b] $path]
        rect metal1 [expr {$xd - 0.145}] [expr {$y_fet + $dummy_half}] [expr {$xd + 0.145}] [expr {$y_dummy_bus + 0.16}]
        via12 $xd $y_dummy_bus
    }

    # invert each LO line with an nfet and a pfet side by side, drains joined between them
    foreach {column y_in y_out} [list 1 $y_lo_i $y_lo_i_b 3 $y_lo_q $y_lo_q_b] {
        set xn [expr {5.3 + $pitch * $column + 4.8}]
        set xp [expr {$xn + 2.9}]
        device sky130::sky130_fd_pr__nfet_01v8 n_$column $xn $y_fet [list -0.89 [expr {-($n_half + 0.63)}]] w [expr {2 * $n_half}] l 0.35 nf 1 guard 1 topc 1 botc 0 full_metal 1
        device sky130::sky130_fd_pr__pfet_01v8 p_$column $xp $y_fet [list -0.89 [expr {-($p_half + 0.655)}]] w [expr {2 * $p_half}] l 0.35 nf 1 guard 1 topc 1 botc 0 full_metal 1

        # source and guard ring to vss
        rect viali [expr {$xn - 0.975}] [expr {$y_fet - 0.235}] [expr {$xn - 0.805}] [expr {$y_fet - 0.065}]
        rect metal1 [expr {$xn - 1.6}] [expr {$y_fet - 0.3}] [expr {$xn - 0.205}] $y_fet
        rect metal1 [expr {$xn - 1.6}] [expr {$y_fet - 0.3}] [expr {$xn - 1.3}] [expr {$y_vss + 0.2}]
        via12 [expr {$xn - 1.45}] $y_vss

        # source and guard ring to vdd
        rect viali [expr {$xp + 0.805}] [expr {$y_fet - 0.235}] [expr {$xp + 0.975}] [expr {$y_fet - 0.065}]
        rect metal1 [expr {$xp + 0.205}] [expr {$y_fet - 0.3}] [expr {$xp + 1.6}] $y_fet
        rect metal1 [expr {$xp + 1.3}] [expr {$y_fet - 0.3}] [expr {$xp + 1.6}] [expr {$y_vdd + 0.2}]
        via12 [expr {$xp + 1.45}] $y_vdd

        # drains to the inverted bus
        rect metal1 [expr {$xn + 0.205}] [expr {$y_fet - 0.3}] [expr {$xp - 0.205}] $y_fet
        rect metal1 [expr {$xn + 1.3}] [expr {$y_fet - 0.3}] [expr {$xn + 1.6}] [expr {$y_out + 0.16}]
        via12 [expr {$xn + 1.45}] $y_out

        # gates up to the LO bus
        rect metal1 [expr {$xn - 0.155}] [expr {$y_fet + $n_half + 0.005}] [expr {$xn + 0.155}] [expr {$y_in + 0.16}]
        via12 $xn $y_in
        rect metal1 [expr {$xp - 0.155}] [expr {$y_fet + $p_half + 0.025}] [expr {$xp + 0.155}] [expr {$y_in + 0.16}]
        via12 $xp $y_in
    }

    # LO buses, inverted LO buses, supply rails and RF plates
    # A vss shield runs between the inverted buses. Side by side they coupled 3.3 fF, and each path's
    # dummies then took back a different charge at ss_hot.
    pin lo_i metal2 2.0 [expr {$y_lo_i - 0.16}] [expr {$right - 2.0}] [expr {$y_lo_i + 0.16}]
    pin lo_q metal2 2.0 [expr {$y_lo_q - 0.16}] [expr {$right - 2.0}] [expr {$y_lo_q + 0.16}]
    pin vss metal2 2.0 [expr {$y_vss - 0.2}] [expr {$right - 2.0}] [expr {$y_vss + 0.2}]
    rect metal2 2.0 [expr {$y_lo_i_b - 0.16}] [expr {$right - 2.0}] [expr {$y_lo_i_b + 0.16}]
    rect metal2 2.0 [expr {$y_shield - 0.2}] [expr {$right - 2.0}] [expr {$y_shield + 0.2}]
    rect metal2 2.0 [expr {$y_lo_q_b - 0.16}] [expr {$right - 2.0}] [expr {$y_lo_q_b + 0.16}]
    pin vdd metal2 2.0 [expr {$y_vdd - 0.2}] [expr {$right - 2.0}] [expr {$y_vdd + 0.2}]
    pin rf_a metal3 [expr {5.3 + $pitch * 1 + 4.5}] 0.0 [expr {5.3 + $pitch * 2 - 4.5}] 4.0
    pin rf_b metal3 [expr {5.3 + $pitch * 3 + 4.5}] 0.0 [expr {5.3 + $pitch * 4 - 4.5}] 4.0

    save pipe_first
}

# N-path switch network
# Columns hold a dummy, A1 (I+), A4 (Q+), A2, A3, B3, B2, B4 (Q-), B1 (I-) and a dummy, so the I and
# Q centroids coincide and the vin_p half mirrors the vin_n half. Each C0 is two units in its column.
proc npath {} {
    cellname create npath
    load npath
    set nfet_box {-0.79 -5.63}
    set small_w 2
    set small_half [expr {$small_w / 2.0}]
    set small_box [list -0.79 [expr {-($small_half + 0.63)}]]
    set unit_box {-13.35 -12.62}
    set load_box {-4.68 -3.95}
    set columns {
        {dummy {} {} {} {} {}}
        {a1 bb_ip vin_p vout_n lo1 {}}
        {a4 bb_qp vin_p vout_n lo4 {}}
        {a2 na2 vin_p vout_n lo2 lo4}
        {a3 na3 vin_p vout_n lo3 lo1}
        {b3 nb3 vin_n vout_p lo3 lo1}
        {b2 nb2 vin_n vout_p lo2 lo4}
        {b4 bb_qn vin_n vout_p lo4 {}}
        {b1 bb_in vin_n vout_p lo1 {}}
        {dummy {} {} {} {} {}}
    }
    set pitch 28.4
    set units {13.0 39.0}
    set y_via -1.4
    set y_fet -9.0
    set y_load -6.0
    # A vss shield runs between the RF buses and the LO buses and between every two LO buses. Without
    # it lo1 ran beside vout_p and coupled 17 fF into it, whose LO tone beat at the outputs at ff_hot.
    set buses {vout_n -16.0 vout_p -17.0 vss -18.0 lo1 -19.0 vss2 -20.0 lo2 -21.0 vss3 -22.0 lo3 -23.0 vss4 -24.0 lo4 -25.0 vss5 -26.0}
    set shields {-18.0 -20.0 -22.0 -24.0 -26.0}
    set y_end -26.2
    set right [expr {$pitch * [llength $columns]}]

    for {set i 0} {$i < [llength $columns]} {incr i} {
        lassign [lindex $columns $i] path node plate rf gate load_gate
        set x [expr {14.0 + $pitch * $i}]

        # two C0 units, plates joined
        foreach y $units {
            device sky130::sky130_fd_pr__cap_mim_m3_1 c_${i}_$y $x $y $unit_box w 24.84 l 24.84
        }
        rect metal3 [expr {$x - 13.35}] 25.0 [expr {$x + 13.35}] 27.0
        rect metal4 [expr {$x - 5.0}] 25.0 [expr {$x + 5.0}] 27.0

        # switch, with the top plate brought down to its drain
        device sky130::sky130_fd_pr__nfet_01v8 m_$i $x $y_fet $nfet_box w 10 l 0.15 nf 1 guard 1 topc 0 botc 1 full_metal 1
        rect metal4 [expr {$x + 0.2}] [expr {$y_via - 0.3}] [expr {$x + 0.8}] 1.0
        stack14 [expr {$x + 0.5}] $y_via
        rect metal1 [expr {$x + 0.105}] $y_via [expr {$x + 0.335}] [expr {$y_fet + 5.0}]
        rect metal1 [expr {$x + 0.105}] [expr {$y_via - 0.3}] [expr {$x + 0.8}] [expr {$y_via + 0.3}]

        # guard ring to the vss bus
        rect viali [expr {$x + 0.705}] [expr {$y_fet - 0.085}] [expr {$x + 0.875}] [expr {$y_fet + 0.085}]
        rect metal1 [expr {$x + 0.675}] $y_end [expr {$x + 0.905}] [expr {$y_fet + 0.15}]
        foreach y $shields { via12 [expr {$x + 0.79}] $y }

        # source out to the left and down to its RF bus, gate down to its LO bus
        rect metal1 [expr {$x - 0.75}] [expr {$y_fet - 4.8}] [expr {$x - 0.105}] [expr {$y_fet - 4.4}]
        if {$path eq "dummy"} {
            # short the dummies to the first shield
            rect metal1 [expr {$x - 0.75}] -18.2 [expr {$x - 0.3}] [expr {$y_fet - 4.4}]
            rect metal1 [expr {$x - 0.145}] -18.2 [expr {$x + 0.145}] [expr {$y_fet - 5.0}]
            rect metal3 [expr {$x + 0.2}] [expr {$y_via - 0.3}] [expr {$x + 0.8}] 1.0
            rect metal1 [expr {$x + 0.675}] [expr {$y_fet + 0.15}] [expr {$x + 0.905}] [expr {$y_via + 0.3}]
            via12 [expr {$x - 0.6}] -18.0
            via12 [expr {$x + 0.15}] -18.0
            continue
        }
        set y_rf [dict get $buses $rf]
        set y_gate [dict get $buses $gate]
        rect metal1 [expr {$x - 0.75}] [expr {$y_rf - 0.2}] [expr {$x - 0.3}] [expr {$y_fet - 4.4}]
        rect metal1 [expr {$x - 0.145}] [expr {$y_gate - 0.2}] [expr {$x + 0.145}] [expr {$y_fet - 5.0}]
        via12 [expr {$x - 0.6}] $y_rf
        via12 [expr {$x + 0.15}] $y_gate
        if {$path in {a1 a4 b4 b1}} {
            pin $node metal2 [expr {$x + 0.2}] [expr {$y_via - 0.3}] [expr {$x + 0.8}] [expr {$y_via + 0.3}]
        }

        if {$load_gate eq ""} { continue }

        # copy of the first stage on an unread branch
        set xs [expr {$x + 3.0}]
        set xm [expr {$x + 11.5}]
        device sky130::sky130_fd_pr__nfet_01v8 d_$i $xs $y_load $small_box w $small_w l 0.15 nf 1 guard 1 topc 0 botc 1 full_metal 1
        device sky130::sky130_fd_pr__cap_mim_m3_1 cd_$i $xm $y_load $load_box w 7.5 l 7.5
        rect metal1 [expr {$xs + 0.105}] [expr {$y_load + 0.3}] [expr {$xs + 0.335}] [expr {$y_via + 0.3}]
        rect metal1 [expr {$x + 0.5}] [expr {$y_via - 0.3}] [expr {$xs + 0.335}] [expr {$y_via + 0.1}]
        via12 [expr {$xs - 0.3}] $y_load
        rect metal2 [expr {$xs - 0.5}] [expr {$y_load - 0.2}] [expr {$xm - 6.1}] [expr {$y_load + 0.2}]
        rect metal4 [expr {$xm - 6.6}] [expr {$y_load - 0.3}] [expr {$xm - 4.1}] [expr {$y_load + 0.3}]
        foreach layer {metal2 metal3 metal4} { square $layer [expr {$xm - 6.3}] $y_load 0.3 }
        square via2 [expr {$xm - 6.3}] $y_load 0.15
        square via3 [expr {$xm - 6.3}] $y_load 0.17
        set y_load_gate [dict get $buses $load_gate]
        rect metal1 [expr {$xs - 0.145}] [expr {$y_load_gate - 0.2}] [expr {$xs + 0.145}] [expr {$y_load - $small_half}]
        via12 $xs $y_load_gate
        rect viali [expr {$xs - 0.875}] [expr {$y_load - 0.085}] [expr {$xs - 0.705}] [expr {$y_load + 0.085}]
        rect metal1 [expr {$xs - 0.905}] $y_end [expr {$xs - 0.675}] [expr {$y_load + 0.15}]
        foreach y $shields { via12 [expr {$xs - 0.79}] $y }
        rect metal3 [expr {$xm - 0.3}] [expr {[dict get $buses $rf] - 0.3}] [expr {$xm + 0.3}] [expr {$y_load - 2.5}]
        square metal2 $xm [dict get $buses $rf] 0.3
        square via2 $xm [dict get $buses $rf] 0.15
    }

    # join the plates of each half
    for {set i 1} {$i < 8} {incr i} {
        if {$i == 4} { continue }
        set x [expr {14.0 + $pitch * $i}]
        rect metal3 [expr {$x + 13.0}] 2.0 [expr {$x + $pitch - 13.0}] 50.0
    }
    pin vin_p metal3 [expr {14.0 + $pitch * 1 - 5.0}] 30.0 [expr {14.0 + $pitch * 1 + 5.0}] 34.0
    pin vin_n metal3 [expr {14.0 + $pitch * 8 - 5.0}] 30.0 [expr {14.0 + $pitch * 8 + 5.0}] 34.0

    # buses
    foreach {name y} $buses {
        if {[string match vss* $name]} {
            # every shield is vss, joined through the guard-ring straps; the first carries the port
            if {$name eq "vss"} {
                pin vss metal2 1.0 [expr {$y - 0.2}] [expr {$right - 1.0}] [expr {$y + 0.2}]
            } else {
                rect metal2 1.0 [expr {$y - 0.2}] [expr {$right - 1.0}] [expr {$y + 0.2}]
            }
            continue
        }
        pin $name metal2 1.0 [expr {$y - 0.2}] [expr {$right - 1.0}] [expr {$y + 0.2}]
    }

    save npath
}

# Input trim bank
# Each half is eleven columns of two 1.81 pF units on one bottom plate: bit 3, bit 2, bit 1, bit 0 and
# the fixed units, outermost first, with the vin_n half placed as the mirror image of the vin_p half.
# Each bit's switch is a row of 30 um fingers under its own columns.
proc trim_bank {} {
    cellname create trim_bank
    load trim_bank
    set unit_box {-15.905 -15.175}
    # 30 um switch fingers: their gates are static, so the long poly costs nothing, and a third as
    # many fingers cut the extracted receiver's device count
    set finger_w 30
    set h [expr {$finger_w / 2.0}]
    set finger_box [list -0.79 [expr {-$h - 0.63}]]
    set pitch 32.5
    set rows {0.0 31.5}
    set y_via -16.9
    set y_fet [expr {-22.37 - $h - 0.63}]
    set buses {trim0 -56.0 trim1 -57.0 trim2 -58.0 trim3 -59.0 vss -60.0}
    set groups {
        {3 {0 1 2 3} 16}
        {2 {4 5} 8}
        {1 {6} 4}
        {0 {7} 2}
        {fixed {8 9 10} 0}
    }

    foreach side {-1 1} {
        if {$side < 0} { set plate vin_p; set letter p; set other vin_n } else { set plate vin_n; set letter n; set other vin_p }
        set xs {}
        for {set c 0} {$c < 11} {incr c} { lappend xs [expr {$side * (17.0 + $pitch * (10 - $c))}] }

        foreach group $groups {
            lassign $group bit columns fingers
            set slots [expr {$bit eq "0" ? 1 : 2}]

            # units, plates joined
            set placed {}
            foreach c $columns {
                set x [lindex $xs $c]
                for {set r 0} {$r < $slots} {incr r} {
                    set y [lindex $rows $r]
                    device sky130::sky130_fd_pr__cap_mim_m3_1 c_${letter}_${c}_$r $x $y $unit_box w 29.95 l 29.95 bconnect 0
                    lappend placed [list $x $y]
                }
                if {$slots == 2} {
                    rect metal3 [expr {$x - 15.905}] 15.0 [expr {$x + 15.905}] 16.5
                    rect metal4 [expr {$x - 5.0}] 14.0 [expr {$x + 5.0}] 17.5
                }
            }
            # The generator's bottom-plate contact runs up the right edge of every unit, so
            # columns are joined at the switch drains, never across that edge on metal4.
            if {$bit eq "fixed"} {
                foreach c $columns {
                    set x [lindex $xs $c]
                    if {$side < 0} {
                        rect metal4 [expr {$x - 0.3}] -19.3 [expr {$x + 0.3}] -14.0
                    } else {
                        rect metal4 [expr {$x - 0.3}] 45.5 [expr {$x + 0.3}] 50.3
                    }
                }
                continue
            }

            # top plates down to the switch drains
            foreach c $columns {
                set x [lindex $xs $c]
                rect metal4 [expr {$x - 0.3}] [expr {$y_via - 0.3}] [expr {$x + 0.3}] -14.0
                stack14 $x $y_via
                rect metal2 [expr {$x - 0.3}] [expr {$y_fet + $h - 0.6}] [expr {$x + 0.3}] $y_via
            }
            set x0 [lindex $xs [lindex $columns 0]]

            # fingers under the bit's own columns
            set start [expr {$x0 + $side * 14.0}]
            set first {}
            for {set f 0} {$f < $fingers} {incr f} {
                set xd [expr {$start - $side * 2.4 * $f}]
                device sky130::sky130_fd_pr__nfet_01v8 m_${letter}${bit}_$f $xd $y_fet $finger_box w $finger_w l 0.15 nf 1 guard 1 topc 0 botc 1 full_metal 1
                via12 [expr {$xd + 0.3}] [expr {$y_fet + $h - 0.4}]
                via12 [expr {$xd - 0.3}] [expr {$y_fet - $h + 0.7}]
                if {$f == 0} {
                    # tie the substrate to vss at the first finger
                    set y_tie [expr {$y_fet - $h + 1.5}]
                    rect viali [expr {$xd - 0.875}] [expr {$y_tie - 0.085}] [expr {$xd - 0.705}] [expr {$y_tie + 0.085}]
                    via12 [expr {$xd - 0.79}] $y_tie
                    rect metal2 [expr {$xd - 0.99}] [expr {$y_fet - $h + 0.7}] [expr {$xd - 0.59}] $y_tie
                }
                rect metal1 [expr {$xd - 0.145}] [expr {[dict get $buses trim$bit] - 0.2}] [expr {$xd + 0.145}] [expr {$y_fet - $h}]
                via12 [expr {$xd + 0.15}] [dict get $buses trim$bit]
                lappend first $xd
            }
            set ends [list [lindex $first 0] [lindex $first end]]
            foreach c $columns { lappend ends [lindex $xs $c] }
            set low [expr {min([tcl::mathfunc::min {*}$ends], [lindex $first 0], [lindex $first end]) - 2.0}]
            set high [expr {[tcl::mathfunc::max {*}$ends] + 0.6}]
            rect metal2 $low [expr {$y_fet + $h - 0.6}] $high [expr {$y_fet + $h - 0.2}]
            rect metal2 $low [expr {$y_fet - $h + 0.5}] $high [expr {$y_fet - $h + 0.9}]

            # sources to the vss bus
            set xv [expr {$low + 0.3}]
            via12 $xv [expr {$y_fet - $h + 0.7}]
            rect metal1 [expr {$xv - 0.15}] [expr {[dict get $buses vss] - 0.2}] [expr {$xv + 0.15}] [expr {$y_fet - $h + 0.7}]
            via12 $xv [dict get $buses vss]
        }

        # join the bottom plates of the half
        for {set c 0} {$c < 10} {incr c} {
            set xa [lindex $xs $c]
            set xb [lindex $xs [expr {$c + 1}]]
            if {$xa > $xb} { lassign [list $xb $xa] xa xb }
            set top [expr {$c == 6 || $c == 7 ? 15.175 : 46.675}]
            rect metal3 [expr {$xa + 15.8}] -15.175 [expr {$xb - 15.8}] $top
        }
        set xi [lindex $xs 10]
        pin $plate metal3 [expr {$xi - 5.0}] 25.0 [expr {$xi + 5.0}] 29.0
    }

    # fixed units across the coil ends
    # The vin_p half's fixed tops go to the vin_n plate below the array, the vin_n half's to the vin_p plate above it.
    set outer [expr {17.0 + $pitch * 2 + 0.3}]
    rect metal4 [expr {-$outer}] -19.3 17.3 -18.7
    rect metal3 16.7 -19.3 17.3 -15.0
    square via3 17.0 -19.0 0.17
    rect metal4 -17.3 49.7 $outer 50.3
    rect metal3 -17.3 46.5 -16.7 50.3
    square via3 -17.0 50.0 0.17

    # buses
    set width [expr {17.0 + $pitch * 10 + 16.0}]
    foreach {name y} $buses {
        pin $name metal2 [expr {-$width}] [expr {$y - 0.2}] $width [expr {$y + 0.2}]
    }

    save trim_bank
}

# Build every drawn leaf
cd $out
foreach cell {pipe_first npath trim_bank} {
    $cell
    load $cell
    gds write $cell.gds
    puts "core: $cell written to $out/$cell.gds"
}
quit -noprompt
