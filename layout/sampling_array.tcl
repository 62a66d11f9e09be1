# Sampling array layout

# geometry helpers, all in um
proc rect {layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}
proc hwire {layer y x1 x2 {w 0.23}} {
    if {$x1 > $x2} {set t $x1; set x1 $x2; set x2 $t}
    rect $layer [expr {$x1 - $w/2}] [expr {$y - $w/2}] [expr {$x2 + $w/2}] [expr {$y + $w/2}]
}
proc vwire {layer x y1 y2 {w 0.23}} {
    if {$y1 > $y2} {set t $y1; set y1 $y2; set y2 $t}
    rect $layer [expr {$x - $w/2}] [expr {$y1 - $w/2}] [expr {$x + $w/2}] [expr {$y2 + $w/2}]
}

# contacts with their metal pads
proc grid {v} { expr {round($v * 200) / 200.0} }
proc via {kind x y} {
    set x [grid $x]
    set y [grid $y]
    switch $kind {
        mcon { rect locali [expr {$x-0.085}] [expr {$y-0.085}] [expr {$x+0.085}] [expr {$y+0.085}]
               rect metal1 [expr {$x-0.115}] [expr {$y-0.2}] [expr {$x+0.115}] [expr {$y+0.2}]
               rect viali [expr {$x-0.085}] [expr {$y-0.085}] [expr {$x+0.085}] [expr {$y+0.085}] }
        via1 { rect metal1 [expr {$x-0.13}] [expr {$y-0.17}] [expr {$x+0.13}] [expr {$y+0.17}]
               rect metal2 [expr {$x-0.13}] [expr {$y-0.17}] [expr {$x+0.13}] [expr {$y+0.17}]
               rect via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}] }
        via2 { rect metal2 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
               rect metal3 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
               rect via2 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}] }
        via3 { rect metal3 [expr {$x-0.25}] [expr {$y-0.25}] [expr {$x+0.25}] [expr {$y+0.25}]
               rect metal4 [expr {$x-0.22}] [expr {$y-0.22}] [expr {$x+0.22}] [expr {$y+0.22}]
               rect via3 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}] }
    }
}
proc stack {x y from to} {
    set order {mcon via1 via2 via3}
    foreach kind [lrange $order $from [expr {$to - 1}]] { via $kind $x $y }
    if {$from <= 2 && $to >= 3} { rect metal3 [expr {$x-0.25}] [expr {$y-0.25}] [expr {$x+0.25}] [expr {$y+0.25}] }
}

# place a device from the kit generator, centred at x y
set count 0
proc device {type x y args} {
    global count
    incr count
    set name dev$count
    box 0 0 0 0
    set flip 0
    if {[lindex $args end] eq "flip"} { set flip 1; set args [lrange $args 0 end-1] }
    eval magic::gencell sky130::sky130_fd_pr__$type $name $args
    select cell $name
    if {$flip} { sideways; select cell $name }
    set b [box values]
    set w [expr {([lindex $b 2] - [lindex $b 0]) * 0.005}]
    set h [expr {([lindex $b 3] - [lindex $b 1]) * 0.005}]
    move to [format %.3fum [expr {$x - $w/2}]] [format %.3fum [expr {$y - $h/2}]]
    select clear
    return [list $w $h]
}

# x of strip k of a device centred at x
proc strip {x l nf k} { expr {$x + ($k - $nf/2.0) * ($l + 0.29)} }

# label a port on metal, in the order of the schematic
set ports {vin vc aout rbus}
foreach prefix {wr ptr} { for {set i 1} {$i <= 16} {incr i} { lappend ports $prefix$i } }
lappend ports rd_en read_mode vdd vss
proc port_label {name layer x y} {
    global ports
    set portindex [expr {[lsearch -exact $ports $name] + 1}]
    box [format %.3fum [expr {$x-0.1}]] [format %.3fum [expr {$y-0.1}]] [format %.3fum [expr {$x+0.1}]] [format %.3fum [expr {$y+0.1}]]
    paint $layer
    label $name c $layer
    port make $portindex
}
proc net_label {name layer x y} {
    box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    label $name c $layer
}

# logic row: rails at 0 and H, nfets tapped to vss, pfets in one nwell
set H 10.5
set track {5.95 6.65 7.35 8.05 8.7}
set pin_top 10.0
proc yn {wn} { expr {$wn/2.0 + 1.035} }
proc yp {wp} { global H; expr {$H - 1.08 - $wp/2.0} }

