* Every element kind, with comments and continuation lines
.param wmin=1u
.subckt syntax a b c vdd vss params: scale=1
M1 a b c vss sg13_lv_nmos w=1u l=0.13u ; inline comment
* comment between cards
XC1 a c cap_cmim w=2.6u
+ l=2.6u

x2 c a
+ vdd vdd
+ sg13_hv_pmos w = 0.3u l=10u $ trailing comment
r1 a b 1k
C2 b vss 0.12f
L1 a b 1n
D1 a b darea
V1 vdd 0 DC 1.2
I1 b 0 1u
E1 a 0 b 0 2
G2 b 0 value={V(a) * 1m}
F1 a b V1 2
H1 a b V1 1k
B1 a b V=V(c)*2
.ends syntax
.control
run
plot v(a)
.endc
.end
Text after .end is not read
