# fr_int1 layout

units internal
snap internal
drc off
file mkdir build/layout
load fr_int1 -silent

# Geometry helpers, in um
proc u {v} { expr {int(round($v * 200.0))} }
proc maxof {values} { tcl::mathfunc::max {*}$values }
proc minof {values} { tcl::mathfunc::min {*}$values }

proc rect {layer x1 y1 x2 y2} {
    box values [u [expr {min($x1, $x2)}]] [u [expr {min($y1, $y2)}]] \
        [u [expr {max($x1, $x2)}]] [u [expr {max($y1, $y2)}]]
    paint $layer
}

proc crect {layer x y w h} {
    rect $layer [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] \
        [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}]
}

# Via cut area, lower and upper metal with their extra surround (1: on two opposite sides only)
set vias {
    via1 {0.26 m1 0.03 1 m2 0.03 1}
    via2 {0.28 m2 0.045 1 m3 0.025 0}
    via3 {0.32 m3 0.03 1 m4 0.005 0}
    via4 {1.18 m4 0 0 m5 0.21 0}
}

# Place a via; dir is the direction of the wire it sits on
proc via {type x y {dir v}} {
    lassign [dict get $::vias $type] a lower lowext lowdir upper upext updir
    foreach {layer ext directional} [list $lower $lowext $lowdir $upper $upext $updir] {
        set long [expr {$a + 2 * $ext}]
        if {!$directional} {
            crect $layer $x $y $long $long
        } elseif {$dir eq "v"} {
            crect $layer $x $y $a $long
        } else {
            crect $layer $x $y $long $a
        }
    }
    crect $type $x $y $a $a
}

# Step from metal2 to metal4; Magic keeps two cuts off one metal3 spot, so via3 sits 0.5 um lower
proc via24 {x y} {
    via via2 $x $y
    crect m3 $x [expr {$y - 0.25}] 0.4 0.9
    via via3 $x [expr {$y - 0.5}]
}

proc label_on {name layer x y} {
    box values [u $x] [u $y] [u $x] [u $y]
    label $name center $layer
}

# Measure a layer inside an area of the loaded cell (um)
proc extent {layer x1 y1 x2 y2} {
    box values [u $x1] [u $y1] [u $x2] [u $y2]
    select clear
    select area $layer
    set b [select bbox]
    select clear
    if {[llength $b] != 4 || [lindex $b 0] == [lindex $b 2]} { error "no $layer in $x1 $y1 $x2 $y2" }
    lmap v $b {expr {$v / 200.0}}
}

# Generate and measure the capacitor unit
set capcell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 11.03 l 11.03]
load $capcell
lassign [extent mimcap -20 -20 20 20] mx1 my1 mx2 my2
lassign [extent m3 -20 -20 20 20] bx1 by1 bx2 by2
lassign [extent mimcc -20 -20 20 20] tx1 ty1 tx2 ty2
lassign [extent via3 $mx2 -20 20 20] sx1 sy1 sx2 sy2
set capx [expr {($mx1 + $mx2) / 2.0}]
set capy [expr {($my1 + $my2) / 2.0}]
set half [expr {($mx2 - $mx1) / 2.0}]
set plate [expr {($tx2 - $tx1) / 2.0}]
set stripin [expr {$mx2 - $capx}]
set stripout [expr {$bx2 - $capx}]
set stubin [expr {$sx1 - $capx}]

# Generate and measure the Cr half unit: 125 fF, wider and lower than a unit, so that four
# fit in rows 2 and 3 of the middle column with 1.34 um from each MIM to unrelated metal3
set halfcell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 13.0 l 4.6]
load $halfcell
lassign [extent mimcap -20 -20 20 20] hx1 hy1 hx2 hy2
lassign [extent m3 -20 -20 20 20] hbx1 hby1 hbx2 hby2
set hcapx [expr {($hx1 + $hx2) / 2.0}]
set hcapy [expr {($hy1 + $hy2) / 2.0}]
set hstripout [expr {$hbx2 - $hcapx}]

