# csa: charge amplifier with its bias, drawn in the folder Magic runs in (build/layout)

crashbackups stop
units microns

# load would otherwise read the last run's cell
file delete -force csa.mag
load csa

proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc place {cell name x y {orient 0}} {
    box values 0 0 0 0
    getcell $cell $orient child 0 0 parent [um $x] [um $y]
    identify $name
}

proc pin {name layer x y index} {
    box values [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
    select area label
    port make $index
    port class inout
}

# one cut of via n (1 to 4) with 0.4 um pads on both metals
proc via {n x y} {
    rect metal$n [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect metal[expr {$n + 1}] [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via$n [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc stack {x y from to} {
    for {set n $from} {$n < $to} {incr n} {
        via $n $x $y
    }
}

proc ptie {x1 y1 x2 y2} {
    rect psd [expr {$x1 - 0.07}] [expr {$y1 - 0.07}] [expr {$x2 + 0.07}] [expr {$y2 + 0.07}]
    rect psc $x1 $y1 $x2 $y2
    rect m1 [expr {$x1 - 0.05}] [expr {$y1 - 0.05}] [expr {$x2 + 0.05}] [expr {$y2 + 0.05}]
}

proc ntie {x1 y1 x2 y2} {
    rect nsd [expr {$x1 - 0.07}] [expr {$y1 - 0.07}] [expr {$x2 + 0.07}] [expr {$y2 + 0.07}]
    rect nsc $x1 $y1 $x2 $y2
    rect m1 [expr {$x1 - 0.05}] [expr {$y1 - 0.05}] [expr {$x2 + 0.05}] [expr {$y2 + 0.05}]
}

# a MIM's top plate comes down from TopMetal1 to a Metal5 island and on to Metal4
proc island {x y} {
    rect m5 [expr {$x - 0.7}] [expr {$y - 0.7}] [expr {$x + 0.7}] [expr {$y + 0.7}]
    via 4 $x $y
    rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
    rect m6 [expr {$x - 0.82}] [expr {$y - 0.82}] [expr {$x + 0.82}] [expr {$y + 0.82}]
}

# MOS rows: the generator puts a contact every l + 0.38 um (0.51 um at 0.13 um), each with its Metal1 and
# a Metal2 strip over the finger width, and joins the gates on Metal1 along the chosen side
proc pitch {l} {
    return [expr {$l < 0.2 ? 0.51 : $l + 0.38}]
}

set cells [dict create]
proc mos {type w l nf gate} {
    global cells
    set key [list $type $w $l $nf $gate]
    if {![dict exists $cells $key]} {
        set top [expr {$gate eq "top"}]
        dict set cells $key [magic::gencell_makecell sg13g2::sg13_lv_$type w $w l $l nf $nf \
            conn_gates 1 topc $top botc [expr {1 - $top}] viagate 0]
    }
    return [dict get $cells $key]
}

# x0 is the first contact, yb the bottom of the diffusion
proc dev {name type w l nf x0 yb gate} {
    set x [expr {$x0 + $nf * [pitch $l] / 2.0}]
    set y [expr {$yb + $w / 2.0 + ($gate eq "top" ? 0.095 : -0.095)}]
    place [mos $type $w $l $nf $gate] $name $x $y
}

# A dummy finger has its gate bar on the side away from its neighbour's, tied to both its contacts.
proc dummy {name type w l x0 yb gate} {
    dev $name $type $w $l 1 $x0 $yb $gate
    set x1 [expr {$x0 + [pitch $l]}]
    if {$gate eq "top"} {
        set bar1 [expr {$yb + $w + 0.14}]
        set bar2 [expr {$yb + $w + 0.30}]
        set end [expr {$yb + $w - 0.25}]
    } else {
        set bar1 [expr {$yb - 0.30}]
        set bar2 [expr {$yb - 0.14}]
        set end [expr {$yb + 0.25}]
    }
    rect m1 [expr {$x0 - 0.15}] $bar1 [expr {$x1 + 0.15}] $bar2
    foreach x [list $x0 $x1] {
        rect m1 [expr {$x - 0.15}] [expr {min($bar1, $end)}] [expr {$x + 0.15}] [expr {max($bar2, $end)}]
    }
}

# via2 cuts down a contact's Metal2 strip, between y1 and y2
proc down {x y1 y2} {
    rect via2 [expr {$x - 0.1}] [expr {$y1 + 0.1}] [expr {$x + 0.1}] [expr {$y2 - 0.1}]
}

# M3 strap over a row, with via2 at each listed contact
proc strap {x1 y1 x2 y2 contacts} {
    rect m3 $x1 $y1 $x2 $y2
    foreach x $contacts {
        down $x $y1 $y2
    }
}

# contact positions k = from, from+step, ... <= to of a row starting at x0
proc at {x0 p from to {step 2}} {
    set list {}
    for {set k $from} {$k <= $to} {incr k $step} {
        lappend list [expr {$x0 + $k * $p}]
    }
    return $list
}

# ---------------------------------------------------------------------------
# M1, the input device: two rows of 5 um fingers whose gate bars face each other across one in plate,
# sources at both ends of each row, so the dummies share the diffusion and sit on vss

set p 1.38
dev M1A nmos 5 1 26 6.38 6.0 top ;# 250/1 um as 26 + 24 fingers: even rows end on sources
dummy M1A_DL nmos 5 1 5.0 6.0 bottom
dummy M1A_DR nmos 5 1 42.26 6.0 bottom
dev M1B nmos 5 1 24 7.76 12.4 bottom
dummy M1B_DL nmos 5 1 6.38 12.4 top
dummy M1B_DR nmos 5 1 40.88 12.4 top

# in plate between the gate bars
rect m1 0.6 11.14 42.26 12.26
rect m2 0.3 11.2 2.4 12.2
via 1 1.4 11.7

# ties above and below, the dummies' bars joined to them
ptie 4.5 4.0 44.0 4.4
ptie 4.5 18.6 44.0 19.0
foreach x0 {5.0 42.26} {
    rect m1 [expr {$x0 - 0.15}] 4.3 [expr {$x0 + $p + 0.15}] 5.86
}
foreach x0 {6.38 40.88} {
    rect m1 [expr {$x0 - 0.15}] 17.54 [expr {$x0 + $p + 0.15}] 18.7
}

# straps: nd outside, vss over the middle, where it also shields the in plate
strap 4.6 6.25 44.0 8.35 [at 6.38 $p 1 25]
strap 4.6 15.05 44.0 17.15 [at 7.76 $p 1 23]
rect m3 1.0 8.85 44.0 14.55
foreach x [concat 5.0 43.64 [at 6.38 $p 0 26]] {
    down $x 8.85 10.95
}
foreach x [concat 6.38 42.26 [at 7.76 $p 0 24]] {
    down $x 12.45 14.55
}

# ---------------------------------------------------------------------------
# MN4 with its reference MN6 and the copy MN8 in one row of 8 um fingers, sources on vss. MN6 and MN8
# sit in the middle, each at the inner end of its half, as their drains can share no contact with MN4,
# and two dummies on a diffusion of their own stand between them.

set p 4.38
set left 47.0
set right 109.72
dummy F_DL nmos 8 4 $left 3.2 top
dev MN4L nmos 8 4 10 [expr {$left + $p}] 3.2 bottom ;# 160/4 um in two halves of ten
dev MN6 nmos 8 4 1 [expr {$left + 11 * $p}] 3.2 top ;# 8/4 um, one of MN4's fingers
dummy F_DM0 nmos 8 4 100.26 3.2 bottom
dummy F_DM1 nmos 8 4 104.64 3.2 bottom
rect m1 100.11 1.2 109.17 3.06
dev MN8 nmos 8 4 1 $right 3.2 top ;# 8/4 um, a copy of MN6
dev MN4R nmos 8 4 10 [expr {$right + $p}] 3.2 bottom
dummy F_DR nmos 8 4 [expr {$right + 11 * $p}] 3.2 top
set nref_x [expr {$left + 12 * $p}]
set n8_x $right

# MN6 diode
rect m1 [expr {$nref_x - 0.15}] 10.95 [expr {$nref_x + 0.15}] 11.5

# MN4 gates: bars widened down to a Metal2 vbn line under the row
rect m1 [expr {$left + $p}] 2.3 [expr {$left + 11 * $p}] 3.06
rect m1 [expr {$right + $p}] 2.3 [expr {$right + 11 * $p}] 3.06
rect m2 [expr {$left + $p}] 2.3 [expr {$right + 11 * $p}] 2.7
for {set k 1} {$k <= 10} {incr k} {
    via 1 [expr {$left + ($k + 0.5) * $p}] 2.5
    via 1 [expr {$right + ($k + 0.5) * $p}] 2.5
}
stack 104.44 2.5 2 4

# MN8 gate to the same line
rect m1 104.24 11.34 [expr {$n8_x + $p}] 12.0
stack 104.44 11.7 1 4

strap 46.8 3.3 162.5 6.9 [concat $left [at $left $p 1 11] [at $right $p 1 11] [expr {$right + 12 * $p}]]
strap 46.8 7.5 162.5 11.1 [concat [at $left $p 2 10] [at $right $p 2 10]]

# nref and n8 leave upwards on their contacts' Metal2
rect m2 [expr {$nref_x - 0.2}] 11.0 [expr {$nref_x + 0.2}] 12.9
stack $nref_x 12.6 2 4
rect m2 [expr {$n8_x - 0.1}] 11.0 [expr {$n8_x + 0.1}] 15.2

ptie 0.8 0.9 209.2 1.3
ptie 46.9 13.5 162.4 13.9

# ---------------------------------------------------------------------------
# MN3, the sink cascode: 15 fingers, ns on the left end and hz on the right, so its dummies stand apart on vss

set p 0.88
dev MN3 nmos 10 0.5 15 52.0 15.0 top ;# 150/0.5 um
dummy MN3_DL nmos 10 0.5 50.42 15.0 bottom
dummy MN3_DR nmos 10 0.5 65.9 15.0 bottom
foreach x0 {50.42 65.9} {
    rect m1 [expr {$x0 - 0.15}] 13.8 [expr {$x0 + $p + 0.15}] 14.86
}
strap 50.3 15.1 67.0 19.8 [at 52.0 $p 0 14]
strap 50.3 20.3 67.0 24.9 [at 52.0 $p 1 15]

# MN9, the copy cascode, right above MN8 so that n8 is one Metal2 strip
set p 1.38
dev MN9 nmos 8 1 1 $n8_x 15.0 top ;# 8/1 um

# ---------------------------------------------------------------------------
# MC1, the input cascode, and its replica MN7 beside it; both stand apart from their vss dummies

set p 0.68
dev MC1 nmos 10 0.3 10 18.0 21.6 top ;# 100/0.3 um
dummy MC1_DL nmos 10 0.3 16.62 21.6 bottom
dummy MC1_DR nmos 10 0.3 25.5 21.6 bottom
dev MN7 nmos 5 0.3 1 29.0 21.6 top ;# 5/0.3 um, MC1's current density at 10 uA
dummy MN7_DL nmos 5 0.3 27.62 21.6 bottom
dummy MN7_DR nmos 5 0.3 30.38 21.6 bottom
foreach x0 {16.62 25.5 27.62 30.38} {
    rect m1 [expr {$x0 - 0.15}] 18.9 [expr {$x0 + $p + 0.15}] 21.46
}
strap 8.9 21.7 26.5 26.4 [at 18.0 $p 0 10]
strap 16.5 26.9 26.5 31.5 [at 18.0 $p 1 9]

# MN7 diode
rect m1 28.85 26.3 29.15 26.9
strap 27.7 24.3 30.0 26.5 29.0
strap 28.8 21.7 31.2 23.8 29.68

# ---------------------------------------------------------------------------
# MP1 and MP2 in common centroid: two rows of [dummy A dummy B dummy], B A in the upper row, every group
# of 8 fingers ending on its source. The gate bars face each other across one pd plate.

set p 1.38
dev MP1_0 pmos 10 1 8 10.08 40.0 top ;# each of MP1 and MP2 is 2 x 8 fingers of 10/1 um
dev MP2_0 pmos 10 1 8 23.9 40.0 top
dev MP2_1 pmos 10 1 8 10.08 51.4 bottom
dev MP1_1 pmos 10 1 8 23.9 51.4 bottom
foreach x0 {8.0 21.82 35.64} k {0 1 2} {
    dummy MPD_$k pmos 10 1 $x0 40.0 bottom
    dummy MPD_[expr {$k + 3}] pmos 10 1 $x0 51.4 top
    rect m1 [expr {$x0 - 0.15}] 38.7 [expr {$x0 + $p + 0.15}] 39.86
    rect m1 [expr {$x0 - 0.15}] 61.54 [expr {$x0 + $p + 0.15}] 62.7
}
rect m1 10.08 50.14 34.94 51.26

# straps, mirrored about the pd plate: sp1 sp2 pc pd below it, pd pc sp2 sp1 above
set left_source [at 10.08 $p 0 8]
set left_drain [at 10.08 $p 1 7]
set right_source [at 23.9 $p 0 8]
set right_drain [at 23.9 $p 1 7]
strap 1.0 40.1 37.2 42.1 $left_source
strap 1.0 42.6 37.2 44.6 $right_source
strap 7.8 45.1 39.3 47.1 $right_drain
strap 7.8 47.6 37.2 49.6 $left_drain
strap 7.8 51.5 37.2 53.5 $right_drain
strap 7.8 54.0 39.3 56.0 $left_drain
strap 1.0 56.5 37.2 58.5 $left_source
strap 1.0 59.0 37.2 61.0 $right_source

# RS1 and RS2 side by side left of the well, tops to vdd
set rs [magic::gencell_makecell sg13g2::rppd w 2 l 3.85 bar 0 guard 0] ;# 0.5 kOhm, matched pair
place $rs RS1 2.0 46.2
place $rs RS2 5.0 46.2
rect m2 1.8 41.0 2.2 44.2
via 2 2.0 41.1
rect m2 4.8 43.4 5.2 44.2
via 2 5.0 43.6
foreach x {2.0 5.0} {
    rect m2 [expr {$x - 0.2}] 48.2 [expr {$x + 0.2}] 64.5
    via 2 $x 64.3
}

# trunks: sp1 and sp2 on the left, pd down the middle, pc on the right
rect m4 1.4 40.1 2.4 61.0
rect m4 4.4 42.6 5.4 58.5
foreach y {41.1 60.0} { via 3 1.9 $y }
foreach y {43.6 57.5} { via 3 4.9 $y }
rect m4 22.0 27.0 23.0 53.5
foreach y {29.2 48.6 52.5} { via 3 22.5 $y }
stack 22.5 50.7 1 4
rect m4 38.2 41.0 39.2 56.0
foreach y {42.45 46.1 55.0} { via 3 38.7 $y }

# ---------------------------------------------------------------------------
# MP3, the copy cascode: 40 fingers on pc at both ends, its dummies apart on vdd

set p 0.88
dev MP3 pmos 10 0.5 40 42.58 40.0 top ;# 400/0.5 um
dummy MP3_DL pmos 10 0.5 41.0 40.0 bottom
dummy MP3_DR pmos 10 0.5 78.48 40.0 bottom
foreach x0 {41.0 78.48} {
    rect m1 [expr {$x0 - 0.15}] 38.7 [expr {$x0 + $p + 0.15}] 39.86
}
rect m1 42.58 50.14 77.78 50.8
strap 38.0 40.1 79.5 44.8 [at 42.58 $p 0 40]
strap 41.0 45.3 79.5 49.9 [at 42.58 $p 1 39]

# ---------------------------------------------------------------------------
# copies of ib: MP6 MP0 MP7 in one row of single 8 um fingers between two dummies, and the replica MP8

set p 4.38
dummy MPM_DL pmos 8 4 88.0 40.0 bottom
dev MP6 pmos 8 4 1 93.38 40.0 top ;# 8/4 um each, the diode MP0 in the middle
dev MP0 pmos 8 4 1 98.76 40.0 top
dev MP7 pmos 8 4 1 104.14 40.0 top
dummy MPM_DR pmos 8 4 109.52 40.0 bottom
foreach x0 {88.0 109.52} {
    rect m1 [expr {$x0 - 0.15}] 38.7 [expr {$x0 + $p + 0.15}] 39.86
}
rect m1 93.38 48.14 108.52 48.8
rect m1 102.99 47.8 103.29 48.3
strap 87.8 40.1 114.1 43.8 {88.0 92.38 93.38 98.76 104.14 109.52 113.9}
strap 97.3 44.3 100.1 47.9 97.76
strap 107.3 44.3 109.0 47.9 108.52

set p 1.38
dev MP8 pmos 8 1 1 118.0 40.0 top ;# 8/1 um, MP1's density
rect m1 119.23 47.8 119.53 48.3
strap 117.4 40.1 118.6 43.8 118.0
strap 118.8 44.3 120.0 47.9 119.38

# well and its taps
rect nwell 7.2 37.9 40.2 63.6
rect nwell 7.2 37.9 126.0 51.0
ntie 7.6 38.4 125.5 38.8
ntie 7.6 62.6 37.4 63.0

# ---------------------------------------------------------------------------
# nets between the rows: Metal3 runs east-west in the channel under the well, Metal4 north-south

# nd: both M1 rows, MC1's sources and, far up, RY
rect m4 9.0 6.25 10.2 71.0
foreach y {7.3 16.1 24.0} { via 3 9.6 $y }

# vcas to the gates of MC1, MN3 and MN9
rect m3 21.0 32.0 133.5 32.6
rect m1 18.0 31.74 24.8 32.4
stack 21.4 32.1 1 3
rect m1 52.0 25.14 65.2 25.9
stack 55.0 25.6 1 4
rect m4 54.6 25.4 55.4 32.6
via 3 55.0 32.3
rect m1 109.72 23.14 110.4 23.9
stack 110.0 23.65 1 4
rect m4 109.6 23.45 110.4 32.6
via 3 110.0 32.3

# vcr from MN7 to MP7
rect m3 27.9 33.2 108.3 33.8
rect m4 27.9 24.3 28.7 33.8
foreach y {25.4 33.5} { via 3 28.3 $y }
rect m4 107.4 33.2 108.3 81.1
foreach y {33.5 46.1} { via 3 107.85 $y }

# ncr from MN7 up to RC
rect m4 30.3 21.8 31.1 69.0
via 3 30.7 22.75

# ns from the MN4 row to MN3, hz from MN3 to MP3 and east
rect m4 56.6 7.5 57.6 19.8
foreach y {8.6 10.0 16.6 18.0} { via 3 57.1 $y }
rect m3 60.5 34.4 172.0 35.0
rect m4 60.5 20.3 61.5 49.9
foreach y {22.6 34.7 47.6} { via 3 61.0 $y }

# ib: the diodes' bar down to the port and east to MP5
stack 102.0 48.5 1 4
rect m4 101.5 0.3 102.5 48.9
rect m3 101.8 48.3 147.0 48.9

# vpc: MP3's gates, MN9's drain, the MP8 diode, on to CP
rect m3 59.0 50.5 150.0 51.1
stack 60.0 50.5 1 3
rect m2 111.0 22.9 111.2 24.6
stack 111.1 24.3 2 4
rect m4 110.7 24.1 111.5 51.1
via 3 111.1 50.8
rect m4 119.0 44.5 120.0 51.1
foreach y {46.1 50.8} { via 3 119.5 $y }

# sp8 up to RS8
rect m4 117.0 40.3 117.9 70.0
via 3 117.45 42.0

# nref from MN6 to MP6 and up to RF
rect m4 99.06 12.4 100.06 86.0
via 3 99.56 46.1

# vbn from the MN4 gates up to RF and CF
rect m4 103.94 2.3 104.94 85.0

# vss: a trunk at the left edge and a spine up the middle, which CF's plate lands on later
rect m3 0.4 8.85 1.6 14.55
rect m4 0.4 0.4 1.6 36.0
foreach y {9.9 13.5} { via 3 1.0 $y }
stack 1.0 1.1 1 4
rect m4 73.2 0.4 74.2 146.0
stack 73.7 1.1 1 4
via 3 73.7 5.1
stack 73.7 13.7 1 4

# vdd rail above the well: RS1, RS2, the well's upper taps, the copies' sources, RY, RS8, MP5 and CP
rect m3 0.4 62.5 180.6 65.0
foreach x {12.0 20.0 30.0} { stack $x 62.8 1 3 }
rect m4 89.0 40.1 90.0 65.0
foreach y {42.0 63.8} { via 3 89.5 $y }

# ---------------------------------------------------------------------------
# resistors, their legs east-west: the rhigh legs of RF (0 to 2) and RV (3 to 12), then RY, RS8 and RC

set length 123.4
set rhigh [magic::gencell_makecell sg13g2::rhigh w 0.5 l $length nx 13 bar 0 guard 0] ;# 336 kOhm a leg
place $rhigh RFV 70.0 77.88 90
set west [expr {70.0 - $length / 2 - 0.24}]
set east [expr {70.0 + $length / 2 + 0.24}]
for {set i 0} {$i <= 12} {incr i} {
    set leg($i) [expr {77.88 + (6 - $i) * 0.98}]
}

# meander joins: RF 0-1 west, 1-2 east; RV 3-4 west, 4-5 east and so on
foreach {i x} [list 0 $west 1 $east 3 $west 4 $east 5 $west 6 $east 7 $west 8 $east 9 $west 10 $east 11 $west] {
    rect m2 [expr {$x - 0.18}] [expr {$leg([expr {$i + 1}]) - 0.185}] [expr {$x + 0.18}] [expr {$leg($i) + 0.185}]
}

# RF: nref in on leg 0 east, vbn out on leg 2 west
rect m2 [expr {$east - 0.18}] $leg(0) [expr {$east + 0.18}] 85.6
via 2 $east 85.4
rect m3 99.06 85.1 [expr {$east + 0.2}] 85.7
via 3 99.56 85.4
via 2 $west $leg(2)
rect m3 [expr {$west - 0.2}] [expr {$leg(2) - 0.3}] 104.94 [expr {$leg(2) + 0.3}]
via 3 104.44 $leg(2)

# RV: vcr in on leg 3 east, vcas out on leg 12 east
via 2 $east $leg(3)
rect m3 107.4 [expr {$leg(3) - 0.3}] [expr {$east + 0.2}] [expr {$leg(3) + 0.3}]
via 3 107.85 $leg(3)
rect m2 $east [expr {$leg(12) - 0.2}] 133.2 [expr {$leg(12) + 0.2}]
stack 133.0 $leg(12) 2 4
rect m4 132.6 31.9 133.4 95.3
via 3 133.0 32.3

set ry [magic::gencell_makecell sg13g2::rppd w 0.5 l 100 bar 0 guard 0] ;# 52 kOhm
set rs8 [magic::gencell_makecell sg13g2::rppd w 0.5 l 57 bar 0 guard 0] ;# 29.6 kOhm
set rc [magic::gencell_makecell sg13g2::rppd w 0.5 l 38 bar 0 guard 0] ;# 19 kOhm
place $ry RY 59.84 70.6 90
place $rs8 RS8 88.71 69.3 90
place $rc RC 49.94 68.0 90

# RY: nd west, vdd east
stack 9.6 70.6 2 4
rect m2 109.88 64.0 110.28 70.8
via 2 110.08 64.3
# RS8: vdd west, sp8 east
rect m2 59.77 64.0 60.17 69.5
via 2 59.97 64.3
stack 117.45 69.3 2 4
# RC: ncr west, vss east to the spine
stack 30.7 68.0 2 4
rect m2 69.0 67.8 73.9 68.2
stack 73.7 68.0 2 4

# ---------------------------------------------------------------------------
# output stage: MP5 under CP, M5 below it

set p 4.38
dummy MP5_DL pmos 4 4 140.0 40.0 bottom
dev MP5 pmos 4 4 13 144.38 40.0 top ;# 52/4 um
dummy MP5_DR pmos 4 4 202.02 40.0 bottom
foreach x0 {140.0 202.02} {
    rect m1 [expr {$x0 - 0.15}] 38.7 [expr {$x0 + $p + 0.15}] 39.86
}
rect nwell 139.5 37.9 207.0 45.0
ntie 140.0 38.4 206.5 38.8
strap 139.8 40.1 206.6 41.8 [concat 140.0 [at 144.38 $p 0 12] 202.02 206.4]
strap 143.9 42.3 201.8 43.9 [at 144.38 $p 1 13]
rect m1 144.38 44.14 201.32 44.8
stack 146.56 44.55 1 4
rect m4 146.16 44.3 146.96 48.9
via 3 146.56 48.6

set p 0.51
dev M5 nmos 4 0.13 2 169.49 16.0 top ;# 8/0.13 um
dummy M5_DL nmos 4 0.13 168.98 16.0 bottom
dummy M5_DR nmos 4 0.13 170.51 16.0 bottom
ptie 167.0 14.6 172.5 15.0
foreach x0 {168.98 170.51} {
    rect m1 [expr {$x0 - 0.15}] 14.9 [expr {$x0 + $p + 0.15}] 15.86
}
strap 167.2 18.5 171.2 19.9 {168.98 169.49 170.51 171.02}
rect m4 167.2 0.4 168.2 19.9
via 3 167.7 19.2
stack 167.7 1.1 1 4
# hz to the gate from the run above
rect m1 169.49 20.14 170.51 20.8
stack 170.0 20.55 1 4
rect m4 169.6 20.3 170.4 35.0
via 3 170.0 34.7
# out: M5's drain, MP5's drains, CC's bottom plate and the port
strap 169.8 16.4 183.4 18.1 170.0
rect m4 182.6 16.4 183.4 70.4
foreach y {17.25 26.5 43.1} { via 3 183.0 $y }
rect m3 182.6 26.0 209.9 27.0

# RZ from hz up to CC's top plate
set rz [magic::gencell_makecell sg13g2::rppd w 1 l 8 bar 0 guard 0] ;# 2.1 kOhm
place $rz RZ 151.0 63.4
rect m4 150.6 34.4 151.4 59.5
via 3 151.0 34.7
stack 151.0 59.16 2 4
stack 151.0 67.64 2 4
rect m4 148.6 67.4 151.4 68.0
rect m4 148.6 67.4 149.4 70.4

# ---------------------------------------------------------------------------
# capacitors, Metal5 and TopMetal1 over the devices. CF is four 70.7 um squares, under the 5625 um2 of
# MIM.g, with 4 um channels between them where its vss plate meets the spine and vbn comes up. The others
# bring their top plates down between CF and the right column.

set cf [magic::gencell_makecell sg13g2::cap_cmim w 70.7 l 70.7] ;# a quarter of 30 pF
foreach {name x y} {CF0 36.35 36.35 CF1 111.05 36.35 CF2 36.35 111.05 CF3 111.05 111.05} {
    place $cf $name $x $y
}
rect m5 72.3 0.4 75.1 147.0
rect m5 0.4 72.3 102.4 75.1
rect m5 106.5 72.3 147.0 75.1
rect m6 1.1 1.1 146.3 146.3
foreach y {10.0 30.0 50.0 90.0 110.0 130.0} { via 4 73.7 $y }

island 104.44 73.7

set cv [magic::gencell_makecell sg13g2::cap_cmim w 57.7 l 57.7] ;# 5 pF
set cc [magic::gencell_makecell sg13g2::cap_cmim w 29.4 l 29.4] ;# 1.3 pF
set cp [magic::gencell_makecell sg13g2::cap_cmim w 25.8 l 25.8] ;# 1 pF
place $cv CV 180.45 117.55
place $cc CC 166.3 71.0
place $cp CP 164.5 40.4

# CV: vss plate joined to CF's, vcas from RV's end
rect m5 147.0 120.0 151.0 147.0
island 149.0 95.0
rect m6 148.2 94.18 151.8 95.82
rect m3 132.6 94.7 149.4 95.3
via 3 133.0 95.0
via 3 149.0 95.0

# CC: nz from RZ, out through a tab on the east
island 149.0 70.0
rect m6 148.2 69.18 151.8 70.82
rect m5 181.6 66.0 184.0 74.0
via 4 183.0 70.0

# CP: vpc from its run, vdd through a tab on the east
island 149.0 40.0
rect m6 148.2 39.18 151.8 40.82
rect m4 148.6 39.6 149.4 51.1
via 3 149.0 50.8
rect m5 178.0 36.0 180.6 44.0
via 4 179.8 40.0
rect m4 179.4 40.1 180.2 65.0
foreach y {41.0 63.75} { via 3 179.8 $y }

# ---------------------------------------------------------------------------
# ports

pin vdd m3 0.6 63.75 1
pin vss m4 1.0 0.8 2
pin in m2 0.5 11.7 3
pin out m3 209.6 26.5 4
pin ib m4 102.0 0.6 5

writeall force
gds write csa_magic.gds
quit -noprompt
