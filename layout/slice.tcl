# ----------------------------------------------------------------------------
# slice.tcl    bitcell and slice layout from the kit generators
# ----------------------------------------------------------------------------

set out build/gds
file mkdir $out

# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------

proc rect {layer x0 y0 x1 y1} {
    box values [format %.3fum $x0] [format %.3fum $y0] [format %.3fum $x1] [format %.3fum $y1]
    paint $layer
}

proc point {x y} {
    box values [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
}

# One cut with pads on both metals; each pad is long along its wire (v or h).
proc via {x y lower upper cut {lowerdir v} {upperdir v}} {
    foreach metal [list $lower $upper] dir [list $lowerdir $upperdir] {
        set side [expr {$metal eq "m1" ? 0.105 : 0.1}]
        set long 0.145
        if {$dir eq "h"} {
            rect $metal [expr {$x - $long}] [expr {$y - $side}] [expr {$x + $long}] [expr {$y + $side}]
        } else {
            rect $metal [expr {$x - $side}] [expr {$y - $long}] [expr {$x + $side}] [expr {$y + $long}]
        }
    }
    rect $cut [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc stack {x y from to} {
    set metals {m1 m2 m3 m4}
    set cuts {via1 via2 via3}
    for {set i [lsearch $metals $from]} {$i < [lsearch $metals $to]} {incr i} {
        via $x $y [lindex $metals $i] [lindex $metals [expr {$i + 1}]] [lindex $cuts $i]
    }
}

proc contact {x y diffusion cut} {
    point $x $y
    sg13g2::draw_contact 0.16 0.16 0.07 0.05 0.16 $diffusion $cut m1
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
# Each size is drawn once by the kit generator into a cell of its own. The
# periphery wiring reads its contact and gate-contact centres from the drawn
# cell. The bitcell wiring is fitted by hand to its three sizes.

proc device {kind w l nf {gate bottom}} {
    global anchor
    set name [string map {. p} "${kind}_w${w}_l${l}_nf${nf}_$gate"]
    if {[info exists anchor($name)]} {return $name}
    load $name
    set params [sg13g2::sg13_lv_${kind}_defaults]
    dict set params w $w
    dict set params l $l
    dict set params nf $nf
    dict set params doports 0
    dict set params viasrc 0
    dict set params viadrn 0
    dict set params viagate 0
    dict set params topc 0
    dict set params botc [expr {$gate eq "bottom"}]
    sg13g2::sg13_lv_${kind}_draw $params
    set cut [expr {$kind eq "nmos" ? "ndc" : "pdc"}]
    box values -5000 -5000 5000 5000
    select area $cut
    set contacts [select bbox]
    select clear
    select area [expr {$kind eq "nmos" ? "ndiff,ndc,poly,pc" : "pdiff,pdc,poly,pc"}]
    set bbox [select bbox]
    select clear
    set gatey 0
    if {$gate eq "bottom"} {
        select area pc
        set gatey [expr {([lindex [select bbox] 1] + [lindex [select bbox] 3]) / 2.0}]
        select clear
    }
    set left [expr {[lindex $contacts 0] + 0.08}]
    set pitch [expr {([lindex $contacts 2] - [lindex $contacts 0] - 0.16) / $nf}]
    set sdy [expr {([lindex $contacts 1] + [lindex $contacts 3]) / 2.0}]
    set anchor($name) [dict create left $left pitch $pitch gatey $gatey sdy $sdy bbox $bbox \
        half [expr {($w - 0.14) / 2.0}]]
    return $name
}

proc place {cell x y {orient 0}} {
    getcell $cell $orient child 0 0 parent [format %.3fum $x] [format %.3fum $y]
}

# ----------------------------------------------------------------------------
# Bitcell
# ----------------------------------------------------------------------------
# The devices are turned by 90 degrees, so every gate runs along the wordline
# and the bitline and ground contacts sit on the lower edge (y = 0), where the
# mirrored neighbour shares them. The upper edge holds the VDDA contacts and
# the n-well tie. Cross-coupling is on poly strips and Metal1.

set cell(width)  4.20
set cell(height) 2.33
set cell(wordline) 0.47
set cell(lines) {bl 0.68 blb 3.52 VDDA 1.2 VSS 2.1}

proc bitcell {} {
    global cell
    set w $cell(width)
    set h $cell(height)
    set xa 0.67
    set xb 1.47
    set xc 2.73
    set xd [expr {$w - $xa}]
    set xm [expr {$w / 2.0}]
    set yq 0.86
    set yqb 1.26
    set ywl $cell(wordline)
    set pass [device nmos 0.15 0.13 1 none]
    set down [device nmos 0.30 0.13 1 none]
    set up   [device pmos 0.15 0.26 1 none]

    load bitcell
    place $pass $xa 0.285 90
    place $down $xb 0.255 90
    place $up   $xb [expr {$h - 0.35}] 90
    place $down $xc 0.255 90
    place $up   $xc [expr {$h - 0.35}] 90
    place $pass $xd 0.285 90

    # wordline gates
    rect poly 0.12 0.22 $xa 0.35
    rect poly $xd 0.22 [expr {$w - 0.12}] 0.35
    foreach x [list 0.27 [expr {$w - 0.27}]] {
        contact $x 0.285 poly pc
        rect m1 [expr {$x - 0.105}] 0.16 [expr {$x + 0.105}] 0.615
        stack $x $ywl m1 m3
        rect m2 [expr {$x - 0.1}] [expr {$ywl - 0.145}] [expr {$x + 0.1}] [expr {$ywl + 0.575}]
    }
    rect m3 0 [expr {$ywl - 0.1}] $w [expr {$ywl + 0.1}]

    # inverter gates and cross-coupling
    set top [expr {$h - 0.35 + 0.13}]
    rect poly [expr {$xb + 0.22}] 0.19 [expr {$xb + 0.35}] $top
    rect poly [expr {$xc - 0.35}] 0.19 [expr {$xc - 0.22}] $top
    contact [expr {$xb + 0.36}] $yqb poly pc
    contact [expr {$xc - 0.36}] $yq poly pc
    set low [expr {$h - 0.70 + 0.13}]
    rect m1 [expr {$xa - 0.08}] 0.44 [expr {$xb + 0.08}] 0.64
    rect m1 [expr {$xb - 0.08}] 0.38 [expr {$xb + 0.08}] $low
    rect m1 [expr {$xb - 0.08}] [expr {$yq - 0.08}] [expr {$xc - 0.28}] [expr {$yq + 0.08}]
    rect m1 [expr {$xc - 0.08}] 0.44 [expr {$xd + 0.08}] 0.64
    rect m1 [expr {$xc - 0.08}] 0.38 [expr {$xc + 0.08}] $low
    rect m1 [expr {$xb + 0.28}] [expr {$yqb - 0.08}] [expr {$xc + 0.08}] [expr {$yqb + 0.08}]

    # bitlines
    foreach {x line} [list $xa [dict get $cell(lines) bl] $xd [dict get $cell(lines) blb]] {
        via $x 0 m1 m2 via1
        rect m1 [expr {$x - 0.105}] -0.215 [expr {$x + 0.105}] 0.215
        rect m2 [expr {$line - 0.1}] 0 [expr {$line + 0.1}] $h
    }

    # ground: substrate tie, Metal2 down the column, Metal3 along the shared edge
    contact $xm 0 psd psc
    rect psd [expr {$xm - 0.15}] -0.33 [expr {$xm + 0.15}] 0.33
    rect m1 [expr {$xb - 0.08}] -0.13 [expr {$xc + 0.08}] 0.13
    stack $xm 0 m1 m3
    rect m2 [expr {$xm - 0.1}] 0 [expr {$xm + 0.1}] $h
    rect m3 0 -0.1 $w 0.1

    # VDDA: n-well tie and rail on the upper edge, Metal2 down the column
    rect nwell 0 [expr {$h - 1.21}] $w [expr {$h + 0.46}]
    contact $xm $h nsd nsc
    rect nsd [expr {$xm - 0.205}] [expr {$h - 0.15}] [expr {$xm + 0.205}] [expr {$h + 0.15}]
    rect m1 0 [expr {$h - 0.15}] $w [expr {$h + 0.15}]
    set x [dict get $cell(lines) VDDA]
    via $x $h m1 m2 via1
    rect m2 [expr {$x - 0.1}] 0 [expr {$x + 0.1}] $h

    pin BL   m2 [dict get $cell(lines) bl] 1.0
    pin BLB  m2 [dict get $cell(lines) blb] 1.0
    pin WL   m3 $xm $ywl
    pin Q    m1 $xb 1.1
    pin QB   m1 $xc 1.0
    pin VDDA m1 0.3 $h
    pin VSS  m2 $xm 1.0
    return bitcell
}

# ----------------------------------------------------------------------------
# Periphery table
# ----------------------------------------------------------------------------
# Rows from the array down, each of one kind. A device is {name kind w l
# fingers contacts gates}, with w per finger and the nets of its diffusion
# contacts from left to right; a tie is {tie kind net}. The input pair is one
# strip of four fingers, XNL XNLB XNLB XNL. Its dummies sit on diffusion of
# their own with every terminal on VSS, so that LVS drops them; sharing the
# strip's outer contacts would leave them as real devices on SBL.

set global {PREB SAE S0 S0B S1 S1B WSEL0 WSEL1 VDD VDDA VSS}

set rows {
    {pmos {
        {XPBL0   pmos 0.50 0.13 1 {bl0 VDDA}   {PREB}}
        {XPEQ0   pmos 0.30 0.13 1 {bl0 blb0}   {PREB}}
        {XPBLB0  pmos 0.50 0.13 1 {VDDA blb0}  {PREB}}
        {tie     ntap VDDA}
        {XPBL1   pmos 0.50 0.13 1 {bl1 VDDA}   {PREB}}
        {XPEQ1   pmos 0.30 0.13 1 {bl1 blb1}   {PREB}}
        {XPBLB1  pmos 0.50 0.13 1 {VDDA blb1}  {PREB}}
    }}
    {nmos {
        {XNBL0   nmos 0.60 0.13 1 {bl0 DW}     {WSEL0}}
        {XNBLB0  nmos 0.60 0.13 1 {DWB blb0}   {WSEL0}}
        {XNBL1   nmos 0.60 0.13 1 {bl1 DW}     {WSEL1}}
        {XNBLB1  nmos 0.60 0.13 1 {DWB blb1}   {WSEL1}}
        {tie     ptap VSS}
        {XNSO    nmos 0.40 0.13 1 {SO VSS}     {sbln}}
        {XNSOB   nmos 0.40 0.13 1 {VSS SOB}    {sblbn}}
    }}
    {nmos {
        {XN0     nmos 0.30 0.13 1 {bl0 sbl}    {S0}}
        {XNB0    nmos 0.30 0.13 1 {blb0 sblb}  {S0}}
        {XN1     nmos 0.30 0.13 1 {bl1 sbl}    {S1}}
        {XNB1    nmos 0.30 0.13 1 {blb1 sblb}  {S1}}
        {tie     ptap VSS}
        {XNDT    nmos 0.60 0.13 1 {sbln VSS}   {sbl}}
        {XNDTB   nmos 0.60 0.13 1 {VSS sblbn}  {sblb}}
    }}
    {pmos {
        {XP0     pmos 0.60 0.13 1 {bl0 sbl}    {S0B}}
        {XPB0    pmos 0.60 0.13 1 {blb0 sblb}  {S0B}}
        {XP1     pmos 0.60 0.13 1 {bl1 sbl}    {S1B}}
        {XPB1    pmos 0.60 0.13 1 {blb1 sblb}  {S1B}}
        {tie     ntap VDD}
        {XPDT    pmos 0.15 0.13 1 {sbln VDD}   {sbl}}
        {XPDTB   pmos 0.15 0.13 1 {VDD sblbn}  {sblb}}
    }}
    {pmos {
        {XPL     pmos 0.60 0.15 1 {sbl VDD}    {sblb}}
        {XPLB    pmos 0.60 0.15 1 {VDD sblb}   {sbl}}
        {tie     ntap VDD}
        {XPSH    pmos 0.80 0.13 1 {prail VDD}  {SAE}}
        {XPPR    pmos 0.40 0.13 1 {sbl prail}  {PREB}}
        {XPPRB   pmos 0.40 0.13 1 {prail sblb} {PREB}}
    }}
    {pmos {
        {XPEQ    pmos 0.40 0.13 1 {sbl eqm}    {PREB}}
        {XPEQS   pmos 0.40 0.13 1 {eqm sblb}   {SAE}}
        {tie     ntap VDD}
        {XPSO    pmos 0.60 0.13 1 {SO VDD}     {sbln}}
        {XPSOB   pmos 0.60 0.13 1 {VDD SOB}    {sblbn}}
    }}
    {nmos {
        {dummy   nmos 0.80 0.15 1 {VSS VSS}    {VSS}}
        {pair    nmos 0.80 0.15 4 {sbl tail sblb tail sbl} {sblb sbl sbl sblb}}
        {dummy   nmos 0.80 0.15 1 {VSS VSS}    {VSS}}
        {tie     ptap VSS}
        {XNT     nmos 2.00 0.13 1 {tail VSS}   {SAE}}
    }}
}

# ----------------------------------------------------------------------------
# Wiring
# ----------------------------------------------------------------------------
# Each row has a group of Metal3 tracks above it for its diffusion nets and
# one below it for its gate nets, one track a net, reached by straight Metal2
# risers. A net with tracks in more than one group gets a Metal4 spine of its
# own through all of them.

set pitch(track) 0.42
set pitch(entry) 0.30

# The ties are longer than their contact: a substrate tie needs 0.25 um2 of
# pSD (pSD.k) and an n-well tie 0.122 um2 of diffusion (Act.d).
proc tie {kind x y} {
    if {$kind eq "ptap"} {
        contact $x $y psd psc
        rect psd [expr {$x - 0.15}] [expr {$y - 0.33}] [expr {$x + 0.15}] [expr {$y + 0.33}]
    } else {
        contact $x $y nsd nsc
        rect nsd [expr {$x - 0.15}] [expr {$y - 0.225}] [expr {$x + 0.15}] [expr {$y + 0.225}]
    }
}

# Metal1 pad and via from a diffusion contact up, or from a gate contact down.
# The Metal2 from the via to its track is at least 0.72 um long, which the
# track placement ensures, for the Metal2 area rule (M2.d).
proc riser {x y half up} {
    if {$up} {
        rect m1 [expr {$x - 0.105}] [expr {$y - $half}] [expr {$x + 0.105}] [expr {$y + 0.45}]
        via $x [expr {$y + 0.3}] m1 m2 via1
    } else {
        rect m1 [expr {$x - 0.105}] [expr {$y - 0.35}] [expr {$x + 0.105}] [expr {$y + 0.08}]
        via $x [expr {$y - 0.205}] m1 m2 via1
    }
}

# Lay out one row left to right, centred in the slice. Returns the placements,
# the terminals {up net x dy half} with dy from the row line, and the extent.
proc layrow {entries width} {
    global anchor pitch
    set total [expr {-$pitch(entry)}]
    foreach entry $entries {
        lassign $entry name kind w l nf
        if {$name eq "tie"} {
            set size 0.30
        } else {
            set bbox [dict get $anchor([device $kind $w $l $nf]) bbox]
            set size [expr {[lindex $bbox 2] - [lindex $bbox 0]}]
        }
        set total [expr {$total + $size + $pitch(entry)}]
    }
    set x [expr {($width - $total) / 2.0}]
    set placed {}
    set terminals {}
    set top 0.33
    set bottom -0.33
    set lowgate 0
    set highsd 0
    foreach entry $entries {
        lassign $entry name kind w l nf contacts gates
        if {$name eq "tie"} {
            set net $w
            lappend placed [list tie $kind [expr {$x + 0.15}]]
            lappend terminals [list 1 $net [expr {$x + 0.15}] 0 0.08]
            set x [expr {$x + 0.30 + $pitch(entry)}]
            continue
        }
        set dev [device $kind $w $l $nf]
        set a $anchor($dev)
        set bbox [dict get $a bbox]
        set origin [expr {$x - [lindex $bbox 0]}]
        lappend placed [list dev $dev $origin]
        set half [expr {max(0.08, [dict get $a half])}]
        set step [dict get $a pitch]
        set left [expr {$origin + [dict get $a left]}]
        set gatey [dict get $a gatey]
        set sdy [dict get $a sdy]
        for {set i 0} {$i <= $nf} {incr i} {
            lappend terminals [list 1 [lindex $contacts $i] [expr {$left + $i * $step}] $sdy $half]
        }
        for {set i 0} {$i < $nf} {incr i} {
            lappend terminals [list 0 [lindex $gates $i] [expr {$left + ($i + 0.5) * $step}] $gatey 0]
        }
        set top [expr {max($top, [lindex $bbox 3])}]
        set bottom [expr {min($bottom, [lindex $bbox 1])}]
        set lowgate [expr {min($lowgate, $gatey)}]
        set highsd [expr {max($highsd, $sdy)}]
        set x [expr {$x + [lindex $bbox 2] - [lindex $bbox 0] + $pitch(entry)}]
    }
    return [list $placed $terminals $top $bottom $lowgate $highsd]
}

# ----------------------------------------------------------------------------
# Slice
# ----------------------------------------------------------------------------
# Rows of the array are mirrored in pairs: even rows are flipped, so rows 2k
# and 2k+1 share the bitline and ground contacts and rows 2k+1 and 2k+2 share
# the VDDA edge. Tracks of the nets in the global list run the full width, so
# that slices abut; the others end at their last connection.

proc slice {} {
    global cell rows global pitch
    set w $cell(width)
    set h $cell(height)
    set width [expr {2 * $w}]
    set layouts {}
    foreach row $rows {lappend layouts [layrow [lindex $row 1] $width]}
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

    # array lines down to their tracks
    set lines [dict create]
    foreach c {0 1} {
        foreach {name x} $cell(lines) {
            set net [expr {$name in {bl blb} ? "$name$c" : $name}]
            dict lappend lines $net [expr {$c * $w + $x}]
        }
    }
    set groups {}
    set y -0.7
    dict for {net xs} $lines {
        foreach x $xs {
            rect m2 [expr {$x - 0.1}] [expr {$y - 0.145}] [expr {$x + 0.1}] 0
            via $x $y m2 m3 via2 v h
        }
        lappend groups [list $net $y $xs]
        set y [expr {$y - $pitch(track)}]
    }
    set last [expr {$y + $pitch(track)}]

    # periphery rows
    foreach row $rows layout $layouts {
        set kind [lindex $row 0]
        lassign $layout placed terminals top bottom lowgate highsd
        set tracks [dict create]
        set gates [dict create]
        foreach t $terminals {
            lassign $t up net x
            if {$up} {dict lappend tracks $net $x} else {dict lappend gates $net $x}
        }
        set y [expr {$last - 0.6}]
        set level [dict create]
        dict for {net xs} $tracks {
            dict set level $net $y
            lappend groups [list $net $y $xs]
            set y [expr {$y - $pitch(track)}]
        }
        set yrow [expr {$y + $pitch(track) - max($top + 0.3, $highsd + 0.73)}]

        foreach item $placed {
            lassign $item type what x
            if {$type eq "tie"} {tie $what $x $yrow} else {place $what $x $yrow}
        }
        if {$kind eq "pmos"} {
            rect nwell 0 [expr {$yrow + $bottom - 0.13}] $width [expr {$yrow + $top + 0.13}]
        }

        set y [expr {$yrow + min($bottom - 0.3, $lowgate - 0.635)}]
        dict for {net xs} $gates {
            dict set level gate,$net $y
            lappend groups [list $net $y $xs]
            set y [expr {$y - $pitch(track)}]
        }
        set last [expr {$y + $pitch(track)}]

        foreach t $terminals {
            lassign $t up net x dy half
            if {$up} {
                set yt [dict get $level $net]
                riser $x [expr {$yrow + $dy}] $half 1
                rect m2 [expr {$x - 0.1}] [expr {$yrow + $dy + 0.155}] [expr {$x + 0.1}] [expr {$yt + 0.145}]
            } else {
                set yt [dict get $level gate,$net]
                riser $x [expr {$yrow + $dy}] 0 0
                rect m2 [expr {$x - 0.1}] [expr {$yt - 0.145}] [expr {$x + 0.1}] [expr {$yrow + $dy - 0.06}]
            }
            via $x $yt m2 m3 via2 v h
        }
    }

    # Metal4 spines, one slot each, local nets nearest their connections
    set slots {}
    for {set x 0.35} {$x <= $width - 0.35} {set x [expr {$x + $pitch(track)}]} {lappend slots $x}
    set levels [dict create]
    foreach g $groups {
        lassign $g net y xs
        dict lappend levels $net [list $y $xs]
    }
    set spine [dict create]
    set order [concat [lsort [dict keys $levels]] $global]
    foreach net $order {
        if {[dict exists $spine $net] || [llength [dict get $levels $net]] < 2} continue
        set all {}
        foreach level [dict get $levels $net] {set all [concat $all [lindex $level 1]]}
        set mean [expr {[tcl::mathop::+ {*}$all] / double([llength $all])}]
        set best -1
        foreach slot $slots {
            if {$best < 0 || abs($slot - $mean) < abs($best - $mean)} {set best $slot}
        }
        if {$best < 0} {error "no spine slot left for $net"}
        set slots [lsearch -all -inline -not -exact $slots $best]
        dict set spine $net $best
        set ys {}
        foreach level [dict get $levels $net] {
            set y [lindex $level 0]
            lappend ys $y
            via $best $y m3 m4 via3 h v
        }
        rect m4 [expr {$best - 0.1}] [expr {[tcl::mathfunc::min {*}$ys] - 0.145}] \
            [expr {$best + 0.1}] [expr {[tcl::mathfunc::max {*}$ys] + 0.145}]
    }

    # Metal3 tracks
    set start [dict create]
    foreach g $groups {
        lassign $g net y xs
        if {[dict exists $spine $net]} {lappend xs [dict get $spine $net]}
        if {$net in $global} {
            set x0 0
            set x1 $width
        } else {
            set x0 [expr {[tcl::mathfunc::min {*}$xs] - 0.145}]
            set x1 [expr {[tcl::mathfunc::max {*}$xs] + 0.145}]
            if {$x1 - $x0 < 0.8} {set x1 [expr {$x0 + 0.8}]}
        }
        rect m3 $x0 [expr {$y - 0.1}] $x1 [expr {$y + 0.1}]
        if {![dict exists $start $net]} {dict set start $net [list [expr {$x0 + 0.02}] $y]}
    }

    # ports, then the probed nets
    for {set r 0} {$r < 16} {incr r} {
        set y [expr {$r % 2 ? $r * $h + $cell(wordline) : ($r + 1) * $h - $cell(wordline)}]
        rect m3 0 [expr {$y - 0.1}] 0.15 [expr {$y + 0.1}]
        pin WL$r m3 0.05 $y
    }
    foreach net {PREB WSEL0 WSEL1 S0 S0B S1 S1B SAE DW DWB SO SOB VDD VDDA VSS} {
        pin $net m3 {*}[dict get $start $net]
    }
    foreach net {bl0 blb0 bl1 blb1 sbl sblb} {
        point {*}[dict get $start $net]
        label $net c m3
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
