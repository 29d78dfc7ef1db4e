# Kelmag core layout

# Device sizes: kind, kit device, w, l
set sizes {
  half        nfet_01v8          36    12.96
  source      pfet_01v8          55    17
  cascode     pfet_01v8_lvt      20    1
  trim        pfet_01v8_lvt      3     20
  kick_pull   pfet_01v8          1     20
  kick_sense  nfet_01v8_lvt      1     1
  kick        nfet_01v8          2     0.5
  drive_n     nfet_01v8          0.42  0.15
  drive_p     pfet_01v8          0.84  0.15
  reset_n     nfet_01v8_lvt      4     0.5
  reset_p     pfet_01v8_lvt      10    0.35
  series      res_high_po_0p69   0.69  6.56
  pair        nfet_01v8_lvt      20    1
  gm_unit     nfet_01v8_lvt      30    4
  gm_cas      nfet_01v8_lvt      40    1
  cas_diode   nfet_01v8_lvt      2     2
  sink        nfet_01v8          40    2
  sink_cas    nfet_01v8          40    1
  top         pfet_01v8_lvt      40    4
  top_cas     pfet_01v8_lvt      40    3
  start_pull  pfet_01v8          0.42  20
  start_sense nfet_01v8_lvt      10    1
  start_kick  nfet_01v8          1     1
  gm_res      res_high_po_0p69   0.69  24.6
  cas_n_res   res_high_po_0p35   0.35  30
  cas_p_res   res_high_po_0p35   0.35  41
  cm_pair     nfet_01v8_lvt      20    1
  cm_sense    res_xhigh_po_0p35  0.35  2712.69
  cm_reset    nfet_01v8_lvt      1     0.5
  drain_cap   cap_mim_m3_1       30    30
  unit        cap_mim_m3_1       29    29
}

# Resistors drawn as equal segments in series, with l the total length, and the
# high-value ones as the kit's folded device with this many folds per segment
set segments {gm_res 2 cas_n_res 3 cas_p_res 2}
set folds {cm_sense 81}

# Repeat devices in the order of a pattern, for example ABBA
proc pattern {order devices} {
  lmap letter [split $order ""] {dict get $devices $letter}
}

# Rows from the bottom up: kind and nets (gate source drain body, or a
# resistor's top bottom body)
set rows {}
lappend rows [concat \
  {{kick_pull vss vdd kick vdd} {kick kick vss vbp_return vss} {kick_sense da vss kick vss} {kick_sense db vss kick vss}} \
  {{start_pull vss vdd su vdd} {start_pull vss vdd vcas vdd}} \
  {{cas_diode vcas dmid vcas vss} {cas_diode dmid vss dmid vss}} \
  {{start_sense rb vss su vss} {start_kick su vn vp vss} {gm_res rb vn vss}} \
  {{trim trim vdd sa vdd}} \
  [pattern ABBA {A {cascode vbpc_return sa da vdd} B {cascode vbpc_return sb db vdd}}] \
  {{trim trim vdd sb vdd}} \
  {{cas_n_res vbnc vbncd vss} {cas_p_res vbpc vbpcd vss}} \
  {{cm_pair sense ctail other vss} {cm_pair vcm ctail cmc vss}} \
  {{cm_reset int_rst outp sense vss} {cm_reset int_rst outn sense vss}}]
lappend rows [concat \
  [pattern ABBA {A {source vbp_return vdd sa vdd} B {source vbp_return vdd sb vdd}}] \
  [pattern ACBDDBCA {A {half vg mid_a da vss} C {half vg ms mid_a vss} B {half vg mid_b db vss} D {half vg ms mid_b vss}}]]
lappend rows [concat \
  {{sink vbn vss vbn vss} {sink vbn vss vbpc vss} {sink_cas vbncd vss vbncd vss}} \
  {{gm_unit rb vss vn vss} {gm_unit vn vss d2 vss} {gm_unit vn vss d2 vss} {gm_cas vcas d2 vp vss}} \
  {{sink vbn vss kn vss} {sink_cas vbnc kn outn vss}} \
  [lrepeat 4 {sink vbn vss tail vss}] \
  [pattern ABBABAAB {A {pair ip_g tail fn vss} B {pair in_g tail fp vss}}] \
  [lrepeat 4 {sink vbn vss tail vss}] \
  {{sink_cas vbnc kp outp vss} {sink vbn vss kp vss}} \
  {{gm_cas vcas d2 vp vss} {gm_unit vn vss d2 vss} {gm_unit vn vss d2 vss}} \
  [lrepeat 2 {sink vbn vss ctail vss}]]
