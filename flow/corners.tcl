# Worst setup and hold slack of the routed sequencer at each library corner, with the flow's final
# SDC (its 5 % derate included) and its extracted SPEF; written to $REPORTS_DIR/6_corners.rpt, one
# section a corner and check, each the worst slack of every path group (asynchronous: the reset's
# recovery and removal; clk: the registers and ports). It fails when an output does not come from
# one flop alone.
foreach v {RESULTS_DIR REPORTS_DIR SLOW_LIB FAST_LIB} {
  if { ![info exists ::env($v)] } { puts "Error: corners.tcl: $v is not set"; exit 1 }
}
define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB)
read_liberty -corner fast $::env(FAST_LIB)
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(RESULTS_DIR)/6_final.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef
set rpt $::env(REPORTS_DIR)/6_corners.rpt
file delete -force $rpt
# every endpoint constrained, every register clocked, no loop
check_setup -verbose > $rpt.check
if { [file size $rpt.check] != 0 } {
  puts "Error: corners.tcl: check_setup reports:"; puts [read [open $rpt.check]]; exit 1
}
# every output is a flop: each output port's fan-in starts at one register's clock pin and nowhere
# else (no input port, no second register through a decode). Buffers and inverters may follow it: a
# flop that resets to 1 is the kit's reset-to-0 flop with an inverter on each side.
foreach port [get_ports -filter "direction == output" *] {
  set starts [get_fanin -to $port -startpoints_only -flat]
  if { [llength $starts] != 1 || ![get_property [lindex $starts 0] is_register_clock] } {
    set names {}
    foreach p $starts { lappend names [get_full_name $p] }
    puts "Error: corners.tcl: output [get_full_name $port] is not one flop's: it starts at $names"
    exit 1
  }
  puts "output [get_full_name $port]: from [get_full_name [lindex $starts 0]]"
}
foreach corner {slow fast} {
  foreach {check delay} {setup max hold min} {
    set f [open $rpt a]; puts $f "== $corner $check"; close $f
    report_checks -path_delay $delay -scenes $corner -format slack_only -digits 4 >> $rpt
  }
}
