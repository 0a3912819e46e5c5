# passive_integrator: C2, Cs2, the DAC-B units and their switches above the trim array

# Devices stand in one column, each with its own guard ring, and every terminal leaves on
# metal2 westward to a vertical metal3 spine of its net. The trim array is read in from its own
# build and placed below the column, with its first thirteen spines on the same tracks as ours,
# so those nets join by running our spines down into it. Our generator cells carry a prefix, so
# that none is mistaken for a cell of the same name read from the array's GDS.

drc off
snap internal
gds readonly true
gds read trim_array.gds
gds readonly false
cellname create passive_integrator
load passive_integrator

set column 86.0
set gap 1.6
set cursor 0.0
array set stubs {}

# Cuts are painted last, because metal painted over a contact in Magic can break it.
set cuts {}

proc um {value} { return [format %.3fum $value] }

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# via1 with metal1 and metal2 pads long in x (horizontal) or in y (vertical), its centre on the
# 5 nm grid: a centre between grid points can round the cut below 0.26 um, and Magic then
# writes no cut at all. The metal1 pads
# are 10 nm wider than the rule, because the generator rounds finger positions of a
# 0.475 um pitch away from the device centre.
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

# Spine tracks, west to east. The first thirteen are the trim array's own. Inner nets of the
# boost circuits and DAC units reuse a track each, because every instance has a band of its own.
set tracks {VDD VSS VLC CFAP VREFP P1E P1EB P2E P2EB TRIM0 TRIM1 TRIM2 CFAN
    Y1P Y1N GOP GON VREFN VCM P1 P1B P2 P2B RST RSTB D0 D1 D2 D3 D4 D5 D6 Y2P Y2N
    S2AP S2AN S2BP S2BN GS2AP GS2AN GS2B GFAP GFAN GCBA CBAP CBAN
    CBBP0 CBBP1 CBBP2 CBBP3 CBBP4 CBBP5 CBBP6 CBBN0 CBBN1 CBBN2 CBBN3 CBBN4 CBBN5 CBBN6
    DB UPP UPN DNP DNN TOP BOT PGATE MID}
set x 1.0
foreach net $tracks {
    if {$net in {VDD VSS}} {set width 1.2} else {set width 0.5}
    set spine($net) [expr {$x + $width/2}]
    set spinewidth($net) $width
    set x [expr {$x + $width + 0.6}]
}
if {$x > $column - 1.0} {error "spine field overruns the column"}

proc track {net} {
    global spine
    regsub {_[0-9]+$} $net {} base
    return $spine($base)
}

