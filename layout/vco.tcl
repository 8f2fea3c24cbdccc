# VCO layout

set build build/layout
file delete -force $build
file mkdir $build
cd $build
set build .
snap internal
drc off

proc u {v} { return [expr {round($v * 200.0)}] }

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { set t $x1; set x1 $x2; set x2 $t }
    if {$y1 > $y2} { set t $y1; set y1 $y2; set y2 $t }
    box values [u $x1] [u $y1] [u $x2] [u $y2]
    paint $layer
}

proc around {layer x y hx hy} { rect $layer [expr {$x-$hx}] [expr {$y-$hy}] [expr {$x+$hx}] [expr {$y+$hy}] }

# Vias, centred on a point
proc via1 {x y} { around via1 $x $y 0.13 0.13; around m1 $x $y 0.18 0.13; around m2 $x $y 0.13 0.18 }
proc via2 {x y} { around via2 $x $y 0.14 0.14; around m2 $x $y 0.14 0.19; around m3 $x $y 0.19 0.165 }
proc via3 {x y} { around via3 $x $y 0.16 0.16; around m4 $x $y 0.165 0.165; around m3 $x $y 0.21 0.16 }
proc via4 {x y} { around via4 $x $y 0.59 0.59; around m5 $x $y 0.8 0.8 }

# Stack from metal2 up to metal4 or metal5
proc stack {top x y} {
    via2 $x $y
    via3 $x $y
    around m3 $x $y 0.21 0.3
    around m4 $x $y 0.3 0.3
    if {$top == 5} {
        around m4 $x $y 0.78 0.78
        via4 $x $y
    }
}

# Device cells
proc devcell {kind w l nf {cover {}}} {
    global build top
    set name [string map {. p} "${kind}_w${w}_l${l}_nf${nf}"]
    if {$cover ne {}} { append name "_c[join $cover _]" }
    if {[lsearch [cellname list allcells] $name] < 0} {
        load $name -silent
        box values 0 0 0 0
        set gen sky130::sky130_fd_pr__${kind}
        set p [${gen}_defaults]
        if {$kind eq "cap_mim_m3_1"} {
            dict set p w $w
            dict set p l $l
        } elseif {[string match res_* $kind]} {
            dict set p l $l
            dict set p guard 0
        } else {
            dict set p w [expr {double($w) / $nf}]
            dict set p l $l
            dict set p nf $nf
            dict set p guard 0
            if {$cover ne {}} {
                dict set p diffcov [lindex $cover 0]
                dict set p viasrc [lindex $cover 1]
                dict set p viadrn [lindex $cover 1]
            }
        }
        ${gen}_draw $p
        save $name
        load $top
    }
    return $name
}

proc place {name x y} {
    global top
    load $top
    box values [u $x] [u $y] [u $x] [u $y]
    getcell $name child 0 0
}

# Channel drops
# Bias, supply, band and plate nets run on metal2 tracks in two channels, and each
# terminal reaches its track by its own metal3 drop. Every drop is recorded with its x
# and y span, and two drops of one channel that come closer than 0.7 um where their
# spans overlap stop the script. Lengths are in um.
set drops {}
proc clash {channel net x y1 y2} {
    global drops
    foreach d $drops {
        lassign $d c n dx d1 d2
        if {$c ne $channel || ($n eq $net && abs($dx - $x) < 0.001)} continue
        if {abs($dx - $x) < 0.695 && $y1 < $d2 + 0.35 && $y2 > $d1 - 0.35} { return $n }
    }
    return {}
}
proc drop {channel net x y {termvia 1}} {
    global tracks drops
    set ty [dict get $tracks $channel $net]
    set y1 [expr {min($y,$ty)}]
    set y2 [expr {max($y,$ty)}]
    set other [clash $channel $net $x $y1 $y2]
    if {$other ne {}} { error "drop of $net at $x in $channel meets $other" }
    lappend drops [list $channel $net $x $y1 $y2]
    if {$termvia} { via2 $x $y }
    via2 $x $ty
    rect m3 [expr {$x-0.15}] $y [expr {$x+0.15}] $ty
}

# First x of a list where a drop would meet no other net
proc freex {channel net xs y} {
    global tracks
    set ty [dict get $tracks $channel $net]
    foreach x $xs {
        if {[clash $channel $net $x [expr {min($y,$ty)}] [expr {max($y,$ty)}]] eq {}} { return $x }
    }
    error "no room for a drop of $net in $channel"
}

# Drop from metal1
proc gdrop {channel net x y} { via1 $x $y; drop $channel $net $x $y }

