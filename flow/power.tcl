# Routed snipe_ctrl at the TT Liberty with the clocks of lock and the activity of a lock run
# (SNIPE design review, DR34). Environment: SNIPE_RESULTS (the flow's results), SNIPE_TT_LIBS,
# SNIPE_SDC, SNIPE_VCD and SNIPE_VCD_SCOPE (the RTL lock run), SNIPE_ACTIVITY (its bits, per ps).
foreach lib $::env(SNIPE_TT_LIBS) { read_liberty $lib }
read_db $::env(SNIPE_RESULTS)/6_final.odb
set spef $::env(SNIPE_RESULTS)/6_final.spef
if {![file exists $spef]} { error "no parasitics: $spef" }
read_spef $spef
set ::clock_tree_built 1
source $::env(SNIPE_SDC)

# ports from the VCD
read_vcd -scope $::env(SNIPE_VCD_SCOPE) $::env(SNIPE_VCD)

# registers by their RTL name (Yosys keeps it before the cell's $_DFF suffix), other nets by name
source $::env(SNIPE_ACTIVITY)
set bits [dict create]
foreach {bit density duty} $snipe_bits { dict set bits $bit [list $density $duty] }
set used [dict create]
set registers 0
set by_name 0
foreach cell [all_registers -cells] {
  incr registers
  set name [string map {\\ ""} [get_full_name $cell]]
  if {![regexp {^(.*?)\$_} $name -> bit] || ![dict exists $bits $bit]} continue
  lassign [dict get $bits $bit] density duty
  # the flops drive QN, the inverse of the register
  set_power_activity -pins [get_pins -of_objects $cell -filter "direction == output"] \
    -density [expr {max($density, 1e-12)}] -duty [expr {1.0 - $duty}]
  dict set used $bit 1
  incr by_name
}
set nets 0
foreach net [get_nets *] {
  set bit [string map {\\ ""} [get_full_name $net]]
  if {[dict exists $used $bit] || ![dict exists $bits $bit]} continue
  set drivers [get_pins -quiet -of_objects $net -filter "direction == output"]
  # a net that a port drives has its activity from read_vcd
  if {[llength $drivers] != 1} continue
  lassign [dict get $bits $bit] density duty
  set_power_activity -pins $drivers -density [expr {max($density, 1e-12)}] -duty $duty
  dict set used $bit 1
  incr nets
}
puts "annotated $by_name of $registers registers by name, $nets nets by name, [dict size $used] of [dict size $bits] dumped bits"
puts "== activity"
report_activity_annotation
puts "== power"
report_power
puts "== end"
