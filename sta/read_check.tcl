# Reads each Liberty named in OCFLOP_LIBERTY (space-separated) and exits 1 on any error

if {![info exists ::env(OCFLOP_LIBERTY)] || [llength $::env(OCFLOP_LIBERTY)] == 0} {
  puts "read_check: OCFLOP_LIBERTY names no Liberty file"
  exit 1
}

foreach path $::env(OCFLOP_LIBERTY) {
  if {![file isfile $path]} {
    puts "read_check: $path is missing"
    exit 1
  }
  if {[catch {read_liberty $path} message]} {
    puts "read_check: $path: $message"
    exit 1
  }
}

# Every library read must hold cells
set libraries [get_libs *]
if {[llength $libraries] != [llength $::env(OCFLOP_LIBERTY)]} {
  puts "read_check: read [llength $libraries] libraries from [llength $::env(OCFLOP_LIBERTY)] files"
  exit 1
}
foreach library $libraries {
  set name [get_name $library]
  set count [llength [get_lib_cells $name/*]]
  if {$count == 0} {
    puts "read_check: library $name holds no cell"
    exit 1
  }
  puts "read_check: library $name, $count cells"
}

puts "read_check: done"
exit 0
