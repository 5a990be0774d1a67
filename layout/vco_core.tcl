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

# Stage devices of one slice: kind, width, length, fingers, left, right and gate nets
# Nets in lower case are roles that each slice maps to its own nets; "tie" makes a device that is held off.
set slice_n {
    {n 3.36 0.15 1 vss m3 s3}
    {n 3.5 0.5 4 vss sn nb}
    {n 1.68 0.15 1 vss m2 s2}
    {n 2.5 0.3 2 sn out in}
    {n 0.84 0.15 1 vss out zn}
    {n 0.84 0.15 1 vss m1 s1}
    {n 0.84 0.15 1 vss t out}
    {n 2 0.15 1 vss o t}
    {n 0.42 0.15 1 vss m0 s0}
}
set slice_p {
    {p 0.42 0.15 1 out m3 s3}
    {p 7 0.2 1 vdd sp pb}
    {p 7 0.2 1 vdd sp pb}
    {p 0.42 0.15 1 out m2 s2}
    {p 7 0.2 1 vdd sp pb}
    {p 7 0.2 1 vdd sp pb}
    {p 0.42 0.15 1 out m1 s1}
    {p 4 0.15 1 sp out in}
    {p 4 0.15 1 sp out in}
    {p 4 0.15 1 sp out in}
    {p 4 0.15 1 sp out in}
    {p 0.84 0.15 1 vdd out zp}
    {p 1.68 0.15 1 vdd t out}
    {p 4 0.15 1 vdd o t}
    {p 0.42 0.15 1 out m0 s0}
}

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

# Roles of each slice in ring order; slice 2 holds its stop device on the PMOS side
set slices {
    {in n3 out n1 o tap1 zn enb zp tie}
    {in n1 out n2 o tap2 zn tie zp en}
    {in n2 out n3 o out zn enb zp tie}
}
set roles {in out o sn sp t m0 m1 m2 m3}
set globals {vss vdd nb pb en enb band0 band1 band2 band3 s0 s1 s2 s3}

# Bank: MIM unit side, bit columns left to right, and the column centres in a slice
set unit 2.2
set bits {3 2 1 0}
set pitch [expr {$unit + 3.0}]
proc rowwidth {kind units} {
    set width 0
    foreach unit $units {
        lassign $unit k w l nf
        set edge [expr {$kind eq "n" ? 0.635 : 0.69}]
        set width [expr {$width + $nf * $l + ($nf + 1) * 0.29 + 2 * $edge + 0.3}]
    }
    return $width
}
set slice_width [expr {max(4 * $pitch, [rowwidth n $slice_n], [rowwidth p $slice_p]) + 1.4}]
foreach bit $bits k {0 1 2 3} {
    set cx($bit) [expr {2.4 + $k * $pitch}]
}

# Riser of each role in a slice, metal3; a plate's riser sits under its column's bottom-plate strip
set rx(in) 0.8
set rx(out) [expr {$cx(3) + $pitch / 2.0 + 0.8}]
set rx(t) [expr {$cx(2) + $pitch / 2.0 + 0.8}]
set rx(o) [expr {$cx(1) + $pitch / 2.0 + 0.8}]
foreach bit $bits { set rx(m$bit) [expr {$cx($bit) + $unit / 2.0 + 0.67}] }

