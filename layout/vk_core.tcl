# SIZES
# w is the total width over all fingers, as in design/vk_*.sp
set size {
    XMPS    {pmos 256  0.13 32}
    XMNS    {nmos 180  0.13 20}
    XMPA    {pmos 48   0.13 24}
    XMNA    {nmos 34   0.13 17}
    XMPB    {pmos 48   0.13 24}
    XMNB    {nmos 34   0.13 17}
    XMSN    {pmos 1    0.13 1}
    XRA     {rppd 0.5  16}
    XRB     {rppd 0.5  16}

    XMN1    {nmos 16   0.13 8}
    XMN2    {nmos 16   0.13 8}
    XMP1    {pmos 16   0.13 8}
    XMP2    {pmos 16   0.13 8}
    XMT1    {nmos 24   0.13 12}
    XMT2    {nmos 24   0.13 12}
    XMTR1   {pmos 1    0.13 1}
    XMTR2   {pmos 1    0.13 1}
    XMR1    {pmos 2    0.13 1}
    XMR2    {pmos 2    0.13 1}

    XMC     {nmos 38.4 0.26 8}
    XMF     {nmos 2.56 0.26 2}
    XRFLOOR {rppd 1    4.25}
    XMSW    {nmos 96   0.13 12}
    XMPD    {pmos 128  0.13 16}
    XMPM    {pmos 128  0.13 16}
    XMND    {nmos 64   0.13 8}
    XMSP    {pmos 256  0.13 32}
    XMPRE   {nmos 16   0.13 2}
    XMDIS   {nmos 16   0.13 2}
    XMPSD   {nmos 2    0.13 1}
    XCVC    {cmim 40   40}
    XCVCF   {cmim 20   20}
}

# WIRING
# MOS d g s, rppd p m body, cap_cmim top bottom. OUTP to TN are the names inside vk_stage and
# vk_ilc, mapped per side below.
set pins {
    XMPS    {SP VBI VDD}
    XMNS    {SN VB VSS}
    XMPA    {OUTN INP SP}
    XMNA    {OUTN INP SN}
    XMPB    {OUTP INN SP}
    XMNB    {OUTP INN SN}
    XMSN    {SN CLKS VDD}
    XRA     {OUTN INP VSS}
    XRB     {OUTP INN VSS}

    XMN1    {OUTP OUTN TP}
    XMN2    {OUTN OUTP TN}
    XMP1    {OUTP OUTN VDD}
    XMP2    {OUTN OUTP VDD}
    XMT1    {TP CKP VSS}
    XMT2    {TN CKN VSS}
    XMTR1   {TP CLKS VDD}
    XMTR2   {TN CLKS VDD}
    XMR1    {OUTP CLKS VDD}
    XMR2    {OUTN CLKS VDD}

    XMC     {TUNE VC VSS}
    XMF     {TUNE VCF VSS}
    XRFLOOR {TUNE VSS VSS}
    XMSW    {VBI CLKS TUNE}
    XMPD    {VBI VBI PS}
    XMPM    {VB VBI PS}
    XMND    {VB VB VSS}
    XMSP    {PS CLKSB VDD}
    XMPRE   {VBI CLKSB VSS}
    XMDIS   {VB CLKSB VSS}
    XMPSD   {PS CLKSB VSS}
    XCVC    {VC VSS}
    XCVCF   {VCF VSS}
}
set side_nets(-1) {
    OUTP IP_R OUTN IN_R INP QN_R INN QP_R CKP CKIP CKN CKIN
    SP XSI.SP SN XSI.SN TP XLI.TP TN XLI.TN
}
set side_nets(1) {
    OUTP QP_R OUTN QN_R INP IP_R INN IN_R CKP CKQP CKN CKQN
    SP XSQ.SP SN XSQ.SN TP XLQ.TP TN XLQ.TN
}

# ROWS
# Top to bottom: name, the side the gates face, the devices left of the axis and those right of it,
# each listed from the axis outward. A mirror row draws side Q as the mirror image of side I. X/n
# is one of n parts of X's fingers, and {A B n} interleaves A and B as ABBA in units of n fingers
# between two dummies. A gap row sits inside the channel above the next row.
set rows {
    fcn_n    down {XMSW XMC XMF XRFLOOR}       {XMND XMDIS XMPRE XMPSD}
    fcn_p    down {XMPD XMSP/2}                {XMPM XMSP/2}
    starve_p up   {XMPS}                       mirror
    inv_p    down {XMPA XMPB {XMP1 XMP2 4} XMR1 XMR2 XMTR1 XMTR2 XMSN} mirror
    feedback gap  {XRA XRB}                    mirror
    inv_n    up   {XMNA XMNB {XMN1 XMN2 4}}    mirror
    starve_n down {XMNS {XMT1 XMT2 3}}         mirror
}
set caps {XCVC XCVCF}

# Ring tracks in the order they are stacked. No two of a latch's antiphase nodes are neighbours.
set ring {IP_R QN_R IN_R QP_R}
set ports {VDD VSS VC VCF CLKS CLKSB CKIP CKIN CKQP CKQN IP_R IN_R QP_R QN_R}
set labelled {VBI VB}

