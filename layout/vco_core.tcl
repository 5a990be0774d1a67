# vco_core layout
drc off
cellname rename (UNNAMED) vco_core
load vco_core

# Grid and paint helpers
proc u {v} { return [format %.3fum [expr {round($v * 200) / 200.0}]] }
proc rect {layer x1 y1 x2 y2} {
    box [u [expr {min($x1, $x2)}]] [u [expr {min($y1, $y2)}]] \
        [u [expr {max($x1, $x2)}]] [u [expr {max($y1, $y2)}]]
    paint $layer
}
proc place {type x y args} {
    set key "$type $args"
    if {![info exists ::made($key)]} {
        set ::made($key) [magic::gencell_makecell sky130::$type {*}$args]
    }
    box 0 0 0 0
    getcell $::made($key) child 0 0 parent [u $x] [u $y]
}
proc via1 {x y} { rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}] }
proc via2 {x y} { rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}] }
proc via3 {x y} { rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}] }

# Stage devices of a slice, left to right: kind, width, length, fingers, left, right and gate nets
# Lower-case names are roles, which each slice maps to its own nets; a "tie" gate holds the device off.
set pmos_units 6
set nmos_units 4
set sink_fingers 12
set slice_n [concat [list [list n 3.5 0.5 $sink_fingers vss sn nb]] \
    [lrepeat $nmos_units {n 2 0.15 1 sn out in}] {
    {n 0.84 0.15 1 vss out zn}
    {n 0.84 0.15 1 vss t out}
    {n 2 0.15 1 vss o t}
}]
set slice_p [concat [lrepeat $pmos_units {p 4 0.15 1 vdd out in}] {
    {p 0.84 0.15 1 vdd out zp}
    {p 1.68 0.15 1 vdd t out}
    {p 4 0.15 1 vdd o t}
}]

# MIM units of each bit; bit 3 carries ten, because its switch is too slow to ground a full eight at ss_hot_low
set units {0 1 1 2 2 4 3 10}

# Band switch and plate keeper of each bit, under its capacitor column
set switch {0 1.3 1 2.6 2 5.2 3 5.2}

# Enable inverter and band switch drivers, left of the slices
set control_n {
    {n 0.42 0.15 1 vss enb en}
    {n 0.42 0.15 1 vss s0 band0}
    {n 0.42 0.15 1 vss s1 band1}
    {n 0.42 0.15 1 vss s2 band2}
    {n 0.42 0.15 1 vss s3 band3}
}
set control_p {
    {p 0.84 0.15 1 vdd enb en}
    {p 0.84 0.15 1 vdd s0 band0}
    {p 0.84 0.15 1 vdd s1 band1}
    {p 0.84 0.15 1 vdd s2 band2}
    {p 0.84 0.15 1 vdd s3 band3}
}

# Slices in ring order; each node has both stop devices, the unused one held off
set slices {
    {in n3 out n1 k n1 o tap1 zn enb zp tie}
    {in n1 out n2 k n2 o tap2 zn tie zp en}
    {in n2 out n3 k n3 o out zn tie zp en}
}
set roles {sn t m0 m1 m2 m3}
set globals {vss vdd nb pb en enb band0 band1 band2 band3 s0 s1 s2 s3}

# Track slots of each channel, bottom to top; a slot may hold a role and a control net
# ch0 to ch3 serve the stage rows, chb and chg the bank row.
set channels {
    ch0 {vss sn out t o}
    ch1 {nb enb in out t}
    ch2 {vdd out t o}
    ch3 {en in out t}
    chb {vss vdd k/enb m0/m1/m2/m3/s0 s1 s2 s3}
    chg {s0 s1 s2 s3 en band0 band1 band2 band3}
}
proc channel {name y} {
    foreach slot [dict get $::channels $name] {
        foreach net [split $slot /] { set ::ty($name,$net) $y }
        set y [expr {$y + 0.6}]
    }
    return [expr {$y + 0.1}]
}

# Drop a metal1 stub onto a channel track through via1; a role's track lies on its own slot
proc stub {x y0 ch role net} {
    if {[info exists ::ty($ch,$role)]} { set y $::ty($ch,$role) } else { set y $::ty($ch,$net) }
    if {$y < $y0} {
        rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] $y0
    } else {
        rect metal1 [expr {$x - 0.13}] $y0 [expr {$x + 0.13}] [expr {$y + 0.16}]
    }
    via1 $x $y
    set ::trk($ch,$net,$role) $y
    lappend ::tx($ch,$net,$role) $x
}

