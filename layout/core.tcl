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
# Columns hold a dummy, I+, Q+, Q-, I- and a dummy, so the I and Q centroids coincide.
proc pipe_first {} {
    cellname create pipe_first
    load pipe_first
    set nfet_box {-0.79 -1.13}
    set mim_box {-3.58 -2.85}
    set columns {dummy ip qp qn in dummy}
    set pitch 8.4
    set y_mim 3.0
    set y_via 7.6
    set y_fet 10.0
    set y_lo_i 12.2
    set y_lo_q 13.2
    set y_vss 14.3
    set right [expr {$pitch * [llength $columns]}]

    for {set i 0} {$i < [llength $columns]} {incr i} {
        set path [lindex $columns $i]
        set x [expr {4.2 + $pitch * $i}]
        device sky130::sky130_fd_pr__cap_mim_m3_1 c_$i $x $y_mim $mim_box w 5.3 l 5.3
        device sky130::sky130_fd_pr__nfet_01v8 m_$i $x $y_fet $nfet_box w 1 l 0.15 nf 1 guard 1 topc 1 botc 0 full_metal 1

        # top plate up to the switch's drain
        rect metal4 [expr {$x + 0.15}] [expr {$y_mim + 2.3}] [expr {$x + 0.85}] [expr {$y_via + 0.3}]
        stack14 [expr {$x + 0.5}] $y_via
        rect metal1 [expr {$x + 0.105}] $y_via [expr {$x + 0.335}] [expr {$y_fet - 0.5}]
        rect metal1 [expr {$x + 0.105}] [expr {$y_via - 0.3}] [expr {$x + 0.8}] [expr {$y_via + 0.3}]

        # tie the guard ring to vss
        rect viali [expr {$x - 0.875}] [expr {$y_fet - 0.085}] [expr {$x - 0.705}] [expr {$y_fet + 0.085}]
        rect metal1 [expr {$x - 0.905}] [expr {$y_fet - 0.15}] [expr {$x - 0.675}] $y_vss
        via12 [expr {$x - 0.79}] $y_vss

        if {$path eq "dummy"} {
            # short every terminal of the dummies to vss
            rect metal1 [expr {$x - 0.905}] [expr {$y_fet - 0.75}] [expr {$x + 0.37}] [expr {$y_fet - 0.5}]
            rect metal1 [expr {$x - 0.905}] [expr {$y_fet - 0.75}] [expr {$x - 0.675}] [expr {$y_fet - 0.15}]
            rect metal1 [expr {$x - 0.40}] [expr {$y_fet - 0.75}] [expr {$x - 0.10}] [expr {$y_fet - 0.3}]
            rect metal1 [expr {$x - 0.905}] [expr {$y_fet + 0.5}] [expr {$x + 0.145}] [expr {$y_fet + 0.73}]
            rect metal3 [expr {$x + 0.2}] [expr {$y_mim + 2.8}] [expr {$x + 0.8}] [expr {$y_via + 0.3}]
            continue
        }

        # source down to the port at the bottom edge
        rect metal1 [expr {$x - 0.40}] -0.6 [expr {$x - 0.10}] [expr {$y_fet - 0.3}]
        pin prev_$path metal1 [expr {$x - 0.40}] -0.6 [expr {$x - 0.10}] -0.3
        pin next_$path metal2 [expr {$x + 0.2}] [expr {$y_via - 0.3}] [expr {$x + 0.8}] [expr {$y_via + 0.3}]

        # gate up to its LO bus
        if {$path eq "ip" || $path eq "in"} { set y_bus $y_lo_i } else { set y_bus $y_lo_q }
        rect metal1 [expr {$x - 0.145}] [expr {$y_fet + 0.5}] [expr {$x + 0.145}] [expr {$y_bus + 0.16}]
        via12 $x $y_bus
    }

    # LO buses, vss rail and RF plates
    pin lo_i metal2 2.0 [expr {$y_lo_i - 0.16}] [expr {$right - 2.0}] [expr {$y_lo_i + 0.16}]
    pin lo_q metal2 2.0 [expr {$y_lo_q - 0.16}] [expr {$right - 2.0}] [expr {$y_lo_q + 0.16}]
    pin vss metal2 2.0 [expr {$y_vss - 0.2}] [expr {$right - 2.0}] [expr {$y_vss + 0.2}]
    pin rf_a metal3 [expr {4.2 + $pitch * 1 + 3.4}] 1.0 [expr {4.2 + $pitch * 2 - 3.4}] 5.0
    pin rf_b metal3 [expr {4.2 + $pitch * 3 + 3.4}] 1.0 [expr {4.2 + $pitch * 4 - 3.4}] 5.0

    save pipe_first
}