proc nfet_at {x wn} {
    set y [yn $wn]
    device nfet_01v8 $x $y w $wn l 0.15 nf 1
    hwire metal1 [expr {$y - $wn/2.0 - 0.275}] [expr {$x - 0.15}] [expr {$x + 0.15}]
    foreach dx {-0.6 0.6} { via mcon [expr {$x+$dx}] 0.25 }
}
proc pfet_at {x wp} {
    global H
    set y [yp $wp]
    device pfet_01v8 $x $y w $wp l 0.15 nf 1
    hwire metal1 [expr {$y + $wp/2.0 + 0.275}] [expr {$x - 0.15}] [expr {$x + 0.15}]
    foreach dx {-0.6 0.6} { via mcon [expr {$x+$dx}] [expr {$H-0.25}] }
}

# join the gate pads of a stacked pair and bring the input out on metal2
proc gate_input {x wn wp} {
    global pin_top
    set bottom [expr {[yn $wn] + $wn/2.0 + 0.275}]
    set top [expr {[yp $wp] - $wp/2.0 - 0.275}]
    vwire metal1 $x $bottom $top
    set mid [expr {($bottom + $top) / 2}]
    hwire metal1 $mid [expr {$x - 0.7}] $x
    via via1 [expr {$x - 0.7}] $mid
    vwire metal2 [expr {$x - 0.7}] $mid $pin_top 0.14
    return $mid
}

# source strips down to vss and up to vdd
proc to_vss {x wn} { set y [expr {[yn $wn] - $wn/2.0 + 0.17}]; via via1 $x $y; vwire metal2 $x 0.25 $y 0.14; via via1 $x 0.25 }
proc to_vdd {x wp} { global H; set y [expr {[yp $wp] + $wp/2.0 - 0.17}]; via via1 $x $y; vwire metal2 $x $y [expr {$H-0.25}] 0.14; via via1 $x [expr {$H-0.25}] }

# draw a gate at x0; returns the pin x of a, b and y
proc gate {kind wn wp x0} {
    global pin_top
    set x1 [expr {$x0 + 1.05}]
    set x2 [expr {$x0 + 3.15}]
    set yN [yn $wn]
    set yP [yp $wp]
    switch $kind {
        inv {
            nfet_at $x1 $wn; pfet_at $x1 $wp
            gate_input $x1 $wn $wp
            to_vss [expr {$x1-0.22}] $wn; to_vdd [expr {$x1-0.22}] $wp
            set out [expr {$x1+0.22}]
            via via1 $out $yN; via via1 $out $yP
            vwire metal2 $out $yN $pin_top 0.14
            return [list [expr {$x1-0.7}] {} $out]
        }
        nand2 {
            nfet_at $x1 $wn; nfet_at $x2 $wn; pfet_at $x1 $wp; pfet_at $x2 $wp
            set mid [gate_input $x2 $wn $wp]
            gate_input $x1 $wn $wp
            to_vss [expr {$x1-0.22}] $wn
            hwire metal1 $yN [expr {$x1+0.22}] [expr {$x2-0.22}]
            to_vdd [expr {$x1-0.22}] $wp; to_vdd [expr {$x2+0.22}] $wp
            hwire metal1 $yP [expr {$x1+0.22}] [expr {$x2-0.22}]
            set out [expr {$x2-0.22}]
            set jog [expr {$mid + 0.45}]
            via via1 $out $yP
            vwire metal2 $out $jog $pin_top 0.14
            hwire metal2 $jog $out [expr {$x2+0.22}] 0.14
            vwire metal2 [expr {$x2+0.22}] $yN $jog 0.14
            via via1 [expr {$x2+0.22}] $yN
            return [list [expr {$x2-0.7}] [expr {$x1-0.7}] $out]
        }
        nor2 {
            nfet_at $x1 $wn; nfet_at $x2 $wn; pfet_at $x1 $wp; pfet_at $x2 $wp
            set mid [gate_input $x2 $wn $wp]
            gate_input $x1 $wn $wp
            to_vss [expr {$x1-0.22}] $wn; to_vss [expr {$x2+0.22}] $wn
            hwire metal1 $yN [expr {$x1+0.22}] [expr {$x2-0.22}]
            to_vdd [expr {$x1-0.22}] $wp
            hwire metal1 $yP [expr {$x1+0.22}] [expr {$x2-0.22}]
            set out [expr {$x2+0.22}]
            set jog [expr {$mid + 0.45}]
            via via1 [expr {$x2-0.22}] $yN
            vwire metal2 [expr {$x2-0.22}] $yN $jog 0.14
            hwire metal2 $jog [expr {$x2-0.22}] $out 0.14
            vwire metal2 $out $jog $pin_top 0.14
            via via1 $out $yP
            return [list [expr {$x2-0.7}] [expr {$x1-0.7}] $out]
        }
    }
}
proc gate_width {kind} { expr {$kind eq "inv" ? 2.1 : 4.2} }

