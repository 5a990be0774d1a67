# dcc_integrator layout
drc off
cellname rename (UNNAMED) dcc_integrator
load dcc_integrator

# Grid and paint helpers
proc u {v} { return [format %.3fum [expr {round($v * 200) / 200.0}]] }
proc rect {layer x1 y1 x2 y2} {
    box [u [expr {min($x1, $x2)}]] [u [expr {min($y1, $y2)}]] \
        [u [expr {max($x1, $x2)}]] [u [expr {max($y1, $y2)}]]
    paint $layer
}
proc hwire {layer x1 x2 y {h 0.38}} {
    rect $layer $x1 [expr {$y - $h / 2}] $x2 [expr {$y + $h / 2}]
}
proc vwire {layer x y1 y2 {w 0.4}} {
    rect $layer [expr {$x - $w / 2}] $y1 [expr {$x + $w / 2}] $y2
}

# Via1 on a source or drain stripe, on a gate pad, and via2
proc vs {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}
proc vp {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}
proc pad {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
}
proc v2 {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect metal2 [expr {$x - 0.185}] [expr {$y - 0.185}] [expr {$x + 0.185}] [expr {$y + 0.185}]
    rect metal3 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
}

# Tap strip with metal1 on top (kind p or n)
proc tap {kind x1 x2 y} {
    rect locali $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    rect ${kind}sc [expr {$x1 + 0.3}] [expr {$y - 0.085}] [expr {$x2 - 0.3}] [expr {$y + 0.085}]
    rect ${kind}sd $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    rect mcon [expr {$x1 + 0.3}] [expr {$y - 0.085}] [expr {$x2 - 0.3}] [expr {$y + 0.085}]
    rect metal1 $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
}

# Transistor centred on (x, y) with gate contacts on both ends
proc mos {model x y w l nf} {
    set key "$model $w $l $nf"
    if {![info exists ::made($key)]} {
        set ::made($key) [magic::gencell_makecell sky130::sky130_fd_pr__$model \
            w $w l $l nf $nf guard 0 topc 1 botc 1]
    }
    box 0 0 0 0
    getcell $::made($key) child 0 0 parent [u $x] [u $y]
}
proc pitch {l} { return [expr {$l + 0.29}] }
proc sx {x l nf k} { return [expr {$x + ($k - $nf / 2.0) * [pitch $l]}] }
proc gx {x l nf k} { return [expr {$x + ($k + 0.5 - $nf / 2.0) * [pitch $l]}] }
proc width {l nf} { return [expr {$nf * $l + ($nf + 1) * 0.29}] }

# Centres of a row of devices with 0.6 um between diffusions, centred on x0
proc row {x0 l nf count} {
    set step [expr {[width $l $nf] + 0.6}]
    set xs {}
    for {set i 0} {$i < $count} {incr i} {
        lappend xs [expr {$x0 + ($i - ($count - 1) / 2.0) * $step}]
    }
    return $xs
}

# Dummy: metal1 over the whole device ties gate, source and drain to a tap
proc dummy {model x y w l ytap} {
    mos $model $x $y $w $l 1
    set half [expr {[width $l 1] / 2}]
    set top [expr {$w / 2 + 0.45}]
    rect metal1 [expr {$x - $half}] [expr {$y - $top}] [expr {$x + $half}] [expr {$y + $top}]
    vwire metal1 $x $y $ytap 0.5
}

# Row of single-finger devices with a dummy at each end, each stripe on its net's track
proc fingers {model y w l count ytap nets} {
    set xs [row 0 $l 1 [expr {$count + 2}]]
    dummy $model [lindex $xs 0] $y $w $l $ytap
    dummy $model [lindex $xs end] $y $w $l $ytap
    for {set i 1} {$i <= $count} {incr i} {
        set x [lindex $xs $i]
        mos $model $x $y $w $l 1
        foreach k {0 1} net [lindex $nets [expr {$i - 1}]] { vs [sx $x $l 1 $k] $::ty($net) }
    }
    return $xs
}

