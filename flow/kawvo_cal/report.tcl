# ----------------------------------------------------------------------------
# report.tcl: slack, antennas and size of the routed block
# ----------------------------------------------------------------------------
# One corner a session (KAWVO_CORNER, KAWVO_LIB); flow_figures.py reads the log.

set results $::env(KAWVO_RESULTS)
puts "kawvo_report corner $::env(KAWVO_CORNER)"

read_liberty $::env(KAWVO_LIB)
read_db $results/6_final.odb

# The committed SDC on the built tree, the flow's extracted RC (OpenRCX)
set ::clock_tree_built 1
source $::env(KAWVO_SDC)
read_spef $results/6_final.spef

# 5% derate, early and late, on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Worst paths, for the reader
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded \
  -fields {slew cap fanout} -digits 3
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded \
  -fields {slew cap fanout} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

# The figures (OpenSTA's own lines)
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_tns -digits 4

if {$::env(KAWVO_CORNER) eq "slow"} {
  # Antennas on the final design (the kit's LEF rules)
  check_antennas -report_file $::env(KAWVO_OUT)/antennas.rpt

  # Size: logic cells (no fill, tap or decap), core and cell area
  set n 0
  foreach inst [[ord::get_db_block] getInsts] {
    set m [$inst getMaster]
    if {[$m isFiller] || [$m getType] eq "CORE_WELLTAP"} { continue }
    if {[string match "*decap*" [$m getName]]} { continue }
    incr n
  }
  puts "kawvo_report logic_cells $n"
  set core [[ord::get_db_block] getCoreArea]
  set dbu  [[ord::get_db_tech] getDbUnitsPerMicron]
  puts [format "kawvo_report core_um %.3f %.3f" \
    [expr {double([$core dx]) / $dbu}] [expr {double([$core dy]) / $dbu}]]
  report_design_area
}
puts "kawvo_report end"
