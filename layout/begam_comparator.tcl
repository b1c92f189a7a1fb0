# begam_comparator layout, writes build/layout/begam_comparator.gds (run from the project root)

gds readonly true
gds read $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds
load begam_comparator -force
snap internal

# drawing helpers, all in um
proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Vias on the 0.2 um metal2 lanes are 0.2 um wide, so a lane 0.24 um
# from its neighbour keeps the metal2 spacing.
proc via {layer x y {w 0.2} {h 0.29}} {
    rect $layer [expr {$x - $w/2}] [expr {$y - $h/2}] [expr {$x + $w/2}] [expr {$y + $h/2}]
}

proc lane {x y1 y2} {
    rect metal2 [expr {$x - 0.1}] [expr {min($y1, $y2)}] [expr {$x + 0.1}] [expr {max($y1, $y2)}]
}

proc track {layer y x1 x2} {
    rect $layer [expr {min($x1, $x2) - 0.15}] [expr {$y - 0.15}] [expr {max($x1, $x2) + 0.15}] [expr {$y + 0.15}]
}

proc column {layer x y1 y2} {
    rect $layer [expr {$x - 0.15}] [expr {min($y1, $y2) - 0.15}] [expr {$x + 0.15}] [expr {max($y1, $y2) + 0.15}]
}

# Stacked vias get metal2 and metal3 pads of 0.16 um^2 for the minimum area rule.
proc stack {x y top {w 0.29} {h 0.55}} {
    via via1 $x $y 0.29 0.29
    if {$top >= 3} { via via2 $x $y 0.29 0.29 }
    if {$top >= 4} { via via3 $x $y 0.29 0.29 }
    rect metal2 [expr {$x - $w/2}] [expr {$y - $h/2}] [expr {$x + $w/2}] [expr {$y + $h/2}]
    if {$top >= 4} {
        rect metal3 [expr {$x - $w/2}] [expr {$y - $h/2}] [expr {$x + $w/2}] [expr {$y + $h/2}]
    }
}

# The generated gate pad is only 0.16 um tall, so a via on it gets a wider
# metal1 patch that encloses the cut.
proc gatevia {x y} {
    via via1 $x $y
    rect metal1 [expr {$x - 0.23}] [expr {$y - 0.105}] [expr {$x + 0.23}] [expr {$y + 0.105}]
}

# unused gate pads, grown to the minimum metal1 area
proc padfill {x y} {
    rect metal1 [expr {$x - 0.35}] [expr {$y - 0.08}] [expr {$x + 0.35}] [expr {$y + 0.08}]
}

proc shortpad {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.08}] [expr {$x + 0.13}] [expr {$y + 0.36}]
}

proc label_on {layer name x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
    label $name FreeSans 0.2um 0 0 0 c $layer
    port make
}

# place a generated device with its centre at (x, y), mirrored with flip
proc device {gen name x y flip args} {
    box 0 0 0 0
    magic::gencell sg13g2::$gen $name {*}$args
    select cell $name
    set bounds [box values]
    set width [expr {[lindex $bounds 2] - [lindex $bounds 0]}]
    set height [expr {[lindex $bounds 3] - [lindex $bounds 1]}]
    move to [expr {$x - $width/2}]um [expr {$y - $height/2}]um
    if {$flip} { sideways }
    select clear
}

proc nmos {name x y w l {flip 0}} {
    device sg13_lv_nmos $name $x $y $flip w $w l $l nf 1 guard 0 viagate 0
}

proc pmos {name x y w l {flip 0}} {
    device sg13_lv_pmos $name $x $y $flip w $w l $l nf 1 guard 0 viagate 0
}

# floorplan
# Six columns carry tail, rhigh and input device, with dummies in columns 0 and 5.
set pitch 2.4
for {set k 0} {$k < 6} {incr k} { set col($k) [expr {1.5 + $k*$pitch}] }
set centre 7.5
set ytail 1.6
set yres 2.6
set yr2 2.93
set yr1 48.45
set yin 50.6
set ylatch 58.1
set ypmos 64.7
set yvdd 66.0
set yvss 69.78