# Draw every track over the span of its drops
proc tracks {width {full {}} {left {}} {right {}}} {
    global tracks drops
    dict for {channel nets} $tracks {
        dict for {net ty} $nets {
            set xs {}
            foreach d $drops {
                lassign $d c n dx
                if {$c eq $channel && $n eq $net} { lappend xs $dx }
            }
            if {[lsearch $full $net] >= 0} {
                set xs [list 0 $width]
            } elseif {[lsearch $left $net] >= 0} {
                lappend xs 0
            } elseif {[lsearch $right $net] >= 0} {
                lappend xs $width
            }
            if {[llength $xs] == 0} continue
            set x1 [expr {max(0, [tcl::mathfunc::min {*}$xs] - 0.2)}]
            set x2 [expr {min($width, [tcl::mathfunc::max {*}$xs] + 0.2)}]
            rect m2 $x1 [expr {$ty-0.2}] $x2 [expr {$ty+0.2}]
        }
    }
}

# MOS geometry
# Column pitch and gate contact rows follow the generator: a diffusion contact sits
# half a gate plus 0.145 um from the gate centre, and a gate contact 0.275 um (nfet)
# or 0.32 um (pfet) beyond the diffusion.
proc half {l nf} {
    set le [expr {($nf > 1 && $l < 0.185) ? 0.185 : $l}]
    return [expr {round(($le / 2.0 + 0.145) * 200.0) / 200.0}]
}
proc colx {x l nf c} { return [expr {$x + ($c - $nf / 2.0) * 2.0 * [half $l $nf]}] }
proc fingerx {x l nf f} { return [expr {$x + ($f + 0.5 - $nf / 2.0) * 2.0 * [half $l $nf]}] }
proc gatey {kind w nf side} {
    set g [expr {[string match p* $kind] ? 0.32 : 0.275}]
    return [expr {$side * ($w / double($nf) / 2.0 + $g)}]
}
# Alternate gate contacts: even fingers have theirs below, odd fingers above
proc split {l nf} { return [expr {$nf > 1 && $l < 0.26}] }

# Join source or drain columns with a metal2 bar, reaching out to xs
proc sdbar {x y l nf cols yb {xs {}}} {
    set xl {}
    foreach c $cols {
        set cx [colx $x $l $nf $c]
        via1 $cx [expr {$y+$yb}]
        lappend xl $cx
    }
    foreach v $xs { lappend xl $v }
    rect m2 [expr {[tcl::mathfunc::min {*}$xl]-0.13}] [expr {$y+$yb-0.2}] [expr {[tcl::mathfunc::max {*}$xl]+0.13}] [expr {$y+$yb+0.2}]
}

# Join the gate contacts of one side with a metal1 bar, reaching out to xs
proc gbar {kind x y w l nf side {xs {}}} {
    set gy [expr {$y + [gatey $kind $w $nf $side]}]
    set hp [expr {$l < 0.33 ? 0.145 : $l / 2.0 - 0.02}]
    set xl {}
    for {set f 0} {$f < $nf} {incr f} {
        if {[split $l $nf] && ($f % 2 == 0) != ($side < 0)} continue
        lappend xl [fingerx $x $l $nf $f]
    }
    foreach v $xs { lappend xl $v }
    rect m1 [expr {[tcl::mathfunc::min {*}$xl]-$hp}] [expr {$gy-0.115}] [expr {[tcl::mathfunc::max {*}$xl]+$hp}] [expr {$gy+0.115}]
    return $gy
}

# Single-finger device with its three drops: a (left), gate, b (right)
proc mos1 {kind w l x y channel na ng nb {gchannel {}} {gdx 0}} {
    if {$gchannel eq {}} { set gchannel $channel }
    place [devcell $kind $w $l 1] $x $y
    set h [half $l 1]
    set reach [expr {max($h + 0.05, 0.8)}]
    foreach side {-1 1} net [list $na $nb] {
        set cx [expr {$x + $side * $h}]
        set vx [expr {$cx + $side * 0.05}]
        set sx [expr {$x + $side * $reach}]
        via1 $vx $y
        rect m2 $vx [expr {$y-0.18}] $sx [expr {$y+0.18}]
        drop $channel $net $sx $y
    }
    set gy [expr {$y + [gatey $kind $w 1 1]}]
    set ay [expr {$gy + 0.1}]
    rect m1 [expr {$x+$gdx-0.145}] [expr {$gy-0.115}] [expr {$x+$gdx+0.145}] [expr {$ay+0.13}]
    gdrop $gchannel $ng [expr {$x+$gdx}] $ay
    set by [expr {$y - [gatey $kind $w 1 1]}]
    rect m1 [expr {$x-0.145}] [expr {$by-0.2}] [expr {$x+0.145}] [expr {$by+0.115}]
}

