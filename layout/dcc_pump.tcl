# dcc_pump layout
drc off
cellname rename (UNNAMED) dcc_pump
load dcc_pump

# Place units on a 5 nm grid around the axis X0
set X0 60.0
proc u {v} { return [format %.3fum [expr {round($v * 200) / 200.0}]] }
proc rect {layer x1 y1 x2 y2} {
    box [u $x1] [u $y1] [u $x2] [u $y2]
    paint $layer
}
proc place {type x y orient args} {
    set key "$type $args"
    if {![info exists ::made($key)]} {
        set ::made($key) [magic::gencell_makecell sky130::$type {*}$args]
    }
    set cell $::made($key)
    box 0 0 0 0
    if {$orient eq ""} {
        getcell $cell child 0 0 parent [u $x] [u $y]
    } else {
        getcell $cell $orient child 0 0 parent [u $x] [u $y]
    }
}

# Track heights in each wiring channel, bottom to top
# Gate tracks of the row below come first and drain and source tracks of the row above last,
# so that stubs from the two rows never meet. vcpg and vcng carry the XC1 and XC3 gates.
set channels {
    ch0 {vss vcp vcn vcm enb vdd upper lower sw swb pdb ibias nb s dacp dacn ca cb cc cd}
    ch1 {enb en sw pd pdb vss dacp dacn vcp vcn}
    ch2 {s vcm vss ca cb cc cd dacp dacn nb}
    ch3 {nb vss vdd pb ca cb cc cd}
    ch4 {vcm vcpg vcng vdd vcp vcn pb}
    ch5 {pb vdd enb vcp vcn vcm upper swp sw swb pdb}
    ch6 {en pd sw swb}
}
proc channel {name y} {
    foreach net [dict get $::channels $name] {
        set ::ty($name,$net) $y
        set y [expr {$y + 0.6}]
    }
    return [expr {$y + 0.1}]
}

# Drop a metal1 stub onto a channel track through via1
proc via1 {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}
proc stub {x y0 ch net} {
    set y $::ty($ch,$net)
    if {$y < $y0} {
        rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] $y0
    } else {
        rect metal1 [expr {$x - 0.13}] $y0 [expr {$x + 0.13}] [expr {$y + 0.16}]
    }
    via1 $x $y
    lappend ::tx($ch,$net) $x
}

# Place one transistor unit with its stubs (gate "tie" makes a dummy)
proc mos {kind x yc w l nf s d g chdown chup} {
    if {$kind eq "n"} {
        set type sky130_fd_pr__nfet_01v8_lvt
        set off 0.155
        set gap 0.16
    } else {
        set type sky130_fd_pr__pfet_01v8
        set off 0.18
        set gap 0.205
    }
    place $type $x $yc "" w $w l $l nf $nf guard 1 topc 1 botc 0
    set dbot [expr {$yc - $w / 2.0 - $off}]
    set dtop [expr {$yc + $w / 2.0 - $off}]
    set py1 [expr {$dtop + $gap}]
    set py2 [expr {$py1 + 0.23}]
    set pitch [expr {$l + 0.29}]
    set half [expr {max($l / 2.0 - 0.02, 0.145)}]
    set xs0 [expr {$x - $nf * $pitch / 2.0}]
    set xg0 [expr {$xs0 + $pitch / 2.0}]
    set xg1 [expr {$xs0 + ($nf - 0.5) * $pitch}]
    if {$g eq "tie"} {
        rect metal1 [expr {$xs0 - 0.115}] $dtop [expr {$xs0 + 0.115}] $py2
        rect metal1 [expr {$xs0 - 0.115}] $py1 [expr {$xg1 + $half}] $py2
    } else {
        rect metal1 [expr {$xg0 - $half}] $py1 [expr {$xg1 + $half}] $py2
        stub $x [expr {$py1 + 0.05}] $chup $g
    }
    for {set i 0} {$i <= $nf} {incr i} {
        set net [expr {$i % 2 == 0 ? $s : $d}]
        stub [expr {$xs0 + $i * $pitch}] [expr {$dbot + 0.3}] $chdown $net
    }
}

