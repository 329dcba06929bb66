# DEVICE SIZES
# W is the total width, as in the schematic; each finger is W/nf wide.
set switch_w 170;   set switch_nf 34;  set switch_l 0.15
set small_w 50;     set small_nf 10    ;# small switch segment
set cascode_w 700;  set cascode_nf 70; set cascode_l 0.5
set trim_w 6.92;    set trim_l 6.92
set bleed_w 0.35;   set bleed_l 22
set feed_w 1;       set feed_l 6
set ref_hv_w 8;     set ref_hv_l 0.5
set ref_lv_w 8;     set ref_lv_l 0.5
set bypass_w 35.2;  set bypass_l 35.2; set bypass_nx 2;    set bypass_ny 2
set pre_p_w 42;     set pre_p_nf 10;   set pre_p_l 0.15
set pre_n_w 16;     set pre_n_nf 4;    set pre_n_l 0.15
set seg_p_w 1;      set seg_p_l 0.15
set seg_n_w 36;     set seg_n_nf 9;    set seg_n_l 0.15
set out_p_w 102;    set out_p_nf 24;   set out_p_l 0.18
set out_n_w 21;     set out_n_nf 5;    set out_n_l 0.15
set small_pre_p_w 12; set small_pre_p_nf 3; set small_pre_p_l 0.15
set small_pre_n_w 6;  set small_pre_n_l 0.15
set small_out_p_w 24; set small_out_p_nf 6; set small_out_p_l 0.18
set small_out_n_w 5;  set small_out_n_l 0.15
set pass_n_w 2;     set pass_n_l 0.15
set pass_p_w 4;     set pass_p_l 0.18
set pull_n_w 1;     set pull_n_l 0.15
set control_n_w 4;  set control_n_l 0.18
set control_p_w 0.42; set control_p_l 0.15
set gclamp_w 16;    set gclamp_nf 4;   set gclamp_l 0.15
set sclamp_w 4;     set sclamp_l 0.15  ;# small segment's gate clamp
set header_w 24;    set header_nf 6;   set header_l 0.18
set first_p_w 7.2;  set first_p_nf 2;  set first_p_l 0.15
set first_n_w 3;    set first_n_l 0.15
set second_p_w 19;  set second_p_nf 5; set second_p_l 0.18
set second_n_w 6;   set second_n_l 0.15
set decap_w 100;    set decap_nf 5;    set decap_l 2.5

# SPACING
set stripe 1.0        ;# metal3 stripe over the switch and cascode rows
set stripe_pitch 1.6
set hv_gap 2.0        ;# thin-oxide to thick-oxide wells
set gap 1.5           ;# between other devices
set bus 2.0           ;# drain bus height
set side_gap 2.6      ;# between devices side by side, clear of their gate links
set keepout 48.0      ;# sequencer square at the lower right corner
set pre_gap 2.0       ;# pull-down to driver_pre
set pair_gap 1.8      ;# within each inverter of driver_pre
set lead_gap 3.4      ;# between its inverters, for the enable leads
set link_gap 1.2      ;# between devices whose facing gate links are one net
set driver_right 14.705 ;# right edge of driver_out's rows; the keep-out starts 1.78 um east of it

set ports {rf_in drain bias_en gate_en drive_en seg_en vdd_aux vdd_drv vss gate gate_small cg mid trim drv_in}

# A leftover pa_core.mag would be loaded and painted over.
file delete -force pa_core.mag
load pa_core -silent
snap internal
set bars {}

# DRAWING HELPERS
proc u {x} { return [expr {int(round($x * 200.0))}] }
proc min {a b} { expr {$a < $b ? $a : $b} }
proc max {a b} { expr {$a > $b ? $a : $b} }

proc rect {layer x0 y0 x1 y1} {
    box values [u [min $x0 $x1]] [u [min $y0 $y1]] [u [max $x0 $x1]] [u [max $y0 $y1]]
    paint $layer
}

# metal that later straps of the same net may land on
proc bar {net layer x0 y0 x1 y1} {
    global bars
    rect $layer $x0 $y0 $x1 $y1
    lappend bars [list $net $layer [min $x0 $x1] [min $y0 $y1] [max $x0 $x1] [max $y0 $y1]]
}

# Metal of one net, with a via array wherever it crosses metal of the same
# net one layer down.
set below {metal2 metal1 metal3 metal2 metal4 metal3 metal5 metal4}
set cut {metal2 via1 metal3 via2 metal4 via3 metal5 via4}
set cutmin {via1 0.26 via2 0.28 via3 0.32 via4 1.18}
proc strap {net layer x0 y0 x1 y1} {
    global bars below cut cutmin
    bar $net $layer $x0 $y0 $x1 $y1
    set via [dict get $cut $layer]
    set size [dict get $cutmin $via]
    set inset [expr {$layer eq "metal5" ? 0.2 : 0.06}]
    foreach b $bars {
        lassign $b n l bx0 by0 bx1 by1
        if {$n ne $net || $l ne [dict get $below $layer]} continue
        set ix0 [expr {[max $bx0 [min $x0 $x1]] + $inset}]
        set iy0 [expr {[max $by0 [min $y0 $y1]] + $inset}]
        set ix1 [expr {[min $bx1 [max $x0 $x1]] - $inset}]
        set iy1 [expr {[min $by1 [max $y0 $y1]] - $inset}]
        if {$ix1 - $ix0 >= $size - 1e-6 && $iy1 - $iy0 >= $size - 1e-6} {
            rect $via $ix0 $iy0 $ix1 $iy1
        }
    }
}

proc pin {net layer x0 y0 x1 y1} {
    global ports
    box values [u [min $x0 $x1]] [u [min $y0 $y1]] [u [max $x0 $x1]] [u [max $y0 $y1]]
    label $net c $layer
    port make [expr {[lsearch $ports $net] + 1}]
}

# DEVICE GENERATION
# The generated cell is written out and read back, so the straps follow the
# finger pitch and contact places that the generator chose.
proc pcell {kind args} {
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$kind scratch {*}$args
    select cell scratch
    set def [instance list celldef scratch]
    delete
    writeall force $def
    set geo [dict create def $def strips {} gtop {} gbot {} sides {} heads {} plates {} m4 {} cuts {}]
    set file [open $def.mag]
    set layer ""
    foreach line [split [read $file] \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {![regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> a b c d]} continue
        set r [list [expr {$a / 200.0}] [expr {$b / 200.0}] [expr {$c / 200.0}] [expr {$d / 200.0}]]
        lassign $r x0 y0 x1 y1
        switch -regexp -- $layer {
            {^(mv)?[np]diffc$} {
                dict lappend geo strips [expr {($x0 + $x1) / 2.0}]
                dict set geo sd [list $y0 $y1]
            }
            {^polycont$} {
                if {$y0 > 0} {dict lappend geo gtop $r} else {dict lappend geo gbot $r}
            }
            {subdiffcont$} {
                if {$y1 - $y0 > $x1 - $x0} {dict lappend geo sides $r}
            }
            {^(nwell|pwell)$} {dict set geo well $r}
            {^xpolycontact$} {dict lappend geo heads $r}
            {^mimcapcontact$} {dict lappend geo plates $r}
            {^via3$} {dict lappend geo cuts $r}
            {^metal4$} {dict lappend geo m4 $r}
            {^metal3$} {
                if {![dict exists $geo well]} {dict set geo well $r}
                lassign [dict get $geo well] wx0 wy0 wx1 wy1
                dict set geo well [list [min $wx0 $x0] [min $wy0 $y0] [max $wx1 $x1] [max $wy1 $y1]]
            }
        }
    }
    close $file
    dict set geo strips [lsort -real -unique [dict get $geo strips]]
    return $geo
}

proc width {geo} { lassign [dict get $geo well] x0 y0 x1 y1; expr {$x1 - $x0} }
proc height {geo} { lassign [dict get $geo well] x0 y0 x1 y1; expr {$y1 - $y0} }

# place a generated cell with its origin at x y, and move its geometry along
proc place {geo name x y} {
    box values 0 0 0 0
    getcell [dict get $geo def] child 0 0 parent [u $x] [u $y]
    identify $name
    set out [dict create name $name]
    set strips {}
    foreach s [dict get $geo strips] {lappend strips [expr {$s + $x}]}
    dict set out strips $strips
    if {[dict exists $geo sd]} {
        lassign [dict get $geo sd] y0 y1
        dict set out sd [list [expr {$y0 + $y}] [expr {$y1 + $y}]]
    }
    foreach key {gtop gbot sides heads plates m4 cuts} {
        set moved {}
        foreach r [dict get $geo $key] {
            lassign $r x0 y0 x1 y1
            lappend moved [list [expr {$x0 + $x}] [expr {$y0 + $y}] [expr {$x1 + $x}] [expr {$y1 + $y}]]
        }
        dict set out $key $moved
    }
    lassign [dict get $geo well] x0 y0 x1 y1
    dict set out well [list [expr {$x0 + $x}] [expr {$y0 + $y}] [expr {$x1 + $x}] [expr {$y1 + $y}]]
    return $out
}

proc mos {kind w nf l args} {
    pcell $kind w [expr {double($w) / $nf}] l $l nf $nf {*}$args
}

