# Resonator core layout, drawn in batch Magic with the kit's device generators (make layout)
#
# We place the devices in rows about the centre line, tp half on the left, and wire them through a
# channel of metal3 tracks above each row: drains, sources and guard rings rise on metal2, gates
# drop on metal4, and metal4 columns beside the rows join a net's tracks and carry the port labels.

# Device sizes: name type W(um) L(um) fingers, copied from the schematics
set sizes {
    lp.M1   nmos 10  0.2  4
    lp.M2   pmos 32  0.5  4
    lp.J2   pmos 60  1    5
    lp.J1   nmos 18  1    3
    lp.J1C  nmos 18  1    3
    lp.CC   cmim 7.2 7.2  1
    neg.MA  nmos 40  0.2  8
    neg.MDEG nmos 32 0.13 8
    neg.TA  nmos 36  1    6
    neg.CA  nmos 36  1    6
    neg.NG1 nmos 1   0.13 1
    neg.NG2 pmos 1   0.13 1
    neg.NG3 nmos 1   0.13 1
    neg.PA  pmos 35.6 1    3
    neg.QA  pmos 18  0.13 3
    dac.MU  pmos 1   8    1
    dac.MS0 pmos 0.7 0.13 1
    dac.MS1 pmos 0.7 0.13 1
    dac.MS2 pmos 0.7 0.13 1
    dac.MS3 pmos 0.7 0.13 1
    dac.MS4 pmos 0.7 0.13 1
    dac.MS5 pmos 0.7 0.13 1
}

# Instances: name size drain gate source body (a cap: name size top bottom)
set instances {
    xlp.CC  lp.CC  xlp_n1 vss
    xln.CC  lp.CC  xln_n1 vss
    xlp.J2  lp.J2  tp j2 vdda vdda
    xlp.M2  lp.M2  xlp_n1 vbp tp vdda
    xneg.PA neg.PA xneg_pa j2 vdda vdda
    xneg.QA neg.QA tp enb xneg_pa vdda
    xneg.QB neg.QA tn enb xneg_pb vdda
    xneg.PB neg.PA xneg_pb j2 vdda vdda
    xln.M2  lp.M2  xln_n1 vbp tn vdda
    xln.J2  lp.J2  tn j2 vdda vdda
    xlp.J1  lp.J1  xlp_dj1 j1 vss vss
    xlp.J1C lp.J1C xlp_n1 j1c xlp_dj1 vss
    xlp.M1  lp.M1  tp xlp_n1 vss vss
    xneg.TA neg.TA xneg_ta j1 vss vss
    xneg.CA neg.CA xneg_sa xneg_ncg xneg_ta vss
    xneg.MA neg.MA tp tn xneg_sa vss
    xneg.MDEG neg.MDEG xneg_sa deg xneg_sb vss
    xneg.MB neg.MA tn tp xneg_sb vss
    xneg.CB neg.CA xneg_sb xneg_ncg xneg_tb vss
    xneg.TB neg.TA xneg_tb j1 vss vss
    xln.M1  lp.M1  tn xln_n1 vss vss
    xln.J1C lp.J1C xln_n1 j1c xln_dj1 vss
    xln.J1  lp.J1  xln_dj1 j1 vss vss
    xneg.NG1 neg.NG1 xneg_ncg en j1c vss
    xneg.NG3 neg.NG3 xneg_ncg enb vss vss
    xneg.NG2 neg.NG2 xneg_ncg enb j1c vdda
}

# Steering switches, one pair per bit
for {set bit 0} {$bit < 6} {incr bit} {
    lappend instances xarr.MS${bit}A dac.MS$bit sx b${bit}n xarr_u$bit vdda
    lappend instances xarr.MS${bit}B dac.MS$bit vss b$bit xarr_u$bit vdda
}