# start the top cell
load sampling_array -silent
drc off
snap internal

# floorplan of a cell column, pitch 8 um
# The read bus runs below the switches, where no bottom-plate strap crosses it. Every unselected
# bottom plate follows the output during a read, and its coupling to the read bus takes charge
# from the cell being read, which lowers the read gain.
set pitch 8.0
set cells 16
set yW 16.6
set yR 16.6
set gate_y 15.0
set read_x 4.7
set shunt_x 7.5
set rd_n_x 6.2
set vc_y 11.55
set rbus_y 12.45
set cap_y 25.4
set top_y 28.9
set edge_y 31.0
set wr_x 0.45
set x_end [expr {($cells + 2) * $pitch}]
set return_y 3.0
set return_x -2.5

# draw one column: sampling cell or shorted dummy
proc column {xl dummy} {
    global yW yR vc_y rbus_y cap_y top_y wr_x edge_y gate_y read_x shunt_x
    set xw [expr {$xl + 2.0}]
    set xr [expr {$xl + $read_x}]
    set xs [expr {$xl + $shunt_x}]
    set xc [expr {$xl + 4.2}]
    set wr [expr {$xl + $wr_x}]
    set bottom_x [expr {$xr - 0.48}]
    set rbus_x [expr {$xr + 0.48}]

    # place the write switch, the read pair, the shunt and the capacitor
    device nfet_01v8 $xw $yW w 7 l 0.15 nf 1
    device nfet_01v8 $xr $yR w 1.3 l 0.15 nf 2
    device nfet_01v8 $xs $yR w 0.42 l 0.15 nf 1
    device cap_mim_m3_1 $xc $cap_y w 4.85 l 4.85
    rect metal3 [expr {$xc - 3.355}] [expr {$cap_y - 3.05}] [expr {$xc + 3.355}] [expr {$cap_y - 2.5}]
    hwire metal1 [expr {$yW - 3.775}] [expr {$xw - 0.15}] [expr {$xw + 0.15}]
    hwire metal1 [expr {$yR + 0.485}] [expr {$xs - 0.15}] [expr {$xs + 0.15}]

    # take the write gate to its line
    vwire metal1 $xw [expr {$yW + 3.775}] [expr {$yW + 4.3}]
    hwire metal1 [expr {$yW + 4.3}] $wr $xw
    via via1 $wr [expr {$yW + 4.3}]

    # bar the two read gates and join the bars beside the read-bus strip
    # The generator puts the gate contact of the left finger at the bottom and that of the
    # right finger at the top, so the two bars must be joined outside the device.
    set side_x [expr {$xr + 0.87}]
    foreach side {-1 1} {
        set y1 [expr {$yR + $side * 0.81}]
        set y2 [expr {$yR + $side * 1.25}]
        rect metal1 [expr {$bottom_x + 0.045}] [expr {min($y1, $y2)}] [expr {$side_x + 0.115}] [expr {max($y1, $y2)}]
    }
    vwire metal1 $side_x [expr {$yR - 1.03}] [expr {$yR + 1.03}]
    vwire metal1 $xr [expr {$yR - 1.03}] $gate_y
    via via1 $xr $gate_y
    vwire metal1 $xs [expr {$yR - 0.485}] $gate_y
    via via1 $xs $gate_y

    # join the bottom plate and the write drain at the top of the pair
    # The bottom-plate pad and the read-bus pad sit at opposite ends of the pair, with the
    # middle strip between them. Side by side they would add about 0.05 fF of coupling.
    set bottom_y [expr {$yR + 0.48}]
    via via1 [expr {$xw + 0.22}] $bottom_y
    via via1 $bottom_x $bottom_y
    hwire metal2 $bottom_y [expr {$xw + 0.22}] $bottom_x 0.2
    vwire metal2 [expr {$xl + 3.2}] $bottom_y [expr {$cap_y - 2.85}] 0.2
    via via2 [expr {$xl + 3.2}] [expr {$cap_y - 2.85}]

    # join the middle node to the shunt drain
    via via1 $xr $yR
    via via1 [expr {$xs - 0.22}] $yR
    hwire metal2 $yR $xr [expr {$xs - 0.22}] 0.2

    # write source, read-bus pad and top plate
    set rbus_pad [expr {$yR - 0.48}]
    via via1 [expr {$xw - 0.22}] 14.0
    via via1 $rbus_x $rbus_pad
    if {!$dummy} {
        vwire metal2 [expr {$xw - 0.22}] $vc_y 14.0 0.2
        via via1 [expr {$xw - 0.22}] $vc_y
        vwire metal2 $rbus_x [expr {$yR - 1.05}] $rbus_pad 0.2
        via via2 $rbus_x [expr {$yR - 1.05}]
        vwire metal3 $rbus_x $rbus_y [expr {$yR - 1.05}] 0.3
        hwire metal1 $yR [expr {$xs + 0.22}] [expr {$xs + 0.45}]
        vwire metal1 [expr {$xs + 0.45}] $vc_y $yR
        rect metal4 [expr {$xc - 2.5}] [expr {$cap_y + 1.0}] [expr {$xc + 0.5}] $top_y
        vwire metal2 $wr [expr {$yW + 4.3}] $edge_y 0.2
        return
    }

    # tie every terminal of the dummy to vss
    vwire metal2 $wr 0.25 21.5 0.2
    via via1 $wr 0.25
    hwire metal2 14.0 $wr [expr {$xw - 0.22}] 0.2
    hwire metal2 $gate_y $wr $xs 0.2
    via via1 [expr {$xs + 0.22}] $yR
    hwire metal2 $yR [expr {$xs - 0.22}] [expr {$xs + 0.22}] 0.2
    vwire metal2 $rbus_x $rbus_pad 21.5 0.2
    hwire metal2 21.5 $wr $rbus_x 0.2
    rect metal4 [expr {$xc + 1.0}] [expr {$cap_y - 1.0}] [expr {$xc + 3.0}] [expr {$cap_y + 1.0}]
}

