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

# Step from met1 at y - 0.6 to met4 at y + 0.6, with no cut stacked on another
proc stack_m1_m4 {x y} {
    via via1 $x [expr {$y - 0.6}]
    rect m2 [expr {$x - 0.14}] [expr {$y - 0.6}] [expr {$x + 0.14}] $y
    via via2 $x $y
    rect m3 [expr {$x - 0.19}] $y [expr {$x + 0.19}] [expr {$y + 0.6}]
    via via3 $x [expr {$y + 0.6}]
}

# ---- device cells ----

# kind W L fingers; PMOS get the kit's n-tap ring, NMOS sit on the row's tap strip
set mos_types {
    pair1   {n 25   4  2}
    pair    {n 10   4  2}
    diode   {n 10   1  2}
    tail    {n 4    4  1}
    switch  {n 0.42 4  1}
    switchp {p 0.42 4  1}
    sense   {n 2    2  1}
    senset  {n 0.42 18 1}
    load    {p 5    1  1}
    copy    {p 0.42 18 1}
    refp    {p 1    2  1}
    refn    {n 2    1  1}
    auxt    {n 1    10 1}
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
    lassign $spec kind w l nf
    set model [expr {$kind eq "n" ? "nfet_01v8" : "pfet_01v8"}]
    set cell($tag) [magic::gencell_makecell sky130::sky130_fd_pr__$model \
        w $w l $l nf $nf m 1 guard [expr {$kind eq "p"}]]
}
foreach {tag spec} $res_types {
    lassign $spec model l
    set cell(r_$tag) [magic::gencell_makecell sky130::sky130_fd_pr__${model}_0p35 \
        w 0.35 l $l nx 1 m 1 guard 0]
}
# 50 um exceeds the generator's dialog limit of 30 um, so its check is skipped; the rule decks have no maximum
set cell(cap) [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 50 l 50 nx 1 ny 1]

# Open the top cell after the generators, which leave another cell in edit
load la_core
select top cell
edit

# ---- MOS geometry ----

# The offsets are those of the kit's MOS generator at these sizes; LVS finds any that move.
# Terminals of a MOS centred at (x, y): {x y net role}, the stripes, the gate and a PMOS ring
proc mos_terminals {tag x y nets} {
    global mos_types
    lassign [dict get $mos_types $tag] kind w l nf
    lassign $nets drain gate source body
    set p [expr {$l + 0.29}]
    set stripe_y [expr {$y + max(0.0, $w / 2.0 - 0.35)}]
    if {$nf == 1} {
        set found [list [list [expr {$x - $p / 2}] $stripe_y $drain stripe] \
                       [list [expr {$x + $p / 2}] $stripe_y $source stripe]]
        set gate_x $x
    } else {
        set found [list [list [expr {$x - $p}] $stripe_y $drain stripe] \
                       [list $x $stripe_y $source stripe] \
                       [list [expr {$x + $p}] $stripe_y $drain stripe]]
        set gate_x [expr {$x - $p / 2}]
    }
    set gate_y [expr {$y + $w / 2.0 + ($kind eq "n" ? 0.275 : 0.32)}]
    lappend found [list $gate_x $gate_y $gate gate]
    if {$kind eq "p"} {
        lappend found [list [expr {$x - $l / 2.0 - 0.715}] $y $body ring]
    }
    return $found
}

# Half width and half height of a MOS cell
proc mos_half {tag} {
    global mos_types
    lassign [dict get $mos_types $tag] kind w l nf
    if {$kind eq "p"} {
        return [list [expr {$l / 2.0 + 0.98}] [expr {$w / 2.0 + 1.095}]]
    }
    set p [expr {$l + 0.29}]
    return [list [expr {$nf == 1 ? $p / 2 + 0.145 : $p + 0.145}] [expr {$w / 2.0 + 0.44}]]
}

# ---- floorplan ----

# Three rows of transistors, each with a channel of met3 tracks above it, then a row of resistor
# segments and C_F on the right. A transistor terminal rises to its track on met2, a resistor
# terminal drops to the top channel on met4, and nets that leave a channel run on met4 verticals
# in the spine at the left edge.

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

# Stages 2 to 5, then the offset loop with its auxiliary pair at the end, beside C_F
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
    x6.m7   load    {DA DA VDDA VDDA}
    x6.m1   sense   {DA O5P ST}
    x6.m2   sense   {DB O5N ST}
    x6.m8   load    {DB DB VDDA VDDA}
    x6.m11  switch  {NB NB VSS}
    x6.m12  switch  {X NB VSS}
    x6.m13  refp    {RP RP VDDA VDDA}
    x6.m23  refp    {REF RP VDDA VDDA}
    x6.m14  switch  {RP VBN VSS}
    x6.m24  refn    {REF REF RM}
    x6.m25  refn    {RM RM VSS}
    x6.m21  auxt    {AS1 VBN VSS}
    x6.m22  auxt    {AS2 VBN VSS}
    x6.m15  switch  {X ISOLATEB CFP}
    x6.m16  switchp {X ISOLATE CFP VDD}
    x6.m17  switch  {REF ISOLATEB CFN}
    x6.m18  switchp {REF ISOLATE CFN VDD}
    x6.m19  sense   {O2P CFP AS1}
    x6.m20  sense   {O2N CFN AS2}
}

