// Kit cell models without timing, for the routed netlist in the reset test
`define FUNCTIONAL
`define UNIT_DELAY #1