# Generate and measure a switch: gate contact toward its gate lines, guard-ring metal on the strap side
proc device {type w l} {
    global devcell
    set key $type/$w/$l
    if {[info exists devcell($key)]} { return $devcell($key) }
    if {$type eq "n"} {
        set cell [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8_lvt \
            w $w l $l nf 1 topc 0 botc 1 viagb 100]
        set gate nmoslvt
    } else {
        set cell [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 \
            w $w l $l nf 1 topc 1 botc 0 viagt 100]
        set gate pmos
    }
    load $cell
    select top cell
    set bb [lmap v [box values] {expr {$v / 200.0}}]
    lassign $bb x1 y1 x2 y2
    lassign [extent $gate $x1 $y1 $x2 $y2] cx1 cy1 cx2 cy2
    set left [extent m1 [expr {$cx1 - 0.6}] [expr {$cy1 - 0.05}] [expr {$cx1 - 0.01}] [expr {$cy2 + 0.05}]]
    set right [extent m1 [expr {$cx2 + 0.01}] [expr {$cy1 - 0.05}] [expr {$cx2 + 0.6}] [expr {$cy2 + 0.05}]]
    if {$type eq "n"} {
        set pad [extent m1 [expr {$cx1 - 0.3}] [expr {$cy1 - 0.5}] [expr {$cx2 + 0.3}] [expr {$cy1 - 0.01}]]
        set ring [extent m1 $x1 $y1 $x2 [expr {$cy1 - 0.55}]]
    } else {
        set pad [extent m1 [expr {$cx1 - 0.3}] [expr {$cy2 + 0.01}] [expr {$cx2 + 0.3}] [expr {$cy2 + 0.5}]]
        set ring [extent m1 $x1 [expr {$cy2 + 0.55}] $x2 $y2]
    }
    set devcell($key) [dict create cell $cell bbox $bb chan [list $cx1 $cy1 $cx2 $cy2] \
        left $left right $right pad $pad ring $ring]
}

# Pitches (um)
set px 14.2
set py 13.0
set gap 2.0
set col_pitch 3.0

# Unit plan of the P half (columns 0 to 3, rows 0 to 5); the N half mirrors it with P and N swapped
set left_plan {
    {CsP CiN CiP CiN}
    {CiP CsN CiP CsP}
    {CiN CiP CsN CiN}
    {CiP CiN CsP CiP}
    {CiN CsP CiN CsN}
    {CsN CiP CiN CiP}
}
set middle_plan {CcN CcP Cr Cr CcP CcN}
set plates {
    CsP {tpp bp} CsN {tpn bn} CiP {sump outp} CiN {sumn outn}
    CcP {cmfb outp} CcN {cmfb outn} CrP {rcp rop} CrN {rcn ron} Cr {- -}
}
set swap_map {
    inp inn inn inp bp bn bn bp tpp tpn tpn tpp sump sumn sumn sump
    outp outn outn outp rop ron ron rop rcp rcn rcn rcp CsP CsN CsN CsP CiP CiN CiN CiP
}
proc swap {name} {
    if {[dict exists $::swap_map $name]} { return [dict get $::swap_map $name] }
    return $name
}

# Switches of the P side from the middle outward; the N side mirrors them
# name, nmos w l, outer net, nmos gate, inner net, pmos w l, pmos gate
set switch_plan {
    {IP   4 0.5  inp  p1x  bp    4 0.15 p1xb}
    {CP   4 0.5  vcm  p1c  bp    4 0.15 p1cb}
    {T1P  2 0.15 vcmi p1   tpp   0 0    -}
    {T2P  2 0.15 sump p2   tpp   0 0    -}
    {RSP  1 0.15 vcmi rst  sump  0 0    -}
    {ROP  2 0.5  vcm  rst  outp  2 0.15 rstb}
    {R2P  1 0.5  outp p2   rop   1 0.15 p2b}
    {R1P  1 0.5  vcm  p1   rop   1 0.15 p1b}
    {B1P  1 0.5  vbcm p1   rcp   1 0.15 p1b}
    {B2P  1 0.5  cmfb p2   rcp   1 0.15 p2b}
}

# Columns: x, nmos w l, left net, nmos gate, right net, pmos w l, pmos gate
set columns [list {0.0 4 0.5 bp pdac2 bn 4 0.15 pdac2b}]
set k 0
foreach entry $switch_plan {
    incr k
    lassign $entry name w l outer g inner pw pl pg
    lappend columns [list [expr {-$k * $col_pitch}] $w $l $outer $g $inner $pw $pl $pg]
    lappend columns [list [expr {$k * $col_pitch}] $w $l [swap $inner] $g [swap $outer] $pw $pl $pg]
}
incr k
lappend columns [list [expr {$k * $col_pitch}] 1 0.5 vbcm rst cmfb 1 0.15 rstb]

