# Shared-amplifier cells: core and pair

# Cells, chosen by the environment variable CELL: the MIM units of each of stage 1's
# capacitors, and the port names of nets that the cell calls otherwise than the core.
# Stage 1 is the odd stage, which samples in p1; stage 2 is always one unit.
set cells {
    core {units 2 names {}}
    pair {units 1 names {vinp inp vinn inn hi1 hia lo1 loa hi2 hib lo2 lob}}
}
set cell $env(CELL)
if {![dict exists $cells $cell]} {error "no cell $cell"}
set units [dict get $cells $cell units]
set names [dict get $cells $cell names]

# stage 1's in-loop and feedback switches, one unit more than its capacitors
set loop [expr {$units + 1}]

# Devices stand in rows, each net has one horizontal metal1 track in the bus beside a
# row, terminals reach their tracks by vertical metal2 stubs, and metal2 trunks at the
# sides join a net's tracks. Nets of the left half (the p side) keep their trunks on
# the left and their twins on the right at the mirrored place, so that the two sides'
# wires are mirror images wherever the rows are.

# Twins, in the order their trunks take slots outward from the rows; each top-plate
# trunk runs between its stage's Cs and Cf trunks
set twins {
    vinp vinn outp outn sump sumn ampn ampp vrefp vrefn
    csp2 csn2 topp2 topn2 cfp2 cfn2 csp1 csn1 topp1 topn1 cfp1 cfn1
    da_dacp da_dacn db_dacp db_dacn dc_dacp dc_dacn
    d1a d1b za zb ap an bp bn cp cn dp dn
}
set twin [dict create]
foreach {left right} $twins {
    dict set twin $left $right
    dict set twin $right $left
}

set ports {vinp vinn outp outn sump sumn ampp ampn hi1 lo1 hi2 lo2 vrefp vrefn vcm ib
    p1 p1b p2 p2b p1a p1ab p2a p2ab pg pgb vdd vss}

set models {n nfet_01v8_lvt p pfet_01v8_lvt nr nfet_01v8 pr pfet_01v8}
set pitch 0.5
set trunk_pitch 0.6

# Geometry helpers, in um on Magic's 5 nm grid
proc u {v} {return [expr {round($v * 200)}]i}

proc rect {layer x0 y0 x1 y1} {
    box values [u $x0] [u $y0] [u $x1] [u $y1]
    paint $layer
}

proc via1 {x y} {
    set x0 [expr {$x - 0.13}]
    set x1 [expr {$x + 0.13}]
    rect m1 $x0 [expr {$y - 0.16}] $x1 [expr {$y + 0.16}]
    rect m2 $x0 [expr {$y - 0.16}] $x1 [expr {$y + 0.16}]
    rect via1 $x0 [expr {$y - 0.13}] $x1 [expr {$y + 0.13}]
}

proc mirror_device {device} {
    global twin
    if {$device eq ""} {return {}}
    lassign $device model w l gates strips
    set out [list $model $w $l]
    foreach list [list $gates $strips] {
        set mapped {}
        foreach net [lreverse $list] {
            lappend mapped [expr {[dict exists $twin $net] ? [dict get $twin $net] : $net}]
        }
        lappend out $mapped
    }
    return $out
}

proc mirror {devices} {
    return [lmap device [lreverse $devices] {mirror_device $device}]
}

proc mirror_columns {columns} {
    return [lmap column [lreverse $columns] {lmap device $column {mirror_device $device}}]
}

# Transmission gate of m units: a column of one p and one n device of m fingers each
proc tgate {a b en enb m} {
    set strips $a
    for {set i 0} {$i < $m} {incr i} {
        lappend strips [expr {$i % 2 ? $a : $b}]
    }
    return [list [list p 4 0.35 [lrepeat $m $enb] $strips] [list n 2 0.35 [lrepeat $m $en] $strips]]
}

proc tgates {list} {
    return [lmap spec $list {tgate {*}$spec}]
}

# Tgate of m units whose last strip is net last, to face the next column's first strip
proc ending {last other en enb m} {
    return [expr {$m % 2 ? [list $other $last $en $enb $m] : [list $last $other $en $enb $m]}]
}

# Width of a device's cell box (a p device's includes its n-well)
proc device_width {model l nf} {
    set width [expr {$nf * ($l + 0.29) + 0.29}]
    if {[string index $model 0] eq "p"} {set width [expr {$width + 0.36}]}
    return $width
}