# Place a row of abutted units and tie its guard rings to the supply
proc row {kind yc x0 units chdown chup} {
    set x $x0
    set first 1
    set overlap [expr {$kind eq "n" ? 0.42 : 0.53}]
    foreach unit $units {
        lassign $unit w l nf s d g
        set edge [expr {$kind eq "n" ? 0.635 : 0.69}]
        set hw [expr {($nf * $l + ($nf + 1) * 0.29) / 2.0 + $edge}]
        set x [expr {$x + $hw}]
        if {$first} {
            set bar [expr {$x - $hw + ($kind eq "n" ? 0.21 : 0.265)}]
            rect mcon [expr {$bar - 0.085}] [expr {$yc - 0.5}] [expr {$bar + 0.085}] [expr {$yc + 0.5}]
            rect metal1 [expr {$bar - 0.115}] [expr {$yc - 0.53}] [expr {$bar + 0.115}] [expr {$yc + 0.53}]
            stub $bar [expr {$yc + 0.4}] $chdown [expr {$kind eq "n" ? "vss" : "vdd"}]
            set first 0
        }
        mos $kind $x $yc $w $l $nf $s $d $g $chdown $chup
        set x [expr {$x + $hw - $overlap}]
    }
    return $x
}
proc rowwidth {kind units} {
    set width 0
    foreach unit $units {
        lassign $unit w l nf
        set edge [expr {$kind eq "n" ? 0.635 : 0.69}]
        set width [expr {$width + $nf * $l + ($nf + 1) * 0.29 + 2 * $edge}]
    }
    set overlap [expr {$kind eq "n" ? 0.42 : 0.53}]
    return [expr {$width - ([llength $units] - 1) * $overlap}]
}

# Integrating capacitors, four 25 um units each, XCN mirrored about X0
set cy 27.6
place sky130_fd_pr__cap_mim_m3_1 [expr {$X0 - 30}] $cy "" w 25 l 25 nx 2 ny 2
place sky130_fd_pr__cap_mim_m3_1 [expr {$X0 + 30}] $cy h w 25 l 25 nx 2 ny 2
set ch0 [expr {$cy + 29.0}]
set y [channel ch0 $ch0]

# Join each array's top plates in a metal4 bar and take vcp and vcn up from it
foreach sign {1 -1} net {vcp vcn} {
    set xa [expr {$X0 + $sign * (-30 - 15.02)}]
    set xb [expr {$X0 + $sign * (-30 + 13.56)}]
    rect metal4 [expr {min($xa, $xb)}] [expr {$cy + 27.6}] [expr {max($xa, $xb)}] [expr {$cy + 28.4}]
    foreach dx {-15.02 13.04} {
        set x1 [expr {$X0 + $sign * (-30 + $dx)}]
        set x2 [expr {$X0 + $sign * (-30 + $dx + 0.52)}]
        rect metal4 [expr {min($x1, $x2)}] [expr {$cy + 26.4}] [expr {max($x1, $x2)}] [expr {$cy + 27.8}]
    }
    set xs [expr {$X0 - $sign * 17}]
    rect via3 [expr {$xs - 0.16}] [expr {$cy + 27.84}] [expr {$xs + 0.16}] [expr {$cy + 28.16}]
    set spine($net) [list $xs [expr {$cy + 28.0}]]
    foreach dx {-20 20} {
        set xt [expr {$X0 + $sign * (-30 + $dx)}]
        rect metal3 [expr {$xt - 0.2}] [expr {$cy + 25.0}] [expr {$xt + 0.2}] [expr {$ty(ch0,vss) + 0.3}]
        rect via2 [expr {$xt - 0.14}] [expr {$ty(ch0,vss) - 0.14}] [expr {$xt + 0.14}] [expr {$ty(ch0,vss) + 0.14}]
        lappend tx(ch0,vss) $xt
    }
}

# Unit lists: width, length, fingers, left, right and gate nets
# Common-centroid orders: XMP XMN XMN XMP, XC1 XC2 XC3 XC4 mirrored, XPL1 XPD XPL2 mirrored, dummies at both ends
set switchN {
    {0.42 0.15 1 vss sw en} {0.42 0.15 1 vss sw pd} {0.42 0.15 1 vss swb sw} {0.42 0.15 1 vss pdb pd}
    {0.42 0.15 1 vss nb pd} {2 0.15 1 ibias nb pdb}
    {2 0.15 1 vcm vcp enb} {2 0.15 1 vcp vcn enb} {2 0.15 1 vcn vcm enb} {0.42 0.15 1 vss enb en}
    {4 0.15 1 vss lower sw}
}
set sense {
    {4 0.5 2 vss vss tie} {4 0.5 2 dacp vcp s} {4 0.5 2 dacn vcn vcm}
    {4 0.5 2 dacn vcn vcm} {4 0.5 2 dacp vcp s} {4 0.5 2 vss vss tie}
}
set mirror {
    {8 2 1 vss vss tie} {8 2 1 vss ca nb} {8 2 1 vss cc nb} {8 2 1 vss dacp nb}
    {8 2 1 vss dacn nb} {8 2 1 vss nb nb} {8 2 1 vss dacn nb} {8 2 1 vss dacp nb}
    {8 2 1 vss cd nb} {8 2 1 vss cb nb} {8 2 1 vss vss tie}
}
set common {
    {1 0.5 1 vss vss tie} {1 0.5 1 ca vdd vcpg} {1 0.5 1 cb pb vcm} {1 0.5 1 cc vdd vcng}
    {1 0.5 1 cd pb vcm} {1 0.5 1 cd pb vcm} {1 0.5 1 cc vdd vcng} {1 0.5 1 cb pb vcm}
    {1 0.5 1 ca vdd vcpg} {1 0.5 1 vss vss tie}
}
set load {
    {9 2 1 vdd vdd tie} {9 2 1 vdd vcp pb} {8 2 1 vdd pb pb} {9 2 1 vdd vcn pb}
    {9 2 1 vdd vcn pb} {8 2 1 vdd pb pb} {9 2 1 vdd vcp pb} {9 2 1 vdd vdd tie}
}

