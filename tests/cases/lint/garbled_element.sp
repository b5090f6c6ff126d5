* Bipolar card, which the reader does not know
.subckt broken a b
R1 a b 1k
Q1 a b
.ends broken