# A number in a row is a gap in um
set rows {
    {xlp.CC 42 xln.CC}
    {xlp.J2 xlp.M2 xneg.PA xneg.QA xneg.QB xneg.PB xln.M2 xln.J2}
    {xlp.J1 xlp.J1C xlp.M1 xneg.TA xneg.CA xneg.MA xneg.MDEG xneg.MB xneg.CB xneg.TB xln.M1 xln.J1C xln.J1}
    {xneg.NG1 xneg.NG3 xneg.NG2 xarr.MS0A xarr.MS0B xarr.MS1A xarr.MS1B
     xarr.MS2A xarr.MS2B xarr.MS3A xarr.MS3B xarr.MS4A xarr.MS4B xarr.MS5A xarr.MS5B}
}

set ports {tp tn b5 b4 b3 b2 b1 b0 b5n b4n b3n b2n b1n b0n pu sx j1 j1c j2 vbp deg en enb vdda vss}

# DAC unit array: 8 x 8 units with a ring of dummies, 10 x 10 slots in all. The unit pairs that
# are point-symmetric about the array's centre are dealt out from the outside in: bit 5 takes
# every other pair, bit 4 every other one left, and so on, so each bit's centroid is the centre.
# The innermost pair holds bit 0 and one inner dummy.
set dac_size 10
proc dac_slots {} {
    set pairs {}
    for {set row 0} {$row < 4} {incr row} {
        for {set col 0} {$col < 8} {incr col} {
            set dist [expr {($row - 3.5) ** 2 + ($col - 3.5) ** 2}]
            lappend pairs [list $dist $row $col]
        }
    }
    set pairs [lsort -real -decreasing -index 0 $pairs]
    set slots [dict create]
    set index 1
    foreach pair $pairs {
        lassign $pair dist row col
        set bit 5
        for {set k $index} {$k % 2 == 0 && $bit > 0} {set k [expr {$k / 2}]} {incr bit -1}
        set mirror "[expr {8 - $row}],[expr {8 - $col}]"
        dict set slots "[expr {$row + 1}],[expr {$col + 1}]" $bit
        dict set slots $mirror [expr {$index == 32 ? "dummy" : $bit}]
        incr index
    }
    return $slots
}
set slots [dac_slots]
for {set row 0} {$row < $dac_size} {incr row} {
    set names {}
    for {set col 0} {$col < $dac_size} {incr col} {
        set name xarr.U${row}_$col
        if {[dict exists $slots "$row,$col"] && [dict get $slots "$row,$col"] ne "dummy"} {
            set bit [dict get $slots "$row,$col"]
            lappend instances $name dac.MU xarr_u$bit pu vdda vdda
        } else {
            lappend instances $name dac.MU vdda vdda vdda vdda
        }
        lappend names $name
    }
    lappend rows $names
}

# Drawing rules
set device_gap 1.0
set track_pitch 0.7
set track_width 0.3
set stub_width 0.2
set channel_margin 0.8
set column_pitch 0.8

proc on_grid {value} {
    return [expr {round($value / 0.005) * 0.005}]
}

proc rect {layer x0 y0 x1 y1} {
    box [on_grid $x0]um [on_grid $y0]um [on_grid $x1]um [on_grid $y1]um
    paint $layer
}

proc via_box {x y size} {
    set x0 [on_grid [expr {$x - $size / 2.0}]]
    set y0 [on_grid [expr {$y - $size / 2.0}]]
    # One grid step over the size, because the kit's via procedures compare in floating point
    set size [expr {$size + 0.005}]
    box ${x0}um ${y0}um [expr {$x0 + $size}]um [expr {$y0 + $size}]um
}

