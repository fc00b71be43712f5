# vr_core layout

# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/vr_core.tcl
# Every length is in um. Devices come from the kit's generators and keep their own guard-free form,
# with one ring of taps around each row. Source and drain leave a row downwards on Metal2, gates
# leave it upwards, every net runs along its channel on Metal3 and between channels on Metal4.

random seed 1
set ::top vr_core
cellname rename (UNNAMED) $::top
load $::top
array set ::pin {}
array set ::tracks {}

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# place a kit device with its lower left corner at x y, and note its pins
proc device {inst type x y parameters} {
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sg13g2::$type $inst {*}$parameters
    load [instance list celldef $inst]
    select top cell
    lassign [box values] left bottom
    for {set port [port first]} {$port >= 0} {set port [port $port next]} {
        set name [port $port name]
        findlabel $name
        lassign [box values] px py
        set ::pin($inst.$name) [list [expr {$px - $left + $x}] [expr {$py - $bottom + $y}]]
    }
    load $::top
}

# a row of nmos or pmos devices, bottoms aligned; returns the x after the last one
proc row {type y x gap devices} {
    foreach {inst w l} $devices {
        device $inst sg13_hv_$type $x $y [list w $w l $l nf 1 m 1 guard 0 botc 0]
        set ::width($inst) $w
        set x [expr {$x + $l + 0.68 + $gap}]
    }
    return [expr {$x - $gap}]
}

# drain strapped to gate on Metal1, over the poly between them
proc diode {inst} {
    lassign $::pin($inst.D) xd yd
    lassign $::pin($inst.G) xg yg
    rect m1 [expr {$xd - 0.15}] $yd [expr {$xd + 0.45}] [expr {$yg + 0.105}]
}

