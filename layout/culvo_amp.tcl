# Culvo read amplifier, drawn: run by `make layout` in build/layout

# ---------------------------------------------------------------- helpers

proc q {v} { return [expr {round($v * 200.0) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    box [q $x1]um [q $y1]um [q $x2]um [q $y2]um
    paint $layer
}

# pins by net: {layer x1 y1 x2 y2}
set ::pins [dict create]
proc pin {net layer x1 y1 x2 y2} {
    dict lappend ::pins $net [list $layer $x1 $y1 $x2 $y2]
}

# via stacks centred on (x, y)
proc v12 {x y} {
    rect m1 [expr {$x-0.13}] [expr {$y-0.18}] [expr {$x+0.13}] [expr {$y+0.18}]
    rect m2 [expr {$x-0.18}] [expr {$y-0.13}] [expr {$x+0.18}] [expr {$y+0.13}]
    rect via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
}
proc v23 {x y} {
    rect m2 [expr {$x-0.14}] [expr {$y-0.19}] [expr {$x+0.14}] [expr {$y+0.19}]
    rect m3 [expr {$x-0.19}] [expr {$y-0.165}] [expr {$x+0.19}] [expr {$y+0.165}]
    rect via2 [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]
}
proc v34 {x y} {
    rect m3 [expr {$x-0.21}] [expr {$y-0.3}] [expr {$x+0.21}] [expr {$y+0.3}]
    rect m4 [expr {$x-0.165}] [expr {$y-0.165}] [expr {$x+0.165}] [expr {$y+0.165}]
    rect via3 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
}

# Finger row: one diffusion, gates and regions listed left to right. A gate is
# NET/t or NET/b (head above or below the diffusion), or - (-/t, -/b) for an end
# dummy whose gate is tied to its outer region. bars: {NET yoffset} second-metal
# straps across the regions of NET. rail: {NET b|t length} runs the first metal of
# NET's regions out to a strip beside the row. sd is the width of a region.
proc mos {type x y w l gates regions {bars {}} {rail {}} {sd 0.33}} {
    switch $type {
        n  { set diff ndiff; set cont ndiffc; set chan nmos }
        nl { set diff ndiff; set cont ndiffc; set chan nmoslvt }
        p  { set diff pdiff; set cont pdiffc; set chan pmos }
        pl { set diff pdiff; set cont pdiffc; set chan pmoslvt }
    }
    set p [expr {$l + $sd}]
    set nf [llength $gates]
    set yt [expr {$y + $w}]
    set xr [expr {$x + $nf * $p + $sd}]
    rect $diff $x $y $xr $yt

    # regions
    set j 0
    foreach net $regions {
        set xs [expr {$x + $j * $p}]
        set xc [expr {$xs + $sd / 2.0}]
        rect $cont [expr {$xc-0.085}] [expr {$y+0.06}] [expr {$xc+0.085}] [expr {$yt-0.06}]
        rect li [expr {$xc-0.085}] [expr {$y-0.02}] [expr {$xc+0.085}] [expr {$yt+0.02}]
        rect mcon [expr {$xc-0.085}] [expr {$y+0.06}] [expr {$xc+0.085}] [expr {$yt-0.06}]
        rect m1 [expr {$xc-0.13}] $y [expr {$xc+0.13}] $yt
        pin $net s1 [expr {$xc-0.13}] $y [expr {$xc+0.13}] $yt
        foreach {rnet rside rlen} $rail {
            if {$net ne $rnet} { continue }
            if {$rlen eq ""} { set rlen 0.6 }
            if {$rside eq "b"} {
                rect m1 [expr {$xc-0.13}] [expr {$y-$rlen}] [expr {$xc+0.13}] $y
            } else {
                rect m1 [expr {$xc-0.13}] $yt [expr {$xc+0.13}] [expr {$yt+$rlen}]
            }
        }
        foreach bar $bars {
            lassign $bar bnet off
            if {$bnet eq $net} { v12 $xc [expr {$y+$off}] }
        }
        incr j
    }
    foreach bar $bars {
        lassign $bar bnet off
        set yc [expr {$y + $off}]
        set first [lsearch -exact $regions $bnet]
        set last [lsearch -exact -all $regions $bnet]
        set last [lindex $last end]
        set x1 [expr {$x + $first * $p + $sd / 2.0 - 0.4}]
        set x2 [expr {$x + $last * $p + $sd / 2.0 + 0.4}]
        rect m2 $x1 [expr {$yc-0.18}] $x2 [expr {$yc+0.18}]
        pin $bnet m2 $x1 [expr {$yc-0.18}] $x2 [expr {$yc+0.18}]
    }

    # gates and their heads
    set hx [expr {$l < 0.33 ? (0.33 - $l) / 2.0 : 0.0}]
    set sides {}
    set nets {}
    foreach g $gates {
        if {$g eq "-"} { lappend sides -; lappend nets - } elseif {[string index $g 0] eq "-"} {
            lappend sides [string index $g end]; lappend nets -
        } else {
            lappend nets [lindex [split $g /] 0]; lappend sides [lindex [split $g /] 1]
        }
    }
    for {set i 0} {$i < $nf} {incr i} {
        if {[lindex $sides $i] eq "-"} {
            set other [lindex $sides [expr {$i == 0 ? 1 : $i - 1}]]
            lset sides $i [expr {$other eq "t" ? "b" : "t"}]
        }
    }
    set pieces {}
    for {set i 0} {$i < $nf} {incr i} {
        set xg [expr {$x + $sd + $i * $p}]
        rect $chan $xg $y [expr {$xg+$l}] $yt
        set s [lindex $sides $i]
        if {$s eq "t"} {
            rect poly $xg [expr {$y-0.13}] [expr {$xg+$l}] $y
            rect poly $xg $yt [expr {$xg+$l}] [expr {$yt+0.35}]
        } else {
            rect poly $xg [expr {$y-0.35}] [expr {$xg+$l}] $y
            rect poly $xg $yt [expr {$xg+$l}] [expr {$yt+0.13}]
        }
        set n [lindex $nets $i]
        set last [lindex $pieces end]
        if {$n ne "-" && [llength $pieces] && [lindex $last 0] eq $n \
                && [lindex $last 1] eq $s && [lindex $last 3] == $i - 1} {
            lset pieces end 3 $i
        } else {
            lappend pieces [list $n $s $i $i]
        }
    }
    set span [dict create]
    foreach piece $pieces {
        lassign $piece n s i0 i1
        set x1 [expr {$x + $sd + $i0 * $p - $hx}]
        set x2 [expr {$x + $sd + $i1 * $p + $l + $hx}]
        if {$s eq "t"} { set y1 [expr {$yt+0.35}] } else { set y1 [expr {$y-0.68}] }
        set y2 [expr {$y1 + 0.33}]
        rect poly $x1 $y1 $x2 $y2
        rect polycont [expr {$x1+0.08}] [expr {$y1+0.08}] [expr {$x2-0.08}] [expr {$y2-0.08}]
        rect li $x1 [expr {$y1+0.08}] $x2 [expr {$y2-0.08}]
        if {$n eq "-"} {
            # dummy: tie the head to the outer region through local interconnect
            if {$i0 == 0} { set xc [expr {$x + $sd / 2.0}] } else { set xc [expr {$xr - $sd / 2.0}] }
            set lx1 [expr {min($xc-0.085, $x1)}]
            set lx2 [expr {max($xc+0.085, $x2)}]
            rect li $lx1 [expr {$y1+0.08}] $lx2 [expr {$y2-0.08}]
            if {$i0 == 0} { set xn [expr {$xc + $p}] } else { set xn [expr {$xc - $p}] }
            rect m1 [expr {min($xc,$xn)-0.13}] $y [expr {max($xc,$xn)+0.13}] [expr {$y+0.26}]
            if {$s eq "t"} {
                rect li [expr {$xc-0.085}] $yt [expr {$xc+0.085}] [expr {$y2-0.08}]
            } else {
                rect li [expr {$xc-0.085}] [expr {$y1+0.08}] [expr {$xc+0.085}] $y
            }
            continue
        }
        rect mcon [expr {$x1+0.08}] [expr {$y1+0.08}] [expr {$x2-0.08}] [expr {$y2-0.08}]
        set key "$n/$s"
        if {[dict exists $span $key]} {
            lassign [dict get $span $key] a b
            dict set span $key [list [expr {min($a,$x1)}] [expr {max($b,$x2)}] $y1]
        } else {
            dict set span $key [list $x1 $x2 $y1]
        }
    }
    dict for {key v} $span {
        lassign $v x1 x2 y1
        rect m1 [expr {$x1+0.02}] [expr {$y1+0.02}] [expr {$x2-0.02}] [expr {$y1+0.31}]
        pin [lindex [split $key /] 0] m1 [expr {$x1+0.02}] [expr {$y1+0.02}] [expr {$x2-0.02}] [expr {$y1+0.31}]
    }
    return [list $xr [expr {$yt}]]
}

# substrate or well tap strip with first metal on top
proc tap {kind x1 y1 x2 y2 {net {}}} {
    if {$net ne ""} { pin $net m1 [expr {$x1+0.04}] [expr {$y1+0.04}] [expr {$x2-0.04}] [expr {$y2-0.04}] }
    if {$kind eq "p"} { set d psubdiff; set c psc } else { set d nsubdiff; set c nsc }
    rect $d $x1 $y1 $x2 $y2
    rect $c [expr {$x1+0.12}] [expr {$y1+0.12}] [expr {$x2-0.12}] [expr {$y2-0.12}]
    rect li [expr {$x1+0.04}] [expr {$y1+0.04}] [expr {$x2-0.04}] [expr {$y2-0.04}]
    rect mcon [expr {$x1+0.12}] [expr {$y1+0.12}] [expr {$x2-0.12}] [expr {$y2-0.12}]
    rect m1 [expr {$x1+0.04}] [expr {$y1+0.04}] [expr {$x2-0.04}] [expr {$y2-0.04}]
}

# vertical third-metal wire at x through every pin of the net that it crosses
proc spine {net x {ylo {}} {yhi {}}} {
    set ys {}
    foreach p [dict get $::pins $net] {
        lassign $p layer x1 y1 x2 y2
        if {$layer eq "s1"} { continue }
        if {$layer eq "m1"} { set m 0.12 } else { set m 0.14 }
        if {$x - $m < $x1 - 1e-6 || $x + $m > $x2 + 1e-6} { continue }
        set yc [expr {($y1 + $y2) / 2.0}]
        if {$ylo ne "" && ($yc < $ylo || $yc > $yhi)} { continue }
        if {$layer eq "m1"} { v12 $x $yc }
        v23 $x $yc
        lappend ys $yc
    }
    if {[llength $ys] == 0} { puts "spine $net at $x: no pin"; return }
    set ys [lsort -real $ys]
    rect m3 [expr {$x-0.15}] [lindex $ys 0] [expr {$x+0.15}] [lindex $ys end]
    puts "spine $net at $x: [llength $ys] pins"
    return [list [lindex $ys 0] [lindex $ys end]]
}

# Manhattan wire: vertical legs on metal3, horizontal legs on metal2, a via at each corner
proc path {args} {
    set n [llength $args]
    for {set i 0} {$i + 3 < $n} {incr i 2} {
        lassign [lrange $args $i [expr {$i+3}]] xa ya xb yb
        if {abs($xa - $xb) < 0.001} {
            rect m3 [expr {$xa-0.15}] [expr {min($ya,$yb)}] [expr {$xa+0.15}] [expr {max($ya,$yb)}]
        } else {
            rect m2 [expr {min($xa,$xb)}] [expr {$ya-0.15}] [expr {max($xa,$xb)}] [expr {$ya+0.15}]
        }
        if {$i > 0} { v23 $xa $ya }
    }
}

# stack from a first-metal or second-metal point up to metal3
proc up {layer x y} {
    if {$layer eq "m1"} { v12 $x $y }
    v23 $x $y
}

# horizontal second-metal track, registered as a pin of its net
proc track {net y x1 x2} {
    set a [expr {min($x1,$x2) - 0.3}]
    set b [expr {max($x1,$x2) + 0.3}]
    rect m2 $a [expr {$y-0.15}] $b [expr {$y+0.15}]
    pin $net m2 $a [expr {$y-0.15}] $b [expr {$y+0.15}]
}

# port label on metal
proc portlabel {name x y layer} {
    box [q $x]um [q $y]um [q $x]um [q $y]um
    label $name c $layer
    port make
}

# high-resistance poly from the kit's generator; pins at the centres of the two heads
proc res {name x y l top bottom} {
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 $name l $l guard 0
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set cx [expr {($x1 + $x2) * 0.0025}]
    pin $top m1 [expr {$cx-0.125}] [expr {$y2*0.005-1.6}] [expr {$cx+0.125}] [expr {$y2*0.005-0.56}]
    pin $bottom m1 [expr {$cx-0.125}] [expr {$y1*0.005+0.56}] [expr {$cx+0.125}] [expr {$y1*0.005+1.6}]
    set ::res($name) [list $cx [expr {$y1*0.005+1.08}] [expr {$y2*0.005-1.08}]]
    select clear
}

# MIM capacitor, metal3 bottom plate and metal4 top plate. Drawn here because the
# kit's generator stops at 30 um a side and the limit node's capacitor is 32 um.
proc mim {x y w l} {
    rect m3 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+$w+0.2}] [expr {$y+$l+0.2}]
    rect mimcap $x $y [expr {$x+$w}] [expr {$y+$l}]
    rect mimcapcontact [expr {$x+0.2}] [expr {$y+0.2}] [expr {$x+$w-0.2}] [expr {$y+$l-0.2}]
    rect m4 [expr {$x+0.195}] [expr {$y+0.195}] [expr {$x+$w-0.195}] [expr {$y+$l-0.195}]
}