# Stacks from metal1 up to metal4 at one point; the pads are sized for the minimum metal area
proc via_stack {x y from to} {
    for {set level $from} {$level < $to} {incr level} {
        via_box $x $y 0.2
        if {$level == 1} {
            sg13g2::via1_draw horz
            rect metal1 [expr {$x - 0.25}] [expr {$y - 0.105}] [expr {$x + 0.25}] [expr {$y + 0.105}]
        } else {
            sg13g2::via${level}_draw
        }
        if {$level > $from} {
            rect metal$level [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        }
    }
}

# Geometry of a generated device, read back from its .mag
proc read_geometry {cell} {
    set file [open $cell.mag]
    set layer ""
    set rects [dict create]
    set unit 100.0
    while {[gets $file line] >= 0} {
        if {[regexp {^magscale (\S+) (\S+)} $line -> numerator denominator]} {
            set unit [expr {100.0 * $denominator / $numerator}]
        }
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> x0 y0 x1 y1]} {
            dict lappend rects $layer [list [expr {$x0 / $unit}] [expr {$y0 / $unit}] \
                                           [expr {$x1 / $unit}] [expr {$y1 / $unit}]]
        }
    }
    close $file
    return $rects
}

proc make_device {cell type width length fingers} {
    load $cell -silent
    box values 0 0 0 0
    if {$type eq "cmim"} {
        set params [dict merge [sg13g2::cap_cmim_defaults] [list w $width l $length]]
        sg13g2::cap_cmim_draw $params
    } else {
        set params [dict merge [sg13g2::sg13_lv_${type}_defaults] \
            [list w [expr {double($width) / $fingers}] l $length nf $fingers guard 1 \
                 conn_gates 1 viasrc 0 viadrn 0 viagate 0]]
        sg13g2::sg13_lv_${type}_draw $params
    }
    save $cell
    set rects [read_geometry $cell]
    set xmin 1e9; set ymin 1e9; set xmax -1e9; set ymax -1e9
    dict for {layer list} $rects {
        if {$layer eq "checkpaint"} continue
        foreach r $list {
            lassign $r x0 y0 x1 y1
            set xmin [expr {min($xmin, $x0)}]; set ymin [expr {min($ymin, $y0)}]
            set xmax [expr {max($xmax, $x1)}]; set ymax [expr {max($ymax, $y1)}]
        }
    }
    set geometry [dict create type $type box [list $xmin $ymin $xmax $ymax]]
    if {$type eq "cmim"} {
        return $geometry
    }
    set contact [expr {$type eq "nmos" ? "ndiffc" : "pdiffc"}]
    set tap [expr {$type eq "nmos" ? "psubdiffcont" : "nsubdiffcont"}]
    set stripes {}
    foreach r [dict get $rects $contact] {
        lassign $r x0 y0 x1 y1
        lappend stripes [list [expr {($x0 + $x1) / 2.0}] $y1]
    }
    dict set geometry stripes [lsort -real -index 0 $stripes]
    set gate_y 1e9
    set gate_top {-1e9 0}
    foreach r [dict get $rects polycont] {
        lassign $r x0 y0 x1 y1
        set gate_y [expr {min($gate_y, ($y0 + $y1) / 2.0)}]
        if {$y1 > [lindex $gate_top 0]} {set gate_top [list $y1 $y0]}
    }
    dict set geometry gate_y $gate_y
    dict set geometry gate_top $gate_top
    set ring_x 1e9; set ring_y -1e9
    foreach r [dict get $rects $tap] {
        lassign $r x0 y0 x1 y1
        if {$y1 - $y0 > $x1 - $x0} {set ring_x [expr {min($ring_x, ($x0 + $x1) / 2.0)}]}
        if {$x1 - $x0 > $y1 - $y0} {set ring_y [expr {max($ring_y, ($y0 + $y1) / 2.0)}]}
    }
    dict set geometry ring [list $ring_x $ring_y]
    return $geometry
}

# Generate one cell for each device size
cd build/layout
# Start from empty cells: load would otherwise draw over the last run's paint
file delete {*}[glob -nocomplain *.mag]
drc off
# The kit's via procedures read the box in internal units
units internal
set geometry [dict create]
foreach {size type width length fingers} $sizes {
    set cell [string map {. _} $size]
    dict set geometry $size [make_device $cell $type $width $length $fingers]
}

load core -silent