# Channel tracks run in mirrored pairs with ground shields between the groups,
# so op and on (and dp and dn) see the same wiring capacitance. The first cut
# had op beside dn and on beside clk, and 40 mV of threshold error came of it.
set chan1 {dp 54.0 dn 54.0 op 55.2 on 55.8}
set chan2 {dp 60.1 dn 60.1 on 61.3 op 61.9 clk 63.1}
set shields {54.6 56.4 60.7 62.5}
set clkx {0.3 14.0}
set vssx 14.7

# ground rail and substrate tap
rect metal1 0 0 15 0.5
rect psd 0.13 0.05 14.87 0.45
rect psc 0.2 0.12 14.8 0.38

# columns 3 to 5 are mirror images of columns 2 to 0
proc side {k} { return [expr {$k < 3 ? 1 : -1}] }

# tails
set tails {1 Xtip 2 Xtrn 3 Xtrp 4 Xtin}
foreach {k name} $tails {
    set x $col($k)
    set s [side $k]
    nmos $name $x $ytail 0.5 0.13 [expr {$s < 0}]
    lane [expr {$x + $s*0.255}] 0.105 $ytail
    via via1 [expr {$x + $s*0.255}] 0.25
    lane [expr {$x - $s*0.255}] $ytail $yr2
    shortpad $x [expr {$ytail + 0.47}]
}
rect metal1 0.15 [expr {$ytail - 0.55}] 14.15 [expr {$ytail - 0.39}]

# degeneration resistors, dummy strips in the outer columns
set resistors {0 Rdl 1 Xrip 2 Xrrn 3 Xrrp 4 Xrin 5 Rdr}
foreach {k name} $resistors {
    box $col($k)um ${yres}um $col($k)um ${yres}um
    magic::gencell sg13g2::rhigh $name w 1 l 45 bar 0 guard 0
    select cell $name
    set bounds [box values]
    move to [expr {$col($k) - ([lindex $bounds 2] - [lindex $bounds 0])/2}]um ${yres}um
    select clear
}

# input row: dummy, inp, refn, refp, inn, dummy
set inputs {0 Mdl 1 Xmip 2 Xmrn 3 Xmrp 4 Xmin 5 Mdr}
foreach {k name} $inputs {
    set x $col($k)
    set s [side $k]
    nmos $name $x $yin 2 0.5 [expr {$s < 0}]
    if {$k == 0 || $k == 5} {
        rect metal1 [expr {$x - 0.59}] [expr {$yin - 1.325}] [expr {$x + 0.59}] [expr {$yin + 1.325}]
        rect metal2 [expr {$x + $s*0.2}] 0.105 [expr {$x + $s*0.5}] [expr {$yin + 0.9}]
        via via1 [expr {$x + $s*0.35}] 0.25 0.3 0.29
    } else {
        lane [expr {$x + $s*0.44}] [expr {$yr1 - 0.185}] $yin
        gatevia $x [expr {$yin + 1.22}]
        padfill $x [expr {$yin - 1.22}]
    }
}

# substrate taps beside the dummies
foreach {x1 x2 xd} {0.2 0.6 0.91 14.4 14.8 14.09} {
    rect psd [expr {$x1 - 0.07}] [expr {$yin - 1.17}] [expr {$x2 + 0.07}] [expr {$yin + 1.17}]
    rect psc $x1 [expr {$yin - 1.1}] $x2 [expr {$yin + 1.1}]
    rect metal1 [expr {min($x1, $xd)}] [expr {$yin - 0.6}] [expr {max($x2, $xd)}] [expr {$yin + 0.6}]
}

