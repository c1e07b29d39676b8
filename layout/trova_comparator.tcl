# trova_comparator, mirror-symmetric about x = 0 with P1, Q2 and OUTP on the left; M10 alone is off the axis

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
# only shifts the generated cell by the offset below. Cover is the kit's
# gate contact coverage in percent.
proc device {name model w l x y {contacts both} {turn 0} {cover 100}} {
    set top [expr {$contacts ne "bottom"}]
    set bottom [expr {$contacts ne "top"}]
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$model $name w $w l $l nf 1 guard 0 topc $top botc $bottom \
        polycov $cover viagate $cover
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

proc pair {name model w l x y {contacts both} {cover 100}} {
    device ${name}_left $model $w $l [expr {-$x}] $y $contacts 0 $cover
    device ${name}_right $model $w $l $x $y $contacts 0 $cover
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

proc via3 {x y} {
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect m4 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
}

proc track {x1 x2 y} {
    rect m2 $x1 [expr {$y - 0.13}] $x2 [expr {$y + 0.13}]
}

proc riser {x y1 y2} {
    rect m3 [expr {$x - 0.17}] $y1 [expr {$x + 0.17}] $y2
}

proc stub {x y1 y2 {width 0.29}} {
    rect m1 [expr {$x - $width / 2}] $y1 [expr {$x + $width / 2}] $y2
}

proc twin_via1 {x y {along v}} {via1 $x $y $along; via1 [expr {-$x}] $y $along}
proc twin_via2 {x y} {via2 $x $y; via2 [expr {-$x}] $y}
proc twin_via3 {x y} {via3 $x $y; via3 [expr {-$x}] $y}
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

# Dummy: both strips and the gate contact joined in metal 1, on the side away
# from the input channel
proc dummy_ring {x y strip half bar} {
    set left [expr {$x - $strip - 0.115}]
    set right [expr {$x + $strip + 0.115}]
    if {$bar > 0} {
        set low [expr {$y - $half}]
        set high [expr {$y + $bar + 0.115}]
        twin m1 $left [expr {$high - 0.23}] $right $high
    } else {
        set low [expr {$y + $bar - 0.115}]
        set high [expr {$y + $half}]
        twin m1 $left $low $right [expr {$low + 0.23}]
    }
    twin m1 $left $low [expr {$left + 0.23}] $high
    twin m1 [expr {$right - 0.23}] $low $right $high
}

# Rows and levels (um). The sub pair sits right under the main pair, so that
# the eight input gates meet in one channel between them.
set main_y 0.0
set sub_y -3.385
set row2_bottom 2.575
set cross_y 2.785
set tail_y 3.3
set tail_gate_y 3.795
set inverter_n 5.8
set row3_top 7.3
set row4_bottom 10.595
set rail_vdd_low -5.55
set rail_vss_mid 4.75
set rail_vdd_top 13.25
set edge 8.25

# The input pairs get the smallest gate contacts the kit draws, which keeps
# INP and INN light
set gate_cover 10

# Trims that even out the wiring of each pair, set from the extracted netlist
set p1_trim 0.04
set q2_trim 0.12
set outn_trim 0.415
set inn_line_top 5.32

set bar2 [expr {$row2_bottom - 0.275}]
set clkb_low [expr {$bar2 - 0.45}]
set bar3 [expr {$row3_top + 0.275}]
set clk_low [expr {$bar3 + 0.45}]
set outn_y [expr {$bar3 + 0.9}]
set outp_y [expr {$bar3 + 1.35}]
set clk_y [expr {$bar3 + 1.8}]
set clkb_y [expr {$bar3 + 2.25}]
set bar4 [expr {$row4_bottom - 0.32}]

# Main pair, ABBA with dummies: M01 outer, M02 inner, gate contacts facing the channel
pair xm01 nfet_01v8 2 1.5 4.02 $main_y bottom $gate_cover
pair xm02 nfet_01v8 2 1.5 1.34 $main_y bottom $gate_cover
pair xdummy_main nfet_01v8 2 1.5 6.70 $main_y top

# Sub pair, ABBA with dummies: M11 outer, M12 inner, gate contacts facing the channel
pair xm11 pfet_01v8_lvt 2.5 1 3.77 $sub_y top $gate_cover
pair xm12 pfet_01v8_lvt 2.5 1 1.59 $sub_y top $gate_cover
pair xdummy_sub pfet_01v8_lvt 2.5 1 5.95 $sub_y bottom

# Parallel devices, main tail and the P2/Q2 reset
pair xm31 nfet_01v8 1 0.5 2.2 [expr {$row2_bottom + 0.5}] bottom
pair xm14 nfet_01v8 0.42 0.15 3.7 [expr {$row2_bottom + 0.21}] bottom
device xm00 nfet_01v8 1 0.5 0 [expr {$tail_y + 0.395}] both 1

# Latch NMOS and the clock inverter's NMOS
pair xm21 nfet_01v8 2 0.5 3.125 [expr {$row3_top - 1.0}] top
pair xm25 nfet_01v8 1 0.3 4.6 [expr {$row3_top - 0.5}] top
device xmckn nfet_01v8 0.5 0.15 0 $inverter_n both 1

# Latch PMOS, precharge, latch tail and inverter PMOS in halves
pair xm23 pfet_01v8 2 0.5 4.6 [expr {$row4_bottom + 1.0}] bottom
pair xm03 pfet_01v8 0.42 0.15 3.345 [expr {$row4_bottom + 0.21}] bottom
pair xm20 pfet_01v8 1 0.15 2.3 [expr {$row4_bottom + 0.5}] bottom
pair xmckp pfet_01v8 0.5 0.15 1.25 [expr {$row4_bottom + 0.25}] bottom

# Rails, taps and wells; the two VDD rails are joined up both sides in metal 3
tap n $rail_vdd_low -$edge $edge
tap p $rail_vss_mid -$edge $edge
tap n $rail_vdd_top -$edge $edge
rect nwell -8.6 [expr {$rail_vdd_low - 0.55}] 8.6 [expr {$sub_y + 1.75}]
rect nwell -8.6 [expr {$row4_bottom - 0.9}] 8.6 [expr {$rail_vdd_top + 0.55}]
twin_via1 8.06 $rail_vdd_low h
twin_via1 8.06 $rail_vdd_top h
twin_via2 8.06 $rail_vdd_low
twin_via2 8.06 $rail_vdd_top
twin_riser 8.06 [expr {$rail_vdd_low - 0.17}] [expr {$rail_vdd_top + 0.17}]

# Dummies tied to their rails
dummy_ring 6.70 $main_y 0.895 1.0 1.275
dummy_ring 5.95 $sub_y 0.645 1.25 -1.57
twin m1 7.48 [expr {$main_y + 1.16}] 7.71 $rail_vss_mid
twin m1 6.48 $rail_vdd_low 6.71 [expr {$sub_y - 1.57}]

# Input channel: M01 and M11 gates strapped on each side and bridged in metal 4,
# M02 and M12 gates on one strip between them
set strap_low [expr {$sub_y + 1.505}]
set strap_high [expr {$main_y - 1.34}]
set inn_end 1.735
twin m1 3.625 $strap_low 4.165 $strap_high
rect m1 -$inn_end $strap_low $inn_end $strap_high
set bridge_x 3.77
set bridge_line_y [expr {$sub_y + 1.445}]
set bridge_y [expr {$sub_y + 1.57}]
twin_via1 $bridge_x $bridge_y h
twin_via2 $bridge_x $bridge_y
twin_via3 $bridge_x $bridge_y
twin m4 [expr {$bridge_x - 0.19}] [expr {$bridge_line_y - 0.15}] [expr {$bridge_x + 0.19}] [expr {$bridge_y + 0.19}]
twin m3 [expr {$bridge_x - 0.19}] [expr {$bridge_y - 0.19}] [expr {$bridge_x + 0.45}] [expr {$bridge_y + 0.19}]
rect m4 -$bridge_x [expr {$bridge_line_y - 0.15}] $bridge_x [expr {$bridge_line_y + 0.15}]

# INN gets a metal 4 line up the centre, so that both inputs load their arrays alike
set inn_stack_y [expr {$main_y - 1.3}]
via1 0 $inn_stack_y
via2 0 $inn_stack_y
via3 0 $inn_stack_y
rect m3 -0.19 [expr {$inn_stack_y - 0.19}] 0.19 [expr {$inn_stack_y + 0.45}]
rect m4 -0.15 $inn_stack_y 0.15 $inn_line_top

# Main pair: P1 and Q1 tracks in the middle, shielded above and below by TAIL_MAIN
set p1_y [expr {$main_y + 0.3}]
set q1_y [expr {$main_y - 0.3}]
set main_tail_y [expr {$main_y + 0.87}]
foreach y [list [expr {$main_y - 0.87}] $main_tail_y] {
    twin_via1 4.915 $y
    twin_via1 0.445 $y
    track -5.075 5.075 $y
}
twin_via1 3.125 $p1_y
twin_via1 2.235 $q1_y
track -3.785 3.285 $p1_y
track -3.285 3.785 $q1_y

# Sub pair, the same way with TAIL_SUB, which runs on across to M10
set p2_y [expr {$sub_y + 0.3}]
set q2_y [expr {$sub_y - 0.3}]
set sub_tail_y [expr {$sub_y + 0.9}]
foreach y [list [expr {$sub_y - 0.9}] $sub_tail_y] {
    twin_via1 4.415 $y
    twin_via1 0.945 $y
}
track -4.575 4.575 [expr {$sub_y - 0.9}]
track -7.81 4.575 $sub_tail_y
via1 -7.65 $sub_tail_y h
twin_via1 3.125 $p2_y
twin_via1 2.235 $q2_y
track -3.285 3.285 $p2_y
track -3.285 3.285 $q2_y

# M10 beside the sub pair: source down to the rail, CLKB from its riser on
# the right gate contact
set m10_gate_y [expr {$sub_tail_y - 0.645}]
device xm10 pfet_01v8 0.42 1 -7.65 $m10_gate_y both 1
rect m1 -7.795 $rail_vdd_low -7.505 [expr {$m10_gate_y - 0.645}]
via1 -7.12 $m10_gate_y
track -7.28 -5.4 $m10_gate_y

# Parallel devices and main tail: P1 and TAIL on the upper track, Q2 from M14 below
twin_via1 2.595 $tail_y
twin_via1 1.805 $tail_y
twin_via1 0.25 $tail_y
twin_track -3.31 -2.435 $tail_y
track -2.0 2.0 $tail_y
twin_via1 3.48 $cross_y
twin_track -3.64 -2.0 $cross_y
twin_stub 3.92 [expr {$row2_bottom + 0.42}] $rail_vss_mid 0.23
rect m1 -0.5 [expr {$tail_y + 0.675}] 0.5 $rail_vss_mid
twin_via1 0.775 $tail_gate_y

# Reset gates on the low CLKB track, which also feeds M10 on the left;
# M31 and M41 gates up to the cross track
twin_stub 3.7 [expr {$clkb_low - 0.16}] $bar2
twin_via1 3.7 $clkb_low
track -5.585 5.585 $clkb_low
twin_via1 2.2 $bar2 h
twin m2 2.07 $bar2 2.33 $cross_y
twin m2 2.2 [expr {$bar2 - 0.13}] 2.68 [expr {$bar2 + 0.13}]

# Latch NMOS: OUTP between M25 and M21, sources down to the rail
set outp_low [expr {$row3_top - 0.5}]
twin_via1 3.52 $outp_low
twin_via1 4.305 $outp_low
twin_track -4.465 -3.36 $outp_low
twin_stub 2.73 $rail_vss_mid [expr {$row3_top - 2.0}] 0.23
twin_stub 4.895 $rail_vss_mid [expr {$row3_top - 1.0}] 0.23
twin_via1 3.125 $bar3 h

# Clock inverter NMOS: source down, CLKB up to its track, CLK on both gate contacts
set clkb_mid [expr {$inverter_n + 0.52}]
rect m1 -0.25 $rail_vss_mid 0.25 [expr {$inverter_n - 0.22}]
stub 0 [expr {$inverter_n + 0.22}] [expr {$clkb_mid + 0.16}] 0.26
via1 0 $clkb_mid
track -1.65 1.65 $clkb_mid
twin_via1 0.525 $inverter_n
twin m1 0.395 [expr {$inverter_n - 0.16}] 0.72 [expr {$inverter_n + 0.16}]
twin_track -0.91 -0.39 $inverter_n

# Latch gates: OUTN and OUTP cross between two CLK tracks, one via on each stub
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

riser -3.6 [expr {$q1_y - 0.17 - $p1_trim}] [expr {$tail_y + 0.17}]
riser 3.6 [expr {$q1_y - 0.17}] [expr {$tail_y + 0.17}]
twin_riser 3.125 [expr {$tail_y - 0.17}] [expr {$low4 + 0.17}]
twin m3 3.125 [expr {$tail_y - 0.17}] 3.6 [expr {$tail_y + 0.17}]
via2 -3.6 $p1_y
via2 3.6 $q1_y
twin_via2 3.125 $tail_y
twin_via2 3.125 $bar3
twin_via2 3.125 $low4

# P2 and Q2 pass both pairs midway between the drains of their two halves
riser -2.68 [expr {$q2_y - 0.17 - $q2_trim}] [expr {$bar2 + 0.17}]
riser 2.68 [expr {$q2_y - 0.17}] [expr {$bar2 + 0.17}]
twin_via2 2.68 $bar2
via2 -2.68 $q2_y
via2 2.68 $p2_y

twin_riser 1.45 [expr {$clkb_low - 0.17}] [expr {$clkb_mid + 0.17}]
twin_via2 1.45 $clkb_low
twin_via2 1.45 $clkb_mid
riser 0 [expr {$clkb_mid - 0.17}] [expr {$inverter_p + 0.17}]
via2 0 $clkb_mid
via2 0 $clkb_y
via2 0 $inverter_p

# CLKB down to M10, with a like stub on the right
twin_riser 5.4 [expr {$m10_gate_y - 0.17}] [expr {$clkb_low + 0.17}]
twin_via2 5.4 $clkb_low
via2 -5.4 $m10_gate_y

twin_riser 0.775 [expr {$tail_gate_y - 0.17}] [expr {$clk_y + 0.17}]
twin_via2 0.775 $tail_gate_y
twin_via2 0.775 $inverter_n
twin_via2 0.775 $clk_low
twin_via2 0.775 $clk_y

riser 0 [expr {$main_tail_y - 0.17}] [expr {$tail_y + 0.17}]
via2 0 $main_tail_y
via2 0 $tail_y

# Ports
proc pin {name layer x y} {
    box ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    port make
}
pin INP m4 0 $bridge_line_y
pin INN m4 0 $main_y
pin CLK m3 -0.775 6.8
pin OUTP m3 -3.91 [expr {$outp_high - 0.6}]
pin OUTN m3 3.91 [expr {$outp_high - 0.6}]
pin VDD m1 0 $rail_vdd_top
pin VSS m1 0 $rail_vss_mid

gds write build/layout/trova_comparator.gds
quit -noprompt