# SOURCE, DRAIN, GATE AND GUARD STRAPS OF ONE DEVICE
# Even strips go to net even and odd strips to net odd, each in the way its
# mode says: a metal2 bar over the low or high half of the fingers, or one
# metal2 strip per contact strip leaving the device up or down. A gate row
# that strips cross stays on metal1 and is fed by a metal3 line through
# patches between the strips; any other gate row gets a metal2 bar. Only the
# gate links named in links are drawn, and tie low keeps the ring ties on the
# low half.
proc straps {dev even odd gate bulk {modes {low high}} {reach 0.6} {link 0.6} {links {left right}} {tie full}} {
    set xs [dict get $dev strips]
    lassign [dict get $dev sd] ya yb
    lassign [dict get $dev well] - wy0 - wy1
    set xa [expr {[lindex $xs 0] - 0.16}]
    set xb [expr {[lindex $xs end] + 0.16}]
    set ym [expr {($ya + $yb) / 2.0}]
    set half [dict create low [list [expr {$ya + 0.1}] [expr {$ym - 0.14}]] high [list [expr {$ym + 0.14}] [expr {$yb - 0.1}]]]
    set pitch [expr {[lindex $xs 1] - [lindex $xs 0]}]
    set hw [expr {[max 0.13 [min 0.2 [expr {$pitch - 0.49}]]]}]
    set cross [dict create gtop {} gbot {}]
    set k 0
    foreach x $xs {
        set net [expr {$k % 2 ? $odd : $even}]
        set mode [lindex $modes [expr {$k % 2}]]
        lassign [dict get $half [expr {$mode in {low down} ? "low" : "high"}]] y0 y1
        rect metal1 [expr {$x - 0.13}] [expr {$y0 - 0.03}] [expr {$x + 0.13}] [expr {$y1 + 0.03}]
        rect via1 [expr {$x - 0.13}] $y0 [expr {$x + 0.13}] $y1
        if {$mode eq "up"} {
            bar $net metal2 [expr {$x - $hw}] [expr {$y0 - 0.1}] [expr {$x + $hw}] $wy1
            dict lappend cross gtop $x
        } elseif {$mode eq "down"} {
            bar $net metal2 [expr {$x - $hw}] $wy0 [expr {$x + $hw}] [expr {$y1 + 0.1}]
            dict lappend cross gbot $x
        }
        incr k
    }
    foreach net [list $even $odd] mode $modes {
        if {$mode ni {low high}} continue
        lassign [dict get $half $mode] y0 y1
        bar $net metal2 $xa $y0 $xb $y1
    }

    # guard ring sides
    set sides [dict get $dev sides]
    set xs0 [expr {[lindex [lindex $sides 0] 0] - 0.06}]
    set xs1 [expr {[lindex [lindex $sides end] 2] + 0.06}]
    if {$bulk ne ""} {
        foreach side $sides {
            set x [expr {([lindex $side 0] + [lindex $side 2]) / 2.0}]
            set y1 [expr {$tie eq "low" ? $ym - 0.14 : $yb - 0.1}]
            rect metal1 [expr {$x - 0.13}] [expr {$ya + 0.1}] [expr {$x + 0.13}] $y1
            rect via1 [expr {$x - 0.13}] [expr {$ya + 0.13}] [expr {$x + 0.13}] [expr {$y1 - 0.03}]
            bar $bulk metal2 [expr {$x - 0.25}] [expr {$ya + 0.1}] [expr {$x + 0.25}] $y1
        }
    }
    set left [expr {$xs0 - 0.3 - $link}]
    set right [expr {$xs1 + 0.3 + $link}]

    # gate rows above and below the fingers
    set ends {}
    set lines {}
    foreach key {gtop gbot} dir {1 -1} {
        set pads [dict get $dev $key]
        if {![llength $pads]} continue
        set px0 [tcl::mathfunc::min {*}[lmap p $pads {lindex $p 0}]]
        set px1 [tcl::mathfunc::max {*}[lmap p $pads {lindex $p 2}]]
        set yc [expr {([lindex $pads 0 1] + [lindex $pads 0 3]) / 2.0}]
        if {$px1 - $px0 < 0.26} {
            set xc [expr {($px0 + $px1) / 2.0}]
            set px0 [expr {$xc - 0.13}]
            set px1 [expr {$xc + 0.13}]
        }
        set crossing [dict get $cross $key]
        if {[llength $crossing] && [lindex $crossing 0] > [lindex $xs 0] && [lindex $crossing end] < [lindex $xs end]} {
            # The outer strips stay clear of this row, so the bar is fed at its ends.
            set e0 [expr {[lindex $xs 0] - 0.2}]
            set e1 [expr {[lindex $xs end] + 0.2}]
            rect metal1 $e0 [expr {$yc - 0.13}] $e1 [expr {$yc + 0.13}]
            rect via1 [expr {$e0 + 0.06}] [expr {$yc - 0.13}] [expr {$e0 + 0.32}] [expr {$yc + 0.13}]
            rect via1 [expr {$e1 - 0.32}] [expr {$yc - 0.13}] [expr {$e1 - 0.06}] [expr {$yc + 0.13}]
            bar $gate metal2 $left [expr {$yc - 0.13}] [expr {$e0 + 0.38}] [expr {$yc + 0.13}]
            bar $gate metal2 [expr {$e1 - 0.38}] [expr {$yc - 0.13}] $right [expr {$yc + 0.13}]
            lappend ends [expr {$yc - 0.13}] [expr {$yc + 0.13}]
            set y$key [list [expr {$yc - 0.13}] [expr {$yc + 0.13}]]
            continue
        }
        if {[llength $crossing] > 1} {
            set px0 [min $px0 [expr {([lindex $crossing 0] + [lindex $crossing 1]) / 2.0 - 0.13}]]
            set px1 [max $px1 [expr {([lindex $crossing end-1] + [lindex $crossing end]) / 2.0 + 0.13}]]
        }
        rect metal1 [expr {$px0 - 0.06}] [expr {$yc - 0.13}] [expr {$px1 + 0.06}] [expr {$yc + 0.13}]
        if {[llength $crossing]} {
            foreach x0 [lrange $crossing 0 end-1] x1 [lrange $crossing 1 end] {
                set xm [expr {($x0 + $x1) / 2.0}]
                bar $gate metal2 [expr {$x0 + $hw + 0.14}] [expr {$yc - 0.21}] [expr {$x1 - $hw - 0.14}] [expr {$yc + 0.21}]
                rect via1 [expr {$xm - 0.13}] [expr {$yc - 0.13}] [expr {$xm + 0.13}] [expr {$yc + 0.13}]
            }
            lappend lines [list [expr {$yc - 0.25}] [expr {$yc + 0.25}]]
            lappend ends [expr {$yc - 0.25}] [expr {$yc + 0.25}]
            set y$key [list [expr {$yc - 0.25}] [expr {$yc + 0.25}]]
        } else {
            rect via1 $px0 [expr {$yc - 0.13}] $px1 [expr {$yc + 0.13}]
            set inner [expr {$yc - $dir * 0.13}]
            set outer [expr {$yc + $dir * (0.13 + $reach)}]
            bar $gate metal2 $left $inner [expr {"right" in $links ? $right : $px1 + 0.06}] $outer
            lappend ends $inner $outer
            set y$key [list [min $inner $outer] [max $inner $outer]]
        }
    }
    set ylo [tcl::mathfunc::min {*}$ends]
    set yhi [tcl::mathfunc::max {*}$ends]
    if {"left" in $links} {bar $gate metal2 $left $ylo [expr {$left + $link}] $yhi}
    if {"right" in $links} {bar $gate metal2 [expr {$right - $link}] $ylo $right $yhi}
    foreach line $lines {strap $gate metal3 $left [lindex $line 0] $right [lindex $line 1]}
    set out [dict create xa $xa xb $xb low [dict get $half low] high [dict get $half high] left $left right $right \
        ylo $ylo yhi $yhi sides [list $xs0 $xs1] wy0 $wy0 wy1 $wy1]
    foreach key {gtop gbot} {if {[info exists y$key]} {dict set out $key [set y$key]}}
    return $out
}

# Stripes of alternate nets across a span: the ends and centre carry the first.
# On a narrow device three thinner stripes are used.
proc slots {x0 x1} {
    global stripe stripe_pitch
    set width $stripe
    set pitch $stripe_pitch
    set n [expr {int(floor(($x1 - $x0 - $width) / $pitch)) + 1}]
    if {$n < 3} {
        set n 3
        set width [expr {($x1 - $x0 - 0.6) / 3.0}]
        set pitch [expr {$width + 0.3}]
    }
    if {$n % 2 == 0} {incr n -1}
    set start [expr {($x0 + $x1) / 2.0 - ($n - 1) * $pitch / 2.0}]
    set out {}
    for {set k 0} {$k < $n} {incr k} {
        set x [expr {$start + $k * $pitch}]
        lappend out [list [expr {$x - $width / 2.0}] [expr {$x + $width / 2.0}]]
    }
    return $out
}

# metal3 stripes over one device: the source bar's net on even slots, the
# drain net on odd slots running from y0 to y1. A device too narrow for three
# stripes gets one drain stripe in the middle and one source piece from ring
# side to ring side, which merges with its ties. An empty source leaves its
# bar alone.
proc stripes {s source drain y0 y1} {
    set x0 [expr {[dict get $s xa] + 0.1}]
    set x1 [expr {[dict get $s xb] - 0.1}]
    lassign [dict get $s low] b0 b1
    if {$x1 - $x0 < 1.8} {
        set xc [expr {($x0 + $x1) / 2.0}]
        lassign [dict get $s sides] s0 s1
        if {$source ne ""} {strap $source metal3 [expr {$s0 + 0.05}] [expr {$b0 + 0.1}] [expr {$s1 - 0.05}] [expr {$b1 - 0.1}]}
        strap $drain metal3 [expr {$xc - 0.25}] $y0 [expr {$xc + 0.25}] $y1
        return
    }
    set k 0
    foreach slot [slots $x0 $x1] {
        lassign $slot xl xr
        if {$k % 2} {
            strap $drain metal3 $xl $y0 $xr $y1
        } elseif {$source ne ""} {
            strap $source metal3 $xl [expr {$b0 + 0.1}] $xr [expr {$b1 - 0.1}]
        }
        incr k
    }
}

# bulk ties: metal3 over the guard ring sides, at the source bar's height
proc ties {s bulk {which {0 1}}} {
    lassign [dict get $s low] y0 y1
    foreach k $which {
        set x [lindex [dict get $s sides] $k]
        if {$k == 0} {
            set xc [expr {$x + 0.145}]
            strap $bulk metal3 [expr {$xc - 0.45}] [expr {$y0 + 0.1}] [expr {$xc + 0.2}] [expr {$y1 - 0.1}]
        } else {
            set xc [expr {$x - 0.145}]
            strap $bulk metal3 [expr {$xc - 0.2}] [expr {$y0 + 0.1}] [expr {$xc + 0.45}] [expr {$y1 - 0.1}]
        }
    }
}

# poly resistor head: metal1 widened for a via, then a metal2 bar
proc head {dev index net} {
    set heads [lsort -real -index 1 [dict get $dev heads]]
    lassign [lindex $heads $index] x0 y0 x1 y1
    set xc [expr {($x0 + $x1) / 2.0}]
    rect metal1 [expr {$xc - 0.16}] [expr {$y0 + 0.05}] [expr {$xc + 0.16}] [expr {$y1 - 0.05}]
    rect via1 [expr {$xc - 0.13}] [expr {$y0 + 0.1}] [expr {$xc + 0.13}] [expr {$y1 - 0.1}]
    bar $net metal2 [expr {$xc - 0.3}] [expr {$y0 + 0.07}] [expr {$xc + 0.3}] [expr {$y1 - 0.07}]
    return [list [expr {$xc - 0.3}] [expr {$y0 + 0.07}] [expr {$xc + 0.3}] [expr {$y1 - 0.07}]]
}

# A device too narrow for split bars: drain out to the left on metal2,
# source down and gate up.
proc tiny {dev drain source gate} {
    lassign [dict get $dev strips] x0 x1
    lassign [dict get $dev sd] ya yb
    lassign [dict get $dev well] wx0 wy0 wx1 wy1
    set yc [expr {($ya + $yb) / 2.0}]
    foreach x [list $x0 $x1] {
        rect metal1 [expr {$x - 0.13}] [expr {$yc - 0.16}] [expr {$x + 0.13}] [expr {$yc + 0.16}]
        rect via1 [expr {$x - 0.13}] [expr {$yc - 0.13}] [expr {$x + 0.13}] [expr {$yc + 0.13}]
    }
    rect metal2 [expr {$wx0 - 0.4}] [expr {$yc - 0.16}] [expr {$x0 + 0.13}] [expr {$yc + 0.16}]
    bar $drain metal2 [expr {$wx0 - 1.0}] [expr {$yc - 1.2}] [expr {$wx0 - 0.4}] [expr {$yc + 0.3}]
    rect metal2 [expr {$x1 - 0.13}] [expr {$wy0 - 0.4}] [expr {$x1 + 0.13}] [expr {$yc + 0.16}]
    bar $source metal2 [expr {$x1 - 0.3}] [expr {$wy0 - 1.0}] [expr {$x1 + 0.3}] [expr {$wy0 - 0.4}]
    foreach pad [dict get $dev gbot] {
        lassign $pad px0 py0 px1 py1
        rect metal1 [expr {$px0 - 0.1}] [expr {$py0 - 0.04}] [expr {$px1 + 0.1}] [expr {$py1 + 0.04}]
    }
    lassign [lindex [dict get $dev gtop] 0] px0 py0 px1 py1
    set xc [expr {($px0 + $px1) / 2.0}]
    set pc [expr {($py0 + $py1) / 2.0}]
    rect metal1 [expr {$xc - 0.19}] [expr {$pc - 0.13}] [expr {$xc + 0.19}] [expr {$pc + 0.13}]
    rect via1 [expr {$xc - 0.13}] [expr {$pc - 0.13}] [expr {$xc + 0.13}] [expr {$pc + 0.13}]
    bar $gate metal2 [expr {$xc - 0.3}] [expr {$pc - 0.13}] [expr {$xc + 0.3}] [expr {$wy1 + 0.6}]
    return [dict create drain [list [expr {$wx0 - 1.0}] [expr {$yc - 1.2}] [expr {$wx0 - 0.4}] [expr {$yc + 0.3}]] \
        source [list [expr {$x1 - 0.3}] [expr {$wy0 - 1.0}] [expr {$x1 + 0.3}] [expr {$wy0 - 0.4}]] \
        gate [list [expr {$xc - 0.3}] [expr {$pc - 0.13}] [expr {$xc + 0.3}] [expr {$wy1 + 0.6}]]]
}

