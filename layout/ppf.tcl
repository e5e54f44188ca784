# Polyphase filter layout: magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/ppf.tcl

gds readonly true
cellname create ppf
load ppf
snap internal

# CHANNEL
# Metal3 buses. Every bus next to another signal bus lies beside the net
# that a filter capacitor or a skew bank already joins it to, so the coupling
# only adds to that capacitance, and each of the six capacitors and the two
# Q banks gets one such pair.
# Nets of the banks below the channel lie below those of the banks above.
# Empty tracks keep the three groups apart, and each signal bus spans only
# its own taps and, for a port, the label at the left end.
set buses {VSS SK0 SK1 SK2 SK3 SK4 SK5 SK6 {} IN mid_qp FP {} QN mid_in qcm mid_ip QP {} FN mid_qn IP VSS}
set pitch 1.4
set bus_width 0.4
set top_row [expr {0.7 + $pitch * ([llength $buses] - 1) + 1.5}]

proc bus_y {net {lowest 1}} {
    global buses pitch
    set found {}
    set index 0
    foreach name $buses {
        if {$name eq $net} {lappend found [expr {0.7 + $pitch * $index}]}
        incr index
    }
    if {$found eq {}} {error "no bus for $net"}
    if {$lowest} {return [lindex $found 0]}
    return [lindex $found end]
}