# Terminals {net x kind w} of a device centred on x
proc device_terminals {device centre} {
    lassign $device model w l gates strips
    set nf [llength $gates]
    if {[llength $strips] != $nf + 1} {error "strips and gates disagree in $device"}
    set step [expr {$l + 0.29}]
    set terminals {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend terminals [list [lindex $strips $i] [expr {$centre + ($i - $nf / 2.0) * $step}] strip $w]
    }
    for {set i 0} {$i < $nf} {incr i} {
        lappend terminals [list [lindex $gates $i] [expr {$centre + ($i + 0.5 - $nf / 2.0) * $step}] gate $w]
    }
    return $terminals
}

proc place_record {device centre} {
    global count
    lassign $device model w l gates
    set nf [llength $gates]
    return [list $model m[incr count] $w $l $nf [expr {$centre - [device_width $model $l $nf] / 2.0}]]
}

# Columns of a p device over an n device on one centre line, so that the strips of a
# tgate's two devices share their x; return the places and terminals of both rows
set count 0
proc plan_columns {columns} {
    set gap 0.4
    set widths {}
    foreach column $columns {
        set width 0
        foreach device $column {
            if {$device eq ""} continue
            lassign $device model w l gates
            set width [expr {max($width, [device_width $model $l [llength $gates]])}]
        }
        lappend widths $width
    }
    set total [expr {[tcl::mathop::+ {*}$widths] + $gap * ([llength $widths] - 1)}]
    set x [expr {-$total / 2.0}]
    set result {{} {} {} {}}
    foreach column $columns width $widths {
        set centre [expr {$x + $width / 2.0}]
        foreach device $column row {0 2} {
            if {$device eq ""} continue
            lset result $row [concat [lindex $result $row] [list [place_record $device $centre]]]
            lset result [expr {$row + 1}] [concat [lindex $result [expr {$row + 1}]] [device_terminals $device $centre]]
        }
        set x [expr {$x + $width + $gap}]
    }
    return [concat $result [expr {$total / 2.0}]]
}

# One row of devices side by side, centred on x = 0
proc plan_row {devices} {
    return [plan_columns [lmap device $devices {list $device}]]
}

# MIM units {top bottom w flip}; a flipped unit is the mirror image of a plain one
proc plan_caps {units} {
    global count
    set gap 1.3
    set total [expr {-$gap}]
    foreach unit $units {
        set total [expr {$total + $gap + [lindex $unit 2] + 1.86}]
    }
    set x [expr {-$total / 2.0}]
    set places {}
    set terminals {}
    foreach unit $units {
        lassign $unit top bottom w flip
        set width [expr {$w + 1.86}]
        if {$flip} {
            set xtop [expr {$x + $width - 0.2 - $w / 2.0}]
            set xbottom [expr {$x + 0.26}]
        } else {
            set xtop [expr {$x + 0.2 + $w / 2.0}]
            set xbottom [expr {$x + $width - 0.26}]
        }
        lappend places [list $top $bottom $w $flip m[incr count] $x $xtop $xbottom]
        if {$top ne $bottom} {
            lappend terminals [list $top $xtop strip 0]
        }
        lappend terminals [list $bottom $xbottom strip 0]
        set x [expr {$x + $width + $gap}]
    }
    return [list $places $terminals [expr {$total / 2.0}]]
}

# Rows, top to bottom
set rows {}

# Reference selection, one a unit: stage 1's above the capacitors and stage 2's under
# them, so that neither stage's bottom-plate trunks cross the other stage's top-plate
# tracks. A single one stands on the axis, and a second one is drawn mirrored, so that
# the row is its own mirror image. In the shared strip bus a p strip over an n strip
# of another net must have its track above, so the decode columns pair vdd and p-only
# nets over nets shared with the n row.
proc dacsel {tag botp botn hi lo pa pab} {
    foreach net {hib lob mid midb zx dacp dacn} {set $net $tag$net}
    set left [tgates [list \
        [list $botp $dacp $pa $pab 1] [list $dacp vrefp $hi $hib 1] \
        [list $dacp vrefn $lo $lob 1] [list $dacp vcm $mid $midb 1]]]
    set right [tgates [list \
        [list vcm $dacn $mid $midb 1] [list vrefp $dacn $lo $lob 1] \
        [list vrefn $dacn $hi $hib 1] [list $dacn $botn $pa $pab 1]]]
    set decode [list \
        [list [list pr 1.3 0.15 $hi "$hib vdd"] [list nr 0.65 0.15 $hi "$hib vss"]] \
        [list [list pr 2.6 0.15 $hi "vdd $zx"] [list nr 0.65 0.15 $hi "$mid vss"]] \
        [list [list pr 2.6 0.15 $lo "$zx $mid"] [list nr 0.65 0.15 $mid "$midb vss"]] \
        [list [list pr 1.3 0.15 $mid "$midb vdd"] [list nr 0.65 0.15 $lo "vss $mid"]] \
        [list [list pr 1.3 0.15 $lo "vdd $lob"] [list nr 0.65 0.15 $lo "vss $lob"]]]
    return [concat $left $decode $right]
}
set row [dacsel da_ csp1 csn1 hi1 lo1 p2 p2b]
if {$units == 2} {
    set row [concat $row [mirror_columns [dacsel db_ csp1 csn1 hi1 lo1 p2 p2b]]]
}
lappend rows [list pair $row]