# Rows, bottom to top, and the taps between them
set yT 0.0
set yI 5.7
set yC 10.9
set yR 15.4
set yS 19.9
set yO 26.1
set yP 32.4
set taps {-3.6 3.6 7.8 14.0 16.8 23.0 29.2}
set ntap 35.6

# Columns: left spines, output spines with vss shields on both sides
set xL -14.0
set xIb -12.8
set xPb -12.0
set xS0 10.4
set xN 11.2
set xP 12.0
set xS1 12.8
set xVdd 13.6
set xEnd [expr {$xP + 0.2}]

# Substrate and well taps
foreach y $taps { tap p -11.4 13.1 $y }
tap n -11.4 14.1 $ntap
rect nwell -11.6 [expr {$yP - 2.6}] 14.4 [expr {$ntap + 0.6}]

# Tail source XMT
set l 1.0
mos nfet_01v8_lvt 0 $yT 5 $l 6
for {set k 0} {$k <= 6} {incr k} {
    set x [sx 0 $l 6 $k]
    if {$k % 2} { vs $x [expr {$yT + 1.2}] } else { vs $x [expr {$yT - 1.2}] }
}
for {set k 0} {$k < 6} {incr k} {
    vp [gx 0 $l 6 $k] [expr {$yT + 2.775}]
    vp [gx 0 $l 6 $k] [expr {$yT - 2.775}]
}
hwire metal2 [sx 0 $l 6 1] [sx 0 $l 6 5] [expr {$yT + 1.2}]
hwire metal2 [sx 0 $l 6 0] [expr {$xS1 + 0.2}] [expr {$yT - 1.2}]
hwire metal2 $xIb [gx 0 $l 6 5] [expr {$yT + 2.775}]
hwire metal2 $xIb [gx 0 $l 6 5] [expr {$yT - 2.775}]

# Clocked pair XMI2 (A) and XMI1 (B) as ABBA, nets per stripe
set l 0.15
set ty(outn) [expr {$yI + 0.6}]
set ty(tail) $yI
set ty(outp) [expr {$yI - 0.6}]
set xs [fingers nfet_01v8_lvt $yI 2 $l 4 [lindex $taps 1] {{tail outp} {outn tail} {tail outn} {outp tail}}]
foreach x [lrange $xs 1 4] {
    pad $x [expr {$yI + 1.275}]
    pad $x [expr {$yI - 1.275}]
}
vp [lindex $xs 2] [expr {$yI + 1.275}]
vp [lindex $xs 3] [expr {$yI + 1.275}]
vp [lindex $xs 1] [expr {$yI - 1.275}]
vp [lindex $xs 4] [expr {$yI - 1.275}]
set xa [sx [lindex $xs 1] $l 1 0]
set xb [sx [lindex $xs 4] $l 1 1]
hwire metal2 $xa $xEnd $ty(outn)
hwire metal2 $xa $xEnd $ty(outp)
hwire metal2 $xa $xb $ty(tail)
hwire metal2 $xL [expr {[lindex $xs 4] + 0.16}] [expr {$yI + 1.275}]
hwire metal2 $xL [expr {[lindex $xs 4] + 0.16}] [expr {$yI - 1.275}]

# Tail straps down to XMT, run past both output tracks
foreach x {-1.55 1.55} {
    v2 $x $yI
    v2 $x [expr {$yT + 1.2}]
    vwire metal3 $x [expr {$yT + 1.2}] [expr {$yI + 1.0}]
}

# Clamps: H4 H4 H3 H3 C2 | C1 H1 H1 H2 H2, mirror images about x = 0
set ty(outn) [expr {$yC + 1.5}]
set ty(hn) [expr {$yC + 0.75}]
set ty(vss) $yC
set ty(hp) [expr {$yC - 0.75}]
set ty(outp) [expr {$yC - 1.5}]
set xs [fingers nfet_01v8_lvt $yC 4 $l 10 [lindex $taps 2] {{vss hn} {vss hn} {hn outn} {hn outn} {outp outn}
                                                           {outp outn} {outp hp} {outp hp} {hp vss} {hp vss}}]
