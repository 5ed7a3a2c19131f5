set project [pwd]
# Generator cells left from an earlier run would be reused, so start from an empty folder.
file delete -force build/mag/comp
file mkdir build/gds build/mag/comp
cd build/mag/comp
load hustune_comp
set top_cell hustune_comp
box 0 0 0 0

# GRID
set yn 0.0           ;# NMOS gate contacts
set yp 5.4           ;# PMOS gate contacts, 0.6 um above the highest track
set track0 0.8       ;# lowest channel track
set track_pitch 0.5
set riser_gap 0.75   ;# between the risers of neighbouring columns
set well_gap 2.2     ;# between the vdd well and the input pair's own well

# Channel tracks on metal3. Nets of opposite phase (o1p against o1n, inp against inn, o2p
# against o2n) are kept a track or more apart, because their coupling is doubled by the
# differential swing. A device's gate and drain risers run side by side from its row to the
# nearer of their two tracks, and the stage gain multiplies that coupling. o1p, o1n and o3
# therefore lie high in the channel, next to the PMOS row, and c0b low. c1 or s2 runs between
# o1p and o1n, and the tracks below o1p are left empty to keep the two equally loaded.
set tracks {
    inp 0  d1p 0  o2n 0  c0b 0  xb 0
    s1 1  m3 1  x 1
    inn 2  d1n 2  o2p 2  c 2  out 2
    nb 3  pol 3  xa 3
    polt 4  xo 4
    xc 5
    o1p 6  cb 6
    c1 7  s2 7  ibias 7  polb 7
    o1n 8  o3 8
}

# Devices column by column: column, name, type, w, l, drain, gate, source, mirrored.
# The bias fingers are all alike, tail first and the NMOS reference's feed last, next to
# the resistors.
set bias_columns {}
foreach {base count drain} {Xtail1 48 s1 Xbias 6 ibias Xnref 6 nb} {
    for {set finger 0} {$finger < $count} {incr finger} {
        lappend bias_columns [expr {[llength $bias_columns] / 9}] \
            ${base}_$finger p 8 0.5 $drain ibias vdd 0
    }
}

# stage 2's tail and its reference diode, under the pair's right end
set tail_columns {
    0 Xtail2_0 n 4 0.5 s2 nb vss 0
    1 Xtail2_1 n 4 0.5 s2 nb vss 0
    2 Xtail2_2 n 4 0.5 s2 nb vss 0
    3 Xtail2_3 n 4 0.5 s2 nb vss 0
    4 Xnd_0    n 4 0.5 nb nb vss 0
    5 Xnd_1    n 4 0.5 nb nb vss 1
    6 Xtail2_4 n 4 0.5 s2 nb vss 1
    7 Xtail2_5 n 4 0.5 s2 nb vss 1
    8 Xtail2_6 n 4 0.5 s2 nb vss 1
    9 Xtail2_7 n 4 0.5 s2 nb vss 1
}

set stage_columns {
    0  Xd2p     p 2    0.26 o2p o2p vdd 0
    1  Xin2n    n 4    0.5  o2p o1n s2  0
    1  Xx2p     p 1    0.26 o2p o2n vdd 0
    2  Xin2p    n 4    0.5  o2n o1p s2  1
    2  Xx2n     p 1    0.26 o2n o2p vdd 1
    3  Xd2n     p 2    0.26 o2n o2n vdd 1
    4  Xm3d     n 1    0.5  m3  m3  vss 0
    4  Xm3p     p 2    0.26 m3  o2p vdd 0
    5  Xm3o     n 1    0.5  o3  m3  vss 1
    5  Xm3n     p 2    0.26 o3  o2n vdd 1
    6  Xinv0n   n 0.5  0.13 c0b o3  vss 0
    6  Xinv0p   p 1    0.13 c0b o3  vdd 0
    7  Xinv1n   n 0.5  0.13 c   c0b vss 0
    7  Xinv1p   p 1    0.13 c   c0b vdd 0
    8  Xinv2n   n 0.5  0.13 cb  c   vss 0
    8  Xinv2p   p 1    0.13 cb  c   vdd 0
    9  Xpinv1n  n 0.3  0.13 polb pol vss 0
    9  Xpinv1p  p 0.6  0.13 polb pol vdd 0
    10 Xpinv2n  n 0.3  0.13 polt polb vss 0
    10 Xpinv2p  p 0.6  0.13 polt polb vdd 0
    11 Xaoin1   n 0.8  0.13 x   c    xa  0
    11 Xaoip1   p 1.6  0.13 xc  c    vdd 0
    12 Xaoin2   n 0.8  0.13 xa  polt vss 0
    12 Xaoip2   p 1.6  0.13 xc  polt vdd 0
    13 Xaoin3   n 0.8  0.13 x   cb   xb  0
    13 Xaoip3   p 1.6  0.13 x   cb   xc  0
    14 Xaoin4   n 0.8  0.13 xb  polb vss 0
    14 Xaoip4   p 1.6  0.13 x   polb xc  0
    15 Xobuf1n  n 0.5  0.13 xo  x    vss 0
    15 Xobuf1p  p 1    0.13 xo  x    vdd 0
    16 Xobuf2n  n 1    0.13 out xo   vss 0
    16 Xobuf2p  p 2    0.13 out xo   vdd 0
}