# Tap rings
# Each side is a 0.41 um tap stripe with a contact stripe, local interconnect and metal1.
proc tapside {tap cont x1 y1 x2 y2} {
    rect $tap [expr {$x1-0.205}] [expr {$y1-0.205}] [expr {$x2+0.205}] [expr {$y2+0.205}]
    if {$x1 == $x2} {
        rect $cont [expr {$x1-0.085}] [expr {$y1+0.4}] [expr {$x2+0.085}] [expr {$y2-0.4}]
        rect li [expr {$x1-0.085}] [expr {$y1-0.085}] [expr {$x2+0.085}] [expr {$y2+0.085}]
        rect mcon [expr {$x1-0.085}] [expr {$y1+0.4}] [expr {$x2+0.085}] [expr {$y2-0.4}]
        rect m1 [expr {$x1-0.115}] [expr {$y1-0.115}] [expr {$x2+0.115}] [expr {$y2+0.115}]
    } else {
        rect $cont [expr {$x1+0.4}] [expr {$y1-0.085}] [expr {$x2-0.4}] [expr {$y2+0.085}]
        rect li [expr {$x1-0.085}] [expr {$y1-0.085}] [expr {$x2+0.085}] [expr {$y2+0.085}]
        rect mcon [expr {$x1+0.4}] [expr {$y1-0.085}] [expr {$x2-0.4}] [expr {$y2+0.085}]
        rect m1 [expr {$x1-0.115}] [expr {$y1-0.115}] [expr {$x2+0.115}] [expr {$y2+0.115}]
    }
}
proc ring {type x1 y1 x2 y2 {bars {}}} {
    if {$type eq "n"} { set tap nsd; set cont nsc } else { set tap psd; set cont psc }
    tapside $tap $cont $x1 $y1 $x2 $y1
    tapside $tap $cont $x1 $y2 $x2 $y2
    tapside $tap $cont $x1 $y1 $x1 $y2
    tapside $tap $cont $x2 $y1 $x2 $y2
    foreach yb $bars { tapside $tap $cont $x1 $yb $x2 $yb }
    if {$type eq "n"} {
        rect nwell [expr {$x1-0.6}] [expr {$y1-0.6}] [expr {$x2+0.6}] [expr {$y2+0.6}]
    }
}

# Rows, in um from the stage's bottom edge
set W 100.0
set yCap 11.9
set yE1 21.6
set yE2 33.9
set yMid 37.3
set yC 41.1
set yB 58.5
set yA 88.0

# Integral load width and its source resistor's length
set wVi 9.2
set lVi 0.7

# Tracks, bottom to top
# The bank's plate tracks are shared by the four bit slices, which lie side by side.
set pitch 0.9
set tracks [dict create]
set y 24.2
foreach net {vdda bp bn band3 band2 band1 band0 vssa} {
    if {$net eq "bp" || $net eq "bn"} {
        foreach k {0 1 2 3} { dict set tracks ch2 $net$k $y }
    } else {
        dict set tracks ch2 $net $y
    }
    set y [expr {$y + $pitch}]
}
set y 64.8
foreach net {gb vi ga vp vssa band3b tail band2b extra added tailbias vdda} {
    dict set tracks ch1 $net $y
    set y [expr {$y + $pitch}]
}
dict set tracks ch1 ib [dict get $tracks ch1 tailbias]

# Ring buses, spines and links
# The p top plates join on a metal4 bus above the capacitors, the n top plates on a
# metal5 bus below them. The links reach up to the next stage's lower gate bars, the p
# link from over the tap bar below the load row, the n link from between the load row
# and the input pairs. The p side of the ring stays on metal4 and the n side on metal5,
# and the gate landings lie left of the output spines, so a link never meets its
# neighbours' links. The return from the third stage runs above the tail row to the
# first stage's upper gate bars.
set yBusN 3.0
set yBusP 20.5
set yLinkP $yMid
set yLinkN 48.4
set yReturnP 102.0
set yReturnN 106.0

# Stage
set top vco_stage
load vco_stage -silent

# tail mirrors and their band switches
# The 28 fingers share their sources, and each drain column between two fingers goes to
# the main tail (T), the band2 step (A) or the band3 step (E), spread in a T E T A T E T
# pattern so that the three sources see the same gradients.
set xc [expr {$W / 2.0}]
set xGb [expr {$xc - 18.5}]
set xOp [expr {$xc - 7.5}]
set xGa [expr {$xc + 3.0}]
set xOn [expr {$xc + 7.5}]
place [devcell pfet_01v8 630 0.5 28] $xc $yA
set pattern {T E T A T E T}
set cols(S) {}; set cols(T) {}; set cols(A) {}; set cols(E) {}
for {set c 0} {$c <= 28} {incr c} {
    if {$c % 2 == 0} { lappend cols(S) $c; continue }
    lappend cols([lindex $pattern [expr {(($c - 1) / 2) % 7}]]) $c
}
sdbar $xc $yA 0.5 28 $cols(S) 6.0
sdbar $xc $yA 0.5 28 $cols(T) 2.0
sdbar $xc $yA 0.5 28 $cols(A) -2.0
sdbar $xc $yA 0.5 28 $cols(E) -6.0
foreach dx {-10 10} { drop ch1 vdda [expr {$xc+$dx}] [expr {$yA+6.0}] }
foreach dx {-8 8} { drop ch1 tail [expr {$xc+$dx}] [expr {$yA+2.0}] }
foreach dx {-5.5 5.5} { drop ch1 added [expr {$xc+$dx}] [expr {$yA-2.0}] }
foreach dx {-4 4} { drop ch1 extra [expr {$xc+$dx}] [expr {$yA-6.0}] }
set gy [gbar pfet $xc $yA 630 0.5 28 1]
gdrop ch1 tailbias $xc [expr {$gy}]

