# ----------------------------------------------------------------------------
# slice.tcl    bitcell and slice layout from the kit generators
# ----------------------------------------------------------------------------

set out build/gds
file mkdir $out

# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------

proc rect {layer x0 y0 x1 y1} {
    box values [format %.3fum [expr {min($x0, $x1)}]] [format %.3fum [expr {min($y0, $y1)}]] \
        [format %.3fum [expr {max($x0, $x1)}]] [format %.3fum [expr {max($y0, $y1)}]]
    paint $layer
}

proc point {x y} {
    box values [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
}

# A square centred on x y, half its side given.
proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Contact cut with its 0.07 um of diffusion or poly around it; metal is drawn
# by the caller.
proc cut {x y under cut} {
    square $under $x $y 0.15
    square $cut $x $y 0.08
}

# Via cut with its pads: each pad is long along its own direction (h or v).
proc via {x y lower upper cut {lowerdir v} {upperdir v}} {
    foreach metal [list $lower $upper] dir [list $lowerdir $upperdir] {
        set side [expr {$metal eq "m1" ? 0.105 : 0.1}]
        if {$dir eq "h"} {
            rect $metal [expr {$x - 0.145}] [expr {$y - $side}] [expr {$x + 0.145}] [expr {$y + $side}]
        } else {
            rect $metal [expr {$x - $side}] [expr {$y - 0.145}] [expr {$x + $side}] [expr {$y + 0.145}]
        }
    }
    square $cut $x $y 0.1
}

proc pin {name layer x y} {
    point $x $y
    label $name c $layer
    select area label
    port make
    select clear
}

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------
# Each size is drawn once by the kit generator into a cell of its own, and
# its contact and gate-contact centres are read back from the drawing.

proc device {kind w l nf {gate bottom}} {
    global anchor
    set name [string map {. p} "${kind}_w${w}_l${l}_nf${nf}_$gate"]
    if {[info exists anchor($name)]} {return $name}
    set parent [cellname list window]
    load $name
    set params [sg13g2::sg13_lv_${kind}_defaults]
    dict set params w $w
    dict set params l $l
    dict set params nf $nf
    dict set params doports 0
    dict set params viasrc 0
    dict set params viadrn 0
    dict set params viagate 0
    dict set params topc [expr {$gate eq "top"}]
    dict set params botc [expr {$gate eq "bottom"}]
    sg13g2::sg13_lv_${kind}_draw $params
    set cut [expr {$kind eq "nmos" ? "ndc" : "pdc"}]
    box values -5000 -5000 5000 5000
    select area $cut
    set contacts [select bbox]
    select clear
    select area [expr {$kind eq "nmos" ? "ndiff,ndc,nmos" : "pdiff,pdc,pmos"}]
    set diffusion [select bbox]
    select clear
    set gatey 0
    if {$gate ne "none"} {
        select area pc
        set gatey [expr {([lindex [select bbox] 1] + [lindex [select bbox] 3]) / 2.0}]
        select clear
    }
    set left [expr {[lindex $contacts 0] + 0.08}]
    set pitch [expr {([lindex $contacts 2] - [lindex $contacts 0] - 0.16) / $nf}]
    set sdy [expr {([lindex $contacts 1] + [lindex $contacts 3]) / 2.0}]
    set anchor($name) [dict create left $left pitch $pitch gatey $gatey sdy $sdy \
        diffusion $diffusion]
    load $parent
    return $name
}

proc place {cell x y {orient 0}} {
    getcell $cell $orient child 0 0 parent [format %.3fum $x] [format %.3fum $y]
}

# ----------------------------------------------------------------------------
# Bitcell
# ----------------------------------------------------------------------------
# Each access device shares one diffusion strip with its pull-down, with the
# storage node contact between the two gates. The strips sit near the cell
# sides and the pull-ups in the n-well between them. The left half is drawn
# and repeated turned by 180 degrees about the cell centre. The lower edge
# then holds VSS, the left pull-up source, the n-well tie and BLB, and the
# upper edge BL, the right pull-up source and VSS, each shared with the
# mirrored neighbour. Substrate ties run along both sides and are shared with
# the next column.

set cell(width)    4.00
set cell(height)   1.36
set cell(strip)    0.64
set cell(pullup)   1.56
set cell(wordline) 1.05
set cell(qbgate)   2.01

# Draw a rectangle and its copy turned about the cell centre.
proc both {layer x0 y0 x1 y1} {
    global cell
    set w $cell(width)
    set h $cell(height)
    rect $layer $x0 $y0 $x1 $y1
    rect $layer [expr {$w - $x0}] [expr {$h - $y0}] [expr {$w - $x1}] [expr {$h - $y1}]
}

proc bothcut {x y under cut} {
    global cell
    cut $x $y $under $cut
    cut [expr {$cell(width) - $x}] [expr {$cell(height) - $y}] $under $cut
}

proc bothvia {x y lower upper cut {lowerdir v} {upperdir v}} {
    global cell
    via $x $y $lower $upper $cut $lowerdir $upperdir
    via [expr {$cell(width) - $x}] [expr {$cell(height) - $y}] $lower $upper $cut $lowerdir $upperdir
}

proc bitcell {} {
    global cell
    set w $cell(width)
    set h $cell(height)
    set xs $cell(strip)
    set xp $cell(pullup)
    set xw $cell(wordline)
    set xg $cell(qbgate)
    set xr [expr {$w - $xp}]
    set ym [expr {$h / 2.0}]
    set up [device pmos 0.15 0.26 1 none]

    load bitcell

    # access and pull-down strip
    both ndiff [expr {$xs - 0.15}] -0.15 [expr {$xs + 0.15}] 0.69
    both ndiff [expr {$xs - 0.075}] 0.69 [expr {$xs + 0.075}] $h
    bothcut $xs 0 ndiff ndc
    bothcut $xs 0.54 ndiff ndc
    bothcut $xs $h ndiff ndc

    # pull-ups
    place $up $xp 0.35 90
    place $up $xr [expr {$h - 0.35}] 270

    # access gates and wordline contacts
    both poly [expr {$xs - 0.255}] [expr {$h - 0.35}] [expr {$xw + 0.15}] [expr {$h - 0.22}]
    bothcut $xw [expr {$h - 0.285}] poly pc
    both m1 [expr {$xw - 0.115}] [expr {$h - 0.46}] [expr {$xw + 0.145}] [expr {$h - 0.11}]
    bothvia $xw [expr {$h - 0.285}] m1 m2 via1
    both m2 [expr {$xw - 0.1}] [expr {$ym - 0.19}] [expr {$xw + 0.1}] [expr {$h - 0.14}]
    bothvia $xw $ym m2 m3 via2 v h
    rect m3 0 [expr {$ym - 0.1}] $w [expr {$ym + 0.1}]

    # inverter gates
    # QB is contacted left of the n-well tie, not under the right pull-up,
    # so the tie fits on the lower edge; Q is contacted over the left pull-up.
    both poly [expr {$xs - 0.33}] 0.22 [expr {$xp - 0.255}] 0.35
    rect poly [expr {$xp - 0.255}] 0.22 [expr {$xg + 0.15}] 0.48
    cut $xg 0.285 poly pc
    rect poly [expr {$xr - 0.255}] [expr {$h - 0.48}] [expr {$xr + 0.255}] [expr {$h - 0.22}]
    rect poly [expr {$xp - 0.15}] [expr {$h - 0.35}] [expr {$xr - 0.255}] [expr {$h - 0.22}]
    cut $xp [expr {$h - 0.285}] poly pc

    # storage nodes
    rect m1 [expr {$xs - 0.13}] 0.46 [expr {$xp + 0.08}] 0.62
    rect m1 [expr {$xp - 0.08}] 0.46 [expr {$xp + 0.08}] [expr {$h - 0.155}]
    rect m1 [expr {$xg - 0.08}] 0.155 [expr {$xg + 0.08}] [expr {$h - 0.62}]
    rect m1 [expr {$xg - 0.08}] [expr {$h - 0.78}] [expr {$xr + 0.08}] [expr {$h - 0.62}]
    rect m1 [expr {$xr - 0.08}] [expr {$h - 0.78}] [expr {$xr + 0.08}] [expr {$h - 0.46}]
    rect m1 [expr {$xr - 0.08}] [expr {$h - 0.62}] [expr {$w - $xs + 0.13}] [expr {$h - 0.46}]

    # bitlines
    both m1 [expr {$xs - 0.11}] [expr {$h - 0.205}] [expr {$xs + 0.11}] [expr {$h + 0.205}]
    bothvia $xs $h m1 m2 via1
    both m2 [expr {$xs - 0.1}] -0.145 [expr {$xs + 0.1}] [expr {$h + 0.145}]

    # ground: side ties, Metal2 and Metal3 rails
    both psd -0.15 -0.15 0.15 [expr {$h + 0.15}]
    bothcut 0 0 psd psc
    both m1 -0.155 -0.105 [expr {$xs + 0.13}] 0.105
    bothvia 0 0 m1 m2 via1
    both m2 -0.1 -0.145 0.1 [expr {$h + 0.145}]
    foreach y [list 0 $h] {
        foreach x [list 0 $w] {via $x $y m2 m3 via2 v h}
        rect m3 -0.145 [expr {$y - 0.1}] [expr {$w + 0.145}] [expr {$y + 0.1}]
    }

    # VDDA: n-well, tie and Metal2
    rect nwell 1.10 -0.46 [expr {$w - 1.10}] [expr {$h + 0.46}]
    rect nsd [expr {$xr - 0.205}] -0.15 [expr {$xr + 0.205}] 0.15
    square nsc $xr 0 0.08
    rect m1 [expr {$xr - 0.145}] -0.16 [expr {$xr + 0.145}] 0.16
    via $xr 0 m1 m2 via1
    bothvia $xp 0 m1 m2 via1
    both m1 [expr {$xp - 0.145}] -0.16 [expr {$xp + 0.145}] 0.16
    both m2 [expr {$xp - 0.1}] -0.145 [expr {$xp + 0.1}] [expr {$h + 0.145}]
    rect m2 [expr {$xp - 0.1}] [expr {$ym - 0.1}] [expr {$xr + 0.1}] [expr {$ym + 0.1}]

    pin BL   m2 $xs 0.3
    pin BLB  m2 [expr {$w - $xs}] 0.3
    pin WL   m3 [expr {$w / 2.0}] $ym
    pin Q    m1 $xp 0.9
    pin QB   m1 $xg 0.4
    pin VDDA m2 $xp 0.3
    pin VSS  m2 0 0.7
    return bitcell
}

# ----------------------------------------------------------------------------
# Periphery helpers
# ----------------------------------------------------------------------------

# Place a device with its first contact at x and its diffusion's lower edge
# at y. Returns the contact and gate x lists, their y and the diffusion edges.
proc mos {kind w l nf x y {gate bottom}} {
    global anchor
    set dev [device $kind $w $l $nf $gate]
    set a $anchor($dev)
    set ox [expr {$x - [dict get $a left]}]
    set oy [expr {$y - [lindex [dict get $a diffusion] 1]}]
    place $dev $ox $oy
    set step [dict get $a pitch]
    set contacts {}
    set gates {}
    for {set i 0} {$i <= $nf} {incr i} {lappend contacts [expr {$x + $i * $step}]}
    for {set i 0} {$i < $nf} {incr i} {lappend gates [expr {$x + ($i + 0.5) * $step}]}
    return [dict create c $contacts g $gates cy [expr {$oy + [dict get $a sdy]}] \
        gy [expr {$oy + [dict get $a gatey]}] bottom $y top [expr {$y + $w}]]
}

# Minimum-width wires, horizontal and vertical.
proc hwire {layer y x0 x1} {
    set half [expr {$layer eq "m1" ? 0.08 : 0.1}]
    rect $layer $x0 [expr {$y - $half}] $x1 [expr {$y + $half}]
}

proc vwire {layer x y0 y1} {
    set half [expr {$layer eq "m1" ? 0.08 : 0.1}]
    rect $layer [expr {$x - $half}] $y0 [expr {$x + $half}] $y1
}

proc polycut {x y} {
    cut $x $y poly pc
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.08}] [expr {$x + 0.13}] [expr {$y + 0.08}]
}