# Horizontal metal3 lines, top to bottom; P and N nets mirror about the summing nodes
set gate_lines_n {p1 p2 rst p1x p1c pdac2 p1d}
set gate_lines_p {p1b p2b rstb p1xb p1cb pdac2b p1db}
set signal_lines {inp bp outp rop rcp vcm vcmi tpp sump sumn tpn vbcm cmfb rcn ron outn bn inn}

proc touch {net x} { lappend ::touches($net) $x }

# Stack the levels from the NMOS gate lines up
set y_vss 8.0
for {set i 0} {$i < [llength $gate_lines_n]} {incr i} {
    set line_y([lindex $gate_lines_n $i]) [expr {$y_vss - 1.2 - $i * 1.0}]
}
set n_top 0
set p_depth 0
foreach column $columns {
    lassign $column x w l a g b pw pl pg
    set d [device n $w $l]
    set n_top [expr {max($n_top, $y_vss - [lindex [dict get $d ring] 1] + [lindex [dict get $d bbox] 3])}]
    if {$pg eq "-"} continue
    set d [device p $pw $pl]
    set p_depth [expr {max($p_depth, [lindex [dict get $d ring] 3] - [lindex [dict get $d bbox] 1])}]
}
load fr_int1
set n_signal [llength $signal_lines]
for {set i 0} {$i < $n_signal} {incr i} {
    set line_y([lindex $signal_lines $i]) [expr {$n_top + 1.2 + ($n_signal - 1 - $i) * 1.0}]
}
set y_vdd [expr {$line_y([lindex $signal_lines 0]) + 1.2 + $p_depth}]
for {set i 0} {$i < [llength $gate_lines_p]} {incr i} {
    set line_y([lindex $gate_lines_p $i]) [expr {$y_vdd + 1.2 + $i * 1.0}]
}
set y_low [expr {$line_y([lindex $gate_lines_p end]) + 1.5}]
set row0 [expr {$y_low + $half + 2.0 + $py}]

# Wire a source and a drain to their lines from the strip ends that face them
proc contacts {d ox oy a b dir} {
    foreach strip [list [dict get $d left] [dict get $d right]] net [list $a $b] {
        lassign $strip x1 y1 x2 y2
        set x [expr {$ox + ($x1 + $x2) / 2.0}]
        set y [expr {$dir > 0 ? $oy + $y2 - 0.16 : $oy + $y1 + 0.16}]
        via via1 $x $y
        rect m2 [expr {$x - 0.13}] $y [expr {$x + 0.13}] $::line_y($net)
        via via2 $x $::line_y($net)
        touch $net $x
    }
}

proc gate {d ox oy net} {
    lassign [dict get $d pad] x1 y1 x2 y2
    set x [expr {$ox + ($x1 + $x2) / 2.0}]
    set y [expr {$oy + ($y1 + $y2) / 2.0}]
    via via1 $x $y h
    rect m2 [expr {$x - 0.13}] $y [expr {$x + 0.13}] $::line_y($net)
    via via2 $x $::line_y($net)
    touch $net $x
}