for {set i 1} {$i <= 10} {incr i} {
    set x [lindex $xs $i]
    pad $x [expr {$yC + 2.275}]
    pad $x [expr {$yC - 2.275}]
    if {$i <= 5} { vp $x [expr {$yC + 2.275}] } else { vp $x [expr {$yC - 2.275}] }
}
set xa [sx [lindex $xs 1] $l 1 0]
hwire metal2 $xa $xEnd $ty(outn)
hwire metal2 $xa $xEnd $ty(outp)
hwire metal2 [sx [lindex $xs 1] $l 1 1] [sx [lindex $xs 4] $l 1 0] $ty(hn)
hwire metal2 [sx [lindex $xs 7] $l 1 1] [sx [lindex $xs 10] $l 1 0] $ty(hp)
hwire metal2 [sx [lindex $xs 1] $l 1 0] [expr {$xS1 + 0.2}] $ty(vss)

# Clamp gates: pad segments dropped to their tracks on metal3
proc drop {x y1 y2} {
    v2 $x $y1
    v2 $x $y2
    vwire metal3 $x $y1 $y2
}
set yt [expr {$yC + 2.275}]
set yb [expr {$yC - 2.275}]
hwire metal2 [expr {[lindex $xs 1] - 0.16}] [expr {[lindex $xs 2] + 0.16}] $yt
hwire metal2 [expr {[lindex $xs 3] - 0.16}] [expr {[lindex $xs 5] + 0.16}] $yt
hwire metal2 [expr {[lindex $xs 6] - 0.16}] [expr {[lindex $xs 8] + 0.16}] $yb
hwire metal2 [expr {[lindex $xs 9] - 0.16}] [expr {[lindex $xs 10] + 0.16}] $yb
set half [expr {[width $l 1] / 2 + 0.3}]
drop [expr {[lindex $xs 1] + $half}] $yt $ty(hn)
drop [expr {[lindex $xs 4] + $half}] $yt $ty(outn)
drop [expr {[lindex $xs 7] - $half}] $yb $ty(outp)
drop [expr {[lindex $xs 10] - $half}] $yb $ty(hp)

# Degeneration resistor XRD, sop on the left end and son on the right
box 0 0 0 0
getcell [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p69 l 12 guard 0] \
    90 child 0 0 parent [u 0] [u $yR]
foreach side {-1 1} {
    vp [expr {$side * 6.4}] $yR
    hwire metal2 [expr {$side * 6.4}] [expr {$side * 7.0}] $yR 0.32
    v2 [expr {$side * 7.0}] $yR
    vwire metal3 [expr {$side * 7.0}] $yR [expr {$yS - $side * 1.2}]
    v2 [expr {$side * 7.0}] [expr {$yS - $side * 1.2}]
}

