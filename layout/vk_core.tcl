# DRAWING HELPERS
proc snap {v} {expr {round($v * 200.0) / 200.0}}

proc rect {layer x1 y1 x2 y2} {
    set xa [snap [expr {min($x1, $x2)}]]
    set xb [snap [expr {max($x1, $x2)}]]
    set ya [snap [expr {min($y1, $y2)}]]
    set yb [snap [expr {max($y1, $y2)}]]
    box ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

# via stack from metal a to metal b; pads between are long enough for the metal2 to metal4 area rule
proc stack {x y a b} {
    for {set k $a} {$k < $b} {incr k} {
        rect via$k [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
        set long [expr {$k > 1 ? 0.25 : 0.15}]
        rect m$k [expr {$x - 0.15}] [expr {$y - $long}] [expr {$x + 0.15}] [expr {$y + $long}]
    }
    set long [expr {$b > 1 ? 0.25 : 0.15}]
    rect m$b [expr {$x - 0.15}] [expr {$y - $long}] [expr {$x + 0.15}] [expr {$y + $long}]
}

proc hline {layer x1 x2 y {half 0.1}} {
    rect $layer [expr {min($x1, $x2) - 0.15}] [expr {$y - $half}] [expr {max($x1, $x2) + 0.15}] [expr {$y + $half}]
}
proc vline {layer x y1 y2 {half 0.1}} {
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - 0.15}] [expr {$x + $half}] [expr {max($y1, $y2) + 0.15}]
}

proc label_port {net layer x y {port 1}} {
    box [snap [expr {$x - 0.05}]]um [snap [expr {$y - 0.05}]]um [snap [expr {$x + 0.05}]]um [snap [expr {$y + 0.05}]]um
    label $net c $layer
    if {$port} {
        select area label
        port make
    }
}

# DEVICES
# A MOS cell is placed by its gate bar: face up puts the bar above the fingers, face down below.
# The contacts cover about 0.45 um of each finger, so the drain and source metal1 stay short;
# two straps in one contact column need a longer one (cover).
proc mos {name kind wf l nf x gy face {cover 0}} {
    global made dev
    if {$cover == 0} {set cover [expr {min(100, int(ceil(45.0 / ($wf - 0.14))))}]}
    set key "$kind $wf $l $nf $cover"
    if {![info exists made($key)]} {
        set made($key) [magic::gencell_makecell sg13g2::sg13_lv_$kind w $wf l $l nf $nf \
            topc 1 botc 0 conn_gates [expr {$nf > 1}] guard 0 viasrc 0 viadrn 0 viagate 0 diffcov $cover]
        load vk_core
    }
    set pitch [expr {$l + 0.38}]
    set yg [expr {-0.095 + $wf / 2.0 + 0.22}]
    if {$face eq "up"} {
        set y0 [expr {$gy - $yg}]
        set cy [expr {$y0 - 0.095}]
        set orient 0
    } else {
        set y0 [expr {$gy + $yg}]
        set cy [expr {$y0 + 0.095}]
        set orient v
    }
    getcell $made($key) $orient child 0 0 parent [snap $x]um [snap $y0]um
    identify $name
    set strips {}
    for {set i 0} {$i <= $nf} {incr i} {lappend strips [expr {abs($x) + ($i - $nf / 2.0) * $pitch}]}
    set dev($name) [list $strips $cy $gy [expr {$x < 0 ? -1 : 1}]]
}

proc strip {name i} {
    lassign $::dev($name) strips cy gy side
    return [expr {$side * [lindex $strips $i]}]
}
proc contact_y {name} {return [lindex $::dev($name) 1]}
proc gate_y {name} {return [lindex $::dev($name) 2]}