# MIM terminals: the top plate contact, and the bottom plate's via3 strips
proc mim_top {dev} { lindex [dict get $dev plates] 0 }
proc mim_strips {dev} {
    set out {}
    foreach c [dict get $dev cuts] {
        lassign $c x0 y0 x1 y1
        lappend out [list [expr {$x0 - 0.08}] [expr {$y0 - 0.08}] [expr {$x1 + 0.08}] [expr {$y1 + 0.08}]]
    }
    return $out
}

# The kit has one generator for each nominal width of res_high_po; the one
# just below w is stretched to w.
proc res {w l} {
    set kind 0p35
    foreach {nominal name} {0.35 0p35 0.69 0p69 1.41 1p41 2.85 2p85 5.73 5p73} {
        if {$w >= $nominal} {set kind $name}
    }
    pcell res_high_po_$kind w $w l $l wmax $w
}

# GENERATED DEVICES
set g_switch [mos nfet_01v8 $switch_w $switch_nf $switch_l viagl 100 viagr 100]
set g_small [mos nfet_01v8 $small_w $small_nf $switch_l viagl 100 viagr 100]
set g_cascode [mos nfet_g5v0d10v5 $cascode_w $cascode_nf $cascode_l topc 0 viagl 100 viagr 100]
set g_gclamp [mos nfet_01v8 $gclamp_w $gclamp_nf $gclamp_l viagl 100 viagr 100]
set g_sclamp [mos nfet_01v8 $sclamp_w 1 $sclamp_l viagl 100 viagr 100]
set g_out_n [mos nfet_01v8 $out_n_w $out_n_nf $out_n_l viagl 100 viagr 100]
set g_out_p [mos pfet_01v8 $out_p_w $out_p_nf $out_p_l viagl 100 viagr 100]
set g_small_out_n [mos nfet_01v8 $small_out_n_w 1 $small_out_n_l viagl 100 viagr 100]
set g_small_out_p [mos pfet_01v8 $small_out_p_w $small_out_p_nf $small_out_p_l viagl 100 viagr 100]
set g_pre_n [mos nfet_01v8 $pre_n_w $pre_n_nf $pre_n_l viagl 100 viagr 100]
set g_pre_p [mos pfet_01v8 $pre_p_w $pre_p_nf $pre_p_l viagl 100 viagr 100]
set g_seg_n [mos nfet_01v8 $seg_n_w $seg_n_nf $seg_n_l viagl 100 viagr 100]
set g_seg_p [mos pfet_01v8 $seg_p_w 1 $seg_p_l viagl 100 viagr 100]
set g_small_pre_n [mos nfet_01v8 $small_pre_n_w 1 $small_pre_n_l viagl 100 viagr 100]
set g_small_pre_p [mos pfet_01v8 $small_pre_p_w $small_pre_p_nf $small_pre_p_l viagl 100 viagr 100]

proc centre {d} { lassign [dict get $d well] x0 - x1 -; expr {($x0 + $x1) / 2.0} }
proc bottom {devs} { tcl::mathfunc::min {*}[lmap d $devs {lindex [dict get $d well] 1}] }

# a generated cell with its well's left edge at x, and its top, bottom or middle at y
proc put {g name x y {align top}} {
    lassign [dict get $g well] wx0 wy0 wx1 wy1
    set ref [dict get [dict create top $wy1 bottom $wy0 middle [expr {($wy0 + $wy1) / 2.0}]] $align]
    place $g $name [expr {$x - $wx0}] [expr {$y - $ref}]
}

# SWITCH AND CASCODE
# The switch row holds, from left to right, the small segment's clamp, the
# small segment, the main segment's clamp and the main segment, centred on
# y = 0, with every source on one vss plate. The main segment sits over its
# output inverter at the right of driver_out's rows. Each clamp's drain bar
# runs on into its segment's left gate link.
# The cascode sits one hv_gap above the switch row, centred on x = 0. Mid
# leaves both segments and the cascode on metal2 strips into the mid bus
# between them, and the drain leaves the cascode upwards into the drain bus
# on top, so the two nets never run side by side over the fingers. The
# cascode gate is contacted on the mid side only, which keeps cg off the drain.
set main_left [expr {$driver_right - [width $g_out_p] - $side_gap - [width $g_out_n]}]
set x [expr {($main_left + $driver_right + [width $g_switch]) / 2.0}]
set placed {}
foreach g [list $g_switch $g_gclamp $g_small $g_sclamp] name {xswitch xgclamp xswitch_small xsclamp} {
    set x [expr {$x - [width $g]}]
    lappend placed [put $g $name $x 0 middle]
    set x [expr {$x - $side_gap}]
}
lassign $placed d_switch d_gclamp d_small d_sclamp
lassign [dict get $g_switch well] - sy0 - sy1
lassign [dict get $g_cascode well] - cy0 - cy1
set sw [straps $d_switch vss mid gate vss {low up}]
set sw_small [straps $d_small vss mid gate_small vss {low up}]
set s_gclamp [straps $d_gclamp vss gate main_clamp vss {low high} 0.6 0.6 left low]
set s_sclamp [straps $d_sclamp vss gate_small gate_clamp vss {low high} 0.6 0.6 {} low]
foreach s [list $s_sclamp $s_gclamp] segment [list $sw_small $sw] net {gate_small gate} {
    lassign [dict get $s high] y0 y1
    bar $net metal2 [dict get $s xb] $y0 [expr {[dict get $segment left] + 0.6}] $y1
}
set d_cas [place $g_cascode xcascode 0 [expr {$sy1 + $hv_gap - $cy0}]]
set cas [straps $d_cas mid drain cg vss {down up}]

set mid_bus [list [expr {[dict get $sw wy1] - 0.2}] [expr {[dict get $cas wy0] + 0.2}]]
set drain_bus [list [expr {[dict get $cas wy1] - 1.0}] [expr {[dict get $cas wy1] - 1.0 + $bus}]]
set xa [min [dict get $sw_small xa] [dict get $cas xa]]
set xb [max [dict get $sw xb] [dict get $cas xb]]
lassign $mid_bus y0 y1
strap mid metal2 $xa $y0 $xb $y1
strap mid metal3 $xa [expr {$y0 + 0.1}] $xb [expr {$y1 - 0.1}]
lassign $drain_bus y0 y1
foreach x [lmap {a b} [dict get $d_cas strips] {set b}] {
    if {$x ne ""} {bar drain metal2 [expr {$x - 0.2}] $y0 [expr {$x + 0.2}] $y1}
}
foreach layer {metal3 metal4} {strap drain $layer [dict get $cas xa] $y0 [dict get $cas xb] $y1}

# sources of the whole switch row on metal3 and metal4 over their bars
lassign [dict get $sw low] y0 y1
set x0 [lindex [dict get $s_sclamp sides] 0]
set x1 [lindex [dict get $sw sides] 1]
foreach layer {metal3 metal4} {strap vss $layer [expr {$x0 - 0.6}] $y0 [expr {$x1 + 0.6}] $y1}

# cascode guard ring down to the switch source plate on metal4
lassign [dict get $cas sides] x0 x1
lassign [dict get $cas low] - y1
lassign [dict get $cas high] - y2
strap vss metal4 [expr {$x0 - 0.6}] $y0 [expr {$x1 + 0.6}] [lindex [dict get $sw low] 1]
foreach x [list [expr {$x0 + 0.145}] [expr {$x1 - 0.145}]] {
    strap vss metal3 [expr {$x - 0.3}] [expr {[lindex [dict get $cas gbot] 1] + 0.3}] [expr {$x + 0.3}] [expr {$y2 - 0.1}]
    strap vss metal4 [expr {$x - 0.3}] $y0 [expr {$x + 0.3}] $y1
}

# cascode gate column, left of the link to clear the guard ring tie
set cg_x0 [expr {[dict get $cas left] - 0.4}]

# DRIVER OUTPUT HALF
# Row one holds the output inverters under the switch row: the small one's
# pfet and nfet under the small segment and the main one's nfet and pfet
# under the main segment. The small pair is bottom-aligned, so that one line
# reaches both gates. Row two holds every device on drv_mid, bottom-aligned
# on one gate bar: the small first inverter's pfet and nfet and the NAND's
# input nfet and pfet, then the NAND's seg_en pfet. The NAND's seg_en nfet
# sits in row three under its input nfet. A vss column rises through the
# nfets from the bottom bar to the switch row's plate.
set row1_top [expr {$sy0 - $gap}]
set small_bottom [expr {$row1_top - [height $g_small_out_n]}]
set x $driver_right
set placed {}
foreach g [list $g_out_p $g_out_n $g_small_out_n $g_small_out_p] name {xout_p xout_n xsmall_out_n xsmall_out_p} \
    align {top top bottom bottom} space [list $side_gap $side_gap $link_gap 0] {
    set x [expr {$x - [width $g]}]
    lappend placed [put $g $name $x [expr {$align eq "top" ? $row1_top : $small_bottom}] $align]
    set x [expr {$x - $space}]
}
lassign $placed d_out_p d_out_n d_small_out_n d_small_out_p
set s_out_n [straps $d_out_n vss gate dmid vss]
set s_out_p [straps $d_out_p vdd_drv gate dmid vdd_drv]
set s_small_out_n [straps $d_small_out_n vss gate_small mid_small vss]
set s_small_out_p [straps $d_small_out_p vdd_drv gate_small mid_small vdd_drv]

set row2 [list $g_small_pre_p $g_small_pre_n $g_pre_n $g_pre_p]
set row2_top [expr {[bottom $placed] - $gap}]
set row2_bottom [expr {$row2_top - [tcl::mathfunc::max {*}[lmap g $row2 {height $g}]]}]
set x [expr {[centre $d_small_out_n] - [width $g_small_pre_p] / 2.0}]
set placed {}
foreach g $row2 name {xsmall_pre_p xsmall_pre_n xpre_n xpre_p} {
    lappend placed [put $g $name $x $row2_bottom bottom]
    set x [expr {$x + [width $g] + $link_gap}]
}
lassign $placed d_small_pre_p d_small_pre_n d_pre_n d_pre_p
set d_seg_p [put $g_seg_p xseg_p [expr {[lindex [dict get $d_pre_p well] 2] + $side_gap}] $row2_top]
set x [expr {[lindex [dict get $d_pre_n well] 2] - [width $g_seg_n]}]
set d_seg_n [put $g_seg_n xseg_n $x [expr {$row2_bottom - $gap}]]
set s_small_pre_p [straps $d_small_pre_p vdd_drv mid_small drv_mid vdd_drv]
set s_small_pre_n [straps $d_small_pre_n vss mid_small drv_mid vss]
set s_pre_n [straps $d_pre_n nand_tail dmid drv_mid vss]
set s_pre_p [straps $d_pre_p vdd_drv dmid drv_mid vdd_drv {low high} 0.6 0.6 left]
set s_seg_n [straps $d_seg_n vss nand_tail seg_en vss {low high} 0.6 0.6 right low]