# Split tails XMS1 (A) and XMS2 (B) as ABBA, bias mirrors XMB2 and XMB1 on the left
set l 1.0
set ty(sop) [expr {$yS + 1.2}]
set ty(vss) $yS
set ty(son) [expr {$yS - 1.2}]
set xs [fingers nfet_01v8_lvt $yS 4 $l 4 [lindex $taps 5] {{vss sop} {vss son} {son vss} {sop vss}}]
foreach x [lrange $xs 1 4] {
    vp $x [expr {$yS + 2.275}]
    vp $x [expr {$yS - 2.275}]
}
set xb2 [expr {[lindex $xs 0] - 2.18}]
set xb1 [expr {$xb2 - 2.18}]
mos nfet_01v8_lvt $xb2 $yS 4 $l 1
mos nfet_01v8_lvt $xb1 $yS 2 $l 1
vp $xb2 [expr {$yS + 2.275}]
vp $xb2 [expr {$yS - 2.275}]
vs [sx $xb2 $l 1 1] $yS
vs [sx $xb2 $l 1 0] [expr {$yS - 1.2}]
hwire metal2 $xPb [sx $xb2 $l 1 0] [expr {$yS - 1.2}]
vs [sx $xb1 $l 1 1] $yS
vs [sx $xb1 $l 1 0] [expr {$yS + 0.5}]
vp $xb1 [expr {$yS + 1.275}]
rect metal2 [expr {[sx $xb1 $l 1 0] - 0.16}] [expr {$yS + 0.34}] [expr {$xb1 + 0.16}] [expr {$yS + 2.4}]
hwire metal2 [sx $xb1 $l 1 1] [expr {$xS1 + 0.2}] $ty(vss)
hwire metal2 -7.0 [sx [lindex $xs 4] $l 1 0] $ty(sop)
hwire metal2 [sx [lindex $xs 1] $l 1 1] 7.0 $ty(son)
hwire metal2 $xIb [expr {[lindex $xs 4] + 0.16}] [expr {$yS + 2.275}]
hwire metal2 $xIb [expr {[lindex $xs 4] + 0.16}] [expr {$yS - 2.275}]

# Offset pair XMO2 (A) and XMO1 (B) as ABBA
set l 0.5
set ty(outn) [expr {$yO + 1.5}]
set ty(sop) [expr {$yO + 0.5}]
set ty(son) [expr {$yO - 0.5}]
set ty(outp) [expr {$yO - 1.5}]
set xs [fingers nfet_01v8_lvt $yO 4 $l 4 [lindex $taps 6] {{son outp} {outn sop} {sop outn} {outp son}}]
set xa [sx [lindex $xs 1] $l 1 0]
set xb [sx [lindex $xs 4] $l 1 1]
hwire metal2 $xa $xEnd $ty(outn)
hwire metal2 $xa $xEnd $ty(outp)
hwire metal2 $xa $xb $ty(sop)
hwire metal2 $xa $xb $ty(son)
hwire metal2 $xL [expr {[lindex $xs 4] + 0.16}] [expr {$yO + 2.275}]
hwire metal2 $xL [expr {[lindex $xs 4] + 0.16}] [expr {$yO - 2.275}]

# Offset pair gates: vcp on XMO1, vcn on XMO2
vp [lindex $xs 2] [expr {$yO + 2.275}]
vp [lindex $xs 3] [expr {$yO + 2.275}]
vp [lindex $xs 1] [expr {$yO - 2.275}]
vp [lindex $xs 4] [expr {$yO - 2.275}]

# Sources of the offset pair down to the split tails
drop -1.3 $ty(sop) [expr {$yS + 1.2}]
drop 1.3 $ty(son) [expr {$yS - 1.2}]

# Loads XML2 (A) and XML1 (B) as ABBA, reference XMB3 on the left
set l 0.5
set wl [expr {[width $l 4] + 0.6}]
set wd [expr {[width $l 1] + 0.6}]
set xd [expr {1.5 * $wl + ($wl + $wd) / 2}]
set xs [list -$xd [expr {-1.5 * $wl}] [expr {-0.5 * $wl}] \
            [expr {0.5 * $wl}] [expr {1.5 * $wl}] $xd]