# Wide switches are repeated single-finger units, because multi-finger units at L = 0.15 um
# put their stubs on the wrong diffusions. The power-down logic goes first and the PMOS inverter
# last, since a narrow unit between two wider ones leaves an nwell notch under 1.27 um.
set switchP {
    {0.84 0.15 1 vdd swp en} {0.84 0.15 1 swp sw pd} {0.84 0.15 1 vdd swb sw} {0.84 0.15 1 vdd pdb pd}
    {2 0.15 1 vcm vcp en} {2 0.15 1 vcp vcn en} {2 0.15 1 vcn vcm en}
    {4 0.15 1 vdd upper swb} {4 0.15 1 upper vdd swb} {4 0.15 1 vdd upper swb} {4 0.15 1 upper vdd swb}
    {4 0.15 1 vdd upper swb} {0.84 0.15 1 vdd enb en}
}

# Stack the rows and channels
set ySwitchN [expr {$y + 0.6 + 2.84}]
set y [channel ch1 [expr {$ySwitchN + 2.84 + 0.7}]]
set ySense [expr {$y + 0.6 + 2.84}]
set y [channel ch2 [expr {$ySense + 2.84 + 0.7}]]
set yMirror [expr {$y + 0.6 + 4.84}]
set y [channel ch3 [expr {$yMirror + 4.84 + 0.7}]]
set yCommon [expr {$y + 0.6 + 1.34}]
set y [channel ch4 [expr {$yCommon + 1.34 + 0.7}]]
set yLoad [expr {$y + 0.6 + 5.42}]
set y [channel ch5 [expr {$yLoad + 5.42 + 0.7}]]
set ySwitchP [expr {$y + 0.6 + 2.92}]
channel ch6 [expr {$ySwitchP + 2.92 + 0.7}]

# Switches centred on the axis with the divider switches and the inverter at the right, and the
# power-down logic at the left; every unit of the switch rows is 1.58 um wide
row n $ySwitchN [expr {$X0 - 2.58 - 6 * 1.58}] $switchN ch0 ch1
row n $ySense [expr {$X0 - [rowwidth n $sense] / 2}] $sense ch1 ch2
row n $yMirror [expr {$X0 - [rowwidth n $mirror] / 2}] $mirror ch2 ch3
row n $yCommon [expr {$X0 - [rowwidth n $common] / 2}] $common ch3 ch4
row p $yLoad [expr {$X0 - [rowwidth p $load] / 2}] $load ch4 ch5
row p $ySwitchP [expr {$X0 - 2.635 - 4 * 1.58}] $switchP ch5 ch6

# Resistors as series pairs of equal bars with the ends at the bottom
set yR [expr {$ty(ch0,cd) + 1.0}]
proc respair {type x l a b} {
    set yc [expr {$::yR + $l / 2.0 + 2.3}]
    set x2 [expr {$x + 2.5}]
    place sky130_fd_pr__res_high_po_$type $x $yc "" l $l guard 0
    place sky130_fd_pr__res_high_po_$type $x2 $yc "" l $l guard 0
    rect metal1 [expr {$x - 0.125}] [expr {$yc + $l / 2.0 + 0.5}] [expr {$x2 + 0.125}] [expr {$yc + $l / 2.0 + 1.5}]
    set pad [expr {$yc - $l / 2.0 - 1.0}]
    if {$a ne "out"} { stub $x $pad ch0 $a }
    stub $x2 $pad ch0 $b
    return $pad
}
set outpad [respair 0p35 4.0 20 out s]
respair 0p69 9.5 45 vdd vcm
respair 0p69 14.5 45 vcm vss
respair 0p69 20.0 18 dacp dacn
respair 0p69 25.5 26 ca cb
respair 0p69 30.5 26 cc cd