# input gates to the side edges
foreach {k name y edge} {1 inp 52.6 0 2 refn 53.3 0 3 refp 53.3 15 4 inn 52.6 15} {
    set x $col($k)
    lane $x [expr {$yin + 1.22}] $y
    via via2 $x $y
    track metal3 $y $x [expr {$edge == 0 ? 0.15 : 14.85}]
    set xl [expr {$edge == 0 ? 0 : 14.4}]
    label_on metal3 $name $xl [expr {$y - 0.15}] [expr {$xl + 0.6}] [expr {$y + 0.15}]
}

# branch drains
foreach {net k1 k2 xup} {dp 1 2 4.1 dn 3 4 10.9} {
    set x1 [expr {$col($k1) - [side $k1]*0.44}]
    set x2 [expr {$col($k2) - [side $k2]*0.44}]
    via via2 $x1 $yin
    via via2 $x2 $yin
    track metal3 $yin $x1 $x2
    via via3 $xup $yin 0.29 0.29
    column metal4 $xup $yin [dict get $chan2 $net]
    via via3 $xup [dict get $chan1 $net] 0.29 0.29
    via via3 $xup [dict get $chan2 $net] 0.29 0.29
}

# Every op and on lane runs down to the lower of the two tracks, whichever
# it lands on, so both nets carry the same metal past dp and dn.
proc reach {chan net} {
    if {$net ne "op" && $net ne "on"} { return [dict get $chan $net] }
    return [expr {min([dict get $chan op], [dict get $chan on])}]
}

# Each pin runs up a lane to its channel track. A gate pin gets its via, and the
# pad at the device's other end is filled to the minimum area.
proc pins_to_channel {pins chan ygate ypad reachvar} {
    upvar $reachvar reached
    foreach {net x y} $pins {
        if {$y == $ygate} {
            gatevia $x $y
            padfill $x $ypad
        }
        lane $x $y [reach $chan $net]
        via via2 $x [dict get $chan $net]
        lappend reached($net) $x
    }
}

# latch nmos, mirrored about the centre line
nmos Xlnp [expr {$centre - 1.2}] $ylatch 2 0.5
nmos Xlnn [expr {$centre + 1.2}] $ylatch 2 0.5 1
set ygate [expr {$ylatch - 1.22}]
set pins1 [list \
    op [expr {$centre - 1.64}] $ylatch  on [expr {$centre - 1.2}] $ygate  dp [expr {$centre - 0.76}] $ylatch \
    dn [expr {$centre + 0.76}] $ylatch  op [expr {$centre + 1.2}] $ygate  on [expr {$centre + 1.64}] $ylatch]
pins_to_channel $pins1 $chan1 $ygate [expr {$ylatch + 1.22}] reach1

# latch pmos and precharge, mirrored about the centre line
pmos Xlpp [expr {$centre - 3.5}] $ypmos 1 0.5
pmos Xpdp [expr {$centre - 2.0}] $ypmos 0.5 0.13
pmos Xpop [expr {$centre - 0.8}] $ypmos 0.5 0.13
pmos Xpon [expr {$centre + 0.8}] $ypmos 0.5 0.13 1
pmos Xpdn [expr {$centre + 2.0}] $ypmos 0.5 0.13 1
pmos Xlpn [expr {$centre + 3.5}] $ypmos 1 0.5 1
set ypgate [expr {$ypmos - 0.72}]
set pins2 [list \
    op [expr {$centre - 3.94}] $ypmos  on [expr {$centre - 3.5}] $ypgate  dp [expr {$centre - 2.255}] $ypmos \
    op [expr {$centre - 1.055}] $ypmos  on [expr {$centre + 1.055}] $ypmos  dn [expr {$centre + 2.255}] $ypmos \
    op [expr {$centre + 3.5}] $ypgate  on [expr {$centre + 3.94}] $ypmos]
