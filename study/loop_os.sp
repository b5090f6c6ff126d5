* Converter loop, offset-storing reset
* Splitter (eq. 8) with a feedforward class-AB bias that holds Ip In near I_Q^2 with sinks that the reset matches, the two-quadrant
* squarer/divider (eq. 10), the 1T1C loop filter with its hold, the output filter and the IOUT copy.
* While SEL is high every FG drain carries I_R from its own copy, IIN goes to a dummy load and
* the divisor and splitter sinks are off. RSTB joins each floating gate to its drain.

.include parts.sp

.subckt rmsdc vdd vss iin iout iref rstb rst sel selb hld hldb pre preb
+ wfg=1u lfg=2u cu=2u wsink=1u lsink=2u cgside=1.8u c1side=180u c2side=75u wcq=25u trim=0.027 otrim=0.04

* Reset reference and its copies, 1000 um2 each
xnr iref iref vss vss sg13_hv_nmos w=100u l=10u ng=10
xcr1 cr1 iref vss vss sg13_hv_nmos w=100u l=10u ng=10
xcr2 cr2 iref vss vss sg13_hv_nmos w=100u l=10u ng=10
xcr3 cr3 iref vss vss sg13_hv_nmos w=100u l=10u ng=10
xcr4 cr4 iref vss vss sg13_hv_nmos w=100u l=10u ng=10
xcr5 cr5 iref vss vss sg13_hv_nmos w=100u l=10u ng=10
xcr6 cr6 iref vss vss sg13_hv_nmos w=100u l=10u ng=10
xtr1 cr1 d1 sel selb vdd vss tgate
xtr2 cr2 d2 sel selb vdd vss tgate
xtr3 cr3 d3 sel selb vdd vss tgate
xtr4 cr4 v4 sel selb vdd vss tgate
xtr5 cr5 v5 sel selb vdd vss tgate
xtr6 cr6 v6 sel selb vdd vss tgate

* Copies' drains to VSS between refreshes, so that no copy drain floats
xg1 cr1 selb vss vss sg13_hv_nmos w=0.3u l=2u ng=1
xg2 cr2 selb vss vss sg13_hv_nmos w=0.3u l=2u ng=1
xg3 cr3 selb vss vss sg13_hv_nmos w=0.3u l=2u ng=1
xg4 cr4 selb vss vss sg13_hv_nmos w=0.3u l=2u ng=1
xg5 cr5 selb vss vss sg13_hv_nmos w=0.3u l=2u ng=1
xg6 cr6 selb vss vss sg13_hv_nmos w=0.3u l=2u ng=1

* Cascode bias: a replica of an FG device at its reset current, with a pMOS cascode below it
xpr a a vdd vdd sg13_hv_pmos w={wfg} l={lfg} ng=1
xpc a vcas vcas vdd sg13_hv_pmos w=1u l=1u ng=1
xca vcas iref vss vss sg13_hv_nmos w=100u l=10u ng=10

* Splitter: IIN meets M6 at V6, the sinks N5 and N6 take S from V5 and V6
xm5 v5 v5 v4 rstb vdd fgos wfg={wfg} lfg={lfg} cu={cu} trim={trim}
xm6 v6 v6 v4 rstb vdd fgos wfg={wfg} lfg={lfg} cu={cu} trim={trim}
xn5 n5d g vss vss sg13_hv_nmos w={wsink} l={lsink} ng=1
xn6 n6d g6 vss vss sg13_hv_nmos w={wsink} l={lsink} ng=1
xkn5 n5c vbn n5d vss sg13_hv_nmos w=1u l=1u ng=1
xkn6 n6c vbn n6d vss sg13_hv_nmos w=1u l=1u ng=1
xt5 n5c v5 selb sel vdd vss tgate
xt6 n6c v6 selb sel vdd vss tgate

* Cascode bias of the sinks, two nMOS diodes on an I_R copy, because V5 and V6 swing apart by up
* to 0.4 V and the sinks' drain conductance would otherwise unbalance Ip - In by a few percent
xpb vbn a vdd vdd sg13_hv_pmos w={wfg} l={lfg} ng=1
xbn1 vbn vbn vbm vss sg13_hv_nmos w=1u l=1u ng=1
xbn2 vbm vbm vss vss sg13_hv_nmos w=1u l=1u ng=1

* IIN to V6, or to the dummy load while SEL is high
xtin iin v6 selb sel vdd vss tgate
xtdum iin dum sel selb vdd vss tgate

* Dummy load for IIN during a refresh: a pMOS diode for current out of the pin and two stacked
* nMOS diodes for current into it, so that it holds near the pin's voltage and draws little
xpdum dum dum vdd vdd sg13_hv_pmos w=1u l=10u ng=1
xtdums dum dumn sel selb vdd vss tgate
xndum1 dumn dumn dumm vss sg13_hv_nmos w=1u l=10u ng=1
xndum2 dumm dumm vss vss sg13_hv_nmos w=1u l=10u ng=1

