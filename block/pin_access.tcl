# Pin access of one cell as the block's detailed router finds it, run by hand:
#   FLOW_HOME=... CELL=atsyn_dfsstc_1 PINS=D,CLK,Q,QN CELL_LEF=build/lef/atsyn_dfsstc_1.lef \
#     openroad -exit -no_init block/pin_access.tcl
# Seven copies in one row, each 0.06 um further along the block's 0.42 um Metal2 tracks, then the
# router's own pin access step; a pin with no access point stops it with DRT-0073 naming the pin.
# Not a gate: one cell takes 9 s to about 45 s, and the routed block in make block is the test.
if {![info exists ::env(FLOW_HOME)]} { error "pin access: FLOW_HOME is not set" }
set plat $::env(FLOW_HOME)/platforms/ihp-sg13g2
read_lef $plat/lef/sg13g2_tech.lef
read_lef $plat/lef/sg13g2_stdcell.lef
read_lef $::env(CELL_LEF)
set cell $::env(CELL)
set pins [split $::env(PINS) ,]
set f [open pin_access_top.v w]
puts $f "module top ();"
for {set i 0} {$i < 7} {incr i} {
  set conns {}
  foreach p $pins { puts $f "  wire n${i}_$p;"; lappend conns ".$p\(n${i}_$p\)" }
  puts $f "  $cell u$i ([join $conns {, }]);"
}
puts $f "endmodule"
close $f
read_verilog pin_access_top.v
link_design top
initialize_floorplan -die_area {0 0 150 20} -core_area {0 3.78 150 15.12} -site CoreSite
source $plat/make_tracks.tcl
set block [ord::get_db_block]
for {set i 0} {$i < 7} {incr i} {
  set inst [$block findInst u$i]
  # 43 sites apart: 20.64 um, 0.06 um past a whole number of 0.42 um tracks
  $inst setLocation [expr {20640 * $i}] 3780
  $inst setPlacementStatus PLACED
}
pin_access
foreach inst [$block getInsts] {
  foreach iterm [$inst getITerms] {
    set mterm [$iterm getMTerm]
    if {[$mterm getSigType] ne "SIGNAL"} continue
    puts "access [$inst getName] [$mterm getName]: [llength [$iterm getPrefAccessPoints]] points, offset [expr {[[$inst getBBox] xMin] % 420}] nm"
  }
}