# diode tie in local interconnect, from a region's edge to its gate head
proc tie {xc yedge xhead yhead} {
    if {$yhead > $yedge} {
        rect li [expr {$xc-0.085}] $yedge [expr {$xc+0.085}] [expr {$yhead+0.085}]
    } else {
        rect li [expr {$xc-0.085}] [expr {$yhead-0.085}] [expr {$xc+0.085}] $yedge
    }
    rect li [expr {min($xc,$xhead)-0.085}] [expr {$yhead-0.085}] [expr {max($xc,$xhead)+0.085}] [expr {$yhead+0.085}]
}

proc rep {n args} {
    set out {}
    for {set i 0} {$i < $n} {incr i} { lappend out {*}$args }
    return $out
}

# start from an empty cell: load would read a culvo_amp.mag left in this folder
file delete -force culvo_amp.mag
load culvo_amp
box 0 0 0 0

# ---------------------------------------------------------------- left column

# tail mirror, four rows of the stage-2 tail and two of stage 1
set mx -13.45
for {set r 0} {$r < 4} {incr r} {
    set y [expr {$r * 10.3}]
    mos n $mx $y 8.4 0.5 [list -/t {*}[rep 30 ibias/t] -/t] \
        [list vss vss {*}[rep 15 t2 vss] vss] {{t2 2.2} {t2 6.2}} {vss b}
    tap p [expr {$mx-0.3}] [expr {$y-0.9}] 13.8 [expr {$y-0.4}] vss
}
set y 41.2
mos n $mx $y 8.4 0.5 [list -/t {*}[rep 28 ibias/t] -/t] \
    [list vss vss {*}[rep 13 t1 vss] ibias vss vss] {{t1 2.2} {ibias 6.2}} {vss b}
