# The block is a structural netlist that its testbench checks as written. Every instance and net is kept from
# the resizer, which would otherwise remove the output buffers and buffer or resize the rest.
set_dont_touch [get_cells *]
set_dont_touch [get_nets *]
