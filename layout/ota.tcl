# ota: folded cascode with its switched-capacitor CMFB and three boost circuits

# Devices stand in one column, each with its own guard ring. Every terminal leaves on metal2
# westward to a vertical metal3 spine of its net, so no two nets ever share a track in y.

drc off
snap internal
cellname create ota
load ota

set column 50.0
set gap 1.6
set cursor 0.0
array set stubs {}

proc um {value} { return [format %.3fum $value] }

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# via1 with metal1 and metal2 pads long in x (horizontal) or in y (vertical), its centre on the
# 5 nm grid: a centre between grid points can round the cut below 0.26 um, and Magic then
# writes no cut at all. The metal1 pads are 10 nm wider than the rule, because the generator
# rounds finger positions of a 0.475 um pitch away from the device centre.
proc via1 {x y {m1 h} {m2 h}} {
    set x [expr {round($x * 200) / 200.0}]
    set y [expr {round($y * 200) / 200.0}]
    if {$m1 == "h"} {rect m1 [expr {$x-0.17}] [expr {$y-0.13}] [expr {$x+0.17}] [expr {$y+0.13}]} \
    else {rect m1 [expr {$x-0.14}] [expr {$y-0.16}] [expr {$x+0.14}] [expr {$y+0.16}]}
    if {$m2 == "h"} {rect m2 [expr {$x-0.16}] [expr {$y-0.13}] [expr {$x+0.16}] [expr {$y+0.13}]} \
    else {rect m2 [expr {$x-0.13}] [expr {$y-0.16}] [expr {$x+0.13}] [expr {$y+0.16}]}
    rect via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
}

proc via2 {x y} {
    set x [expr {round($x * 200) / 200.0}]
    set y [expr {round($y * 200) / 200.0}]
    rect m2 [expr {$x-0.19}] [expr {$y-0.14}] [expr {$x+0.19}] [expr {$y+0.14}]
    rect m3 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
    rect via2 [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]
}

proc via3 {x y} {
    set x [expr {round($x * 200) / 200.0}]
    set y [expr {round($y * 200) / 200.0}]
    rect m3 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
    rect m4 [expr {$x-0.25}] [expr {$y-0.2}] [expr {$x+0.25}] [expr {$y+0.2}]
    rect via3 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
}

# Spine tracks, west to east. The boost circuits' inner nets reuse four tracks, because
# each boost circuit has a band of its own.
set tracks {VDD VSS PD PDB RST RSTB P1 P1B P2 P2B VCM IB IBC RPS RNS VCN VBN VCPS
    INP INN TAIL SINKP SINKN FOLDP FOLDN OUTP OUTN CTL CSAP CSAN CSBP CSBN
    GATECM GATEP GATEN TOP BOT PGATE MID}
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