# Place one device with its guard ring tied to its rail, and its stubs
# Each terminal is a pair of role and net.
proc halfwidth {kind l nf} {
    return [expr {($nf * $l + ($nf + 1) * 0.29) / 2.0 + ($kind eq "n" ? 0.635 : 0.69)}]
}
proc mos {kind x yc w l nf s d g chdown chup} {
    if {$kind eq "n"} {
        set type sky130_fd_pr__nfet_01v8_lvt
        set off 0.155
        set gap 0.16
        set rail vss
    } else {
        set type sky130_fd_pr__pfet_01v8
        set off 0.18
        set gap 0.205
        set rail vdd
    }
    place $type $x $yc w $w l $l nf $nf guard 1 topc 1 botc 0
    set bar [expr {$x - [halfwidth $kind $l $nf] + ($kind eq "n" ? 0.21 : 0.265)}]
    rect mcon [expr {$bar - 0.085}] [expr {$yc - 0.5}] [expr {$bar + 0.085}] [expr {$yc + 0.5}]
    rect metal1 [expr {$bar - 0.115}] [expr {$yc - 0.53}] [expr {$bar + 0.115}] [expr {$yc + 0.53}]
    stub $bar [expr {$yc + 0.4}] $chdown $rail $rail
    set dbot [expr {$yc - $w / 2.0 - $off}]
    set dtop [expr {$yc + $w / 2.0 - $off}]
    set py1 [expr {$dtop + $gap}]
    set py2 [expr {$py1 + 0.23}]
    set pitch [expr {$l + 0.29}]
    set half [expr {max($l / 2.0 - 0.02, 0.145)}]
    set xs0 [expr {$x - $nf * $pitch / 2.0}]
    set xg0 [expr {$xs0 + $pitch / 2.0}]
    set xg1 [expr {$xs0 + ($nf - 0.5) * $pitch}]
    if {[lindex $g 1] eq "tie"} {
        rect metal1 [expr {$xs0 - 0.115}] $dtop [expr {$xs0 + 0.115}] $py2
        rect metal1 [expr {$xs0 - 0.115}] $py1 [expr {$xg1 + $half}] $py2
    } else {
        rect metal1 [expr {$xg0 - $half}] $py1 [expr {$xg1 + $half}] $py2
        stub $x [expr {$py1 + 0.05}] $chup {*}$g
    }
    for {set i 0} {$i <= $nf} {incr i} {
        set term [expr {$i % 2 == 0 ? $s : $d}]
        stub [expr {$xs0 + $i * $pitch}] [expr {$dbot + 0.3}] $chdown {*}$term
    }
}

# Resolve a device's roles through a slice's map
proc terms {unit map} {
    lassign $unit kind w l nf s d g
    set out {}
    foreach role [list $s $d $g] {
        set net $role
        if {[dict exists $map $role]} { set net [dict get $map $role] }
        lappend out [list $role $net]
    }
    return $out
}

# Place a row of devices from x0 with a gap between guard rings
proc row {yc x0 units chdown chup map} {
    set x $x0
    foreach unit $units {
        lassign $unit kind w l nf
        set hw [halfwidth $kind $l $nf]
        set x [expr {$x + $hw}]
        mos $kind $x $yc $w $l $nf {*}[terms $unit $map] $chdown $chup
        set x [expr {$x + $hw + 0.3}]
    }
    return $x
}
proc rowwidth {units} {
    set width 0
    foreach unit $units {
        lassign $unit kind w l nf
        set width [expr {$width + 2 * [halfwidth $kind $l $nf] + 0.3}]
    }
    return $width
}
proc rowheight {kind units} {
    set w 0
    foreach unit $units { set w [expr {max($w, [lindex $unit 1])}] }
    return [expr {$w / 2.0 + ($kind eq "n" ? 0.84 : 0.92)}]
}

# Bank geometry: MIM unit side, bit columns left to right and their centres in a slice
set unit 4.0
set bits {3 2 1 0}
set cpitch [expr {$unit + 3.0}]
set upitch [expr {$unit + 1.6}]
foreach bit $bits k {0 1 2 3} { set cx($bit) [expr {2.5 + $k * $cpitch}] }
set slice_width [expr {max(4 * $cpitch, [rowwidth $slice_n], [rowwidth $slice_p]) + 1.4}]