# Common centroid pair, one dummy at each end, right half mirrored.
set pair_pattern {dummy a b b a a b b a a b b a a b b a a b b a a b b a a b b a a b b a dummy}
set pair_device(a) {Xin1p o1n inp}
set pair_device(b) {Xin1n o1p inn}

# Resistors as series segments, one array each, left to right Xrs1p, Xrs1n, Xr1n and Xr1p.
# The loads stand side by side, because interleaved strips would sit beside strips of the
# other side that swing in antiphase, and their lateral coupling (about 0.08 fF/um at minimum
# spacing) would load o1p and o1n with some hundred fF. Resistor mismatch changes only the
# gain, so matching by placement is enough.
# The model adds about 18 Ohm at the heads of every segment, so the segments are made about
# as tall as the rows and no shorter.
set arrays {
    Xrs1p source vss d1p
    Xrs1n source d1n vss
    Xr1n  load   c1  o1n
    Xr1p  load   o1p c1
}
set segments(load) 20        ;# 430 um
set segment_length(load) 21.5
set segments(source) 16      ;# 340 um
set segment_length(source) 21.25
set array_gap 2.0
set segment_pitch 0.68

# HELPERS
source [file join $project layout wires.tcl]

proc track_y {net} {
    global track0 track_pitch tracks
    return [expr {$track0 + $track_pitch * [dict get $tracks $net]}]
}

# Drain and source risers sit this far out from the gate.
proc stub_of {type w l} {
    lassign [device_cell $type $w $l] cell pins
    return [expr {abs([lindex $pins 0]) + 0.3}]
}

# Place a device with its gate contact on its row line and keep where its terminals landed.
proc place {name type w l x mirrored nets} {
    global yn yp placed
    lassign [device_cell $type $w $l] cell pins bbox
    set ygate [expr {$type eq "n" ? $yn : $yp}]
    set y [expr {$ygate - [lindex $pins 3]}]
    box ${x}um ${y}um ${x}um ${y}um
    getcell $cell [expr {$mirrored ? "h" : "0"}] child 0 0
    identify $name
    set sign [expr {$mirrored ? -1 : 1}]
    set landed {}
    foreach {px py} $pins {
        lappend landed [expr {$x + $sign * $px}] [expr {$y + $py}]
    }
    lappend placed [list $name $type $x $nets $landed \
                        [expr {$y + [lindex $bbox 1]}] [expr {$y + [lindex $bbox 3]}] \
                        [expr {$x + [lindex $bbox 0]}] [expr {$x + [lindex $bbox 2]}] \
                        [stub_of $type $w $l]]
}

# Column centres from the widest device of each column.
proc place_columns {table x} {
    global riser_gap
    set stubs {}
    foreach {column name type w l drain gate source mirrored} $table {
        set stub [stub_of $type $w $l]
        if {![dict exists $stubs $column] || [dict get $stubs $column] < $stub} {
            dict set stubs $column $stub
        }
    }
    set previous 0
    set first 1
    foreach column [lsort -integer [dict keys $stubs]] {
        set stub [dict get $stubs $column]
        if {!$first} {set x [expr {$x + $previous + $riser_gap + $stub}]}
        set centre($column) $x
        set previous $stub
        set first 0
    }
    foreach {column name type w l drain gate source mirrored} $table {
        place $name $type $w $l $centre($column) $mirrored [list $drain $gate $source]
    }
    return [expr {$x + $previous}]
}