tap p [expr {$mx-0.3}] [expr {$y-0.9}] 13.8 [expr {$y-0.4}] vss
set y 51.5
mos n $mx $y 8.4 0.5 [list -/t {*}[rep 27 ibias/t] -/t] \
    [lreverse [list vss vss {*}[rep 12 t1 vss] ot vss fb fb]] {{t1 2.2} {ot 4.2} {fb 6.2}} {vss b}
tap p [expr {$mx-0.3}] [expr {$y-0.9}] 13.8 [expr {$y-0.4}] vss

# standing-current pair and the sink-gate reference
set y 61.8
mos n -4.315 $y 10.5 0.5 [list -/t {*}[rep 8 ibias/t] -/t] \
    {vss vss s1m vss s1p vss s1p vss s1m vss vss} {{s1m 3.0} {s1p 7.0}} {vss b}
mos n -10.0 $y 6.3 0.5 {ibias/t} {vgp vss} {{vgp 3.15}} {vss b}
# sign switches of the trim DAC, next to the nodes they load
mos n 7.5 $y 8 0.15 {tt6/t tt6/t} {sm s1m sm} {{s1m 3.0} {sm 5.0}}
mos n 10.5 $y 8 0.15 {tb6/t tb6/t} {sp s1p sp} {{sp 1.0} {s1p 7.0}}
tap p [expr {$mx-0.3}] [expr {$y-0.9}] 13.8 [expr {$y-0.4}] vss