# Instance nets
set nets [dict create]
set index 0
while {$index < [llength $instances]} {
    set name [lindex $instances $index]
    set size [lindex $instances [expr {$index + 1}]]
    set count [expr {[dict get $geometry $size type] eq "cmim" ? 2 : 4}]
    dict set nets $name [lrange $instances [expr {$index + 1}] [expr {$index + 1 + $count}]]
    incr index [expr {$count + 2}]
}

# Placement, row by row from the top; pins: {net layer x y channel}
set pins {}
set channel_count [expr {[llength $rows] + 1}]
set channel_nets {}
for {set channel 0} {$channel < $channel_count} {incr channel} {lappend channel_nets {}}

# First pass: rows' widths and heights
set row_heights {}
set row_widths {}
foreach row $rows {
    set height 0; set width 0
    foreach name $row {
        if {[string is double $name]} {
            set width [expr {$width + $name + $device_gap}]
            continue
        }
        set size [lindex [dict get $nets $name] 0]
        lassign [dict get $geometry $size box] x0 y0 x1 y1
        set height [expr {max($height, $y1 - $y0)}]
        set width [expr {$width + ($x1 - $x0) + $device_gap}]
    }
    lappend row_heights $height
    lappend row_widths [expr {$width - $device_gap}]
}

# Channel nets: a row's drains, sources and rings go up, its gates down
set row_index 0
foreach row $rows {
    foreach name $row {
        if {[string is double $name]} continue
        set entry [dict get $nets $name]
        set size [lindex $entry 0]
        if {[dict get $geometry $size type] eq "cmim"} {
            set up [lrange $entry 1 2]
            set down {}
        } else {
            lassign $entry size drain gate source body
            set up [list $drain $source $body]
            set down [list $gate]
        }
        foreach net $up {
            set old [lindex $channel_nets $row_index]
            if {$net ni $old} {lset channel_nets $row_index [concat $old $net]}
        }
        foreach net $down {
            set old [lindex $channel_nets [expr {$row_index + 1}]]
            if {$net ni $old} {lset channel_nets [expr {$row_index + 1}] [concat $old $net]}
        }
    }
    incr row_index
}

# A net and its mirror image take neighbouring tracks, so their stubs have the same length
set ordered {}
foreach list $channel_nets {
    set keyed {}
    foreach net $list {
        lappend keyed [list [string map {xln xlp tn tp _sb _sa _tb _ta _pb _pa} $net] $net]
    }
    set sorted {}
    foreach item [lsort -index 0 [lsort -index 1 $keyed]] {lappend sorted [lindex $item 1]}
    lappend ordered $sorted
}
set channel_nets $ordered

# Track heights: channel c lies above row c
set track_y [dict create]
set y 0.0
set row_centres {}
for {set channel 0} {$channel < $channel_count} {incr channel} {
    set y [expr {$y - $channel_margin}]
    foreach net [lindex $channel_nets $channel] {
        dict set track_y "$channel,$net" $y
        set y [expr {$y - $track_pitch}]
    }
    set y [expr {$y - $channel_margin + $track_pitch}]
    if {$channel < [llength $rows]} {
        set height [lindex $row_heights $channel]
        lappend row_centres [expr {$y - $height / 2.0}]
        set y [expr {$y - $height}]
    }
}

