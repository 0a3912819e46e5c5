# trim_array: Cf of both sides with its 3-bit trim, unit array above a column of switches

# Devices stand in one column, each with its own guard ring, and every terminal leaves on
# metal2 westward to a vertical metal3 spine of its net. The units and their shunts sit in a
# common-centroid array above the column, inside a ring of dummies, and the spines of their
# floating plates stand between the column and the array.

drc off
snap internal
cellname create trim_array
load trim_array

set column 62.0
set gap 1.6
set cursor 0.0
array set stubs {}

proc um {value} { return [format %.3fum $value] }

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# Cuts are painted last, because metal painted over a contact in Magic can break it.
set cuts {}

# via1 with metal1 and metal2 pads long in x (horizontal) or in y (vertical), its centre on the
# 5 nm grid, because a centre between grid points can round the cut below 0.26 um and Magic then
# writes no cut at all. The metal1 pads are 10 nm wider than the rule, because the generator
# rounds finger positions of a 0.475 um pitch away from the device centre.
proc via1 {x y {m1 h} {m2 h}} {
    set x [expr {round($x * 200) / 200.0}]
    set y [expr {round($y * 200) / 200.0}]
    if {$m1 == "h"} {rect m1 [expr {$x-0.17}] [expr {$y-0.13}] [expr {$x+0.17}] [expr {$y+0.13}]} \
    else {rect m1 [expr {$x-0.14}] [expr {$y-0.16}] [expr {$x+0.14}] [expr {$y+0.16}]}
    if {$m2 == "h"} {rect m2 [expr {$x-0.16}] [expr {$y-0.13}] [expr {$x+0.16}] [expr {$y+0.13}]} \
    else {rect m2 [expr {$x-0.13}] [expr {$y-0.16}] [expr {$x+0.13}] [expr {$y+0.16}]}
    global cuts
    lappend cuts [list via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]]
}

proc via2 {x y} {
    set x [expr {round($x * 200) / 200.0}]
    set y [expr {round($y * 200) / 200.0}]
    rect m2 [expr {$x-0.19}] [expr {$y-0.14}] [expr {$x+0.19}] [expr {$y+0.14}]
    rect m3 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
    global cuts
    lappend cuts [list via2 [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]]
}

proc via3 {x y} {
    set x [expr {round($x * 200) / 200.0}]
    set y [expr {round($y * 200) / 200.0}]
    rect m3 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
    rect m4 [expr {$x-0.25}] [expr {$y-0.2}] [expr {$x+0.25}] [expr {$y+0.2}]
    global cuts
    lappend cuts [list via3 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]]
}

# Spine tracks, west to east. Inner nets of the boost circuits and gates reuse a track each,
# because every instance has a band of its own.
set tracks {VDD VSS VLC AP VREFP P1E P1EB P2E P2EB TRIM0 TRIM1 TRIM2 AN B0P B0N
    G0 G1 G2 G3 K10 K10B K20 K20B K11 K11B K21 K21B K12 K12B K22 K22B
    YS TOP BOT PGATE MID}
set x 1.0
foreach net $tracks {
    if {$net in {VDD VSS}} {set width 1.2} else {set width 0.5}
    set spine($net) [expr {$x + $width/2}]
    set spinewidth($net) $width
    set x [expr {$x + $width + 0.6}]
}
if {$x > $column - 1.0} {error "spine field overruns the column"}

# The floating plates' spines stand east of the column, between their plate switches and the
# unit array, so that no other net's stub runs beside theirs. In this order no plate's stub or
# track crosses another plate's spine.
set floating {T2N T0N T1N T1P T0P T2P}
set x [expr {$column + 5.0}]
foreach net $floating {
    set spine($net) [expr {$x + 0.25}]
    set spinewidth($net) 0.5
    set x [expr {$x + ($net == "T1N" ? 3.5 : 9.0)}]
}
set fieldend $x

proc track {net} {
    global spine
    regsub {_[0-9]+$} $net {} base
    return $spine($base)
}