# Place the switches: NMOS ring metal on the VSS strap, PMOS ring metal under the VDD strap
set wells {}
foreach column $columns {
    lassign $column x w l a g b pw pl pg
    set d [device n $w $l]
    lassign [dict get $d chan] cx1 cy1 cx2 cy2
    lassign [dict get $d ring] rx1 ry1 rx2 ry2
    set ox [expr {$x - ($cx1 + $cx2) / 2.0}]
    set oy [expr {$y_vss - $ry1}]
    getcell [dict get $d cell] child 0 0 parent [u $ox] [u $oy]
    contacts $d $ox $oy $a $b 1
    gate $d $ox $oy $g
    set strap_n [list [expr {$oy + $ry1}] [expr {$oy + $ry2}]]
    if {$pg eq "-"} continue
    set d [device p $pw $pl]
    lassign [dict get $d chan] cx1 cy1 cx2 cy2
    lassign [dict get $d ring] rx1 ry1 rx2 ry2
    set ox [expr {$x - ($cx1 + $cx2) / 2.0}]
    set oy [expr {$y_vdd - $ry2}]
    getcell [dict get $d cell] child 0 0 parent [u $ox] [u $oy]
    contacts $d $ox $oy $a $b -1
    gate $d $ox $oy $pg
    set strap_p [list [expr {$oy + $ry1}] [expr {$oy + $ry2}]]
    lassign [dict get $d bbox] bx1 by1 bx2 by2
    lappend wells [expr {$ox + $bx1}] [expr {$oy + $by1}] [expr {$ox + $bx2}] [expr {$oy + $by2}]
}
rect nwell [minof [lmap {a b c d} $wells {set a}]] [minof [lmap {a b c d} $wells {set b}]] \
    [maxof [lmap {a b c d} $wells {set c}]] [maxof [lmap {a b c d} $wells {set d}]]
puts "fr_int1: [llength $columns] switch columns placed"

# Array coordinates: capacitor centres, a wider gap beside the middle column
proc row_y {r} { expr {$::row0 + $r * $::py} }
proc col_x {c} {
    if {$c < 4} { return [expr {-((4 - $c) * $::px + $::gap)}] }
    if {$c > 4} { return [expr {($c - 4) * $::px + $::gap}] }
    return 0.0
}

proc kind {c r} {
    if {$c == 4} { return [lindex $::middle_plan $r] }
    if {$c < 4} { return [lindex $::left_plan $r $c] }
    return [swap [lindex $::left_plan $r [expr {8 - $c}]]]
}

# Side of a unit's contact strip (+1 right); middle units of the P side face their own channel
proc side {c r} {
    if {$c > 4} { return -1 }
    if {$c == 4 && $r >= 0 && $r <= 5 && [lindex [dict get $::plates [kind 4 $r]] 1] in {outp rop}} { return -1 }
    return 1
}

# Place the units and their dummy ring; rows 2 and 3 of the middle column hold the Cr halves
for {set c -1} {$c <= 9} {incr c} {
    for {set r -1} {$r <= 6} {incr r} {
        if {$c == 4 && $r in {2 3}} continue
        set x [col_x $c]
        set y [u [expr {[row_y $r] - $capy}]]
        if {[side $c $r] < 0} {
            getcell $capcell h child 0 0 parent [u [expr {$x + $capx}]] $y
        } else {
            getcell $capcell child 0 0 parent [u [expr {$x - $capx}]] $y
        }
    }
}
puts "fr_int1: 86 capacitor units placed"

# Stack the Cr halves in common centroid (P N N P), each facing its own channel
set half_pitch 6.45
set y_mid [expr {([row_y 2] + [row_y 3]) / 2.0}]
set halves {}
foreach k {-1.5 -0.5 0.5 1.5} t {CrP CrN CrN CrP} {
    set y [expr {$y_mid + $k * $half_pitch}]
    lassign [dict get $plates $t] tn bn
    if {$bn eq "rop"} {
        getcell $halfcell h child 0 0 parent [u $hcapx] [u [expr {$y - $hcapy}]]
    } else {
        getcell $halfcell child 0 0 parent [u [expr {-$hcapx}]] [u [expr {$y - $hcapy}]]
    }
    lappend halves [list $tn $bn $y]
}
puts "fr_int1: 4 Cr half units placed"

# Outer columns (metal4): top-plate nets, then bottom-plate nets, innermost first
set outer_left [expr {[col_x -1] - $half - 0.2 - 2.7}]
set i 0
foreach net {sump sumn tpp tpn outp outn bp bn} {
    set trunk_x(L,$net) [expr {$outer_left - $i * 1.8}]
    set trunk_x(R,[swap $net]) [expr {-$trunk_x(L,$net)}]
    incr i
}
set vss_x [expr {$outer_left - $i * 1.8 - 0.6}]