# Stage capacitors in a dummy ring. The third item orders each bus. Two units a
# capacitor stand cross-coupled per side in two rows, and the top-plate track lies
# between the Cs and Cf tracks, which swap sides from row to row, so the wiring adds
# the same to both. Stage 2 has one row, so a shield keeps its top-plate track apart,
# and each side's two units are drawn as mirror images with their bottom-plate leads
# facing.
set dl {vss vss 6.77 0}
set dr {vss vss 6.77 1}
set dummies [list $dl $dl $dl $dr $dr $dr]
lappend rows [list caps $dummies vss]
if {$units == 2} {
    lappend rows [list caps [list $dl {topp1 csp1 6.77 0} {topp1 cfp1 6.77 0} \
        {topn1 cfn1 6.77 1} {topn1 csn1 6.77 1} $dr] {csp1 topp1 cfp1 vss}]
    lappend rows [list caps [list $dl {topp1 cfp1 6.77 0} {topp1 csp1 6.77 0} \
        {topn1 csn1 6.77 1} {topn1 cfn1 6.77 1} $dr] {cfp1 topp1 csp1 vss}]
} else {
    # A one-unit stage 1 takes its Cs trunk down from the reference selection across
    # this bus, which stage 2's order would leave on Cs alone. Its top-plate track lies
    # between the Cf and Cs tracks instead, with the Cs units inside, which left 0.01 fF
    # between the wiring of Cs and Cf on the extraction, against 0.26 fF in stage 2's
    # order. The shield on the far side faces the dummy row.
    lappend rows [list caps [list $dl {topp1 cfp1 6.77 0} {topp1 csp1 6.77 1} \
        {topn1 csn1 6.77 0} {topn1 cfn1 6.77 1} $dr] {cfp1 topp1 csp1 vss}]
}
# a row of grounded dummies keeps stage 1's top plates away from stage 2's plates
lappend rows [list caps $dummies vss]
lappend rows [list caps [list $dl {topp2 csp2 6.77 0} {topp2 cfp2 6.77 1} \
    {topn2 cfn2 6.77 0} {topn2 csn2 6.77 1} $dr] {topp2 vss csp2 cfp2}]
lappend rows [list caps $dummies vss]

lappend rows [list pair [dacsel dc_ csp2 csn2 hi2 lo2 p1 p1b]]

# Summing-side switches in a row of their own under the capacitors, with a short bus
# that holds nothing but the top plates, the summing nodes and vcm behind grounded
# shields. Each in-loop switch has an always-off dummy of its size beside it from the
# same top plate to the other summing node, drawn the same way, so that its drain,
# source and stub coupling reaches both summing nodes equally.
set left [tgates [concat {
    {vcm topp2 p2a p2ab 1} {topp2 sumn vss vdd 2} {topp2 sump p1 p1b 2}
} [list [list vcm topp1 p1a p1ab $units] [ending topp1 sumn vss vdd $loop] \
    [list topp1 sump p2 p2b $loop]]]]
lappend rows [list pair [concat $left [tgates {{sump sumn pg pgb 1}}] [mirror_columns $left]] \
    {vcm vss topp2 vss sump vss topp1 vss sumn vss}]

# Stage switches and gap reset, from the output side at the edges to the inputs at the
# centre. Every strip crosses the whole bus, so the tracks run across both halves: a
# crossing on one side then meets the same crossing with the other side's twin, and the
# two cancel in the differential charge. Each output track has a shield on its outer
# side and an empty track on its inner side, so outp and outn meet the same neighbours.
set left [tgates [concat {
    {csp2 outp p2 p2b 1} {outp cfp2 p2 p2b 1} {cfp2 outp p1 p1b 2}
} [list [list cfp1 outp p2 p2b $loop] {outp outn pg pgb 1} \
    [ending vinp cfp1 p1 p1b $units] [list vinp csp1 p1 p1b $units]]]]
