set project [pwd]
# A stale hustune_pd.mag would be loaded and drawn over, so start clean.
file delete -force build/mag
file mkdir build/gds build/mag
cd build/mag
load hustune_pd
set top_cell hustune_pd
box 0 0 0 0

# GRID
set riser_gap 0.6    ;# between the risers of neighbouring columns
set yn 0.5           ;# NMOS gate contacts
set yp 3.6           ;# PMOS gate contacts
set ylow 1.6         ;# gate contacts of the PMOS below the row: bias diode and delay stages
set track0 -0.6      ;# lowest channel track
set track_pitch 0.45
set y_da 1.2         ;# da's run on metal2, under track 4, which is empty there
set vss_rail {-1.75 -1.15}
set vdd_rail {6.3 6.9}

# delay capacitor width of each clock path, equal so that up and dn see the same dead zone
set cap_w(a) 0.8
set cap_w(b) 0.8

# Channel tracks on metal3. A net ending in * is local to one half. The two clock
# phases and rst and rstb are kept apart to cut their coupling. Only rst and rstb
# cross a delay stage.
set tracks {
    a 0  cko* 0  mx* 0  sx* 0
    ab* 1  mf* 1  sf* 1
    ckb* 2
    rst0 3  m* 3  q* 3
    rstd 4  ck* 4
    rst 5
    ibias 6  mb* 6  ob* 6
    s* 7  vdd* 7  up 7  rstg_x 7
    rstb 8
}

# Devices of one half, column by column outward from the bias diode on the axis: name,
# type, w, l, drain, gate, source. A pair gives the sizes or nets of the a and b halves.
# A net ending in + also runs to the row's rail.
# The rstb inverter is drawn as one finger a side, since the diode holds the axis.
set inner {
    1  rstinvn n 0.25 0.13 rstb          rst          vss
    1  rstinvp p 0.5  0.13 rstb          rst          vdd
    2  rstgn   n 0.5  0.13 rst0          ab*          vss
    2  rstgp   p 2    0.13 {rstg_x rst0} ab*          {vdd rstg_x}
    3  rstdn   n {0.3 1} {0.13 0.13} {rstd rst} {rst0 rstd} vss
    3  rstdp   p {0.6 2} {0.13 0.13} {rstd rst} {rst0 rstd} vdd
    4  inn     n 0.5  0.13 ab*           {a b}        vss
    5  rstdc   n 1    1.8  vss           rstd         vss
    4  inp     p 1    0.13 ab*           {a b}        vdd
}

# flip-flop and output buffers, beyond the delay stage
set flipflop {
    10 ckbn n 0.3 0.13 ckb*               cko*    vss
    10 ckbp p 0.6 0.13 ckb*               cko*    vdd
    11 ckn  n 0.3 0.13 ck*                ckb*    vss
    11 ckp  p 0.6 0.13 ck*                ckb*    vdd
    12 tgdn n 0.3 0.13 vdd*               ckb*    m*
    12 tgdp p 0.6 0.13 vdd*+              ck*     m*
    13 nmna n 0.6 0.13 mb*                m*      mx*
    13 nmpa p 0.6 0.13 mb*                m*      vdd
    14 nmnb n 0.6 0.13 mx*                rstb    vss
    14 nmpb p 0.6 0.13 mb*                rstb    vdd
    15 mfn  n 0.3 0.13 mf*                mb*     vss
    15 mfp  p 0.3 0.13 mf*                mb*     vdd
    16 tgmn n 0.3 0.13 mf*                ck*     m*
    16 tgmp p 0.6 0.13 mf*                ckb*    m*
    17 tgsn n 0.3 0.13 mb*                ck*     s*
    17 tgsp p 0.6 0.13 mb*                ckb*    s*
    18 nsna n 0.3 0.13 q*                 s*      vss
    18 nspa p 1.2 0.13 sx*                s*      vdd
    19 nsnb n 0.3 0.13 q*                 rst     vss
    19 nspb p 1.2 0.13 q*                 rst     sx*
    20 sfn  n 0.3 0.13 sf*                q*      vss
    20 sfp  p 0.3 0.13 sf*                q*      vdd
    21 tgfn n 0.3 0.13 sf*                ckb*    s*
    21 tgfp p 0.6 0.13 sf*                ck*     s*
    22 obn  n 0.5 0.13 ob*                q*      vss
    22 obp  p 1   0.13 ob*                q*      vdd
    23 ob2n n 1   0.13 {up dn}            ob*     vss
    23 ob2p p 2   0.13 {up dn}            ob*     vdd
}

