# Stivra drawn core: kit device generators in rows, wires in the top cell

set gds_file [file normalize build/gds/stivra_core.gds]
file mkdir [file dirname $gds_file]
load stivra_core -force
snap internal

set left 45.0
set gap 1.6

# metal3 tracks and metal2 trunks: 0.34 um wide on a 1 um pitch, to keep the wiring
# capacitance of A and B low
set pitch 1.0
set half 0.17
set stubs {}
set tracks {}

# Snap to the 5 nm grid. Vias are snapped at their centre first: edges that fall half
# way between grid points can round inwards and leave a via too small for its cut.
proc g {v} { return [format %.3f [expr {round($v / 0.005) * 0.005}]] }

proc rect {layer x1 y1 x2 y2} {
  box [g $x1]um [g $y1]um [g $x2]um [g $y2]um
  paint $layer
}

proc via1 {x y} {
  lassign [list [g $x] [g $y]] x y
  rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
  rect m1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
  rect m2 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
}

proc via2 {x y} {
  lassign [list [g $x] [g $y]] x y
  rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
  rect m2 [expr {$x - 0.14}] [expr {$y - 0.19}] [expr {$x + 0.14}] [expr {$y + 0.19}]
  rect m3 [expr {$x - 0.19}] [expr {$y - 0.17}] [expr {$x + 0.19}] [expr {$y + 0.17}]
}

proc via3 {x y} {
  lassign [list [g $x] [g $y]] x y
  rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
  rect m4 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
  rect m3 [expr {$x - 0.21}] [expr {$y - 0.16}] [expr {$x + 0.21}] [expr {$y + 0.16}]
}

proc stub {net x y} {
  global stubs
  lappend stubs [list $net $x $y]
}

proc place {name device args} {
  global cursor base
  box [g $cursor]um [g $base]um [g $cursor]um [g $base]um
  magic::gencell sky130::$device $name {*}$args
  select cell $name
  set b [box values]
  return [list [expr {[lindex $b 0] * 0.005}] [expr {[lindex $b 1] * 0.005}] \
              [expr {[lindex $b 2] * 0.005}] [expr {[lindex $b 3] * 0.005}]]
}

proc row {} {
  global cursor base top left
  set cursor [expr {$left + 2.0}]
  set top $base
}

proc grow {x2 y2} {
  global cursor top gap
  set cursor [expr {$x2 + $gap}]
  if {$y2 > $top} { set top $y2 }
}

# alternating strips, first and every other one on net a
proc alt {a b nf} {
  set strips {}
  for {set i 0} {$i <= $nf} {incr i} { lappend strips [expr {$i % 2 ? $b : $a}] }
  return $strips
}

# one generator device; strips are the nf+1 diffusion nets, gates one net or one per finger
proc fet {name type w l nf gates strips ring} {
  set device [expr {$type eq "n" ? "sky130_fd_pr__nfet_01v8" : "sky130_fd_pr__pfet_01v8"}]
  # Below L = 0.26 um the generator staggers gate contacts between top and bottom.
  # min_allc 0 puts every contact on top, where one bar joins them, and botc 0 drops
  # the bottom ones, which would be left as islands under the metal1 area rule.
  set extra {}
  if {$nf > 1 && $l < 0.26} { set extra {min_allc 0} }
  lassign [place $name $device w $w l $l nf $nf guard 1 botc 0 viagt 100 {*}$extra] x1 y1 x2 y2
  if {[llength $gates] == 1} { set gates [lrepeat $nf $gates] }
  if {[llength $strips] != $nf + 1 || [llength $gates] != $nf} { error "$name: wrong net count" }

  # Offsets are the generator's. Without bottom contacts it shifts the fingers up in
  # the ring, so the ring's top side, the gate pads and the strips are taken from the top.
  set xc [expr {($x1 + $x2) / 2.0}]
  set yr [expr {$y2 - 0.265}]
  set yp [expr {$yr - 0.515}]
  set yc [expr {$yp - ($type eq "n" ? 0.275 : 0.32) - $w / 2.0}]
  set pitch [expr {$l + 0.29}]
  for {set i 0} {$i <= $nf} {incr i} {
    set x [expr {$xc + ($i - $nf / 2.0) * $pitch}]
    via1 $x $yc
    stub [lindex $strips $i] $x $yc
  }

  # gate pads joined by metal1 bars, one bar a run of fingers on the same net
  set hw [expr {max(0.145, ($l - 0.04) / 2.0)}]
  set first 0
  for {set i 1} {$i <= $nf} {incr i} {
    if {$i < $nf && [lindex $gates $i] eq [lindex $gates $first]} continue
    set xa [expr {$xc + ($first + 0.5 - $nf / 2.0) * $pitch}]
    set xb [expr {$xc + ($i - 0.5 - $nf / 2.0) * $pitch}]
    if {$l < 0.9} {
      if {$first != 0 || $i != $nf} { error "$name: short gates need one net" }
      set xv [expr {$xc + ($nf / 2.0) * $pitch + 0.45}]
      rect m1 [expr {$xa - $hw}] [expr {$yp - 0.115}] [expr {$xv + 0.13}] [expr {$yp + 0.115}]
    } else {
      set xv $xa
      rect m1 [expr {$xa - $hw}] [expr {$yp - 0.115}] [expr {$xb + $hw}] [expr {$yp + 0.115}]
    }
    via1 $xv $yp
    stub [lindex $gates $first] $xv $yp
    set first $i
  }

  # guard ring tap, metal1 along its top side
  set xr [expr {$xc - ($nf / 2.0) * $pitch - 0.45}]
  via1 $xr $yr
  stub $ring $xr $yr
  grow $x2 $y2
}

