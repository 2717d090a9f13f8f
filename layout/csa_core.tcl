# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/csa_core.tcl

# sizes that the compensation work may move
set miller_side 10.9
set nulling_length 32
set driver_width 8
set driver_length 1.5
set driver_fingers 3
set sink_width 9
set sink_fingers 8

set out_file build/layout/csa_core.gds
if {[info exists ::env(CSA_CORE_GDS)]} {set out_file $::env(CSA_CORE_GDS)}
file mkdir [file dirname $out_file]

drc off
snap internal
cellname rename (UNNAMED) csa_core
load csa_core

# drawing helpers

proc grid {v} {
    return [format %.3f [expr {round($v / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    set xa [grid [expr {min($x1, $x2)}]]
    set xb [grid [expr {max($x1, $x2)}]]
    set ya [grid [expr {min($y1, $y2)}]]
    set yb [grid [expr {max($y1, $y2)}]]
    box ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

proc hwire {layer y x1 x2 {width 0.8}} {
    set h [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $h}] $x2 [expr {$y + $h}]
}

proc vwire {layer x y1 y2 {width 0.6}} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x - $h}] [expr {min($y1, $y2) - $h}] [expr {$x + $h}] [expr {max($y1, $y2) + $h}]
}

proc via1 {x y} {
    rect metal1 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect metal3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect via2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

proc via3 {x y} {
    rect metal3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect metal4 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect via3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

# m2 to m3 with the via1 kept off the via2
proc stack12 {x y} {
    via1 $x $y
    rect metal2 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.9}]
    via2 $x [expr {$y + 0.6}]
}

proc port_label {name layer x y} {
    box [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    label $name c $layer
    port make
}

# kit devices, placed by centre

proc mos {name model w l nf cx cy} {
    global dev
    set pitch [expr {$l + 0.29}]
    set bw [expr {$nf * $pitch + 1.14}]
    if {[string match *pfet* $model]} {
        set bh [expr {$w + 1.66}]
        set pad {0.205 0.465}
    } else {
        set bh [expr {$w + 1.57}]
        set pad {0.16 0.42}
    }
    box [grid [expr {$cx - $bw / 2.0}]]um [grid [expr {$cy - $bh / 2.0}]]um \
        [grid [expr {$cx - $bw / 2.0}]]um [grid [expr {$cy - $bh / 2.0}]]um
    magic::gencell sky130::$model $name w $w l $l nf $nf guard 1 viagt 100
    set dev($name) [dict create cx $cx cy $cy w $w l $l nf $nf pitch $pitch bw $bw bh $bh pad $pad]
}

proc strip_x {name k} {
    global dev
    set d $dev($name)
    return [expr {[dict get $d cx] + ($k - [dict get $d nf] / 2.0) * [dict get $d pitch]}]
}

# via1 on every source (parity 0) or drain (parity 1) strip, and an m2 bus over them
proc track {name parity y {left {}} {right {}}} {
    global dev
    set nf [dict get $dev($name) nf]
    set xs {}
    for {set k $parity} {$k <= $nf} {incr k 2} {
        set x [strip_x $name $k]
        via1 $x $y
        lappend xs $x
    }
    if {$left eq {}} {set left [expr {[lindex $xs 0] - 0.2}]}
    if {$right eq {}} {set right [expr {[lindex $xs end] + 0.2}]}
    hwire metal2 $y $left $right
}

# gate contacts joined on m1 and m2 along the bottom (or top) row of poly pads
proc gate {name {side bottom} {left {}} {right {}}} {
    global dev
    set d $dev($name)
    set w [dict get $d w]
    set l [dict get $d l]
    set nf [dict get $d nf]
    lassign [dict get $d pad] near far
    if {$side eq "bottom"} {
        set y1 [expr {[dict get $d cy] - $w / 2.0 - $far}]
        set y2 [expr {[dict get $d cy] - $w / 2.0 - $near}]
    } else {
        set y1 [expr {[dict get $d cy] + $w / 2.0 + $near}]
        set y2 [expr {[dict get $d cy] + $w / 2.0 + $far}]
    }
    set yc [expr {($y1 + $y2) / 2.0}]
    set half [expr {($l - 0.04) / 2.0}]
    set x1 [expr {[strip_x $name 0.5] - $half}]
    set x2 [expr {[strip_x $name [expr {$nf - 0.5}]] + $half}]
    rect metal1 $x1 $y1 $x2 $y2
    for {set k 0} {$k < $nf} {incr k} {
        set x [strip_x $name [expr {$k + 0.5}]]
        rect via1 [expr {$x - 0.13}] [expr {$yc - 0.13}] [expr {$x + 0.13}] [expr {$yc + 0.13}]
    }
    if {$left eq {}} {set left $x1}
    if {$right eq {}} {set right $x2}
    rect metal2 $left $y1 $right $y2
    return $yc
}

# a dummy group: gates, strips and its top guard ring shorted on one m1 plate
proc dummy {name} {
    global dev
    set d $dev($name)
    set cx [dict get $d cx]
    set cy [dict get $d cy]
    set w [dict get $d w]
    set bw [dict get $d bw]
    set far [lindex [dict get $d pad] 1]
    rect metal1 [expr {$cx - $bw / 2.0 + 0.2}] [expr {$cy - $w / 2.0 - $far}] \
        [expr {$cx + $bw / 2.0 - 0.2}] [expr {$cy + [dict get $d bh] / 2.0 + 0.115}]
}

# top guard ring to m2
proc ring_tie {name x} {
    global dev
    set y [expr {[dict get $dev($name) cy] + [dict get $dev($name) bh] / 2.0}]
    rect metal1 [expr {$x - 0.3}] [expr {$y - 0.16}] [expr {$x + 0.3}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect metal2 [expr {$x - 0.3}] [expr {$y - 0.16}] [expr {$x + 0.3}] [expr {$y + 0.16}]
    return $y
}

# the generator stops each ring's m1 short of the cell edge, so abutted cells get one strip
proc ring_fill {first last} {
    global dev
    set y [expr {[dict get $dev($first) cy] + [dict get $dev($first) bh] / 2.0}]
    set x1 [expr {[dict get $dev($first) cx] - [dict get $dev($first) bw] / 2.0 + 0.025}]
    set x2 [expr {[dict get $dev($last) cx] + [dict get $dev($last) bw] / 2.0 - 0.025}]
    rect metal1 $x1 [expr {$y - 0.115}] $x2 [expr {$y + 0.115}]
}

proc place {name device x y args} {
    box [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    magic::gencell sky130::$device $name {*}$args
}

# a straight poly resistor by centre, returning its two terminal centres
proc resistor {name device w l cx cy} {
    set bw [expr {$w + 1.13}]
    set bh [expr {$l + 5.29}]
    place $name $device [expr {$cx - $bw / 2.0}] [expr {$cy - $bh / 2.0}] l $l
    set t [expr {$l / 2.0 + 1.0}]
    return [list [expr {$cy - $t}] [expr {$cy + $t}]]
}

# m1 and a via1 on a snake resistor's li terminal
proc snake_end {x y1 y2} {
    rect mcon [expr {$x - 0.175}] $y1 [expr {$x + 0.175}] $y2
    rect metal1 [expr {$x - 0.2}] $y1 [expr {$x + 0.2}] $y2
    via1 $x [expr {($y1 + $y2) / 2.0}]
}

# a pmos row of finger groups in the given order, a two-finger dummy at each end
proc interdigitated {row prefix w nf group order x0 y} {
    set pfet sky130_fd_pr__pfet_01v8_lvt
    mos ${row}_dummy_left $pfet $w 1 2 [expr {$x0 + 1.86}] $y
    set x [expr {$x0 + 3.72}]
    set i 0
    foreach side $order {
        mos ${prefix}_${side}_$i $pfet $w 1 $nf [expr {$x + $group / 2.0}] $y
        lappend groups($side) ${prefix}_${side}_$i
        set x [expr {$x + $group}]
        incr i
    }
    mos ${row}_dummy_right $pfet $w 1 2 [expr {$x + 1.86}] $y
    dummy ${row}_dummy_left
    dummy ${row}_dummy_right
    ring_fill ${row}_dummy_left ${row}_dummy_right
    return [array get groups]
}

# sources and drains of a row's groups to their two buses
proc row_tracks {names source drain} {
    foreach name $names {
        track $name 0 $source
        track $name 1 $drain
    }
}

# rows of the NMOS block

set row_pitch 11.57
set y_a 0.0
set y_p2 12.77
set y_p1 [expr {$y_p2 + $row_pitch}]
set y_c [expr {$y_p1 + $row_pitch + 1.2}]
set y_l [expr {$y_c + 5.785 + 4.0 + 8.33}]
set y_k [expr {$y_l + 8.33 + 2.0 + 10.83}]

# input pair, A B over B A

set half_x 40.07
set dummy_x 81.5
set lvt sky130_fd_pr__nfet_01v8_lvt
mos p1_dummy_left $lvt 10 0.5 2 -$dummy_x $y_p1
mos inn_a $lvt 10 0.5 100 -$half_x $y_p1
mos inp_a $lvt 10 0.5 100 $half_x $y_p1
mos p1_dummy_right $lvt 10 0.5 2 $dummy_x $y_p1
mos p2_dummy_left $lvt 10 0.5 2 -$dummy_x $y_p2
mos inp_b $lvt 10 0.5 100 -$half_x $y_p2
mos inn_b $lvt 10 0.5 100 $half_x $y_p2
mos p2_dummy_right $lvt 10 0.5 2 $dummy_x $y_p2
foreach d {p1_dummy_left p1_dummy_right p2_dummy_left p2_dummy_right} {dummy $d}
ring_fill p1_dummy_left p1_dummy_right
ring_fill p2_dummy_left p2_dummy_right

# pair sources and drains
set p1_drain [expr {$y_p1 - 3.0}]
set p1_source [expr {$y_p1 + 3.0}]
set p2_drain [expr {$y_p2 + 3.0}]
set p2_source [expr {$y_p2 - 3.0}]
foreach {name ys yd} [list inn_a $p1_source $p1_drain inp_a $p1_source $p1_drain \
                          inp_b $p2_source $p2_drain inn_b $p2_source $p2_drain] {
    track $name 0 $ys
    track $name 1 $yd
}
hwire metal2 $p1_source -$half_x $half_x
hwire metal2 $p2_source -$half_x $half_x

# the two drain buses, side by side and of equal length
set drain_p_bus 16.6
set drain_n_bus 17.5
hwire metal4 $drain_p_bus -80.0 80.0 0.6
hwire metal4 $drain_n_bus -80.0 80.0 0.6

proc drain_stub {x from to} {
    via2 $x $from
    vwire metal3 $x $from $to
    via3 $x $to
}
for {set k 5} {$k < 100} {incr k 10} {
    drain_stub [strip_x inn_a $k] $p1_drain $drain_n_bus
    drain_stub [strip_x inp_a $k] $p1_drain $drain_p_bus
}
for {set k 10} {$k < 100} {incr k 10} {
    drain_stub [strip_x inp_b $k] $p2_drain $drain_p_bus
    drain_stub [strip_x inn_b $k] $p2_drain $drain_n_bus
}

# pair gates, every one led out on the left, away from the output side
set channel_inn -86.0
set channel_inp -88.0
set g [gate inn_a bottom $channel_inn]
via2 $channel_inn $g
set g_top [gate inn_b top $channel_inn]
via2 $channel_inn $g_top
vwire metal3 $channel_inn $g $g_top
set g [gate inp_a top $channel_inp]
via2 $channel_inp $g
set g_low [gate inp_b bottom $channel_inp]
via2 $channel_inp $g_low
vwire metal3 $channel_inp $g $g_low
port_label inn metal3 $channel_inn [expr {($g_top + 18.9) / 2.0}]
port_label inp metal3 $channel_inp [expr {$g_low + 3.0}]

# tail, bias diode and sink below the pair

set nfet sky130_fd_pr__nfet_01v8
mos tail $nfet 10 1 40 0.0 $y_a
mos bias $nfet 10 1 1 -27.585 $y_a
set sink_x [expr {26.37 + 1.5 + ($sink_fingers * 1.29 + 1.14) / 2.0}]
mos sink $nfet $sink_width 1 $sink_fingers $sink_x $y_a
mos bias_leg $nfet 2.5 1 1 -38.0 $y_a
ring_fill bias tail

set vss_rail -7.5
track tail 0 [expr {$y_a - 3.0}]
track bias 0 [expr {$y_a - 3.0}]
track sink 0 [expr {$y_a - 3.0}]
hwire metal2 [expr {$y_a - 3.0}] [strip_x bias 0] [strip_x sink $sink_fingers]
track tail 1 [expr {$y_a + 3.0}]
track sink 1 [expr {$y_a + 3.0}] {} 95.0
foreach x {-20.0 0.0 20.0} {
    via2 $x [expr {$y_a - 3.0}]
    vwire metal3 $x [expr {$y_a - 3.0}] $vss_rail
    via2 $x $vss_rail
}

# tail to both pair sources
foreach x {-22.3 -18.3 18.3 22.3} {
    via2 $x [expr {$y_a + 3.0}]
    via2 $x $p2_source
    via2 $x $p1_source
    vwire metal3 $x [expr {$y_a + 3.0}] $p1_source
}

# quiet gate line, tail and sink
set quiet_y [gate tail bottom -160.0]
set sink_gate [gate sink bottom]
rect metal2 25.0 [expr {$quiet_y - 0.13}] [expr {$sink_x - 2.0}] [expr {$sink_gate + 0.13}]

# bias diode, gate on its top pads
set ib_y [gate bias top]
via1 [strip_x bias 1] [expr {$y_a + 1.5}]
rect metal2 -27.3 [expr {$y_a + 1.3}] -26.74 [expr {$ib_y + 0.13}]
hwire metal2 $ib_y -168.0 [strip_x bias 1] 0.5

# bias leg
set leg_gate [gate bias_leg bottom]
rect metal2 -38.2 $quiet_y -37.8 $leg_gate
via1 [strip_x bias_leg 1] [expr {$y_a - 0.6}]
hwire metal2 [expr {$y_a - 0.6}] [strip_x bias_leg 1] -33.0 0.4
via2 -33.0 [expr {$y_a - 0.6}]
vwire metal3 -33.0 [expr {$y_a - 0.6}] $vss_rail
via2 -33.0 $vss_rail
via1 [strip_x bias_leg 0] [expr {$y_a + 0.6}]
hwire metal2 [expr {$y_a + 0.6}] [strip_x bias_leg 0] -38.0 0.4
via2 -38.0 [expr {$y_a + 0.6}]

# vss rail, with the pair dummies and the guard rings on it
hwire metal2 $vss_rail -130.0 90.0 1.0
foreach {x} [list -$dummy_x $dummy_x] {
    stack12 $x $y_p2
    stack12 $x $y_p1
    vwire metal3 $x $vss_rail [expr {$y_p1 + 0.6}]
    via2 $x $vss_rail
}
port_label vss metal2 -60.0 $vss_rail

# nmos cascodes, mirrored about the pair axis

mos cascode_n $lvt 10 0.5 22 -9.26 $y_c
mos cascode_p $lvt 10 0.5 22 9.26 $y_c
ring_fill cascode_n cascode_p
set c_source [expr {$y_c - 3.0}]
set c_drain [expr {$y_c + 3.0}]
track cascode_n 0 $c_source
track cascode_p 0 $c_source
track cascode_n 1 $c_drain {} -0.3
track cascode_p 1 $c_drain 0.3
foreach x {-14.5 -10.5 -6.5 -2.5} {
    drain_stub $x $c_source $drain_n_bus
    drain_stub [expr {-$x}] $c_source $drain_p_bus
}
set ncascode_y [gate cascode_n bottom -21.3 0.0]
gate cascode_p bottom 0.0

# cascode gate diode on the tail
mos ncascode $lvt 0.5 2 1 -24.0 $y_c
via1 [strip_x ncascode 0] $y_c
hwire metal2 $y_c [strip_x ncascode 0] -26.2 0.4
via2 -26.2 $y_c
vwire metal3 -26.2 $y_c $p1_source
via2 -26.2 $p1_source
via1 [strip_x ncascode 1] $y_c
hwire metal2 $y_c [strip_x ncascode 1] -21.0 0.4
set g [gate ncascode bottom]
rect metal2 -23.2 [expr {$g - 0.13}] -22.6 $y_c
via2 -21.0 $ncascode_y
via2 -21.0 $y_c
set ncascode_link [expr {$y_c + 3.1}]
via2 -21.0 $ncascode_link
vwire metal3 -21.0 $ncascode_y $ncascode_link

# pmos bias pair beside the cascodes
set pfet sky130_fd_pr__pfet_01v8_lvt
mos pcascode $pfet 2 2 1 -40.0 $y_c
mos nsource $pfet 2 2 1 -43.43 $y_c
ring_fill nsource pcascode
set pg [gate pcascode bottom -44.41 -37.75]
gate nsource bottom
via2 -38.0 $pg
set bias_source [expr {$y_c - 0.55}]
via1 [strip_x pcascode 0] $bias_source
via1 [strip_x nsource 0] $bias_source
hwire metal2 $bias_source [strip_x nsource 0] [strip_x pcascode 0] 0.4
via1 [strip_x pcascode 1] [expr {$y_c + 0.55}]
rect metal2 -39.1 [expr {$pg - 0.13}] -38.6 [expr {$y_c + 0.75}]
via1 [strip_x nsource 1] [expr {$y_c + 0.55}]
rect metal2 [expr {[strip_x nsource 1] - 0.2}] [expr {$y_c + 0.35}] [expr {[strip_x nsource 1] + 0.2}] $ncascode_link
hwire metal2 $ncascode_link [strip_x nsource 1] -21.0 0.6

# pmos load and its cascode, interdigitated with end dummies

set group_w 6.3
set x0 [expr {-4 * $group_w - 3.72}]
array set load_groups [interdigitated l load 15 4 $group_w {n p p n n p p n} $x0 $y_l]

set degen_n_y [expr {$y_l - 5.5}]
set degen_p_y [expr {$y_l - 4.2}]
set top_n_y [expr {$y_l + 4.2}]
set top_p_y [expr {$y_l + 5.5}]
set l_edge [expr {-$x0}]
row_tracks $load_groups(n) $degen_n_y $top_n_y
row_tracks $load_groups(p) $degen_p_y $top_p_y
hwire metal2 $degen_n_y -32.0 [expr {$l_edge - 4.0}]
hwire metal2 $degen_p_y [expr {-$l_edge + 4.0}] 32.0
hwire metal2 $top_n_y [expr {-$l_edge + 4.0}] [expr {$l_edge - 4.0}]
hwire metal2 $top_p_y [expr {-$l_edge + 4.0}] [expr {$l_edge - 4.0}]
set mirror_y {}
foreach name [concat $load_groups(n) $load_groups(p)] {
    set mirror_y [gate $name bottom]
}
rect metal2 [expr {-$l_edge + 3.72}] [expr {$mirror_y - 0.13}] [expr {$l_edge - 3.72}] [expr {$mirror_y + 0.13}]

set group_k 14.04
set xk0 [expr {-2 * $group_k - 3.72}]
array set pc_groups [interdigitated k cascode 20 10 $group_k {n p p n} $xk0 $y_k]

set k_top_n [expr {$y_k - 7.5}]
set k_top_p [expr {$y_k - 6.2}]
set mirror_k [expr {$y_k + 6.2}]
set stage1_k [expr {$y_k + 7.5}]
set k_edge [expr {-$xk0}]
row_tracks $pc_groups(n) $k_top_n $mirror_k
row_tracks $pc_groups(p) $k_top_p $stage1_k
foreach y [list $k_top_n $k_top_p $mirror_k] {
    hwire metal2 $y [expr {-$k_edge + 4.0}] [expr {$k_edge - 4.0}]
}
hwire metal2 $stage1_k [expr {-$k_edge + 4.0}] 41.0
set pcascode_y {}
foreach name [concat $pc_groups(n) $pc_groups(p)] {
    set pcascode_y [gate $name bottom]
}
rect metal2 -38.3 [expr {$pcascode_y - 0.13}] [expr {$k_edge - 3.72}] [expr {$pcascode_y + 0.13}]
via2 -38.0 $pcascode_y
vwire metal3 -38.0 [expr {$y_a + 0.6}] $pcascode_y

# load outputs to the cascode sources
foreach x {-22.05 -3.15 3.15 22.05} {
    via2 $x $top_n_y
    vwire metal3 $x $top_n_y $k_top_n
    via2 $x $k_top_n
}
foreach x {-15.75 -9.45 9.45 15.75} {
    via2 $x $top_p_y
    vwire metal3 $x $top_p_y $k_top_p
    via2 $x $k_top_p
}

# mirror and stage1 columns on the axis
via2 -0.6 $c_drain
via2 -0.6 $mirror_y
via2 -0.6 $mirror_k
vwire metal3 -0.6 $c_drain $mirror_k
via2 0.6 $c_drain
via2 0.6 $stage1_k
vwire metal3 0.6 $c_drain $stage1_k

# degeneration resistors
set hpo sky130_fd_pr__res_high_po_1p41
foreach {name x y trunk} [list degen_n -32.0 $degen_n_y -35.0 degen_p 32.0 $degen_p_y 35.0] {
    lassign [resistor $name $hpo 1.41 3 $x [expr {$y + 2.5}]] rb rt
    via1 $x $y
    via1 $x $rt
    hwire metal2 $rt $x $trunk 0.4
    via2 $trunk $rt
}

# vdd trunks
set vdd_top [expr {$y_k + 13.6}]
vwire metal3 -35.0 [expr {$y_c + 1.83}] $vdd_top 0.8
vwire metal3 35.0 [expr {$y_l - 8.0}] $vdd_top 0.8
via2 -35.0 $vdd_top
via2 35.0 $vdd_top
hwire metal2 $vdd_top -35.0 35.0 1.0
port_label vdd metal2 0.0 $vdd_top
foreach {name x trunk} [list l_dummy_left -27.5 -35.0 k_dummy_left -30.0 -35.0 pcascode -41.0 -35.0] {
    set y [ring_tie $name $x]
    hwire metal2 $y $x $trunk 0.32
    via2 $trunk $y
}

# output stage: driver, nulling resistor and Miller capacitor on the right

set out_x 95.0
mos driver $pfet $driver_width $driver_length $driver_fingers 45.0 $y_k
set g [gate driver bottom 41.0]
via2 41.0 $g
via2 41.0 $stage1_k
vwire metal3 41.0 $g $stage1_k
track driver 0 [expr {$y_k - 1.5}] 35.0
via2 35.0 [expr {$y_k - 1.5}]
track driver 1 [expr {$y_k + 1.5}] {} $out_x
via2 $out_x [expr {$y_k + 1.5}]
set y [ring_tie driver 44.0]
hwire metal2 $y 44.0 35.0 0.32
via2 35.0 $y

via2 $out_x [expr {$y_a + 3.0}]
vwire metal3 $out_x [expr {$y_a + 3.0}] [expr {$y_k + 1.5}]
port_label out metal3 $out_x 30.0

set res_x 55.0
lassign [resistor nulling sky130_fd_pr__res_high_po_0p35 0.35 $nulling_length $res_x 62.0] zero_y stage1_y
via1 $res_x $stage1_y
hwire metal2 $stage1_y 41.0 $res_x 0.4
via2 41.0 $stage1_y

# the top plate is reached only through via3 and metal4
set cap_x 70.0
set cap_y $zero_y
place miller sky130_fd_pr__cap_mim_m3_1 \
    [expr {$cap_x - $miller_side / 2.0 - 0.93}] [expr {$cap_y - $miller_side / 2.0 - 0.2}] \
    w $miller_side l $miller_side
stack12 $res_x $zero_y
set zero_link [expr {$zero_y + 0.6}]
hwire metal3 $zero_link $res_x 57.0 0.6
via3 57.0 $zero_link
hwire metal4 $zero_link 57.0 $cap_x 0.8
hwire metal3 $cap_y [expr {$cap_x + $miller_side / 2.0}] $out_x 1.0

# bias filter on the far side

set qcap_x -127.0
set i 0
foreach y {10.0 31.57 53.14} {
    set name quiet_cap_$i
    mos $name $lvt 20 10 6 $qcap_x $y
    track $name 0 $y
    track $name 1 $y
    via2 -97.0 $y
    set g [gate $name bottom]
    via2 -157.0 $g
    incr i
}
vwire metal3 -97.0 $vss_rail 53.14
via2 -97.0 $vss_rail

set qres_y 91.64
set qres_low [expr {$qres_y - 50.3 / 2.0}]
set qres_high [expr {$qres_low + 2.16}]
set qres_mid [expr {($qres_low + $qres_high) / 2.0}]
foreach {name cx} {quiet_1 -160.0 quiet_2 -148.0} {
    place $name sky130_fd_pr__res_high_po_0p35 [expr {$cx - 4.475}] [expr {$qres_y - 25.715}] \
        l 50.3 nx 10 snake 1
}
foreach x {-156.265 -151.735} {
    rect mcon [expr {$x - 0.175}] $qres_low [expr {$x + 0.175}] $qres_high
}
hwire metal1 $qres_mid -156.265 -151.735 0.4
snake_end -163.735 $qres_low $qres_high
snake_end -144.265 $qres_low $qres_high
set quiet_link [expr {$qres_high - 0.45}]
via1 -144.265 $quiet_link
hwire metal2 $quiet_link -144.265 -157.0 0.4
via2 -157.0 $quiet_link
vwire metal3 -157.0 $quiet_y $quiet_link
via2 -157.0 $quiet_y
hwire metal2 $qres_mid -163.735 -166.0 0.4
via2 -166.0 $qres_mid
vwire metal3 -166.0 $ib_y $qres_mid
via2 -166.0 $ib_y
port_label ib metal3 -166.0 30.0

set db_length 14.13
set db_x -52.0
set db_y [expr {$bias_source + $db_length / 2.0 - 1.08}]
place degen_bias sky130_fd_pr__res_high_po_0p35 [expr {$db_x - 2.4}] [expr {$db_y - ($db_length + 1.13) / 2.0}] \
    l $db_length nx 5 snake 1
set low [expr {$db_y - $db_length / 2.0}]
snake_end [expr {$db_x - 1.66}] $low [expr {$low + 2.16}]
hwire metal2 $bias_source [expr {$db_x - 1.66}] [strip_x nsource 0] 0.4
set high [expr {$db_y + $db_length / 2.0}]
snake_end [expr {$db_x + 1.66}] [expr {$high - 2.16}] $high
set y [expr {$high - 1.08}]
hwire metal2 $y [expr {$db_x + 1.66}] -35.0 0.4
via2 -35.0 $y

select top cell
gds write $out_file
puts "wrote $out_file"
quit -noprompt