# gate and region lists of a differential pair row: two fingers a letter around a shared tail
proc pair_row {order tail gate_a drain_a gate_b drain_b} {
    set gates {}
    set regions [list $tail]
    foreach o $order {
        if {$o eq "A"} { lappend gates $gate_a $gate_a; lappend regions $drain_a $tail } \
        else { lappend gates $gate_b $gate_b; lappend regions $drain_b $tail }
    }
    return [list $gates $regions]
}

# Stage 1, interdigitated A B B A. The dummies are poly only, here and in
# stage 2: dummy transistors at the ends put their gates on the tail node,
# which stage 2 slews on every rising DQ.
lassign [pair_row {A B B A A B B A A B} t1 g1p/t s1m g1n/b s1p] gates regions
set y 74.6
mos nl -4.965 $y 10 0.15 $gates $regions {{t1 1.5} {s1m 5.0} {s1p 8.5}}
foreach x {-5.19 5.04} { rect poly $x [expr {$y-0.13}] [expr {$x+0.15}] [expr {$y+10.13}] }
tap p [expr {$mx-0.3}] [expr {$y-1.4}] 13.8 [expr {$y-0.9}] vss

# stage 2
lassign [pair_row {A B B A A B B A A B B A} t2 s1p/t outn s1m/b outp] gates regions
set y 87.5
mos nl -5.925 $y 6.5 0.15 $gates $regions {{t2 1.2} {outn 3.25} {outp 5.3}}
foreach x {-6.15 6.0} { rect poly $x [expr {$y-0.13}] [expr {$x+0.15}] [expr {$y+6.63}] }
tap p [expr {$mx-0.3}] [expr {$y-1.8}] 13.8 [expr {$y-1.3}] vss

# active-inductor loads, each pair sharing its supply region
# One finger each as in the schematic: split into narrower fingers the loads
# simulate with another gain and bandwidth. Dummy poly at the ends for the same
# reason as at the input gates.
set y 96.5
mos nl -2.995 $y 12.5 0.5 {rg_s1m/t rg_s1p/b} {s1m vdd s1p} {{s1m 3.0} {vdd 6.25} {s1p 10.5}}
mos nl 1.005 $y 16.5 0.5 {rg_outp/t rg_outn/b} {outp vdd outn} {{outp 3.0} {vdd 8.25} {outn 14.5}}
foreach {x w} {-3.57 12.5 -0.93 12.5 0.43 16.5 3.07 16.5} {
    rect poly $x [expr {$y-0.13}] [expr {$x+0.5}] [expr {$y+$w+0.13}]
}
tap p [expr {$mx-0.3}] [expr {$y-1.5}] 13.8 [expr {$y-1.0}] vss

# input gates and their replica
set y 115.5
mos nl -5.52 $y 15 0.15 {lim/t lim/t lim/t lim/t} {g1p inp g1p inp g1p} {{g1p 3.0} {inp 12.0}}
mos nl -1.125 $y 15 0.15 {lim/t lim/t lim/t lim/t} {rep vdd rep vdd rep} {{rep 3.0} {vdd 9.0}}
mos nl 3.27 $y 15 0.15 {lim/t lim/t lim/t lim/t} {g1n inn g1n inn g1n} {{g1n 3.0} {inn 12.0}}
# Dummy poly only at the outer ends: a dummy transistor would hang its gate or its
# diffusion on g1p and g1n, the nodes that set the lag on rising DQ.
foreach x {-5.745 5.595} { rect poly $x [expr {$y-0.13}] [expr {$x+0.15}] [expr {$y+15.13}] }
rect m1 -9.6 [expr {$y+15.37}] 5.5 [expr {$y+15.66}]
pin lim m1 -9.6 [expr {$y+15.37}] 5.5 [expr {$y+15.66}]
tap p -7.5 [expr {$y-1.65}] 13.8 [expr {$y-1.15}] vss
foreach x {-7.0 -2.45 1.95 6.5} { tap p $x [expr {$y-1.65}] [expr {$x+0.5}] [expr {$y+15}] vss }

