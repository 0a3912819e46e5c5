# Gain stage G: resistor array, channel A, NMOS row, channel B and PMOS row, from the bottom

cellname rename (UNNAMED) gain_stage
load gain_stage
drc off
snap internal

proc um {v} { return [format %.3fum $v] }

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1,$x2)}]] [um [expr {min($y1,$y2)}]] \
        [um [expr {max($x1,$x2)}]] [um [expr {max($y1,$y2)}]]
    paint $layer
}

proc square {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}]
}

# Cuts are painted last, because metal painted over a contact in Magic breaks it. Centres go
# on the 5 nm grid, because a cut centred between grid points can round below its size, and
# Magic then writes no cut at all.
set cuts {}
proc via {cut lower upper pad size x y} {
    global cuts
    set x [expr {round($x * 200) / 200.0}]
    set y [expr {round($y * 200) / 200.0}]
    square $lower $x $y $pad
    square $upper $x $y $pad
    lappend cuts [list $cut $x $y $size]
}
proc via1 {x y} { via via1 m1 m2 0.32 0.26 $x $y }
proc via2 {x y} { via via2 m2 m3 0.37 0.28 $x $y }
proc via3 {x y} { via via3 m3 m4 0.38 0.32 $x $y }

# place a generator cell with its centre at x y
proc place {name device x y args} {
    box 0 0 0 0
    magic::gencell sky130::$device $name {*}$args
    select cell $name
    set bb [box values]
    set dx [expr {round($x * 200) - ([lindex $bb 0] + [lindex $bb 2]) / 2}]
    set dy [expr {round($y * 200) - ([lindex $bb 1] + [lindex $bb 3]) / 2}]
    move ${dx}i ${dy}i
    select clear
}

# Device bars are metal2, stubs metal3 (vertical) and tracks metal4 (horizontal).
set pitch 0.8
set order(A) {XB XP XN OUTP OUTN RB1 CM SP SN VSS CT INN}
set order(B) {INP VCMREF PD OUTP OUTN NB CD PB NA NK VCAS KICK IB PDB VDD}
set base(A) 6.2
set base(B) 29.6
proc track {channel net} {
    global order base pitch
    set i [lsearch -exact $order($channel) $net]
    if {$i < 0} { error "no track for $net in channel $channel" }
    return [expr {$base($channel) + $i * $pitch}]
}

# metal3 stub from a metal2 point down or up to the net's track
set stubs {}
proc stub {x y net channel} {
    global stubs span
    set ty [track $channel $net]
    foreach s $stubs {
        lassign $s sx y1 y2 snet
        if {$snet ne $net && abs($sx - $x) < 0.78 && min($y,$ty) < $y2 + 0.5 && max($y,$ty) > $y1 - 0.5} {
            puts "STUB CLASH $net at $x with $snet at $sx"
        }
    }
    lappend stubs [list $x [expr {min($y,$ty)}] [expr {max($y,$ty)}] $net]
    via2 $x $y
    rect m3 [expr {$x-0.2}] $y [expr {$x+0.2}] $ty
    via3 $x $ty
    lappend span($channel,$net) $x
}

# MOS geometry, from the generator's rules
proc strip {name j} {
    global dev
    lassign $dev($name) x y w l nf
    return [expr {$x + ($j - $nf / 2.0) * ($l + 0.29)}]
}
proc rows {name} {
    global dev
    lassign $dev($name) x y w l nf type
    if {$w >= 1.2} {
        set top [expr {$y + $w/2.0 - 0.25}]
        set bottom [expr {$y - $w/2.0 + 0.25}]
        set thick 0.4
    } elseif {$w >= 0.8} {
        set top [expr {$y + 0.25}]
        set bottom [expr {$y - 0.25}]
        set thick 0.32
    } else {
        set top $y
        set bottom $y
        set thick 0.32
    }
    set gate [expr {$y + $w/2.0 + ($type eq "p" ? 0.32 : 0.275)}]
    return [list $top $bottom $thick $gate]
}

proc mos {name type x y w l nf} {
    global dev
    place $name sky130_fd_pr__[expr {$type eq "p" ? "pfet" : "nfet"}]_01v8 $x $y w $w l $l nf $nf guard 0
    set dev($name) [list $x $y $w $l $nf $type]

    # gate contact rows joined and widened, so that no metal1 pad is under the minimum area
    set reach [expr {($nf - 1) / 2.0 * ($l + 0.29) + max($l/2.0 - 0.02, 0.145)}]
    set gate [lindex [rows $name] 3]
    set low [expr {2 * $y - $gate}]
    rect m1 [expr {$x-$reach}] [expr {$gate-0.115}] [expr {$x+$reach}] [expr {$gate+0.215}]
    rect m1 [expr {$x-$reach}] [expr {$low-0.215}] [expr {$x+$reach}] [expr {$low+0.115}]
}

