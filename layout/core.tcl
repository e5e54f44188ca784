# Core layout: magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/core.tcl
#
# The filter and one VGA cell, read from their GDS and placed as one cell: the filter upside
# down in the middle, the I VGA above it and the Q VGA below it, both mirrored left to right
# and the Q VGA upside down too, so that the two VGAs are mirror images about the filter's
# output channel and their inputs face the filter's output ports. Every place below is worked
# out from the cells' own bounding boxes, port labels and shapes.

gds readonly true
gds read build/gds/ppf.gds
gds read build/gds/vga.gds

proc rect {layer x1 y1 x2 y2} {
    box [expr {min($x1, $x2)}]um [expr {min($y1, $y2)}]um [expr {max($x1, $x2)}]um [expr {max($y1, $y2)}]um
    paint $layer
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc vwire {layer x y1 y2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

proc hwire {layer y x1 x2 width} {
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

# READING THE CELLS
# Centre of a port label, in the cell's own coordinates
proc label_centre {cell name} {
    load $cell
    select top cell
    findlabel $name
    lassign [box values] x1 y1 x2 y2
    select clear
    return [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
}

proc cell_box {cell} {
    load $cell
    select top cell
    set bbox [box values]
    select clear
    return $bbox
}

# What a cell holds in an area, in its own coordinates: the box around every shape and
# subcell that reaches into it ({} for nothing), and whether any of it is TopMetal1
proc contents {cell x1 y1 x2 y2} {
    load $cell
    select top cell
    box ${x1}um ${y1}um ${x2}um ${y2}um
    select clear
    select area
    set found [what -list]
    lassign [select bbox] bx1 by1 bx2 by2
    select clear
    set top_metal [expr {"metal6" in [lindex $found 0] || "via5" in [lindex $found 0]}]
    foreach instance [lindex $found 2] {
        if {[string match cap_cmim* [lindex $instance 1]]} {set top_metal 1}
    }
    if {$bx2 - $bx1 < 0.01} {return [list {} $top_metal]}
    return [list [list $bx1 $by1 $bx2 $by2] $top_metal]
}

set filter_ports {FP FN IP IN QP QN SK0 SK1 SK2 SK3 SK4 SK5 SK6 VSS}
set vga_ports {INP INN SP SN D0 D1 D2 D3 DB0 DB1 DB2 DB3 NEG REF LPB QON NBHV NBLV VCC VDDD VSS}
foreach name $filter_ports {set filter_label($name) [label_centre ppf $name]}
foreach name $vga_ports {set vga_at($name) [label_centre vga $name]}
lassign [cell_box ppf] filter_left filter_bottom filter_right filter_top
lassign [cell_box vga] vga_left vga_bottom vga_right vga_top

# The filter's VSS bus, which runs the whole channel: its right end
lassign $filter_label(VSS) x y
lassign [lindex [contents ppf $x [expr {$y - 0.05}] $filter_right [expr {$y + 0.05}]] 0] - - vss_end -

# PLACEMENT
# The core's coordinates are the filter's, upside down: filter (x, y) is core (x, -y).
# The I VGA's (x, y) is core (vx - x, iy + y), the Q VGA's is core (vx - x, qy - y).
proc at_f {point} {
    lassign $point x y
    return [list $x [expr {-$y}]]
}
proc at_i {point} {
    global vx iy
    lassign $point x y
    return [list [expr {$vx - $x}] [expr {$iy + $y}]]
}
proc at_q {point} {
    global vx qy
    lassign $point x y
    return [list [expr {$vx - $x}] [expr {$qy - $y}]]
}
foreach name $filter_ports {set filter_at($name) [at_f $filter_label($name)]}

# The VGA's positive input lies nearest the filter's left edge, where the output buses end,
# with room for the wires' via stacks between. The VGAs are mirror images about the middle of
# the four output buses (the filter's centre tap), each as close to the filter as their shapes
# allow, strip by strip across the filter's width, and no closer to each other than the gap.
set gap 2.0
set stack_room 2.0
set strip 2.0
set mid_y [expr {([lindex $filter_at(IP) 1] + [lindex $filter_at(IN) 1] + [lindex $filter_at(QP) 1] + [lindex $filter_at(QN) 1]) / 4.0}]
set vx [expr {$filter_left - $stack_room + [lindex $vga_at(INP) 0]}]
set iy [expr {$mid_y + $gap / 2.0 - $vga_bottom}]
for {set x $filter_left} {$x < $filter_right} {set x [expr {$x + $strip}]} {
    set shapes [lindex [contents ppf $x $filter_bottom [expr {$x + $strip}] $filter_top] 0]
    if {$shapes eq {}} continue
    lassign $shapes - low - high
    # the VGA's lowest shape over this strip, in its own coordinates
    set over [lindex [contents vga [expr {$vx - $x - $strip}] $vga_bottom [expr {$vx - $x}] $vga_top] 0]
    if {$over eq {}} continue
    set vga_low [lindex $over 1]
    # above: the filter's top in the core is -low; below: its bottom is -high
    set iy [expr {max($iy, -$low + $gap - $vga_low, 2.0 * $mid_y + $high + $gap - $vga_low)}]
}
set qy [expr {2.0 * $mid_y - $iy}]
puts [format "core: the VGA input pins lie %.1f um above and below the filter's centre tap" \
    [expr {$iy + [lindex $vga_at(INP) 1] - $mid_y}]]

cellname create core
load core
box 0um 0um 0um 0um
getcell ppf v child 0um 0um parent 0um 0um
identify xppf
select clear
box 0um 0um 0um 0um
getcell vga h child 0um 0um parent ${vx}um ${iy}um
identify xvgai
select clear
box 0um 0um 0um 0um
getcell vga 180 child 0um 0um parent ${vx}um ${qy}um
identify xvgaq
select clear

# VIA STACKS
proc stack35 {x y} {
    square via3 $x $y 0.3
    square metal4 $x $y 0.6
    square via4 $x $y 0.4
    square metal5 $x $y 0.8
}
proc stack57 {x y} {
    square via5 $x $y 0.62
    square metal6 $x $y 1.9
    square via6 $x $y 1.9
    square metal7 $x $y 2.0
}

# FILTER OUTPUTS TO THE VGA INPUTS
# Each output bus is carried on Metal3 past the filter's left end to a via stack, and from there
# on narrow Metal5, which of the metals above the filter's buses has the least capacitance per
# length, straight up (I) or down (Q) to the VGA's input pin over its follower's base. The filter
# being upside down, IN leaves from the channel's top output bus and IP from its bottom one, and
# both climb; QN and QP leave from the two between and descend. IP and IN climb in the columns
# under the positive and negative pins; QP and QN descend just beside them on the filter's side,
# where each runs beside an I wire only between their buses, and step over to their pins at the
# bottom. So the two climbing wires and the two descending wires each lie a pin pitch apart, IP
# is the longest climb and QN the longest descent, IN and QP the shortest, and the I pair and the
# Q pair come out of one total length. IP climbs past the ends of the QN and IN buses, and QP and
# QN descend past the ends of IP's and IN's: these are the places where one output's wire crosses
# another's Metal3, at right angles.
set leg 0.3
set bus_width 0.4
lassign [at_i $vga_at(INP)] p_column pin_i
lassign [at_q $vga_at(INP)] - pin_q
set n_column [lindex [at_i $vga_at(INN)] 0]
set qp_column [expr {$p_column + 1.2}]
set qn_column [expr {$n_column + 1.2}]

proc output_leg {port column pin_x pin_y} {
    global filter_at bus_width leg
    lassign $filter_at($port) x y
    hwire metal3 $y [expr {$column - 0.25}] $x $bus_width
    stack35 $column $y
    set toward [expr {$pin_y > $y ? 1 : -1}]
    vwire metal5 $column $y [expr {$pin_y + $toward * $leg / 2.0}] $leg
    if {$pin_x != $column} {
        hwire metal5 $pin_y [expr {min($column, $pin_x) - $leg / 2.0}] [expr {max($column, $pin_x) + $leg / 2.0}] $leg
    }
    global filter_left
    puts [format "core: %s wire, %.1f um of Metal3 past the filter, %.1f um of Metal5 up or down, %.1f um across" \
        $port [expr {$filter_left - $column}] [expr {abs($pin_y - $y)}] [expr {abs($pin_x - $column)}]]
}
output_leg IP $p_column $p_column $pin_i
output_leg IN $n_column $n_column $pin_i
output_leg QP $qp_column $p_column $pin_q
output_leg QN $qn_column $n_column $pin_q

# SUMMING NODE
# Each VGA's SP and SN buses cross its whole unit array on Metal4. A via stack on the lowest
# bus of each net, over the array, rises to TopMetal2, which drops straight to the middle,
# where the two VGAs' wires meet: the summing node lies on the mirror axis, and the buses
# themselves carry the current across. The two columns lie over the array's far half, apart
# from each other and from the VGA's capacitor plates (TopMetal1), and far from the inputs.
set tm2 2.0
set sum_gap 40.0
proc bus_span {net} {
    # from the VGA's label of a net to the far end of the unit strips its bus crosses
    global vga_at vga_right
    lassign $vga_at($net) x y
    lassign [lindex [contents vga $x [expr {$y - 0.05}] $vga_right [expr {$y + 0.05}]] 0] x1 - x2 -
    return [list $x1 $x2]
}
proc free_column {from step} {
    # first VGA x, from 'from' in steps of 'step', with 3 um either side free of TopMetal1
    global vga_bottom vga_top
    for {set x $from} {abs($x) < 2000} {set x [expr {$x + $step}]} {
        if {![lindex [contents vga [expr {$x - 3.0}] $vga_bottom [expr {$x + 3.0}] $vga_top] 1]} {
            return $x
        }
    }
    error "no free column for the summing node"
}
lassign [bus_span SP] - sp_end
lassign [bus_span SN] - sn_end
set bus_end [expr {min($sp_end, $sn_end)}]
set outer_vga [free_column [expr {$bus_end - 3.0}] -1.0]
set inner_vga [free_column [expr {$outer_vga - $sum_gap}] -1.0]
load core
foreach {net vga_x} [list SN $inner_vga SP $outer_vga] {
    foreach side {i q} {
        lassign [at_$side [list $vga_x [lindex $vga_at($net) 1]]] x y
        square via4 $x $y 0.4
        square metal5 $x $y 0.8
        stack57 $x $y
    }
    lassign [at_i [list $vga_x [lindex $vga_at($net) 1]]] x top
    lassign [at_q [list $vga_x [lindex $vga_at($net) 1]]] x bottom
    vwire metal7 $x [expr {$bottom - $tm2 / 2.0}] [expr {$top + $tm2 / 2.0}] $tm2
    set sum_at($net) [list $x $mid_y]
    puts [format "core: %s column %.1f um of TopMetal2 from VGA to VGA" $net [expr {$top - $bottom}]]
}

# SHARED NETS
# The supply and bias ports of each VGA start at the end of its tracks over the filter. Each is
# carried on Metal4 past that end and past the filter's far end to a Metal5 riser that joins
# the two VGAs; the filter's VSS bus joins the innermost riser on Metal3 at its far end. QON,
# which leaves on its strap at the top of each VGA, rises to TopMetal2 there and joins the
# other VGA's on a TopMetal2 riser beyond the rest.
set riser_nets {VSS VCC VDDD LPB NBHV NBLV}
set riser_width {VSS 2.0 VCC 2.0 VDDD 0.6 LPB 0.6 NBHV 0.6 NBLV 0.6}
set x [expr {$filter_right + $gap + 1.0}]
foreach net $riser_nets {
    set width [dict get $riser_width $net]
    set x [expr {$x + $width / 2.0}]
    set riser($net) $x
    lassign [at_i $vga_at($net)] start top
    lassign [at_q $vga_at($net)] start bottom
    foreach y [list $top $bottom] {
        hwire metal4 $y $start [expr {$x + 0.3}] 0.5
        square via4 $x $y 0.4
    }
    vwire metal5 $x [expr {$bottom - 0.4}] [expr {$top + 0.4}] $width
    set shared_at($net) [list $x $mid_y]
    set x [expr {$x + $width / 2.0 + 1.2}]
}
set y [lindex [at_f [list 0 [lindex $filter_label(VSS) 1]]] 1]
hwire metal3 $y [expr {$vss_end - 0.5}] [expr {$riser(VSS) + 0.25}] $bus_width
square via3 $riser(VSS) $y 0.3
square metal4 $riser(VSS) $y 0.6
square via4 $riser(VSS) $y 0.4

set qon_column [expr {$x + 3.0}]
foreach side {i q} {
    lassign [at_$side $vga_at(QON)] start y
    stack57 $start $y
    hwire metal7 $y [expr {$start - $tm2 / 2.0}] [expr {$qon_column + $tm2 / 2.0}] $tm2
}
lassign [at_i $vga_at(QON)] - top
lassign [at_q $vga_at(QON)] - bottom
vwire metal7 $qon_column [expr {$bottom - $tm2 / 2.0}] [expr {$top + $tm2 / 2.0}] $tm2
set shared_at(QON) [list $qon_column $mid_y]

# PORTS
# Every port of the core's schematic, labelled in this cell on the metal that carries it
set pins {}
foreach net {FP FN SK0 SK1 SK2 SK3 SK4 SK5 SK6} {
    lappend pins $net metal3 $filter_at($net)
}
foreach net {SP SN} {
    lappend pins $net metal7 $sum_at($net)
}
foreach net $riser_nets {
    lappend pins $net metal5 $shared_at($net)
}
lappend pins QON metal7 $shared_at(QON)
foreach {side prefix} {i I q Q} {
    foreach bit {0 1 2 3} {
        lappend pins ${prefix}M$bit metal5 [at_$side $vga_at(D$bit)]
        lappend pins ${prefix}MB$bit metal5 [at_$side $vga_at(DB$bit)]
    }
    lappend pins ${prefix}NEG metal4 [at_$side $vga_at(NEG)]
    lappend pins REF$prefix metal5 [at_$side $vga_at(REF)]
}
foreach {net layer point} $pins {
    set pin($net) [list $layer $point]
}
set order {FP FN SP SN SK0 SK1 SK2 SK3 SK4 SK5 SK6 IM0 IM1 IM2 IM3 IMB0 IMB1 IMB2 IMB3 INEG QM0 QM1 QM2 QM3 QMB0 QMB1 QMB2 QMB3 QNEG REFI REFQ LPB QON NBHV NBLV VCC VDDD VSS}
set number 1
foreach net $order {
    lassign $pin($net) layer point
    lassign $point x y
    set size [expr {$layer eq "metal7" ? 2.0 : 0.3}]
    square $layer $x $y $size
    box [expr {$x - 0.15}]um [expr {$y - 0.15}]um [expr {$x + 0.15}]um [expr {$y + 0.15}]um
    label $net FreeSans 0.3 0 0 0 c $layer
    port make $number
    incr number
}

select top cell
file mkdir build/gds
gds write build/gds/core.gds
quit -noprompt
