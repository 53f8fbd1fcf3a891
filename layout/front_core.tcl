# Sizes and connections come from the LVS netlist, so a size changes in the schematic only.
set netlist_path build/lvs/front_core.spice
set output_path build/layout/front_core.gds

# n-row and p-row, each from its outer left end to the centre line; the right
# half of each row is the mirror of its left half
set nrow_shared_left {
    XOTA.XMbias XOTA.XMpmos_mirror XOTA.XMpbooster_reference XOTA.XMpbooster_cmfb_tail
    XOTA.XRpbooster_reference XOTA.XMpd_ibias XOTA.XMpd_nbooster_load XOTA.XMpd_inverter_n
}
set nrow_shared_right {
    XOTA.XRnbooster_reference XOTA.XMpha_inverter_n
}
# the folding and cascode nodes keep their devices near the centre, where their wires
# are short, and the output reset switch stands there as two units, one a side, so
# that both outputs reach the same distance
set nrow_half {
    XDAC1.XMN2 XDAC1.XMN3 XDAC2.XMN2 XDAC2.XMN3 XDAC3.XMN2 XDAC3.XMN3 XMFPN
    XOTA.Rnbooster_link_p XOTA.Rpbooster_link_p XOTA.XMpd_gn_p XOTA.XMnbooster_load_p
    XOTA.XMnbooster_fixed_p XOTA.XMnbooster_diode_a XOTA.XMpbooster_load_p
    XOTA.XMpbooster_reference_a XOTA.XMpbooster_tail XOTA.XMpbooster_input_p
    XOTA.XMpbooster_sense_p XOTA.XMncascode_p XMRN
}
# The input pair is ABAB BB AA ABAB: both sides share one centroid, and the N side is
# the mirror of the P side, so that the summing nodes see the same neighbours. The
# top-plate switches alternate their facing, so that each summing-node riser has a
# summing-node riser beside it, not a clock.
set nrow_centre {
    XMTP -XMTP XMTP -XMTP XMTP XOTA.XMtail
    XOTA.XMinput_p XOTA.XMinput_n XOTA.XMinput_p XOTA.XMinput_n XOTA.XMinput_n XOTA.XMinput_n
    XOTA.XMinput_p XOTA.XMinput_p XOTA.XMinput_p XOTA.XMinput_n XOTA.XMinput_p XOTA.XMinput_n
    XOTA.XMtail XMTN -XMTN XMTN -XMTN XMTN
}
set prow_shared_left {
    XOTA.XMpmos_bias XOTA.XMnbooster_reference XOTA.XMnbooster_tail XOTA.XMnbooster_cmfb_tail
    XOTA.XMpd_vbp XOTA.XMpd_inverter_p
}
set prow_shared_right {
    XOTA.XMpbooster_cascode_bias XOTA.XMpd_pbooster_control XOTA.XMpd_pbooster_cascode
    XOTA.XMpha_inverter_p
}
set prow_half {
    XDAC1.XMP1 XDAC1.XMP3 XDAC2.XMP1 XDAC2.XMP3 XDAC3.XMP1 XDAC3.XMP3 XMFPP
    XOTA.XMpd_gp_p XOTA.XCnbooster_comp_p XOTA.XCpbooster_comp_p XOTA.XMpbooster_top_p
    XOTA.XMpbooster_control_p XOTA.XMpbooster_fold_p XOTA.XMpbooster_diode_a
    XOTA.XMnbooster_reference_a XOTA.XMnbooster_input_p XOTA.XMnbooster_sense_p
    XOTA.XMpcascode_p XMRP
}
# the gap keeps the centre of the p-row free for the capacitor array's wires
set prow_centre {XOTA.XMsource_p XOTA.XMsource_n gap:24.0 XOTA.XMsource_n XOTA.XMsource_p}

# CMFB block under the n-row, one row from its outer left end to the centre line. The
# transmission-gate PMOS stand apart at the ends, beyond a gap for the ground link;
# the second gap has the width of XMpreset_control's slot, so that the metal link
# sits on the centre line.
set cmfb_half {
    XOTA.XMamplify_pmos_p gap:2.0 XOTA.XMpreset_out_p XOTA.XMamplify_nmos_p
    XOTA.XMreset_out_p XOTA.XMpreset_sample_out_p XOTA.XMamplify_control_p
    XOTA.XMreset_control_p XOTA.XMpreset_sample_control_p
}
set cmfb_centre {
    XOTA.XMpreset_control XOTA.XMbottom_p XOTA.XMbottom_n XOTA.Rcmfb_link
    XOTA.XMbottom_n XOTA.XMbottom_p gap:4.28
}

# fingers of each unit where a unit has more than one
array set unit_fingers {
    XOTA.XMtail 6 XOTA.XMsource_p 18 XOTA.XMsource_n 18 XOTA.XMbottom_p 4 XOTA.XMbottom_n 4
    XOTA.XMpcascode_p 8 XOTA.XMpcascode_n 8 XOTA.XMncascode_p 3 XOTA.XMncascode_n 3
    XOTA.XMpmos_bias 3 XOTA.XMpbooster_top_p 3 XOTA.XMpbooster_top_n 3
    XOTA.XMnbooster_tail 3 XOTA.XMnbooster_cmfb_tail 3 XOTA.XMnbooster_reference 3
}

# mirror pairs whose names do not end in _p and _n or _a and _b
array set mirror_name {
    XMFPN XMFNN XMFPP XMFNP XMTP XMTN OUTP OUTN XOTA.XP XOTA.XN
    XDAC1.XMN2 XDAC1.XMN1 XDAC1.XMN3 XDAC1.XMN4 XDAC1.XMP1 XDAC1.XMP2 XDAC1.XMP3 XDAC1.XMP4
    XDAC2.XMN2 XDAC2.XMN1 XDAC2.XMN3 XDAC2.XMN4 XDAC2.XMP1 XDAC2.XMP2 XDAC2.XMP3 XDAC2.XMP4
    XDAC3.XMN2 XDAC3.XMN1 XDAC3.XMN3 XDAC3.XMN4 XDAC3.XMP1 XDAC3.XMP2 XDAC3.XMP3 XDAC3.XMP4
}

# capacitor array, rows from the bottom; P and N alternate as a checkerboard, each
# N part mirrors its P part about the centre line, the two parts of each capacitor
# stand point-symmetrically about the array's centre, and a ring of dummies surrounds them
set array_rows {
    {XC1P_1 XC2N_1 XC2P_1 XC1N_1}
    {XC3N_1 XCFP_1 XCFN_1 XC3P_1}
    {XC3P_2 XCFN_2 XCFP_2 XC3N_2}
    {XC1N_2 XC2P_2 XC2N_2 XC1P_2}
}