# Place the switched divider right of the sense-filter capacitor
respair 0p69 121.0 1.5 upper vcm
respair 0p69 126.0 1.5 vcm lower

# Reference and sense-filter capacitors above the right end of ch0
foreach {w net x} {10 vcm 99.0 7 s 114.0} {
    set h [expr {$w / 2.0 + 0.2}]
    set yc [expr {$ty(ch0,cd) + 2.5 + $h}]
    place sky130_fd_pr__cap_mim_m3_1 $x $yc "" w $w l $w
    set yb [expr {$yc - $h}]
    rect metal4 [expr {$x - 1.0}] [expr {$yb - 2.1}] [expr {$x + 1.0}] [expr {$yb + 0.6}]
    rect via3 [expr {$x - 0.16}] [expr {$yb - 1.96}] [expr {$x + 0.16}] [expr {$yb - 1.64}]
    rect metal3 [expr {$x - 0.2}] [expr {$ty(ch0,$net) - 0.3}] [expr {$x + 0.2}] [expr {$yb - 1.6}]
    rect via2 [expr {$x - 0.14}] [expr {$ty(ch0,$net) - 0.14}] [expr {$x + 0.14}] [expr {$ty(ch0,$net) + 0.14}]
    lappend tx(ch0,$net) $x
    set xt [expr {$x + $w / 2.0 + 0.4}]
    rect metal3 [expr {$xt - 0.2}] [expr {$ty(ch0,vss) - 0.3}] [expr {$xt + 0.2}] [expr {$yb + 1.0}]
    rect via2 [expr {$xt - 0.14}] [expr {$ty(ch0,vss) - 0.14}] [expr {$xt + 0.14}] [expr {$ty(ch0,vss) + 0.14}]
    lappend tx(ch0,vss) $xt
}

# Spines in metal3 beside the rows
# vss and vdd get a spine on each side, so that vcp and vcn see mirrored neighbours.
set left {vcp vss vdd vcm s dacp ca cb pd pdb}
set right {vcn vss vdd enb en pb nb dacn cc cd upper sw swb ibias}
foreach side {-1 1} names [list $left $right] {
    set k 0
    foreach net $names {
        set xs [expr {$X0 + $side * (17 + $k)}]
        incr k
        set ys {}
        if {[info exists spine($net)]} { lappend ys [lindex $spine($net) 1] }
        foreach key [array names ty] {
            lassign [split $key ,] ch tnet
            if {$tnet eq $net || ($tnet eq "${net}g")} {
                lappend ys $ty($key)
                lappend tx($key) $xs
                rect via2 [expr {$xs - 0.14}] [expr {$ty($key) - 0.14}] [expr {$xs + 0.14}] [expr {$ty($key) + 0.14}]
            }
        }
        set ys [lsort -real $ys]
        rect metal3 [expr {$xs - 0.2}] [expr {[lindex $ys 0] - 0.3}] [expr {$xs + 0.2}] [expr {[lindex $ys end] + 0.3}]
        set spinex($net) $xs
        set spiney($net) [lindex $ys end]
    }
}

# Tracks, with vcp and vcn given mirror-equal spans
foreach {a b} {vcp vcn vcpg vcng} {
    foreach ch {ch0 ch1 ch4 ch5} {
        if {![info exists tx($ch,$a)]} continue
        set xs {}
        foreach x $tx($ch,$a) { lappend xs $x }
        foreach x $tx($ch,$b) { lappend xs [expr {2 * $X0 - $x}] }
        set tx($ch,$a) $xs
        set tx($ch,$b) {}
        foreach x $xs { lappend tx($ch,$b) [expr {2 * $X0 - $x}] }
    }
}
foreach key [array names tx] {
    set xs [lsort -real $tx($key)]
    set y $ty($key)
    rect metal2 [expr {[lindex $xs 0] - 0.3}] [expr {$y - 0.16}] [expr {[lindex $xs end] + 0.3}] [expr {$y + 0.16}]
}

# Ports on metal
proc pin {name layer x1 y1 x2 y2} {
    box [u $x1] [u $y1] [u $x2] [u $y2]
    label $name c $layer
    port make
}
pin out metal1 3.87 $outpad 4.13 [expr {$outpad + 0.8}]
foreach net {dacp dacn en pd ibias vcp vcn vdd vss} {
    set xs $spinex($net)
    set ys $spiney($net)
    pin $net metal3 [expr {$xs - 0.2}] [expr {$ys - 0.2}] [expr {$xs + 0.2}] [expr {$ys + 0.2}]
}

gds write build/gds/dcc_pump.gds
quit -noprompt