# sixteen cells between two dummies
column 0 1
for {set i 1} {$i <= $cells} {incr i} { column [expr {$i * $pitch}] 0 }
column [expr {($cells + 1) * $pitch}] 1

# read-line gates under each cell
set rd_en_y [lindex $track 3]
set link_y [lindex $track 4]
for {set i 1} {$i <= $cells} {incr i} {
    set xl [expr {$i * $pitch}]
    lassign [gate nand2 0.65 1 $xl] a b y
    lassign [gate inv 0.65 1 [expr {$xl + 4.2}]] ia - iy
    vwire metal2 $a 0 6.0 0.14
    port_label ptr$i metal2 $a 0.2
    via via2 $b $rd_en_y
    via via2 $y $link_y
    via via2 $ia $link_y

    # take rd_n up beside the rd line to the shunt gate
    # It stays right of the rd line and away from the bottom-plate strap, so its falling edge at
    # the start of a read puts no charge on the plate being read.
    set riser [expr {$xl + $rd_n_x}]
    via via2 $riser $link_y
    hwire metal3 $link_y $y $riser 0.3
    vwire metal2 $riser $link_y $gate_y 0.14
    hwire metal2 $gate_y $riser [expr {$xl + $shunt_x}] 0.14

    # take rd up to the read pair
    set rd_x($i) $iy
    vwire metal2 $iy $pin_top $gate_y 0.14
    hwire metal2 $gate_y [expr {$xl + $read_x}] $iy 0.14
}
hwire metal3 $rd_en_y [expr {$pitch}] [expr {$x_end - $pitch}] 0.3

# buses along the row
hwire metal1 $vc_y 0 $x_end 0.5
hwire metal3 $rbus_y 0 $x_end 0.8
rect metal4 -1.5 [expr {$top_y}] [expr {($cells + 1) * $pitch - 1.0}] [expr {$top_y + 1.0}]
net_label top metal4 20 [expr {$top_y + 0.5}]
for {set i 1} {$i <= $cells} {incr i} {
    net_label bottom$i metal2 [expr {$i * $pitch + 3.2}] 20.0
}

