set project [pwd]
# A stale hustune_pd.mag would be loaded and drawn over, so start clean.
file delete -force build/mag
file mkdir build/gds build/mag
cd build/mag
load hustune_pd
box 0 0 0 0

# GRID
set pitch 1.6        ;# column pitch
set stub 0.5         ;# drain and source stubs beside the gate
set yn 0.5           ;# NMOS gate contacts
set yp 3.6           ;# PMOS gate contacts
set ychain 1.5       ;# gate contacts of the chain PMOS, pulled down to keep the chain nets short
set track0 -0.6      ;# lowest channel track
set track_pitch 0.45
set vss_rail {-1.75 -1.15}
set vdd_rail {6.3 6.9}

# chain stages of each clock path, kept equal because the dead zone is their difference
set stages(a) 3
set stages(b) 3

# Channel tracks on metal3. A net ending in * is local to one half. The two clock
# phases and rst and rstb are kept apart to cut their coupling.
set tracks {
    a 0  cko* 0  mx* 0  sx* 0
    ab* 1  mf* 1  sf* 1
    ckb* 2
    m* 3  q* 3
    ck* 4
    rst 5
    mb* 6  ob* 6
    s* 7  vdd* 7  up 7  rstg_x 7
    rstb 8
}

# Devices of one half, column by column: name, type, w, l, drain, gate, source.
# A pair gives the nets of the a and b halves. A net ending in + also runs to the row's rail.
set flipflop {
    1  rsn  n 0.5 0.13 rst                ab*     vss
    1  rsp  p 2   0.13 {rstg_x rst}       ab*     {vdd rstg_x}
    2  inn  n 0.5 0.13 ab*                {a b}   vss
    2  inp  p 1   0.13 ab*                {a b}   vdd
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

proc net_name {token side} {
    if {[llength $token] == 2} {
        return [lindex $token [expr {$side eq "a" ? 0 : 1}]]
    }
    return [string map [list * _$side + ""] $token]
}

proc terminals {cell} {
    global terminal
    if {![info exists terminal($cell)]} {
        load $cell
        foreach pin {D G S} {
            findlabel $pin
            lappend terminal($cell) {*}[lrange [box values] 0 1]
        }
        load hustune_pd
    }
    return $terminal($cell)
}

# Place one device with its gate contact at (x, ygate), wire each terminal to its rail or
# channel track, and return where the terminals landed. A net "." is wired by the caller.
proc device {name type w l x ygate flip nets side} {
    global stub track0 track_pitch tracks vss_rail vdd_rail span track_y
    if {$type eq "n"} {
        set cell [magic::gencell_makecell sg13g2::sg13_lv_nmos w $w l $l nf 1 \
                      topc 1 botc 0 viasrc 0 viadrn 0 viagate 0]
        set rail vss
        set dir 1
    } else {
        set cell [magic::gencell_makecell sg13g2::sg13_lv_pmos w $w l $l nf 1 \
                      topc 0 botc 1 viasrc 0 viadrn 0 viagate 0]
        set rail vdd
        set dir -1
    }
    set sign [expr {$flip ? -1 : 1}]
    set pins [terminals $cell]
    set y [expr {$ygate - [lindex $pins 3]}]
    box ${x}um ${y}um ${x}um ${y}um
    getcell $cell [expr {$flip ? "h" : "0"}] child 0 0
    identify ${name}_$side

    set landed {}
    foreach pin {D G S} token $nets {px py} $pins {
        set tx [expr {$x + $sign * $px}]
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
        set key [string map {_a * _b * + ""} $net]
        if {$key in {up dn}} {set key up}
        if {$key in {a b}} {set key a}
        set yt [expr {$track0 + $track_pitch * [dict get $tracks $key]}]
        set track_y($net) $yt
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

# CENTRE COLUMN, RSTB INVERTER
device rstinvn n 0.5 0.13 0 $yn 0 {rstb rst vss} a
device rstinvp p 1 0.13 0 $yp 0 {rstb rst vdd} a

# MIRRORED HALVES
foreach {side flip} {a 0 b 1} {
    set sign [expr {$flip ? 1 : -1}]
    foreach {column name type w l drain gate source} $flipflop {
        device $name $type $w $l [expr {$sign * $column * $pitch}] \
            [expr {$type eq "n" ? $yn : $yp}] $flip [list $drain $gate $source] $side
    }

    # Chain stages are joined in metal1: gates and drains straight up from NMOS to
    # PMOS, and each drain across to the next gate between the rows.
    set last $stages($side)
    for {set stage 1} {$stage <= $last} {incr stage} {
        set x [expr {$sign * ($stage + 2) * $pitch}]
        set nets_n [list [expr {$stage == $last ? "cko*" : "."}] [expr {$stage == 1 ? "ab*" : "."}] vss]
        lassign [device ch${stage}n n 0.3 0.26 $x $yn $flip $nets_n $side] ndx ndy ngx ngy
        lassign [device ch${stage}p p 0.6 0.26 $x $ychain $flip {. . vdd} $side] pdx pdy pgx pgy
        set drain_x [expr {$x + $sign * $stub}]
        rect metal1 [expr {$x - 0.1}] $ngy [expr {$x + 0.1}] $pgy
        rect metal1 $ndx [expr {$ndy - 0.1}] [expr {$drain_x + 0.1 * $sign}] [expr {$ndy + 0.1}]
        rect metal1 $pdx [expr {$pdy - 0.1}] [expr {$drain_x + 0.1 * $sign}] [expr {$pdy + 0.1}]
        rect metal1 [expr {$drain_x - 0.1}] [expr {$ndy - 0.1}] [expr {$drain_x + 0.1}] [expr {$pdy + 0.1}]
        if {$stage < $last} {
            set next_x [expr {$x + $sign * $pitch}]
            set middle [expr {($ngy + $pgy) / 2}]
            rect metal1 $drain_x [expr {$middle - 0.1}] $next_x [expr {$middle + 0.1}]
        }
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
    rect metal3 $left [expr {$track_y($net) - 0.1}] $right [expr {$track_y($net) + 0.1}]
}

# RAILS, TAPS AND WELL
set edge [expr {23 * $pitch + 1.0}]
lassign $vss_rail bottom top
rect metal1 -$edge $bottom $edge $top
rect psd -$edge [expr {$bottom + 0.15}] $edge [expr {$top - 0.15}]
rect psc [expr {0.3 - $edge}] [expr {$bottom + 0.22}] [expr {$edge - 0.3}] [expr {$top - 0.22}]
lassign $vdd_rail bottom top
rect metal1 -$edge $bottom $edge $top
rect nsd -$edge [expr {$bottom + 0.15}] $edge [expr {$top - 0.15}]
rect nsc [expr {0.3 - $edge}] [expr {$bottom + 0.22}] [expr {$edge - 0.3}] [expr {$top - 0.22}]
rect nwell [expr {-$edge - 0.35}] [expr {$yp - 0.2}] [expr {$edge + 0.35}] [expr {$top + 0.35}]
foreach side {-1 1} {
    rect nwell [expr {$side * (2.5 * $pitch + 0.05)}] [expr {$ychain - 0.1}] \
        [expr {$side * (9.5 * $pitch - 0.05)}] $yp
}

# PORTS
proc pin {name layer x y} {
    box ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    select area label
    port make
}
set port_x [expr {2 * $pitch}]
set out_x [expr {23 * $pitch + $stub}]
pin a metal3 -$port_x $track_y(a)
pin b metal3 $port_x $track_y(b)
pin up metal3 -$out_x $track_y(up)
pin dn metal3 $out_x $track_y(dn)
pin vdd metal1 0 [expr {[lindex $vdd_rail 0] + 0.3}]
pin vss metal1 0 [expr {[lindex $vss_rail 0] + 0.3}]

# OUTPUT
select top cell
puts "hustune_pd: [box width] x [box height] um"
writeall force
gds write ../gds/hustune_pd.gds
quit -noprompt