# Plate risers under each column's bottom-plate strip
foreach bit $bits { set rx(m$bit) [expr {$cx($bit) + $unit / 2.0 + 0.67}] }

# Stack the channels and rows, bottom to top
set hn [rowheight n $slice_n]
set hp [rowheight p $slice_p]
set hb [expr {[lindex [lsort -real [dict values $switch]] end] / 2.0 + 0.92}]
set y [channel ch0 0.0]
set yN [expr {$y + 0.6 + $hn}]
set y [channel ch1 [expr {$yN + $hn + 0.7}]]
set y [channel ch2 [expr {$y + 0.3}]]
set yP [expr {$y + 0.6 + $hp}]
set y [channel ch3 [expr {$yP + $hp + 0.7}]]

# Node bus: metal4 tracks of equal span, so every node carries the same wire
set ybus [expr {$y + 0.8}]
foreach net {n1 n2 n3} k {0 1 2} { set yb($net) [expr {$ybus + $k * 1.6}] }
set y [channel chb [expr {$yb(n3) + 1.0}]]
set yB [expr {$y + 0.6 + $hb}]
set y [channel chg [expr {$yB + $hb + 0.7}]]
set ytop [expr {$y + 0.8}]
set ybank [expr {$ytop + 1.2}]

# Control devices in the bank row, left of the slices, the PMOS group under one well
set xc0 [expr {-[rowwidth $control_n] - [rowwidth $control_p] - 1.0}]
set xcp [expr {[row $yB $xc0 $control_n chb chg {}] + 0.7}]
row $yB $xcp $control_p chb chg {}
set hc [rowheight p $control_p]
rect nwell [expr {$xcp - 0.1}] [expr {$yB - $hc}] [expr {$xcp + [rowwidth $control_p]}] [expr {$yB + $hc}]

# Stage rows of each slice
set nslice [llength $slices]
for {set k 0} {$k < $nslice} {incr k} {
    set x0 [expr {$k * $slice_width}]
    set map [lindex $slices $k]
    foreach role $roles { dict set map $role $role$k }
    set slicemap($k) $map
    row $yN [expr {$x0 + 0.2}] $slice_n ch0 ch1 $map
    row $yP [expr {$x0 + 0.2}] $slice_p ch2 ch3 $map
}
set xend [expr {$nslice * $slice_width}]

# Each role's riser at the mean of its stubs in the first slice, kept 0.8 um from the others
set taken {}
foreach bit $bits { lappend taken $rx(m$bit) }
foreach role {out in t o} {
    set net [dict get $slicemap(0) $role]
    set xs {}
    foreach key [array names tx *,$net,$role] {
        foreach x $tx($key) { lappend xs $x }
    }
    set x [expr {[tcl::mathop::+ {*}$xs] / [llength $xs]}]
    set step 0.1
    while 1 {
        set clear 1
        foreach other $taken {
            if {abs($x - $other) < 0.8} { set clear 0 }
        }
        if {$clear} break
        set x [expr {$x + $step}]
        set step [expr {-$step - ($step > 0 ? 0.1 : -0.1)}]
    }
    set rx($role) $x
    lappend taken $x
}

# Bank of each slice: switch and keeper under each column, the plate's riser straight up into it
for {set k 0} {$k < $nslice} {incr k} {
    set x0 [expr {$k * $slice_width}]
    set map $slicemap($k)
    foreach bit $bits {
        set xc [expr {$x0 + $cx($bit)}]
        set w [dict get $switch $bit]
        mos n [expr {$xc - 1.3}] $yB $w 0.15 1 {vss vss} [list m$bit m$bit$k] [list s$bit s$bit] chb chg
        mos p [expr {$xc + 1.3}] $yB 0.42 0.15 1 [list k [dict get $map k]] [list m$bit m$bit$k] [list s$bit s$bit] chb chg

        set n [dict get $units $bit]
        set yc [expr {$ybank + $n * $upitch / 2.0}]
        place sky130_fd_pr__cap_mim_m3_1 $xc $yc w $unit l $unit nx 1 ny $n
        rect metal4 [expr {$xc - 0.99}] [expr {$ytop - 0.25}] [expr {$xc - 0.47}] [expr {$ybank + $upitch / 2.0}]

        set xr [expr {$x0 + $rx(m$bit)}]
        set key chb,m$bit$k,m$bit
        via2 $xr $trk($key)
        lappend tx($key) $xr
        rect metal3 [expr {$xr - 0.2}] [expr {$trk($key) - 0.3}] [expr {$xr + 0.2}] [expr {$ybank + 1.0}]
    }
    set xo [expr {$x0 + $rx(out)}]
    rect metal4 [expr {$x0 + $cx(3) - 0.99}] [expr {$ytop - 0.25}] [expr {$x0 + $cx(0) - 0.47}] [expr {$ytop + 0.25}]
    via3 $xo $ytop
}

