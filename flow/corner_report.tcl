set report_file $::env(REPORTS_DIR)/6_krivo_corners.rpt
set handle [open $report_file w]
puts $handle "krivo corner report"
close $handle

proc krivo_section { file title } {
  set handle [open $file a]
  puts $handle "== $title"
  close $handle
}

# SLACK
# report_worst_slack takes no corner here, so its line is written from worst_slack
foreach corner {slow fast} {
  krivo_section $report_file "slack $corner"
  set handle [open $report_file a]
  foreach check {max min} {
    puts $handle [format "worst slack %s %.4f" $check [worst_slack -$check -corner $corner]]
  }
  close $handle
}

# POWER
krivo_section $report_file "power typ"
report_power -corner typ -digits 6 >> $report_file

# AREA AND CELLS
set block [ord::get_db_block]
set physical_only [find_physical_only_masters]
set cell_area 0.0
set cell_count 0
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if { [lsearch -exact $physical_only [$master getName]] >= 0 } {
    continue
  }
  incr cell_count
  set cell_area [expr { $cell_area + [$master getWidth] * [$master getHeight] }]
}
set dbu [$block getDbUnitsPerMicron]
set core [$block getCoreArea]
set core_area [expr { double([$core dx]) * [$core dy] / $dbu / $dbu }]
set cell_area [expr { double($cell_area) / $dbu / $dbu }]

krivo_section $report_file "cells"
set handle [open $report_file a]
puts $handle [format "core area %.3f um^2" $core_area]
puts $handle [format "cell area %.3f um^2" $cell_area]
puts $handle "cells $cell_count"
puts $handle "flip-flops [llength [all_registers -cells]]"
close $handle
