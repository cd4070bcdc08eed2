# la_core layout

set pitch_track 0.8
set pitch_spine 0.8
set pitch_res 1.2

proc fail {message} {
    puts stderr "la_core.tcl: $message"
    exit 1
}

# Snap to the 5 nm grid
proc grid {value} {
    return [expr {round($value * 200) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box [grid [expr {min($x1, $x2)}]]um [grid [expr {min($y1, $y2)}]]um \
        [grid [expr {max($x1, $x2)}]]um [grid [expr {max($y1, $y2)}]]um
    paint $layer
}

# Draw one of the kit's vias centred on a point
proc via {kind x y} {
    set half [dict get {mcon 0.085 via1 0.13 via2 0.14 via3 0.16} $kind]
    box [grid [expr {$x - $half}]]um [grid [expr {$y - $half}]]um \
        [grid [expr {$x + $half}]]um [grid [expr {$y + $half}]]um
    sky130::${kind}_draw
}

# Draw a via1 with its met1 pad upright, for stripes too close for the kit's wide pad
proc via1_upright {x y} {
    box [grid [expr {$x - 0.13}]]um [grid [expr {$y - 0.13}]]um [grid [expr {$x + 0.13}]]um [grid [expr {$y + 0.13}]]um
    paint via1
    box grow n 0.03um
    box grow s 0.03um
    paint m1
    paint m2
}

# Step from met1 at y - 0.6 to met4 at y + 0.6, with no cut stacked on another
proc stack_m1_m4 {x y} {
    via via1 $x [expr {$y - 0.6}]
    rect m2 [expr {$x - 0.14}] [expr {$y - 0.6}] [expr {$x + 0.14}] $y
    via via2 $x $y
    rect m3 [expr {$x - 0.19}] $y [expr {$x + 0.19}] [expr {$y + 0.6}]
    via via3 $x [expr {$y + 0.6}]
}

# ---- device cells ----

# kind W L fingers and threshold flavour; PMOS get the kit's n-tap ring, NMOS sit on the row's tap strip
set mos_types {
    pair1   {n 25   4    2}
    pair    {n 10   4    2}
    diode   {n 10   1    2}
    tail    {n 4    4    1}
    switch  {n 0.42 4    1}
    switchp {p 0.42 4    1}
    sense   {n 8    8    1}
    senset  {n 0.42 18   1}
    mirror  {p 20   2    2}
    nbdiode {n 20   2    2}
    copyp   {p 1.8  20   1}
    copyn   {n 3    20   1}
    refp    {p 1    2    1}
    refn    {n 2    1    1}
    logicp  {p 0.42 0.5  1 hvt}
    logicn  {n 0.42 0.5  1}
    delayp  {p 0.42 3    1}
    delayn  {n 0.42 6    1}
    kpair   {n 10   2    1}
    kmirror {p 2    4    1 lvt}
    kdrive  {p 8    4    2 lvt}
    ktail   {n 1    4    1}
    ksink   {n 4    4    1}
    keyn    {n 0.42 0.15 1}
    keyp    {p 0.42 0.15 1}
    dummyn  {n 0.42 2    1}
    dummyp  {p 0.42 2    1}
    aux     {n 2    2    1}
    auxt    {n 1    10   1}
}

# Resistor segments: model and drawn length
set res_types {
    load    {res_high_po 118}
    cm      {res_high_po 104.25}
    cm2     {res_high_po 110}
    vcm     {res_high_po 116.5}
    rin     {res_xhigh_po 105}
    aux     {res_xhigh_po 103.33}
    aux2    {res_xhigh_po 103.34}
}

puts "la_core: generating device cells"
foreach {tag spec} $mos_types {
    lassign $spec kind w l nf flavour
    set model [expr {$kind eq "n" ? "nfet_01v8" : "pfet_01v8"}]
    if {$flavour ne ""} {
        append model _$flavour
    }
    set cell($tag) [magic::gencell_makecell sky130::sky130_fd_pr__$model \
        w $w l $l nf $nf m 1 guard [expr {$kind eq "p"}]]
}
foreach {tag spec} $res_types {
    lassign $spec model l
    set cell(r_$tag) [magic::gencell_makecell sky130::sky130_fd_pr__${model}_0p35 \
        w 0.35 l $l nx 1 m 1 guard 0]
}
# MIM units, W and L
set mim_types {
    cf      {50 50}
    miller  {20 20}
    delay   {3  3}
}
# 50 um exceeds the generator's dialog limit of 30 um, so its check is skipped; the rule decks have no maximum
foreach {tag spec} $mim_types {
    lassign $spec w l
    set cell(c_$tag) [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $w l $l nx 1 ny 1]
}

# Open the top cell after the generators, which leave another cell in edit
load la_core
select top cell
edit

# ---- MOS geometry ----

# The offsets are those of the kit's MOS generator at these sizes; LVS finds any that move.
# The hvt and lvt PMOS are drawn exactly as the regular one.

# Distance from a MOS centre to its outer stripes
proc mos_span {tag} {
    global mos_types
    lassign [dict get $mos_types $tag] kind w l nf
    set p [expr {$l + 0.29}]
    return [expr {$nf == 1 ? $p / 2 : $p}]
}

# Height of the gate contacts above a MOS centre
proc mos_gate_y {tag} {
    global mos_types
    lassign [dict get $mos_types $tag] kind w l nf
    return [expr {$w / 2.0 + ($kind eq "n" ? 0.275 : 0.32)}]
}

# Take a short gate out beside the source stripe on met1, because three met2 risers do not fit
# between the stripes of a device under L = 0.6
proc mos_gate_jog {tag} {
    global mos_types
    lassign [dict get $mos_types $tag] kind w l nf
    set span [mos_span $tag]
    return [expr {($nf == 1 && $span < 0.45) ? $span + 0.45 : 0.0}]
}

# Terminals of a MOS centred at (x, y): {x y net role}, the stripes, the gate and a PMOS ring
proc mos_terminals {tag x y nets} {
    global mos_types
    lassign [dict get $mos_types $tag] kind w l nf
    lassign $nets drain gate source body
    set p [expr {$l + 0.29}]
    set span [mos_span $tag]
    set stripe_y [expr {$y + max(0.0, $w / 2.0 - 0.35)}]
    if {$nf == 1} {
        set role [expr {[mos_gate_jog $tag] > 0 ? "narrow" : "stripe"}]
        set found [list [list [expr {$x - $span}] $stripe_y $drain $role] \
                       [list [expr {$x + $span}] $stripe_y $source $role]]
        set gate_x [expr {$x + [mos_gate_jog $tag]}]
    } else {
        set found [list [list [expr {$x - $span}] $stripe_y $drain stripe] \
                       [list $x $stripe_y $source stripe] \
                       [list [expr {$x + $span}] $stripe_y $drain stripe]]
        set gate_x [expr {$x - $p / 2}]
    }
    lappend found [list $gate_x [expr {$y + [mos_gate_y $tag]}] $gate gate]
    if {$kind eq "p"} {
        lappend found [list [expr {$x - $span - 0.57}] $y $body ring]
    }
    return $found
}

# Half width and half height of a MOS cell
proc mos_half {tag} {
    global mos_types
    lassign [dict get $mos_types $tag] kind w l nf
    set span [mos_span $tag]
    if {$kind eq "p"} {
        return [list [expr {$span + 0.835}] [expr {$w / 2.0 + 1.095}]]
    }
    return [list [expr {$span + 0.145}] [expr {$w / 2.0 + 0.44}]]
}

# ---- floorplan ----

# Four rows of transistors, each with a channel of met3 tracks above it, then a row of resistor
# segments, and the MIM capacitors on the right. A transistor terminal rises to its track on met2,
# a resistor terminal drops to the top channel on met4, a capacitor plate drops to its channel on
# met4, and nets that leave a channel run on met4 verticals in the spine at the left edge.

# Rows of {name type nets}, nets as D G S (and B for PMOS), placed left to right.
# Stage 1's units alternate INP and INN sides as A B B A A B B A between two dummies, so that
# both sides share one centroid.
set row(1) {
    dummy1  pair1   {VSS VSS VSS}
    x1a.m1  pair1   {O1N INP X1A_TAIL}
    x1a.m2  pair1   {O1P INN X1A_TAIL}
    x1b.m2  pair1   {O1P INN X1B_TAIL}
    x1b.m1  pair1   {O1N INP X1B_TAIL}
    x1c.m1  pair1   {O1N INP X1C_TAIL}
    x1c.m2  pair1   {O1P INN X1C_TAIL}
    x1d.m2  pair1   {O1P INN X1D_TAIL}
    x1d.m1  pair1   {O1N INP X1D_TAIL}
    dummy2  pair1   {VSS VSS VSS}
    x1a.m3  tail    {X1A_TAIL VBN VSS}
    x1b.m3  tail    {X1B_TAIL VBN VSS}
    x1c.m3  tail    {X1C_TAIL VBN VSS}
    x1d.m3  tail    {X1D_TAIL VBN VSS}
    m1      diode   {VCM VCM VT}
    m2      tail    {VT VBN VSS}
    m3      switch  {BP ISOLATEB INP}
    m4      switchp {BP ISOLATE INP VDD}
    m5      switch  {BN ISOLATEB INN}
    m6      switchp {BN ISOLATE INN VDD}
}

# Stages 2 to 5, then the offset loop: the sense pair side by side, the three W = 40 diodes and
# copy together, the keeper with its input pair side by side, its switch and the dummies, the main
# switches, the REF buffer and the auxiliary pair beside C_F
set row(2) {
    x2.m1   pair    {O2N O1P X2_TAIL}
    x2.m2   pair    {O2P O1N X2_TAIL}
    x2.m3   tail    {X2_TAIL VBN VSS}
    x3.m1   pair    {O3N O2P X3_TAIL}
    x3.m2   pair    {O3P O2N X3_TAIL}
    x3.m3   tail    {X3_TAIL VBN VSS}
    x4.m1   pair    {O4N O3P X4_TAIL}
    x4.m2   pair    {O4P O3N X4_TAIL}
    x4.m3   tail    {X4_TAIL VBN VSS}
    x5.m1   pair    {O5N O4P X5_TAIL}
    x5.m2   pair    {O5P O4N X5_TAIL}
    x5.m3   tail    {X5_TAIL VBN VSS}
    x6.m1   sense   {DA O5P ST}
    x6.m2   sense   {DB O5N ST}
    x6.m7   mirror  {DA DA VDDA VDDA}
    x6.m8   mirror  {DB DB VDDA VDDA}
    x6.m9   mirror  {NB DB VDDA VDDA}
    x6.m10  nbdiode {NB NB VSS}
    x6.m43  kmirror {KD KD VDDA VDDA}
    x6.m44  kmirror {K1 KD VDDA VDDA}
    x6.m46  kdrive  {KO K1 VDDA VDDA}
    x6.m41  kpair   {KD KO KS}
    x6.m42  kpair   {K1 CFP KS}
    x6.m45  ktail   {KS VBN VSS}
    x6.m47  ksink   {KO VBN VSS}
    x6.m48  keyn    {KO KEEP X}
    x6.m49  keyp    {KO KEEPB X VDD}
    x6.m76  dummyn  {KO MAINB KO}
    x6.m77  dummyp  {KO MAIN KO VDD}
    x6.m37  switch  {X MAIN CFP}
    x6.m38  switchp {X MAINB CFP VDD}
    x6.m39  switch  {REFB MAIN CFN}
    x6.m40  switchp {REFB MAINB CFN VDD}
    x6.m82  ksink   {REFB VBN VSS}
    x6.m80  ktail   {RS VBN VSS}
    x6.m77  kpair   {R1 REF RS}
    x6.m76  kpair   {RD REFB RS}
    x6.m81  kdrive  {REFB R1 VDDA VDDA}
    x6.m79  kmirror {R1 RD VDDA VDDA}
    x6.m78  kmirror {RD RD VDDA VDDA}
    x6.m50  aux     {O2P CFP AS1}
    x6.m51  aux     {O2N CFN AS2}
}

# The offset loop's logic on VDD, then the NMOS output copies, the N plate reference and the
# auxiliary tails
set row(3) {
    x6.m13  logicp  {SLEEPL SLEEPB VDD VDD}
    x6.m14  logicn  {SLEEPL SLEEPB VSS}
    x6.m15  logicn  {NB SLEEPL VSS}
    x6.m21  delayp  {ISOLATEDB ISOLATE VDD VDD}
    x6.m22  delayn  {ISOLATEDB ISOLATE VSS}
    x6.m23  logicp  {ISOLATED ISOLATEDB VDD VDD}
    x6.m24  logicn  {ISOLATED ISOLATEDB VSS}
    x6.m25  logicp  {MAIN ISOLATE VDD VDD}
    x6.m26  logicp  {MAIN ISOLATED VDD VDD}
    x6.m27  logicn  {MAIN ISOLATE MN}
    x6.m28  logicn  {MN ISOLATED VSS}
    x6.m29  logicp  {MAINB MAIN VDD VDD}
    x6.m30  logicn  {MAINB MAIN VSS}
    x6.m31  logicp  {KP ISOLATE VDD VDD}
    x6.m32  logicp  {KEEPB ISOLATED KP VDD}
    x6.m33  logicn  {KEEPB ISOLATE VSS}
    x6.m34  logicn  {KEEPB ISOLATED VSS}
    x6.m35  logicp  {KEEP KEEPB VDD VDD}
    x6.m36  logicn  {KEEP KEEPB VSS}
    x6.m72  switch  {NB MAIN NBG}
    x6.m73  switchp {NB MAINB NBG VDD}
    x6.m12  copyn   {X NBG XB}
    x6.m55  copyn   {XB NBG VSS}
    x6.m16  refp    {RP RP VDDA VDDA}
    x6.m18  refp    {REF RP VDDA VDDA}
    x6.m17  switch  {RP VBN VSS}
    x6.m19  refn    {REF REF RM}
    x6.m20  refn    {RM RM VSS}
    x6.m52  auxt    {AS1 VBN VSS}
    x6.m53  auxt    {AS2 VBN VSS}
}

# Both sense tail stacks, then the PMOS output copies
set row(4) {
    x6.m3   senset  {ST VBN STA}
    x6.m4   senset  {STA VBN STB}
    x6.m5   senset  {STB VBN STC}
    x6.m6   senset  {STC VBN VSS}
    x6.m56  senset  {ST VBN STD}
    x6.m57  senset  {STD VBN STE}
    x6.m58  senset  {STE VBN STF}
    x6.m59  senset  {STF VBN VSS}
    x6.m74  switch  {DA MAIN DAG}
    x6.m75  switchp {DA MAINB DAG VDD}
    x6.m11  copyp   {X DAG XA VDDA}
    x6.m54  copyp   {XA DAG VDDA VDDA}
}
set row_numbers {1 2 3 4}
set top_channel [lindex $row_numbers end]

# Tracks of each channel, bottom to top
# The C_F tracks lie between switch controls, which hold still in sleep, so that both plates
# couple alike.
set tracks(1) {VSS VBN X1A_TAIL X1B_TAIL X1C_TAIL X1D_TAIL O1N O1P INP INN VCM VT BP BN
    ISOLATEB ISOLATE VDD}
set tracks(2) {VSS VBN O1P O1N O2P O2N O3P O3N O4P O4N O5P O5N X2_TAIL X3_TAIL X4_TAIL X5_TAIL
    ST DA DB VDDA NB REF KD KS K1 KO X RD RS R1 REFB AS1 AS2 VDD KEEPB KEEP CFP MAIN CFN MAINB}
set tracks(3) {VSS VBN VDDA VDD SLEEPB SLEEPL NB ISOLATE ISOLATEDB ISOLATED MN MAIN MAINB KP KEEPB
    KEEP NBG X XB RP REF RM AS1 AS2}
set tracks(4) {VSS VBN VDDA VDD MAIN MAINB ST STA STB STC STD STE STF X DA DAG XA
    O1P O1N O2P O2N O3P O3N O4P O4N O5P O5N VCM BP BN AS1 AS2}

# Spine verticals, left to right, ports first
set spine {VDD VDDA VSS VBN INP INN ISOLATE ISOLATEB SLEEPB O1P O1N O2P O2N O3P O3N O4P O4N
    O5P O5N VCM BP BN DA ST X NB REF AS1 AS2 MAIN MAINB KEEP KEEPB}
set ports {VDD VDDA VSS VBN INP INN ISOLATE ISOLATEB SLEEPB O1P O1N O2P O2N O3P O3N O4P O4N O5P O5N}

# Inner nets that benches probe, with the flat schematic name each keeps after extraction
set inner_labels {VCM VCM BP BP BN BN CFP X6_CFP CFN X6_CFN X X6_X AS1 X6_AS1 AS2 X6_AS2
    X1A_TAIL X1A_TAIL X1B_TAIL X1B_TAIL X1C_TAIL X1C_TAIL X1D_TAIL X1D_TAIL
    X2_TAIL X2_TAIL X3_TAIL X3_TAIL X4_TAIL X4_TAIL X5_TAIL X5_TAIL}

set spine_x0 1.0
set row_x0 [expr {$spine_x0 + $pitch_spine * [llength $spine] + 4.0}]

proc spine_x {net} {
    global spine spine_x0 pitch_spine
    return [expr {$spine_x0 + $pitch_spine * [lsearch -exact $spine $net]}]
}

proc track_y {channel net} {
    global tracks channel_y pitch_track
    set index [lsearch -exact $tracks($channel) $net]
    if {$index < 0} {
        fail "net $net has no track in channel $channel"
    }
    return [expr {$channel_y($channel) + $pitch_track * ($index + 0.5)}]
}

# Note where a net reaches a channel, for the track's extent and the spine
proc reach {channel net x} {
    global reached
    lappend reached($channel,$net) $x
}

# Substrate tap strip with met1 along it, tied to the VSS spine
proc tap_strip {y x_end} {
    set x_vss [spine_x VSS]
    box [grid [expr {$x_vss - 0.8}]]um [grid [expr {$y - 0.085}]]um [grid $x_end]um [grid [expr {$y + 0.085}]]um
    sky130::subconn_draw
    rect li [expr {$x_vss - 0.8}] [expr {$y - 0.085}] $x_end [expr {$y + 0.5}]
    box [grid [expr {$x_vss - 0.8}]]um [grid [expr {$y + 0.2}]]um [grid $x_end]um [grid [expr {$y + 0.37}]]um
    sky130::mcon_draw
    stack_m1_m4 $x_vss [expr {$y + 0.285 + 0.6}]
    lappend ::vss_taps [expr {$y + 0.285 + 1.2}]
}

# Place a row of MOS above y_base; returns the top of the row
proc place_row {number y_base} {
    global row cell mos_types row_x0 terminals row_end
    set max_half 0
    foreach {name tag nets} $row($number) {
        set max_half [expr {max($max_half, [lindex [mos_half $tag] 1])}]
    }
    set y [grid [expr {$y_base + 1.0 + $max_half}]]
    set x $row_x0
    set previous ""
    set terminals($number) {}
    foreach {name tag nets} $row($number) {
        lassign [mos_half $tag] half_w half_h
        lassign [dict get $mos_types $tag] kind w l nf
        if {$previous ne ""} {
            set x [expr {$x + (($kind eq "p" || $previous eq "p") ? 2.5 : 1.5)}]
        }
        set cx [grid [expr {$x + $half_w}]]
        box ${cx}um ${y}um ${cx}um ${y}um
        getcell $cell($tag) child 0 0 parent ${cx}um ${y}um
        foreach terminal [mos_terminals $tag $cx $y $nets] {
            lappend terminals($number) [concat $terminal [list $name]]
        }
        # Join the gate contacts of the two fingers
        set gate_y [expr {$y + [mos_gate_y $tag]}]
        if {$nf == 2} {
            set p [expr {$l + 0.29}]
            rect m1 [expr {$cx - $p / 2}] [expr {$gate_y - 0.115}] [expr {$cx + $p / 2}] [expr {$gate_y + 0.115}]
        }
        set jog [mos_gate_jog $tag]
        if {$jog > 0} {
            rect m1 $cx [expr {$gate_y - 0.115}] [expr {$cx + $jog + 0.13}] [expr {$gate_y + 0.115}]
        }
        # Extend the bottom gate contact of an L = 0.15 device, which is under the met1 area rule
        if {$l < 0.2} {
            set bottom_y [expr {2 * $y - $gate_y}]
            rect m1 [expr {$cx - 0.145}] [expr {$bottom_y - 0.28}] [expr {$cx + 0.145}] [expr {$bottom_y + 0.115}]
        }
        set x [expr {$cx + $half_w}]
        set previous $kind
    }
    set row_end($number) $x
    return [expr {$y + $max_half + 0.6}]
}

# Take each terminal of a row up to its track on met2
proc wire_row {number} {
    global terminals
    foreach terminal $terminals($number) {
        lassign $terminal x y net role name
        set y_track [track_y $number $net]
        if {$role eq "ring"} {
            via mcon $x [expr {$y - 0.3}]
            rect m1 [expr {$x - 0.13}] [expr {$y - 0.3}] [expr {$x + 0.13}] [expr {$y + 0.3}]
            set y [expr {$y + 0.3}]
        }
        if {$role eq "narrow"} {
            via1_upright $x $y
        } else {
            via via1 $x $y
        }
        rect m2 [expr {$x - 0.13}] $y [expr {$x + 0.13}] $y_track
        via via2 $x $y_track
        reach $number $net $x
    }
}

# ---- resistors ----

# Place one segment with its bottom at y_base; returns the bottom and top head centres
proc segment {tag x y_base} {
    global cell res_types
    set l [lindex [dict get $res_types $tag] 1]
    set x [grid $x]
    set cy [grid [expr {$y_base + ($l + 4.16) / 2.0}]]
    box ${x}um ${cy}um ${x}um ${cy}um
    getcell $cell(r_$tag) child 0 0 parent ${x}um ${cy}um
    return [list [expr {$y_base + 1.08}] [expr {$y_base + $l + 3.08}]]
}

# Join heads on met1
proc link_m1 {x1 x2 y} {
    rect m1 [expr {$x1 - 0.125}] [expr {$y - 0.3}] [expr {$x2 + 0.125}] [expr {$y + 0.3}]
}

# Join two heads on met2, over the heads between them
proc jump_m2 {x1 x2 y} {
    via via1 $x1 $y
    via via1 $x2 $y
    rect m2 $x1 [expr {$y - 0.13}] $x2 [expr {$y + 0.13}]
}

# A head that leaves the row: up to met4, then a met4 stub down to the channel below
proc terminal {x y net} {
    global res_terminals
    stack_m1_m4 $x $y
    lappend res_terminals [list $x [expr {$y + 0.6}] $net]
}

# A serpentine of n segments from x, its first bottom head on a net; returns its free head
proc serpentine {tag x y_base n first} {
    set free [serpentine_tail $tag $x $y_base $n]
    terminal $x [expr {$y_base + 1.08}] $first
    return $free
}

# Loads of one stage: R_L sides interdigitated as A B B A, then the R_CM serpentine
proc stage_loads {x y_base outn outp cm_tag cm_count} {
    global pitch_res
    set xs {}
    for {set i 0} {$i < 4} {incr i} {
        lappend xs [expr {$x + $i * $pitch_res}]
    }
    lassign $xs a0 b0 b1 a1
    foreach name {a0 b0 b1 a1} {
        set head($name) [segment load [set $name] $y_base]
    }
    set bottom [lindex $head(a0) 0]
    set top [lindex $head(a0) 1]
    jump_m2 $a0 $a1 $top
    link_m1 $b0 $b1 $top
    terminal $a0 $bottom $outn
    terminal $b0 $bottom $outp
    # B1, A1 and the first R_CM segment meet at the stage's CM node
    set cm_x [expr {$x + 4 * $pitch_res}]
    link_m1 $b1 $cm_x $bottom
    set free [serpentine_tail $cm_tag $cm_x $y_base $cm_count]
    terminal {*}$free VDDA
    return [expr {$cm_x + $cm_count * $pitch_res}]
}

# A serpentine whose first bottom head the caller joins; returns the last segment's free head as {x y}
proc serpentine_tail {tag x y_base n} {
    global pitch_res
    set heads {}
    for {set i 0} {$i < $n} {incr i} {
        lappend heads [segment $tag [expr {$x + $i * $pitch_res}] $y_base]
    }
    for {set i 0} {$i < $n - 1} {incr i} {
        set side [expr {$i % 2 == 0 ? 1 : 0}]
        link_m1 [expr {$x + $i * $pitch_res}] [expr {$x + ($i + 1) * $pitch_res}] \
            [lindex $heads $i $side]
    }
    set last [expr {$n - 1}]
    set side [expr {$n % 2 == 0 ? 0 : 1}]
    return [list [expr {$x + $last * $pitch_res}] [lindex $heads $last $side]]
}

# ---- capacitors ----

# Half width and half height of a MIM unit, whose bottom plate overhangs the capacitor
proc mim_half {tag} {
    global mim_types
    lassign [dict get $mim_types $tag] w l
    return [list [expr {$w / 2.0 + 0.93}] [expr {$l / 2.0 + 0.2}]]
}

# Place a column of MIM units centred at x and ys, and take both plates down to their tracks on met4
proc mim_column {tag x ys top bottom channel} {
    global cell mim_types
    lassign [dict get $mim_types $tag] w l
    foreach y $ys {
        box ${x}um ${y}um ${x}um ${y}um
        getcell $cell(c_$tag) child 0 0 parent ${x}um ${y}um
    }
    set y_top [expr {[tcl::mathfunc::max {*}$ys] + $l / 2.0}]

    # Run a wide strip over the top plates
    set x_top [expr {$x - 0.73}]
    set y_track [track_y $channel $top]
    rect m4 [expr {$x_top - 1.0}] $y_track [expr {$x_top + 1.0}] $y_top
    via via3 $x_top $y_track
    reach $channel $top $x_top

    # Extend the cell's own bottom plate strip
    set x_bottom [expr {$x + $w / 2.0 + 0.67}]
    set y_track [track_y $channel $bottom]
    rect m4 [expr {$x_bottom - 0.24}] $y_track [expr {$x_bottom + 0.24}] [expr {$y_top + 0.14}]
    via via3 $x_bottom $y_track
    reach $channel $bottom $x_bottom
}

# ---- build ----

puts "la_core: placing transistor rows"
set vss_taps {}
set y 0.0
foreach number $row_numbers {
    set tap_y [expr {$y + 0.5}]
    set top [place_row $number [expr {$tap_y + 0.8}]]
    tap_strip $tap_y [expr {$row_end($number) + 1.0}]
    # Tap a tall row on top as well, so that no n-diffusion lies 15 um from a tap (LU.2)
    if {$top - $tap_y > 16.0} {
        tap_strip [expr {$top + 0.2}] [expr {$row_end($number) + 1.0}]
        set top [expr {$top + 2.4}]
    }
    set channel_y($number) $top
    set y [expr {$top + $pitch_track * [llength $tracks($number)] + 0.6}]
}
foreach number $row_numbers {
    wire_row $number
}

puts "la_core: placing resistors"
set res_terminals {}
set y_res [expr {$y + 2.0}]
set x $row_x0
foreach slice {x1a x1b x1c x1d} {
    set x [expr {[stage_loads $x $y_res O1N O1P cm 4] + 1.8}]
}
set x [expr {[stage_loads $x $y_res O2N O2P cm2 3] + 1.8}]
foreach {outn outp} {O3N O3P O4N O4P O5N O5P} {
    set x [expr {[stage_loads $x $y_res $outn $outp cm 4] + 1.8}]
}

# VCM replica: R1 serpentine to VR, then R2 and R3 in parallel to VCM as R2 R3 R3 R2
set vr [serpentine cm $x $y_res 4 VDDA]
set x2 [expr {$x + 4 * $pitch_res}]
foreach name {r2a r3a r3b r2b} offset {0 1 2 3} {
    set head($name) [segment vcm [expr {$x2 + $offset * $pitch_res}] $y_res]
}
set bottom [lindex $head(r2a) 0]
set top [lindex $head(r2a) 1]
link_m1 [lindex $vr 0] [expr {$x2 + $pitch_res}] $bottom
jump_m2 $x2 [expr {$x2 + 3 * $pitch_res}] $top
link_m1 [expr {$x2 + $pitch_res}] [expr {$x2 + 2 * $pitch_res}] $top
link_m1 [expr {$x2 + 2 * $pitch_res}] [expr {$x2 + 3 * $pitch_res}] $bottom
terminal [expr {$x2 + 3 * $pitch_res}] $bottom VCM
set x [expr {$x2 + 4 * $pitch_res + 3.0}]

# R_IN, fourteen segments each
set end [serpentine rin $x $y_res 14 VCM]
terminal {*}$end BP
set x [expr {$x + 14 * $pitch_res + 1.8}]
set end [serpentine rin $x $y_res 14 VCM]
terminal {*}$end BN
set x [expr {$x + 14 * $pitch_res + 1.8}]

# Degeneration resistor of the auxiliary pair
set heads {}
foreach tag {aux aux aux2} i {0 1 2} {
    lappend heads [segment $tag [expr {$x + $i * $pitch_res}] $y_res]
}
link_m1 $x [expr {$x + $pitch_res}] [lindex $heads 0 1]
link_m1 [expr {$x + $pitch_res}] [expr {$x + 2 * $pitch_res}] [lindex $heads 1 0]
terminal $x [lindex $heads 0 0] AS1
terminal [expr {$x + 2 * $pitch_res}] [lindex $heads 2 1] AS2
set res_end [expr {$x + 3 * $pitch_res}]

# Drop each resistor terminal to its track
foreach stub $res_terminals {
    lassign $stub x y net
    set y_track [track_y $top_channel $net]
    rect m4 [expr {$x - 0.15}] $y_track [expr {$x + 0.15}] $y
    via via3 $x $y_track
    reach $top_channel $net $x
}

puts "la_core: placing the capacitors"
# The keeper's and the REF buffer's Miller capacitors and the delay capacitor stand right of the
# rows, above the channels they come down to. C_F is two columns of four 50 um units further
# right, CFP then CFN, above channel 2, whose tracks reach no farther than the small capacitors,
# so no m3 track runs under C_F.
set right 0
foreach number $row_numbers {
    set right [expr {max($right, $row_end($number))}]
}
set right [expr {max($right, $res_end)}]
set x [expr {$right + 4.0}]
foreach {tag top bottom channel} {miller K1 KO 2 miller R1 REFB 2 delay ISOLATEDB VSS 3} {
    lassign [mim_half $tag] half_w half_h
    set cx [grid [expr {$x + $half_w}]]
    set cy [grid [expr {$y_res + $half_h + 1.0}]]
    mim_column $tag $cx [list $cy] $top $bottom $channel
    set x [expr {$cx + $half_w + 3.0}]
}

set cap_x(CFP) [grid [expr {$x + 1.0 + [lindex [mim_half cf] 0]}]]
set cap_x(CFN) [grid [expr {$cap_x(CFP) + 54.5}]]
set cap_y0 [grid [expr {$channel_y(2) + $pitch_track * [llength $tracks(2)] + 28.0}]]
foreach net {CFP CFN} {
    set ys {}
    for {set i 0} {$i < 4} {incr i} {
        lappend ys [expr {$cap_y0 + 53.0 * $i}]
    }
    mim_column cf $cap_x($net) $ys $net VSS 2
}

puts "la_core: drawing tracks and spine"
foreach number $row_numbers {
    set names($number) {}
    foreach key [array names reached $number,*] {
        lappend names($number) [lindex [split $key ,] 1]
    }
}
foreach net $spine {
    set spine_ys($net) {}
}
set spine_ys(VSS) $vss_taps
foreach number $row_numbers {
    foreach net $names($number) {
        set xs $reached($number,$net)
        set y_track [track_y $number $net]
        if {[lsearch -exact $spine $net] >= 0} {
            lappend xs [spine_x $net]
            via via3 [spine_x $net] $y_track
            lappend spine_ys($net) $y_track
        } elseif {[llength $xs] < 2} {
            fail "net $net reaches channel $number once and is not in the spine"
        }
        # As tall as the via pads, which leave notches in a thinner track
        rect m3 [expr {[tcl::mathfunc::min {*}$xs] - 0.21}] [expr {$y_track - 0.17}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.21}] [expr {$y_track + 0.17}]
    }
}

# Every net that reaches two channels must run in the spine
set all_names {}
foreach number $row_numbers {
    lappend all_names {*}$names($number)
}
foreach net [lsort -unique $all_names] {
    set count 0
    foreach number $row_numbers {
        if {[lsearch -exact $names($number) $net] >= 0} {
            incr count
        }
    }
    if {$count > 1 && [lsearch -exact $spine $net] < 0} {
        fail "net $net reaches $count channels but has no spine"
    }
}

foreach net $spine {
    if {[llength $spine_ys($net)] == 0} {
        fail "spine net $net reaches no channel"
    }
    set x [spine_x $net]
    rect m4 [expr {$x - 0.15}] [expr {[tcl::mathfunc::min {*}$spine_ys($net)] - 0.6}] \
        [expr {$x + 0.15}] [expr {[tcl::mathfunc::max {*}$spine_ys($net)] + 0.6}]
    set spine_top($net) [tcl::mathfunc::max {*}$spine_ys($net)]
}

puts "la_core: labelling"
foreach net $ports {
    set x [spine_x $net]
    set y $spine_top($net)
    box [grid [expr {$x - 0.1}]]um [grid [expr {$y - 0.1}]]um [grid [expr {$x + 0.1}]]um [grid [expr {$y + 0.1}]]um
    label $net center m4
}
foreach {net text} $inner_labels {
    set placed 0
    foreach number $row_numbers {
        if {!$placed && [info exists reached($number,$net)]} {
            set x [tcl::mathfunc::min {*}$reached($number,$net)]
            set y [track_y $number $net]
            box [grid [expr {$x - 0.1}]]um [grid [expr {$y - 0.1}]]um [grid [expr {$x + 0.1}]]um [grid [expr {$y + 0.1}]]um
            label $text center m3
            set placed 1
        }
    }
    if {!$placed} {
        fail "inner net $net has no track to label"
    }
}

puts "la_core: writing la_core.mag and la_core.gds"
cellname delete "(UNNAMED)"
select top cell
writeall force
gds write la_core
select top cell
lassign [box values] x1 y1 x2 y2
puts [format "la_core: bounding box %.2f x %.2f um" [expr {($x2 - $x1) * 0.005}] [expr {($y2 - $y1) * 0.005}]]
quit -noprompt