pins_to_channel $pins2 $chan2 $ypgate [expr {$ypmos + 0.72}] reach2
foreach x [list [expr {$centre - 3.06}] [expr {$centre - 1.745}] [expr {$centre - 0.545}] \
               [expr {$centre + 0.545}] [expr {$centre + 1.745}] [expr {$centre + 3.06}]] {
    lane $x $ypmos $yvdd
    via via1 $x $yvdd
}
rect nwell 3.0 [expr {$ypmos - 0.95}] 12.0 [expr {$yvdd + 0.5}]

# precharge clock
set yclk [expr {$ypmos - 0.47}]
rect metal1 [expr {$centre - 2.13}] [expr {$yclk - 0.08}] [expr {$centre + 2.13}] [expr {$yclk + 0.08}]
gatevia $centre $yclk
foreach x [list [expr {$centre - 2.0}] [expr {$centre - 0.8}] [expr {$centre + 0.8}] [expr {$centre + 2.0}]] {
    shortpad $x [expr {$ypmos + 0.47}]
}
lane $centre $yclk [dict get $chan2 clk]
via via2 $centre [dict get $chan2 clk]
# Clock spines run up both sides. With a single spine on the left, dp saw
# 0.14 fF more clock coupling than dn, worth several mV of threshold.
track metal3 [dict get $chan2 clk] [lindex $clkx 0] [lindex $clkx 1]
foreach x $clkx {
    via via3 $x [dict get $chan2 clk] 0.29 0.29
    column metal4 $x [expr {$ytail - 0.47}] [dict get $chan2 clk]
    stack $x [expr {$ytail - 0.47}] 4
}
label_on metal4 clk 0.15 20 0.45 21

# op and on between the channels
foreach {net xup} {op 5.3 on 9.7} {
    via via3 $xup [dict get $chan1 $net] 0.29 0.29
    via via3 $xup [dict get $chan2 $net] 0.29 0.29
    column metal4 $xup [reach $chan1 $net] [expr {max([dict get $chan2 op], [dict get $chan2 on])}]
    lappend reach1($net) $xup
    lappend reach2($net) $xup
}
lappend reach1(dp) 4.1
lappend reach1(dn) 10.9
lappend reach2(dp) 4.1
lappend reach2(dn) 10.9

# second inverters and SR latch, flipped so the row shares the vdd rail
set cells {sg13g2_inv_1 1.44 1.44 v sg13g2_nand2_1 2.88 1.92 v sg13g2_nand2_1 4.8 1.92 v
           sg13g2_inv_1 6.72 1.44 180}
set x0 2.7
foreach {cell xs width turn} $cells {
    box 0 0 0 0
    set xorigin [expr {$x0 + ($turn eq "v" ? $xs : $xs + $width)}]
    getcell $cell $turn child 0 0 parent ${xorigin}um ${yvss}um
}
proc cellpos {xlocal ylocal} {
    global x0 yvss
    return [list [expr {$x0 + $xlocal}] [expr {$yvss - $ylocal}]]
}
proc pin {xlocal ylocal} {
    lassign [cellpos $xlocal $ylocal] x y
    via via1 $x $y 0.29 0.29
}
proc route {points} {
    set previous {}
    foreach {xlocal ylocal} $points {
        set point [cellpos $xlocal $ylocal]
        if {$previous ne {}} {
            lassign $previous xa ya
            lassign $point xb yb
            rect metal2 [expr {min($xa, $xb) - 0.1}] [expr {min($ya, $yb) - 0.1}] \
                [expr {max($xa, $xb) + 0.1}] [expr {max($ya, $yb) + 0.1}]
        }
        set previous $point
    }
}

# ops, q, qb, ons
pin 2.41 2.4; pin 4.315 1.685
route {2.41 2.4 4.315 2.4 4.315 1.685}
pin 3.84 3.0; pin 5.275 1.685
route {3.84 3.0 5.275 3.0 5.275 1.685}
lassign [cellpos 6.27 0.9] x y
via via1 $x $y 0.26 0.29
pin 3.355 1.685
route {6.27 0.9 3.355 0.9 3.355 1.685}
pin 7.19 2.4; pin 6.235 1.685
route {7.19 2.4 6.235 2.4 6.235 1.685}