# HELPERS
source [file join $project layout wires.tcl]

proc pick {value side} {
    if {[llength $value] == 2} {
        return [lindex $value [expr {$side eq "a" ? 0 : 1}]]
    }
    return $value
}

proc net_name {token side} {
    return [string map [list * _$side + ""] [pick $token $side]]
}

proc track_of {net} {
    global track0 track_pitch tracks track_y
    set key [string map {_a * _b * + ""} $net]
    if {$key in {up dn}} {set key up}
    if {$key in {a b}} {set key a}
    set track_y($net) [expr {$track0 + $track_pitch * [dict get $tracks $key]}]
    return $track_y($net)
}


# Drain and source risers sit a quarter micron beyond the contacts, on a 50 nm grid.
proc stub_of {type w l} {
    set pins [lindex [device_cell $type $w $l] 1]
    return [expr {0.05 * round((abs([lindex $pins 0]) + 0.25) / 0.05)}]
}

# column centres outward from a riser
proc pack {table edge} {
    global riser_gap
    set stubs {}
    foreach {column name type w l drain gate source} $table {
        set stub [expr {max([stub_of $type [pick $w a] [pick $l a]], [stub_of $type [pick $w b] [pick $l b]])}]
        if {![dict exists $stubs $column] || [dict get $stubs $column] < $stub} {
            dict set stubs $column $stub
        }
    }
    set centres {}
    foreach column [lsort -integer [dict keys $stubs]] {
        set stub [dict get $stubs $column]
        dict set centres $column [expr {$edge + $riser_gap + $stub}]
        set edge [expr {$edge + $riser_gap + 2 * $stub}]
    }
    return [list $centres $edge]
}

# Place one device with its gate contact at (x, ygate), wire each terminal to its rail or
# channel track, and return where the terminals landed. A net "." is wired by the caller.
proc device {name type w l x ygate flip nets side} {
    global vss_rail vdd_rail span
    lassign [device_cell $type $w $l] cell pins
    set stub [stub_of $type $w $l]
    if {$type eq "n"} {
        set rail vss
        set dir 1
    } else {
        set rail vdd
        set dir -1
    }
    set mirror [expr {$flip ? -1 : 1}]
    set y [expr {$ygate - [lindex $pins 3]}]
    box ${x}um ${y}um ${x}um ${y}um
    getcell $cell [expr {$flip ? "h" : "0"}] child 0 0
    identify ${name}_$side

    set landed {}
    foreach pin {D G S} token $nets {px py} $pins {
        set tx [expr {$x + $mirror * $px}]
        set ty [expr {$y + $py}]
        lappend landed $tx $ty
        if {$token eq "."} continue
        set net [net_name $token $side]
        set joined [string match *+ $token]

        # rail
        if {$net eq $rail || $joined} {
            set edge [expr {$type eq "n" ? [lindex $vss_rail 1] : [lindex $vdd_rail 0]}]
            rect metal1 [expr {$tx - 0.1}] $ty [expr {$tx + 0.1}] $edge
            if {!$joined} continue
        }

        # stub to the channel
        if {$pin eq "G"} {
            set sx $tx
            set sy [expr {$ty + 0.03 * $dir}]
            rect metal1 [expr {$tx - 0.15}] $ty [expr {$tx + 0.15}] [expr {$ty + 0.28 * $dir}]
        } else {
            set outward [expr {$tx > $x ? 1 : -1}]
            set sx [expr {$x + $outward * $stub}]
            set sy $ty
            rect metal1 $tx [expr {$ty - 0.1}] [expr {$sx + $outward * 0.2}] [expr {$ty + 0.1}]
        }
        set yt [track_of $net]
        lappend span($net) $sx
        via via1 metal1 metal2 $sx $sy
        if {$type eq "n"} {
            riser metal2 $sx $sy $yt
            via via2 metal3 metal2 $sx $yt
        } else {
            # The PMOS stubs run on metal4 over the NMOS stubs, so their stack
            # needs metal2 and metal3 pads of minimum area.
            rect metal2 [expr {$sx - 0.1}] [expr {$sy - 0.15}] [expr {$sx + 0.1}] [expr {$sy + 0.6}]
            rect via2 [expr {$sx - 0.1}] [expr {$sy - 0.1}] [expr {$sx + 0.1}] [expr {$sy + 0.1}]
            rect metal3 [expr {$sx - 0.1}] [expr {$sy - 0.15}] [expr {$sx + 0.1}] [expr {$sy + 0.6}]
            rect via3 [expr {$sx - 0.1}] [expr {$sy - 0.1}] [expr {$sx + 0.1}] [expr {$sy + 0.1}]
            riser metal4 $sx $sy $yt
            via via3 metal3 metal4 $sx $yt
        }
    }
    return $landed
}

