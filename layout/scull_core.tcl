# ============================================================================
# scull_core.tcl    SCULL core drawn from the PDK device generators
# ============================================================================
# Run from the output folder: writeall writes every cell to the current one.
# Coordinates are in um. Device centres sit on the coordinates given.

cellname rename (UNNAMED) scull_core
units microns
drc off

# ----------------------------------------------------------------------------
# Sizes and places
# ----------------------------------------------------------------------------

set column_pitch    9.6     ;# unit columns, input and both cascodes
set columns         18      ;# 16 units and a dummy at each end
set y_input         4.55    ;# input row centre
set y_signal        13.1    ;# signal cascode row centre
set y_dump          20.8    ;# dump cascode row centre
set bus_half        2.0     ;# SRC, TANK and VDDA over their rows
set bus_overlap     0.15    ;# metal3 of SRC past the row centre
set tank_bar        0.7     ;# signal cascode bars, from the row centre
set tank_top        0.45    ;# TANK metal4 edge, below the row centre
set rfg_bottom      0.0     ;# RFG on metal2 and metal3 below the units
set rfg_top         2.0
set cgs_tracks      {7.2 8.0 8.8 9.6 10.4}     ;# CGS0 to CGS4, metal3
set cgd_tracks      {15.75 16.55 17.35 18.15}  ;# CGD1 to CGD4, metal3
set track_half      0.2
set joiner_x        -4.35   ;# gate joiner of every unit device, from its centre
set link_x          4.55    ;# drain link of every unit column, from its centre
set left_edge       -5.5

set driver_x        178.9   ;# first driver slice
set slice_width     38.0
set y_nfet          2.0     ;# small nfets of the drivers
set y_pfet          7.5     ;# inverter pfet
set y_resistor      4.735   ;# ring bottom on the VSS strap of the nfets
set y_dump_pass     15.0
set y_signal_pass   20.6
set pass_x          18.7    ;# pass pfets, from the slice origin
set dump_inverter_x 26.0    ;# second slow inverter, from the slice origin
set y_vcas          22.7    ;# VCAS on metal4 above the drivers

set unit_w          2       ;# finger widths, 12 fingers a unit
set unit_l          0.15
set cascode_l       0.25
set unit_pitch      0.48    ;# strip pitch of the generated devices
set cascode_pitch   0.54
set cascode_vias    {viasrc +50 viadrn -50 diffcov 25}   ;# see the note below
set decap_l         6       ;# local gate decaps, nfets in inversion
set signal_decap_w  2.5     ;# between the input and signal rows
set dump_decap_w    1.8     ;# between the signal and dump rows
set pass_w          2       ;# 64 fingers
set inverter_pw     1       ;# slow inverters of both pass gates, pfet
set inverter_nw     0.5     ;# and nfet
set inverter_l      1.0
set series_w        0.6     ;# series guard nfets of both pull-downs
set series_l        0.5
set resistor_l      3.75    ;# longest line resistor, its lower end sets the rest
set signal_l_list   {3.52 3.43 3.14 2.63 0.86}   ;# signal lines, slices 0 to 4
set dump_l_list     {0 3.51 3.29 2.90 2.25}      ;# dump lines, slices 1 to 4
set series_x        170.6   ;# TANK series resistors, turned on their sides
set series_pitch    4.9
set series_rw       22
set series_rl       2.1

# The cascodes' metal1 strips cover only the half of each finger where their
# own bar crosses, source above and drain below. With full strips the drain
# to source coupling reached 5.1 fF a cascode, and with the unit drain's
# capacitance it made the signal cascodes a negative conductance at TANK
# (Rollett K of -6.5 at 10 GHz). Half strips give 3.3 fF, and contacts on
# half of each finger about 2.7 fF. Contacts on a quarter of each finger,
# the signal cascode's bars 0.7 um off its centre and TANK's metal3 and
# metal4 kept below them bring it to 1.65 fF. About 1.1 fF of that lies
# within the generated fingers themselves, so the core's TANK leaves through
# a series resistor, which the cascodes' output capacitance turns into loss
# above the band.

# Slices of each row position, common centroid 1:1:2:4:8. Slice 4 takes every
# other place, slices 3 and 2 sit mirrored about the centre and slices 0 and 1
# take the two middle places, so every slice with two or more units has its
# centroid on the row centre and a linear gradient cancels in their ratios.
set row_slices      {4 3 4 2 4 3 4 0 1 4 3 4 2 4 3 4}
set row_units       {8 4 9 2 10 5 11 0 1 12 6 13 3 14 7 15}

# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------

proc rect {layer x1 y1 x2 y2} {
    box [expr {min($x1,$x2)}] [expr {min($y1,$y2)}] [expr {max($x1,$x2)}] [expr {max($y1,$y2)}]
    paint $layer
}

# Via1 needs 0.03 um more metal on two opposite sides (via.5a, met2.5).
proc via1 {x y} {
    foreach {layer dx dy} {metal1 0.13 0.16  metal2 0.16 0.13  via1 0.13 0.13} {
        rect $layer [expr {$x-$dx}] [expr {$y-$dy}] [expr {$x+$dx}] [expr {$y+$dy}]
    }
}

proc via2 {x y} {
    foreach {layer d} {metal2 0.25  metal3 0.25  via2 0.14} {
        rect $layer [expr {$x-$d}] [expr {$y-$d}] [expr {$x+$d}] [expr {$y+$d}]
    }
}

proc via3 {x y} {
    foreach {layer d} {metal3 0.25  metal4 0.25  via3 0.16} {
        rect $layer [expr {$x-$d}] [expr {$y-$d}] [expr {$x+$d}] [expr {$y+$d}]
    }
}

# metal1 up to metal3 or metal4
proc stack {x y top} {
    via1 $x $y
    via2 $x $y
    if {$top == 4} {via3 $x $y}
}

proc device {inst x y type args} {
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$type tmp {*}$args
    set cell [instance list celldef tmp]
    delete
    getcell $cell child 0 0 parent $x $y
    identify $inst
}

