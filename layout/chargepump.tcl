# ---------------------------------------------------------------------------
# chargepump.tcl : charge pump layout, groups and top level
# ---------------------------------------------------------------------------

# ---------------------------------------------------------------------------
# Group cp_sink: NMOS sink mirror, cascodes and trim switches
# ---------------------------------------------------------------------------

proc sink_paint {layer x0 y0 x1 y1} {
    box [format %.3fum $x0] [format %.3fum $y0] [format %.3fum $x1] [format %.3fum $y1]
    paint $layer
}

# Via1 with its pads stretched so both metals clear the one-direction enclosure
proc sink_via {x y} {
    sink_paint met1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    sink_paint met2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    sink_paint via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# Substrate tap strip
proc sink_tap {x0 y0 x1 y1 metal} {
    sink_paint psd $x0 $y0 $x1 $y1
    sink_paint li $x0 $y0 $x1 $y1
    if {$metal} { sink_paint met1 $x0 $y0 $x1 $y1 }
    if {$x1 - $x0 > $y1 - $y0} {
        set mid [expr {($y0 + $y1) / 2.0}]
        set cut [list [expr {$x0 + 0.2}] [expr {$mid - 0.085}] [expr {$x1 - 0.2}] [expr {$mid + 0.085}]]
    } else {
        set mid [expr {($x0 + $x1) / 2.0}]
        set cut [list [expr {$mid - 0.085}] [expr {$y0 + 0.2}] [expr {$mid + 0.085}] [expr {$y1 - 0.2}]]
    }
    sink_paint psc {*}$cut
    if {$metal} { sink_paint viali {*}$cut }
}

# Kit nfet with its diffusion centred on (xd, yd), gate contact on top or bottom
proc sink_fet {name xd yd w l nf top} {
    set half [expr {($nf * ($l + 0.29) + 0.29) / 2.0}]
    set oy [expr {$top ? $yd + 0.155 : $yd - 0.155}]
    set x0 [format %.3fum [expr {$xd - $half}]]
    set y0 [format %.3fum [expr {$oy - $w / 2.0 - 0.285}]]
    box $x0 $y0 $x0 $y0
    magic::gencell sky130::sky130_fd_pr__nfet_01v8 $name w $w l $l nf $nf \
        guard 0 topc $top botc [expr {!$top}]
}

proc sink_port {name x0 y0 x1 y1} {
    sink_paint met2 $x0 $y0 $x1 $y1
    label $name FreeSans 0.3um 0 0 0 c met2
    port make
}

proc draw_cp_sink {} {
    load cp_sink

    # Floorplan
    set width  75.1
    set height 36.0
    set pitch  3.0
    set x0cell 9.65
    set yrow   {5.6 11.9 19.1 25.4}
    set ycas   32.0
    set ysw    32.9
    set ydrain 33.5
    set ytop   [expr {$height - 0.6}]
    array set spine {
        t3s1 1.3   t2s2 1.9   t1s4 2.5   t0s8 3.1   rsnk 3.7   nref 4.3   nbias 4.9
        nsrc 65.4  t5 66.42   t4 67.82   t3 69.22   t2 70.62   t1 72.02   t0 73.42
    }
    array set line {nsrc 28.7 rsnk 29.3 nref 29.9}
    set order {vss nref rsnk nsrc t5 t4 t3 t2 t1 t0 t3s1 t2s2 t1s4 t0s8}

    # Rail and outer tap ring
    sink_paint met1 0 0 $width 2.2
    sink_paint met2 0 0 $width 2.2
    sink_paint via1 0.3 0.3 [expr {$width - 0.3}] 1.9
    sink_tap 0 0 $width 0.6 1
    sink_tap 0 $ytop $width $height 1
    sink_tap 0 0 0.6 $height 1
    sink_tap [expr {$width - 0.6}] 0 $width $height 1

    # Tap row across the middle of the array, li only so the spines cross it
    sink_tap 0.6 15.24 [expr {$width - 0.6}] 15.74 0

    # Series stacks of the lower trim bits
    foreach {bit n m0} {3 2 13 2 4 16 1 8 21 0 16 30} {
        set chain($bit) {}
        for {set k 0} {$k < $n} {incr k} {
            set d [expr {$k == 0 ? "t$bit" : "t${bit}s$k"}]
            set s [expr {$k == $n - 1 ? "vss" : "t${bit}s[expr {$k + 1}]"}]
            lappend chain($bit) [list xm[expr {$m0 + $k}] $d $s]
        }
    }

    # Mirror array of unit cells. Rows 2 and 3 are the point reflection of rows
    # 1 and 0, so reference (A), replica (R) and sink (all other codes) share one
    # centroid. Each stack is split into two halves about the centre, and the
    # reflection of the single t4 unit (H) is a spare dummy (X).
    set rows [list "N A 2 2 R A 0 0 0 0 0 0 0 0 A R A N" \
                   "A N 1 1 1 1 R N H F A N R 3 N A N A"]
    lappend rows [string map {H X} [lreverse [lindex $rows 1]]] [lreverse [lindex $rows 0]]
    array set count {A 0 R 0 N 0 F 0 D 0}
    array set unit {A {xm2 nref} R {xm64 rsnk} N {xm6 nsrc} F {xm8 t5}}

    foreach pattern $rows yd $yrow {
        # end dummies on every row
        set cells [list [list dummy vss vss]]
        foreach code $pattern {
            switch -- $code {
                A - R - N - F {
                    lassign $unit($code) base net
                    lappend cells [list ${base}_$count($code) $net vss]
                    incr count($code)
                }
                H { lappend cells {xm10 t4 vss} }
                X { lappend cells {dummy vss vss} }
                default {
                    lappend cells [lindex $chain($code) 0]
                    set chain($code) [lrange $chain($code) 1 end]
                }
            }
        }
        lappend cells [list dummy vss vss]

        set vias {}
        set last [expr {[llength $cells] - 1}]
        for {set c 0} {$c <= $last} {incr c} {
            lassign [lindex $cells $c] name drain source
            set cx [expr {$x0cell + $pitch * ($c - 1)}]
            if {$name eq "dummy"} {
                sink_fet xmdum_sink$count(D) $cx $yd 5 2 1 0
                incr count(D)
                # gate tied to its own vss strip
                sink_paint met1 [expr {$cx - 1.26}] [expr {$yd - 2.89}] [expr {$cx - 0.9}] [expr {$yd - 2.5}]
            } else {
                sink_fet $name $cx $yd 5 2 1 1
            }
            set prev [expr {$c > 0 ? [lindex $cells $c-1 2] : ""}]
            set next [expr {$c < $last ? [lindex $cells $c+1 1] : ""}]
            if {$drain ne $prev || $drain eq "vss"} {
                lappend vias $drain [expr {$cx - 1.145}]
            }
            if {$source eq $next && $source ne "vss"} {
                # stack node bridged to the next unit
                sink_paint met1 [expr {$cx + 1.03}] [expr {$yd - 2.5}] \
                    [expr {$cx + $pitch - 1.03}] [expr {$yd + 2.5}]
            } else {
                lappend vias $source [expr {$cx + 1.145}]
            }
        }

        # gate bus from the first to the last active unit, out to the nbias spine
        sink_paint met1 [expr {$spine(nbias) - 0.15}] [expr {$yd + 2.66}] \
            [expr {$x0cell + $pitch * 17 + 0.98}] [expr {$yd + 2.89}]
        lappend reach(nbias) [expr {$yd + 2.775}]

        # one met2 track per net over the row
        set k 0
        foreach net $order {
            set xs {}
            foreach {n x} $vias { if {$n eq $net} { lappend xs $x } }
            if {$xs eq ""} { continue }
            set yt [expr {$yd - 2.16 + 0.48 * $k}]
            incr k
            foreach x $xs { sink_via $x $yt }
            set xs [lsort -real $xs]
            if {$net eq "vss"} {
                set xa 0.3
                set xb [expr {$width - 0.3}]
                sink_via $xa $yt
                sink_via $xb $yt
            } elseif {$spine($net) < $x0cell} {
                set xa $spine($net)
                set xb [lindex $xs end]
                lappend reach($net) $yt
            } else {
                set xa [lindex $xs 0]
                set xb $spine($net)
                lappend reach($net) $yt
            }
            if {$net ne "vss"} { sink_via $spine($net) $yt }
            sink_paint met2 [expr {$xa - 0.15}] [expr {$yt - 0.15}] [expr {$xb + 0.15}] [expr {$yt + 0.15}]
        }
    }

    # Cascodes in one row above the array, xm7 next to the switches on nsrc
    foreach {name left nf drain source} {xm1 5.6 16 nbias nref xm63 27.53 8 rep rsnk xm7 39.14 16 nout nsrc} {
        set w [expr {$nf * 1.29 + 0.29}]
        sink_fet $name [expr {$left + $w / 2.0}] $ycas 5 1 $nf 1
        set drains {}
        for {set k 0} {$k <= $nf} {incr k} {
            set x [expr {$left + 0.145 + 1.29 * $k}]
            if {$k % 2} {
                sink_via $x $ydrain
                lappend drains $x
            } else {
                sink_paint met1 [expr {$x - 0.115}] [expr {$line($source) - 0.13}] [expr {$x + 0.115}] [expr {$ycas - 2.5}]
                sink_via $x $line($source)
                lappend sources($source) $x
            }
        }
        set xa [expr {$drain eq "nbias" ? $spine(nbias) : [lindex $drains 0]}]
        set xb [expr {[lindex $drains end] + 0.15}]
        sink_paint met2 [expr {$xa - 0.15}] [expr {$ydrain - 0.15}] $xb [expr {$ydrain + 0.15}]
        set port($drain) [lindex $drains [expr {[llength $drains] / 2}]]
        set right [expr {$left + $w}]
    }
    sink_via $spine(nbias) $ydrain
    lappend reach(nbias) $ydrain
    sink_paint met1 5.91 [expr {$ycas + 2.66}] [expr {$right - 0.31}] [expr {$ycas + 2.96}]

    # ibias stub in the gap between xm1 and xm63
    set port(ibias) 27.03
    sink_via $port(ibias) [expr {$ycas + 2.81}]

    # Trim switches inside a guard ring of their own because their gates switch
    sink_tap 64.6 31.1 [expr {$width - 0.6}] 31.7 0
    sink_tap 64.6 31.1 65.2 $ytop 0
    set i 0
    foreach {name gate bit} {xm9 trim5 t5 xm11 trim4 t4 xm12 trim3 t3 xm15 trim2 t2 xm20 trim1 t1 xm29 trim0 t0} {
        set xgate [expr {66.2 + 1.4 * $i}]
        sink_fet $name $xgate $ysw 1 0.15 1 1
        set xdrain [expr {$xgate - 0.22}]
        sink_paint met1 [expr {$xdrain - 0.115}] [expr {$line(nsrc) - 0.13}] [expr {$xdrain + 0.115}] [expr {$ysw - 0.5}]
        sink_via $xdrain $line(nsrc)
        lappend sources(nsrc) $xdrain
        lappend reach($bit) [expr {$ysw - 0.65}]
        sink_via $xgate [expr {$ysw + 0.815}]
        set port($gate) $xgate
        set portbase($gate) [expr {$ysw + 0.685}]
        incr i
    }

    # Channel lines from the side spines to the cascode and switch sources
    foreach net {nref rsnk nsrc} {
        set xs [lsort -real [concat $sources($net) $spine($net)]]
        sink_via $spine($net) $line($net)
        lappend reach($net) $line($net)
        sink_paint met2 [expr {[lindex $xs 0] - 0.15}] [expr {$line($net) - 0.15}] \
            [expr {[lindex $xs end] + 0.15}] [expr {$line($net) + 0.15}]
    }

    # Spines, the trim ones run up into the switch sources
    foreach net [array names reach] {
        set ys [lsort -real $reach($net)]
        set ya [expr {[lindex $ys 0] - 0.15}]
        set yb [expr {[lindex $ys end] + 0.15}]
        if {[regexp {^t[0-5]$} $net]} { set yb [expr {$ysw - 0.5}] }
        sink_paint met1 [expr {$spine($net) - 0.15}] $ya [expr {$spine($net) + 0.15}] $yb
    }

    # Ports
    foreach net {nbias rep nout} {
        sink_port $net [expr {$port($net) - 0.3}] [expr {$ydrain - 0.15}] [expr {$port($net) + 0.3}] $height
    }
    sink_port ibias [expr {$port(ibias) - 0.3}] [expr {$ycas + 2.66}] [expr {$port(ibias) + 0.3}] $height
    foreach gate {trim5 trim4 trim3 trim2 trim1 trim0} {
        sink_port $gate [expr {$port($gate) - 0.3}] $portbase($gate) [expr {$port($gate) + 0.3}] $height
    }
    sink_port vss 0 0 $width 2.2
}

# ---------------------------------------------------------------------------
# Group cp_src: charge-pump PMOS source and its bias
# ---------------------------------------------------------------------------

namespace eval cp_src {
    variable width   64.2
    variable height  52.6
    variable rail    2.5
}

# Drawing helpers

proc cp_src::grid {v} {
    return [format %.3f [expr {round($v * 200.0) / 200.0}]]
}

proc cp_src::rect {layer x0 y0 x1 y1} {
    box [grid $x0]um [grid $y0]um [grid $x1]um [grid $y1]um
    paint $layer
}

proc cp_src::mcon {x y} {
    rect li     [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect metal1 [expr {$x - 0.145}] [expr {$y - 0.145}] [expr {$x + 0.145}] [expr {$y + 0.145}]
    rect mcon   [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

proc cp_src::via1 {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1   [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# Wires by centre line and width
proc cp_src::hwire {layer x0 x1 y w} {
    rect $layer $x0 [expr {$y - $w / 2.0}] $x1 [expr {$y + $w / 2.0}]
}

proc cp_src::vwire {layer x y0 y1 w} {
    rect $layer [expr {$x - $w / 2.0}] $y0 [expr {$x + $w / 2.0}] $y1
}

# Gate contact to metal2, the via set off from the mcon
proc cp_src::gate_up {x y} {
    mcon $x $y
    vwire metal1 $x $y [expr {$y + 0.45}] 0.29
    via1 $x [expr {$y + 0.45}]
}

# Kit device with its origin at (x, y)
proc cp_src::device {type name x y params {turn ""}} {
    box 0um 0um 0um 0um
    magic::gencell sky130::sky130_fd_pr__$type $name {*}$params
    set def [instance list celldef $name]
    select cell $name
    delete
    if {$turn eq ""} {
        getcell $def child 0 0 parent [grid $x]um [grid $y]um
    } else {
        getcell $def child 0 0 parent [grid $x]um [grid $y]um $turn
    }
    identify $name
    select clear
}

# Stripe k of an nf-finger device centred on x
proc cp_src::stripe {x l nf k} {
    return [expr {$x + ($k - $nf / 2.0) * ($l + 0.29)}]
}

# Tap ring on its outer box, contacts held back from the corners
proc cp_src::ring {kind x0 y0 x1 y1} {
    set diff [expr {$kind eq "n" ? "nsubdiff" : "psubdiff"}]
    set cont [expr {$kind eq "n" ? "nsubdiffcont" : "psubdiffcont"}]
    set w 0.17
    set b 0.48
    foreach layer [list $diff li] {
        rect $layer $x0 $y0 $x1 [expr {$y0 + $w}]
        rect $layer $x0 [expr {$y1 - $w}] $x1 $y1
        rect $layer $x0 $y0 [expr {$x0 + $w}] $y1
        rect $layer [expr {$x1 - $w}] $y0 $x1 $y1
    }
    rect $cont [expr {$x0 + $b}] $y0 [expr {$x1 - $b}] [expr {$y0 + $w}]
    rect $cont [expr {$x0 + $b}] [expr {$y1 - $w}] [expr {$x1 - $b}] $y1
    rect $cont $x0 [expr {$y0 + $b}] [expr {$x0 + $w}] [expr {$y1 - $b}]
    rect $cont [expr {$x1 - $w}] [expr {$y0 + $b}] $x1 [expr {$y1 - $b}]
    if {$kind eq "n"} {
        rect nwell [expr {$x0 - 0.18}] [expr {$y0 - 0.18}] [expr {$x1 + 0.18}] [expr {$y1 + 0.18}]
    }
}

# Port pad on met2 at the top or bottom edge
proc cp_src::pin {name x edge} {
    variable height
    if {$edge eq "bottom"} {
        set y0 0.0
        set y1 0.8
    } else {
        set y0 [expr {$height - 0.8}]
        set y1 $height
    }
    rect metal2 [expr {$x - 0.3}] $y0 [expr {$x + 0.3}] $y1
    label $name FreeSans 0.3um 0 0 0 c metal2
    port make
}

proc cp_src::rail_pin {name y0 y1} {
    variable width
    rect metal1 0 $y0 $width $y1
    label $name FreeSans 0.3um 0 0 0 c metal1
    port make
}

# ---------------------------------------------------------------------------
# Supply rails and well taps
# ---------------------------------------------------------------------------

proc cp_src::rails {} {
    variable width
    variable height
    variable rail
    rail_pin vss 0 $rail
    rail_pin vdd [expr {$height - $rail}] $height

    # Substrate ring round the NMOS half, bottom side under the vss rail
    ring p 0.6 1.0 61.0 18.4
    rect mcon 1.08 1.0 60.52 1.17
}

# ---------------------------------------------------------------------------
# PMOS mirror and cascode rows
# ---------------------------------------------------------------------------

proc cp_src::pmos_rows {} {
    variable height
    variable rail
    set x0    6.025
    set pitch 3.58
    set yc    28.8
    set ym    [expr {$yc + 13.415}]
    set ytop  [expr {$height - $rail + 0.005}]
    set mirror  {w 15 l 1.5 nf 2 guard 0 topc 0 botc 1 viagate 0}
    set cascode {w 10 l 0.5 nf 2 guard 0 topc 0 botc 1 viagate 0}

    # Common-centroid order, each replica unit beside an output unit
    set order {B A B R A B A R A B A R B A B}
    set mname {A xm46 B xm48 R xm61}
    set cname {A xm47 B xm49 R xm62}
    set bus   {B 20.3 R 21.4 A 22.5}
    array set count {A 0 B 0 R 0}

    # Well and its tap ring, bottom side raised to keep the mirror within LU.3 reach
    ring n 0.6 22.0 62.6 51.0
    rect mcon 1.08 50.83 62.12 51.0

    # Drain buses below the cascodes, source buses over them
    hwire metal2 1.44 56.305 20.3 0.8
    hwire metal2 16.365 62.06 21.4 0.8
    hwire metal2 9.205 60.66 22.5 0.8
    set mid {A 25.5 B 28.5 R 31.5}
    hwire metal2 8.655 53.515 25.5 0.8
    hwire metal2 5.075 57.095 28.5 0.8
    hwire metal2 15.815 46.355 31.5 0.8

    for {set i 0} {$i < 15} {incr i} {
        set d [lindex $order $i]
        set x [expr {$x0 + $i * $pitch}]
        set n $count($d)
        incr count($d)
        device pfet_01v8 [dict get $mname $d]_$n $x $ym $mirror
        device pfet_01v8 [dict get $cname $d]_$n $x $yc $cascode

        # Mirror sources into the vdd rail, drain down to its own cascode
        foreach k {0 2} {
            vwire metal1 [stripe $x 1.5 2 $k] [expr {$ym + 7.6}] $ytop 0.23
        }
        vwire metal1 $x [expr {$yc + 5.5}] [expr {$ym - 7.2}] 0.23
        foreach k {0 2} {
            via1 [stripe $x 0.5 2 $k] [dict get $mid $d]
        }
        hwire metal1 [expr {$x - 0.905}] [expr {$x + 0.905}] [expr {$yc + 5.73}] 0.5
        foreach k {0 2} {
            vwire metal1 [stripe $x 0.5 2 $k] [expr {$yc + 5.1}] [expr {$yc + 5.6}] 0.23
        }

        # Cascode drain down to its bus
        set yb [dict get $bus $d]
        vwire metal1 $x $yb [expr {$yc - 4.7}] 0.23
        via1 $x $yb
    }

    # Gate lines, pbias leaving on the left and pcas through a gap
    hwire li 1.515 [expr {$x0 + 14 * $pitch + 1.645}] [expr {$ym - 7.64}] 0.17
    gate_up 1.6 [expr {$ym - 7.64}]
    hwire li [expr {$x0 - 0.645}] [expr {$x0 + 14 * $pitch + 0.645}] [expr {$yc - 5.14}] 0.17
    mcon 14.975 [expr {$yc - 5.14}]
    vwire metal1 14.975 15.5 [expr {$yc - 5.14}] 0.29

    # Mirror dummies, gates to the vdd rail through a top contact
    set dummy {w 15 l 1.5 nf 1 guard 0 topc 1 botc 0 viagate 0}
    foreach {name x} [list xm46_d0 [expr {$x0 - 2.685}] xm46_d1 [expr {$x0 + 14 * $pitch + 2.685}]] {
        device pfet_01v8 $name $x [expr {$ym + 0.36}] $dummy
        foreach k {0 1} {
            vwire metal1 [stripe $x 1.5 1 $k] [expr {$ym + 7.6}] $ytop 0.23
        }
        rect mcon [expr {$x - 0.085}] [expr {$ym + 7.915}] [expr {$x + 0.085}] [expr {$ym + 8.085}]
    }

    # Cascode dummies, tied to the tap ring in li
    set dummy {w 10 l 0.5 nf 1 guard 0 topc 0 botc 1 viagate 0}
    foreach {name x ring} [list xm47_d0 [expr {$x0 - 3.185}] 0.6 xm47_d1 [expr {$x0 + 14 * $pitch + 3.185}] 62.6] {
        device pfet_01v8 $name $x $yc $dummy
        foreach k {0 1} {
            vwire li [stripe $x 0.5 1 $k] [expr {$yc - 5.225}] [expr {$yc - 4.8}] 0.17
        }
        hwire li [expr {min($ring, $x - 0.48)}] [expr {max($ring, $x + 0.48)}] [expr {$yc - 5.14}] 0.17
    }

    # Outputs rise beside the rows, clear of the source buses
    vwire metal2 60.5 22.5 $height 0.32
    vwire metal2 61.9 21.4 $height 0.32
    vwire metal2 1.6 20.3 $height 0.32
    pin pbias 1.6 top
    pin pout 60.5 top
    pin rep 61.9 top
}

# ---------------------------------------------------------------------------
# NMOS bias of pcas and its resistors
# ---------------------------------------------------------------------------

proc cp_src::bias {} {
    variable rail
    set x 22.2
    set y50 6.0
    set y51 12.4

    # M50 source under M51 cascode, one pfix bar between them
    device nfet_01v8 xm50 $x $y50 {w 5 l 2 nf 16 guard 0 topc 1 botc 0 viagate 0}
    device nfet_01v8 xm51 $x $y51 {w 5 l 1 nf 16 guard 0 topc 1 botc 0 viagate 0}
    for {set k 0} {$k <= 16} {incr k} {
        set s50 [stripe $x 2 16 $k]
        set s51 [stripe $x 1 16 $k]
        if {$k % 2 == 0} {
            vwire metal1 $s50 [expr {$rail - 0.1}] [expr {$y50 - 2.6}] 0.23
            vwire metal1 $s51 9.2 [expr {$y51 - 2.6}] 0.23
        } else {
            vwire metal1 $s50 [expr {$y50 + 2.3}] 9.3 0.23
            vwire metal1 $s51 [expr {$y51 + 2.3}] 15.75 0.23
        }
    }
    hwire metal1 [stripe $x 2 16 1] [stripe $x 2 16 15] 9.25 0.5
    hwire metal1 [expr {[stripe $x 1 16 1] - 0.115}] [expr {[stripe $x 1 16 15] + 0.115}] 15.75 0.5

    # Gate lines out to the right
    hwire li [expr {[stripe $x 2 16 0] + 0.145}] 43.685 [expr {$y50 + 2.62}] 0.17
    gate_up 43.6 [expr {$y50 + 2.62}]
    hwire li [expr {[stripe $x 1 16 0] + 0.145}] 33.285 [expr {$y51 + 2.62}] 0.17
    gate_up 33.2 [expr {$y51 + 2.62}]

    # M50 dummies share its end sources, gates tied down to them
    set dummy {w 5 l 2 nf 1 guard 0 topc 0 botc 1 viagate 0}
    foreach {name side} {xm50_d0 -1 xm50_d1 1} {
        set xd [expr {$x + $side * 19.465}]
        device nfet_01v8 $name $xd [expr {$y50 - 0.31}] $dummy
        foreach k {0 1} {
            vwire metal1 [stripe $xd 2 1 $k] [expr {$rail - 0.1}] [expr {$y50 - 2.6}] 0.23
        }
        set outer [expr {$xd + $side * 1.145}]
        vwire li $outer [expr {$y50 - 3.015}] [expr {$y50 - 2.6}] 0.17
        hwire li [expr {min($outer, $xd) - 0.085}] [expr {max($outer, $xd) + 0.085}] [expr {$y50 - 2.93}] 0.17
    }

    # Resistors lie along x above M51
    device res_high_po_0p35 xr2 24.105 17.3 {l 16.1 guard 0} 90
    device res_high_po_0p35 xr1 43.68 17.3 {l 11.2 guard 0} 90

    # pbias from R2 to the pbias bus
    via1 33.235 17.3
    vwire metal2 33.235 17.3 20.3 0.32

    # ibias from M51 to R1 and the bottom edge
    hwire metal2 33.2 37.0 [expr {$y51 + 3.07}] 0.32
    vwire metal2 37.0 [expr {$y51 + 3.07}] 17.3 0.32
    via1 37.0 17.3
    vwire metal2 33.2 0 [expr {$y51 + 3.07}] 0.32
    pin ibias 33.2 bottom

    # nbias from M50 to R1, M3 and the bottom edge
    vwire metal2 43.6 0 17.3 0.32
    hwire metal2 43.6 50.36 17.3 0.32
    via1 50.36 17.3
    pin nbias 43.6 bottom
}

# ---------------------------------------------------------------------------
# Enable switches
# ---------------------------------------------------------------------------

proc cp_src::enable {} {
    variable rail
    variable width
    set small {l 0.15 nf 1 guard 0 topc 1 botc 0 viagate 0}

    # Switching gates kept inside their own tap rings
    ring p 45.2 3.3 52.0 8.0
    rect mcon 45.68 3.3 51.52 3.47
    rect metal1 45.2 [expr {$rail - 0.1}] 52.0 3.55
    ring n 49.3 10.3 55.0 14.6
    rect mcon 49.78 14.43 54.52 14.6

    device nfet_01v8 xm3 46.8 5.6 [list w 1 {*}$small]
    device nfet_01v8 xm5 50.3 5.6 [list w 0.5 {*}$small]
    device pfet_01v8 xm4 50.3 12.4 [list w 1 {*}$small]
    device pfet_01v8 xm52 53.8 12.4 [list w 1 {*}$small]

    # M3 pulls nbias down on enb
    vwire metal1 47.02 3.5 5.0 0.23
    via1 46.58 5.45
    hwire metal2 43.6 46.58 5.45 0.32
    hwire li 46.8 47.685 6.22 0.17
    gate_up 47.6 6.22

    # Enable inverter, drains joined in met1
    vwire metal1 50.08 3.5 5.3 0.23
    vwire metal1 50.52 5.5 11.8 0.23
    hwire li 50.3 51.185 5.97 0.17
    gate_up 51.1 5.97
    hwire li 50.3 51.185 13.04 0.17
    gate_up 51.1 13.04
    via1 50.52 7.3
    hwire metal2 47.6 50.52 7.3 0.32
    vwire metal2 47.6 6.67 7.3 0.32
    vwire metal2 48.6 0 7.3 0.32
    vwire metal2 51.1 0 13.49 0.32
    pin enb 48.6 bottom
    pin en 51.1 bottom

    # M52 pulls pbias up while disabled
    hwire li 52.915 53.8 13.04 0.17
    gate_up 53.0 13.04
    hwire metal2 51.1 53.0 13.49 0.32
    via1 54.02 12.3
    vwire metal2 54.02 12.3 20.3 0.32

    # vdd down the right edge to the PMOS sources
    foreach s {50.08 53.58} {
        vwire metal1 $s 12.6 14.6 0.23
    }
    rect metal1 49.3 14.3 $width 14.8
    rect metal1 63.2 14.3 $width 51.0
}

proc draw_cp_src {} {
    load cp_src
    cp_src::rails
    cp_src::pmos_rows
    cp_src::bias
    cp_src::enable
    select clear
}

# ---------------------------------------------------------------------------
# Group cp_switch: charge-pump current-steering switches
# ---------------------------------------------------------------------------

namespace eval cp_switch {
    variable ox 7.6
}

# ---------------------------------------------------------------------------
# Drawing helpers, x relative to the vcp axis
# ---------------------------------------------------------------------------

proc cp_switch::um {v} {
    return [format %.3fum [expr {round($v * 200) / 200.0}]]
}

proc cp_switch::rect {layer x1 y1 x2 y2} {
    variable ox
    box [um [expr {$x1 + $ox}]] [um $y1] [um [expr {$x2 + $ox}]] [um $y2]
    paint $layer
}

proc cp_switch::via {x y} {
    rect m1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc cp_switch::pin {name layer x1 y1 x2 y2} {
    variable ox
    box [um [expr {$x1 + $ox}]] [um $y1] [um [expr {$x2 + $ox}]] [um $y2]
    label $name FreeSans 0.3um 0 0 0 c $layer
    port make
}

# Single-finger device centred on cx, y is the diffusion edge beside the
# gate contact (bottom edge for side bot, top edge for side top). The kit
# generator leaves 0.13 um of poly (nfet) or 0.31 um of n-well (pfet)
# beyond the far diffusion edge, which fixes the offset of the instance.
proc cp_switch::mos {name model w l cx y side} {
    variable ox
    box 0um 0um 0um 0um
    set top [expr {$side eq "top"}]
    magic::gencell sky130::sky130_fd_pr__$model $name w $w l $l nf 1 \
        guard 0 topc $top botc [expr {!$top}]
    lassign [box values] x1 y1 x2 y2
    set width [expr {($x2 - $x1) / 200.0}]
    set height [expr {($y2 - $y1) / 200.0}]
    set margin [expr {[string match p* $model] ? 0.31 : 0.13}]
    if {$top} {
        set ylow [expr {$y - $w - $margin}]
    } else {
        set ylow [expr {$y + $w + $margin - $height}]
    }
    move to [um [expr {$cx + $ox - $width / 2}]] [um $ylow]
}

# Tap ring, outer edge given, 0.17 um wide; contacts stop 0.48 um short
# of each corner as the kit generator draws them
proc cp_switch::ring {diff cont x1 y1 x2 y2} {
    foreach layer [list $diff locali] {
        rect $layer $x1 $y1 $x2 [expr {$y1 + 0.17}]
        rect $layer $x1 [expr {$y2 - 0.17}] $x2 $y2
        rect $layer $x1 $y1 [expr {$x1 + 0.17}] $y2
        rect $layer [expr {$x2 - 0.17}] $y1 $x2 $y2
    }
    rect $cont [expr {$x1 + 0.48}] $y1 [expr {$x2 - 0.48}] [expr {$y1 + 0.17}]
    rect $cont [expr {$x1 + 0.48}] [expr {$y2 - 0.17}] [expr {$x2 - 0.48}] $y2
    rect $cont $x1 [expr {$y1 + 0.48}] [expr {$x1 + 0.17}] [expr {$y2 - 0.48}]
    rect $cont [expr {$x2 - 0.17}] [expr {$y1 + 0.48}] $x2 [expr {$y2 - 0.48}]
}

# Metal-1 strap over a straight run of tap contacts
proc cp_switch::strap {x1 y1 x2 y2} {
    rect mcon $x1 $y1 $x2 $y2
    rect m1 [expr {$x1 - 0.06}] [expr {$y1 - 0.06}] [expr {$x2 + 0.06}] [expr {$y2 + 0.06}]
}

# ---------------------------------------------------------------------------
# Cell cp_switch
# ---------------------------------------------------------------------------

proc draw_cp_switch {} {
    namespace eval cp_switch {
        load cp_switch
        select top cell
        select area
        delete

        # Row heights
        set nbottom   2.775
        set ptop      6.5
        set ngate     2.5
        set pgate     6.82
        set lift      7.42
        set dumptrack 4.5
        set outtrack  5.3

        # Supply rails
        rect m1 -7.6 0 7.6 2.0
        rect m1 -7.6 7.8 7.6 9.8

        # NMOS row, UP and DN mirrored about the vcp axis, dump at the ends
        mos xm55 nfet_01v8_lvt 1 0.15 -6.4 $nbottom bot
        mos xm53 nfet_01v8_lvt 1 0.15 -2.8 $nbottom bot
        mos xm65 nfet_01v8_lvt 0.42 0.15 0.22 $nbottom bot
        mos xm57 nfet_01v8_lvt 1 0.15 2.8 $nbottom bot
        mos xm59 nfet_01v8_lvt 1 0.15 6.4 $nbottom bot

        # PMOS row, each over its transmission-gate partner
        mos xm56 pfet_01v8_lvt 1 0.35 -6.4 $ptop top
        mos xm54 pfet_01v8_lvt 1 0.35 -2.8 $ptop top
        mos xm66 pfet_01v8_lvt 0.42 0.35 0.32 $ptop top
        mos xm58 pfet_01v8_lvt 1 0.35 2.8 $ptop top
        mos xm60 pfet_01v8_lvt 1 0.35 6.4 $ptop top

        # Guard rings, p-tap round the NMOS and n-tap round the PMOS
        ring psd psc -7.4 0.9 7.4 4.27
        strap -6.92 0.9 6.92 1.07
        strap -7.4 1.38 -7.23 3.79
        strap 7.23 1.38 7.4 3.79
        rect nwell -7.58 4.77 7.58 8.95
        ring nsd nsc -7.4 4.95 7.4 8.77
        strap -6.92 8.6 6.92 8.77
        strap -7.4 5.43 -7.23 8.29
        strap 7.23 5.43 7.4 8.29

        # Transmission-gate joins between the rows
        foreach x {-6.4 -2.8 2.8 6.4} {
            rect m1 [expr {$x - 0.435}] 3.775 [expr {$x - 0.105}] 5.5
            rect m1 [expr {$x + 0.105}] 3.775 [expr {$x + 0.435}] 5.5
        }
        rect m1 -0.115 3.195 0.115 6.08
        rect m1 0.325 3.195 0.755 6.46

        # Dump track, tapped on the axis
        rect m2 -6.67 [expr {$dumptrack - 0.15}] 6.67 [expr {$dumptrack + 0.15}]
        via -6.67 $dumptrack
        via 6.67 $dumptrack

        # pout, vcp and nout tracks
        rect m2 -6.13 [expr {$outtrack - 0.15}] -3.07 [expr {$outtrack + 0.15}]
        rect m2 -2.53 [expr {$outtrack - 0.15}] 2.53 [expr {$outtrack + 0.15}]
        rect m2 3.07 [expr {$outtrack - 0.15}] 6.13 [expr {$outtrack + 0.15}]
        foreach x {-6.13 -3.07 -2.53 0 2.53 3.07 6.13} {
            via $x $outtrack
        }

        # NMOS gate stubs
        rect m1 -6.4 2.385 -5.25 2.615
        rect m1 -3.85 2.385 -2.8 2.615
        rect m1 -1.4 2.385 0.22 2.615
        rect m1 2.8 2.385 3.85 2.615
        rect m1 5.25 2.385 6.4 2.615

        # Gate lines across both rows
        foreach x {-5.25 5.25} {
            rect m1 [expr {$x - 0.15}] $ngate [expr {$x + 0.15}] $pgate
        }
        foreach x {-3.85 3.85} {
            rect m1 [expr {$x - 0.15}] $ngate [expr {$x + 0.15}] 6.32
            via $x 6.32
            rect m2 [expr {$x - 0.16}] 6.32 [expr {$x + 0.16}] $lift
            via $x $lift
        }

        # PMOS gate stubs, outer pair lifted to clear the inner pair
        rect m1 -5.4 6.705 -2.8 6.935
        rect m1 2.8 6.705 5.4 6.935
        rect m1 -6.515 $pgate -6.285 $lift
        rect m1 6.285 $pgate 6.515 $lift
        rect m1 -6.515 7.305 -3.85 7.535
        rect m1 3.85 7.305 6.515 7.535
        rect m1 0.205 $pgate 0.435 $lift
        rect m1 -1.4 7.305 0.435 7.535
        via -1.4 $lift

        # rep off the enable gate, jogged clear of vcp
        via 0.64 6.3
        rect m2 0.48 6.15 1.7 6.45

        # Bottom ports
        foreach {name x} {upb -5.25 up -3.85 enb -1.4 dn 3.85 dnb 5.25} {
            rect m2 [expr {$x - 0.3}] 0 [expr {$x + 0.3}] 2.66
            via $x $ngate
            pin $name m2 [expr {$x - 0.3}] 0 [expr {$x + 0.3}] 0.6
        }
        rect m2 -0.3 0 0.3 [expr {$dumptrack + 0.16}]
        pin dump m2 -0.3 0 0.3 0.6

        # Top ports
        rect m2 -4.85 [expr {$outtrack - 0.15}] -4.25 9.8
        rect m2 4.25 [expr {$outtrack - 0.15}] 4.85 9.8
        rect m2 -0.3 [expr {$outtrack - 0.16}] 0.3 9.8
        rect m2 -1.7 [expr {$lift - 0.16}] -1.1 9.8
        rect m2 1.1 6.15 1.7 9.8
        foreach {name x} {pout -4.55 en -1.4 vcp 0 rep 1.4 nout 4.55} {
            pin $name m2 [expr {$x - 0.3}] 9.2 [expr {$x + 0.3}] 9.8
        }
        pin vss m1 -7.6 0 7.6 2.0
        pin vdd m1 -7.6 7.8 7.6 9.8
    }
}

# ---------------------------------------------------------------------------
# Group cp_amp: charge-pump replica error amplifier
# ---------------------------------------------------------------------------

namespace eval cp_amp {
    variable width  51.0
    variable height 22.85
    variable ntop   7.4
    variable pbot   15.65

    # Devices: name, model, finger width, length, fingers, left diffusion
    # edge, nets of the contact strips from the left, gate net

    # NMOS input pair, ABBA with end dummies
    variable npair {
        {xm67_dl  nfet_01v8_lvt  2 1    1   1.000 {vss vss} vss}
        {xm67_0   nfet_01v8_lvt  2 1    1   2.920 {ea1 eatn} rep}
        {xm68_0   nfet_01v8_lvt  2 1    1   4.840 {eatn ea2} vcp}
        {xm68_1   nfet_01v8_lvt  2 1    1   6.760 {ea2 eatn} vcp}
        {xm67_1   nfet_01v8_lvt  2 1    1   8.680 {eatn ea1} rep}
        {xm67_dr  nfet_01v8_lvt  2 1    1  10.600 {vss vss} vss}
    }

    # Tail and ptail sinks side by side
    variable ntail {
        {xm69     nfet_01v8      5 2    2  12.520 {vss eatn vss} nbias}
        {xm85     nfet_01v8      5 2    2  17.730 {vss ptail vss} nbias}
    }

    # NMOS mirror pairs side by side, end dummies
    variable nmirror {
        {xm74_dl  nfet_01v8      2 2    1  22.940 {vss vss} vss}
        {xm74     nfet_01v8      2 2    1  25.860 {vss ea5} ea5}
        {xm75     nfet_01v8      2 2    1  28.780 {pbias vss} ea5}
        {xm80     nfet_01v8      2 2    1  31.700 {vss pbias} ea3}
        {xm79     nfet_01v8      2 2    1  34.620 {ea3 vss} ea3}
        {xm81     nfet_01v8      2 2    1  37.540 {vss ea4} ea4}
        {xm82     nfet_01v8      2 2    1  40.460 {ea6 vss} ea4}
        {xm82_dr  nfet_01v8      2 2    1  43.380 {vss vss} vss}
    }

    # PMOS mirror pairs side by side, end dummies
    variable pmirror {
        {xm70_dl  pfet_01v8_lvt  2 2    1   1.000 {vdd vdd} vdd}
        {xm70     pfet_01v8_lvt  2 2    1   3.920 {vdd ea1} ea1}
        {xm71     pfet_01v8_lvt  2 2    1   6.840 {pbias vdd} ea1}
        {xm72     pfet_01v8_lvt  2 2    1   9.760 {vdd ea2} ea2}
        {xm73     pfet_01v8_lvt  2 2    1  12.680 {ea5 vdd} ea2}
        {xm84     pfet_01v8_lvt  2 2    1  15.600 {vdd pbias} ea6}
        {xm83     pfet_01v8_lvt  2 2    1  18.520 {ea6 vdd} ea6}
        {xm83_dr  pfet_01v8_lvt  2 2    1  21.440 {vdd vdd} vdd}
    }

    # Enable switch, ptail diode and tail. M86 and M78 use four 5 um
    # fingers instead of two of 10 um, which keeps the PMOS row as tall
    # as the NMOS tails.
    variable ptail_bias {
        {xm87     pfet_01v8      1 0.15 1  25.260 {vdd ptail} en}
        {xm86     pfet_01v8      5 1    4  27.230 {vdd ptail vdd ptail vdd} ptail}
        {xm78     pfet_01v8      5 1    4  33.020 {vdd eatp vdd eatp vdd} ptail}
    }

    # PMOS input pair, ABBA with end dummies
    variable ppair {
        {xm76_dl  pfet_01v8_lvt  4 1    1  38.810 {vdd vdd} vdd}
        {xm76_0   pfet_01v8_lvt  4 1    1  40.730 {ea3 eatp} rep}
        {xm77_0   pfet_01v8_lvt  4 1    1  42.650 {eatp ea4} vcp}
        {xm77_1   pfet_01v8_lvt  4 1    1  44.570 {ea4 eatp} vcp}
        {xm76_1   pfet_01v8_lvt  4 1    1  46.490 {eatp ea3} rep}
        {xm76_dr  pfet_01v8_lvt  4 1    1  48.410 {vdd vdd} vdd}
    }

    # Channel tracks on metal 1, ordered so that no riser from one row
    # crosses a riser of another net from the other row
    variable tracks {
        eatn 8.25  ea5 8.75   nbias 9.25  ea4 9.75   rep 10.25
        vcp 10.75  ea2 11.25  pbias 11.75 ea1 12.25  en 12.75
        ptail 13.25 ea6 13.75 ea3 14.25   eatp 14.75
    }

    # Ports, placed over dummies or rail-side strips
    variable ports {
        nbias 16.4 bot  vcp 24.05 bot  rep 25.5 bot
        pbias 20.65 top en 25.0 top    ptail 27.0 top
    }
}

# ---------------------------------------------------------------------------
# Drawing helpers
# ---------------------------------------------------------------------------

proc cp_amp::um {v} {
    return [format %.3fum [expr {round($v * 200) / 200.0}]]
}

proc cp_amp::rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc cp_amp::via {x y} {
    foreach layer {m1 m2} {
        rect $layer [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    }
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc cp_amp::pin {name layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name FreeSans 0.3um 0 0 0 c $layer
    port make
}

# Device by its left diffusion edge; y is the diffusion edge beside the
# gate contact. The kit generator leaves 0.13 um of poly (nfet) or
# 0.31 um of n-well (pfet) beyond the far diffusion edge.
proc cp_amp::mos {name model w l nf x y side} {
    box 0um 0um 0um 0um
    set top [expr {$side eq "top"}]
    magic::gencell sky130::sky130_fd_pr__$model $name w $w l $l nf $nf \
        guard 0 topc $top botc [expr {!$top}]
    lassign [box values] x1 y1 x2 y2
    set height [expr {($y2 - $y1) / 200.0}]
    set margin [expr {[string match p* $model] ? 0.31 : 0.13}]
    if {$top} {
        set ylow [expr {$y - $w - $margin}]
    } else {
        set ylow [expr {$y + $w + $margin - $height}]
    }
    set xlow [expr {$x + ($nf * ($l + 0.29) + 0.29) / 2 - ($x2 - $x1) / 400.0}]
    move to [um $xlow] [um $ylow]
}

# Riser on metal 2 from a device contact to the track of its net
proc cp_amp::riser {net x y} {
    variable tracks
    variable span
    set ytrack [dict get $tracks $net]
    via $x $y
    rect m2 [expr {$x - 0.15}] [expr {min($y, $ytrack)}] [expr {$x + 0.15}] [expr {max($y, $ytrack)}]
    via $x $ytrack
    dict lappend span $net $x
}

# Tap strip 0.17 um wide, contacts kept back from each end
proc cp_amp::tapstrip {diff cont x1 y1 x2 y2 {inset 0.2}} {
    rect $diff $x1 $y1 $x2 $y2
    rect locali $x1 $y1 $x2 $y2
    if {$x2 - $x1 > $y2 - $y1} {
        rect $cont [expr {$x1 + $inset}] $y1 [expr {$x2 - $inset}] $y2
    } else {
        rect $cont $x1 [expr {$y1 + $inset}] $x2 [expr {$y2 - $inset}]
    }
}

# One device row with its risers, rail straps and dummy ties
proc cp_amp::row {devices side} {
    variable ntop
    variable pbot
    foreach device $devices {
        lassign $device name model w l nf x nets gate
        set pitch [expr {$l + 0.29}]
        if {$side eq "top"} {
            set rail vss
            set edge $ntop
            set dir 1
            mos $name $model $w $l $nf $x $ntop top
        } else {
            set rail vdd
            set edge $pbot
            set dir -1
            mos $name $model $w $l $nf $x $pbot bot
        }
        set far [expr {$edge - $dir * $w}]
        set pad [expr {$edge + $dir * ([string match p* $model] ? 0.32 : 0.275)}]
        set railedge [expr {$dir > 0 ? 2.0 : 20.85}]

        # Contact strips
        set k 0
        foreach net $nets {
            set xs [expr {$x + 0.145 + $k * $pitch}]
            if {$net eq $rail} {
                rect m1 [expr {$xs - 0.115}] $railedge [expr {$xs + 0.115}] $far
            } else {
                riser $net $xs [expr {$edge - $dir * 0.16}]
            }
            incr k
        }

        # Gate contacts
        set xg0 [expr {$x + 0.29 + $l / 2.0}]
        set xg1 [expr {$xg0 + ($nf - 1) * $pitch}]
        if {$nf > 1} {
            rect m1 $xg0 [expr {$pad - 0.115}] $xg1 [expr {$pad + 0.115}]
        }
        if {$gate eq $rail} {
            set xs1 [expr {$x + 0.145 + $nf * $pitch}]
            set ya [expr {$edge - $dir * 0.3}]
            set yb [expr {$pad + $dir * 0.115}]
            rect m1 [expr {$x + 0.03}] [expr {min($ya, $yb)}] [expr {$xs1 + 0.115}] [expr {max($ya, $yb)}]
        } elseif {$l < 0.5} {
            # Short gate: contact taken out sideways past the source strip
            set xt [expr {$xg0 - 0.6}]
            rect m1 [expr {$xt - 0.16}] [expr {$pad - 0.115}] $xg0 [expr {$pad + 0.115}]
            riser $gate $xt [expr {$pad + $dir * 0.1}]
        } else {
            riser $gate $xg0 [expr {$pad + $dir * 0.1}]
        }
    }
}

# ---------------------------------------------------------------------------
# Cell cp_amp
# ---------------------------------------------------------------------------

proc draw_cp_amp {} {
    namespace eval cp_amp {
        load cp_amp
        select top cell
        select area
        delete
        set span {}

        # Supply rails with substrate and well taps beneath
        rect m1 0 0 $width 2.0
        rect m1 0 20.85 $width $height
        tapstrip psd psc 0.3 0.9 [expr {$width - 0.3}] 1.07
        rect mcon 0.5 0.9 [expr {$width - 0.5}] 1.07
        rect nwell 0.1 14.3 [expr {$width - 0.1}] 21.85
        tapstrip nsd nsc 0.3 21.5 [expr {$width - 0.3}] 21.67
        rect mcon 0.5 21.5 [expr {$width - 0.5}] 21.67

        # NMOS row under the PMOS loads, PMOS row over the NMOS loads
        row [concat $npair $ntail $nmirror] top
        row [concat $pmirror $ptail_bias $ppair] bot

        # Guard ring round the enable switch
        tapstrip nsd nsc 24.79 14.55 24.96 21.67 0.48
        tapstrip nsd nsc 26.29 14.55 26.46 21.67 0.48
        tapstrip nsd nsc 24.79 14.55 26.46 14.72 0.48

        # Ports
        foreach {net x edge} $ports {
            set ytrack [dict get $tracks $net]
            if {$edge eq "bot"} {
                rect m2 [expr {$x - 0.3}] 0 [expr {$x + 0.3}] 0.6
                rect m2 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] $ytrack
                pin $net m2 [expr {$x - 0.3}] 0 [expr {$x + 0.3}] 0.6
            } else {
                rect m2 [expr {$x - 0.3}] [expr {$height - 0.6}] [expr {$x + 0.3}] $height
                rect m2 [expr {$x - 0.15}] $ytrack [expr {$x + 0.15}] $height
                pin $net m2 [expr {$x - 0.3}] [expr {$height - 0.6}] [expr {$x + 0.3}] $height
            }
            via $x $ytrack
            dict lappend span $net $x
        }

        # Channel tracks
        dict for {net xs} $span {
            set y [dict get $tracks $net]
            set xs [lsort -real $xs]
            rect m1 [expr {[lindex $xs 0] - 0.16}] [expr {$y - 0.15}] \
                [expr {[lindex $xs end] + 0.16}] [expr {$y + 0.15}]
        }

        pin vss m1 0 0 $width 2.0
        pin vdd m1 0 20.85 $width $height
    }
}

# ---------------------------------------------------------------------------
# Group cp_buffer: cascoded unity-gain buffer holding dump at vcp
# ---------------------------------------------------------------------------

namespace eval cp_buffer {
    variable pitch   3.3
    variable finger  1.29
    variable width   63.7
    variable height  49.45
    variable rail    2.0
    variable xn      2.65
    variable xp      30.25
    variable taps    {0.45 21.35 28.05 63.25}
    variable split   5
    variable extra   1.1
    variable lines   {nbias 22.6 vcp 24.0 dump 25.4 ptail 26.8}
}

# Drawing helpers

proc cp_buffer::um {v} {
    return [format %.3fum [expr {round($v * 200.0) / 200.0}]]
}

proc cp_buffer::rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc cp_buffer::via {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc cp_buffer::line {net} {
    variable lines
    return [dict get $lines $net]
}

# One nf=2 unit, placed by its diffusion centre. The kit shifts a device
# with poly contacts on one side only, so the origin is offset to match.
proc cp_buffer::unit {name dev x yc w side} {
    set off [expr {[string index $dev 0] eq "n" ? 0.155 : 0.18}]
    switch $side {
        t {set opts {topc 1 botc 0}; set dy $off}
        b {set opts {topc 0 botc 1}; set dy [expr {-$off}]}
        d {set opts {topc 1 botc 1 viasrc 0 viadrn 0 viagate 0}; set dy 0}
    }
    box 0um 0um 0um 0um
    magic::gencell sky130::sky130_fd_pr__$dev $name w $w l 1 nf 2 guard 0 {*}$opts
    set def [instance list celldef $name]
    select cell $name
    delete
    getcell $def child 0 0 parent [um $x] [um [expr {$yc + $dy}]]
    identify $name
    select clear
}

# Stripe extension and jumper between stacked stripes
proc cp_buffer::ext {x y1 y2} {
    rect metal1 [expr {$x - 0.115}] $y1 [expr {$x + 0.115}] $y2
}

proc cp_buffer::jump {x ylow yhigh} {
    rect metal1 [expr {$x - 0.16}] [expr {$ylow - 0.4}] [expr {$x + 0.16}] $ylow
    rect metal1 [expr {$x - 0.16}] $yhigh [expr {$x + 0.16}] [expr {$yhigh + 0.4}]
    rect metal2 [expr {$x - 0.16}] [expr {$ylow - 0.4}] [expr {$x + 0.16}] [expr {$yhigh + 0.4}]
    via $x [expr {$ylow - 0.2}]
    via $x [expr {$yhigh + 0.2}]
}

# Bar run out to its channel line
proc cp_buffer::feed {net x1 x2 y1 y2} {
    rect metal1 $x1 $y1 $x2 $y2
    via [line $net] [expr {($y1 + $y2) / 2.0}]
}

# One node tied across units on a met2 track
proc cp_buffer::bus {xs y} {
    foreach x $xs {
        rect metal1 [expr {$x - 0.16}] [expr {$y - 0.2}] [expr {$x + 0.16}] [expr {$y + 0.2}]
        via $x $y
    }
    set xs [lsort -real $xs]
    rect metal2 [expr {[lindex $xs 0] - 0.16}] [expr {$y - 0.2}] [expr {[lindex $xs end] + 0.16}] [expr {$y + 0.2}]
}

# Tap strip with its contact row, optionally strapped to a met1 rail
proc cp_buffer::tap {kind x1 y1 x2 y2 {strap 0}} {
    set cont [expr {$kind eq "nsd" ? "nsc" : "psc"}]
    set vertical [expr {($y2 - $y1) > ($x2 - $x1)}]
    rect $kind $x1 $y1 $x2 $y2
    if {$vertical} {
        set xc [expr {($x1 + $x2) / 2.0}]
        rect $cont [expr {$xc - 0.085}] [expr {$y1 + 0.2}] [expr {$xc + 0.085}] [expr {$y2 - 0.2}]
        rect locali [expr {$xc - 0.165}] [expr {$y1 + 0.1}] [expr {$xc + 0.165}] [expr {$y2 - 0.1}]
    } else {
        set yc [expr {($y1 + $y2) / 2.0}]
        rect $cont [expr {$x1 + 0.2}] [expr {$yc - 0.085}] [expr {$x2 - 0.2}] [expr {$yc + 0.085}]
        rect locali [expr {$x1 + 0.1}] [expr {$yc - 0.165}] [expr {$x2 - 0.1}] [expr {$yc + 0.165}]
        if {$strap} {
            rect mcon [expr {$x1 + 0.2}] [expr {$yc - 0.085}] [expr {$x2 - 0.2}] [expr {$yc + 0.085}]
        }
    }
}

proc cp_buffer::pin {name layer x1 y1 x2 y2 index} {
    rect $layer $x1 $y1 $x2 $y2
    label $name FreeSans 0.3um 0 0 0 c $layer
    port make $index
}

# Unit centre; a wide row opens a gap at its centre for a tap column
proc cp_buffer::pos {x0 i {split 99}} {
    variable pitch
    variable extra
    return [expr {$x0 + $i * $pitch + ($i >= $split ? $extra : 0)}]
}

# Matched row: D dummy, A and B the two devices, - empty. Dummies carry
# no met1 and are shorted in li to the side tap, so met1 bars pass over.
proc cp_buffer::row {pattern x0 yb w dev names sides {split 99}} {
    set yc [expr {$yb + $w / 2.0}]
    set count [dict create A 0 B 0 D 0]
    set xs [dict create A {} B {} D {}]
    set i 0
    foreach c [split $pattern ""] {
        set x [pos $x0 $i $split]
        incr i
        if {$c eq "-"} continue
        set k [dict get $count $c]
        dict incr count $c
        dict lappend xs $c $x
        if {$c eq "D"} {
            unit [dict get $names D]_$k $dev $x $yc $w d
        } else {
            unit [dict get $names $c]_$k $dev $x $yc $w [dict get $sides $c]
        }
    }
    return $xs
}

proc cp_buffer::dummies {xs yb yt k xleft xright} {
    set e [expr {$k eq "n" ? 0.36 : 0.405}]
    set xl [lindex $xs 0]
    set xr [lindex $xs end]
    rect locali [expr {$xleft - 0.165}] [expr {$yb - $e}] [expr {$xl + 1.375}] [expr {$yt + $e}]
    rect locali [expr {$xr - 1.375}] [expr {$yb - $e}] [expr {$xright + 0.165}] [expr {$yt + $e}]
}

proc cp_buffer::outer {xs} {
    variable finger
    set out {}
    foreach x $xs {lappend out [expr {$x - $finger}] [expr {$x + $finger}]}
    return $out
}

# NMOS-input half: PMOS mirror and cascode over NMOS cascode, pair and tail
proc cp_buffer::nmos_input {} {
    variable xn
    variable height
    variable rail
    variable taps
    set h $height
    set top [expr {$h - $rail}]
    set xl [lindex $taps 0]
    set xr [lindex $taps 1]
    set a [pos $xn 1]
    set z [pos $xn 4]

    # Mirror and cascode rows share one ABBA order with dummies at both
    # ends, so each cascode sits directly over its mirror device
    set r1 [row DABBAD $xn 36.85 10 pfet_01v8 {A xm91 B xm92 D xdm91} {A b B b}]
    set r2 [row DABBAD $xn 25.55 10 pfet_01v8_lvt {A xm100 B xm101 D xdm100} {A t B t}]

    # Cascodes over the input pair in the same ABBA order
    set r3 [row DABBAD $xn 13.95 10 nfet_01v8_lvt {A xm98 B xm99 D xdm98} {A b B b}]
    set r4 [row DABBAD $xn 10.15 2.5 nfet_01v8 {A xm88 B xm89 D xdm88} {A t B b}]

    # Tail under the pair, one unit under each pair unit
    set r5 [row -AAAA- $xn 2.6 6.25 nfet_01v8 {A xm90} {A t}]

    # Dummy straps
    dummies [dict get $r1 D] 36.85 46.85 p $xl $xr
    dummies [dict get $r2 D] 25.55 35.55 p $xl $xr
    dummies [dict get $r3 D] 13.95 23.95 n $xl $xr
    dummies [dict get $r4 D] 10.15 12.65 n $xl $xr

    # Supply stripes
    set a1 [concat [dict get $r1 A] [dict get $r1 B]]
    foreach x [outer $a1] {ext $x 46.75 [expr {$top + 0.1}]}
    foreach x [dict get $r5 A] {ext $x [expr {$rail - 0.1}] 2.7}

    # Internal nodes tied across the interdigitated units
    bus [dict get $r1 A] 40.0
    bus [dict get $r1 B] 41.0
    bus [dict get $r3 A] 18.0
    bus [dict get $r3 B] 19.0
    bus [outer [dict get $r5 A]] 5.5

    # bf1 bar between mirror and cascode, diode strap from xm100
    set a2 [concat [dict get $r2 A] [dict get $r2 B]]
    rect metal1 [expr {$a - 1.405}] 35.755 [expr {$z + 1.405}] 36.645
    foreach x $a1 {jump $x 35.55 36.85}
    foreach x [outer [dict get $r2 A]] {ext $x 35.45 35.85}

    # dump bar across the well edge, bf1 jumpers over it
    set xb [lindex [dict get $r2 B] 0]
    feed dump [expr {$xb - 1.405}] [expr {[line dump] + 0.3}] 24.6 24.9
    foreach x [outer [dict get $r2 B]] {ext $x 24.6 25.65; ext $x 23.85 24.9}
    foreach x [outer [dict get $r2 A]] {jump $x 23.95 25.55}

    # vcp bar under the cascodes
    feed vcp [expr {$a - 1.125}] [expr {[line vcp] + 0.3}] 12.81 13.79
    foreach x $a2 {jump $x 12.65 13.95}

    # Pair gate dump, tail gate nbias, bftn jumpers
    set xb [lindex [dict get $r4 B] 0]
    feed dump [expr {$xb - 1.125}] [expr {[line dump] + 0.3}] 9.69 9.99
    feed nbias [expr {$a - 1.125}] [expr {[line nbias] + 0.3}] 9.01 9.31
    foreach x [outer $a2] {jump $x 8.85 10.15}

    # Taps: n-well strips down to the well edge, substrate strips up to it
    foreach x [list $xl $xr] {
        tap nsd [expr {$x - 0.25}] 25.1 [expr {$x + 0.25}] [expr {$h - 0.7}]
        tap psd [expr {$x - 0.25}] 0.7 [expr {$x + 0.25}] 24.25
    }
    rect nwell 0 24.75 [expr {$xr + 0.65}] $h
}

# PMOS-input half: tail and pair over PMOS cascode, NMOS cascode and mirror
proc cp_buffer::pmos_input {} {
    variable xp
    variable split
    variable height
    variable width
    variable rail
    variable taps
    set h $height
    set top [expr {$h - $rail}]
    set xl [lindex $taps 2]
    set xr [lindex $taps 3]
    set a [pos $xp 1 $split]
    set z [pos $xp 8 $split]
    set xm [expr {([pos $xp 4 $split] + [pos $xp 5 $split]) / 2.0}]

    # Tail over the pair, one unit over each pair unit
    set r1 [row -AAAAAAAA- $xp 34.35 12.5 pfet_01v8 {A xm95} {A b} $split]

    # Pair and cascodes in ABBAABBA, dummies at both ends, each cascode
    # directly under its pair device
    set r2 [row DABBAABBAD $xp 30.55 2.5 pfet_01v8 {A xm93 B xm94 D xdm93} {A b B t} $split]
    set r3 [row DABBAABBAD $xp 19.25 10 pfet_01v8_lvt {A xm102 B xm103 D xdm102} {A t B t} $split]

    # NMOS cascode over its mirror in the same order
    set r4 [row DABBAABBAD $xp 15.15 2.5 nfet_01v8_lvt {A xm104 B xm105 D xdm104} {A b B b} $split]
    set r5 [row DABBAABBAD $xp 11.35 2.5 nfet_01v8 {A xm96 B xm97 D xdm96} {A t B t} $split]

    # Dummy straps
    dummies [dict get $r2 D] 30.55 33.05 p $xl $xr
    dummies [dict get $r3 D] 19.25 29.25 p $xl $xr
    dummies [dict get $r4 D] 15.15 17.65 n $xl $xr
    dummies [dict get $r5 D] 11.35 13.85 n $xl $xr

    # Supply stripes
    set act [concat [dict get $r2 A] [dict get $r2 B]]
    foreach x [dict get $r1 A] {ext $x 46.75 [expr {$top + 0.1}]}
    foreach x [outer $act] {ext $x [expr {$rail - 0.1}] 11.45}

    # Internal nodes tied across the interdigitated units
    bus [outer [dict get $r1 A]] 40.0
    bus [dict get $r3 A] 23.5
    bus [dict get $r3 B] 24.5
    bus [dict get $r5 A] 11.85
    bus [dict get $r5 B] 12.55

    # Tail gate ptail, pair gate dump, bftp jumpers
    feed ptail [expr {[line ptail] - 0.3}] [expr {$z + 1.125}] 33.845 34.145
    set xb [lindex [dict get $r2 B] end]
    feed dump [expr {[line dump] - 0.3}] [expr {$xb + 1.125}] 33.255 33.555
    foreach x [outer $act] {jump $x 33.05 34.35}

    # vcp bar over the cascodes
    feed vcp [expr {[line vcp] - 0.3}] [expr {$z + 1.125}] 29.455 30.345
    foreach x $act {jump $x 29.25 30.55}

    # dump bar across the well edge, bf3 jumpers over it
    feed dump [expr {[line dump] - 0.3}] [expr {$xb + 1.405}] 18.3 18.6
    foreach x [outer [dict get $r3 B]] {ext $x 18.3 19.35; ext $x 17.55 18.6}
    foreach x [outer [dict get $r3 A]] {jump $x 17.65 19.25}

    # bf3 bar between cascode and mirror, diode strap from xm104
    rect metal1 [expr {$a - 1.405}] 14.01 [expr {$z + 1.405}] 14.99
    foreach x $act {jump $x 13.85 15.15}
    foreach x [outer [dict get $r4 A]] {ext $x 14.8 15.25}

    # Taps at both sides and in the centre gap, for latch-up distance
    foreach x [list $xl $xm $xr] {
        tap nsd [expr {$x - 0.25}] 18.8 [expr {$x + 0.25}] [expr {$h - 0.7}]
        tap psd [expr {$x - 0.25}] 0.7 [expr {$x + 0.25}] 17.95
    }
    rect nwell [expr {$xl - 0.65}] 18.45 $width $h
}

# Rails, supply taps and channel lines
proc cp_buffer::frame {nets} {
    variable width
    variable height
    variable rail
    set w $width
    set h $height
    rect nwell 0 [expr {$h - 2.5}] $w $h
    tap nsd 0.2 [expr {$h - 1.3}] [expr {$w - 0.2}] [expr {$h - 0.7}] 1
    tap psd 0.2 0.7 [expr {$w - 0.2}] 1.3 1

    foreach {net y1 y2 index} {vcp 0 30.645 1 dump 0 33.705 3 nbias 0 9.46 4 ptail 33.695 49.45 6} {
        if {$net ni $nets} continue
        set x [line $net]
        rect metal2 [expr {$x - 0.3}] $y1 [expr {$x + 0.3}] $y2
        set ye [expr {$y1 == 0 ? 0 : $h - 0.6}]
        pin $net metal2 [expr {$x - 0.3}] $ye [expr {$x + 0.3}] [expr {$ye + 0.6}] $index
    }
    pin vss metal1 0 0 $w $rail 2
    pin vdd metal1 0 [expr {$h - $rail}] $w $h 5
}

proc draw_cp_buffer {} {
    load cp_buffer
    cp_buffer::nmos_input
    cp_buffer::pmos_input
    cp_buffer::frame {vcp dump nbias ptail}
}

# ---------------------------------------------------------------------------
# Top level: placement, capacitors, wiring and ports
# ---------------------------------------------------------------------------

namespace eval cp_top {
    variable place  {}
    variable shapes {}
    variable wire   0.5
}

# Coordinates in um on the 0.005 um grid
proc cp_top::um {v} {
    format %.3fum [expr {round($v * 200.0) / 200.0}]
}

proc cp_top::rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    magic::paint $layer
}

proc cp_top::record {net layer x1 y1 x2 y2} {
    variable shapes
    lappend shapes [list $net $layer $x1 $y1 $x2 $y2]
}

proc cp_top::internal {box} {
    set out {}
    foreach v $box {lappend out [expr {$v * 0.005}]}
    return $out
}

proc cp_top::bbox {cell} {
    load $cell
    select top cell
    set b [internal [select bbox]]
    select clear
    return $b
}

# ---------------------------------------------------------------------------
# Instances, flipped upside down on request
# ---------------------------------------------------------------------------

proc cp_top::place {inst cell x y {flip 0}} {
    variable place
    lassign [bbox $cell] -> -> width height
    load chargepump
    box [um $x] [um $y] [um $x] [um $y]
    getcell $cell
    if {$flip} {upsidedown}
    identify $inst
    select clear
    dict set place $inst [list $cell $x $y $flip $width $height]
}

proc cp_top::to_top {inst x1 y1 x2 y2} {
    variable place
    lassign [dict get $place $inst] cell ox oy flip width height
    if {$flip} {
        list [expr {$ox + $x1}] [expr {$oy + $height - $y2}] [expr {$ox + $x2}] [expr {$oy + $height - $y1}]
    } else {
        list [expr {$ox + $x1}] [expr {$oy + $y1}] [expr {$ox + $x2}] [expr {$oy + $y2}]
    }
}

# Rectangle of a labelled port, in top-level um
proc cp_top::pad {inst port} {
    variable place
    set cell [lindex [dict get $place $inst] 0]
    load $cell
    box 0 0 0 0
    findlabel $port
    set r [internal [box values]]
    load chargepump
    to_top $inst {*}$r
}

# x of a port's centre inside its own cell
proc cp_top::child_x {cell port} {
    load $cell
    box 0 0 0 0
    findlabel $port
    lassign [internal [box values]] x1 -> x2
    load chargepump
    expr {($x1 + $x2) / 2}
}

proc cp_top::pad_centre {inst port} {
    lassign [pad $inst $port] x1 y1 x2 y2
    list [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}]
}

# True where a child holds no met2 in a box of its own coordinates
proc cp_top::m2_free {cell x1 y1 x2 y2} {
    load $cell
    box [um $x1] [um $y1] [um $x2] [um $y2]
    select clear
    select area metal2
    set hit [lindex [what -list] 0]
    select clear
    load chargepump
    expr {[llength $hit] == 0}
}

# ---------------------------------------------------------------------------
# Wires: met3 runs along x, met4 along y
# ---------------------------------------------------------------------------

proc cp_top::m3 {net x1 x2 y {w 0}} {
    variable wire
    if {$w == 0} {set w $wire}
    set h [expr {$w / 2.0}]
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    rect met3 [expr {$x1 - $h}] [expr {$y - $h}] [expr {$x2 + $h}] [expr {$y + $h}]
    record $net met3 [expr {$x1 - $h}] [expr {$y - $h}] [expr {$x2 + $h}] [expr {$y + $h}]
}

proc cp_top::m4 {net x y1 y2 {w 0}} {
    variable wire
    if {$w == 0} {set w $wire}
    set h [expr {$w / 2.0}]
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    rect met4 [expr {$x - $h}] [expr {$y1 - $h}] [expr {$x + $h}] [expr {$y2 + $h}]
    record $net met4 [expr {$x - $h}] [expr {$y1 - $h}] [expr {$x + $h}] [expr {$y2 + $h}]
}

proc cp_top::via3 {x y} {
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# met2 pad to met4: via2 and via3 stacked on a met3 square
proc cp_top::stack {net x y} {
    rect met3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    record $net met3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    via3 $x $y
}

# One net: a met3 trunk at y, met4 drops to pads and to met4 targets.
# Members: {pad INST PORT}, {m4 X Y} for a met4 target, {via X} for a met4
# wire from another trunk, {reach X} to stretch the trunk.
proc cp_top::route {net y members} {
    set xs {}
    foreach m $members {
        switch -- [lindex $m 0] {
            pad {
                lassign $m -> inst port
                lassign [pad_centre $inst $port] x py
                stack $net $x $py
                m4 $net $x $py $y
                via3 $x $y
                lappend xs $x
            }
            m4 {
                lassign $m -> x ty
                m4 $net $x $ty $y
                via3 $x $y
                lappend xs $x
            }
            via {
                via3 [lindex $m 1] $y
                lappend xs [lindex $m 1]
            }
            reach {
                lappend xs [lindex $m 1]
            }
        }
    }
    set xs [lsort -real $xs]
    m3 $net [lindex $xs 0] [lindex $xs end] $y
}

# ---------------------------------------------------------------------------
# Supply rails: met3 strap over a child's met1 or met2 rail
# ---------------------------------------------------------------------------
# The strap keeps clear of the pad row on the rail's outer edge, and each via
# tap down to met1 is put only where the child has no met2 nearby.

proc cp_top::rail {inst net layer edge x1 x2 {clear 1.0}} {
    variable place
    lassign [dict get $place $inst] cell ox oy flip width height
    lassign [pad $inst $net] rx1 ry1 rx2 ry2
    if {$edge eq "bottom"} {
        set sy1 [expr {$ry1 + $clear}]
        set sy2 $ry2
    } else {
        set sy1 $ry1
        set sy2 [expr {$ry2 - $clear}]
    }
    rect met3 $x1 $sy1 $x2 $sy2
    record $net met3 $x1 $sy1 $x2 $sy2
    set ty1 [expr {$sy1 + 0.1}]
    set ty2 [expr {$sy2 - 0.1}]
    for {set x [expr {$rx1 + 0.5}]} {$x + 1.0 < $rx2 - 0.5} {set x [expr {$x + 2.0}]} {
        set tx2 [expr {$x + 1.0}]
        if {$layer eq "met1"} {
            # tap box with its halo, in the child's coordinates
            if {$flip} {
                set cy1 [expr {$oy + $height - $ty2}]
                set cy2 [expr {$oy + $height - $ty1}]
            } else {
                set cy1 [expr {$ty1 - $oy}]
                set cy2 [expr {$ty2 - $oy}]
            }
            if {![m2_free $cell [expr {$x - $ox - 0.4}] [expr {$cy1 - 0.4}] \
                    [expr {$tx2 - $ox + 0.4}] [expr {$cy2 + 0.4}]]} continue
            rect met2 $x $ty1 $tx2 $ty2
            rect via1 [expr {$x + 0.06}] [expr {$ty1 + 0.06}] [expr {$tx2 - 0.06}] [expr {$ty2 - 0.06}]
        }
        rect via2 [expr {$x + 0.06}] [expr {$ty1 + 0.06}] [expr {$tx2 - 0.06}] [expr {$ty2 - 0.06}]
    }
    list $x1 $sy1 $x2 $sy2
}

# Port on a top-level rectangle, in the schematic's order
proc cp_top::pin_port {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    magic::label $name FreeSans 0.5um 0 0 0 c $layer
    magic::port make
}

# MIM capacitor by the kit's generator, lower-left corner at x y
proc cp_top::cap {name w l x y} {
    load chargepump
    box [um $x] [um $y] [um $x] [um $y]
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $w l $l
    select clear
}

# via3 over a met3 and met4 overlap
proc cp_top::via3_area {x1 y1 x2 y2} {
    rect via3 [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
}

# met4 strap from one met3 strap to another, with vias at both ends
proc cp_top::tie {net x w strap1 strap2} {
    lassign $strap1 -> a1 -> a2
    lassign $strap2 -> b1 -> b2
    set x1 [expr {$x - $w / 2.0}]
    set x2 [expr {$x + $w / 2.0}]
    set y1 [expr {min($a1, $b1)}]
    set y2 [expr {max($a2, $b2)}]
    rect met4 $x1 $y1 $x2 $y2
    record $net met4 $x1 $y1 $x2 $y2
    via3_area $x1 $a1 $x2 $a2
    via3_area $x1 $b1 $x2 $b2
}

# Pad straight down or up to y on met4
proc cp_top::drop {net inst port y} {
    lassign [pad_centre $inst $port] px py
    stack $net $px $py
    m4 $net $px $py $y
}

# Shorts and close calls between recorded shapes of different nets
proc cp_top::overlaps {} {
    variable shapes
    set n [llength $shapes]
    set found {}
    for {set i 0} {$i < $n} {incr i} {
        lassign [lindex $shapes $i] na la ax1 ay1 ax2 ay2
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            lassign [lindex $shapes $j] nb lb bx1 by1 bx2 by2
            if {$na eq $nb || $la ne $lb} continue
            if {$ax1 < $bx2 + 0.3 && $bx1 < $ax2 + 0.3 && $ay1 < $by2 + 0.3 && $by1 < $ay2 + 0.3} {
                lappend found [list $na $nb $la [format "%.2f %.2f / %.2f %.2f" $ax1 $ay1 $bx1 $by1]]
            }
        }
    }
    return $found
}

# MIM landmarks as the generator draws it: top plate centre (x y), bottom
# plate contact x, right and top edges
proc cp_top::cap_points {x y w} {
    set cx [expr {$x + $w / 2.0 + 0.93}]
    set cy [expr {$y + $w / 2.0 + 0.2}]
    list [expr {$cx - 0.73}] $cy [expr {$cx + $w / 2.0 + 0.67}] \
        [expr {$x + $w + 1.86}] [expr {$y + $w + 0.4}]
}

# ---------------------------------------------------------------------------
# Floorplan and wiring
# ---------------------------------------------------------------------------

proc draw_chargepump {} {
    foreach c {sink src switch amp buffer} {
        lassign [cp_top::bbox cp_$c] -> -> width($c) height($c)
    }
    load chargepump
    set pitch 1.0
    set xleft -8.0
    set edge  [expr {$xleft + 0.25}]

    # Channels, trunks bottom to top. In channel A the sink's nets run low and
    # the switch's high, so that risers of different nets never overlap.
    set netsA {rep nbias dump vcp enb dnb dn up upb}
    set netsB {nout vcp rep en pbias pout}
    set netsT {rep nbias ibias}

    set y [expr {$height(sink) + 1.0}]
    foreach n $netsA {set ya($n) $y; set y [expr {$y + $pitch}]}
    set ysw $y
    set y [expr {$ysw + $height(switch) + 1.0}]
    foreach n $netsB {set yb($n) $y; set y [expr {$y + $pitch}]}
    set ysrc $y
    set ym [expr {$ysw + $height(buffer) + 1.0}]
    set yamp [expr {$ym + 1.0}]
    set y [expr {max($ysrc + $height(src), $yamp + $height(amp)) + 1.0}]
    foreach n $netsT {set yt($n) $y; set y [expr {$y + $pitch}]}
    set ybus $y
    set ytop [expr {$ybus + 2.0}]

    # Sink at the bottom and source on top facing down, so that the switch
    # between them meets both outputs across one channel
    cp_top::place xsink cp_sink 0 0
    cp_top::place xsrc cp_src 0 $ysrc 1
    set xnout [lindex [cp_top::pad_centre xsink nout] 0]

    # nout capacitor between the sink's nout riser and the switch
    set c4 [list [expr {$xnout + 0.7}] [expr {$ysw + 1.5}]]
    cp_top::cap xc4 6.7 6.7 {*}$c4
    lassign [cp_top::cap_points {*}$c4 6.7] c4x c4y -> c4right
    set xsw [expr {$c4right + 0.85}]
    cp_top::place xswitch cp_switch $xsw $ysw
    set xswr [expr {$xsw + $width(switch)}]

    # pout capacitor beside the source, off the switch gates
    set c3 [list [expr {$width(src) + 1.3}] [expr {$ysrc + 4.0}]]
    cp_top::cap xc3 6.1 6.1 {*}$c3
    lassign [cp_top::cap_points {*}$c3 6.1] c3x c3y c3bot

    # Risers for rep and vcp right of the switch
    set xrep [expr {$xswr + 1.3}]
    set xvcp [expr {$xrep + 1.5}]

    # Buffer and amplifier in a second column by vcp, rep and dump; the
    # amplifier is flipped so that ptail meets the buffer across one channel,
    # and shifted so that vcp runs straight through both
    set xb [expr {$xvcp + 1.5}]
    cp_top::place xbuffer cp_buffer $xb $ysw
    set xamp [expr {[lindex [cp_top::pad_centre xbuffer vcp] 0] - [cp_top::child_x cp_amp vcp]}]
    cp_top::place xamp cp_amp $xamp $yamp 1

    # Loop filter capacitors under the buffer, clear of every switch
    set c2 [list [expr {$width(sink) + 2.4}] 3.6]
    set c1 [list [expr {[lindex $c2 0] + 25.9}] 3.6]
    cp_top::cap xc2 22 22 {*}$c2
    cp_top::cap xc1 30 30 {*}$c1
    lassign [cp_top::cap_points {*}$c2 22] c2x c2y
    lassign [cp_top::cap_points {*}$c1 30] c1x c1y c1bot -> c1top
    set xvss [expr {max($xb + $width(buffer), $xamp + $width(amp), [lindex [cp_top::cap_points {*}$c1 30] 3]) + 1.8}]
    set xvdd [expr {$xvss + 3.0}]
    set xright [expr {$xvdd + 2.0}]

    # Outputs
    cp_top::route pout $yb(pout) [list {pad xswitch pout} {pad xsrc pout} [list m4 $c3x $c3y]]
    cp_top::route nout $yb(nout) [list {pad xswitch nout} {pad xsink nout} [list m4 $c4x $c4y]]

    # Loop filter node and replica
    cp_top::route vcp $yb(vcp) [list {pad xswitch vcp} [list m4 $xvcp $ya(vcp)]]
    cp_top::route vcp $ya(vcp) [list [list via $xvcp] {pad xbuffer vcp} [list m4 $c1bot [expr {$c1top - 2.0}]] [list reach $edge]]
    cp_top::drop vcp xamp vcp [lindex [cp_top::pad_centre xbuffer vcp] 1]
    cp_top::route rep $yb(rep) [list {pad xsink rep} {pad xswitch rep} {pad xsrc rep} \
        [list m4 $xrep $ya(rep)] [list m4 $xrep $yt(rep)]]
    cp_top::route rep $ya(rep) [list [list via $xrep] [list m4 $c1x $c1y]]
    cp_top::route rep $yt(rep) [list {pad xamp rep} [list via $xrep]]
    # dump lands off the plate centre, clear of the buffer's pad risers
    cp_top::route dump $ya(dump) [list {pad xswitch dump} {pad xbuffer dump} [list m4 [expr {$c2x - 6.0}] $c2y]]

    # Bias and enable
    cp_top::route nbias $ya(nbias) {{pad xsink nbias} {pad xbuffer nbias}}
    cp_top::route nbias $yt(nbias) {{pad xsink nbias} {pad xsrc nbias} {pad xamp nbias}}
    cp_top::route ibias $yt(ibias) [list {pad xsink ibias} {pad xsrc ibias} [list reach $edge]]
    cp_top::route pbias $yb(pbias) {{pad xsrc pbias} {pad xamp pbias}}
    cp_top::route ptail $ym {{pad xbuffer ptail} {pad xamp ptail}}
    cp_top::route en $yb(en) [list {pad xswitch en} {pad xsrc en} {pad xamp en} [list reach $edge]]
    cp_top::route enb $ya(enb) {{pad xswitch enb} {pad xsrc enb}}

    # Switch drives from the left edge, trim bits from the bottom edge
    foreach n {up upb dn dnb} {
        cp_top::route $n $ya($n) [list [list pad xswitch $n] [list reach $edge]]
    }
    foreach n {trim5 trim4 trim3 trim2 trim1 trim0} {
        cp_top::drop $n xsink $n 0.25
    }

    # Supply straps over the rails
    set sink_vss [cp_top::rail xsink vss met2 bottom -7.5 [expr {$xvss + 2.0}] 0]
    set sw_vss [cp_top::rail xswitch vss met1 bottom -7.5 $xswr]
    set sw_vdd [cp_top::rail xswitch vdd met1 top $xsw $xswr]
    set src_vdd [cp_top::rail xsrc vdd met1 bottom -4.5 $xswr 1.1]
    set src_vss [cp_top::rail xsrc vss met1 top -7.5 [expr {$c3bot + 0.5}] 1.1]
    set buf_vss [cp_top::rail xbuffer vss met1 bottom $xb [expr {$xvss + 2.0}]]
    set buf_vdd [cp_top::rail xbuffer vdd met1 top $xb $xright]
    set amp_vdd [cp_top::rail xamp vdd met1 bottom $xamp $xright]
    set amp_vss [cp_top::rail xamp vss met1 top $xamp [expr {$xvss + 2.0}]]
    set top_vdd [list -4.5 $ybus $xright $ytop]
    cp_top::rect met3 {*}$top_vdd
    cp_top::record vdd met3 {*}$top_vdd

    # Supply spines at both sides, ties across channels
    foreach {net x1 straps} [list \
            vss -7.5 [list $sink_vss $sw_vss $src_vss] \
            vdd -4.5 [list $src_vdd $top_vdd] \
            vss $xvss [list $sink_vss $buf_vss $amp_vss] \
            vdd $xvdd [list $buf_vdd $amp_vdd $top_vdd]] {
        set x2 [expr {$x1 + 2.0}]
        cp_top::rect met4 $x1 0 $x2 $ytop
        cp_top::record $net met4 $x1 0 $x2 $ytop
        foreach s $straps {
            cp_top::via3_area $x1 [lindex $s 1] $x2 [lindex $s 3]
        }
    }
    cp_top::tie vdd [expr {$xswr - 0.4}] 0.8 $sw_vdd $src_vdd
    foreach dx {5.0 45.0} {cp_top::tie vdd [expr {$xb + $dx}] 1.0 $buf_vdd $amp_vdd}

    # Capacitor bottom plates to vss
    set x [lindex $c2 0]
    cp_top::rect met3 [expr {$x + 2.0}] 1.5 [expr {$x + 6.0}] [expr {[lindex $c2 1] + 0.4}]
    cp_top::m4 vss $c3bot [expr {$c3y - 2.0}] [expr {[lindex $src_vss 3] - 0.4}] 0.8
    cp_top::via3_area [expr {$c3bot - 0.4}] [lindex $src_vss 1] [expr {$c3bot + 0.4}] [lindex $src_vss 3]

    # Ports in the schematic's order
    foreach n {up upb dn dnb} {
        cp_top::pin_port $n met3 $xleft [expr {$ya($n) - 0.25}] [expr {$xleft + 0.5}] [expr {$ya($n) + 0.25}]
    }
    foreach n {trim5 trim4 trim3 trim2 trim1 trim0} {
        set x [lindex [cp_top::pad_centre xsink $n] 0]
        cp_top::pin_port $n met4 [expr {$x - 0.25}] 0 [expr {$x + 0.25}] 0.5
    }
    foreach {n y} [list en $yb(en) ibias $yt(ibias) vcp $ya(vcp)] {
        cp_top::pin_port $n met3 $xleft [expr {$y - 0.25}] [expr {$xleft + 0.5}] [expr {$y + 0.25}]
    }
    cp_top::pin_port vdd met4 -4.5 0 -2.5 $ytop
    cp_top::pin_port vss met4 -7.5 0 -5.5 $ytop
}

# ---------------------------------------------------------------------------
# Build into the working folder
# ---------------------------------------------------------------------------

# Magic leaves a batch script with status 0 on an error, so the build is
# caught here and exits 1 itself.
if {[catch {
    foreach group {sink src switch amp buffer} {draw_cp_$group}
    draw_chargepump
    set shorts [cp_top::overlaps]
    if {[llength $shorts]} {error "top-level wires of different nets too close: $shorts"}
    load chargepump
    cellname delete (UNNAMED)
    writeall force
    gds write chargepump.gds
} err]} {
    puts stderr "chargepump.tcl: $err"
    exit 1
}
quit -noprompt