proc rect {layer x1 y1 x2 y2} {
    box [expr {min($x1, $x2)}]um [expr {min($y1, $y2)}]um [expr {max($x1, $x2)}]um [expr {max($y1, $y2)}]um
    paint $layer
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

proc hwire {layer y x1 x2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

# Device with its centre at x y
proc place {name device params x y} {
    box 0um 0um 0um 0um
    magic::gencell sg13g2::$device $name {*}$params
    select cell $name
    set bbox [box values]
    set width [expr {[lindex $bbox 2] - [lindex $bbox 0]}]
    set height [expr {[lindex $bbox 3] - [lindex $bbox 1]}]
    move to [expr {$x - $width / 2.0}]um [expr {$y - $height / 2.0}]um
    select clear
}

# rhigh with its pads widened to the Metal2 minimum area
proc return_resistor {name x y length} {
    place $name rhigh [list w 0.5 l $length bar 0 guard 0] $x $y
    set pad [expr {$length / 2.0 + 0.24}]
    rect metal2 [expr {$x - 0.2}] [expr {$y + $pad - 0.2}] [expr {$x + 0.2}] [expr {$y + $pad + 0.2}]
    rect metal2 [expr {$x - 0.2}] [expr {$y - $pad - 0.2}] [expr {$x + 0.2}] [expr {$y - $pad + 0.2}]
    return $pad
}

# Via2 on a switch's 0.2 um source or drain strip, Metal3 drawn long enough for its end cap
proc strip_via {x y} {
    square via2 $x $y 0.2
    vwire metal3 $x [expr {$y - 0.2}] [expr {$y + 0.2}] 0.2
}

# Vertical tracks already taken through the channel, by layer
set tracks(metal2) {}
set tracks(metal4) {}

proc clear_of {layer x margin} {
    global tracks
    foreach taken $tracks($layer) {
        if {abs($taken - $x) < $margin} {return 0}
    }
    return 1
}

# Metal2 tap from y to the net's bus
proc tap2 {net x y {lowest 1} {width 0.3}} {
    global tracks reach
    lappend tracks(metal2) $x
    lappend reach($net) $x
    set target [bus_y $net $lowest]
    vwire metal2 $x $y $target $width
    square via2 $x $target 0.3
}

# Metal4 tap from y to the net's bus
proc tap4 {net x y} {
    global tracks reach
    lappend tracks(metal4) $x
    lappend reach($net) $x
    set target [bus_y $net 0]
    vwire metal4 $x $y $target 0.4
    square via3 $x $target 0.4
}

# Substrate tie under a Metal2 strip
proc tie {x1 x2 y} {
    rect ptap $x1 [expr {$y - 0.45}] $x2 [expr {$y + 0.45}]
    rect ptapc [expr {$x1 + 0.2}] [expr {$y - 0.15}] [expr {$x2 - 0.2}] [expr {$y + 0.15}]
    rect metal1 $x1 [expr {$y - 0.4}] $x2 [expr {$y + 1.4}]
    rect via1 [expr {$x1 + 0.2}] [expr {$y + 0.85}] [expr {$x2 - 0.2}] [expr {$y + 1.15}]
    hwire metal2 [expr {$y + 1.0}] $x1 $x2 0.6
}

# MIM cell beside the channel. Its bottom plate leaves on a Metal5 tab
# towards the channel, its top plate on TopMetal1 to a TopVia1 landing on
# the right, and both reach their buses on Metal4. side is +1 above the
# channel and -1 below it.
proc channel_cap {name plate top bottom x edge side} {
    set half_plate [expr {$plate / 2.0 + 0.6}]
    set yc [expr {$edge + $side * $half_plate}]
    place $name cap_cmim [list w $plate l $plate] $x $yc

    set tab [expr {$x - $half_plate / 2.0}]
    set near [expr {$edge - $side * 1.6}]
    vwire metal5 $tab $near [expr {$edge + $side * 0.2}] 0.6
    square via4 $tab [expr {$near + $side * 0.3}] 0.4
    tap4 $bottom $tab [expr {$near + $side * 0.3}]

    set landing [expr {$x + $half_plate + 0.8}]
    hwire metal6 $yc $x [expr {$landing + 0.82}] 1.64
    square metal6 $landing $yc 1.64
    square via5 $landing $yc 0.8
    vwire metal5 $landing [expr {$yc - $side * 1.3}] [expr {$yc + $side * 0.4}] 0.8
    square via4 $landing [expr {$yc - $side * 1.0}] 0.4
    tap4 $top $landing [expr {$yc - $side * 1.0}]
    return [expr {$landing + 0.82}]
}

# RESISTOR ROW ABOVE THE CHANNEL
# Stage 2 is mirrored about the centre, so every phase has its centroid
# there, and a dummy closes each end.
set arm {w 2 l 27.42 bar 0 guard 0}
set centre [expr {$top_row + 1.0 + 14.06}]
set pad 13.91
set x 2.0
foreach {name low high} {
    RDUM0 VSS VSS
    R1IP FP mid_ip
    R1QP qcm mid_qp
    R1IN FN mid_in
    R1QN qcm mid_qn
    R2QN mid_qn QN
    R2IN mid_in IN
    R2QP mid_qp QP
    R2IP mid_ip IP
    RDUM1 VSS VSS
} {
    place $name rsil $arm $x $centre
    tap2 $low $x [expr {$centre - $pad}] 0
    set top [expr {$centre + $pad}]
    hwire metal2 $top $x [expr {$x + 1.8}]
    tap2 $high [expr {$x + 1.8}] $top 0
    set x [expr {$x + 4.5}]
}

# COMMON-MODE RESISTORS
set centre [expr {$top_row + 2.5}]
foreach {name low high x} {RCMP qcm FP -4.0 RCMN qcm FN -6.5} {
    set pad [return_resistor $name $x $centre 2]
    tap2 $low $x [expr {$centre - $pad}] 0
    set top [expr {$centre + $pad}]
    hwire metal2 $top $x [expr {$x + 0.8}]
    tap2 $high [expr {$x + 0.8}] $top 0
}

# STAGE 1 CAPACITORS ABOVE THE RESISTORS
# Their Metal4 taps pass the resistor row, whose own taps are Metal2. A
# dummy with both plates on VSS closes each end of this row and the next.
set edge [expr {$top_row + 31.0}]
set x 5.0
foreach {name top bottom} {C1DUM0 VSS VSS C1IP mid_ip qcm C1QP mid_qp FP C1IN mid_in qcm C1QN mid_qn FN C1DUM1 VSS VSS} {
    set right [channel_cap $name 7.91 $top $bottom $x $edge 1]
    set x [expr {$right + 1.64 + 7.91 / 2.0 - 0.2}]
}
set top_end $right

# STAGE 2 CAPACITORS BELOW THE CHANNEL
# Same order as their resistors above, mirrored about the centre. Each is
# moved right until its Metal4 taps clear those of stage 1.
set x 4.0
foreach {name plate top bottom} {
    C2DUM0 4.95 VSS VSS
    C2IN 4.95 IN mid_qp
    C2IP 4.95 IP mid_qn
    C2DUM1 4.95 VSS VSS
} {
    set half_plate [expr {$plate / 2.0 + 0.6}]
    for {set step 0} {$step < 400} {incr step} {
        if {[clear_of metal4 [expr {$x - $half_plate / 2.0}] 1.0] && [clear_of metal4 [expr {$x + $half_plate + 0.8}] 1.0]} break
        set x [expr {$x + 0.1}]
    }
    set right [channel_cap $name $plate $top $bottom $x -2.0 -1]
    set x [expr {$right + 1.64 + 4.95 / 2.0}]
}
set second_end $right

# BANKS
# Four rows of seven units: the
# skew units from mid_ip to QP (P) and mid_in to QN (N) next to the channel, the
# always-off copies across C2IP (DP) and C2IN (DN) beyond them. Every unit is
# a column: Ca (mid node to node a), the switch, Cb (output to node b), and
# the returns RA and RB. The top plates of a row's Ca and of its Cb are
# joined by TopMetal1 lines, which drop to their buses left of the banks.
# Rows below the channel use only buses below those of the rows above, so
# the drops share four tracks. The rows are shifted against each other so
# that no two gate taps share a track.
set largest [expr {5.80 / 2.0 + 0.6}]
set unit_pitch [expr {max(7.2, 2.0 * $largest + 1.0)}]
set units {
    0 3.30 1.69
    1 3.52 1.92
    2 3.74 2.16
    3 4.03 2.50
    4 5.25 4.22
    5 5.80 5.14
    6 5.80 5.14
}

proc bank {prefix side base upper lower shift drops gate order} {
    global units bank_x unit_pitch largest strap
    set y_a [expr {$base + $side * $largest}]
    set node_a [expr {$y_a + $side * ($largest + 1.4)}]
    set ys [expr {$node_a + $side * 4.2}]
    set node_b [expr {$ys + $side * 4.2}]
    set y_b [expr {$node_b + $side * ($largest + 1.4)}]
    set vss_a [expr {$node_a + $side * 1.52}]
    set vss_b [expr {$node_b - $side * 1.52}]

    set position 0
    foreach k $order {
        lassign [lrange $units [expr {3 * $k}] [expr {3 * $k + 2}]] index plate width
        set half_plate [expr {$plate / 2.0 + 0.6}]
        set x0 [expr {$bank_x + $shift + $unit_pitch * $position}]
        incr position

        # Ca, its tab to node a
        place C${prefix}${k}A cap_cmim [list w $plate l $plate] $x0 $y_a
        set far [expr {$y_a + $side * $half_plate}]
        vwire metal5 $x0 [expr {$far - $side * 0.2}] [expr {$node_a - $side * 0.6}] 0.6
        square via4 $x0 [expr {$node_a - $side * 0.9}] 0.4
        vwire metal4 $x0 [expr {$node_a - $side * 1.2}] [expr {$node_a + $side * 0.3}] 0.5
        square via3 $x0 $node_a 0.4

        # Switch
        place M${prefix}${k} sg13_lv_nmos [list w $width l 0.13 nf 1] $x0 $ys
        rect metal2 [expr {$x0 - 0.15}] [expr {$ys + $side * ($width / 2.0 + 0.075)}] [expr {$x0 + 0.15}] [expr {$ys + $side * ($width / 2.0 + 0.6)}]
        set pad [expr {$ys - $side * ($width / 2.0 + 0.22)}]
        if {$gate eq "VSS"} {
            # held off from the row's own VSS line
            set xg [expr {$x0 + 1.2}]
            hwire metal2 $pad $x0 [expr {$xg + 0.15}] 0.2
            vwire metal2 $xg $pad [expr {$vss_a + $side * 0.75}]
            square via2 $xg [expr {$vss_a + $side * 0.6}] 0.3
            vwire metal3 $xg $vss_a [expr {$vss_a + $side * 0.6}] 0.4
            square via3 $xg $vss_a 0.4
        } else {
            tap2 $gate$k $x0 $pad 1 0.2
        }
        set to_a [expr {$ys - $side * ($width / 2.0 - 0.35)}]
        set to_b [expr {$ys + $side * ($width / 2.0 - 0.35)}]
        strip_via [expr {$x0 + 0.255}] $to_a
        strip_via [expr {$x0 - 0.255}] $to_b
        vwire metal3 [expr {$x0 + 0.255}] $to_a $node_a 0.2
        vwire metal3 [expr {$x0 - 0.255}] $to_b $node_b 0.2

        # Cb, its tab to node b
        place C${prefix}${k}B cap_cmim [list w $plate l $plate] $x0 $y_b
        set near [expr {$y_b - $side * $half_plate}]
        vwire metal5 $x0 [expr {$near + $side * 0.2}] [expr {$node_b + $side * 0.6}] 0.6
        square via4 $x0 [expr {$node_b + $side * 0.9}] 0.4
        vwire metal4 $x0 [expr {$node_b - $side * 0.3}] [expr {$node_b + $side * 1.2}] 0.5
        square via3 $x0 $node_b 0.4

        # Returns: RA from node a, RB to node b, far ends on the VSS lines
        set xa [expr {$x0 + 1.9}]
        set xb [expr {$x0 + 3.2}]
        hwire metal3 $node_a [expr {$x0 - 0.2}] [expr {$xa + 0.15}]
        hwire metal3 $node_b [expr {$x0 - 0.355}] [expr {$xb + 0.15}]
        return_resistor R${prefix}${k}A $xa [expr {$node_a + $side * 3.74}] 7
        return_resistor R${prefix}${k}B $xb [expr {$node_b - $side * 3.74}] 7
        square via2 $xa $node_a 0.3
        square via2 $xb $node_b 0.3
        foreach {xr end line} [list $xa [expr {$node_a + $side * 7.48}] $vss_b $xb [expr {$node_b - $side * 7.48}] $vss_a] {
            square via2 $xr $end 0.3
            vwire metal3 $xr [expr {$end - 0.25}] [expr {$end + 0.25}] 0.4
            vwire metal3 $xr $end $line 0.4
            square via3 $xr $line 0.4
        }
    }
    set last [expr {$bank_x + $shift + $unit_pitch * ($position - 1)}]
    set left [expr {$bank_x + $shift - 3.3}]
    set right [expr {$last + 4.5}]

    # TopMetal1 lines over the top plates, dropped to the channel
    foreach {net y drop} [list $upper $y_a [lindex $drops 0] $lower $y_b [lindex $drops 1]] {
        hwire metal6 $y [expr {$drop - 0.82}] $last 1.64
        square metal6 $drop $y 1.64
        square via5 $drop $y 0.8
        vwire metal5 $drop [expr {$y - $side * 1.3}] [expr {$y + $side * 0.4}] 0.8
        square via4 $drop [expr {$y - $side * 1.0}] 0.4
        tap4 $net $drop [expr {$y - $side * 1.0}]
    }

    # VSS lines, the substrate tie beyond Cb and the shared strap to the channel
    hwire metal4 $vss_a $left $right 0.4
    hwire metal4 $vss_b $left $right 0.4
    set outer [expr {$y_b + $side * ($largest + 2.0)}]
    tie $left $right $outer
    hwire metal2 [expr {$outer + 1.0}] $right $strap 0.6
    tap2 VSS $strap [expr {$outer + 1.0}] 1 0.6
    foreach line [list $vss_a $vss_b] {
        hwire metal4 $line $right $strap 0.4
        square via3 $strap $line 0.4
        vwire metal3 $strap $line [expr {$line + 0.6}] 0.4
        square via2 $strap [expr {$line + 0.6}] 0.3
    }
    return [list $strap [expr {$outer + $side * 2.0}]]
}

set bank_x [expr {max($top_end, $second_end) + 16.0}]
set channel_top [expr {0.7 + $pitch * ([llength $buses] - 1) + 0.3}]
set near_drops [list [expr {$bank_x - 3.5}] [expr {$bank_x - 6.5}]]
set far_drops [list [expr {$bank_x - 9.5}] [expr {$bank_x - 12.5}]]
set half [expr {$unit_pitch / 2.0}]
# One VSS strap right of every row, shared by all four
set strap [expr {$bank_x + $half + 6 * $unit_pitch + 6.5}]
set quarter [expr {$unit_pitch / 4.0}]
lassign [bank SP 1 [expr {$channel_top + 1.5}] mid_ip QP 0 $near_drops SK {0 1 2 3 4 5 6}] end_p outer_p
lassign [bank SN -1 -2.0 mid_in QN $half $near_drops SK {1 0 3 2 5 4 6}] end_n outer_n
lassign [bank DP 1 $outer_p mid_qn IP [expr {3 * $quarter}] $far_drops VSS {0 1 2 3 4 5 6}] end_dp outer_dp
lassign [bank DN -1 $outer_n mid_qp IN $quarter $far_drops VSS {1 0 3 2 5 4 6}] end_dn outer_dn
set bank_end [expr {max($end_p, $end_n, $end_dp, $end_dn)}]

# CHANNEL BUSES AND VSS STRAP
# Signal buses stop at the bank drops, SK and VSS buses run under the banks.
set bus_left -13.0
set ports {FP FN IP IN QP QN SK0 SK1 SK2 SK3 SK4 SK5 SK6 VSS}
set index 0
foreach name $buses {
    set y [expr {0.7 + $pitch * $index}]
    incr index
    if {$name eq {}} continue
    set xs [lsort -real $reach($name)]
    set left [expr {[lindex $xs 0] - 0.5}]
    set right [expr {[lindex $xs end] + 0.5}]
    if {$name in $ports} {set left $bus_left}
    if {$name eq "VSS"} {set right [expr {max($right, $bank_end + 1.0)}]}
    hwire metal3 $y $left $right $bus_width
    if {$name eq "VSS"} {square via2 -12.0 $y 0.4}
}
vwire metal2 -12.0 [bus_y VSS] [bus_y VSS 0] 0.6

# PORTS
set number 1
foreach name {FP FN IP IN QP QN SK0 SK1 SK2 SK3 SK4 SK5 SK6 VSS} {
    set y [bus_y $name]
    box -11.0um [expr {$y - 0.15}]um -10.0um [expr {$y + 0.15}]um
    label $name FreeSans 0.3 0 0 0 c metal3
    port make $number
    incr number
}

select top cell
file mkdir build/gds
gds write build/gds/ppf.gds
quit -noprompt
