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

# Metal2 track to Metal4 through a via stack
proc up24 {x y} {
    square via2 $x $y 0.3
    square metal3 $x $y 0.5
    square via3 $x $y 0.3
}

# UNIT CELL
# One row of ten HBTs, the positive half on the left and the negative half
# mirrored on the right. Collectors leave upwards and bases downwards on
# Metal1 to Metal2 tracks; emitters leave on Metal3. The MOS devices sit
# below, and every shared net reaches the bus channel on the left.
cellname create vga_unit
load vga_unit
snap internal

set pitch 7.2
set hbts {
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
array set track {
    cda 4.3 ca 4.3 cb 4.3 cdb 4.3 SP 5.2 SN 6.1 VCC 7.0
    BP -4.0 BN -4.9 GP -5.8 GN -6.7 QON -7.6
}
set t_y -8.5        ;# Metal3
set td_y -9.4       ;# Metal4
set channel -3.6    ;# tracks of shared nets start here

set index 0
foreach {name collector base emitter} $hbts {
    set x [expr {$index * $pitch}]
    npn $name $x 0
    lappend span($collector) $x
    lappend span($base) $x
    lappend span($emitter) $x

    vwire metal1 $x 1.01 [expr {$track($collector) + 0.2}] 0.6
    square via1 $x $track($collector) 0.3
    vwire metal1 $x -1.02 [expr {$track($base) - 0.2}] 0.6
    square via1 $x $track($base) 0.3

    square via2 $x 0 0.3
    switch $emitter {
        t {
            vwire metal3 $x 0 $t_y
        }
        td {
            vwire metal3 $x 0 $td_y
            square via3 $x $td_y 0.3
        }
        default {
            vwire metal3 $x 0 $track($emitter)
            square via2 $x $track($emitter) 0.3
        }
    }
    incr index
}

# Local collector and emitter nets share one track
foreach net {cda ca cb cdb} {
    set xs [lsort -real $span($net)]
    hwire metal2 $track($net) [expr {[lindex $xs 0] - 0.3}] [expr {[lindex $xs end] + 0.3}]
}

# Shared nets run to the channel
foreach net {SP SN VCC BP BN GP GN QON} {
    set xs [lsort -real $span($net)]
    hwire metal2 $track($net) $channel [expr {[lindex $xs end] + 0.3}]
}

# MOS ROW
set ms_x 22.0
set md_x 43.2
set mu_x 32.4
set mos_y -13.5
set mu_y -16.0
set bleed_y -14.5
set u_y -13.6
set nbl_y -14.5
set d_y -16.22
set db_y -17.2
set vss_y -18.7
set ref_y -21.22
set tap_y -23.4

place Ms sg13_lv_nmos {w 5 l 0.13 nf 1 topc 0} $ms_x $mos_y
place Md sg13_lv_nmos {w 5 l 0.13 nf 1 topc 0} $md_x $mos_y
place Mu sg13_lv_nmos {w 10 l 1 nf 4 botc 0} $mu_x $mu_y 180
place Mbt sg13_lv_nmos {w 0.4 l 8 nf 1} 18.0 $bleed_y 90
place Mbd sg13_lv_nmos {w 0.4 l 8 nf 1} 47.0 $bleed_y 90

# Tail t: Ms drain and the bleed
hwire metal3 $t_y [expr {[lindex [lsort -real $span(t)] 0] - 0.2}] [expr {[lindex [lsort -real $span(t)] end] + 0.2}]
square via2 [expr {$ms_x - 0.255}] -11.3 0.2
vwire metal3 [expr {$ms_x - 0.255}] -11.5 $t_y
square via2 18.0 -10.31 0.2
vwire metal3 18.0 -10.51 $t_y

# Dummy tail td on Metal4: Md drain and the bleed
hwire metal4 $td_y [expr {[lindex [lsort -real $span(td)] 0] - 0.2}] [expr {[lindex [lsort -real $span(td)] end] + 0.2}]
square via2 [expr {$md_x - 0.255}] -11.3 0.2
vwire metal3 [expr {$md_x - 0.255}] -11.5 [expr {$td_y + 0.2}]
square via3 [expr {$md_x - 0.255}] $td_y 0.3
square via2 47.0 -10.31 0.2
vwire metal3 47.0 -10.51 [expr {$td_y + 0.2}]
square via3 47.0 $td_y 0.3

# DAC node u: switch sources and the unit source's drains
foreach x [list [expr {$ms_x + 0.255}] [expr {$md_x + 0.255}]] {
    square via2 $x $u_y 0.2
}
foreach dx {-2.76 0 2.76} {
    square via2 [expr {$mu_x + $dx}] $u_y 0.2
}
hwire metal3 $u_y [expr {$ms_x + 0.1}] [expr {$md_x + 0.4}]

# Unit source: sources to VSS, gate strap to REF
foreach dx {-1.38 1.38} {
    square via2 [expr {$mu_x + $dx}] $vss_y 0.2
}
foreach dx {-2.07 -0.69 0.69 2.07} {
    vwire metal2 [expr {$mu_x + $dx}] $ref_y [expr {$ref_y - 0.9}] 0.2
    square via2 [expr {$mu_x + $dx}] $ref_y 0.2
}
hwire metal3 $ref_y $channel [expr {$mu_x + 2.3}]

# Switch gates on their own tracks; the array's vias pick the slice's line
vwire metal2 $ms_x $d_y [expr {$d_y - 0.75}] 0.2
square via2 $ms_x $d_y 0.2
hwire metal3 $d_y $channel [expr {$ms_x + 0.2}]
vwire metal2 $md_x -16.22 [expr {$db_y - 0.25}] 0.2
square via2 $md_x $db_y 0.2
hwire metal3 $db_y $channel [expr {$md_x + 0.2}]

# Bleed gates and sources
foreach x {18.0 47.0} {
    foreach {y outward} {-10.31 1 -18.69 -1} {
        vwire metal1 $x [expr {$y - 0.1 * $outward}] [expr {$y + 0.45 * $outward}] 0.2
        vwire metal2 $x [expr {$y - 0.1 * $outward}] [expr {$y + 0.65 * $outward}] 0.2
    }
    square via2 [expr {$x - 0.42}] $nbl_y 0.2
    square via2 $x -18.69 0.2
}
hwire metal3 $nbl_y $channel 46.8
hwire metal3 $vss_y $channel 47.2

# Substrate tie along the bottom
rect ptap -3.0 [expr {$tap_y - 0.5}] 68.0 [expr {$tap_y + 0.5}]
rect ptapc -2.8 [expr {$tap_y - 0.3}] 67.8 [expr {$tap_y + 0.3}]
rect metal1 -3.0 [expr {$tap_y - 0.5}] 68.0 [expr {$tap_y + 0.5}]
rect via1 -2.8 [expr {$tap_y - 0.15}] 67.8 [expr {$tap_y + 0.15}]
hwire metal2 $tap_y $channel 68.0 0.6
foreach x {-2.0 30.0 66.0} {
    square via2 $x $tap_y 0.3
}
hwire metal3 $tap_y $channel 68.0 0.6
vwire metal2 -2.0 $tap_y $vss_y 0.4
square via2 -2.0 $vss_y 0.3

# Unit ports at the channel side of each track
set number 1
foreach {name layer y} [list BP metal2 $track(BP) BN metal2 $track(BN) SP metal2 $track(SP) SN metal2 $track(SN) \
        GP metal2 $track(GP) GN metal2 $track(GN) QON metal2 $track(QON) D metal3 $d_y DB metal3 $db_y \
        REF metal3 $ref_y NBL metal3 $nbl_y VCC metal2 $track(VCC) VSS metal3 $vss_y] {
    box [expr {$channel}]um [expr {$y - 0.15}]um [expr {$channel + 0.3}]um [expr {$y + 0.15}]um
    label $name FreeSans 0.2 0 0 0 c $layer
    port make $number
    incr number
}


# TOP CELL
cellname create vga
load vga
snap internal

# SLICE COLUMN
# Fifteen units in common-centroid order: every slice has its centroid on
# the middle unit, which is slice 1.
set unit_pitch 31.8
set order {3 2 3 1 3 2 3 0 3 2 3 1 3 2 3}
set column_bottom [expr {-14 * $unit_pitch - 24.2}]

# Metal4 buses of the channel left of the column, one per net
set buses {VSS VCC SP SN BP BN GP GN QON REF NBL D0 D1 D2 D3 DB0 DB1 DB2 DB3}
proc bus_x {net} {
    global buses
    set index [lsearch -exact $buses $net]
    if {$index < 0} {error "no bus for $net"}
    return [expr {-5.0 - 1.1 * $index}]
}
set bus_top 7.8
set bus_bottom [expr {$column_bottom - 2.4}]
foreach net $buses {
    vwire metal4 [bus_x $net] $bus_bottom $bus_top 0.5
}

set index 0
foreach bit $order {
    set y [expr {-$index * $unit_pitch}]
    box 0um 0um 0um 0um
    getcell vga_unit child 0 0 parent 0um ${y}um
    select clear

    foreach net {SP SN VCC BP BN GP GN QON} {
        set ty [expr {$y + $track($net)}]
        hwire metal2 $ty [expr {[bus_x $net] - 0.3}] $channel
        up24 [bus_x $net] $ty
    }
    foreach {net ty} [list REF $ref_y NBL $nbl_y VSS $vss_y D$bit $d_y DB$bit $db_y] {
        set ty [expr {$y + $ty}]
        hwire metal3 $ty [expr {[bus_x $net] - 0.3}] $channel
        square via3 [bus_x $net] $ty 0.3
    }
    incr index
}

# PERIPHERY CHANNEL
# Metal4 tracks under the column; devices sit in one row below and reach
# their tracks on Metal2 and Metal3 stubs.
set tracks {VSS VCC VDDD BP BN GP GN NBL NEG negb LPB NBHV NBLV INP INN ep en cf ng pd gx st}
set track_top [expr {$bus_bottom - 1.6}]
proc track_y {net} {
    global tracks track_top
    set index [lsearch -exact $tracks $net]
    if {$index < 0} {error "no track for $net"}
    return [expr {$track_top - 1.0 * $index}]
}
set row_top [expr {[track_y st] - 2.5}]

proc stub2 {net x y {width 0.2}} {
    set ty [track_y $net]
    vwire metal2 $x $y [expr {$ty + 0.15}] $width
    up24 $x $ty
}

proc stub3 {net x y} {
    set ty [track_y $net]
    vwire metal3 $x [expr {$y - 0.2}] [expr {$ty + 0.15}] 0.3
    square via3 $x $ty 0.3
}

# Column buses that the periphery uses drop to Metal3 and land on their tracks
foreach net {VSS VCC BP BN GP GN NBL} {
    set x [bus_x $net]
    square via3 $x [expr {$bus_bottom + 0.2}] 0.3
    vwire metal3 $x [expr {$bus_bottom + 0.35}] [expr {[track_y $net] - 0.15}] 0.3
    square via3 $x [track_y $net] 0.3
}

# DEVICE ROW
set cursor 2.0
proc advance {width} {
    global cursor
    set left $cursor
    set cursor [expr {$cursor + $width + 3.0}]
    return [expr {$left + $width / 2.0}]
}

# HBT of the kit with its collector, emitter and base stubs
proc hbt {name x c b e} {
    global row_top
    set y [expr {$row_top - 4.4}]
    npn $name $x $y
    square via1 [expr {$x - 0.6}] [expr {$y + 1.13}] 0.3
    stub2 $c [expr {$x - 0.6}] [expr {$y + 1.13}] 0.3
    stub2 $e [expr {$x + 0.6}] $y 0.3
    rect metal1 [expr {$x + 0.9}] [expr {$y - 1.26}] [expr {$x + 1.45}] [expr {$y - 1.02}]
    square via1 [expr {$x + 1.3}] [expr {$y - 1.14}] 0.3
    rect metal2 [expr {$x + 1.15}] [expr {$y - 1.49}] [expr {$x + 1.45}] [expr {$y - 0.99}]
    square via2 [expr {$x + 1.3}] [expr {$y - 1.14}] 0.3
    stub3 $b [expr {$x + 1.3}] [expr {$y - 1.14}]
}

# Generated MOS: stripes rise to their nets, bottom gate pads are strapped on Metal3.
# A PMOS keeps its top gate contacts, because the kit's generator leaves too little
# pSD beyond a gate without them, so its stripes rise on Metal3 from their middle,
# and its guard ring joins its source net.
proc mos {name device params pitch count top pad nets gate {ring {}}} {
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
    set left [expr {$x - $count / 2.0 * $pitch - 0.9}]
    set py [expr {$y + $pad}]
    for {set i 0} {$i < $count} {incr i} {
        set gx [expr {$x + ($i + 0.5 - $count / 2.0) * $pitch}]
        vwire metal2 $gx $py [expr {$py - 0.8}] 0.2
        square via2 $gx [expr {$py - 0.4}] 0.2
        if {$ring ne {}} {
            vwire metal2 $gx [expr {$y - $pad}] [expr {$y - $pad + 0.8}] 0.2
        }
    }
    hwire metal3 [expr {$py - 0.4}] $left [expr {$x + ($count / 2.0 - 0.5) * $pitch + 0.15}] 0.3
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
    if {$device eq "rhigh"} {set end [expr {$length / 2.0 + 0.24}]}
    stub2 $a [expr {$x - $end}] $y 0.3
    stub2 $b [expr {$x + $end}] $y 0.3
}

# MIM capacitor: top plate lands right of the plate, bottom plate leaves on a tab
proc mim {name side top bottom} {
    global row_top
    set half [expr {$side / 2.0 + 0.6}]
    set x [advance [expr {2 * $half + 2.5}]]
    set x [expr {$x - 1.2}]
    set y [expr {$row_top - 2.0 - $half}]
    place $name cap_cmim [list w $side l $side] $x $y

    set tab [expr {$x - $half / 2.0}]
    set edge [expr {$y + $half}]
    vwire metal5 $tab [expr {$edge - 0.2}] [expr {$edge + 1.2}] 0.6
    square via4 $tab [expr {$edge + 0.8}] 0.4
    square metal4 $tab [expr {$edge + 0.8}] 0.6
    square via3 $tab [expr {$edge + 0.8}] 0.3
    stub3 $bottom $tab [expr {$edge + 0.8}]

    set landing [expr {$x + $half + 0.8}]
    hwire metal6 $y $x [expr {$landing + 0.82}] 1.64
    square metal6 $landing $y 1.64
    square via5 $landing $y 0.8
    square metal5 $landing $y 1.0
    square via4 $landing $y 0.4
    square metal4 $landing $y 0.6
    square via3 $landing $y 0.3
    stub3 $top $landing $y
}

# Input followers and their collector diode, one Nx a cell
foreach {name c b e} {
    Qd_a VCC VCC cf  Qd_b VCC VCC cf  Qfp_a cf INP ep  Qfn_a cf INN en
    Qfn_b cf INN en  Qfp_b cf INP ep  Qd_c VCC VCC cf  Qd_d VCC VCC cf
} {
    hbt $name [advance 6.7] $c $b $e
}

# Follower sinks and their bias
mos Mfp sg13_hv_nmos {w 5 l 0.45 nf 20 topc 0} 0.83 20 2.565 -2.625 {ep VSS} ng
mos Mfn sg13_hv_nmos {w 5 l 0.45 nf 20 topc 0} 0.83 20 2.565 -2.625 {en VSS} ng
mos Mn1 sg13_hv_nmos {w 5 l 0.45 nf 2 topc 0} 0.83 2 2.565 -2.625 {ng VSS} ng
mos Mr sg13_hv_nmos {w 5 l 0.45 nf 1 topc 0} 0.83 1 2.565 -2.625 {pd VSS} NBHV
set cursor [expr {$cursor + 1.0}]
mos Mp1 sg13_hv_pmos {w 5 l 0.5 nf 2 guard 1} 0.88 2 2.565 -2.72 {pd VCC} pd 1.39
set cursor [expr {$cursor + 1.0}]
mos Mp2 sg13_hv_pmos {w 5 l 0.5 nf 1 guard 1} 0.88 1 2.565 -2.72 {ng VCC} pd 0.95
set cursor [expr {$cursor + 1.0}]

# Coupling and base feed
mim Ccp 25.7 ep BP
mim Ccn 25.7 en BN
resistor Rbp rppd {w 1 l 19 bar 0 guard 0} 19 BP LPB
resistor Rbn rppd {w 1 l 19 bar 0 guard 0} 19 BN LPB

# Sign driver
set cursor [expr {$cursor + 1.0}]
mos Mip sg13_lv_pmos {w 1 l 0.13 nf 1 guard 1} 0.51 1 0.46 -0.67 {negb VDDD} NEG 0.765
set cursor [expr {$cursor + 1.0}]
mos Min sg13_lv_nmos {w 1 l 0.13 nf 1 topc 0} 0.51 1 0.565 -0.625 {negb VSS} NEG
resistor R0 rppd {w 2 l 3.8 bar 0 guard 0} 3.8 VCC gx
resistor Rp rppd {w 2 l 7.6 bar 0 guard 0} 7.6 gx GP
resistor Rn rppd {w 2 l 7.6 bar 0 guard 0} 7.6 gx GN
mos Mb sg13_hv_nmos {w 10 l 0.45 nf 2 topc 0} 0.83 2 5.065 -5.125 {GP st} NEG
mos Ma sg13_hv_nmos {w 10 l 0.45 nf 2 topc 0} 0.83 2 5.065 -5.125 {GN st} negb
mos Mt sg13_lv_nmos {w 12 l 1 nf 4 topc 0} 1.38 4 6.065 -6.125 {st VSS} NBLV
mim Cgp 18 GP VSS
mim Cgn 18 GN VSS

# Bleed line filter
resistor Rbl rhigh {w 0.5 l 73 bar 0 guard 0} 73 NBLV NBL
mim Cbl 18 NBL VSS

# Substrate tie along the top of the row
set row_right [expr {$cursor + 1.0}]
set tie_y [expr {$row_top + 0.25}]
rect ptap 0.0 [expr {$tie_y - 0.35}] $row_right [expr {$tie_y + 0.35}]
rect ptapc 0.2 [expr {$tie_y - 0.15}] [expr {$row_right - 0.2}] [expr {$tie_y + 0.15}]
rect metal1 0.0 [expr {$tie_y - 0.35}] $row_right [expr {$tie_y + 0.35}]
square via1 0.6 $tie_y 0.3
square metal2 0.6 $tie_y 0.5
square via2 0.6 $tie_y 0.3
stub3 VSS 0.6 $tie_y

# Tracks
foreach net $tracks {
    hwire metal4 [track_y $net] -27.0 $row_right 0.5
}

# PORTS
# Ports on the column buses at their top, the rest at the left end of the tracks.
set number 1
foreach name {INP INN SP SN D0 D1 D2 D3 DB0 DB1 DB2 DB3 NEG REF LPB QON NBHV NBLV VCC VDDD VSS} {
    if {[lsearch -exact {SP SN D0 D1 D2 D3 DB0 DB1 DB2 DB3 REF QON} $name] >= 0} {
        set x [bus_x $name]
        box [expr {$x - 0.2}]um [expr {$bus_top - 0.6}]um [expr {$x + 0.2}]um [expr {$bus_top - 0.2}]um
    } else {
        set y [track_y $name]
        box -26.8um [expr {$y - 0.2}]um -26.2um [expr {$y + 0.2}]um
    }
    label $name FreeSans 0.3 0 0 0 c metal4
    port make $number
    incr number
}

select top cell
file mkdir build/gds
gds write build/gds/vga.gds
quit -noprompt