set xs [expr {$xc - 31.0}]
place [devcell pfet_01v8 8 0.15 2] $xs $yA
sdbar $xs $yA 0.15 2 {0 2} 0.8 [expr {$xs-2.0}]
sdbar $xs $yA 0.15 2 {1} -0.8 [expr {$xs+1.6}]
drop ch1 added [expr {$xs-2.0}] [expr {$yA+0.8}]
drop ch1 tail [expr {$xs+1.6}] [expr {$yA-0.8}]
set gy [gbar pfet $xs $yA 8 0.15 2 1 [expr {$xs+0.5}]]
rect m1 [expr {$xs+0.37}] $gy [expr {$xs+0.63}] [expr {$gy+0.23}]
gdrop ch1 band2b [expr {$xs+0.5}] [expr {$gy+0.1}]
set gy [gbar pfet $xs $yA 8 0.15 2 -1 [expr {$xs-0.9}]]
rect m1 [expr {$xs-1.03}] [expr {$gy-0.23}] [expr {$xs-0.77}] $gy
gdrop ch1 band2b [expr {$xs-0.9}] [expr {$gy-0.1}]

set xs [expr {$xc + 31.0}]
place [devcell pfet_01v8 16 0.15 4] $xs $yA
sdbar $xs $yA 0.15 4 {0 2 4} 0.8 [expr {$xs+2.4}]
sdbar $xs $yA 0.15 4 {1 3} -0.8 [expr {$xs-1.6}]
drop ch1 extra [expr {$xs+2.4}] [expr {$yA+0.8}]
drop ch1 tail [expr {$xs-1.6}] [expr {$yA-0.8}]
set gy [gbar pfet $xs $yA 16 0.15 4 1 [expr {$xs+0.24}]]
rect m1 [expr {$xs+0.11}] $gy [expr {$xs+0.37}] [expr {$gy+0.23}]
gdrop ch1 band3b [expr {$xs+0.24}] [expr {$gy+0.1}]
set gy [gbar pfet $xs $yA 16 0.15 4 -1 [expr {$xs+1.3}]]
rect m1 [expr {$xs+1.17}] [expr {$gy-0.23}] [expr {$xs+1.43}] $gy
gdrop ch1 band3b [expr {$xs+1.3}] [expr {$gy-0.1}]

# input pair
# Drain columns alternate A B B A along the row (A drives op from ga, B drives on from
# gb), so both halves share one centroid. Each pair of fingers around a drain column
# belongs to one half, with one gate contact above and one below.
place [devcell pfet_01v8 144 0.15 16 {40 40}] $xc $yB
set half_a {0 3 4 7}
set src {}; set dra {}; set drb {}
for {set c 0} {$c <= 16} {incr c} {
    if {$c % 2 == 0} { lappend src $c; continue }
    if {[lsearch $half_a [expr {($c - 1) / 2}]] >= 0} { lappend dra $c } else { lappend drb $c }
}
sdbar $xc $yB 0.15 16 $src 0.8
sdbar $xc $yB 0.15 16 $dra 0.0 $xOp
sdbar $xc $yB 0.15 16 $drb -0.8 $xOn
foreach side {1 -1} {
    set gy [expr {$yB + [gatey pfet 144 16 $side]}]
    set by [expr {$gy + $side * 0.6}]
    set ax {}; set bx {}
    for {set f 0} {$f < 16} {incr f} {
        if {($f % 2 == 0) != ($side < 0)} continue
        set fx [fingerx $xc 0.15 16 $f]
        if {[lsearch $half_a [expr {$f / 2}]] >= 0} {
            rect m1 [expr {$fx-0.145}] $gy [expr {$fx+0.145}] $by
            lappend ax $fx
        } else {
            via1 $fx $gy
            lappend bx $fx
        }
    }
    rect m1 [expr {[tcl::mathfunc::min {*}$ax]-0.145}] [expr {$by-0.115}] [expr {[tcl::mathfunc::max {*}$ax]+0.145}] [expr {$by+0.115}]
    rect m2 [expr {[tcl::mathfunc::min {*}$bx]-0.13}] [expr {$gy-0.2}] [expr {[tcl::mathfunc::max {*}$bx]+0.13}] [expr {$gy+0.2}]
    set gay($side) $by
    set gby($side) $gy
}
drop ch1 tail [expr {$xc-3.7}] [expr {$yB+0.8}]
drop ch1 tail [expr {$xc+3.7}] [expr {$yB+0.8}]
gdrop ch1 ga [expr {$xc+1.8}] [expr {$gay(1)+0.015}]
drop ch1 gb [expr {$xc-1.8}] $gby(1)
gdrop ch1 ga [expr {$xc+0.5}] [expr {$gay(-1)-0.015}]
drop ch1 gb [expr {$xc-0.5}] $gby(-1)
stack 4 $xOp $yB
stack 5 $xOn [expr {$yB-0.8}]

