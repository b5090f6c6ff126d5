* Instance without a subckt name
R1 a b 1k
X1 w=1u
