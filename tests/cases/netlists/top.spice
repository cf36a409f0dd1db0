* counting case: a top level that names its blocks without including them
.subckt top A Y VDD VSS
XONE A M VDD VSS one
XTWO M Y VDD VSS two
.ends top
