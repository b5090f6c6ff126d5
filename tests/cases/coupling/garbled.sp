* coupling case: a card cut short
.subckt fgcell VDD D R RSTB IN1
XM0 D fg VDD
.ends fgcell
