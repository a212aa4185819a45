# sta_corner.tcl: the bench's timing of the layout at one corner (flow/run.py runs it once for
# each corner, in a session of its own, so that no clock latency mixes two corners). Reads the
# layout's odb (EBB_ODB) and that corner's Liberty (EBB_LIBS), then flow/constraint.sdc with the
# tree built, and the wires' parasitics in one of two ways:
# - the final layout (EBB_SPEF set): its parasitics extracted by the flow's final report step
#   with the platform's OpenRCX rules, read before the SDC and again after it (a load that the
#   SDC sets after parasitics is timed wrongly until they are read again);
# - a layout before its detailed route (EBB_SETRC set, flow/run.py --through grt, what CI runs):
#   no SPEF, so the parasitics are estimated from the placement with the platform's layer RC
#   (setRC.tcl). On F6's global route (2026-12-20) this gave setup +10.9 ps at the slow corner
#   and hold +7.9 ps at the fast one (docs/runs.md, "The logic's layout (2026-12-20)", F6G, G1).
# - the synthesised netlist (EBB_SYNTH set, flow/run.py --check-clocks, the own test of the
#   fault fault_layout): no parasitics and no clock tree; only its clocks are read.
# Prints the time unit, the clocks as timed and the worst setup and hold slack; the paths go to
# EBB_PATHS; EBB_DEF, where set, receives the layout's DEF for its picture (flow/plot_layout.py).
foreach lib $::env(EBB_LIBS) {
  read_liberty $lib
}
read_db $::env(EBB_ODB)
set final [info exists ::env(EBB_SPEF)]
if {$final} {
  read_spef $::env(EBB_SPEF)
}
# the synthesised netlist (EBB_SYNTH set, flow/run.py --check-clocks): no tree and no wires yet
set synth [info exists ::env(EBB_SYNTH)]
set ::clock_tree_built [expr {$synth ? 0 : 1}]
read_sdc $::env(EBB_SDC)
if {$final} {
  read_spef $::env(EBB_SPEF)
} elseif {!$synth} {
  source $::env(EBB_SETRC)
  estimate_parasitics -placement
}
report_units
report_clock_properties
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3
report_checks -path_delay max -group_path_count 5 -digits 3 > $::env(EBB_PATHS)
report_checks -path_delay min -group_path_count 5 -digits 3 >> $::env(EBB_PATHS)
if {[info exists ::env(EBB_DEF)]} {
  write_def $::env(EBB_DEF)
}