lappend rows [concat \
  [lrepeat 2 {top vp vdd vbn vdd}] \
  [pattern CD {C {top cmc_g vdd fn vdd} D {top cmc_g vdd fp vdd}}] \
  [pattern ABBABAABABBABAAB {A {top vp vdd fn vdd} B {top vp vdd fp vdd}}] \
  [pattern DC {C {top cmc_g vdd fn vdd} D {top cmc_g vdd fp vdd}}] \
  [lrepeat 2 {top vp vdd rb vdd}]]
lappend rows [concat \
  [lrepeat 2 {top vp vdd vbnc vdd}] [lrepeat 2 {top_cas vbpcd vdd vbpcd vdd}] \
  [lrepeat 2 {top other vdd other vdd}] \
  [pattern ABBABAAB {A {top_cas vbpc fn outn vdd} B {top_cas vbpc fp outp vdd}}] \
  [lrepeat 2 {top cmc vdd cmc vdd}] \
  [lrepeat 2 {top_cas vbpcd vdd vbpcd vdd}] [lrepeat 2 {top vp vdd vp vdd}]]
lappend rows {
  {cm_sense outp sense vss}
  {series rp ip vss}
  {drive_n int_rst vss reset_b vss}
  {drive_p int_rst vdd reset_b vdd}
  {reset_n reset ip outn vss}
  {reset_p reset_b ip outn vdd}
  {drive_n reset_b vss reset vss}
  {drive_p reset_b vdd reset vdd}
  {reset_p reset_b in outp vdd}
  {reset_n reset in outp vss}
  {series rn in vss}
  {cm_sense outn sense vss}
}

# Trunk order, innermost first
set left_nets  {vss outn rp da ip ip_g fn kn sa reset int_rst vg vbp_return trim vbn vp rb vbncd other ctail su mid_a d2 dmid}
set right_nets {vdd outp rn db in in_g fp kp sb reset_b ms kick vbpc_return cmc_g vbnc vbpc vbpcd vn cmc sense vcm tail mid_b vcas}

# Capacitor array over the devices: columns of A (rp to outn) and B (rn to outp)
# units, a ring of dummies, and the drain capacitors at the bottom corners
set array_columns ABBA
set array_rows 7
set array_pitch_x 32.6
set array_pitch_y 31.8

# Widen the two end gaps, because the lanes there must stay 1.34 um from every
# unit's top plate (capm.11)
set array_pitch_end 33.6

# Ring units that are capacitors: column, row, top and bottom plate nets. The
# CMFB's sense capacitors take the middle of the top row, where both plates can
# leave the array upwards. Each drain has three more units, on rows whose gap
# above carries no lane that its own lane would cross.
set ring_caps {
  0 2 outn vss  0 3 outn vss  0 5 outn vss  0 6 outn vss
  5 2 outp vss  5 3 outp vss  5 5 outp vss  5 6 outp vss
  1 0 da vss    0 1 da vss    0 4 da vss
  4 0 db vss    5 1 db vss    5 4 db vss
  2 8 outn sense  3 8 outp sense
}

set lane_pitch 0.6
set narrow_lane 0.42

# Widen the halves' source lanes and the supply lanes, because their drop along
# a lane fed from one end unbalances the quads
set wide_lanes {ms 1.4 vdd 1.4}
set trunk_pitch 0.8
set device_gap 2.5
set same_gap {nfet 1.2 pfet 1.8}

# Magic's internal units per micron
set scale 200

# Paint a rectangle in microns
proc rect {layer x0 y0 x1 y1} {
  box values [format %.3fum [expr {min($x0,$x1)}]] [format %.3fum [expr {min($y0,$y1)}]] \
             [format %.3fum [expr {max($x0,$x1)}]] [format %.3fum [expr {max($y0,$y1)}]]
  paint $layer
}

proc square {layer x y size} {
  set h [expr {$size/2.0}]
  rect $layer [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}]
}