# wiring pitches in um; the wide track pitch keeps the coupling between neighbouring
# tracks under a femtofarad along the op-amp's folding and cascode nodes
set track_pitch 1.6
set drop_pitch 1.6
set slot_left 1.75
set slot_right 0.95

# units and rectangles

proc i {um} {return [expr {round($um * 200.0)}]}
proc u {internal} {return [expr {$internal / 200.0}]}

proc rect {layer x1 y1 x2 y2} {
    box values [i [expr {min($x1, $x2)}]] [i [expr {min($y1, $y2)}]] \
        [i [expr {max($x1, $x2)}]] [i [expr {max($y1, $y2)}]]
    paint $layer
}

proc hwire {layer x1 x2 y width} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $h}] [expr {$y - $h}] [expr {max($x1, $x2) + $h}] [expr {$y + $h}]
}

proc vwire {layer x y1 y2 width} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x - $h}] [expr {min($y1, $y2) - $h}] [expr {$x + $h}] [expr {max($y1, $y2) + $h}]
}

proc via {kind x y} {
    set h [expr {$kind eq "via1" ? 0.16 : 0.2}]
    rect $kind [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# netlist

proc read_netlist {path} {
    set file [open $path]
    set lines {}
    foreach line [split [read $file] "\n"] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        if {[string index $line 0] eq "+"} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    close $file
    set cells [dict create]
    set current ""
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set current [lindex $words 1]
            set ports {}
            foreach word [lrange $words 2 end] {
                if {[string first "=" $word] < 0} {lappend ports $word}
            }
            dict set cells $current ports $ports
            dict set cells $current elements {}
        } elseif {$first eq ".ends"} {
            set current ""
        } elseif {$current ne "" && [string index $first 0] ne "."} {
            dict with cells $current {lappend elements $line}
        }
    }
    return $cells
}

proc parameter {line name default} {
    if {[regexp -nocase "\\s${name}=(\[0-9.eE+-\]+)(\\s|\$)" $line -> value]} {return $value}
    return $default
}

proc flatten {cells cell prefix netmap} {
    global devices
    foreach line [dict get $cells $cell elements] {
        set words [regexp -all -inline {\S+} $line]
        set name [lindex $words 0]
        set kind [string tolower [string index $name 0]]
        if {$kind ni {x r}} {error "unexpected element in the LVS netlist: $line"}
        set model ""
        set nets {}
        foreach word [lrange $words 1 end] {
            if {[string first "=" $word] >= 0 || [string first "'" $word] >= 0} break
            if {[dict exists $cells $word] || [string match sky130_fd_pr__* $word]} {
                set model $word
                break
            }
            lappend nets $word
        }
        set mapped {}
        foreach net $nets {
            if {[dict exists $netmap $net]} {
                lappend mapped [dict get $netmap $net]
            } else {
                lappend mapped "$prefix$net"
            }
        }
        if {[dict exists $cells $model]} {
            set inner [dict create]
            foreach port [dict get $cells $model ports] net $mapped {dict set inner $port $net}
            flatten $cells $model "$prefix$name." $inner
        } else {
            # xschem writes the multiplier twice, as mult and m
            set multiplier [parameter $line m [parameter $line mult 1]]
            dict set devices "$prefix$name" [dict create model $model nets $mapped \
                w [expr {[parameter $line W 0] * $multiplier}] l [parameter $line L 0] \
                side_w [parameter $line W 0]]
        }
    }
}

set cells [read_netlist $netlist_path]
set devices [dict create]
set top_netmap [dict create]
foreach port [dict get $cells front_core ports] {dict set top_netmap $port $port}
flatten $cells front_core "" $top_netmap

proc kind_of {model} {
    switch -glob $model {
        *nfet_01v8* {return n}
        *pfet_01v8* {return p}
        *cap_mim_m3_1 {return mim}
        *res_high_po* {return poly}
        *res_generic_m1 {return metal}
    }
    error "no layout rule for model $model"
}

proc mirror {name} {
    global mirror_name
    if {[string match gap:* $name]} {return $name}
    if {[string index $name 0] eq "-"} {return "-[mirror [string range $name 1 end]]"}
    foreach {a b} [array get mirror_name] {
        if {$name eq $a} {return $b}
        if {$name eq $b} {return $a}
    }
    if {[regexp {^(.*)_([pnab])$} $name -> stem end]} {
        set other [dict get {p n n p a b b a} $end]
        return "${stem}_$other"
    }
    return $name
}

# full row sequences, each unit with the side it faces; a leading minus turns a unit
# to face the other way

proc with_side {name side} {
    if {[string index $name 0] eq "-"} {return [list [string range $name 1 end] [expr {-$side}]]}
    return [list $name $side]
}

proc row_sequence {left half centre right} {
    set sequence {}
    foreach name [concat $left $half] {lappend sequence [with_side $name 1]}
    set count [llength $centre]
    set index 0
    foreach name $centre {
        lappend sequence [with_side $name [expr {$index < $count / 2 ? 1 : -1}]]
        incr index
    }
    foreach name [lreverse $half] {lappend sequence [with_side [mirror $name] -1]}
    foreach name $right {lappend sequence [with_side $name -1]}
    return $sequence
}

set nrow [row_sequence $nrow_shared_left $nrow_half $nrow_centre $nrow_shared_right]
set prow [row_sequence $prow_shared_left $prow_half $prow_centre $prow_shared_right]
set cmfb_row [row_sequence {} $cmfb_half $cmfb_centre {}]

# the CMFB capacitors, from the left: a common-centroid row of the sensing units
# between the two sampling capacitors
set cmfb_caps {
    XOTA.XCsample_p XOTA.XCcmfb_a_p XOTA.XCcmfb_a_n XOTA.XCcmfb_b_n XOTA.XCcmfb_b_p
    XOTA.XCsample_n
}

# every device is drawn, and each unit gets an equal share of its width
array set unit_count {}
foreach entry [concat $nrow $prow $cmfb_row] {
    set name [lindex $entry 0]
    if {[string match gap:* $name]} continue
    if {![dict exists $devices $name]} {error "placed device $name is not in the netlist"}
    incr unit_count($name)
}
foreach name $cmfb_caps {incr unit_count($name)}
foreach name [dict keys $devices] {
    if {$name in [concat {*}$array_rows]} continue
    if {![info exists unit_count($name)]} {error "device $name is not placed"}
}

# device generation; every cell is made at the origin and moved into place

load front_core -force
snap internal

proc abutment {instance} {
    set values [instance list abutment $instance]
    return [lmap value $values {u $value}]
}

