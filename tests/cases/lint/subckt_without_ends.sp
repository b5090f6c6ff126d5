* .subckt without .ends
.subckt open a b
R1 a b 1k