# loads and load resistors, mirrored about the centre
# Drains join on a metal4 line (p) or a metal5 line (n) through the output spine, and
# sources drop straight onto the tap bar below. The cross-coupled pair sits between the
# spines, each gate on a line straight to the other side's spine.
foreach side {-1 1} out {op on} other {on op} metal {4 5} {
    set xs {}
    foreach kind {nfet_01v8 nfet_01v8_lvt} w {1 1.1} l {0.15 0.35} dx {3.0 15.3} gate [list $other vp] {
        set x [expr {$xc + $side * $dx}]
        place [devcell $kind $w $l 1] $x $yC
        set h [half $l 1]
        set reach [expr {max($h + 0.05, 0.8)}]
        set dside [expr {$dx == 3.0 ? $side : -$side}]
        foreach t {drain source} sgn [list $dside [expr {-$dside}]] {
            set cx [expr {$x + $sgn * $h}]
            set vx [expr {$cx + $sgn * 0.05}]
            set sx [expr {$x + $sgn * $reach}]
            via1 $vx $yC
            rect m2 $vx [expr {$yC-0.18}] $sx [expr {$yC+0.18}]
            if {$t eq "drain"} {
                stack $metal $sx $yC
                lappend xs $sx
            } else {
                rect m2 [expr {$sx-0.14}] $yMid [expr {$sx+0.14}] $yC
                via1 $sx $yMid
            }
        }
        set gy [expr {$yC + [gatey nfet $w 1 1]}]
        set ay [expr {$gy + 0.1}]
        if {$dx == 3.0} {
            # cross-coupled gate, straight to the other side's spine
            set ay [expr {$yC + ($metal == 4 ? 3.3 : 1.5)}]
            rect m1 [expr {$x-0.145}] [expr {$gy-0.115}] [expr {$x+0.145}] [expr {$ay+0.13}]
            via1 $x $ay
            set gmetal [expr {9 - $metal}]
            stack $gmetal $x $ay
            set far [expr {$side < 0 ? $xOn : $xOp}]
            if {$gmetal == 4} {
                rect m4 [expr {min($x,$far)-0.3}] [expr {$ay-0.3}] [expr {max($x,$far)+0.3}] [expr {$ay+0.3}]
            } else {
                rect m5 [expr {min($x,$far)-0.8}] [expr {$ay-0.8}] [expr {max($x,$far)+0.8}] [expr {$ay+0.8}]
            }
        } else {
            rect m1 [expr {$x-0.145}] [expr {$gy-0.115}] [expr {$x+0.145}] [expr {$ay+0.13}]
            gdrop ch1 $gate $x $ay
        }
        set by [expr {$yC - [gatey nfet $w 1 1]}]
        rect m1 [expr {$x-0.145}] [expr {$by-0.2}] [expr {$x+0.145}] [expr {$by+0.115}]
    }

    # integral load on its own source resistor
    # The middle column is the drain. Both sources join on a metal2 bar at the resistor's
    # lower head, and the upper head drops onto the tap bar beyond it.
    set x [expr {$xc + $side * 10.5}]
    place [devcell nfet_01v8_lvt $wVi 0.35 2] $x $yC
    via1 $x $yC
    stack $metal $x $yC
    lappend xs $x
    gbar nfet $x $yC $wVi 0.35 2 -1
    set gy [gbar nfet $x $yC $wVi 0.35 2 1]
    gdrop ch1 vi $x $gy
    set xd [expr {$xc + $side * 12.9}]
    set yh [expr {($lVi - 0.16) / 2.0 + 1.0775}]
    sdbar $x $yC 0.35 2 {0 2} [expr {-$yh}] [list $xd]
    place [devcell res_xhigh_po_1p41 1.41 $lVi 1] $xd $yC
    via1 $xd [expr {$yC-$yh}]
    via1 $xd [expr {$yC+$yh}]
    set xq [expr {$xc + $side * 14.0}]
    rect m2 [expr {min($xd,$xq)-0.14}] [expr {$yC+$yh-0.18}] [expr {max($xd,$xq)+0.14}] [expr {$yC+$yh+0.18}]
    rect m2 [expr {$xq-0.14}] $yMid [expr {$xq+0.14}] [expr {$yC+$yh+0.18}]
    via1 $xq $yMid

    # The load resistor's metal4 must end short of the p link that rises 18.5 um left of the
    # centre, or the p sides of two stages short.
    set xr [expr {$xc + $side * 17.2}]
    place [devcell res_xhigh_po_1p41 1.41 1.55 1] $xr $yC
    via1 $xr [expr {$yC+1.79}]
    stack $metal $xr [expr {$yC+1.79}]
    lappend xs $xr
    rect m1 [expr {$xr-0.3}] $yMid [expr {$xr+0.3}] [expr {$yC-1.79}]
    set spine [expr {$side < 0 ? $xOp : $xOn}]
    lappend xs $spine
    if {$metal == 4} {
        rect m4 [expr {$xr-0.3}] $yC [expr {$xr+0.3}] [expr {$yC+1.79}]
        rect m4 [expr {[tcl::mathfunc::min {*}$xs]-0.3}] [expr {$yC-0.3}] [expr {[tcl::mathfunc::max {*}$xs]+0.3}] [expr {$yC+0.3}]
    } else {
        rect m5 [expr {$xr-0.8}] $yC [expr {$xr+0.8}] [expr {$yC+1.79}]
        rect m5 [expr {[tcl::mathfunc::min {*}$xs]-0.8}] [expr {$yC-0.8}] [expr {[tcl::mathfunc::max {*}$xs]+0.8}] [expr {$yC+0.8}]
    }
}