proc bounds {instance} {
    select clear
    select cell $instance
    set values [box values]
    select clear
    return [lmap value $values {u $value}]
}

proc move_instance {instance dx dy} {
    select clear
    select cell $instance
    set bbox [box values]
    move to [expr {[lindex $bbox 0] + [i $dx]}] [expr {[lindex $bbox 1] + [i $dy]}]
    select clear
}

set instance_count 0
proc make_device {name row side} {
    global devices unit_count unit_fingers instance_count unit_info
    set device [dict get $devices $name]
    set model [dict get $device model]
    set kind [kind_of $model]
    set instance "D[incr instance_count]"
    box values 0 0 0 0
    set fingers 1
    set finger_w 0
    switch $kind {
        n - p {
            if {$kind ne $row && $row ne "cmfb"} {error "$name is placed in the $row-row"}
            if {[info exists unit_fingers($name)]} {set fingers $unit_fingers($name)}
            set l [dict get $device l]
            if {$fingers > 1 && $l < 0.26} {error "$name: fingers shorter than 0.26 um alternate their gate contacts"}
            set finger_w [expr {double([dict get $device w]) / $unit_count($name) / $fingers}]
            if {abs($finger_w * 200 - round($finger_w * 200)) > 1e-6} {error "$name: finger width $finger_w is off the grid"}
            if {$row ne "p"} {
                set contacts {topc 0 botc 1 viagb 100}
            } else {
                set contacts {topc 1 botc 0 viagt 100}
            }
            magic::gencell sky130::$model $instance w $finger_w l $l nf $fingers {*}$contacts
        }
        mim {
            if {$row ne "p"} {error "$name: capacitors sit in the p-row"}
            magic::gencell sky130::$model $instance w [dict get $device side_w] l [dict get $device l]
            if {$side < 0} {
                select cell $instance
                sideways
                select clear
            }
        }
        poly {
            magic::gencell sky130::$model $instance l [dict get $device l] viagb 100
        }
        metal {
            magic::gencell sky130::$model $instance w [dict get $device side_w] l [dict get $device l]
        }
    }
    set unit_info($instance) [dict create name $name kind $kind fingers $fingers finger_w $finger_w \
        side $side row $row]
    return $instance
}

# terminal exits: net, point, the layer at the point, the row's direction and the
# terminal; the CMFB block keeps its own list
set exits {}
set cmfb_exits {}
set exit_list exits
proc add_exit {net x y layer dir {terminal ""}} {
    global exit_list
    upvar #0 $exit_list list
    lappend list [list $net $x $y $layer $dir $terminal]
}

# risers leave each unit beside it: gate farthest out, then source, drain on the other side
proc riser_columns {x1 x2 side} {
    set near [expr {$side > 0 ? $x1 : $x2}]
    set far [expr {$side > 0 ? $x2 : $x1}]
    return [list [expr {$near - $side * 1.35}] [expr {$near - $side * 0.55}] [expr {$far + $side * 0.55}]]
}

# A MOS unit: stripes at (k - nf/2)(L + 0.29) from its centre; the even ones (A)
# are strapped on metal2 and the odd ones (B) on metal1, and the gates on metal1
# on the side away from the channel.
proc route_mos {instance} {
    global devices unit_info
    set name [dict get $unit_info($instance) name]
    set fingers [dict get $unit_info($instance) fingers]
    set finger_w [dict get $unit_info($instance) finger_w]
    set side [dict get $unit_info($instance) side]
    set kind [dict get $unit_info($instance) kind]
    set row [dict get $unit_info($instance) row]
    lassign [dict get $devices $name nets] drain gate source bulk
    set expected [expr {$kind eq "n" ? "VSS" : "VDD"}]
    if {$bulk ne $expected} {error "$name: bulk on $bulk, not $expected"}
    set l [dict get $devices $name l]
    lassign [abutment $instance] x1 y1 x2 y2
    set xc [expr {($x1 + $x2) / 2.0}]
    set yc [expr {($y1 + $y2) / 2.0}]
    set pitch [expr {$l + 0.29}]
    # the diffusion sits off the ring's centre, away from its gate contacts
    if {$row ne "p"} {
        set dir 1
        set inner $y2
        if {$kind eq "n"} {
            set gate_y [expr {$yc + 0.155 - $finger_w / 2.0 - 0.275}]
        } else {
            set gate_y [expr {$yc + 0.18 - $finger_w / 2.0 - 0.32}]
        }
    } else {
        set dir -1
        set inner $y1
        set gate_y [expr {$yc - 0.18 + $finger_w / 2.0 + 0.32}]
    }
    set ya [expr {$inner + $dir * 0.7}]
    set yb [expr {$inner + $dir * 1.4}]
    lassign [riser_columns $x1 $x2 $side] xg xa xb
    set stripes_a {}
    set stripes_b {}
    for {set k 0} {$k <= $fingers} {incr k} {
        set x [expr {$xc + $side * ($k - $fingers / 2.0) * $pitch}]
        if {$k % 2 == 0} {lappend stripes_a $x} else {lappend stripes_b $x}
    }

    # source stripes
    foreach x $stripes_a {
        vwire m1 $x $yc $ya 0.23
        via via1 $x $ya
    }
    hwire m2 $xa [lindex $stripes_a end] $ya 0.32

    # drain stripes
    foreach x $stripes_b {vwire m1 $x $yc $yb 0.23}
    hwire m1 $xb [lindex $stripes_b 0] $yb 0.23

    # gates
    set last [expr {$xc + $side * ($fingers - 1) / 2.0 * $pitch}]
    hwire m1 $xg $last $gate_y 0.23

    add_exit $source $xa $ya m2 $dir source
    add_exit $drain $xb $yb m1 $dir drain
    add_exit $gate $xg $gate_y m1 $dir gate
}

# poly resistor in the n-row: upper terminal like a drain, lower one like a gate
proc route_poly {instance} {
    global devices unit_info
    set name [dict get $unit_info($instance) name]
    set side [dict get $unit_info($instance) side]
    lassign [dict get $devices $name nets] upper lower bulk
    if {$bulk ne "VSS"} {error "$name: body on $bulk"}
    lassign [abutment $instance] x1 y1 x2 y2
    set xc [expr {($x1 + $x2) / 2.0}]
    set yc [expr {($y1 + $y2) / 2.0}]
    set reach [expr {($y2 - $y1) / 2.0 - 1.6}]
    lassign [riser_columns $x1 $x2 $side] xg xa xb
    set yb [expr {$y2 + 1.4}]
    vwire m1 $xc [expr {$yc + $reach}] $yb 0.23
    hwire m1 $xc $xb $yb 0.23
    hwire m1 $xg $xc [expr {$yc - $reach}] 0.23
    add_exit $upper $xb $yb m1 1
    add_exit $lower $xg [expr {$yc - $reach}] m1 1
}

