# Polyphase filter layout: magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/ppf.tcl

gds readonly true
cellname create ppf
load ppf
snap internal

# CHANNEL
# Metal3 buses, one per net. Each pair of an output and the net across its
# second-stage capacitor shares a lane, so their coupling adds to that
# capacitor, and VSS shields the pairs from each other.
set buses {VSS SK0 SK1 SK2 SK3 SK4 SK5 SK6 VSS QN mid_in VSS QP mid_ip VSS IN mid_qp VSS IP mid_qn VSS qcm FN FP}
set pitch 1.4
set bus_width 0.6
set top_row 35.0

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

# Metal2 tap from y down or up to the net's bus
proc tap2 {net x y {lowest 1}} {
    set target [bus_y $net $lowest]
    vwire metal2 $x $y $target
    square via2 $x $target 0.3
}

# Metal4 tap from a via4 at x y to the net's bus
proc tap4 {net x y} {
    set target [bus_y $net 0]
    vwire metal4 $x $y $target 0.4
    square via3 $x $target 0.4
}

# Top plate of a MIM cell: TopMetal1 out to a TopVia1 landing on the right
proc top_plate {xc yc half_plate} {
    set landing [expr {$xc + $half_plate + 0.8}]
    hwire metal6 $yc $xc [expr {$landing + 0.82}] 1.64
    square metal6 $landing $yc 1.64
    square via5 $landing $yc 0.8
    return $landing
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
    place $name rhigh {w 0.5 l 2 bar 0 guard 0} $x $centre
    tap2 $low $x [expr {$centre - 1.28}] 0
    set top [expr {$centre + 1.28}]
    hwire metal2 $top $x [expr {$x + 0.8}]
    tap2 $high [expr {$x + 0.8}] $top 0
}

# FILTER CAPACITORS ABOVE THE CHANNEL
# Bottom plates leave on a Metal5 tab below the plate, top plates on
# TopMetal1 to the right; both reach the channel on Metal4.
set x 52.0
set previous_edge {}
foreach {name side top bottom} {
    C1IP 7.69 mid_ip qcm
    C1QP 7.69 mid_qp FP
    C1IN 7.69 mid_in qcm
    C1QN 7.69 mid_qn FN
    C2IP 5.39 IP mid_qn
    C2QP 3.78 QP mid_ip
    C2IN 5.39 IN mid_qp
    C2QN 3.78 QN mid_in
} {
    set half_plate [expr {$side / 2.0 + 0.6}]
    set half_contact [expr {$side / 2.0 - 0.2}]
    if {$previous_edge ne {}} {
        set x [expr {$previous_edge + 1.64 + $half_contact}]
    }
    set yc [expr {$top_row + 2.0 + $half_plate}]
    place $name cap_cmim [list w $side l $side] $x $yc

    set tab [expr {$x - $half_plate / 2.0}]
    vwire metal5 $tab [expr {$top_row + 0.2}] [expr {$yc - $half_plate}] 0.6
    square via4 $tab [expr {$top_row + 0.6}] 0.4
    tap4 $bottom $tab [expr {$top_row + 0.6}]

    set landing [top_plate $x $yc $half_plate]
    vwire metal5 $landing [expr {$yc - 1.3}] [expr {$yc + 0.4}] 0.8
    square via4 $landing [expr {$yc - 1.0}] 0.4
    tap4 $top $landing [expr {$yc - 1.0}]

    set previous_edge [expr {$landing + 0.82}]
}
set top_end $previous_edge