# band bank, one slice a bit
# A slice holds the bit's p and n capacitors side by side. Its switch and plate pull-downs
# sit above the plate tracks, the plate holders below them, so every plate net stays
# inside its slice.
set caps {13 9.15 6.426 4.5}
set busp {}
set busn {}
set x 4.1
foreach k {3 2 1 0} nf {4 2 1 1} w {16 8 4 2} {
    set c [lindex $caps [expr {3 - $k}]]
    set hx [expr {$c / 2.0 + 0.93}]
    set hy [expr {$c / 2.0 + 0.2}]
    set sc [expr {$x + 2.0 * $hx + 0.6}]

    # switch and pull-downs
    mos1 nfet_01v8 0.42 0.5 [expr {$sc - 3.0}] $yE2 ch2 bp$k band$k vssa
    mos1 nfet_01v8 0.42 0.5 [expr {$sc + 3.0}] $yE2 ch2 vssa band$k bn$k
    if {$nf == 1} {
        mos1 nfet_01v8 $w 0.15 $sc $yE2 ch2 bp$k band$k bn$k
    } else {
        place [devcell nfet_01v8 $w 0.15 $nf {40 40}] $sc $yE2
        set even {}; set odd {}
        for {set col 0} {$col <= $nf} {incr col} { if {$col % 2} { lappend odd $col } else { lappend even $col } }
        sdbar $sc $yE2 0.15 $nf $even 0.65 [expr {$sc-1.5}]
        sdbar $sc $yE2 0.15 $nf $odd -0.65 [expr {$sc+1.5}]
        drop ch2 bp$k [expr {$sc-1.5}] [expr {$yE2+0.65}]
        drop ch2 bn$k [expr {$sc+1.5}] [expr {$yE2-0.65}]
        set gy [gbar nfet $sc $yE2 $w 0.15 $nf 1 [expr {$sc+0.6}]]
        rect m1 [expr {$sc+0.47}] $gy [expr {$sc+0.73}] [expr {$gy+0.23}]
        gdrop ch2 band$k [expr {$sc+0.6}] [expr {$gy+0.1}]
        set gy [gbar nfet $sc $yE2 $w 0.15 $nf -1 [expr {$sc-0.6}]]
        rect m1 [expr {$sc-0.73}] [expr {$gy-0.23}] [expr {$sc-0.47}] $gy
        gdrop ch2 band$k [expr {$sc-0.6}] [expr {$gy-0.1}]
    }

    # plate holders
    mos1 pfet_01v8 0.42 4 [expr {$sc - 3.3}] $yE1 ch2 bp$k band$k vdda ch2 -1.2
    mos1 pfet_01v8 0.42 4 [expr {$sc + 3.3}] $yE1 ch2 vdda band$k bn$k ch2 1.2

    # capacitors
    # The kit's MIM cell is centred on its metal3 plate, which reaches w/2 + 0.93 um across
    # and l/2 + 0.2 um up. The p top plate rises on metal4 to its bus, and the n top plate
    # reaches down on metal4 past its bottom plate to a via onto the metal5 bus.
    set cy $yCap
    foreach s {p n} cx [list [expr {$sc - 0.6 - $hx}] [expr {$sc + 0.6 + $hx}]] {
        place [devcell cap_mim_m3_1 $c $c 1] $cx $cy
        set tx [expr {$cx - $c / 2.0 + 1.0}]
        if {$s eq "p"} {
            rect m4 [expr {$tx-0.3}] [expr {$cy + $c / 2.0 - 0.6}] [expr {$tx+0.3}] $yBusP
            lappend busp $tx
        } else {
            set vy [expr {$cy - $hy - 0.8}]
            rect m4 [expr {$tx-0.59}] [expr {$cy - $c / 2.0 + 0.6}] [expr {$tx+0.59}] $vy
            via4 $tx $vy
            rect m5 [expr {$tx-0.8}] $vy [expr {$tx+0.8}] $yBusN
            lappend busn $tx
        }
        set xs {}
        for {set i 0} {$i < 60} {incr i} { lappend xs [expr {$cx + $c / 2.0 - 0.4 - 0.1 * $i}] }
        set ty [expr {$cy + $hy - 0.3}]
        drop ch2 b$s$k [freex ch2 b$s$k $xs $ty] $ty 0
    }
    set x [expr {$x + 4.0 * $hx + 1.2 + 1.2}]
}
puts "bank ends at [expr {$x - 1.2}]"