# A terminal of a PMOS below the row reaches its track on metal2 alone, because the
# tracks that pass over it own metal3 there.
proc drop {net x y} {
    global span
    set yt [track_of $net]
    via via1 metal1 metal2 $x $y
    riser metal2 $x $y $yt
    via via2 metal3 metal2 $x $yt
    lappend span($net) $x
}

# gate stub below the row
proc low_gate {x y} {
    rect metal1 [expr {$x - 0.15}] [expr {$y - 0.28}] [expr {$x + 0.15}] $y
}

# via height at the foot of a drain contact
proc contact_foot {y w} {
    return [expr {$y - $w / 2.0 + 0.175}]
}

# A drain's tab is as tall as its contact, since a shorter one leaves a notch narrower
# than the metal1 space.
proc drain_tab {tx ty w x} {
    set half [expr {max(0.1, $w / 2.0 - 0.07)}]
    rect metal1 $tx [expr {$ty - $half}] $x [expr {$ty + $half}]
}

# delay stage inverter, joined in metal1
proc stage_inverter {name x wn wp drain flip side} {
    global yn ylow
    set outward [expr {$flip ? 1 : -1}]
    lassign [device ${name}n n $wn 0.13 $x $yn $flip [list $drain . vss] $side] ndx ndy ngx ngy
    lassign [device ${name}p p $wp 0.13 $x $ylow $flip {. . vdd} $side] pdx pdy pgx pgy
    set drain_x [expr {$x + $outward * [stub_of n $wn 0.13]}]
    set end [expr {$drain_x + 0.1 * $outward}]
    rect metal1 [expr {$x - 0.1}] $ngy [expr {$x + 0.1}] $pgy
    drain_tab $ndx $ndy $wn $end
    drain_tab $pdx $pdy $wp $end
    rect metal1 [expr {$drain_x - 0.1}] [expr {$ndy - 0.1}] [expr {$drain_x + 0.1}] [expr {$pdy + 0.1}]
    return $drain_x
}

# COLUMNS
# The source, capacitor and sense inverter of a delay stage have no riser between them,
# so their diffusions stand about 0.3 um apart, which keeps da short.
set long_stub [stub_of p 4 2]
lassign [pack $inner $long_stub] inner_u inner_edge
set u_src [expr {$inner_edge + $riser_gap + $long_stub}]
set u_cap [expr {$u_src + 2.3}]
set u_sense [expr {$u_cap + 1.35}]
set u_restore [expr {$u_sense + 1.6}]
lassign [pack $flipflop [expr {$u_restore + [stub_of n 0.3 0.13]}]] flipflop_u outer_edge

# CENTRE, BIAS DIODE
lassign [device biasd p 4 2 0 $ylow 0 {. . vdd} a] diode_x diode_y gx gy
low_gate $gx $gy
drop ibias $gx [expr {$gy - 0.03}]
drop ibias $diode_x [contact_foot $diode_y 4]