# Place instances and collect their pins
set max_width 0
foreach width $row_widths {set max_width [expr {max($max_width, $width)}]}
set row_index 0
foreach row $rows {
    set x [expr {-[lindex $row_widths $row_index] / 2.0}]
    set yc [lindex $row_centres $row_index]
    foreach name $row {
        if {[string is double $name]} {
            set x [expr {$x + $name + $device_gap}]
            continue
        }
        set entry [dict get $nets $name]
        set size [lindex $entry 0]
        set geo [dict get $geometry $size]
        lassign [dict get $geo box] x0 y0 x1 y1
        set xc [expr {$x - $x0}]
        set xc [on_grid $xc]
        set yc [on_grid $yc]
        getcell [string map {. _} $size] child 0 0 parent ${xc}um ${yc}um
        identify [string map {. _} $name]
        set up $row_index
        set down [expr {$row_index + 1}]
        # Devices right of the centre line are wired as mirror images of those on the left
        set flip [expr {$xc > 0.01 ? -1 : 1}]
        if {[dict get $geo type] eq "cmim"} {
            lassign $entry size top bottom
            # Top plate: TopMetal1 up past the bottom plate, then down to metal4
            set pad_y [expr {$yc + $y1 + 1.5}]
            rect metal6 [expr {$xc - 0.82}] $yc [expr {$xc + 0.82}] [expr {$pad_y + 0.82}]
            via_box $xc $pad_y 0.62
            sg13g2::via5_draw
            rect metal5 [expr {$xc - 0.6}] [expr {$pad_y - 0.6}] [expr {$xc + 0.6}] [expr {$pad_y + 0.6}]
            via_box $xc $pad_y 0.2
            sg13g2::via4_draw
            rect metal4 [expr {$xc - 0.2}] [expr {$pad_y - 0.2}] [expr {$xc + 0.2}] [expr {$pad_y + 0.2}]
            lappend pins [list $top metal4 $xc $pad_y $up]
            # Bottom plate: metal5 down to metal4 at its top left corner
            set bx [expr {$xc + $flip * ($x0 + 0.5)}]
            set by [expr {$yc + $y1 - 0.5}]
            via_box $bx $by 0.2
            sg13g2::via4_draw
            rect metal4 [expr {$bx - 0.2}] [expr {$by - 0.2}] [expr {$bx + 0.2}] [expr {$by + 0.2}]
            lappend pins [list $bottom metal4 $bx $by $up]
        } else {
            lassign $entry size drain gate source body
            set stripe 0
            foreach s [dict get $geo stripes] {
                lassign $s sx sy
                set net [expr {$stripe % 2 == 0 ? $drain : $source}]
                set vx [expr {$xc + $flip * $sx}]
                set vy [expr {$yc + $sy - 0.15}]
                via_box $vx $vy 0.2
                sg13g2::via1_draw vert
                lappend pins [list $net metal2 $vx $vy $up]
                incr stripe
            }
            lassign [dict get $geo ring] rx ry
            set rx [expr {$xc + $flip * $rx}]
            via_box $rx [expr {$yc + $ry}] 0.2
            sg13g2::via1_draw horz
            lappend pins [list $body metal2 $rx [expr {$yc + $ry}] $up]
            # The unused top gate contact of a single finger is too small alone (M1.d)
            lassign [dict get $geo gate_top] top bottom
            rect metal1 [expr {$xc - 0.3}] [expr {$yc + $bottom}] [expr {$xc + 0.3}] [expr {$yc + $top}]
            set gy [expr {$yc + [dict get $geo gate_y]}]
            via_stack $xc $gy 1 4
            lappend pins [list $gate metal4 $xc $gy $down]
        }
        set x [expr {$x + ($x1 - $x0) + $device_gap}]
    }
    incr row_index
}

