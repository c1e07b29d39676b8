# trova_comparator, mirror-symmetric about x = 0 with P1, Q2 and OUTP on the left; M10, the trims
# and the gate tracks of M31 and M41 are not

drc off
snap internal
load trova_comparator

# Helpers

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc twin {layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    rect $layer [expr {-$x2}] $y1 [expr {-$x1}] $y2
}

# Device with its diffusion centred on (x, y). A gate contact on one side
# only shifts the generated cell by the offset below. Cover and sd_cover are
# the kit's gate and source/drain contact coverage in percent.
proc device {name model w l x y {contacts both} {turn 0} {cover 100} {sd_cover 100}} {
    set top [expr {$contacts ne "bottom"}]
    set bottom [expr {$contacts ne "top"}]
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$model $name w $w l $l nf 1 guard 0 topc $top botc $bottom \
        polycov $cover viagate $cover diffcov $sd_cover viasrc $sd_cover viadrn $sd_cover
    if {$turn} {
        select cell $name
        clockwise 90
    }
    set offset [expr {[string match nfet* $model] ? 0.155 : 0.095}]
    switch $contacts {
        top {set y [expr {$y + $offset}]}
        bottom {set y [expr {$y - $offset}]}
    }
    select cell $name
    set size [box size]
    set x0 [expr {round($x * 200) - [lindex $size 0] / 2}]
    set y0 [expr {round($y * 200) - [lindex $size 1] / 2}]
    move to $x0 $y0
    select clear
}

proc pair {name model w l x y {contacts both} {cover 100} {turn 0} {sd_cover 100}} {
    device ${name}_left $model $w $l [expr {-$x}] $y $contacts $turn $cover $sd_cover
    device ${name}_right $model $w $l $x $y $contacts $turn $cover $sd_cover
}