# p-channel row in one well
set y 136.5
rect nwell -14.6 [expr {$y-1.0}] 14.6 [expr {$y+13.3}]
mos p -11.0 $y 6 0.5 {oa/b oa/b} {oa vdd lim} {{oa 1.0} {vdd 3.0} {lim 5.0}}
mos pl -4.2 $y 4 0.35 {vgp/b} {rep vgp} {{vgp 1.0} {rep 3.0}}
mos pl -0.845 $y 12 0.35 {vgp/b vgp/b} {g1p vss g1n} {{g1p 2.0} {vss 6.0} {g1n 10.0}}
foreach {x w} {-11.575 6 -8.935 6} {
    rect poly $x [expr {$y-0.13}] [expr {$x+0.5}] [expr {$y+$w+0.13}]
}
foreach x {-1.27 0.92} {
    rect poly $x [expr {$y-0.13}] [expr {$x+0.35}] [expr {$y+12.13}]
}
mos p 2.6 $y 1 0.15 {calb/b} {vgp vdd} {{vgp 0.25} {vdd 0.75}} {} 0.7
mos pl 5.0 $y 1 0.35 {calb/b calb/b} {g1p vcal g1n} {{g1p 0.25} {g1n 0.25} {vcal 0.75}} {} 0.7
tap n -14.3 [expr {$y+12.4}] 14.3 [expr {$y+12.9}] vdd
set gy [expr {$y - 0.515}]
rect m1 -11.2 [expr {$gy-0.145}] -10.4 [expr {$gy+0.145}]
pin oa m1 -11.2 [expr {$gy-0.145}] -10.4 [expr {$gy+0.145}]
rect m1 -4.2 [expr {$gy-0.145}] 3.08 [expr {$gy+0.145}]
pin vgp m1 -4.2 [expr {$gy-0.145}] 3.08 [expr {$gy+0.145}]
rect m1 2.82 [expr {$gy-0.145}] 3.08 $y
rect m1 3.4 [expr {$gy-0.145}] 5.9 [expr {$gy+0.145}]

# small n-channel devices
set y 151.0
mos nl -11.0 $y 4 0.5 {vcal/t fb/b} {oa ot lim} {{oa 1.0} {ot 2.0} {lim 3.0}}
foreach x {-11.575 -8.935} { rect poly $x [expr {$y-0.13}] [expr {$x+0.5}] [expr {$y+4.13}] }
mos n 2.0 $y 1 0.15 {calt/t} {lim vss} {{lim 0.75} {vss 0.25}} {} 0.7
mos nl 4.9 $y 1 0.15 {calt/t calt/t} {g1p vcal g1n} {{g1p 0.25} {g1n 0.25} {vcal 0.75}} {} 0.9
tap p [expr {$mx-0.3}] [expr {$y+5.2}] 13.8 [expr {$y+5.7}] vss
set cy [expr {$y + 1.515}]
rect m1 2.8 [expr {$cy-0.145}] 5.9 [expr {$cy+0.145}]

# ---------------------------------------------------------------- right column

# trim DAC: 64 units in two rows, the odd units at the ends of the second
set dx 18.0
set y 0
set gates [list -/t {*}[rep 32 ibias/t] -/t]
set regions {vss vss}
foreach k {1 4 5 3 5 4 5 2 5 4 5 3 5 4 5 5} { lappend regions dc$k vss }
lappend regions vss
mos n [expr {$dx+0.415}] $y 4.375 0.5 $gates $regions \
    {{dc5 0.45} {dc4 1.25} {dc3 2.05} {dc2 2.85} {dc1 3.65}} {vss b}
tap p [expr {$dx-0.6}] [expr {$y-0.9}] [expr {$dx+29.6}] [expr {$y-0.4}] vss
set y 6.3
set regions {dc0 dc0 vss}
foreach k {5 4 5 3 5 4 5 2 5 4 5 3 5 4 5} { lappend regions dc$k vss }
lappend regions dcx dcx
mos n [expr {$dx-0.415}] $y 4.375 0.5 $gates $regions \
    {{dc5 0.45} {dc4 1.25} {dc3 2.05} {dc2 2.85}} {vss b}
tap p [expr {$dx-0.6}] [expr {$y-0.9}] [expr {$dx+29.6}] [expr {$y-0.4}] vss

# sign and magnitude switches
set sy 20.0
set sx [expr {$dx + 0.5}]
set widths {0.42 0.42 0.84 1.68 3.36 6.72}
for {set k 0} {$k < 6} {incr k} {
    set x [expr {$sx + 2.0 + $k * 2.9}]
    set w [lindex $widths $k]
    mos n $x $sy $w 0.15 [list tt$k/t tb$k/t] [list sm dc$k sp] {} \
        [list sm b 1.0 sp t [expr {9.15 - $w}]] 0.7
}
set x [expr {$sx + 2.0 + 6 * 2.9}]
mos n $x $sy 0.42 0.15 {vdd/t} {dcx sp} {} [list sp t [expr {9.15 - 0.42}]] 0.7
rect m1 [expr {$sx + 1.8}] [expr {$sy-1.15}] [expr {$sx + 2.0 + 5 * 2.9 + 2.4}] [expr {$sy-0.85}]
rect m1 [expr {$sx + 2.0 + 2.05 - 0.13}] [expr {$sy+9.0}] [expr {$x + 1.33}] [expr {$sy+9.3}]
tap p [expr {$dx-0.6}] [expr {$sy-2.2}] [expr {$dx+29.6}] [expr {$sy-1.7}] vss

# code buffers: two inverters for each trim bit and for cal, each above its switch
set ly 32.0
set bufs {{trim0 tb0 tt0} {trim1 tb1 tt1} {trim2 tb2 tt2} {trim3 tb3 tt3} {trim4 tb4 tt4}
          {trim5 tb5 tt5} {trim6 tb6 tt6} {cal calb calt}}