# MIM capacitor, top plate brought out on metal4 past the bottom plate
proc cap {name w l top bottom} {
  lassign [place $name sky130_fd_pr__cap_mim_m3_1 w $w l $l] x1 y1 x2 y2
  set xt [expr {$x1 + 1.3}]
  set yt [expr {$y2 + 1.8}]
  rect m4 [expr {$xt - 0.3}] [expr {$y2 - 1.0}] [expr {$xt + 0.3}] [expr {$yt + 0.165}]
  via3 $xt $yt
  rect m3 [expr {$xt - 0.21}] [expr {$yt - 0.165}] [expr {$xt + 0.8}] [expr {$yt + 0.165}]
  via2 [expr {$xt + 0.6}] $yt
  stub $top [expr {$xt + 0.6}] $yt
  set xb [expr {$x2 - 0.83}]
  via2 $xb [expr {$y2 - 0.4}]
  stub $bottom $xb [expr {$y2 - 0.4}]
  grow $x2 [expr {$y2 + 2.3}]
}

# Channel above the row: every terminal's metal2 stub rises to its net's metal3 track,
# and tracks of nets that span channels meet metal2 trunks at the left edge.
proc channel {} {
  global stubs tracks base top
  set nets [lsort -unique [lmap s $stubs {lindex $s 0}]]
  set y0 [expr {$top + 1.0}]
  set k 0
  foreach net $nets {
    set y($net) [expr {$y0 + $::pitch * $k}]
    set xmin($net) 1e9
    set xmax($net) -1e9
    incr k
  }
  foreach s $stubs {
    lassign $s net x ys
    rect m2 [expr {$x - 0.13}] [expr {$ys + 0.13}] [expr {$x + 0.13}] $y($net)
    via2 $x $y($net)
    set xmin($net) [expr {min($xmin($net), $x)}]
    set xmax($net) [expr {max($xmax($net), $x)}]
  }
  foreach net $nets {
    rect m3 [expr {$xmin($net) - 0.2}] [expr {$y($net) - $::half}] [expr {$xmax($net) + 0.2}] [expr {$y($net) + $::half}]
    lappend tracks [list $net $y($net) $xmin($net) $xmax($net)]
  }
  set stubs {}
  set base [expr {$y0 + $::pitch * $k + 1.2}]
}