# metal2 stub from the spine of net to x at height y, either way
proc stub {net y x} {
    global stubs
    set xs [track $net]
    if {$xs < $x} {
        rect m2 [expr {$xs-0.19}] [expr {$y-0.13}] [expr {$x+0.16}] [expr {$y+0.13}]
    } else {
        rect m2 [expr {$x-0.16}] [expr {$y-0.13}] [expr {$xs+0.19}] [expr {$y+0.13}]
    }
    via2 $xs $y
    lappend stubs($net) $y
}

proc band {halfheight} {
    global cursor gap
    set y [expr {$cursor - $halfheight}]
    set cursor [expr {$cursor - 2*$halfheight - $gap}]
    return $y
}

proc place {cell cx cy} {
    getcell $cell child 0 0 parent [um $cx] [um $cy]
}

proc gencell {gen params} {
    global made
    set name [string map {sky130_fd_pr__ "" . p " " _} "$gen $params"]
    if {![info exists made($name)]} {
        set made($name) 1
        cellname create $name
        pushstack $name
        sky130::${gen}_draw [dict merge [sky130::${gen}_defaults] $params]
        popstack
    }
    return $name
}
# One transistor row: stripes lists the net of each diffusion contact, gates the net of each
# finger ("=" ties a dummy finger to the outer stripe beside it), ring the guard ring's net.
proc mos {type w l stripes gates ring} {
    global column
    set nf [llength $gates]
    set gen sky130_fd_pr__${type}_01v8
    set cell [gencell $gen [list w $w l $l nf $nf viagb 100]]
    set he [expr {$l/2.0}]
    if {$nf > 1 && $l < 0.185} {set he 0.0925}
    set pitch [expr {2*$he + 0.29}]
    if {$type == "pfet"} {set gtp 0.32} else {set gtp 0.275}
    set pady [expr {$w/2.0 + $gtp}]
    set fh [expr {$w + 2*($gtp + 0.165)}]
    set gx [expr {($nf-1)*$pitch + 2*$he + 0.58 + 0.85}]
    set gy [expr {$fh + 0.69}]
    set cy [band [expr {$gy/2.0 + 0.55}]]
    set cx [expr {$column + $gx/2.0 + 0.6}]
    place $cell $cx $cy
    set alternate [expr {$nf > 1 && $l < 0.26}]

    # sources and drains
    set nets {}
    foreach net $stripes { if {$net ni $nets} {lappend nets $net} }
    if {$w < 1.2} {
        set x0 [expr {$cx - $pitch/2.0}]
        set x1 [expr {$cx + $pitch/2.0}]
        via1 $x0 $cy v h
        stub [lindex $stripes 0] $cy $x0
        via1 $x1 $cy v v
        set ys [expr {$cy - $pady}]
        rect m2 [expr {$x1-0.13}] $ys [expr {$x1+0.13}] $cy
        stub [lindex $stripes 1] $ys $x1
    } else {
        set count [llength $nets]
        set index 0
        foreach net $nets {
            incr index
            set y [expr {$cy + $w/2.0 - $index*$w/($count + 1.0)}]
            set xmax 0
            for {set k 0} {$k <= $nf} {incr k} {
                if {[lindex $stripes $k] != $net} continue
                set x [expr {$cx + ($k - $nf/2.0)*$pitch}]
                via1 $x $y v h
                set xmax $x
            }
            stub $net $y $xmax
        }
    }

    # gates, the first net on the top contacts and a second on the bottom ones
    set gatenets {}
    foreach net $gates { if {$net ni $gatenets && $net != "="} {lappend gatenets $net} }
    foreach side {1 -1} {
        if {$alternate} {
            set net [lindex $gatenets 0]
        } else {
            set net [lindex $gatenets [expr {$side == 1 ? 0 : 1}]]
        }
        if {$net == ""} continue
        set y [expr {$cy + $side*$pady}]
        set xmax ""
        for {set j 0} {$j < $nf} {incr j} {
            if {[lindex $gates $j] != $net} continue
            if {$alternate && ($j % 2 == 1) != ($side == 1)} continue
            set x [expr {$cx + ($j + 0.5 - $nf/2.0)*$pitch}]
            via1 $x $y h h
            set xmax $x
        }
        if {$xmax != ""} {stub $net $y $xmax}
    }

    # A short gate's unused contact is under the metal1 minimum area, so it gets a pad.
    if {!$alternate && $l < 0.45 && [llength $gatenets] == 1} {
        for {set j 0} {$j < $nf} {incr j} {
            set x [expr {$cx + ($j + 0.5 - $nf/2.0)*$pitch}]
            rect m1 [expr {$x-0.17}] [expr {$cy-$pady-0.13}] [expr {$x+0.17}] [expr {$cy-$pady+0.13}]
        }
    }
    for {set j 0} {$j < $nf} {incr j} {
        if {[lindex $gates $j] != "="} continue
        set k [expr {$j == 0 ? 0 : $nf}]
        set xs [expr {$cx + ($k - $nf/2.0)*$pitch}]
        set xg [expr {$cx + ($j + 0.5 - $nf/2.0)*$pitch}]
        set y [expr {$cy + $pady}]
        rect m1 [expr {$xs-0.115}] [expr {$cy + $w/2.0 - 0.3}] [expr {$xs+0.115}] [expr {$y+0.115}]
        rect m1 [expr {min($xs,$xg)-0.115}] [expr {$y-0.115}] [expr {max($xs,$xg)+0.115}] [expr {$y+0.115}]
    }

    # guard ring, tied at its bottom side
    set yr [expr {$cy - $gy/2.0}]
    set xr [expr {$cx - $gx/2.0 + 0.6}]
    via1 $xr $yr h h
    stub $ring $yr $xr
}