# first stage
# A long nmos against a minimum pmos puts the threshold below the dip that op and on
# make before they part. Each inverter sits in the slot of the kit inverter it replaced,
# its gate under the op or on column, the two mirrored about the centre line. The nmos
# sits 0.16 um further out, 0.31 um clear of the neighbouring kit cell's nwell.
set yfn 68.4
set yfp 66.95
proc first_stage {nname pname xn xc s in out xpin} {
    global yfn yfp yvdd yvss chan2
    # One gate contact, at the nmos end: a minimum pmos is too short for its
    # own contacts to clear its source and drain pads. Poly joins the two gates.
    device sg13_lv_nmos $nname $xn $yfn [expr {$s < 0}] w 1 l 0.5 nf 1 guard 0 viagate 0 topc 0 botc 1
    device sg13_lv_pmos $pname $xc $yfp [expr {$s < 0}] w 0.15 l 0.5 nf 1 guard 0 viagate 0 topc 0 botc 0
    rect poly [expr {$xc - 0.25}] [expr {$yfp + 0.1}] [expr {$xc + 0.25}] 67.3
    rect poly [expr {min($xc, $xn) - 0.25}] 67.25 [expr {max($xc, $xn) + 0.25}] 67.7
    rect metal1 [expr {$xn - 0.145}] 67.325 [expr {$xn + 0.145}] 67.76
    stack $xn 67.55 4 0.29 0.5
    column metal4 $xn 67.55 [dict get $chan2 $in]
    # pmos source and drain pads grown to the minimum metal1 area
    foreach side {-1 1} {
        set xs [expr {$xc + $side*0.47}]
        rect metal1 [expr {$xs - 0.15}] [expr {$yfp - 0.25}] [expr {$xs + 0.15}] [expr {$yfp + 0.105}]
    }
    # drains to the second inverter
    set xd [expr {$xc + $s*0.47}]
    set xnd [expr {$xn + $s*0.44}]
    lane $xd [expr {$yfp - 0.145}] 68.0
    rect metal2 [expr {min($xd, $xnd) - 0.1}] 67.93 [expr {max($xd, $xnd) + 0.1}] 68.195
    lassign [cellpos $xpin 1.685] xp yp
    rect metal2 [expr {min($xd, $xp) - 0.1}] [expr {$yp - 0.1}] [expr {max($xd, $xp) + 0.1}] [expr {$yp + 0.1}]
    via via1 $xp $yp 0.29 0.29
    # sources to the rails
    lane [expr {$xn - $s*0.44}] $yfn $yvss
    via via1 [expr {$xn - $s*0.44}] $yvss
    lane [expr {$xc - $s*0.47}] $yfp $yvdd
    via via1 [expr {$xc - $s*0.47}] $yvdd
    rect nwell [expr {$xc - 0.93}] [expr {$yvdd - 0.05}] [expr {$xc + 0.93}] [expr {$yfp + 0.46}]
    box [expr {$xn - 0.05}]um 67.4um [expr {$xn + 0.05}]um 67.5um
    label $in FreeSans 0.2um 0 0 0 c metal2
    box [expr {$xd - 0.05}]um 67.6um [expr {$xd + 0.05}]um 67.7um
    label $out FreeSans 0.2um 0 0 0 c metal2
}
first_stage Xsnp Xspp 2.99 3.15 1 op opb 1.89
first_stage Xsnn Xspn 12.01 11.85 -1 on onb 7.71
foreach {net x} {op 2.99 on 12.01} {
    via via3 $x [dict get $chan2 $net] 0.29 0.29
    lappend reach2($net) $x
}

