# The block is a structural netlist that its testbench checks as written. Every instance and signal net is
# kept from the resizer, which would otherwise remove the output buffers and buffer or resize the rest.
# global_connect leaves a dont_touch instance off the supplies, and the power grid cannot add pins to a
# dont_touch supply net, so the signal nets are marked first, then the supplies joined, then the instances.
set_dont_touch [get_nets *]

add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect

set_dont_touch [get_cells *]
