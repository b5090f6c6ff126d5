* MOS card with three nodes
R1 a b 1k
M1 d g s w=1u l=1u