# valid, in a second row above the first that shares its vss rail
# The cells keep the first row's 0.48 um grid, so the rail contacts coincide.
set yrow2 $yvss
set yvdd2 [expr {$yvss + 3.78}]
foreach {cell xs} {sg13g2_nor2_1 4.62 sg13g2_or2_1 6.54 sg13g2_nor2_1 8.94} {
    box 0 0 0 0
    getcell $cell child 0 0 parent ${xs}um ${yrow2}um
}
# ops and qb into vp, ons into vn on metal2
lane 5.3 67.38 71.465
rect metal2 4.99 71.32 5.4 71.61
via via1 5.135 71.465 0.29 0.29
lane 6.055 68.88 71.465
via via1 6.0325 71.465 0.29 0.29
lane 9.89 67.38 71.465
rect metal2 9.31 71.32 9.99 71.61
via via1 9.455 71.465 0.29 0.29
# q into vn on metal3 over the ons and qb lanes
via via2 7.3 66.78
column metal3 7.3 66.78 70.6
track metal3 70.6 7.3 10.3525
via via2 10.3525 70.6
lane 10.3525 70.6 71.465
via via1 10.3525 71.465 0.29 0.29
# vp into the or on metal3, vn on metal2 under it
stack 6.03 72.75 3
track metal3 72.75 6.03 7.64
column metal3 7.64 71.52 72.75
stack 7.64 71.52 3 0.55 0.29
via via1 10.35 72.12 0.29 0.29
rect metal2 7.22 72.02 10.45 72.22
via via1 7.32 72.03 0.29 0.29
via via1 8.54 72.6 0.29 0.29
rect metal2 8.395 72.455 8.685 72.955

# channel tracks, op and on drawn alike over both their reaches
foreach net {dp dn} {
    track metal3 [dict get $chan1 $net] [tcl::mathfunc::min {*}$reach1($net)] [tcl::mathfunc::max {*}$reach1($net)]
    track metal3 [dict get $chan2 $net] [tcl::mathfunc::min {*}$reach2($net)] [tcl::mathfunc::max {*}$reach2($net)]
}
foreach chan {1 2} {
    set ends [concat [set reach${chan}(op)] [set reach${chan}(on)]]
    foreach net {op on} {
        track metal3 [dict get [set chan$chan] $net] [tcl::mathfunc::min {*}$ends] [tcl::mathfunc::max {*}$ends]
    }
}

# ground shields
foreach y $shields {
    track metal3 $y 3.0 $vssx
    via via3 $vssx $y 0.29 0.29
}

# supplies
# a metal1 strap at the left edge joins the two vdd rails
rect metal1 1.0 [expr {$yvdd - 0.22}] 13.3 [expr {$yvdd + 0.22}]
rect metal1 1.74 [expr {$yvss - 0.22}] 15 [expr {$yvss + 0.22}]
rect metal1 1.0 [expr {$yvdd2 - 0.22}] 10.86 [expr {$yvdd2 + 0.22}]
rect metal1 1.0 [expr {$yvdd - 0.22}] 1.4 [expr {$yvdd2 + 0.22}]
stack $vssx $yvss 4
stack $vssx 0.25 4 0.55 0.29
column metal4 $vssx 0.25 $yvss
label_on metal1 vss 0 0 15 0.5
label_on metal1 vdd 1.0 [expr {$yvdd2 - 0.22}] 4.62 [expr {$yvdd2 + 0.22}]

# outputs
lassign [cellpos 4.5 3.0] x y
label_on metal2 q [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
lassign [cellpos 4.5 0.9] x y
label_on metal2 qb [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
label_on metal2 valid 8.44 72.5 8.64 72.7

# port order of the schematic
set order {inp inn refp refn clk q qb valid vdd vss}
for {set i 0} {$i < [llength $order]} {incr i} {
    port [lindex $order $i] index [expr {$i + 1}]
}

select top cell
file mkdir build/layout
gds write build/layout/begam_comparator.gds
quit -noprompt
