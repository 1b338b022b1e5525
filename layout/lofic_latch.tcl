# SIZES
# Each device: name, W and L in um as in circuits/lofic_latch.spice, then the nets
# on its left strip, gate and right strip. Rows are listed from the centre outwards,
# the left half first. Each half mirrors the other with the two sides' nets
# exchanged, except the input pair, drawn A B | B A across the centre so that both
# sides share one centroid, and the output buffer at the right end.
set out [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/layout"}]

# NMOS row. The dummies keep the tail's LATCH gate off the pair's gates.
set nmos_left {
  in_n1     4    1    midn   INN    tail
  in_p1     4    1    tail   INP    midp
  dummy_l   4    1    VSS    VSS    VSS
  tail1     0.5  0.15 tail   LATCH  VSS
  cross_np  2    0.15 setb   resetb midp
  iso_s1_n  0.42 0.15 VSS    setb   set
  iso_s2_n  0.42 0.15 VSS    set    setn
  nand_q_n1 0.84 0.15 nandq  setn   q
  nand_q_n2 0.84 0.15 VSS    qb     nandq
}
set nmos_right {
  in_n2      4    1    tail   INN    midn
  in_p2      4    1    midp   INP    tail
  dummy_r    4    1    VSS    VSS    VSS
  tail2      0.5  0.15 VSS    LATCH  tail
  cross_nn   2    0.15 midn   setb   resetb
  iso_r1_n   0.42 0.15 reset  resetb VSS
  iso_r2_n   0.42 0.15 resetn reset  VSS
  nand_qb_n1 0.84 0.15 qb     resetn nandqb
  nand_qb_n2 0.84 0.15 nandqb q      VSS
  buf_n      0.84 0.15 CMP    qb     VSS
}

# PMOS row
set pmos_left {
  pre_mp     0.42 0.15 VDDL   LATCH  midp
  cross_pp   2    0.15 VDDL   resetb setb
  pre_sp     0.42 0.15 VDDL   LATCH  setb
  iso_s1_p   0.84 0.15 VDDL   setb   set
  iso_s2_p   0.84 0.15 VDDL   set    setn
  nand_q_p1  0.84 0.15 VDDL   setn   q
  nand_q_p2  0.84 0.15 VDDL   qb     q
}
set pmos_right {
  pre_mn     0.42 0.15 midn   LATCH  VDDL
  cross_pn   2    0.15 resetb setb   VDDL
  pre_sn     0.42 0.15 resetb LATCH  VDDL
  iso_r1_p   0.84 0.15 reset  resetb VDDL
  iso_r2_p   0.84 0.15 resetn reset  VDDL
  nand_qb_p1 0.84 0.15 qb     resetn VDDL
  nand_qb_p2 0.84 0.15 qb     q      VDDL
  buf_p      1.68 0.15 CMP    qb     VDDL
}

# TRACKS
# Four channels of horizontal m2: NMOS gates under the NMOS row, NMOS and PMOS
# strips between the rows, PMOS gates over the PMOS row. Each list runs away from
# its row. A track written L|R carries net L left of the centre and net R right of
# it, so a net and its mirror image sit at the same height; "-" leaves a half empty.
# Nets that reach both halves cross once, on plain tracks at the bottom.
# The inputs and the StrongARM's middle nodes lie between VSS shields (VSS:n).
set nmos_gate_tracks {
  VSS INP VSS:1 INN VSS:2 LATCH resetb|setb setb|resetb set|reset setn|resetn qb|q -|qb
  VSS:3 setb resetb VSS:4 q qb
}
set nmos_strip_tracks {
  VSS midp tail midn VSS:5 setb|resetb set|reset setn|resetn q|qb nandq|nandqb -|CMP
}
set pmos_strip_tracks {VDDL midp|midn setb|resetb set|reset setn|resetn q|qb -|CMP}
set pmos_gate_tracks {LATCH resetb|setb setb|resetb set|reset setn|resetn qb|q -|qb}
set pitch 0.6

# Each net climbs on m3 risers, one on each half it reaches, at these distances from
# the centre; a riser's mirror image carries the other net of the pair. The risers
# stand clear of the input pair, and the VSS risers over the dummies.
set risers {
  VSS    {-7.5 7.5}
  LATCH  {-9.6 9.6}
  midp   {-10.4}
  midn   {10.4}
  setb   {-11.2 12.0}
  resetb {-12.0 11.2}
  set    {-12.8}
  reset  {12.8}
  setn   {-13.6}
  resetn {13.6}
  q      {-14.4 15.2}
  qb     {-15.2 14.4}
}
set gap 0.4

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

proc tag {name layer x y {port 1}} {
  square $layer $x $y 0.2
  box values [um [expr {$x-0.1}]] [um [expr {$y-0.1}]] [um [expr {$x+0.1}]] [um [expr {$y+0.1}]]
  label $name c $layer
  if {$port} {port make}
}

# One cell per device from the kit's generator, NMOS gate pad down, PMOS up.
proc device {name kind w l x y nets} {
  global devices
  set top [expr {$kind eq "p"}]
  load lofic_latch_$name
  set p [dict merge [sky130::sky130_fd_pr__${kind}fet_01v8_defaults] \
    [list w $w l $l guard 1 topc $top botc [expr {1 - $top}]]]
  sky130::sky130_fd_pr__${kind}fet_01v8_draw $p
  save lofic_latch_$name
  load lofic_latch
  box values [um $x] [um $y] [um $x] [um $y]
  getcell lofic_latch_$name child 0 0
  dict set devices $name [dict create kind $kind w $w l $l x $x y $y nets $nets]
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
  set off [expr {[devget $name kind] eq "n" ? 0.155 : -0.18}]
  set yc [expr {[devget $name y] + $off}]
  return [list [expr {$yc - $w/2.0}] [expr {$yc + $w/2.0}]]
}
proc sdmid {name} {
  lassign [sdy $name] a b
  return [expr {($a + $b) / 2.0}]
}
# gate pad centre
proc gy {name} {
  if {[devget $name kind] eq "n"} {
    return [expr {[devget $name y] - [devget $name w] / 2.0 - 0.12}]
  }
  return [expr {[devget $name y] + [devget $name w] / 2.0 + 0.14}]
}
# guard ring centre lines
proc ringx {name side} {
  set off [expr {[devget $name l] / 2.0 + 0.715}]
  return [expr {[devget $name x] + ($side eq "L" ? -$off : $off)}]
}
proc ringy {name side} {
  set off [expr {[devget $name w] / 2.0 + ([devget $name kind] eq "n" ? 0.63 : 0.655)}]
  return [expr {[devget $name y] + ($side eq "B" ? -$off : $off)}]
}
proc half_width {l} {return [expr {$l / 2.0 + 0.8}]}

# strip to its own guard ring
proc ringtie {name side} {
  set xr [ringx $name $side]
  set y [sdmid $name]
  rect m1 [sdx $name $side] [expr {$y - 0.15}] $xr [expr {$y + 0.15}]
  via mcon $xr $y
}

# One half of a row from the centre outwards, starting at the edge x0; dir is -1
# for the left half.
proc half_row {list kind x0 y dir} {
  global gap
  set x $x0
  foreach {name w l left gate right} $list {
    set h [half_width $l]
    set x [expr {$x + $dir * ($gap + $h)}]
    device $name $kind $w $l $x $y [list $left $gate $right]
    set x [expr {$x + $dir * $h}]
  }
}

# Track entries: a plain net (VSS:n is VSS) or a pair of halves L|R.
proc base {net} {return [lindex [split $net :] 0]}
proc side_of {x} {return [expr {$x < 0 ? "L" : "R"}]}
proc entry_net {entry side} {
  if {[string first | $entry] < 0} {return [base $entry]}
  lassign [split $entry |] left right
  return [expr {$side eq "L" ? $left : $right}]
}
proc halves {entry} {return [expr {[string first | $entry] >= 0}]}

# Index of the track a terminal drops to: its own half's track first, else a plain one.
proc track_index {channel net x} {
  set entries [tracks $channel]
  set side [side_of $x]
  set i 0
  foreach entry $entries {
    if {[halves $entry] && [entry_net $entry $side] eq $net} {return $i}
    incr i
  }
  set i 0
  foreach entry $entries {
    if {![halves $entry] && $entry eq $net} {return $i}
    incr i
  }
  error "no track for $net in $channel"
}

# Drops: a vertical m1 wire from a terminal to its track, with a via at the track.
# Each track later spans its drops and risers.
set spans [dict create]
proc reach {channel index part x} {
  global spans
  dict lappend spans $channel,$index,$part $x
}
# The INP drops run on to the shield below their track, because the INN drops cross
# that shield on their way to INN's track; the inputs then see the same VSS load.
set drop_past {INP VSS:1}
proc drop {channel net x y0} {
  global drop_past
  set i [track_index $channel $net $x]
  set y [track_y $channel $i]
  set end $y
  if {[dict exists $drop_past $net]
      && ![catch {track_index $channel [dict get $drop_past $net] $x} other]} {
    set y_other [track_y $channel $other]
    if {abs($y_other - $y0) > abs($y - $y0)} {set end $y_other}
  }
  vwire m1 $x $y0 $end
  via via1 $x $y
  reach $channel $i [expr {[halves [lindex [tracks $channel] $i]] ? [side_of $x] : "all"}] $x
}

# START
set devices [dict create]
file mkdir $out
cd $out
foreach old [glob -nocomplain *.mag *.gds] {file delete $old}
load lofic_latch

# ROWS
set row_n 0.0
half_row $nmos_left n 0.2 $row_n -1
half_row $nmos_right n -0.2 $row_n 1
set nmos_names [lmap {name w l a b c} [concat $nmos_left $nmos_right] {set name}]
set pmos_names [lmap {name w l a b c} [concat $pmos_left $pmos_right] {set name}]

# Channel heights come from the tallest device of each row.
set n_top [tcl::mathfunc::max {*}[lmap name $nmos_names {expr {[ringy $name T] + 0.085}}]]
set n_bottom [tcl::mathfunc::min {*}[lmap name $nmos_names {expr {[ringy $name B] - 0.085}}]]
set strip_base [expr {$n_top + 0.6}]
set p_strip_base [expr {$strip_base + [llength $nmos_strip_tracks] * $pitch}]
set p_bottom_target [expr {$p_strip_base + ([llength $pmos_strip_tracks] - 1) * $pitch + 0.6}]

# The PMOS row sits with its lowest ring edge above the strip channels.
set p_half_below [tcl::mathfunc::max {*}[lmap {name w l a b c} [concat $pmos_left $pmos_right] {expr {$w / 2.0 + 0.74}}]]
set row_p [expr {$p_bottom_target + $p_half_below}]
half_row $pmos_left p 0.2 $row_p -1
half_row $pmos_right p -0.2 $row_p 1
set p_top [tcl::mathfunc::max {*}[lmap name $pmos_names {expr {[ringy $name T] + 0.085}}]]

proc tracks {channel} {
  global nmos_gate_tracks nmos_strip_tracks pmos_strip_tracks pmos_gate_tracks
  return [dict get [dict create ng $nmos_gate_tracks ns $nmos_strip_tracks \
    ps $pmos_strip_tracks pg $pmos_gate_tracks] $channel]
}
proc track_y {channel index} {
  global n_bottom strip_base p_strip_base p_top pitch pmos_strip_tracks
  switch $channel {
    ng {return [expr {$n_bottom - 0.6 - $index * $pitch}]}
    ns {return [expr {$strip_base + $index * $pitch}]}
    ps {return [expr {$p_strip_base + ([llength $pmos_strip_tracks] - 1 - $index) * $pitch}]}
    pg {return [expr {$p_top + 0.6 + $index * $pitch}]}
  }
}

# WELLS
# One n-well over the whole PMOS row joins the devices' own wells.
set p_left [tcl::mathfunc::min {*}[lmap name $pmos_names {expr {[ringx $name L] - 0.34}}]]
set p_right [tcl::mathfunc::max {*}[lmap name $pmos_names {expr {[ringx $name R] + 0.34}}]]
rect nwell $p_left [expr {$row_p - $p_half_below - 0.32}] $p_right [expr {$p_top + 0.25}]

# DEVICE WIRING
# Strips drop into the channel between the rows, gates into the outer channel.
# Every supply strip also ties to its own ring.
foreach name [concat $nmos_names $pmos_names] {
  lassign [devget $name nets] left gate right
  set strips [expr {[devget $name kind] eq "n" ? "ns" : "ps"}]
  set gates [expr {[devget $name kind] eq "n" ? "ng" : "pg"}]
  foreach side {L R} net [list $left $right] {
    if {$net in {VSS VDDL}} {ringtie $name $side}
    drop $strips $net [sdx $name $side] [sdmid $name]
  }
  drop $gates $gate [devget $name x] [gy $name]
}

# RISERS
# A riser meets every track of its net on its own half, and the net's plain tracks.
# CMP climbs over its own buffer.
lappend risers CMP [list [sdx buf_n R]]
foreach {net xs} $risers {
  foreach x $xs {
    set ys {}
    foreach channel {ng ns ps pg} {
      set i 0
      foreach entry [tracks $channel] {
        if {[halves $entry]} {
          set hit [expr {[entry_net $entry [side_of $x]] eq $net}]
          set part [side_of $x]
        } else {
          set hit [expr {[base $entry] eq $net}]
          set part all
        }
        if {$hit} {
          set y [track_y $channel $i]
          via via2 $x $y
          lappend ys $y
          reach $channel $i $part $x
        }
        incr i
      }
    }
    vwire m3 $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys] 0.38
  }
}