# ring spines and landings
via1 $xGa [expr {$gay(-1)-0.015}]
stack 5 $xGa [expr {$gay(-1)-0.015}]
around m5 $xGa [expr {$gay(-1)-0.015}] 1.0 1.0
rect m2 $xGb [expr {$gby(-1)-0.2}] [expr {$xc-2.0}] [expr {$gby(-1)+0.2}]
stack 4 $xGb $gby(-1)
rect m4 [expr {$xOp-0.3}] $yBusP [expr {$xOp+0.3}] $yB
rect m5 [expr {$xOn-0.8}] $yBusN [expr {$xOn+0.8}] [expr {$yB-0.8}]
lappend busp $xOp
lappend busn $xOn
rect m4 [expr {[tcl::mathfunc::min {*}$busp]-0.3}] [expr {$yBusP-0.3}] [expr {[tcl::mathfunc::max {*}$busp]+0.3}] [expr {$yBusP+0.3}]
rect m5 [expr {[tcl::mathfunc::min {*}$busn]-0.8}] [expr {$yBusN-0.8}] [expr {[tcl::mathfunc::max {*}$busn]+0.8}] [expr {$yBusN+0.8}]

# tracks; global nets run the full width
tracks $W {vdda vssa tailbias vi vp band2b band3b band0 band1 band2 band3}

# guard rings, each tied to its supply track where a side crosses it
set xr1 0.6
set xr2 [expr {$W-3.0}]
ring n $xr1 [expr {$yB-6.3}] $xr2 [expr {$yA+12.4}] [list [expr {$yA-12.5}]]
ring p $xr1 1.0 $xr2 [expr {$yC+3.7}] [list $yMid]
foreach x [list $xr1 $xr2] {
    via1 $x [dict get $tracks ch1 vdda]
    via1 $x [dict get $tracks ch2 vssa]
}
ring n 2.2 [expr {$yE1-1.6}] [expr {$W-4.6}] [expr {$yE1+1.6}]
gdrop ch2 vdda 2.2 [expr {$yE1+1.6}]
save vco_stage

# Bias column: the tail diode, its filter resistor and the band inverters
# The tail gate track is cut right of the diode. The resistor sits below the plate
# channel, and each head reaches its part of the track by its own metal3 line.
set Wm 16.0
set lFilter 13.7
set xFilter 11.5
set yFilter 12.6
set top vco_bias
load vco_bias -silent
set drops {}
mos1 pfet_01v8 3.2 0.5 8.0 $yA ch1 ib ib vdda
mos1 pfet_01v8 0.84 0.15 2.5 $yB ch1 band2b band2 vdda ch2
mos1 pfet_01v8 0.84 0.15 13.5 $yB ch1 band3b band3 vdda ch2
mos1 nfet_01v8 0.42 0.15 5.5 $yC ch1 band2b band2 vssa ch2
mos1 nfet_01v8 0.42 0.15 10.5 $yC ch1 band3b band3 vssa ch2

# filter resistor
place [devcell res_xhigh_po_0p35 0.35 $lFilter 1] $xFilter $yFilter
set yh [expr {($lFilter - 0.16) / 2.0 + 1.0775}]
foreach side {1 -1} net {ib tailbias} x {7.2 8.8} {
    set y [expr {round(($yFilter + $side * $yh) * 100.0) / 100.0}]
    via1 $xFilter $y
    rect m2 [expr {$x-0.14}] [expr {$y-0.18}] [expr {$xFilter+0.14}] [expr {$y+0.18}]
    drop ch1 $net $x $y
}

