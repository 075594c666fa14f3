# Comparator layout

# The cell is drawn about a vertical axis with side a (oa, xa, hi, setn, bit) on the left
# and side b on the right. Horizontal tracks are metal1 in the bus beside each row,
# terminals reach them by vertical metal2 stubs, and metal3 trunks in the gaps between
# columns join a net's tracks. Twins stand at mirrored places.

# taili and tailr count as twins for the tail switches, which stand at mirrored places;
# in the input quad both tails are their own mirror images

set twins {oa ob xa xb hi lo setn clrn bit bitb sa sb taili tailr inp inn refn refp}
set twin [dict create]
foreach {left right} $twins {
    dict set twin $left $right
    dict set twin $right $left
}
proc twin_of {net} {
    global twin
    return [expr {[dict exists $twin $net] ? [dict get $twin $net] : $net}]
}

set pitch 0.5
set metal {}

# Geometry helpers, in um on Magic's 5 nm grid
proc u {v} {return [expr {round($v * 200)}]i}

proc rect {layer x0 y0 x1 y1} {
    box values [u $x0] [u $y0] [u $x1] [u $y1]
    paint $layer
}

# Keep every wire with its net for the spacing check before the GDS is written
proc wire {layer net x0 y0 x1 y1} {
    global metal
    rect $layer $x0 $y0 $x1 $y1
    lappend metal [list $layer $net $x0 $y0 $x1 $y1]
}