# TRACKS DRAWN
# Both halves of an L|R track, and the plain tracks of a pair, are mirror images,
# so that neither net of a pair carries more wire than the other.
set extent [dict create]
dict for {key xs} $spans {
  dict set extent $key [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
}
proc mirror_pair {key_a key_b} {
  global extent
  if {![dict exists $extent $key_a] || ![dict exists $extent $key_b]} {return}
  lassign [dict get $extent $key_a] a0 a1
  lassign [dict get $extent $key_b] b0 b1
  set x0 [expr {min($a0, -$b1)}]
  set x1 [expr {max($a1, -$b0)}]
  dict set extent $key_a [list $x0 $x1]
  dict set extent $key_b [list [expr {-$x1}] [expr {-$x0}]]
}
foreach channel {ng ns ps pg} {
  set entries [tracks $channel]
  set i 0
  foreach entry $entries {
    if {[halves $entry]} {mirror_pair $channel,$i,L $channel,$i,R}
    incr i
  }
  foreach {a b} {INP INN midp midn setb resetb q qb} {
    set ia [lsearch -exact $entries $a]
    set ib [lsearch -exact $entries $b]
    if {$ia >= 0 && $ib >= 0} {mirror_pair $channel,$ia,all $channel,$ib,all}
  }
}
# The VSS shields run the whole width of their channel.
foreach channel {ng ns ps pg} {
  set x0 0
  set x1 0
  dict for {key span} $extent {
    if {[lindex [split $key ,] 0] eq $channel} {
      set x0 [expr {min($x0, [lindex $span 0])}]
      set x1 [expr {max($x1, [lindex $span 1])}]
    }
  }
  set i 0
  foreach entry [tracks $channel] {
    if {[base $entry] eq "VSS"} {dict set extent $channel,$i,all [list $x0 $x1]}
    incr i
  }
}
dict for {key span} $extent {
  lassign [split $key ,] channel i part
  lassign $span x0 x1
  hwire m2 [track_y $channel $i] [expr {$x0 - 0.16}] [expr {$x1 + 0.16}]
}

# PORTS AND PROBES
# Ports on their tracks; the StrongARM's inner nets are labelled for the benches.
proc label_track {net channel part port} {
  global extent
  set i [lsearch -exact [tracks $channel] $net]
  if {$part ne "all"} {
    set i [lsearch -glob [tracks $channel] "*|$net"]
  }
  lassign [dict get $extent $channel,$i,$part] x0 x1
  tag $net m2 [expr {($x0 + $x1) / 2.0}] [track_y $channel $i] $port
}
foreach {net channel} {INP ng INN ng LATCH ng VSS ns VDDL ps} {label_track $net $channel all 1}
label_track CMP ns R 1
foreach {net channel} {tail ns midp ns midn ns setb ng resetb ng} {label_track $net $channel all 0}

# OUTPUT
select top cell
save lofic_latch
gds write lofic_latch.gds
quit -noprompt