# metal resistor in the n-row: upper end like a drain, lower end like a gate
proc route_metal {instance} {
    global devices unit_info
    set name [dict get $unit_info($instance) name]
    set side [dict get $unit_info($instance) side]
    lassign [dict get $devices $name nets] upper lower
    lassign [abutment $instance] x1 y1 x2 y2
    set xc [expr {($x1 + $x2) / 2.0}]
    lassign [riser_columns $x1 $x2 $side] xg xa xb
    set yb [expr {$y2 + 1.4}]
    set near [expr {$side > 0 ? $x1 : $x2}]
    vwire m1 $xc [expr {$y2 - 0.14}] $yb 0.23
    hwire m1 $xc $xb $yb 0.23
    hwire m1 $xg $near [expr {$y1 + 0.14}] 0.23
    add_exit $upper $xb $yb m1 1
    add_exit $lower $xg [expr {$y1 + 0.14}] m1 1
}

# MIM unit: the top plate is metal4 over the capacitor, the bottom plate reaches
# metal4 in a strip on the contact side, which faces the centre line
proc mim_plates {instance} {
    global unit_info
    set side [dict get $unit_info($instance) side]
    lassign [bounds $instance] x1 y1 x2 y2
    if {$side > 0} {
        set top_x [expr {($x1 + 0.2 + $x2 - 1.66) / 2.0}]
        set bottom_x [expr {$x2 - 0.26}]
    } else {
        set top_x [expr {($x1 + 1.66 + $x2 - 0.2) / 2.0}]
        set bottom_x [expr {$x1 + 0.26}]
    }
    return [list $x1 $y1 $x2 $y2 $top_x $bottom_x]
}

proc route_mim {instance} {
    global devices unit_info
    set name [dict get $unit_info($instance) name]
    lassign [dict get $devices $name nets] top bottom
    lassign [mim_plates $instance] x1 y1 x2 y2 top_x bottom_x
    vwire m4 $top_x [expr {$y1 + 1.0}] [expr {$y1 - 0.7}] 0.4
    vwire m4 $bottom_x [expr {$y1 + 1.0}] [expr {$y1 - 0.7}] 0.4
    add_exit $top $top_x [expr {$y1 - 0.7}] m4 -1
    add_exit $bottom $bottom_x [expr {$y1 - 0.7}] m4 -1
}

proc route_device {instance} {
    global unit_info
    switch [dict get $unit_info($instance) kind] {
        n - p {route_mos $instance}
        poly {route_poly $instance}
        metal {route_metal $instance}
        mim {route_mim $instance}
    }
}

# place a row from x = 0 with every ring's outer line on the rail
proc place_row {sequence row rail first last} {
    global slot_left slot_right unit_info
    set placed {}
    set x 0.0
    set index 0
    foreach entry $sequence {
        lassign $entry name side
        if {$index == $first} {set centre_start $x}
        incr index
        if {[string match gap:* $name]} {
            set x [expr {$x + [string range $name 4 end]}]
            if {$index - 1 == $last} {set centre_end $x}
            continue
        }
        set instance [make_device $name $row $side]
        set kind [dict get $unit_info($instance) kind]
        if {$kind eq "mim"} {
            lassign [bounds $instance] bx1 by1 bx2 by2
        } else {
            lassign [abutment $instance] bx1 by1 bx2 by2
        }
        set left [expr {$side > 0 ? $slot_left : $slot_right}]
        set right [expr {$side > 0 ? $slot_right : $slot_left}]
        if {$row ne "p"} {
            set dy [expr {($kind eq "metal" ? $rail + 0.6 : $rail) - $by1}]
        } else {
            set dy [expr {$rail - $by2}]
        }
        move_instance $instance [expr {$x + $left - $bx1}] $dy
        lappend placed $instance
        set x [expr {$x + $left + $bx2 - $bx1 + $right}]
        if {$index - 1 == $last} {set centre_end $x}
    }
    return [list $placed $x [expr {($centre_start + $centre_end) / 2.0}]]
}

# the row's mirror line goes to x = 0
proc centre_row {placed centre} {
    foreach instance $placed {move_instance $instance [expr {-$centre}] 0}
}

proc centre_span {left half centre} {
    set first [expr {[llength $left] + [llength $half]}]
    return [list $first [expr {$first + [llength $centre] - 1}]]
}

# n-row: rail at y = 0, channel above it

lassign [place_row $nrow n 0.0 {*}[centre_span $nrow_shared_left $nrow_half $nrow_centre]] nplaced nlength ncentre
centre_row $nplaced $ncentre
foreach instance $nplaced {route_device $instance}
set nrail_left [expr {-$ncentre - 0.6}]
set nrail_right [expr {$nlength - $ncentre + 0.6}]
hwire m1 $nrail_left $nrail_right 0.0 0.23
foreach x [list $nrail_left $nrail_right] {add_exit VSS $x 0.0 m1 1}

# p-row: placed high and moved down once the channel is known

set prail 1000.0
lassign [place_row $prow p $prail {*}[centre_span $prow_shared_left $prow_half $prow_centre]] pplaced plength pcentre
centre_row $pplaced $pcentre
foreach instance $pplaced {route_device $instance}
set prail_left [expr {-$pcentre - 0.6}]
set prail_right [expr {$plength - $pcentre + 0.6}]
hwire m1 $prail_left $prail_right $prail 0.23
foreach x [list $prail_left $prail_right] {add_exit VDD $x $prail m1 -1}
set pbottom $prail
foreach instance $pplaced {
    lassign [bounds $instance] x1 y1 x2 y2
    set pbottom [expr {min($pbottom, $y1)}]
}
rect nwell [expr {$prail_left - 0.6}] [expr {$pbottom - 0.4}] [expr {$prail_right + 0.6}] [expr {$prail + 0.6}]

# capacitor array wires come down through the gap, in mirrored order; a grounded wire
# between each summing node and the bottom plates keeps their coupling off the ratios
set drop_nets {SP VSS B3P B2P B1P BFP VSS BFN B1N B2N B3N VSS SN}
set drop_x {}
set index 0
foreach net $drop_nets {
    set x [expr {($index - ([llength $drop_nets] - 1) / 2.0) * $drop_pitch}]
    lappend drop_x $x
    add_exit $net $x [expr {$prail + 2.0}] m4 -1
    incr index
}

