# SIZES
# W and L in um as in circuits/lofic_preamp.spice. The pair's axis is x = 0.
set out [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/layout"}]

set pair_w 12.5
set pair_l 0.5
# A is pair_p (inp, drainn), B is pair_n (inn, drainp); each letter is two fingers
# round one drain strip, and a shorted dummy closes each end.
set pair_units {A B B A A B B A}
set unit_cap 12.02
set store_cap 6.0
set cap_gap 1.5
# One MIM row, mirrored about the axis: each sampling and hold capacitor as two
# units, the offset stores in the middle. The two sides meet only where both hold
# units have their bottom plates on VSS, or across the stores.
set cap_row {cap_a1 hold_a1 hold_b1 cap_b1 store_n store_p cap_b2 hold_b2 hold_a2 cap_a2}
set cap_nets {
  cap_a   {topa bota}
  cap_b   {topb botb}
  hold_a  {bota VSS}
  hold_b  {botb VSS}
  store_n {OUTN ampn}
  store_p {OUTP ampp}
}
set load_bars 8
set load_bar_l 10.625

# FLOORPLAN
# Loads at the bottom, then the LOW channel, the PMOS row, the MID channel, the NMOS
# row, the TOP channel and the MIM row. Strips drop to the channel on the side away
# from their gate pads; nets in more than one channel climb on m3 risers.
set y_load 0.0
set y_p 22.1
set track_pitch 0.8
# Each sample, gate and output track runs between VSS shields (VSS.n), and the two
# gate and output tracks of a pair span the same length about the axis, so both sides
# see equal capacitance. A 3 fF difference on the gates gave 2 mV of offset at the pair.
# CB's samples are taken while CA's are held, so any capacitance from CB's nets to CA's
# moves a held sample by a share of CB's drop. CB's tracks lie above CA's, with two
# shields between the groups, so CB's MIM tabs cross none of CA's tracks. CB's tracks
# stop short of CA's tabs, CA's tracks cross CB's three switch drops on m3 over VSS,
# and CB's tracks make up the missing length on dummy tracks of their own.
set mirrored {topa topb bota botb OUTP OUTN ampp ampn inp inn drainn drainp}
set samples {topa topb bota botb}
# A tenth of a femtofarad on a top plate or a gate moves the gates by about 0.02 mV for
# two equal 180 mV drops. The dummies are trimmed on the top plates' share of that
# error and inn's ends on the gates', both simulated on the extracted preamp
# (doc/notes/preamp-transfer-match.md), not on summed capacitances.
set trim {inn 0.47}
# name, half length and the joints' distance from the axis
set dummies {botb.dummy 22.6 2.0 topb.dummy 5.35 3.2}
set channels {
  LOW {VSS ampn VSS.1 ampp VSS.2 VDD2 pbias drainp drainn tail}
  MID {pbias VDD2 VSS.0 inn VSS inp VSS.1 ampn VSS.2 ampp VSS.3 IBP XFER AZO AZB AZA SB SA}
  TOP {COL pbias IBP VSS.0 inn VSS inp VSS.1 ampn VSS.2 ampp VSS.3 OUTN VSS.4 OUTP VSS.5
      bota VSS.6 topa VSS.7 VSS.11 botb VSS.8 topb VSS.9 botb.dummy VSS.12 topb.dummy VSS.10}
}
set channel_y0 [dict create LOW 9.0 MID 29.6]
# The NMOS row stands 3.05 um above MID's top track, TOP 0.95 um above the row's rings,
# and the MIM row 1.9 um above TOP, so its via stacks keep 1.2 um from the plates.
set mid_top [expr {29.6 + ([llength [dict get $channels MID]] - 1) * $track_pitch}]
set y_n [expr {$mid_top + 3.05}]
dict set channel_y0 TOP [expr {$y_n + 3.4}]
set y_mim [expr {[dict get $channel_y0 TOP] + ([llength [dict get $channels TOP]] - 1) * $track_pitch + 1.9}]

# HELPERS
proc um {v} {return [format %.3fum $v]}

proc rect {layer x1 y1 x2 y2} {
  box values [um [expr {min($x1,$x2)}]] [um [expr {min($y1,$y2)}]] [um [expr {max($x1,$x2)}]] [um [expr {max($y1,$y2)}]]
  paint $layer
}

proc square {layer x y size} {
  set h [expr {$size / 2.0}]
  rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

proc via {kind x y} {
  switch $kind {
    mcon {square li $x $y 0.25; square mcon $x $y 0.17; rect m1 [expr {$x-0.145}] [expr {$y-0.175}] [expr {$x+0.145}] [expr {$y+0.175}]}
    via1 {square m1 $x $y 0.32; square via1 $x $y 0.26; square m2 $x $y 0.32}
    via2 {square m2 $x $y 0.38; square via2 $x $y 0.28; square m3 $x $y 0.38}
    via3 {square m3 $x $y 0.38; square via3 $x $y 0.32; square m4 $x $y 0.38}
  }
}

proc hwire {layer y x1 x2 {width 0.32}} {
  set h [expr {$width / 2.0}]
  rect $layer $x1 [expr {$y - $h}] $x2 [expr {$y + $h}]
}

proc vwire {layer x y1 y2 {width 0.23}} {
  set h [expr {$width / 2.0}]
  rect $layer [expr {$x - $h}] $y1 [expr {$x + $h}] $y2
}

proc tag {name layer x y} {
  square $layer $x $y 0.2
  box values [um [expr {$x-0.1}]] [um [expr {$y-0.1}]] [um [expr {$x+0.1}]] [um [expr {$y+0.1}]]
  label $name c $layer
  port make
}

# One cell per device from the kit's generator, gate pads up (U) or down (D).
proc device {name kind w l orient x y {guard 1} {nf 1}} {
  global devices
  set top [expr {$orient eq "U"}]
  load lofic_preamp_$name
  set p [dict merge [sky130::sky130_fd_pr__${kind}fet_g5v0d10v5_defaults] \
    [list w $w l $l nf $nf guard $guard topc $top botc [expr {1 - $top}]]]
  sky130::sky130_fd_pr__${kind}fet_g5v0d10v5_draw $p
  save lofic_preamp_$name
  load lofic_preamp
  box values [um $x] [um $y] [um $x] [um $y]
  getcell lofic_preamp_$name child 0 0
  dict set devices $name [dict create kind $kind w $w l $l nf $nf orient $orient x $x y $y]
}

proc devget {name key} {
  global devices
  return [dict get $devices $name $key]
}

# source and drain strips, numbered from the left, and gate centres
proc pitch {name} {return [expr {[devget $name l] + 0.29}]}
proc strip {name j} {
  return [expr {[devget $name x] + ($j - [devget $name nf] / 2.0) * [pitch $name]}]
}
proc gatex {name k} {
  return [expr {[devget $name x] + ($k - ([devget $name nf] - 1) / 2.0) * [pitch $name]}]
}
proc sdmid {name} {
  set off [expr {[devget $name kind] eq "n" ? 0.155 : 0.18}]
  if {[devget $name orient] eq "U"} {set off [expr {-$off}]}
  return [expr {[devget $name y] + $off}]
}
proc gy {name} {
  set off [expr {[devget $name w] / 2.0 + ([devget $name kind] eq "n" ? 0.12 : 0.14)}]
  return [expr {[devget $name y] + ([devget $name orient] eq "U" ? $off : -$off)}]
}
# guard ring centre lines
proc ringx {name side} {
  set off [expr {[devget $name nf] * [pitch $name] / 2.0 + 0.67}]
  return [expr {[devget $name x] + ($side eq "L" ? -$off : $off)}]
}
proc ringy {name side} {
  set off [expr {[devget $name w] / 2.0 + ([devget $name kind] eq "n" ? 0.955 : 0.98) - 0.145}]
  return [expr {[devget $name y] + ($side eq "B" ? -$off : $off)}]
}
proc half {name} {return [expr {[ringx $name R] + 0.145 - [devget $name x]}]}
# the same before the device is drawn
proc outer {nf l} {return [expr {$nf * ($l + 0.29) / 2.0 + 0.815}]}

# CHANNELS
# Every net has one m2 track in each channel it uses; a track runs between the
# outermost of its drops.
set track [dict create]
set drops [dict create]
foreach {chan nets} $channels {
  set y0 [dict get $channel_y0 $chan]
  set i 0
  foreach net $nets {
    dict set track $chan:$net [expr {$y0 + $i * $track_pitch}]
    incr i
  }
}
proc t {chan net} {global track; return [dict get $track $chan:$net]}
proc mark {chan net x} {global drops; dict lappend drops $chan:$net $x}

# m1 from a device terminal to its track. A drop of a mirrored net that would stop
# short of its twin's track runs on to it, so both sides cross the same tracks.
proc drop {chan net x y0} {
  global mirrored samples track
  set y [t $chan $net]
  set end $y
  set i [lsearch $mirrored $net]
  if {$i >= 0 && $net ni $samples && [dict exists $track $chan:[lindex $mirrored [expr {$i ^ 1}]]]} {
    set ytwin [t $chan [lindex $mirrored [expr {$i ^ 1}]]]
    if {($y0 < $y && $ytwin > $y) || ($y0 > $y && $ytwin < $y)} {set end $ytwin}
  }
  vwire m1 $x $y0 $end
  via via1 $x $y
  mark $chan $net $x
}
# m3 between the tracks of one net in several channels
proc riser {net x chans} {
  set ys [lmap chan $chans {t $chan $net}]
  vwire m3 $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys] 0.3
  foreach chan $chans {
    via via2 $x [t $chan $net]
    mark $chan $net $x
  }
}
proc ringdrop {name side end chan net} {
  set x [ringx $name $side]
  set y [ringy $name $end]
  via mcon $x $y
  drop $chan $net $x $y
}

# START
# Cells are written where the script runs, so it works inside the output folder.
set devices [dict create]
file mkdir $out
cd $out
foreach old [glob -nocomplain *.mag *.gds] {file delete $old}
load lofic_preamp

# PMOS ROW
# The pair's fingers share their strips; strip 0 and the last are the dummies'
# outer strips, tied to the tail so the dummies are shorted.
set nfing [expr {2 * [llength $pair_units] + 2}]
set fpitch [expr {$pair_l + 0.29}]
set pair_fingers {}
for {set k 0} {$k < $nfing} {incr k} {
  set x [expr {($k - ($nfing - 1) / 2.0) * $fpitch}]
  if {$k == 0 || $k == $nfing - 1} {
    set side D
  } else {
    set side [lindex $pair_units [expr {($k - 1) / 2}]]
  }
  device f$k p $pair_w $pair_l U $x $y_p 0
  lappend pair_fingers $k $side $x
}
set pair_edge [expr {$nfing * $fpitch / 2.0 + 0.2}]

set casc_x [expr {$pair_edge + 1.2 + [outer 1 1]}]
device casc_p p 10 1 U [expr {-$casc_x}] $y_p
device casc_n p 10 1 U $casc_x $y_p
set x [expr {-$casc_x - [half casc_p] - 0.4}]
device pdiode p 2 4 U [expr {$x - [outer 2 4]}] $y_p 1 2
set x [expr {$casc_x + [half casc_n] + 0.4}]
device tail p 2 4 U [expr {$x + [outer 13 4]}] $y_p 1 13

# One n-well round the whole row, which holds every PMOS on VDD2
rect nwell [expr {[ringx pdiode L] - 0.5}] [expr {$y_p - 7.2}] [expr {[ringx tail R] + 0.5}] [expr {$y_p + 7.0}]

# NMOS ROW
# The bias diode on the axis, clamps and switches mirrored outwards, the sink last.
device diode n 3 2 D 0 $y_n 1 8
set right {azop n 0.42 0.5 clamp_p n 3 1 xb n 0.42 0.5 azb n 0.42 0.5 sb n 0.42 0.5 sink n 3 2}
set left {azon n 0.42 0.5 clamp_n n 3 1 xa n 0.42 0.5 aza n 0.42 0.5 sa n 0.42 0.5}
foreach {list dir} [list $right 1 $left -1] {
  set edge [expr {[half diode] + 0.4}]
  foreach {name kind w l} $list {
    set h [outer 1 $l]
    device $name $kind $w $l D [expr {$dir * ($edge + $h)}] $y_n
    set edge [expr {$edge + 2 * $h + 0.4}]
  }
}

# LOADS
# Each load is eight bars in series, joined at alternate ends, with both ends on top.
proc draw_load {name x} {
  global load_bars load_bar_l y_load
  load lofic_preamp_$name
  set p [dict merge [sky130::sky130_fd_pr__res_xhigh_po_0p35_defaults] \
    [list l $load_bar_l nx $load_bars guard 1]]
  sky130::sky130_fd_pr__res_xhigh_po_0p35_draw $p
  save lofic_preamp_$name
  load lofic_preamp
  box values [um $x] [um $y_load] [um $x] [um $y_load]
  getcell lofic_preamp_$name child 0 0
}
set bar_pitch 0.83
set end_y [expr {$load_bar_l / 2.0 + 1.0}]
set load_x 5.0
draw_load load_n [expr {-$load_x}]
draw_load load_p $load_x
proc bar {x0 j} {
  global bar_pitch load_bars
  return [expr {$x0 + ($j - ($load_bars - 1) / 2.0) * $bar_pitch}]
}
set ring_half [expr {(($load_bars - 1) * $bar_pitch + 0.35 + 0.96 + 0.17) / 2.0}]
set ring_top [expr {$y_load + ($load_bar_l + 4.16 + 0.96 + 0.17) / 2.0}]
foreach x0 [list [expr {-$load_x}] $load_x] {
  for {set j 0} {$j < $load_bars - 1} {incr j} {
    set y [expr {$j % 2 ? $end_y : -$end_y}]
    rect m1 [expr {[bar $x0 $j] - 0.125}] [expr {$y_load + $y - 0.5}] [expr {[bar $x0 [expr {$j + 1}]] + 0.125}] [expr {$y_load + $y + 0.5}]
  }
}
set ampn_end [bar [expr {-$load_x}] [expr {$load_bars - 1}]]
set ampp_end [bar $load_x 0]
drop LOW ampn $ampn_end [expr {$y_load + $end_y}]
drop LOW ampp $ampp_end [expr {$y_load + $end_y}]
drop LOW VSS [bar [expr {-$load_x}] 0] [expr {$y_load + $end_y}]
drop LOW VSS [bar $load_x [expr {$load_bars - 1}]] [expr {$y_load + $end_y}]
foreach x0 [list [expr {-$load_x}] $load_x] {
  set xr [expr {$x0 + ($x0 < 0 ? -$ring_half : $ring_half)}]
  via mcon $xr $ring_top
  drop LOW VSS $xr $ring_top
}

# PAIR WIRING
# Gates up to MID, strips down to LOW. Each dummy's gate joins its outer strip on the
# tail, so the dummy is shorted on every terminal but the well.
set strip_top [expr {$y_p - 0.18 + $pair_w / 2.0}]
foreach {k side x} $pair_fingers {
  set name f$k
  if {$side eq "D"} {
    set dir [expr {$k == 0 ? -1 : 1}]
    rect m1 [expr {$x + $dir * 0.51}] [expr {$strip_top - 0.2}] $x [expr {[gy $name] + 0.115}]
    continue
  }
  drop MID [dict get {A inp B inn} $side] $x [gy $name]
}
for {set j 0} {$j <= $nfing} {incr j} {
  set x [expr {($j - $nfing / 2.0) * $fpitch}]
  if {$j % 2 == 1 || $j == 0 || $j == $nfing} {
    set net tail
  } else {
    set side [lindex $pair_units [expr {$j / 2 - 1}]]
    set net [expr {$side eq "A" ? "drainn" : "drainp"}]
  }
  drop LOW $net $x [sdmid f1]
}

# PMOS WIRING
foreach name {casc_p casc_n} {drop MID VSS [devget $name x] [gy $name]}
drop LOW drainn [strip casc_p 1] [sdmid casc_p]
drop LOW ampn [strip casc_p 0] [sdmid casc_p]
drop LOW drainp [strip casc_n 0] [sdmid casc_n]
drop LOW ampp [strip casc_n 1] [sdmid casc_n]
ringdrop casc_p L B LOW VDD2
ringdrop casc_n R B LOW VDD2
foreach {name nf drain} {pdiode 2 pbias tail 13 tail} {
  for {set k 0} {$k < $nf} {incr k} {drop MID pbias [gatex $name $k] [gy $name]}
  for {set j 0} {$j <= $nf} {incr j} {
    drop LOW [expr {$j % 2 ? $drain : "VDD2"}] [strip $name $j] [sdmid $name]
  }
}
ringdrop pdiode L B LOW VDD2
ringdrop tail R B LOW VDD2

# NMOS WIRING
# Gates down to MID, strips up to TOP, rings to VSS in TOP.
foreach {name gate left right} {
  sa SA bota COL  sb SB COL botb  aza AZA topa IBP  azb AZB IBP topb
  xa XFER inp topa  xb XFER topb inn  azop AZO IBP OUTP  azon AZO OUTN IBP
  clamp_n ampn ampn ampp  clamp_p ampp ampn ampp  sink IBP VSS pbias} {
  drop MID $gate [devget $name x] [gy $name]
  drop TOP $left [strip $name 0] [sdmid $name]
  drop TOP $right [strip $name 1] [sdmid $name]
  ringdrop $name [expr {[devget $name x] < 0 ? "L" : "R"}] T TOP VSS
}
for {set k 0} {$k < 8} {incr k} {drop MID IBP [gatex diode $k] [gy diode]}
for {set j 0} {$j <= 8} {incr j} {
  drop TOP [expr {$j % 2 ? "IBP" : "VSS"}] [strip diode $j] [sdmid diode]
}
ringdrop diode L T TOP VSS

# MIM ROW
# Bottom plates on m3 with a tab down to their track; top plates on m4 with a stub
# down to a via stack on theirs. The stacks stand 1.2 um clear of every bottom plate.
proc plate {x y size} {
  rect mimcap $x $y [expr {$x + $size}] [expr {$y + $size}]
  rect m3 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + $size + 0.14}] [expr {$y + $size + 0.14}]
  rect mimcc [expr {$x + 0.2}] [expr {$y + 0.2}] [expr {$x + $size - 0.2}] [expr {$y + $size - 0.2}]
  rect m4 [expr {$x + 0.1}] [expr {$y + 0.1}] [expr {$x + $size - 0.1}] [expr {$y + $size - 0.1}]
}
proc mim {x size top bottom} {
  global y_mim
  plate $x $y_mim $size
  # the tab stands on the side away from the axis
  set xb [expr {$x + $size / 2.0 < 0 ? $x + 1.0 : $x + $size - 1.0}]
  set xt [expr {$x + $size / 2.0 < 0 ? $x + $size - 1.0 : $x + 1.0}]
  # hold units' bottom plates land on the top shield and cross no other track
  if {$bottom eq "VSS"} {set bottom VSS.10}
  set yb [t TOP $bottom]
  set yt [t TOP $top]
  vwire m3 $xb $yb [expr {$y_mim + 0.5}] 0.6
  via via2 $xb $yb
  mark TOP $bottom $xb
  vwire m4 $xt $yt [expr {$y_mim + 0.5}] 0.6
  via via3 $xt $yt
  via via2 $xt $yt
  square m3 $xt $yt 0.5
  mark TOP $top $xt
}
set span [expr {-$cap_gap}]
foreach name $cap_row {
  set size [expr {[string match store* $name] ? $store_cap : $unit_cap}]
  set span [expr {$span + $size + $cap_gap}]
}
set x [expr {-$span / 2.0}]
set cap_x [dict create]
foreach name $cap_row {
  set key [expr {[string match store* $name] ? $name : [string range $name 0 end-1]}]
  set size [expr {[string match store* $name] ? $store_cap : $unit_cap}]
  lassign [dict get $cap_nets $key] top bottom
  mim $x $size $top $bottom
  dict set cap_x $name [list $x $size]
  set x [expr {$x + $size + $cap_gap}]
}
proc middle {name} {global cap_x; lassign [dict get $cap_x $name] x size; return [expr {$x + $size / 2.0}]}
proc gap_after {name} {global cap_x cap_gap; lassign [dict get $cap_x $name] x size; return [expr {$x + $size + $cap_gap / 2.0}]}

