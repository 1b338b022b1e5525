# SIZES
# Each device: name, n or p, W and L in um as in circuits/lofic_*.spice, and its
# gate pad up (U) or down (D). Coordinates are device centres.
set out [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/layout"}]

# pixel
set pixel {
  tg   n 0.5 0.5  D
  sgn  n 0.5 0.5  D
  sel  n 1   0.5  D
  sf   n 1   0.5  D
  prst p 0.5 0.5  U
  sgp  p 0.5 0.5  U
}
set cs_side 4.32

# feedback
set feedback {
  sw   n 2    1    U
  ng1  n 0.42 8.5  U
  ycl  n 1    0.5  D
  p3   p 4    0.5  U
  hd   p 2    0.5  U
}
# NG2 stack from CSY up to NGT; the base and cells share their diffusions
set stack_low {
  base n 0.42 12.2 U
  s0_1 n 0.42 0.5  U
}
set stack_high {
  s1_1 n 0.42 0.5  U
  s1_2 n 0.42 0.5  U
  s2_1 n 0.42 0.5  U
  s2_2 n 0.42 0.5  U
  s2_3 n 0.42 0.5  U
  s2_4 n 0.42 0.5  U
  s3_1 n 0.42 0.5  U
  s3_2 n 0.42 0.5  U
  s3_3 n 0.42 0.5  U
  s3_4 n 0.42 0.5  U
  s3_5 n 0.42 0.5  U
  s3_6 n 0.42 0.5  U
  s3_7 n 0.42 0.5  U
  s3_8 n 0.42 0.5  U
}
# stack foot switch: the NMOS left of the base in the stack's well, the PMOS in
# row 1 in its own well on NS2
set foot {
  fn   n 1    0.5  D
  fp   p 1    0.5  D
}
# NMOS bypasses in the stack's well, from NB up to N2
set bypass_n {
  n0   n 2    0.5  U
  n1   n 2    0.5  U
  n2   n 2    0.5  U
}
# PMOS bypasses, each in its own well, under the stack's nodes in row 1, and the
# gate inverters after them; the number after each device is the gap to the next
# guard ring
set bypass_p {
  p2   p 4    0.5  D 2.7
  p1   p 4    0.5  D 2.7
  p0   p 4    0.5  D 1.5
}
set bypass_inv {
  in2  n 0.42 0.5  D 1.5
  ip2  p 0.42 0.5  D 0.4
  ip1  p 0.42 0.5  D 1.5
  in1  n 0.42 0.5  D 0.4
  in0  n 0.42 0.5  D 1.5
  ip0  p 0.42 0.5  D 1.5
}

# injector
set injector {
  n5   n 0.5  0.5  U
  p5   p 0.5  0.5  U
  k5   p 0.42 0.5  U
  k8   p 0.42 0.5  U
  p8   p 0.5  0.5  U
  n8   n 0.5  0.5  U
}
set unit 1.0
set unit_gap_x 1.48
set unit_gap_y 2.04
set tab 0.7
set m8_stub 17.4
set strap_reach 1.08
set csx_column 1
# A is the 5-unit group, B the 8-unit group, D a shorted dummy; the outer ring is all
# dummies. One group a row keeps the two midpoint nets apart: B's rows sit above and
# below A's, one column apart, so both centroids fall on the middle unit.
set pattern {
  {D D D D D D D}
  {D B B B B D D}
  {D A A A A A D}
  {D D B B B B D}
  {D D D D D D D}
}

# sink
set sink {
  rl   n 2   2    D
  rh   n 2   0.5  D
  oh   n 2   0.5  D
  ol   n 2   2    D
}

# FLOORPLAN
set row1 0.0
set row2 13.4
set island_p 8.6
set island_space 6.3
set island_half 3.6
set driver_gap 1.5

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

# One cell per device from the kit's generator, gate pad up (U) or down (D).
proc device {name kind w l orient x y {guard 1}} {
  global devices
  set top [expr {$orient eq "U"}]
  load lofic_core_$name
  set p [dict merge [sky130::sky130_fd_pr__${kind}fet_g5v0d10v5_defaults] \
    [list w $w l $l guard $guard topc $top botc [expr {1 - $top}]]]
  sky130::sky130_fd_pr__${kind}fet_g5v0d10v5_draw $p
  save lofic_core_$name
  load lofic_core
  box values [um $x] [um $y] [um $x] [um $y]
  getcell lofic_core_$name child 0 0
  dict set devices $name [dict create kind $kind w $w l $l orient $orient x $x y $y]
}

proc devget {name key} {
  global devices
  return [dict get $devices $name $key]
}

# source and drain strips
proc sdx {name side} {
  set off [expr {[devget $name l] / 2.0 + 0.145}]
  return [expr {[devget $name x] + ($side eq "L" ? -$off : $off)}]
}
proc sdy {name} {
  set w [devget $name w]
  set off [expr {[devget $name kind] eq "n" ? 0.155 : 0.18}]
  if {[devget $name orient] eq "U"} {set off [expr {-$off}]}
  set yc [expr {[devget $name y] + $off}]
  return [list [expr {$yc - $w/2.0}] [expr {$yc + $w/2.0}]]
}
proc sdmid {name} {
  lassign [sdy $name] a b
  return [expr {($a + $b) / 2.0}]
}
# gate pad centre
proc gy {name} {
  set off [expr {[devget $name w] / 2.0 + ([devget $name kind] eq "n" ? 0.12 : 0.14)}]
  return [expr {[devget $name y] + ([devget $name orient] eq "U" ? $off : -$off)}]
}
# guard ring centre lines
proc ringx {name side} {
  set off [expr {[devget $name l] / 2.0 + 0.96 - 0.145}]
  return [expr {[devget $name x] + ($side eq "L" ? -$off : $off)}]
}
proc ringy {name side} {
  set off [expr {[devget $name w] / 2.0 + ([devget $name kind] eq "n" ? 0.955 : 0.98) - 0.145}]
  return [expr {[devget $name y] + ($side eq "B" ? -$off : $off)}]
}

# gate stub to an m2 wire
proc gstub {name y} {
  set x [devget $name x]
  vwire m1 $x [gy $name] $y
  via via1 $x $y
}
# jumper between facing strips
proc jumper {left right} {
  lassign [sdy $left] a1 b1
  lassign [sdy $right] a2 b2
  set y1 [expr {max($a1, $a2)}]
  set y2 [expr {min($b1, $b2)}]
  rect m1 [sdx $left R] $y1 [sdx $right L] $y2
  return [expr {([sdx $left R] + [sdx $right L]) / 2.0}]
}
# strip to its own guard ring
proc ringtie {name side} {
  set xr [ringx $name $side]
  set y [sdmid $name]
  rect m1 [sdx $name $side] [expr {$y - 0.15}] $xr [expr {$y + 0.15}]
  via mcon $xr $y
}

# Place a row left to right with 0.4 um between guard rings. A shared ring side
# brings the HV implants of neighbours closer than their 0.7 um spacing, and
# abutting rings put their li and contacts too close.
proc row {list x0 y} {
  set x $x0
  foreach {name kind w l orient} $list {
    set half [expr {$l / 2.0 + 0.96}]
    set x [expr {$x + $half}]
    device $name $kind $w $l $orient $x $y
    set x [expr {$x + $half + 0.4}]
  }
}

# Guardless devices in series on one diffusion: each shares its contacted strip
# with the next. Returns the right edge of the diffusion.
proc series {list x0 y} {
  set x $x0
  set last 0
  foreach {name kind w l orient} $list {
    set x [expr {$x + $last / 2.0 + 0.29 + $l / 2.0}]
    device $name $kind $w $l $orient $x $y 0
    set last $l
  }
  return [expr {$x + $last / 2.0 + 0.29}]
}

# A row of guarded devices, each followed by its own gap to the next ring.
proc gaprow {list x0 y} {
  set x $x0
  foreach {name kind w l orient gap} $list {
    set half [expr {$l / 2.0 + 0.96}]
    set x [expr {$x + $half}]
    device $name $kind $w $l $orient $x $y
    set x [expr {$x + $half + $gap}]
  }
}

# The whole island is n-well but for p-well windows round its NMOS. Without the
# fill, all of the island inside the ring is p-well and its junction to the deep
# n-well hangs on the window's net.
proc fill_island {x0 x1 windows} {
  global row2 island_half
  rect nwell $x0 [expr {$row2 - $island_half}] $x1 [expr {$row2 + $island_half}]
  foreach window $windows {
    lassign $window wx0 wy0 wx1 wy1
    box values [um $wx0] [um $wy0] [um $wx1] [um $wy1]
    erase nwell
    paint pwell
  }
}

proc pick {list names} {
  set result {}
  foreach wanted $names {
    foreach {name kind w l orient} $list {
      if {$name eq $wanted} {lappend result $name $kind $w $l $orient}
    }
  }
  return $result
}

# START
# Cells are written where the script runs, so it works inside the output folder.
set devices [dict create]
file mkdir $out
cd $out
foreach old [glob -nocomplain *.mag *.gds] {file delete $old}
load lofic_core

# INJECTOR DRIVERS
# At the left end of row 1, beside the array; their well stays clear of the pixel island.
row [pick $injector {n5}] 0.0 $row1
row [pick $injector {p5 k5 k8 p8}] [expr {[ringx n5 R] + 0.145 + $driver_gap}] $row1
row [pick $injector {n8}] [expr {[ringx p8 R] + 0.145 + $driver_gap}] $row1
set shift [expr {[ringx n8 R] + 0.145 + 0.4}]

# PIXEL ISLAND
# Each deep n-well island is sized from its devices; the ring tap keeps 0.4 um clear.
# The PMOS wells join the island's ring well, as separate HV wells need 2 um between them.
set px0 [expr {$shift + $island_p}]
device sf n 1 0.5 D [expr {$px0 + 3.0}] $row2
row [pick $pixel {prst sgp}] [expr {$px0 + 5.54}] $row2
set px1 [expr {[ringx sgp R] + 0.145 + 0.615}]
box values [um $px0] [um [expr {$row2 - $island_half}]] [um $px1] [um [expr {$row2 + $island_half}]]
sky130::mvdeep_nwell_draw
fill_island $px0 $px1 [list [list [expr {[devget sf x] - 1.97}] [expr {$row2 - 2.2}] [expr {[devget sf x] + 1.97}] [expr {$row2 + 2.2}]]]
set fx0 [expr {$px1 + $island_space}]

# ROW 1: SINK, PIXEL SWITCHES, NG1, BYPASSES
row $sink $shift $row1
row [pick $pixel {sel tg sgn}] [expr {[ringx ol R] + 0.545}] $row1
row [pick $feedback {sw ng1 ycl}] [expr {$fx0 + 2.54}] $row1
# The foot PMOS stands midway between the pixel switches and NG1's source switch,
# rounded onto the grid.
set fp_x [expr {round(([ringx sgn R] + [ringx sw L]) * 50) / 100.0}]
lassign [pick $foot fp] name kind w l orient
device fp $kind $w $l $orient $fp_x $row1
# The PMOS bypasses stand under the stack's nodes, so the row moves with the
# stack's drawn length and with the foot NMOS left of it.
set foot_gap 0.3
set stack_length [expr {[lindex [pick $foot fn] 3] + 2 * 0.29 + $foot_gap}]
foreach {name kind w l orient} [concat $stack_low $stack_high] {
  set stack_length [expr {$stack_length + $l}]
}
gaprow $bypass_p [expr {[ringx ycl R] + 0.145 + $driver_gap + $stack_length - 18.6}] $row1
set inv_x0 [expr {[ringx p0 R] + 0.145 + $driver_gap}]

# NG2 WELL
# The NMOS bypasses sit at the left end of the window with a tap beside them. The
# stack breaks at N0 round a second tap, so that no n-diffusion of the deep n-well
# lies 15 um or more from a p-tap.
set nb_x0 [expr {$fx0 + 3.0}]
set nb_x1 [series $bypass_n $nb_x0 $row2]
set tap_a [expr {$nb_x1 + 0.605}]
# The foot NMOS turns its gate pad down and stands 0.31 um low, so its diffusion
# centres on the base's and the FBEN via stays below the well window.
set fn_x1 [series [pick $foot fn] [expr {$nb_x1 + 1.21}] [expr {$row2 - 0.31}]]
set ng2_x0 [expr {$fn_x1 + $foot_gap}]
set low_x1 [series $stack_low $ng2_x0 $row2]
set tap_b [expr {$low_x1 + 0.605}]
set ng2_x1 [series $stack_high [expr {$low_x1 + 1.21}] $row2]
# The tap beside the bypasses is as tall as their diffusion, which closes the
# thick-oxide notch that a short tap would leave between them (hvi.2a).
foreach {xt half} [list $tap_a [expr {[devget n0 w] / 2.0}] $tap_b 0.25] {
  box values [um [expr {$xt - 0.085}]] [um [expr {[sdmid base] - $half}]] [um [expr {$xt + 0.085}]] [um [expr {[sdmid base] + $half}]]
  sky130::mvsubconn_draw
  via mcon $xt [sdmid base]
}

# TOP BYPASS AND HEADER
# They close the feedback island, which grows to the right with them.
row [pick $feedback {p3 hd}] [expr {$ng2_x1 + 2.3}] $row2
set fx1 [expr {[ringx hd R] + 0.145 + 0.615}]

# The inverters start past the island, so that their drops meet none of the island's.
gaprow $bypass_inv [expr {max($inv_x0, $fx1 + 1.0)}] $row1
box values [um $fx0] [um [expr {$row2 - $island_half}]] [um $fx1] [um [expr {$row2 + $island_half}]]
sky130::mvdeep_nwell_draw
fill_island $fx0 $fx1 [list \
  [list [expr {$nb_x0 - 1.0}] [expr {$row2 - 2.0}] [expr {$nb_x1 + 0.9}] [expr {$row2 + 1.8}]] \
  [list [expr {$nb_x1 + 0.5}] [expr {$row2 - 1.05}] [expr {$ng2_x1 + 1.0}] [expr {$row2 + 1.0}]]]

# MID TRACKS
# Horizontal m2 between row 1 and row 2. Nets that share a track lie apart in x;
# each track runs between the outermost of its drops.
set track [dict create \
  COL 2.5 NS2 2.5 NGT 2.5 SFS 3.2 N2 3.2 FD 3.9 N0 3.9 CSY 4.6 CSX 5.3 VDD2 5.3 \
  NB 6.0 N1 6.7 FEB0 7.4 FEB1 8.1 FEB2 8.8]
set drops [dict create]
proc t {net} {global track; return [dict get $track $net]}
proc drop {net x y0} {
  global drops
  vwire m1 $x $y0 [t $net]
  via via1 $x [t $net]
  dict lappend drops $net $x
}
proc label_stub {name port dir} {
  vwire m1 [devget $name x] [gy $name] [expr {[gy $name] + $dir * 1.0}]
  tag $port m1 [devget $name x] [expr {[gy $name] + $dir * 0.9}]
}

# SINK WIRING
jumper rl rh
jumper oh ol
ringtie rl L
ringtie ol R
set x [sdx rh R]
rect m1 [expr {$x - 0.4}] [expr {[gy rh] - 0.115}] [expr {$x + 0.115}] [expr {[lindex [sdy rh] 0] + 0.3}]
set ibn [expr {$row1 - 2.6}]
foreach name {rl rh oh ol} {gstub $name $ibn}
hwire m2 $ibn [devget rl x] [devget ol x]
tag IBN m2 [devget rl x] $ibn
drop COL [sdx oh L] [sdmid oh]
drop COL [sdx sel L] [sdmid sel]
tag COL m1 [sdx oh L] [expr {[t COL] - 0.5}]

# PIXEL WIRING
foreach {name port} {sel SEL tg TG sgn SG} {label_stub $name $port -1}
vwire m1 [sdx tg L] [sdmid tg] [expr {[sdmid tg] + 1.0}]
tag PD m1 [sdx tg L] [expr {[sdmid tg] + 0.9}]
drop FD [jumper tg sgn] [sdmid tg]
drop CSX [sdx sgn R] [sdmid sgn]
drop SFS [sdx sel R] [sdmid sel]

# follower: source and well to SFS on the left, drain to the PMOS well on the right
set ys [sdmid sf]
set xl [expr {$px0 - 1.0}]
rect m1 [sdx sf L] [expr {$ys - 0.15}] $xl [expr {$ys + 0.15}]
via mcon [ringx sf L] $ys
drop SFS $xl $ys
rect m1 [sdx sf R] [expr {$ys - 0.15}] [ringx prst L] [expr {$ys + 0.15}]
via mcon [ringx prst L] $ys
drop FD [devget sf x] [gy sf]
set csx_p [jumper prst sgp]
drop CSX $csx_p [sdmid prst]
drop FD [sdx sgp R] [sdmid sgp]
vwire m1 [sdx prst L] [sdmid prst] [expr {[sdmid prst] - 1.0}]
tag VRST m1 [sdx prst L] [expr {[sdmid prst] - 0.9}]
foreach {name port} {prst RSTB sgp SGB} {label_stub $name $port 1}

# FEEDBACK WIRING
jumper sw ng1
jumper ng1 ycl
ringtie ycl R
vwire m1 [sdx sw L] [sdmid sw] [expr {[sdmid sw] - 1.4}]
tag VFBS m1 [sdx sw L] [expr {[sdmid sw] - 1.3}]
label_stub sw FBEN 1
label_stub ycl FBOFF -1
drop CSX [devget ng1 x] [gy ng1]
drop CSY [sdx ycl L] [sdmid ycl]

# stack, taps and NMOS bypasses down to the mid tracks
drop CSY $tap_a [sdmid base]
drop CSY $tap_b [sdmid base]
drop NB [sdx base R] [sdmid base]
drop N0 [sdx s0_1 R] [sdmid base]
drop N0 [sdx s1_1 L] [sdmid base]
drop N1 [sdx s1_2 R] [sdmid base]
drop N2 [sdx s2_4 R] [sdmid base]
drop NB [sdx n0 L] [sdmid n0]
drop N0 [sdx n0 R] [sdmid n0]
drop N1 [sdx n1 R] [sdmid n0]
drop N2 [sdx n2 R] [sdmid n0]

# STACK FOOT SWITCH
# The NMOS takes CSY from the tap beside it and shares NS2 with the base by a jumper.
# The PMOS in row 1 ties its well to NS2. FBEN climbs to m3 at the source switch's
# gate and meets the NMOS gate under the window. FBENB leaves the header's gate on
# m3 and runs under row 1 to the PMOS gate.
rect m1 $tap_a [expr {[sdmid fn] - 0.15}] [sdx fn L] [expr {[sdmid fn] + 0.15}]
jumper fn base
drop NS2 [sdx base L] [sdmid base]
ringtie fp R
drop CSY [sdx fp L] [sdmid fp]
drop NS2 [sdx fp R] [sdmid fp]

set yfb [expr {[gy sw] + 0.65}]
set yfn [expr {[gy fn] - 0.55}]
vwire m1 [devget fn x] [gy fn] $yfn
foreach {x y} [list [devget sw x] $yfb [devget fn x] $yfn] {
  via via1 $x $y
  via via2 $x $y
}
hwire m3 $yfb [devget sw x] [expr {[devget fn x] + 0.15}] 0.3
vwire m3 [devget fn x] $yfb $yfn 0.3

set ybar [expr {$row1 - 6.1}]
set yhd [expr {[gy hd] + 0.7}]
via via1 [devget hd x] $yhd
via via2 [devget hd x] $yhd
vwire m3 [devget hd x] $ybar $yhd 0.3
hwire m3 $ybar [expr {[devget fp x] - 0.15}] [expr {[devget hd x] + 0.15}] 0.3
vwire m1 [devget fp x] [gy fp] $ybar
via via1 [devget fp x] $ybar
via via2 [devget fp x] $ybar

# NG2 gates joined through their pads, then down to NGT beside the stack
set xg [expr {$ng2_x1 + 1.2}]
hwire m1 [gy base] [devget base x] $xg 0.23
drop NGT $xg [gy base]
# the top cell's drain joins the gate line in place of a drop of its own
rect m1 [expr {[devget s3_8 x] + 0.2}] [lindex [sdy s3_8] 1] [expr {[sdx s3_8 R] + 0.115}] [gy s3_8]

# Bypass gates climb to m3 over the well and come down to their mid tracks
foreach {name net} {n0 FEB0 n1 FEB1 n2 FEB2} {
  set x [devget $name x]
  set y [expr {[gy $name] + 0.55}]
  vwire m1 $x [gy $name] $y
  via via1 $x $y
  via via2 $x $y
  vwire m3 $x [t $net] $y 0.3
  via via2 $x [t $net]
  dict lappend drops $net $x
}

# top bypass and header
drop NGT [sdx p3 L] [sdmid p3]
drop N2 [sdx p3 R] [sdmid p3]
drop NGT [sdx hd L] [sdmid hd]
vwire m1 [sdx hd R] [sdmid hd] [expr {[sdmid hd] - 1.5}]
tag VDDFB m1 [sdx hd R] [expr {[sdmid hd] - 1.4}]
foreach {name port} {p3 FE3 hd FBENB} {label_stub $name $port 1}

# BYPASS ROW
# Each PMOS well ties to its upper terminal on the left strip, each inverter's
# supply strip to its own ring.
foreach {name upper lower} {p2 N2 N1 p1 N1 N0 p0 N0 NB} {
  ringtie $name L
  drop $upper [sdx $name L] [sdmid $name]
  drop $lower [sdx $name R] [sdmid $name]
}
# Each FE line joins its PMOS bypass gate and its inverter on m2 under the VSS line.
foreach {n p side net fe group yfe} [list \
    in2 ip2 R FEB2 FE2 {p2 in2 ip2} [expr {$row1 - 4.0}] \
    in1 ip1 L FEB1 FE1 {p1 ip1 in1} [expr {$row1 - 4.7}] \
    in0 ip0 R FEB0 FE0 {p0 in0 ip0} [expr {$row1 - 5.4}]] {
  if {$side eq "R"} {set x [jumper $n $p]} else {set x [jumper $p $n]}
  drop $net $x [sdmid $n]
  set other [expr {$side eq "R" ? "L" : "R"}]
  ringtie $n $other
  vwire m1 [ringx $n $other] [sdmid $n] [expr {$row1 - 3.3}]
  via via1 [ringx $n $other] [expr {$row1 - 3.3}]
  ringtie $p $side
  drop VDD2 [sdx $p $side] [sdmid $p]
  foreach name $group {
    vwire m1 [devget $name x] [gy $name] $yfe
    via via1 [devget $name x] $yfe
  }
  set xs_fe [lmap name $group {devget $name x}]
  hwire m2 $yfe [tcl::mathfunc::min {*}$xs_fe] [tcl::mathfunc::max {*}$xs_fe]
  tag $fe m2 [devget [lindex $group 1] x] $yfe
}

# VDD2 for the inverters comes down from the feedback island's ring
set xr [expr {$fx1 - 1.0}]
via mcon $xr [expr {$row2 - $island_half}]
vwire m1 $xr [t VDD2] [expr {$row2 - $island_half}]
via via1 $xr [t VDD2]
dict lappend drops VDD2 $xr

# CSX STACK
# CSX leaves the mid track between the islands and climbs to m4.
set xs [expr {$px1 + 2.6}]
dict lappend drops CSX $xs
via via2 $xs [t CSX]
via via3 $xs [t CSX]
square m3 $xs [t CSX] 0.5

# LOFIC CAPACITOR
# Drawn over the reset and separation PMOS; bottom plate on m3, top on m4.
set cx0 [expr {([devget prst x] + [devget sgp x] - $cs_side) / 2.0}]
set cy0 [expr {$row2 - $cs_side / 2.0}]
set cx1 [expr {$cx0 + $cs_side}]
set cy1 [expr {$cy0 + $cs_side}]
rect mimcap $cx0 $cy0 $cx1 $cy1
rect m3 [expr {$cx0 - 0.14}] [expr {$cy0 - 0.14}] [expr {$cx1 + 0.14}] [expr {$cy1 + 0.14}]
rect mimcc [expr {$cx0 + 0.2}] [expr {$cy0 + 0.2}] [expr {$cx1 - 0.2}] [expr {$cy1 - 0.2}]
rect m4 [expr {$cx0 + 0.1}] [expr {$cy0 + 0.1}] [expr {$cx1 - 0.1}] [expr {$cy1 - 0.1}]
set xy [expr {$cx0 + 1.0}]
vwire m3 $xy [expr {$cy0 - 0.14}] [t CSY] 0.4
via via2 $xy [t CSY]
dict lappend drops CSY $xy
set ym [expr {($cy0 + $cy1) / 2.0}]
hwire m4 $ym [expr {$cx1 - 0.1}] [expr {$xs + 0.19}] 1.0
vwire m4 $xs [t CSX] [expr {$ym + 0.5}] 0.38

# CSY strip under the way down to the mid track, as under the hop
hwire m3 $ym [expr {$cx1 + 0.14}] [expr {$xs + 0.5}] 1.2
vwire m3 $xs [expr {[t CSX] + 0.6}] [expr {$ym + 0.6}] 1.0

foreach net [dict keys $drops] {
  set xs_net [dict get $drops $net]
  hwire m2 [t $net] [tcl::mathfunc::min {*}$xs_net] [tcl::mathfunc::max {*}$xs_net]
}

# SUPPLY AND WELLS
# Both island rings tie to VDD2 above row 2, and the follower drain joins them in
# metal. A source that met its net only through a well or the substrate would be
# an open in the sign-off's LVS.
set yv [expr {$row2 + $island_half}]
foreach x0 [list $px0 $fx0] {
  via mcon [expr {$x0 + 0.8}] $yv
  via via1 [expr {$x0 + 0.8}] $yv
}
hwire m2 $yv [expr {$px0 + 0.8}] [expr {$fx0 + 0.8}]
tag VDD2 m2 [expr {$px0 + 0.8}] $yv
set xd [expr {([ringx sf R] + [ringx prst L]) / 2.0}]
vwire m1 $xd $ys $yv
via via1 $xd $yv

# VSS line under row 1, fed from each NMOS source at VSS and from the drivers
set yvss [expr {$row1 - 3.3}]
ringtie n5 L
ringtie n8 R
set vss_x {}
foreach {name side} {rl L ol R ycl R n5 L n8 R in2 L in1 R in0 L} {
  if {![string match in* $name]} {
    vwire m1 [ringx $name $side] [sdmid $name] $yvss
    via via1 [ringx $name $side] $yvss
  }
  lappend vss_x [ringx $name $side]
}
via mcon [ringx rl L] [ringy rl B]
tag VSS m1 [ringx rl L] [ringy rl B]

# INJECTOR DRIVERS
# The midpoint devices sit between the drivers: source, gate and well on VINJ,
# drain on the group's midpoint.
set b5 [jumper n5 p5]
set vinj5 [jumper p5 k5]
set vinj8 [jumper k8 p8]
set b8 [jumper p8 n8]
foreach {name side} {p5 R k5 L k8 R p8 L} {via mcon [ringx $name $side] [sdmid $name]}
vwire m1 $vinj5 [sdmid p5] [expr {[sdmid p5] - 1.0}]
tag VINJ m1 $vinj5 [expr {[sdmid p5] - 0.9}]
set yk [expr {[gy k5] + 0.6}]
set xk [expr {([ringx k5 R] + [ringx k8 L]) / 2.0}]
foreach name {k5 k8} {vwire m1 [devget $name x] [gy $name] $yk}
hwire m1 $yk [devget k5 x] [devget k8 x] 0.26
via via1 $xk $yk
vwire m2 $xk [sdmid k5] $yk 0.32
foreach x [list $vinj5 $vinj8] {via via1 $x [sdmid k5]}
hwire m2 [sdmid k5] $vinj5 $vinj8
foreach {a b port} {n5 p5 INJ5 p8 n8 INJ8} {
  set yl [expr {[gy $b] + 0.6}]
  vwire m1 [devget $a x] [gy $a] $yl
  vwire m1 [devget $b x] [gy $b] $yl
  hwire m1 $yl [devget $a x] [devget $b x] 0.26
  tag $port m1 [devget $a x] $yl
}

# INJECTOR ARRAY
# Each unit is a column pair: the upper MIM from CSX to the midpoint, the lower from
# the midpoint to the bottom line. Each plate has a tab below it for the via2 to its
# row's m2 line: the bottom line under the lower MIMs, the midpoint line under the
# upper ones. The upper tab also carries a via3 to an m4 link down onto the lower
# MIM's top plate. The dummies are shorted to VSS through a via3 on the tab.
# The array lies left of the drivers, column 0 on its right; the collecting lines
# run between the two.
set ax [expr {[ringx n5 L] - 0.145 - 6.0 - $unit}]
set ay [expr {$row1 - 2.0}]
set pitch_x [expr {$unit + $unit_gap_x}]
set pitch_y [expr {2 * ($unit + $unit_gap_y)}]
set ncol [llength [lindex $pattern 0]]
set nrow [llength $pattern]
set xl5 [expr {$ax + $unit + 1.6}]
set xm5 [expr {$ax + $unit + 2.3}]
# B8 stands 1.3 um from M5, the shield midway, to keep the shield's load on M5 low
set xl8 [expr {$ax + $unit + 3.6}]
set xm8 [expr {$ax + $unit + 4.3}]
proc cell_x {i} {global ax pitch_x; return [expr {$ax - $i * $pitch_x}]}
proc cell_y {j} {global ay pitch_y; return [expr {$ay + $j * $pitch_y}]}
proc upper_y {j} {global unit unit_gap_y; return [expr {[cell_y $j] + $unit + $unit_gap_y}]}
proc plate {x y} {
  global unit tab
  rect mimcap $x $y [expr {$x + $unit}] [expr {$y + $unit}]
  rect m3 [expr {$x - 0.14}] [expr {$y - $tab}] [expr {$x + $unit + 0.14}] [expr {$y + $unit + 0.14}]
  rect mimcc [expr {$x + 0.2}] [expr {$y + 0.2}] [expr {$x + $unit - 0.2}] [expr {$y + $unit - 0.2}]
  rect m4 [expr {$x + 0.1}] [expr {$y + 0.1}] [expr {$x + $unit - 0.1}] [expr {$y + $unit - 0.1}]
}
set top5 {}
set top8 {}
set topm5 {}
set topm8 {}
for {set j 0} {$j < $nrow} {incr j} {
  set kinds [lindex $pattern [expr {$nrow - 1 - $j}]]
  set yb [cell_y $j]
  set yt [upper_y $j]
  set line_b [expr {$yb - 0.45}]
  set line_m [expr {$yt - 0.45}]
  set group {}
  set first {}
  set last {}
  for {set i 0} {$i < $ncol} {incr i} {
    set kind [lindex $kinds $i]
    set x [cell_x $i]
    set xc [expr {$x + $unit / 2.0}]
    plate $x $yb
    plate $x $yt
    if {$kind eq "D"} {
      foreach y [list $yb $yt] {
        via via3 $xc [expr {$y - 0.45}]
        vwire m4 $xc [expr {$y - 0.45}] [expr {$y + 0.5}] 0.38
      }
      continue
    }
    set group [expr {$kind eq "A" ? 5 : 8}]
    via via2 $xc $line_b
    via via2 [expr {$xc + 0.3}] $line_m
    via via3 [expr {$xc - 0.3}] $line_m
    vwire m4 [expr {$xc - 0.3}] [expr {$yb + 0.5}] $line_m 0.38
    if {$first eq "" || $x < $first} {set first $x}
    if {$last eq "" || $x + $unit > $last} {set last [expr {$x + $unit}]}
  }
  if {$group eq ""} continue

  # CSX strap over the row's upper plates
  hwire m4 [expr {$yt + 0.6}] [expr {$first - $strap_reach}] [expr {$last + $strap_reach}] 0.6

  # Both lines stop at the row's farthest unit.
  set xb [set xl$group]
  set xm [set xm$group]
  hwire m2 $line_b $xb [expr {$first + $unit / 2.0}] 0.38
  via via1 $xb $line_b
  hwire m2 $line_m $xm [expr {$first + $unit / 2.0 + 0.3}] 0.38
  via via1 $xm $line_m
  set top$group $line_b
  set topm$group $line_m
}

# dummy ring on m4: top and bottom rows whole, the right side open where CSX leaves
set gap_x [expr {min([cell_x $csx_column], [cell_x [expr {$csx_column + 1}]]) + $unit + $unit_gap_x / 2.0}]
set ytop [expr {[upper_y [expr {$nrow - 1}]] + 0.5}]
set ybot [expr {[cell_y 0] + 0.5}]
set xleft [expr {[cell_x [expr {$ncol - 1}]] + 0.5}]
set xright [expr {[cell_x 0] + 0.5}]
set exit_row [expr {$nrow / 2}]
foreach y [list $ybot [expr {[upper_y 0] + 0.5}]] {hwire m4 $y $xleft $xright 0.8}
foreach y [list [expr {[cell_y [expr {$nrow - 1}]] + 0.5}] $ytop] {hwire m4 $y $xleft $xright 0.8}
vwire m4 $xleft $ybot $ytop 0.8
vwire m4 $xright $ybot [expr {[upper_y $exit_row] + 0.5}] 0.8
vwire m4 $xright [expr {[cell_y [expr {$exit_row + 1}]] + 0.5}] $ytop 0.8
for {set j 1} {$j < $nrow - 1} {incr j} {
  set kinds [lindex $pattern [expr {$nrow - 1 - $j}]]
  for {set i 1} {$i < $ncol - 1} {incr i} {
    if {[lindex $kinds $i] eq "D"} {
      set xd [expr {[cell_x $i] + 0.5}]
      foreach y [list [expr {[cell_y $j] + 0.5}] [expr {[upper_y $j] + 0.5}]] {
        hwire m4 $y [expr {$xd < $gap_x ? $xleft : $xd}] [expr {$xd < $gap_x ? $xd : $xright}] 0.8
      }
    }
  }
}

# dummies to the VSS line under row 1, outside the 1.34 um that m3 keeps from a MIM
set xvss [expr {$ax + $unit + 1.95}]
via via2 $xvss $yvss
via via3 $xvss $yvss
square m3 $xvss $yvss 0.5
hwire m4 [expr {$yvss - 0.2}] $xvss $xright 0.5
vwire m4 $xright [expr {$yvss - 0.2}] $ybot 0.8
hwire m2 $yvss $xvss [tcl::mathfunc::max {*}$vss_x]

# CSX: one m4 column between two array columns joins the straps. It leaves through
# the right side of the ring between the middle row and the one above, and runs
# straight onto the left edge of the CS top plate.
set yhop [expr {([upper_y $exit_row] + $unit - 0.1 + [cell_y [expr {$exit_row + 1}]] - 0.64) / 2.0}]
vwire m4 $gap_x [expr {[upper_y 1] + 0.3}] [expr {[upper_y [expr {$nrow - 2}]] + 0.9}] 0.5
hwire m4 $yhop $gap_x [expr {$cx0 + 0.5}] 0.5

# An m3 strip on CSY under the hop, joined to the CS bottom plate and 1.34 um clear of
# the array's MIMs. CSY moves against CSX, so the hop's load on it adds to CS rather
# than to the fixed load on CSX.
hwire m3 $yhop [expr {$xright + 0.5 + 1.34}] [expr {$cx0 - 0.14}] 1.4

# driver outputs and midpoints under the VSS line to the array's collecting lines
foreach {x0 y0 xl top} [list \
    $b5 [expr {$yvss - 0.7}] $xl5 $top5 \
    [sdx k5 R] [expr {$yvss - 1.4}] $xm5 $topm5 \
    $b8 [expr {$yvss - 2.8}] $xl8 $top8 \
    [sdx k8 L] [expr {$yvss - 3.5}] $xm8 $topm8] {
  vwire m1 $x0 [sdmid n5] $y0
  via via1 $x0 $y0
  hwire m2 $y0 $x0 $xl
  via via1 $xl $y0
  vwire m1 $xl $y0 $top 0.32
}

# SHIELD
# VSS lines stand wherever a midpoint faces the other group's bottom line: on m1
# between the M5 and B8 collectors, on m2 in the free slot between their feeds under
# the VSS line, and on m2 in the gaps between the 8-unit rows and the 5-unit row.
# Without them a falling B8 drags M5, and with it CSX, through 2 fF. The plates' own
# m3 edges across those gaps stay unshielded, as m3 keeps 1.34 um from a MIM.
set x_shield [expr {($xm5 + $xl8) / 2.0}]
set y_shield [expr {$yvss - 2.1}]
set y_gaps [lmap j {2 3} {expr {[cell_y $j] - 1.3}}]
vwire m1 $x_shield $y_shield [expr {[lindex $y_gaps end] + 0.3}]
foreach y [concat $y_shield $yvss $y_gaps] {via via1 $x_shield $y}
hwire m2 $y_shield $x_shield [expr {[sdx k5 R] + 0.5}] 0.38

# m2 VSS lines in the gaps between the 8-unit rows and the 5-unit row
foreach y $y_gaps {
  hwire m2 $y [expr {[cell_x [expr {$ncol - 1}]] - 0.5}] $x_shield 0.5
}

# The M8 bottom line runs on past its collector. The stub adds about 1.5 fF to the
# 8-unit midpoint, which trims the simulated charge share back to 8:5; the shields
# load M5 more than M8. Trim it on a simulated share, not on summed capacitances.
hwire m2 [expr {$yvss - 3.5}] [expr {$xm8 - $m8_stub}] $xm8

# OUTPUT
select top cell
save lofic_core
gds write lofic_core.gds
quit -noprompt
