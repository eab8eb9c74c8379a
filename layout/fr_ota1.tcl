# fr_ota1 layout

# Coordinates in um, x = 0 on the axis of symmetry; Magic's unit is 5 nm
proc u {x} {
    return [expr {int(round($x * 200.0))}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [u [expr {min($x1, $x2)}]] [u [expr {min($y1, $y2)}]] \
        [u [expr {max($x1, $x2)}]] [u [expr {max($y1, $y2)}]]
    paint $layer
}

# Wires, centreline from end to end, square ends
proc hwire {layer y x1 x2 {w 0.4}} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {min($x1, $x2) - $h}] [expr {$y - $h}] \
        [expr {max($x1, $x2) + $h}] [expr {$y + $h}]
}

proc vwire {layer x y1 y2 {w 0.5}} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {$x - $h}] [expr {min($y1, $y2) - $h}] \
        [expr {$x + $h}] [expr {max($y1, $y2) + $h}]
}

# Vias, with the longer metal enclosure along h or v
proc via1 {x y {m1 v} {m2 h}} {
    foreach {layer dir} [list m1 $m1 m2 $m2] {
        if {$dir eq "v"} {
            rect $layer [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
        } else {
            rect $layer [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
        }
    }
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via3 {x y} {
    rect m3 [expr {$x - 0.21}] [expr {$y - 0.16}] [expr {$x + 0.21}] [expr {$y + 0.16}]
    rect m4 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

proc via2 {x y} {
    rect m2 [expr {$x - 0.14}] [expr {$y - 0.19}] [expr {$x + 0.14}] [expr {$y + 0.19}]
    rect m3 [expr {$x - 0.19}] [expr {$y - 0.165}] [expr {$x + 0.19}] [expr {$y + 0.165}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# Tap strip (n or p) on a 0.41 um diffusion, with li, contacts and metal1
proc tap {kind x1 y1 x2 y2} {
    if {$kind eq "n"} {
        set diff nsd
        set cont nsc
    } else {
        set diff psd
        set cont psc
    }
    rect $diff $x1 $y1 $x2 $y2
    if {abs($x2 - $x1) > abs($y2 - $y1)} {
        set y [expr {($y1 + $y2) / 2.0}]
        set a [expr {min($x1, $x2) + 0.12}]
        set b [expr {max($x1, $x2) - 0.12}]
        rect li [expr {$a - 0.08}] [expr {$y - 0.085}] [expr {$b + 0.08}] [expr {$y + 0.085}]
        rect m1 [expr {$a - 0.06}] [expr {$y - 0.2}] [expr {$b + 0.06}] [expr {$y + 0.2}]
        rect $cont $a [expr {$y - 0.085}] $b [expr {$y + 0.085}]
        rect mcon $a [expr {$y - 0.085}] $b [expr {$y + 0.085}]
    } else {
        set x [expr {($x1 + $x2) / 2.0}]
        set a [expr {min($y1, $y2) + 0.12}]
        set b [expr {max($y1, $y2) - 0.12}]
        rect li [expr {$x - 0.085}] [expr {$a - 0.08}] [expr {$x + 0.085}] [expr {$b + 0.08}]
        rect m1 [expr {$x - 0.2}] [expr {$a - 0.06}] [expr {$x + 0.2}] [expr {$b + 0.06}]
        rect $cont [expr {$x - 0.085}] $a [expr {$x + 0.085}] $b
        rect mcon [expr {$x - 0.085}] $a [expr {$x + 0.085}] $b
    }
}

proc htap {kind y x1 x2} {
    tap $kind $x1 [expr {$y - 0.205}] $x2 [expr {$y + 0.205}]
}

proc vtap {kind x y1 y2} {
    tap $kind [expr {$x - 0.205}] $y1 [expr {$x + 0.205}] $y2
}

# Devices from the kit's generator, centred at (x, y). Poly contacts cover
# half of each gate, so that strips can pass the pad rows in metal1.
array set dev {}
array set made {}

proc mos {name type w l nf x y args} {
    global dev made
    set key "$type $w $l $nf $args"
    if {![info exists made($key)]} {
        set made($key) [magic::gencell_makecell sky130::sky130_fd_pr__$type \
            w $w l $l nf $nf guard 0 polycov 50 viagate 50 {*}$args]
    }
    box values 0 0 0 0
    getcell $made($key) child 0 0 parent [u $x] [u $y]
    set gap [expr {[string match pfet* $type] ? 0.32 : 0.275}]
    set dev($name) [list $w $l $nf $x $y $gap]
}

# Strip k (0 to nf), finger j, pad rows, diffusion edges
proc sx {name k} {
    lassign $::dev($name) w l nf x
    return [expr {$x + ($k - $nf / 2.0) * ($l + 0.29)}]
}

proc fx {name j} {
    lassign $::dev($name) w l nf x
    return [expr {$x + ($j - ($nf - 1) / 2.0) * ($l + 0.29)}]
}

proc padtop {name} {
    lassign $::dev($name) w l nf x y gap
    return [expr {$y + $w / 2.0 + $gap}]
}

proc padbot {name} {
    lassign $::dev($name) w l nf x y gap
    return [expr {$y - $w / 2.0 - $gap}]
}

proc dtop {name} {
    lassign $::dev($name) w l nf x y
    return [expr {$y + $w / 2.0}]
}

proc dbot {name} {
    lassign $::dev($name) w l nf x y
    return [expr {$y - $w / 2.0}]
}

# Strip k to a rail at y, in metal1 past the gate pads
proc torail {name k y} {
    set x [sx $name $k]
    if {$y > [dtop $name]} {
        rect m1 [expr {$x - 0.115}] [dtop $name] [expr {$x + 0.115}] $y
    } else {
        rect m1 [expr {$x - 0.115}] $y [expr {$x + 0.115}] [dbot $name]
    }
}

# Strip k to a metal2 line at y
proc tostrip {name k y} {
    via1 [sx $name $k] $y v h
}

# Gate pad of finger j to a metal2 line on that pad row
proc togate {name j y} {
    via1 [fx $name $j] $y h h
}

# One-finger dummy, all shorted to the rail at y
proc dummy {name y} {
    torail $name 0 $y
    torail $name 1 $y
    if {$y > [dtop $name]} {
        rect m1 [expr {[sx $name 0] - 0.115}] [dtop $name] [expr {[sx $name 1] + 0.115}] $y
    } else {
        rect m1 [expr {[sx $name 0] - 0.115}] $y [expr {[sx $name 1] + 0.115}] [dbot $name]
    }
}

proc port {name layer x y} {
    box values [u $x] [u $y] [u $x] [u $y]
    label $name c $layer
}

proc draw {} {
    # -----------------------------------------------------------------------
    # Folding sinks: 4 rows of 7 units, nfet W = 4, L = 16, rows 6 um apart,
    # between a dummy row below and one above (all terminals on VSS).
    # Strips S (VSS), P (foldp), N (foldn); gates F (vbcm) and M (cmfb).
    # Seven units a row cannot split evenly: the two edge rows hold 4 P + 3 N and
    # 3 P + 4 N, and so do the two middle rows, so each pair of rows has 7 of each.
    # foldp and foldn share their x centroid and lie 0.86 um apart in y (no map
    # with balanced rows and fold lines that cross the middle finger does better);
    # each side's vbcm and cmfb halves, three or four of each in every row, lie
    # 0.86 um above and below their side's centroid.
    # Each fold line spans only its own strips, and every one of them crosses
    # the middle finger, where the fold trunks come down. foldp runs beside the
    # vbcm pad row in two rows and beside the cmfb pad row in the other two.
    set sinkrows {
        NSPSNSPS FFFFMMM
        PSNSNSPS MFMFMFF
        NSPSPSNS MFFMMMF
        PSNSPSNS MMFMFMF
    }
    set xfp -2.0
    set xvbcm -75.5
    set xfn 2.0
    set xcmfb 75.5
    set ysink0 -6.0
    # Dummies one diffusion space beyond the row
    set xdum [expr {3.5 * 16.29 + 0.145 + 0.28 + 8.29}]

    # Dummy rows below and above the array: every strip and the lower pad row on
    # the rail below, with a one-finger dummy at each end as in the real rows
    foreach {name rail} [list sinkdb [expr {$ysink0 - 6.0}] sinkdt [expr {$ysink0 + 24.0}]] {
        set yc [expr {$rail + 3.0}]
        mos $name nfet_01v8 4 16 7 0 $yc
        mos ${name}l nfet_01v8 4 16 1 -$xdum $yc
        mos ${name}r nfet_01v8 4 16 1 $xdum $yc
        dummy ${name}l $rail
        dummy ${name}r $rail
        for {set k 0} {$k < 8} {incr k} {
            torail $name $k $rail
        }
        rect m1 [expr {[sx $name 0] - 0.115}] $rail [expr {[sx $name 7] + 0.115}] [dbot $name]
    }

    set r 0
    foreach {strips gates} $sinkrows {
        set yc [expr {$ysink0 + 3.0 + 6 * $r}]
        set rail [expr {$ysink0 + 6.0 * $r}]
        mos sink$r nfet_01v8 4 16 7 0 $yc
        mos sinkdl$r nfet_01v8 4 16 1 -$xdum $yc
        mos sinkdr$r nfet_01v8 4 16 1 $xdum $yc
        dummy sinkdl$r $rail
        dummy sinkdr$r $rail

        set ygf [padtop sink$r]
        set ygm [padbot sink$r]
        set side [expr {$r % 2 ? -0.9 : 0.9}]
        set yp [expr {$yc + $side}]
        set yn [expr {$yc - $side}]
        set span(P) {}
        set span(N) {}
        for {set k 0} {$k < 8} {incr k} {
            set net [string index $strips $k]
            switch $net {
                S {torail sink$r $k $rail}
                P {tostrip sink$r $k $yp}
                N {tostrip sink$r $k $yn}
            }
            lappend span($net) [sx sink$r $k]
        }
        for {set j 0} {$j < 7} {incr j} {
            if {[string index $gates $j] eq "F"} {
                togate sink$r $j $ygf
            } else {
                togate sink$r $j $ygm
            }
        }
        set xl [sx sink$r 0]
        set xr [sx sink$r 7]
        hwire m2 $ygf $xvbcm $xr
        hwire m2 $ygm $xl $xcmfb
        hwire m2 $yp [tcl::mathfunc::min {*}$span(P)] [tcl::mathfunc::max {*}$span(P)] 0.3
        hwire m2 $yn [tcl::mathfunc::min {*}$span(N)] [tcl::mathfunc::max {*}$span(N)] 0.3
        via2 $xvbcm $ygf
        via2 $xcmfb $ygm
        via2 $xfp $yp
        via2 $xfn $yn
        incr r
    }

    # Substrate rails, VSS spines
    for {set k -2} {$k <= 4} {incr k} {
        htap p [expr {6.0 * $k}] -75.3 75.3
    }
    vwire m1 -75.0 -12 24 0.6
    vwire m1 75.0 -12 24 0.6

    # -----------------------------------------------------------------------
    # NMOS cascodes and bias beside the foot of the pair; diffusions from
    # y = 25, so that the gates on vbnc share one pad row
    set ypb 24.725
    mos nb4 nfet_01v8 2 20 1 -63.71 26.0
    mos nsr nfet_01v8 4 16 1 -44.13 27.0
    mos ncr nfet_01v8 1.7 1.2 1 -33.95 25.85
    mos ncasp nfet_01v8 8 1.2 1 -15.735 29.0
    mos ncasn nfet_01v8 8 1.2 1 15.735 29.0
    mos nb3 nfet_01v8 0.5 20 1 27.915 25.25
    mos nb3b nfet_01v8 0.5 20 1 49.495 25.25
    mos nb3c nfet_01v8 0.5 12 1 67.075 25.25

    # vbnc line under the pair
    foreach name {ncr ncasp ncasn nb3 nb3b nb3c} {
        togate $name 0 $ypb
    }
    tostrip nb3 0 $ypb
    rect m1 [expr {[sx nb3 0] - 0.115}] $ypb [expr {[sx nb3 0] + 0.115}] [dbot nb3]
    hwire m2 $ypb [fx ncr 0] [fx nb3c 0]

    # vbnc stack
    tostrip nb3 1 25.25
    tostrip nb3b 0 25.25
    hwire m2 25.25 [sx nb3 1] [sx nb3b 0] 0.26
    tostrip nb3b 1 25.25
    tostrip nb3c 0 25.25
    hwire m2 25.25 [sx nb3b 1] [sx nb3c 0] 0.26
    torail nb3c 1 24.0

    # NMOS cascodes to fold trunks and outputs
    foreach {name ks kd xt} {ncasp 1 0 -2.0 ncasn 0 1 2.0} {
        set x [sx $name $ks]
        tostrip $name $ks 27.0
        vwire m2 $x 27.0 27.8 0.28
        via2 $x 27.8
        hwire m3 27.8 $x $xt 0.5
        set x [sx $name $kd]
        tostrip $name $kd 30.6
        vwire m2 $x 30.6 31.4 0.28
        via2 $x 31.4
    }

    # Replica
    torail nsr 0 24.0
    tostrip nsr 1 25.5
    tostrip ncr 0 25.5
    hwire m2 25.5 [sx nsr 1] [sx ncr 0] 0.3
    tostrip ncr 1 26.2
    hwire m2 26.2 $xvbcm [sx ncr 1]
    via2 $xvbcm 26.2
    togate nsr 0 $ypb
    togate nb4 0 $ypb
    hwire m2 $ypb $xvbcm [fx nsr 0]
    via2 $xvbcm $ypb

    # vbpc sink
    torail nb4 0 24.0
    set xvbpc -56.0
    tostrip nb4 1 25.5
    hwire m2 25.5 $xvbpc [sx nb4 1] 0.3
    via2 $xvbpc 25.5

    # -----------------------------------------------------------------------
    # Input pair: 16 fingers of W = 35, L = 0.7, drains A B B A A B B A
    # (A = XMP1: inp, foldn; B = XMP2: inn, foldp), sources on tail, one dummy
    # at each end. inp on the upper pad row, inn on the lower. Metal1 covers
    # only the middle 40 % of each 35 um strip, to keep the drain strips'
    # coupling to the tail strips and gates low; li carries the rest.
    set ypc 43.6
    mos pair pfet_01v8_lvt 35 0.7 16 0 $ypc viasrc 40 viadrn 40
    mos pdl pfet_01v8_lvt 35 0.7 1 -9.0 $ypc
    mos pdr pfet_01v8_lvt 35 0.7 1 9.0 $ypc
    set ynrail 25.2
    dummy pdl $ynrail
    dummy pdr $ynrail

    set order ABBAABBA
    set yfn [expr {$ypc + 5.5}]
    set yfp [expr {$ypc - 5.5}]
    set yt1 [expr {$ypc + 2.0}]
    set yt2 [expr {$ypc - 2.0}]
    for {set k 0} {$k <= 16} {incr k} {
        if {$k % 2 == 0} {
            tostrip pair $k $yt1
            tostrip pair $k $yt2
        } elseif {[string index $order [expr {($k - 1) / 2}]] eq "A"} {
            tostrip pair $k $yfn
        } else {
            tostrip pair $k $yfp
        }
    }
    set yinp [padtop pair]
    set yinn [padbot pair]
    for {set j 0} {$j < 16} {incr j} {
        if {[string index $order [expr {$j / 2}]] eq "A"} {
            togate pair $j $yinp
        } else {
            togate pair $j $yinn
        }
    }
    hwire m2 $yinp [fx pair 0] [fx pair 15]
    hwire m2 $yinn [fx pair 0] [fx pair 15]

    # Fold lines of equal length; both trunks reach the upper one
    hwire m2 $yfn [sx pair 1] [sx pair 15] 0.3
    hwire m2 $yfp [sx pair 1] [sx pair 15] 0.3
    via2 $xfp $yfp
    via2 $xfn $yfn

    # Tail lines out to the tail source
    set xtail -11.8
    hwire m2 $yt1 $xtail [sx pair 16]
    hwire m2 $yt2 $xtail [sx pair 16]
    via2 $xtail $yt1
    via2 $xtail $yt2

    # -----------------------------------------------------------------------
    # PMOS beside the pair, two rows a side: mirrors on ibias above, with
    # their sources on the top rail; cascodes and the vbpc stack below
    set ytrail 62.1
    set ymrail 48.2
    set ytop 61.1
    mos psrcp pfet_01v8_lvt 12 4 2 -15.735 [expr {$ytop - 6}]
    mos psrcn pfet_01v8_lvt 12 4 2 15.735 [expr {$ytop - 6}]
    mos tail pfet_01v8_lvt 10 4 9 -40.62 [expr {$ytop - 5}]
    mos pref pfet_01v8_lvt 10 4 1 -63.36 [expr {$ytop - 5}]
    mos prep pfet_01v8_lvt 4.74 4 1 -68.94 [expr {$ytop - 2.37}]
    mos pb3 pfet_01v8_lvt 10 20 1 31.46 [expr {$ytop - 5}]
    set ycb 47.6
    mos pcasp pfet_01v8_lvt 8 1 2 -15.735 [expr {$ycb - 4.32}]
    mos pcasn pfet_01v8_lvt 8 1 2 15.735 [expr {$ycb - 4.32}]
    mos pb4b pfet_01v8_lvt 2 8 1 -22.46 [expr {$ycb - 1.32}]
    mos pb4 pfet_01v8_lvt 2 20 1 -38.04 [expr {$ycb - 1.32}]

    # ibias pad rows, joined over the top rail
    set ygi [padtop tail]
    for {set j 0} {$j < 9} {incr j} {
        togate tail $j $ygi
    }
    foreach name {psrcp psrcn} {
        togate $name 0 $ygi
        togate $name 1 $ygi
    }
    foreach name {pref prep pb3} {
        togate $name 0 $ygi
    }
    hwire m2 $ygi [fx prep 0] -12.0
    hwire m2 $ygi 12.0 [fx pb3 0]
    vwire m2 -12.0 $ygi $ytrail 0.4
    vwire m2 12.0 $ygi $ytrail 0.4
    hwire m2 $ytrail -12.0 12.0

    # Tail source
    for {set k 0} {$k <= 9} {incr k} {
        if {$k % 2 == 0} {
            tostrip tail $k 53.0
        } else {
            torail tail $k $ytrail
        }
    }
    hwire m2 53.0 [sx tail 0] $xtail
    via2 $xtail 53.0
    vwire m3 $xtail $yt2 53.0

    # Top sources, PMOS cascodes, outputs
    foreach {name casc xo} {psrcp pcasp -16.48 psrcn pcasn 16.48} {
        tostrip $name 0 50.0
        tostrip $name 2 50.0
        torail $name 1 $ytrail
        hwire m2 50.0 [sx $name 0] [sx $name 2]
        set x [sx $name 1]
        via2 $x 50.0
        tostrip $casc 1 45.9
        vwire m2 $x 45.9 46.7 0.28
        via2 $x 46.7
        vwire m3 $x 46.7 50.0
        tostrip $casc 0 40.5
        tostrip $casc 2 40.5
        hwire m2 40.5 [sx $casc 0] [sx $casc 2]
        via2 $xo 40.5
        vwire m3 $xo 31.4 40.5
    }

    # Reference diode, replica and vbnc sources
    rect m1 [expr {[sx pref 0] - 0.115}] [dtop pref] [expr {[sx pref 0] + 0.115}] $ygi
    tostrip pref 0 $ygi
    torail pref 1 $ytrail
    tostrip prep 0 58.0
    torail prep 1 $ytrail
    hwire m2 58.0 $xvbcm [sx prep 0]
    via2 $xvbcm 58.0
    set x [sx pb3 0]
    tostrip pb3 0 54.0
    vwire m2 $x 53.2 54.0 0.28
    via2 $x 53.2
    torail pb3 1 $ytrail
    via2 $x $ypb
    vwire m3 $x $ypb 53.2

    # vbpc pad row and stack, joined across the pair in metal4
    foreach name {pcasp pcasn} {
        togate $name 0 $ycb
        togate $name 1 $ycb
    }
    togate pb4 0 $ycb
    togate pb4b 0 $ycb
    rect m1 [expr {[sx pb4 0] - 0.115}] [dtop pb4] [expr {[sx pb4 0] + 0.115}] $ycb
    tostrip pb4 0 $ycb
    tostrip pb4 1 [expr {$ycb - 1.32}]
    tostrip pb4b 0 [expr {$ycb - 1.32}]
    hwire m2 [expr {$ycb - 1.32}] [sx pb4 1] [sx pb4b 0] 0.3
    torail pb4b 1 $ymrail
    hwire m2 $ycb $xvbpc -13.5
    hwire m2 $ycb 13.5 [fx pcasn 1]
    via2 $xvbpc $ycb
    foreach side {-1 1} {
        via2 [expr {13.5 * $side}] $ycb
        hwire m3 $ycb [expr {13.44 * $side}] [expr {12.94 * $side}] 0.5
        via3 [expr {12.9 * $side}] $ycb
    }
    hwire m4 $ycb -12.9 12.9

    # -----------------------------------------------------------------------
    # Output load: one cap_mim_m3_1 unit a side (250 fF) in the free band beside the
    # cascodes, top plate (metal4) to the output trunk, bottom plate (metal3) down to
    # the VSS rail at y = 24; each unit's bottom-plate strip faces away from the axis
    set capcell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 11.03 l 11.03]
    set capx -0.73
    set ycap 37.0
    foreach {side xo} {-1 -16.48 1 16.48} {
        set xc [expr {40.0 * $side}]
        box values 0 0 0 0
        if {$side < 0} {
            getcell $capcell h child 0 0 parent [u [expr {$xc + $capx}]] [u $ycap]
        } else {
            getcell $capcell child 0 0 parent [u [expr {$xc - $capx}]] [u $ycap]
        }
        hwire m4 36.0 [expr {36.0 * $side}] $xo 0.6
        via3 $xo 36.0
        set xb [expr {38.5 * $side}]
        vwire m3 $xb 24.0 [expr {$ycap - 5.0}]
        via2 $xb 24.0
        via1 $xb 24.0 v h
    }

    # -----------------------------------------------------------------------
    # Well taps and n-well
    htap n $ynrail -10.5 10.5
    htap n $ytrail -74.5 74.5
    htap n $ymrail -74.5 -11.0
    htap n $ymrail 11.0 74.5
    foreach x {-10.3 10.3} {
        vtap n $x [expr {$ynrail + 0.6}] [expr {$ytrail - 0.6}]
        vwire m1 $x $ynrail $ytrail 0.4
        hwire m1 $ymrail $x [expr {$x * 1.1}]
    }
    rect nwell -10.8 24.8 10.8 62.5
    rect nwell -74.8 38.3 74.8 62.5

    # Trunks
    vwire m3 $xfp [expr {$ysink0 + 3.0 - 0.9}] $yfn
    vwire m3 $xfn [expr {$ysink0 + 3.0 - 0.9}] $yfn
    vwire m3 $xvbcm [padtop sink0] 58.0
    vwire m3 $xcmfb [padbot sink0] [padbot sink3]
    vwire m3 $xvbpc 25.5 $ycb

    # Ports
    port inp m2 0 $yinp
    port inn m2 0 $yinn
    port outp m3 -16.48 36.0
    port outn m3 16.48 36.0
    port foldp m3 $xfp 6.0
    port foldn m3 $xfn 6.0
    port cmfb m3 $xcmfb 10.0
    port vbcm m3 $xvbcm 40.0
    port ibias m2 -30.0 $ygi
    port VDD m1 10.45 30.0
    port VSS m1 -75.0 13.5
}

# Draw and write the GDS; any error ends Magic with status 1
drc off
snap internal
cellname create fr_ota1
load fr_ota1
if {[catch draw problem]} {
    puts stderr "fr_ota1.tcl: $problem"
    exit 1
}
select top cell
file mkdir build/layout
gds write build/layout/fr_ota1.gds
quit -noprompt