# m4 VSS shields in the gaps, so no top plate couples to its neighbour's; the
# bottom plates cannot be shielded on m3, which must keep 1.2 um from them.
foreach name [lrange $cap_row 0 end-1] {
  set xg [gap_after $name]
  set yv [t TOP VSS.10]
  vwire m4 $xg $yv [expr {$y_mim + $unit_cap}] 0.5
  via via3 $xg $yv
  via via2 $xg $yv
  square m3 $xg $yv 0.5
  mark TOP VSS.10 $xg
}

# CB'S TRACKS
# They reach the inner edge of CA's hold stubs and no further, and CA's tracks cross
# CB's switch drops on an m3 bridge.
lassign [dict get $cap_x hold_a2] x size
set cb_reach [expr {$x + 1.0 - 0.3 - 0.5}]
set cb_drops [list [strip xb 0] [strip azb 1] [strip sb 1]]
set bridge [list [expr {[tcl::mathfunc::min {*}$cb_drops] - 0.8}] [expr {[tcl::mathfunc::max {*}$cb_drops] + 0.8}]]

# RISERS
# Under the middle of a unit or in a gap, clear of the tabs and stubs.
riser ampn  [gap_after hold_b1] {LOW MID TOP}
riser ampp  [gap_after cap_b2] {LOW MID TOP}
riser inp   [middle cap_b1] {MID TOP}
riser inn   [middle cap_b2] {MID TOP}
riser VSS   [gap_after store_n] {LOW MID TOP}
riser pbias [middle hold_b1] {LOW MID TOP}
riser IBP   [middle hold_b2] {MID TOP}
riser VDD2  [middle hold_a2] {LOW MID}