# CMFB block under the n-row. Drains and sources rise to the block's own lines, and
# gates drop below its rail to the clock lines, so that the row and its rail stand
# between every clock and the floating nodes. The capacitors sit above the lines,
# and the ports reach the channel on metal4 from both ends of the block.

# the block's metal3 lines from the row upwards, its clock lines from the rail
# downwards, and the nets with a separate piece on each side of the centre line
set cmfb_lines {{XOTA.SOP XOTA.SON} {XOTA.SCP XOTA.SCN} VCM IBIAS XOTA.CMC XOTA.XP XOTA.XN OUTP OUTN}
set cmfb_clock_lines {PH2 PH1 PRE XOTA.PHA_B VDD}
set cmfb_split_nets {VCM IBIAS XOTA.PHA_B VDD}
# ports on the left end from the row outwards; the right end takes their mirrors
set cmfb_ports {OUTP XOTA.XP IBIAS VCM PH2 PH1 PRE XOTA.PHA_B VDD}
set line_pitch 1.2
set cmfb_cap_top -1.5

set index 0
foreach entry $cmfb_lines {
    foreach net $entry {set level($net) [expr {$index - [llength $cmfb_lines]}]}
    incr index
}
set index 0
foreach net $cmfb_clock_lines {set level($net) [incr index]}

# capacitors, each made in a place of its own, because Magic places no cell on an
# exact copy of itself
set cap_height 0.0
foreach name $cmfb_caps {
    set instance "K[incr instance_count]"
    set index [lsearch $cmfb_caps $name]
    box values [i [expr {$index * 20.0}]] [i -500.0] [i [expr {$index * 20.0}]] [i -500.0]
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $instance \
        w [dict get $devices $name side_w] l [dict get $devices $name l]
    set side [expr {$index < [llength $cmfb_caps] / 2 ? 1 : -1}]
    if {$side < 0} {
        select cell $instance
        sideways
        select clear
    }
    set unit_info($instance) [dict create name $name side $side]
    set cap_instance($name) $instance
    lassign [bounds $instance] x1 y1 x2 y2
    set cap_height [expr {max($cap_height, $y2 - $y1)}]
}

# the row, placed low and lifted until its tallest unit clears the lowest line
lassign [place_row $cmfb_row cmfb -1000.0 {*}[centre_span {} $cmfb_half $cmfb_centre]] cplaced clength ccentre
centre_row $cplaced $ccentre
set tallest 0.0
foreach instance $cplaced {
    lassign [abutment $instance] x1 y1 x2 y2
    set tallest [expr {max($tallest, $y2 + 1000.0)}]
}
set lines_top [expr {$cmfb_cap_top - $cap_height - 1.8}]
set cmfb_rail [expr {$lines_top - ([llength $cmfb_lines] - 1) * $line_pitch - $tallest - 2.4}]
foreach instance $cplaced {move_instance $instance 0 [expr {$cmfb_rail + 1000.0}]}

proc level_y {net} {
    global level lines_top cmfb_rail line_pitch
    if {$level($net) < 0} {return [expr {$lines_top + ($level($net) + 1) * $line_pitch}]}
    return [expr {$cmfb_rail - 0.2 - $level($net) * $line_pitch}]
}

proc line_key {net x} {
    global cmfb_split_nets
    if {$net in $cmfb_split_nets} {return "$net/[expr {$x < 0}]"}
    return $net
}

# a vertical wire from a point to its net's line: metal2 from the row, metal4 from above
proc tap {net x y layer} {
    global line_points
    vwire $layer $x $y [level_y $net] [expr {$layer eq "m2" ? 0.32 : 0.4}]
    via [expr {$layer eq "m2" ? "via2" : "via3"}] $x [level_y $net]
    lappend line_points([line_key $net $x]) $x
}

set exit_list cmfb_exits
foreach instance $cplaced {
    set kind [dict get $unit_info($instance) kind]
    lassign [abutment $instance] x1 y1 x2 y2
    set xc [expr {($x1 + $x2) / 2.0}]
    switch $kind {
        n {route_mos $instance}
        p {
            # the transmission-gate PMOS ties its ring to the VDD clock line
            route_mos $instance
            via via1 $xc $cmfb_rail
            tap VDD $xc $cmfb_rail m2
        }
        metal {
            set link [list $xc [expr {$y1 + 0.14}]]
            vwire m1 $xc [expr {$y2 - 0.14}] [expr {$y2 + 0.7}] 0.23
            add_exit XOTA.CMC $xc [expr {$y2 + 0.7}] m1 1 drain
        }
    }
}
set exit_list exits

# drains and sources up, gates down; the bottom sources drop to the rail, and their
# gates join a metal1 line through the lower end of the link
set cmg_x {}
foreach exit $cmfb_exits {
    lassign $exit net x y layer dir terminal
    switch $net {
        XOTA.CMG {
            lappend cmg_x $x
            set cmg_y $y
        }
        VSS {
            vwire m2 $x $y $cmfb_rail 0.32
            via via1 $x $cmfb_rail
        }
        default {
            if {$layer eq "m1"} {via via1 $x $y}
            tap $net $x $y m2
        }
    }
}
set cmg_x [lsort -real $cmg_x]
hwire m1 [lindex $cmg_x 0] [lindex $cmg_x end] $cmg_y 0.23
vwire m1 [lindex $link 0] $cmg_y [lindex $link 1] 0.23

# the sensing units abut in a row, their bottom plates joined on metal3 and leaving
# once, between the two middle units; a sampling unit stands over the amplify-phase
# switch that serves it
set sensing [lrange $cmfb_caps 1 end-1]
set row_width 0.0
foreach name $sensing {
    lassign [bounds $cap_instance($name)] x1 y1 x2 y2
    set row_width [expr {$row_width + $x2 - $x1 + 1.0}]
}
set x [expr {0.5 - $row_width / 2.0}]
foreach name $sensing {
    lassign [bounds $cap_instance($name)] x1 y1 x2 y2
    move_instance $cap_instance($name) [expr {$x - $x1}] [expr {$cmfb_cap_top - $y2}]
    if {$name ne [lindex $sensing 0]} {rect m3 [expr {$x - 1.0}] [expr {$cmfb_cap_top - $y2 + $y1}] $x $cmfb_cap_top}
    set x [expr {$x + $x2 - $x1 + 1.0}]
}
foreach instance $cplaced {
    set name [dict get $unit_info($instance) name]
    if {$name ni {XOTA.XMamplify_control_p XOTA.XMamplify_control_n}} continue
    lassign [abutment $instance] sx1 sy1 sx2 sy2
    set cap $cap_instance([string map {XMamplify_control XCsample} $name])
    lassign [bounds $cap] x1 y1 x2 y2
    move_instance $cap [expr {($sx1 + $sx2 - $x1 - $x2) / 2.0}] [expr {$cmfb_cap_top - $y2}]
}
foreach name $cmfb_caps {
    lassign [dict get $devices $name nets] top bottom
    lassign [mim_plates $cap_instance($name)] x1 y1 x2 y2 top_x bottom_x
    tap $top $top_x [expr {$y1 + 1.0}] m4
    if {$bottom ne "XOTA.CMC"} {tap $bottom $bottom_x [expr {$y1 + 1.0}] m4}
}
lassign [mim_plates $cap_instance(XOTA.XCcmfb_a_n)] x1 y1 x2 y2 top_x left_strip
lassign [mim_plates $cap_instance(XOTA.XCcmfb_b_n)] x1 y1 x2 y2 top_x right_strip
set yc [expr {($y1 + $y2) / 2.0}]
rect m4 $left_strip [expr {$yc - 0.6}] $right_strip [expr {$yc + 0.6}]
tap XOTA.CMC 0.0 $yc m4