# Place a via with its metals, wide enough for every enclosure rule
proc via {cut x y} {
  set layers {via1 {metal1 metal2 0.3 0.12 0.12} via2 {metal2 metal3 0.32 0.12 0.12}
              via3 {metal3 metal4 0.4 0.12 0.12} via4 {metal4 metal5 1.2 0.24 0.4}}
  lassign [dict get $layers $cut] lower upper size below above
  square $lower $x $y [expr {$size+$below}]
  square $upper $x $y [expr {$size+$above}]
  square $cut $x $y $size
}

# Read the rectangles of one layer, or of every layer, from a saved cell, in microns
proc layer_rects {file want} {
  global scale
  set rects {}
  set layer ""
  set units [expr {$scale/2}]
  set f [open $file]
  foreach line [split [read $f] \n] {

    # Follow the file's own scale, because Magic writes a cell on the coarse grid when it can
    if {[regexp {^magscale (\d+) (\d+)} $line -> up down]} {
      set units [expr {$scale/2*$down/$up}]
    }
    if {[regexp {^<< (\S+) >>} $line -> layer]} continue
    if {$layer ne "checkpaint" && $want in [list $layer any] && [lindex $line 0] eq "rect"} {
      lappend rects [lmap v [lrange $line 1 4] {expr {double($v)/$units}}]
    }
  }
  close $f
  return $rects
}

proc bounds {rects} {
  set x0 1e9; set y0 1e9; set x1 -1e9; set y1 -1e9
  foreach r $rects {
    lassign $r a b c d
    set x0 [expr {min($x0,$a)}]; set y0 [expr {min($y0,$b)}]
    set x1 [expr {max($x1,$c)}]; set y1 [expr {max($y1,$d)}]
  }
  return [list $x0 $y0 $x1 $y1]
}

# Generate each device kind once
cellname create scratch
load scratch
foreach {kind device w l} $sizes {
  set name sky130_fd_pr__$device
  switch -glob $device {
    cap* {set own [list w $w l $l]}
    res* {
      set count [expr {[dict exists $segments $kind] ? [dict get $segments $kind] : 1}]
      set own [list w $w l [expr {$l/double($count)}] viagb 100]
      if {[dict exists $folds $kind]} {
        set nx [dict get $folds $kind]
        set own [list w $w l [expr {$l/double($count*$nx)}] nx $nx snake 1 guard 0]
      }
    }
    default {set own [list w $w l $l nf 1 topc 1 botc 0 viagb 100]}
  }
  set type($kind) [lindex [split $device _] 0]
  set length($kind) $l

  # Reuse the cell of an earlier kind with the same parameters, which the kit would not draw again
  set key [list $name $own]
  if {[info exists drawn($key)]} {
    set cell($kind) $drawn($key)
    continue
  }
  box values 0 0 0 0
  set before [cellname list children scratch]
  magic::gencell sky130::$name $kind {*}[dict merge [sky130::${name}_defaults] $own]
  foreach child [cellname list children scratch] {
    if {$child ni $before} {set cell($kind) $child}
  }
  set drawn($key) $cell($kind)
}
writeall force

puts "core: generated [llength [array names cell]] device kinds"