# Short multi-finger devices get their gate contacts on alternate sides, so both rows are joined
# by metal1 just outside the end strips.
proc tiegates {name} {
    global dev
    lassign $dev($name) x y w l nf
    set gate [lindex [rows $name] 3]
    set low [expr {2 * $y - $gate}]
    set reach [expr {($nf - 1) / 2.0 * ($l + 0.29) + max($l/2.0 - 0.02, 0.145)}]
    set out [expr {$nf / 2.0 * ($l + 0.29) + 0.5}]
    foreach side {-1 1} {
        set xe [expr {$x + $side * $out}]
        set xr [expr {$x + $side * $reach}]
        rect m1 $xr [expr {$gate-0.115}] [expr {$xe + $side * 0.15}] [expr {$gate+0.215}]
        rect m1 $xr [expr {$low-0.215}] [expr {$xe + $side * 0.15}] [expr {$low+0.115}]
        rect m1 [expr {$xe-0.15}] [expr {$low-0.215}] [expr {$xe+0.15}] [expr {$gate+0.215}]
    }
}

# metal2 bar over the given strips at height y, reaching to x
proc bar {name strips y thick reach} {
    set xs $reach
    foreach j $strips {
        set sx [strip $name $j]
        via1 $sx $y
        lappend xs $sx
    }
    set h [expr {$thick / 2.0}]
    rect m2 [expr {[tcl::mathfunc::min {*}$xs] - 0.16}] [expr {$y-$h}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.16}] [expr {$y+$h}]
}

# metal1 bar along the top gate contacts, with a via at x
proc gatebar {name x} {
    global dev
    lassign $dev($name) dx y w l nf
    lassign [rows $name] top bottom thick gate
    set half [expr {max($l/2.0 - 0.02, 0.145)}]
    set reach [expr {($nf - 1) / 2.0 * ($l + 0.29) + $half}]
    set x1 [expr {min($dx - $reach, $x - 0.16)}]
    set x2 [expr {max($dx + $reach, $x + 0.16)}]
    rect m1 $x1 [expr {$gate-0.115}] $x2 [expr {$gate+0.115}]
    via1 $x [expr {$gate+0.05}]
    return [expr {$gate+0.05}]
}

# one device: nets on even strips, odd strips and gate, each with its channel
proc wire {name even odd gate {evenx ""} {oddx ""} {gatex ""}} {
    global dev
    lassign $dev($name) x y w l nf
    lassign [rows $name] top bottom thick gatey
    set evens {}
    set odds {}
    for {set j 0} {$j <= $nf} {incr j} {
        if {$j % 2} { lappend odds $j } else { lappend evens $j }
    }
    if {$evenx eq ""} { set evenx [expr {min([strip $name 0], $x - 0.8)}] }
    if {$oddx eq ""} { set oddx [expr {max([strip $name [lindex $odds end]], $x + 0.8)}] }
    if {$gatex eq ""} { set gatex $x }
    bar $name $evens $bottom $thick $evenx
    stub $evenx $bottom {*}$even
    set gy [gatebar $name $gatex]
    if {[lindex $gate 0] eq [lindex $odd 0]} {
        # diode: gate joins the drain bar in metal2
        bar $name $odds $top $thick [list $oddx $gatex]
        rect m2 [expr {$gatex-0.16}] $top [expr {$gatex+0.16}] $gy
    } else {
        bar $name $odds $top $thick $oddx
        stub $gatex $gy {*}$gate
    }
    stub $oddx $top {*}$odd
}

# tap ring of a row, metal1 on top
proc ring {diff contact x1 y1 x2 y2} {
    foreach {a b c d} [list $x1 $y1 $x2 $y1 $x1 $y2 $x2 $y2 $x1 $y1 $x1 $y2 $x2 $y1 $x2 $y2] {
        rect $diff [expr {$a-0.3}] [expr {$b-0.3}] [expr {$c+0.3}] [expr {$d+0.3}]
        rect li [expr {$a-0.2}] [expr {$b-0.2}] [expr {$c+0.2}] [expr {$d+0.2}]
        rect m1 [expr {$a-0.2}] [expr {$b-0.2}] [expr {$c+0.2}] [expr {$d+0.2}]
        rect $contact [expr {$a-0.085}] [expr {$b-0.085}] [expr {$c+0.085}] [expr {$d+0.085}]
        rect mcon [expr {$a-0.085}] [expr {$b-0.085}] [expr {$c+0.085}] [expr {$d+0.085}]
    }
}


