read_liberty t.lib
read_verilog t.v
link_design top
create_clock -name vclk -period 10
set_input_delay 0 -clock vclk [get_ports {a b ci}]
set_output_delay 0 -clock vclk [get_ports s]
puts "=== max, from a"
report_checks -path_delay max -from [get_ports a] -fields {} -format end
report_checks -path_delay max -from [get_ports a] -rise_to [get_ports s]
report_checks -path_delay max -from [get_ports a] -fall_to [get_ports s]
puts "=== min, from a"
report_checks -path_delay min -from [get_ports a] -rise_to [get_ports s]
report_checks -path_delay min -from [get_ports a] -fall_to [get_ports s]
report_edges -from u1/A -to u1/S
