# FLOORPLAN
set keepout 48.0      ;# pa_seq's square at pa_core's lower right corner
set track_x {0.5 1.2 1.9 2.6 3.3}   ;# west channel tracks, from the keep-out's west side
set wire2 0.2
set wire3 0.3
set seq_gds ../flow/results/sky130hd/pa_seq/base/6_final.gds
set ports {clk rst_n en level ready rf_in drain vdd_aux vdd_drv vss}
set classes {clk input rst_n input en input level input ready output rf_in input drain inout vdd_aux inout vdd_drv inout vss inout}
set uses {vdd_aux power vdd_drv power vss ground}

# The routed sequencer is copied from the flow's GDS, but its kit cells are taken from
# the kit's own library, read first. The flow's copy of clkdlybuf4s15_1 fails licon.8a
# in Magic's full rules. pa_seq is saved as a .mag only so that its labels can be read.
file delete -force jestx_macro.mag
gds readonly true
gds read $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds
gds noduplicates true
gds read $seq_gds
load pa_seq
save pa_seq
load pa_core
load jestx_macro -silent
snap internal

# DRAWING HELPERS
proc u {x} { return [expr {int(round($x * 200.0))}] }
proc min {a b} { expr {$a < $b ? $a : $b} }
proc max {a b} { expr {$a > $b ? $a : $b} }

proc rect {layer x0 y0 x1 y1} {
    box values [u [min $x0 $x1]] [u [min $y0 $y1]] [u [max $x0 $x1]] [u [max $y0 $y1]]
    paint $layer
}

# a wire of the given width along one axis, from point to point
proc wire {layer width x0 y0 x1 y1} {
    set h [expr {$width / 2.0}]
    if {$y0 == $y1} {
        rect $layer [expr {[min $x0 $x1] - $h}] [expr {$y0 - $h}] [expr {[max $x0 $x1] + $h}] [expr {$y0 + $h}]
    } else {
        rect $layer [expr {$x0 - $h}] [expr {[min $y0 $y1] - $h}] [expr {$x0 + $h}] [expr {[max $y0 $y1] + $h}]
    }
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc pin {net layer x0 y0 x1 y1} {
    global ports classes uses
    box values [u [min $x0 $x1]] [u [min $y0 $y1]] [u [max $x0 $x1]] [u [max $y0 $y1]]
    paint $layer
    label $net c $layer
    port make [expr {[lsearch $ports $net] + 1}]
    port class [dict get $classes $net]
    port use [expr {[dict exists $uses $net] ? [dict get $uses $net] : "signal"}]
}

# the label closest to the keep-out
proc nearest {labels} {
    global kx0 ky0 kx1 ky1
    set best ""
    foreach l $labels {
        lassign $l - - x0 y0 x1 y1
        set dx [max 0 [max [expr {$kx0 - $x1}] [expr {$x0 - $kx1}]]]
        set dy [max 0 [max [expr {$ky0 - $y1}] [expr {$y0 - $ky1}]]]
        set d [expr {hypot($dx, $dy)}]
        if {$best eq "" || $d < $distance} {set best $l; set distance $d}
    }
    return $best
}

proc centre {r} { lassign $r x0 y0 x1 y1; list [expr {($x0 + $x1) / 2.0}] [expr {($y0 + $y1) / 2.0}] }

# LABELS AND METAL4 OF A SAVED CELL
# Each label is {text layer x0 y0 x1 y1} in um. A label may carry Magic's sticky flag
# before its coordinates. Magic stores paint as horizontal strips, and via3 and via4
# under their own names, so a bar is the column of metal4, via3 and via4 strips that
# covers its label's width.
proc read_mag {cell} {
    set file [open $cell.mag]
    set scale 0.01
    set labels {}
    set metal4 {}
    set layer ""
    foreach line [split [read $file] \n] {
        if {[regexp {^magscale (\d+) (\d+)} $line -> a b]} {set scale [expr {0.01 * $a / $b}]}
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> x0 y0 x1 y1] && $layer in {metal4 via3 via4}} {
            lappend metal4 [lmap v [list $x0 $y0 $x1 $y1] {expr {$v * $scale}}]
        }
        if {![regexp {^(rlabel|flabel) (\S+) (.*)$} $line -> kind label_layer rest]} continue
        set words [split $rest]
        if {![string is integer [lindex $words 0]]} {set words [lrange $words 1 end]}
        lappend labels [list [lindex $words end] $label_layer {*}[lmap v [lrange $words 0 3] {expr {$v * $scale}}]]
    }
    close $file
    return [list $labels $metal4]
}