# resistor array: 52 columns of one unit, loads and degeneration interleaved
set rpitch 1.89
set runit 3.26
place rarray sky130_fd_pr__res_high_po_1p41 0 0 w 1.41 l $runit nx 52
proc col {k} { global rpitch; return [expr {($k - 25.5) * $rpitch}] }
set padtop 2.63
set padbottom -2.63

proc jumper {k y} {
    rect m1 [expr {[col $k] - 0.655}] [expr {$y-0.5}] [expr {[col [expr {$k+1}]] + 0.655}] [expr {$y+0.5}]
}

# series chunk from column a to b, entered at the top of a
proc chain {a b} {
    global padtop padbottom
    for {set k $a} {$k < $b} {incr k} {
        jumper $k [expr {($k - $a) % 2 ? $padtop : $padbottom}]
    }
}

proc rpin {k end net} {
    global padtop padbottom
    set y [expr {$end eq "top" ? $padtop : $padbottom}]
    via1 [col $k] $y
    stub [col $k] $y $net A
}

chain 1 4
chain 5 13
chain 14 22
chain 23 25
chain 26 28
chain 29 37
chain 38 46
chain 47 50
jumper 50 $padtop
foreach k {0 51} {
    rect m1 [expr {[col $k] - 0.4}] $padbottom [expr {[col $k] + 0.4}] $padtop
    rpin $k top VSS
}
rpin 1 top RB1
rpin 4 top XB
rpin 47 top XB
rpin 38 top OUTP
rpin 46 bottom XP
rpin 5 top XP
rpin 13 bottom CM
rpin 14 top CM
rpin 22 bottom XN
rpin 29 top XN
rpin 37 bottom OUTN
rpin 23 top SP
rpin 25 bottom SN
rpin 26 top SP
rpin 28 bottom SN


# NMOS row
set yN 22.4
ring psd psc -37.9 16.4 80.5 28.4

# input pair, common centroid, a dummy at each end
set pattern {D A B B A A B B A A B B A D}
set xa {}
set xb {}
for {set i 0} {$i < 14} {incr i} {
    set x [expr {-7.8 + 1.2 * $i}]
    set unit [lindex $pattern $i]
    mos pair$i n $x $yN 9 0.25 1
    if {$unit eq "D"} {
        rect m1 [expr {$x-0.385}] [expr {$yN-4.89}] [expr {$x+0.385}] [expr {$yN+4.89}]
        via1 $x [expr {$yN-3.55}]
        stub $x [expr {$yN-3.55}] VSS A
    } elseif {$unit eq "A"} {
        lappend xa $x
    } else {
        lappend xb $x
    }
}
proc pairbar {xs offset y net} {
    foreach x $xs { via1 [expr {$x+$offset}] $y }
    rect m2 [expr {[lindex $xs 0]+$offset-0.16}] [expr {$y-0.2}] [expr {[lindex $xs end]+$offset+0.16}] [expr {$y+0.2}]
}
pairbar $xa -0.27 [expr {$yN+4.25}] OUTN
pairbar $xb -0.27 [expr {$yN+3.55}] OUTP
pairbar $xa 0.27 [expr {$yN-4.25}] SP
pairbar $xb 0.27 [expr {$yN-3.55}] SN
pairbar $xa 0 [expr {$yN+4.825}] INP
pairbar $xb 0 [expr {$yN-4.825}] INN
stub [expr {[lindex $xa 0]-0.27}] [expr {$yN+4.25}] OUTN B
stub [expr {[lindex $xb 0]-0.27}] [expr {$yN+3.55}] OUTP B
stub [lindex $xa 2] [expr {$yN+4.825}] INP B
stub [expr {[lindex $xa 0]+0.27}] [expr {$yN-4.25}] SP A
stub [expr {[lindex $xb 0]+0.27}] [expr {$yN-3.55}] SN A
stub [lindex $xb 1] [expr {$yN-4.825}] INN A

# tails and bias sinks
mos xmtp n -15.35 $yN 9.44 2 4
wire xmtp {VSS A} {SP A} {NB B}
mos xmtn n 15.35 $yN 9.44 2 4
wire xmtn {VSS A} {SN A} {NB B}
mos xmbn n 24.2 $yN 7 2 1
wire xmbn {VSS A} {NB B} {NB B}
mos xmct n -25.4 $yN 7 2 2
wire xmct {VSS A} {CT A} {NB B}