dummy pfet_01v8 [lindex $xs 0] $yP 4 $l $ntap
dummy pfet_01v8 [lindex $xs 5] $yP 4 $l $ntap
set ty(outn) [expr {$yP + 1.2}]
set ty(vdd) $yP
set ty(outp) [expr {$yP - 1.2}]
foreach i {1 2 3 4} drain {outn outp outp outn} {
    set x [lindex $xs $i]
    mos pfet_01v8 $x $yP 4 $l 4
    for {set k 0} {$k <= 4} {incr k} {
        if {$k % 2} { vs [sx $x $l 4 $k] $ty($drain) } else { vs [sx $x $l 4 $k] $yP }
    }
    for {set k 0} {$k < 4} {incr k} {
        vp [gx $x $l 4 $k] [expr {$yP + 2.32}]
        vp [gx $x $l 4 $k] [expr {$yP - 2.32}]
    }
}
set xb3 [expr {[lindex $xs 0] - $wd}]
mos pfet_01v8 $xb3 $yP 4 $l 1
vp $xb3 [expr {$yP + 2.32}]
vp $xb3 [expr {$yP - 2.32}]
vs [sx $xb3 $l 1 1] $yP
vs [sx $xb3 $l 1 0] [expr {$yP + 0.6}]
vwire metal2 [sx $xb3 $l 1 0] [expr {$yP + 0.44}] [expr {$yP + 2.32}] 0.32
set xa [sx [lindex $xs 1] $l 4 1]
hwire metal2 $xa $xEnd $ty(outn)
hwire metal2 $xa $xEnd $ty(outp)
hwire metal2 [sx $xb3 $l 1 1] $xVdd $ty(vdd)
set xg [gx [lindex $xs 4] $l 4 3]
hwire metal2 $xPb [expr {$xg + 0.16}] [expr {$yP + 2.32}]
hwire metal2 $xPb [expr {$xg + 0.16}] [expr {$yP - 2.32}]

# Well tie for the load sources
vwire metal2 $xVdd [expr {$yP - 0.15}] $ntap 0.32
vs $xVdd $ntap

# Bias spines on the left
foreach y [list [expr {$yS - 1.2}] [expr {$yP + 2.32}] [expr {$yP - 2.32}]] { v2 $xPb $y }
vwire metal3 $xPb [expr {$yS - 1.2}] [expr {$yP + 2.32}]
foreach y [list [expr {$yT - 2.775}] [expr {$yT + 2.775}] [expr {$yS - 2.275}] [expr {$yS + 2.275}]] {
    v2 $xIb $y
}
vwire metal3 $xIb [expr {$yT - 2.775}] [expr {$yS + 2.275}]

# Output spines between vss shields
set yLow [expr {$yI - 0.6}]
set yHigh [expr {$yP + 1.2}]
vwire metal3 $xN $yLow $yHigh
vwire metal3 $xP $yLow $yHigh
foreach y [list [expr {$yI + 0.6}] [expr {$yC + 1.5}] [expr {$yO + 1.5}] [expr {$yP + 1.2}]] { v2 $xN $y }
foreach y [list [expr {$yI - 0.6}] [expr {$yC - 1.5}] [expr {$yO - 1.5}] [expr {$yP - 1.2}]] { v2 $xP $y }
set yS0 [lindex $taps 0]
set yS1 [lindex $taps end]
foreach x [list $xS0 $xS1] {
    vwire metal3 $x $yS0 [expr {$yS1 + 0.7}]
    foreach y [list [expr {$yT - 1.2}] $yC $yS] { v2 $x $y }
    foreach y $taps {
        vs $x $y
        rect metal2 [expr {$x - 0.16}] $y [expr {$x + 0.16}] [expr {$y + 0.6}]
        v2 $x [expr {$y + 0.5}]
    }
}

# Ports: inputs on the left, outputs on the right
proc pin {name layer x y} {
    box [u [expr {$x - 0.1}]] [u [expr {$y - 0.1}]] [u [expr {$x + 0.1}]] [u [expr {$y + 0.1}]]
    label $name c $layer
    port make
}
pin inp metal2 [expr {$xL + 0.2}] [expr {$yI + 1.275}]
pin inn metal2 [expr {$xL + 0.2}] [expr {$yI - 1.275}]
pin vcp metal2 [expr {$xL + 0.2}] [expr {$yO + 2.275}]
pin vcn metal2 [expr {$xL + 0.2}] [expr {$yO - 2.275}]
pin ibias metal3 $xIb $yT
pin outp metal3 $xP $yI
pin outn metal3 $xN $yI
pin vdd metal1 0 $ntap
pin vss metal1 0 [lindex $taps 0]

gds write build/gds/dcc_integrator.gds
quit -noprompt