proc extent {names} {
    global placed
    set left 1e9
    set right -1e9
    foreach device $placed {
        if {[lindex $device 0] in $names} {
            set left [expr {min($left, [lindex $device 7])}]
            set right [expr {max($right, [lindex $device 8])}]
        }
    }
    return [list $left $right]
}

proc names_of {table} {
    set names {}
    foreach {column name type w l drain gate source mirrored} $table {lappend names $name}
    return $names
}

# RESISTOR CELLS
# one generator cell a kind, with its first heads and extent
foreach kind {source load} {
    set cell [magic::gencell_makecell sg13g2::rsil w 0.5 l $segment_length($kind) \
                  nx $segments($kind) guard 0 bar 0 vias 0]
    load $cell
    findlabel R1_0
    lassign [box values] head_x0($kind) head_top($kind)
    findlabel R2_0
    set head_bottom($kind) [lindex [box values] 1]
    select top cell
    set resistor_box($kind) [box values]
    set resistor($kind) $cell
    load hustune_comp
}

# BIAS AND TAIL
# These sit left of the resistors, so that o1p and o1n run straight from the resistors
# through the pair to stage 2.
set x [expr {1.0 + [stub_of p 8 0.5]}]
place_columns $bias_columns $x
lassign [extent [names_of $bias_columns]] bias_left bias_right

# The arrays stand on the vss rail, which is placed after the rows.
set x [expr {$bias_right + 3.0}]
foreach {name kind low high} $arrays {
    set array_x($name) [expr {$x - [lindex $resistor_box($kind) 0]}]
    set x [expr {$array_x($name) + [lindex $resistor_box($kind) 2] + $array_gap}]
}
set arrays_right [expr {$x - $array_gap}]

# INPUT PAIR, SINKS AND STAGE 2 TAIL
set pair_x [expr {$arrays_right + 3.0 + [stub_of p 8 0.25]}]
set pair_step [expr {2 * [stub_of p 8 0.25] + $riser_gap}]
set count [llength $pair_pattern]
set pair_names {}
set index 0
foreach kind $pair_pattern {
    set mirrored [expr {$index >= $count / 2}]
    if {$kind eq "dummy"} {
        set name Xdummy$index
        set nets {s1 s1 s1}
    } else {
        lassign $pair_device($kind) base drain gate
        set name ${base}_$index
        set nets [list $drain $gate s1]
    }
    place $name p 8 0.25 [expr {$pair_x + $index * $pair_step}] $mirrored $nets
    lappend pair_names $name
    incr index
}
lassign [extent $pair_names] pair_left pair_right

# The sinks sit at the pair's left end, so that c1, d1p and d1n stop short of the pair, and
# stage 2's tail sits at its right end, so that s2 stays short.
set pair_middle [expr {($pair_left + $pair_right) / 2}]
set sink_offset [expr {[stub_of n 6 0.26] + $riser_gap / 2}]
place Xsink1p n 6 0.26 [expr {$pair_left - $sink_offset}] 0 {o1p c1 d1p}
place Xsink1n n 6 0.26 [expr {$pair_left + $sink_offset}] 1 {o1n c1 d1n}

set tail_count [expr {[llength $tail_columns] / 9}]
set tail_pitch [expr {2 * [stub_of n 4 0.5] + $riser_gap}]
set x [expr {$pair_right - [stub_of n 4 0.5] - ($tail_count - 1) * $tail_pitch}]
place_columns $tail_columns $x

# GAIN STAGES AND LOGIC
set x [expr {$pair_right + $well_gap + 2.0}]
set right_edge [place_columns $stage_columns $x]
lassign [extent [names_of $stage_columns]] stage_left stage_right

# RAILS
set nmos_bottom 1e9
set pmos_top -1e9
set pair_top -1e9
foreach device $placed {
    lassign $device name type
    if {$type eq "n"} {
        set nmos_bottom [expr {min($nmos_bottom, [lindex $device 5])}]
    } elseif {$name in $pair_names} {
        set pair_top [expr {max($pair_top, [lindex $device 6])}]
    } else {
        set pmos_top [expr {max($pmos_top, [lindex $device 6])}]
    }
}
set tap_bottom [expr {$pair_top + 0.5}]
set tap_top [expr {$tap_bottom + 0.6}]
set vss_top [expr {$nmos_bottom - 0.4}]
set vss_rail [list [expr {$vss_top - 0.6}] $vss_top]
set vdd_bottom [expr {max($pmos_top, $tap_top) + 0.5}]
set vdd_rail [list $vdd_bottom [expr {$vdd_bottom + 0.6}]]