# Track slots of each channel, bottom to top; a slot may hold a role and a control-only net
set channels {
    ch0 {vss sn/enb out/s0 m0/s1 m1/s2 m2/s3 m3 t o}
    ch1 {nb s0 s1 s2 s3 enb in/en out/band0 t/band1 band2 band3}
    ch2 {vdd sp/enb out/s0 m0/s1 m1/s2 m2/s3 m3 t o}
    ch3 {pb s0 s1 s2 s3 en in/band0 out/band1 t/band2 band3}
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

# Place one device with its guard ring tied to its rail and its stubs
# Each terminal is a pair of role and net.
proc mos {kind x yc w l nf s d g chdown chup} {
    if {$kind eq "n"} {
        set type sky130_fd_pr__nfet_01v8_lvt
        set off 0.155
        set gap 0.16
        set edge 0.635
        set rail vss
    } else {
        set type sky130_fd_pr__pfet_01v8
        set off 0.18
        set gap 0.205
        set edge 0.69
        set rail vdd
    }
    place $type $x $yc w $w l $l nf $nf guard 1 topc 1 botc 0
    set hw [expr {($nf * $l + ($nf + 1) * 0.29) / 2.0 + $edge}]
    set bar [expr {$x - $hw + ($kind eq "n" ? 0.21 : 0.265)}]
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
    return [expr {2 * $hw}]
}

# Place a row of devices from x0 with a gap between guard rings; roles map to nets through map
proc row {kind yc x0 units chdown chup map} {
    set x $x0
    foreach unit $units {
        lassign $unit k w l nf s d g
        foreach name {s d g} {
            set role [set $name]
            set net $role
            if {[dict exists $map $role]} { set net [dict get $map $role] }
            set $name [list $role $net]
        }
        set edge [expr {$kind eq "n" ? 0.635 : 0.69}]
        set hw [expr {($nf * $l + ($nf + 1) * 0.29) / 2.0 + $edge}]
        set x [expr {$x + $hw}]
        mos $kind $x $yc $w $l $nf $s $d $g $chdown $chup
        set x [expr {$x + $hw + 0.3}]
    }
    return $x
}
proc rowheight {kind units} {
    set w 0
    foreach unit $units { set w [expr {max($w, [lindex $unit 1])}] }
    return [expr {$w / 2.0 + ($kind eq "n" ? 0.84 : 0.92)}]
}

# Stack the channels and rows
set hn [rowheight n [concat $slice_n $control_n]]
set hp [rowheight p [concat $slice_p $control_p]]
set y [channel ch0 0.0]
set yN [expr {$y + 0.6 + $hn}]
set y [channel ch1 [expr {$yN + $hn + 0.7}]]
set y [channel ch2 [expr {$y + 0.3}]]
set yP [expr {$y + 0.6 + $hp}]
set y [channel ch3 [expr {$yP + $hp + 0.7}]]

# Node bus: metal4 tracks the whole width of the slices, so every node carries the same wire
set ybus [expr {$y + 0.8}]
foreach net {n1 n2 n3} k {0 1 2} { set yb($net) [expr {$ybus + $k * 1.2}] }
set ytop [expr {$yb(n3) + 1.4}]
set ybank [expr {$ytop + 1.4}]

# Control devices left of the slices
set xc0 -13.0
row n $yN $xc0 $control_n ch0 ch1 {}
row p $yP $xc0 $control_p ch2 ch3 {}

# Slices in ring order
set nslice [llength $slices]
for {set k 0} {$k < $nslice} {incr k} {
    set x0 [expr {$k * $slice_width}]
    set map [lindex $slices $k]
    foreach role $roles {
        if {![dict exists $map $role]} { dict set map $role $role$k }
    }
    set slicemap($k) $map
    row n $yN [expr {$x0 + 0.2}] $slice_n ch0 ch1 $map
    row p $yP [expr {$x0 + 0.2}] $slice_p ch2 ch3 $map
}
set xend [expr {$nslice * $slice_width}]

# Bank columns: top plates up to a metal4 bar under the bank, bottom plates straight down a riser
set l $unit
set upitch [expr {$l + 1.6}]
for {set k 0} {$k < $nslice} {incr k} {
    set x0 [expr {$k * $slice_width}]
    set map $slicemap($k)
    foreach bit $bits {
        set n [expr {1 << $bit}]
        set xc [expr {$x0 + $cx($bit)}]
        set yc [expr {$ybank + $n * $upitch / 2.0}]
        place sky130_fd_pr__cap_mim_m3_1 $xc $yc w $unit l $unit nx 1 ny $n
        rect metal4 [expr {$xc - 0.99}] $ytop [expr {$xc - 0.47}] [expr {$ybank + $upitch / 2.0}]
        set xr [expr {$x0 + $rx(m$bit)}]
        set key [dict get $map m$bit],m$bit
        rect metal3 [expr {$xr - 0.2}] [expr {$trk(ch0,$key) - 0.3}] [expr {$xr + 0.2}] [expr {$ybank + 1.0}]
        foreach ch {ch0 ch2} {
            via2 $xr $trk($ch,$key)
            lappend tx($ch,$key) $xr
        }
    }
    set xo [expr {$x0 + $rx(out)}]
    rect metal4 [expr {$x0 + $cx(3) - 0.99}] [expr {$ytop - 0.4}] [expr {$x0 + $cx(0) - 0.47}] [expr {$ytop + 0.4}]
    rect metal4 [expr {$xo - 0.3}] [expr {$ytop - 0.4}] [expr {$xo + 0.3}] [expr {$ytop + 0.4}]
    via3 $xo $ytop
}

# Risers of the roles in each slice, through the tracks of their own net
for {set k 0} {$k < $nslice} {incr k} {
    set x0 [expr {$k * $slice_width}]
    set map $slicemap($k)
    foreach role {in out t o} {
        set net [dict get $map $role]
        set xr [expr {$x0 + $rx($role)}]
        set ys {}
        foreach ch {ch0 ch1 ch2 ch3} {
            set key $ch,$net,$role
            if {![info exists trk($key)]} continue
            via2 $xr $trk($key)
            lappend tx($key) $xr
            lappend ys $trk($key)
        }
        if {$role eq "in" || $role eq "out"} {
            lappend ys $yb($net)
            via3 $xr $yb($net)
            rect metal2 [expr {$xr - 0.3}] [expr {$yb($net) - 0.2}] [expr {$xr + 0.3}] [expr {$yb($net) + 0.2}]
        }
        if {$role eq "out"} { lappend ys $ytop }
        set ys [lsort -real $ys]
        rect metal3 [expr {$xr - 0.2}] [expr {[lindex $ys 0] - 0.3}] [expr {$xr + 0.2}] [expr {[lindex $ys end] + 0.3}]
        set riser($k,$role) [list $xr [lindex $ys 0]]
    }
}
foreach net {n1 n2 n3} {
    rect metal4 -0.3 [expr {$yb($net) - 0.3}] [expr {$xend - 0.3}] [expr {$yb($net) + 0.3}]
}

# Spines of the shared nets, metal3 left of the control devices
set k 0
foreach net $globals {
    set xs [expr {$xc0 - 1.0 - $k * 0.8}]
    incr k
    set ys {}
    foreach key [array names trk] {
        lassign [split $key ,] ch tnet
        if {$tnet ne $net} continue
        if {[lsearch $ys $trk($key)] >= 0} continue
        via2 $xs $trk($key)
        lappend tx($key) $xs
        lappend ys $trk($key)
    }
    if {$ys eq {}} { set ys [list $yb(n1)] }
    set ys [lsort -real $ys]
    rect metal3 [expr {$xs - 0.2}] [expr {[lindex $ys 0] - 0.3}] [expr {$xs + 0.2}] [expr {$ybus + 0.3}]
    set spine($net) $xs
}

# Tracks, each over the span of its stubs, risers and spine
foreach key [array names tx] {
    set xs [lsort -real $tx($key)]
    set y $trk($key)
    rect metal2 [expr {[lindex $xs 0] - 0.3}] [expr {$y - 0.16}] [expr {[lindex $xs end] + 0.3}] [expr {$y + 0.16}]
}

# One well over each PMOS row
rect nwell [expr {$xc0 - 0.3}] [expr {$yP - $hp}] [expr {$xend + 0.3}] [expr {$yP + $hp}]

# Ports on metal, and the ring nodes labelled for probes
proc pin {name layer x y} {
    box [u [expr {$x - 0.1}]] [u [expr {$y - 0.1}]] [u [expr {$x + 0.1}]] [u [expr {$y + 0.1}]]
    label $name c $layer
    port make
}
foreach net {pb nb band3 band2 band1 band0 en vdd vss} {
    pin $net metal3 $spine($net) $ybus
}
foreach k {0 1 2} {
    set net [dict get $slicemap($k) o]
    lassign $riser($k,o) xr yr
    pin $net metal3 $xr $yr
}
foreach net {n1 n2 n3} {
    box [u 0.0] [u [expr {$yb($net) - 0.1}]] [u 0.2] [u [expr {$yb($net) + 0.1}]]
    label $net c metal4
}

gds write build/gds/vco_core.gds
quit -noprompt