# Ports leave both ends, the block's own lines first, then the clock lines, each in
# the next column where no PMOS riser comes down. A ground link between the
# transmission-gate PMOS and the row joins the block's rail to the n-row's.
set pmos_risers {}
foreach exit $exits {
    lassign $exit net x y layer dir
    if {$dir < 0} {lappend pmos_risers $x}
}
proc clear_of {x risers} {
    foreach other $risers {
        if {abs($other - $x) < 0.75} {return 0}
    }
    return 1
}
set ground_x {}
foreach side {1 -1} {
    set edge 0.0
    set nmos_edge 0.0
    foreach instance $cplaced {
        set x [lindex [abutment $instance] [expr {$side > 0 ? 0 : 2}]]
        set edge [expr {$side * min($side * $edge, $side * $x)}]
        if {[dict get $unit_info($instance) kind] eq "n"} {
            set nmos_edge [expr {$side * min($side * $nmos_edge, $side * $x)}]
        }
    }
    set x [expr {$edge - $side * 2.6}]
    foreach port $cmfb_ports {
        while {![clear_of $x $pmos_risers]} {set x [expr {$x - $side * 0.4}]}
        set net [expr {$side > 0 ? $port : [mirror $port]}]
        via via3 $x [level_y $net]
        lappend line_points([line_key $net $x]) $x
        add_exit $net $x [level_y $net] m4 1
        set x [expr {$x - $side * $line_pitch}]
    }
    lappend ground_x [expr {$nmos_edge - $side * 1.95}]
    vwire m1 [lindex $ground_x end] $cmfb_rail 0.0 0.4
}
hwire m1 {*}$ground_x $cmfb_rail 0.23

foreach key [array names line_points] {
    set xs [lsort -real $line_points($key)]
    hwire m3 [lindex $xs 0] [expr {max([lindex $xs end], [lindex $xs 0] + 0.5)}] \
        [level_y [lindex [split $key /] 0]] 0.4
}

# channel tracks; a mirrored pair of nets shares a track where the two do not overlap

