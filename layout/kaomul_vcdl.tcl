# kaomul_vcdl: delay line layout, drawn on the kit's device generators.
# Run by make layout from build/layout, writes kaomul_vcdl.gds there.
# Coordinates in um. Devices are placed by their diffusion's lower left corner.

set PDK $::env(PDK_ROOT)

# drawing helpers
proc um {v} {format %.3fum $v}
proc r {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}
proc bb {} {lmap v [select bbox] {expr {$v / 200.0}}}
proc sq {layer x y h} {r $layer [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}]}

# vias centred on x y
proc v1 {x y} {sq m1 $x $y 0.16; sq m2 $x $y 0.16; sq via1 $x $y 0.13}
proc v2 {x y} {sq m2 $x $y 0.19; sq m3 $x $y 0.25; sq via2 $x $y 0.14}
proc v3 {x y} {sq m3 $x $y 0.25; sq m4 $x $y 0.25; sq via3 $x $y 0.16}
proc mcon {x y} {sq li $x $y 0.085; r m1 [expr {$x-0.145}] [expr {$y-0.115}] [expr {$x+0.145}] [expr {$y+0.115}]; sq viali $x $y 0.085}

# substrate and well ties, li to m1 to the m2 rail above
proc tap {kind x y} {
    if {$kind eq "n"} {set d nsubdiff; set c nsubdiffcont} else {set d psubdiff; set c psubdiffcont}
    r $d [expr {$x-0.36}] [expr {$y-0.205}] [expr {$x+0.36}] [expr {$y+0.205}]
    r li [expr {$x-0.34}] [expr {$y-0.085}] [expr {$x+0.34}] [expr {$y+0.085}]
    sq $c [expr {$x-0.17}] $y 0.085
    sq $c [expr {$x+0.17}] $y 0.085
    r m1 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
    sq viali $x $y 0.085
    v1 $x $y
}

# kit transistor, turned a quarter if asked, moved so its diffusion's lower left is at
# x0 y0. Returns the diffusion box.
proc gen {name kind w l nf topc botc turn x0 y0} {
    set p [sky130::sky130_fd_pr__${kind}_defaults]
    foreach {k v} [list w $w l $l nf $nf guard 0 topc $topc botc $botc] {dict set p $k $v}
    box values -2000um -2000um -2000um -2000um
    magic::gencell sky130::sky130_fd_pr__$kind $name {*}$p
    select cell $name
    if {$turn} {clockwise 90}
    set b [bb]
    box values {*}[lmap v $b {um $v}]
    select clear
    select area [expr {[string match n* $kind] ? "ndiff" : "pdiff"}]
    set d [bb]
    select clear
    select cell $name
    move to [um [expr {$x0 + [lindex $b 0] - [lindex $d 0]}]] [um [expr {$y0 + [lindex $b 1] - [lindex $d 1]}]]
    select clear
    return $d
}

# transistor from the kit generator, diffusion lower left at x0 y0, gate contacts
# on one side (top or bot). Returns stripe and gate centres, diffusion and pad rows.
proc mos {name kind w l nf pads x0 y0} {
    set d [gen $name $kind $w $l $nf [expr {$pads eq "top"}] [expr {$pads eq "bot"}] 0 $x0 $y0]
    set y1 [expr {$y0 + [lindex $d 3] - [lindex $d 1]}]
    set pitch [expr {$l + 0.29}]
    set s {}; set g {}
    for {set k 0} {$k <= $nf} {incr k} {lappend s [expr {$x0 + 0.145 + $k * $pitch}]}
    for {set k 0} {$k < $nf} {incr k} {lappend g [expr {$x0 + 0.29 + $l / 2.0 + $k * $pitch}]}
    # gate pad row, m1, from the contacts' extent
    box values [um $x0] [um [expr {$y0 - 0.6}]] [um [expr {$x0 + 0.29 + $nf * $pitch}]] [um [expr {$y1 + 0.6}]]
    select area polycont
    set c [bb]
    select clear
    return [dict create s $s g $g y0 $y0 y1 $y1 p0 [expr {[lindex $c 1] - 0.03}] p1 [expr {[lindex $c 3] + 0.03}] l $l]
}

# m1 extension of stripe k from the diffusion edge to y
proc ext {d k y} {
    set x [lindex [dict get $d s] $k]
    set e [expr {$y > [dict get $d y1] ? [dict get $d y1] : [dict get $d y0]}]
    r m1 [expr {$x-0.115}] [expr {min($e,$y)}] [expr {$x+0.115}] [expr {max($e,$y)}]
}
proc sx {d k} {lindex [dict get $d s] $k}