# Find each kind's pins, its outline and its terminal rectangles
foreach {kind device w l} $sizes {
  set count [expr {[dict exists $segments $kind] ? [dict get $segments $kind] : 1}]
  set segment_count($kind) $count

  # Take a folded resistor's pins from its poly contacts, which carry no metal1
  if {[dict exists $folds $kind]} {
    lassign [bounds [layer_rects $cell($kind).mag any]] a b c d
    set pitch($kind) [expr {$c - $a + 1.0}]
    set outline($kind) [list [expr {$a-0.5}] [expr {$b-1.8}] [expr {$c+0.5+($count-1)*$pitch($kind)}] [expr {$d+1.8}]]
    foreach r [layer_rects $cell($kind).mag xpolycontact] {
      set pins($kind,[expr {[lindex $r 1] > 0 ? "top" : "bottom"}]) $r
    }
    continue
  }
  set fixed [cellname property $cell($kind) FIXED_BBOX]
  set outline($kind) [lmap v $fixed {expr {double($v)/$scale}}]

  # Keep a capacitor clear of other metal3 (capm.11), with room for its stacks
  if {$type($kind) eq "cap"} {
    lassign [bounds [layer_rects $cell($kind).mag metal3]] a b c d
    set pins($kind,plate) [list $a $b $c $d]
    set outline($kind) [list [expr {$a-1.5}] [expr {$b-2.0}] [expr {$c+1.5}] [expr {$d+3.0}]]
    continue
  }
  set rects [layer_rects $cell($kind).mag metal1]
  set bottom [lindex [bounds $rects] 1]
  set bar {}; set left {}; set right {}; set middle {}
  foreach r $rects {
    lassign $r a b c d
    set xc [expr {($a+$c)/2}]
    if {$d < $bottom + 0.3} {lappend bar $r} \
    elseif {$type($kind) eq "res"} {lappend middle $r} \
    elseif {$xc < -$l/2.0} {lappend left $r} \
    elseif {$xc > $l/2.0} {lappend right $r} \
    else {lappend middle $r}
  }
  set pins($kind,bar) [bounds $bar]
  if {$type($kind) eq "res"} {

    # Widen the outline to the row of segments
    lassign $outline($kind) a b c d
    set pitch($kind) [expr {$c - $a + 1.0}]
    set outline($kind) [list $a $b [expr {$c + ($count-1)*$pitch($kind)}] $d]
    set upper {}; set lower {}
    foreach r $middle {
      if {[lindex $r 1] + [lindex $r 3] > 0} {lappend upper $r} else {lappend lower $r}
    }
    set pins($kind,top) [bounds $upper]
    set pins($kind,bottom) [bounds $lower]
  } else {
    set pins($kind,gate) [bounds $middle]
    set pins($kind,source) [bounds $left]
    set pins($kind,drain) [bounds $right]
  }
}

puts "core: read the pins"
cellname create core
load core

# Place one device and return its columns: net x y direction
proc place {kind nets x0 base} {
  global cell outline pins type length pitch segment_count folds
  lassign $outline($kind) ox0 oy0 ox1 oy1
  set x [expr {$x0 - $ox0}]
  set y [expr {$base - $oy0}]
  getcell $cell($kind) child 0 0 parent [format %.3fum $x] [format %.3fum $y]
  set columns {}
  if {[dict exists $folds $kind]} {
    lassign $nets top bottom

    # Bring each end from its poly contact through locali and mcon to metal1,
    # then join the segments' ends in turn
    set last [expr {$segment_count($kind) - 1}]
    for {set k 0} {$k <= $last} {incr k} {
      set sx [expr {$x + $k*$pitch($kind)}]
      if {$k > 0} {
        getcell $cell($kind) child 0 0 parent [format %.3fum $sx] [format %.3fum $y]
      }
      foreach end {top bottom} sign {1 -1} {
        lassign $pins($kind,$end) a b c d
        set ex [expr {$sx+($a+$c)/2}]
        set ey [expr {$y + ($sign > 0 ? $d : $b)}]
        rect locali [expr {$sx+$a}] [expr {$ey-0.1*$sign}] [expr {$sx+$c}] [expr {$ey+0.5*$sign}]
        square mcon $ex [expr {$ey+0.3*$sign}] 0.17
        rect metal1 [expr {$ex-0.18}] [expr {$ey+0.1*$sign}] [expr {$ex+0.18}] [expr {$ey+1.4*$sign}]
        set end_x($k,$end) $ex
        set end_y($k,$end) [expr {$ey+1.2*$sign}]
      }
    }
    for {set k 0} {$k < $last} {incr k} {
      set end [expr {$k % 2 == 0 ? "top" : "bottom"}]
      rect metal1 $end_x($k,$end) [expr {$end_y($k,$end)-0.2}] $end_x([expr {$k+1}],$end) [expr {$end_y($k,$end)+0.2}]
    }
    set free [expr {$last % 2 == 0 ? "top" : "bottom"}]
    foreach k [list $last 0] end [list $free bottom] net [list $top $bottom] {
      via via1 $end_x($k,$end) $end_y($k,$end)
      lappend columns [list $net $end_x($k,$end) $end_y($k,$end) [expr {$end eq "top" ? "up" : "down"}]]
    }
    return $columns
  }
  if {$type($kind) eq "res"} {
    lassign $nets top bottom body

    # Place the segments, joining tops and bottoms in turn
    set last [expr {$segment_count($kind) - 1}]
    lassign $pins($kind,top) ta tb tc td
    lassign $pins($kind,bottom) ba bb bc bd
    for {set k 0} {$k <= $last} {incr k} {
      set sx [expr {$x + $k*$pitch($kind)}]
      if {$k > 0} {
        getcell $cell($kind) child 0 0 parent [format %.3fum $sx] [format %.3fum $y]
      }
      if {$k == $last} continue
      if {$k % 2 == 0} {
        rect metal1 [expr {$sx+$ta}] [expr {$y+$td-0.4}] [expr {$sx+$pitch($kind)+$tc}] [expr {$y+$td}]
      } else {
        rect metal1 [expr {$sx+$ba}] [expr {$y+$bb}] [expr {$sx+$pitch($kind)+$bc}] [expr {$y+$bb+0.4}]
      }
    }
    set lx [expr {$x + $last*$pitch($kind)}]
    if {$last % 2 == 0} {
      set tx [expr {$lx+($ta+$tc)/2}]
      via via1 $tx [expr {$y+$td-0.2}]
      lappend columns [list $top $tx [expr {$y+$td-0.2}] up]
    } else {
      set tx [expr {$lx+($ba+$bc)/2}]
      via via1 $tx [expr {$y+$bb+0.2}]
      lappend columns [list $top $tx [expr {$y+$bb+0.2}] down]
    }
    set tx [expr {$x+($ba+$bc)/2}]
    via via1 $tx [expr {$y+$bb+0.2}]
    lappend columns [list $bottom $tx [expr {$y+$bb+0.2}] down]

    # Join the guard rings' bottom bars and take them out on the left
    lassign $pins($kind,bar) a b c d
    set bx [expr {$x+$ox0-0.6}]
    set by [expr {$y+($b+$d)/2}]
    rect metal1 [expr {$bx-0.2}] [expr {$by-0.2}] [expr {$x+$last*$pitch($kind)+$c}] [expr {$by+0.2}]
    via via1 $bx $by
    lappend columns [list $body $bx $by down]
    return $columns
  }

  # Gate up, source and drain down from jogs beside the device, body down
  lassign $nets gate source drain body
  lassign $pins($kind,gate) a b c d
  set gx [expr {$x+($a+$c)/2}]
  set gy [expr {$y+$b+0.25}]
  via via1 $gx $gy
  lappend columns [list $gate $gx $gy up]
  foreach side {source drain} net [list $source $drain] sign {-1 1} {
    lassign $pins($kind,$side) a b c d
    set px [expr {$x + $sign*($length($kind)/2.0 + 0.8)}]
    set py [expr {$y + $b + 0.2}]
    rect metal1 [expr {$x+$a}] [expr {$py-0.2}] [expr {$px+0.2*$sign}] [expr {$py+0.2}]
    via via1 $px $py
    lappend columns [list $net $px $py down]
  }
  lassign $pins($kind,bar) a b c d
  set by [expr {$y+($b+$d)/2}]
  via via1 $x $by
  lappend columns [list $body $x $by down]
  return $columns
}