# buffer write line 16 at the end of the logic row
# The first inverter takes the free slot of cell 16 and the second sits past the dummy's vss strap.
set buffer_x [expr {$cells * $pitch + 6.3}]
lassign [gate inv 0.42 0.84 $buffer_x] buffer_in - buffer_mid
lassign [gate inv 0.65 1 [expr {$buffer_x + 3.8}]] buffer_link - buffer_out
via via2 $buffer_mid $link_y
via via2 $buffer_link $link_y
hwire metal3 $link_y $buffer_mid $buffer_link 0.3

# drop write line 16 to the buffer on the gate side of its write switch
set wr16_x [expr {$cells * $pitch + $wr_x}]
set drop_y 11.0
vwire metal2 $wr16_x $drop_y [expr {$yW + 4.3}] 0.14
via via2 $wr16_x $drop_y
hwire metal3 $drop_y $wr16_x $buffer_in 0.3
via via2 $buffer_in $drop_y
vwire metal2 $buffer_in $pin_top $drop_y 0.14

# return the buffered copy along the bottom edge
stack $buffer_out $return_y 2 4
hwire metal4 $return_y $return_x $buffer_out 0.3

# run the buffered copy beside cell 16 as the next write line
# Each bottom plate couples to the write line of the next column, whose fall kicks it after
# its own sample. The dummy column's line is tied off, so cell 16 alone missed that kick.
# The copy climbs past the right edge, clear of the dummy capacitor's plate on vss.
set copy_x [expr {($cells + 1) * $pitch + $wr_x}]
set copy_y [expr {$edge_y + 0.5}]
set climb_x [expr {$x_end + 0.5}]
vwire metal2 $copy_x 22.1 $copy_y 0.2
stack $copy_x $copy_y 2 4
hwire metal4 $return_y $buffer_out $climb_x 0.3
vwire metal4 $climb_x $return_y $copy_y 0.3
hwire metal4 $copy_y $copy_x $climb_x 0.3

# write line ports at the top edge
for {set i 1} {$i <= $cells} {incr i} {
    port_label wr$i metal2 [expr {$i * $pitch + $wr_x}] [expr {$edge_y - 0.2}]
}

# input end: switches, bootstrap and mode logic
set yD 20.5
set lower {in_on 11.2 in_off 11.95 out_on 12.7 out_off 13.45 boost_on 14.2 boost_off 14.95 gate 15.7}
set upper {gate 27.6 vdd 28.4 vss 29.2 boot_low 30.0 boot 30.8 aout 31.6 vin 32.5 top 34.1}
set rail_end -3.5
set jog_x -1.0

# mode logic, left to right
set gates {
    x_mode inv 0.65 1 read_mode {} write_mode
    x_in nor2 0.65 2 out_seen read_mode in_enable
    x_in_off inv 1 2 in_enable {} in_off
    x_in_on inv 1 2 in_off {} in_on
    x_in_sense inv 0.65 1 in_on {} in_sense_n
    x_in_seen inv 0.65 1 in_sense_n {} in_seen
    x_out nor2 0.65 2 in_seen write_mode out_enable
    x_out_off inv 1 2 out_enable {} out_off
    x_out_on inv 1 2 out_off {} out_on
    x_out_sense inv 0.65 1 out_on {} out_sense_n
    x_out_seen inv 0.65 1 out_sense_n {} out_seen
    x_boost nand2 0.42 0.42 wr16_buf in_on boost_n
    x_boost_on inv 0.65 1 boost_n {} boost_on
    x_boost_off inv 2 4 boost_on {} boost_off
}
set width 0
foreach {name kind wn wp a b y} $gates { set width [expr {$width + [gate_width $kind]}] }
set x [expr {$rail_end - $width}]
array set pins {}
foreach {name kind wn wp a b y} $gates {
    lassign [gate $kind $wn $wp $x] xa xb xy
    lappend pins($a) $xa
    if {$b ne ""} { lappend pins($b) $xb }
    lappend pins($y) $xy
    set out($y) $xy
    set x [expr {$x + [gate_width $kind]}]
}
lappend pins(wr16_buf) $return_x
set logic_left [expr {$rail_end - $width}]

