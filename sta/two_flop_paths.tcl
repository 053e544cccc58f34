# Reports the setup and hold checks of ff1 -> ff2 in the netlist OCFLOP_NETLIST on the Liberty OCFLOP_LIBERTY

foreach name {OCFLOP_LIBERTY OCFLOP_NETLIST} {
  if {![info exists ::env($name)] || ![file isfile $::env($name)]} {
    puts "two_flop_paths: $name names no file"
    exit 1
  }
}

if {[catch {read_liberty $::env(OCFLOP_LIBERTY)} message]} {
  puts "two_flop_paths: $::env(OCFLOP_LIBERTY): $message"
  exit 1
}
if {[catch {read_verilog $::env(OCFLOP_NETLIST); link_design two_flops} message]} {
  puts "two_flop_paths: $::env(OCFLOP_NETLIST): $message"
  exit 1
}

# Constraints
create_clock -name clk -period 10 [get_ports clk]

# Propagate the clock so that CLK sees the input transition. An ideal clock has zero slew,
# which lies below the first index of every constraint table.
set_propagated_clock [all_clocks]
set_input_transition 0.1 [get_ports {clk d_in}]
set_input_delay 1 -clock clk [get_ports {d_in rst_n}]

foreach check {max min} {
  puts "two_flop_paths: $check"
  report_checks -path_delay $check -to ff2/D -format full_clock_expanded -fields {slew} -digits 4
}

puts "two_flop_paths: done"
exit 0