proc column {label metal4} {
    lassign $label text layer x0 y0 x1 y1
    for {set pass 0} {$pass < [llength $metal4]} {incr pass} {
        set grown 0
        foreach r $metal4 {
            lassign $r rx0 ry0 rx1 ry1
            if {$rx0 > $x0 + 0.001 || $rx1 < $x1 - 0.001 || $ry0 > $y1 + 0.001 || $ry1 < $y0 - 0.001} continue
            if {$ry0 < $y0 - 0.001} {set y0 $ry0; set grown 1}
            if {$ry1 > $y1 + 0.001} {set y1 $ry1; set grown 1}
        }
        if {!$grown} break
    }
    list $text $layer $x0 $y0 $x1 $y1
}

proc find {labels net layers} {
    set out {}
    foreach l $labels {
        if {[lindex $l 0] eq $net && [lindex $l 1] in $layers} {lappend out $l}
    }
    return $out
}

# CORE
# pa_core keeps its own coordinates, and the keep-out is taken from its box.
box values 0 0 0 0
getcell pa_core child 0 0 parent 0 0
identify xcore
lassign [lmap v [box values] {expr {$v / 200.0}}] cx0 cy0 cx1 cy1
set kx0 [expr {$cx1 - $keepout}]
set ky0 $cy0
set kx1 $cx1
set ky1 [expr {$cy0 + $keepout}]
lassign [read_mag pa_core] core_labels core_metal4

# SEQUENCER
# Mirrored east-west with its lower right corner on the keep-out's, so its outputs face
# the core and its inputs lie on the macro's east and south edges.
box values 0 0 0 0
getcell pa_seq h child 0 0 parent [u $kx1] [u $ky0]
identify xseq
set seq_labels {}
foreach l [lindex [read_mag pa_seq] 0] {
    lassign $l text layer x0 y0 x1 y1
    lappend seq_labels [list $text $layer [expr {$kx1 - $x1}] [expr {$ky0 + $y0}] [expr {$kx1 - $x0}] [expr {$ky0 + $y1}]]
}

# ENABLES
# Each runs from the sequencer's west face on metal3 to its own metal2 track in the
# channel. A pin on the keep-out's west side is reached on metal3 at its own height, and
# one on the north side by metal3 across the channel above the sequencer. The lowest
# crossing goes to the pin farthest east, so that no crossing passes another net's riser.
# A pin within a micron of its output is reached on metal3 alone, since two via2 that
# close would break the via spacing.
set north {}
foreach net {bias_en gate_en drive_en seg_en} track [lrange $track_x 0 3] {
    set target [nearest [find $core_labels $net {metal2 metal3}]]
    if {$target eq ""} {error "pa_core has no $net pin on metal2 or metal3"}
    lassign $target - layer px0 py0 px1 py1
    lassign [centre [lrange $target 2 5]] px py
    set source [lrange [lindex [find $seq_labels $net metal3] 0] 2 5]
    lassign [centre $source] sx sy
    set tx [expr {$kx0 + $track}]
    wire metal3 $wire3 [lindex $source 2] $sy $tx $sy
    if {$px1 <= $kx0 + 0.01 && $py0 >= $ky0 && $py1 <= $ky1 - 3.0} {
        set px [expr {$px1 - 0.2}]
        if {abs($py - $sy) < 1.0} {
            wire metal3 $wire3 $tx $sy $tx $py
        } else {
            via2 $tx $sy
            wire metal2 $wire2 $tx $sy $tx $py
            via2 $tx $py
        }
        wire metal3 $wire3 $tx $py $px $py
    } elseif {$py0 >= $ky1 - 0.01 && $px > $kx0 + 3.0 && $px < $kx1} {
        set py [expr {$py0 + 0.2}]
        via2 $tx $sy
        lappend north [list $px $tx $sy $py]
    } else {
        error "$net pin of pa_core is neither west nor north of the keep-out"
    }
    if {$layer eq "metal2"} {via2 $px $py}
}
set level [expr {$ky1 - 0.8}]
foreach crossing [lsort -real -index 0 $north] {
    lassign $crossing px tx sy py
    wire metal2 $wire2 $tx $sy $tx $level
    via2 $tx $level
    wire metal3 $wire3 $tx $level $px $level
    wire metal3 $wire3 $px $level $px $py
    set level [expr {$level - 0.8}]
}