proc pin {name layer x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# ----------------------------------------------------------------------------
# Unit device: 12 fingers, strips at (k - 6) * pitch
# ----------------------------------------------------------------------------
# Even strips (7) are the source, odd strips (6) the drain. Gate pads
# alternate between the top and bottom rows, so both rows are strapped and
# joined on the left.

proc unit_device {inst x y l pitch {coverage {}}} {
    global unit_w joiner_x
    device $inst $x $y nfet_01v8 w $unit_w l $l nf 12 viagt 100 {*}$coverage
    set pad_end [expr {5.5 * $pitch + 0.145 + 0.02}]
    set jx [expr {$x + $joiner_x}]
    rect metal1 [expr {$jx-0.15}] [expr {$y-1.39}] [expr {$x+$pad_end}] [expr {$y-1.16}]
    rect metal1 [expr {$jx-0.15}] [expr {$y+1.16}] [expr {$x+$pad_end}] [expr {$y+1.39}]
    rect metal1 [expr {$jx-0.15}] [expr {$y-1.39}] [expr {$jx+0.15}] [expr {$y+1.39}]
}

# source bar at y + offset, drain bar at y - offset, vias on every strip
proc unit_bars {x y pitch source_end drain_end {offset 0.5}} {
    for {set k 0} {$k <= 12} {incr k} {
        via1 [expr {$x + ($k-6)*$pitch}] [expr {$y + ($k%2 ? -$offset : $offset)}]
    }
    set edge [expr {6*$pitch + 0.16}]
    rect metal2 [expr {$x-$edge}] [expr {$y+$offset-0.15}] [expr {$x+$source_end}] [expr {$y+$offset+0.15}]
    set edge [expr {5*$pitch + 0.16}]
    rect metal2 [expr {$x-$edge}] [expr {$y-$offset-0.15}] [expr {$x+$drain_end}] [expr {$y-$offset+0.15}]
}

# metal3 bus over a bar, through a row of via2 cuts
proc bar_to_bus {x y pitch} {
    set half [expr {5*$pitch}]
    rect via2 [expr {$x-$half}] [expr {$y-0.14}] [expr {$x+$half}] [expr {$y+0.14}]
}

proc dummy_slab {x y pitch} {
    global joiner_x
    set edge [expr {6*$pitch + 0.43}]
    rect metal1 [expr {$x+$joiner_x-0.15}] [expr {$y-1.39}] [expr {$x+$edge}] [expr {$y+1.9}]
}

# ----------------------------------------------------------------------------
# Local gate decap
# ----------------------------------------------------------------------------
# One-finger nfet, gate on the cascode's own track, both strips and the tap
# ring on the VSS ring line of the row below. Its ring has no contacts, to
# avoid mcon spacing errors against the row ring's own. The gate contact
# runs along the top, w/2 + 0.12 above the centre.

proc gate_decap {inst x y_ring w track} {
    global decap_l
    set y [expr {$y_ring + $w/2.0 + 0.63}]
    device $inst $x $y nfet_01v8 w $w l $decap_l nf 1 botc 0
    set strip [expr {$decap_l/2.0 + 0.145}]
    foreach side {-1 1} {
        set sx [expr {$x + $side*$strip}]
        rect metal1 [expr {$sx-0.115}] $y_ring [expr {$sx+0.115}] [expr {$y-0.155}]
    }
    set pad [expr {$y + $w/2.0 + 0.12}]
    rect metal1 [expr {$x-0.15}] [expr {min($pad,$track)-0.16}] [expr {$x+0.15}] [expr {max($pad,$track)+0.16}]
    stack $x $track 3
}

# ----------------------------------------------------------------------------
# Unit column: input unit, signal cascode and dump cascode
# ----------------------------------------------------------------------------

proc unit_column {column slice unit} {
    global column_pitch y_input y_signal y_dump unit_l cascode_l joiner_x link_x
    global unit_pitch cascode_pitch cascode_vias
    global cgs_tracks cgd_tracks signal_decap_w dump_decap_w tank_bar
    set x [expr {$column * $column_pitch}]
    set jx [expr {$x + $joiner_x}]
    set lx [expr {$x + $link_x}]

    set p_in $unit_pitch
    set p_cas $cascode_pitch
    unit_device xinput$column $x $y_input $unit_l $p_in
    unit_device xsignal$column $x $y_signal $cascode_l $p_cas $cascode_vias
    unit_device xdump$column $x $y_dump $cascode_l $p_cas $cascode_vias

    # dummy: every terminal on the VSS ring, so LVS drops it as shorted
    if {$slice < 0} {
        dummy_slab $x $y_input $p_in
        dummy_slab $x $y_signal $p_cas
        dummy_slab $x $y_dump $p_cas
        return
    }

    # input: source to SRC above, drain to the link, gate down to RFG
    unit_bars $x $y_input $p_in [expr {6*$p_in + 0.16}] [expr {$link_x + 0.25}]
    bar_to_bus $x [expr {$y_input + 0.5}] $p_in
    rect metal1 [expr {$jx-0.15}] 0.84 [expr {$jx+0.15}] [expr {$y_input-1.39}]
    via1 $jx 1.0

    # signal cascode: drain to TANK above, source to the link
    unit_bars $x $y_signal $p_cas [expr {$link_x + 0.25}] [expr {5*$p_cas + 0.16}] $tank_bar
    bar_to_bus $x [expr {$y_signal - $tank_bar}] $p_cas
    set track [lindex $cgs_tracks $slice]
    rect metal1 [expr {$jx-0.15}] [expr {$track-0.16}] [expr {$jx+0.15}] [expr {$y_signal-1.39}]
    stack $jx $track 3
    gate_decap xdecap_signal$column $x [expr {$y_input+1.785}] $signal_decap_w $track

    # dump cascode: drain to VDDA above, source to the link
    unit_bars $x $y_dump $p_cas [expr {$link_x + 0.25}] [expr {5*$p_cas + 0.16}]
    bar_to_bus $x [expr {$y_dump - 0.5}] $p_cas
    if {$slice == 0} {
        # slice 0 never dumps, its dump gate sits on the VSS ring
        rect metal1 [expr {$jx-0.15}] [expr {$y_dump+1.16}] [expr {$x+6*$p_cas}] [expr {$y_dump+1.9}]
    } else {
        set track [lindex $cgd_tracks [expr {$slice-1}]]
        rect metal1 [expr {$jx-0.15}] [expr {$track-0.16}] [expr {$jx+0.15}] [expr {$y_dump-1.39}]
        stack $jx $track 3
        gate_decap xdecap_dump$column $x [expr {$y_signal+1.785}] $dump_decap_w $track
    }

    # drain link
    rect metal2 [expr {$lx-0.25}] [expr {$y_input-0.65}] [expr {$lx+0.25}] [expr {$y_dump+0.65}]
    box [expr {$lx-0.25}] [expr {$y_input+2.0}] [expr {$lx+0.25}] [expr {$y_input+2.5}]
    label drain$unit c metal2
}

# ----------------------------------------------------------------------------
# Slow inverter of the pass gates
# ----------------------------------------------------------------------------
# nfet ring on the VSS strap, pfet ring up to the VDDA line at y 12. The gate
# joiner runs up the centre line and the output rises on metal2 at x + 0.9.
# One-finger devices of length l have their strips at x -+ (l/2 + 0.145).

proc slow_inverter {name slice x} {
    global y_nfet y_pfet inverter_pw inverter_nw inverter_l
    set strip [expr {$inverter_l/2.0 + 0.145}]
    set y_n [expr {$y_nfet - 1.785 + $inverter_nw/2.0 + 0.63}]
    device x${name}_n$slice $x $y_n nfet_01v8 w $inverter_nw l $inverter_l nf 1 botc 0 viagb 100
    device x${name}_p$slice $x $y_pfet pfet_01v8 w $inverter_pw l $inverter_l nf 1 topc 0 viagt 100
    set n_drain [expr {$y_n - 0.155}]
    set p_drain [expr {$y_pfet + 0.18}]
    set p_ring [expr {$y_pfet + $inverter_pw/2.0 + 0.655}]

    # gate joiner, pad to pad
    rect metal1 [expr {$x-0.145}] [expr {$y_n+$inverter_nw/2.0+0.12}] [expr {$x+0.145}] [expr {$y_pfet-$inverter_pw/2.0-0.14}]

    # sources to the rings
    rect metal1 [expr {$x-$strip-0.115}] [expr {$y_n-$inverter_nw/2.0-0.7}] [expr {$x-$strip+0.115}] [expr {$n_drain}]
    rect metal1 [expr {$x-$strip-0.115}] $p_drain [expr {$x-$strip+0.115}] $p_ring
    rect metal1 [expr {$x-0.15}] $p_ring [expr {$x+0.15}] 12.15

    # drains to the output riser
    set riser [expr {$x + 0.9}]
    foreach y [list $n_drain $p_drain] {
        via1 [expr {$x+$strip}] $y
        rect metal2 [expr {$x+$strip-0.16}] [expr {$y-0.13}] [expr {$riser+0.15}] [expr {$y+0.13}]
    }
    rect metal2 [expr {$riser-0.15}] [expr {$n_drain-0.13}] [expr {$riser+0.15}] [expr {$p_drain+0.13}]
}

# ----------------------------------------------------------------------------
# Steering driver of one slice
# ----------------------------------------------------------------------------
# Local x from the slice origin. Left margin: the signal pass gate joiner
# (steer_b), the dump pass gate joiner (dump_gate) and VCAS on metal2. Right
# margin: dump_drive and signal_drive down on metal4, VDDA up on metal1.

proc driver_slice {slice} {
    global driver_x slice_width y_nfet y_pfet y_resistor y_dump_pass y_signal_pass
    global pass_x pass_w resistor_l signal_l_list dump_l_list y_vcas cgs_tracks cgd_tracks series_w series_l
    global dump_inverter_x
    set x0 [expr {$driver_x + ($slice-1)*$slice_width}]
    set px [expr {$x0 + $pass_x}]
    set signal_joiner [expr {$x0 + 0.45}]
    set dump_joiner [expr {$x0 + 1.05}]
    set vcas_x [expr {$x0 + 1.85}]
    set dump_drive_x [expr {$x0 + 35.4}]
    set signal_drive_x [expr {$x0 + 36.3}]
    set vdda_x [expr {$x0 + 37.15}]
    set dump_m_x [expr {$x0 + 3.2}]
    set dump_n_x [expr {$x0 + 6.2}]
    set inverter_x [expr {$x0 + 9.1}]
    set signal_n_x [expr {$x0 + 12.0}]
    set signal_r_x [expr {$x0 + 14.7}]
    set dump_r_x [expr {$x0 + 17.0}]
    set signal_m_x [expr {$x0 + 20.5}]
    set dump_inverter [expr {$x0 + $dump_inverter_x}]
    set cgs [lindex $cgs_tracks $slice]
    set cgd [lindex $cgd_tracks [expr {$slice-1}]]
    set y_low_end [expr {$y_resistor - 2.3}]

    # A one-finger nfet with no bottom gate contact has its strips at
    # l/2 + 0.145 and w/2 + 0.155 below its centre, its pad w/2 + 0.12 above
    # and its ring w/2 + 0.63 below. The series nfet sits with its ring on
    # the VSS strap.
    set series_strip [expr {$series_l/2.0 + 0.145}]
    set y_series [expr {$y_nfet - 1.785 + $series_w/2.0 + 0.63}]
    set y_series_mid [expr {$y_series - 0.155}]

    # pass pfets, 64 fingers: even strips VCAS, odd strips the drive
    foreach {name y joiner drive_x} [list xsignal_p$slice $y_signal_pass $signal_joiner $signal_drive_x \
                                          xdump_p$slice $y_dump_pass $dump_joiner $dump_drive_x] {
        device $name $px $y pfet_01v8 w $pass_w l 0.15 nf 64 viagt 100
        rect metal1 [expr {$joiner-0.15}] [expr {$y-1.435}] [expr {$px+15.3}] [expr {$y-1.205}]
        rect metal1 [expr {$joiner-0.15}] [expr {$y+1.205}] [expr {$px+15.3}] [expr {$y+1.435}]
        for {set k 0} {$k <= 64} {incr k} {
            via1 [expr {$px + ($k-32)*0.48}] [expr {$y + ($k%2 ? -0.5 : 0.5)}]
        }
        rect metal2 [expr {$vcas_x-0.25}] [expr {$y+0.35}] [expr {$px+15.52}] [expr {$y+0.65}]
        rect metal2 [expr {$px-15.52}] [expr {$y-0.65}] [expr {$drive_x+0.25}] [expr {$y-0.35}]
        stack $drive_x [expr {$y-0.5}] 4
        # n-well ring to the VDDA riser
        rect metal1 [expr {$px+15.5}] [expr {$y+1.715}] [expr {$vdda_x+0.15}] [expr {$y+1.945}]
    }
    rect metal1 [expr {$signal_joiner-0.15}] 10.84 [expr {$signal_joiner+0.15}] [expr {$y_signal_pass+1.435}]
    rect metal1 [expr {$dump_joiner-0.15}] 4.24 [expr {$dump_joiner+0.15}] [expr {$y_dump_pass+1.435}]
    rect metal2 [expr {$vcas_x-0.25}] [expr {$y_dump_pass+0.35}] [expr {$vcas_x+0.25}] [expr {$y_vcas+0.25}]
    via2 $vcas_x $y_vcas
    via3 $vcas_x $y_vcas
    rect metal1 [expr {$vdda_x-0.15}] 11.85 [expr {$vdda_x+0.15}] [expr {$y_signal_pass+1.945}]

    # small devices, one gate contact each, so a source strip can reach its ring
    device xdump_m$slice $dump_m_x $y_series nfet_01v8 w $series_w l $series_l nf 1 botc 0 viagb 100
    device xsignal_m$slice $signal_m_x $y_series nfet_01v8 w $series_w l $series_l nf 1 botc 0 viagb 100
    device xdump_n$slice $dump_n_x $y_nfet nfet_01v8 w 2 l 0.15 nf 1 botc 0 viagb 100
    device xsignal_n$slice $signal_n_x $y_nfet nfet_01v8 w 2 l 0.15 nf 1 botc 0 viagb 100
    slow_inverter steer $slice $inverter_x
    slow_inverter dump_inv $slice $dump_inverter
    # A shorter resistor keeps its ring on the VSS strap and its lower end in
    # place, so only its upper end comes down.
    set signal_l [lindex $signal_l_list $slice]
    set y_signal_r [expr {$y_resistor - ($resistor_l - $signal_l)/2.0}]
    set y_signal_top [expr {$y_signal_r + ($signal_l - 0.16)/2.0 + 2.005}]
    device xline_signal$slice $signal_r_x $y_signal_r res_high_po_0p35 l $signal_l viagb 100
    set dump_l [lindex $dump_l_list $slice]
    set y_dump_r [expr {$y_resistor - ($resistor_l - $dump_l)/2.0}]
    set y_dump_top [expr {$y_dump_r + ($dump_l - 0.16)/2.0 + 2.005}]
    device xline_dump$slice $dump_r_x $y_dump_r res_high_po_0p35 l $dump_l viagb 100

    # series nfet sources to the VSS ring
    foreach x [list $dump_m_x $signal_m_x] {
        rect metal1 [expr {$x-$series_strip-0.115}] [expr {$y_series-$series_w/2.0-0.7}] \
                    [expr {$x-$series_strip+0.115}] [expr {$y_series-$series_w/2.0-0.1}]
    }

    # dump_gate: second inverter out on metal3, dump pass gate, dump_n gate
    set y_steer 4.4
    set y_dump_gate 6.25
    via1 $dump_joiner $y_steer
    rect metal2 [expr {$dump_joiner-0.16}] [expr {$y_steer-0.15}] [expr {$dump_n_x+0.16}] [expr {$y_steer+0.15}]
    rect metal1 [expr {$dump_n_x-0.145}] [expr {$y_nfet+1.16}] [expr {$dump_n_x+0.145}] [expr {$y_steer+0.16}]
    via1 $dump_n_x $y_steer
    stack $dump_joiner $y_dump_gate 3
    via2 [expr {$dump_inverter+0.9}] $y_dump_gate
    rect metal3 [expr {$dump_joiner-0.25}] [expr {$y_dump_gate-0.15}] [expr {$dump_inverter+1.15}] [expr {$y_dump_gate+0.15}]

    # steer_b: first inverter out, signal pass gate, signal_n gate, second
    # inverter in on metal3
    set bx [expr {$inverter_x + 0.9}]
    set y_steer_b 5.5
    rect metal2 [expr {$bx-0.15}] $y_pfet [expr {$bx+0.15}] 11.15
    via2 $bx $y_steer_b
    stack $dump_inverter $y_steer_b 3
    rect metal3 [expr {$bx-0.25}] [expr {$y_steer_b-0.15}] [expr {$dump_inverter+0.25}] [expr {$y_steer_b+0.15}]
    via1 $signal_joiner 11.0
    rect metal2 [expr {$signal_joiner-0.16}] 10.85 [expr {$bx+0.15}] 11.15
    rect metal2 [expr {$bx-0.15}] 3.85 [expr {$signal_n_x+0.16}] 4.15
    rect metal1 [expr {$signal_n_x-0.145}] [expr {$y_nfet+1.16}] [expr {$signal_n_x+0.145}] 4.16
    via1 $signal_n_x 4.0

    # dump_mid between the series nfets
    via1 [expr {$dump_m_x+$series_strip}] $y_series_mid
    via1 [expr {$dump_n_x-0.22}] [expr {$y_nfet-0.5}]
    rect metal2 [expr {$dump_m_x+$series_strip-0.16}] [expr {$y_series_mid-0.13}] [expr {$dump_n_x-0.06}] [expr {$y_nfet-0.37}]

    # signal_mid between the series nfets of the signal pull-down
    via1 [expr {$signal_m_x+$series_strip}] $y_series_mid
    via1 [expr {$signal_n_x-0.22}] [expr {$y_nfet-0.5}]
    rect metal2 [expr {$signal_n_x-0.38}] [expr {$y_series_mid-0.13}] [expr {$signal_m_x+$series_strip+0.16}] [expr {$y_nfet-0.37}]

    # CGD: signal_m gate over to the dump line resistor
    set y_guard 10.6
    rect metal1 [expr {$signal_m_x-0.15}] [expr {$y_series+$series_w/2.0+0.01}] [expr {$signal_m_x+0.15}] [expr {$y_guard+0.16}]
    via1 $signal_m_x $y_guard
    via1 $dump_r_x $y_guard
    rect metal2 [expr {$dump_r_x-0.16}] [expr {$y_guard-0.15}] [expr {$signal_m_x+0.16}] [expr {$y_guard+0.15}]

    # CGS: dump_m gate and the signal line resistor
    rect metal1 [expr {$dump_m_x-0.15}] [expr {$y_series+$series_w/2.0+0.01}] [expr {$dump_m_x+0.15}] [expr {$cgs+0.16}]
    stack $dump_m_x $cgs 3
    rect metal1 [expr {$signal_r_x-0.125}] $y_signal_top [expr {$signal_r_x+0.125}] [expr {$cgs+0.2}]
    stack $signal_r_x $cgs 3

    # CGD: dump line resistor up on metal4
    rect metal1 [expr {$dump_r_x-0.125}] $y_dump_top [expr {$dump_r_x+0.125}] 11.5
    stack $dump_r_x 11.3 4
    rect metal4 [expr {$dump_r_x-0.15}] 11.3 [expr {$dump_r_x+0.15}] $cgd
    via3 $dump_r_x $cgd

    # signal_drive on metal4: pass drain, signal_n drain, resistor
    set y_sd 2.75
    stack [expr {$signal_n_x+0.22}] [expr {$y_nfet+0.5}] 4
    stack $signal_r_x $y_low_end 4
    rect metal4 [expr {$signal_n_x+0.22-0.25}] [expr {$y_sd-0.4}] [expr {$signal_drive_x+0.15}] [expr {$y_sd+0.4}]
    rect metal4 [expr {$signal_drive_x-0.15}] [expr {$y_sd-0.4}] [expr {$signal_drive_x+0.15}] [expr {$y_signal_pass-0.5}]

    # dump_drive on metal4: pass drain, dump_n drain, resistor
    set y_dd 4.0
    stack [expr {$dump_n_x+0.22}] [expr {$y_nfet+0.5}] 4
    stack $dump_r_x $y_low_end 3
    rect metal3 [expr {$dump_r_x-0.25}] $y_low_end [expr {$dump_r_x+0.25}] $y_dd
    via3 $dump_r_x $y_dd
    rect metal4 [expr {$dump_n_x+0.22-0.15}] [expr {$y_nfet+0.5}] [expr {$dump_n_x+0.22+0.15}] [expr {$y_dd+0.15}]
    rect metal4 [expr {$dump_n_x+0.22-0.15}] [expr {$y_dd-0.15}] [expr {$dump_drive_x+0.15}] [expr {$y_dd+0.15}]
    rect metal4 [expr {$dump_drive_x-0.15}] [expr {$y_dd-0.15}] [expr {$dump_drive_x+0.15}] [expr {$y_dump_pass-0.5}]

    # VDDA: inverter rings up to the riser of the pass rings
    rect metal1 [expr {$inverter_x-0.15}] 11.85 [expr {$vdda_x+0.15}] 12.15

    pin STEER$slice metal1 [expr {$inverter_x-0.145}] 3.0 [expr {$inverter_x+0.145}] 3.4
}

# ----------------------------------------------------------------------------
# Unit row
# ----------------------------------------------------------------------------

unit_column 0 -1 -1
for {set position 0} {$position < 16} {incr position} {
    unit_column [expr {$position+1}] [lindex $row_slices $position] [lindex $row_units $position]
}
unit_column 17 -1 -1

set row_end [expr {($columns-1)*$column_pitch}]
set vss_right [expr {$row_end + 4.6}]

# RF buses and the dump supply
rect metal2 $left_edge $rfg_bottom [expr {$row_end-$column_pitch-4.0}] $rfg_top
rect metal3 $left_edge $rfg_bottom [expr {$row_end-$column_pitch-4.0}] $rfg_top
rect via2 [expr {$left_edge+0.3}] [expr {$rfg_bottom+0.3}] [expr {$row_end-$column_pitch-4.3}] [expr {$rfg_top-0.3}]
# SRC and TANK keep their metal3 off the drain bars, to avoid adding drain
# coupling to them (feedthrough of the off units into TANK). SRC carries the
# full width on metal4. TANK's metal4 stops below the unit drain bar.
set bus_end [expr {$row_end-$column_pitch+3.8}]
rect metal3 $left_edge [expr {$y_input-$bus_overlap}] $bus_end [expr {$y_input+$bus_half}]
rect metal3 $left_edge [expr {$y_signal-$bus_half}] $bus_end [expr {$y_signal-$tank_bar+0.205}]
rect metal4 $left_edge [expr {$y_input-$bus_half}] $bus_end [expr {$y_input+$bus_half}]
rect metal4 $left_edge [expr {$y_signal-$bus_half}] $bus_end [expr {$y_signal-$tank_top}]
foreach y [list [expr {$y_input+1.2}] [expr {$y_signal-1.2}]] {
    rect via3 [expr {$left_edge+0.3}] [expr {$y-0.16}] [expr {$bus_end-0.3}] [expr {$y+0.16}]
}
rect metal3 $left_edge [expr {$y_dump-$bus_half}] $bus_end [expr {$y_dump+$bus_half}]

# gate line tracks across the row and the drivers
set track_end [expr {$driver_x + 4*$slice_width + 3.0}]
foreach y [concat $cgs_tracks $cgd_tracks] {
    rect metal3 $left_edge [expr {$y-$track_half}] $track_end [expr {$y+$track_half}]
}

# VSS: ring tops of each row, joined at both ends and to the driver strap
foreach y [list $y_input $y_signal $y_dump] {
    rect metal1 $left_edge [expr {$y+1.67}] [expr {$vss_right+0.15}] [expr {$y+1.9}]
}
rect metal1 $left_edge [expr {$y_input+1.67}] [expr {$left_edge+0.4}] [expr {$y_dump+1.9}]
rect metal1 [expr {$vss_right-0.15}] [expr {$y_nfet-1.9}] [expr {$vss_right+0.15}] [expr {$y_dump+1.9}]
rect metal1 [expr {$vss_right-0.15}] [expr {$y_nfet-1.9}] $track_end [expr {$y_nfet-1.515}]

# ----------------------------------------------------------------------------
# TANK series resistor
# ----------------------------------------------------------------------------
# Two n-diffusion resistors in parallel, turned so that their terminals run
# up the gap between the row and the drivers, the second one mirrored so
# that both TANK terminals face each other and join on metal2. The row's
# TANK bus reaches both outer terminals on metal4, and the tap rings sit on
# the VSS strap.

set y_series_r [expr {$series_rw/2.0 + 0.75}]
box 0 0 0 0
magic::gencell sky130::sky130_fd_pr__res_generic_nd tmp w $series_rw l $series_rl viagb 100
set series_cell [instance list celldef tmp]
delete
set series_second [expr {$series_x + $series_pitch}]
getcell $series_cell 90 child 0 0 parent $series_x $y_series_r
identify xtank_series1
getcell $series_cell 270 child 0 0 parent $series_second $y_series_r
identify xtank_series2
set series_inner [expr {$series_x - 1.32}]
set series_outer [expr {$series_x + 1.32}]
set series_far [expr {$series_second + 1.32}]
rect metal4 $bus_end [expr {$y_signal-$bus_half}] [expr {$series_far+0.25}] [expr {$y_signal+$bus_half}]
stack $series_inner $y_signal 4
stack $series_far $y_signal 4
via1 $series_outer $y_signal
via1 [expr {$series_second - 1.32}] $y_signal
rect metal2 [expr {$series_outer-0.16}] [expr {$y_signal-0.13}] [expr {$series_second-1.32+0.16}] [expr {$y_signal+0.13}]

# ----------------------------------------------------------------------------
# Drivers and the CGS0 resistor
# ----------------------------------------------------------------------------

for {set slice 1} {$slice <= 4} {incr slice} {driver_slice $slice}

# VDDA: pass rings joined along the drivers
set vdda_ring [expr {$y_signal_pass + 1.83}]
rect metal1 [expr {$driver_x-0.8}] [expr {$vdda_ring-0.115}] [expr {$driver_x+4*$slice_width}] [expr {$vdda_ring+0.115}]

# CGS0 from VCAS through its own resistor
set r0_x [expr {$driver_x + 4*$slice_width + 1.5}]
set signal0_l [lindex $signal_l_list 0]
device xline_signal0 $r0_x [expr {$y_resistor - ($resistor_l - $signal0_l)/2.0}] res_high_po_0p35 l $signal0_l viagb 100
stack $r0_x [expr {$y_resistor - 2.3}] 4
rect metal4 [expr {$r0_x-0.15}] [expr {$y_resistor - 2.3}] [expr {$r0_x+0.15}] $y_vcas
set vcasw_end [expr {$driver_x + 3*$slice_width + 2.1}]
rect metal4 [expr {$driver_x+1.6}] [expr {$y_vcas-0.25}] $vcasw_end [expr {$y_vcas+0.25}]
rect metal4 [expr {$r0_x-0.25}] [expr {$y_vcas-0.25}] [expr {$r0_x+0.25}] [expr {$y_vcas+0.25}]
set cgs0 [lindex $cgs_tracks 0]
stack $r0_x $cgs0 3

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

set lx $left_edge
pin RFG  metal2 $lx 0.5 [expr {$lx+0.5}] 1.5
pin SRC  metal3 $lx [expr {$y_input+0.5}] [expr {$lx+0.5}] [expr {$y_input+1.5}]
pin TANK metal1 [expr {$series_outer-0.1}] [expr {$y_signal-0.5}] [expr {$series_outer+0.1}] [expr {$y_signal+0.5}]
pin VDUMP metal3 $lx [expr {$y_dump-0.5}] [expr {$lx+0.5}] [expr {$y_dump+0.5}]
pin VDDA metal1 [expr {$driver_x-0.8}] [expr {$vdda_ring-0.115}] [expr {$driver_x-0.3}] [expr {$vdda_ring+0.115}]
pin VCASW metal4 [expr {$driver_x+1.6}] [expr {$y_vcas-0.25}] [expr {$driver_x+2.1}] [expr {$y_vcas+0.25}]
pin VSS  metal1 $lx 12.0 [expr {$lx+0.4}] 12.4
pin VCAS metal4 [expr {$r0_x-0.25}] [expr {$y_vcas-0.25}] [expr {$r0_x+0.25}] [expr {$y_vcas+0.25}]
foreach name {CGS0 CGS1 CGS2 CGS3 CGS4} y $cgs_tracks {
    pin $name metal3 $lx [expr {$y-0.2}] [expr {$lx+0.5}] [expr {$y+0.2}]
}
foreach name {CGD1 CGD2 CGD3 CGD4} y $cgd_tracks {
    pin $name metal3 $lx [expr {$y-0.2}] [expr {$lx+0.5}] [expr {$y+0.2}]
}

select top cell
writeall force
quit -noprompt
