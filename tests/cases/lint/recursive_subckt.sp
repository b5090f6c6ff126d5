* ping and pong instantiate each other
X0 n ping
.subckt ping a
R1 a 0 1k
X1 a pong
.ends ping
.subckt pong a
X1 a ping
.ends pong