# place the arrays so that their lower heads clear the vss rail
set bottom_y [expr {$vss_top + 1.6}]
foreach {name kind low high} $arrays {
    set array_y [expr {$bottom_y - $head_bottom($kind)}]
    box $array_x($name)um ${array_y}um $array_x($name)um ${array_y}um
    getcell $resistor($kind) child 0 0
    identify $name
    set top_y($kind) [expr {$array_y + $head_top($kind)}]
}

# DEVICE WIRING
foreach device $placed {
    lassign $device name type x nets landed
    set stub [lindex $device 9]
    set dir [expr {$type eq "n" ? 1 : -1}]
    set rail [expr {$type eq "n" ? "vss" : "vdd"}]
    set pair [expr {$name in $pair_names}]
    foreach pin {D G S} net $nets {tx ty} $landed {

        # rail
        if {$net eq $rail} {
            set edge [expr {$type eq "n" ? [lindex $vss_rail 1] : [lindex $vdd_rail 0]}]
            rect metal1 [expr {$tx - 0.1}] $ty [expr {$tx + 0.1}] $edge
            continue
        }

        # The pair's sources reach s1 through their own well tap, and only the dummies
        # carry it down to the channel, to keep s1 risers away from the drain risers.
        if {$pair && $pin ne "G" && $net eq "s1"} {
            rect metal1 [expr {$tx - 0.1}] $ty [expr {$tx + 0.1}] [expr {$tap_bottom + 0.1}]
            if {![string match Xdummy* $name]} continue
        }

        # stub
        if {$pin eq "G"} {
            set sx $tx
            set sy [expr {$ty + 0.03 * $dir}]
            rect metal1 [expr {$tx - 0.15}] $ty [expr {$tx + 0.15}] [expr {$ty + 0.28 * $dir}]
        } else {
            set outward [expr {$tx > $x ? 1 : -1}]
            set sx [expr {$x + $outward * $stub}]
            set sy $ty
            rect metal1 $tx [expr {$ty - 0.105}] [expr {$sx + $outward * 0.2}] [expr {$ty + 0.105}]
        }

        # riser to the channel
        set yt [track_y $net]
        lappend span($net) $sx
        via via1 metal1 metal2 $sx $sy
        if {$type eq "n"} {
            riser metal2 $sx $sy $yt
            via via2 metal3 metal2 $sx $yt
        } else {
            # The PMOS risers run on metal4 over the NMOS risers, so their stack
            # needs metal2 and metal3 pads of minimum area.
            rect metal2 [expr {$sx - 0.1}] [expr {$sy - 0.15}] [expr {$sx + 0.1}] [expr {$sy + 0.6}]
            rect via2 [expr {$sx - 0.1}] [expr {$sy - 0.1}] [expr {$sx + 0.1}] [expr {$sy + 0.1}]
            rect metal3 [expr {$sx - 0.1}] [expr {$sy - 0.15}] [expr {$sx + 0.1}] [expr {$sy + 0.6}]
            rect via3 [expr {$sx - 0.1}] [expr {$sy - 0.1}] [expr {$sx + 0.1}] [expr {$sy + 0.1}]
            riser metal4 $sx $sy $yt
            via via3 metal3 metal4 $sx $yt
        }
    }
}