# Wire each half row: metal5 tracks to top plates, metal2 tracks to bottom plates
set top_slots {-3.3 0.0 3.3}
set bottom_slots {-2.5 0.0 2.5}
for {set r 0} {$r <= 5} {incr r} {
    set y [row_y $r]
    set top_nets {}
    set bottom_nets {}
    foreach t [lindex $left_plan $r] {
        lassign [dict get $plates $t] tn bn
        if {$tn ni $top_nets} { lappend top_nets $tn }
        if {$bn ni $bottom_nets} { lappend bottom_nets $bn }
    }
    foreach half_side {L R} cols {{0 1 2 3} {8 7 6 5}} {
        foreach tn $top_nets slot $top_slots {
            if {$tn eq ""} continue
            set net [expr {$half_side eq "L" ? $tn : [swap $tn]}]
            set ty [expr {$y + $slot}]
            set far $trunk_x($half_side,$net)
            set near $far
            foreach c $cols {
                if {[lindex [dict get $plates [kind $c $r]] 0] ne $net} continue
                via via4 [col_x $c] $ty
                set near [col_x $c]
            }
            rect m5 $far [expr {$ty - 0.8}] $near [expr {$ty + 0.8}]
            via via4 $far $ty
            lappend trunk_span($half_side,$net) $ty
        }
        foreach bnet $bottom_nets slot $bottom_slots {
            if {$bnet eq ""} continue
            set net [expr {$half_side eq "L" ? $bnet : [swap $bnet]}]
            set by [expr {$y + $slot}]
            set far $trunk_x($half_side,$net)
            set near $far
            foreach c $cols {
                if {[lindex [dict get $plates [kind $c $r]] 1] ne $net} continue
                # via2 keeps 0.1 um off the MIM layer, in the strip beside it
                set vx [expr {[col_x $c] + [side $c $r] * ($stripin + 0.29)}]
                via via2 $vx $by h
                set near $vx
            }
            rect m2 $far [expr {$by - 0.2}] $near [expr {$by + 0.2}]
            via24 $far $by
            lappend trunk_span($half_side,$net) [expr {$by - 0.5}]
        }
    }
}

# Run the outer columns down to their lines
foreach key [array names trunk_span] {
    lassign [split $key ,] half_side net
    set x $trunk_x($half_side,$net)
    set top [expr {[maxof $trunk_span($key)] + 0.7}]
    rect m4 [expr {$x - 0.7}] [expr {$line_y($net) - 0.3}] [expr {$x + 0.7}] $top
    via via3 $x $line_y($net) h
    touch $net $x
}

# Wire the middle column: metal5 lines on the top plates, metal3 tongues from the bottom plates
# to metal2 channels beside the column. Each P line runs as high as its N partner.
proc highest {nets which} {
    set high {}
    for {set r 0} {$r <= 5} {incr r} {
        if {[lindex [dict get $::plates [kind 4 $r]] $which] in $nets} { lappend high [row_y $r] }
    }
    foreach h $::halves {
        if {[lindex $h $which] in $nets} { lappend high [lindex $h 2] }
    }
    maxof $high
}
foreach {net x} {cmfb 0.0 rcp -3.3 rcn 3.3} {
    for {set r 0} {$r <= 5} {incr r} {
        if {[lindex [dict get $plates [kind 4 $r]] 0] eq $net} { via via4 $x [row_y $r] }
    }
    foreach h $halves {
        if {[lindex $h 0] eq $net} { via via4 $x [lindex $h 2] }
    }
    set high [highest [list $net [swap $net]] 0]
    rect m5 [expr {$x - 0.8}] [expr {$y_low - 0.8}] [expr {$x + 0.8}] [expr {$high + 0.8}]
    via via4 $x $y_low
    rect m4 [expr {$x - 0.3}] [expr {$line_y($net) - 0.3}] [expr {$x + 0.3}] $y_low
    via via3 $x $line_y($net) h
    touch $net $x
}
foreach {net x} {outp -7.6 rop -8.3 outn 7.6 ron 8.3} {
    set s [expr {$x < 0 ? -1 : 1}]
    for {set r 0} {$r <= 5} {incr r} {
        if {[lindex [dict get $plates [kind 4 $r]] 1] ne $net} continue
        set y [row_y $r]
        rect m3 [expr {$s * ($stripout - 0.2)}] [expr {$y - 0.3}] [expr {$x + $s * 0.165}] [expr {$y + 0.3}]
        via via2 $x $y
    }
    foreach h $halves {
        lassign $h tn bn y
        if {$bn ne $net} continue
        rect m3 [expr {$s * ($hstripout - 0.2)}] [expr {$y - 0.3}] [expr {$x + $s * 0.165}] [expr {$y + 0.3}]
        via via2 $x $y
    }
    set high [highest [list $net [swap $net]] 1]
    rect m2 [expr {$x - 0.15}] $y_low [expr {$x + 0.15}] [expr {$high + 0.2}]
    via24 $x $y_low
    rect m4 [expr {$x - 0.2}] [expr {$line_y($net) - 0.2}] [expr {$x + 0.2}] [expr {$y_low - 0.5}]
    via via3 $x $line_y($net) h
    touch $net $x
}