# TRACKS
# Shields span their channel and join its VSS track through an m1 strap at the left end.
set extent [dict create]
dict for {key xs_net} $drops {
  lassign [split $key :] chan net
  set lo [expr {[tcl::mathfunc::min {*}$xs_net] - 0.2}]
  set hi [expr {[tcl::mathfunc::max {*}$xs_net] + 0.2}]
  set i [lsearch $mirrored $net]
  if {$i >= 0 && $net ni $samples && [dict exists $drops $chan:[lindex $mirrored [expr {$i ^ 1}]]]} {
    set twin [dict get $drops $chan:[lindex $mirrored [expr {$i ^ 1}]]]
    set lo [expr {min($lo, -[tcl::mathfunc::max {*}$twin] - 0.2)}]
    set hi [expr {max($hi, -[tcl::mathfunc::min {*}$twin] + 0.2)}]
  }
  if {[dict exists $trim $net]} {
    set lo [expr {$lo - [dict get $trim $net]}]
    set hi [expr {$hi + [dict get $trim $net]}]
  }
  if {$chan eq "TOP" && $net in {topb botb}} {
    set lo [expr {min($lo, -$cb_reach)}]
    set hi [expr {max($hi, $cb_reach)}]
  }
  set y [t {*}[split $key :]]
  if {$chan eq "TOP" && $net in {topa bota}} {
    # bridge on m3 over CB's switch drops
    lassign $bridge b1 b2
    hwire m2 $y $lo $b1
    hwire m2 $y $b2 $hi
    hwire m3 $y $b1 $b2 0.3
    via via2 $b1 $y
    via via2 $b2 $y
  } else {
    hwire m2 $y $lo $hi
  }
  if {[dict exists $extent $chan]} {
    lassign [dict get $extent $chan] a b
    set lo [expr {min($a, $lo)}]
    set hi [expr {max($b, $hi)}]
  }
  dict set extent $chan [list $lo $hi]
}
# CB's dummy tracks, joined to their nets near the axis, clear of the switch drops
foreach {name reach joint} $dummies {
  set net [lindex [split $name .] 0]
  set reach [expr {min($reach, $cb_reach)}]
  hwire m2 [t TOP $name] [expr {-$reach}] $reach
  foreach x [list [expr {-$joint}] $joint] {
    vwire m1 $x [t TOP $net] [t TOP $name]
    via via1 $x [t TOP $net]
    via via1 $x [t TOP $name]
  }
}

