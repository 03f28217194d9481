# sizes
set m1_unit {w 10 l 0.2}
set m1_rows {
    {D M M M M M M M M M M R M M M M M M M M M M D}
    {D M M M M M M M M M M D M M M M M M M M M M D}
}
set mf_unit {w 0.75 l 20}
set mf_column {D P P P P C F P P P P D}
set reset_switch {w 1 l 0.13}
set mim_unit 20
set cf_column {D P P P P F P P P P D}

set big_nmos {
    mncas  {w 5 l 0.4 nf 20 m 2}
    mscas  {w 5 l 0.5 nf 20 m 2}
    msink  {w 10 l 2 nf 10 m 4}
}
set big_pmos {
    mcas   {w 2 l 0.5 nf 20 m 2}
    mfold  {w 8 l 2 nf 10 m 4}
}
set replicas {
    mncasr  {w 5 l 0.4}
    mscasr  {w 5 l 0.5}
    msinkr  {w 10 l 2}
    mcasr   {w 2 l 0.5}
    mfoldr  {w 8 l 2}
}
set bias_nmos {
    mbn    {w 10 l 2 nf 2}
    mbp    {w 10 l 2 nf 2}
    mboost {w 10 l 2 nf 2}
    mbc    {w 10 l 2 nf 1}
    mnfd   {w 0.5 l 4 nf 2 m 5}
    mnfb   {w 0.5 l 4 nf 1}
    mncd   {w 0.67 l 0.4 nf 1}
    mni    {w 1 l 1 nf 1}
    mni2   {w 0.5 l 0.13 nf 1}
    msw    {w 1 l 0.13 nf 1}
    mspn   {w 1 l 0.13 nf 1}
    mspp   {w 1 l 0.13 nf 1}
    mspc   {w 1 l 0.13 nf 1}
    mcl    {w 1 l 0.13 nf 10}
}
set bias_pmos {
    mpfd    {w 0.5 l 4 nf 2 m 5}
    mpfb    {w 0.5 l 4 nf 1 m 3}
    mpd     {w 2 l 2 nf 1}
    mpc     {w 2 l 0.5 nf 1}
    mpboost {w 1 l 2 nf 1}
    mpbn    {w 1 l 2 nf 1}
    mpi     {w 0.5 l 1 nf 1}
    mpu     {w 2 l 0.13 nf 1}
    mpi2    {w 1 l 0.13 nf 1}
}

# follower that drives the cpz units, one row per well above the feedback column
set follower {
    msf  {w 10 l 0.5 nf 20}
    mst  {w 10 l 1 nf 8}
    mstd {w 10 l 1 nf 1}
    mstn {w 10 l 2 nf 2}
    msd  {w 5 l 0.5 nf 4}
}
set cq_side 36

# rppd segments in series, each of exactly this length
set resistors {
    rbn  {385 55}
    rbp  {385 55}
    rcg  {385 55}
    rcnf {385 55}
    rcas {384 48}
    rcn  {240 48}
    rpor {1200 50}
    rq   {385 55}
}

# left column of filter capacitors, bottom to top: name side top bottom
set filter_caps {
    cpor  50 vdd     por_rc
    ccn   50 vcn     vss
    cbn   50 vbn     vss
    cbp1  50 vbp     vss
    cbp2  50 vbp     vss
    ccg   50 vcg     vdd
}
set cref_side 37

# spine trunks under the gap between the capacitor columns
array set spine {vss 52.0 por_rc 53.0 vbn 54.0 vbp 55.0 vcn 56.0 vdd 57.0 vcg 58.0 vin_ref 59.0}

# trunks over the left column for the bias nets
array set trunk_x {
    drain1_source 39.5 ib_pre 40.5 vbp_diode 41.5 vcg_diode 42.5 fb_gate 43.5 por_b 44.5
    vcn_diode 45.5 cas_source 46.5 por 47.5 sink 48.5 vbnc 49.3 vg_fb 50.1 fb_source 50.9
}
foreach {net x} [array get spine] {set trunk_x($net) $x}

set cell addqfe_core
set build [file normalize [file join [file dirname [info script]] .. build layout]]
file mkdir $build

# magic exits 0 on a script error, so the last run's layout is removed first and a failed run
# leaves nothing for the build to pick up
file delete -force [file join $build $cell.gds] [file join $build $cell.mag]

drc off
cellname create $cell
load $cell
box 0 0 0 0

# geometry helpers, in microns
proc snap {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    paint $layer
}

# every wire goes through here, so that the script can check its own spacing
set wires {}
proc wire {layer net x1 y1 x2 y2} {
    set xa [expr {min($x1, $x2)}]; set xb [expr {max($x1, $x2)}]
    set ya [expr {min($y1, $y2)}]; set yb [expr {max($y1, $y2)}]
    lappend ::wires [list $layer $net $xa $ya $xb $yb]
    rect $layer $xa $ya $xb $yb
}