# output stripes up to the segments' gate bars, and a gate line of each
# segment between the rows; the small nfet sits under the main clamp, so its
# stripe ends on the line
set gate_top [lindex [dict get $sw gbot] 1]
set line [list [expr {$row1_top + 0.3}] [expr {$row1_top + $gap - 0.3}]]
stripes $s_out_n vss gate [lindex [dict get $s_out_n high] 0] $gate_top
stripes $s_out_p vdd_drv gate [lindex [dict get $s_out_p high] 0] $gate_top
stripes $s_small_out_p vdd_drv gate_small [lindex [dict get $s_small_out_p high] 0] [lindex [dict get $sw_small gbot] 1]
stripes $s_small_out_n vss gate_small [lindex [dict get $s_small_out_n high] 0] [lindex $line 1]
strap gate metal3 [dict get $s_out_n xa] [lindex $line 0] [dict get $s_out_p xb] [lindex $line 1]
strap gate_small metal3 [dict get $s_small_out_p xa] [lindex $line 0] [dict get $s_small_out_n xb] [lindex $line 1]

# first stages into the output gates
# The input nfet's source bar is nand_tail, so its stripes are the drain's
# alone, and its ring is tied on the left only.
stripes $s_pre_n "" dmid [lindex [dict get $s_pre_n high] 0] [lindex [dict get $s_out_n gbot] 1]
stripes $s_pre_p vdd_drv dmid [lindex [dict get $s_pre_p high] 0] [lindex [dict get $s_out_p gbot] 1]
stripes $s_small_pre_p vdd_drv mid_small [lindex [dict get $s_small_pre_p high] 0] [lindex [dict get $s_small_out_n gbot] 1]
stripes $s_small_pre_n vss mid_small {*}[dict get $s_small_pre_n high]
set y0 [max [lindex [dict get $s_small_pre_p high] 0] [lindex [dict get $s_small_pre_n high] 0]]
set y1 [min [lindex [dict get $s_small_pre_p high] 1] [lindex [dict get $s_small_pre_n high] 1]]
strap mid_small metal3 [dict get $s_small_pre_p xa] [expr {$y0 + 0.1}] [dict get $s_small_pre_n xb] [expr {$y1 - 0.1}]
lassign [dict get $s_out_n gbot] y0 y1
strap dmid metal3 [dict get $s_out_n left] $y0 [dict get $s_out_p right] $y1
lassign [dict get $s_small_out_n gbot] y0 y1
strap mid_small metal3 [dict get $s_small_out_p left] $y0 [dict get $s_small_out_n right] $y1
lassign [dict get $s_pre_n gbot] y0 y1
bar drv_mid metal2 [dict get $s_small_pre_p left] $y0 [dict get $s_pre_p xb] $y1

# nand_tail: a piece over the input nfet's source bar, clear of its ring
# tie, down onto the seg_en nfet's drain bar
lassign [dict get $s_pre_n low] y0 y1
lassign [dict get $s_seg_n high] y2 y3
set xc [centre $d_pre_n]
strap nand_tail metal3 [expr {[dict get $s_pre_n xa] + 0.4}] [expr {$y0 + 0.1}] [expr {[dict get $s_pre_n xb] - 0.4}] [expr {$y1 - 0.1}]
strap nand_tail metal3 [expr {[dict get $s_seg_n xa] + 0.1}] [expr {$y2 + 0.1}] [expr {[dict get $s_seg_n xb] - 0.1}] [expr {$y3 - 0.1}]
strap nand_tail metal3 [expr {$xc - 0.3}] [expr {$y3 - 0.1}] [expr {$xc + 0.3}] [expr {$y0 + 0.1}]
lassign [dict get $s_seg_n low] y0 y1
strap vss metal3 [expr {[dict get $s_seg_n xa] + 0.1}] [expr {$y0 + 0.1}] [expr {[dict get $s_seg_n xb] - 0.1}] [expr {$y1 - 0.1}]

# seg_en pfet, too short for split bars: drain out to the left and up to
# the dmid line, source onto its ring on metal1, gate down to seg_en
lassign [dict get $d_seg_p strips] xd xs
lassign [dict get $d_seg_p sd] ya yb
lassign [dict get $d_seg_p well] wx0
set yc [expr {($ya + $yb) / 2.0}]
foreach x [list $xd $xs] {
    rect metal1 [expr {$x - 0.13}] [expr {$yc - 0.16}] [expr {$x + 0.13}] [expr {$yc + 0.16}]
}
rect via1 [expr {$xd - 0.13}] [expr {$yc - 0.13}] [expr {$xd + 0.13}] [expr {$yc + 0.13}]
rect metal2 [expr {$wx0 - 0.4}] [expr {$yc - 0.16}] [expr {$xd + 0.13}] [expr {$yc + 0.16}]
bar dmid metal2 [expr {$wx0 - 1.0}] [expr {$yc - 0.3}] [expr {$wx0 - 0.4}] [expr {$yc + 0.3}]
strap dmid metal3 [expr {$wx0 - 1.0}] [expr {$yc - 0.3}] [expr {$wx0 - 0.4}] [lindex [dict get $s_out_n gbot] 1]
lassign [lindex [dict get $d_seg_p sides] end] rx0 - rx1
set xr [expr {($rx0 + $rx1) / 2.0}]
rect metal1 [expr {$xs - 0.115}] [expr {$yc - 0.15}] [expr {$xr + 0.13}] [expr {$yc + 0.15}]
rect metal1 [expr {$xr - 0.13}] [expr {$ya + 0.1}] [expr {$xr + 0.13}] [expr {$yb - 0.1}]
rect via1 [expr {$xr - 0.13}] [expr {$ya + 0.13}] [expr {$xr + 0.13}] [expr {$yb - 0.13}]
bar vdd_drv metal2 [expr {$xr - 0.25}] [expr {$ya + 0.1}] [expr {$xr + 0.25}] [expr {$yb - 0.1}]
strap vdd_drv metal3 [expr {$xr - 0.25}] [expr {$ya + 0.1}] [expr {$xr + 0.25}] [expr {$yb - 0.1}]
lassign [lindex [dict get $d_seg_p gbot] 0] gx0 gy0 gx1 gy1
set gx [expr {($gx0 + $gx1) / 2.0}]
set gy [expr {($gy0 + $gy1) / 2.0}]
rect metal1 [expr {$gx - 0.19}] [expr {$gy - 0.13}] [expr {$gx + 0.19}] [expr {$gy + 0.13}]
rect via1 [expr {$gx - 0.13}] [expr {$gy - 0.13}] [expr {$gx + 0.13}] [expr {$gy + 0.13}]
lassign [lindex [dict get $d_seg_p gtop] 0] px0 py0 px1 py1
rect metal1 [expr {$px0 - 0.1}] [expr {$py0 - 0.04}] [expr {$px1 + 0.1}] [expr {$py1 + 0.04}]

# seg_en risers down to the seg_en line from the pfet's gate and the nfet's
# gate link, each as x0, x1 and top
set seg_risers [list [list [expr {$gx - 0.3}] [expr {$gx + 0.3}] [expr {$gy + 0.13}]] \
    [list [expr {[dict get $s_seg_n right] - 0.6}] [dict get $s_seg_n right] [expr {[dict get $s_seg_n ylo] + 0.5}]]]

# supplies of the driver on metal4
# The vss column takes the small first nfet's width, and the plates of the
# nfets beside it reach into it. The small first pfet is tied on its right
# side only, since a left tie would touch the drv_mid track at its link.
foreach s [list $s_out_n $s_out_p $s_small_out_n $s_small_out_p $s_small_pre_n $s_pre_p $s_seg_n] \
    net {vss vdd_drv vss vdd_drv vss vdd_drv vss} {ties $s $net}
ties $s_pre_n vss 0
ties $s_small_pre_p vdd_drv 1
set column_vss [list [expr {[lindex [dict get $s_small_pre_n sides] 0] - 0.6}] [expr {[lindex [dict get $s_small_pre_n sides] 1] + 0.6}]]
lassign [dict get $s_out_n low] y0 y1
strap vss metal4 [lindex $column_vss 0] $y0 [expr {[lindex [dict get $s_out_n sides] 1] + 0.6}] $y1
lassign [dict get $s_small_out_n low] y0 y1
strap vss metal4 [expr {[lindex [dict get $s_small_out_n sides] 0] - 0.1}] $y0 [lindex $column_vss 1] $y1
lassign [dict get $s_pre_n low] y0 y1
strap vss metal4 [lindex $column_vss 0] $y0 [expr {[lindex [dict get $s_pre_n sides] 0] + 0.4}] $y1
lassign [dict get $s_seg_n low] y0 y1
strap vss metal4 [lindex $column_vss 0] $y0 [expr {[lindex [dict get $s_seg_n sides] 1] + 0.2}] $y1
lassign [dict get $s_out_p low] y0 y1
strap vdd_drv metal4 [expr {[lindex [dict get $s_out_p sides] 0] - 0.6}] $y0 [expr {[lindex [dict get $s_out_p sides] 1] + 0.6}] $y1
lassign [dict get $s_pre_p low] y0 y1
lassign [dict get $s_pre_p sides] x0 x1
strap vdd_drv metal4 [expr {$x0 - 0.6}] $y0 [expr {$x1 + 0.6}] [lindex [dict get $s_out_p low] 1]
# on to the seg_en pfet's ring tie
strap vdd_drv metal4 $x1 $y0 [expr {$xr + 0.3}] $y1
strap vdd_drv metal4 [expr {$xr - 0.3}] $y0 [expr {$xr + 0.3}] [expr {$yb - 0.1}]

# small pfets: the first one's plate up beside it onto the output one's
lassign [dict get $s_small_pre_p low] y0 y1
lassign [dict get $s_small_pre_p sides] x0 x1
lassign [dict get $s_small_out_p low] y2 y3
strap vdd_drv metal4 [expr {$x0 - 0.9}] $y0 [expr {$x1 + 0.2}] $y1
strap vdd_drv metal4 [expr {$x0 - 0.9}] $y0 $x0 $y3
strap vdd_drv metal4 [expr {[lindex [dict get $s_small_out_p sides] 0] - 0.6}] $y2 $x0 $y3

# BIAS AND CLAMP DEVICES
set g_ref_hv [mos nfet_g5v0d10v5 $ref_hv_w 1 $ref_hv_l viagl 100 viagr 100]
set g_ref_lv [mos nfet_01v8 $ref_lv_w 1 $ref_lv_l viagl 100 viagr 100]
set g_feed [res $feed_w $feed_l]
set g_header [mos pfet_01v8 $header_w $header_nf $header_l viagl 100 viagr 100]
set g_pass_p [mos pfet_01v8 $pass_p_w 1 $pass_p_l viagl 100 viagr 100]
set g_pass_n [mos nfet_01v8 $pass_n_w 1 $pass_n_l viagr 100]
set g_pull [mos nfet_01v8 $pull_n_w 1 $pull_n_l viagr 100]
set g_control_n [mos nfet_01v8 $control_n_w 1 $control_n_l viagl 100 viagr 100]
set g_control_p [mos pfet_01v8 $control_p_w 1 $control_p_l viagl 100 viagr 100 topc 0]

