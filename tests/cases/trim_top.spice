* Top level of a flattening case
.include trim_leaves.spice
.subckt top A B VSS
xone A B VSS one
xtwo B VSS two
.ends top
.end