# common-mode amplifier
mos xmc1 n -30.9 $yN 8 0.5 1
wire xmc1 {CT A} {CD B} {CM A}
mos xmc2 n -33.4 $yN 8 0.5 1
wire xmc2 {CT A} {PB B} {VCMREF B}

# constant-gm loop: XMBA, XMBB in one device, its cascode XMBC, start-up and power-down sinks
set wb 7
mos xmba n 28.7 $yN $wb 0.25 2
tiegates xmba
wire xmba {VSS A} {NA B} {NA B}
set xbb 40.35
set nbb 32
mos xmbb n $xbb $yN $wb 0.25 $nbb
tiegates xmbb
set xbc {51.1 52.3 53.5 54.7}
foreach x $xbc i {0 1 2 3} {
    mos xmbc$i n $x $yN $wb 0.25 1
}

# XMBB's drains and XMBC's sources share one metal2 bar along the top of the strips
lassign [rows xmbb] top bottom thick gy
set sources {}
set drains {}
for {set j 0} {$j <= $nbb} {incr j} {
    if {$j % 2} { lappend drains $j } else { lappend sources $j }
}
set rbx [strip xmbb 0]
bar xmbb $sources $bottom $thick $rbx
stub $rbx $bottom RB1 A
bar xmbb $drains $top $thick [expr {[lindex $xbc end] - 0.27}]
pairbar $xbc -0.27 $top NKC
set nax [gatebar xmbb $xbb]
stub $xbb $nax NA B
pairbar $xbc 0.27 [expr {$yN-2.5}] NK
set gy [expr {$yN + $wb/2.0 + 0.275}]
rect m1 [expr {[lindex $xbc 0]-0.145}] [expr {$gy-0.115}] [expr {[lindex $xbc end]+0.145}] [expr {$gy+0.115}]
set vcasx [expr {([lindex $xbc 1] + [lindex $xbc 2]) / 2.0}]
via1 $vcasx [expr {$gy+0.05}]
set nkx [expr {[lindex $xbc end] + 0.8}]
rect m2 [expr {[lindex $xbc end]+0.11}] [expr {$yN-2.7}] [expr {$nkx+0.16}] [expr {$yN-2.3}]
stub $nkx [expr {$yN-2.5}] NK B
stub $vcasx [expr {$gy+0.05}] VCAS B
mos xmsn n 58.5 $yN 2 0.5 1
wire xmsn {VSS A} {KICK B} {NA B}
mos xmsu n 64.5 $yN 1 0.5 1
wire xmsu {VSS A} {NK B} {KICK B}
mos xmpd4 n 61.5 $yN 1 0.15 1
wire xmpd4 {VSS A} {NA B} {PD B}
mos xmpd5 n 67.5 $yN 1 0.15 1
wire xmpd5 {VSS A} {NB B} {PD B}
mos xmpd6 n 70.5 $yN 1 0.15 1
wire xmpd6 {VSS A} {KICK B} {PD B}
mos xmbe n 74.0 $yN 0.42 3 1
wire xmbe {VSS A} {VCAS B} {VCAS B}
mos xmpd7 n 77.5 $yN 1 0.15 1
wire xmpd7 {VSS A} {VCAS B} {PD B}
foreach x {-36.9 79.5} {
    via1 $x 16.4
    stub $x 16.4 VSS A
}


# PMOS row, in one well
set yP 48.0
rect nwell -51.1 40.8 86.6 55.2
ring nsd nsc -50.5 41.4 86.0 54.6

# fixed loads, common centroid
set pattern {A B B A A B B A A B B A}
set wl 10.625
set xa {}
set xb {}
for {set i 0} {$i < 12} {incr i} {
    set x [expr {-28.6 + 5.2 * $i}]
    mos load$i p $x $yP $wl 2 2
    if {[lindex $pattern $i] eq "A"} { lappend xa $x } else { lappend xb $x }
}
set xall [concat $xa $xb]
foreach x $xall {
    via1 [expr {$x-2.29}] [expr {$yP-3.625}]
    via1 [expr {$x+2.29}] [expr {$yP-3.625}]
}
rect m2 [expr {-28.6-2.29-0.16}] [expr {$yP-3.825}] [expr {28.6+2.29+0.16}] [expr {$yP-3.425}]
pairbar $xa 0 [expr {$yP+3.625}] OUTP
pairbar $xb 0 [expr {$yP+2.925}] OUTN
set gl [expr {$yP + $wl/2.0 + 0.32}]
rect m1 [expr {-28.6-2.125}] [expr {$gl-0.115}] [expr {28.6+2.125}] [expr {$gl+0.115}]
foreach x {-30.89 0.31 30.89} {
    stub $x [expr {$yP-3.625}] VDD B
}
stub [lindex $xa 1] [expr {$yP+3.625}] OUTP B
stub [lindex $xb 2] [expr {$yP+2.925}] OUTN B
set xg [expr {[lindex $xa 0] + 1.145}]
via1 $xg [expr {$gl+0.05}]
stub $xg [expr {$gl+0.05}] NK B

