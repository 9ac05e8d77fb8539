# OpenROAD batch flow of a block of kit cells and adept-slice cells (called by adept_slice/block/pnr.py).
# Floorplan, fixed switch column (gated), place, fill, true-VDD network, VSS/VDDV(VDD) grid, route, write.
#
# env (all set by pnr.py):
#   DESIGN NETLIST OUT           top module, structural Verilog (column instances included), output directory
#   KIT_LEF_DIR OURS_LEF LIBS CDLS   kit LEF directory, our LEF, Liberty files, CDL files for write_cdl (space separated)
#   GATED (1/0) ROWS CORE_W      gated block?, number of rows, core width in um
#   COLUMN                       Tcl dict: row index -> instance names left to right (iso_l, slices, iso_r)
#   COLUMN_W                     width reserved for the column in every row (um); rows without parts are blocked
#   DENSITY MARGIN MARGIN_Y THREADS   optional
#
# Supplies. Kit VDD pin -> VDDV (gated) or VDD; our VDDV pin -> VDDV or VDD; our VDD pin (headers, c2ret, rlat,
# ohc) -> VDD; VSS -> VSS. True VDD is drawn here (never by pdngen, never on Metal1): Metal3 straps over the
# column's slice pins, a Metal3 bar in the bottom margin (the VDD port), and per row holding a retention cell
# a Metal5 strap at mid-row with Via3 / Metal4 / Via4 stacks down to each retention cell's Metal3 VDD pin and
# to the first column strap. pdngen (VSS and VDDV) draws Metal1 followpins and a Metal4/Metal5 core ring,
# all its vias outside the core (see the PDN section).
set env_defaults {GATED 1 DENSITY 0.6 MARGIN 6.72 MARGIN_Y 7.56 THREADS 4 COLUMN {} COLUMN_W 0}
foreach {k v} $env_defaults { if {![info exists ::env($k)]} { set ::env($k) $v } }
set design $::env(DESIGN)
set out $::env(OUT)
set gated $::env(GATED)
file mkdir $out
set t0 [clock milliseconds]
set tlast $t0
proc stamp {what} {
  global t0 tlast
  set now [clock milliseconds]
  puts [format "TIME %-16s %8.2f s (total %8.2f s)" $what [expr {($now - $tlast) / 1000.0}] [expr {($now - $t0) / 1000.0}]]
  set tlast $now
}

set kit $::env(KIT_LEF_DIR)
set plat $::env(FLOW_HOME)/platforms/ihp-sg13g2
read_lef $kit/sg13g2_tech.lef
read_lef $kit/sg13g2_stdcell.lef
read_lef $::env(OURS_LEF)
foreach lib $::env(LIBS) { read_liberty $lib }
read_verilog $::env(NETLIST)
link_design $design

set db [ord::get_db]
set tech [$db getTech]
set block [ord::get_db_block]
set dbu [$tech getDbUnitsPerMicron]
proc um {x} { global dbu; return [expr {round($x * $dbu)}] }

# ---------------------------------------------------------------- floorplan
set H 3.78
set m $::env(MARGIN)
set my $::env(MARGIN_Y)
set core_w $::env(CORE_W)
set core_h [expr {$::env(ROWS) * $H}]
initialize_floorplan -site CoreSite \
  -die_area  [list 0 0 [expr {$core_w + 2*$m}] [expr {$core_h + 2*$my}]] \
  -core_area [list $m $my [expr {$m + $core_w}] [expr {$my + $core_h}]]
if {[llength [$block getRows]] != $::env(ROWS)} { error "FLOW ERROR rows: [llength [$block getRows]] != $::env(ROWS)" }
source $plat/make_tracks.tcl
stamp floorplan