# Size the device area and the array over it
set widths {}
proc gap {left right} {
  global type device_gap same_gap
  if {$left eq ""} {return 0.0}
  set a $type($left)
  set b $type($right)
  expr {$a eq $b && [dict exists $same_gap $a] ? [dict get $same_gap $a] : $device_gap}
}
foreach row $rows {
  set width 0.0
  set previous ""
  foreach device $row {
    set kind [lindex $device 0]
    lassign $outline($kind) a b c d
    set width [expr {$width + [gap $previous $kind] + $c - $a}]
    set previous $kind
  }
  lappend widths $width
}
set array_width [expr {([string length $array_columns] + 2)*$array_pitch_x}]
set area_width [expr {max([tcl::mathfunc::max {*}$widths], $array_width)}]
set area_left [expr {-$area_width/2 - 1.0}]
set area_right [expr {$area_width/2 + 1.0}]

# Give each net a metal2 trunk beside the area
set index 0
foreach net $left_nets {
  set trunk($net) [expr {$area_left - 1.5 - $index*$trunk_pitch}]
  incr index
}
set index 0
foreach net $right_nets {
  set trunk($net) [expr {$area_right + 1.5 + $index*$trunk_pitch}]
  incr index
}
set net_order [concat {*}[lmap a $left_nets b $right_nets {list $a $b}]]

# Width of a net's metal1 lanes
proc lane_width {net} {
  global wide_lanes narrow_lane
  expr {[dict exists $wide_lanes $net] ? [dict get $wide_lanes $net] : $narrow_lane}
}