# controlled loads and the CMFB diodes
mos xmlp1 p -34.5 $yP 8 1 1
wire xmlp1 {VDD B} {OUTP B} {PB B}
mos xmln1 p -38.5 $yP 8 1 1
wire xmln1 {VDD B} {OUTN B} {PB B}
mos xmcd p -42 $yP 8 1 1
wire xmcd {VDD B} {PB B} {PB B}
mos xmce p -45 $yP 8 1 1
wire xmce {VDD B} {CD B} {CD B}

# constant-gm mirror, cascode bias, tail reference, IB diode, start-up pull-up, power-down
mos xmpa p 36 $yP 8 2 3
wire xmpa {VDD B} {NA B} {NK B}
mos xmpb p 44.5 $yP 8 2 3
wire xmpb {VDD B} {NK B} {NK B}
mos xmpe p 51 $yP 3 2 1
wire xmpe {VDD B} {VCAS B} {NK B}
mos xmpc p 58.5 $yP 7 2 4
wire xmpc {VDD B} {NB B} {NK B}
mos xmib p 67 $yP 8 2 1
wire xmib {VDD B} {IB B} {IB B}
mos xmsp p 74 $yP 0.42 8 1
wire xmsp {VDD B} {KICK B} {IB B}
mos xmpd1 p 80.5 $yP 1 0.15 1
wire xmpd1 {VDD B} {IB B} {PDB B}
mos xmpd2 p 83 $yP 1 0.15 1
wire xmpd2 {VDD B} {NK B} {PDB B}
mos xmpd3 p -48 $yP 1 0.15 1
wire xmpd3 {VDD B} {PB B} {PDB B}
foreach x {-20.0 85.0} {
    via1 $x 41.4
    stub $x 41.4 VDD B
}

# lead capacitors across the load halves, beside the NMOS row
proc drop {x y net channel} {
    global stubs span
    set ty [track $channel $net]
    lappend stubs [list $x [expr {min($y,$ty)}] [expr {max($y,$ty)}] $net]
    rect m3 [expr {$x-0.2}] $y [expr {$x+0.2}] $ty
    via3 $x $ty
    lappend span($channel,$net) $x
}
foreach name {ccp ccn} x {-49.2 -63.2} net {OUTP OUTN} {
    place $name sky130_fd_pr__cap_mim_m3_1 $x 22.4 w 6 l 6
    drop $x 19.2 $net A
    rect m4 [expr {$x-5.8}] 21.9 [expr {$x-3.3}] 22.9
    via3 [expr {$x-5.6}] 22.4
    drop [expr {$x-5.6}] 22.4 CM A
}

# outputs cross the NMOS row outside its ring
foreach net {OUTP OUTN} x {-40.2 -41.0} {
    set ya [track A $net]
    set yb [track B $net]
    via3 $x $ya
    rect m3 [expr {$x-0.2}] $ya [expr {$x+0.2}] $yb
    via3 $x $yb
    lappend span(A,$net) $x
    lappend span(B,$net) $x
}


# tracks and pins
set pins {VDD VSS INP INN OUTP OUTN VCMREF IB PD PDB}
foreach key [lsort [array names span]] {
    lassign [split $key ,] channel net
    set x1 [expr {[tcl::mathfunc::min {*}$span($key)] - 0.5}]
    set x2 [expr {[tcl::mathfunc::max {*}$span($key)] + 0.5}]
    set y [track $channel $net]
    rect m4 $x1 [expr {$y-0.2}] $x2 [expr {$y+0.2}]
    if {[lsearch -exact $pins $net] >= 0 && ![info exists pinned($net)]} {
        set pinned($net) 1
        box [um $x1] [um [expr {$y-0.2}]] [um [expr {$x1+0.4}]] [um [expr {$y+0.2}]]
        label $net c m4
        port make
    }
}

foreach cut $cuts { square {*}$cut }

select top cell
gds write gain_stage
quit -noprompt