set k 0
foreach b $bufs {
    lassign $b in mid out
    set x [expr {$sx + 2.0 + $k * 2.9 + 0.425}]
    mos n $x $ly 0.42 0.15 [list $mid/t $in/t] [list $out vss $mid] {} {vss b} 0.7
    mos p $x [expr {$ly + 2.2}] 0.84 0.15 [list $mid/b $in/b] [list $out vdd $mid] {} {vdd t} 0.7
    # output jumpers, gate jumpers and the first stage's output to the second gate
    foreach xo {0.35 2.05} { rect m1 [expr {$x+$xo-0.13}] [expr {$ly+0.42}] [expr {$x+$xo+0.13}] [expr {$ly+2.2}] }
    foreach xg {0.775 1.625} { rect m1 [expr {$x+$xg-0.145}] [expr {$ly+0.79}] [expr {$x+$xg+0.145}] [expr {$ly+1.83}] }
    v12 [expr {$x+2.05}] [expr {$ly+0.95}]
    v12 [expr {$x+0.775}] [expr {$ly+0.95}]
    rect m2 [expr {$x+0.775}] [expr {$ly+0.82}] [expr {$x+2.05}] [expr {$ly+1.08}]
    portlabel $in [expr {$x+1.625}] [expr {$ly+1.3}] m1
    incr k
}
tap p [expr {$dx-0.6}] [expr {$ly-0.9}] [expr {$dx+29.6}] [expr {$ly-0.4}] vss
rect nwell [expr {$dx-0.6}] [expr {$ly+1.2}] [expr {$dx+29.6}] [expr {$ly+4.8}]
tap n [expr {$dx-0.3}] [expr {$ly+3.44}] [expr {$dx+29.3}] [expr {$ly+3.94}] vdd

# ---------------------------------------------------------------- passives

# gate resistors and the limit-reference resistor
res xr1 -11.0 118.9 8 rep fb
res xrg_s1m -11.0 97.0 1 rg_s1m vdd
res xrg_s1p -8.0 97.0 1 rg_s1p vdd
res xrg_outp 11.0 97.0 0.83 rg_outp vdd
res xrg_outn 8.0 97.0 0.83 rg_outn vdd

# MIM capacitors
mim 16.6 75.0 32 32
mim 18.0 112.0 8 8

# guard ring on the substrate around every device
foreach {x1 y1 x2 y2} {-15.5 -2.0 50.0 -1.5  -15.5 157.3 50.0 157.8  -15.5 -2.0 -15.0 157.8  49.5 -2.0 50.0 157.8} {
    tap p $x1 $y1 $x2 $y2 vss
}
rect m1 47.5 -0.86 49.6 -0.44

# ---------------------------------------------------------------- wiring, left column

# tails and bias
spine t2 -5.9
spine t2 5.9
spine t1 -4.9
spine t1 4.9
spine ibias 2.5 0 73
spine ibias 9.955 47 51
spine ibias -9.42 60 69
up m1 12.0 8.915
v34 12.0 8.915
rect m4 12.0 8.765 43.0 9.065
v34 43.0 8.915
spine ibias 43.0 4 12

# stage 1 and stage 2 outputs
spine s1m -2.65 64 100
spine s1p -1.0 68 108
spine outp 1.2 92 100
spine outn 2.8 90 112
track s1m 64.8 2.6 8.145
track s1p 68.8 0.5 11.145

# sign switches to the magnitude switches' common nodes
track sm 66.8 8.625 15.5
spine sm 15.5 66 67
path 15.5 66.8 15.5 19.0 20.6 19.0
v12 20.6 19.0
track sp 62.8 11.625 16.3
spine sp 16.3 62 63
path 16.3 62.8 16.3 29.15 22.6 29.15
v12 22.6 29.15

# load gate resistors, gate end on top
foreach {name net xg yg} {xrg_s1m rg_s1m -2.415 109.515 xrg_s1p rg_s1p -1.585 95.985
                           xrg_outp rg_outp 1.585 113.515 xrg_outn rg_outn 2.415 95.985} {
    lassign $::res($name) xr ybot ytop
    up m1 $xr $ytop
    path $xr $ytop $xr $yg $xg $yg
    v12 $xg $yg
}

# input-stage sources and the limit node
track g1p 132.0 -3.5 5.35
spine g1p -3.5 84 133
spine g1p 5.35 131 152
spine g1p -0.68 131 139
track g1n 132.6 0.68 7.45
spine g1n 3.5 73 133
spine g1n 7.45 132 152
spine g1n 0.68 132 147
track lim 154.0 -9.0 2.35
spine lim -9.0 130 155
spine lim 2.35 151 155
v34 -9.0 132.0
rect m4 -9.0 131.85 32.0 132.15
v34 32.0 132.0
rect m3 31.85 109.0 32.15 132.0
v34 32.0 109.0
rect m4 31.85 106.5 32.15 109.0

# sink gates, replica and OTA
track vgp 133.2 -10.09 -3.355
spine vgp -10.09 63 134
spine vgp -3.355 133 138
v34 -3.355 137.5
rect m4 -3.355 137.35 22.0 137.65
v34 22.0 137.5
rect m3 21.85 122.0 22.15 137.5
v34 22.0 122.0
rect m4 21.85 119.5 22.15 122.0
track rep 134.4 -10.825 0.0
spine rep 0.0 118 135
spine rep -10.825 129 135
spine rep -4.035 134 140
spine oa -10.8 135 153
track ot 55.7 -12.5 -10.795
track ot 153.0 -12.5 -10.0
spine ot -12.5 55 153
lassign $::res(xr1) xr ybot ytop
track fb $ybot -13.4 $xr
v12 $xr $ybot
track fb 150.485 -13.4 -9.59
v12 -9.59 150.485
spine fb -13.4 57 151
spine vcal 6.4 137 152
rect m3 6.25 151.75 6.55 155.515
track vcal 155.515 -10.42 6.4
v23 6.4 155.515
v12 -10.42 155.515