# SUPPLIES
# The sequencer's metal5 straps run on west to the core's metal4 bars beside the
# keep-out, VDD to vdd_aux and VSS to vss, with a via4 on every bar of their own net.
# Where the core's bar lies north of the keep-out instead, a metal5 riser goes up to it
# from the strap's west end, which only the upper strap can do without a short.
set straps [lsort -real -decreasing -index 3 [concat [find $seq_labels VDD metal5] [find $seq_labels VSS metal5]]]
foreach strap $straps {
    lassign $strap seq_net - sx0 sy0 sx1 sy1
    set net [dict get {VDD vdd_aux VSS vss} $seq_net]
    set west {}
    set above {}
    foreach label [find $core_labels $net metal4] {
        set bar [column $label $core_metal4]
        lassign $bar - - bx0 by0 bx1 by1
        if {$bx1 <= $kx0 + 0.01 && $bx1 > $kx0 - 12 && $by0 < $sy0 && $by1 > $sy1} {lappend west $bar}
        if {$by0 >= $ky1 - 0.01 && $by0 < $ky1 + 12 && $bx0 < $sx0 && $bx1 > $sx0 + $sy1 - $sy0} {lappend above $bar}
    }
    if {$west ne ""} {
        set x0 [tcl::mathfunc::min {*}[lmap bar $west {lindex $bar 2}]]
        rect metal5 $x0 $sy0 [expr {$sx0 + 0.5}] $sy1
        foreach bar $west {
            lassign $bar - - bx0 by0 bx1 by1
            rect via4 [expr {$bx0 + 0.2}] [expr {$sy0 + 0.2}] [expr {$bx1 - 0.2}] [expr {$sy1 - 0.2}]
        }
    } elseif {$above ne "" && $strap eq [lindex $straps 0]} {
        lassign [lindex [lsort -real -index 3 $above] 0] - - bx0 by0 bx1 by1
        set x1 [expr {$sx0 + $sy1 - $sy0}]
        rect metal5 $sx0 $sy0 $x1 $by1
        rect via4 [expr {$sx0 + 0.2}] [expr {$by0 + 0.2}] [expr {$x1 - 0.2}] [expr {$by1 - 0.2}]
    } else {
        error "no $net bar on metal4 beside the keep-out that $seq_net can reach"
    }
}

# SEQUENCER PINS
# ready leaves on its own track down to the south edge. clk, en, level and rst_n lie on
# the east and south edges already.
set source [lrange [lindex [find $seq_labels ready metal3] 0] 2 5]
lassign [centre $source] sx sy
set tx [expr {$kx0 + [lindex $track_x 4]}]
wire metal3 $wire3 [lindex $source 2] $sy $tx $sy
via2 $tx $sy
wire metal2 $wire2 $tx $sy $tx [expr {$ky0 + 0.5}]
pin ready metal2 [expr {$tx - $wire2 / 2}] $ky0 [expr {$tx + $wire2 / 2}] [expr {$ky0 + 0.6}]
foreach net {clk en level rst_n} {
    lassign [lindex [find $seq_labels $net {metal2 metal3}] 0] - layer x0 y0 x1 y1
    pin $net $layer $x0 $y0 $x1 $y1
}

# CORE PINS
# Every core label of a macro port that touches the core's box becomes a macro pin.
foreach l $core_labels {
    lassign $l net layer x0 y0 x1 y1
    if {$net ni $ports || ![string match metal* $layer]} continue
    if {abs($x0 - $cx0) < 0.01 || abs($x1 - $cx1) < 0.01 || abs($y0 - $cy0) < 0.01 || abs($y1 - $cy1) < 0.01} {
        pin $net $layer $x0 $y0 $x1 $y1
    }
}

# OUTPUT
select top cell
save jestx_macro
gds write jestx_macro.gds
lef write jestx_macro.lef -hide
quit -noprompt