# SKEW BANK BELOW THE CHANNEL
# Each unit is a column: Ca (mid node to node a), the switch, Cb (output to
# node b), and the two rhigh returns on the right. The top plates land on
# TopMetal1 beside their plate and climb to the channel on Metal2.
proc climb {net x y} {
    # TopVia1 landing at x y, stacked down to Metal2 going up
    square via5 $x $y 0.8
    vwire metal5 $x [expr {$y - 0.4}] [expr {$y + 1.2}] 0.8
    square via4 $x [expr {$y + 0.9}] 0.4
    vwire metal4 $x [expr {$y + 0.6}] [expr {$y + 2.1}] 0.5
    square via3 $x [expr {$y + 1.8}] 0.4
    vwire metal3 $x [expr {$y + 1.5}] [expr {$y + 3.0}] 0.5
    square via2 $x [expr {$y + 2.7}] 0.3
    tap2 $net $x [expr {$y + 2.7}]
}

proc unit {name x0 side width gate upper lower} {
    global rail_bottom
    set half_plate [expr {$side / 2.0 + 0.6}]
    set rail [expr {$width / 2.0 + 0.6}]
    if {$rail < 3.9} {set rail 3.9}

    # Ca and node a
    set ya [expr {-1.5 - $half_plate}]
    place C${name}A cap_cmim [list w $side l $side] $x0 $ya
    set landing [expr {$x0 + $half_plate + 0.8}]
    hwire metal6 $ya $x0 [expr {$landing + 0.82}] 1.64
    square metal6 $landing $ya 1.64
    climb $upper $landing $ya
    set edge [expr {$ya - $half_plate}]
    vwire metal5 $x0 [expr {$edge - 2.0}] [expr {$edge + 0.2}] 0.6
    square via4 $x0 [expr {$edge - 0.5}] 0.4
    vwire metal4 $x0 [expr {$edge - 1.7}] [expr {$edge - 0.2}] 0.5
    set node_a [expr {$edge - 1.4}]
    square via3 $x0 $node_a 0.4

    # Switch
    set ys [expr {$node_a - $rail}]
    place M${name} sg13_lv_nmos [list w $width l 0.13 nf 1] $x0 $ys
    set gate_top [expr {$ys + $width / 2.0 + 0.22}]
    tap2 $gate $x0 $gate_top
    set drain [expr {$ys + $width / 2.0 - 0.15}]
    set source [expr {$ys - $width / 2.0 + 0.15}]
    square via2 [expr {$x0 - 0.255}] $drain 0.2
    square via2 [expr {$x0 + 0.255}] $source 0.2
    vwire metal3 [expr {$x0 - 0.255}] $drain $node_a 0.2

    # Cb and node b
    set node_b [expr {$ys - $rail}]
    set yb [expr {$node_b - 1.4 - $half_plate}]
    place C${name}B cap_cmim [list w $side l $side] $x0 $yb
    set edge [expr {$yb + $half_plate}]
    vwire metal5 $x0 [expr {$edge - 0.2}] [expr {$edge + 2.0}] 0.6
    square via4 $x0 [expr {$edge + 0.5}] 0.4
    vwire metal4 $x0 [expr {$edge + 0.2}] [expr {$edge + 1.7}] 0.5
    square via3 $x0 $node_b 0.4
    vwire metal3 [expr {$x0 + 0.255}] $source $node_b 0.2
    set landing [expr {$x0 - $half_plate - 0.8}]
    hwire metal6 $yb [expr {$landing - 0.82}] $x0 1.64
    square metal6 $landing $yb 1.64
    climb $lower $landing $yb

    # Returns to VSS
    set xa [expr {$x0 + $half_plate + 2.2}]
    set xb [expr {$xa + 1.0}]
    hwire metal3 $node_a [expr {$x0 - 0.355}] $xa
    hwire metal3 $node_b [expr {$x0 + 0.105}] $xb
    foreach {resistor xr node} [list R${name}A $xa $node_a R${name}B $xb $node_b] {
        set centre [expr {$node - 4.5}]
        place $resistor rhigh {w 0.5 l 7 bar 0 guard 0} $xr $centre
        vwire metal3 $xr $node [expr {$centre + 3.74}]
        square via2 $xr [expr {$centre + 3.74}] 0.2
        vwire metal2 $xr [expr {$centre - 3.74}] [expr {$centre - 3.74 - 0.5}]
        lappend rail_bottom [list $xr [expr {$centre - 3.74}]]
    }
    lappend rail_bottom [list {} [expr {$yb - $half_plate}]]
    return [expr {$xb + 0.25}]
}