# ---------------------------------------------------------------- supplies (explicit, by master)
proc supply_net {name} {
  global block
  set n [$block findNet $name]
  if {$n eq "NULL"} { set n [odb::dbNet_create $block $name] }
  $n setSpecial
  if {$name eq "VSS"} { $n setSigType GROUND } else { $n setSigType POWER }
  return $n
}
proc connect_supplies {} {
  global block gated
  set vdd [supply_net VDD]
  set vss [supply_net VSS]
  set vddv [expr {$gated ? [supply_net VDDV] : $vdd}]
  set cnt 0
  foreach inst [$block getInsts] {
    set kitcell [string match sg13g2_* [[$inst getMaster] getName]]
    foreach it [$inst getITerms] {
      set mt [$it getMTerm]
      set st [$mt getSigType]
      if {$st ne "POWER" && $st ne "GROUND"} continue
      set pn [$mt getName]
      if {$pn eq "VSS"} { set n $vss } elseif {$pn eq "VDDV"} { set n $vddv } \
      elseif {$pn eq "VDD"} { set n [expr {$kitcell ? $vddv : $vdd}] } else { error "FLOW ERROR supply pin $pn" }
      $it connect $n
      incr cnt
    }
  }
  puts "connect_supplies: $cnt supply pins"
}
connect_supplies

# Metal3 VDD pin rectangle of an instance, placed (our VDD pins are one Metal3 rectangle)
proc vdd_m3_boxes {inst} {
  set it [$inst findITerm VDD]
  if {$it eq "NULL" || [string match sg13g2_* [[$inst getMaster] getName]]} { return {} }
  set lays {}
  foreach mp [[$it getMTerm] getMPins] { foreach bx [$mp getGeometry] { lappend lays [[$bx getTechLayer] getName] } }
  if {[lsort -unique $lays] ne "Metal3"} { error "FLOW ERROR VDD pin of [[$inst getMaster] getName] is not one Metal3 shape: $lays" }
  set b [$it getBBox]
  return [list [list [$b xMin] [$b yMin] [$b xMax] [$b yMax]]]
}

# ---------------------------------------------------------------- switch column (LOCKED)
set rows [lsort -command {apply {{a b} {expr {[[$a getBBox] yMin] - [[$b getBBox] yMin]}}}} [$block getRows]]
set col_x [um $m]
set col_w [um $::env(COLUMN_W)]
set column_insts {}
set vdd_x {}          ;# {x0 x1} -> rows holding a slice VDD pin there
for {set r 0} {$r < [llength $rows]} {incr r} {
  set row [lindex $rows $r]
  set y [[$row getBBox] yMin]
  if {![dict exists $::env(COLUMN) $r]} {
    if {$gated} {       ;# no switch block in this row: keep the column free (the VDD straps pass over it)
      set bl [odb::dbBlockage_create $block $col_x $y [expr {$col_x + $col_w}] [expr {$y + [um $H]}]]
    }
    continue
  }
  set x $col_x
  foreach name [dict get $::env(COLUMN) $r] {
    set inst [$block findInst $name]
    if {$inst eq "NULL"} { error "FLOW ERROR column instance $name not in the netlist" }
    $inst setOrient [$row getOrient]
    $inst setLocation $x $y
    $inst setPlacementStatus LOCKED
    lappend column_insts $name
    foreach bx [vdd_m3_boxes $inst] {
      dict lappend vdd_x [list [lindex $bx 0] [lindex $bx 2]] $r
    }
    set x [expr {$x + [[$inst getMaster] getWidth]}]
  }
  if {$x - $col_x > $col_w} { error "FLOW ERROR column row $r is [expr {($x - $col_x) / double($dbu)}] um, over COLUMN_W" }
}
if {$gated && [dict size $vdd_x] == 0} { error "FLOW ERROR gated block without a switch column" }
puts "switch column: [llength $column_insts] instances, [dict size $vdd_x] VDD strap positions"
stamp column