set order {
    csp2 cfp2 vss outp - outn vss csp1 cfp1 vss vinp
}
lappend rows [list pair [concat $left [mirror_columns $left]] $order]

# Amplifier: CMFB switches and the gap reset of the first stage and the Miller nodes
set left [tgates {
    {ap vcm p1 p1b 1} {bp ib p1 p1b 1} {ap outp p2 p2b 1} {bp cmc p2 p2b 1}
    {cp vcm p2 p2b 1} {dp ib p2 p2b 1} {cp outp p1 p1b 1} {dp cmc p1 p1b 1}
}]
# Each reset device is drawn as two halves mirrored about the axis
set gap {{{p 2.85 0.5 {pgb} {d1a d1b}} {}} {{p 2.85 0.5 {pgb} {za zb}} {}}}
lappend rows [list pair [concat $left $gap [mirror_columns $gap] [mirror_columns $left]]]

# Amplifier: loads, second stage and nulling devices mirrored, input pair ABBA with
# dummies at its ends. The two rows share no strip bus because their devices differ.
set p {
    {p 1.125 0.35 {y y y y} {d1a za d1a za d1a}}
    {p 5 1 {d1a d1a d1a d1a d1a d1a d1a d1a} {vdd outp vdd outp vdd outp vdd outp vdd}}
    {p 5 2 {vdd pld pld} {vdd vdd d1a vdd}}
}
set pc {
    {p 2.22 1 {x x} {x vdd x}}
    {p 5 2 {pld} {pld vdd}}
    {p 0.5 0.35 {y} {y x}}
}
set n {
    {nr 3.6 2 {cmc cmc} {outp vss outp}}
}
set nc {
    {nr 2 2 {ib ib ib ib} {ctail vss tail vss ib}}
    {n 2.5 0.5 {vss} {vss vss}}
    {n 2.5 0.5 {ampn ampn ampp ampp ampp ampp ampn ampn} {tail d1a tail d1b tail d1b tail d1a tail}}
    {n 2.5 0.5 {vss} {vss vss}}
    {n 1 1 {d1a x x d1b} {vdd ctail pld ctail vdd}}
    {nr 0.8 2 {ib} {y vss}}
}
lappend rows [list split [concat $p $pc [mirror $p]] [concat $n $nc [mirror $n]]]

# Amplifier capacitors: Miller and CMFB sensing next to the amplifier, the two
# switched sets below, so the output trunks end at the first of the two rows
lappend rows [list caps {
    {za outp 14.85 0} {outp cmc 4.7 0} {outn cmc 4.7 1} {zb outn 14.85 1}
}]
lappend rows [list caps {
    {ap bp 3.3 0} {cp dp 3.3 0} {cn dn 3.3 1} {an bn 3.3 1}
}]

# Plan: terminals of every bus and the widest row
set halves {}
set plans {}
set buses [dict create]
foreach row $rows {
    set kind [lindex $row 0]
    switch $kind {
        caps {set plan [plan_caps [lindex $row 1]]}
        pair {set plan [plan_columns [lindex $row 1]]}
        split {
            lassign [plan_row [lindex $row 1]] pplaces pterminals - - phalf
            lassign [plan_row [lindex $row 2]] nplaces nterminals - - nhalf
            set plan [list $pplaces $pterminals $nplaces $nterminals [expr {max($phalf, $nhalf)}]]
        }
    }
    lappend plans $plan
    set index [llength $plans]
    lappend halves [lindex $plan end]
    if {$kind eq "caps"} {
        foreach terminal [lindex $plan 1] {dict lappend buses $index.strip [lindex $terminal 0]}
        continue
    }
    foreach terminals [list [lindex $plan 1] [lindex $plan 3]] side {p n} {
        foreach terminal $terminals {
            lassign $terminal net x type
            if {$type eq "gate"} {
                dict lappend buses $index.${side}gate $net
            } elseif {$kind eq "pair"} {
                dict lappend buses $index.strip $net
            } else {
                dict lappend buses $index.${side}strip $net
            }
        }
    }
    dict lappend buses $index.ptap vdd
    dict lappend buses $index.ntap vss
}