# resistor array: units side by side, each end on a net; equal neighbours are bridged
proc resistors {name l tops bottoms} {
  global stubs base top
  set nx [llength $tops]
  foreach ends [list $tops $bottoms] {
    for {set i 0} {$i < $nx} {incr i} {
      if {$i == 0 || [lindex $ends $i] ne [lindex $ends [expr {$i - 1}]]} { incr uses([lindex $ends $i]) }
    }
  }

  # bottom channel first, then the array above it
  set below {}
  for {set i 0} {$i < $nx} {incr i} {
    set net [lindex $bottoms $i]
    if {$i > 0 && [lindex $bottoms [expr {$i - 1}]] eq $net} continue
    if {$uses($net) > 1 || ![regexp {^(rr[0-9]+|rx[0-9]+|rsm)$} $net]} { lappend below [list $net $i] }
  }
  set nets [lsort -unique [lmap s $below {lindex $s 0}]]
  set k 0
  foreach net $nets { set y($net) [expr {$base + $::pitch * $k}]; incr k }
  set base [expr {$base + $::pitch * $k + 1.0}]
  row
  lassign [place $name sky130_fd_pr__res_high_po_2p85 l $l nx $nx guard 1 viagt 100] x1 y1 x2 y2
  # unit pitch and end-contact offsets of the generator at w = 2.85 um, l = 20.66 um
  set bl [expr {$x1 + 0.265}]
  set ybot [expr {$y1 + 0.265 + 1.6475}]
  set ytop [expr {$y2 - 0.265 - 1.6475}]
  for {set i 0} {$i < $nx} {incr i} { set xu($i) [expr {$bl + 0.565 + 1.425 + 3.33 * $i}] }

  foreach {ends yend} [list $tops $ytop $bottoms $ybot] {
    for {set i 1} {$i < $nx} {incr i} {
      if {[lindex $ends $i] eq [lindex $ends [expr {$i - 1}]]} {
        rect m1 [expr {$xu([expr {$i - 1}]) + 1.3}] [expr {$yend - 1.0}] [expr {$xu($i) - 1.3}] [expr {$yend + 1.0}]
      }
    }
  }

  foreach s $below {
    lassign $s net i
    via1 $xu($i) $ybot
    rect m2 [expr {$xu($i) - 0.13}] $y($net) [expr {$xu($i) + 0.13}] [expr {$ybot - 0.13}]
    via2 $xu($i) $y($net)
    lappend xs($net) $xu($i)
  }
  foreach net $nets {
    set xmin [tcl::mathfunc::min {*}$xs($net)]
    set xmax [tcl::mathfunc::max {*}$xs($net)]
    rect m3 [expr {$xmin - 0.2}] [expr {$y($net) - $::half}] [expr {$xmax + 0.2}] [expr {$y($net) + $::half}]
    lappend ::tracks [list $net $y($net) $xmin $xmax]
  }

  for {set i 0} {$i < $nx} {incr i} {
    set net [lindex $tops $i]
    if {$i > 0 && [lindex $tops [expr {$i - 1}]] eq $net} continue
    if {$uses($net) > 1 || ![regexp {^(rr[0-9]+|rx[0-9]+|rsm)$} $net]} {
      via1 $xu($i) $ytop
      stub $net $xu($i) $ytop
    }
  }
  via1 [expr {$bl + 0.2}] [expr {$y2 - 0.265}]
  stub VSS [expr {$bl + 0.2}] [expr {$y2 - 0.265}]
  grow $x2 $y2
}