# The zone left of the column is filled from the top down, each row
# right-aligned against the column.
set column_left [tcl::mathfunc::min $cg_x0 {*}[lmap s [list $s_sclamp $cas $s_small_out_p $s_small_pre_p] {dict get $s left}]]
set zone_right [expr {$column_left - $side_gap}]
proc row {geos names top right} {
    global side_gap
    set out {}
    set x $right
    set half [expr {[tcl::mathfunc::max {*}[lmap g $geos {height $g}]] / 2.0}]
    foreach g [lreverse $geos] name [lreverse $names] {
        lassign [dict get $g well] wx0 wy0 wx1 wy1
        set out [linsert $out 0 [place $g $name [expr {$x - $wx1}] [expr {$top - $half - ($wy0 + $wy1) / 2.0}]]]
        set x [expr {$x - ($wx1 - $wx0) - $side_gap}]
    }
    return $out
}
# diode pair, side by side
set ref_top [dict get $cas wy1]
lassign [row [list $g_ref_lv $g_ref_hv] {xref_lv xref_hv} $ref_top $zone_right] d_ref_lv d_ref_hv
set s_ref_lv [straps $d_ref_lv vss ref ref vss]
set s_ref_hv [straps $d_ref_hv ref cg cg vss {high low}]
lassign [dict get $s_ref_lv high] y0 y1
lassign [dict get $s_ref_hv high] y2 y3
# The ref piece is wide metal3, so its neighbours keep 0.4 um away.
strap ref metal3 [dict get $s_ref_lv xa] [expr {[max $y0 $y2] + 0.15}] [dict get $s_ref_hv xb] [min $y1 $y3]
strap ref metal3 [dict get $s_ref_lv xa] [expr {$y0 + 0.15}] [dict get $s_ref_lv xb] [lindex [dict get $s_ref_lv gtop] 1]
strap vss metal3 [dict get $s_ref_lv xa] [expr {[lindex [dict get $s_ref_lv low] 0] + 0.1}] [dict get $s_ref_lv xb] [expr {[lindex [dict get $s_ref_lv low] 1] - 0.1}]
ties $s_ref_lv vss 0

# thick diode ring over to the cascode ring column
ties $s_ref_hv vss 1
lassign [dict get $s_ref_hv low] y0 y1
set x [expr {[lindex [dict get $s_ref_hv sides] 1] - 0.345}]
strap vss metal4 $x [expr {$y0 + 0.1}] [expr {[lindex [dict get $cas sides] 0] + 0.445}] [min [expr {$y1 - 0.1}] [lindex [dict get $cas low] 1]]

# feed resistor under the thick diode, header under the resistor
set feed_top [expr {[bottom [list $d_ref_lv $d_ref_hv]] - $gap}]
set d_feed [place $g_feed xfeed [centre $d_ref_hv] [expr {$feed_top - [lindex [dict get $g_feed well] 3]}]]
set feed_cg [head $d_feed 1 cg]
set feed_bias [head $d_feed 0 bias_top]
strap cg metal3 [dict get $s_ref_hv xa] [lindex $feed_cg 1] [dict get $s_ref_hv xb] [expr {[lindex [dict get $s_ref_hv low] 1] - 0.1}]

set header_top [expr {[bottom [list $d_feed]] - $gap}]
lassign [row [list $g_header] {xheader} $header_top $zone_right] d_header
set s_header [straps $d_header vdd_aux bias_top bias_en_b vdd_aux]
stripes $s_header vdd_aux bias_top [lindex [dict get $s_header high] 0] [lindex $feed_bias 3]
strap bias_top metal3 [min [dict get $s_header xa] [lindex $feed_bias 0]] [lindex $feed_bias 1] \
    [max [dict get $s_header xb] [lindex $feed_bias 2]] [lindex $feed_bias 3]
ties $s_header vdd_aux
lassign [dict get $s_header low] y0 y1
strap vdd_aux metal4 [expr {[lindex [dict get $s_header sides] 0] - 0.6}] $y0 [expr {[lindex [dict get $s_header sides] 1] + 0.6}] $y1
set vdd_pin [list [expr {[lindex [dict get $s_header sides] 0] - 0.6}] $y0 [expr {[lindex [dict get $s_header sides] 1] + 0.6}] $y1]

# input pass gate and drv_in pull-down
# The pass pfet's n-well and ring are on rf_in, so its gate row is pass_gate
# with a link on the left only, clear of the rf_in and drv_in lines.
set clamp_top [expr {[bottom [list $d_header]] - $gap}]
lassign [row [list $g_pass_p $g_pass_n $g_pull] {xpass_p xpass_n xpull} $clamp_top $zone_right] d_pass_p d_pass_n d_pull
set s_pass_p [straps $d_pass_p drv_in rf_in pass_gate "" {low high} 0.6 0.6 left]
set s_pass_n [straps $d_pass_n rf_in drv_in in_pass "" {high low}]
set s_pull [tiny $d_pull drv_in vss in_clamp]

# The ring is tied on its right side over the rf_in half only, which keeps
# rf_in metal off drv_in's bar and the gate link.
lassign [lindex [dict get $d_pass_p sides] end] x0 - x1
set x [expr {($x0 + $x1) / 2.0}]
lassign [dict get $s_pass_p high] y0 y1
rect metal1 [expr {$x - 0.13}] $y0 [expr {$x + 0.13}] $y1
rect via1 [expr {$x - 0.13}] [expr {$y0 + 0.03}] [expr {$x + 0.13}] [expr {$y1 - 0.03}]
bar rf_in metal2 [expr {$x - 0.25}] $y0 [expr {$x + 0.25}] $y1
foreach net {rf_in drv_in} key {high low} {
    lassign [dict get $s_pass_p $key] y0 y1
    lassign [dict get $s_pass_n $key] y2 y3
    set x1 [dict get $s_pass_n xb]
    if {$net eq "drv_in"} {set x1 [lindex [dict get $s_pull drain] 2]}
    if {$key eq "high"} {set y0 [expr {[max $y0 $y2] + 0.25}]; set y1 [min $y1 $y3]} \
        else {set y0 [max $y0 $y2]; set y1 [expr {[min $y1 $y3] - 0.25}]}
    set x0 [expr {[dict get $s_pass_p xa] + 0.15}]
    strap $net metal3 $x0 $y0 $x1 $y1
    set ${net}_pin [list $x0 $y0 $x1 $y1]
}

# in_clamp line over the pull-down's gate, on to the enable inverters
lassign [dict get $s_pass_p gtop] y0 y1
lassign [dict get $s_pull gate] x0 - x1 y2
bar in_clamp metal2 $x0 [expr {$y2 - 0.1}] $x1 $y1
strap in_clamp metal3 $x0 $y0 $x1 $y1
set in_clamp_pin [list $x0 $y0 $x1 $y1]

# pass nfet and pull-down rings to the pull-down source on metal1, under the
# gate bars and drain straps that box in their ring sides
lassign [dict get $s_pull source] x0 y0 x1 y1
set xc [expr {($x0 + $x1) / 2.0}]
set sides [list [lindex [dict get $d_pass_n sides] end] [lindex [dict get $d_pull sides] end]]
set xn [expr {([lindex $sides 0 0] + [lindex $sides 0 2]) / 2.0}]
set xp [expr {([lindex $sides 1 0] + [lindex $sides 1 2]) / 2.0}]
rect metal1 [expr {$xn - 0.13}] $y0 [expr {$xp + 0.13}] [expr {$y0 + 0.36}]
foreach x [list $xn $xp] side $sides {
    rect metal1 [expr {$x - 0.13}] $y0 [expr {$x + 0.13}] [expr {[lindex $side 1] + 0.1}]
}
rect via1 [expr {$xc - 0.13}] [expr {$y0 + 0.05}] [expr {$xc + 0.13}] [expr {$y0 + 0.31}]

# pass gate control pair
# The control pfet sits under the pass pfet, right ring sides in line, and
# their n-wells are painted into one on rf_in. The control nfet sits under
# the pass nfet with its gate link under the pass nfet's, so in_pass runs
# straight down.
lassign [dict get $d_pass_p well] px0 py0 px1 py1
lassign [dict get $g_control_p well] - cy0 - cy1
set ring_p [lindex [dict get $d_pass_p sides] end]
lassign [lindex [dict get $g_control_p sides] end] rx0 - rx1
set x [expr {([lindex $ring_p 0] + [lindex $ring_p 2] - $rx0 - $rx1) / 2.0}]
set y [expr {$py0 - 0.4 - $cy1}]
set d_control_p [place $g_control_p xcontrol_p $x $y]
lassign [dict get $d_control_p well] cx0 cy0 cx1 cy1
rect nwell [min $px0 $cx0] $cy0 [max $px1 $cx1] $py0

lassign [dict get $g_control_n well] - ny0 - ny1
lassign [dict get $d_pass_n well] - wy0
set x [expr {[lindex [dict get $d_pass_n sides] 0 0] - [lindex [dict get $g_control_n sides] 0 0]}]
set d_control_n [place $g_control_n xcontrol_n $x [expr {$wy0 - 0.85 - $ny1}]]
set s_control_n [straps $d_control_n pass_gate vss in_pass vss {high low} 0.6 0.6 left]

# control pfet: drain up onto the pass pfet's lower gate bar, source and
# ring to the pass pfet's ring on metal1, gate on metal2 to in_pass
lassign [dict get $d_control_p strips] xd xs
lassign [dict get $d_control_p sd] sy0 sy1
set yc [expr {($sy0 + $sy1) / 2.0}]
rect metal1 [expr {$xd - 0.13}] [expr {$yc - 0.16}] [expr {$xd + 0.13}] [expr {$yc + 0.16}]
rect via1 [expr {$xd - 0.13}] [expr {$yc - 0.13}] [expr {$xd + 0.13}] [expr {$yc + 0.13}]
set stub [list [expr {$xd - 0.2}] [expr {$yc - 0.23}] [expr {$xd + 0.2}] [expr {[lindex [dict get $s_pass_p gbot] 0] + 0.3}]]
bar pass_gate metal2 {*}$stub
lassign [lindex [dict get $d_control_p sides] end] rx0 - rx1 ry1
set xr [expr {($rx0 + $rx1) / 2.0}]
rect metal1 [expr {$xs - 0.115}] [expr {$yc - 0.15}] [expr {$xr + 0.115}] [expr {$yc + 0.15}]
lassign $ring_p - ty0
rect metal1 [expr {$xr - 0.115}] [expr {$ry1 - 0.1}] [expr {$xr + 0.115}] [expr {$ty0 + 0.1}]
lassign [lindex [dict get $d_control_p gbot] 0] gx0 gy0 gx1 gy1
set gx [expr {($gx0 + $gx1) / 2.0}]
set gy [expr {($gy0 + $gy1) / 2.0}]
rect metal1 [expr {$gx - 0.19}] [expr {$gy - 0.13}] [expr {$gx + 0.19}] [expr {$gy + 0.13}]
rect via1 [expr {$gx - 0.13}] [expr {$gy - 0.13}] [expr {$gx + 0.13}] [expr {$gy + 0.13}]
set link [dict get $s_control_n left]
bar in_pass metal2 [expr {$gx - 0.19}] [expr {$gy - 0.13}] [expr {$link + 0.6}] [expr {$gy + 0.13}]