# Trunks: a net on more than one bus gets one, twins at mirrored places. Each trunk
# stands just clear of the rows that it passes, and no nearer than the one before.
set seen [dict create]
dict for {bus nets} $buses {
    foreach net [lsort -unique $nets] {dict lappend seen $net $bus}
}
proc clearance {nets} {
    global seen halves
    set rows {}
    foreach net $nets {
        if {![dict exists $seen $net]} continue
        foreach bus [dict get $seen $net] {lappend rows [expr {[scan $bus %d] - 1}]}
    }
    set widest 0
    for {set row [tcl::mathfunc::min {*}$rows]} {$row <= [tcl::mathfunc::max {*}$rows]} {incr row} {
        set widest [expr {max($widest, [lindex $halves $row])}]
    }
    return [expr {$widest + 1.0}]
}
set trunk [dict create]
set next 0
foreach {left right} $twins {
    set used 0
    foreach net [list $left $right] {
        if {[dict exists $seen $net] && [llength [dict get $seen $net]] > 1} {set used 1}
    }
    if {$used} {
        set x [expr {max($next, [clearance [list $left $right]])}]
        dict set trunk $left -$x
        dict set trunk $right $x
        set next [expr {$x + $trunk_pitch}]
    }
}
dict for {net list} $seen {
    if {[llength $list] > 1 && ![dict exists $trunk $net]} {
        set x [expr {max($next, [clearance [list $net]])}]
        dict set trunk $net -$x
        set next [expr {$x + $trunk_pitch}]
    }
}

