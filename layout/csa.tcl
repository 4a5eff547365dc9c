# csa: folded-cascode charge amplifier with its bias, drawn in the folder Magic runs in (build/layout)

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

# Metal1 from a contact's strip to its gate bar, for a diode
proc diode {x yb w gate} {
    if {$gate eq "top"} {
        rect m1 [expr {$x - 0.15}] [expr {$yb + $w - 0.2}] [expr {$x + 0.15}] [expr {$yb + $w + 0.3}]
    } else {
        rect m1 [expr {$x - 0.15}] [expr {$yb - 0.3}] [expr {$x + 0.15}] [expr {$yb + 0.2}]
    }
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
# MC1, the input cascode, and the bias diode MN7 beside it; both stand apart from their vss dummies

set p 0.68
dev MC1 nmos 10 0.3 10 18.0 21.6 top ;# 100/0.3 um
dummy MC1_DL nmos 10 0.3 16.62 21.6 bottom
dummy MC1_DR nmos 10 0.3 25.5 21.6 bottom
foreach x0 {16.62 25.5} {
    rect m1 [expr {$x0 - 0.15}] 18.9 [expr {$x0 + $p + 0.15}] 21.46
}
# nd on the sources, fd on the drains, the fd strap running east to its trunk
strap 8.9 21.7 26.5 26.4 [at 18.0 $p 0 10]
strap 16.5 26.9 41.0 31.5 [at 18.0 $p 1 9]

set p 0.51
dev MN7 nmos 6 0.13 1 29.68 21.6 top ;# 6/0.13 um, vcas rides on its Vgs
dummy MN7_DL nmos 6 0.13 28.47 21.6 bottom
dummy MN7_DR nmos 6 0.13 30.89 21.6 bottom
foreach x0 {28.47 30.89} {
    rect m1 [expr {$x0 - 0.15}] 18.9 [expr {$x0 + $p + 0.15}] 21.46
}

# MN7 diode, vcr on its west contact and ncr on its east one
diode 29.68 21.6 6 top
strap 27.7 24.3 30.0 26.5 29.68
strap 28.8 21.7 31.2 23.8 30.19

# ---------------------------------------------------------------------------
# The NMOS mirror MN1 MN2 as A BB A in 2.5 um fingers, with dummies apart on vss. The gate bars run
# below the row and join on the fm line; MN1's drains come down to it.

set p 1.38
set yb_mirror 4.0
dummy MN_DL nmos 2.5 1 48.0 $yb_mirror top
dev MN1A nmos 2.5 1 1 50.08 $yb_mirror bottom ;# 5/1 um as two fingers
dev MN2 nmos 2.5 1 2 52.46 $yb_mirror bottom ;# 5/1 um, the middle pair
dev MN1B nmos 2.5 1 1 56.22 $yb_mirror bottom
dummy MN_DR nmos 2.5 1 58.3 $yb_mirror top
foreach x0 {48.0 58.3} {
    rect m1 [expr {$x0 - 0.15}] 6.64 [expr {$x0 + $p + 0.15}] 10.3
}
rect m1 49.93 3.3 57.75 3.86
foreach x {51.46 56.22} {
    diode $x $yb_mirror 2.5 bottom
}

# sn1 on the outer contacts, sn2 on the pair's ends, mo up on the middle contact's Metal2
strap 49.8 5.45 61.3 6.45 {50.08 57.6}
strap 52.2 4.15 62.8 5.15 {52.46 55.22}
rect m2 53.74 6.4 53.94 8.0
via 2 53.84 7.75
via 3 53.5 7.75
rect m3 53.3 7.55 54.04 7.95

# fm comes down to the gate line from the cascode row
stack 51.5 3.55 1 4

# ---------------------------------------------------------------------------
# MN4, the output cascode: 6 fingers of 10 um with mo at both ends, its dummies apart on vss

set p 0.68
set yb_casc 12.0
dev MN4 nmos 10 0.3 6 50.0 $yb_casc top ;# 60/0.3 um
dummy MN4_DL nmos 10 0.3 48.62 $yb_casc bottom
dummy MN4_DR nmos 10 0.3 54.78 $yb_casc bottom
foreach x0 {48.62 54.78} {
    rect m1 [expr {$x0 - 0.15}] 10.3 [expr {$x0 + $p + 0.15}] 11.86
}
ptie 47.6 9.9 60.0 10.3
strap 49.8 12.2 54.3 14.4 [at 50.0 $p 0 6]
strap 48.6 14.9 67.0 17.1 [at 50.0 $p 1 5]
rect m4 53.1 7.55 53.9 13.5
via 3 53.5 13.3

# vcas on the gate bar, up to its line
rect m1 50.0 22.14 54.08 22.7
stack 52.6 22.45 1 4
rect m4 52.2 22.25 53.0 32.6
via 3 52.6 32.3

# ---------------------------------------------------------------------------
# M5, stage 2, with dummies sharing its vss diffusion; hz comes down from the strap above

set p 0.51
dev M5 nmos 3 0.13 2 66.0 $yb_mirror top ;# 6/0.13 um
dummy M5_DL nmos 3 0.13 65.49 $yb_mirror bottom
dummy M5_DR nmos 3 0.13 67.02 $yb_mirror bottom
foreach x {65.49 66.0 67.02 67.53} {
    rect m1 [expr {$x - 0.15}] 1.2 [expr {$x + 0.15}] 4.1
}
rect m1 65.85 7.14 67.17 7.9
stack 66.6 7.6 1 4
rect m4 66.2 7.4 67.0 16.4
via 3 66.6 16.0
# out leaves downwards on the drain's Metal2
rect m2 66.41 2.0 66.61 4.1
via 2 66.51 2.2
rect m3 66.3 1.9 70.0 2.5

# the mirror's degeneration, tops to sn1 and sn2, bottoms to the tie
set rn [magic::gencell_makecell sg13g2::rppd w 0.5 l 3 bar 0 guard 0] ;# 1.6 kOhm, matched pair
place $rn RN1 61.0 5.25
place $rn RN2 62.5 5.25
foreach {x y} {61.0 5.95 62.5 4.65} {
    rect m2 [expr {$x - 0.2}] $y [expr {$x + 0.2}] 7.6
    via 2 $x $y
}
foreach x {61.0 62.5} {
    rect m2 [expr {$x - 0.2}] 0.9 [expr {$x + 0.2}] 3.6
    via 1 $x 1.1
}

ptie 0.8 0.9 186.0 1.3
rect m1 47.0 1.2 47.9 10.3

# the M1 rows' vss strap down to the tie
rect m3 0.4 8.85 1.6 14.55
rect m4 0.4 0.4 1.6 14.55
foreach y {9.9 13.5} { via 3 1.0 $y }
stack 1.0 1.1 1 4

# ---------------------------------------------------------------------------
# The PMOS units, 10/2 um fingers in one row: MP1 in ten pairs and one single finger, MP2 and MP0 in
# the middle, MP6 and MP5 at the east end. Every island has its own source, so they stand 1 um apart.
# MP1 and MP2 take pb on bars above the row, MP0, MP6 and MP5 take ib on bars below it.

set p 2.38
set p_unit $p
set yb_unit 40.0
set w_unit 10
dummy MPU_DL pmos 10 2 8.0 $yb_unit bottom
set islands {
    MP1_0 2 top MP1_1 2 top MP1_2 2 top MP1_3 2 top MP1_4 2 top
    MP2_0 1 top MP0 1 bottom MP1_5 1 top MP2_1 1 top
    MP1_6 2 top MP1_7 2 top MP1_8 2 top MP1_9 2 top MP1_10 2 top
    MP6 1 bottom MP5 5 bottom
}
set x0 11.08
foreach {name nf gate} $islands {
    dev $name pmos $w_unit 2 $nf $x0 $yb_unit $gate
    set start($name) $x0
    set x0 [expr {$x0 + $nf * $p + 1.0}]
}
dummy MPU_DR pmos 10 2 [expr {$x0 - 0.3}] $yb_unit top
set x_dr [expr {$x0 - 0.3}]

# contacts of each island
proc contact {name k} {
    global start p_unit
    return [expr {$start($name) + $k * $p_unit}]
}

# pb line over the row, ib line below it
rect m1 [contact MP1_0 0] 50.14 [expr {[contact MP5 5] + 0.2}] 50.7
rect m1 [contact MP0 0] 39.3 [expr {$x_dr + $p_unit + 1.5}] 39.86
diode [contact MP0 1] $yb_unit $w_unit bottom

# straps: sp1 and fd along the row, sp2 and pc over the middle, the end devices' own
set mp1_pairs {MP1_0 MP1_1 MP1_2 MP1_3 MP1_4 MP1_6 MP1_7 MP1_8 MP1_9 MP1_10}
set sp1 {}
set fd {}
foreach name $mp1_pairs {
    lappend sp1 [contact $name 0] [contact $name 2]
    lappend fd [contact $name 1]
}
lappend sp1 [contact MP1_5 1]
lappend fd [contact MP1_5 0]
strap 10.8 40.2 [expr {[contact MP1_10 2] + 0.3}] 42.0 $sp1
strap 10.8 42.5 [expr {[contact MP1_10 2] + 0.3}] 44.3 $fd
strap [expr {[contact MP2_0 0] - 0.3}] 44.8 [expr {[contact MP2_1 1] + 0.3}] 46.6 [list [contact MP2_0 0] [contact MP2_1 1]]
strap [expr {[contact MP2_0 1] - 0.3}] 47.1 [expr {[contact MP2_1 0] + 0.3}] 48.9 [list [contact MP2_0 1] [contact MP2_1 0]]
strap [expr {[contact MP6 0] - 0.3}] 40.2 [expr {[contact MP6 0] + 0.3}] 42.0 [contact MP6 0]
strap [expr {[contact MP6 1] - 0.3}] 42.5 [expr {[contact MP6 1] + 0.3}] 44.3 [contact MP6 1]
strap [expr {[contact MP5 0] - 0.3}] 44.8 [expr {[contact MP5 4] + 0.3}] 46.6 [at [contact MP5 0] $p 0 4]
strap [expr {[contact MP5 1] - 0.3}] 47.1 [expr {[contact MP5 5] + 0.3}] 48.9 [at [contact MP5 1] $p 0 4]

# MP0's source leaves downwards on its Metal2, below the ib line
set x_sp0 [contact MP0 0]
rect m2 [expr {$x_sp0 - 0.1}] 37.2 [expr {$x_sp0 + 0.1}] 40.1
stack $x_sp0 37.4 2 4

# the row's dummies on vdd through the ties
rect m1 7.85 38.7 10.53 39.86
rect m1 [expr {$x_dr - 0.15}] 50.14 [expr {$x_dr + $p + 0.15}] 51.4
stack 99.5 51.2 1 4

# ---------------------------------------------------------------------------
# MP3 and MP4, the cascodes, as AA BBBB AA above the middle of the unit row, gates on vpc above them

set p 0.88
set yb_top 52.0
dummy MPC_DL pmos 10 0.5 39.24 $yb_top top
dev MP3A pmos 10 0.5 2 40.82 $yb_top top ;# 40/0.5 um as two pairs
dev MP4 pmos 10 0.5 4 43.58 $yb_top top ;# 40/0.5 um, the middle four
dev MP3B pmos 10 0.5 2 48.10 $yb_top top
dummy MPC_DR pmos 10 0.5 50.56 $yb_top top
foreach x0 {39.24 50.56} {
    rect m1 [expr {$x0 - 0.15}] 62.14 [expr {$x0 + $p + 0.15}] 63.4
}
rect m1 40.82 62.14 49.86 62.7
strap 39.0 52.2 50.1 54.0 {40.82 42.58 48.10 49.86}
strap 43.3 54.5 47.4 56.3 {43.58 45.34 47.10}
strap 41.5 56.8 51.9 58.6 {41.70 48.98}
strap 44.2 59.1 49.4 60.9 {44.46 46.22}

# well and its taps
rect nwell 7.2 37.9 [expr {$x_dr + $p_unit + 0.6}] 64.2
ntie 7.6 38.4 [expr {$x_dr + $p_unit + 0.2}] 38.8
ntie 39.2 63.3 51.4 63.7
stack 50.0 63.5 1 4
rect m4 49.6 63.3 50.4 88.4
via 3 50.0 88.0

# ---------------------------------------------------------------------------
# vertical runs on Metal4 between the rows and to the bias lines

# fd: the MC1 drains, the unit row and the cascodes' sources
rect m4 40.1 29.0 40.9 53.3
foreach y {29.2 43.4 53.1} { via 3 40.5 $y }
# pc: the MP2 drains to the MP4 sources
rect m4 46.5 47.5 47.3 55.6
foreach y {48.0 55.4} { via 3 46.9 $y }
# hz: MN4's drains up to MP4's drain
rect m4 48.6 15.6 49.4 60.4
foreach y {16.0 60.0} { via 3 49.0 $y }
# fm: the cascode drains down to the mirror's gate line
rect m4 51.1 3.35 51.9 58.0
via 3 51.5 57.7
# vcr: MN7 up to its line, MP6's drain down to it
rect m4 27.9 24.3 28.7 34.0
foreach y {25.4 33.4} { via 3 28.3 $y }
set x_vcr [contact MP6 1]
rect m4 [expr {$x_vcr - 0.4}] 33.0 [expr {$x_vcr + 0.4}] 43.8
foreach y {33.4 43.4} { via 3 $x_vcr $y }
# ncr: MN7's sources up to its line
rect m4 30.3 22.35 31.1 34.9
foreach y {22.75 34.5} { via 3 30.7 $y }

# RC from the ncr line down to the tie, east of the mirror where there is room
set rc [magic::gencell_makecell sg13g2::rppd w 0.5 l 22.6 bar 0 guard 0] ;# 11.7 kOhm
place $rc RC 76.0 19.88
rect m2 75.8 31.2 76.2 34.7
via 2 76.0 34.5
rect m2 75.8 0.9 76.2 8.5
via 1 76.0 1.1

# the bias lines under the well, vcas to the MC1 gates
rect m3 21.0 32.0 140.0 32.6
rect m1 18.0 31.74 24.8 32.4
stack 21.4 32.1 1 3
rect m3 27.9 33.1 141.4 33.7
rect m3 30.3 34.2 142.8 34.8

# ---------------------------------------------------------------------------
# nd from the M1 rows and MC1's sources up to RY, left of the well

rect m4 9.0 6.25 10.2 37.0
foreach y {7.3 16.1 24.0 36.6} { via 3 9.6 $y }
set ry [magic::gencell_makecell sg13g2::rhigh w 0.5 l 28 bar 0 guard 0] ;# 76 kOhm
place $ry RY 3.0 51.5
rect m3 2.8 36.3 9.8 36.9
stack 3.0 36.6 2 3
rect m2 2.8 36.4 3.2 37.3

# ---------------------------------------------------------------------------
# source resistors above the well, tops on the vdd rail

set rs0 [magic::gencell_makecell sg13g2::rppd w 0.5 l 14.4 bar 0 guard 0] ;# 7.5 kOhm, one unit
set rs2 [magic::gencell_makecell sg13g2::rppd w 0.5 l 7.2 bar 0 guard 0] ;# 3.75 kOhm, two units
set rs5 [magic::gencell_makecell sg13g2::rppd w 0.5 l 2.9 bar 0 guard 0] ;# 1.5 kOhm, five units
set rs1 [magic::gencell_makecell sg13g2::rppd w 4 l 5.5 bar 0 guard 0] ;# 0.36 kOhm, 21 units
set y_res 76.5
place $rs1 RS1 14.0 $y_res
place $rs2 RS2 36.0 $y_res
place $rs0 RS0 [expr {$x_sp0 + 1.0}] $y_res
place $rs0 RS6 [expr {[contact MP6 0] + 1.0}] $y_res
place $rs5 RS5 [expr {[contact MP5 0] + 1.0}] $y_res

# bottom ends down to their sources
proc bottom {x y_end x_run y_strap} {
    stack $x $y_end 2 4
    rect m2 [expr {$x - 0.18}] [expr {$y_end - 0.3}] [expr {$x + 0.18}] [expr {$y_end + 0.3}]
    rect m4 [expr {$x - 0.4}] [expr {min($y_end, $y_strap) - 0.2}] [expr {$x + 0.4}] [expr {max($y_end, $y_strap) + 0.2}]
}
bottom 14.0 [expr {$y_res - 2.995}] 14.0 41.1
via 3 14.0 41.1
bottom 36.0 [expr {$y_res - 3.84}] 36.0 45.7
rect m3 35.6 45.3 [expr {[contact MP2_0 0] - 0.2}] 46.1
via 3 36.0 45.7
bottom [expr {$x_sp0 + 1.0}] [expr {$y_res - 7.44}] [expr {$x_sp0 + 1.0}] 37.4
rect m3 $x_sp0 37.2 [expr {$x_sp0 + 1.2}] 37.6
rect m4 [expr {$x_sp0 - 0.2}] 37.2 [expr {$x_sp0 + 1.4}] 37.6
set x_rs6 [expr {[contact MP6 0] + 1.0}]
bottom $x_rs6 [expr {$y_res - 7.44}] $x_rs6 41.1
rect m3 [contact MP6 0] 40.2 [expr {$x_rs6 + 0.2}] 42.0
via 3 $x_rs6 41.1
set x_rs5 [expr {[contact MP5 0] + 1.0}]
bottom $x_rs5 [expr {$y_res - 1.69}] $x_rs5 45.7
via 3 $x_rs5 45.7

# vdd rail over the tops, down to the well's taps at both ends
rect m3 0.4 87.6 101.0 88.4
foreach {x top} [list 14.0 [expr {$y_res + 2.995}] 36.0 [expr {$y_res + 3.84}] [expr {$x_sp0 + 1.0}] [expr {$y_res + 7.44}] \
        $x_rs6 [expr {$y_res + 7.44}] $x_rs5 [expr {$y_res + 1.69}]] {
    rect m2 [expr {$x - 0.2}] [expr {$top - 0.2}] [expr {$x + 0.2}] 88.2
    via 2 $x 88.0
}
rect m2 2.8 63.7 3.2 88.2
via 2 3.0 88.0
foreach x {7.8 99.5} {
    rect m4 [expr {$x - 0.4}] 38.4 [expr {$x + 0.4}] 88.4
    stack $x 38.6 1 4
    via 3 $x 88.0
}

# ---------------------------------------------------------------------------
# rhigh legs, east-west: RF (0 to 5), RV (6 to 15), RP (16 to 25); every start and end on the east

set length 123.4
set rhigh [magic::gencell_makecell sg13g2::rhigh w 0.5 l $length nx 26 bar 0 guard 0] ;# 336 kOhm a leg
set x_legs 70.0
set y_legs 102.0
place $rhigh RFVP $x_legs $y_legs 90
set west [expr {$x_legs - $length / 2 - 0.24}]
set east [expr {$x_legs + $length / 2 + 0.24}]
for {set i 0} {$i <= 25} {incr i} {
    set leg($i) [expr {$y_legs + (12.5 - $i) * 0.98}]
}
foreach {first last} {0 5 6 15 16 25} {
    for {set i $first} {$i < $last} {incr i} {
        set x [expr {($i - $first) % 2 ? $east : $west}]
        rect m2 [expr {$x - 0.18}] [expr {$leg([expr {$i + 1}]) - 0.185}] [expr {$x + 0.18}] [expr {$leg($i) + 0.185}]
    }
}

# each end out east on Metal2 to a stack; the stacks stand apart where legs are neighbours
foreach {i x} {0 134.0 5 135.4 6 136.8 15 138.2 16 139.6 25 141.0} {
    rect m2 $east [expr {$leg($i) - 0.2}] [expr {$x + 0.2}] [expr {$leg($i) + 0.2}]
    stack $x $leg($i) 2 4
    set end($i) $x
}

# ib: the port, the ib line under the unit row and RF's start
set x_ib $end(0)
rect m4 [expr {$x_ib - 0.4}] 0.3 [expr {$x_ib + 0.4}] $leg(0)
set x_ibstack [expr {$x_dr + $p_unit + 1.3}]
stack $x_ibstack 39.55 1 3
rect m3 $x_ibstack 39.25 $x_ib 39.85
via 3 $x_ib 39.55

# pb: RF's end to the pb line over the unit row, and on to CF
rect m4 [expr {$end(5) - 0.4}] 50.0 [expr {$end(5) + 0.4}] $leg(5)
set x_pbstack [expr {[contact MP5 5] + 0.1}]
stack $x_pbstack 50.42 1 3
rect m3 $x_pbstack 50.12 $end(5) 50.72
via 3 $end(5) 50.42

# vcr and vcas down to their lines; vpc over to the cascode gates
foreach {i y} {6 33.4 15 32.3} {
    rect m4 [expr {$end($i) - 0.4}] [expr {$y - 0.4}] [expr {$end($i) + 0.4}] $leg($i)
    via 3 $end($i) $y
}
rect m4 [expr {$end(25) - 0.4}] 62.0 [expr {$end(25) + 0.4}] $leg(25)
stack 45.3 62.42 1 3
rect m3 45.3 62.12 $end(25) 62.72
via 3 $end(25) 62.42

# ---------------------------------------------------------------------------
# RD, the divider across MN7: seven rhigh legs running north-south under CP and CV. ncr enters at the
# foot of leg 0, rd[2] leaves at the foot between legs 1 and 2 for RP, and vcr at the head of leg 6.

set length_rd 61.7
set rd [magic::gencell_makecell sg13g2::rhigh w 0.5 l $length_rd nx 7 bar 0 guard 0] ;# 168 kOhm a leg
set x_rd 158.0
set y_rd 68.1
place $rd RD $x_rd $y_rd
set foot [expr {$y_rd - $length_rd / 2 - 0.24}]
set head [expr {$y_rd + $length_rd / 2 + 0.24}]
for {set k 0} {$k <= 6} {incr k} {
    set rdleg($k) [expr {$x_rd + ($k - 3) * 0.98}]
}
for {set k 0} {$k < 6} {incr k} {
    set y [expr {$k % 2 ? $foot : $head}]
    rect m2 [expr {$rdleg($k) - 0.185}] [expr {$y - 0.18}] [expr {$rdleg([expr {$k + 1}]) + 0.185}] [expr {$y + 0.18}]
}

# ncr and vcr from their lines, which run on east to here
rect m3 142.8 34.2 [expr {$rdleg(0) + 0.2}] 34.8
rect m2 [expr {$rdleg(0) - 0.2}] 34.3 [expr {$rdleg(0) + 0.2}] $foot
via 2 $rdleg(0) 34.5
rect m3 141.4 33.1 [expr {$rdleg(6) + 0.2}] 33.7
stack $rdleg(6) $head 2 4
rect m4 [expr {$rdleg(6) - 0.4}] 33.0 [expr {$rdleg(6) + 0.4}] [expr {$head + 0.2}]
via 3 $rdleg(6) 33.4

# rd[2] west to RP's start
set x_tap [expr {($rdleg(1) + $rdleg(2)) / 2}]
stack $x_tap $foot 2 3
rect m2 [expr {$rdleg(1) - 0.185}] [expr {$foot - 0.2}] [expr {$rdleg(2) + 0.185}] [expr {$foot + 0.2}]
rect m3 $end(16) [expr {$foot - 0.3}] [expr {$x_tap + 0.2}] [expr {$foot + 0.3}]
rect m4 [expr {$end(16) - 0.4}] [expr {$foot - 0.4}] [expr {$end(16) + 0.4}] $leg(16)
via 3 $end(16) $foot

# ---------------------------------------------------------------------------
# hz on to RZ, out to the port, MP5 and CC

set rz [magic::gencell_makecell sg13g2::rppd w 1 l 8 bar 0 guard 0] ;# 2.1 kOhm
place $rz RZ 150.0 20.0
rect m3 66.2 15.6 150.2 16.4
stack 150.0 15.8 2 3
stack 150.0 24.2 2 4

# out: M5's drain, MP5's drains, the port and CC's bottom plate
rect m4 69.6 1.9 70.4 48.0
via 3 70.0 2.2
rect m3 69.6 47.1 [expr {[contact MP5 1] - 0.3}] 48.9
via 3 70.0 48.0
rect m3 69.6 26.0 185.6 27.0
via 3 70.0 26.5

# ---------------------------------------------------------------------------
# capacitors, Metal5 and TopMetal1 over the devices. CF is four 57.7 um squares (MIM.g allows 5625 um2 a
# device) with 4 um channels between them; CP, CV and CC stand in a column to the east.

set cf [magic::gencell_makecell sg13g2::cap_cmim w 57.7 l 57.7] ;# a quarter of 20 pF
set c1 29.35
set c2 91.05
set c3 153.75
foreach {name x y} [list CF0 $c1 $c1 CF1 $c2 $c1 CF2 $c1 $c2 CF3 $c2 $c2] {
    place $cf $name $x $y
}
place $cf CP $c3 $c1
place $cf CV $c3 [expr {$c2 + 1.0}]
set cc [magic::gencell_makecell sg13g2::cap_cmim w 29.4 l 29.4] ;# 1.3 pF
place $cc CC $c3 140.6

# CF's bottom plates joined with CP's on vdd, its top plates on one TopMetal1 sheet
rect m5 58.6 0.0 61.8 58.6
rect m5 58.6 61.8 61.8 120.4
rect m5 0.0 58.6 58.6 61.8
rect m5 61.8 58.6 120.4 61.8
rect m5 120.0 0.0 125.0 58.6
rect m6 0.7 0.7 119.7 119.7
island 60.2 60.2
rect m4 59.8 50.0 60.6 60.4
rect m3 59.8 50.12 [expr {$end(5) - 0.2}] 50.72
via 3 60.2 50.42

# vdd from the plates down to the rail's two runs
foreach x {7.8 99.5} { via 4 $x 60.2 }

# CP: vpc from its island in the channel above it
island $c3 60.7
rect m6 [expr {$c3 - 0.82}] 57.8 [expr {$c3 + 0.82}] 61.52
rect m4 [expr {$c3 - 0.4}] 60.7 [expr {$c3 + 0.4}] 62.72
rect m3 $end(25) 62.12 [expr {$c3 + 0.2}] 62.72
via 3 $c3 62.42

# CV: vcas from the channel west of it, its vss plate down to the tie through a tab
island 122.4 100.0
rect m6 121.58 99.18 125.5 100.82
rect m4 122.0 32.0 122.8 100.0
via 3 122.4 32.3
rect m5 182.8 70.0 187.0 74.0
via 4 185.5 72.0
rect m4 185.1 0.9 185.9 72.2
stack 185.5 1.1 1 4

# CC: nz from RZ, out on its plate through a tab
island 150.0 123.4
rect m6 149.18 122.58 150.82 126.5
rect m4 149.6 24.2 150.4 123.4
rect m5 168.0 126.0 172.0 130.0
via 4 171.0 128.0
rect m4 170.6 26.3 171.4 128.2
via 3 171.0 26.5

# ---------------------------------------------------------------------------
# ports

pin vdd m3 0.6 88.0 1
pin vss m1 1.0 1.1 2
pin in m2 0.5 11.7 3
pin out m3 185.4 26.5 4
pin ib m4 $x_ib 0.6 5

writeall force
gds write csa_magic.gds
quit -noprompt