# Columns for every net that meets in more than one channel, and for every port. A column stands
# just outside the rows it passes, on the side where its pins lie.
set channels_of [dict create]
set pin_sum [dict create]
foreach pin $pins {
    lassign $pin net layer x y channel
    if {![dict exists $channels_of $net] || $channel ni [dict get $channels_of $net]} {
        dict lappend channels_of $net $channel
    }
    if {![dict exists $pin_sum $net]} {dict set pin_sum $net 0.0}
    dict set pin_sum $net [expr {[dict get $pin_sum $net] + $x}]
}
set wanted {}
dict for {net channels} $channels_of {
    if {[llength $channels] < 2 && $net ni $ports} continue
    set first [tcl::mathfunc::min {*}$channels]
    set last [tcl::mathfunc::max {*}$channels]
    set reach 0.0
    for {set row [expr {max(0, $first - 1)}]} {$row < min($last, [llength $rows])} {incr row} {
        set reach [expr {max($reach, [lindex $row_widths $row] / 2.0)}]
    }
    if {$first == $last} {
        set reach [expr {max($reach, [lindex $row_widths [expr {min($first, [llength $rows] - 1)}]] / 2.0)}]
    }
    set side [expr {[dict get $pin_sum $net] < 0 ? -1 : 1}]
    lappend wanted [list $net [expr {$reach + 2.0}] $side]
}
# Offsets are shared by both sides, so a net and its mirror image (tp and tn, xlp_n1 and xln_n1)
# get columns at mirrored places and equal wire loads
set column_x [dict create]
set edge 0.0
foreach item [lsort -real -index 1 [lsort -index 0 $wanted]] {
    lassign $item net reach side
    if {[dict exists $column_x $net]} continue
    set mirror [string map {xlp xln xln xlp tp tn tn tp _sa _sb _sb _sa _ta _tb _tb _ta _pa _pb _pb _pa} $net]
    set offset [expr {max($reach, $edge + $column_pitch)}]
    set edge $offset
    dict set column_x $net [expr {$side * $offset}]
    foreach other $wanted {
        if {[lindex $other 0] eq $mirror && $mirror ne $net} {
            dict set column_x $mirror [expr {[lindex $other 2] * $offset}]
        }
    }
}

# Stubs from pins to tracks
set track_span [dict create]
foreach pin $pins {
    lassign $pin net layer x y channel
    set ty [dict get $track_y "$channel,$net"]
    set half [expr {$stub_width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y, $ty)}] [expr {$x + $half}] [expr {max($y, $ty)}]
    via_box $x $ty 0.2
    if {$layer eq "metal2"} {sg13g2::via2_draw} else {sg13g2::via3_draw}
    set key "$channel,$net"
    if {[dict exists $track_span $key]} {
        lassign [dict get $track_span $key] lo hi
        dict set track_span $key [list [expr {min($lo, $x)}] [expr {max($hi, $x)}]]
    } else {
        dict set track_span $key [list $x $x]
    }
}

# Tracks, extended to their columns
set column_span [dict create]
dict for {key span} $track_span {
    lassign [split $key ,] channel net
    lassign $span lo hi
    set ty [dict get $track_y $key]
    if {[dict exists $column_x $net]} {
        set cx [dict get $column_x $net]
        set lo [expr {min($lo, $cx)}]
        set hi [expr {max($hi, $cx)}]
        via_box $cx $ty 0.2
        sg13g2::via3_draw
        if {[dict exists $column_span $net]} {
            lassign [dict get $column_span $net] bottom top
            dict set column_span $net [list [expr {min($bottom, $ty)}] [expr {max($top, $ty)}]]
        } else {
            dict set column_span $net [list $ty $ty]
        }
    }
    set half [expr {$track_width / 2.0}]
    rect metal3 [expr {$lo - 0.2}] [expr {$ty - $half}] [expr {$hi + 0.2}] [expr {$ty + $half}]
}

# Columns and port labels
set port_index 1
dict for {net cx} $column_x {
    lassign [dict get $column_span $net] bottom top
    set half [expr {$track_width / 2.0}]
    rect metal4 [expr {$cx - $half}] [expr {$bottom - 0.2}] [expr {$cx + $half}] [expr {$top + 0.6}]
}
foreach net $ports {
    set cx [dict get $column_x $net]
    lassign [dict get $column_span $net] bottom top
    box [on_grid [expr {$cx - 0.15}]]um [on_grid [expr {$top - 0.15}]]um \
        [on_grid [expr {$cx + 0.15}]]um [on_grid [expr {$top + 0.15}]]um
    label $net FreeSans 0.3 0 0 0 c metal4
    port make $port_index
    incr port_index
}

puts "columns: $column_x"
puts "channels: $channel_nets"
select top cell
puts "core size: [box width] x [box height] (internal units)"
save core
gds write core.gds
quit -noprompt