# supplies
track vdd 135.0 -14.1 1.02
track vdd 124.5 -6.75 0.0
spine vdd -6.75 124 136
spine vdd -10.0 139 150
spine vdd 3.8 137 150
track vdd 98.05 -14.1 14.0
foreach name {xrg_s1m xrg_s1p xrg_outp xrg_outn} {
    lassign $::res($name) xr ybot ytop
    v12 $xr $ybot
}
spine vdd -2.0 97 103
spine vdd 2.0 97 105
spine vdd -14.1 97 150
track vdd 35.69 14.0 18.3
spine vdd 14.0 35 150
v12 18.3 35.69
spine vss 13.2 -1 157
spine vss 0.0 139 157
spine vss 3.2 151 157
rect m1 13.7 -0.86 17.5 -0.44

# capacitor bottom plates to each other and to the guard ring
rect m3 19.0 107.0 20.0 112.0
rect m3 48.6 90.0 49.96 91.0
up m1 49.75 90.5

# ---------------------------------------------------------------- wiring, right column

spine vss 47.35 -1 32

# DAC units to the magnitude switches through the channel below the switch row
pin dc0 m1 18.45 9.77 18.71 10.13
pin dcx m1 45.01 9.77 45.27 10.13
set k 0
foreach {net xd yt} {dc0 18.58 12.0 dc1 20.24 12.6 dc2 31.86 13.2 dc3 25.5 13.8
                     dc4 26.2 14.4 dc5 29.0 15.0 dcx 45.14 15.6} {
    if {$net eq "dcx"} {
        set xs 38.25
        set ys [expr {$sy + 0.21}]
    } else {
        set xs [expr {$sx + 2.0 + $k * 2.9 + 1.2}]
        set ys [expr {$sy + [lindex $widths $k] / 2.0}]
    }
    pin $net m1 [expr {$xs-0.13}] [expr {$ys-0.18}] [expr {$xs+0.13}] [expr {$ys+0.18}]
    track $net $yt $xd $xs
    spine $net $xd -1 [expr {$yt+0.1}]
    spine $net $xs [expr {$yt-0.1}] 30
    incr k
}

# code buffers to the switch gates
for {set k 0} {$k < 6} {incr k} {
    set xw [expr {$sx + 2.0 + $k * 2.9}]
    set yh [expr {$sy + [lindex $widths $k] + 0.515}]
    up m1 [expr {$xw+0.775}] $yh
    up m1 [expr {$xw+0.775}] [expr {$ly+1.6}]
    rect m3 [expr {$xw+0.625}] $yh [expr {$xw+0.925}] [expr {$ly+1.6}]
    up m1 [expr {$xw+1.625}] $yh
    v23 [expr {$xw+2.475}] [expr {$ly+0.95}]
    path [expr {$xw+2.475}] [expr {$ly+0.95}] [expr {$xw+2.475}] 30.2
    v34 [expr {$xw+2.475}] 30.2
    rect m4 [expr {$xw+1.625}] 30.05 [expr {$xw+2.475}] 30.35
    v34 [expr {$xw+1.625}] 30.2
    rect m3 [expr {$xw+1.475}] $yh [expr {$xw+1.775}] 30.2
}
# trim6's buffer to the sign switches in the left column
set xl [expr {$sx + 2.0 + 6 * 2.9 + 0.425}]
up m1 [expr {$xl+0.35}] [expr {$ly+1.6}]
rect m3 [expr {$xl+0.2}] [expr {$ly+1.6}] [expr {$xl+0.5}] 71.0
v34 [expr {$xl+0.35}] 71.0
rect m4 8.145 70.85 [expr {$xl+0.35}] 71.15
v34 8.145 71.0
up m1 8.145 70.315
rect m3 7.935 70.15 8.355 71.3
v23 [expr {$xl+2.05}] [expr {$ly+0.95}]
rect m3 [expr {$xl+1.9}] [expr {$ly+0.95}] [expr {$xl+2.2}] 72.0
v34 [expr {$xl+2.05}] 72.0
rect m4 11.145 71.85 [expr {$xl+2.05}] 72.15
v34 11.145 72.0
up m1 11.145 70.315
rect m3 10.995 70.315 11.295 72.0

# the vdd gate of the extra unit's switch
up m1 38.675 [expr {$sy+0.935}]
rect m3 38.465 [expr {$sy+0.77}] 38.885 [expr {$sy+1.9}]
v34 38.675 [expr {$sy+1.6}]
rect m4 38.675 [expr {$sy+1.45}] 45.9 [expr {$sy+1.75}]
v34 45.9 [expr {$sy+1.6}]
rect m3 45.75 [expr {$sy+1.6}] 46.05 35.69
up m1 45.9 35.69

# cal buffer outputs to the calibration gates in the left column
set xl [expr {$sx + 2.0 + 7 * 2.9 + 0.425}]
v23 [expr {$xl+2.05}] [expr {$ly+0.95}]
rect m3 [expr {$xl+2.05}] [expr {$ly+0.8}] 44.35 [expr {$ly+1.1}]
rect m3 44.05 [expr {$ly+0.8}] 44.35 36.5
v34 44.2 36.5
rect m4 44.2 36.35 51.0 36.65
v34 51.0 36.5
rect m3 50.85 36.5 51.15 135.985
v34 51.0 135.985
rect m4 4.4 135.835 51.0 136.135
v34 4.4 135.985
up m1 4.4 135.985
up m1 [expr {$xl+0.35}] [expr {$ly+1.6}]
rect m3 [expr {$xl+0.2}] [expr {$ly+1.6}] [expr {$xl+0.5}] 37.5
v34 [expr {$xl+0.35}] 37.5
rect m4 [expr {$xl+0.35}] 37.35 51.7 37.65
v34 51.7 37.5
rect m3 51.55 37.5 51.85 152.515
v34 51.7 152.515
rect m4 4.4 152.365 51.7 152.665
v34 4.4 152.515
up m1 4.4 152.515