# Pack nets on tracks, the groups' tracks in order; twins share a track when their
# spans are apart
proc pack {args} {
    global twin trunk
    set tracks {}
    set assigned [dict create]
    foreach terminals $args {
        set span [dict create]
        foreach terminal $terminals {
            lassign $terminal net x
            set xs [list $x]
            if {[dict exists $trunk $net]} {lappend xs [dict get $trunk $net]}
            if {[dict exists $span $net]} {lappend xs {*}[dict get $span $net]}
            dict set span $net [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
        }

        # mirror every span: a twin's takes in its twin's mirror image, and a net
        # without one reaches as far right of the axis as left of it, out to the
        # twin trunks, so the output tracks of both halves have the same neighbours
        set own $span
        set bound 0
        dict for {net range} $own {
            if {[dict exists $twin $net] && [dict exists $trunk $net]} {
                set bound [expr {max($bound, abs([dict get $trunk $net]))}]
            }
        }
        dict for {net range} $own {
            lassign $range x0 x1
            if {[dict exists $twin $net]} {
                set other [dict get $twin $net]
                if {![dict exists $own $other]} continue
                lassign [dict get $own $other] y0 y1
                set x0 [expr {min($x0, -$y1)}]
                set x1 [expr {max($x1, -$y0)}]
            } else {
                set reach 0
                foreach terminal $terminals {
                    if {[lindex $terminal 0] eq $net} {set reach [expr {max($reach, abs([lindex $terminal 1]))}]}
                }
                set reach [expr {max($reach, min($bound, -$x0))}]
                set x0 [expr {min($x0, -$reach)}]
                set x1 [expr {max($x1, $reach)}]
            }
            dict set span $net [list $x0 $x1]
        }
        set first [llength $tracks]
        dict for {net range} $span {
            if {[dict exists $assigned $net]} continue
            set group [list $net]
            set ranges [list $range]
            if {[dict exists $twin $net] && [dict exists $span [dict get $twin $net]]} {
                set other [dict get $span [dict get $twin $net]]
                if {![overlap $range $other]} {
                    lappend group [dict get $twin $net]
                    lappend ranges $other
                }
            }
            for {set index $first} {$index < [llength $tracks]} {incr index} {
                set free 1
                foreach range $ranges {
                    foreach used [lindex $tracks $index] {
                        if {[overlap $range $used]} {set free 0}
                    }
                }
                if {$free} break
            }
            if {$index == [llength $tracks]} {lappend tracks {}}
            lset tracks $index [concat [lindex $tracks $index] $ranges]
            foreach member $group range $ranges {
                dict set assigned $member [list $index {*}$range]
            }
        }
    }
    return [list [llength $tracks] $assigned]
}

# Tracks in a fixed order. A net listed without its twin shares a track with it, each
# on its own half, spanning the whole half (equal) or its own terminals and trunk.
# Another net with a trunk runs across the whole bus, and one without spans its own
# terminals. A net listed again gets a grounded shield track, and - leaves one empty.
proc across {order terminals equal} {
    global trunk twin
    set own [dict create]
    foreach terminal $terminals {
        dict lappend own [lindex $terminal 0] [lindex $terminal 1]
    }
    set xs [lmap terminal $terminals {expr {abs([lindex $terminal 1])}}]
    set inner [tcl::mathfunc::min {*}$xs]
    set reach [tcl::mathfunc::max {*}$xs]
    foreach net $order {
        if {[dict exists $twin $net] && [dict exists $trunk $net]} {
            set reach [expr {max($reach, abs([dict get $trunk $net]))}]
        }
    }

    set assigned [dict create]
    set index -1
    foreach net $order {
        incr index
        if {$net eq "-"} continue
        if {[dict exists $assigned $net]} {
            dict set assigned shield$index [list $index -$reach $reach $net]
        } elseif {[dict exists $twin $net] && [dict get $twin $net] ni $order} {
            set xs [list $inner $reach]
            if {!$equal} {
                set xs [lmap x [dict get $own $net] {expr {abs($x)}}]
                if {[dict exists $trunk $net]} {lappend xs [expr {abs([dict get $trunk $net])}]}
            }
            set x0 [tcl::mathfunc::min {*}$xs]
            set x1 [tcl::mathfunc::max {*}$xs]
            dict set assigned $net [list $index -$x1 -$x0]
            dict set assigned [dict get $twin $net] [list $index $x0 $x1]
        } elseif {[dict exists $trunk $net] || ![dict exists $own $net]} {
            dict set assigned $net [list $index -$reach $reach]
        } else {
            set xs [dict get $own $net]
            dict set assigned $net [list $index [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
        }
    }
    return [list [incr index] $assigned]
}

proc overlap {a b} {
    return [expr {[lindex $a 1] + 0.6 > [lindex $b 0] && [lindex $b 1] + 0.6 > [lindex $a 0]}]
}

# Drawing
set segments {}
set stretch [dict create]

proc draw_tracks {assigned y0 direction} {
    global pitch segments
    dict for {net track} $assigned {
        lassign $track index x0 x1 shield
        if {$shield ne ""} {set net $shield}
        set y [expr {$y0 + $direction * $index * $pitch}]
        rect m1 [expr {$x0 - 0.2}] [expr {$y - 0.16}] [expr {$x1 + 0.2}] [expr {$y + 0.16}]
        lappend segments [list $net $y $x0 $x1]
    }
}

# Stubs from each terminal's via to its track; the via sits at the strip end next to
# the bus, or just beyond the gate contact
proc stubs {terminals assigned y0 direction y mode} {
    global pitch
    foreach terminal $terminals {
        lassign $terminal net x type w
        switch $mode {
            top_strip {set from [expr {$y - $w + 0.16}]}
            bottom_strip {set from [expr {$y + $w - 0.16}]}
            top_gate {set from [expr {$y + 0.35}]}
            bottom_gate {set from [expr {$y - 0.305}]}
            cap {set from [expr {$y - 2.36}]}
        }
        set to [expr {$y0 + $direction * [lindex [dict get $assigned $net] 0] * $pitch}]
        rect m2 [expr {$x - 0.13}] [expr {min($from, $to) - 0.16}] [expr {$x + 0.13}] [expr {max($from, $to) + 0.16}]
        via1 $x $to
        if {$mode ne "cap"} {via1 $x $from}
    }
}

proc split {terminals type} {
    set out {}
    foreach terminal $terminals {
        if {[lindex $terminal 2] eq $type} {lappend out $terminal}
    }
    return $out
}

proc widest {places} {
    set w 0
    foreach place $places {set w [expr {max($w, [lindex $place 2])}]}
    return $w
}

proc tap {kind x0 x1 y} {
    set contact [expr {$kind eq "n" ? "nsc" : "psc"}]
    set diffusion [expr {$kind eq "n" ? "nsd" : "psd"}]
    rect $diffusion [expr {$x0 - 0.2}] [expr {$y - 0.085}] [expr {$x1 + 0.2}] [expr {$y + 0.085}]
    rect li [expr {$x0 - 0.08}] [expr {$y - 0.085}] [expr {$x1 + 0.08}] [expr {$y + 0.085}]
    rect $contact $x0 [expr {$y - 0.085}] $x1 [expr {$y + 0.085}]
    rect m1 [expr {$x0 - 0.1}] [expr {$y - 0.16}] [expr {$x1 + 0.1}] [expr {$y + 0.16}]
    rect mcon [expr {$x0 + 0.05}] [expr {$y - 0.085}] [expr {$x1 - 0.05}] [expr {$y + 0.085}]
}

# Magic names a generated cell by a hash of its parameters and draws into a cell of
# that name if one exists, and two different devices here hashed alike. Rename every
# generated cell after the cell and its instance, so that the next device always gets
# a new cell, and the core's and the pair's GDS share no cell name.
proc generate {name device args} {
    global cell
    magic::gencell sky130::$device $name {*}$args
    set def [instance list celldef $name]
    if {[regexp {_m[0-9]+$} $def]} {error "$name was drawn into $def"}
    cellname rename $def ${def}_${cell}_$name
}

# Diffusion edge at y: the top edge in p rows (gates above), the bottom in n rows
proc place_devices {places y side} {
    global models
    foreach place $places {
        lassign $place model name w l nf x
        if {$side eq "top"} {
            set yll [expr {$y - $w - 0.31}]
            set contacts {topc 1 botc 0}
        } else {
            set yll [expr {$y - 0.44}]
            set contacts {topc 0 botc 1}
        }
        box values [u $x] [u $yll] [u $x] [u $yll]
        generate $name sky130_fd_pr__[dict get $models $model] \
            w $w l $l nf $nf guard 0 {*}$contacts
    }
}

proc place_caps {places bottom} {
    foreach place $places {
        lassign $place top_net bottom_net w flip name x xtop xbottom
        box values [u $x] [u $bottom] [u $x] [u $bottom]
        generate $name sky130_fd_pr__cap_mim_m3_1 w $w l $w
        if {$flip} {
            select cell $name
            sideways
            select clear
        }

        # top plate down on metal4 to a metal3 island, bottom plate down on metal3; the
        # island stays 1.34 um from the MIM and 1.2 um from the plate (capm.11, capm.2b)
        rect m4 [expr {$xtop - 0.25}] [expr {$bottom - 1.9}] [expr {$xtop + 0.25}] [expr {$bottom + 0.6}]
        rect m3 [expr {$xtop - 0.25}] [expr {$bottom - 2.6}] [expr {$xtop + 0.25}] [expr {$bottom - 1.3}]
        rect via3 [expr {$xtop - 0.16}] [expr {$bottom - 1.86}] [expr {$xtop + 0.16}] [expr {$bottom - 1.54}]
        rect m3 [expr {$xbottom - 0.25}] [expr {$bottom - 2.6}] [expr {$xbottom + 0.25}] $bottom
        set legs [list $xbottom]
        if {$top_net eq $bottom_net} {
            set x0 [expr {min($xtop, $xbottom) - 0.25}]
            set x1 [expr {max($xtop, $xbottom) + 0.25}]
            rect m3 $x0 [expr {$bottom - 2.6}] $x1 [expr {$bottom - 2.1}]
        } else {
            lappend legs $xtop
        }
        foreach x $legs {
            rect m2 [expr {$x - 0.14}] [expr {$bottom - 2.6}] [expr {$x + 0.14}] [expr {$bottom - 2.05}]
            rect via2 [expr {$x - 0.14}] [expr {$bottom - 2.5}] [expr {$x + 0.14}] [expr {$bottom - 2.22}]
        }
    }
}

load $cell -silent

set cursor 0
foreach row $rows plan $plans {
    set kind [lindex $row 0]
    if {$kind eq "caps"} {
        lassign $plan places terminals
        if {[llength $row] > 2} {
            lassign [across [lindex $row 2] $terminals 1] count assigned
        } else {
            lassign [pack $terminals] count assigned
        }
        set bottom [expr {$cursor - 0.6 - [widest $places] - 0.4}]
        place_caps $places $bottom
        set y0 [expr {$bottom - 3.2}]
        stubs $terminals $assigned $y0 -1 $bottom cap
        draw_tracks $assigned $y0 -1
        set cursor [expr {$y0 - ($count - 1) * $pitch - 0.16}]
        continue
    }
    lassign $plan pplaces pterminals nplaces nterminals width
    set pstrips [split $pterminals strip]
    set nstrips [split $nterminals strip]

    # p row: gate bus, n-tap and devices
    set gates [split $pterminals gate]
    lassign [pack $gates] count assigned
    set yp [expr {$cursor - 0.4 - 1.5 - ($count - 1) * $pitch}]
    set pwmax [widest $pplaces]
    place_devices $pplaces $yp top
    rect nwell [expr {-$width - 0.4}] [expr {$yp - $pwmax - 0.5}] [expr {$width + 0.4}] [expr {$yp + 1.5}]
    tap n [expr {-$width}] $width [expr {$yp + 1.0}]
    lappend segments [list vdd [expr {$yp + 1.0}] [expr {-$width}] $width]
    stubs $gates $assigned [expr {$yp + 1.5}] 1 $yp top_gate
    draw_tracks $assigned [expr {$yp + 1.5}] 1

    # strip buses: one shared, p-only nets on top and n-only nets at the bottom, or
    # one for each row
    set y0 [expr {$yp - $pwmax - 0.9}]
    if {$kind eq "pair"} {
        set pnets [lsort -unique [lmap terminal $pstrips {lindex $terminal 0}]]
        set nnets [lsort -unique [lmap terminal $nstrips {lindex $terminal 0}]]
        set groups {{} {} {}}
        foreach terminal [concat $pstrips $nstrips] {
            set net [lindex $terminal 0]
            set group [expr {$net ni $nnets ? 0 : ($net ni $pnets ? 2 : 1)}]
            lset groups $group [concat [lindex $groups $group] [list $terminal]]
        }
        set order [lindex $row 2]
        if {$order ne ""} {
            lassign [across $order [concat $pstrips $nstrips] 0] count assigned

            # run the trunks over the whole bus, so every trunk crosses every track
            foreach net $order {
                dict lappend stretch $net $y0 [expr {$y0 - ($count - 1) * $pitch}]
            }
        } else {
            lassign [pack {*}$groups] count assigned
        }
        stubs $pstrips $assigned $y0 -1 $yp top_strip
        draw_tracks $assigned $y0 -1
        set y0n $y0
    } else {
        lassign [pack $pstrips] count assigned
        stubs $pstrips $assigned $y0 -1 $yp top_strip
        draw_tracks $assigned $y0 -1
        set y0n [expr {$y0 - $count * $pitch - 0.2}]
        lassign [pack $nstrips] count assigned
        draw_tracks $assigned $y0n -1
    }
    set nwmax [widest $nplaces]
    set yn [expr {$y0n - ($count - 1) * $pitch - 0.9 - $nwmax}]
    stubs $nstrips $assigned $y0n -1 $yn bottom_strip

    # n row: devices, p-tap and gate bus
    place_devices $nplaces $yn bottom
    tap p [expr {-$width}] $width [expr {$yn - 1.0}]
    lappend segments [list vss [expr {$yn - 1.0}] [expr {-$width}] $width]
    set gates [split $nterminals gate]
    lassign [pack $gates] count assigned
    stubs $gates $assigned [expr {$yn - 1.5}] -1 $yn bottom_gate
    draw_tracks $assigned [expr {$yn - 1.5}] -1
    set cursor [expr {$yn - 1.5 - ($count - 1) * $pitch - 0.16}]
}

# Trunks, with each track or tap band run out to its net's trunk
set ends [dict create]
foreach segment $segments {
    lassign $segment net y x0 x1
    if {![dict exists $trunk $net]} continue
    set x [dict get $trunk $net]
    rect m1 [expr {min($x, $x0) - 0.2}] [expr {$y - 0.16}] [expr {max($x, $x1) + 0.2}] [expr {$y + 0.16}]
    via1 $x $y
    dict lappend ends $net $y
}
dict for {net ys} $ends {
    set x [dict get $trunk $net]

    # give twin trunks the same height, so the two sides see the same wiring
    set pair [list $net]
    if {[dict exists $twin $net]} {lappend pair [dict get $twin $net]}
    foreach name $pair {
        foreach extent [list $ends $stretch] {
            if {[dict exists $extent $name]} {lappend ys {*}[dict get $extent $name]}
        }
    }
    rect m2 [expr {$x - 0.16}] [expr {[tcl::mathfunc::min {*}$ys] - 0.16}] [expr {$x + 0.16}] [expr {[tcl::mathfunc::max {*}$ys] + 0.16}]
}

# Port labels, in the cell's names, on each port's trunk or on its track
set index 0
foreach net $ports {
    incr index
    set text [expr {[dict exists $names $net] ? [dict get $names $net] : $net}]
    if {[dict exists $ends $net]} {
        set x [dict get $trunk $net]
        set y [tcl::mathfunc::max {*}[dict get $ends $net]]
        box values [u [expr {$x - 0.13}]] [u [expr {$y - 0.13}]] [u [expr {$x + 0.13}]] [u [expr {$y + 0.13}]]
        label $text c metal2
    } else {
        foreach segment $segments {
            lassign $segment name y x0
            if {$name eq $net} break
        }
        box values [u $x0] [u [expr {$y - 0.13}]] [u [expr {$x0 + 0.26}]] [u [expr {$y + 0.13}]]
        label $text c metal1
    }
    port make $index
}

select top cell
gds write build/layout/$cell.gds
quit -noprompt