# ---------------------------------------------------------------- pins, placement
set m3 [$tech findLayer Metal3]
set ybot [um [expr {$my - 2.0}]]
set pin_args {-hor_layers Metal3 -ver_layers Metal2 -min_distance 0.96}
if {$gated} {
  set xs {}
  dict for {key rs} $vdd_x { lappend xs {*}$key }
  set bx0 [tcl::mathfunc::min {*}$xs]
  set bx1 [tcl::mathfunc::max {*}$xs]
  # true VDD port: a Metal3 bar in the bottom margin under the column (before place_pins: one pin only)
  set vddnet [$block findNet VDD]
  set sw [odb::dbSWire_create $vddnet ROUTED]
  set bar [list $bx0 [expr {$ybot - [um 0.8]}] $bx1 $ybot]
  odb::dbSBox_create $sw $m3 {*}$bar STRIPE
  set bp [odb::dbBPin_create [$block findBTerm VDD]]
  odb::dbBox_create $bp $m3 {*}$bar
  $bp setPlacementStatus FIRM
  lappend pin_args -exclude "bottom:[expr {$bx0 / double($dbu) - 1.0}]-[expr {$bx1 / double($dbu) + 1.0}]"
}
place_pins {*}$pin_args
# one thread for placement (with 8 threads GPL took 25-85 s on a ~100-instance block, with 1 thread < 0.1 s)
set_thread_count 1
global_placement -density $::env(DENSITY) -skip_io
stamp global_place
detailed_placement
check_placement -verbose
stamp detailed_place
filler_placement {sg13g2_fill_1 sg13g2_fill_2 sg13g2_decap_4 sg13g2_decap_8}
connect_supplies
check_placement
stamp fill
# (DPL's blocked-layer check would flag a cell whose Metal3 VDD pin lies under a Metal3 VDD special wire, which
#  is that pin's own connection: the true-VDD wires are drawn after the placement checks.)

# ---------------------------------------------------------------- true VDD
set vdd_shapes {}    ;# {layer x0 y0 x1 y1}: every VDD shape, for the pdngen obstructions and the final check
proc vdd_box {lay x0 y0 x1 y1} {
  global sw tech vdd_shapes
  odb::dbSBox_create $sw [$tech findLayer $lay] $x0 $y0 $x1 $y1 STRIPE
  lappend vdd_shapes [list $lay $x0 $y0 $x1 $y1]
}
proc vdd_stack {xc yc} {
  # Metal3 (pin or strap, 0.44 wide) -> 2 x Via3 (stacked in y) -> Metal4 pad -> 2 x Via4 (side by side in x) -> Metal5
  global sw tech vdd_shapes
  set v3 [$tech findVia Via3_YY]
  set v4 [$tech findVia Via4_YY]
  foreach dy {-205 205} { odb::dbSBox_create $sw $v3 $xc [expr {$yc + $dy}] STRIPE }
  foreach dx {-205 205} { odb::dbSBox_create $sw $v4 [expr {$xc + $dx}] $yc STRIPE }
  vdd_box Metal4 [expr {$xc - 350}] [expr {$yc - 350}] [expr {$xc + 350}] [expr {$yc + 350}]
  lappend vdd_shapes [list Metal3 [expr {$xc - 105}] [expr {$yc - 350}] [expr {$xc + 105}] [expr {$yc + 350}]]
}
set n_ret 0
if {$gated} {
  lappend vdd_shapes [list Metal3 {*}$bar]
  set core_top [expr {[um $my] + round([llength $rows] * $H * $dbu)}]
  # column straps: from the bar up to the top row holding that pin (the first one to the core top, over the
  # blocked column area of rows without a switch block, so that every row's Metal5 strap can reach it)
  set x_first {}
  set col_straps {}
  foreach key [lsort -command {apply {{a b} {expr {[lindex $a 0] - [lindex $b 0]}}}} [dict keys $vdd_x]] {
    lassign $key x0 x1
    set rmax [tcl::mathfunc::max {*}[dict get $vdd_x $key]]
    set ytop [expr {[um $my] + round(($rmax + 1) * $H * $dbu)}]
    if {$x_first eq ""} { set x_first $key; set ytop $core_top }
    vdd_box Metal3 $x0 $ybot $x1 $ytop
    lappend col_straps [list $x0 [um $my] $x1 $ytop]
  }
  set xc_col [expr {([lindex $x_first 0] + [lindex $x_first 1]) / 2}]
  # retention cells (our cells with a Metal3 VDD pin, outside the column): per row, a Metal5 strap at mid-row
  set per_row {}
  foreach inst [$block getInsts] {
    if {[lsearch -exact $column_insts [$inst getName]] >= 0} continue
    foreach bx [vdd_m3_boxes $inst] {
      lassign $bx x0 y0 x1 y1
      set r [expr {int(floor(($y0 - [um $my] + 1) / double([um $H])))}]
      dict lappend per_row $r [expr {($x0 + $x1) / 2}]
      lappend vdd_shapes [list Metal3 $x0 $y0 $x1 $y1]
      incr n_ret
    }
  }
  # retention pins in vertically adjacent rows end on the shared row edge; a pin one site off its neighbour
  # is 0.04 um away from it (M3.b): such pairs (both true VDD) are joined by a Metal3 patch across the edge
  set pins {}
  foreach s $vdd_shapes { if {[lindex $s 0] eq "Metal3"} { lappend pins [lrange $s 1 end] } }
  set n_patch 0
  foreach a $pins { foreach b $pins {
    lassign $a ax0 ay0 ax1 ay1
    lassign $b bx0 by0 bx1 by1
    if {$ay1 != $by0} continue
    set gap [expr {max($bx0 - $ax1, $ax0 - $bx1)}]
    if {$gap > 0 && $gap < 300} {
      vdd_box Metal3 [expr {min($ax0, $bx0)}] [expr {$ay1 - 300}] [expr {max($ax1, $bx1)}] [expr {$ay1 + 300}]
      incr n_patch
    }
  } }
  puts "true VDD: $n_patch Metal3 patches between retention pins in adjacent rows"
  dict for {r xcs} $per_row {
    set yc [expr {[um $my] + round(($r + 0.5) * $H * $dbu)}]
    set xs [concat $xc_col $xcs]
    vdd_box Metal5 [expr {[tcl::mathfunc::min {*}$xs] - 350}] [expr {$yc - 200}] \
                   [expr {[tcl::mathfunc::max {*}$xs] + 350}] [expr {$yc + 200}]
    foreach xc $xs { vdd_stack $xc $yc }
  }
  puts "true VDD: [dict size $vdd_x] column straps, $n_ret retention-cell pins in [dict size $per_row] rows"
  # the Metal3 column straps may lie only over column parts, fillers and the blocked column area
  foreach s $col_straps {
    lassign $s x0 y0 x1 y1
    foreach inst [$block getInsts] {
      set ib [$inst getBBox]
      if {[$ib xMin] < $x1 && [$ib xMax] > $x0 && [$ib yMin] < $y1 && [$ib yMax] > $y0} {
        set mn [[$inst getMaster] getName]
        if {[lsearch -exact $column_insts [$inst getName]] < 0 && ![regexp {^sg13g2_(fill|decap)_} $mn]} {
          error "FLOW ERROR VDD strap over [$inst getName] ($mn)"
        }
      }
    }
  }
}
stamp vdd