# in_pass down from the pass nfet's link, pass_gate across on metal3, and the
# control nfet's source east to the pull-down's vss column
bar in_pass metal2 $link [expr {[dict get $s_control_n yhi] - 0.1}] [expr {$link + 0.6}] [expr {[dict get $s_pass_n ylo] + 0.1}]
strap pass_gate metal3 [lindex $stub 0] [expr {$yc - 0.3}] [dict get $s_control_n xb] [expr {$yc + 0.2}]
lassign [dict get $s_control_n low] y0 y1
lassign [dict get $s_pull source] - - x1
strap vss metal3 [dict get $s_control_n xa] [expr {$y0 + 0.25}] $x1 [expr {$y1 - 0.25}]

# vss trunk on the zone's left edge
set zone_left [tcl::mathfunc::min {*}[lmap s [list $s_ref_lv $s_header $s_pass_p] {dict get $s left}]]
set trunk [list [expr {$zone_left - 2.5}] [expr {$zone_left - 1.5}]]

# CASCODE GATE BYPASS
# The array's top plates leave at the top and its bottom plates at the
# bottom, so cg is joined above the array and vss below it.
set g_bypass [pcell cap_mim_m3_1 w $bypass_w l $bypass_l wmax $bypass_w lmax $bypass_l nx $bypass_nx ny $bypass_ny]
set top_edge [tcl::mathfunc::max {*}[lmap r [dict get $g_bypass m4] {lindex $r 3}]]
set bottom_edge [tcl::mathfunc::min {*}[lmap r [dict get $g_bypass m4] {lindex $r 1}]]
set line0 [expr {$ref_top + 0.8}]
set line1 [expr {$line0 + 1.2}]
set bypass_x [expr {[lindex $trunk 0] - 2.0 - [lindex [dict get $g_bypass well] 2]}]
set bypass_y [expr {$line0 - 0.8 - $top_edge}]
set d_bypass [place $g_bypass xbypass $bypass_x $bypass_y]
lassign [dict get $d_bypass well] bx0 by0 bx1 by1
set strips [mim_strips $d_bypass]
proc over_strip {r strips} {
    foreach c $strips {
        if {[lindex $r 0] < [lindex $c 2] && [lindex $r 2] > [lindex $c 0]} {return 1}
    }
    return 0
}
set low_bar [list [expr {$bypass_y + $bottom_edge - 2.0}] [expr {$bypass_y + $bottom_edge - 0.8}]]
foreach r [dict get $d_bypass m4] {
    lassign $r x0 y0 x1 y1
    set strip [over_strip $r $strips]
    if {!$strip && abs($y1 - ($bypass_y + $top_edge)) < 0.01} {rect metal4 $x0 [expr {$y1 - 0.1}] $x1 [expr {$line0 + 0.1}]}
    if {$strip && abs($y0 - ($bypass_y + $bottom_edge)) < 0.01} {rect metal4 $x0 [expr {[lindex $low_bar 1] - 0.1}] $x1 [expr {$y0 + 0.1}]}
}

# cg line over the zone, from the array to the cascode gate column
strap cg metal3 $cg_x0 [dict get $cas ylo] [expr {$cg_x0 + 0.6}] $line1
strap cg metal4 $bx0 $line0 [expr {$cg_x0 + 0.6}] $line1
strap cg metal4 [dict get $s_ref_hv xa] [lindex $feed_cg 1] [dict get $s_ref_hv xb] $line1

# vss below the array, out to the first inverter and up the trunk
strap vss metal4 $bx0 [lindex $low_bar 0] [lindex $column_vss 1] [lindex $low_bar 1]
strap vss metal4 [lindex $column_vss 0] [lindex $low_bar 0] [lindex $column_vss 1] [lindex [dict get $sw low] 1]
lassign [dict get $s_ref_lv low] y0 y1
strap vss metal3 [lindex $trunk 0] [expr {$y0 + 0.1}] [dict get $s_ref_lv xa] [expr {$y1 - 0.1}]
strap vss metal4 [lindex $trunk 0] [lindex $low_bar 0] [lindex $trunk 1] [expr {$y1 - 0.1}]
lassign [dict get $s_pull source] x0 y0 x1 y1
strap vss metal3 $x0 [lindex $low_bar 0] $x1 $y1
strap vss metal4 $x0 [lindex $low_bar 0] $x1 [lindex $low_bar 1]

# SHUNT TRIM AND BLEED
set g_trim [pcell cap_mim_m3_1 w $trim_w l $trim_l wmax $trim_w lmax $trim_l]
set g_bleed [res $bleed_w $bleed_l]
set heads [lsort -real -index 1 [dict get $g_bleed heads]]
set bleed_x [expr {[dict get $cas right] + $side_gap - [lindex [dict get $g_bleed well] 0]}]
lassign [dict get $cas high] y0 y1
set bleed_y [expr {($y0 + $y1) / 2.0 - ([lindex $heads 0 1] + [lindex $heads 0 3]) / 2.0}]
set d_bleed [place $g_bleed xbleed $bleed_x $bleed_y]
set bleed_drain [head $d_bleed 0 drain]
set bleed_trim [head $d_bleed 1 trim]
strap drain metal3 {*}$bleed_drain
strap drain metal4 [lindex $bleed_drain 0] [lindex $bleed_drain 1] [lindex $bleed_drain 2] [lindex $drain_bus 1]
strap drain metal4 [dict get $cas xb] [lindex $drain_bus 0] [lindex $bleed_drain 2] [lindex $drain_bus 1]
strap trim metal3 {*}$bleed_trim

lassign [dict get $g_trim well] tx0 ty0 tx1 ty1
lassign [lindex [dict get $g_trim plates] 0] px0
set trim_y [expr {[max $ref_top [lindex $bleed_trim 3]] + $gap - $ty0}]
set trim2_x [expr {$bleed_x + 0.5 - $px0}]
set trim1_x [expr {$trim2_x - ($tx1 - $tx0) - 2.0}]
set d_trim1 [place $g_trim xtrim1 $trim1_x $trim_y]
set d_trim2 [place $g_trim xtrim2 $trim2_x $trim_y]
set plate1 [mim_top $d_trim1]
set plate2 [mim_top $d_trim2]
set strip1 [lindex [mim_strips $d_trim1] 0]
set strip2 [lindex [mim_strips $d_trim2] 0]

# drain bus up to trim1's top plate
strap drain metal4 [lindex $plate1 0] [lindex $drain_bus 0] [min [lindex $plate1 2] [dict get $cas xb]] [expr {[lindex $plate1 1] + 1.0}]
# trim1's bottom plate to trim2's top plate, and the bleed down to it
set bridge [list [lindex $strip1 0] [expr {[lindex $plate2 1] - 0.4}] [expr {[lindex $plate2 0] + 1.0}] [min [lindex $plate2 3] [lindex $strip1 3]]]
strap trim metal4 {*}$bridge
strap trim metal4 [lindex $bleed_trim 0] [lindex $bleed_trim 1] [lindex $bleed_trim 2] [expr {[lindex $bridge 1] + 0.5}]
# trim2's bottom plate down to the switch source plate
lassign [dict get $sw low] y0 y1
strap vss metal4 [lindex [dict get $sw sides] 1] $y0 [lindex $strip2 2] $y1
strap vss metal4 [lindex $strip2 0] $y0 [lindex $strip2 2] [expr {[lindex $strip2 3] - 0.5}]

# DRIVER INPUT HALF
# driver_pre sits in the pass gate's row, between the pull-down and the
# driver column: the first inverter, a gap for the enable leads, then the
# second inverter, each pfet first. One metal3 track at the height of the
# pass gate's drv_in side runs over every drain and is cut into drv_in,
# pre_mid and drv_mid, the last landing on the gate link of driver_out's
# second row. The sources leave downwards to a vss rail on metal4 and a
# vdd_drv rail on metal3 under the row.
set g_first_n [mos nfet_01v8 $first_n_w 1 $first_n_l viagl 100 viagr 100 botc 0]
set g_first_p [mos pfet_01v8 $first_p_w $first_p_nf $first_p_l viagl 100 viagr 100 botc 0]
set g_second_p [mos pfet_01v8 $second_p_w $second_p_nf $second_p_l viagl 100 viagr 100 botc 0]
set g_second_n [mos nfet_01v8 $second_n_w 1 $second_n_l viagl 100 viagr 100 botc 0]

# a device with its well's left edge at x and the top of its contacts at y
proc perch {g name x y} {
    lassign [dict get $g well] wx0
    lassign [dict get $g sd] - sy1
    place $g $name [expr {$x - $wx0}] [expr {$y - $sy1}]
}

set track [list [lindex $drv_in_pin 1] [lindex $drv_in_pin 3]]
set drain_top [expr {[lindex $track 1] + 0.25}]
set gate_link 0.26
set x [expr {$zone_right + $pre_gap}]
set devices {}
foreach g [list $g_first_p $g_first_n $g_second_p $g_second_n] name {xfirst_p xfirst_n xsecond_p xsecond_n} space [list $pair_gap $lead_gap $pair_gap 0] {
    lappend devices [perch $g $name $x $drain_top]
    set x [expr {$x + [width $g] + $space}]
}
lassign $devices d_first_p d_first_n d_second_p d_second_n
set s_first_p [straps $d_first_p vdd_drv pre_mid drv_in vdd_drv {low high} 0 $gate_link left low]
set s_first_n [straps $d_first_n vss pre_mid drv_in vss {low high} 0 $gate_link {} low]
set s_second_p [straps $d_second_p vdd_drv drv_mid pre_mid vdd_drv {low high} 0 $gate_link left low]
set s_second_n [straps $d_second_n vss drv_mid pre_mid vss {low high} 0 $gate_link {} low]

# gates: the pfet's one link takes the track, and its upper gate row runs on
# into the nfet's, which is contacted on top only
lassign $track y0 y1
foreach p [list $s_first_p $s_second_p] n [list $s_first_n $s_second_n] net {drv_in pre_mid} {
    lassign [dict get $p gtop] a0 a1
    lassign [dict get $n gtop] b0 b1
    bar $net metal2 [dict get $p left] [min $a0 $b0] [expr {[dict get $n left] + 0.3}] [max $a1 $b1]
    bar $net metal2 [dict get $p left] [expr {$y0 - 0.05}] [expr {[dict get $p left] + 0.4}] [expr {$y1 + 0.05}]
}

# the track
strap drv_in metal3 [lindex $drv_in_pin 2] $y0 [expr {[dict get $s_first_p left] + 0.4}] $y1
strap pre_mid metal3 [expr {[dict get $s_first_p xa] + 0.1}] $y0 [expr {[dict get $s_second_p left] + 0.4}] $y1
strap drv_mid metal3 [expr {[dict get $s_second_p xa] + 0.1}] $y0 [expr {[dict get $s_small_pre_p left] + 0.6}] $y1