# pair row of a matched pair: a and b name the drain nets of the two halves, pattern the half
# of each two-finger group, source the shared net, ga and gb the gates
proc pairrow {type w l pattern a b source ga gb} {
    set stripes [list $source $source]
    set gates [list =]
    foreach half [split $pattern ""] {
        if {$half == "A"} {set drain $a; set gate $ga} else {set drain $b; set gate $gb}
        lappend stripes $drain $source
        lappend gates $gate $gate
    }
    lappend stripes $source
    lappend gates =
    mos $type $w $l $stripes $gates VSS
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

# res_high_po of three equal segments in series, bulk on the substrate
proc resistor {w l a b} {
    global column
    set cell [gencell sky130_fd_pr__res_high_po_0p69 [list w $w l $l nx 3 viagb 100]]
    set pitch [expr {$w + 0.48}]
    set half [expr {$l/2.0 + 3.2}]
    set cy [band $half]
    set cx [expr {$column + 1.5*$pitch + 1.6}]
    place $cell $cx $cy
    set yc [expr {$l/2.0 + 1.0}]
    set x0 [expr {$cx - $pitch}]
    set x2 [expr {$cx + $pitch}]
    rect m1 [expr {$x0-0.3}] [expr {$cy-$yc-0.4}] [expr {$cx+0.3}] [expr {$cy-$yc+0.4}]
    rect m1 [expr {$cx-0.3}] [expr {$cy+$yc-0.4}] [expr {$x2+0.3}] [expr {$cy+$yc+0.4}]
    via1 $x0 [expr {$cy+$yc}] h h
    stub $a [expr {$cy+$yc}] $x0
    via1 $x2 [expr {$cy-$yc}] h h
    stub $b [expr {$cy-$yc}] $x2
    set yr [expr {$cy - $l/2.0 - 2.645}]
    via1 [expr {$cx - 1.2}] $yr h h
    stub VSS $yr [expr {$cx - 1.2}]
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

# CMFB
boost 1 P2 P2B VCM GATECM
boost 2 P1 P1B OUTP GATEP
boost 3 P1 P1B OUTN GATEN
mos nfet 1.5 0.15 {VCM CSAP} {GATECM} VSS
mos nfet 1.5 0.15 {VCM CSAN} {GATECM} VSS
mos nfet 1.5 0.15 {OUTP CSAP} {GATEP} VSS
mos nfet 1.5 0.15 {OUTN CSAN} {GATEN} VSS
mim 7.7 CSAP CSBP
mim 7.7 CSAN CSBN
mos nfet 0.42 0.15 {CSBP IB} {P2} VSS
mos pfet 0.42 0.15 {CSBP IB} {P2B} VDD
mos nfet 0.42 0.15 {CSBN IB} {P2} VSS
mos pfet 0.42 0.15 {CSBN IB} {P2B} VDD
mos nfet 0.42 0.15 {CSBP CTL} {P1} VSS
mos pfet 0.42 0.15 {CSBP CTL} {P1B} VDD
mos nfet 0.42 0.15 {CSBN CTL} {P1} VSS
mos pfet 0.42 0.15 {CSBN CTL} {P1B} VDD
mim 11 OUTP CTL
mim 11 OUTN CTL
mos nfet 1 0.15 {CTL IB} {RST} VSS
mos pfet 1 0.15 {CTL IB} {RSTB} VDD
mos pfet 0.42 0.5 {CTL VDD} {PDB} VDD

# folding sources, two rows in common centroid
set pfoldgate [lrepeat 20 CTL]
foreach pattern {ABBAABBAAB BAABBAABBA} {
    set stripes {VDD VDD}
    foreach half [split $pattern ""] {
        lappend stripes [expr {$half == "A" ? "FOLDP" : "FOLDN"}] VDD
    }
    lappend stripes VDD
    mos pfet 10 1 $stripes [concat = $pfoldgate =] VDD
}

# cascodes
mos pfet 10 0.35 {FOLDP OUTP FOLDP OUTP FOLDP} [lrepeat 4 VCPS] VDD
mos pfet 10 0.35 {FOLDN OUTN FOLDN OUTN FOLDN} [lrepeat 4 VCPS] VDD
mos nfet 6 0.35 {SINKP OUTP SINKP} {VCN VCN} VSS
mos nfet 6 0.35 {SINKN OUTN SINKN} {VCN VCN} VSS

# sinks, interdigitated
pairrow nfet 5 2 ABBAABBA SINKP SINKN VSS VBN VBN

# input pair, two rows in common centroid, and the tail
pairrow nfet 7 1.2 ABBAABBAAB FOLDN FOLDP TAIL INP INN
pairrow nfet 7 1.2 BAABBAABBA FOLDN FOLDP TAIL INP INN
set tail {}
for {set k 0} {$k <= 18} {incr k} {lappend tail [expr {$k % 2 ? "TAIL" : "VSS"}]}
mos nfet 10 2 $tail [lrepeat 18 VBN] VSS

# bias
mos pfet 11.4 1 {VDD IBC VDD} {IB IB} VDD
mos pfet 7.8 0.35 {IBC IB IBC} {VCPS VCPS} VDD
mos pfet 11.4 1 {VBN VDD} {IB} VDD
mos pfet 11.4 1 {VCN VDD} {IB} VDD
mos nfet 8 2 {VBN VSS} {VBN} VSS
mos nfet 1.6 0.35 {VCN RNS} {VCN} VSS
mos nfet 8 2 {VCPS VSS} {VBN} VSS
mos pfet 8 0.35 {RPS VCPS RPS} {VCPS VCPS} VDD
resistor 1 31 RNS VSS
resistor 1 30 VDD RPS

# power-down
mos pfet 1 0.15 {IB VDD} {PDB} VDD
mos pfet 1 0.15 {VCPS VDD} {PDB} VDD
mos nfet 1 0.15 {VBN VSS} {PD} VSS
mos nfet 1 0.15 {VCN VSS} {PD} VSS

# spines, with pins on the ports and labels on the nets that benches reach
set ports {VDD VSS INP INN OUTP OUTN IB VCM P1 P1B P2 P2B RST RSTB PD PDB}
set probes {CTL FOLDP FOLDN CSAP CSAN CSBP CSBN GATECM GATEP GATEN TAIL SINKP SINKN VCPS VCN VBN}
set index 0
foreach net [lsort [array names stubs]] {
    set ys [lsort -real $stubs($net)]
    set x [track $net]
    regsub {_[0-9]+$} $net {} base
    set half [expr {$spinewidth($base)/2.0}]
    set y1 [expr {[lindex $ys 0] - 0.3}]
    set y2 [expr {[lindex $ys end] + 0.3}]
    rect m3 [expr {$x-$half}] $y1 [expr {$x+$half}] $y2
    if {$net in $ports || $net in $probes} {
        box values [um [expr {$x-0.2}]] [um [expr {$y2-0.5}]] [um [expr {$x+0.2}]] [um [expr {$y2-0.1}]]
        label $net c metal3
        if {$net in $ports} {
            port make [incr index]
        }
    }
}

gds write ota.gds
quit -noprompt