# Via 1 on a vertical (v) or horizontal (h) piece of metal 1
proc via1 {x y {along v}} {
    set dx [expr {$along eq "h" ? 0.16 : 0.13}]
    set dy [expr {$along eq "h" ? 0.13 : 0.16}]
    rect m1 [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect m2 [expr {$x - 0.185}] [expr {$y - 0.14}] [expr {$x + 0.185}] [expr {$y + 0.14}]
    rect m3 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
}

proc track {x1 x2 y} {
    rect m2 $x1 [expr {$y - 0.13}] $x2 [expr {$y + 0.13}]
}

proc riser {x y1 y2} {
    rect m3 [expr {$x - 0.17}] $y1 [expr {$x + 0.17}] $y2
}

proc stub {x y1 y2 {width 0.29}} {
    rect m1 [expr {$x - $width / 2}] [expr {min($y1, $y2)}] [expr {$x + $width / 2}] [expr {max($y1, $y2)}]
}

proc twin_via1 {x y {along v}} {via1 $x $y $along; via1 [expr {-$x}] $y $along}
proc twin_via2 {x y} {via2 $x $y; via2 [expr {-$x}] $y}
proc twin_track {x1 x2 y} {track $x1 $x2 $y; track [expr {-$x2}] [expr {-$x1}] $y}
proc twin_riser {x y1 y2} {riser $x $y1 $y2; riser [expr {-$x}] $y1 $y2}
proc twin_stub {x y1 y2 {width 0.29}} {stub $x $y1 $y2 $width; stub [expr {-$x}] $y1 $y2 $width}

# Substrate or well tap along a rail, with its metal 1
proc tap {kind y x1 x2} {
    set diffusion [expr {$kind eq "p" ? "psd" : "nsd"}]
    set contact [expr {$kind eq "p" ? "psc" : "nsc"}]
    rect $diffusion $x1 [expr {$y - 0.205}] $x2 [expr {$y + 0.205}]
    rect $contact [expr {$x1 + 0.12}] [expr {$y - 0.085}] [expr {$x2 - 0.12}] [expr {$y + 0.085}]
    rect li [expr {$x1 + 0.04}] [expr {$y - 0.085}] [expr {$x2 - 0.04}] [expr {$y + 0.085}]
    rect viali [expr {$x1 + 0.1}] [expr {$y - 0.085}] [expr {$x2 - 0.1}] [expr {$y + 0.085}]
    rect m1 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
}

# Columns and tracks of one ABBA row, drains facing across the gap between
# the inner and outer device. The Q and P tracks both span the two halves and
# both risers, so that neither is the longer.
proc track_block {centre tail_ys q_y p_y q_riser p_riser {far ""}} {
    global inner outer
    set tail_in [expr {$inner - 0.645}]
    set q_column [expr {$inner + 0.645}]
    set p_column [expr {$outer - 0.645}]
    set tail_out [expr {$outer + 0.645}]
    foreach {x ys} [list $tail_in $tail_ys $q_column $q_y $p_column $p_y $tail_out $tail_ys] {
        if {$far ne ""} {
            set end $far
        } elseif {[lindex $ys 0] > $centre} {
            set end [expr {[tcl::mathfunc::max {*}$ys] + 0.16}]
        } else {
            set end [expr {[tcl::mathfunc::min {*}$ys] - 0.16}]
        }
        twin_stub $x $centre $end 0.23
        foreach y $ys {
            twin_via1 $x $y
        }
    }
    foreach y $tail_ys {
        track [expr {-$tail_out - 0.16}] [expr {$tail_out + 0.16}] $y
    }
    set end [expr {max($p_column + 0.16, abs($q_riser) + 0.185, abs($p_riser) + 0.185)}]
    track -$end $end $q_y
    track -$end $end $p_y
    via2 $q_riser $q_y
    via2 $p_riser $p_y
}

# Rows and levels (um). The sub pair sits right under the main pair, so that
# the eight input gates meet in one channel between them; the parallel
# devices sit on the main pair's columns above it.
set inner 1.0
set outer 3.0
set dummy_x 5.0
set main_y 0.0
set sub_y -4.135
set row2_y 3.9
set rail_vdd_low -8.65
set rail_vss_mid 7.5
set edge 8.4

# The input pairs get the smallest gate contacts the kit draws. They and the
# latch devices that drive OUTP and OUTN get source and drain contacts over
# half their width: the fringe from gate to contact is most of what the
# layout adds to INP and INN, and much of what it adds between OUTP and OUTN.
# The extra source and drain resistance is negligible at these currents.
set gate_cover 10
set pair_cover 50

# Trims that even out the wiring of each pair, set from the extracted netlist
set p1_trim 0.9
set p2_trim 2.6
set inn_trim 4.5
set outn_trim 0.415

# Levels
set gate_main [expr {$main_y - 1.275}]
set gate_sub [expr {$sub_y + 2.32}]
set q1_y [expr {$main_y + 1.95}]
set main_tail_y [list [expr {$main_y + 1.45}] [expr {$main_y + 2.95}]]
set p1_y [expr {$main_y + 2.45}]
set p2_y [expr {$sub_y - 2.565}]
set sub_tail_y [expr {$sub_y - 3.065}]
set q2_y [expr {$sub_y - 3.565}]
set gate_low [expr {$row2_y + 0.775}]
set gate_high [expr {$row2_y + 1.575}]
set reset_y [expr {$gate_low + 0.22}]
set tail_link [expr {$row2_y + 2.0}]
set tail_y [expr {$row2_y + 2.55}]
set tail_gate_y [expr {$tail_y + 0.1}]
set jog_y [expr {$row2_y + 2.05}]
set reset_x 6.5
set sub_riser 2.0
set main_riser 4.0
set clkb_edge 7.54

# Main pair, ABBA with dummies: M01 outer, M02 inner, gate contacts facing the channel
pair xm01 nfet_01v8 2 1 $outer $main_y bottom $gate_cover 0 $pair_cover
pair xm02 nfet_01v8 2 1 $inner $main_y bottom $gate_cover 0 $pair_cover
pair xdummy_main nfet_01v8 2 1 $dummy_x $main_y top

# Sub pair, ABBA with dummies: M11 outer, M12 inner, gate contacts facing the channel
pair xm11 pfet_01v8_lvt 4 1 $outer $sub_y top $gate_cover 0 $pair_cover
pair xm12 pfet_01v8_lvt 4 1 $inner $sub_y top $gate_cover 0 $pair_cover
pair xdummy_sub pfet_01v8_lvt 4 1 $dummy_x $sub_y bottom

# Parallel devices on the main pair's columns: M31 over M01, M41 over M02
pair xm31 nfet_01v8 1 1 $outer $row2_y top $gate_cover
pair xm41 nfet_01v8 1 1 $inner $row2_y top $gate_cover
pair xdummy_parallel nfet_01v8 1 1 $dummy_x $row2_y top

# Main tail and the P2/Q2 reset
device xm00 nfet_01v8 1 0.5 0 $tail_y both 1
pair xm13 nfet_01v8 0.42 0.15 $reset_x $reset_y both 100 1

# Rails, taps and wells
tap n $rail_vdd_low -$edge $edge
tap p $rail_vss_mid -$edge $edge
rect nwell [expr {-$edge - 0.2}] [expr {$rail_vdd_low - 0.55}] [expr {$edge + 0.2}] [expr {$sub_y + 2.5}]

# Dummies tied to their rails
twin m1 [expr {$dummy_x - 0.76}] [expr {$main_y + 1.0}] [expr {$dummy_x + 0.76}] [expr {$main_y + 1.39}]
twin m1 [expr {$dummy_x - 0.76}] [expr {$row2_y + 0.5}] [expr {$dummy_x + 0.76}] [expr {$row2_y + 0.89}]
twin_stub [expr {$dummy_x + 0.645}] [expr {$main_y + 1.0}] $rail_vss_mid 0.23
twin m1 [expr {$dummy_x - 0.76}] [expr {$sub_y - 2.435}] [expr {$dummy_x + 0.76}] [expr {$sub_y - 2.0}]
twin_stub [expr {$dummy_x + 0.645}] [expr {$sub_y - 2.0}] $rail_vdd_low 0.23

# Input channel: INN across on the M02 contact row, INP bridged in metal 2
# on the M11 row, so that the inputs cross only at the INN straps
set strap_low [expr {$gate_sub - 0.115}]
set strap_high [expr {$gate_main + 0.115}]
twin m1 [expr {$outer - 0.145}] $strap_low [expr {$outer + 0.145}] $strap_high
twin m1 [expr {$inner - 0.145}] $strap_low [expr {$inner + 0.145}] $strap_high
set inn_end [expr {$inner + 0.145}]
rect m1 -$inn_end [expr {$gate_main - 0.115}] $inn_end $strap_high
twin_via1 $outer $gate_sub h
track [expr {-$outer - 0.16}] [expr {$outer + 0.16}] $gate_sub

# INN trim: a line down the centre of the sub pair, so that both inputs load
# their arrays alike
via1 0 $gate_main h
via2 0 $gate_main
riser 0 [expr {$gate_main - $inn_trim}] [expr {$gate_main + 0.17}]

# Main pair and parallel devices: one set of columns through both rows, Q1
# and P1 between two TAIL_MAIN tracks
track_block $main_y $main_tail_y $q1_y $p1_y $main_riser -$main_riser [expr {$row2_y - 0.5}]

# Sub pair: TAIL_SUB between P2 and Q2, on across to M10
track_block $sub_y $sub_tail_y $q2_y $p2_y -$sub_riser $sub_riser [expr {$q2_y - 0.16}]

# Sub tail beside the sub pair
set m10_x -6.8
set m10_y [expr {$p2_y - 0.645}]
device xm10 pfet_01v8 0.84 1 $m10_x $m10_y both 1
track [expr {$m10_x - 0.16}] [expr {-$outer - 0.645}] $sub_tail_y
rect m2 [expr {$m10_x - 0.16}] $sub_tail_y [expr {$m10_x + 0.16}] $p2_y
via1 $m10_x $p2_y h
stub $m10_x $rail_vdd_low [expr {$m10_y - 0.53}] 0.5

# Gates of the parallel devices on two tracks. Each net runs on the low track
# on the side of its riser and on the high one across the centre, so that
# CLK, CLKB and TAIL_MAIN above reach P2 and Q2 alike; Q2 crosses P2 in
# metal 3.
via1 $inner $gate_low h
via1 -$outer $gate_low h
twin_stub $outer [expr {$row2_y + 0.66}] [expr {$gate_high + 0.16}] 0.29
twin_stub $inner [expr {$row2_y + 0.66}] [expr {$gate_high + 0.16}] 0.29
via1 -$inner $gate_high
via1 $outer $gate_high
track -0.13 [expr {$reset_x + 0.16}] $gate_low
rect m2 -0.13 [expr {$gate_low - 0.13}] 0.13 [expr {$gate_high + 0.13}]
track [expr {-$outer - 0.16}] 0.13 $gate_high
track [expr {-$reset_x - 0.16}] -0.315 $gate_low
track 0.315 [expr {$outer + 0.16}] $gate_high
set cross_y [expr {($gate_low + $gate_high) / 2}]
via2 -0.5 $gate_low
via2 0.5 $gate_high
rect m3 -0.67 [expr {$gate_low - 0.17}] -0.33 [expr {$cross_y + 0.17}]
rect m3 -0.67 [expr {$cross_y - 0.17}] 0.67 [expr {$cross_y + 0.17}]
rect m3 0.33 [expr {$cross_y - 0.17}] 0.67 [expr {$gate_high + 0.17}]

# Main tail drain on the outer TAIL_MAIN columns, which pass the two gate
# tracks alike
twin_stub [expr {$outer + 0.645}] [expr {$row2_y + 0.5}] [expr {$tail_link + 0.115}] 0.23
rect m1 [expr {-$outer - 0.76}] [expr {$tail_link - 0.115}] [expr {$outer + 0.76}] [expr {$tail_link + 0.115}]
rect m1 -0.5 [expr {$tail_link}] 0.5 [expr {$tail_y - 0.28}]
rect m1 -0.5 [expr {$tail_y + 0.28}] 0.5 $rail_vss_mid

# Reset devices at the far ends of the low track
twin_via1 $reset_x $gate_low h
twin m1 [expr {$reset_x - 0.21}] [expr {$reset_y + 0.105}] [expr {$reset_x + 0.21}] $rail_vss_mid

# CLKB to the reset gates
twin m1 [expr {$reset_x - 0.6}] [expr {$reset_y - 0.185}] [expr {$reset_x - 0.37}] [expr {$reset_y + 0.185}]
twin m1 [expr {$reset_x + 0.37}] [expr {$reset_y - 0.145}] [expr {$clkb_edge + 0.13}] [expr {$reset_y + 0.145}]
twin_via1 $clkb_edge $reset_y
twin_via2 $clkb_edge $reset_y

# P1 and Q1 up to the latch, P1 with its trim
riser -$main_riser [expr {$p1_y - 0.17}] [expr {$jog_y + 0.17}]
track [expr {-$main_riser - $p1_trim}] -$main_riser $p1_y
riser $main_riser [expr {$q1_y - 0.17}] [expr {$jog_y + 0.17}]
twin m3 3.125 [expr {$jog_y - 0.17}] $main_riser [expr {$jog_y + 0.17}]

# P2 and Q2 pass both pairs midway between the drains of their two halves;
# P2 runs on to its trim over the VDD rail
riser -$sub_riser [expr {$q2_y - 0.17}] [expr {$gate_low + 0.17}]
riser $sub_riser [expr {$rail_vdd_low - 0.17}] [expr {$gate_low + 0.17}]
twin_via2 $sub_riser $gate_low
via2 $sub_riser $rail_vdd_low
track [expr {$sub_riser - 0.185}] [expr {$sub_riser + $p2_trim}] $rail_vdd_low

# CLKB to M10
via1 -$clkb_edge $m10_y
via2 -$clkb_edge $m10_y

# Latch rows
set row3_top [expr {$rail_vss_mid + 2.55}]
set inverter_n [expr {$rail_vss_mid + 1.05}]
set row4_bottom [expr {$row3_top + 3.995}]
set rail_vdd_top [expr {$row4_bottom + 2.655}]

set bar3 [expr {$row3_top + 0.275}]
set clk_low [expr {$bar3 + 0.45}]
set outn_y [expr {$bar3 + 0.9}]
set outp_y [expr {$bar3 + 2.05}]
set clk_y [expr {$bar3 + 2.5}]
set clkb_y [expr {$bar3 + 2.95}]
set bar4 [expr {$row4_bottom - 0.32}]

# Latch NMOS and the clock inverter's NMOS
pair xm21 nfet_01v8 2 0.5 3.125 [expr {$row3_top - 1.0}] top 100 0 $pair_cover
pair xm25 nfet_01v8 1 0.3 4.6 [expr {$row3_top - 0.5}] top 100 0 $pair_cover
device xmckn nfet_01v8 0.5 0.15 0 $inverter_n both 1

# Latch PMOS, precharge, latch tail and inverter PMOS in halves
pair xm23 pfet_01v8 2 0.5 4.6 [expr {$row4_bottom + 1.0}] bottom 100 0 $pair_cover
pair xm03 pfet_01v8 0.42 0.15 3.345 [expr {$row4_bottom + 0.21}] bottom
pair xm20 pfet_01v8 1 0.15 2.3 [expr {$row4_bottom + 0.5}] bottom
pair xmckp pfet_01v8 0.5 0.15 1.25 [expr {$row4_bottom + 0.25}] bottom

# Upper rail and well; the two VDD rails are joined up both sides in metal 3
tap n $rail_vdd_top -$edge $edge
rect nwell [expr {-$edge - 0.2}] [expr {$row4_bottom - 0.9}] [expr {$edge + 0.2}] [expr {$rail_vdd_top + 0.55}]
set vdd_riser [expr {$edge - 0.2}]
twin_via1 $vdd_riser $rail_vdd_low h
twin_via1 $vdd_riser $rail_vdd_top h
twin_via2 $vdd_riser $rail_vdd_low
twin_via2 $vdd_riser $rail_vdd_top
twin_riser $vdd_riser [expr {$rail_vdd_low - 0.17}] [expr {$rail_vdd_top + 0.17}]

# Latch NMOS: OUTP between M25 and M21, sources down to the rail
set outp_low [expr {$row3_top - 0.5}]
twin_via1 3.52 $outp_low
twin_via1 4.305 $outp_low
twin_track -4.465 -3.36 $outp_low
twin_stub 2.73 $rail_vss_mid [expr {$row3_top - 1.0}] 0.23
twin_stub 4.895 $rail_vss_mid [expr {$row3_top - 0.5}] 0.23
twin_via1 3.125 $bar3 h

# Clock inverter NMOS: source down, CLKB up to its track, CLK on both gate contacts
set clkb_mid [expr {$inverter_n + 0.52}]
rect m1 -0.25 $rail_vss_mid 0.25 [expr {$inverter_n - 0.22}]
stub 0 [expr {$inverter_n + 0.22}] [expr {$clkb_mid + 0.16}] 0.26
via1 0 $clkb_mid
track [expr {-$clkb_edge - 0.185}] [expr {$clkb_edge + 0.185}] $clkb_mid
twin_via1 0.525 $inverter_n
twin m1 0.395 [expr {$inverter_n - 0.16}] 0.72 [expr {$inverter_n + 0.16}]
twin_track -0.91 -0.39 $inverter_n

# CLKB down both edges to the reset gates and on the left to M10; the right
# one runs as far, so that both halves of the cell see the same
twin_via2 $clkb_edge $clkb_mid
twin_riser $clkb_edge [expr {$m10_y - 0.17}] [expr {$clkb_mid + 0.17}]

# Latch gates: OUTN and OUTP cross between two CLK tracks, one via on each
# stub, spaced apart so that the latch outputs barely see each other
twin_stub 4.6 $bar3 $bar4
via1 -4.6 $outn_y
via1 4.6 $outp_y
track -4.8 4.11 $outn_y
track -4.11 4.8 $outp_y
track -3.6 3.6 $clk_low

# Clock tracks under the PMOS row
twin_stub 3.345 [expr {$clk_y - 0.16}] $bar4
twin_stub 1.25 [expr {$clk_y - 0.16}] $bar4
twin_via1 3.345 $clk_y
twin_via1 1.25 $clk_y
track -3.6 3.6 $clk_y
twin_stub 2.3 [expr {$clkb_y - 0.16}] $bar4
twin_via1 2.3 $clkb_y
track -2.46 2.46 $clkb_y

# PMOS row: sources up to the VDD rail, TAIL_LATCH across, drains to their risers
set low4 [expr {$row4_bottom + 0.21}]
set inverter_p [expr {$row4_bottom + 0.25}]
set latch_tail_y [expr {$row4_bottom + 0.75}]
set outp_high [expr {$row4_bottom + 1.5}]
twin_via1 4.995 $latch_tail_y
twin_via1 2.08 $latch_tail_y
track -5.2 5.2 $latch_tail_y
twin_via1 4.205 $outp_high
twin_track -4.365 -3.725 $outp_high
twin_via1 3.125 $low4
twin_via1 1.03 $inverter_p
track -1.19 1.19 $inverter_p
twin_stub 3.565 [expr {$row4_bottom + 0.42}] $rail_vdd_top 0.23
twin_stub 2.52 [expr {$row4_bottom + 1.0}] $rail_vdd_top 0.23
twin_stub 1.47 [expr {$row4_bottom + 0.5}] $rail_vdd_top 0.23

# Risers: left side nets, their mirrors on the right
riser -3.91 [expr {$outp_low - 0.17}] [expr {$outp_high + 0.17}]
riser 3.91 [expr {$outp_low - 0.17}] [expr {$outp_high + 0.17 + $outn_trim}]
twin_via2 3.91 $outp_low
twin_via2 3.91 $outp_high
via2 -3.91 $outp_y
via2 3.91 $outn_y

twin_riser 3.125 [expr {$jog_y - 0.17}] [expr {$low4 + 0.17}]
twin_via2 3.125 $bar3
twin_via2 3.125 $low4

riser 0 [expr {$clkb_mid - 0.17}] [expr {$inverter_p + 0.17}]
via2 0 $clkb_mid
via2 0 $clkb_y
via2 0 $inverter_p

twin m1 0.66 $tail_y 0.89 [expr {$tail_gate_y + 0.16}]
twin_via1 0.775 $tail_gate_y
twin_riser 0.775 [expr {$tail_gate_y - 0.17}] [expr {$clk_y + 0.17}]
twin_via2 0.775 $tail_gate_y
twin_via2 0.775 $inverter_n
twin_via2 0.775 $clk_low
twin_via2 0.775 $clk_y

# Ports
proc pin {name layer x y} {
    box ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    port make
}
pin INP m2 0 $gate_sub
pin INN m1 0 $gate_main
pin CLK m3 -0.775 [expr {$rail_vss_mid + 0.45}]
pin OUTP m3 -3.91 [expr {$outp_high - 0.6}]
pin OUTN m3 3.91 [expr {$outp_high - 0.6}]
pin VDD m1 0 $rail_vdd_top
pin VSS m1 0 $rail_vss_mid

gds write build/layout/trova_comparator.gds
quit -noprompt