# N-path switch network
# Columns hold a dummy, A1 (I+), A4 (Q+), A2, A3, B3, B2, B4 (Q-), B1 (I-) and a dummy, so the I and
# Q centroids coincide and the vin_p half mirrors the vin_n half. Each C0 is two units in its column.
proc npath {} {
    cellname create npath
    load npath
    set nfet_box {-0.79 -5.63}
    set small_box {-0.79 -1.13}
    set unit_box {-13.35 -12.62}
    set load_box {-3.58 -2.85}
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
    set buses {vout_n -16.0 vout_p -17.0 lo1 -18.0 lo2 -19.0 lo3 -20.0 lo4 -21.0 vss -22.0}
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
        rect metal1 [expr {$x + 0.675}] -22.2 [expr {$x + 0.905}] [expr {$y_fet + 0.15}]
        via12 [expr {$x + 0.79}] -22.0

        # source out to the left and down, gate down
        rect metal1 [expr {$x - 0.75}] [expr {$y_fet - 4.8}] [expr {$x - 0.105}] [expr {$y_fet - 4.4}]
        rect metal1 [expr {$x - 0.75}] -22.2 [expr {$x - 0.3}] [expr {$y_fet - 4.4}]
        rect metal1 [expr {$x - 0.145}] -22.2 [expr {$x + 0.145}] [expr {$y_fet - 5.0}]

        if {$path eq "dummy"} {
            # short the dummies to vss
            rect metal3 [expr {$x + 0.2}] [expr {$y_via - 0.3}] [expr {$x + 0.8}] 1.0
            rect metal1 [expr {$x + 0.675}] [expr {$y_fet + 0.15}] [expr {$x + 0.905}] [expr {$y_via + 0.3}]
            via12 [expr {$x - 0.6}] -22.0
            via12 [expr {$x + 0.15}] -22.0
            continue
        }
        via12 [expr {$x - 0.6}] [dict get $buses $rf]
        via12 [expr {$x + 0.15}] [dict get $buses $gate]
        if {$path in {a1 a4 b4 b1}} {
            pin $node metal2 [expr {$x + 0.2}] [expr {$y_via - 0.3}] [expr {$x + 0.8}] [expr {$y_via + 0.3}]
        }

        if {$load_gate eq ""} { continue }

        # copy of the first stage on an unread branch
        set xs [expr {$x + 3.0}]
        set xm [expr {$x + 10.0}]
        device sky130::sky130_fd_pr__nfet_01v8 d_$i $xs $y_load $small_box w 1 l 0.15 nf 1 guard 1 topc 0 botc 1 full_metal 1
        device sky130::sky130_fd_pr__cap_mim_m3_1 cd_$i $xm $y_load $load_box w 5.3 l 5.3
        rect metal1 [expr {$xs + 0.105}] [expr {$y_load + 0.3}] [expr {$xs + 0.335}] [expr {$y_via + 0.3}]
        rect metal1 [expr {$x + 0.5}] [expr {$y_via - 0.3}] [expr {$xs + 0.335}] [expr {$y_via + 0.1}]
        via12 [expr {$xs - 0.3}] $y_load
        rect metal2 [expr {$xs - 0.5}] [expr {$y_load - 0.2}] [expr {$xm - 5.0}] [expr {$y_load + 0.2}]
        rect metal4 [expr {$xm - 5.5}] [expr {$y_load - 0.3}] [expr {$xm - 3.0}] [expr {$y_load + 0.3}]
        foreach layer {metal2 metal3 metal4} { square $layer [expr {$xm - 5.2}] $y_load 0.3 }
        square via2 [expr {$xm - 5.2}] $y_load 0.15
        square via3 [expr {$xm - 5.2}] $y_load 0.17
        rect metal1 [expr {$xs - 0.145}] -22.2 [expr {$xs + 0.145}] [expr {$y_load - 0.5}]
        via12 $xs [dict get $buses $load_gate]
        rect viali [expr {$xs - 0.875}] [expr {$y_load - 0.085}] [expr {$xs - 0.705}] [expr {$y_load + 0.085}]
        rect metal1 [expr {$xs - 0.905}] -22.2 [expr {$xs - 0.675}] [expr {$y_load + 0.15}]
        via12 [expr {$xs - 0.79}] -22.0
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
        pin $name metal2 1.0 [expr {$y - 0.2}] [expr {$right - 1.0}] [expr {$y + 0.2}]
    }

    save npath
}

# Build every drawn leaf
cd $out
foreach cell {pipe_first npath} {
    $cell
    load $cell
    gds write $cell.gds
    puts "core: $cell written to $out/$cell.gds"
}
quit -noprompt