proc via {x y from to} {
    set layers {- via1 via2 via3 via4}
    for {set k $from} {$k < $to} {incr k} {
        rect [lindex $layers $k] [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    }
}

# run a net's channel track on Metal3 at y, and drop a Metal2 stub to it from each pin:
# source, drain and the bottom end of a resistor from below, gates and top ends from above
proc tap {net y pins} {
    set xs {}
    foreach pin $pins {
        lassign $::pin($pin) x py
        set kind [lindex [split $pin .] end]
        switch -- $kind {
            D - S {
                set end [expr {$py - $::width([lindex [split $pin .] 0]) / 2.0 + 0.1}]
                if {$y > $end} { error "$pin lies below its track $net at $y" }
            }
            G - R1 { set end $py
                if {$y < $end} { error "$pin lies above its track $net at $y" } }
            R2 { set end $py
                if {$y > $end} { error "$pin lies below its track $net at $y" } }
        }
        rect m2 [expr {$x - 0.1}] [expr {min($y, $end)}] [expr {$x + 0.1}] [expr {max($y, $end)}]
        via $x $y 2 3
        lappend xs $x
    }
    track $net $y [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]
}

proc track {net y x1 x2} {
    rect m3 $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    lappend ::tracks($net) [list $y $x1 $x2]
}

# a Metal4 spine at x through the tracks of a net at the given heights (all by default), each
# track stretched to reach it
proc spine {net x {heights {}}} {
    set ys {}
    foreach t $::tracks($net) {
        lassign $t y x1 x2
        if {[llength $heights] && [lsearch -real $heights $y] < 0} continue
        if {$x < $x1} { rect m3 [expr {$x - 0.3}] [expr {$y - 0.25}] $x1 [expr {$y + 0.25}] }
        if {$x > $x2} { rect m3 $x2 [expr {$y - 0.25}] [expr {$x + 0.3}] [expr {$y + 0.25}] }
        via $x $y 3 4
        lappend ys $y
    }
    if {[llength $heights] && [llength [lsort -unique -real $ys]] != [llength $heights]} {
        error "spine $net at $x found tracks at $ys, not $heights"
    }
    rect m4 [expr {$x - 0.3}] [expr {[tcl::mathfunc::min {*}$ys] - 0.3}] \
        [expr {$x + 0.3}] [expr {[tcl::mathfunc::max {*}$ys] + 0.3}]
}

# ring of substrate taps
proc substrate_ring {x1 y1 x2 y2} {
    ring psubdiff psubdiffcont $x1 $y1 $x2 $y2
}

# n-well over a row with its ring of n+ taps
proc well_ring {x1 y1 x2 y2} {
    rect nwell [expr {$x1 - 0.4}] [expr {$y1 - 0.4}] [expr {$x2 + 0.4}] [expr {$y2 + 0.4}]
    ring nsubdiff nsubdiffcont $x1 $y1 $x2 $y2
}

proc ring {diffusion contact x1 y1 x2 y2} {
    set a 0.8
    foreach {l b r t} [list $x1 $y1 $x2 [expr {$y1 + $a}]  $x1 [expr {$y2 - $a}] $x2 $y2 \
                           $x1 $y1 [expr {$x1 + $a}] $y2  [expr {$x2 - $a}] $y1 $x2 $y2] {
        rect $diffusion $l $b $r $t
        rect m1 $l $b $r $t
        rect $contact [expr {$l + 0.22}] [expr {$b + 0.22}] [expr {$r - 0.22}] [expr {$t - 0.22}]
    }
}

proc port_label {name layer x y} {
    box ${x}um ${y}um ${x}um ${y}um
    label $name FreeSans 0.4 0 0 0 c $layer
    port make
}

# resistor strip of the bank with its pads at the bottom (R2) and the top (R1)
proc strip {inst type x y l} {
    device $inst $type $x $y [list w 0.5 l $l m 1 nx 1 bar 0 guard 0]
}

# Metal2 jumper between two pads at one height
proc jumper {a b} {
    lassign $::pin($a) xa ya
    lassign $::pin($b) xb yb
    rect m2 [expr {min($xa, $xb) - 0.18}] [expr {$ya - 0.18}] [expr {max($xa, $xb) + 0.18}] [expr {$ya + 0.18}]
}

# MIM array of nx by ny units on a common Metal5 bottom plate, top plates joined on TopMetal1
proc mim {name x y w nx ny} {
    set cell [expr {$w + 1.2}]
    set pitch [expr {$cell + 0.6}]
    for {set i 0} {$i < $nx} {incr i} {
        for {set j 0} {$j < $ny} {incr j} {
            device $name$i$j cap_cmim [expr {$x + $i * $pitch}] [expr {$y + $j * $pitch}] [list w $w l $w]
        }
    }
    set x2 [expr {$x + ($nx - 1) * $pitch + $cell}]
    set y2 [expr {$y + ($ny - 1) * $pitch + $cell}]
    rect m5 $x $y $x2 $y2
    set middle [expr {$cell / 2.0}]
    for {set j 0} {$j < $ny} {incr j} {
        set yc [expr {$y + $j * $pitch + $middle}]
        rect metal6 [expr {$x + 1.0}] [expr {$yc - 1.0}] [expr {$x2 - 1.0}] [expr {$yc + 1.0}]
    }
    for {set i 0} {$i < $nx} {incr i} {
        set xc [expr {$x + $i * $pitch + $middle}]
        rect metal6 [expr {$xc - 1.0}] [expr {$y + 1.0}] [expr {$xc + 1.0}] [expr {$y2 - 1.0}]
    }
}

# bottom plate's tab on Metal5 at height y, left of the array, down to a Metal3 track
proc bottom_tab {net x y} {
    rect m5 [expr {$x - 4.0}] [expr {$y - 1.0}] [expr {$x + 0.5}] [expr {$y + 1.0}]
    via [expr {$x - 3.0}] $y 3 5
    track $net $y [expr {$x - 3.5}] [expr {$x - 2.5}]
}

# top plate's tab on TopMetal1 at height y, through TopVia1 to a Metal5 island and down to Metal3
proc top_tab {net x y} {
    rect metal6 [expr {$x - 7.0}] [expr {$y - 1.0}] [expr {$x + 2.0}] [expr {$y + 1.0}]
    rect metal6 [expr {$x - 7.5}] [expr {$y - 1.5}] [expr {$x - 4.5}] [expr {$y + 1.5}]
    rect via5 [expr {$x - 6.6}] [expr {$y - 0.6}] [expr {$x - 5.4}] [expr {$y + 0.6}]
    via [expr {$x - 6.0}] $y 3 5
    track $net $y [expr {$x - 6.5}] [expr {$x - 5.5}]
}

# tap ring around a row whose devices span xa..xb and ya..yb, tied to the net's track at y
proc guard {type xa ya xb yb net y} {
    set x1 [expr {$xa - 2.0}]
    set y1 [expr {$ya - 2.0}]
    if {$type eq "nmos"} {
        substrate_ring $x1 $y1 [expr {$xb + 2.0}] [expr {$yb + 1.8}]
    } else {
        well_ring $x1 $y1 [expr {$xb + 2.0}] [expr {$yb + 1.8}]
    }
    set x [expr {$x1 + 0.4}]
    rect m1 [expr {$x - 0.4}] [expr {$y - 0.3}] [expr {$x + 0.4}] [expr {$y1 + 0.8}]
    via $x $y 1 3
    foreach t $::tracks($net) {
        lassign $t ty tx1
        if {abs($ty - $y) < 0.01} { rect m3 [expr {$x - 0.3}] [expr {$y - 0.25}] $tx1 [expr {$y + 0.25}] }
    }
}

# every pin of a set of devices
proc pins {kind args} {
    set list {}
    foreach inst $args { lappend list $inst.$kind }
    return $list
}

# Floorplan, from the bottom: the start-up pull-up, the clamp sinks, the nb mirror, the small
# NMOS, then the pb mirror and the PMOS copies in their n-wells. The resistor bank is on the left,
# the Metal4 spines between the rows and the MIM capacitors on the right.

set gap 0.4
set x0 76

# start-up pull-up, 400 um long
set y 6
row pmos $y 2 0 {MSTP 0.5 400}
tap start 3.2 {MSTP.D}
tap vin 2.0 {MSTP.S}
tap en_b 10.2 {MSTP.G}
guard pmos 2 $y 402.68 [expr {$y + 1.74}] vin 2.0

# clamp sinks and their diode MX, centred on MX
set y 16.4
set xe [row nmos $y $x0 $gap {
    DC1 4 10  MCLT1 4 10  MCL1 4 10  MCLT2 4 10  MCLT3 4 10  MCL2 4 10  MCLT4 4 10  MX 4.9 10
    MCLT5 4 10  MCL3 4 10  MCLT6 4 10  MCLT7 4 10  MCL4 4 10  MCLT8 4 10  DC2 4 10}]
set clamp_sinks {MCLT1 MCLT2 MCLT3 MCLT4 MCLT5 MCLT6 MCLT7 MCLT8}
set clamp_copies {MCL1 MCL2 MCL3 MCL4}
foreach inst {DC1 DC2 MX} { diode $inst }
tap gnd 11.5 [concat [pins S DC1 MX DC2 {*}$clamp_sinks {*}$clamp_copies] [pins D DC1 DC2]]
tap csrc 12.5 [pins D {*}$clamp_copies]
tap tsrc 13.5 [pins D {*}$clamp_sinks]
tap nmax 24.0 [pins G MX {*}$clamp_sinks {*}$clamp_copies]
guard nmos $x0 $y $xe [expr {$y + 5.45}] gnd 11.5

# nb mirror: the reference pair MNC0 and MNC1-8 in the middle, the plain copies around them
set y 35.3
set xe [row nmos $y $x0 $gap {
    DB1 20 4  MSTD 20 4  MDKa 17.5 4  MBUF1 20 4  MMIN1 20 4  MNC1 20 4  MNC2 20 4  MNC3 20 4
    MNC4 20 4  MNC0 20 4  MNC5 20 4  MNC6 20 4  MNC7 20 4  MNC8 20 4  MMIN2 20 4  MBUF2 20 4
    MDKb 17.5 4  MMIN3 20 4  MDQ 20 4  DB2 20 4}]
set core {MNC1 MNC2 MNC3 MNC4 MNC5 MNC6 MNC7 MNC8}
foreach inst {DB1 DB2 MNC0} { diode $inst }
tap gnd 25.5 [concat [pins S DB1 DB2 MSTD MDKa MDKb MBUF1 MBUF2 MMIN1 MMIN2 MMIN3 MNC0 MDQ] [pins D DB1 DB2]]
tap rs 26.5 [pins S {*}$core]
tap pb 27.5 [pins D {*}$core]
tap sum 28.5 [pins D MMIN1 MMIN2 MMIN3]
tap ibuf 29.5 [pins D MBUF1 MBUF2]
tap dy 30.5 [pins D MDKa MDKb]
tap start 31.5 [pins D MSTD]
tap dq 32.5 [pins D MDQ]
tap nb 58.5 [pins G MSTD MDKa MDKb MBUF1 MBUF2 MMIN1 MMIN2 MMIN3 MNC0 MDQ {*}$core]
guard nmos $x0 $y $xe [expr {$y + 20.55}] gnd 25.5

# small NMOS: the input pair with dummies, the tail cascode, the dynamic and adaptive branches,
# the start kick and the off-state switches
set y 77.5
set x [row nmos $y $x0 $gap {DP1 5 2  M1a 5 2  M2a 5 2  M2b 5 2  M1b 5 2  DP2 5 2}]
set x [row nmos $y [expr {$x + 1.5}] $gap {DT1 4 1  MTAIL1 4 1  MCH 4 1  MTAIL2 4 1  DT2 4 1}]
set x [row nmos $y [expr {$x + 1.5}] $gap {MDE 4 1  MDM 4 1}]
set x [row nmos $y [expr {$x + 1.5}] $gap {MADA1 8 4  MADA2 8 4  MZS 2 4}]
set x [row nmos $y [expr {$x + 1.5}] $gap {MSTK 1 1}]
set switches {MENN MOFFNB MOFFX MOFFMAX MOFFNS MOFFCH MOFFCS MOFFTS MOFFDY}
set list {}
foreach inst $switches { lappend list $inst 1 0.45 }
set xe [row nmos $y [expr {$x + 1.5}] $gap $list]
foreach inst {DP1 DP2 DT1 DT2 MCH MDE MADA1} { diode $inst }
tap gnd 59.5 [concat [pins S DP1 DP2 DT1 DT2 MDE MDM MADA1 MADA2 MZS MSTK {*}$switches] [pins D DP1 DP2 DT1 DT2]]
tap tail 60.5 [pins S M1a M1b M2a M2b]
tap tail 60.5 [pins D MTAIL1 MTAIL2]
tap mirror 61.5 [pins D M1a M1b]
tap vea 62.5 [pins D M2a M2b]
tap tsrc 63.5 [concat [pins S MTAIL1 MTAIL2] MOFFTS.D]
tap csrc 64.5 {MCH.S MOFFCS.D}
tap chain 65.5 [pins D MOFFCH]
tap dy 66.5 [pins D MOFFDY]
tap sum 67.5 [pins D MDM MADA2]
tap isns 68.5 [pins D MOFFNS]
tap zc 69.5 [pins D MZS]
tap pb 70.5 [pins D MSTK]
tap en_b 71.5 [pins D MENN]
tap nb 72.5 [pins D MOFFNB]
tap start 73.5 [pins D MOFFX]
tap nmax 74.5 [pins D MOFFMAX]
tap fb 88.5 [pins G M1a M1b]
tap vref 89.5 [pins G M2a M2b]
tap chain 90.5 [pins G MTAIL1 MCH MTAIL2]
tap dy 91.5 [pins G MDE MDM]
tap isns 92.5 [pins G MADA1 MZS]
tap isf 93.5 [pins G MADA2]
tap start 94.5 [pins G MSTK]
tap en_i 95.5 [pins G MENN]
tap en_b 96.5 [pins G MOFFNB MOFFX MOFFMAX MOFFNS MOFFCH MOFFCS MOFFTS MOFFDY]
guard nmos $x0 $y $xe [expr {$y + 8.55}] gnd 59.5

# pb mirror: the reference side MPC1-4 and the I_max copies MPF1-4 interleaved about one centre,
# then the dynamic branch's pair
set y 103.5
set x [row pmos $y $x0 $gap {
    DQ1 4 8  MPF1 4 8  MPC1 4 8  MPC3 4 8  MPF2 4 8  MPF3 4 8  MPC4 4 8  MPC2 4 8  MPF4 4 8  DQ2 4 8}]
set xe [row pmos $y [expr {$x + 1.5}] $gap {DQ3 4 4  MDS 4 4  MDC 4 4  DQ4 4 4}]
set copies {MPF1 MPF2 MPF3 MPF4}
foreach inst {DQ1 DQ2 DQ3 DQ4 MPC3 MPC4 MDS} { diode $inst }
tap vin 97.5 [concat [pins S DQ1 DQ2 DQ3 DQ4 MPC1 MPC2 MPC3 MPC4 MDS MDC {*}$copies] [pins D DQ1 DQ2 DQ3 DQ4]]
tap nb 98.5 [pins D MPC1 MPC2]
tap nmax 99.5 [pins D {*}$copies]
tap dy 100.5 [pins D MDC]
tap pb 111.5 [pins G MPC1 MPC2 MPC3 MPC4 {*}$copies]
tap dq 112.5 [pins G MDS MDC]
guard pmos $x0 $y $xe [expr {$y + 5.24}] vin 97.5

# PMOS mirror of the pair, the sum copies and the off-state switches
set y 125.5
set x [row pmos $y $x0 $gap {DR1 10 2  M3a 10 2  M4a 10 2  M4b 10 2  M3b 10 2  DR2 10 2}]
set x [row pmos $y [expr {$x + 1.5}] $gap {
    DS1 8 2  MSUM1 8 2  MHYB1 8 2  MSUM2 8 2  MSUM3 8 2  MHYB2 8 2  MSUM4 8 2  DS2 8 2}]
set offs {MOFF MENP MOFFPB MOFFSUM MOFFT MOFFDQ MOFFZC}
set list {}
foreach inst $offs { lappend list $inst 1 0.45 }
set xe [row pmos $y [expr {$x + 1.5}] $gap $list]
set sums {MSUM1 MSUM2 MSUM3 MSUM4}
foreach inst [concat DR1 DR2 DS1 DS2 M3a M3b $sums] { diode $inst }
tap vin 113.5 [concat [pins S DR1 DR2 M3a M3b M4a M4b DS1 DS2 MHYB1 MHYB2 {*}$sums {*}$offs] [pins D DR1 DR2 DS1 DS2]]
tap vea 114.5 [pins D M4a M4b]
tap chain 115.5 [pins D MHYB1 MHYB2]
tap mirror 116.5 [pins D MOFF]
tap en_b 117.5 [pins D MENP]
tap pb 118.5 [pins D MOFFPB]
tap sum 119.5 [pins D MOFFSUM]
tap tail 120.5 [pins D MOFFT]
tap dq 121.5 [pins D MOFFDQ]
tap zc 122.5 [pins D MOFFZC]
tap mirror 139.5 [pins G M3a M3b M4a M4b]
tap sum 140.5 [pins G MHYB1 MHYB2 {*}$sums]
tap en_i 141.5 [pins G {*}$offs]
guard pmos $x0 $y $xe [expr {$y + 11.24}] vin 113.5

# Resistor bank. Each 263.5 um unit is two halves in series, joined at the top, and the units
# are chained at the bottom. RCORE sits in the middle of RSHAPE1-16 with both ends at the top.
# RF is six rhigh strips with both ends at the bottom.
set y 15
set half 131.75
set strips {RD1 RD2}
for {set k 1} {$k <= 16} {incr k} {
    lappend strips RSHAPE${k}a RSHAPE${k}b
    if {$k == 8} { lappend strips RCOREa RCOREb }
}
lappend strips RD3 RD4
set x 4
foreach inst $strips {
    strip $inst rppd $x $y $half
    set x [expr {$x + 1.2}]
}
for {set k 1} {$k <= 16} {incr k} { jumper RSHAPE${k}a.R1 RSHAPE${k}b.R1 }
for {set k 1} {$k < 16} {incr k} {
    if {$k == 8} continue
    jumper RSHAPE${k}b.R2 RSHAPE[expr {$k + 1}]a.R2
}
jumper RCOREa.R2 RCOREb.R2

# RSHAPE8 to RSHAPE9 passes under RCORE's joint
lassign $::pin(RSHAPE8b.R2) xa ya
lassign $::pin(RSHAPE9a.R2) xb
rect m2 [expr {$xa - 0.18}] [expr {$ya - 1.2}] [expr {$xa + 0.18}] $ya
rect m2 [expr {$xb - 0.18}] [expr {$ya - 1.2}] [expr {$xb + 0.18}] $ya
rect m2 [expr {$xa - 0.18}] [expr {$ya - 1.2}] [expr {$xb + 0.18}] [expr {$ya - 0.84}]

set x 51
set filter {FD1 RF1 RF2 RF3 RF4 RF5 RF6 FD2}
foreach inst $filter {
    strip $inst rhigh $x $y 112.83
    set x [expr {$x + 1.2}]
}
foreach {a b} {RF1 RF2 RF3 RF4 RF5 RF6} { jumper $a.R1 $b.R1 }
foreach {a b} {RF2 RF3 RF4 RF5} { jumper $a.R2 $b.R2 }

set dummies {RD1 RD2 RD3 RD4 FD1 FD2}
tap nmax 10.5 {RSHAPE1a.R2}
tap gnd 11.5 [concat {RSHAPE16b.R2} [pins R2 {*}$dummies]]
tap isns 12.5 {RF1.R2}
tap isf 13.5 {RF6.R2}
tap gnd 149 [concat {RCOREb.R1} [pins R1 {*}$dummies]]
tap rs 150 {RCOREa.R1}

# MIM capacitors, top plate first: CNMAX nmax to gnd, CKMAX en_i to nmax, CDYN vg to dq,
# CF isf to gnd, CKICK en_i to start. Units stay within the generator's 30 um.
set caps 278
mim CNMAX $caps 15 29.8 3 2
bottom_tab gnd $caps 20
top_tab nmax $caps 50
mim CKMAX $caps 80 24.8 3 1
bottom_tab nmax $caps 84
top_tab en_i $caps 104
mim CDYN $caps 110 22.6 2 1
bottom_tab dq $caps 126
top_tab vg $caps 131
mim CF $caps 137 14 1 1
bottom_tab gnd $caps 147
top_tab isf $caps 144

# CKICK sits above the small NMOS row beside start's spine, to keep start's wiring short beside
# the 75 fF that kicks it
mim CKICK 140 143.5 7 1 1
bottom_tab start 140 145
top_tab en_i 140 146

# Metal4 spines: the bank's nets on the left, the rest between the rows and the capacitors
spine gnd 63.5 {11.5 149}
spine nmax 64.7 {10.5 24.0}
spine isns 65.9 {12.5 68.5 92.5}
spine isf 67.1 {13.5 93.5 144}
spine rs 68.3 {26.5 150}

# The pair's nets keep their spines beside the pair, to keep vea's capacitance low, and start
# keeps its own beside the start kick.
foreach {net x} {mirror 92.0 vea 93.2 tail 104.5 start 132.0} {
    spine $net $x
    set spine($net) $x
}
set x 247
foreach {net heights} {
    gnd {11.5 25.5 59.5 20 147}  vin {}  nb {}  pb {}  nmax {24.0 74.5 99.5 50 84}  sum {}  dy {}
    dq {}  tsrc {}  csrc {}  chain {}  en_b {}  en_i {}  zc {}
} {
    spine $net $x $heights
    set spine($net) $x
    set x [expr {$x + 1.2}]
}

# ports
foreach net {gnd vin en_i vea zc} {
    port_label $net m4 $spine($net) 100
}
port_label isns m4 65.9 80
port_label fb m3 [lindex $::pin(M1a.G) 0] 88.5
port_label vref m3 [lindex $::pin(M2a.G) 0] 89.5
port_label ibuf m3 [lindex $::pin(MBUF1.D) 0] 29.5
port_label vg m3 [expr {$caps - 5.5}] 131

# GDS for the resistor-layer pass (layout/resistor_layers.py)
select clear
gds write build/gds/vr_core_magic.gds
quit -noprompt
