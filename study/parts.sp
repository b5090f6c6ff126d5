* Study parts: switches, the floating-gate device and the reset-current copy
* Every device is a kit device. The sizes of the FG devices come from the loop's parameters.

* Transmission gate, on while EN is high. Its devices are 2 um long because a 0.45 um switch held
* off with 1 V across it leaks about 10 pA at ff_hot, 1% of a 1 nA branch.
.subckt tgate a b en enb vdd vss
xn a en b vss sg13_hv_nmos w=0.3u l=2u ng=1
xp a enb b vdd sg13_hv_pmos w=0.3u l=2u ng=1
.ends tgate

* Two-input FG pMOS with its offset-storing reset switch, gate to drain while RSTB is low. Where
* IN1 is the device's own drain node, trim shortens its capacitor by the drain's coupling (R7).
.subckt fgos d in1 in2 rstb vdd wfg=1u lfg=2u cu=2u trim=0
xc1 fg in1 cap_cmim w={cu} l={cu*(1-trim)}
xc2 fg in2 cap_cmim w={cu} l={cu}
xm d fg vdd vdd sg13_hv_pmos w={wfg} l={lfg} ng=1
xs fg rstb d vdd sg13_hv_pmos w=0.3u l=10u ng=1
.ends fgos

* Two-input FG pMOS with the zero-charge reset, gate to VDD while RSTB is low
.subckt fgzc d in1 in2 rstb vdd wfg=1u lfg=2u cu=2u trim=0
xc1 fg in1 cap_cmim w={cu} l={cu*(1-trim)}
xc2 fg in2 cap_cmim w={cu} l={cu}
xm d fg vdd vdd sg13_hv_pmos w={wfg} l={lfg} ng=1
xs fg rstb vdd vdd sg13_hv_pmos w=0.3u l=10u ng=1
.ends fgzc

* Two-input FG pMOS for the squarer's outputs, offset-storing reset. Its drain sits on a cascode,
* which moves with the log of its current, so both capacitors are lengthened by otrim to match.
.subckt fgout d in1 in2 rstb vdd wfg=1u lfg=2u cu=2u otrim=0
xc1 fg in1 cap_cmim w={cu} l={cu*(1+otrim)}
xc2 fg in2 cap_cmim w={cu} l={cu*(1+otrim)}
xm d fg vdd vdd sg13_hv_pmos w={wfg} l={lfg} ng=1
xs fg rstb d vdd sg13_hv_pmos w=0.3u l=10u ng=1
.ends fgout

* The same with the zero-charge reset
.subckt fgoutzc d in1 in2 rstb vdd wfg=1u lfg=2u cu=2u otrim=0
xc1 fg in1 cap_cmim w={cu} l={cu*(1+otrim)}
xc2 fg in2 cap_cmim w={cu} l={cu*(1+otrim)}
xm d fg vdd vdd sg13_hv_pmos w={wfg} l={lfg} ng=1
xs fg rstb vdd vdd sg13_hv_pmos w=0.3u l=10u ng=1
.ends fgoutzc