array set span {}
foreach exit $exits {
    lassign $exit net x
    if {[info exists span($net)]} {
        lassign $span($net) low high
        set span($net) [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    } else {
        set span($net) [list $x $x]
    }
}

proc overlaps {a b} {
    lassign $a a1 a2
    lassign $b b1 b2
    return [expr {$a1 < $b2 + 1.4 && $b1 < $a2 + 1.4}]
}

# The summing nodes take the second and fourth tracks, and grounded shields the first,
# third and fifth along them, so that each has ground on both sides.
array set track_of {SP 1 SN 3}
set summing_span [list [expr {min([lindex $span(SP) 0], [lindex $span(SN) 0])}] \
    [expr {max([lindex $span(SP) 1], [lindex $span(SN) 1])}]]
set tracks [lrepeat 5 [list $summing_span]]
set quiet_nets {XOTA.FP XOTA.FN XOTA.XP XOTA.XN}
set order [lsort [array names span]]
foreach net [lreverse $quiet_nets] {
    set order [linsert [lsearch -all -inline -not -exact $order $net] 0 $net]
}
foreach net $order {
    if {[info exists track_of($net)]} continue
    set quiet [expr {[lsearch $quiet_nets $net] >= 0}]
    set group [list $net]
    lassign $span($net) low high
    foreach other [lsort [array names span]] {
        if {$other eq $net || [info exists track_of($other)]} continue
        lassign $span($other) olow ohigh
        if {abs($olow + $high) < 0.01 && abs($ohigh + $low) < 0.01 && ![overlaps $span($net) $span($other)]} {
            lappend group $other
            break
        }
    }
    set chosen -1
    for {set k 0} {$chosen < 0} {incr k} {
        while {[llength $tracks] < $k + 2} {lappend tracks {}}
        set free 1
        foreach j [expr {$quiet ? [list [expr {$k - 1}] $k [expr {$k + 1}]] : $k}] {
            if {$j < 0} continue
            foreach used [lindex $tracks $j] {
                foreach member $group {
                    if {[overlaps $used $span($member)]} {set free 0}
                }
            }
        }
        if {$free} {set chosen $k}
    }
    foreach member $group {
        set track_of($member) $chosen
        lset tracks $chosen [concat [lindex $tracks $chosen] [list $span($member)]]
    }
    # the tracks either side of a floating node stay empty along it
    if {$quiet} {
        foreach k [list [expr {$chosen - 1}] [expr {$chosen + 1}]] {
            if {$k < 0} continue
            foreach member $group {
                lset tracks $k [concat [lindex $tracks $k] [list $span($member)]]
            }
        }
    }
}

set channel_bottom 0.0
foreach exit $exits {
    lassign $exit net x y layer dir
    if {$dir > 0} {set channel_bottom [expr {max($channel_bottom, $y + 1.2)}]}
}
while {[llength $tracks] > 0 && [llength [lindex $tracks end]] == 0} {set tracks [lrange $tracks 0 end-1]}
set channel_top [expr {$channel_bottom + ([llength $tracks] - 1) * $track_pitch}]
proc track_y {net} {
    global channel_bottom track_pitch track_of
    return [expr {$channel_bottom + $track_of($net) * $track_pitch}]
}

# move the p-row down onto the channel
set plowest $prail
foreach exit $exits {
    lassign $exit net x y layer dir
    if {$dir < 0} {
        set drop [expr {$layer eq "m1" ? 1.2 : ($layer eq "m2" ? 0.6 : 0.0)}]
        set plowest [expr {min($plowest, $y - $drop)}]
    }
}
set pshift [expr {$channel_top + 1.2 - $plowest}]
box values [i -2000] [i [expr {$channel_top + 100.0}]] [i 2000] [i 3000]
set before [abutment [lindex $pplaced 0]]
select area
move s [i [expr {-$pshift}]]
select clear
# subcells are not always taken by an area selection
if {[abutment [lindex $pplaced 0]] eq $before} {
    foreach instance $pplaced {move_instance $instance 0 $pshift}
}
set moved {}
foreach exit $exits {
    lassign $exit net x y layer dir
    if {$dir < 0} {set y [expr {$y + $pshift}]}
    lappend moved [list $net $x $y $layer $dir]
}
set exits $moved
set prail [expr {$prail + $pshift}]

# the CMFB block's ports rise on metal4 where no PMOS or capacitor riser comes down
foreach up $exits {
    lassign $up net x y layer dir
    if {$dir < 0 || $layer ne "m4"} continue
    foreach down $exits {
        lassign $down other ox oy olayer odir
        if {$odir < 0 && abs($ox - $x) < 0.75 && [track_y $other] < [track_y $net]} {
            error "the riser of $net at x = $x meets the riser of $other"
        }
    }
}

# risers and tracks; every summing-node riser runs on to the farther of the two
# summing-node tracks, so that both nodes see the same riser length

set summing_ends [lsort -real [list [track_y SP] [track_y SN]]]
foreach exit $exits {
    lassign $exit net x y layer dir
    set ty [track_y $net]
    set end $ty
    if {$net in {SP SN}} {set end [lindex $summing_ends [expr {$dir > 0 ? 1 : 0}]]}
    if {$dir > 0 && $layer eq "m4"} {
        vwire m4 $x $y $ty 0.4
        via via3 $x $ty
    } elseif {$dir > 0} {
        if {$layer eq "m1"} {via via1 $x $y}
        vwire m2 $x $y $end 0.32
        via via2 $x $ty
    } else {
        switch $layer {
            m1 {
                via via1 $x $y
                vwire m2 $x $y [expr {$y - 0.6}] 0.32
                via via2 $x [expr {$y - 0.6}]
                vwire m3 $x [expr {$y - 0.6}] [expr {$y - 1.2}] 0.4
                via via3 $x [expr {$y - 1.2}]
                set y [expr {$y - 1.2}]
            }
            m2 {
                via via2 $x $y
                vwire m3 $x $y [expr {$y - 0.6}] 0.4
                via via3 $x [expr {$y - 0.6}]
                set y [expr {$y - 0.6}]
            }
        }
        vwire m4 $x $y $end 0.4
        via via3 $x $ty
    }
}
# shields, tied to every ground riser that crosses them
lassign $summing_span low high
foreach k {0 2 4} {
    set y [expr {$channel_bottom + $k * $track_pitch}]
    hwire m3 $low $high $y 0.4
    foreach exit $exits {
        lassign $exit net x ey layer dir
        if {$net ne "VSS" || $x < $low || $x > $high} continue
        if {$dir > 0} {
            via via2 $x $y
        } else {
            vwire m4 $x [track_y VSS] $channel_bottom 0.4
            via via3 $x $y
        }
    }
}

# track list for reference, next to the layout
set listing [open [file rootname $output_path].tracks w]
foreach net [lsort [array names span]] {
    puts $listing [format "%-28s %6.2f %9.2f %9.2f" $net [track_y $net] {*}$span($net)]
}
close $listing

# a track is at least long enough for metal3's minimum area
foreach net [array names span] {
    lassign $span($net) low high
    hwire m3 $low [expr {max($high, $low + 0.5)}] [track_y $net] 0.4
}

# capacitor array above the p-row

set array_names [concat {*}$array_rows]
set unit_w [dict get $devices [lindex $array_names 0] side_w]
set unit_l [dict get $devices [lindex $array_names 0] l]
foreach name $array_names {
    if {[dict get $devices $name side_w] != $unit_w || [dict get $devices $name l] != $unit_l} {
        error "$name differs from the array's unit"
    }
}
foreach name [dict keys $devices] {
    if {[dict get $devices $name model] eq "sky130_fd_pr__cap_mim_m3_1" && [lindex [dict get $devices $name nets] 0] in {SP SN}
            && $name ni $array_names} {
        error "$name is on a summing node but not in the array"
    }
}
set spine_y [expr {$prail + 2.0}]
set mini_nets {BFP B1P B2P B3P BFN B1N B2N B3N VSS}
set mini_pitch 0.9
proc mini_y {net} {
    global mini_nets mini_pitch spine_y
    return [expr {$spine_y + 1.5 + [lsearch $mini_nets $net] * $mini_pitch}]
}
set array_bottom [expr {[mini_y VSS] + 1.5}]

set array_height [llength $array_rows]
set array_width [llength [lindex $array_rows 0]]
proc array_unit {row column} {
    global array_rows array_height array_width
    if {$row < 0 || $row >= $array_height || $column < 0 || $column >= $array_width} {return DUMMY}
    return [lindex $array_rows $row $column]
}

# one unit first, for its size
box values 0 0 0 0
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 ARRAY_PROBE w $unit_w l $unit_l
lassign [bounds ARRAY_PROBE] px1 py1 px2 py2
select cell ARRAY_PROBE
delete
select clear
set plate_w [expr {$px2 - $px1}]
set plate_h [expr {$py2 - $py1}]
set column_pitch [expr {$plate_w + 2.0}]
set row_pitch [expr {$plate_h + 4.4}]

array set plate {}
for {set row -1} {$row <= $array_height} {incr row} {
    for {set column -1} {$column <= $array_width} {incr column} {
        set side [expr {2 * $column < $array_width ? 1 : -1}]
        set instance "U[expr {$row + 1}][expr {$column + 1}]"
        box values 0 0 0 0
        magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $instance w $unit_w l $unit_l
        if {$side < 0} {
            select cell $instance
            sideways
            select clear
        }
        set x1 [expr {($column - ($array_width - 1) / 2.0) * $column_pitch - $plate_w / 2.0}]
        set y1 [expr {$array_bottom + ($row + 1) * $row_pitch}]
        lassign [bounds $instance] bx1 by1 bx2 by2
        move_instance $instance [expr {$x1 - $bx1}] [expr {$y1 - $by1}]
        set unit_info($instance) [dict create side $side]
        lassign [mim_plates $instance] x1 y1 x2 y2 top_x bottom_x
        set plate($row,$column) [list $x1 $y1 $x2 $y2 $top_x $bottom_x $side]
    }
}

# dummies: top plate shorted to the bottom plate, all joined on metal3 and tied to VSS
for {set row -1} {$row <= $array_height} {incr row} {
    for {set column -1} {$column <= $array_width} {incr column} {
        if {[array_unit $row $column] ne "DUMMY"} continue
        lassign $plate($row,$column) x1 y1 x2 y2 top_x bottom_x side
        set yc [expr {($y1 + $y2) / 2.0}]
        if {$side > 0} {
            rect m4 [expr {$x2 - 1.9}] [expr {$yc - 1.0}] [expr {$x2 - 0.45}] [expr {$yc + 1.0}]
        } else {
            rect m4 [expr {$x1 + 0.45}] [expr {$yc - 1.0}] [expr {$x1 + 1.9}] [expr {$yc + 1.0}]
        }
        if {$column < $array_width && [array_unit $row [expr {$column + 1}]] eq "DUMMY"} {
            lassign $plate($row,[expr {$column + 1}]) nx1
            rect m3 [expr {$x2 - 0.5}] [expr {$yc - 1.0}] [expr {$nx1 + 0.5}] [expr {$yc + 1.0}]
        }
        if {$row < $array_height && [array_unit [expr {$row + 1}] $column] eq "DUMMY"} {
            lassign $plate([expr {$row + 1}],$column) nx1 ny1
            set xc [expr {($x1 + $x2) / 2.0}]
            rect m3 [expr {$xc - 1.0}] [expr {$y2 - 0.5}] [expr {$xc + 1.0}] [expr {$ny1 + 0.5}]
        }
    }
}
lassign $plate(-1,0) x1 y1 x2 y2
vwire m3 0.0 [expr {($y1 + $y2) / 2.0}] [mini_y VSS] 0.4

# top plates: P units up to an SP strip, N units down to an SN strip, strips to side buses
lassign $plate(0,-1) left_x1
lassign $plate(0,$array_width) right_x1 right_y1 right_x2
set sp_bus [expr {$left_x1 - 1.5}]
set sn_bus [expr {$right_x2 + 1.5}]
set sp_top $spine_y
set sn_top $spine_y
for {set row 0} {$row < $array_height} {incr row} {
    for {set column 0} {$column < $array_width} {incr column} {
        set name [array_unit $row $column]
        lassign $plate($row,$column) x1 y1 x2 y2 top_x bottom_x side
        set net [lindex [dict get $devices $name nets] 0]
        if {$net eq "SP"} {
            set strip [expr {$y2 + 1.2}]
            vwire m4 $top_x [expr {$y2 - 1.0}] $strip 0.6
            hwire m4 $sp_bus $top_x $strip 0.6
            set sp_top [expr {max($sp_top, $strip)}]
        } elseif {$net eq "SN"} {
            set strip [expr {$y1 - 1.2}]
            vwire m4 $top_x [expr {$y1 + 1.0}] $strip 0.6
            hwire m4 $top_x $sn_bus $strip 0.6
            set sn_top [expr {max($sn_top, $strip)}]
        } else {
            error "$name: top plate on $net"
        }

        # bottom plate down on metal2 to its own track below the array
        set bottom [lindex [dict get $devices $name nets] 1]
        set tab_x [expr {($x1 + $x2) / 2.0 + $side * (-4.8 + $row * 1.2)}]
        vwire m3 $tab_x [expr {$y1 + 0.2}] [expr {$y1 - 0.7}] 0.4
        via via2 $tab_x [expr {$y1 - 0.7}]
        vwire m2 $tab_x [expr {$y1 - 0.7}] [mini_y $bottom] 0.32
        via via2 $tab_x [mini_y $bottom]
        lappend mini_span($bottom) $tab_x
    }
}
set sp_drop [lindex $drop_x [lsearch $drop_nets SP]]
set sn_drop [lindex $drop_x [lsearch $drop_nets SN]]
vwire m4 $sp_bus $spine_y $sp_top 0.6
vwire m4 $sn_bus $spine_y $sn_top 0.6
hwire m4 $sp_bus $sp_drop $spine_y 0.6
hwire m4 $sn_drop $sn_bus $spine_y 0.6

# each capacitor's centroid from the array's centre, both taken over the plates' middles
set centre_x 0.0
set centre_y 0.0
array set centroid {}
for {set row 0} {$row < $array_height} {incr row} {
    for {set column 0} {$column < $array_width} {incr column} {
        lassign $plate($row,$column) x1 y1 x2 y2 top_x
        set capacitor [regsub {_[0-9]+$} [array_unit $row $column] ""]
        set y [expr {($y1 + $y2) / 2.0}]
        lappend centroid($capacitor) [list $top_x $y]
        set centre_x [expr {$centre_x + $top_x / ($array_height * $array_width)}]
        set centre_y [expr {$centre_y + $y / ($array_height * $array_width)}]
    }
}
foreach capacitor [lsort [array names centroid]] {
    set dx 0.0
    set dy 0.0
    foreach part $centroid($capacitor) {
        set dx [expr {$dx + ([lindex $part 0] - $centre_x) / [llength $centroid($capacitor)]}]
        set dy [expr {$dy + ([lindex $part 1] - $centre_y) / [llength $centroid($capacitor)]}]
    }
    puts [format "front_core: %s centroid from the array centre x %+.3f um, y %+.3f um, %d parts" \
        $capacitor [expr {abs($dx) < 5e-4 ? 0.0 : $dx}] [expr {abs($dy) < 5e-4 ? 0.0 : $dy}] \
        [llength $centroid($capacitor)]]
}

# tracks below the array, each up from its drop
foreach net $mini_nets {
    set x [lindex $drop_x [lsearch $drop_nets $net]]
    if {$net eq "VSS"} {set x [lindex $drop_x [expr {[llength $drop_nets] / 2}]]}
    lappend mini_span($net) $x
    vwire m4 $x $spine_y [mini_y $net] 0.4
    via via3 $x [mini_y $net]
    set xs [lsort -real $mini_span($net)]
    hwire m3 [lindex $xs 0] [lindex $xs end] [mini_y $net] 0.4
}

# ports, labelled on their channel tracks in the schematic's order

foreach port [dict get $cells front_core ports] {
    if {![info exists span($port)]} {error "port $port has no track"}
    lassign $span($port) low high
    set x [expr {($low + $high) / 2.0}]
    set y [track_y $port]
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    label $port c m3
    port make
}

select top cell
puts "front_core: [llength $tracks] tracks, [dict size $devices] devices, bounding box [lmap value [box values] {u $value}] um"
file mkdir [file dirname $output_path]
gds write $output_path
quit -noprompt