* Class-AB bias: each sink's gate is a floating nMOS gate of its own, coupled to V6. The reset joins
* it to the sink's drain while a matched pMOS copy feeds I_Q = I_R wcq / 100 um into that drain, so both
* sinks store the same current, to the matching of the 1000 um2 copies, and their own threshold
* mismatch drops out. In operation S rises with V6 as In falls, and Ip In stays near I_Q^2.
xcq pref iref vss vss sg13_hv_nmos w={wcq} l=10u ng=1
xpref pref pref vdd vdd sg13_hv_pmos w=100u l=10u ng=10
xpq5 pq5 pref vdd vdd sg13_hv_pmos w=100u l=10u ng=10
xpq6 pq6 pref vdd vdd sg13_hv_pmos w=100u l=10u ng=10
xtq5 pq5 n5d sel selb vdd vss tgate
xtq6 pq6 n6d sel selb vdd vss tgate

* Park the two copies on a diode between refreshes, so that their drains do not swing and kick
* the copies' gate line when SEL rises
xtp5 pq5 park selb sel vdd vss tgate
xtp6 pq6 park selb sel vdd vss tgate
xpark park park vss vss sg13_hv_nmos w={wsink} l={lsink} ng=1
xsg5 g rst n5d vss sg13_hv_nmos w=0.3u l=10u ng=1
xsg6 g6 rst n6d vss sg13_hv_nmos w=0.3u l=10u ng=1
xcg5 g v6 cap_cmim w={cgside} l={cgside}
xcg6 g6 v6 cap_cmim w={cgside} l={cgside}

* Divisor: M4 on a copy of I_f
xm4 v4 v4 v4 rstb vdd fgos wfg={wfg} lfg={lfg} cu={cu} trim={trim}
xpdiv dd vc vdd vdd sg13_hv_pmos w=200u l=10u ng=20
xdd dd dd vss vss sg13_hv_nmos w=200u l=10u ng=20
xnd ndd dd vss vss sg13_hv_nmos w=200u l=10u ng=20
xtd ndd v4 selb sel vdd vss tgate

* Squarer/divider outputs, each drain on a cascode
xm1 d1 v5 v5 rstb vdd fgout wfg={wfg} lfg={lfg} cu={cu} otrim={otrim}
xm2 d2 v6 v6 rstb vdd fgout wfg={wfg} lfg={lfg} cu={cu} otrim={otrim}
xm3 d3 v5 v6 rstb vdd fgout wfg={wfg} lfg={lfg} cu={cu} otrim={otrim}
xt1 d1 k1 selb sel vdd vss tgate
xt2 d2 k2 selb sel vdd vss tgate
xt3 d3 k3 selb sel vdd vss tgate
xk1 k1 vcas sum vdd sg13_hv_pmos w=1u l=1u ng=1
xk2 k2 vcas sum vdd sg13_hv_pmos w=1u l=1u ng=1
xk3 k3 vcas q3 vdd sg13_hv_pmos w=1u l=1u ng=1

* T = I1 + I2 - 2 I3 into the loop filter
xm9 q3 q3 vss vss sg13_hv_nmos w=100u l=10u ng=10
xm10a sum q3 vss vss sg13_hv_nmos w=100u l=10u ng=10
xm10b sum q3 vss vss sg13_hv_nmos w=100u l=10u ng=10
xdt sum sum vss vss sg13_hv_nmos w=200u l=10u ng=20
xnt ntd sum vss vss sg13_hv_nmos w=200u l=10u ng=20
xtt ntd vc hldb hld vdd vss tgate

* Loop filter: diode-connected pMOS and C1, held while HLD is high. At power-up PRE puts a short
* copy of the reference, about 7 I_R, on the diode, so that I_out starts near 14 nA and not at
* zero. C1 sits on VDD and rises with it, and an I_R copy alone would need some 15 ms to pull it
* down to the diode's voltage.
xmf mfd vc vdd vdd sg13_hv_pmos w=200u l=10u ng=20
xtf mfd vc hldb hld vdd vss tgate
xc1 vc vdd cap_cmim w={c1side} l={c1side}
xcpre cpre iref vss vss sg13_hv_nmos w=320u l=2u ng=32
xtpre cpre vc pre preb vdd vss tgate
xgpre cpre preb vss vss sg13_hv_nmos w=0.3u l=2u ng=1

* Output filter on a half-size copy of I_f, and the IOUT copy. HLD holds C2 as it holds C1, so that
* IOUT keeps the filtered value through a refresh instead of the phase at which C1 was held, and
* PRE starts C2 from a short reference copy as it starts C1.
xpout pod vc vdd vdd sg13_hv_pmos w=100u l=10u ng=10
xdo pod pod vss vss sg13_hv_nmos w=100u l=10u ng=10
xno nod pod vss vss sg13_hv_nmos w=100u l=10u ng=10
xtno nod vo hldb hld vdd vss tgate
xmo mod vo vdd vdd sg13_hv_pmos w=100u l=10u ng=10
xtmo mod vo hldb hld vdd vss tgate
xc2 vo vdd cap_cmim w={c2side} l={c2side}
xcpre2 cpre2 iref vss vss sg13_hv_nmos w=160u l=2u ng=16
xtpre2 cpre2 vo pre preb vdd vss tgate
xgpre2 cpre2 preb vss vss sg13_hv_nmos w=0.3u l=2u ng=1
xpio iout vo vdd vdd sg13_hv_pmos w=200u l=10u ng=20
.ends rmsdc