# ---------------------------------------------------------------- PDN: VSS / VDDV followpins and a core ring
# No pdngen via inside the core: the followpins (Metal1) run out to a core ring (Metal4 vertical in the side
# margins, Metal5 horizontal in the top/bottom margins) and are stacked up to it there; the block's VDDV/VSS
# ports are pins on the ring's Metal5. So no grid via can land on true VDD or on a
# cell's own Metal2/Metal3 (pdngen does not see cell OBS), whatever the placer did.
set pwr [expr {$gated ? "VDDV" : "VDD"}]
set_voltage_domain -name CORE -power $pwr -ground VSS
define_pdn_grid -name grid -voltage_domains CORE
add_pdn_ring -grid grid -layers {Metal5 Metal4} -widths {2.0 2.0} -spacings {0.6 0.6} -core_offsets {0.6 0.6}
add_pdn_stripe -grid grid -layer Metal1 -width 0.44 -followpins -extend_to_core_ring
add_pdn_connect -grid grid -layers {Metal1 Metal4}
add_pdn_connect -grid grid -layers {Metal4 Metal5}
pdngen
stamp pdn

# no grid via inside the core
set core [$block getCoreArea]
foreach nname [list $pwr VSS] { foreach w [[$block findNet $nname] getSWires] { foreach b [$w getWires] {
  if {[$b isVia] && [$b xMin] < [$core xMax] && [$b xMax] > [$core xMin] && [$b yMin] < [$core yMax] && [$b yMax] > [$core yMin]} {
    error "FLOW ERROR $nname via inside the core at ([$b xMin] [$b yMin])"
  }
} } }
# every followpin rail needs a via stack up to the ring (else its row is cut off from the grid)
foreach nname [list $pwr VSS] {
  set ys {}
  set rails {}
  foreach w [[$block findNet $nname] getSWires] { foreach b [$w getWires] {
    if {[$b isVia]} {
      set v [$b getTechVia]
      if {$v eq "NULL"} { set v [$b getBlockVia] }
      if {[[$v getBottomLayer] getName] eq "Metal1"} { lappend ys [expr {([$b yMin] + [$b yMax]) / 2}] }
    } elseif {[[$b getTechLayer] getName] eq "Metal1"} {
      lappend rails [expr {([$b yMin] + [$b yMax]) / 2}]
    }
  } }
  foreach y [lsort -unique $rails] {
    if {[lsearch -exact $ys $y] < 0} { error "FLOW ERROR $nname rail at y [expr {$y / double($dbu)}] um has no via stack" }
  }
  puts "pdn: $nname [llength [lsort -unique $rails]] rails, [llength $ys] via stacks"
}
# supply ports: pin shape on the ring's Metal5 (top or bottom segment) of each grid net
set tm1 [$tech findLayer Metal5]
foreach nname [list $pwr VSS] {
  set n [$block findNet $nname]
  set done 0
  foreach w [$n getSWires] { foreach b [$w getWires] {
    if {$done || [$b isVia] || [$b getTechLayer] ne $tm1} continue
    set bp [odb::dbBPin_create [$block findBTerm $nname]]
    odb::dbBox_create $bp $tm1 [$b xMin] [$b yMin] [$b xMax] [$b yMax]
    $bp setPlacementStatus FIRM
    set done 1
  } }
  if {!$done} { error "FLOW ERROR no Metal5 ring segment for $nname" }
}
# every VDDV/VSS shape must keep clear of true VDD on its layer (pdngen honoured the obstructions)
if {$gated} {
  set near 0
  foreach nname {VDDV VSS} { foreach w [[$block findNet $nname] getSWires] { foreach b [$w getWires] {
    if {[$b isVia]} {      ;# a via's bounding box, on its bottom and top layer (conservative)
      set v [$b getTechVia]
      if {$v eq "NULL"} { set v [$b getBlockVia] }
      set lays {}
      foreach vl [list [$v getBottomLayer] [$v getTopLayer]] {
        lappend lays [list [$vl getName] [$b xMin] [$b yMin] [$b xMax] [$b yMax]]
      }
    } else {
      set lays [list [list [[$b getTechLayer] getName] [$b xMin] [$b yMin] [$b xMax] [$b yMax]]]
    }
    foreach l $lays { lassign $l ln a0 b0 a1 b1
      foreach s $vdd_shapes { lassign $s lay x0 y0 x1 y1
        if {$lay eq $ln && $a0 < $x1 + 240 && $a1 > $x0 - 240 && $b0 < $y1 + 240 && $b1 > $y0 - 240} { incr near }
      } }
  } } }
  if {$near} { error "FLOW ERROR $near VDDV/VSS shapes within 0.24 um of true VDD" }
}

# ---------------------------------------------------------------- route
set_thread_count $::env(THREADS)
source $plat/setRC.tcl
set ::env(MIN_ROUTING_LAYER) Metal2
set ::env(MAX_ROUTING_LAYER) Metal5
source $plat/fastroute.tcl
global_route -congestion_report_file $out/congestion.rpt -verbose
stamp global_route
detailed_route -output_drc $out/route_drc.rpt -output_maze $out/maze.log -verbose 1 -droute_end_iter 64
stamp detailed_route
set ndrc [detailed_route_num_drvs]
puts "DETAILED ROUTE DRVs: $ndrc"

# ---------------------------------------------------------------- outputs
write_db $out/$design.odb
write_def $out/$design.def
write_verilog $out/$design.v
write_verilog -include_pwr_gnd $out/${design}_pg.v
write_cdl -masters $::env(CDLS) -include_fillers $out/$design.cdl
stamp write
puts "FLOW DONE drvs=$ndrc"