# Draw one channel of metal1 lanes above or below a row, with metal2 columns
# down to them, and return its far edge
proc channel {columns edge dir} {
  global trunk net_order lane_pitch narrow_lane lanes
  set nets [lsort -unique [lmap c $columns {lindex $c 0}]]
  set nets [lsort -command [list apply {{order a b} {expr {[lsearch $order $a] - [lsearch $order $b]}}} $net_order] $nets]
  set sign [expr {$dir eq "up" ? 1.0 : -1.0}]
  set space [expr {$lane_pitch - $narrow_lane}]
  set edge_near [expr {$edge + $sign*(1.5*$lane_pitch - $narrow_lane/2)}]
  foreach net $nets {
    set half [expr {[lane_width $net]/2}]
    set y [expr {$edge_near + $sign*$half}]
    set xs [list $trunk($net)]
    foreach c $columns {
      lassign $c n x top
      if {$n ne $net} continue
      lappend xs $x
      rect metal2 [expr {$x-0.21}] $top [expr {$x+0.21}] $y
      via via1 $x $y
    }
    rect metal1 [tcl::mathfunc::min {*}$xs] [expr {$y-$half}] [tcl::mathfunc::max {*}$xs] [expr {$y+$half}]
    via via1 $trunk($net) $y
    lappend lanes($net) $y
    set edge_near [expr {$y + $sign*($half + $space)}]
  }
  return [expr {$edge_near + $sign*(1.5*$lane_pitch - $narrow_lane/2 - $space)}]
}

# Lay out the rows from the bottom, each centred on x = 0
set base 0.0
foreach row $rows width $widths {
  set columns {}
  set x [expr {-$width/2}]
  set height 0
  set placed {}
  set previous ""
  foreach device $row {
    set kind [lindex $device 0]
    lassign $outline($kind) a b c d
    set x [expr {$x + [gap $previous $kind]}]
    lappend placed [list $kind [lrange $device 1 end] $x]
    set x [expr {$x + $c - $a}]
    set height [expr {max($height, $d - $b)}]
    set previous $kind
  }

  # Leave room below the row for its lanes
  set down_nets {}
  foreach p $placed {
    lassign $p kind nets
    if {[dict exists $folds $kind]} {
      lappend down_nets [lindex $nets 1]
      if {$segment_count($kind) % 2 == 0} {lappend down_nets [lindex $nets 0]}
    } elseif {$type($kind) eq "res"} {
      lappend down_nets {*}[lrange $nets 1 2]
      if {$segment_count($kind) % 2 == 0} {lappend down_nets [lindex $nets 0]}
    } else {
      lappend down_nets {*}[lrange $nets 1 3]
    }
  }
  set room [expr {([llength [lsort -unique $down_nets]] + 2)*$lane_pitch}]
  foreach net [lsort -unique $down_nets] {set room [expr {$room + [lane_width $net] - $narrow_lane}]}
  set base [expr {$base + $room}]
  foreach p $placed {
    lassign $p kind nets x
    lappend columns {*}[place $kind $nets $x $base]
  }
  puts "core: row of [llength $placed] devices, $width um wide, at $base um"
  channel [lmap c $columns {if {[lindex $c 3] ne "down"} continue; set c}] $base down
  set base [channel [lmap c $columns {if {[lindex $c 3] ne "up"} continue; set c}] [expr {$base+$height}] up]
}
set device_top $base
puts "core: placed [llength $rows] rows of devices, top at $device_top um"

# Step down from metal4 or metal3 to a metal2 trunk
proc drop {layer x y} {
  if {$layer eq "metal4"} {
    via via3 $x $y
    rect metal3 [expr {$x-0.3}] [expr {$y-0.8}] [expr {$x+0.3}] $y
    set y [expr {$y-0.8}]
  }
  via via2 $x $y
  return $y
}