# MIRRORED HALVES
foreach {side flip} {a 0 b 1} {
    set sign [expr {$flip ? 1 : -1}]
    foreach {table centres} [list $inner $inner_u $flipflop $flipflop_u] {
        foreach {column name type w l drain gate source} $table {
            device $name $type [pick $w $side] [pick $l $side] [expr {$sign * [dict get $centres $column]}] \
                [expr {$type eq "n" ? $yn : $yp}] $flip [list $drain $gate $source] $side
        }
    }

    # The source's drain faces outward, and da leaves its foot on metal2, down to the
    # clear device and across to the capacitor and the sense gates.
    lassign [device src p 4 2 [expr {$sign * $u_src}] $ylow $flip {. . vdd} $side] dx dy gx gy
    low_gate $gx $gy
    drop ibias $gx [expr {$gy - 0.03}]
    lassign [device clr n 0.5 0.13 [expr {$dx - $sign * 0.6}] $yn $flip {. ab* vss} $side] cx cy
    drain_tab $cx $cy 0.5 $dx
    via via1 metal1 metal2 $dx $cy
    set foot [contact_foot $dy 4]
    via via1 metal1 metal2 $dx $foot
    riser metal2 $dx $cy $foot

    # capacitor
    set x_cap [expr {$sign * $u_cap}]
    set landed [device cap p $cap_w($side) 0.6 $x_cap $ylow $flip {vdd . vdd} $side]
    lassign [lrange $landed 2 3] kx ky
    rect metal1 [expr {$kx - 0.1}] $y_da [expr {$kx + 0.1}] $ky
    via via1 metal1 metal2 $kx $y_da

    # sense inverter
    set x_sense [expr {$sign * $u_sense}]
    set sa_x [stage_inverter sns $x_sense 0.5 1 . $flip $side]
    via via1 metal1 metal2 $x_sense $y_da
    rect metal2 $dx [expr {$y_da - 0.1}] $x_sense [expr {$y_da + 0.1}]

    # restoring inverter
    set x_restore [expr {$sign * $u_restore}]
    set middle [expr {($yn + $ylow) / 2}]
    rect metal1 $sa_x [expr {$middle - 0.1}] $x_restore [expr {$middle + 0.1}]
    stage_inverter rs $x_restore 0.3 0.6 cko* $flip $side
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
    rect metal3 $left [expr {$track_y($net) - 0.1}] $right [expr {$track_y($net) + 0.1}]
}

# RAILS, TAPS AND WELL
set edge [expr {$outer_edge + 0.5}]
lassign $vss_rail bottom top
rect metal1 -$edge $bottom $edge $top
rect psd -$edge [expr {$bottom + 0.15}] $edge [expr {$top - 0.15}]
rect psc [expr {0.3 - $edge}] [expr {$bottom + 0.22}] [expr {$edge - 0.3}] [expr {$top - 0.22}]
lassign $vdd_rail bottom top
rect metal1 -$edge $bottom $edge $top
rect nsd -$edge [expr {$bottom + 0.15}] $edge [expr {$top - 0.15}]
rect nsc [expr {0.3 - $edge}] [expr {$bottom + 0.22}] [expr {$edge - 0.3}] [expr {$top - 0.22}]
rect nwell [expr {-$edge - 0.35}] [expr {$yp - 0.2}] [expr {$edge + 0.35}] [expr {$top + 0.35}]

# wells of the PMOS below the row, joined up to the row's well
set long_well [lindex [device_cell p 4 2] 2 2]
set restore_well [lindex [device_cell p 0.6 0.13] 2 2]
set low_bottom [expr {$ylow - 0.1}]
rect nwell -$long_well $low_bottom $long_well $yp
foreach side {-1 1} {
    rect nwell [expr {$side * ($u_src - $long_well)}] $low_bottom \
        [expr {$side * ($u_restore + $restore_well)}] $yp
}

# PORTS
proc pin {name layer x y} {
    box ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    select area label
    port make
}
set port_x [dict get $inner_u 4]
pin a metal3 -$port_x $track_y(a)
pin b metal3 $port_x $track_y(b)
pin up metal3 -$outer_edge $track_y(up)
pin dn metal3 $outer_edge $track_y(dn)
pin ibias metal3 [expr {$diode_x / 2}] $track_y(ibias)   ;# between the diode's two drops
pin vdd metal1 0 [expr {[lindex $vdd_rail 0] + 0.3}]
pin vss metal1 0 [expr {[lindex $vss_rail 0] + 0.3}]

# OUTPUT
select top cell
puts "hustune_pd: [box width] x [box height] um"
writeall force
gds write ../gds/hustune_pd.gds
quit -noprompt
