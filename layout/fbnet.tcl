# fbnet: Cf and the 50 legs of Rf, drawn in the folder Magic runs in (build/layout)

crashbackups stop
units microns

# load would otherwise read the last run's cell
file delete -force fbnet.mag
load fbnet

proc place {cell name x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent ${x}um ${y}um
    identify $name
}

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc pin {name layer x y index} {
    box values ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    select area label
    port make $index
    port class inout
}

# devices
set length 123.4
set legs_ground 22 ;# nearest in, over the substrate; the recovery bench sets the split
set legs_guard 28
set ground [magic::gencell_makecell sg13g2::rhigh w 0.5 l $length nx $legs_ground bar 0 guard 1] ;# rhigh's minimum width, 400 kOhm a leg
set guard [magic::gencell_makecell sg13g2::rhigh w 0.5 l $length nx $legs_guard bar 0 guard 1 n_guard 1] ;# the same legs in one NWell with its n+ ring
set cap [magic::gencell_makecell sg13g2::cap_cmim w 11.5 l 11.5] ;# 200 fF at 1.5 fF/um2
set up_in [magic::gencell_makecell sg13g2::via metalbot metal2 metaltop metal6 nxcuts 1 nycuts 1]
set up_out [magic::gencell_makecell sg13g2::via metalbot metal2 metaltop metal5 nxcuts 1 nycuts 1]

# leg pitch and the centre of each end's metal, as the generator draws them
set pitch 0.98
set end [expr {$length / 2 + 0.24}]

# The p+ ring's Activ reaches 11.25 um from its centre and the NWell 14.805 um. The 0.6 um between them
# clears NW.d (0.31 um).
set x_ground 11.28
set x_guard [expr {$x_ground + 11.25 + 0.6 + 14.805}]
place $ground RG $x_ground 0
place $guard RB $x_guard 0

for {set j 1} {$j <= $legs_ground} {incr j} {
    set x($j) [expr {$x_ground + ($j - ($legs_ground + 1) / 2.0) * $pitch}]
}
for {set j 1} {$j <= $legs_guard} {incr j} {
    set x([expr {$legs_ground + $j}]) [expr {$x_guard + ($j - ($legs_guard + 1) / 2.0) * $pitch}]
}
set last [expr {$legs_ground + $legs_guard}]

# meander joins
for {set j 1} {$j < $last} {incr j} {
    set y [expr {$j % 2 ? $end : -$end}]
    set k [expr {$j + 1}]
    rect m2 [expr {$x($j) - 0.18}] [expr {$y - 0.185}] [expr {$x($k) + 0.18}] [expr {$y + 0.185}]
}

# guard ring to out
rect m1 [expr {$x($last) - 0.23}] [expr {-$end - 0.875}] [expr {$x($last) + 0.23}] [expr {-$end + 0.145}]

# Cf over the first legs, its top plate reached from leg 1 on TopMetal1. The bar enters the MIM
# straight, because TopMetal1 running beside the MIM must keep 0.6 um from it.
set x_cap 8.95
set y_cap -57.6
place $cap C1 $x_cap $y_cap
place $up_in VIN $x(1) -$end
# the stack's own Metal2 is under M2.d (0.144 um2)
rect m2 [expr {$x(1) - 0.18}] [expr {-$end - 0.3}] [expr {$x(1) + 0.18}] [expr {-$end + 0.3}]
rect m6 [expr {$x(1) - 0.82}] [expr {-$end - 0.82}] [expr {$x_cap - 5.0}] [expr {-$end + 0.82}]

# out from the last leg to the bottom plate, below the array and clear of the joins
set y_out -63.55
rect m2 [expr {$x($last) - 0.18}] $y_out [expr {$x($last) + 0.18}] -$end
place $up_out VOUT $x($last) $y_out
rect m5 [expr {$x_cap + 6.0}] [expr {$y_out - 0.3}] [expr {$x($last) + 0.36}] [expr {$y_out + 0.3}]

# ports
pin in m6 $x(1) -$end 1
pin out m5 [expr {$x($last) - 2}] $y_out 2
# vss on the p+ ring's left side, in the top cell
rect m1 [expr {$x_ground - 11.18}] -1 [expr {$x_ground - 11.02}] 1
pin vss m1 [expr {$x_ground - 11.1}] 0 3

writeall force
gds write fbnet_magic.gds
quit -noprompt