# metal2 stub from the spine of net to x at height y
proc stub {net y x} {
    global stubs
    set xs [track $net]
    rect m2 [expr {$xs-0.19}] [expr {$y-0.13}] [expr {$x+0.16}] [expr {$y+0.13}]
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
    set name [string map {sky130_fd_pr__ "" . p " " _} "pi $gen $params"]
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

# one unit of feedback_dac: UP and UN to VREFP or VREFN by D while PH is high
proc dacunit {index d up un} {
    set db DB_$index
    set upp UPP_$index
    set upn UPN_$index
    set dnp DNP_$index
    set dnn DNN_$index
    mos pfet 0.84 0.15 [list $db VDD] [list $d] VDD
    mos nfet 0.42 0.15 [list $db VSS] [list $d] VSS
    mos pfet 8 0.15 [list $upp VREFP] [list P2EB] VREFP
    mos pfet 8 0.15 [list $up $upp] [list $db] VREFP
    mos nfet 4 0.15 [list $up $upn] [list $db] VSS
    mos nfet 4 0.15 [list $upn VREFN] [list P2E] VSS
    mos pfet 8 0.15 [list $dnp VREFP] [list P2EB] VREFP
    mos pfet 8 0.15 [list $un $dnp] [list $d] VREFP
    mos nfet 4 0.15 [list $un $dnn] [list $d] VSS
    mos nfet 4 0.15 [list $dnn VREFN] [list P2E] VSS
}

# holding capacitors, four matched units a side
foreach side {P N} {
    for {set k 0} {$k < 4} {incr k} { mim 21.53 Y2$side VSS }
}

# Cs2 and its switches
mim 22.21 S2AP S2BP
mim 22.21 S2AN S2BN
boost 1 P1 P1B Y1P GS2AP
mos nfet 1.5 0.15 {Y1P S2AP} {GS2AP} VSS
boost 2 P1 P1B Y1N GS2AN
mos nfet 1.5 0.15 {Y1N S2AN} {GS2AN} VSS
boost 3 P1E P1EB VCM GS2B
mos nfet 1.5 0.15 {VCM S2BP} {GS2B} VSS
mos nfet 1.5 0.15 {VCM S2BN} {GS2B} VSS
mos pfet 8 0.15 {S2AP Y2P} {P2B} VDD
mos pfet 8 0.15 {S2AN Y2N} {P2B} VDD
mos pfet 8 0.15 {S2BP VREFP} {P2EB} VREFP
mos pfet 8 0.15 {S2BN VREFP} {P2EB} VREFP

# DAC-B units, their parking switches and reference switches
for {set k 0} {$k < 7} {incr k} {
    mim 6.41 CBAP CBBP$k
    mim 6.41 CBAN CBBN$k
}
for {set k 0} {$k < 7} {incr k} {
    mos nfet 0.84 0.15 [list CBBP$k VREFN] {P1E} VSS
    mos nfet 0.84 0.15 [list CBBN$k VREFN] {P1E} VSS
}
for {set k 0} {$k < 7} {incr k} {
    dacunit [expr {$k + 1}] D$k CBBN$k CBBP$k
}
boost 6 P1 P1B VCM GCBA
mos nfet 1.5 0.15 {VCM CBAP} {GCBA} VSS
mos nfet 1.5 0.15 {VCM CBAN} {GCBA} VSS
mos pfet 4 0.15 {CBAP Y2P} {P2B} VDD
mos pfet 4 0.15 {CBAN Y2N} {P2B} VDD

# reset to the operating level
mos pfet 4 0.15 {Y2P VREFP} {RSTB} VDD
mos pfet 4 0.15 {Y2N VREFP} {RSTB} VDD

# plate A switches last, right above the trim array, to keep plate A short
boost 4 P1 P1B GOP GFAP
boost 5 P1 P1B GON GFAN
mos nfet 1.5 0.15 {GOP CFAP} {GFAP} VSS
mos nfet 1.5 0.15 {GON CFAN} {GFAN} VSS
mos pfet 2 0.15 {CFAP Y2P} {P2B} VDD
mos pfet 2 0.15 {CFAN Y2N} {P2B} VDD

# trim array, its top a gap below the column
box 0 0 0 0
getcell trim_array child 0 0 parent 0 0
set bb [box values]
delete
set ytrim [expr {$cursor - 5.0 - [lindex $bb 3] / 200.0}]
box 0 0 0 0
getcell trim_array child 0 0 parent 0 [um $ytrim]
set bb [box values]
set trimtop [expr {[lindex $bb 3] / 200.0}]
set trimbottom [expr {[lindex $bb 1] / 200.0}]
puts "TRIM top $trimtop bottom $trimbottom"
if {$trimtop > $cursor - 2.0} {error "the trim array overlaps the column"}

# Shared spines run down into the trim array's own. Plate A stops just inside the array's
# plate A spines, which run from its unit rows down to its base capacitors.
set shared {VDD VSS VLC CFAP VREFP P1E P1EB P2E P2EB TRIM0 TRIM1 TRIM2 CFAN}
foreach net $shared {
    set x [track $net]
    set half [expr {$spinewidth($net)/2.0}]
    if {[info exists stubs($net)]} {
        set y1 [expr {[tcl::mathfunc::max {*}$stubs($net)] + 0.3}]
    } else {
        set y1 [expr {$trimtop + 2.0}]
    }
    set y2 [expr {$net in {CFAP CFAN} ? $ytrim + 10.0 : $trimbottom + 1.0}]
    rect m3 [expr {$x-$half}] $y2 [expr {$x+$half}] $y1
    lappend stubs($net) [expr {$y1 - 0.3}]
}

# spines, with pins on the ports
set ports {VDD VSS Y1P Y1N GOP GON VLC VREFP VREFN VCM P1 P1B P1E P1EB P2 P2B P2E P2EB
    RST RSTB D0 D1 D2 D3 D4 D5 D6 TRIM0 TRIM1 TRIM2 Y2P Y2N}

# P2 and RST reach no device; each gets a stub of its own for its pin
foreach net {P2 RST} { lappend stubs($net) 2.0 }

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

gds write passive_integrator.gds
quit -noprompt
