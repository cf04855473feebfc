* block, extracted by Magic
.subckt block a b vdd vss
Cw0 a b 1.5f
.ends block