# give each logic net the first free track
set free [lrepeat [llength $track] -1e9]
set nets {}
foreach net [array names pins] { lappend nets [list $net [tcl::mathfunc::min {*}$pins($net)] [tcl::mathfunc::max {*}$pins($net)]] }
foreach item [lsort -real -index 1 $nets] {
    lassign $item net left right
    set t 0
    while {[lindex $free $t] > $left - 1.0} { incr t }
    set y [lindex $track $t]
    lset free $t $right
    set track_y($net) $y
    hwire metal3 $y $left [expr {max($right, $left + 0.8)}] 0.3
    foreach px $pins($net) { via via2 $px $y }
}
port_label read_mode metal3 [lindex $pins(read_mode) 0] $track_y(read_mode)

# bring the buffered write line up to its track
vwire metal4 $return_x $return_y $track_y(wr16_buf) 0.3
via via3 $return_x $track_y(wr16_buf)

# switches and bootstrap devices, left to right
set devices {
    MBC pfet_g5v0d10v5 10 0.5 2 vdd gate boot boot
    MBT pfet_g5v0d10v5 10 0.5 4 gate boost_off boot boot
    MBG nfet_g5v0d10v5 4 0.5 1 gate boost_off vss {}
    MBL nfet_01v8 4 0.15 1 boot_low boost_off vss {}
    MBP pfet_01v8_lvt 8 0.35 1 boot_low boost_off vin vdd
    MBN nfet_01v8_lvt 4 0.15 1 boot_low boost_on vin {}
    MBV nfet_g5v0d10v5 10 0.5 2 boot_low gate vin {}
    MBS nfet_03v3_nvt 10 0.5 10 top gate vin {}
    MIA nfet_03v3_nvt 10 0.5 2 top in_on vin {}
    MIN nfet_01v8_lvt 10 0.15 1 top in_on vin {}
    MIP pfet_01v8_lvt 10 0.35 2 top in_off vin vdd
    MOP pfet_01v8_lvt 10 0.35 1 top out_off aout vdd
    MOA nfet_03v3_nvt 10 0.5 1 top out_on aout {}
}
set gap 2.5
set total 0
foreach {name type w l nf d g s ring} $devices {
    set span [expr {$nf * ($l + 0.29) + 2 * [expr {[string match *g5v0* $type] || [string match *nvt* $type] ? 1.9 : 1.1}]}]
    set total [expr {$total + $span + $gap}]
}
set x [expr {$rail_end - 1.0 - $total}]
set dev_left $x
array set rail {}
foreach {name type w l nf d g s ring} $devices {
    set margin [expr {[string match *g5v0* $type] || [string match *nvt* $type] ? 1.9 : 1.1}]
    set span [expr {$nf * ($l + 0.29) + 2 * $margin}]
    set xc [expr {$x + $span / 2}]
    device $type $xc $yD w $w l $l nf $nf
    set first [strip $xc $l $nf 0]
    set last [strip $xc $l $nf $nf]
    set dy [expr {$w >= 10 ? 2.5 : $w / 4.0}]

    # join the gate pads and drop to the gate rail
    # The bar spans every pad position that the generator uses for these types.
    set x1 [expr {$first + 0.29 / 2 - 0.1}]
    set x2 [expr {$last - 0.29 / 2 + 0.1}]
    set edge [expr {$w / 2.0}]
    rect metal1 $x1 [expr {$yD - $edge - 0.6}] $x2 [expr {$yD - $edge - 0.16}]
    rect metal1 $x1 [expr {$yD + $edge + 0.16}] $x2 [expr {$yD + $edge + 0.6}]
    set y [dict get $lower $g]
    set yg [expr {$yD - $edge - 0.95}]
    if {abs($yg - $y) < 0.7} { set yg [expr {$y - 0.7}] }
    vwire metal1 $xc $yg [expr {$yD - $edge - 0.5}]
    via via1 $xc $yg
    vwire metal2 $xc $yg $y 0.14
    via via2 $xc $y
    lappend rail($g,lower) $xc

    # sources on the lower bar, drains on the upper bar, each up to its rail
    foreach {net parity ys xend} [list $s 0 [expr {$yD - $dy}] [expr {$first - 1.4}] $d 1 [expr {$yD + $dy}] [expr {$last + 1.0}]] {
        set xs {}
        for {set k $parity} {$k <= $nf} {incr k 2} { set xk [strip $xc $l $nf $k]; via via1 $xk $ys; lappend xs $xk }
        hwire metal2 $ys [tcl::mathfunc::min $xend {*}$xs] [tcl::mathfunc::max $xend {*}$xs] 0.2
        via via2 $xend $ys
        set yu [dict get $upper $net]
        vwire metal3 $xend $ys $yu 0.3
        via via3 $xend $yu
        lappend rail($net,upper) $xend
    }

    # tie the ring of a pfet to its well net, left of the gate pads
    if {$ring ne ""} {
        set yr [expr {$yD + $w / 2.0 + ([string match *g5v0* $type] ? 1.01 : 0.83)}]
        set xt [expr {$first - 0.45}]
        stack $xt $yr 0 3
        set yu [dict get $upper $ring]
        vwire metal3 $xt $yr $yu 0.3
        via via3 $xt $yu
        lappend rail($ring,upper) $xt
    }
    set x [expr {$x + $span + $gap}]
}

