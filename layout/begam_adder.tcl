# begam_adder: MIM array in the middle, p side devices on the left, n side mirrored on the right
# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/begam_adder.tcl </dev/null

load begam_adder
snap internal

proc um {v} { return "[format %.3f $v]um" }

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { set t $x1; set x1 $x2; set x2 $t }
    if {$y1 > $y2} { set t $y1; set y1 $y2; set y2 $t }
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc square {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

proc pin {name layer x1 y1 x2 y2} {
    if {$x1 > $x2} { set t $x1; set x1 $x2; set x2 $t }
    if {$y1 > $y2} { set t $y1; set y1 $y2; set y2 $t }
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make
}

# Keep the farthest point that a track must reach, away from its strap.
proc reach {key x {sense 0}} {
    global far
    if {$sense == 0} {
        set ahead [expr {![info exists far($key)] || abs($x) > abs($far($key))}]
    } else {
        set ahead [expr {![info exists far($key)] || $sense * $x > $sense * $far($key)}]
    }
    if {$ahead} { set far($key) $x }
}

# side nets, named as on the p side
array set side_net {
    p {out outp g gp x xp ci cip bu bup b1 b1p b2 b2p u up x1 x1p x2c x2n}
    n {out outn g gn x xn ci cin bu bun b1 b1n b2 b2n u un x1 x1n x2c x2p}
}

# vertical metal3 straps between the array and the devices
# The straps and tracks of gp are kept away from cip and outp. Coupling from
# those to the floating gate acts as extra feedback capacitance, and it took a
# large part of the gain when they ran side by side.
set straps {vss x g vcm ci bu b1 b2 out u x1 x2c p2r p2rb p1 p1b vdd}
proc strap_x {net} {
    global straps
    return [expr {29.6 + 1.2 * [lsearch $straps $net]}]
}
proc strap_via {layer side key y} {
    global strap_y
    set xs [expr {$side * [strap_x $key]}]
    square $layer $xs $y 0.36
    lappend strap_y($side,$key) $y
}

# capacitor array
# Units sit on a 6 um pitch in x. Rows R0 and R3 belong to xp, R1 and R2 to xn, and every
# row takes its bottom plates and its top-plate tab into the channel beside it.
set half 2.575
set tmhalf 1.775
set channel 6.4
set rn 4.075
set col_x {-24 -18 -12 -6 0 6 12 18 24}
set r0 [expr {$rn + 2 * $half + $channel}]
set rd [expr {$r0 + 2 * $half + $channel}]
set row_y [list $rd $r0 $rn -$rn -$r0 -$rd]
set ring [expr {$rd + $half}]

# unit groups: A x1, B x2, C Cc, I Ci, U u
# Both rows of a side are point images of each other, so every group of a side
# has its centroid on the middle column.
set pattern(a) {I B A I B C C}
set pattern(b) {C C B U A B I}
set pattern(ar) [lreverse $pattern(a)]
set pattern(br) [lreverse $pattern(b)]
array set group_net {A b1 B b2 C g I ci U bu}

# channel tracks (metal4), nearest to the row first; slot 2 stays empty
set array_tracks {g x {} ci bu b1 b2}
proc channel_y {row k} {
    global r0 rn half
    set a [expr {$half + 0.65 + 0.8 * $k}]
    switch $row {
        0 { return [expr {$r0 + $a}] }
        1 { return [expr {$rn + $a}] }
        2 { return [expr {-$rn - $a}] }
        3 { return [expr {-$r0 - $a}] }
    }
}

set unit 0
proc mim {x y} {
    global unit half
    incr unit
    set x0 [um [expr {$x - $half}]]
    set y0 [um [expr {$y - $half}]]
    box $x0 $y0 $x0 $y0
    magic::gencell sg13g2::cap_cmim c$unit w 3.95 l 3.95 nx 1 ny 1 dummy 0
}

# active rows: row, side, pattern, side of its channel
foreach {row side pat dir} {0 p a 1 1 n br 1 2 n ar -1 3 p b -1} {
    set y [lindex $row_y [expr {$row + 1}]]
    set edge [expr {$y + $dir * $half}]
    for {set c 0} {$c < 7} {incr c} {
        set x [lindex $col_x [expr {$c + 1}]]
        mim $x $y
        set key $group_net([lindex $pattern($pat) $c])
        set ty [channel_y $row [lsearch $array_tracks $key]]
        rect metal5 [expr {$x - 0.3}] $edge [expr {$x + 0.3}] [expr {$ty + $dir * 0.18}]
        square via4 $x $ty 0.36
        set sense [expr {$side eq "p" ? 1 : -1}]
        reach "$row,$key" [expr {$x + $sense * 0.3}] $sense
    }
    rect metal6 -19.775 [expr {$y - $tmhalf}] 19.775 [expr {$y + $tmhalf}]
}

# R1 and R2 share xn, so their top plates are one sheet. The 3 um gap between
# them keeps the n bottom plates as far from each other as the p ones are.
rect metal6 -19.775 [expr {-$rn - $tmhalf}] 19.775 [expr {$rn + $tmhalf}]

# top-plate tabs: metal6 down to a metal5 patch over the channel's x track
# The n side is drawn as the mirror image of the p side, patterns and tabs included.
foreach {row dir sense} {0 1 1 1 1 -1 2 -1 -1 3 -1 1} {
    set y [lindex $row_y [expr {$row + 1}]]
    set near [expr {$y + $dir * ($half + 0.3)}]
    set far_edge [expr {$near + $dir * 1.64}]
    set x1 [expr {$sense * 0.82}]
    set x2 [expr {$sense * 2.46}]
    rect metal6 $x1 [expr {$y + $dir * $tmhalf}] $x2 $far_edge
    rect metal5 $x1 $near $x2 $far_edge
    square via5 [expr {$sense * 1.64}] [expr {($near + $far_edge) / 2.0}] 1.0
    square via4 [expr {$sense * 1.64}] [channel_y $row 1] 0.36
    reach "$row,x" $x2 $sense
}

# channel tracks run out to the straps of their side
foreach {row side} {0 p 1 n 2 n 3 p} {
    set s [expr {$side eq "p" ? -1 : 1}]
    foreach key $array_tracks {
        if {![info exists far($row,$key)]} continue
        set ty [channel_y $row [lsearch $array_tracks $key]]
        set xs [expr {$s * [strap_x $key]}]
        rect metal4 $far($row,$key) [expr {$ty - 0.15}] [expr {$xs + $s * 0.2}] [expr {$ty + 0.15}]
        strap_via via3 $s $key $ty
    }
}

# dummy ring
# Every dummy has its top plate taken through via5 onto a metal5 bar that ties all
# bottom plates to vss, so LVS sees shorted devices and drops them.
set bar [expr {$ring + 1.6}]
rect metal5 -28.575 $ring 28.575 $bar
rect metal5 -28.575 -$bar 28.575 -$ring
rect metal5 -28.575 -$bar -26.575 $bar
rect metal5 26.575 -$bar 28.575 $bar
foreach x $col_x {
    foreach {y dir} [list $rd 1 -$rd -1] {
        mim $x $y
        rect metal6 [expr {$x - $tmhalf}] [expr {$y + $dir * $tmhalf}] [expr {$x + $tmhalf}] [expr {$dir * $bar}]
        square via5 $x [expr {$dir * ($ring + 0.8)}] 1.0
    }
}
foreach y [lrange $row_y 1 4] {
    foreach {x dir} {-24 -1 24 1} {
        mim $x $y
        rect metal6 [expr {$x + $dir * $tmhalf}] [expr {$y - $tmhalf}] [expr {$dir * 28.575}] [expr {$y + $tmhalf}]
        square via5 [expr {$dir * 27.575}] $y 1.0
    }
}

# ring to the vss straps
foreach s {-1 1} {
    set xs [expr {$s * [strap_x vss]}]
    square via4 [expr {$s * 27.575}] 0 0.36
    rect metal4 [expr {$s * 27.3}] -0.18 [expr {$xs + $s * 0.2}] 0.18
    strap_via via3 $s vss 0
}

# device rows
# Bottom up on each side: vss tap rail, nmos track channel, nmos row, gate channel,
# pmos row, pmos track channel, vdd tap rail. Source and drain stubs run on metal1
# away from the gate channel, and every net has one metal2 track in each channel.
# The branch plates float between p1 and p2r while the inputs move, so the
# input tracks are kept together, behind vcm, away from those plates. The empty
# slot keeps ci off x, where it would add to Ci. The g track runs between p2r and
# p2rb, so their edges couple onto the inverter gate in equal and opposite amounts.
set sd_tracks {g x {} ci bu b1 b2 vcm out u x1 x2c}
set gate_tracks {p2r g p2rb p1 p1b}
set ynmos -3.2
set ypmos 5.0
proc nmos_track_y {key} { global sd_tracks; return [expr {-4.0 - 0.7 * [lsearch $sd_tracks $key]}] }
proc pmos_track_y {key} { global sd_tracks; return [expr {5.8 + 0.7 * [lsearch $sd_tracks $key]}] }
proc gate_track_y {key} { global gate_tracks; return [expr {-0.8 + 0.7 * [lsearch $gate_tracks $key]}] }

# name w l drain gate source, for the nmos and then the pmos of each switch
set devices {
    in  {0.3 1.5 out g vss}   {0.86 1.5 out g vdd}
    az  {0.3 0.3 g p2r out}   {0.6 0.3 g p2rb out}
    co  {1.0 0.3 ci p2rb out} {2.0 0.3 ci p2r out}
    xr  {0.3 0.3 x p2r vcm}   {0.6 0.3 x p2rb vcm}
    cr  {0.5 0.3 ci p2r vcm}  {1.0 0.3 ci p2rb vcm}
    su  {0.5 0.3 bu p2r u}    {1.0 0.3 bu p2rb u}
    hu  {0.5 0.3 bu p1 vcm}   {1.0 0.3 bu p1b vcm}
    s1  {0.5 0.3 b1 p2r x1}   {1.0 0.3 b1 p2rb x1}
    h1  {0.5 0.3 b1 p1 vcm}   {1.0 0.3 b1 p1b vcm}
    s2  {1.0 0.3 b2 p1 x2c}   {2.0 0.3 b2 p1b x2c}
    r2  {0.5 0.3 b2 p2r vcm}  {1.0 0.3 b2 p2rb vcm}
}
set bus {vcm p2r p2rb p1 p1b vdd}
proc bus_y {key} {
    global bus bar
    return [expr {-$bar - 1.2 - 0.8 * [lsearch $bus $key]}]
}
set xdevice 51.5
set xend 75.0

proc sd_stub {type x key} {
    global ynmos ypmos
    if {$key eq "vss"} {
        rect metal1 [expr {$x - 0.13}] -12.3 [expr {$x + 0.13}] [expr {$ynmos + 0.2}]
    } elseif {$key eq "vdd"} {
        rect metal1 [expr {$x - 0.13}] [expr {$ypmos - 0.2}] [expr {$x + 0.13}] 14.2
    } elseif {$type eq "n"} {
        set ty [nmos_track_y $key]
        rect metal1 [expr {$x - 0.13}] [expr {$ty - 0.15}] [expr {$x + 0.13}] [expr {$ynmos + 0.2}]
        square via1 $x $ty 0.3
        reach "n,$key" $x
    } else {
        set ty [pmos_track_y $key]
        rect metal1 [expr {$x - 0.13}] [expr {$ypmos - 0.2}] [expr {$x + 0.13}] [expr {$ty + 0.15}]
        square via1 $x $ty 0.3
        reach "p,$key" $x
    }
}

# Place a device with its diffusion edge on the row line; the generator puts the
# lower left of the cell's bounding box at the box.
proc device {side type name w l cx drain gate source} {
    global ynmos ypmos
    set lside [expr {$l / 2.0 + 0.19}]
    if {$type eq "n"} {
        set x0 [expr {$cx - $l / 2.0 - 0.34}]
        set y0 [expr {$ynmos - 0.18}]
        box [um $x0] [um $y0] [um $x0] [um $y0]
        magic::gencell sg13g2::sg13_lv_nmos $name w $w l $l nf 1 m 1 topc 1 botc 0 guard 0 viasrc 0 viadrn 0 viagate 0
        set gy [expr {$ynmos + $w + 0.22}]
    } else {
        set x0 [expr {$cx - $l / 2.0 - 0.65}]
        set y0 [expr {$ypmos - $w - 0.37}]
        box [um $x0] [um $y0] [um $x0] [um $y0]
        magic::gencell sg13g2::sg13_lv_pmos $name w $w l $l nf 1 m 1 topc 0 botc 1 guard 0 viasrc 0 viadrn 0 viagate 0
        set gy [expr {$ypmos - $w - 0.22}]
    }
    sd_stub $type [expr {$cx - $side * $lside}] $drain
    sd_stub $type [expr {$cx + $side * $lside}] $source
    set ty [gate_track_y $gate]
    rect metal1 [expr {$cx - 0.13}] $gy [expr {$cx + 0.13}] $ty
    square via1 $cx $ty 0.3
    reach "gate,$gate" $cx
}

foreach side {p n} {
    set s [expr {$side eq "p" ? -1 : 1}]
    array set net $side_net($side)
    array unset far {[npg]*,*}

    set position 0.0
    foreach {name nmos pmos} $devices {
        set cx [expr {$s * ($xdevice + $position)}]
        lassign $nmos w l d g src
        device $s n "${name}${side}n" $w $l $cx $d $g $src
        lassign $pmos w l d g src
        device $s p "${name}${side}p" $w $l [expr {$cx + $s * 1.0}] $d $g $src
        set position [expr {$position + ($name eq "in" ? 3.0 : 2.0)}]
    }

    # side tracks, each from its strap to its last stub
    foreach key $sd_tracks {
        if {$key eq ""} continue
        foreach {row ty} [list n [nmos_track_y $key] p [pmos_track_y $key]] {
            set xs [expr {$s * [strap_x $key]}]
            rect metal2 [expr {$xs - $s * 0.2}] [expr {$ty - 0.15}] [expr {$far($row,$key) + $s * 0.15}] [expr {$ty + 0.15}]
            strap_via via2 $s $key $ty
        }
    }
    foreach key $gate_tracks {
        set xs [expr {$s * [strap_x $key]}]
        set ty [gate_track_y $key]
        rect metal2 [expr {$xs - $s * 0.2}] [expr {$ty - 0.15}] [expr {$far(gate,$key) + $s * 0.15}] [expr {$ty + 0.15}]
        strap_via via2 $s $key $ty
    }

    # rails, with vss joined through the ring and vdd through the bus
    rect metal1 [expr {$s * ([strap_x vss] - 0.2)}] -13.3 [expr {$s * $xend}] -12.3
    rect metal1 [expr {$s * ([strap_x vdd] - 0.2)}] 14.2 [expr {$s * $xend}] 15.2
    foreach {key y} {vss -12.8 vdd 14.7} {
        set xs [expr {$s * [strap_x $key]}]
        square via1 $xs $y 0.4
        square via2 $xs $y 0.4
        lappend strap_y($s,$key) $y
    }

    # shared nets go down to the bus below the ring
    foreach key $bus {
        set xs [expr {$s * [strap_x $key]}]
        strap_via via2 $s $key [bus_y $key]
    }

    # straps, each between its first and last via
    # The array straps of both sides span both outer channels, so that xp and gp
    # see the same strap coupling as xn and gn although only the p rows reach there.
    foreach key $straps {
        set ys $strap_y($s,$key)
        if {$key in $array_tracks} {
            lappend ys [channel_y 0 [lsearch $array_tracks $key]] [channel_y 3 [lsearch $array_tracks $key]]
        }
        set ys [lsort -real $ys]
        set xs [expr {$s * [strap_x $key]}]
        set top [expr {[lindex $ys end] + 0.2}]
        rect metal3 [expr {$xs - 0.2}] [expr {[lindex $ys 0] - 0.2}] [expr {$xs + 0.2}] $top
        if {$key in {out u x1 x2c}} {
            pin $net($key) metal3 [expr {$xs - 0.2}] [expr {$top - 0.4}] [expr {$xs + 0.2}] $top
        }
    }

    # taps and well
    set xin [expr {$s * ($xdevice - 1.6)}]
    set xout [expr {$s * ($xend - 0.4)}]
    rect psd $xin -13.3 $xout -12.3
    rect psc [expr {$xin + $s * 0.3}] -12.95 [expr {$xout - $s * 0.3}] -12.65
    rect nwell $xin 2.5 [expr {$s * $xend}] 15.6
    rect nsd [expr {$xin + $s * 0.4}] 14.2 $xout 15.2
    rect nsc [expr {$xin + $s * 0.7}] 14.55 [expr {$xout - $s * 0.3}] 14.85
}

# bus below the ring
# Shared nets cross between the sides below the array, not under it. Tracks
# under the n rows alone loaded gn and xn more than gp and xp, and the sum got
# an offset from it.
foreach key $bus {
    set xs [strap_x $key]
    set ty [bus_y $key]
    rect metal2 [expr {-$xs - 0.2}] [expr {$ty - 0.15}] [expr {$xs + 0.2}] [expr {$ty + 0.15}]
    pin $key metal2 [expr {$xs - 0.4}] [expr {$ty - 0.15}] [expr {$xs + 0.2}] [expr {$ty + 0.15}]
}
pin vss metal1 [expr {$xend - 1.0}] -13.3 $xend -12.3

gds write build/layout/begam_adder.gds
quit -noprompt