# sources: metal3 from ring to ring over the source half, down to the rails
# beside the right ring side, clear of the lower gate row. The vdd_drv rail
# passes under the seg_en nfet.
set row_bottom [bottom $devices]
set rail_vss [list [expr {$row_bottom - 1.3}] [expr {$row_bottom - 0.3}]]
set rail_drv [list [expr {[bottom [list $d_seg_n]] - 2.0}] [expr {[bottom [list $d_seg_n]] - 0.5}]]
foreach s [list $s_first_p $s_first_n $s_second_p $s_second_n] net {vdd_drv vss vdd_drv vss} {
    lassign [dict get $s sides] x0 x1
    lassign [dict get $s low] - y1
    set y0 [lindex [expr {$net eq "vss" ? $rail_vss : $rail_drv}] 0]
    strap $net metal3 [expr {$x0 - 0.1}] [expr {$y1 - 0.7}] [expr {$x1 + 0.1}] [expr {$y1 - 0.1}]
    strap $net metal3 [expr {$x1 - 0.5}] $y0 [expr {$x1 + 0.1}] [expr {$y1 - 0.1}]
}
strap vss metal4 [expr {[lindex [dict get $s_first_n sides] 0] - 0.1}] [lindex $rail_vss 0] [lindex $column_vss 1] [lindex $rail_vss 1]
strap vdd_drv metal3 [expr {[lindex [dict get $s_first_p sides] 0] - 0.1}] [lindex $rail_drv 0] [centre $d_pre_p] [lindex $rail_drv 1]

# the small first pfet's ring down to the vdd_drv rail, beside the vss column
lassign [dict get $s_small_pre_p sides] - x1
strap vdd_drv metal3 [expr {$x1 - 0.6}] [lindex $rail_drv 0] [expr {$x1 + 0.05}] [expr {[lindex [dict get $s_small_pre_p low] 1] - 0.1}]

# ENABLE INVERTERS
# The kit's inverters abut in one row between two tap cells, in the gap
# between the clamp zone and the driver, with their inputs and outputs
# taken off the local interconnect on metal2.
addpath $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/mag
set inv_x [expr {$zone_right + 2.9}]
set inv_y [expr {[lindex $vdd_pin 1] - 0.5}]
set x $inv_x
set pins {}
foreach name {xtap_west xinv_drive xinv_pass xinv_bias xinv_gate xinv_seg xtap_east} {
    set kind [expr {[string match xtap* $name] ? "sky130_fd_sc_hd__tapvpwrvgnd_1" : "sky130_fd_sc_hd__inv_2"}]
    box values 0 0 0 0
    getcell $kind child 0 0 parent [u $x] [u $inv_y]
    identify $name
    if {[string match xinv* $name]} {dict set pins $name [list [expr {$x + 0.23}] [expr {$x + 0.69}]]}
    set x [expr {$x + ([string match xtap* $name] ? 0.46 : 1.38)}]
}
set inv_end $x
set pin_y [expr {$inv_y + 1.19}]

# li to metal2 at one pin; returns its x
proc tap_off {x} {
    global pin_y
    rect viali [expr {$x - 0.085}] [expr {$pin_y - 0.085}] [expr {$x + 0.085}] [expr {$pin_y + 0.085}]
    rect metal1 [expr {$x - 0.145}] [expr {$pin_y - 0.175}] [expr {$x + 0.145}] [expr {$pin_y + 0.175}]
    rect via1 [expr {$x - 0.13}] [expr {$pin_y - 0.13}] [expr {$x + 0.13}] [expr {$pin_y + 0.13}]
    rect metal2 [expr {$x - 0.16}] [expr {$pin_y - 0.16}] [expr {$x + 0.16}] [expr {$pin_y + 0.16}]
    return $x
}
proc lead {net x y} {
    global pin_y
    bar $net metal2 [expr {$x - 0.13}] $pin_y [expr {$x + 0.13}] $y
}
foreach name {xinv_drive xinv_pass xinv_bias xinv_gate xinv_seg} {
    lassign [dict get $pins $name] a y
    tap_off $a
    tap_off $y
}
lassign [dict get $pins xinv_drive] drive_a drive_y
lassign [dict get $pins xinv_pass] pass_a pass_y
lassign [dict get $pins xinv_bias] bias_a bias_y
lassign [dict get $pins xinv_gate] gate_a gate_y
lassign [dict get $pins xinv_seg] seg_a seg_y

# in_clamp down to the pass gate's clamp line, and into the second inverter
lassign $in_clamp_pin - y0 - y1
lead in_clamp $drive_y $y0
bar in_clamp metal2 [expr {$drive_y - 0.13}] $y0 [expr {$drive_y + 0.47}] $y1
bar in_clamp metal2 [expr {$drive_y - 0.13}] [expr {$pin_y - 0.13}] [expr {$pass_a + 0.13}] [expr {$pin_y + 0.13}]
strap in_clamp metal3 [lindex $in_clamp_pin 2] $y0 [expr {$drive_y + 0.47}] $y1

# in_pass over the top of the header and down onto the pass nfet's gate link
set over [expr {[dict get $s_header yhi] + 1.2}]
lead in_pass $pass_y [expr {$over + 0.5}]
bar in_pass metal2 [dict get $s_pass_n left] $over [expr {$pass_y + 0.13}] [expr {$over + 0.5}]
bar in_pass metal2 [dict get $s_pass_n left] [dict get $s_pass_n yhi] [expr {[dict get $s_pass_n left] + 0.6}] [expr {$over + 0.5}]

# bias_en_b on metal3 onto the header's gate link
set y0 [expr {[dict get $s_header yhi] - 0.9}]
lead bias_en_b $bias_y [expr {$y0 + 0.6}]
bar bias_en_b metal2 [expr {$bias_y - 0.3}] $y0 [expr {$bias_y + 0.3}] [expr {$y0 + 0.6}]
strap bias_en_b metal3 [expr {[dict get $s_header right] - 0.6}] $y0 [expr {$bias_y + 0.3}] [expr {$y0 + 0.6}]

# gate_clamp straight up into the small clamp's lower gate bar
lassign [dict get $s_sclamp gbot] y0 y1
lead gate_clamp $gate_y $y1
bar gate_clamp metal2 [min [expr {$gate_y - 0.13}] [dict get $s_sclamp left]] $y0 [max [expr {$gate_y + 0.13}] [dict get $s_sclamp left]] $y1

# main_clamp up beside the rows, east just over them and up the main clamp's gate link
set y0 [expr {$row1_top + 0.15}]
set x0 [dict get $s_gclamp left]
lead main_clamp $seg_y [expr {$y0 + 0.3}]
bar main_clamp metal2 [expr {$seg_y - 0.13}] $y0 [expr {$x0 + 0.6}] [expr {$y0 + 0.3}]
bar main_clamp metal2 $x0 $y0 [expr {$x0 + 0.6}] [expr {[dict get $s_gclamp ylo] + 0.3}]

# rails: VPWR west to the header's vdd_aux plate, VGND east and up to the switch row's vss plate
set vpwr [list [expr {$inv_y + 2.48}] [expr {$inv_y + 2.96}]]
set vgnd [list [expr {$inv_y - 0.24}] [expr {$inv_y + 0.24}]]
bar vdd_aux metal1 [expr {$inv_x - 1.0}] [lindex $vpwr 0] $inv_x [lindex $vpwr 1]
foreach layer {metal2 metal3} {strap vdd_aux $layer [expr {$inv_x - 1.0}] [lindex $vpwr 0] [expr {$inv_x - 0.4}] [lindex $vpwr 1]}
strap vdd_aux metal4 [expr {[lindex $vdd_pin 2] - 0.3}] [expr {[lindex $vpwr 0] - 0.8}] [expr {$inv_x - 0.4}] [lindex $vpwr 1]
# The VGND stack keeps 0.65 um east of the row, clear of the seg_en lead.
set x0 [expr {$inv_end + 0.65}]
set x1 [expr {$inv_end + 1.25}]
bar vss metal1 $inv_end [lindex $vgnd 0] $x1 [lindex $vgnd 1]
foreach layer {metal2 metal3} {strap vss $layer $x0 [lindex $vgnd 0] $x1 [lindex $vgnd 1]}
strap vss metal4 $x0 [lindex $vgnd 0] $x1 [lindex [dict get $sw low] 1]

# SUPPLY DECOUPLING
# The MOS capacitors sit under the bypass array, which holds no metal below
# metal3. Each row's gate bars are joined into rails of its supply. Sources,
# drains and rings are joined on metal2 inside a device and on metal1 from
# ring to ring, out to the vss trunk.
set g_decap [mos nfet_01v8 $decap_w $decap_nf $decap_l viagl 100 viagr 100]

# gate rows on metal2 bars joined by links beside the ring; sources, drains
# and ring on metal1 bars across the fingers
proc decap {dev net} {
    lassign [dict get $dev sd] ya yb
    set sides [dict get $dev sides]
    set xl [expr {([lindex $sides 0 0] + [lindex $sides 0 2]) / 2.0}]
    set xr [expr {([lindex $sides end 0] + [lindex $sides end 2]) / 2.0}]
    set left [expr {[lindex $sides 0 0] - 0.9}]
    set right [expr {[lindex $sides end 2] + 0.9}]
    set out [dict create left $left right $right ring [list $xl $xr]]
    foreach key {gtop gbot} dir {1 -1} {
        set pads [dict get $dev $key]
        set px0 [tcl::mathfunc::min {*}[lmap p $pads {lindex $p 0}]]
        set px1 [tcl::mathfunc::max {*}[lmap p $pads {lindex $p 2}]]
        set yc [expr {([lindex $pads 0 1] + [lindex $pads 0 3]) / 2.0}]
        rect metal1 [expr {$px0 - 0.06}] [expr {$yc - 0.13}] [expr {$px1 + 0.06}] [expr {$yc + 0.13}]
        rect via1 $px0 [expr {$yc - 0.13}] $px1 [expr {$yc + 0.13}]
        set inner [expr {$yc - $dir * 0.13}]
        set outer [expr {$yc + $dir * 0.73}]
        bar $net metal2 $left [min $inner $outer] $right [max $inner $outer]
        dict set out $key [list [min $inner $outer] [max $inner $outer]]
    }
    set ylo [lindex [dict get $out gbot] 0]
    set yhi [lindex [dict get $out gtop] 1]
    bar $net metal2 $left $ylo [expr {$left + 0.6}] $yhi
    bar $net metal2 [expr {$right - 0.6}] $ylo $right $yhi
    set bars {}
    foreach f {0.15 0.5 0.85} {lappend bars [expr {$ya + $f * ($yb - $ya)}]}
    dict set out bars $bars
    return $out
}

set decap_rows {{vdd_drv vdd_drv vdd_drv vdd_drv} {vdd_aux vdd_aux vdd_aux vdd_aux} {vdd_drv vdd_aux}}
set count [dict create vdd_drv 0 vdd_aux 0]
set rows {}
set r 0
foreach row $decap_rows {
    set yc [expr {($by0 + $by1) / 2.0 + ($r - 1) * 24.0}]
    set k 0
    set devs {}
    foreach net $row {
        dict incr count $net
        set name xdec_[string range $net 4 end][dict get $count $net]
        lappend devs [decap [place $g_decap $name [expr {$bx0 + 10.4 + 18.0 * $k}] $yc] $net]
        incr k
    }
    lappend rows $devs
    incr r
}

# vss bars along each row and out to the trunk
foreach devs $rows {
    set x0 [expr {[lindex [dict get [lindex $devs 0] ring] 0] - 0.115}]
    foreach y [dict get [lindex $devs 0] bars] {
        rect metal1 $x0 [expr {$y - 0.5}] [lindex $trunk 1] [expr {$y + 0.5}]
        bar vss metal1 [lindex $trunk 0] [expr {$y - 0.5}] [lindex $trunk 1] [expr {$y + 0.5}]
        foreach layer {metal2 metal3} {strap vss $layer [lindex $trunk 0] [expr {$y - 0.5}] [lindex $trunk 1] [expr {$y + 0.5}]}
    }
}
lassign [dict get $s_ref_lv low] - y1
strap vss metal4 [lindex $trunk 0] [lindex $low_bar 0] [lindex $trunk 1] [expr {$y1 - 0.1}]