# PITCHES AND CLEARANCES
set pitch(ring) 1.4
set pitch(other) 1.2
set gap(nmos) 0.3
set gap(pmos) -0.2
set gap(rppd) 0.4
set riser_pitch 0.52
set coverage(double) 50
set coverage(single) 30
set spine_pitch 0.6

# DRAWING HELPERS
proc snap {v} {expr {round($v * 200.0) / 200.0}}

# corners are expressions, taken in the caller's scope
proc rect {layer x1 y1 x2 y2} {
    foreach name {x1 y1 x2 y2} {set $name [uplevel 1 [list expr [set $name]]]}
    set xa [snap [expr {min($x1, $x2)}]]
    set xb [snap [expr {max($x1, $x2)}]]
    set ya [snap [expr {min($y1, $y2)}]]
    set yb [snap [expr {max($y1, $y2)}]]
    box ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

proc square {layer x y half} {
    foreach name {x y half} {set $name [uplevel 1 [list expr [set $name]]]}
    rect $layer $x-$half $y-$half $x+$half $y+$half
}

proc measure {cell orient} {
    global bounds
    if {![info exists bounds($cell,$orient)]} {
        set inst [getcell $cell $orient child 0 0 parent 0 0]
        set bounds($cell,$orient) [box values]
        select cell $inst
        delete
    }
    return $bounds($cell,$orient)
}

proc generate {kind wf l nf {cover 0}} {
    global made
    set key "$kind $wf $l $nf $cover"
    if {![info exists made($key)]} {set made($key) [draw $kind $wf $l $nf $cover]}
    return $made($key)
}

# Contact coverage in percent, lower where only one of drain and source needs a strap. A contact
# column stays 0.4 um long for the metal1 area and the via's end enclosure.
proc coverage {dev wf} {
    global pins
    set straps 0
    if {$dev ne "DUMMY"} {
        foreach role {d s} {
            set net [lindex [dict get $pins $dev] [lsearch {d g s} $role]]
            if {$net ni {VDD VSS}} {incr straps}
        }
    }
    set cover [expr {$straps > 1 ? $::coverage(double) : $::coverage(single)}]
    return [expr {max($cover, int(ceil(40.0 / ($wf - 0.14))))}]
}

# The generator draws no metal2, because its per-finger metal2 runs side by side with the other
# terminal's and its gate bar doubles the gate's metal. Straps and gate vias are drawn below. The
# contacts cover only part of a finger, which shortens the metal1 between drain and source.
proc draw {kind wf l nf cover} {
    switch $kind {
        nmos - pmos {
            return [magic::gencell_makecell sg13g2::sg13_lv_$kind w $wf l $l nf $nf \
                topc 1 botc 0 conn_gates [expr {$nf > 1}] guard 0 viasrc 0 viadrn 0 viagate 0 \
                diffcov $cover]
        }
        rppd {return [magic::gencell_makecell sg13g2::rppd w $wf l $l bar 0 guard 1]}
        cmim {return [magic::gencell_makecell sg13g2::cap_cmim w $wf l $l]}
    }
}

proc orientation {kind flip side} {
    if {$kind eq "rppd"} {return [expr {$side < 0 ? "90h" : "90"}]}
    if {$flip} {return [expr {$side < 0 ? "180" : "v"}]}
    return [expr {$side < 0 ? "h" : "0"}]
}

proc side_net {mirrored side role} {
    if {!$mirrored} {return $role}
    set map $::side_nets($side)
    if {[dict exists $map $role]} {return [dict get $map $role]}
    return $role
}

# Contact columns of an unflipped MOS cell as {terminal du}, the gate's at its contacts. These
# follow the generator's own rules. A finger under 0.3 um grows a dogbone, which moves the
# contacts out.
proc geometry {wf l nf cover} {
    set g2d 0.19
    set g2p 0.22
    if {$wf < 0.3} {
        set g2d 0.22
        if {$l < 0.3} {set g2p [expr {0.22 + (0.3 - $wf) / 2.0}]}
    }
    set p [expr {$l + 2 * $g2d}]
    set yc [expr {(0.18 - $g2p - 0.15) / 2.0}]
    set columns {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend columns [list [expr {$i % 2 ? "s" : "d"}] [expr {($i - $nf / 2.0) * $p}]]
    }
    for {set i 0} {$i < $nf} {incr i} {
        lappend columns [list g [expr {($i + 0.5 - $nf / 2.0) * $p}]]
    }
    # strap rows: near the gate and far from it, then the gate bar and the contact ends
    set half [expr {$cover / 100.0 * ($wf - 0.14) / 2.0}]
    set near [expr {$yc + min($wf / 4.0, $half - 0.15, $wf / 2.0 - 0.3)}]
    set far [expr {$yc - min($wf / 4.0, $half - 0.15)}]
    set gate [expr {$yc + $wf / 2.0 + $g2p}]
    set end [expr {$yc - $half}]
    return [list $columns $near $far $gate $end]
}

# {device kind finger_width length fingers} for each cell of a row
proc expand {items tag} {
    global parts_seen
    set out {}
    foreach item $items {
        if {[llength $item] == 1} {
            lassign [split $item /] dev parts
            if {$parts eq ""} {set parts 1}
            lassign [dict get $::size $dev] kind w l nf
            if {$kind eq "rppd"} {set nf 1}
            set k [incr parts_seen($tag,$dev)]
            set share [expr {$nf / $parts + ($k <= $nf % $parts ? 1 : 0)}]
            lappend out [list $dev $kind [snap [expr {double($w) / $nf}]] $l $share]
            continue
        }
        lassign $item a b unit
        lassign [dict get $::size $a] kind w l nf
        if {[dict get $::size $a] ne [dict get $::size $b] || $nf % $unit} {
            error "$a and $b differ or do not split into units of $unit fingers"
        }
        set wf [snap [expr {double($w) / $nf}]]
        lappend out [list DUMMY $kind $wf $l $unit]
        for {set k 0} {$k < 2 * $nf / $unit} {incr k} {
            lappend out [list [expr {($k % 4 == 0 || $k % 4 == 3) ? $a : $b}] $kind $wf $l $unit]
        }
        lappend out [list DUMMY $kind $wf $l $unit]
    }
    return $out
}

load vk_core
box 0 0 0 0

# PLACEMENT ACROSS
# Channel k runs above MOS row k. A gap row's resistors sit in the channel of the row below it.
set index 0
set umax 0
foreach {row face left right} $rows {
    set mirrored [expr {$right eq "mirror"}]
    if {$face eq "gap"} {
        set channel_of($row) $index
    } else {
        set mos_index($row) $index
        lappend mos_rows $row
        incr index
    }
    set cells {}
    set row_kind($row) ""
    foreach side {-1 1} items [list $left [expr {$mirrored ? $left : $right}]] {
        set u 0.4
        set previous ""
        foreach entry [expand $items [expr {$mirrored ? $side : "split"}]] {
            lassign $entry dev kind wf l nf
            if {$kind ne "rppd" && $row_kind($row) eq ""} {set row_kind($row) $kind}
            set cover [expr {$kind eq "rppd" ? 0 : [coverage $dev $wf]}]
            set cell [generate $kind $wf $l $nf $cover]
            set orient [orientation $kind [expr {$face eq "down"}] 1]
            lassign [measure $cell $orient] bl bb br bt
            if {$previous ne ""} {
                set u [expr {$u + ($kind eq "pmos" && $previous eq "pmos" ? $gap(pmos) : \
                    max($gap($kind), $gap($previous)))}]
                # room for the gate's jog beside a single finger
                if {$nf == 1 || $previous_fingers == 1} {set u [expr {$u + 0.8}]}
            }
            set uc [expr {$u - $bl}]
            set nets [expr {$dev eq "DUMMY" ? "" : [dict get $pins $dev]}]
            lappend cells [list $side $dev $kind $cell $uc $bb $bt $wf $l $nf $nets $cover]
            set u [expr {$uc + $br}]
            set umax [expr {max($umax, $u)}]
            set previous $kind
            set previous_fingers $nf
        }
    }
    set row_cells($row) $cells
    set row_face($row) $face
    set row_mirrored($row) $mirrored
    foreach cell $cells {
        lassign $cell side dev kind
        foreach role [lindex $cell 10] {
            lappend row_nets($row) [side_net $mirrored $side $role]
        }
    }
}
set channels [expr {[llength $mos_rows] + 1}]
foreach dev $caps {
    lassign [dict get $size $dev] kind w l
    set capcell($dev) [generate cmim $w $l 1]
}
set uedge [expr {$umax + 0.6}]
set usupply(VDD) [expr {$uedge + 0.8}]
set usupply(VSS) [expr {$uedge + 2.2}]

# PINS
# A strap goes to the channel whose neighbouring row shares its net, else to the one its net
# already uses, else to the gate side. Two straps of one cell never share a side.
proc neighbours {row direction} {
    global rows row_nets mos_rows mos_index channel_of
    set k $mos_index($row)
    set other [expr {$direction eq "up" ? $k - 1 : $k + 1}]
    set nets {}
    if {$other >= 0 && $other < [llength $mos_rows]} {
        set nets $row_nets([lindex $mos_rows $other])
    }
    set channel [expr {$direction eq "up" ? $k : $k + 1}]
    foreach {name face left right} $rows {
        if {$face eq "gap" && $channel_of($name) == $channel} {set nets [concat $nets $row_nets($name)]}
    }
    return $nets
}

# Riser places along a strap or gate bar, the middle first, or for a strap the ends first, so
# that a narrow cell keeps room for its gate's riser.
proc along {a b {ends 0}} {
    set middle [expr {($a + $b) / 2.0}]
    set steps [expr {int(floor(abs($b - $a) / 0.13 + 1e-6))}]
    set xs {}
    for {set i 0} {$i <= $steps} {incr i} {
        lappend xs [snap [expr {min($a, $b) + $i * 0.13}]]
    }
    set order [lsort -command [list apply {{c a b} {
        expr {abs($a - $c) < abs($b - $c) ? -1 : (abs($a - $c) > abs($b - $c) ? 1 : 0)}
    }} $middle] $xs]
    if {$ends} {set order [lreverse $order]}
    return $order
}

proc add_pin {net channel row dy candidates {contact ""} {rank 2}} {
    global pin_list used
    if {[llength $candidates] == 1} {set rank 0}
    lappend pin_list [list $net $channel $row $dy $candidates $contact $rank]
    set used($net) $channel
}

set pin_list {}
set pad_list {}
set strap_list {}
set extension_list {}
set tie_list {}
foreach {row face left right} $rows {
    set mirrored $row_mirrored($row)
    set supply [expr {$row_kind($row) eq "pmos" ? "VDD" : "VSS"}]
    foreach cell $row_cells($row) {
        lassign $cell side dev kind name uc bb bt wf l nf nets cover
        if {$kind eq "rppd"} {
            set half [expr {$l / 2.0 + 0.28}]
            foreach role {p m} du [list $half [expr {-$half}]] {
                set net [side_net $mirrored $side [lindex $nets [lsearch {p m b} $role]]]
                set x [expr {$side * ($uc + $du)}]
                if {$net in {VDD VSS}} {
                    lappend tie_list [list $row $x 0]
                    continue
                }
                lappend pad_list [list $row $x]
                if {$face eq "gap"} {
                    add_pin $net $channel_of($row) $row 0 [list $x]
                } else {
                    set k $mos_index($row)
                    set channel [expr {[info exists used($net)] ? $used($net) : ($face eq "up" ? $k : $k + 1)}]
                    add_pin $net $channel $row 0 [list $x]
                }
            }
            continue
        }
        set flip [expr {$face eq "down" ? -1 : 1}]
        lassign [geometry $wf $l $nf $cover] columns near far gate end
        set k $mos_index($row)
        set gate_channel [expr {$face eq "up" ? $k : $k + 1}]
        set back_channel [expr {$face eq "up" ? $k + 1 : $k}]
        set gate_dir $face
        set back_dir [expr {$face eq "up" ? "down" : "up"}]

        # straps
        set plan {}
        foreach role {d s} {
            set net [expr {$dev eq "DUMMY" ? $supply : [side_net $mirrored $side [lindex $nets [lsearch {d g s} $role]]]}]
            set xs {}
            foreach column $columns {
                lassign $column terminal du
                if {$terminal eq $role} {lappend xs [expr {$side * ($uc + $du)}]}
            }
            if {$net in {VDD VSS}} {
                foreach x $xs {lappend extension_list [list $row $x [expr {$flip * $end}]]}
                continue
            }
            set strong ""
            if {$net in [neighbours $row $gate_dir]} {lappend strong $gate_dir}
            if {$net in [neighbours $row $back_dir]} {lappend strong $back_dir}
            if {[llength $strong] == 1} {
                set dir $strong
                set weight 2
            } elseif {[info exists used($net)] && [llength $strong] == 0} {
                set dir [expr {$used($net) == $gate_channel ? $gate_dir : $back_dir}]
                set weight 1
            } else {
                set dir $gate_dir
                set weight [expr {[llength $strong] ? 2 : 0}]
            }
            lappend plan [list $role $net $xs $dir $weight]
        }
        if {[llength $plan] == 2 && [lindex $plan 0 3] eq [lindex $plan 1 3]} {
            set turn [expr {[lindex $plan 0 4] < [lindex $plan 1 4] ? 0 : 1}]
            set other [expr {[lindex $plan $turn 3] eq "up" ? "down" : "up"}]
            lset plan $turn 3 $other
        }
        foreach entry $plan {
            lassign $entry role net xs dir
            set slot [expr {$flip * ($dir eq $gate_dir ? $near : $far)}]
            set channel [expr {$dir eq $gate_dir ? $gate_channel : $back_channel}]
            lappend strap_list [list $row $xs $slot]
            set xs [lsort -real $xs]
            add_pin $net $channel $row $slot [along [lindex $xs 0] [lindex $xs end] [expr {[llength $xs] < 4}]] "" 1
        }

        # gate
        set net [expr {$dev eq "DUMMY" ? $supply : [side_net $mirrored $side [lindex $nets 1]]}]
        set xs {}
        foreach column $columns {
            lassign $column terminal du
            if {$terminal eq "g"} {lappend xs [expr {$side * ($uc + $du)}]}
        }
        # A single finger's gate may jog one column aside in metal2, clear of its drain's riser.
        if {$nf == 1} {
            set x [lindex $xs 0]
            set order [list $x [expr {$x + $side * 0.52}] [expr {$x - $side * 0.52}]]
        } else {
            set overhang [expr {$l / 2.0 + 0.19 - 0.15}]
            set xs [lsort -real $xs]
            set order [along [expr {[lindex $xs 0] - $overhang}] [expr {[lindex $xs end] + $overhang}]]
        }
        if {$net in {VDD VSS}} {
            lappend tie_list [list $row [lindex $order 0] [expr {$flip * $gate}] gate]
        } else {
            add_pin $net $gate_channel $row [expr {$flip * $gate}] $order \
                [expr {$nf == 1 ? [lindex $order 0] : "bar"}]
        }
    }
}

# TRACKS
# A track is one net's run in one channel. In a channel that carries the ring, a net's pins that
# lie far apart get separate tracks, so that no bias or clock line runs along the ring. The
# separate tracks of a net are joined by spines to its widest track outside the ring's channels.
for {set c 0} {$c < $channels} {incr c} {
    set slots($c) {}
    set ring_channel($c) 0
}
foreach pin $pin_list {
    if {[lindex $pin 0] in $ring} {set ring_channel([lindex $pin 1]) 1}
}
set index 0
foreach pin $pin_list {
    lassign $pin net channel row dy candidates
    set xs [lsort -real $candidates]
    lappend spans($channel,$net) [list [lindex $xs 0] [lindex $xs end] $index]
    if {![info exists mos_index($row)] || $mos_index($row) >= $channel} {set from_below($channel,$net) 1}
    incr index
}
foreach key [lsort [array names spans]] {
    lassign [split $key ,] channel net
    set groups {}
    foreach span [lsort -real -index 0 $spans($key)] {
        lassign $span a b index
        if {[llength $groups] && ($a < [lindex $groups end 1] + 8.0 || !$ring_channel($channel) || $net in $ring)} {
            lassign [lindex $groups end] ga gb members
            lset groups end [list $ga [expr {max($gb, $b)}] [concat $members $index]]
        } else {
            lappend groups [list $a $b [list $index]]
        }
    }
    set k 0
    foreach group $groups {
        lassign $group a b members
        set track [expr {[llength $groups] > 1 ? "$net:[incr k]" : $net}]
        set reach($channel,$track) [list $a $b]
        set track_net($track) $net
        lappend channel_tracks($channel) $track
        lappend net_tracks($net) [list $channel $track]
        if {[info exists from_below($channel,$net)]} {set from_below($channel,$track) 1}
        foreach index $members {set pin_track($index) $track}
    }
}

# A MIM top plate's track runs on to the plate's spine.
foreach dev $caps side {-1 1} {
    lassign [measure $capcell($dev) 0] bl bb br bt
    set xc [expr {$side * (0.5 - $bl)}]
    set net [lindex [dict get $pins $dev] 0]
    set cap_x($dev) $xc
    lassign [lindex $net_tracks($net) 0] channel track
    lassign $reach($channel,$track) a b
    set target [expr {min(max(($a + $b) / 2.0, $xc + $bl + 2), $xc + $br - 2)}]
    set reach($channel,$track) [list [expr {min($a, $target)}] [expr {max($b, $target)}]]
    set cap_target($net) [list $target $channel $track]
}

# joins to the hub, planned before the slots so that the hub's track is long enough
set joins {}
foreach net [lsort [array names net_tracks]] {
    if {[llength $net_tracks($net)] < 2} continue
    set hub ""
    set widest -1e9
    foreach entry $net_tracks($net) {
        lassign $entry channel track
        lassign $reach($channel,$track) a b
        set width [expr {$b - $a + ($ring_channel($channel) ? -1000 : 0)}] ;# never a ring channel while another is left
        if {$width > $widest} {set widest $width; set hub $entry}
    }
    lassign $hub hub_channel hub_track
    foreach entry $net_tracks($net) {
        if {$entry eq $hub} continue
        lassign $entry channel track
        lassign $reach($channel,$track) a b
        lassign $reach($hub_channel,$hub_track) ha hb
        if {$a <= $hb && $b >= $ha} {
            set x [expr {(max($a, $ha) + min($b, $hb)) / 2.0}]
        } else {
            set x [expr {$b < $ha ? $b : $a}]
        }
        set reach($hub_channel,$hub_track) [list [expr {min($ha, $x)}] [expr {max($hb, $x)}]]
        lappend joins [list $net $x $channel $track $hub_channel $hub_track]
    }
}

# SLOTS
# Each ring net has a slot of its own. Other tracks join any slot where they stay clear of the
# tracks already in it, or else open one above the ring when served only from the row above.
for {set c 0} {$c < $channels} {incr c} {
    if {![info exists channel_tracks($c)]} continue
    set upper {}
    set lower {}
    foreach track $channel_tracks($c) {
        if {$track_net($track) in $ring} continue
        set entry [list $track [lindex $reach($c,$track) 0]]
        if {[info exists from_below($c,$track)]} {lappend lower $entry} else {lappend upper $entry}
    }
    foreach net $ring {
        if {$net ni $channel_tracks($c)} continue
        lassign $reach($c,$net) a b
        lappend slots($c) [list $net $a $b]
    }
    foreach group [list [lsort -real -index 1 $upper] [lsort -real -index 1 $lower]] where {top bottom} {
        foreach entry $group {
            set track [lindex $entry 0]
            lassign $reach($c,$track) a b
            set placed -1
            for {set s 0} {$s < [llength $slots($c)]} {incr s} {
                set clear 1
                foreach {other oa ob} [lindex $slots($c) $s] {
                    if {$a < $ob + 1.5 && $b > $oa - 1.5} {set clear 0}
                }
                if {$clear} {set placed $s; break}
            }
            if {$placed >= 0} {
                lset slots($c) $placed [concat [lindex $slots($c) $placed] [list $track $a $b]]
            } elseif {$where eq "top"} {
                set slots($c) [linsert $slots($c) 0 [list $track $a $b]]
            } else {
                lappend slots($c) [list $track $a $b]
            }
        }
    }
    for {set s 0} {$s < [llength $slots($c)]} {incr s} {
        foreach {track a b} [lindex $slots($c) $s] {set slot_of($c,$track) $s}
    }
}

# PLACEMENT DOWN
# The MIM plates sit above the bias network, the P-tap row of fcn_n between them.
set capheight 0
foreach dev $caps {
    lassign [measure $capcell($dev) 0] bl bb br bt
    set capheight [expr {max($capheight, $bt - $bb)}]
}
set y [expr {-$capheight - 1.5}]
set captop 0.0
for {set k 0} {$k < $channels} {incr k} {
    set above [expr {$k > 0 ? [lindex $mos_rows [expr {$k - 1}]] : ""}]
    set below [expr {$k < [llength $mos_rows] ? [lindex $mos_rows $k] : ""}]
    set taps {}
    if {$above ne "" && $row_face($above) eq "up"} {lappend taps $row_kind($above)}
    if {$below ne "" && $row_face($below) eq "down"} {lappend taps $row_kind($below)}
    set taps [lsort -unique $taps]
    set n [llength $slots($k)]
    set step [expr {$ring_channel($k) ? $pitch(ring) : $pitch(other)}]
    set height [expr {$n ? ($n - 1) * $step + 0.9 : 0.6}]
    if {[llength $taps]} {set height [expr {max($height, 1.4)}]}
    if {"pmos" in $taps && (($above ne "" && $row_kind($above) eq "nmos") || $k == 0)} {
        set height [expr {max($height, 2.4)}]
    }
    foreach {name face left right} $rows {
        if {$face eq "gap" && $channel_of($name) == $k} {
            foreach cell $row_cells($name) {
                lassign $cell side dev kind cell_name uc bb bt
                set height [expr {max($height, $bt - $bb + 1.4)}]
            }
        }
    }
    set channel_top($k) $y
    set channel_bottom($k) [expr {$y - $height}]
    set middle [expr {$y - $height / 2.0}]
    for {set s 0} {$s < $n} {incr s} {
        set slot_y($k,$s) [snap [expr {$middle + (($n - 1) / 2.0 - $s) * $step}]]
    }
    if {[llength $taps]} {
        set tap_kind($k) [lindex $taps 0]
        if {$below ne "" && $row_face($below) eq "down" && [llength $taps] == 1 && \
            ($above eq "" || $row_face($above) ne "up")} {
            set tap_y($k) [snap [expr {$y - $height + 0.65}]]
        } else {
            set tap_y($k) [snap $middle]
        }
    }
    set y [expr {$y - $height}]
    if {$below eq ""} break
    set top -1e9
    set bottom 1e9
    foreach cell $row_cells($below) {
        lassign $cell side dev kind cell_name uc bb bt
        set top [expr {max($top, $bt)}]
        set bottom [expr {min($bottom, $bb)}]
    }
    set origin($below) [snap [expr {$y - $top}]]
    set row_top($below) $y
    set y [expr {$origin($below) + $bottom}]
    set row_bottom($below) $y
}
foreach {name face left right} $rows {
    if {$face eq "gap"} {
        set k $channel_of($name)
        set origin($name) [snap [expr {($channel_top($k) + $channel_bottom($k)) / 2.0}]]
    }
}

# DEVICES
set count 0
foreach {row face left right} $rows {
    foreach cell $row_cells($row) {
        lassign $cell side dev kind name uc
        set orient [orientation $kind [expr {$face eq "down"}] $side]
        getcell $name $orient child 0 0 parent [snap [expr {$side * $uc}]]um $origin($row)um
        set label [expr {$dev eq "DUMMY" ? "dummy" : $dev}]
        identify [expr {$side < 0 ? "L" : "R"}]_${row}_$label$count
        incr count
    }
}

# STRAPS
# minimum width, which keeps a drain strap 0.43 um from the source strap beside it
foreach strap $strap_list {
    lassign $strap row xs dy
    set ys [expr {$origin($row) + $dy}]
    set xs [lsort -real $xs]
    set overhang [expr {max(0.15, (0.75 - ([lindex $xs end] - [lindex $xs 0])) / 2.0)}]
    rect m2 {[lindex $xs 0] - $overhang} {$ys - 0.1} {[lindex $xs end] + $overhang} {$ys + 0.1}
    foreach x $xs {square via1 $x $ys 0.1}
}

# The generator's resistor pads fall short of the metal2 minimum area.
foreach pad $pad_list {
    lassign $pad row x
    rect m2 {$x - 0.185} {$origin($row) - 0.25} {$x + 0.185} {$origin($row) + 0.25}
}

# TAPS AND WELLS
proc tap_channel {row direction} {
    global mos_index
    return [expr {$direction eq "up" ? $mos_index($row) : $mos_index($row) + 1}]
}
foreach k [array names tap_y] {
    set yt $tap_y($k)
    set diff [expr {$tap_kind($k) eq "pmos" ? "nsd" : "psd"}]
    set contact [expr {$tap_kind($k) eq "pmos" ? "nsc" : "psc"}]
    set supply [expr {$tap_kind($k) eq "pmos" ? "VDD" : "VSS"}]
    set end [expr {$usupply($supply) + 0.5}]
    rect $diff -$uedge {$yt - 0.15} $uedge {$yt + 0.15}
    rect m1 -$end {$yt - 0.15} $end {$yt + 0.15}
    rect $contact {0.2 - $uedge} {$yt - 0.08} {$uedge - 0.2} {$yt + 0.08}
    foreach x [list [expr {-$usupply($supply)}] $usupply($supply)] {
        foreach {via metal} {via1 m2 via2 m3 via3 m4} {
            rect $metal {$x - 0.45} {$yt - 0.2} {$x + 0.45} {$yt + 0.2}
            rect $via {$x - 0.4} {$yt - 0.1} {$x + 0.4} {$yt + 0.1}
        }
        lappend supply_y($supply) $yt
    }
}
foreach row $mos_rows {
    if {$row_kind($row) ne "pmos"} continue
    set k $mos_index($row)
    set top $row_top($row)
    set bottom $row_bottom($row)
    if {[info exists tap_y($k)]} {set top [expr {max($top, $tap_y($k) + 0.5)}]}
    if {[info exists tap_y([expr {$k + 1}])]} {set bottom [expr {min($bottom, $tap_y([expr {$k + 1}]) - 0.5)}]}
    rect nwell {-$uedge - 0.3} $bottom {$uedge + 0.3} $top
}

# SUPPLY TIES
# Sources run in metal1 straight into the tap beside their row.
foreach extension $extension_list {
    lassign $extension row x dy
    set face $row_face($row)
    set k [tap_channel $row [expr {$face eq "up" ? "down" : "up"}]]
    rect m1 {$x - 0.13} {$origin($row) + $dy} {$x + 0.13} $tap_y($k)
}
foreach tie $tie_list {
    lassign $tie row x dy kind
    set face $row_face($row)
    set k [tap_channel $row [expr {$face eq "up" ? "down" : "up"}]]
    set yg [expr {$origin($row) + $dy}]
    rect m2 {$x - 0.15} {min($yg, $tap_y($k)) - 0.15} {$x + 0.15} {max($yg, $tap_y($k)) + 0.15}
    square via1 $x $tap_y($k) 0.1
    if {$kind eq "gate"} {
        square m1 $x $yg 0.15
        square via1 $x $yg 0.1
    }
}

# RISERS
# Pins reach down to their track in metal3 and up to it in metal5, so that the two rows beside a
# channel never compete for a column. Pins with one place to go are served first.
set risers(m3) {}
set risers(m5) {}
proc riser_room {layer x ya yb net {clearance 0}} {
    global risers riser_pitch
    set pitch [expr {max($riser_pitch, $clearance)}]
    foreach seg $risers($layer) {
        lassign $seg sx sa sb owner
        if {$owner eq $net && abs($sx - $x) < 0.01} continue
        set need [expr {$owner eq $net ? $riser_pitch : $pitch}]
        if {abs($sx - $x) < $need && $ya < $sb + 0.55 && $yb > $sa - 0.55} {return 0}
    }
    return 1
}
set ordered {}
set index 0
foreach pin $pin_list {
    lappend ordered [list [lindex $pin 6] $pin $index]
    incr index
}
foreach entry [lsort -integer -index 0 $ordered] {
    lassign [lindex $entry 1] net channel row dy candidates contact
    set track $pin_track([lindex $entry 2])
    set yp [expr {$origin($row) + $dy}]
    set yt $slot_y($channel,$slot_of($channel,$track))
    set layer [expr {[info exists mos_index($row)] && $mos_index($row) >= $channel ? "m5" : "m3"}]
    set ya [expr {min($yp, $yt)}]
    set yb [expr {max($yp, $yt)}]
    # a wide berth from other nets' risers first, the minimum pitch after
    set chosen ""
    foreach clearance {1.2 0} {
        foreach x $candidates {
            if {[riser_room $layer $x $ya $yb $net $clearance] && \
                ($layer eq "m3" || [riser_room m3 $x [expr {$yp - 0.2}] $yp $net])} {
                set chosen $x
                break
            }
        }
        if {$chosen ne ""} break
    }
    if {$chosen eq ""} {error "no room for a riser of $net in $row"}
    lappend risers($layer) [list $chosen $ya $yb $net]
    set short [expr {max(0, (0.2 - ($yb - $ya)) / 2.0)}]
    rect $layer {$chosen - 0.15} {$ya - 0.15 - $short} {$chosen + 0.15} {$yb + 0.15 + $short}
    square via2 $chosen $yp 0.1

    # Pads are 0.5 um long for the minimum area. A gate's metal2 pad reaches into the channel,
    # where no other metal2 runs, and the pads under a metal5 riser reach back from the tracks.
    set toward [expr {$yt > $yp ? 1 : -1}]
    if {$contact ne ""} {
        set x [expr {$contact eq "bar" ? $chosen : $contact}]
        square m1 $x $yp 0.15
        square via1 $x $yp 0.1
        if {$x == $chosen} {
            rect m2 {$x - 0.15} {$yp - $toward * 0.15} {$x + 0.15} {$yp + $toward * 0.35}
        } else {
            rect m2 {min($chosen, $x) - 0.15} {$yp - 0.15} {max($chosen, $x) + 0.15} {$yp + 0.15}
        }
    }
    if {$layer eq "m5"} {
        lappend risers(m3) [list $chosen [expr {$yp - 0.2}] $yp $net]
        rect m3 {$chosen - 0.15} {$yp - 0.35} {$chosen + 0.15} {$yp + 0.15}
        square via3 $chosen $yp 0.1
        rect m4 {$chosen - 0.15} {$yp - 0.35} {$chosen + 0.15} {$yp + 0.15}
        square via4 $chosen $yp 0.1
        square via4 $chosen $yt 0.1
    } else {
        square via3 $chosen $yt 0.1
    }
    lappend track_x($channel,$track) $chosen
}
set spine_list $risers(m5)

# SPINES
# metal5, joining a net's tracks and bringing the MIM top plates down
foreach dev $caps side {-1 1} {
    lassign [measure $capcell($dev) 0] bl bb br bt
    set xc $cap_x($dev)
    set yc [expr {$captop - $bt}]
    getcell $capcell($dev) 0 child 0 0 parent [snap $xc]um [snap $yc]um
    identify [expr {$side < 0 ? "L" : "R"}]_$dev
    lassign [dict get $pins $dev] top bottom
    lassign $cap_target($top) target channel track
    lappend joins [list $top $target $channel $track cap [list [expr {$yc + $bb - 1.2}] $yc]]

    # bottom plate
    set xv [expr {$side * $usupply($bottom)}]
    rect m5 {$xc + $side * ($br - 1)} {$yc - 1.0} {$xv + $side * 0.5} {$yc + 1.0}
    rect via4 {$xv - 0.3} {$yc - 0.8} {$xv + 0.3} {$yc + 0.8}
    lappend supply_y($bottom) $yc
}
foreach join $joins {
    lassign $join net want channel track hub_channel hub_track
    set ya $slot_y($channel,$slot_of($channel,$track))
    if {$hub_channel eq "cap"} {
        lassign $hub_track yb ycap
    } else {
        set yb $slot_y($hub_channel,$slot_of($hub_channel,$hub_track))
    }
    set low [expr {min($ya, $yb)}]
    set high [expr {max($ya, $yb)}]
    for {set step 0} {$step < 200} {incr step} {
        set x [snap [expr {$want + ($step % 2 ? 1 : -1) * (($step + 1) / 2) * $spine_pitch}]]
        set clear 1
        foreach spine $spine_list {
            lassign $spine sx sa sb owner
            if {$owner ne $net && abs($sx - $x) < $spine_pitch && $low < $sb + 0.55 && $high > $sa - 0.55} {
                set clear 0
            }
        }
        if {$clear} break
    }
    lappend spine_list [list $x $low $high $net]
    rect m5 {$x - 0.15} {$low - 0.15} {$x + 0.15} {$high + 0.15}
    square via4 $x $ya 0.1
    lappend track_x($channel,$track) $x
    if {$hub_channel eq "cap"} {
        rect m6 {$x - 0.82} {$yb - 0.82} {$x + 0.82} $ycap
        rect m5 {$x - 0.45} {$yb - 0.45} {$x + 0.45} {$yb + 0.45}
        square via5 $x $yb 0.31
    } else {
        square via4 $x $yb 0.1
        lappend track_x($hub_channel,$hub_track) $x
    }
}

# RING TRACK LENGTH
# The shorter ring tracks run on toward the axis to the length of the longest, so that the four
# ring nodes carry the same wiring load.
foreach channel [array names ring_channel] {
    if {!$ring_channel($channel)} continue
    set longest 0
    foreach net $ring {
        set xs [lsort -real $track_x($channel,$net)]
        set longest [expr {max($longest, [lindex $xs end] - [lindex $xs 0])}]
    }
    foreach net $ring {
        set xs [lsort -real $track_x($channel,$net)]
        set a [lindex $xs 0]
        set b [lindex $xs end]
        set short [expr {$longest - ($b - $a)}]
        if {$short < 0.01} continue
        if {$a + $b < 0} {
            lappend track_x($channel,$net) [expr {$b + $short}]
        } else {
            lappend track_x($channel,$net) [expr {$a - $short}]
        }
    }
}

# TRACKS AND LABELS
foreach key [lsort [array names track_x]] {
    lassign [split $key ,] channel track
    set net $track_net($track)
    set xs [lsort -real $track_x($key)]
    set yt $slot_y($channel,$slot_of($channel,$track))
    foreach other [array names track_x $channel,*] {
        set name [lindex [split $other ,] 1]
        if {$name eq $track || $slot_of($channel,$name) != $slot_of($channel,$track)} continue
        set others [lsort -real $track_x($other)]
        if {[lindex $xs 0] < [lindex $others end] + 0.6 && [lindex $xs end] > [lindex $others 0] - 0.6} {
            error "tracks of $net and $name meet in channel $channel: $xs and $others"
        }
    }
    set overhang [expr {[lindex $xs end] - [lindex $xs 0] < 0.2 ? 0.25 : 0.15}]
    rect m4 {[lindex $xs 0] - $overhang} {$yt - 0.15} {[lindex $xs end] + $overhang} {$yt + 0.15}
    if {($net in $ports || $net in $labelled) && ![info exists named($net)]} {
        set named($net) 1
        set x [lindex $xs end]
        rect m4 {$x - 0.15} {$yt - 0.15} {$x + 0.15} {$yt + 0.15}
        label $net c m4
        if {$net in $ports} {
            select area label
            port make
        }
    }
}
foreach net {VDD VSS} {
    set ya [expr {[tcl::mathfunc::min {*}$supply_y($net)] - 1.0}]
    set yb [expr {[tcl::mathfunc::max {*}$supply_y($net)] + 1.0}]
    foreach x [list [expr {-$usupply($net)}] $usupply($net)] {
        rect m4 {$x - 0.5} $ya {$x + 0.5} $yb
    }
    set x [expr {-$usupply($net)}]
    rect m4 {$x - 0.5} {$yb - 0.6} {$x + 0.5} {$yb - 0.4}
    label $net c m4
    select area label
    port make
}

# OUTPUT
select top cell
puts "vk_core: [box values]"
gds write vk_core.gds
quit -noprompt
