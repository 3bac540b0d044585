# Plumwell row leaf from the kit's device generators (make layout); um, y = 0 on the driver row

set output build/gds/plumwell_row.gds
cellname create plumwell_row
load plumwell_row
snap internal
box values 0 0 0 0

# drawing helpers

proc r {layer x1 y1 x2 y2} {
    box values [format %.3fum [expr {min($x1, $x2)}]] [format %.3fum [expr {min($y1, $y2)}]] \
        [format %.3fum [expr {max($x1, $x2)}]] [format %.3fum [expr {max($y1, $y2)}]]
    paint $layer
}

proc tag {text layer x y} {
    box values [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    label $text c $layer
}

set devices [dict create]
proc device {model x y orient args} {
    global devices
    set key "$model $args"
    if {![dict exists $devices $key]} {
        dict set devices $key [magic::gencell_makecell sky130::sky130_fd_pr__$model {*}$args]
        load plumwell_row
    }
    set point "[format %.3fum $x] [format %.3fum $y]"
    box values {*}$point {*}$point
    getcell [dict get $devices $key] $orient child 0 0 parent {*}$point
}

# contact stacks, each centred on (x, y)
proc mcon_at {x y} {
    r mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}
proc via1_at {x y} {
    r via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    r m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    r m2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
}
proc via2_at {x y} {
    r via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    r m2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    r m3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
}
# poly contact: the poly pad takes its 0.08 surround along $poly_along, the li along $li_along
proc polycon_at {x y poly_along li_along} {
    r pc [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    foreach {layer along} [list poly $poly_along li $li_along] {
        set long 0.165
        set short [expr {$layer eq "poly" ? 0.135 : 0.085}]
        if {$along eq "x"} {
            r $layer [expr {$x - $long}] [expr {$y - $short}] [expr {$x + $long}] [expr {$y + $short}]
        } else {
            r $layer [expr {$x - $short}] [expr {$y - $long}] [expr {$x + $short}] [expr {$y + $long}]
        }
    }
}

# bitcell rows

# driver row at y = 0, pull-up row in the n-well stripe, access row on the word line
set y_pu 1.225
set y_wl 2.395
set nwell_bottom 0.76
set nwell_top 1.64
set x_access 0.6
set pair_pitch 4.88
set in_pair 2.14
set tap_to_cell 1.37
set columns 16

# rails and straps (m1) as y ranges
set vss_rail {-0.05 0.33}
set pwd_strap {-0.42 -0.19}
set vdd_rail {1.075 1.375}
set pwa_strap {1.71 1.94}
set wl_strap {2.08 2.31}

proc bitcell {index xc s} {
    global y_pu y_wl x_access
    set q_label [expr {$xc - $s * 0.79}]

    # drivers share the VSS contact, pull-ups the VDD contact
    device nfet_01v8 [expr {$xc - 0.22}] 0 0 w 0.84 l 0.15 nf 1 guard 0 topc 0 botc 0 viasrc 0 viadrn 0 viagate 0
    device nfet_01v8 [expr {$xc + 0.22}] 0 0 w 0.84 l 0.15 nf 1 guard 0 topc 0 botc 0 viasrc 0 viadrn 0 viagate 0
    device pfet_01v8 [expr {$xc - 0.395}] $y_pu 0 dev_sub_type {} w 0.42 l 0.5 nf 1 guard 0 topc 0 botc 0 viasrc 0 viadrn 0 viagate 0
    device pfet_01v8 [expr {$xc + 0.395}] $y_pu 0 dev_sub_type {} w 0.42 l 0.5 nf 1 guard 0 topc 0 botc 0 viasrc 0 viadrn 0 viagate 0

    # access devices turned so that the word line poly runs along the row
    device nfet_01v8 [expr {$xc - $x_access}] $y_wl 90 w 0.42 l 0.15 nf 1 guard 0 topc 0 botc 0 viasrc 0 viadrn 0 viagate 0
    device nfet_01v8 [expr {$xc + $x_access}] $y_wl 90 w 0.42 l 0.15 nf 1 guard 0 topc 0 botc 0 viasrc 0 viadrn 0 viagate 0

    # gate poly from each driver up into its pull-up
    foreach side {-1 1} {
        set xg [expr {$xc + $side * 0.22}]
        r poly [expr {$xg - 0.075}] 0.5 [expr {$xg + 0.075}] 0.9
    }

    # storage node straps in li, Q on side -s and QB on side +s
    foreach side {-1 1} {
        set xo [expr {$xc + $side * 0.79}]
        set xd [expr {$xc + $side * 0.44}]
        r li [expr {$xo - 0.085}] 0.27 [expr {$xo + 0.085}] [expr {$y_wl - 0.135}]
        r li $xo 0.27 $xd 0.44
    }

    # cross-coupling: the side -s gate (QB) is contacted between the rows of drivers and pull-ups,
    # the side +s gate (Q) above the pull-ups
    set xg [expr {$xc - $s * 0.22}]
    polycon_at $xg 0.695 y x
    r poly [expr {$xg - 0.135}] 0.53 [expr {$xg + 0.135}] 0.9
    r li $xg 0.61 [expr {$xc + $s * 0.875}] 0.78
    set xg [expr {$xc + $s * 0.395}]
    r poly [expr {$xg - 0.25}] 1.5 [expr {$xg + 0.25}] 1.7
    set xg [expr {$xc + $s * 0.365}]
    polycon_at $xg 1.755 y x
    r li $xg 1.67 [expr {$xc - $s * 0.875}] 1.84

    # word line poly between the two access gates, contacted down to the m1 strap
    r poly [expr {$xc - $x_access}] [expr {$y_wl - 0.075}] [expr {$xc + $x_access}] [expr {$y_wl + 0.075}]
    polycon_at $xc $y_wl x y
    r li [expr {$xc - 0.085}] [expr {$y_wl - 0.285}] [expr {$xc + 0.085}] $y_wl
    mcon_at $xc [expr {$y_wl - 0.2}]

    # supply contacts up to the rails
    mcon_at $xc 0.14
    mcon_at $xc $y_pu

    # bitline contacts up to m2
    foreach side {-1 1} {
        set xb [expr {$xc + $side * $x_access}]
        mcon_at $xb [expr {$y_wl + 0.22}]
        via1_at $xb [expr {$y_wl + 0.22}]
    }

    tag XCELL${index}_Q li $q_label [expr {$y_wl - 0.55}]
    tag XCELL${index}_QB li [expr {$xc + $s * 0.79}] [expr {$y_wl - 0.55}]
}

# well taps: PWD and PWA p-taps, n-well tap on VDD
proc taps {xt} {
    r psd [expr {$xt - 0.145}] -0.42 [expr {$xt + 0.145}] 0.30
    r psc [expr {$xt - 0.085}] -0.30 [expr {$xt + 0.085}] 0.18
    r li [expr {$xt - 0.085}] -0.39 [expr {$xt + 0.085}] 0.26
    mcon_at $xt -0.305

    r nsd [expr {$xt - 0.145}] 0.94 [expr {$xt + 0.145}] 1.40
    r nsc [expr {$xt - 0.085}] 1.06 [expr {$xt + 0.085}] 1.28
    r li [expr {$xt - 0.085}] 0.98 [expr {$xt + 0.085}] 1.36
    mcon_at $xt 1.22

    r psd [expr {$xt - 0.145}] 2.15 [expr {$xt + 0.145}] 2.76
    r psc [expr {$xt - 0.085}] 2.27 [expr {$xt + 0.085}] 2.64
    r li [expr {$xt - 0.085}] 1.74 [expr {$xt + 0.085}] 2.72
    mcon_at $xt 1.825
}

for {set pair 0} {$pair < $columns / 2} {incr pair} {
    set xt [expr {$pair * $pair_pitch}]
    taps $xt
    set left [expr {$xt + $tap_to_cell}]
    bitcell [expr {2 * $pair}] $left 1
    bitcell [expr {2 * $pair + 1}] [expr {$left + $in_pair}] -1
}
set cells_end [expr {$columns / 2 * $pair_pitch}]
taps $cells_end

# n-well stripe of the pull-ups, which also separates the access and driver wells
set cells_start -1.115
set cells_right 39.32
r nwell $cells_start $nwell_bottom $cells_right $nwell_top

# rails, straps and bitlines
foreach {net range} [list VSS $vss_rail PWD $pwd_strap VDD $vdd_rail PWA $pwa_strap WL $wl_strap] {
    r m1 -0.6 [lindex $range 0] [expr {$cells_end + 0.6}] [lindex $range 1]
}
set leaf_bottom -2.19
set leaf_top 4.53
for {set column 0} {$column < $columns} {incr column} {
    set pair [expr {$column / 2}]
    set xc [expr {$pair * $pair_pitch + $tap_to_cell + ($column % 2) * $in_pair}]
    set s [expr {$column % 2 ? -1 : 1}]
    foreach {name side} {BL -1 BLB 1} {
        set xb [expr {$xc + $s * $side * $x_access}]
        r m2 [expr {$xb - 0.13}] $leaf_bottom [expr {$xb + 0.13}] $leaf_top
        tag $name$column m2 $xb [expr {$leaf_top - 0.3}]
    }
}

# row controller

# Every controller device has its diffusion top at y = 2.15, its gate comb contacted at y = 2.47
# and its source and drain via1 at y = 1.5, except the two turned switches (mos_along). Each
# terminal rises or falls in m2 to its net's m3 track; no track sits within 0.35 um of those two
# rows of via1 pads.
set diff_top 2.15
set y_gate 2.47
set y_sd 1.5
set tracks [dict create ACG 3.15 STG 3.78 RS 4.41 Z 0.80 VFBB 0.80 PWAT 0.80 PWDT 0.80 RSB 0.17 M 0.17 VSS -0.46 VRBB -1.09 VDD -1.72]
set pins [dict create]

proc pin {net x y} {
    global pins tracks
    if {$net eq "-"} { return }
    set yt [dict get $tracks $net]
    via1_at $x $y
    r m2 [expr {$x - 0.1}] $y [expr {$x + 0.1}] $yt
    via2_at $x $yt
    dict lappend pins $net $x
}

# One diffusion of fingers from x_left: contacts and gates list their nets from the left, and each
# run of fingers on one gate net gets a poly comb contacted above the diffusion. A gate's via1 sits
# on its comb's first gate unless gate_via moves it (thin devices, whose contacts crowd the gate).
proc mos {model x_left w l contacts gates {gate_via {}}} {
    global diff_top y_gate y_sd
    set pitch [expr {$l + 0.29}]
    set fingers [llength $gates]
    set first [expr {$x_left + 0.145}]
    set extra [expr {[string match pfet* $model] ? {dev_sub_type {}} : {}}]
    for {set finger 0} {$finger < $fingers} {incr finger} {
        set x [expr {$first + ($finger + 0.5) * $pitch}]
        device $model $x [expr {$diff_top - $w / 2.0}] 0 {*}$extra w $w l $l nf 1 guard 0 topc 0 botc 0 \
            viasrc 100 viadrn 100 viagate 0
    }
    for {set contact 0} {$contact <= $fingers} {incr contact} {
        pin [lindex $contacts $contact] [expr {$first + $contact * $pitch}] $y_sd
    }
    set start 0
    set comb 0
    while {$start < $fingers} {
        set net [lindex $gates $start]
        set stop $start
        while {$stop + 1 < $fingers && [lindex $gates [expr {$stop + 1}]] eq $net} { incr stop }
        set x0 [expr {$first + ($start + 0.5) * $pitch}]
        set x1 [expr {$first + ($stop + 0.5) * $pitch}]
        set half [expr {max($l / 2.0, 0.135)}]
        r poly [expr {$x0 - $half}] [expr {$diff_top + 0.075}] [expr {$x1 + $half}] [expr {$diff_top + 0.485}]
        if {$l < 0.26 && $stop > $start} {
            set xs [list [expr {($x0 + $x1) / 2.0}]]
        } else {
            set xs {}
            for {set finger $start} {$finger <= $stop} {incr finger} { lappend xs [expr {$first + ($finger + 0.5) * $pitch}] }
        }
        foreach x $xs {
            r pc [expr {$x - 0.085}] [expr {$y_gate - 0.085}] [expr {$x + 0.085}] [expr {$y_gate + 0.085}]
            mcon_at $x $y_gate
        }
        set xa [lindex $xs 0]
        set xb [lindex $xs end]
        r li [expr {$xa - 0.165}] [expr {$y_gate - 0.085}] [expr {$xb + 0.165}] [expr {$y_gate + 0.085}]
        set xv [expr {$xa + [lindex [concat $gate_via 0 0 0] $comb]}]
        r m1 [expr {min($xa, $xv) - 0.145}] [expr {$y_gate - 0.115}] [expr {max($xb, $xv) + 0.145}] [expr {$y_gate + 0.115}]
        pin $net $xv $y_gate
        set start [expr {$stop + 1}]
        incr comb
    }
    return [expr {$x_left + $fingers * $pitch + 0.29}]
}

# One finger turned so that its width runs along the row, for a width that no finger under diff_top
# (at most about 2.1 um tall) can take. The generator centres the cell on its gate poly, which runs
# 0.13 um past the diffusion on the left and 0.44 um to the gate contact on the right. The next
# diffusion must keep 0.55 um from the right edge returned, to clear that contact and its m2.
proc mos_along {model x_left w l bottom top gate} {
    global diff_top
    set y [expr {$diff_top - ($l + 0.58) / 2.0}]
    set xm [expr {$x_left + $w / 2.0}]
    device $model [expr {$xm + 0.155}] $y 90 w $w l $l nf 1 guard 0 topc 1 botc 0 \
        viasrc 100 viadrn 100 viagate 0
    pin $bottom [expr {$xm - 0.5}] [expr {$y - ($l + 0.29) / 2.0}]
    pin $top [expr {$xm + 0.5}] [expr {$y + ($l + 0.29) / 2.0}]

    set xg [expr {$x_left + $w + 0.275}]
    mcon_at $xg $y
    r m1 [expr {$xg - 0.145}] [expr {$y - 0.115}] [expr {$xg + 0.145}] [expr {$y + 0.115}]
    pin $gate $xg $y
    return [expr {$x_left + $w}]
}

# a tap strip 0.29 um wide and $height tall under diff_top, contacted along its length, with its pin
proc tap {diff contact net x_left height} {
    global diff_top y_sd
    set x [expr {$x_left + 0.145}]
    set bottom [expr {$diff_top - $height}]
    r $diff $x_left $bottom [expr {$x_left + 0.29}] $diff_top
    r $contact [expr {$x - 0.085}] [expr {$bottom + 0.12}] [expr {$x + 0.085}] [expr {$diff_top - 0.12}]
    r li [expr {$x - 0.085}] [expr {$bottom + 0.04}] [expr {$x + 0.085}] [expr {$diff_top - 0.04}]
    mcon_at $x $y_sd
    pin $net $x $y_sd
    return [expr {$x_left + 0.29}]
}

# deep n-well edge, and the controller from the left: thick PMOS in their own n-well outside the
# deep n-well, the thin NMOS on the substrate, the thin PMOS in the ring, thick NMOS in the VRBB well
set dnw_left -30.65
set hv_right [expr {$dnw_left - 4.5}]
set x [expr {$hv_right - 0.33 - 9.14}]
set hv_left [expr {$x - 0.33}]
set x [tap mvnsd mvnsc VDD $x 3.0]
set x [expr {$x + 0.27}]
set ns_left [expr {$x + 0.145}]
set x [mos pfet_g5v0d10v5 $x 3.0 0.5 {- VDD - STG -} {RS RS ACG ACG}]
set x [mos pfet_g5v0d10v5 [expr {$x + 0.3}] 2.0 0.5 {VDD Z} {RS}]
set x [mos pfet_g5v0d10v5 [expr {$x + 0.3}] 3.0 0.5 {ACG VDD ACG VDD ACG} {RSB RSB RSB RSB}]
r nwell $hv_left [expr {$diff_top - 3.0 - 0.33}] [expr {$x + 0.33}] [expr {$diff_top + 0.33}]

# the middle node of the standby-gate stack, strapped under its diffusion
foreach contact {0 2 4} {
    set xc [expr {$ns_left + $contact * 0.79}]
    r m1 [expr {$xc - 0.115}] -1.225 [expr {$xc + 0.115}] [expr {$diff_top - 3.0}]
}
r m1 [expr {$ns_left - 0.115}] -1.225 [expr {$ns_left + 4 * 0.79 + 0.115}] -0.995

# NOR stack and select inverter NMOS on the substrate
set x [expr {$hv_right + 0.6}]
set x [mos nfet_01v8 $x 2.0 0.18 {STG - VSS} {RS RS}]
set x [mos nfet_01v8 [expr {$x + 0.27}] 1.5 0.18 {VSS RSB} {RS} {0.75}]
set x [tap psd psc VSS [expr {$x + 0.625}] 1.5]

# select inverter PMOS in the ring, with a ring tap strapped to its source
set x [mos pfet_01v8 [expr {$dnw_left + 0.02}] 3.0 0.15 {RSB VDD} {RS} {-0.75}]
set xs [expr {$dnw_left + 0.605}]
r nsd [expr {$dnw_left + 0.07}] -1.6 [expr {$dnw_left + 0.56}] -1.2
r nsc [expr {$dnw_left + 0.145}] -1.485 [expr {$dnw_left + 0.485}] -1.315
r li [expr {$dnw_left + 0.065}] -1.485 [expr {$dnw_left + 0.565}] -1.315
mcon_at [expr {$dnw_left + 0.315}] -1.4
r m1 [expr {$dnw_left + 0.17}] -1.515 [expr {$xs + 0.115}] -1.285
r m1 [expr {$xs - 0.115}] -1.515 [expr {$xs + 0.115}] [expr {$diff_top - 3.0}]

# The cross-coupled pair is drawn mirrored about the gap between its two stacks: XMNB2 and XMNB on
# the left, XMNA and XMNA2 on the right, each output facing the other.
set x [tap mvpsd mvpsc VRBB [expr {$dnw_left + 1.86}] 2.0]
set x [expr {$x + 0.37}]
set x [mos nfet_g5v0d10v5 $x 1.0 0.5 {VSS -} {RS}]
set x [mos nfet_g5v0d10v5 [expr {$x - 1.08 + 0.79}] 1.0 0.5 {- Z} {ACG}]
set x [mos nfet_g5v0d10v5 [expr {$x + 0.3}] 2.0 0.5 {ACG -} {Z}]
set x [mos nfet_g5v0d10v5 [expr {$x - 1.08 + 0.79}] 2.0 0.5 {- VRBB} {RSB}]
set x [mos nfet_g5v0d10v5 [expr {$x + 0.3}] 1.0 0.5 {STG VSS} {ACG}]
set x [mos nfet_g5v0d10v5 [expr {$x + 0.3}] 1.0 0.5 {VSS M} {STG}]
set x [mos nfet_g5v0d10v5 [expr {$x + 0.3}] 2.0 0.5 {VFBB M VFBB M VFBB M} {ACG ACG ACG ACG ACG}]
set x [mos_along nfet_g5v0d10v5 [expr {$x + 0.3}] 4.0 0.5 M PWAT ACG]
set x [mos nfet_g5v0d10v5 [expr {$x + 0.55}] 2.0 0.5 {VRBB PWAT VRBB} {STG STG}]
set x [tap mvpsd mvpsc VRBB [expr {$x + 0.39}] 2.0]
set x [mos nfet_g5v0d10v5 [expr {$x + 0.39}] 1.5 0.5 {VRBB PWDT VRBB} {STG STG}]
set x [mos_along nfet_g5v0d10v5 [expr {$x + 0.3}] 4.0 0.5 VSS PWDT ACG]

# m3 tracks, each from its first to its last terminal
dict for {net xs} $pins {
    set yt [dict get $tracks $net]
    r m3 [expr {[tcl::mathfunc::min {*}$xs] - 0.165}] [expr {$yt - 0.165}] [expr {[tcl::mathfunc::max {*}$xs] + 0.165}] [expr {$yt + 0.165}]
}

# supplies of the controller to the cells' rails
foreach {net xr yr} [list VSS -0.9 0.14 VDD -0.4 1.225] {
    set yt [dict get $tracks $net]
    r m3 [expr {[tcl::mathfunc::max {*}[dict get $pins $net]]}] [expr {$yt - 0.165}] [expr {$xr + 0.165}] [expr {$yt + 0.165}]
    via2_at $xr $yt
    r m2 [expr {$xr - 0.1}] $yt [expr {$xr + 0.1}] $yr
    via1_at $xr $yr
}
r m1 -1.1 [lindex $vss_rail 0] -0.6 [lindex $vss_rail 1]

foreach net {RS VFBB VRBB PWAT PWDT} {
    tag $net m3 [expr {[lindex [dict get $pins $net] 0]}] [dict get $tracks $net]
}

# deep n-well with its n-well ring
set dnw_right [expr {$cells_right + 1.03}]
set dnw_bottom -1.79
set dnw_top 4.13
r dnwell $dnw_left $dnw_bottom $dnw_right $dnw_top
r nwell [expr {$dnw_left - 0.4}] [expr {$dnw_bottom - 0.4}] [expr {$dnw_right + 0.4}] [expr {$dnw_bottom + 1.03}]
r nwell [expr {$dnw_left - 0.4}] [expr {$dnw_top - 1.03}] [expr {$dnw_right + 0.4}] [expr {$dnw_top + 0.4}]
r nwell [expr {$dnw_left - 0.4}] [expr {$dnw_bottom - 0.4}] [expr {$dnw_left + 1.03}] [expr {$dnw_top + 0.4}]
r nwell [expr {$dnw_right - 1.03}] [expr {$dnw_bottom - 0.4}] [expr {$dnw_right + 0.4}] [expr {$dnw_top + 0.4}]
r nwell [expr {$cells_start - 0.84}] [expr {$dnw_bottom}] $cells_start [expr {$dnw_top}]

foreach {net range} [list VSS $vss_rail PWD $pwd_strap VDD $vdd_rail PWA $pwa_strap WL $wl_strap] {
    tag $net m1 0.5 [expr {([lindex $range 0] + [lindex $range 1]) / 2}]
}

file mkdir [file dirname $output]
select top cell
gds write $output
quit -noprompt