proc via1 {net x y} {
    wire m1 $net [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    wire m2 $net [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {net x y} {
    wire m2 $net [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    wire m3 $net [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc tap {kind x0 x1 y} {
    set contact [expr {$kind eq "n" ? "nsc" : "psc"}]
    set diffusion [expr {$kind eq "n" ? "nsd" : "psd"}]
    rect $diffusion [expr {$x0 - 0.2}] [expr {$y - 0.085}] [expr {$x1 + 0.2}] [expr {$y + 0.085}]
    rect li [expr {$x0 - 0.08}] [expr {$y - 0.085}] [expr {$x1 + 0.08}] [expr {$y + 0.085}]
    rect $contact $x0 [expr {$y - 0.085}] $x1 [expr {$y + 0.085}]
    rect mcon [expr {$x0 + 0.05}] [expr {$y - 0.085}] [expr {$x1 - 0.05}] [expr {$y + 0.085}]
    wire m1 [expr {$kind eq "n" ? "vdd" : "vss"}] [expr {$x0 - 0.1}] [expr {$y - 0.16}] [expr {$x1 + 0.1}] [expr {$y + 0.16}]
}

# Magic names a generated cell by a hash of its parameters and draws into a cell of that
# name if one exists, so every generated cell is renamed after its instance
proc generate {name device args} {
    magic::gencell sky130::$device $name {*}$args
    set def [instance list celldef $name]
    if {[regexp {_m[0-9]+$} $def]} {error "$name was drawn into $def"}
    cellname rename $def ${def}_$name
}

# Devices {name model w l gates strips}, one gate net a finger
proc mirror_device {device} {
    if {$device eq ""} {return {}}
    lassign $device name model w l gates strips
    return [list $name $model $w $l [lmap net [lreverse $gates] {twin_of $net}] \
        [lmap net [lreverse $strips] {twin_of $net}]]
}

proc device_width {device} {
    lassign $device name model w l gates
    set width [expr {[llength $gates] * ($l + 0.29) + 0.29}]
    if {$model eq "p"} {set width [expr {$width + 0.36}]}
    return $width
}

# Place a device centred on x with its diffusion's gate-side edge at y, gates facing up
# (top) or down, and add its terminals {net x y side device} to the list, y being the
# via on the terminal
set terminals {}
proc place {device x y face} {
    global terminals
    lassign $device name model w l gates strips
    if {$device eq ""} return
    set nf [llength $gates]
    set step [expr {$l + 0.29}]
    if {$face eq "top"} {
        set offset [expr {$model eq "p" ? $w + 0.31 : $w + 0.13}]
        set contacts {topc 1 botc 0}
        set ygate [expr {$y + ($model eq "p" ? 0.35 : 0.305)}]
        set ystrip [expr {$y - $w + 0.16}]
        set away bottom
    } else {
        set offset [expr {$model eq "p" ? 0.5 : 0.44}]
        set contacts {topc 0 botc 1}
        set ygate [expr {$y - ($model eq "p" ? 0.35 : 0.305)}]
        set ystrip [expr {$y + $w - 0.16}]
        set away top
    }
    box values [u [expr {$x - [device_width $device] / 2.0}]] [u [expr {$y - $offset}]] \
        [u [expr {$x - [device_width $device] / 2.0}]] [u [expr {$y - $offset}]]
    generate $name sky130_fd_pr__[dict get {n nfet_01v8 p pfet_01v8} $model] \
        w $w l $l nf $nf guard 0 {*}$contacts
    for {set i 0} {$i <= $nf} {incr i} {
        lappend terminals [list [lindex $strips $i] [expr {$x + ($i - $nf / 2.0) * $step}] $ystrip $away $name]
    }
    for {set i 0} {$i < $nf} {incr i} {
        lappend terminals [list [lindex $gates $i] [expr {$x + ($i + 0.5 - $nf / 2.0) * $step}] $ygate $face $name]
    }
}

# Columns of the left half from the outer end to the axis, each a p device over an n
# device. The right half is their mirror image, and the strobe delay stands beyond it.
set left {
    {{xspa2 p 1 0.15 bitb {vdd bit}} {xsna2 n 1 0.15 bitb {vss sa}}}
    {{xspa1 p 1 0.15 setn {bit vdd}} {xsna1 n 1 0.15 setn {bit sa}}}
    {{xsetp p 0.42 0.15 hi {setn vdd}} {xsetn n 0.42 0.15 hi {setn vss}}}
    {{xhip p 1 0.15 oa {hi vdd}} {xhin n 2 0.15 oa {hi vss}}}
    {{xpxa p 1 0.15 strobe {vdd xa}} {}}
    {{xpoa p 1 0.15 strobe {vdd oa}} {xtaili n 1 0.15 strobe {vss taili}}}
    {{xpa p 1.5 0.3 ob {vdd oa}} {xna n 1.5 0.3 ob {xa oa}}}
}
set right_names {
    {xspb2 xsnb2} {xspb1 xsnb1} {xclrp xclrn} {xlop xlon} {xpxb {}} {xpob xtailr} {xpb xnb}
}
set delay {
    {{xdrp p 2 0.15 clkd {strobe vdd}} {xdrn n 1 0.15 clkd {strobe vss}}}
    {{xdlp p 0.84 1 clk {clkd vdd}} {xdln n 0.42 1 clk {clkd vss}}}
}

# Input quad in two rows of 2/1 fingers: inp (A), refn (B), refp (D) and inn (C) run
# ABDC over CDBA, so every device has its centroid on the axis and the mirror image
# of each row is the row with a and b exchanged. The tail strips of the two rows
# stand over one another and are joined straight through. Each row ends in dummies
# of the finger's size with every terminal on vss, which LVS drops.
set dummy {n 2 1 vss {vss vss}}
set quad1 [list [list xdum1 {*}$dummy] {xq1 n 2 1 {inp refn refp inn} {taili xa tailr xb taili}} [list xdum2 {*}$dummy]]
set quad2 [list [list xdum3 {*}$dummy] {xq2 n 2 1 {inn refp refn inp} {taili xb tailr xa taili}} [list xdum4 {*}$dummy]]

# Tracks of each bus from top to bottom; a/b is one track with a on the left half and
# its twin on the right, and a+b one track shared by nets that stand apart
set order [dict create \
    B0 {hi/lo bit+clkd oa ob bitb+clk setn/clrn strobe} \
    B1 {vdd strobe bit/bitb+hi/lo setn/clrn+clkd xa/xb+sa/sb oa/ob taili/tailr vss} \
    B2 {taili tailr xa/xb inp/inn refn/refp vss} \
    B3 {xa/xb vss inp inn refn refp} \
    B4 {vss xa xb}]

proc column_width {column} {
    set width 0
    foreach device $column {
        if {$device ne ""} {set width [expr {max($width, [device_width $device])}]}
    }
    return $width
}

proc with_name {device name} {
    if {$device ne ""} {lset device 0 $name}
    return $device
}

# Plan the columns outward from a 0.8 um gap on the axis, which holds the strobe trunk
set columns {}
set outer [dict create]
set x 0.4
foreach column [lreverse $left] names [lreverse $right_names] {
    set width [column_width $column]
    set centre [expr {$x + $width / 2.0}]
    lassign $column p n
    lappend columns [list $p $n -$centre]
    lappend columns [list [with_name [mirror_device $p] [lindex $names 0]] \
        [with_name [mirror_device $n] [lindex $names 1]] $centre]
    set x [expr {$x + $width + 0.4}]
    dict set outer [lindex $p 0] [expr {-$x + 0.2}]
    dict set outer [lindex $names 0] [expr {$x - 0.2}]
}
set half_left $x
foreach column $delay {
    set width [column_width $column]
    lappend columns [list {*}$column [expr {$x + $width / 2.0}]]
    set x [expr {$x + $width + 0.4}]
    dict set outer [lindex $column 0 0] [expr {$x - 0.2}]
}
set xmin [expr {-$half_left}]
set xmax [expr {$x - 0.4}]

# Dummies 0.4 um from the quad
set offset [expr {([device_width [lindex $quad1 1]] + [device_width [lindex $quad1 0]]) / 2 + 0.4}]
set quad_xs [list -$offset 0 $offset]

# Trunks {net x layer buses}, metal3 in the gaps between columns. The inputs join
# their two rows' gates with metal2 just outside the dummies.
set trunks {}
foreach {net gap buses} {
    oa xpxa {B0 B1}
    hi xhip {B0 B1}
    setn xsetp {B0 B1}
    bit xspa1 {B0 B1}
    taili xpoa {B1 B2}
    xa xpa {B1 B2}
} {
    set x [dict get $outer $gap]
    lappend trunks [list $net $x m3 $buses] [list [twin_of $net] [expr {-$x}] m3 $buses]
}
set x [dict get $outer xhip]
lappend trunks [list xa $x m3 {B2 B3 B4}] [list xb [expr {-$x}] m3 {B2 B3 B4}]
set x [dict get $outer xspa2]
lappend trunks [list vdd $x m3 {B0band B1}] [list vss $x m3 {B1 B2band B2 B3 B4 B4band}]
lappend trunks [list strobe 0 m3 {B0 B1}]
lappend trunks [list clkd [dict get $outer xdrp] m3 {B0 B1}]
set edge [expr {$offset + [device_width [lindex $quad1 0]] / 2}]
foreach net {inp refn} x [list [expr {$edge + 0.4}] [expr {$edge + 0.85}]] {
    lappend trunks [list $net -$x m2 {B2 B3}] [list [twin_of $net] $x m2 {B2 B3}]
}

# Rows of the columns
set prow {}
set nrow {}
set xs {}
foreach column $columns {
    lassign $column p n x
    lappend prow $p
    lappend nrow $n
    lappend xs $x
}

# Heights: the rows' diffusion edges and every track, from the top down
proc widest {devices} {
    set w 0
    foreach device $devices {
        if {$device ne ""} {set w [expr {max($w, [lindex $device 2])}]}
    }
    return $w
}
set track_y [dict create]
proc tracks {bus top} {
    global order track_y pitch
    set index 0
    foreach entry [dict get $order $bus] {
        foreach net [split $entry /+] {
            dict set track_y $bus,$net [expr {$top - $index * $pitch}]
        }
        incr index
    }
    return [expr {$top - ($index - 1) * $pitch}]
}
set yp 0
tracks B0 [expr {$yp + 1.5 + ([llength [dict get $order B0]] - 1) * $pitch}]
dict set track_y B0band,vdd [expr {$yp + 1.0}]
set last [tracks B1 [expr {$yp - [widest $prow] - 0.55}]]
set yn [expr {$last - 0.55 - [widest $nrow]}]
dict set track_y B2band,vss [expr {$yn - 1.0}]
set last2 [tracks B2 [expr {$yn - 1.5}]]
set yq1 [expr {$last2 - 0.8}]
set last [tracks B3 [expr {$yq1 - 2.55}]]
set yq2 [expr {$last - 0.8}]
set last [tracks B4 [expr {$yq2 - 2.55}]]
dict set track_y B4band,vss [expr {$last - $pitch}]

load comparator -silent

# Devices, with each terminal's bus. Every n gate in the columns has the gate net of
# the p device above it, so the two are joined by a metal3 jumper over the rows.
set stubs {}
set jumpers {}
set jumped [lmap device $nrow {lindex $device 0}]
foreach row [list \
    [list $prow $xs $yp top B0 B1] \
    [list $nrow $xs $yn bottom B1 B2] \
    [list $quad1 $quad_xs $yq1 top B2 B3] \
    [list $quad2 $quad_xs $yq2 top B3 B4]] {
    lassign $row devices positions y face above below
    set terminals {}
    foreach device $devices x $positions {
        place $device $x $y $face
    }
    foreach terminal $terminals {
        lassign $terminal net x yvia side name
        if {$name in $jumped && $side eq "bottom"} {
            lappend jumpers [list $net $x $yvia]
            continue
        }
        set bus [expr {$side eq "top" ? $above : $below}]

        # the quad's tail strips run straight up through both rows to the bus over them
        if {$net in {taili tailr} && [string match xq* $name]} {set bus B2}
        lappend stubs [list $net $x $yvia $bus]
    }
}

# Span of each net on each bus: its terminals and trunks
set points [dict create]
foreach stub $stubs {
    lassign $stub net x - bus
    dict lappend points $bus,$net $x
}
foreach trunk $trunks {
    lassign $trunk net x layer buses
    foreach bus $buses {dict lappend points $bus,$net $x}
}
proc span {bus net} {
    global points
    set xs {}
    if {[dict exists $points $bus,$net]} {set xs [dict get $points $bus,$net]}
    set other [twin_of $net]
    if {$other ne $net && [dict exists $points $bus,$other]} {
        foreach x [dict get $points $bus,$other] {lappend xs [expr {-$x}]}
    }
    if {$xs eq ""} {return {}}

    # run the supplies and strobe as far right as left, so that each twin's track has
    # the same neighbours as its own
    set x0 [tcl::mathfunc::min {*}$xs]
    set x1 [tcl::mathfunc::max {*}$xs]
    if {$net in {vdd vss strobe}} {
        global half_left
        set reach [expr {min(max(-$x0, $x1), $half_left - 0.2)}]
        return [list [expr {min($x0, -$reach)}] [expr {max($x1, $reach)}]]
    }
    return [list $x0 $x1]
}

# Tracks, each twin's the mirror image of the other's
dict for {bus entries} [dict map {bus entries} $order {concat {*}[lmap entry $entries {split $entry +}]}] {
    foreach entry $entries {
        set nets [split $entry /]
        set range [span $bus [lindex $nets 0]]
        if {$range eq ""} continue
        lassign $range x0 x1
        if {[llength $nets] > 1 && $x1 > -0.5} {error "$entry reaches the axis in $bus"}
        set y [dict get $track_y $bus,[lindex $nets 0]]
        wire m1 [lindex $nets 0] [expr {$x0 - 0.2}] [expr {$y - 0.16}] [expr {$x1 + 0.2}] [expr {$y + 0.16}]
        if {[llength $nets] > 1} {
            wire m1 [lindex $nets 1] [expr {-$x1 - 0.2}] [expr {$y - 0.16}] [expr {-$x0 + 0.2}] [expr {$y + 0.16}]
        }
    }
}

# Stubs from each terminal's via to its track
foreach stub $stubs {
    lassign $stub net x y bus
    set to [dict get $track_y $bus,$net]
    wire m2 $net [expr {$x - 0.13}] [expr {min($y, $to) - 0.16}] [expr {$x + 0.13}] [expr {max($y, $to) + 0.16}]
    via1 $net $x $y
    via1 $net $x $to
}

# Jumpers from each n gate up to the p gate on the same centre
set jumper_middle [dict create]
foreach jumper $jumpers {
    lassign $jumper net x y
    set found ""
    foreach stub $stubs {
        if {[lindex $stub 3] eq "B0" && abs([lindex $stub 1] - $x) < 0.01} {set found $stub}
    }
    if {[lindex $found 0] ne $net} {error "no p gate of $net over the n gate at $x"}
    set ytop [lindex $found 2]
    via1 $net $x $y
    via2 $net $x $y
    via2 $net $x $ytop
    wire m3 $net [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$ytop + 0.17}]
    dict set jumper_middle $net [list $x [expr {($y + $ytop) / 2.0}]]
}

# Trunks
set trunk_end [dict create]
foreach trunk $trunks {
    lassign $trunk net x layer buses
    set ys [lmap bus $buses {dict get $track_y $bus,$net}]
    set y0 [tcl::mathfunc::min {*}$ys]
    set y1 [tcl::mathfunc::max {*}$ys]
    foreach y $ys {
        via1 $net $x $y
        if {$layer eq "m3"} {via2 $net $x $y}
    }
    if {$layer eq "m3"} {
        wire m3 $net [expr {$x - 0.17}] [expr {$y0 - 0.17}] [expr {$x + 0.17}] [expr {$y1 + 0.17}]
    } else {
        wire m2 $net [expr {$x - 0.13}] [expr {$y0 - 0.16}] [expr {$x + 0.13}] [expr {$y1 + 0.16}]
    }
    dict set trunk_end $net,$layer [list $x $y0 $y1]
}

# Taps and the n-well over the p row
tap n $xmin $xmax [dict get $track_y B0band,vdd]
tap p $xmin $xmax [dict get $track_y B2band,vss]
tap p $xmin $xmax [dict get $track_y B4band,vss]
rect nwell [expr {$xmin - 0.4}] [expr {$yp - [widest $prow] - 0.4}] [expr {$xmax + 0.4}] [expr {$yp + 1.5}]

# Strobe delay capacitor beside the input quad, under the delay, its plate 1.25 um clear
# of other metal3 (capm.2b, capm.11). The top plate (clkd) leaves on metal4 to a metal3
# island at the foot of the clkd trunk, and the bottom plate reaches the lower tap by a
# metal3 finger.
set xcap [expr {[lindex [dict get $trunk_end xb,m3] 0] + 1.42}]
set ycap_top [expr {$last2 - 2.3}]
set ycap [expr {$ycap_top - 3.7}]
box values [u $xcap] [u $ycap] [u $xcap] [u $ycap]
generate xdlc sky130_fd_pr__cap_mim_m3_1 w 3.3 l 3.3
set xplate [expr {$xcap + 0.2 + 3.3 / 2}]
set xclkd [lindex [dict get $trunk_end clkd,m3] 0]
set yisland [expr {$ycap_top + 1.5}]
rect m4 [expr {$xplate - 0.25}] [expr {$ycap_top - 0.6}] [expr {$xplate + 0.25}] [expr {$yisland + 0.25}]
rect m4 [expr {$xplate - 0.25}] [expr {$yisland - 0.25}] [expr {$xclkd + 0.25}] [expr {$yisland + 0.25}]
rect via3 [expr {$xclkd - 0.16}] [expr {$yisland - 0.16}] [expr {$xclkd + 0.16}] [expr {$yisland + 0.16}]
wire m3 clkd [expr {$xclkd - 0.25}] [expr {$yisland - 0.25}] [expr {$xclkd + 0.25}] [expr {$yisland + 0.25}]
wire m3 clkd [expr {$xclkd - 0.17}] $yisland [expr {$xclkd + 0.17}] [dict get $track_y B1,clkd]
set xfinger [expr {$xcap + 4.6}]
set yband [dict get $track_y B4band,vss]
rect m3 [expr {$xfinger - 0.17}] [expr {$yband - 0.17}] [expr {$xfinger + 0.17}] [expr {$ycap + 0.1}]
via1 vss $xfinger $yband
via2 vss $xfinger $yband

# Port labels, in the schematic's order
set index 0
foreach net {inp inn refp refn clk hi lo bit vdd vss} {
    incr index
    if {$net in {vdd vss}} {
        set x [expr {$xmin + 0.3}]
        set y [dict get $track_y [expr {$net eq "vdd" ? "B0band" : "B4band"}],$net]
        set layer metal1
    } elseif {$net eq "clk"} {
        lassign [dict get $jumper_middle clk] x y
        set layer metal3
    } elseif {[dict exists $trunk_end $net,m2]} {
        lassign [dict get $trunk_end $net,m2] x y0 y1
        set y [expr {($y0 + $y1) / 2.0}]
        set layer metal2
    } else {
        lassign [dict get $trunk_end $net,m3] x y0 y
        set layer metal3
    }
    box values [u [expr {$x - 0.13}]] [u [expr {$y - 0.13}]] [u [expr {$x + 0.13}]] [u [expr {$y + 0.13}]]
    label $net c $layer
    port make $index
}

# Check the spacing of the wires drawn here, net against net, before writing
set spacing {m1 0.14 m2 0.14 m3 0.3}
set count [llength $metal]
for {set i 0} {$i < $count} {incr i} {
    lassign [lindex $metal $i] layer net x0 y0 x1 y1
    for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
        lassign [lindex $metal $j] other_layer other a0 b0 a1 b1
        if {$other_layer ne $layer || $other eq $net} continue
        set gap [expr {max($a0 - $x1, $x0 - $a1, $b0 - $y1, $y0 - $b1)}]
        if {$gap < [dict get $spacing $layer] - 1e-6} {
            error "$layer of $net at ($x0 $y0 $x1 $y1) is $gap um from $other at ($a0 $b0 $a1 $b1)"
        }
    }
}

select top cell
puts "comparator: [expr {($xmax - $xmin + 1.0)}] um wide"
gds write build/layout/comparator.gds
quit -noprompt