# ----------------------------------------------------------------------------
# Slice
# ----------------------------------------------------------------------------
# Even rows of the array are flipped, so the array foot at y = 0 is the upper
# edge of row 0. Each column has its precharge, write drivers and mux on its
# straight bitlines below the foot, and the sense amplifier spans both
# columns. Selects run as full Metal1 lines between the device rows. Column 0
# is contacted below a row and column 1 above it, so one row serves both.

# lower edge of each row's diffusion
set row(precharge) -1.27
set row(write)     -2.79
set row(nmux)      -3.87
set row(pmux)      -5.25
set row(reset)     -6.45
set row(load)      -7.81
set row(pair)      -9.54
set row(tail)      -11.77

# sense lines on Metal3
set sense(upper) -6.00
set sense(lower) -6.45

# Metal1 lines along the slice

set lines {
    VDDA  -0.50  PREB  -1.49  WSEL1 -1.97  WSEL0 -3.01  S1  -3.35
    S0    -4.09  S1B   -4.43  S0B   -5.47  VDD   -7.00  VSS -11.99  SAE -12.40
}

proc slice {} {
    global cell row lines sense
    set w $cell(width)
    set h $cell(height)
    set width [expr {2 * $w}]
    load slice

    # array
    for {set c 0} {$c < 2} {incr c} {
        for {set r 0} {$r < 16} {incr r} {
            if {$r % 2 == 0} {
                place bitcell [expr {$c * $w}] [expr {($r + 1) * $h}] v
            } else {
                place bitcell [expr {$c * $w}] [expr {$r * $h}]
            }
        }
    }

    # rails, select lines and wells
    set widths {VDDA 0.1 VDD 0.1 VSS 0.11 SAE 0.105}
    foreach {name y} $lines {
        set half [expr {[dict exists $widths $name] ? [dict get $widths $name] : 0.08}]
        rect m1 0 [expr {$y - $half}] $width [expr {$y + $half}]
        set line($name) $y
    }
    rect nwell 0 -1.58 $width -0.46
    rect nwell 0 -8.30 $width -4.18

    # ------------------------------------------------------------------------
    # Column periphery
    # ------------------------------------------------------------------------
    for {set c 0} {$c < 2} {incr c} {
        set x [expr {$c * $w}]
        set side [expr {$c == 0 ? "bottom" : "top"}]
        set bl  [expr {$x + 0.64}]
        set blb [expr {$x + $w - 0.64}]
        set sbl  [expr {$bl + 0.51}]
        set sblb [expr {$blb - 0.51}]

        # precharge and equaliser
        set pbl [mos pmos 0.5 0.13 1 $bl $row(precharge)]
        set peq [mos pmos 0.3 0.13 1 [expr {$x + 1.745}] $row(precharge)]
        mos pmos 0.5 0.13 1 $sblb $row(precharge)
        set cy [dict get $pbl cy]
        set ey [dict get $peq cy]
        foreach xv [list [expr {$x + 1.56}] [expr {$x + 2.44}]] {
            vwire m2 $xv -0.645 0
            via $xv $line(VDDA) m1 m2 via1
        }
        foreach xv [list $sbl $sblb] {vwire m1 $xv $cy $line(VDDA)}
        foreach xv [list $bl $blb] {via $xv $cy m1 m2 via1}
        foreach xv [list [expr {$x + 1.745}] [expr {$x + 2.255}]] {
            via $xv $ey m1 m2 via1 h
            rect m1 [expr {$xv - 0.12}] [expr {$ey - 0.105}] [expr {$xv + 0.12}] -0.83
        }
        rect m2 [expr {$bl - 0.1}] [expr {$ey - 0.1}] [expr {$x + 1.845}] [expr {$cy + 0.1}]
        rect m2 [expr {$x + 2.155}] [expr {$ey - 0.1}] [expr {$blb + 0.1}] [expr {$cy + 0.1}]

        # write drivers, data on Metal3
        # The data vias sit 0.86 um in from the bitlines, clear of the
        # bitlines and of the mux outputs below.
        set nbl [mos nmos 0.6 0.13 1 $bl $row(write) $side]
        mos nmos 0.6 0.13 1 $sblb $row(write) $side
        set cy [dict get $nbl cy]
        set wy $cy
        foreach xv [list $bl $blb] {via $xv $cy m1 m2 via1}
        foreach xc [list $sbl $sblb] xv [list [expr {$x + 1.5}] [expr {$x + 2.5}]] dy {0.25 -0.25} {
            rect m1 $xc [expr {$cy - 0.145}] $xv [expr {$cy + 0.145}]
            via $xv $cy m1 m2 via1
            via $xv [expr {$cy + $dy}] m2 m3 via2 v h
            rect m2 [expr {$xv - 0.14}] [expr {$cy - 0.145 + min($dy, 0)}] \
                [expr {$xv + 0.14}] [expr {$cy + 0.145 + max($dy, 0)}]
        }

        # mux, NMOS then PMOS
        # The narrow NMOS have their via pads stretched outwards to meet the
        # Metal1 area rule (M1.d).
        foreach name {nmux pmux} kind {nmos pmos} size {0.3 0.6} {
            set left [mos $kind $size 0.13 1 $bl $row($name) $side]
            mos $kind $size 0.13 1 $sblb $row($name) $side
            set cy [dict get $left cy]
            foreach xv [list $bl $sbl $sblb $blb] out {-1 1 -1 1} {
                if {$size < 0.5} {
                    via $xv $cy m1 m2 via1 h
                    rect m1 [expr {$xv - 0.145 * $out}] [expr {$cy - 0.105}] \
                        [expr {$xv + 0.29 * $out}] [expr {$cy + 0.105}]
                } else {
                    via $xv $cy m1 m2 via1
                }
            }
            set my($name) $cy
        }
        vwire m2 $bl [expr {$my(pmux) - 0.145}] 0
        vwire m2 $blb [expr {$my(pmux) - 0.145}] 0

        # mux outputs down to the sense lines
        # Both outputs of a column run down to the same depth, so whatever
        # lies between them sees them alike.
        set depth [expr {$c == 0 ? $sense(lower) : $sense(upper)}]
        foreach xv [list $sbl $sblb] {
            vwire m2 $xv [expr {$depth - 0.145}] [expr {$my(nmux) + 0.145}]
        }
        via $sbl $sense(upper) m2 m3 via2 v h
        via $sblb $sense([expr {$c == 0 ? "lower" : "upper"}]) m2 m3 via2 v h
        set lane(dw$c) [expr {$x + 1.5}]
        set lane(dwb$c) [expr {$x + 2.5}]
    }
    rect m3 1.0 [expr {$wy + 0.15}] 7.0 [expr {$wy + 0.35}]
    rect m3 [expr {$lane(dwb0) - 0.145}] [expr {$wy - 0.35}] [expr {$lane(dwb1) + 0.145}] [expr {$wy - 0.15}]

    # VSS between the columns, Metal2 down past the bitlines and Metal1 stubs
    # in the device rows, where the mux pads leave room
    vwire m2 $w -5.3 -0.1
    foreach {y0 y1} {-1.23 -0.78 -2.75 -2.23 -5.21 -4.69} {
        rect m1 [expr {$w - 0.1}] $y0 [expr {$w + 0.1}] $y1
        via $w [expr {($y0 + $y1) / 2.0}] m1 m2 via1
    }

    # ------------------------------------------------------------------------
    # Sense amplifier
    # ------------------------------------------------------------------------
    # The latch loads and the precharge stand over the right half of the input
    # pair (XNLB XNL XNL XNLB), centred on column 1 at x = 6.0, where PREB
    # comes down. The outer fingers take sbl above the pair, the inner ones
    # sblb below it. Output inverters are on the left, the header on the right.
    set pair   [mos nmos 0.8 0.15 4 4.41 $row(pair) none]
    set dleft  [mos nmos 0.8 0.15 1 3.37 $row(pair) none]
    set dright [mos nmos 0.8 0.15 1 7.04 $row(pair) none]
    set load   [mos pmos 0.6 0.15 2 5.47 $row(load) none]
    set reset  [mos pmos 0.4 0.13 2 5.49 $row(reset) top]
    set head   [mos pmos 0.8 0.13 1 7.045 [expr {$row(load) - 0.2}] bottom]
    set tail   [mos nmos 1.5 0.13 2 5.215 $row(tail) none]
    set pout   [mos pmos 0.6 0.13 2 0.31 $row(load) none]
    set pfirst [mos pmos 0.6 0.13 2 1.84 $row(load) none]
    set nout   [mos nmos 0.8 0.13 2 0.31 $row(pair) none]
    set nfirst [mos nmos 0.6 0.13 2 1.84 [expr {$row(pair) + 0.2}] none]
    lassign [dict get $pair c] c0 c1 c2 c3 c4
    lassign [dict get $pair g] g1 g2 g3 g4
    set ntop [dict get $pair top]
    set nbot [dict get $pair bottom]
    set ncy  [dict get $pair cy]
    set axis [expr {1.5 * $w}]
    set ptop [dict get $load top]
    set pbot [dict get $load bottom]
    set pcy  [dict get $load cy]
    set rcy  [dict get $reset cy]
    set above [expr {$ntop + 0.22}]
    set below [expr {$nbot - 0.22}]

    # latch
    # The g4 contact sits left of its gate, clear of the sblb drain line.
    foreach g [dict get $load g] {
        rect poly [expr {$g - 0.075}] $ntop [expr {$g + 0.075}] $pbot
    }
    polycut $g1 $above
    polycut [expr {$g4 - 0.125}] $above
    hwire m1 $above [expr {$g1 - 0.13}] [expr {$g4 + 0.005}]
    foreach xv [list $c2 $c4] {vwire m1 $xv [expr {$ntop - 0.07}] [expr {$pbot + 0.07}]}
    foreach g [list $g2 $g3] {polycut $g $below}
    hwire m1 $below [expr {$c0 - 0.08}] [expr {$c4 + 0.08}]
    foreach xv [list $c0 $c4] {vwire m1 $xv [expr {$below - 0.08}] [expr {$nbot + 0.07}]}

    # tail
    # The sblb line below the pair crosses the tail's Metal2 and looks down on
    # the tail device, so the Metal2 runs on above the pair and widens over
    # the sbl line to give sbl the same coupling. The gates pass under the VSS
    # rail to SAE, so the sblb line sees VSS between the tail contacts.
    set tcy [dict get $tail cy]
    lassign [dict get $tail c] t0 tv t1
    foreach xp [list $c1 $c3] xn [list $t0 $t1] {
        via $xp $ncy m1 m2 via1
        via $xn $tcy m1 m2 via1
        vwire m2 $xp [expr {$tcy + 0.355}] [expr {$above + 0.45}]
        vwire m2 $xn [expr {$tcy - 0.145}] [expr {$tcy + 0.555}]
    }
    rect m2 [expr {$c1 - 0.1}] [expr {$tcy + 0.355}] [expr {$t1 + 0.1}] [expr {$tcy + 0.555}]
    rect m2 [expr {$c1 - 0.1}] [expr {$above + 0.1}] [expr {$c3 + 0.1}] [expr {$above + 0.45}]
    foreach g [dict get $tail g] {
        rect poly [expr {$g - 0.065}] $line(SAE) [expr {$g + 0.065}] [dict get $tail bottom]
        polycut $g $line(SAE)
    }
    via $tv $tcy m1 m2 via1
    vwire m2 $tv [expr {$line(VSS) - 0.145}] [expr {$tcy + 0.145}]

    # sense nodes up through the precharge drains to the column 1 mux outputs
    lassign [dict get $reset c] rise(sbl) prail rise(sblb)
    foreach name {sbl sblb} xv [list $c2 $c4] side {-1 1} {
        set xr $rise($name)
        via $xv $pcy m1 m2 via1
        via $xr $rcy m1 m2 via1 h
        rect m1 [expr {$xr - 0.13 * $side}] [expr {$rcy - 0.105}] \
            [expr {$xr + 0.4 * $side}] [expr {$rcy + 0.105}]
        rect m2 [expr {($xv + $xr) / 2.0 - 0.11}] [expr {$pcy - 0.145}] \
            [expr {($xv + $xr) / 2.0 + 0.11}] [expr {$sense(upper) + 0.145}]
        set mux [expr {$axis + 0.85 * $side}]
        rect m2 [expr {min($mux, $xr) - 0.1}] [expr {$sense(upper) - 0.145}] \
            [expr {max($mux, $xr) + 0.1}] [expr {$sense(upper) + 0.145}]
    }

    # precharge and header
    # PREB comes down on Metal2 at the centre of column 1, between both pairs
    # of bitlines and mux outputs. The shared rail runs along under both
    # sense nodes to reach the header.
    set pgate [expr {[dict get $reset top] + 0.22}]
    set ypreb [expr {$line(PREB) - 0.09}]
    lassign [dict get $reset g] pg0 pg1
    hwire m1 $pgate [expr {$pg0 - 0.13}] [expr {$pg1 + 0.13}]
    via $axis [expr {$pgate - 0.005}] m1 m2 via1 h h
    via $axis $ypreb m1 m2 via1 h h
    vwire m2 $axis [expr {$pgate - 0.105}] $ypreb

    set ry [expr {[dict get $reset bottom] - 0.19}]
    vwire m1 $prail [expr {$ry - 0.08}] [expr {[dict get $reset bottom] + 0.07}]
    lassign [dict get $head c] hvdd hrail
    set hcy [dict get $head cy]

    hwire m1 $ry [expr {$axis - 1.1}] [expr {$hrail + 0.145}]
    via $hrail [expr {$ry + 0.03}] m1 m2 via1 h
    via $hrail $hcy m1 m2 via1
    vwire m2 $hrail [expr {$hcy - 0.145}] [expr {$ry + 0.1}]

    # VDD on Metal2 beside both sense risers
    # The one on the right hides sblb from the header's prail riser. The left
    # one stands 0.1 um closer to sbl, which evens out the sense node loads.
    foreach xv [list $hvdd 5.06] {
        vwire m2 $xv [expr {$hcy - 0.145}] -6.4
    }
    via $hvdd $hcy m1 m2 via1
    via 5.06 [expr {$line(VDD) - 0.005}] m1 m2 via1 h v

    # SAE to the header, taken off the far end of the gate pad
    set hg [dict get $head g]
    set hy [dict get $head gy]
    set xsae [expr {$hg + 0.28}]
    rect m1 [expr {$hg - 0.13}] [expr {$hy - 0.105}] [expr {$hg + 0.425}] [expr {$hy + 0.105}]
    via $xsae $hy m1 m2 via1 h
    vwire m2 $xsae [expr {$line(SAE) - 0.1}] [expr {$hy + 0.1}]
    via $xsae $line(SAE) m1 m2 via1 h h

    # VDD to the PMOS row, n-well tie on the rail
    set vout   [lindex [dict get $pout c] 1]
    set vfirst [lindex [dict get $pfirst c] 1]
    foreach xv [list $vout $vfirst [lindex [dict get $load c] 1] $hvdd] {
        vwire m1 $xv [expr {$ptop - 0.07}] $line(VDD)
    }
    rect nsd 3.395 [expr {$line(VDD) - 0.15}] 3.805 [expr {$line(VDD) + 0.15}]
    square nsc 3.6 $line(VDD) 0.08

    # dummies to VSS
    # The left one is strapped above its diffusion and the right one below,
    # clear of the pair's gate contacts, and the right one reaches the side
    # rail on Metal1. The dummies add VSS to the outer sblb drains, so the
    # left strap runs on over the sbl line to load sbl alike.
    lassign [dict get $dleft c] x0 x1
    set xv [dict get $dleft g]
    rect m1 [expr {$x0 - 0.13}] [expr {$ntop - 0.07}] [expr {$x1 + 0.13}] [expr {$above + 0.42}]
    hwire m1 [expr {$above + 0.34}] [expr {$x0 - 0.13}] [expr {$c2 - 0.26}]
    polycut $xv $above
    via $x1 $above m1 m2 via1
    vwire m2 $x1 [expr {$line(VSS) - 0.145}] [expr {$above + 0.145}]
    set dummies [list $x1]
    lassign [dict get $dright c] x0 x1
    rect m1 [expr {$x0 - 0.13}] [expr {$below - 0.145}] [expr {$x1 + 0.13}] [expr {$nbot + 0.07}]
    polycut [dict get $dright g] $below
    hwire m1 $below $x1 [expr {$width + 0.105}]
    via $width $below m1 m2 via1

    # output inverters
    # The first pair takes its gates from above the VDD rail. The second takes
    # them below the NMOS, one level each, and the drains join between the
    # rows.
    lassign [dict get $nout g] gso gsob
    lassign [dict get $nfirst c] dt vss dtb
    set y [expr {[dict get $nout bottom] - 0.22}]
    foreach g [list $gso $gsob] step {0 0.34} {
        set gy($g) [expr {$y - $step}]
        rect poly [expr {$g - 0.065}] $gy($g) [expr {$g + 0.065}] $pbot
        polycut $g $gy($g)
    }

    # first-stage gates up to the sense lines
    # sblb's riser joins the column 0 mux output beside it.
    set yc [expr {$line(VDD) + 0.36}]
    foreach g [dict get $nfirst g] {
        rect poly [expr {$g - 0.065}] [dict get $nfirst bottom] [expr {$g + 0.065}] $yc
        polycut $g $yc
        rect m1 [expr {$g - 0.13}] [expr {$yc - 0.08}] [expr {$g + 0.13}] [expr {$yc + 0.28}]
        via $g [expr {$yc + 0.13}] m1 m2 via1
    }
    lassign [dict get $nfirst g] gdt gdtb
    vwire m2 $gdt [expr {$yc - 0.015}] [expr {$sense(upper) + 0.145}]
    via $gdt $sense(upper) m2 m3 via2 v h
    rect m2 [expr {$gdtb - 0.1}] [expr {$yc - 0.015}] [expr {$gdtb + 0.1}] [expr {$sense(upper) + 0.145}]
    rect m2 [expr {$gdtb - 0.1}] [expr {$sense(lower) - 0.145}] [expr {$w - 1.05}] [expr {$sense(upper) + 0.145}]
    foreach xv [concat [lrange [dict get $nout c] 0 0] [lrange [dict get $nout c] 2 2] $dt $dtb] {
        vwire m1 $xv [expr {$ntop - 0.07}] [expr {$pbot + 0.07}]
    }
    rect m1 [expr {$vout - 0.13}] [expr {$ncy + 0.07}] [expr {$vout + 0.13}] [expr {$ntop + 0.16}]
    foreach xv [list $vout $vss] nmos [list $nout $nfirst] {
        via $xv [dict get $nmos cy] m1 m2 via1
        vwire m2 $xv [expr {$line(VSS) - 0.145}] [expr {[dict get $nmos cy] + 0.145}]
    }
    set fbot [expr {[dict get $nfirst bottom] + 0.07}]
    rect m1 [expr {$dt - 0.13}] [expr {$gy($gso) - 0.08}] [expr {$dt + 0.13}] $fbot
    hwire m1 $gy($gso) [expr {$gso - 0.13}] [expr {$dt + 0.08}]
    rect m1 [expr {$dtb - 0.13}] [expr {$gy($gsob) - 0.08}] [expr {$dtb + 0.13}] $fbot
    hwire m1 $gy($gsob) [expr {$gsob - 0.13}] [expr {$dtb + 0.08}]

    # sense lines
    # The lines change places at the centre of column 1, sbl crossing on
    # Metal4, so the precharge and its rail below see both alike.
    set yu $sense(upper)
    set yl $sense(lower)
    set xend [expr {$axis + 1.1}]
    rect m3 1.005 [expr {$yu - 0.1}] [expr {$axis - 0.315}] [expr {$yu + 0.1}]
    rect m3 1.005 [expr {$yl - 0.1}] [expr {$axis + 0.1}] [expr {$yl + 0.1}]
    rect m3 [expr {$axis - 0.1}] [expr {$yl - 0.1}] [expr {$axis + 0.1}] [expr {$yu + 0.1}]
    rect m3 [expr {$axis - 0.1}] [expr {$yu - 0.1}] $xend [expr {$yu + 0.1}]
    rect m3 [expr {$axis + 0.315}] [expr {$yl - 0.1}] $xend [expr {$yl + 0.1}]
    via [expr {$axis - 0.46}] $yu m3 m4 via3 h h
    via [expr {$axis + 0.46}] $yl m3 m4 via3 h v
    rect m4 [expr {$axis - 0.605}] [expr {$yu - 0.1}] [expr {$axis + 0.56}] [expr {$yu + 0.1}]
    rect m4 [expr {$axis + 0.36}] [expr {$yl - 0.145}] [expr {$axis + 0.56}] [expr {$yu + 0.1}]

    # ground: Metal2 down the slice sides, substrate ties under the rail
    foreach xv [concat $vout $vss $dummies $tv] {via $xv $line(VSS) m1 m2 via1 h}
    foreach xv [list 0 $width] {
        vwire m2 $xv [expr {$line(VSS) - 0.145}] 0
        via $xv $line(VSS) m1 m2 via1 h
    }
    foreach xv {1.5 4.0 7.2} {
        rect psd [expr {$xv - 0.45}] [expr {$line(VSS) - 0.15}] [expr {$xv + 0.45}] [expr {$line(VSS) + 0.15}]
        foreach dx {-0.17 0.17} {square psc [expr {$xv + $dx}] $line(VSS) 0.08}
    }

    # ports, then the probed nets
    for {set r 0} {$r < 16} {incr r} {
        set y [expr {($r + 0.5) * $h}]
        rect m3 0 [expr {$y - 0.1}] 0.6 [expr {$y + 0.1}]
        pin WL$r m3 0.3 $y
    }
    foreach name {PREB WSEL0 WSEL1 S0 S0B S1 S1B SAE VDD VDDA VSS} {
        pin $name m1 0.3 $line($name)
    }
    pin DW  m3 [expr {$lane(dw0) + 0.5}] [expr {$wy + 0.25}]
    pin DWB m3 [expr {$lane(dwb0) + 0.5}] [expr {$wy - 0.25}]
    set ym [expr {($ntop + $pbot) / 2.0}]
    pin SO  m1 [lindex [dict get $nout c] 0] $ym
    pin SOB m1 [lindex [dict get $nout c] 2] $ym
    foreach {name x y} {bl0 0.64 -0.3 blb0 3.36 -0.3 bl1 4.64 -0.3 blb1 7.36 -0.3 sbl 3.6 -6.00 sblb 3.6 -6.45} {
        point $x $y
        label $name c [expr {$name in {sbl sblb} ? "m3" : "m2"}]
    }
    return slice
}

# ----------------------------------------------------------------------------
# Build
# ----------------------------------------------------------------------------

foreach top [list [bitcell] [slice]] {
    load $top
    gds write $out/$top.gds
}
quit -noprompt