# Place the array: dummy ring, drain capacitors at the bottom corners, active units inside
set columns [expr {[string length $array_columns] + 2}]
set last [expr {$array_rows + 1}]
set y [expr {-2.0 - [lindex $outline(drain_cap) 1]}]
for {set j 0} {$j <= $last} {incr j} {
  if {$j == 1 || $j == $last} {
    set y [expr {$y + $array_pitch_end}]
  } elseif {$j > 1} {
    set y [expr {$y + $array_pitch_y}]
  }
  for {set i 0} {$i < $columns} {incr i} {
    set x [expr {($i - ($columns-1)/2.0)*$array_pitch_x}]
    set role D
    if {$j > 0 && $j < $last && $i > 0 && $i < $columns-1} {
      set role [string index $array_columns [expr {$i-1}]]
    }
    if {$j == 0 && $i == 0} {set role Ca}
    if {$j == 0 && $i == $columns-1} {set role Cb}
    foreach {ci cj top bottom} $ring_caps {
      if {$ci == $i && $cj == $j} {set role [expr {$bottom eq "vss" ? "R" : "S"}]}
    }
    set kind [expr {$role in {Ca Cb} ? "drain_cap" : "unit"}]
    getcell $cell($kind) child 0 0 parent [format %.3fum $x] [format %.3fum $y]
    set unit($i,$j) [list $role $x $y]
  }
}
lassign $unit(1,1) - - bottom_row
lassign $unit(1,$array_rows) - - top_row
lassign $unit(1,0) - - corner_row
set bottom_gap [expr {($corner_row + 15.0 + $bottom_row - 14.5)/2}]
set top_gap [expr {$top_row + 14.5 + ($array_pitch_end - 29.0)/2}]

# Join each active column's units, bottom plates in metal3 and top plates in metal4
foreach key [array names unit] {
  lassign [split $key ,] i j
  lassign $unit($key) role x y
  if {$role ni {A B}} continue
  if {$j < $array_rows} {
    lassign $unit($i,[expr {$j+1}]) - - next
    rect metal3 [expr {$x-2.0}] $y [expr {$x+2.0}] $next
    rect metal4 [expr {$x-2.73}] $y [expr {$x+1.27}] $next
  }
}

# Gather the columns in the end gaps: A bottoms and B tops below, B bottoms and A tops above
foreach {role layer gap net} {A metal3 bottom outn B metal4 bottom rn B metal3 top outp A metal4 top rp} {
  set lane [set ${gap}_gap]
  set xs [list $trunk($net)]
  for {set i 1} {$i < $columns-1} {incr i} {
    set j [expr {$gap eq "bottom" ? 1 : $array_rows}]
    lassign $unit($i,$j) r x y
    if {$r ne $role} continue
    set cx [expr {$layer eq "metal4" ? $x-0.73 : $x}]
    rect $layer [expr {$cx-1.0}] $y [expr {$cx+1.0}] $lane
    lappend xs $cx
  }
  rect $layer [tcl::mathfunc::min {*}$xs] [expr {$lane-0.3}] [tcl::mathfunc::max {*}$xs] [expr {$lane+0.3}]
  lappend lanes($net) [drop $layer $trunk($net) $lane]
}

# Tie the dummy ring together and to ground, shorting each dummy's plates
foreach key [array names unit] {
  lassign [split $key ,] i j
  lassign $unit($key) role x y
  if {$role eq "D"} {
    rect metal4 [expr {$x+13.0}] [expr {$y-5.0}] [expr {$x+15.2}] [expr {$y+5.0}]
  }
  if {$role ni {D Ca Cb R}} continue
  foreach {di dj} {1 0 0 1} {
    set next [expr {$i+$di}],[expr {$j+$dj}]
    if {![info exists unit($next)] || [lindex $unit($next) 0] ni {D Ca Cb R}} continue
    lassign $unit($next) - nx ny

    # Cross the end gaps on the layer that the lanes leave free
    set layer metal3
    if {$dj == 1 && ($j == 0 || $j == $array_rows)} {
      if {$i == 0 && $j == 0} continue
      if {$i == $columns-1 && $j == $array_rows} {set layer metal4}
    }
    rect $layer [expr {$x-3.0}] [expr {$y-3.0}] [expr {$nx+3.0}] [expr {$ny+3.0}]
  }
}

# Tie the ring to the ground trunk on both sides of the sense capacitors, which
# break it at the top
foreach j [list 0 [expr {$last/2}]] {
  lassign $unit(0,$j) - x y
  rect metal3 $trunk(vss) [expr {$y-3.0}] $x [expr {$y+3.0}]
  lappend lanes(vss) [drop metal3 $trunk(vss) $y]
}