# boost capacitor left of the devices, its bottom-plate strap turned away
set cb_x [expr {$dev_left - 8.0 - 13.5}]
device cap_mim_m3_1 $cb_x [dict get $upper boot] w 25 l 25 flip
lappend rail(boot,upper) [expr {$cb_x}]
set tab_x [expr {$cb_x + 15.0}]
rect metal3 [expr {$cb_x + 12.0}] [expr {[dict get $upper boot_low] - 0.3}] $tab_x [expr {[dict get $upper boot_low] + 0.3}]
via via3 $tab_x [dict get $upper boot_low]
lappend rail(boot_low,upper) $tab_x

# vdd and vss down to the logic rails
set vdd_x [expr {$dev_left - 4.5}]
set vss_x [expr {$dev_left - 6.0}]
lappend rail(vdd,upper) $vdd_x
lappend rail(vss,upper) $vss_x
vwire metal4 $vdd_x [expr {$H - 0.25}] [dict get $upper vdd] 0.4
stack $vdd_x [expr {$H - 0.25}] 1 4
vwire metal4 $vss_x 0.25 [dict get $upper vss] 0.4
stack $vss_x 0.25 1 4

# logic outputs up to the gate rails
foreach net {in_on in_off out_on out_off boost_on boost_off} {
    set y [dict get $lower $net]
    vwire metal2 $out($net) $pin_top $y 0.14
    via via2 $out($net) $y
    lappend rail($net,lower) $out($net)
}

# gate node: upper rail down to lower rail between MBT and MBG
set gate_x [expr {[lindex $rail(gate,upper) 0] + 1.0}]
lappend rail(gate,upper) $gate_x
lappend rail(gate,lower) $gate_x
vwire metal4 $gate_x [dict get $lower gate] [dict get $upper gate] 0.4
via via3 $gate_x [dict get $lower gate]

# draw the rails
foreach {net y} $lower {
    hwire metal3 $y [tcl::mathfunc::min {*}$rail($net,lower)] [tcl::mathfunc::max {*}$rail($net,lower)] 0.3
}
lappend rail(top,upper) $jog_x
lappend rail(vin,upper) [expr {$dev_left - 7.5}]
foreach {net y} $upper {
    set w [expr {$net eq "top" ? 1.0 : ($net eq "vin" ? 0.6 : 0.3)}]
    hwire metal4 $y [tcl::mathfunc::min {*}$rail($net,upper)] [tcl::mathfunc::max {*}$rail($net,upper)] $w
}
vwire metal4 $jog_x $top_y [dict get $upper top] 1.0
port_label vin metal4 [expr {$dev_left - 7.5}] [dict get $upper vin]
port_label aout metal4 [lindex $rail(aout,upper) 0] [dict get $upper aout]

# supply rails and the logic nwell along the whole block
set left_edge [expr {$cb_x - 15.0}]
set rails_left [expr {$vss_x - 1.0}]
hwire metal1 0.25 $rails_left $x_end 0.5
hwire metal1 [expr {$H - 0.25}] $rails_left $x_end 0.5
rect nwell $rails_left 4.3 $x_end [expr {$H + 0.015}]
port_label vdd metal1 [expr {$x_end - 0.3}] [expr {$H - 0.25}]
port_label vss metal1 [expr {$x_end - 0.3}] 0.25
port_label vc metal1 [expr {$x_end - 0.3}] $vc_y
port_label rbus metal3 [expr {$x_end - 0.3}] $rbus_y
port_label rd_en metal3 [expr {$x_end - $pitch - 0.3}] $rd_en_y

# write the layout
select top cell
set out_dir [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]
file mkdir $out_dir
cd $out_dir
save sampling_array
writeall force
gds write sampling_array.gds
puts "sampling_array: wrote $out_dir/sampling_array.gds"
quit -noprompt