set rail_bottom {}
set units {
    DP  8.73 17.36 VSS mid_qn IP
    SP0 2.72 1.73 SK0 mid_ip QP
    SN0 2.72 1.73 SK0 mid_in QN
    SN1 2.86 1.91 SK1 mid_in QN
    SP1 2.86 1.91 SK1 mid_ip QP
    SP2 3.02 2.12 SK2 mid_ip QP
    SN2 3.02 2.12 SK2 mid_in QN
    SN3 3.20 2.38 SK3 mid_in QN
    SP3 3.20 2.38 SK3 mid_ip QP
    SP4 3.40 2.68 SK4 mid_ip QP
    SN4 3.40 2.68 SK4 mid_in QN
    SN5 3.63 3.04 SK5 mid_in QN
    SP5 3.63 3.04 SK5 mid_ip QP
    SP6 3.89 3.49 SK6 mid_ip QP
    SN6 3.89 3.49 SK6 mid_in QN
    DN  8.73 17.36 VSS mid_qp IN
}
set x0 {}
set right_end 52.0
foreach {name side width gate upper lower} $units {
    set half_plate [expr {$side / 2.0 + 0.6}]
    if {$x0 eq {}} {
        set x0 [expr {52.0 + $half_plate + 2.5}]
    } else {
        set x0 [expr {max($x0 + $previous_half + $half_plate + 5.0, $right_end + $half_plate + 2.5)}]
    }
    set right_end [unit $name $x0 $side $width $gate $upper $lower]
    set previous_half $half_plate
}

# VSS RAIL AND SUBSTRATE TIE
set lowest 0
foreach item $rail_bottom {
    set lowest [expr {min($lowest, [lindex $item 1])}]
}
set rail [expr {$lowest - 1.5}]
set left 50.0
set right [expr {$right_end + 1.0}]
foreach item $rail_bottom {
    lassign $item xr yr
    if {$xr ne {}} {vwire metal2 $xr $yr $rail}
}
hwire metal2 $rail $left $right 1.0
square via1 $left $rail 0.3
rect via1 $left [expr {$rail - 0.15}] $right [expr {$rail + 0.15}]
rect metal1 $left [expr {$rail - 2.2}] $right [expr {$rail + 0.5}]
rect ptap $left [expr {$rail - 2.1}] $right [expr {$rail - 1.2}]
rect ptapc [expr {$left + 0.2}] [expr {$rail - 1.8}] [expr {$right - 0.2}] [expr {$rail - 1.5}]
vwire metal2 $left $rail [bus_y VSS] 1.0
square via2 $left [bus_y VSS] 0.4

# CHANNEL BUSES AND VSS STRAP
set bus_left -13.0
set bus_right [expr {max($top_end, $right_end) + 1.0}]
set index 0
foreach name $buses {
    hwire metal3 [expr {0.7 + $pitch * $index}] $bus_left $bus_right $bus_width
    if {$name eq "VSS"} {square via2 -12.0 [expr {0.7 + $pitch * $index}] 0.4}
    incr index
}
vwire metal2 -12.0 [bus_y VSS] [bus_y VSS 0] 0.6

# PORTS
set number 1
foreach name {FP FN IP IN QP QN SK0 SK1 SK2 SK3 SK4 SK5 SK6 VSS} {
    set y [bus_y $name]
    box -11.0um [expr {$y - 0.3}]um -10.0um [expr {$y + 0.3}]um
    label $name FreeSans 0.3 0 0 0 c metal3
    port make $number
    incr number
}

select top cell
file mkdir build/gds
gds write build/gds/ppf.gds
quit -noprompt
