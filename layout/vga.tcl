# VGA layout: magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/vga.tcl

gds readonly true
gds read $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds

proc rect {layer x1 y1 x2 y2} {
    box [expr {min($x1, $x2)}]um [expr {min($y1, $y2)}]um [expr {max($x1, $x2)}]um [expr {max($y1, $y2)}]um
    paint $layer
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {width 0.4}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

proc hwire {layer y x1 x2 {width 0.4}} {
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

# Moves the selected cell so that its bounding box is centred on x y
proc centre_on {x y} {
    set bbox [box values]
    set width [expr {[lindex $bbox 2] - [lindex $bbox 0]}]
    set height [expr {[lindex $bbox 3] - [lindex $bbox 1]}]
    move to [expr {$x - $width / 2.0}]um [expr {$y - $height / 2.0}]um
}

# Kit device from its generator, centred on x y
proc place {name device params x y {turn 0}} {
    box 0um 0um 0um 0um
    magic::gencell sg13g2::$device $name {*}$params
    select cell $name
    if {$turn == 90} {rotate 90}
    if {$turn == 180} {upsidedown}
    centre_on $x $y
    select clear
}

# The kit's npn13G2 (Nx = 1) with its emitter at x y
proc npn {name x y} {
    box 0um 0um 0um 0um
    getcell npn13G2
    select cell [lindex [what -list] 2 end 0]
    identify $name
    move to [expr {$x - 3.28}]um [expr {$y - 3.26}]um
    select clear
}

# Metal1 pin to Metal4 through a via stack, with the pads that the area rules need
proc up14 {x y} {
    square via1 $x $y 0.3
    rect metal2 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
    square via2 $x $y 0.3
    rect metal3 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
    square via3 $x $y 0.3
}

# Metal2 line to Metal4
proc up24 {x y} {
    square via2 $x $y 0.2
    rect metal3 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
    square via3 $x $y 0.3
}

# UNIT CELL
# A strip of ten stacked HBTs with its DAC devices below. Shared nets cross
# the strip on Metal4 at the height of their terminals, so the fifteen strips
# side by side form the buses. Collector, base and emitter nets that stay in
# the unit run on three Metal3 lanes over the emitters.
cellname create vga_unit
load vga_unit
snap internal

set pitch 7.2
set row_pitch 7.5
set half_strip 3.6
set rows {
    Qca VCC QON cda
    Qda cda BP td
    Qla ca BP t
    Qu1 SP GP ca
    Qu2 SN GN ca
    Qu4 SP GN cb
    Qu3 SN GP cb
    Qlb cb BN t
    Qdb cdb BN td
    Qcb VCC QON cdb
}
array set lane {cda -0.6 ca -0.6 cb -0.6 cdb -0.6 t 0.0 td 0.6}
set shared {VCC QON BP BN SP SN GP GN}
set lane_bottom -72.3

# The signal buses are drawn at the minimum width to keep their capacitance down
set signal_nets {BP BN SP SN}
proc bus_width {net} {
    global signal_nets
    expr {[lsearch -exact $signal_nets $net] >= 0 ? 0.2 : 0.4}
}

proc bus {net y} {
    global half_strip
    hwire metal4 $y -$half_strip $half_strip [bus_width $net]
}

set index 0
foreach {name collector base emitter} $rows {
    set y [expr {-$index * $row_pitch}]
    npn $name 0 $y

    # Collector
    set cy [expr {$y + 1.13}]
    if {[lsearch -exact $shared $collector] >= 0} {
        rect metal1 -1.45 [expr {$y + 1.01}] -0.9 [expr {$y + 1.25}]
        up14 -1.3 $cy
        bus $collector $cy
    } else {
        set x $lane($collector)
        square via1 $x $cy 0.3
        rect metal2 [expr {$x - 0.15}] [expr {$cy - 0.15}] [expr {$x + 0.15}] [expr {$cy + 0.37}]
        square via2 $x $cy 0.3
        lappend ends($collector) $cy
    }

    # Base
    set by [expr {$y - 1.14}]
    rect metal1 0.9 [expr {$y - 1.26}] 1.45 [expr {$y - 1.02}]
    up14 1.3 $by
    bus $base $by

    # Emitter
    square via2 $lane($emitter) $y 0.3
    lappend ends($emitter) $y
    incr index
}

foreach net {cda ca cb cdb} {
    set ys [lsort -real $ends($net)]
    vwire metal3 $lane($net) [expr {[lindex $ys 0] - 0.2}] [expr {[lindex $ys end] + 0.2}] 0.3
}
foreach net {t td} {
    set ys [lsort -real $ends($net)]
    vwire metal3 $lane($net) [expr {$lane_bottom - 1.6}] [expr {[lindex $ys end] + 0.2}] 0.3
}

# DAC DEVICES
set ms_x -1.2
set md_x 1.2
set switch_y -75.8
set bleed_x 2.6
set bleed_y -76.8
set mu_y -98.5
set tail_y $lane_bottom
set u_y -76.3
set nbl_y -76.8
set vss2_y -81.25
set line_y {D0 -82.3 D1 -83.0 D2 -83.7 D3 -84.4 DB0 -85.1 DB1 -85.8 DB2 -86.5 DB3 -87.2}
set gate_bottom -87.5
set vss_y -98.0
set ref_y -109.12
set bottom_tie_y -111.5

place Ms sg13_lv_nmos {w 5 l 0.13 nf 1 topc 0} $ms_x $switch_y
place Md sg13_lv_nmos {w 5 l 0.13 nf 1 topc 0} $md_x $switch_y
# Mu is drawn with the finger of the bias cell's reference diodes, because the model's
# current follows the finger width as well as the total width.
place Mu sg13_lv_nmos {w 20 l 1 nf 2 botc 0} 0 $mu_y 180
place Mbt sg13_lv_nmos {w 0.4 l 8 nf 1} -$bleed_x $bleed_y 90
place Mbd sg13_lv_nmos {w 0.4 l 8 nf 1} $bleed_x $bleed_y 90

# Tails: switch drains and bleed tops join the t and td lanes
foreach {side x drain} [list -1 -$bleed_x [expr {$ms_x - 0.255}] 1 $bleed_x [expr {$md_x - 0.255}]] {
    set top [expr {$bleed_y + 4.19}]
    vwire metal1 $x [expr {$top - 0.1}] [expr {$top + 0.45}] 0.2
    vwire metal2 $x [expr {$top - 0.1}] [expr {$top + 0.65}] 0.2
    square via2 $x [expr {$top + 0.35}] 0.2
    vwire metal3 $x [expr {$top + 0.15}] [expr {$tail_y + 0.15}] 0.3
    set lane_x [expr {$side < 0 ? 0.0 : 0.6}]
    hwire metal3 $tail_y $x $lane_x 0.3
    set drain_y [expr {$switch_y + 2.2}]
    square via2 $drain $drain_y 0.2
    set far [expr {$drain < $lane_x ? $drain - 0.2 : $drain + 0.2}]
    hwire metal3 $drain_y $far $lane_x 0.3
}

# DAC node u
square via2 [expr {$ms_x + 0.255}] $u_y 0.2
square via2 [expr {$md_x + 0.255}] $u_y 0.2
hwire metal3 $u_y [expr {$ms_x + 0.1}] [expr {$md_x + 0.4}] 0.3
set drain_top [expr {$mu_y + 10.065 - 0.2}]
square via2 0 $drain_top 0.2
vwire metal3 0 [expr {$drain_top - 0.15}] [expr {$u_y + 0.15}] 0.3

# Unit source to VSS and REF
foreach dx {-1.38 1.38} {
    square via2 $dx $vss_y 0.2
}
hwire metal3 $vss_y -$half_strip $half_strip 0.4
foreach dx {-0.69 0.69} {
    set pad [expr {$mu_y - 10.22}]
    vwire metal2 $dx $pad [expr {$pad - 0.9}] 0.2
    square via2 $dx $ref_y 0.2
}
hwire metal3 $ref_y -$half_strip $half_strip 0.3

# Switch gates reach down across the D and DB lines; the array picks one of each
foreach x [list $ms_x $md_x] {
    vwire metal2 $x [expr {$switch_y - 2.72}] $gate_bottom 0.2
}
foreach {net y} $line_y {
    hwire metal4 $y -$half_strip $half_strip 0.3
}

# Bleed gates to NBL, bleed sources to VSS
foreach x [list -$bleed_x $bleed_x] side {-1 1} {
    set gx [expr {$x + $side * 0.42}]
    square via2 $gx $nbl_y 0.2
    rect metal3 [expr {$gx - 0.15}] [expr {$nbl_y - 0.25}] [expr {$gx + 0.15}] [expr {$nbl_y + 0.25}]
    square via3 $gx $nbl_y 0.3
    set bottom [expr {$bleed_y - 4.19}]
    vwire metal1 $x [expr {$bottom + 0.1}] [expr {$bottom - 0.45}] 0.2
    vwire metal2 $x [expr {$bottom + 0.1}] [expr {$bottom - 0.65}] 0.2
    up24 $x $vss2_y
}
hwire metal4 $nbl_y -$half_strip $half_strip 0.4
hwire metal4 $vss2_y -$half_strip $half_strip 0.4

# Substrate ties above the HBTs, between HBTs and MOS, and at the bottom
foreach y [list 4.6 -71.5 $bottom_tie_y] {
    rect ptap -$half_strip [expr {$y - 0.3}] $half_strip [expr {$y + 0.3}]
    rect ptapc [expr {0.2 - $half_strip}] [expr {$y - 0.15}] [expr {$half_strip - 0.2}] [expr {$y + 0.15}]
    rect metal1 -$half_strip [expr {$y - 0.3}] $half_strip [expr {$y + 0.3}]
}
foreach y {4.6 -71.5} {
    up14 -2.0 $y
    up14 2.0 $y
    hwire metal4 $y -$half_strip $half_strip 0.4
}
up14 -2.0 $bottom_tie_y
up14 2.0 $bottom_tie_y
hwire metal4 $bottom_tie_y -$half_strip $half_strip 0.4

# TOP CELL
cellname create vga
load vga
snap internal

# UNIT ARRAY
# Fifteen strips in common-centroid order: every slice has its centroid on
# the middle strip, which is slice 1.
set order {3 2 3 1 3 2 3 0 3 2 3 1 3 2 3}
set index 0
foreach bit $order {
    set x [expr {$index * $pitch}]
    box 0um 0um 0um 0um
    getcell vga_unit child 0 0 parent ${x}um 0um
    select clear
    foreach {net y} $line_y {
        if {$net eq "D$bit"} {up24 [expr {$x + $ms_x}] $y}
        if {$net eq "DB$bit"} {up24 [expr {$x + $md_x}] $y}
    }
    incr index
}
set array_left -$half_strip
set array_right [expr {14 * $pitch + $half_strip}]

# Metal5 straps left of the array join the buses of a net and carry it down.
# BN and BP run the full height, so they stand between short straps and empty
# places (-), apart from each other and from the summing nets.
set straps {VSS VCC SP SN GP GN QON NBL REF - BN - D0 D1 D2 D3 DB0 DB1 DB2 DB3 - BP}
proc strap_x {net} {
    global straps
    set index [lsearch -exact $straps $net]
    if {$index < 0} {error "no strap for $net"}
    return [expr {-4.6 - 0.9 * $index}]
}

# Bus heights by net: Metal4 unless listed under Metal3
set index 0
foreach {name collector base emitter} $rows {
    set y [expr {-$index * $row_pitch}]
    if {[lsearch -exact $shared $collector] >= 0} {lappend metal4_buses $collector [expr {$y + 1.13}]}
    lappend metal4_buses $base [expr {$y - 1.14}]
    incr index
}
lappend metal4_buses NBL $nbl_y VSS $vss2_y VSS 4.6 VSS -71.5 VSS $bottom_tie_y
foreach {net y} $line_y {lappend metal4_buses $net $y}
set metal3_buses [list VSS $vss_y REF $ref_y]

set strap_bottom [expr {$bottom_tie_y - 5.0}]
foreach {net y} $metal4_buses {
    set x [strap_x $net]
    hwire metal4 $y [expr {$x - 0.3}] $array_left [expr {max(0.3, [bus_width $net])}]
    square via4 $x $y 0.4
    lappend strap_ys($net) $y
}
foreach {net y} $metal3_buses {
    set x [strap_x $net]
    hwire metal3 $y [expr {$x - 0.3}] $array_left 0.4
    square via3 $x $y 0.3
    square metal4 $x $y 0.6
    square via4 $x $y 0.4
    lappend strap_ys($net) $y
}
# Straps of nets that leave only through a port span just their buses
foreach net [lsearch -all -inline -exact -not $straps -] {
    set top [expr {[tcl::mathfunc::max {*}$strap_ys($net)] + 0.4}]
    set bottom [expr {[tcl::mathfunc::min {*}$strap_ys($net)] - 0.4}]
    if {[lsearch -exact {VSS VCC BP BN GP GN NBL} $net] >= 0} {set bottom $strap_bottom}
    vwire metal5 [strap_x $net] $bottom $top 0.5
}

# PERIPHERY CHANNEL
# Metal4 tracks under the array; devices sit in one row below and reach
# their tracks on Metal2 and Metal3 stubs. Each track spans its own taps.
# The lower-pair bases and the follower emitters take the tracks nearest the
# row, so that their stubs stay short; BP and ep lie left of the BP strap and
# BN and en right of the BN strap, so neither pair of tracks runs side by side.
set tracks {VSS VCC VDDD GP GN NBL NEG negb LPB NBHV NBLV INP INN cf ng pd gx st hold BP BN ep en}
set track_top [expr {$strap_bottom + 0.6}]
proc track_y {net} {
    global tracks track_top
    set index [lsearch -exact $tracks $net]
    if {$index < 0} {error "no track for $net"}
    return [expr {$track_top - 1.2 * $index}]
}
set row_top [expr {[track_y [lindex $tracks end]] - 2.5}]

proc reach {net x} {
    global reach_of
    lappend reach_of($net) $x
}

proc stub2 {net x y {width 0.2}} {
    set ty [track_y $net]
    vwire metal2 $x $y [expr {$ty + 0.15}] $width
    up24 $x $ty
    reach $net $x
}

proc stub3 {net x y} {
    set ty [track_y $net]
    vwire metal3 $x [expr {$y - 0.2}] [expr {$ty + 0.15}] 0.3
    square via3 $x $ty 0.3
    reach $net $x
}

# Straps that the periphery uses land on their tracks
foreach net {VSS VCC BP BN GP GN NBL} {
    set x [strap_x $net]
    vwire metal5 $x [track_y $net] $strap_bottom 0.5
    square via4 $x [track_y $net] 0.4
    reach $net $x
}

# DEVICE ROW
set cursor 2.0
# Next place in the row, rightwards or, with direction -1, leftwards
set direction 1
proc advance {width} {
    global cursor direction
    set start $cursor
    set cursor [expr {$cursor + $direction * ($width + 3.0)}]
    return [expr {$start + $direction * $width / 2.0}]
}

# HBT of the kit with its collector, emitter and base stubs
# The kit cell is symmetric about its emitter, so side -1 takes the base out on the left and
# swaps the collector and emitter stubs
proc hbt {name x c b e {side 1}} {
    global row_top
    set y [expr {$row_top - 4.4}]
    npn $name $x $y
    set xc [expr {$x - $side * 0.6}]
    set xe [expr {$x + $side * 0.6}]
    set xb [expr {$x + $side * 1.3}]
    square via1 $xc [expr {$y + 1.13}] 0.3
    stub2 $c $xc [expr {$y + 1.13}] 0.3
    stub2 $e $xe $y 0.3
    rect metal1 [expr {$x + $side * 0.9}] [expr {$y - 1.26}] [expr {$x + $side * 1.45}] [expr {$y - 1.02}]
    square via1 $xb [expr {$y - 1.14}] 0.3
    rect metal2 [expr {$xb - 0.15}] [expr {$y - 1.49}] [expr {$xb + 0.15}] [expr {$y - 0.99}]
    square via2 $xb [expr {$y - 1.14}] 0.3
    stub3 $b $xb [expr {$y - 1.14}]
}

# Generated MOS: stripes rise to their nets, bottom gate pads are strapped on Metal3.
# A PMOS keeps its top gate contacts, because the kit's generator leaves too little
# pSD beyond a gate without them, so its stripes rise on Metal3 from their middle,
# and its guard ring joins its source net. The gate strap's stub stands left of the device
# (gate_side -1) or right of it (1).
proc mos {name device params pitch count top pad nets gate {ring {}} {gate_side -1}} {
    global row_top
    set width [expr {$count * $pitch + 1.2}]
    set x [advance $width]
    if {$ring eq {}} {
        set y [expr {$row_top - $top - 1.3}]
    } else {
        set y [expr {$row_top - $top - 2.5}]
    }
    place $name $device $params $x $y
    for {set i 0} {$i <= $count} {incr i} {
        set sx [expr {$x + ($i - $count / 2.0) * $pitch}]
        set net [lindex $nets [expr {$i % 2}]]
        if {$ring eq {}} {
            stub2 $net $sx [expr {$y + $top - 0.3}]
        } else {
            square via2 $sx $y 0.2
            stub3 $net $sx $y
        }
    }
    set left [expr {$x + $gate_side * ($count / 2.0 * $pitch + 0.9)}]
    set inner [expr {$x - $gate_side * (($count / 2.0 - 0.5) * $pitch + 0.15)}]
    set py [expr {$y + $pad}]
    for {set i 0} {$i < $count} {incr i} {
        set gx [expr {$x + ($i + 0.5 - $count / 2.0) * $pitch}]
        vwire metal2 $gx $py [expr {$py - 0.8}] 0.2
        square via2 $gx [expr {$py - 0.4}] 0.2
        if {$ring ne {}} {
            vwire metal2 $gx [expr {$y - $pad}] [expr {$y - $pad + 0.8}] 0.2
        }
    }
    hwire metal3 [expr {$py - 0.4}] [expr {min($left, $inner)}] [expr {max($left, $inner)}] 0.3
    stub3 $gate $left [expr {$py - 0.4}]
    if {$ring ne {}} {
        set rx [expr {$x - $ring}]
        square metal1 $rx $y 0.3
        square via1 $rx $y 0.3
        stub2 [lindex $nets 1] $rx $y
    }
    return $x
}

# Resistor laid flat, both ends rising to their nets
proc resistor {name device params length a b} {
    global row_top
    set x [advance [expr {$length + 1.4}]]
    set y [expr {$row_top - 2.5}]
    place $name $device $params $x $y 90
    set end [expr {$length / 2.0 + 0.24}]
    stub2 $a [expr {$x - $end}] $y 0.3
    stub2 $b [expr {$x + $end}] $y 0.3
}

# MIM capacitor: the top plate lands beyond the plate on the side that facing points to, and the
# bottom plate leaves on a tab of its upper edge, a quarter of the plate back from the centre
# (outer) or near the corner on the facing side (inner)
proc mim {name side top bottom {facing 1} {tab outer}} {
    global row_top
    set half [expr {$side / 2.0 + 0.6}]
    set x [advance [expr {2 * $half + 2.5}]]
    set x [expr {$x - $facing * 1.2}]
    set y [expr {$row_top - 2.0 - $half}]
    place $name cap_cmim [list w $side l $side] $x $y

    if {$tab eq "inner"} {
        set tab_x [expr {$x + $facing * ($half - 1.5)}]
    } else {
        set tab_x [expr {$x - $facing * $half / 2.0}]
    }
    set edge [expr {$y + $half}]
    vwire metal5 $tab_x [expr {$edge - 0.2}] [expr {$edge + 1.2}] 0.6
    square via4 $tab_x [expr {$edge + 0.8}] 0.4
    square metal4 $tab_x [expr {$edge + 0.8}] 0.6
    square via3 $tab_x [expr {$edge + 0.8}] 0.3
    stub3 $bottom $tab_x [expr {$edge + 0.8}]

    set landing [expr {$x + $facing * ($half + 0.8)}]
    hwire metal6 $y $x [expr {$landing + $facing * 0.82}] 1.64
    square metal6 $landing $y 1.64
    square via5 $landing $y 0.8
    square metal5 $landing $y 1.0
    square via4 $landing $y 0.4
    square metal4 $landing $y 0.6
    square via3 $landing $y 0.3
    stub3 $top $landing $y
}

# Input pin on Metal5 over a follower's base, through a via stack from its Metal3 stub, so
# that a wire on Metal5 from below can land on it
proc input_pin {x y} {
    square via3 $x $y 0.3
    square metal4 $x $y 0.6
    square via4 $x $y 0.4
    square metal5 $x $y 0.8
}

# INPUT STAGE
# The two inputs sit side by side under the middle of the BP and BN straps, so that the
# filter's outputs reach them from below on short wires. From there outwards each input has
# its two followers, its sink and its coupling capacitor, whose plates both leave at its inner
# side, so that the base and emitter tracks span only the followers, the sink and that side.
# The negative input's followers take their bases out on the left, so that the two inner bases,
# the pins, face each other. The base resistors lie flat under the followers; their LPB ends
# meet in the middle and rise on one stub, their BP and BN ends rise in the gaps beyond.
set input_centre [expr {([strap_x BP] + [strap_x BN]) / 2.0}]
set follower_y [expr {$row_top - 4.4}]
set direction -1
set cursor [expr {$input_centre - 1.5}]
foreach name {Qfp_a Qfp_b} {
    set x [advance 6.7]
    hbt $name $x cf INP ep
    lappend input_bases(INP) [expr {$x + 1.3}]
}
mos Mfp sg13_hv_nmos {w 10 l 0.45 nf 10 topc 0} 0.83 10 5.065 -5.125 {VSS ep} ng
mim Ccp 30 ep BP 1 inner
set row_left [expr {$cursor - 1.0}]

set direction 1
set cursor [expr {$input_centre + 1.5}]
foreach name {Qfn_a Qfn_b} {
    set x [advance 6.7]
    hbt $name $x cf INN en -1
    lappend input_bases(INN) [expr {$x - 1.3}]
}
mos Mfn sg13_hv_nmos {w 10 l 0.45 nf 10 topc 0} 0.83 10 5.065 -5.125 {VSS en} ng {} 1
mim Ccn 30 en BN -1 inner

set base_y [expr {$follower_y - 1.14}]
set resistor_y [expr {$follower_y - 9.6}]
set resistor_half [expr {19 / 2.0 + 0.24}]
foreach {name side far} {Rbp -1 BP Rbn 1 BN} {
    set x [expr {$input_centre + $side * (1.0 + $resistor_half)}]
    place $name rppd {w 1 l 19 bar 0 guard 0} $x $resistor_y 90
    stub2 $far [expr {$x + $side * $resistor_half}] $resistor_y 0.3
}
hwire metal2 $resistor_y [expr {$input_centre - 1.15}] [expr {$input_centre + 1.15}] 0.3
stub2 LPB $input_centre $resistor_y 0.3
foreach net {INP INN} {
    set input_pin($net) [list [lindex $input_bases($net) 0] $base_y]
    input_pin {*}$input_pin($net)
}

foreach name {Qd_a Qd_b Qd_c Qd_d} {
    hbt $name [advance 6.7] VCC VCC cf
}

# Sink bias
# Mn1 is one finger as wide as a sink finger, so that the sinks mirror it exactly.
mos Mn1 sg13_hv_nmos {w 10 l 0.45 nf 1 topc 0} 0.83 1 5.065 -5.125 {ng VSS} ng
mos Mr sg13_hv_nmos {w 5 l 0.45 nf 1 topc 0} 0.83 1 2.565 -2.625 {pd VSS} NBHV
set cursor [expr {$cursor + 1.0}]
mos Mp1 sg13_hv_pmos {w 5 l 0.5 nf 2 guard 1} 0.88 2 2.565 -2.72 {pd VCC} pd 1.39
set cursor [expr {$cursor + 1.0}]
mos Mp2 sg13_hv_pmos {w 5 l 0.5 nf 1 guard 1} 0.88 1 2.565 -2.72 {ng VCC} pd 0.95
set cursor [expr {$cursor + 1.0}]

# Sign driver
set cursor [expr {$cursor + 1.0}]
mos Mip sg13_lv_pmos {w 1 l 0.13 nf 1 guard 1} 0.51 1 0.46 -0.67 {negb VDDD} NEG 0.765
set cursor [expr {$cursor + 1.0}]
mos Min sg13_lv_nmos {w 1 l 0.13 nf 1 topc 0} 0.51 1 0.565 -0.625 {negb VSS} NEG
resistor R0 rppd {w 2 l 3.8 bar 0 guard 0} 3.8 VCC gx
resistor Rp rppd {w 2 l 7.6 bar 0 guard 0} 7.6 gx GP
resistor Rn rppd {w 2 l 7.6 bar 0 guard 0} 7.6 gx GN
mos Mb sg13_hv_nmos {w 20 l 0.45 nf 1 topc 0} 0.83 1 10.065 -10.125 {GP st} NEG
mos Ma sg13_hv_nmos {w 20 l 0.45 nf 1 topc 0} 0.83 1 10.065 -10.125 {GN st} negb
mos Mt sg13_lv_nmos {w 12 l 1 nf 4 topc 0} 1.38 4 6.065 -6.125 {st VSS} NBLV

# Sign hold
mos Mh sg13_hv_nmos {w 20 l 0.45 nf 1 topc 0} 0.83 1 10.065 -10.125 {gx st} hold
mos Mhd sg13_hv_nmos {w 2 l 0.45 nf 1 topc 0} 0.83 1 1.065 -1.125 {hold VSS} VDDD

mim Cgp 18 GP VSS
mim Cgn 18 GN VSS

# Bleed line filter
resistor Rbl rhigh {w 0.5 l 73 bar 0 guard 0} 73 NBLV NBL
mim Cbl 18 NBL VSS

# Substrate ties along the top and the bottom of the row. Mb, Ma and Mh are 20 um tall, and the
# two ties keep every part of an NMOS active within 20 um of a tie (the kit's latch-up rule LU.b).
# The bottom tie lies 23.4 um below the row's top, clear of their lower gate straps, and rises to
# the VSS track at the row's end.
set row_right [expr {$cursor + 1.0}]
proc row_tie {y} {
    global row_left row_right
    rect ptap $row_left [expr {$y - 0.35}] $row_right [expr {$y + 0.35}]
    rect ptapc [expr {$row_left + 0.2}] [expr {$y - 0.15}] [expr {$row_right - 0.2}] [expr {$y + 0.15}]
    rect metal1 $row_left [expr {$y - 0.35}] $row_right [expr {$y + 0.35}]
}
set tie_y [expr {$row_top + 0.25}]
row_tie $tie_y
square via1 0.6 $tie_y 0.3
square metal2 0.6 $tie_y 0.5
square via2 0.6 $tie_y 0.3
stub3 VSS 0.6 $tie_y
set row_tie_y [expr {$row_top - 23.4}]
row_tie $row_tie_y
set riser_x [expr {$row_right - 1.0}]
square via1 $riser_x $row_tie_y 0.3
square metal2 $riser_x $row_tie_y 0.5
stub2 VSS $riser_x $row_tie_y 0.3

# The hold divider stands upright past the end of the row, clear of the row's stubs, so that
# the row does not grow by its length
proc drop2 {net x y} {
    set ty [track_y $net]
    vwire metal2 $x $y [expr {$ty - 0.15}] 0.3
    up24 $x $ty
    reach $net $x
}

proc upright_resistor {name device params length x a b} {
    global track_top
    set end [expr {$length / 2.0 + 0.24}]
    set bottom [expr {$track_top + 1.5}]
    set y [expr {$bottom + $end}]
    place $name $device $params $x $y
    drop2 $b $x $bottom
    set top [expr {$y + $end}]
    set jog [expr {$x + 1.2}]
    hwire metal2 $top [expr {$x - 0.15}] [expr {$jog + 0.15}] 0.3
    drop2 $a $jog $top
}
upright_resistor Rh1 rhigh {w 0.5 l 73 bar 0 guard 0} 73 [expr {$row_right + 1.5}] VCC hold
upright_resistor Rh2 rhigh {w 0.5 l 73 bar 0 guard 0} 73 [expr {$row_right + 4.5}] hold VSS

# Tracks, each from its leftmost to its rightmost tap; the ports of the supply and bias nets
# start at the row's left end, where the core joins the two VGAs' nets
set port_tracks {NEG LPB NBHV NBLV VCC VDDD VSS}
foreach net $tracks {
    set xs [lsort -real $reach_of($net)]
    set left [lindex $xs 0]
    if {[lsearch -exact $port_tracks $net] >= 0} {set left [expr {min($left, $row_left + 0.3)}]}
    hwire metal4 [track_y $net] [expr {$left - 0.3}] [expr {[lindex $xs end] + 0.3}] 0.5
}

# PORTS
# Ports on the straps at their top (SP and SN at their lower end), the inputs on their Metal5
# pins, the rest at the left end of their tracks.
set number 1
foreach name {INP INN SP SN D0 D1 D2 D3 DB0 DB1 DB2 DB3 NEG REF LPB QON NBHV NBLV VCC VDDD VSS} {
    if {[lsearch -exact {SP SN D0 D1 D2 D3 DB0 DB1 DB2 DB3 REF QON} $name] >= 0} {
        set x [strap_x $name]
        set top [tcl::mathfunc::max {*}$strap_ys($name)]
        # the summing nets at the lower end, nearest the core's middle
        if {$name in {SP SN}} {set top [tcl::mathfunc::min {*}$strap_ys($name)]}
        box [expr {$x - 0.2}]um [expr {$top - 0.2}]um [expr {$x + 0.2}]um [expr {$top + 0.2}]um
        label $name FreeSans 0.3 0 0 0 c metal5
    } elseif {$name in {INP INN}} {
        lassign $input_pin($name) x y
        box [expr {$x - 0.2}]um [expr {$y - 0.2}]um [expr {$x + 0.2}]um [expr {$y + 0.2}]um
        label $name FreeSans 0.3 0 0 0 c metal5
    } else {
        set y [track_y $name]
        set x [lindex [lsort -real $reach_of($name)] 0]
        if {[lsearch -exact $port_tracks $name] >= 0} {set x [expr {$row_left + 0.6}]}
        box [expr {$x - 0.2}]um [expr {$y - 0.2}]um [expr {$x + 0.2}]um [expr {$y + 0.2}]um
        label $name FreeSans 0.3 0 0 0 c metal4
    }
    port make $number
    incr number
}

select top cell
file mkdir build/gds
gds write build/gds/vga.gds
quit -noprompt