# ---------------------------------------------------------------- limit reference current

# divider, its tap stripe and R2
res xrd0 33.0 111.0 32 vdd dv1
res xrd1 36.0 111.0 32 dv2 dv1
res xrd2 39.0 111.0 32 dv2 dv3
res xrd3 42.0 111.0 32 vdiv dv3
res xrd4 42.0 46.405 8 vdiv vss
res xr2b 45.0 46.405 8 r2m vss
res xr2a 45.0 59.0 8 sref r2m

# bias and mirror row, then the current source
set y 42.0
mos n 19.5 $y 4.2 0.5 {ibias/t} {vss pbias} {} {vss b}
mos n 21.6 $y 2 0.5 {rmir/t rmir/t} {rmir vss gref} {} {vss b}
mos nl 25.0 $y 10 0.5 {gref/t} {fb sref}
tap p 19.0 [expr {$y-0.9}] 26.5 [expr {$y-0.4}] vss

# p-channel bias and the pair, in one well
set y 58.0
rect nwell 18.9 [expr {$y-1.1}] 25.0 [expr {$y+6.6}]
mos p 19.5 $y 4 0.5 {pbias/b pbias/b} {pbias vdd rtail} {} {vdd t 1.9}
mos p 22.5 $y 4 0.5 {vdiv/b sref/t} {rmir rtail gref}
tap n 19.2 [expr {$y+5.7}] 21.3 [expr {$y+6.2}] vdd

# diode ties
tie 21.765 44.0 22.1 44.515
tie 19.665 58.0 20.0 57.485

# pbias, rmir, gref and rtail between the rows
up m1 20.495 44.5
path 20.495 44.5 20.495 54.0 19.665 54.0 19.665 60.0
up m1 19.665 60.0
up m1 21.765 43.0
path 21.765 43.0 21.765 55.5 22.665 55.5 22.665 60.0
up m1 22.665 60.0
up m1 23.425 43.0
path 23.425 43.0 23.425 56.0 24.325 56.0 24.325 60.0
up m1 24.325 60.0
v23 23.425 52.515
rect m2 23.425 52.365 25.58 52.665
v12 25.58 52.515
v12 21.325 61.5
v12 23.495 61.5
rect m2 21.325 61.35 23.495 61.65

# sref: source, pair gate and the top of R2
up m1 25.995 50.0
path 25.995 50.0 25.995 70.08 45.175 70.08
v12 45.175 70.08
v23 25.995 62.515
rect m2 23.91 62.365 25.995 62.665
v12 23.91 62.515
rect m1 45.05 57.3 45.3 60.3

# vdiv from the pair gate to the divider tap and on to the divider's top. It passes
# under the capacitors on metal2, the one layer free there.
v12 23.08 57.485
rect m2 23.08 57.335 42.175 57.635
up m1 42.175 57.485
rect m3 42.025 57.485 42.325 73.3
v23 42.175 73.3
rect m2 42.035 73.3 42.315 108.7
v23 42.175 108.7
rect m3 42.025 108.7 42.325 146.08
up m1 42.175 146.08

# divider chain
rect m1 33.05 111.93 36.3 112.23
rect m1 36.05 145.93 39.3 146.23
rect m1 39.05 111.93 42.3 112.23

# supplies
rect m1 42.05 47.335 49.6 47.635
v23 13.2 41.35
rect m2 13.2 41.2 19.3 41.5
v12 19.3 41.35
v23 14.0 64.0
rect m2 14.0 63.85 19.4 64.15
v12 19.4 64.0
v34 14.0 146.08
rect m4 14.0 145.93 33.175 146.23
v34 33.175 146.08
up m1 33.175 146.08

# ibias along the mirror row's bar, fb from its spine on metal4
rect m2 10.0 47.25 20.26 47.55
v12 20.08 47.4
rect m1 19.95 46.6 20.21 47.5
v34 -13.4 58.5
rect m4 -13.4 58.35 25.165 58.65
v34 25.165 58.5
rect m3 25.015 51.0 25.315 58.5
up m1 25.165 51.0

# ports
portlabel inp -4.4 127.5 m2
portlabel inn 4.4 127.5 m2
portlabel outp 1.2 95.0 m3
portlabel outn 2.8 95.0 m3
portlabel ibias 2.5 30.0 m3
portlabel vcal 6.4 145.0 m3
portlabel vdd 14.0 120.0 m3
portlabel vss 13.2 50.0 m3

# the GDS is written first: after a full DRC, Magic's GDS output loses the resistor implant (86/20)
gds write culvo_amp.gds

# C-only extraction for the slice's simulations, where merge_fingers folds the fingers again.
# A flat copy is extracted, because the kit's resistor cells extract to nothing as subcells.
flatten culvo_amp_flat
load culvo_amp_flat
extract do local
extract no resistance
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
extract all
ext2spice -o culvo_amp_magic.spice
load culvo_amp

select top cell
drc style drc(full)
drc check
drc catchup
puts "DRC [drc list count total]"
foreach {why boxes} [drc listall why] { puts "WHY $why :: [llength $boxes] :: $boxes" }
quit -noprompt