# transistor turned a quarter, gate running along x: diffusion lower left at x0 y0,
# gate contacts at the right (r) or left (l) end. Returns stripe and gate rows,
# diffusion ends and pad column.
proc hmos {name kind w l nf pads x0 y0} {
    gen $name $kind $w $l $nf [expr {$pads eq "r"}] [expr {$pads eq "l"}] 1 $x0 $y0
    set pitch [expr {$l + 0.29}]
    set s {}; set g {}
    for {set k 0} {$k <= $nf} {incr k} {lappend s [expr {$y0 + 0.145 + $k * $pitch}]}
    for {set k 0} {$k < $nf} {incr k} {lappend g [expr {$y0 + 0.29 + $l / 2.0 + $k * $pitch}]}
    set x1 [expr {$x0 + $w}]
    set px [expr {$pads eq "r" ? $x1 + 0.32 : $x0 - 0.32}]
    return [dict create s $s g $g x0 $x0 x1 $x1 px $px]
}
proc sy {d k} {lindex [dict get $d s] $k}
proc gy {d k} {lindex [dict get $d g] $k}
proc px {d} {dict get $d px}

# MIM unit 2.75 x 2.75 with its bottom plate contact column, metal 3 lower left
# at x0 y0 (4.61 x 3.15); mirrored units have the column on the left
proc mim {name x0 y0 mirror} {
    set p [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
    dict set p w 2.75; dict set p l 2.75
    box values -2000um -2000um -2000um -2000um
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name {*}$p
    select cell $name
    if {$mirror} {sideways}
    set b [bb]
    box values {*}[lmap v $b {um $v}]
    select clear
    select area mimcap
    set d [bb]
    select clear
    select cell $name
    set cx [expr {$x0 + ($mirror ? 1.66 : 0.2)}]
    move to [um [expr {$cx + [lindex $b 0] - [lindex $d 0]}]] [um [expr {$y0 + 0.2 + [lindex $b 1] - [lindex $d 1]}]]
    select clear
}

# ---------------------------------------------------------------- half
# One starved inverter with its band bank and buffer, every device in one row
# of horizontal gates. Local y runs from the vss rail (stage middle side, y 0)
# to the vdd rail; the bank of 2 x 4 units stands over all but the vss rail,
# MNS and the buses, which would load its bottom plates.
#   rows: vss rail, MNS, vbn and sel buses, band switches, MNI and MBN, well
#   edge, MBP, MPI, vbp bus, MPS, vdd rail
# Vertical links are on m2, buses and rails on m1. The buffer output drops to
# the stage middle under the gap between the two bank columns.
set W 12.0
set H 17.4
# half origin in the stage, to put the output drop on the band's out column
set DX -1.085
# bus rows (local y)
set YB {vss 0.225 vbn 1.865 sel2 2.265 sel1 2.665 sel0 3.065 vbp 8.32 vdd 10.3}

proc half {} {
    global W H YB
    load kaomul_vcdl_half -quiet

    # rails, buses, well
    r m1 0 0 $W 0.45
    r m1 0 9.88 $W 10.71
    foreach n {vbn sel2 sel1 sel0 vbp} {
        set y [dict get $YB $n]
        r m1 0 [expr {$y-0.085}] $W [expr {$y+0.085}]
    }
    r nwell 0 5.82 $W $H

    # starving pair, input pair, buffer, band switches
    set ns [hmos mns nfet_01v8 11.15 0.3 1 r 0.3 0.74]
    set w0 [hmos mw0 nfet_01v8 1 0.15 1 r 1.3 3.4]
    set w1 [hmos mw1 nfet_01v8 2 0.15 1 l 3.48 3.4]
    set w2 [hmos mw2 nfet_01v8 4 0.15 1 r 6.0 3.4]
    set ni [hmos mni nfet_01v8 1 0.15 1 l 0.65 4.4]
    set bn [hmos mbn nfet_01v8 1.8 0.5 1 l 2.52 4.4]
    set bp [hmos mbp pfet_01v8 8 0.5 1 l 2.52 6.0]
    set pi [hmos mpi pfet_01v8 2 0.15 1 l 0.65 7.35]
    set ps [hmos mps pfet_01v8 10.25 0.3 2 r 0.5 8.56]

    # MNS: source on the vss rail, gate up to vbn
    r m1 0.3 0.45 11.3 0.8
    set xp [px $ns]
    r m1 [expr {$xp-0.115}] [expr {[gy $ns 0]-0.145}] [expr {$xp+0.115}] [expr {[dict get $YB vbn]+0.085}]
    # MPS: outer source on the vdd rail, inner source by straps, gates down to vbp
    r m1 0.5 9.77 10.75 9.88
    set xp [px $ps]
    r m1 [expr {$xp-0.115}] [expr {[dict get $YB vbp]-0.085}] [expr {$xp+0.115}] [expr {[gy $ps 1]+0.145}]
    foreach x {5.33 9.9} {
        v1 $x [sy $bp 1]; v1 $x [sy $ps 0]; v1 $x [sy $ps 2]
        r m2 [expr {$x-0.1}] [sy $bp 1] [expr {$x+0.1}] [sy $ps 2]
    }

    # node b
    v1 0.9 [sy $ns 1]; v1 0.9 [sy $ni 0]
    r m2 0.8 [sy $ns 1] 1.0 [sy $ni 0]
    # node a
    v1 1.5 [sy $pi 1]; v1 1.5 [sy $ps 1]
    r m2 1.4 [sy $pi 1] 1.6 [sy $ps 1]

    # in: both gate pads joined on the left edge
    r m1 [expr {[px $ni]-0.115}] [expr {[gy $ni 0]-0.145}] [expr {[px $ni]+0.115}] [expr {[gy $pi 0]+0.145}]
    # node x: input drains and buffer gates on one column, stack up to the top plates
    set xv [px $bn]
    r m1 1.65 [expr {[sy $ni 1]-0.115}] [expr {$xv+0.115}] [expr {[sy $ni 1]+0.115}]
    r m1 [expr {$xv-0.115}] [expr {[sy $ni 1]-0.115}] [expr {$xv+0.115}] [expr {[sy $pi 0]+0.115}]
    v1 $xv 7.3; v2 $xv 8.0; v3 $xv 8.0
    r m2 [expr {$xv-0.1}] 7.3 [expr {$xv+0.1}] 8.0

    # out: buffer drains, drop to the stage middle, run on to the next half's input
    r m1 4.1 [expr {[sy $bn 1]-0.115}] 5.49 [expr {[sy $bn 1]+0.115}]
    v1 5.33 [sy $bn 1]; v1 5.33 [sy $bp 0]
    r m2 5.23 0 5.43 [sy $bp 0]
    r m1 10.4 [expr {[sy $bp 0]-0.115}] [expr {$W + [px $ni] + 0.115}] [expr {[sy $bp 0]+0.115}]
    # tap riser on m2 beside the bank to the half's outer edge, the same in every half, so
    # each tap leaves the line with one wire drawn one way
    v1 11.55 [sy $bp 0]
    r m2 11.45 [sy $bp 0] 11.65 $H
    # MBN source to the switch sources
    r m1 3.9 [sy $w1 1] 4.2 [sy $bn 0]

    # band switches: source strap to vss, gate to its sel bus, drain to its plate
    foreach {d sel xs} [list $w0 sel0 2.1 $w1 sel1 4.04 $w2 sel2 6.04] {
        v1 $xs [sy $d 1]; v1 $xs 0.25
        r m2 [expr {$xs-0.1}] 0.25 [expr {$xs+0.1}] [sy $d 1]
        set xg [px $d]; set ys [dict get $YB $sel]
        v1 $xg [gy $d 0]; v1 $xg $ys
        r m2 [expr {$xg-0.1}] $ys [expr {$xg+0.1}] [gy $d 0]
    }
    # k0 and k2 straight up into the bottom row, k1 up to the third row
    v1 1.5 [sy $w0 0]; v2 1.5 [sy $w0 0]
    v1 9.3 [sy $w2 0]; v2 9.3 [sy $w2 0]
    v1 4.5 [sy $w1 0]; v2 4.5 10.3
    r m2 4.4 [sy $w1 0] 4.6 10.3

    # plate ties: gates up the switch risers, MT2's on its own. MT0 under its plate's
    # contact side, MT1 and MT2 on an x channel under their gate pads.
    set t0 [hmos mt0 pfet_01v8 0.42 0.15 1 l 1.1 6.0]
    set t1 [hmos mt1 pfet_01v8 0.42 0.15 1 l 3.48 7.35]
    set t2 [hmos mt2 pfet_01v8 0.42 0.15 1 r 5.99 7.35]
    foreach t [list $t0 $t1 $t2] {v1 [px $t] [gy $t 0]}
    v1 1.31 [sy $t0 0]; v2 1.31 [sy $t0 0]
    r m1 1.52 [expr {[sy $t0 1]-0.115}] $xv [expr {[sy $t0 1]+0.115}]
    r m2 2.52 [gy $w0 0] 2.72 6.68
    r m2 [px $t0] 6.48 2.72 6.68
    r m1 $xv 7.235 6.41 7.415
    r m2 3.06 [gy $w1 0] 3.26 [gy $t1 0]
    r m1 3.9 [expr {[sy $t1 1]-0.115}] 4.5 [expr {[sy $t1 1]+0.115}]
    v1 4.5 [sy $t1 1]
    v1 6.73 [dict get $YB sel2]
    r m2 6.63 [dict get $YB sel2] 6.83 [gy $t2 0]
    v1 6.2 [sy $t2 1]; v2 6.2 6.67
    r m2 6.1 6.67 6.3 [sy $t2 1]

    # band bank: k0, x stack, k1, k1 on the left, k2 on the right
    set yr {3.3 6.89 10.48 14.07}
    mim c0 0.15 [lindex $yr 0] 1
    mim c1a 0.15 [lindex $yr 2] 1
    mim c1b 0.15 [lindex $yr 3] 1
    foreach i {a b c d} y $yr {mim c2$i 5.9 $y 0}
    # bottom plates: the units' own m3, joined across the row gaps as the
    # MIM rules ask (no gap narrower than 1.2 um beside a plate)
    r m3 5.9 3.3 10.51 17.22
    r m3 0.15 10.48 4.76 17.22
    # top plates to x
    r m4 3.0 3.6 3.4 16.9
    r m4 7.3 3.6 7.7 16.9
    r m4 1.95 7.8 7.7 8.2

    # ties
    foreach x {0.7 3.0 6.3 8.6} {ptie $x 0.25}
    foreach x {0.7 3.0 6.3 8.6 11.3} {ntie $x 10.51}
}

# substrate and well ties on the m1 rails
proc ptie {x y} {
    r psubdiff [expr {$x-0.36}] [expr {$y-0.205}] [expr {$x+0.36}] [expr {$y+0.205}]
    r li [expr {$x-0.34}] [expr {$y-0.085}] [expr {$x+0.34}] [expr {$y+0.085}]
    sq psubdiffcont [expr {$x-0.17}] $y 0.085; sq psubdiffcont [expr {$x+0.17}] $y 0.085
    sq viali $x $y 0.085
}
proc ntie {x y} {
    r nsubdiff [expr {$x-0.36}] [expr {$y-0.205}] [expr {$x+0.36}] [expr {$y+0.205}]
    r li [expr {$x-0.34}] [expr {$y-0.085}] [expr {$x+0.34}] [expr {$y+0.085}]
    sq nsubdiffcont [expr {$x-0.17}] $y 0.085; sq nsubdiffcont [expr {$x+0.17}] $y 0.085
    sq viali $x $y 0.085
}


# ---------------------------------------------------------------- stage
# p half above, n half mirrored below, keepers and tap buffer in the band
# between them. Stage y 0 is the band's middle.
set YT 2.45

# inverter column in the band: nfet above with pads below, pfet below with
# pads above, gates joined across the band's middle channel
proc inv {name g wn wp l} {
    global YT
    set xo [expr {$g - 0.29 - $l / 2.0}]
    set n [mos ${name}n nfet_01v8 $wn $l 1 bot $xo [expr {$YT - 0.6 - $wn}]]
    set p [mos ${name}p pfet_01v8 $wp $l 1 top $xo [expr {$YT - 2.9 - $wp}]]
    r m1 [expr {$g-0.145}] [dict get $p p0] [expr {$g+0.145}] [dict get $n p1]
    return [list $n $p]
}

proc stage {} {
    global W H YT DX
    load kaomul_vcdl_stage -quiet
    box values [um $DX] [um $YT] [um $DX] [um $YT]
    getcell kaomul_vcdl_half
    box values [um $DX] [um [expr {-$YT - $H}]] [um $DX] [um [expr {-$YT - $H}]]
    getcell kaomul_vcdl_half v

    # band supplies: vdd line with well ties, nwell under the pfets. The line
    # drops to m1 where out_n crosses it.
    r m2 0 -2.1 3.9 -1.65
    r m2 4.6 -2.1 $W -1.65
    r m1 3.58 -2.035 4.92 -1.715
    v1 3.74 -1.875; v1 4.76 -1.875
    r nwell 0 -2.33 $W 0.15
    foreach x {0.6 3.0 5.8} {tap n $x -1.875}

    # keepers (inv2 drives out_p, inv1 drives out_n), tap buffer (a, b)
    lassign [inv mk2 3.6 0.42 0.42 1] k2n k2p
    lassign [inv mk1 5.6 0.42 0.42 1] k1n k1p
    lassign [inv mqa 8.3 0.42 0.84 0.15] qan qap
    lassign [inv mqb 9.6 0.84 1.68 0.15] qbn qbp
    # keeper sources: vss strap up, vdd strap down
    foreach x {2.955 4.955} {
        v1 $x 1.64; v1 $x 2.7; r m2 [expr {$x-0.16}] 1.64 [expr {$x+0.16}] 2.7
        v1 $x -0.66; r m2 [expr {$x-0.16}] -1.8 [expr {$x+0.16}] -0.66
    }
    # tap buffer sources
    foreach {x d} [list 8.08 $qan 9.38 $qbn] {ext $d 0 [expr {$YT + 0.2}]}
    ext $qap 0 -1.875; v1 8.08 -1.875
    v1 9.38 -1.875

    # out_p: down from the p half, inv1 and tap buffer inputs, inv2 drains
    r m1 4.085 0.22 8.445 0.42
    v1 4.245 2.14; v1 4.245 0.32; v1 4.245 -0.66
    ext $k2n 1 2.14
    r m2 4.145 -0.66 4.345 $YT
    # out_n: up from the n half, inv1 drains, inv2 input under its pfet gate
    r m2 4.145 [expr {-$YT}] 4.345 -1.2
    v1 4.245 -1.2
    r m1 3.455 -1.3 6.405 -1.1
    r m1 3.455 -1.3 3.745 [dict get $k2p p0]
    v1 6.245 -1.2; v1 6.245 1.64; v1 6.245 -0.66
    r m2 6.145 -1.2 6.345 1.64
    # pm, pd
    v1 8.52 1.64; v1 8.52 -0.87
    r m2 8.42 -0.87 8.62 1.64
    r m2 8.42 0.22 9.11 0.42
    v1 8.95 0.32
    r m1 8.95 0.22 9.6 0.42
    v1 9.82 1.43; v1 9.82 -1.29
    r m2 9.72 -1.29 9.92 1.43
}


# ---------------------------------------------------------------- line
# Ten stages in a row (D0, S1 to S8, D9), band latches and bus straps at the left end,
# supply and bias straps at both ends. Ports are labelled on metal here, the taps at
# the line's top and bottom edges where the combiner row meets them.
proc lab {name layer x y {h 0.1}} {
    sq $layer $x $y $h
    box values [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
}

proc line {} {
    global W H YT PDK DX YB
    load kaomul_vcdl -quiet
    # stages placed by their lower left corner, the halves' left edge
    for {set k 0} {$k < 10} {incr k} {
        box values [um [expr {$k * $W + $DX}]] [um [expr {-$YT - $H}]] [um [expr {$k * $W + $DX}]] [um [expr {-$YT - $H}]]
        getcell kaomul_vcdl_stage
    }
    set xe [expr {10 * $W}]
    set ht [expr {$YT + $H}]

    # bus straps on m3 at the left end, each bus run out to its own strap
    foreach {n x} {vss -2 vdd -3 vbn -4 vbp -5 bl0 -6 bl1 -7 bl2 -8} {
        r m3 [expr {$x-0.25}] [expr {-$ht}] [expr {$x+0.25}] $ht
        set sx($n) $x
    }
    foreach sgn {1 -1} {
        # supply rails and gate buses, all m1 in the halves
        foreach {n b} {vss vss vdd vdd vbn vbn vbp vbp bl0 sel0 bl1 sel1 bl2 sel2} {
            set y [expr {$sgn * ($YT + [dict get $YB $b])}]
            set h [expr {$n in {vss vdd} ? 0.2 : 0.085}]
            r m1 [expr {$sx($n) - 0.16}] [expr {$y-$h}] 0 [expr {$y+$h}]
            v1 $sx($n) $y; v2 $sx($n) $y
        }
    }
    r m2 [expr {$sx(vdd) - 0.19}] -2.1 0 -1.65
    v2 $sx(vdd) -1.875

    # band latches, kit cells with a well tie each, rows sharing rails
    addpath $PDK/sky130A/libs.ref/sky130_fd_sc_hd/mag
    set xl -15.6
    foreach i {0 1 2} yb {-15.5 -12.78 -10.06} flip {0 1 0} {
        box values [um $xl] [um $yb] [um $xl] [um $yb]
        if {$flip} {getcell sky130_fd_sc_hd__tapvpwrvgnd_1 v} else {getcell sky130_fd_sc_hd__tapvpwrvgnd_1}
        box values [um [expr {$xl + 0.46}]] [um $yb] [um [expr {$xl + 0.46}]] [um $yb]
        if {$flip} {getcell sky130_fd_sc_hd__dlxtp_1 v} else {getcell sky130_fd_sc_hd__dlxtp_1}
        set xc [expr {$xl + 0.46}]
        foreach {pin px py} {gate 0.21 1.2 d 1.625 1.14 q 5.29 1.95} {
            set yy [expr {$flip ? $yb + 2.72 - $py : $yb + $py}]
            mcon [expr {$xc + $px}] $yy
            if {$pin ne "d"} {v1 [expr {$xc + $px}] $yy} else {sq m1 [expr {$xc + $px}] $yy 0.16}
            set pos($pin$i) [list [expr {$xc + $px}] $yy]
        }
        lassign $pos(q$i) qx qy
        r m2 $qx [expr {$qy - 0.16}] $sx(bl$i) [expr {$qy + 0.16}]
        v2 $sx(bl$i) $qy
        lab band\[$i\] m1 [lindex $pos(d$i) 0] [expr {[lindex $pos(d$i) 1] + 0.11}] 0.04
    }
    # latch gates joined, latch rails to the supply straps
    r m2 [expr {[lindex $pos(gate0) 0] - 0.16}] [lindex $pos(gate0) 1] [expr {[lindex $pos(gate0) 0] + 0.16}] [lindex $pos(gate2) 1]
    lab band_en m2 [lindex $pos(gate1) 0] [expr {([lindex $pos(gate1) 1] + [lindex $pos(gate0) 1]) / 2}]
    foreach {n y} {vss -15.5 vdd -12.78 vss -10.06 vdd -7.34} {
        r m1 [expr {$xl + 5.9}] [expr {$y - 0.24}] [expr {$sx($n) + 0.16}] [expr {$y + 0.24}]
        v1 $sx($n) $y; v2 $sx($n) $y
    }

    # supply and bias straps at the right end, so both ends feed the rails
    set xr [expr {10 * $W + $DX}]
    foreach {n x} {vss 2 vdd 3 vbn 4 vbp 5} {
        set x [expr {$xr + $x}]
        r m3 [expr {$x-0.25}] [expr {-$ht}] [expr {$x+0.25}] $ht
        set rx($n) $x
    }
    foreach sgn {1 -1} {
        foreach {n b} {vss vss vdd vdd vbn vbn vbp vbp} {
            set y [expr {$sgn * ($YT + [dict get $YB $b])}]
            set h [expr {$n in {vss vdd} ? 0.2 : 0.085}]
            r m1 [expr {$xr - 1.0}] [expr {$y-$h}] [expr {$rx($n) + 0.16}] [expr {$y+$h}]
            v1 $rx($n) $y; v2 $rx($n) $y
        }
    }
    r m2 [expr {$xr - 1.0}] -2.1 [expr {$rx(vdd) + 0.19}] -1.65
    v2 $rx(vdd) -1.875

    # ports
    lab in_p m1 [expr {$DX + 0.33}] [expr {$YT + 6.6}]
    lab in_n m1 [expr {$DX + 0.33}] [expr {-$YT - 6.6}]
    for {set k 0} {$k < 9} {incr k} {
        lab tap_p\[$k\] m2 [expr {$k * $W + $DX + 11.55}] [expr {$ht - 0.1}]
        lab tap_n\[$k\] m2 [expr {$k * $W + $DX + 11.55}] [expr {0.1 - $ht}]
    }
    foreach k {0 1 8 9} n {pd_ref pd_first pd_fb pd_end} {lab $n m2 [expr {$k * $W + 9.82}] 0}
    foreach n {vss vdd vbn vbp} {lab $n m3 $sx($n) 0; lab $n m3 $rx($n) 0}
}

# ---------------------------------------------------------------- main
if {[catch {
    half
    stage
    line
    select top cell
    gds write kaomul_vcdl.gds
} err]} {
    puts stderr "kaomul_vcdl.tcl: $err"
    exit 1
}
quit -noprompt