# cap_mim_m3_1 unit; the bottom plate leaves on a metal3 tab, the top plate on a metal4 tab
proc mim {side top bottom} {
    global column
    set cell [gencell sky130_fd_pr__cap_mim_m3_1 [list w $side l $side]]
    set cy [band [expr {$side/2.0 + 0.9}]]
    set cx [expr {$column + $side/2.0 + 4.6}]
    place $cell $cx $cy
    set west [expr {$cx - $side/2.0}]
    set yb [expr {$cy - $side/4.0}]
    rect m3 [expr {$west-2.2}] [expr {$yb-0.3}] [expr {$west-0.9}] [expr {$yb+0.3}]
    via2 [expr {$west-1.9}] $yb
    stub $bottom $yb [expr {$west-1.9}]
    set yt [expr {$cy + $side/4.0}]
    rect m4 [expr {$west-4.0}] [expr {$yt-0.3}] [expr {$west-0.4}] [expr {$yt+0.3}]
    via3 [expr {$west-3.6}] $yt
    via2 [expr {$west-3.6}] $yt
    rect m3 [expr {$west-3.9}] [expr {$yt-0.3}] [expr {$west-3.3}] [expr {$yt+0.3}]
    stub $top $yt [expr {$west-3.6}]
}

# boost circuit of bootstrap_switch, inner nets numbered by instance
proc boost {index ck ckb in gate} {
    set top TOP_$index
    set bot BOT_$index
    set pgate PGATE_$index
    set mid MID_$index
    mim 14 $top $bot
    mos pfet 2 0.15 [list $top VDD] [list $gate] $top
    mos nfet 2 0.15 [list $bot VSS] [list $ckb] VSS
    mos nfet 2 0.15 [list $in $bot $in] [list $gate $gate] VSS
    mos pfet 2 0.2 [list $top $gate $top] [list $pgate $pgate] $top
    mos pfet 0.5 0.15 [list $pgate VDD] [list $ck] VDD
    mos nfet 0.5 0.15 [list $pgate $bot] [list $ck] VSS
    mos nfet 0.5 0.15 [list $pgate $bot] [list $gate] VSS
    mos nfet 2 0.15 [list $gate $mid] [list VDD] VSS
    mos nfet 2 0.15 [list $mid VSS] [list $ckb] VSS
}

proc and2 {index a b y yb} {
    set ys YS_$index
    mos pfet 0.84 0.15 [list $yb VDD] [list $a] VDD
    mos pfet 0.84 0.15 [list $yb VDD] [list $b] VDD
    mos nfet 0.84 0.15 [list $yb $ys] [list $a] VSS
    mos nfet 0.84 0.15 [list $ys VSS] [list $b] VSS
    mos pfet 1.68 0.3 [list $y VDD] [list $yb] VDD
    mos nfet 0.84 0.15 [list $y VSS] [list $yb] VSS
}