# Risers of each slice through the tracks of their own net
# The output node's riser also takes the keepers' track and the bank's top plates.
for {set k 0} {$k < $nslice} {incr k} {
    set x0 [expr {$k * $slice_width}]
    set map $slicemap($k)
    foreach role {in out t o} {
        set net [dict get $map $role]
        set xr [expr {$x0 + $rx($role)}]
        set ys {}
        foreach ch {ch0 ch1 ch2 ch3 chb} {
            foreach r [list $role k] {
                if {$r eq "k" && $role ne "out"} continue
                set key $ch,$net,$r
                if {![info exists trk($key)]} continue
                via2 $xr $trk($key)
                lappend tx($key) $xr
                lappend ys $trk($key)
            }
        }
        if {$role eq "in" || $role eq "out"} {
            lappend ys $yb($net)
            via3 $xr $yb($net)
        }
        if {$role eq "out"} { lappend ys $ytop }
        set ys [lsort -real $ys]
        rect metal3 [expr {$xr - 0.2}] [expr {[lindex $ys 0] - 0.3}] [expr {$xr + 0.2}] [expr {[lindex $ys end] + 0.3}]
        set riser($k,$role) [list $xr [lindex $ys 0]]
    }
}

# Bus tracks from the first slice's input riser to the last slice's output riser
set xb0 [expr {$rx(in) - 0.3}]
set xb1 [expr {($nslice - 1) * $slice_width + $rx(out) + 0.3}]
foreach net {n1 n2 n3} {
    rect metal4 $xb0 [expr {$yb($net) - 0.2}] $xb1 [expr {$yb($net) + 0.2}]
}

# Spines of the shared nets, metal3 left of the control devices
set k 0
foreach net $globals {
    set xs [expr {$xc0 - 1.0 - $k * 0.8}]
    incr k
    set ys {}
    foreach key [array names trk] {
        lassign [split $key ,] ch tnet
        if {$tnet ne $net || [lsearch $ys $trk($key)] >= 0} continue
        via2 $xs $trk($key)
        lappend tx($key) $xs
        lappend ys $trk($key)
    }
    if {$ys eq {}} { set ys [list $ybus] }
    set ys [lsort -real $ys]
    rect metal3 [expr {$xs - 0.2}] [expr {min([lindex $ys 0], $ybus) - 0.3}] [expr {$xs + 0.2}] [expr {max([lindex $ys end], $ybus) + 0.3}]
    set spine($net) $xs
}

# Tracks, each over the span of its stubs, risers and spine
foreach key [array names tx] {
    set xs [lsort -real $tx($key)]
    set y $trk($key)
    rect metal2 [expr {[lindex $xs 0] - 0.3}] [expr {$y - 0.16}] [expr {[lindex $xs end] + 0.3}] [expr {$y + 0.16}]
}

# One well over the PMOS stage row
rect nwell -0.1 [expr {$yP - $hp}] [expr {$xend + 0.1}] [expr {$yP + $hp}]

# Ports on metal, and the ring nodes labelled for probes
# No stage uses pb any more, so its port is a bare spine kept for the interface.
proc pin {name layer x y} {
    box [u [expr {$x - 0.1}]] [u [expr {$y - 0.1}]] [u [expr {$x + 0.1}]] [u [expr {$y + 0.1}]]
    label $name c $layer
    port make
}
foreach net {pb nb band3 band2 band1 band0 en vdd vss} {
    pin $net metal3 $spine($net) $ybus
}
for {set k 0} {$k < $nslice} {incr k} {
    lassign $riser($k,o) xr yr
    pin [dict get $slicemap($k) o] metal3 $xr $yr
}
foreach net {n1 n2 n3} {
    box [u [expr {$xb0 + 0.1}]] [u [expr {$yb($net) - 0.1}]] [u [expr {$xb0 + 0.3}]] [u [expr {$yb($net) + 0.1}]]
    label $net c metal4
}

gds write build/gds/vco_core.gds
quit -noprompt