# RESISTOR CHAINS
# Column j joins column j+1 at the top for even j and at the bottom for odd j, so both
# ends of a chain are at the bottom. o1p and o1n, and d1p and d1n, leave from the columns
# beside the gap between their two arrays, and the vss ends drop straight to the rail.
proc head_x {name kind column} {
    global array_x head_x0 segment_pitch
    return [expr {$array_x($name) + $head_x0($kind) + $column * $segment_pitch}]
}
foreach {name kind low high} $arrays {
    set last [expr {$segments($kind) - 1}]
    for {set j 0} {$j < $last} {incr j} {
        set head [expr {$j % 2 == 0 ? $top_y($kind) : $bottom_y}]
        rect metal1 [expr {[head_x $name $kind $j] - 0.1}] [expr {$head - 0.1}] \
            [expr {[head_x $name $kind [expr {$j + 1}]] + 0.1}] [expr {$head + 0.1}]
    }
    foreach net [list $low $high] column [list 0 $last] {
        set hx [head_x $name $kind $column]
        if {$net eq "vss"} {
            rect metal1 [expr {$hx - 0.1}] [lindex $vss_rail 1] [expr {$hx + 0.1}] [expr {$bottom_y + 0.1}]
            continue
        }
        rect metal1 [expr {$hx - 0.1}] [expr {$bottom_y - 0.3}] [expr {$hx + 0.1}] [expr {$bottom_y + 0.2}]
        via via1 metal1 metal2 $hx $bottom_y
        riser metal2 $hx $bottom_y [track_y $net]
        via via2 metal3 metal2 $hx [track_y $net]
        lappend span($net) $hx
    }
}

# CHANNEL TRACKS
foreach net [array names span] {
    set xs [lsort -real $span($net)]
    set left [expr {[lindex $xs 0] - 0.15}]
    set right [expr {[lindex $xs end] + 0.15}]
    if {$right - $left < 0.8} {
        set middle [expr {($left + $right) / 2}]
        set left [expr {$middle - 0.4}]
        set right [expr {$middle + 0.4}]
    }
    set yt [track_y $net]
    rect metal3 $left [expr {$yt - 0.1}] $right [expr {$yt + 0.1}]
}

# RAILS, TAPS AND WELLS
proc tap {plus contact left right bottom top} {
    rect metal1 $left $bottom $right $top
    rect $plus $left [expr {$bottom + 0.15}] $right [expr {$top - 0.15}]
    rect $contact [expr {$left + 0.3}] [expr {$bottom + 0.22}] [expr {$right - 0.3}] [expr {$top - 0.22}]
}
set cell_right [expr {$right_edge + 1.0}]
tap psd psc 0 $cell_right {*}$vss_rail

set vdd_left [expr {$bias_left - 0.5}]
rect metal1 $vdd_left [lindex $vdd_rail 0] $cell_right [lindex $vdd_rail 1]
set well_bottom [expr {$yp - 0.2}]
set well_top [expr {[lindex $vdd_rail 1] + 0.35}]
foreach {left right} [list $vdd_left [expr {$bias_right + 0.3}] \
                          [expr {$stage_left - 0.3}] $cell_right] {
    tap nsd nsc $left $right {*}$vdd_rail
    rect nwell [expr {$left - 0.35}] $well_bottom [expr {$right + 0.35}] $well_top
}

# input pair well on s1, its tap joined to the source strips
set island_left [expr {$pair_left - 0.3}]
set island_right [expr {$pair_right + 0.3}]
tap nsd nsc $island_left $island_right $tap_bottom $tap_top
rect nwell [expr {$island_left - 0.35}] $well_bottom [expr {$island_right + 0.35}] [expr {$tap_top + 0.35}]

# PORTS
proc pin {name layer x y} {
    box ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    select area label
    port make
}
pin inp metal3 $pair_middle [track_y inp]
pin inn metal3 $pair_middle [track_y inn]

# A label on a via would move to the via, so these ports get a short track end of their own.
foreach {net end} {ibias 0 pol 0 out end} {
    set x [lindex [lsort -real $span($net)] $end]
    set outward [expr {$end eq "end" ? 1 : -1}]
    set yt [track_y $net]
    rect metal3 $x [expr {$yt - 0.1}] [expr {$x + $outward * 0.8}] [expr {$yt + 0.1}]
    pin $net metal3 [expr {$x + $outward * 0.6}] $yt
}

# The rail labels sit beyond the tap contacts, so that they stay on metal1.
pin vdd metal1 [expr {$vdd_left + 0.1}] [expr {[lindex $vdd_rail 0] + 0.3}]
pin vss metal1 0.1 [expr {[lindex $vss_rail 0] + 0.3}]

# OUTPUT
select top cell
puts "hustune_comp: [box width] x [box height] um, [llength $placed] MOS"
writeall force
gds write ../../gds/hustune_comp.gds
quit -noprompt