array set metal_width {m1 0.16 m2 0.2 m3 0.3 m4 0.3 m5 0.3 m6 1.64}
proc hwire {layer net y x1 x2 {width 0}} {
    if {$width == 0} {set width $::metal_width($layer)}
    set half [expr {$width / 2.0}]
    wire $layer $net [expr {min($x1, $x2) - $half}] [expr {$y - $half}] \
        [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}
proc vwire {layer net x y1 y2 {width 0}} {
    if {$width == 0} {set width $::metal_width($layer)}
    set half [expr {$width / 2.0}]
    wire $layer $net [expr {$x - $half}] [expr {min($y1, $y2) - $half}] \
        [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}

# vias with their landing pads; below and above name the metals
array set via_layer {1 via1 2 via2 3 via3 4 via4}
proc via {level net x y} {
    set below m$level
    set above m[expr {$level + 1}]
    wire $below $net [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    wire $above $net [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect $::via_layer($level) [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# a via on a 0.2 um stripe of metal2 needs no pad below
proc via2_on_stripe {net x y} {
    wire m3 $net [expr {$x - 0.25}] [expr {$y - 0.15}] [expr {$x + 0.25}] [expr {$y + 0.15}]
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# a via1 inside a short source or drain stripe, with a narrow metal2 pad
proc via1_on_stripe {net x y} {
    wire m2 $net [expr {$x - 0.1}] [expr {$y - 0.4}] [expr {$x + 0.1}] [expr {$y + 0.4}]
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc stack {net x y from to} {
    for {set level $from} {$level < $to} {incr level} {
        via $level $net $x $y
    }
}

proc topvia {net x y} {
    wire m5 $net [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
    wire m6 $net [expr {$x - 0.82}] [expr {$y - 0.82}] [expr {$x + 0.82}] [expr {$y + 0.82}]
    rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
}

proc label_port {net layer x y} {
    box [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    label $net c $layer
    port make
}

# device placement; terminals are kept as stripes {x ylow yhigh} per device and pin
proc place {generator name x y params} {
    box [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    set full [dict merge [sg13g2::${generator}_defaults] $params]
    magic::gencell sg13g2::$generator $name {*}$full
    select cell $name
    set ::bbox($name) [box values]
    select clear
    return $::bbox($name)
}

# mos rows: drain stripes at even positions from the left, sources at odd ones
proc mos {type name x y params} {
    set defaults {nf 1 m 1 topc 1 botc 1 conn_gates 1 viagate 0}
    set params [dict merge $defaults $params]
    set w [dict get $params w]; set l [dict get $params l]
    set nf [dict get $params nf]; set m [dict get $params m]
    if {$w < 0.8} {
        dict set params viasrc 0
        dict set params viadrn 0
    }
    place sg13_lv_$type $name $x $y $params
    set ::params($name) $params
    # the pmos cell starts at its well, 0.31 um left of the diffusion
    if {$type eq "pmos"} {set x [expr {$x + 0.31}]}
    set pitch [expr {$l + 0.38}]
    set rowpitch [expr {$w + ([dict get $params botc] ? 0.92 : 0.73)}]
    set bottom [expr {[dict get $params botc] ? 0.37 : ($type eq "pmos" ? 0.31 : 0.18)}]
    set ::dev($name,D) {}
    set ::dev($name,S) {}
    set ::dev($name,gate) {}
    for {set row 0} {$row < $m} {incr row} {
        set lo [expr {$y + $row * $rowpitch + $bottom}]
        set hi [expr {$lo + $w}]
        for {set k 0} {$k <= $nf} {incr k} {
            set pin [expr {$k % 2 ? "S" : "D"}]
            lappend ::dev($name,$pin) [list [expr {$x + 0.15 + $k * $pitch}] $lo $hi]
        }
        lappend ::dev($name,gate) [list [expr {$x + 0.15}] [expr {$x + 0.15 + $nf * $pitch}] \
            [expr {$lo - 0.22}] [expr {$hi + 0.22}]]
    }
    set ::dev($name,top) [expr {$y + ($m - 1) * $rowpitch + $bottom + $w + 0.22}]
    set ::dev($name,right) [expr {$x + 0.3 + $nf * $pitch}]
}

# substrate and well ties as strips with their own metal1
proc tie {kind x1 y1 x2 y2} {
    if {$kind eq "p"} {set diff psd; set cont psc} else {set diff nsd; set cont nsc}
    rect $diff $x1 $y1 $x2 $y2
    rect $cont [expr {$x1 + 0.07}] [expr {$y1 + 0.07}] [expr {$x2 - 0.07}] [expr {$y2 - 0.07}]
    rect m1 [expr {$x1 + 0.02}] [expr {$y1 + 0.02}] [expr {$x2 - 0.02}] [expr {$y2 - 0.02}]
}

# sink, fold and cascodes, right column
set x0 61.5
tie p 60.2 0.6 60.5 46.5
tie p 86.0 0.6 86.3 46.5
mos nmos msink $x0 2.0 [dict get $big_nmos msink]
mos nmos msinkr 86.8 2.0 [dict get $replicas msinkr]

rect nwell 59.6 48.2 89.9 107.6
tie n 59.9 48.8 60.2 107.0
tie n 86.2 48.8 86.5 107.0
mos pmos mfold 61.2 50.0 [dict get $big_pmos mfold]
mos pmos mfoldr 86.6 50.0 [dict get $replicas mfoldr]
mos pmos mcas 61.2 88.0 [dict get $big_pmos mcas]
mos pmos mcasr 80.5 [expr {$dev(mcas,top) + 1.5}] [dict get $replicas mcasr]

tie p 60.2 108.8 60.5 190.5
tie p 86.9 108.8 87.2 190.5
mos nmos mscas $x0 110.0 [dict get $big_nmos mscas]
mos nmos mscasr 80.5 110.0 [dict get $replicas mscasr]
mos nmos mncas $x0 124.5 [dict get $big_nmos mncas]
mos nmos mncasr 80.5 124.5 [dict get $replicas mncasr]

# input device interdigitated with its replica, one unit per stripe pair
set m1_x 61.25
set m1_y {151.5 139.0}
set units {}
foreach row $m1_rows ybase $m1_y {
    set col 0
    foreach kind $row {
        set name m1_${kind}_[llength $units]
        mos nmos $name [expr {$m1_x + $col * 1.1}] $ybase [dict merge $m1_unit {botc 0}]
        lappend units [list $name $kind]
        incr col
    }
}
set m1_units $units

# feedback, its gate-bias copy and the pole-zero units, common centroid in one column;
# the units are stacked at the generator's own row pitch, under the sum plate of a Cpz unit
set mf_x 64.0
set mf_y0 174.4
set mf_pitch [expr {[dict get $mf_unit w] + 0.73}]
set mf_units {}
foreach kind $mf_column {
    set name mf_${kind}_[llength $mf_units]
    mos nmos $name $mf_x [expr {$mf_y0 + [llength $mf_units] * $mf_pitch}] [dict merge $mf_unit {botc 0}]
    lappend mf_units [list $name $kind]
}

# reset switch beside the in trunk, below the array
mos nmos mrst 62.6 172.7 [dict merge $reset_switch {botc 0}]

# resistor banks, left column; each string is a snake of equal straight segments
proc resistor_bank {names x y pitch direction} {
    set position 0
    foreach name $names {
        lassign [dict get $::resistors $name] total segment
        set count [expr {int(round($total / double($segment)))}]
        if {![info exists ::res($name,segments)]} {set ::res($name,segments) {}}
        for {set i 0} {$i < $count} {incr i} {
            set xs [expr {$x + $direction * $position * $pitch}]
            set index [llength $::res($name,segments)]
            place rppd ${name}_$index $xs $y [list w 0.5 l $segment guard 0 bar 0 vias 0]
            lappend ::res($name,segments) [list [expr {$xs + 0.25}] [expr {$y + 0.15}] \
                [expr {$y + $segment + 0.71}]]
            incr position
        }
    }
}

# each segment is entered at one head and left at the other; a neighbour at the same
# height is joined head to head, a segment in the bank above is joined straight up
proc resistor_wiring {name netA netB} {
    set segments $::res($name,segments)
    lassign [lindex $segments 0] x bottom top
    vwire m1 $netA $x $bottom [expr {$bottom - 0.6}] 0.26
    via 1 $netA $x [expr {$bottom - 0.6}]
    set ::res($name,a) [list $x [expr {$bottom - 0.6}]]
    set exit top
    for {set i 0} {$i < [llength $segments] - 1} {incr i} {
        lassign [lindex $segments $i] xa bottom_a top_a
        lassign [lindex $segments [expr {$i + 1}]] xb bottom_b top_b
        if {$bottom_b > $top_a} {
            vwire m1 $name.j$i $xa $top_a $bottom_b 0.3
            set exit top
        } elseif {$exit eq "top"} {
            hwire m1 $name.j$i $top_a $xa $xb
            set exit bottom
        } else {
            hwire m1 $name.j$i $bottom_a $xa $xb
            set exit top
        }
    }
    lassign [lindex $segments end] x bottom top
    if {$exit eq "top"} {
        set end [expr {$top + 0.6}]
        vwire m1 $netB $x $top $end 0.26
    } else {
        set end [expr {$bottom - 0.6}]
        vwire m1 $netB $x $bottom $end 0.26
    }
    via 1 $netB $x $end
    set ::res($name,b) [list $x $end]
}

resistor_bank {rbn rbp rcg rcnf} 1.0 3.0 1.5 1
# rpor runs on into the second bank, so its segments are split 19 and 5
set resistors [dict replace $resistors rpor {950 50}]
resistor_bank {rpor} 1.0 64.0 1.5 1
set resistors [dict replace $resistors rpor {250 50}]
resistor_bank {rpor rcas rcn} 28.0 116.0 1.5 -1
set resistors [dict replace $resistors rpor {1200 50}]

# bias mirrors and switches, left column; short devices take their own row so that
# their source and drain leave downwards and their gate upwards
proc bias_row {type names params x y gap} {
    foreach name $names {
        mos $type $name $x $y [dict merge [dict get $params $name] {botc 0}]
        set x [expr {$::dev($name,right) + $gap + ($type eq "pmos" ? 0.31 : 0)}]
    }
}
# first level of channel c1, above the long nmos row
set c1_base 183.5
tie p 0.8 170.6 39.0 170.9
bias_row nmos {mbn mbp mboost mbc mnfd mnfb mni} $bias_nmos 1.0 171.6 1.5
rect nwell 0.3 191.6 48.0 203.2
tie n 0.8 192.0 47.5 192.3
bias_row pmos {mpfd mpfb mpd mpboost mpbn mpi mpc mpu mpi2} $bias_pmos 1.6 192.8 0.65

# the last pmos devices bring their pins down to channel c1 on metal4, so the row must end
# clear of the first trunk over the left column
set first_trunk [tcl::mathfunc::min {*}[lmap {net x} [array get trunk_x] {set x}]]
if {$dev(mpi2,right) > $first_trunk - 0.8} {error "the pmos bias row runs under the trunks"}

tie p 0.8 213.8 29.5 214.1
bias_row nmos {mncd mni2 msw mspn mspp mspc mcl} $bias_nmos 3.2 214.8 2.5
if {$dev(mcl,right) > $first_trunk - 0.8} {error "the short nmos row runs under the trunks"}

# capacitors; the generator stops at 30 um a side, so the bound is raised to the
# deck's own limit for one device (MIM.g, 5625 um2) and each filter capacitor stays one device
proc mim {name side x y} {
    place cap_cmim $name $x $y [list w $side l $side wmax 75 lmax 75]
}

set y 0.0
foreach {name side top bottom} $filter_caps {
    mim $name $side 0.0 $y
    set cap($name) [list [expr {$y + 0.6}] [expr {$y + 0.6 + $side}] $top $bottom]
    set y [expr {$y + $side + 1.8}]
}
set left_top [expr {$y - 0.6}]
mim cref $cref_side 51.8 0.0

set cf_x 64.0
set cf_y0 43.0
set cf_pitch 21.8
# the topmetal1 trunk of the cpz plates keeps 3.6 um from the in plate of cf, because a
# closer one adds 0.6 fF between in and pref
set pref_plate_x 88.0
set k 0
foreach kind $cf_column {
    mim cf_${kind}_$k $mim_unit [expr {$cf_x - 0.6}] [expr {$cf_y0 - 0.6 + $k * $cf_pitch}]
    incr k
}
set cq_x [expr {90.0 - $cq_side - 1.2}]
set cq_y [expr {$cf_y0 - 0.6 + [llength $cf_column] * $cf_pitch}]
mim cq $cq_side $cq_x $cq_y
set cq_low [expr {$cq_y + 0.6}]

# wiring helpers; nets are strings, a device pin is named DEVICE.PIN until it is wired
proc stripes {dev pin y} {
    set found {}
    foreach stripe $::dev($dev,$pin) {
        lassign $stripe x lo hi
        if {$y >= $lo + 0.2 && $y <= $hi - 0.2} {lappend found $x}
    }
    if {$found eq {}} {error "no $pin stripe of $dev at $y"}
    return $found
}

# source or drain stripes joined by a metal3 strap at y, reaching out to the x values given
proc strap {net dev pin y args} {
    set xs [stripes $dev $pin $y]
    foreach x $xs {
        if {[dict get $::params($dev) w] < 0.8} {
            lassign [lindex $::dev($dev,$pin) 0] x0 lo hi
            via1_on_stripe $net $x [expr {($lo + $hi) / 2.0}]
            via2_on_stripe $net $x [expr {($lo + $hi) / 2.0}]
        } else {
            via2_on_stripe $net $x $y
        }
    }
    set all [concat $xs $args]
    hwire m3 $net $y [tcl::mathfunc::min {*}$all] [tcl::mathfunc::max {*}$all]
    return $xs
}

# gate access: a metal1 stub up from the top contact to a via1, or a comb that joins
# the rows of a multi-row device at its left
proc gate {dev net} {
    if {[info exists ::gate_point($dev)]} {return $::gate_point($dev)}
    set bars $::dev($dev,gate)
    set nf [dict get $::params($dev) nf]
    set l [dict get $::params($dev) l]
    if {[llength $bars] == 1} {
        lassign [lindex $bars 0] xl xr yb yt
        if {$nf == 1} {
            set x [expr {($xl + $xr) / 2.0}]
        } else {
            set x [expr {$xl + ($l + 0.38) / 2.0}]
        }
        set y [expr {$yt + 0.55}]
        wire m1 $net [expr {$x - 0.13}] [expr {$yt - 0.08}] [expr {$x + 0.13}] $y
    } else {
        set x [expr {[lindex $bars 0 0] - 0.675}]
        set y [expr {[lindex $bars end 3] + 0.55}]
        set bottom_contact [dict get $::params($dev) botc]
        foreach bar $bars {
            lassign $bar xl xr yb yt
            if {$bottom_contact} {hwire m1 $net $yb $x $xl}
            hwire m1 $net $yt $x $xl
        }
        vwire m1 $net $x [lindex $bars 0 2] $y 0.25
    }
    via 1 $net $x $y
    set ::gate_point($dev) [list $x $y]
    return $::gate_point($dev)
}

# gate point to a metal3 line at y (a metal2 jog first if y is elsewhere)
proc gate_to {dev net y args} {
    lassign [gate $dev $net] x yg
    if {abs($y - $yg) > 0.01} {vwire m2 $net $x $yg $y}
    via 2 $net $x $y
    set all [concat $x $args]
    hwire m3 $net $y [tcl::mathfunc::min {*}$all] [tcl::mathfunc::max {*}$all]
}

# a via stack from a metal1 point (a comb, a tie, a pad) to a metal3 line
proc m1_to {net x y args} {
    stack $net $x $y 1 3
    set all [concat $x $args]
    hwire m3 $net $y [tcl::mathfunc::min {*}$all] [tcl::mathfunc::max {*}$all]
}

proc trunk {net x y1 y2} {
    vwire m4 $net $x $y1 $y2
}
proc drop {net x y} {
    via 3 $net $x $y
    lappend ::drops($net,$x) $y
}

# dummies tie their gate to their own source stripe on metal1
proc dummy_gate {dev} {
    lassign [lindex $::dev($dev,gate) 0] xl xr yb yt
    set xs [lindex $::dev($dev,S) 0 0]
    set hi [lindex $::dev($dev,S) 0 2]
    wire m1 vss [expr {$xl + 0.1}] [expr {$yt - 0.08}] [expr {$xs + 0.15}] [expr {$yt + 0.08}]
    wire m1 vss [expr {$xs - 0.15}] [expr {$hi - 0.2}] [expr {$xs + 0.15}] [expr {$yt + 0.08}]
}

# sink mirror
set rows {}
foreach stripe $dev(msink,D) {lappend rows [lindex $stripe 1]}
set rows [lsort -unique -real $rows]
foreach lo $rows {
    strap sink msink D [expr {$lo + 1.0}] 62.2
    drop sink 62.2 [expr {$lo + 1.0}]
    strap vss msink S [expr {$lo + 3.0}] 60.35 86.15 63.2
    m1_to vss 60.35 [expr {$lo + 3.0}]
    m1_to vss 86.15 [expr {$lo + 3.0}]
    drop vss 63.2 [expr {$lo + 3.0}]
}
set sink_low [expr {[lindex $rows 0] + 1.0}]
set vss_rows [lmap lo $rows {expr {$lo + 3.0}}]
strap vss msinkr S [lindex $vss_rows 0] 86.15
trunk vss 63.2 1.0 [lindex $vss_rows end]
drop vss 63.2 1.0
hwire m3 vss 1.0 52.0 63.2
drop vss 52.0 1.0
strap sink_ref msinkr D 4.0 85.5
drop sink_ref 85.5 4.0
lassign [gate msink vbn] comb_x comb_top
gate_to msink vbn $comb_top $spine(vbn)
drop vbn $spine(vbn) $comb_top
gate_to msinkr vbn 13.14 $comb_x
m1_to vbn $comb_x 13.14

# fold sources
set rows {}
foreach stripe $dev(mfold,D) {lappend rows [lindex $stripe 1]}
set rows [lsort -unique -real $rows]
foreach lo $rows {
    strap fold mfold D [expr {$lo + 1.0}] 83.9
    drop fold 83.9 [expr {$lo + 1.0}]
    strap vdd mfold S [expr {$lo + 2.5}] 60.05 86.35 83.0
    m1_to vdd 60.05 [expr {$lo + 2.5}]
    m1_to vdd 86.35 [expr {$lo + 2.5}]
    drop vdd 83.0 [expr {$lo + 2.5}]
}
set fold_low [expr {[lindex $rows 0] + 1.0}]
set vdd_rows [lmap lo $rows {expr {$lo + 2.5}}]
strap vdd mfoldr S [lindex $vdd_rows 0] 86.35
trunk vdd 83.0 47.2 [lindex $vdd_rows end]
drop vdd 83.0 47.2
hwire m3 vdd 47.2 $spine(vdd) 83.0
drop vdd $spine(vdd) 47.2
strap fold_ref mfoldr D 54.0 84.7
drop fold_ref 84.7 54.0
lassign [gate mfold vbp] comb_x comb_top
gate_to mfold vbp $comb_top $spine(vbp)
drop vbp $spine(vbp) $comb_top
gate_to mfoldr vbp 59.14 $comb_x
m1_to vbp $comb_x 59.14

# pmos cascode and its replica
set rows {}
foreach stripe $dev(mcas,D) {lappend rows [lindex $stripe 1]}
set rows [lsort -unique -real $rows]
set w [dict get $big_pmos mcas w]
foreach lo $rows {
    strap fold mcas D [expr {$lo + 0.25 * $w}] 83.9
    drop fold 83.9 [expr {$lo + 0.25 * $w}]
    strap pre mcas S [expr {$lo + 0.75 * $w}] 86.4
    drop pre 86.4 [expr {$lo + 0.75 * $w}]
}
lassign [lindex $dev(mcasr,D) 0] x lo hi
set w [dict get $replicas mcasr w]
strap fold_ref mcasr D [expr {$lo + 0.25 * $w}] 84.7
drop fold_ref 84.7 [expr {$lo + 0.25 * $w}]
set vin_ref_low [expr {$lo + 0.75 * $w}]
strap vin_ref mcasr S $vin_ref_low $spine(vin_ref)
drop vin_ref $spine(vin_ref) $vin_ref_low
lassign [gate mcas vcg] comb_x comb_top
gate_to mcas vcg $comb_top $spine(vcg)
drop vcg $spine(vcg) $comb_top
lassign [gate mcasr vcg] gx gy
gate_to mcasr vcg $gy $spine(vcg)
drop vcg $spine(vcg) $gy

# nmos cascode of the output branch and its replica
set rows {}
foreach stripe $dev(mscas,D) {lappend rows [lindex $stripe 1]}
set rows [lsort -unique -real $rows]
foreach lo $rows {
    strap pre mscas D [expr {$lo + 1.0}] 86.4
    drop pre 86.4 [expr {$lo + 1.0}]
    strap sink mscas S [expr {$lo + 3.0}] 62.2
    drop sink 62.2 [expr {$lo + 3.0}]
}
set lo [lindex $rows 0]
strap vin_ref mscasr D [expr {$lo + 2.0}] $spine(vin_ref)
drop vin_ref $spine(vin_ref) [expr {$lo + 2.0}]
strap sink_ref mscasr S [expr {$lo + 4.0}] 85.5
drop sink_ref 85.5 [expr {$lo + 4.0}]
trunk sink_ref 85.5 4.0 [expr {$lo + 4.0}]
trunk sink 62.2 $sink_low 123.0
drop sink 62.2 123.0
hwire m3 sink 123.0 $trunk_x(sink) 62.2
drop sink $trunk_x(sink) 123.0
lassign [gate mscas vbnc] comb_x comb_top
gate_to mscas vbnc $comb_top $trunk_x(vbnc)
drop vbnc $trunk_x(vbnc) $comb_top
lassign [gate mscasr vbnc] gx gy
gate_to mscasr vbnc $gy $comb_x
m1_to vbnc $comb_x $gy

# nmos cascode of the input branch and its replica
set rows {}
foreach stripe $dev(mncas,D) {lappend rows [lindex $stripe 1]}
set rows [lsort -unique -real $rows]
foreach lo $rows {
    strap fold mncas D [expr {$lo + 1.0}] 83.9
    drop fold 83.9 [expr {$lo + 1.0}]
    strap drain1 mncas S [expr {$lo + 3.0}] 79.0
    drop drain1 79.0 [expr {$lo + 3.0}]
}
set fold_high [expr {[lindex $rows end] + 1.0}]
trunk fold 83.9 $fold_low $fold_high
set drain1_low [expr {[lindex $rows 0] + 3.0}]
set lo [lindex $rows 0]
strap fold_ref mncasr D [expr {$lo + 3.6}] 84.7
drop fold_ref 84.7 [expr {$lo + 3.6}]
trunk fold_ref 84.7 54.0 [expr {$lo + 3.6}]
strap drain1_ref mncasr S [expr {$lo + 4.6}] 82.0
drop drain1_ref 82.0 [expr {$lo + 4.6}]
set drain1_ref_low [expr {$lo + 4.6}]
lassign [gate mncas vcn] comb_x comb_top
gate_to mncas vcn $comb_top $spine(vcn)
drop vcn $spine(vcn) $comb_top
lassign [gate mncasr vcn] gx gy
gate_to mncasr vcn $gy $comb_x
m1_to vcn $comb_x $gy

# input device and its replica; the gates of each row run as metal1 bars between the
# input units, broken at the replica and the dummies
proc m1_row {units} {
    set run {}
    set runs {}
    foreach unit $units {
        lassign $unit name kind
        if {$kind eq "M"} {
            lappend run $name
        } else {
            if {$run ne {}} {lappend runs $run}
            set run {}
        }
    }
    if {$run ne {}} {lappend runs $run}
    return $runs
}

set row_length [llength [lindex $m1_rows 0]]
foreach ybase $m1_y row_index {0 1} {
    set units [lrange $m1_units [expr {$row_index * $row_length}] [expr {($row_index + 1) * $row_length - 1}]]
    set lo [expr {$ybase + 0.18}]
    set gate_y [expr {$lo + 10.0 + 0.22}]
    set access_y [expr {$gate_y + 0.55}]
    set drain_y [expr {$lo + 1.5}]
    set vss_y [expr {$lo + 3.5}]
    set xs_drain {}
    foreach unit $units {
        lassign $unit name kind
        switch $kind {
            M {
                strap drain1 $name D $drain_y
                strap vss $name S $vss_y
                lappend xs_drain [lindex $dev($name,D) 0 0]
            }
            R {
                strap drain1_ref $name D [expr {$lo + 5.5}] 82.0
                drop drain1_ref 82.0 [expr {$lo + 5.5}]
                trunk drain1_ref 82.0 $drain1_ref_low [expr {$lo + 5.5}]
                strap vss $name S $vss_y
                gate_to $name vin_ref [expr {$access_y + 0.85}] $spine(vin_ref)
                drop vin_ref $spine(vin_ref) [expr {$access_y + 0.85}]
            }
            D {
                strap vss $name D $vss_y
                strap vss $name S $vss_y
                dummy_gate $name
            }
        }
    }
    hwire m3 drain1 $drain_y [tcl::mathfunc::min {*}$xs_drain] [tcl::mathfunc::max 79.0 {*}$xs_drain]
    drop drain1 79.0 $drain_y
    hwire m3 vss $vss_y $spine(vss) 87.05
    drop vss $spine(vss) $vss_y
    m1_to vss 60.35 $vss_y
    m1_to vss 87.05 $vss_y
    set first {}
    foreach run [m1_row $units] {
        set left [lindex $run 0]
        set right [lindex $run end]
        lassign [lindex $dev($left,gate) 0] xl xr yb yt
        set xa [expr {($xl + $xr) / 2.0}]
        lassign [lindex $dev($right,gate) 0] xl xr yb yt
        set xb [expr {($xl + $xr) / 2.0}]
        wire m1 in [expr {$xa - 0.13}] [expr {$yt - 0.08}] [expr {$xb + 0.13}] [expr {$yt + 0.08}]
        lassign [gate $left in] gx gy
        lappend first $gx
    }
    foreach gx $first {via 2 in $gx $access_y}
    hwire m3 in $access_y 62.0 [tcl::mathfunc::max {*}$first]
    drop in 62.0 $access_y
    lappend in_points $access_y
}
# the gate straps of the upper row pass under the pre plate of cf; a grounded metal4
# sheet between them keeps that coupling out of cf
wire m4 vss 62.6 [expr {[lindex $m1_y 0] + 3.4}] 75.6 [expr {[lindex $m1_y 0] + 11.7}]
drop vss 63.0 [expr {[lindex $m1_y 0] + 0.18 + 3.5}]
trunk drain1 79.0 $drain1_low [expr {[lindex $m1_y 0] + 0.18 + 1.5}]

# feedback array; the pole-zero units have sum on the left and pre on the right, and mf
# has in on the left, so that in faces only sum and fb_source
proc join_gate {dev pin net} {
    lassign [lindex $::dev($dev,gate) 0] xl xr yb yt
    lassign [lindex $::dev($dev,$pin) 0] x lo hi
    wire m1 $net [expr {$x - 0.13}] [expr {$hi - 0.2}] [expr {$x + 0.13}] [expr {$yt + 0.08}]
}

set sum_left 63.0
set spine_x [expr {$mf_x + 1.0}]
set gate_ys {}
foreach unit $mf_units {
    lassign $unit name kind
    lassign [lindex $dev($name,D) 0] x lo hi
    set mid [expr {($lo + $hi) / 2.0}]
    switch $kind {
        P {
            strap sum $name D $mid $sum_left
            drop sum $sum_left $mid
            strap pre $name S $mid 86.4
            drop pre 86.4 $mid
        }
        F {
            strap in $name D $mid 62.0
            drop in 62.0 $mid
            lappend in_points $mid
            strap pre $name S $mid 86.4
            drop pre 86.4 $mid
        }
        C {
            # diode: the drain closes on its own gate contact
            strap fb_source $name D $mid $trunk_x(fb_source)
            drop fb_source $trunk_x(fb_source) $mid
            join_gate $name S vg_fb
            set copy_mid $mid
        }
        D {
            join_gate $name D vss
            join_gate $name S vss
            hwire m1 vss $mid [lindex $dev($name,S) 0 0] 87.05 0.26
        }
    }
    if {$kind ne "D"} {
        set yt [lindex $dev($name,gate) 0 3]
        via 1 vg_fb $spine_x $yt
        lappend gate_ys $yt
    }
}
vwire m2 vg_fb $spine_x [tcl::mathfunc::min {*}$gate_ys] [tcl::mathfunc::max {*}$gate_ys]

# vg_fb leaves between the copy and the unit below it
set y [expr {$copy_mid - $mf_pitch / 2.0}]
set crossings [list $y $copy_mid]
via 2 vg_fb $spine_x $y
hwire m3 vg_fb $y $trunk_x(vg_fb) $spine_x
drop vg_fb $trunk_x(vg_fb) $y

# the left sum trunk joins the main one above the array
set top [expr {$mf_y0 + [llength $mf_units] * $mf_pitch + 0.6}]
set sum_top $top
hwire m3 sum $top $sum_left 87.9
drop sum $sum_left $top
drop sum 87.9 $top

# reset switch: in on the trunk beside it, pre on metal2 along the bottom of the array,
# under the grounded dummy and away from every other in wire
lassign [lindex $dev(mrst,D) 0] x lo hi
set mid [expr {($lo + $hi) / 2.0}]
strap in mrst D $mid 62.0
drop in 62.0 $mid
lappend in_points $mid
hwire m2 pre $mid [lindex $dev(mrst,S) 0 0] 86.4
via 2 pre 86.4 $mid
drop pre 86.4 $mid
lassign [gate mrst por] gx gy
gate_to mrst por $gy $trunk_x(por)
drop por $trunk_x(por) $gy
lappend crossings $gy

# vg_fb, fb_source and por cross the gap to the bias trunks, where only the space below
# channel c1 is free
foreach y $crossings {
    if {$y > $c1_base - 0.51} {error "a feedback strap at $y um runs into channel c1"}
}

trunk in 62.0 [tcl::mathfunc::min {*}$in_points] [tcl::mathfunc::max {*}$in_points]

# capacitor connections: top plates reach a topvia island beside the capacitor, bottom
# plates a metal5 tab; neither via lies within 0.81 um of a capacitor (MIM.i)
proc island {net x y} {
    topvia $net $x $y
    wire m5 $net [expr {$x - 0.4}] [expr {$y - 1.3}] [expr {$x + 0.4}] [expr {$y + 0.5}]
    via 4 $net $x [expr {$y - 0.9}]
    lappend ::drops4($net,$x) [expr {$y - 0.9}]
}
proc bottom_tab {net x1 x2 y} {
    wire m5 $net $x1 [expr {$y - 0.5}] [expr {$x2 + 0.3}] [expr {$y + 0.5}]
    via 4 $net $x2 $y
    lappend ::drops4($net,$x2) $y
}

# filter capacitors
foreach {name side top bottom} $filter_caps {
    lassign $cap($name) low high
    set y [expr {$high - 2.4}]
    # tabs under cq come down so that their vias stay clear of it
    if {$y > $cq_y - 3.0} {set y [expr {$cq_y - 3.0}]}
    set edge [expr {$side - 0.4}]
    hwire m6 $top $y $edge $spine($top) 1.64
    island $top $spine($top) $y
    bottom_tab $bottom $edge $spine($bottom) [expr {$y - 4.1}]
}

# reference capacitor of the replica
vwire m6 vin_ref $spine(vin_ref) 37.0 40.6 1.64
island vin_ref $spine(vin_ref) 40.6
wire m5 vss 89.0 37.0 89.8 39.3
via 4 vss 89.4 38.9
lappend drops4(vss,89.4) 38.9
hwire m3 vss [lindex $vss_rows end] 86.15 89.4
drop vss 89.4 [lindex $vss_rows end]

# feedback and pole-zero capacitors
set k 0
foreach kind $cf_column {
    set y0 [expr {$cf_y0 + $k * $cf_pitch}]
    switch $kind {
        P {
            hwire m6 pref [expr {$y0 + 16.0}] 83.0 $pref_plate_x 1.64
            lappend pref_tabs [expr {$y0 + 16.0}]
            bottom_tab sum 84.0 87.9 [expr {$y0 + 4.0}]
        }
        F {
            hwire m6 in [expr {$y0 + 10.0}] 62.0 65.0 1.64
            island in 62.0 [expr {$y0 + 10.0}]
            bottom_tab pre 84.0 86.4 [expr {$y0 + 4.0}]
            set cf_in_y [expr {$y0 + 10.0}]
        }
        D {
            hwire m6 vss [expr {$y0 + 10.0}] 83.0 89.4 1.64
            topvia vss 89.4 [expr {$y0 + 10.0}]
            wire m5 vss 84.0 [expr {$y0 + 9.0}] 89.9 [expr {$y0 + 11.0}]
            via 4 vss 89.4 [expr {$y0 + 9.4}]
            lappend drops4(vss,89.4) [expr {$y0 + 9.4}]
        }
    }
    incr k
}
vwire m6 pref $pref_plate_x [tcl::mathfunc::min {*}$pref_tabs] [tcl::mathfunc::max {*}$pref_tabs] 1.64


# resistor strings; each end is jogged on metal2 to a level of its own before it turns
proc res_end {net point y} {
    lassign $point x yp
    if {abs($y - $yp) > 0.01} {vwire m2 $net $x $yp $y}
    via 2 $net $x $y
    hwire m3 $net $y $x $::trunk_x($net)
    drop $net $::trunk_x($net) $y
}
resistor_wiring rbn ib_pre vbn
resistor_wiring rbp vbp_diode vbp
resistor_wiring rcg vcg_diode vcg
resistor_wiring rcnf vcn_diode vcn
resistor_wiring rpor por_rc vss
resistor_wiring rcas vdd cas_source
resistor_wiring rcn drain1_source vss
set y [lindex $res(rbn,a) 1]
res_end ib_pre $res(rbn,a) $y
res_end vbp_diode $res(rbp,a) [expr {$y - 0.7}]
res_end vcg_diode $res(rcg,a) [expr {$y - 1.4}]
res_end vcn_diode $res(rcnf,a) [expr {$y - 2.1}]
set y [lindex $res(rbn,b) 1]
res_end vbn $res(rbn,b) $y
res_end vbp $res(rbp,b) [expr {$y + 0.7}]
res_end vcg $res(rcg,b) [expr {$y + 1.4}]
res_end vcn $res(rcnf,b) [expr {$y + 2.1}]
res_end por_rc $res(rpor,a) [lindex $res(rpor,a) 1]
set y [lindex $res(rcas,a) 1]
res_end vdd $res(rcas,a) $y
res_end cas_source $res(rcas,b) [expr {$y - 0.7}]
res_end drain1_source $res(rcn,a) [expr {$y - 1.4}]

# channels between the bias rows: every net gets a metal3 level of its own where it
# overlaps another, and its pins reach that level on metal2
proc want {channel net x y {from below}} {
    lappend ::channel($channel) [list $net $x $y $from]
}
proc pin_point {dev pin direction} {
    set points {}
    foreach stripe $::dev($dev,$pin) {
        lassign $stripe x lo hi
        if {[dict get $::params($dev) w] < 0.8} {
            set y [expr {($lo + $hi) / 2.0}]
            via1_on_stripe $dev.$pin $x $y
        } elseif {$direction eq "up"} {
            set y [expr {$hi - 0.2}]
        } else {
            set y [expr {$lo + 0.2}]
        }
        lappend points [list $x $y]
    }
    return $points
}
proc want_pin {channel net dev pin direction} {
    foreach point [pin_point $dev $pin $direction] {
        want $channel $net {*}$point [expr {$direction eq "up" ? "below" : "above"}]
    }
    set ::alias($dev.$pin) $net
}
proc want_gate {channel net dev} {
    want $channel $net {*}[gate $dev $net]
}
proc want_tie {channel net x y} {
    via 1 $net $x $y
    want $channel $net $x $y above
}
proc route_channel {channel base pitch} {
    array unset span
    foreach item $::channel($channel) {
        lassign $item net x y
        lappend span($net) $x
    }
    set intervals {}
    foreach net [array names span] {
        set xs $span($net)
        if {[info exists ::trunk_x($net)]} {lappend xs $::trunk_x($net)}
        lappend intervals [list $net [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
    }
    set ends {}
    foreach interval [lsort -real -index 1 $intervals] {
        lassign $interval net xa xb
        set level 0
        while {$level < [llength $ends] && [lindex $ends $level] > $xa - 0.8} {incr level}
        if {$level == [llength $ends]} {lappend ends $xb} else {lset ends $level $xb}
        set y [expr {$base + $level * $pitch}]
        set ::level($channel,$net) $y
        hwire m3 $net $y $xa $xb
        if {[info exists ::trunk_x($net)]} {drop $net $::trunk_x($net) $y}
    }
    # pins from below climb on metal2, pins from above come down on metal4, so that the
    # two never meet where the rows' stripes happen to line up
    foreach item $::channel($channel) {
        lassign $item net x y from
        set level $::level($channel,$net)
        if {$from eq "below"} {
            set beyond [expr {$level > $y ? $level + 0.1 : $level - 0.1}]
            vwire m2 $net $x $y $beyond
            via2_on_stripe $net $x $level
        } else {
            wire m3 $net [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
            rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
            rect via3 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
            wire m4 $net [expr {$x - 0.1}] [expr {$level - 0.25}] [expr {$x + 0.1}] [expr {$y + 0.25}]
            rect via3 [expr {$x - 0.1}] [expr {$level - 0.1}] [expr {$x + 0.1}] [expr {$level + 0.1}]
            wire m3 $net [expr {$x - 0.25}] [expr {$level - 0.15}] [expr {$x + 0.25}] [expr {$level + 0.15}]
        }
    }
    return [llength $ends]
}

# below the first bias row
want_tie c0 vss 39.0 170.75
want c0 vss {*}$res(rpor,b) below
want c0 vss {*}$res(rcn,b) below

# between the long nmos and the pmos
want_pin c1 ib_pre mbn D up
want_gate c1 ib_pre mbn
want_gate c1 ib_pre mbp
want_gate c1 ib_pre mbc
foreach device {mbn mbp mboost mbc mnfd mnfb mni} {want_pin c1 vss $device S up}
want_pin c1 vbp_diode mbp D up
want_pin c1 vbnc mboost D up
want_gate c1 sink mboost
want_pin c1 vcg_diode mbc D up
want_pin c1 ib_fb mnfd D up
want_gate c1 ib_fb mnfd
want_gate c1 ib_fb mnfb
want_pin c1 fb_gate mnfb D up
want_pin c1 por_b mni D up
want_gate c1 por_rc mni
want_tie c1 vdd 1.0 192.15
want_pin c1 vcg_diode mpc D down
want_pin c1 cas_source mpc S down
want_pin c1 vg_fb mpu D down
want_pin c1 vdd mpu S down
want_pin c1 por mpi2 D down
want_pin c1 vdd mpi2 S down

# between the pmos and the short nmos
foreach device {mpfd mpfb mpd mpboost mpbn mpi} {want_pin c2 vdd $device S up}
want_pin c2 fb_gate mpfd D up
want_gate c2 fb_gate mpfd
want_gate c2 fb_gate mpfb
want_pin c2 vg_fb mpfb D up
want_pin c2 vbp_diode mpd D up
want_gate c2 vbp_diode mpd
want_gate c2 vbp_diode mpboost
want_gate c2 vbp_diode mpbn
want_pin c2 vbnc mpboost D up
want_pin c2 vcn_diode mpbn D up
want_pin c2 por_b mpi D up
want_gate c2 por_rc mpi
want_gate c2 vcg_diode mpc
want_gate c2 por_b mpu
want_gate c2 por_b mpi2
want_tie c2 vss 0.95 213.95
want_pin c2 vcn_diode mncd D down
want_pin c2 drain1_source mncd S down
want_pin c2 por mni2 D down
want_pin c2 vss mni2 S down
want_pin c2 fb_source msw D down
want_pin c2 vin_ref msw S down
want_pin c2 ib_pre mspn D down
want_pin c2 vbn mspn S down
want_pin c2 vbp_diode mspp D down
want_pin c2 vbp mspp S down
want_pin c2 vcg_diode mspc D down
want_pin c2 vcg mspc S down
want_pin c2 vss mcl D down
want_pin c2 por_rc mcl S down

# above the short nmos
want_gate c3 vcn_diode mncd
want_gate c3 por_b mni2
want_gate c3 por_b msw
want_gate c3 por mspn
want_gate c3 por mspp
want_gate c3 por mspc
want_gate c3 vss mcl

set channel_base [list c0 167.9 c1 $c1_base c2 202.9 c3 217.9]
foreach {name base} $channel_base {
    set used($name) [route_channel $name $base 0.6]
}
puts "channel levels: [array get used]"

# follower; its straps reach the spine only between the channel levels, whose metal3 runs
# out to the spine
proc clear_of_channels {y} {
    foreach {channel base} $::channel_base {
        set top [expr {$base + ($::used($channel) - 1) * 0.6}]
        if {$y > $base - 0.65 && $y < $top + 0.65} {error "a follower strap at $y um runs into channel $channel"}
    }
}

array set trunk_x {follow_gate 60.7 follow_bias 81.5 follow_drain 82.5 pref 88.7}
set pre_x 86.4

# follower row, its well on pref
set y [expr {$sum_top + 2.0}]
bias_row pmos {msf} $follower 61.2 $y 0.65
lassign [lindex $dev(msf,S) 0] x lo hi
set tie_x [expr {$dev(msf,right) + 0.6}]
if {$tie_x + 0.9 > $trunk_x(follow_bias) - 0.3} {error "the follower runs into its trunks"}
rect nwell 60.9 $y [expr {$tie_x + 0.6}] [expr {$hi + 0.31}]
tie n $tie_x [expr {$lo + 0.1}] [expr {$tie_x + 0.3}] [expr {$hi - 0.1}]
strap follow_drain msf D [expr {$lo + 1.0}] $trunk_x(follow_drain)
drop follow_drain $trunk_x(follow_drain) [expr {$lo + 1.0}]
strap pref msf S [expr {$lo + 3.0}] $trunk_x(pref)
m1_to pref [expr {$tie_x + 0.15}] [expr {$lo + 3.0}]
drop pref $trunk_x(pref) [expr {$lo + 3.0}]
lassign [gate msf pre] gx gy
gate_to msf pre $gy $pre_x
drop pre $pre_x $gy
foreach tab [lsort -real $pref_tabs] {
    if {$tab > $lo + 3.0} {set pref_island $tab; break}
}
set row_top [expr {$hi + 0.31}]

# pull-up and its bias diode, well on vdd
set y [expr {$row_top + 2.0}]
bias_row pmos {mst mstd} $follower 61.2 $y 0.65
lassign [lindex $dev(mst,S) 0] x lo hi
set tie_x [expr {$dev(mstd,right) + 0.6}]
rect nwell 60.9 $y [expr {$tie_x + 0.6}] [expr {$hi + 0.31}]
tie n $tie_x [expr {$lo + 0.1}] [expr {$tie_x + 0.3}] [expr {$hi - 0.1}]
strap pref mst D [expr {$lo + 1.0}] $trunk_x(pref)
drop pref $trunk_x(pref) [expr {$lo + 1.0}]
strap follow_bias mstd D [expr {$lo + 3.0}] $trunk_x(follow_bias)
drop follow_bias $trunk_x(follow_bias) [expr {$lo + 3.0}]
set vdd_y [expr {$hi - 2.5}]
clear_of_channels $vdd_y
strap vdd mst S $vdd_y $spine(vdd)
strap vdd mstd S $vdd_y
m1_to vdd [expr {$tie_x + 0.15}] $vdd_y $spine(vdd)
drop vdd $spine(vdd) $vdd_y
lassign [gate mst follow_gate] gx gy
gate_to mst follow_gate $gy $trunk_x(follow_gate)
drop follow_gate $trunk_x(follow_gate) $gy
lassign [gate mstd follow_bias] gx gy
gate_to mstd follow_bias $gy $trunk_x(follow_bias)
drop follow_bias $trunk_x(follow_bias) $gy
set row_top [expr {$hi + 0.31}]

# drain diode and the bias sink; ib_pre comes over from its trunk on the left column
set y [expr {$row_top + 1.2}]
bias_row nmos {mstn msd} $follower 61.5 $y 1.0
lassign [lindex $dev(mstn,S) 0] x lo hi
tie p 60.2 $lo 60.5 $hi
strap follow_bias mstn D [expr {$lo + 1.0}] $trunk_x(follow_bias)
drop follow_bias $trunk_x(follow_bias) [expr {$lo + 1.0}]
set vss_y [expr {$lo + 2.0}]
clear_of_channels $vss_y
strap vss mstn S $vss_y $spine(vss)
strap vss msd S $vss_y $spine(vss)
m1_to vss 60.35 $vss_y
drop vss $spine(vss) $vss_y
strap follow_drain msd D [expr {$lo + 3.0}] $trunk_x(follow_drain)
drop follow_drain $trunk_x(follow_drain) [expr {$lo + 3.0}]
lassign [gate msd follow_drain] gx gy
gate_to msd follow_drain $gy $trunk_x(follow_drain)
drop follow_drain $trunk_x(follow_drain) $gy
lassign [gate mstn ib_pre] gx gy
clear_of_channels $gy
gate_to mstn ib_pre $gy $trunk_x(ib_pre)
drop ib_pre $trunk_x(ib_pre) $gy
set row_top $gy

# bias resistor, from the diode at its foot to the pull-up gate at its head
set y [expr {$row_top + 2.0}]
resistor_bank {rq} 61.5 $y 1.5 1
resistor_wiring rq follow_bias follow_gate
lassign $res(rq,a) x y
via 2 follow_bias $x $y
hwire m3 follow_bias $y $x $trunk_x(follow_bias)
drop follow_bias $trunk_x(follow_bias) $y

# coupling capacitor; both plates leave on its left above the filter capacitors
lassign $res(rq,b) x y
via 2 follow_gate $x $y
hwire m3 follow_gate $y $trunk_x(follow_gate) $x
drop follow_gate $trunk_x(follow_gate) $y
set gate_y [expr {$left_top + 2.0}]
set island_y [expr {$gate_y + 3.0}]
if {$y > $gate_y - 1.0 || $island_y + 1.0 > $cq_low + $cq_side} {
    error "the plates of cq cannot be reached above the filter capacitors"
}
set tab_x [expr {$cq_x - 1.4}]
wire m5 follow_gate [expr {$tab_x - 0.3}] [expr {$gate_y - 0.5}] [expr {$cq_x + 1.2}] [expr {$gate_y + 0.5}]
via 4 follow_gate $tab_x $gate_y
lappend drops4(follow_gate,$tab_x) $gate_y
drop follow_gate $tab_x $gate_y
hwire m3 follow_gate $gate_y $tab_x $trunk_x(follow_gate)
drop follow_gate $trunk_x(follow_gate) $gate_y
set island_x [expr {$tab_x - 0.2}]
hwire m6 follow_drain $island_y $island_x [expr {$cq_x + 2.0}] 1.64
island follow_drain $island_x $island_y
set y [expr {$island_y - 0.9}]
drop follow_drain $island_x $y
hwire m3 follow_drain $y $island_x $trunk_x(follow_drain)
drop follow_drain $trunk_x(follow_drain) $y

# pref comes off the topmetal1 trunk of the cpz plates beside the follower
hwire m6 pref $pref_island $pref_plate_x $trunk_x(pref) 1.64
island pref $trunk_x(pref) $pref_island

# the diode-connected devices close their gate on the drain through the channel

# trunks run between the outermost vias that land on them
foreach key [array names drops] {
    lassign [split $key ,] net x
    set ys $drops($key)
    if {[info exists drops4($key)]} {set ys [concat $ys $drops4($key)]}
    vwire m4 $net $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]
}
foreach key [array names drops4] {
    if {[info exists drops($key)]} continue
    lassign [split $key ,] net x
    vwire m4 $net $x [tcl::mathfunc::min {*}$drops4($key)] [tcl::mathfunc::max {*}$drops4($key)]
}

# ports, on the top cell's own metal
label_port in m4 62.0 $cf_in_y
label_port sum m4 87.9 [expr {$cf_y0 + $cf_pitch + 4.0}]
label_port vg_fb m4 $trunk_x(vg_fb) [lindex $drops(vg_fb,$trunk_x(vg_fb)) 0]
label_port vin_ref m4 $spine(vin_ref) $vin_ref_low
label_port ib_pre m4 $trunk_x(ib_pre) [lindex $res(rbn,a) 1]
label_port ib_fb m3 [lindex $dev(mnfd,D) 0 0] $level(c1,ib_fb)
label_port vdd m4 $spine(vdd) 47.2
label_port vss m4 $spine(vss) 1.0

# the preamplifier output and the follower's are named on their trunks, not ports, so that
# benches can probe them
box [snap 86.4]um [snap [lindex $drops(pre,86.4) 0]]um [snap 86.4]um [snap [lindex $drops(pre,86.4) 0]]um
label pre c m4
set y [lindex $drops4(pref,$trunk_x(pref)) 0]
box [snap $trunk_x(pref)]um [snap $y]um [snap $trunk_x(pref)]um [snap $y]um
label pref c m4

select top cell
cd $build
save $cell
gds write $cell.gds
set ::saved 1
quit -noprompt