# Short each dummy's plates, join the ring on metal4
set ring {}
for {set c -1} {$c <= 9} {incr c} { lappend ring [list $c -1] [list $c 6] }
for {set r 0} {$r <= 5} {incr r} { lappend ring [list -1 $r] [list 9 $r] }
foreach cr $ring {
    lassign $cr c r
    set x [col_x $c]
    set y [row_y $r]
    set s [side $c $r]
    rect m4 [expr {$x + $s * ($plate - 0.3)}] [expr {$y - 2.0}] [expr {$x + $s * ($stubin + 0.2)}] [expr {$y + 2.0}]
}
for {set c -1} {$c < 9} {incr c} {
    foreach r {-1 6} {
        rect m4 [col_x $c] [expr {[row_y $r] - 1.0}] [col_x [expr {$c + 1}]] [expr {[row_y $r] + 1.0}]
    }
}
foreach c {-1 9} {
    rect m4 [expr {[col_x $c] - 1.0}] [row_y -1] [expr {[col_x $c] + 1.0}] [row_y 6]
}

# Tie the ring to the VSS strap, over the outer columns on metal5
lassign $strap_n n1 n2
set vss_y [expr {($n1 + $n2) / 2.0}]
foreach x [list $vss_x [expr {-$vss_x}]] c {-1 9} {
    set yd [row_y -1]
    via via4 [col_x $c] $yd
    rect m5 $x [expr {$yd - 0.8}] [col_x $c] [expr {$yd + 0.8}]
    via via4 $x $yd
    rect m4 [expr {$x - 0.6}] [expr {$vss_y + 0.8}] [expr {$x + 0.6}] $yd
    via via1 $x $vss_y
    rect m2 [expr {$x - 0.13}] $vss_y [expr {$x + 0.13}] [expr {$vss_y + 0.5}]
    via via2 $x [expr {$vss_y + 0.5}]
    rect m3 [expr {$x - 0.165}] [expr {$vss_y + 0.5}] [expr {$x + 0.165}] [expr {$vss_y + 1.0}]
    via via3 $x [expr {$vss_y + 1.0}]
}

# Draw the supply straps on the guard-ring metal
rect m1 [expr {$vss_x - 0.6}] $n1 [expr {-$vss_x + 0.6}] $n2
label_on VSS m1 [expr {$vss_x + 1.0}] $vss_y
lassign $strap_p p1 p2
set xs [lmap column $columns {lindex $column 0}]
rect m1 [expr {[minof $xs] - 1.2}] $p1 [expr {[maxof $xs] + 1.2}] $p2
label_on VDD m1 [expr {[minof $xs] - 1.0}] [expr {($p1 + $p2) / 2.0}]

# Draw every line from its leftmost to its rightmost contact, labelled at its left end.
# p1d and p1db are ports that no device uses: each is a short labelled line of its own.
set x_free [expr {[minof $xs] - 2.0}]
foreach net [concat $signal_lines $gate_lines_n $gate_lines_p] {
    if {![info exists touches($net)]} { touch $net $x_free }
    set x1 [expr {[minof $touches($net)] - 1.2}]
    set x2 [expr {[maxof $touches($net)] + 0.4}]
    rect m3 $x1 [expr {$line_y($net) - 0.25}] $x2 [expr {$line_y($net) + 0.25}]
    label_on $net m3 [expr {$x1 + 0.3}] $line_y($net)
}

# Write the GDS
select top cell
puts "fr_int1: [expr {[lindex [box size] 0] / 200.0}] um x [expr {[lindex [box size] 1] / 200.0}] um"
gds write build/layout/fr_int1.gds
puts "fr_int1: wrote build/layout/fr_int1.gds"
quit -noprompt