# The offset loop's long series devices
set row(3) {
    x6.m3   senset  {ST VBN STA}
    x6.m4   senset  {STA VBN STB}
    x6.m5   senset  {STB VBN STC}
    x6.m6   senset  {STC VBN VSS}
    x6.m9   copy    {X DA XA1 VDDA}
    x6.m26  copy    {XA1 DA XA2 VDDA}
    x6.m27  copy    {XA2 DA VDDA VDDA}
    x6.m10  copy    {NB DB NB1 VDDA}
    x6.m28  copy    {NB1 DB NB2 VDDA}
    x6.m29  copy    {NB2 DB VDDA VDDA}
}

# Tracks of each channel, bottom to top
set tracks(1) {VSS VBN X1A_TAIL X1B_TAIL X1C_TAIL X1D_TAIL O1N O1P INP INN VCM VT BP BN
    ISOLATEB ISOLATE VDD}
set tracks(2) {VSS VBN O1P O1N O2P O2N O3P O3N O4P O4N O5P O5N X2_TAIL X3_TAIL X4_TAIL X5_TAIL
    DA DB ST VDDA NB X RP REF RM AS1 AS2 ISOLATEB CFP ISOLATE CFN VDD}
set tracks(3) {VSS VBN VDDA ST STA STB STC X DA XA1 XA2 NB DB NB1 NB2
    O1P O1N O2P O2N O3P O3N O4P O4N O5P O5N VCM BP BN AS1 AS2}

# Spine verticals, left to right, ports first
set spine {VDD VDDA VSS VBN INP INN ISOLATE ISOLATEB O1P O1N O2P O2N O3P O3N O4P O4N
    O5P O5N VCM BP BN DA DB ST X NB AS1 AS2}
set ports {VDD VDDA VSS VBN INP INN ISOLATE ISOLATEB O1P O1N O2P O2N O3P O3N O4P O4N O5P O5N}

# Inner nets that benches probe, with the flat schematic name each keeps after extraction
set inner_labels {VCM VCM BP BP BN BN CFP X6_CFP CFN X6_CFN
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
        if {$nf == 2} {
            set p [expr {$l + 0.29}]
            set gate_y [expr {$y + $w / 2.0 + 0.275}]
            rect m1 [expr {$cx - $p / 2}] [expr {$gate_y - 0.115}] [expr {$cx + $p / 2}] [expr {$gate_y + 0.115}]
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
        via via1 $x $y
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

# ---- build ----

puts "la_core: placing transistor rows"
set vss_taps {}
set y 0.0
foreach number {1 2 3} {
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
foreach number {1 2 3} {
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
    set y_track [track_y 3 $net]
    rect m4 [expr {$x - 0.15}] $y_track [expr {$x + 0.15}] $y
    via via3 $x $y_track
    reach 3 $net $x
}

puts "la_core: placing C_F"
# Two columns of four 50 um units, CFP then CFN, beside the aux pair and above channel 2, whose
# tracks they come down to. The C_F tracks lie between nets that hold still in sleep, to keep
# both plates' coupling alike.
set right 0
foreach number {1 2 3} {
    set right [expr {max($right, $row_end($number))}]
}
set right [expr {max($right, $res_end)}]
set cap_x(CFP) [grid [expr {$right + 30.0}]]
set cap_x(CFN) [grid [expr {$cap_x(CFP) + 54.5}]]
set cap_y0 [grid [expr {$channel_y(2) + $pitch_track * [llength $tracks(2)] + 28.0}]]
foreach net {CFP CFN} {
    for {set i 0} {$i < 4} {incr i} {
        set cy [expr {$cap_y0 + 53.0 * $i}]
        box $cap_x($net)um ${cy}um $cap_x($net)um ${cy}um
        getcell $cell(cap) child 0 0 parent $cap_x($net)um ${cy}um
    }
    set cap_top [expr {$cap_y0 + 53.0 * 3 + 25.0}]
    # Take the top plates down to the net's track
    set x_top [expr {$cap_x($net) - 0.73}]
    set y_track [track_y 2 $net]
    rect m4 [expr {$x_top - 1.0}] $y_track [expr {$x_top + 1.0}] $cap_top
    via via3 $x_top $y_track
    reach 2 $net $x_top
    # Take the bottom plates down to VSS from the cell's own met4 strip
    set x_bottom [expr {$cap_x($net) + 25.67}]
    set y_track [track_y 2 VSS]
    rect m4 [expr {$x_bottom - 0.24}] $y_track [expr {$x_bottom + 0.24}] [expr {$cap_top + 0.14}]
    via via3 $x_bottom $y_track
    reach 2 VSS $x_bottom
}

puts "la_core: drawing tracks and spine"
foreach number {1 2 3} {
    set names($number) {}
    foreach key [array names reached $number,*] {
        lappend names($number) [lindex [split $key ,] 1]
    }
}
foreach net $spine {
    set spine_ys($net) {}
}
set spine_ys(VSS) $vss_taps
foreach number {1 2 3} {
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
foreach net [lsort -unique [concat $names(1) $names(2) $names(3)]] {
    set count 0
    foreach number {1 2 3} {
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
    foreach number {1 2 3} {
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
