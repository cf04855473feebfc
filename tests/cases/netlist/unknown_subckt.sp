* An instance of a subcircuit that is not defined
.subckt top a b
xmissing a b nowhere
.ends top
