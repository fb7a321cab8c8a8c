* A cell netlist as signoff writes one for a command bench: two cells, one
* of them upper-case, and a nested helper subcircuit.
.subckt INTEG1 a b vdd vss
r1 a b 1k
.ends
.subckt swinv in out vdd vss
.subckt swinv_helper x y
r2 x y 1k
.ends
.ends