# Unit cells. Each unit Cu (plate A on top, its floating plate T below) stands in a U row right
# over or under its shunt Cs (T on top, VSS below) in an S row. A metal4 line from the unit's
# bottom plate crosses the shunt's top plate and ends on the bit's track in the channel beyond,
# which faces only VSS plates. Magic couples wires up to 8 um apart, past any wire between, so a
# T track near another bit's couples the steps: the T tracks stand 3 um apart and the spines of
# different bits 9 um. Bit 0's shunt is the smallest, because its far plate has the most wiring
# for its one unit.
set unitside 3.0
array set shuntside {0 5.0 1 5.2 2 5.3}
set baseside 3.96
set pitch [expr {max($unitside, $shuntside(0), $shuntside(1), $shuntside(2)) + 3.2}]

proc halfwidth {side} { return [expr {($side + 1.86)/2.0}] }
proc halfheight {side} { return [expr {($side + 0.4)/2.0}] }

proc mimcell {side} { return [gencell sky130_fd_pr__cap_mim_m3_1 [list w $side l $side]] }

# metal4 from y0 to a track at y, stacked down to metal2 there
proc drop {net x y0 y} {
    rect m4 [expr {$x-0.2}] [expr {min($y0,$y)}] [expr {$x+0.2}] [expr {max($y0,$y)}]
    via3 $x $y
    via2 $x $y
    rect m3 [expr {$x-0.2}] [expr {$y-0.35}] [expr {$x+0.2}] [expr {$y+0.35}]
    stub $net $y $x
}

# Rows from the bottom: kind, side and the cell of each column. Each side's bits are symmetric
# about the middle column, and side N mirrors side P about the array's centre. A dummy takes the
# size of its column's shunt, so that the drops of a dummy row meet the shunts' on one via.
set bits {D 2 1 2 0 2 1 2 D}
set rows [list \
    {D - {D D D D D D D D D}} \
    [list S P $bits] \
    [list U P $bits] \
    [list U N $bits] \
    [list S N $bits] \
    {D - {D D D D D D D D D}}]

# Channel below each row, tracks from the top; between a U row and its S row only the metal4
# lines pass
set channels {
    {}
    {VSS T1P T0P T2P}
    {}
    {AN VSS AP}
    {}
    {T2N T0N T1N VSS}
}
set trackpitch 3.0

# Row and track heights. A track's metal3 pad keeps 1.34 um from every capacitor, and so does
# every bottom plate from the next row's capacitors.
set y 2.0
set index 0
foreach row $rows channel $channels {
    set tallest 0
    set col 0
    foreach cell [lindex $row 2] {
        set side [expr {[lindex $row 0] == "U" ? $unitside : $shuntside([string map {D 2} [lindex $bits $col]])}]
        set tallest [expr {max($tallest, $side)}]
        incr col
    }
    if {[llength $channel] > 0} {
        set y [expr {$y + 1.14 + 0.35 + ([llength $channel] - 1)*$trackpitch + 1.55}]
    } elseif {$index > 0} {
        set y [expr {$y + 1.6}]
    }
    set rowy($index) [expr {$y + [halfheight $tallest]}]
    set k 0
    foreach net $channel {
        set tracky($index,$k) [expr {$y - 1.55 - $k*$trackpitch}]
        incr k
    }
    set y [expr {$y + 2*[halfheight $tallest]}]
    incr index
}

# height of the track of net in the channel below row
proc trackof {row net} {
    global channels tracky
    set k [lsearch -exact [lindex $channels $row] $net]
    if {$k < 0} { error "no track of $net below row $row" }
    return $tracky($row,$k)
}