# metal2 strap over the contacts of the listed strips, dy off the contact centre
proc strap {name list {dy 0}} {
    set y [expr {[contact_y $name] + $dy}]
    set xs {}
    foreach i $list {
        set x [strip $name $i]
        lappend xs $x
        rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
    if {[llength $xs] > 1} {
        hline m2 [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $y
    } else {
        rect m2 [expr {$x - 0.1}] [expr {$y - 0.375}] [expr {$x + 0.1}] [expr {$y + 0.375}]
    }
}

# metal1 from the contacts of the listed strips out to a bar at y
proc extend {name list y} {
    foreach i $list {
        set x [strip $name $i]
        rect m1 [expr {$x - 0.13}] [contact_y $name] [expr {$x + 0.13}] $y
    }
}

proc resistor {name w l x y orient} {
    global made
    set key "rppd $w $l"
    if {![info exists made($key)]} {
        set made($key) [magic::gencell_makecell sg13g2::rppd w $w l $l bar 0 guard 0]
        load vk_core
    }
    getcell $made($key) $orient child 0 0 parent [snap $x]um [snap $y]um
    identify $name
}

proc evens {n} {set r {}; for {set i 0} {$i <= $n} {incr i 2} {lappend r $i}; return $r}
proc odds {n} {set r {}; for {set i 1} {$i <= $n} {incr i 2} {lappend r $i}; return $r}

load vk_core
box 0 0 0 0

# RING
# Side I is drawn left of the axis and side Q as its mirror image on the right. Each ring net has
# one metal3 track in the channel between the PMOS and NMOS rows, over the feedback resistors.
# No two tracks of one latch are neighbours.
set track(IP_R) 1.8
set track(QP_R) 0.6
set track(IN_R) -0.6
set track(QN_R) -1.8
set side(-1) {prefix XSI latch XLI OUTP IP_R OUTN IN_R INP QN_R INN QP_R CKP CKIP CKN CKIN}
set side(1)  {prefix XSQ latch XLQ OUTP QP_R OUTN QN_R INP IP_R INN IN_R CKP CKQP CKN CKQN}

# channel y of the gate bars, and of the bars that collect sources
set pgate 3.0
set ngate -3.0
set pbar 9.0
set nbar -8.3
set vdd_y 27.0
set vss_y -28.3

# control network rows and buses, all hung from the VSS rail
set nctl [expr {$vss_y - 16.92}]
set top [expr {$nctl - 1.28}]
foreach {net dy} {VBI 0 VB 0.8 TUNE 1.6 PS 2.4 CLKSB 3.2 CLKS 4.0 VC 5.8 VCF 6.6} {
    set bus($net) [expr {$top - $dy}]
}
set pctl [expr {$top - 5.0}]
set vddb_y [expr {$pctl - 17.0}]

foreach s {-1 1} {
    set net $side($s)
    set I [dict get $net prefix]
    set L [dict get $net latch]
    proc at {u} "expr {$s * \$u}"

    # PMOS row: inverters, latch ABBA, ring reset, tail holds, SN hold
    mos $I.XMPA pmos 4.8 0.13 10 [at 4.8] $pgate down
    mos $I.XMPB pmos 4.8 0.13 10 [at 11.0] $pgate down
    mos $L.XMP1a pmos 4 0.13 2 [at 16.0] $pgate down
    mos $L.XMP2 pmos 4 0.13 4 [at 18.8] $pgate down
    mos $L.XMP1b pmos 4 0.13 2 [at 21.6] $pgate down
    mos $L.XMR2 pmos 2 0.13 1 [at 23.6] $pgate down
    mos $L.XMR1 pmos 2 0.13 1 [at 25.0] $pgate down
    mos $L.XMTR1 pmos 1 0.13 1 [at 26.4] $pgate down
    mos $L.XMTR2 pmos 1 0.13 1 [at 27.8] $pgate down
    mos $I.XMSN pmos 4 0.13 1 [at 29.2] $pgate down

    # NMOS row: inverters and latch ABBA
    mos $I.XMNA nmos 4.25 0.13 8 [at 4.8] $ngate up
    mos $I.XMNB nmos 4.25 0.13 8 [at 11.0] $ngate up
    # XMN2 is drawn as two cells of two fingers, as XMN1 is, so that TP and TN each collect four
    # outer source strips: as one cell of four, TN had 1.2 um2 less junction than TP, which moved
    # the phase steps by up to 0.6 deg with nominal devices
    mos $L.XMN1a nmos 4 0.13 2 [at 16.0] $ngate up
    mos $L.XMN2a nmos 4 0.13 2 [at 17.85] $ngate up
    mos $L.XMN2b nmos 4 0.13 2 [at 19.75] $ngate up
    mos $L.XMN1b nmos 4 0.13 2 [at 21.6] $ngate up

    # starve devices and tails
    mos $I.XMPS pmos 16 0.13 16 [at 9.2] 9.9 down 50
    mos $I.XMNS nmos 18 0.13 10 [at 7.6] -9.2 up 56
    mos $L.XMT1a nmos 6 0.13 2 [at 16.0] -15.22 down
    mos $L.XMT2 nmos 6 0.13 4 [at 18.8] -15.22 down
    mos $L.XMT1b nmos 6 0.13 2 [at 21.6] -15.22 down

    # SP and the inverter sources
    foreach d {XMPA XMPB} {
        strap $I.$d [odds 10]
        extend $I.$d [evens 10] $pbar
    }
    hline m1 [at 2.1] [at 13.55] $pbar 0.15
    strap $I.XMPS [odds 16]
    extend $I.XMPS [evens 16] $vdd_y
    foreach i {1 5 9 13} {
        set x [strip $I.XMPS $i]
        vline m2 $x [contact_y $I.XMPS] $pbar
        rect via1 [expr {$x - 0.1}] [expr {$pbar - 0.1}] [expr {$x + 0.1}] [expr {$pbar + 0.1}]
    }

    # SN and the inverter sources
    foreach d {XMNA XMNB} {
        strap $I.$d [odds 8]
        extend $I.$d [evens 8] $nbar
    }
    hline m1 [at 2.6] [at 13.05] $nbar 0.15
    strap $I.XMNS [odds 10]
    extend $I.XMNS [evens 10] $vss_y
    foreach i {1 5 9} {
        set x [strip $I.XMNS $i]
        vline m2 $x [contact_y $I.XMNS] $nbar
        rect via1 [expr {$x - 0.1}] [expr {$nbar - 0.1}] [expr {$x + 0.1}] [expr {$nbar + 0.1}]
    }

    # bias lines on the starve gate bars, joined across the axis
    hline m1 0 [at [expr {$s < 0 ? 32.5 : 17.4}]] 9.9 0.15
    hline m1 0 [at 12.75] -9.2 0.15

    # latch, reset and hold sources on VDDL; tails to VSS
    foreach d {XMP1a XMP1b} {strap $L.$d {1}; extend $L.$d {0 2} $pbar}
    strap $L.XMP2 {1 3}
    extend $L.XMP2 {0 2 4} $pbar
    foreach d {XMR2 XMR1 XMTR1 XMTR2 XMSN} {
        set owner [expr {$d eq "XMSN" ? $I : $L}]
        strap $owner.$d {1}
        if {$d ne "XMSN"} {extend $owner.$d {0} $pbar}
    }
    hline m1 [at 15.35] [at 31.0] $pbar 0.15
    set x [strip $I.XMSN 0]
    stack $x [contact_y $I.XMSN] 1 2
    vline m2 $x [contact_y $I.XMSN] $vdd_y
    rect via1 [expr {$x - 0.1}] [expr {$vdd_y - 0.1}] [expr {$x + 0.1}] [expr {$vdd_y + 0.1}]

    # TP and TN: latch sources down and tail drains up into bars
    foreach d {XMN1a XMN1b XMN2a XMN2b} {strap $L.$d {1}; extend $L.$d {0 2} $nbar}
    hline m2 [strip $L.XMN2a 1] [strip $L.XMN2b 1] [contact_y $L.XMN2a]
    hline m1 [strip $L.XMN2a 0] [strip $L.XMN2b 2] $ngate 0.15
    hline m1 [at 15.36] [at 16.64] $nbar 0.15
    hline m1 [at 20.96] [at 22.24] $nbar 0.15
    hline m1 [at 17.2] [at 20.4] $nbar 0.15
    foreach d {XMT1a XMT1b} {extend $L.$d {1} $nbar; strap $L.$d {0 2}}
    extend $L.XMT2 {1 3} $nbar
    strap $L.XMT2 {0 2 4}
    foreach {d i} {XMT1a 0 XMT1a 2 XMT2 0 XMT2 4 XMT1b 0 XMT1b 2} {
        set x [strip $L.$d $i]
        vline m2 $x [contact_y $L.$d] $vss_y
        rect via1 [expr {$x - 0.1}] [expr {$vss_y - 0.1}] [expr {$x + 0.1}] [expr {$vss_y + 0.1}]
    }

    # tail holds and SN hold reach down outside the ring tracks
    set y [contact_y $L.XMTR1]
    vline m2 [strip $L.XMTR1 1] $y -7.7
    vline m2 [strip $L.XMTR2 1] $y $nbar
    vline m2 [strip $I.XMSN 1] [contact_y $I.XMSN] -9.0
    foreach {u y} [list 16.51 -7.7 22.11 -7.7] {stack [at $u] $y 1 3}
    stack [strip $L.XMTR1 1] -7.7 2 3
    hline m3 [at 16.51] [strip $L.XMTR1 1] -7.7
    hline m2 [at 18.8] [strip $L.XMTR2 1] $nbar
    rect via1 [expr {[at 18.8] - 0.1}] [expr {$nbar - 0.1}] [expr {[at 18.8] + 0.1}] [expr {$nbar + 0.1}]
    stack [strip $I.XMSN 1] -9.0 2 3
    hline m3 [at 12.9] [strip $I.XMSN 1] -9.0
    vline m3 [at 12.9] -9.0 $nbar
    stack [at 12.9] $nbar 1 3

    # tail lines
    foreach d {XMT1a XMT2 XMT1b} u {16.0 18.8 21.6} {
        rect m1 [expr {[at $u] - 0.15}] -15.37 [expr {[at $u] + 0.15}] -15.07
        stack [at $u] -15.22 1 2
    }
    stack [at 18.8] -15.22 2 3
    foreach u {16.0 21.6} {
        vline m2 [at $u] -15.22 -16.0
        stack [at $u] -16.0 2 3
    }
    hline m3 [at 16.0] [at 31.0] -15.22
    hline m3 [at 16.0] [at 31.0] -16.0
    # CKN plate: the CKP line's two risers and its run beside the tap row give it 3.8 fF, against
    # 2.7 fF on the CKN line alone. That 1 fF moves the edges of the symbols with b = 1 against
    # those with b = 0, and the steps at slow_cold by 0.6 to 0.7 deg. A metal3 plate of CKN over a
    # metal2 plate of VSS, beside the tails, brings CKN within 0.03 fF of CKP in the extracted core.
    # The plate's size (4.4 by 3.2 um) is set from the extracted capacitances; the VSS plates reach
    # the tap row at y = -17.5 in metal1.
    rect m3 [at 23.0] -15.22 [at 27.4] -12.0
    rect m2 [at 23.0] -14.6 [at 27.4] -12.3
    rect m1 [at 23.0] -17.5 [at 24.0] -12.3
    foreach y {-14.2 -13.3} {
        rect via1 [expr {[at 23.5] - 0.1}] [expr {$y - 0.1}] [expr {[at 23.5] + 0.1}] [expr {$y + 0.1}]
    }
    label_port [dict get $net CKN] m3 [at 31.0] -15.22
    label_port [dict get $net CKP] m3 [at 31.0] -16.0

    # CLKS to the small PMOS gates
    hline m1 [at 23.6] [at 32.0] $pgate 0.15
    vline m2 [at 32.0] $pgate $bus(CLKS)
    rect via1 [expr {[at 32.0] - 0.1}] [expr {$pgate - 0.1}] [expr {[at 32.0] + 0.1}] [expr {$pgate + 0.1}]

    # ring: drain and gate risers across the channel, metal2
    set outp $track([dict get $net OUTP])
    set outn $track([dict get $net OUTN])
    set inp $track([dict get $net INP])
    set inn $track([dict get $net INN])
    set risers [list \
        4.8 $outn drain XMPA XMNA $I  6.6 $inp gate XMPA XMNA $I \
        11.0 $outp drain XMPB XMNB $I  9.7 $inn gate XMPB XMNB $I \
        16.0 $outp drain XMP1a XMN1a $L  14.9 $outn gate XMP1a XMN1a $L \
        18.29 $outn drain XMP2 XMN2a $L  20.4 $outp gate XMP2 XMN2b $L \
        21.6 $outp drain XMP1b XMN1b $L  22.7 $outn gate XMP1b XMN1b $L]
    foreach {u t kind p n owner} $risers {
        set x [at $u]
        if {$kind eq "drain"} {
            vline m2 $x [contact_y $owner.$p] [contact_y $owner.$n]
        } else {
            # the latch gates are tapped beside their cells, away from the opposite drain
            set bar [expr {$s * [lindex [lindex $::dev($owner.$p) 0] [expr {$u > 16.0 && $u < 21.0 ? "end" : 0}]]}]
            if {$u > 21.0} {set bar [expr {$s * [lindex [lindex $::dev($owner.$p) 0] end]}]}
            foreach y [list $pgate $ngate] {
                rect m1 [expr {min($x, $bar) - 0.15}] [expr {$y - 0.15}] [expr {max($x, $bar) + 0.15}] [expr {$y + 0.15}]
                rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
            }
            vline m2 $x $pgate $ngate
        }
        stack $x $t 2 3
        lappend reach([dict get $net [expr {$t == $outp ? "OUTP" : ($t == $outn ? "OUTN" : ($t == $inp ? "INP" : "INN"))}]]) $x
    }
    foreach {d t name} [list XMR2 $outn OUTN XMR1 $outp OUTP] {
        set x [strip $L.$d 1]
        vline m2 $x [contact_y $L.$d] $t
        stack $x $t 2 3
        lappend reach([dict get $net $name]) $x
    }
}

# feedback resistors under the tracks: {name y x-offset left net right net}
set feedback {
    XSI.XRB  1.8  0.0 IP_R QP_R
    XSQ.XRB  0.6  0.0 IN_R QP_R
    XSI.XRA -0.6  0.0 IN_R QN_R
    XSQ.XRA -1.8  0.7 IP_R QN_R
}
foreach {name y dx left right} $feedback {
    resistor $name 0.5 16 $dx $y 90
    foreach x [list [expr {$dx - 8.24}] [expr {$dx + 8.24}]] net [list $left $right] {
        vline m2 $x $y $track($net)
        stack $x $track($net) 2 3
        lappend reach($net) $x
    }
}

# ring tracks
foreach net {IP_R QP_R IN_R QN_R} {
    set xs [lsort -real $reach($net)]
    hline m3 [lindex $xs 0] [lindex $xs end] $track($net)
    label_port $net m3 [lindex $xs 0] $track($net)
}

# TAPS, WELL AND SUPPLIES
proc tap {kind x1 x2 y} {
    set diff [expr {$kind eq "n" ? "nsd" : "psd"}]
    set contact [expr {$kind eq "n" ? "nsc" : "psc"}]
    rect $diff $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
    rect m1 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
    rect $contact [expr {$x1 + 0.2}] [expr {$y - 0.08}] [expr {$x2 - 0.2}] [expr {$y + 0.08}]
}
tap n -31.5 31.5 $vdd_y
rect nwell -31.8 2.7 31.8 [expr {$vdd_y + 0.6}]
tap p -31.5 31.5 $vss_y
rect m1 -34.2 [expr {$vss_y - 0.15}] -31.5 [expr {$vss_y + 0.15}]
label_port VDD m1 0 $vdd_y

# inner taps beside the latches, for the 20 um latch-up distance now that the rails sit further out
foreach s {-1 1} I {XSI XSQ} L {XLI XLQ} {
    tap n [expr {min($s * 15.0, $s * 31.0)}] [expr {max($s * 15.0, $s * 31.0)}] 12.0
    set x [strip $I.XMSN 0]
    rect via1 [expr {$x - 0.1}] 11.9 [expr {$x + 0.1}] 12.1
    tap p [expr {min($s * 14.5, $s * 31.0)}] [expr {max($s * 14.5, $s * 31.0)}] -17.5
    foreach {d i} {XMT1a 0 XMT1a 2 XMT2 0 XMT2 4 XMT1b 0 XMT1b 2} {
        set x [strip $L.$d $i]
        rect via1 [expr {$x - 0.1}] -17.6 [expr {$x + 0.1}] -17.4
    }
}
label_port VSS m1 0 $vss_y

# VDDL joined over the top
foreach x {-31.0 31.0} {
    stack $x $pbar 1 3
    vline m3 $x $pbar [expr {$vdd_y + 1.5}]
    stack $x [expr {$vdd_y + 1.5}] 3 4
}
hline m4 -31.0 31.0 [expr {$vdd_y + 1.5}] 0.15
label_port VDDL m4 0 [expr {$vdd_y + 1.5}]

# CONTROL NETWORK
# {name kind w l fingers x cover}, NMOS hanging from the VSS rail, PMOS in the VDDB well
# The large devices have 11.5 to 16 um fingers, since their gates are bias lines or switch lines.
# Every NMOS gate bar is on one line above the buses, so that the risers stay short; the sources
# of the short devices reach up to the rail in metal1.
set control {
    XFCN.XMPRE nmos 16   0.13 2  -29.0 0
    XFCN.XMSW  nmos 96   0.13 6  -24.0 9
    XFCN.XMC   nmos 21   0.13 2  -17.0 0
    XFCN.XMCL  nmos 3    1    1  -14.75 0
    XFCN.XMF   nmos 1.4  0.13 1  -12.5 0
    XFCN.XMPSD nmos 2    0.13 1  -6.0  0
    XFCN.XMDIS nmos 16   0.13 2  -3.0  0
    XFCN.XMND  nmos 64   0.13 4  3.0   0
    XFCN.XMPD  pmos 128  0.13 8  -22.0 9
    XFCN.XMSP  pmos 256  0.13 16 -4.0  0
    XFCN.XMPM  pmos 128  0.13 8  14.0  9
}
foreach {name kind w l nf x cover} $control {
    set wf [expr {double($w) / $nf}]
    set gy [expr {$kind eq "nmos" ? $nctl : $pctl}]
    mos $name $kind $wf $l $nf $x $gy [expr {$kind eq "nmos" ? "down" : "up"}] $cover
}
set floor_y [expr {$nctl + 6.0}]
resistor XFCN.XRFLOOR 1 3.6 -9.0 $floor_y 0

proc gate_x {name i} {expr {([strip $name $i] + [strip $name [expr {$i + 1}]]) / 2.0}}

# sources to their rails
foreach d {XMPRE XMC XMCL XMF XMDIS XMND} n {2 2 1 1 2 4} {extend XFCN.$d [evens $n] $vss_y}
extend XFCN.XMPSD {0} $vss_y
extend XFCN.XMSP [evens 16] $vddb_y
tap n -27.0 19.0 $vddb_y
rect nwell -27.3 [expr {$vddb_y - 0.5}] 19.3 [expr {$pctl + 0.4}]
label_port VDDB m1 -20.0 $vddb_y
set x -9.0
vline m2 $x [expr {$floor_y + 2.04}] $vss_y
rect via1 [expr {$x - 0.1}] [expr {$vss_y - 0.1}] [expr {$x + 0.1}] [expr {$vss_y + 0.1}]

# drain and source straps
foreach d {XMPRE XMC XMCL XMF XMPSD XMDIS} {strap XFCN.$d {1}}
strap XFCN.XMND [odds 4]
strap XFCN.XMSW [odds 6] 0.35
strap XFCN.XMSW [evens 6] -0.35
foreach d {XMPD XMPM} {
    strap XFCN.$d [odds 8] 0.35
    strap XFCN.$d [evens 8] -0.35
}
strap XFCN.XMSP [odds 16]

# gate taps beside the single drain risers
set y [gate_y XFCN.XMPSD]
rect m1 -7.1 [expr {$y - 0.15}] -6.0 [expr {$y + 0.15}]
rect m1 -18.25 [expr {$y - 0.15}] -17.0 [expr {$y + 0.15}]
rect m1 -12.5 [expr {$y - 0.15}] -11.45 [expr {$y + 0.15}]

# buses, metal4, each pin reaching its bus by a metal3 riser:
# {net} then pins {x y layer} where layer 1 is a gate bar or resistor pad and 2 a strap
proc pin {name i {dy 0}} {list [strip XFCN.$name $i] [expr {[contact_y XFCN.$name] + $dy}] 2}
proc bar {name x} {list $x [gate_y XFCN.$name] 1}
set cap_pin [expr {$vddb_y - 1.6}]
set shift [expr {$vddb_y + 43.5}]
set start_y [expr {$shift - 77.0}]
set buses [list \
    VBI   [concat -32.5 $bus(VBI) 3  [pin XMPRE 1]  [pin XMSW 5 0.35]  [pin XMPD 1 0.35] \
              [bar XMPD [gate_x XFCN.XMPD 2]]  [bar XMPM 14.0]] \
    VB    [concat 0.0 $bus(VB) 2  [pin XMDIS 1]  [pin XMND 3]  [bar XMND [gate_x XFCN.XMND 0]] \
              [pin XMPM 1 0.35]  29.5 $start_y 4] \
    TUNE  [concat [pin XMSW 0 -0.35]  [pin XMC 1]  [pin XMCL 1]  [pin XMF 1] \
              -9.0 [expr {$floor_y - 2.04}] 2] \
    PS    [concat [pin XMPSD 1]  [pin XMPD 6 -0.35]  [pin XMSP 15]  [pin XMPM 8 -0.35]] \
    CLKSB [concat [bar XMPRE -28.49]  [bar XMPSD -6.95]  [bar XMDIS -2.49]  [bar XMSP -4.5]] \
    CLKS  [concat -32.0 $bus(CLKS) 2  32.0 $bus(CLKS) 2  [bar XMSW -24.0] \
              30.5 [expr {$start_y - 4.0}] 4] \
    VC    [concat [bar XMC -18.1]  [bar XMCL -14.75]  -28.5 $cap_pin 4] \
    VCF   [concat [bar XMF -11.6]  25.0 $cap_pin 4]]
foreach {net pins} $buses {
    set y $bus($net)
    set xs {}
    foreach {x yp layer} $pins {
        if {$layer == 1} {
            rect m1 [expr {$x - 0.15}] [expr {$yp - 0.15}] [expr {$x + 0.15}] [expr {$yp + 0.15}]
        }
        if {$layer < 3} {stack $x $yp $layer 3}
        if {$layer == 4} {stack $x $yp 3 4}
        vline m3 $x $yp $y
        stack $x $y 3 4
        lappend xs $x
    }
    hline m4 [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $y 0.15
    label_port $net m4 [lindex $xs 0] $y [expr {$net ni {VBI VB TUNE PS}}]
}

# ring bias and clock trunks
vline m3 -32.5 9.9 $bus(VBI)
stack -32.5 9.9 1 3
vline m2 0.0 -9.2 $bus(VB)
rect via1 -0.1 -9.3 0.1 -9.1

# MIM decoupling: bottom plates on metal5 to VSS, top plates through TopMetal1
foreach {name size x y top} {XFCN.XCVC 40 -12.0 -67.0 -28.5 XFCN.XCVCF 20 20.5 -57.0 25.0} {
    set y [expr {$y + $shift}]
    set cell [magic::gencell_makecell sg13g2::cap_cmim w $size l $size]
    load vk_core
    getcell $cell 0 child 0 0 parent ${x}um ${y}um
    identify $name
    set plate [expr {$y + $size / 2.0 - 0.2}]
    rect m6 [expr {$top - 0.82}] [expr {$plate - 1.0}] [expr {$top + 0.82}] [expr {$cap_pin + 0.8}]
    rect m5 [expr {$top - 0.45}] [expr {$cap_pin - 0.45}] [expr {$top + 0.45}] [expr {$cap_pin + 0.45}]
    rect via5 [expr {$top - 0.31}] [expr {$cap_pin - 0.31}] [expr {$top + 0.31}] [expr {$cap_pin + 0.31}]
    stack $top $cap_pin 4 5
}
rect m5 8.0 [expr {-60.0 + $shift}] 10.5 [expr {-50.0 + $shift}]
rect m5 -34.1 [expr {-50.0 + $shift}] -32.0 [expr {-48.0 + $shift}]
rect m5 -34.1 [expr {-50.0 + $shift}] -33.5 [expr {$vss_y + 0.3}]
stack -33.8 $vss_y 1 5

# VB start capacitor under XCVCF: top plate to VB, bottom plate to CLKS
# Its metal5 plate carries CLKS, so it stands clear of the joined VSS plates above. Both risers run
# up under XCVCF in metal3.
set cell [magic::gencell_makecell sg13g2::cap_cmim w 14 l 14]
load vk_core
getcell $cell 0 child 0 0 parent 18.5um ${start_y}um
identify XFCN.XCKB
rect m6 24.3 [expr {$start_y - 0.82}] 30.32 [expr {$start_y + 0.82}]
rect m5 29.05 [expr {$start_y - 0.45}] 29.95 [expr {$start_y + 0.45}]
rect via5 29.19 [expr {$start_y - 0.31}] 29.81 [expr {$start_y + 0.31}]
stack 29.5 $start_y 4 5
rect m5 25.5 [expr {$start_y - 4.45}] 30.65 [expr {$start_y - 3.55}]
stack 30.5 [expr {$start_y - 4.0}] 4 5

# OUTPUT
select top cell
puts "vk_core: [box values]"
gds write vk_core.gds
quit -noprompt
