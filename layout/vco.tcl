# VCO layout

# Lengths are in um. Every device comes from the kit's generators, and the wiring is
# plain paint: a horizontal metal2 track per net in two routing channels, reached from
# each terminal by its own vertical metal3 drop at an x that no other drop uses.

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

# Device cells
proc devcell {kind w l nf} {
    global build top
    set name [string map {. p} "${kind}_w${w}_l${l}_nf${nf}"]
    if {[lsearch [cellname list allcells] $name] < 0} {
        load $name -silent
        box values 0 0 0 0
        set gen sky130::sky130_fd_pr__${kind}
        set p [${gen}_defaults]
        if {$kind eq "cap_mim_m3_1"} {
            dict set p w $w
            dict set p l $l
        } elseif {$kind eq "res_xhigh_po_1p41"} {
            dict set p l $l
            dict set p guard 0
        } else {
            dict set p w [expr {double($w) / $nf}]
            dict set p l $l
            dict set p nf $nf
            dict set p guard 0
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
# Every drop is recorded with its x and y span, and two drops of one channel that come
# closer than 0.7 um where their spans overlap stop the script.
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
proc mos1 {kind w l x y channel na ng nb {gchannel {}}} {
    if {$gchannel eq {}} { set gchannel $channel }
    place [devcell $kind $w $l 1] $x $y
    set h [half $l 1]
    set reach [expr {$h > 1.0 ? 1.2 : max($h + 0.05, 0.8)}]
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
    rect m1 [expr {$x-0.145}] [expr {$gy-0.115}] [expr {$x+0.145}] [expr {$ay+0.13}]
    gdrop $gchannel $ng $x $ay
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
set W 96.0
set yDt 15.6
set yE 32.0
set yMid 35.4
set yC 39.2
set yB 50.6
set yA 73.0

# Tracks, bottom to top
set pitch 0.75
set tracks [dict create]
set y 17.4
foreach net {op on bp3 bn3 bp2 bn2 bp1 bn1 bp0 bn0 band3 band2 band1 band0 vssa vdda} {
    dict set tracks ch2 $net $y
    set y [expr {$y + $pitch}]
}
set ch2top $y
set y 56.4
foreach net {ret_p ret_n op on ga gb vi vp vssa tail band3b band2b extra added ib vdda} {
    dict set tracks ch1 $net $y
    set y [expr {$y + $pitch}]
}
set ch1top $y

# Stage
set top vco_stage
load vco_stage -silent

# tail mirrors and their band switches
# The 70 fingers share their sources, and each drain column between two fingers goes to
# the main tail (T), the band2 step (A) or the band3 step (E), spread in a T E T A T E T
# pattern so that the three sources see the same gradients.
set xc [expr {$W / 2.0}]
place [devcell pfet_01v8 630 0.5 70] $xc $yA
set pattern {T E T A T E T}
set cols(S) {}; set cols(T) {}; set cols(A) {}; set cols(E) {}
for {set c 0} {$c <= 70} {incr c} {
    if {$c % 2 == 0} { lappend cols(S) $c; continue }
    lappend cols([lindex $pattern [expr {(($c - 1) / 2) % 7}]]) $c
}
sdbar $xc $yA 0.5 70 $cols(S) 3.0
sdbar $xc $yA 0.5 70 $cols(T) 1.0
sdbar $xc $yA 0.5 70 $cols(A) -1.0
sdbar $xc $yA 0.5 70 $cols(E) -3.0
foreach dx {-24 24} { drop ch1 vdda [expr {$xc+$dx}] [expr {$yA+3.0}] }
foreach dx {-18 18} { drop ch1 tail [expr {$xc+$dx}] [expr {$yA+1.0}] }
foreach dx {-6 6} { drop ch1 added [expr {$xc+$dx}] [expr {$yA-1.0}] }
foreach dx {-12 12} { drop ch1 extra [expr {$xc+$dx}] [expr {$yA-3.0}] }
set gy [gbar pfet $xc $yA 630 0.5 70 1]
gdrop ch1 ib $xc [expr {$gy}]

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
place [devcell pfet_01v8 192 0.15 24] $xc $yB
set half_a {0 3 4 7 8 11}
set src {}; set dra {}; set drb {}
for {set c 0} {$c <= 24} {incr c} {
    if {$c % 2 == 0} { lappend src $c; continue }
    if {[lsearch $half_a [expr {($c - 1) / 2}]] >= 0} { lappend dra $c } else { lappend drb $c }
}
sdbar $xc $yB 0.15 24 $src 2.4
sdbar $xc $yB 0.15 24 $dra 0.8
sdbar $xc $yB 0.15 24 $drb -0.8
foreach side {1 -1} {
    set gy [expr {$yB + [gatey pfet 192 24 $side]}]
    set by [expr {$gy + $side * 0.6}]
    set ax {}; set bx {}
    for {set f 0} {$f < 24} {incr f} {
        if {($f % 2 == 0) != ($side < 0)} continue
        set fx [fingerx $xc 0.15 24 $f]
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
drop ch1 tail [expr {$xc-5.0}] [expr {$yB+2.4}]
drop ch1 tail [expr {$xc+5.0}] [expr {$yB+2.4}]
drop ch1 op [expr {$xc-4.0}] [expr {$yB+0.8}]
drop ch1 on [expr {$xc+4.0}] [expr {$yB-0.8}]
gdrop ch1 ga [expr {$xc-2.5}] [expr {$gay(1)+0.015}]
drop ch1 gb [expr {$xc+2.5}] $gby(1)
gdrop ch1 ga [expr {$xc-1.2}] [expr {$gay(-1)-0.015}]
drop ch1 gb [expr {$xc+1.2}] $gby(-1)

# loads and load resistors, mirrored about the centre
foreach side {-1 1} out {op on} other {on op} {
    mos1 nfet_01v8 1 0.15 [expr {$xc + $side * 8.5}] $yC ch1 $out $other vssa
    mos1 nfet_01v8_lvt 2.3 0.35 [expr {$xc + $side * 11.5}] $yC ch1 $out vi vssa
    mos1 nfet_01v8_lvt 1.1 0.35 [expr {$xc + $side * 14.5}] $yC ch1 $out vp vssa
    set xr [expr {$xc + $side * 17.5}]
    place [devcell res_xhigh_po_1p41 1.41 1.55 1] $xr $yC
    gdrop ch1 $out [expr {$xr-0.36}] [expr {$yC+1.79}]
    gdrop ch1 vssa [expr {$xr+0.36}] [expr {$yC-1.79}]
}

# band bank switches and plate holders
# Each plate has a weak nfet to vssa and a long pfet to vdda, both gated by its bit.
set x 3.5
foreach k {3 2 1 0} {
    mos1 nfet_01v8 0.42 0.5 $x $yE ch2 bp$k band$k vssa
    set x [expr {$x + 3.1}]
}
set x1 [expr {$x - 1.5}]
set x [expr {$x1 + 2.9}]
foreach k {3 2 1 0} {
    mos1 pfet_01v8 0.42 4 $x $yE ch2 bp$k band$k vdda
    set x [expr {$x + 5.0}]
}
set islandp [list $x1 [expr {$x - 2.0}]]
set x [expr {$x + 1.3}]
foreach k {3 2 1 0} nf {8 4 2 1} {
    set w [expr {4 * $nf}]
    if {$nf == 1} {
        set x [expr {$x + 1.2}]
        mos1 nfet_01v8 4 0.15 $x $yE ch2 bp$k band$k bn$k
        set x [expr {$x + 1.2}]
        continue
    }
    set x [expr {$x + 1.7}]
    place [devcell nfet_01v8 $w 0.15 $nf] $x $yE
    set even {}; set odd {}
    for {set c 0} {$c <= $nf} {incr c} { if {$c % 2} { lappend odd $c } else { lappend even $c } }
    sdbar $x $yE 0.15 $nf $even 0.8 [expr {$x-1.5}]
    sdbar $x $yE 0.15 $nf $odd -0.8 [expr {$x+1.5}]
    drop ch2 bp$k [expr {$x-1.5}] [expr {$yE+0.8}]
    drop ch2 bn$k [expr {$x+1.5}] [expr {$yE-0.8}]
    set gy [gbar nfet $x $yE $w 0.15 $nf 1 [expr {$x+0.6}]]
    rect m1 [expr {$x+0.47}] $gy [expr {$x+0.73}] [expr {$gy+0.23}]
    gdrop ch2 band$k [expr {$x+0.6}] [expr {$gy+0.1}]
    set gy [gbar nfet $x $yE $w 0.15 $nf -1 [expr {$x-0.6}]]
    rect m1 [expr {$x-0.73}] [expr {$gy-0.23}] [expr {$x-0.47}] $gy
    gdrop ch2 band$k [expr {$x-0.6}] [expr {$gy-0.1}]
    set x [expr {$x + 1.7 + 0.8}]
}
set x1 [expr {$x + 1.0}]
set x [expr {$x1 + 2.9}]
foreach k {0 1 2 3} {
    mos1 pfet_01v8 0.42 4 $x $yE ch2 bn$k band$k vdda
    set x [expr {$x + 5.0}]
}
set islandn [list $x1 [expr {$x - 2.1}]]
set x [expr {$x + 2.9}]
foreach k {0 1 2 3} {
    mos1 nfet_01v8 0.42 0.5 $x $yE ch2 bn$k band$k vssa
    set x [expr {$x + 3.1}]
}
puts "bank row ends at $x"

# band capacitors, p plates left of the centre and n plates right
# The kit's MIM cell is centred on its metal3 plate, which reaches w/2 + 0.93 um across
# and l/2 + 0.2 um up. The top plate is taken up on metal4 from its left end.
set caps {13 9.15 6.426 4.5}
set x 1.4
set order {{p 3} {p 2} {p 1} {p 0} {n 0} {n 1} {n 2} {n 3}}
foreach pk $order {
    lassign $pk s k
    set c [lindex $caps [expr {3 - $k}]]
    set hx [expr {$c / 2.0 + 0.93}]
    set hy [expr {$c / 2.0 + 0.2}]
    set x [expr {$x + $hx}]
    set cy [expr {$yDt - $hy}]
    place [devcell cap_mim_m3_1 $c $c 1] $x $cy
    set tx [expr {$x - $c / 2.0 + 0.6}]
    set ty [expr {$cy + $c / 2.0 - 0.6}]
    set out [expr {$s eq "p" ? "op" : "on"}]
    set ch2y [dict get $tracks ch2 $out]
    rect m4 [expr {$tx-0.2}] $ty [expr {$tx+0.2}] $ch2y
    via3 $tx $ch2y
    around m3 $tx $ch2y 0.21 0.3
    drop ch2 $out $tx $ch2y 0
    set xs {}
    for {set i 0} {$i < 40} {incr i} { lappend xs [expr {$x + $c / 2.0 - 0.6 - 0.1 * $i}] }
    drop ch2 b$s$k [freex ch2 b$s$k $xs [expr {$yDt - 0.3}]] [expr {$yDt - 0.3}] 0
    set x [expr {$x + $hx + 1.2}]
}
puts "capacitor row ends at $x"

# risers joining the ring nets of both channels, beside the right ring side
foreach net {op on} rx [list [expr {$W-2.2}] [expr {$W-1.3}]] {
    set y1 [dict get $tracks ch2 $net]
    set y2 [dict get $tracks ch1 $net]
    via2 $rx $y1
    via2 $rx $y2
    rect m3 [expr {$rx-0.15}] $y1 [expr {$rx+0.15}] $y2
    lappend drops [list ch2 $net $rx $y1 $y1] [list ch1 $net $rx $y2 $y2]
}

# tracks; global nets run the full width, the ring nets reach the stage edges
tracks $W {vdda vssa ib vi vp band2b band3b band0 band1 band2 band3} {ga gb} {op on}

# guard rings, each tied to its supply track where a side crosses it
set xr1 0.6
set xr2 [expr {$W-3.0}]
ring n $xr1 [expr {$yB-6.0}] $xr2 [expr {$yA+5.6}]
ring p $xr1 1.0 $xr2 [expr {$yC+3.7}] [list $yMid]
foreach x [list $xr1 $xr2] {
    via1 $x [dict get $tracks ch1 vdda]
    via1 $x [dict get $tracks ch2 vssa]
}
foreach island [list $islandp $islandn] {
    lassign $island x1 x2
    ring n $x1 [expr {$yE-1.6}] $x2 [expr {$yE+1.6}]
    gdrop ch2 vdda $x1 [expr {$yE-1.6}]
}
save vco_stage

# Bias column: the tail diode and the band inverters
set Wm 16.0
set top vco_bias
load vco_bias -silent
set drops {}
mos1 pfet_01v8 4 0.5 8.0 $yA ch1 ib ib vdda
mos1 pfet_01v8 0.84 0.15 2.5 $yB ch1 band2b band2 vdda ch2
mos1 pfet_01v8 0.84 0.15 13.5 $yB ch1 band3b band3 vdda ch2
mos1 nfet_01v8 0.42 0.15 5.5 $yC ch1 band2b band2 vssa ch2
mos1 nfet_01v8 0.42 0.15 10.5 $yC ch1 band3b band3 vssa ch2

# supply risers between the channels
foreach net {vssa vdda} rx {0.9 15.2} {
    set y1 [dict get $tracks ch2 $net]
    set y2 [dict get $tracks ch1 $net]
    via2 $rx $y1
    via2 $rx $y2
    rect m3 [expr {$rx-0.15}] $y1 [expr {$rx+0.15}] $y2
}
tracks $Wm {vdda vssa ib vi vp band2b band3b band0 band1 band2 band3}
ring n 0.3 [expr {$yB-6.0}] [expr {$Wm-0.3}] [expr {$yA+5.6}]
ring p 0.3 1.0 [expr {$Wm-0.3}] [expr {$yC+3.7}] [list $yMid]
foreach x [list 0.3 [expr {$Wm-0.3}]] {
    via1 $x [dict get $tracks ch1 vdda]
    via1 $x [dict get $tracks ch2 vssa]
}
save vco_bias

# Top cell
# Between stages the ring crosses over: op of one stage drives gb of the next and on
# drives ga. The third stage's outputs return on two reserved tracks to the first
# stage's ga and gb without crossing.
set top vco
load vco -silent
set gap 3.0
place vco_bias 0 0
for {set k 0} {$k < 3} {incr k} {
    set X($k) [expr {$Wm + $gap + $k * ($W + $gap)}]
    place vco_stage $X($k) 0
}
set xend [expr {$X(2) + $W + $gap}]
foreach channel {ch1 ch2} {
    foreach net {vdda vssa ib vi vp band2b band3b band0 band1 band2 band3} {
        if {![dict exists $tracks $channel $net]} continue
        set ty [dict get $tracks $channel $net]
        rect m2 0 [expr {$ty-0.2}] [expr {$X(2) + $W}] [expr {$ty+0.2}]
    }
}
proc jog {x1 y1 x2 y2 xj} {
    rect m2 $x1 [expr {$y1-0.2}] $xj [expr {$y1+0.2}]
    via2 $xj $y1
    rect m3 [expr {$xj-0.15}] $y1 [expr {$xj+0.15}] $y2
    via2 $xj $y2
    rect m2 $xj [expr {$y2-0.2}] $x2 [expr {$y2+0.2}]
}
set yop [dict get $tracks ch1 op]
set yon [dict get $tracks ch1 on]
set yga [dict get $tracks ch1 ga]
set ygb [dict get $tracks ch1 gb]
set yrp [dict get $tracks ch1 ret_p]
set yrn [dict get $tracks ch1 ret_n]
for {set k 0} {$k < 2} {incr k} {
    set xr [expr {$X($k) + $W}]
    jog $xr $yop [expr {$xr + $gap}] $ygb [expr {$xr + 1.0}]
    jog $xr $yon [expr {$xr + $gap}] $yga [expr {$xr + 2.0}]
}
set xr [expr {$X(2) + $W}]
jog $xr $yop [expr {$X(0) - 2.0}] $yrp [expr {$xr + 1.0}]
jog $xr $yon [expr {$X(0) - 1.0}] $yrn [expr {$xr + 2.0}]
jog [expr {$X(0) - 2.0}] $yrp $X(0) $yga [expr {$X(0) - 2.0}]
jog [expr {$X(0) - 1.0}] $yrn $X(0) $ygb [expr {$X(0) - 1.0}]

# port labels on metal2
proc port {name layer x y} {
    box values [u [expr {$x-0.1}]] [u [expr {$y-0.1}]] [u [expr {$x+0.1}]] [u [expr {$y+0.1}]]
    label $name c $layer
}
foreach net {vp vi ib vdda vssa} { port $net m2 0.2 [dict get $tracks ch1 $net] }
foreach net {band0 band1 band2 band3} { port $net m2 0.2 [dict get $tracks ch2 $net] }
port outp m2 [expr {$xr + 0.5}] $yop
port outn m2 [expr {$xr + 0.5}] $yon

save vco
select top cell
drc on
drc check
drc catchup
puts "drc count: [drc list count total]"
gds write vco.gds
quit -noprompt