# trunks at the left edge join the tracks of every net that spans channels
proc trunks {} {
  global tracks left trunk ylow
  foreach t $tracks { lappend rows([lindex $t 0]) $t }
  set k 0
  foreach net [lsort [array names rows]] {
    if {[llength $rows($net)] < 2} continue
    set x [expr {$left - 1.0 - $::pitch * $k}]
    set trunk($net) $x
    incr k
    set ys {}
    foreach t $rows($net) {
      lassign $t net y xmin xmax
      rect m3 [expr {$x - 0.2}] [expr {$y - $::half}] [expr {$xmin + 0.2}] [expr {$y + $::half}]
      via2 $x $y
      lappend ys $y
    }
    set ylow($net) [tcl::mathfunc::min {*}$ys]
    rect m2 [expr {$x - $::half}] [expr {$ylow($net) - 0.2}] \
            [expr {$x + $::half}] [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
  }
}

# a label on the net's trunk, or on its only track
proc pin {net} {
  global tracks trunk ylow
  foreach t $tracks {
    if {[lindex $t 0] ne $net} continue
    lassign $t net y xmin xmax
    if {[info exists trunk($net)]} {
      set y [expr {$ylow($net) + $::pitch / 2.0}]
      box [g [expr {$trunk($net) - 0.1}]]um [g [expr {$y - 0.1}]]um [g [expr {$trunk($net) + 0.1}]]um [g [expr {$y + 0.1}]]um
      label $net c m2
    } else {
      box [g [expr {$xmin - 0.1}]]um [g [expr {$y - 0.1}]]um [g [expr {$xmin + 0.1}]]um [g [expr {$y + 0.1}]]um
      label $net c m3
    }
    return
  }
  error "no track for $net"
}

# spread every net's units evenly along one sequence
proc spread {counts} {
  set items {}
  foreach {net n} $counts {
    for {set j 0} {$j < $n} {incr j} { lappend items [list [expr {($j + 0.5) / $n}] $net] }
  }
  return [lmap item [lsort -real -index 0 $items] {lindex $item 1}]
}

# unit array rows: each drain strip carries two fingers, but an odd count puts
# one single-finger drain at the left end of a row
proc unit_rows {prefix type w l gate source counts nrows} {
  set singles {}
  set doubles {}
  foreach {net n} $counts {
    if {$n % 2} { lappend singles $net }
    lappend doubles $net [expr {$n / 2}]
  }
  if {[llength $singles] > $nrows} { error "$prefix: too many odd counts" }
  set sequence [spread $doubles]
  set per [expr {int(ceil([llength $sequence] / double($nrows)))}]
  for {set r 0} {$r < $nrows} {incr r} {
    set strips {}
    if {$r < [llength $singles]} { lappend strips [lindex $singles $r] }
    foreach net [lrange $sequence [expr {$r * $per}] [expr {($r + 1) * $per - 1}]] {
      lappend strips $source $net
    }
    lappend strips $source
    row
    fet $prefix$r $type $w $l [expr {[llength $strips] - 1}] $gate $strips $source
    channel
  }
}

set base 2.0

# NMOS unit array: the sinks and their reference, 1 um x 8 um fingers
unit_rows SNK n 1 8 nb VSS {sp 78 sn 78 nsr 40} 7

# resistor array: dummies at the ends, R_S in the middle, R_ref and R_x split around it
set units {D}
for {set i 1} {$i <= 9} {incr i} { lappend units RR$i }
for {set i 1} {$i <= 7} {incr i} { lappend units RX$i }
lappend units RS1 RS2
for {set i 8} {$i <= 15} {incr i} { lappend units RX$i }
for {set i 10} {$i <= 18} {incr i} { lappend units RR$i }
lappend units D

# ends of each unit in the chain order of the schematic; a dummy is shorted to VSS,
# which LVS drops
proc ends {unit} {
  switch -regexp -matchvar m -- $unit {
    {^D$} { return {VSS VSS} }
    {^RS1$} { return {A rsm} }
    {^RS2$} { return {rsm B} }
    {^RR(\d+)$} {
      set i [lindex $m 1]
      set a [expr {$i == 1 ? "ref" : "rr[expr {$i - 1}]"}]
      set b [expr {$i == 18 ? "VSS" : "rr$i"}]
      return [list $a $b]
    }
    {^RX(\d+)$} {
      set i [lindex $m 1]
      set a [expr {$i == 1 ? "VCMD" : "rx[expr {$i - 1}]"}]
      set b [expr {$i == 15 ? "ref" : "rx$i"}]
      return [list $a $b]
    }
  }
}

# orient each unit so that chain neighbours meet at the same end
set tops {}
set bottoms {}
foreach unit $units {
  lassign [ends $unit] a b
  if {[llength $tops] && ($a eq [lindex $tops end] || $b eq [lindex $bottoms end])} {
    lappend tops $a; lappend bottoms $b
  } elseif {[llength $tops] && ($b eq [lindex $tops end] || $a eq [lindex $bottoms end])} {
    lappend tops $b; lappend bottoms $a
  } elseif {[llength $tops] % 2} {
    lappend tops $b; lappend bottoms $a
  } else {
    lappend tops $a; lappend bottoms $b
  }
}
resistors RES 20.66 $tops $bottoms
channel

# output devices, sink cascodes and MIM capacitors
row
fet MP p 10 0.25 24 gp [alt A OUTP 24] A
fet MN p 10 0.25 24 gn [alt B OUTN 24] B
fet SCASP n 7 0.5 4 vcasc [alt sp OUTP 4] VSS
fet SCASN n 7 0.5 4 vcasc [alt sn OUTN 4] VSS
fet SCOR n 4 2 4 nc {sp VSS sn VSS sp} VSS
cap CGP 20 20 gp VSS
cap CGN 20 20 gn VSS
cap CPG1 30 30 PG VDD
cap CPG2 30 30 PG VDD
cap COP 18 18 OUTP VSS
cap CON 18 18 OUTN VSS
channel

# common-mode amplifier, pairs in common centroid, and the DAC switches
row
fet DTAIL n 3.75 2 4 ntl {dtail1 VSS dtail2 VSS dtail1} VSS
fet DPAIR n 1.5 4 8 {OUTP VREF VREF OUTN OUTN VREF VREF OUTP} \
    {sense dtail1 dump dtail2 sense dtail2 dump dtail1 sense} VSS
fet DLOAD p 2 1 4 {sense dump dump sense} {sense VDD dump VDD sense} VDD
fet DCOPY p 4 1 1 sense {VDD nc} VDD
fet DDIODE n 4 2 2 nc {nc VSS nc} VSS
fet DOFF n 1 0.15 1 PD {VSS nc} VSS
for {set b 0} {$b < 5} {incr b} {
  fet INVP$b p 1 0.15 1 OFS$b [list VDD ofsb$b] VDD
  fet INVN$b n 0.5 0.15 1 OFS$b [list VSS ofsb$b] VSS
  set ws [expr {$b == 4 ? 2 : 1}]
  fet SWA$b p $ws 0.15 1 ofsb$b [list cell$b A] VDD
  fet SWB$b p $ws 0.15 1 OFS$b [list cell$b B] VDD
}
channel

# driver amplifiers, input pairs, fold sources and mirrors interdigitated
foreach {side in node out} {P INP A gp N INN B gn} {
  row
  fet A${side}IN n 5 2 16 [concat {*}[lrepeat 4 [list $in $node $node $in]]] \
      [concat {*}[lrepeat 4 [list fold1$side tail$side fold2$side tail$side]] fold1$side] VSS
  fet A${side}TAIL n 2 2 2 nbias [list VSS tail$side VSS] VSS
  fet A${side}SRC p 4 8 8 IB [concat {*}[lrepeat 2 [list fold1$side VDD fold2$side VDD]] fold1$side] VDD
  fet A${side}CAS1 p 4 0.5 1 pbc [list fold1$side mirror$side] VDD
  fet A${side}CAS2 p 4 0.5 1 pbc [list fold2$side $out] VDD
  fet A${side}MIR n 4 4 4 mirror$side [list mirror$side VSS $out VSS mirror$side] VSS
  fet A${side}OFF1 p 1 0.15 1 pdb [list VDD $out] VDD
  fet A${side}OFF2 n 1 0.15 1 PD [list VSS mirror$side] VSS
  channel
}

# PMOS unit array on PG, 2 um x 1 um fingers: top sources in the outer rows, which
# alternate A and B drains and start on opposite drains row to row, then the PG
# mirrors, the DDA tail source and the DAC units in the middle rows
proc sources {first second} {
  set strips {}
  for {set i 0} {$i < 52} {incr i} {
    lappend strips VDD [expr {$i % 2 ? $second : $first}]
  }
  return [lappend strips VDD]
}

foreach {name first second} {SRC0 A B SRC1 B A SRC2 A B} {
  row
  fet $name p 2 1 104 PG [sources $first $second] VDD
  channel
}
unit_rows MIR p 2 1 PG VDD {yref 39 VCMD 39 ysnk 156 vcasc 10 ntl 8 cell0 1 cell1 2 cell2 4 cell3 8 cell4 16} 3
foreach {name first second} {SRC3 B A SRC4 A B SRC5 B A} {
  row
  fet $name p 2 1 104 PG [sources $first $second] VDD
  channel
}

# reference branch and bias lines
row
fet IBD p 4 8 12 IB {IB VDD IB VDD IB VDD nbias VDD IB VDD IB VDD IB} VDD
fet NNB n 2 2 2 nbias {nbias VSS pbc} VSS
fet NTL n 2 2 1 ntl {VSS ntl} VSS
fet PPC p 2.2 4 1 pbc {VDD pbc} VDD
fet RTAIL n 2 2 1 nbias {VSS rtail} VSS
channel
row
fet RIN n 4 2 4 {ref VREF VREF ref} {rmir rtail PG rtail rmir} VSS
fet RLD p 2 2 4 {rmir rmir rmir rmir} {rmir VDD PG VDD rmir} VDD
fet KREF p 5 0.5 4 pbc [alt yref ref 4] VDD
fet KSNK p 10 0.5 8 pbc [alt ysnk nb 8] VDD
fet RCAS n 7 0.5 2 vcasc {nsr nb nsr} VSS
fet NCA n 0.5 8 1 vcasc {VSS vcasc} VSS
fet PDP p 1 0.15 1 PD {VDD pdb} VDD
fet PDN n 0.5 0.15 1 PD {VSS pdb} VSS
fet OFFIB p 1 0.15 1 pdb {VDD IB} VDD
fet OFFPG p 2 0.15 1 pdb {VDD PG} VDD
fet OFFPBC p 1 0.15 1 pdb {VDD pbc} VDD
fet OFFNB n 1 0.15 1 PD {VSS nbias} VSS
fet OFFNTL n 1 0.15 1 PD {VSS ntl} VSS
fet OFFSNK n 1 0.15 1 PD {VSS nb} VSS
fet OFFCA n 1 0.15 1 PD {VSS vcasc} VSS
channel

trunks

# ports and the inner nets that benches probe
foreach net {VDD VSS VREF IB PD INP INN VCMD OFS0 OFS1 OFS2 OFS3 OFS4 OUTP OUTN
             A B gp gn ref yref nc PG nb nbias pbc vcasc sp sn} {
  pin $net
}

select top cell
gds write $gds_file

quit -noprompt