# Take the drain capacitors' top plates out below the array, clear of the
# bottom plate's metal4 strip on each unit's right edge
foreach key [list 0,0 [expr {$columns-1}],0] net {da db} {
  lassign $unit($key) - x y
  set lane [expr {$y - [lindex $outline(drain_cap) 3] - 1.5}]
  rect metal4 [expr {$x-1.5}] $lane [expr {$x+0.5}] $y
  rect metal4 $trunk($net) [expr {$lane-0.5}] [expr {$x+0.5}] [expr {$lane+0.5}]
  lappend lanes($net) [drop metal4 $trunk($net) $lane]
}

# Take the ring capacitors' top plates up into the gap above and out to their trunks
foreach {i j net bottom} $ring_caps {
  if {$bottom ne "vss"} continue
  lassign $unit($i,$j) - x y

  # Join a bottom-row unit to the drain capacitor in its corner over the gap
  # above, because a drop onto the drain trunk there would sit beside the
  # next trunk's drop. The lane stays 0.3 um clear of the capacitor's bottom
  # plate strip and of the lanes in the gap.
  if {$j == 0} {
    set corner_net [expr {$i < $columns/2 ? "da" : "db"}]
    if {$net ne $corner_net} {error "ring unit $i,$j on $net would join the $corner_net capacitor"}
    lassign $unit([expr {$i < $columns/2 ? 0 : $columns-1}],0) - corner_x
    set lane [expr {$y + 16.0}]
    foreach column_x [list $x $corner_x] {
      rect metal4 [expr {$column_x-1.73}] [expr {$y+10.0}] [expr {$column_x+0.27}] [expr {$lane+0.3}]
    }
    rect metal4 [expr {min($x, $corner_x)-1.73}] [expr {$lane-0.3}] [expr {max($x, $corner_x)+0.27}] [expr {$lane+0.3}]
    continue
  }
  set lane [expr {$y + $array_pitch_y/2}]
  rect metal4 [expr {$x-1.73}] [expr {$y+10.0}] [expr {$x+0.27}] [expr {$lane+0.5}]
  rect metal4 $trunk($net) [expr {$lane-0.5}] [expr {$x+0.27}] [expr {$lane+0.5}]
  lappend lanes($net) [drop metal4 $trunk($net) $lane]
}

# Take both plates of each sense capacitor up above the array, the bottom plate
# in metal3 and the top plate in metal4 on a lane above it
lassign $pins(unit,plate) - - - plate_top
foreach {i j top bottom} $ring_caps {
  if {$bottom eq "vss"} continue
  lassign $unit($i,$j) - x y
  set bottom_lane [expr {$y + $plate_top + 2.0}]
  set top_lane [expr {$bottom_lane + 2.5}]
  rect metal3 [expr {$x+4.0}] [expr {$y+$plate_top-1.0}] [expr {$x+6.0}] [expr {$bottom_lane+0.3}]
  rect metal3 [expr {$x+4.0}] [expr {$bottom_lane-0.3}] $trunk($bottom) [expr {$bottom_lane+0.3}]
  lappend lanes($bottom) [drop metal3 $trunk($bottom) $bottom_lane]
  rect metal4 [expr {$x-1.73}] [expr {$y+10.0}] [expr {$x+0.27}] [expr {$top_lane+0.5}]
  rect metal4 $trunk($top) [expr {$top_lane-0.5}] [expr {$x+0.27}] [expr {$top_lane+0.5}]
  lappend lanes($top) [drop metal4 $trunk($top) $top_lane]
}
puts "core: placed [llength [array names unit]] capacitor units"

# Join each net's lanes with its trunk
foreach net [array names lanes] {
  set ys $lanes($net)
  rect metal2 [expr {$trunk($net)-0.22}] [expr {[tcl::mathfunc::min {*}$ys]-0.3}] \
              [expr {$trunk($net)+0.22}] [expr {[tcl::mathfunc::max {*}$ys]+0.3}]
}

# Label the ports on their trunks
set ports {vdd vss vg ms da db ip in ip_g in_g outp outn vcm int_rst trim cmc cmc_g vbp_return vbpc_return}
foreach net $ports {
  if {![info exists lanes($net)]} continue
  set y [expr {[tcl::mathfunc::min {*}$lanes($net)] - 0.1}]
  box values [format %.3fum [expr {$trunk($net)-0.1}]] [format %.3fum $y] \
             [format %.3fum [expr {$trunk($net)+0.1}]] [format %.3fum [expr {$y+0.2}]]
  label $net c metal2
  port make
}

# Write the cell
save core
gds write core.gds
quit -noprompt