# supply risers between the channels
foreach net {vssa vdda} rx {0.9 15.2} {
    set y1 [dict get $tracks ch2 $net]
    set y2 [dict get $tracks ch1 $net]
    via2 $rx $y1
    via2 $rx $y2
    rect m3 [expr {$rx-0.15}] $y1 [expr {$rx+0.15}] $y2
}
tracks $Wm {vdda vssa vi vp band2b band3b band0 band1 band2 band3} {ib} {tailbias}
ring n 0.3 [expr {$yB-6.0}] [expr {$Wm-0.3}] [expr {$yA+5.6}]
ring p 0.3 1.0 [expr {$Wm-0.3}] [expr {$yC+3.7}] [list $yMid]
foreach x [list 0.3 [expr {$Wm-0.3}]] {
    via1 $x [dict get $tracks ch1 vdda]
    via1 $x [dict get $tracks ch2 vssa]
}
save vco_bias

# Top cell
# Each stage's outputs run to the next stage's gates, op to gb on metal4 and on to ga on
# metal5, which crosses the ring over. The third stage returns uncrossed above the tail
# row: op to ga and on to gb.
set top vco
load vco -silent
set gap 3.0
place vco_bias 0 0
for {set k 0} {$k < 3} {incr k} {
    set X($k) [expr {$Wm + $gap + $k * ($W + $gap)}]
    place vco_stage $X($k) 0
}
foreach channel {ch1 ch2} {
    foreach net {vdda vssa vi vp band2b band3b band0 band1 band2 band3} {
        if {![dict exists $tracks $channel $net]} continue
        set ty [dict get $tracks $channel $net]
        rect m2 0 [expr {$ty-0.2}] [expr {$X(2) + $W}] [expr {$ty+0.2}]
    }
}
set ty [dict get $tracks ch1 ib]
rect m2 0 [expr {$ty-0.2}] 8.2 [expr {$ty+0.2}]
rect m2 8.6 [expr {$ty-0.2}] [expr {$X(2) + $W}] [expr {$ty+0.2}]
set yGa [expr {$gay(-1)-0.015}]
set yGb $gby(-1)
for {set k 0} {$k < 2} {incr k} {
    set x1 [expr {$X($k) + $xOp}]
    set x2 [expr {$X([expr {$k+1}]) + $xGb}]
    rect m4 [expr {$x1-0.3}] [expr {$yLinkP-0.3}] [expr {$x2+0.3}] [expr {$yLinkP+0.3}]
    rect m4 [expr {$x2-0.3}] $yLinkP [expr {$x2+0.3}] $yGb
    set x1 [expr {$X($k) + $xOn}]
    set x2 [expr {$X([expr {$k+1}]) + $xGa}]
    rect m5 [expr {$x1-0.8}] [expr {$yLinkN-0.8}] [expr {$x2+0.8}] [expr {$yLinkN+0.8}]
    rect m5 [expr {$x2-1.0}] $yLinkN [expr {$x2+1.0}] $yGa
}

# return of op on metal4 to the first stage's upper ga bar
set x1 [expr {$X(2) + $xOp}]
set x2 [expr {$X(0) + $xGa}]
set yTop [expr {$gay(1)+0.015}]
rect m4 [expr {$x1-0.3}] $yB [expr {$x1+0.3}] $yReturnP
rect m4 [expr {$x2-0.3}] [expr {$yReturnP-0.3}] [expr {$x1+0.3}] [expr {$yReturnP+0.3}]
rect m4 [expr {$x2-0.3}] $yTop [expr {$x2+0.3}] $yReturnP
via1 $x2 $yTop
stack 4 $x2 $yTop

# return of on on metal5 to the first stage's upper gb bar
set x1 [expr {$X(2) + $xOn}]
set x2 [expr {$X(0) + $xGb}]
set yTop $gby(1)
rect m5 [expr {$x1-0.8}] [expr {$yB-0.8}] [expr {$x1+0.8}] $yReturnN
rect m5 [expr {$x2-0.8}] [expr {$yReturnN-0.8}] [expr {$x1+0.8}] [expr {$yReturnN+0.8}]
rect m5 [expr {$x2-0.8}] $yTop [expr {$x2+0.8}] $yReturnN
rect m2 $x2 [expr {$yTop-0.2}] [expr {$X(0) + $xc - 2.0}] [expr {$yTop+0.2}]
stack 5 $x2 $yTop
around m5 $x2 $yTop 1.0 1.0

# port labels
proc port {name layer x y} {
    box values [u [expr {$x-0.1}]] [u [expr {$y-0.1}]] [u [expr {$x+0.1}]] [u [expr {$y+0.1}]]
    label $name c $layer
}
foreach net {vp vi ib vdda vssa} { port $net m2 0.2 [dict get $tracks ch1 $net] }
foreach net {band0 band1 band2 band3} { port $net m2 0.2 [dict get $tracks ch2 $net] }
port outp m4 [expr {$X(2) + $xOp}] $yReturnP
port outn m5 [expr {$X(2) + $xOn}] $yReturnN

save vco
select top cell
drc on
drc check
drc catchup
puts "drc count: [drc list count total]"
gds write vco.gds
quit -noprompt