# VSS plate under the bridges, between the shields either side of CA's tracks. It is
# wider than 3 um, so it keeps 0.28 um from the tracks' ends.
lassign $bridge b1 b2
rect m2 [expr {$b1 + 0.6}] [expr {[t TOP VSS.5] - 0.16}] [expr {$b2 - 0.6}] [expr {[t TOP VSS.7] + 0.16}]

foreach {chan nets} $channels {
  set shields [lsearch -all -inline -glob $nets VSS*]
  if {[llength $shields] < 2} continue
  lassign [dict get $extent $chan] lo hi
  set xstrap [expr {$lo - 0.6}]
  set ys {}
  foreach net $shields {
    hwire m2 [t $chan $net] [expr {$xstrap - 0.2}] $hi
    via via1 $xstrap [t $chan $net]
    lappend ys [t $chan $net]
  }
  vwire m1 $xstrap [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]
}

# PORTS
foreach {chan net} {TOP COL TOP IBP TOP OUTP TOP OUTN TOP VSS LOW VDD2 MID SA MID SB MID AZA MID AZB MID AZO MID XFER} {
  set xs_net [dict get $drops $chan:$net]
  tag $net m2 [tcl::mathfunc::min {*}$xs_net] [t $chan $net]
}

# OUTPUT
select top cell
save lofic_preamp
gds write lofic_preamp.gds
quit -noprompt