set x0 [expr {$fieldend + 2.0 + [halfwidth $shuntside(2)]}]
set ua [halfwidth $unitside]
set index 0
foreach row $rows {
    lassign $row kind side cells
    set cy $rowy($index)
    set col 0
    foreach cell $cells {
        # a shunt sits under or over its unit's bottom plate contact
        set xu [expr {$x0 + $pitch*$col}]
        set size [expr {$kind == "U" ? $unitside : $shuntside([string map {D 2} [lindex $bits $col]])}]
        set cx [expr {$kind == "U" ? $xu : $xu + $ua - 0.26 + [halfwidth $size] - 0.645}]
        place [mimcell $size] $cx $cy
        set topx [expr {$cx - [halfwidth $size] + 0.2 + $size/2.0}]
        set stripx [expr {$cx + [halfwidth $size] - 0.26}]
        set toph [expr {$size/2.0 - 0.195}]
        set striph [expr {$size/2.0 + 0.14}]
        set down [expr {$side == "P" || $index == 5}]
        set sign [expr {$down ? -1 : 1}]

        # VSS plates of dummies and shunts: the nearest VSS track below or above
        if {$cell == "D" || $kind == "S"} {
            if {$kind == "U"} {
                set ty [trackof 3 VSS]
            } elseif {$down} {
                set ty [trackof $index VSS]
            } else {
                set ty [trackof [expr {$index + 1}] VSS]
            }
            drop VSS $stripx [expr {$cy + $sign*($striph - 0.2)}] $ty
            if {$cell == "D"} { drop VSS $topx [expr {$cy + $sign*($toph - 0.2)}] $ty }
        } elseif {$side == "P"} {
            drop AP $topx [expr {$cy + $toph - 0.2}] [trackof 3 AP]
            drop T$cell$side $stripx [expr {$cy - $striph + 0.2}] [trackof 1 T$cell$side]
        } else {
            drop AN $topx [expr {$cy - $toph + 0.2}] [trackof 3 AN]
            drop T$cell$side $stripx [expr {$cy + $striph - 0.2}] [trackof 5 T$cell$side]
        }
        incr col
    }
    incr index
}

# plate switches right under the array, in the order of their plates' spines, each plate on
# the east contact
foreach net $floating {
    regexp {T(.)(.)} $net -> bit side
    set w [lindex {0.42 0.84 1.68} $bit]
    mos nfet $w 0.15 [list VLC $net] [list G[expr {$bit + 1}]] VSS
    mos pfet $w 0.15 [list VREFP $net] [list K2${bit}B] VREFP
}

# base capacitors and their switches
mim $baseside AP B0P
mim $baseside AN B0N
boost 0 P1E P1EB VLC G0
mos nfet 1.5 0.15 {VLC B0P} {G0} VSS
mos nfet 1.5 0.15 {VLC B0N} {G0} VSS
mos pfet 2 0.15 {B0P VREFP} {P2EB} VREFP
mos pfet 2 0.15 {B0N VREFP} {P2EB} VREFP

# boost circuits of the bits
foreach bit {0 1 2} {
    boost [expr {$bit + 1}] K1$bit K1${bit}B VLC G[expr {$bit + 1}]
}

# bit gating
and2 1 P1E TRIM0 K10 K10B
and2 2 P2E TRIM0 K20 K20B
and2 3 P1E TRIM1 K11 K11B
and2 4 P2E TRIM1 K21 K21B
and2 5 P1E TRIM2 K12 K12B
and2 6 P2E TRIM2 K22 K22B

# spines, with pins on the ports
set ports {VDD VSS AP AN VLC VREFP P1E P1EB P2E P2EB TRIM0 TRIM1 TRIM2}
set index 0
foreach net [lsort [array names stubs]] {
    set ys [lsort -real $stubs($net)]
    set x [track $net]
    regsub {_[0-9]+$} $net {} base
    set half [expr {$spinewidth($base)/2.0}]
    set y1 [expr {[lindex $ys 0] - 0.3}]
    set y2 [expr {[lindex $ys end] + 0.3}]
    rect m3 [expr {$x-$half}] $y1 [expr {$x+$half}] $y2
    if {$net in $ports} {
        box values [um [expr {$x-0.2}]] [um [expr {$y2-0.5}]] [um [expr {$x+0.2}]] [um [expr {$y2-0.1}]]
        label $net c metal3
        port make [incr index]
    }
}

foreach cut $cuts { rect {*}$cut }

gds write trim_array.gds
quit -noprompt