# gate rails: rows one and two whole, the third row's pair joined down
lassign $rows drv_row aux_row top_row
set spine [list [expr {$bx0 + 0.25}] [expr {$bx0 + 0.85}]]
foreach devs [list $drv_row $aux_row] net {vdd_drv vdd_aux} {
    foreach key {gbot gtop} {
        lassign [dict get [lindex $devs 0] $key] y0 y1
        bar $net metal2 [dict get [lindex $devs 0] left] $y0 [dict get [lindex $devs end] right] $y1
    }
}
lassign $top_row top_drv top_aux
lassign [dict get [lindex $drv_row 0] gbot] drv_rail0 drv_rail1
lassign [dict get $top_drv gbot] y0 y1
bar vdd_drv metal2 [lindex $spine 0] $drv_rail0 [lindex $spine 1] $y1
bar vdd_drv metal2 [lindex $spine 0] $drv_rail0 [dict get [lindex $drv_row 0] left] $drv_rail1
bar vdd_drv metal2 [lindex $spine 0] $y0 [dict get $top_drv left] $y1
set xc [expr {([dict get $top_aux left] + [dict get $top_aux right]) / 2.0}]
bar vdd_aux metal2 [expr {$xc - 1.0}] [lindex [dict get [lindex $aux_row 0] gtop] 0] [expr {$xc + 1.0}] [lindex [dict get $top_aux gbot] 1]

# rails out east under the clamp zone and the driver
set drv_rail [list $drv_rail0 $drv_rail1]
set aux_rail [list [expr {$drv_rail1 + 0.8}] [expr {$drv_rail1 + 1.6}]]
set aux_drop [list [expr {$bx1 + 0.4}] [expr {$bx1 + 1.2}]]
lassign [dict get [lindex $aux_row 0] gbot] y0 y1
bar vdd_aux metal2 [dict get [lindex $aux_row end] right] $y0 [lindex $aux_drop 1] $y1
bar vdd_aux metal2 [lindex $aux_drop 0] [lindex $aux_rail 0] [lindex $aux_drop 1] $y1

# KEEP-OUT, SUPPLY COLUMNS AND JOIN BARS
# pa_seq is placed in the lower right corner after this script. Its power
# straps land on the two join bars along the square's west side.
set keep_x0 [expr {[max [dict get $s_out_p right] [lindex $column_vss 1]] + 1.0}]
set keep_x1 [expr {$keep_x0 + $keepout}]
set keep_y0 [lindex $low_bar 0]
set keep_y1 [expr {$keep_y0 + $keepout}]
set vss_join [list [expr {$keep_x0 - 4.5}] [expr {$keep_x0 - 2.5}]]
set aux_join [list [expr {$keep_x0 - 2.1}] [expr {$keep_x0 - 0.1}]]
set drv_column [list [expr {[lindex $vss_join 0] - 10.5}] [expr {[lindex $vss_join 0] - 0.5}]]
set join_top [expr {$row2_bottom - 0.1}]

bar vdd_drv metal2 [lindex $spine 0] $drv_rail0 [lindex $drv_column 1] $drv_rail1
bar vdd_aux metal2 [lindex $aux_drop 0] [lindex $aux_rail 0] [lindex $aux_join 1] [lindex $aux_rail 1]
strap vdd_drv metal3 [lindex $drv_column 0] $drv_rail0 [lindex $drv_column 1] $drv_rail1
strap vdd_aux metal3 [lindex $aux_join 0] [lindex $aux_rail 0] [lindex $aux_join 1] [lindex $aux_rail 1]
set link [list [expr {$keep_y0 + 0.1}] [expr {$keep_y0 + 1.3}]]
bar vss metal3 [expr {[lindex $column_vss 1] - 1.0}] [lindex $link 0] [lindex $vss_join 1] [lindex $link 1]
strap vss metal4 [expr {[lindex $column_vss 1] - 1.0}] $keep_y0 [lindex $column_vss 1] [lindex $link 1]
strap vss metal4 [lindex $vss_join 0] $keep_y0 [lindex $vss_join 1] $join_top
strap vdd_aux metal4 [lindex $aux_join 0] $keep_y0 [lindex $aux_join 1] $join_top
strap vdd_drv metal4 [lindex $drv_column 0] $keep_y0 [lindex $drv_column 1] [lindex [dict get $s_pre_p low] 1]

# vdd_aux plate under its pad, and a column from it up to the header, left of the pass gate
set aux_pad [list [expr {[lindex $trunk 1] + 0.7}] [expr {[lindex $trunk 1] + 10.7}]]
foreach layer {metal3 metal4} {
    strap vdd_aux $layer [lindex $aux_pad 0] [expr {[lindex $aux_rail 0] - 0.6}] [lindex $aux_pad 1] [expr {[lindex $aux_rail 1] + 0.6}]
}
set x0 [expr {[lindex $trunk 1] + 0.35}]
set x1 [expr {$zone_left - 0.25}]
strap vdd_aux metal4 $x0 [expr {[lindex $aux_rail 0] - 0.6}] $x1 [lindex $vdd_pin 3]
strap vdd_aux metal4 $x0 [lindex $vdd_pin 1] [lindex $vdd_pin 2] [lindex $vdd_pin 3]

# enables: east over the driver_pre row, down the gap inside it, and east
# again to the keep-out's west side
set lead_x [expr {[dict get $s_first_n right] - 0.1}]
# seg_en's inverter is the last, over the other leads, so its own lead
# crosses to its place on metal3 above theirs. seg_en also drops onto the
# NAND's seg_en gates.
set enable_y [expr {$keep_y0 + 20.3}]   ;# top of the highest enable pin
set enables {}
foreach net {drive_en bias_en gate_en seg_en} a [list $drive_a $bias_a $gate_a $seg_a] k {0 1 2 3} {
    set x [expr {$lead_x + 0.6 * $k}]
    set y1 [expr {$net eq "seg_en" ? $pin_y - 0.8 : $pin_y - 1.8 - 0.9 * $k}]
    set y0 [expr {$y1 - 0.6}]
    set low [expr {$enable_y - 1.5 * (3 - $k)}]
    if {$net eq "seg_en"} {
        foreach riser $seg_risers {bar seg_en metal2 [lindex $riser 0] [expr {$low - 0.6}] {*}[lrange $riser 1 2]}
    }
    lead $net $a $y0
    bar $net metal2 [expr {$a - 0.45}] $y0 [expr {$a + 0.15}] $y1
    bar $net metal2 [expr {$x - 0.3}] $y0 [expr {$x + 0.3}] $y1
    strap $net metal3 [expr {$a - 0.45}] $y0 [expr {$x + 0.3}] $y1
    bar $net metal2 [expr {$x - 0.13}] [expr {$low - 0.6}] [expr {$x + 0.13}] $y1
    bar $net metal2 [expr {$x - 0.3}] [expr {$low - 0.6}] [expr {$x + 0.3}] $low
    strap $net metal3 [expr {$x - 0.3}] [expr {$low - 0.6}] $keep_x0 $low
    dict set enables $net [list [expr {$keep_x0 - 1.0}] [expr {$low - 0.6}] $keep_x0 $low]
}

# METAL5 PADS
select top cell
set core_top [expr {[lindex [box values] 3] / 200.0}]
set vss_edge [expr {$keep_y1 + 0.5}]
lassign [dict get $sw low] y0 y1
strap vss metal5 [expr {[lindex [dict get $s_sclamp sides] 0] - 0.6}] $y0 $keep_x1 $y1
strap vss metal5 $keep_x0 $vss_edge $keep_x1 $y1
set trim_x1 [lindex [dict get $d_trim2 well] 2]
strap vss metal5 [expr {[dict get $cas right] + 0.6}] $y0 $keep_x1 [expr {[lindex [dict get $cas high] 0] - 1.0}]
strap vss metal5 [expr {$trim_x1 + 0.6}] $y0 $keep_x1 [expr {$vss_edge + 38.0}]
set vss_pins {}
foreach k {0 1 2} {lappend vss_pins [list [expr {$keep_x1 - 10.0}] [expr {$vss_edge + 13.0 * $k}] $keep_x1 [expr {$vss_edge + 13.0 * $k + 11.0}]]}

strap drain metal5 -4.0 [lindex $drain_bus 0] 4.0 $core_top
set rf_x [list [expr {[lindex $rf_in_pin 0] + 0.6}] [expr {[lindex $rf_in_pin 2] - 0.6}]]
# rf_in down to the pass gate on a 2 um strap, widened to the pin at the edge
set rf_mid [expr {([lindex $rf_x 0] + [lindex $rf_x 1]) / 2.0}]
set rf_top [expr {[lindex $rf_in_pin 1] + 1.85}]
strap rf_in metal4 [expr {$rf_mid - 1.0}] [lindex $rf_in_pin 1] [expr {$rf_mid + 1.0}] $rf_top
strap rf_in metal5 [expr {$rf_mid - 1.0}] [lindex $rf_in_pin 1] [expr {$rf_mid + 1.0}] $core_top
strap rf_in metal5 [lindex $rf_x 0] [expr {$core_top - 4.0}] [lindex $rf_x 1] $core_top

strap vdd_drv metal5 [lindex $drv_column 0] $keep_y0 [lindex $drv_column 1] [expr {$keep_y0 + 10.0}]
strap vdd_aux metal5 [lindex $aux_pad 0] $keep_y0 [lindex $aux_pad 1] [expr {[lindex $aux_rail 1] + 0.6}]

# PORTS
pin rf_in metal5 [lindex $rf_x 0] [expr {$core_top - 4.0}] [lindex $rf_x 1] $core_top
pin drain metal5 -4.0 [expr {$core_top - 8.0}] 4.0 $core_top
foreach net {bias_en gate_en drive_en seg_en} {pin $net metal3 {*}[dict get $enables $net]}
pin vdd_aux metal5 [lindex $aux_pad 0] $keep_y0 [lindex $aux_pad 1] [expr {$keep_y0 + 4.0}]
pin vdd_aux metal4 [lindex $aux_join 0] [expr {$join_top - 4.0}] [lindex $aux_join 1] $join_top
pin vdd_drv metal5 [lindex $drv_column 0] $keep_y0 [lindex $drv_column 1] [expr {$keep_y0 + 4.0}]
foreach box $vss_pins {pin vss metal5 {*}$box}
pin vss metal4 [lindex $vss_join 0] [expr {$join_top - 4.0}] [lindex $vss_join 1] $join_top
pin gate metal3 [dict get $s_out_n xa] [lindex $line 0] [dict get $s_out_p xb] [lindex $line 1]
pin gate_small metal3 [dict get $s_small_out_p xa] [lindex $line 0] [dict get $s_small_out_n xb] [lindex $line 1]
pin cg metal4 $bx0 $line0 [expr {$cg_x0 + 0.6}] $line1
pin mid metal3 $xa [expr {[lindex $mid_bus 0] + 0.1}] $xb [expr {[lindex $mid_bus 1] - 0.1}]
pin trim metal4 {*}$bridge
pin drv_in metal3 {*}$drv_in_pin

# OUTPUT
select top cell
save pa_core
gds write pa_core.gds
