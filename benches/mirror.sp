Matched cells: ratio errors of the two mirrors and of the 1:2:4 capacitor array
* The reset copies' reference diode takes iref and each of its six outputs is held at half the
* supply; their error is each output's current against iref. The output mirror's diode sinks iref
* and its IOUT copy, twice its size, sources into half the supply; its error is that current
* against 2 iref. Both mirrors' figures come from the transient's first point, which is the
* operating point.
* The array's common node is held at half the supply while each input in turn ramps by 0.5 V in
* 1 us. The current into the common node's source over a ramp, less its value before the ramp,
* gives that input's capacitance to the common node, the extracted wiring included.
* Since the reference's own spread moves all six copies alike and drops out of the loop's
* reset, each copy is also given against the mean of the six.
* The input pair's gates sit on one bias with the tail on a 2 nA sink and both drains at half
* the supply. GB then steps by 1 mV, and the change of ln(I_B / I_A) over the step gives n U_T;
* the offset is the gate voltage that would balance the currents, -n U_T ln(I_B / I_A).
* A second copy of each mirror holds its outputs at its own diode's voltage, so that its error
* is the layout's alone, free of the drain voltage's effect; the Monte Carlo rows read the first
* copy only.
* A signed figure ends in _pct, and a worst absolute one in _error_pct.

.param vdd=1.5
.param iref=2n
.param slope=5e5

vdd vdd 0 {vdd}
vss vss 0 0

* Reset copies
ireset vdd ref {iref}
xreset ref out1 out2 out3 out4 out5 out6 vss reset_mirror
vout1 out1 0 {vdd/2}
vout2 out2 0 {vdd/2}
vout3 out3 0 {vdd/2}
vout4 out4 0 {vdd/2}
vout5 out5 0 {vdd/2}
vout6 out6 0 {vdd/2}

* Output mirror
ioutput diode 0 {iref}
xoutput diode diode iout vdd vss output_mirror
viout iout 0 {vdd/2}

* Copies with each output on the diode's voltage
imatch vdd refm {iref}
xmatch refm m1 m2 m3 m4 m5 m6 vss reset_mirror
em1 m1 0 refm 0 1
em2 m2 0 refm 0 1
em3 m3 0 refm 0 1
em4 m4 0 refm 0 1
em5 m5 0 refm 0 1
em6 m6 0 refm 0 1
ioutm diodem 0 {iref}
xoutm diodem diodem ioutm vdd vss output_mirror
eoutm ioutm 0 diodem 0 1

* Input pair, GB stepped by 1 mV at 0.5 us; the tail settles in about 1 us
xpair pda pdb ptail pga pgb vss input_pair
vpga pga 0 {vdd/2}
vpgb pgb 0 pwl(0 {vdd/2} 0.5u {vdd/2} 0.6u {vdd/2+1m})
ipair ptail 0 2n
vpda pda 0 {vdd/2}
vpdb pdb 0 {vdd/2}

* Capacitor array
xcap in1 in2 in3 com vdd vss cap_array
vcom com 0 {vdd/2}
vin1 in1 0 pwl(0 0.5 1u 0.5 2u 1.0)
vin2 in2 0 pwl(0 0.5 3u 0.5 4u 1.0)
vin3 in3 0 pwl(0 0.5 5u 0.5 6u 1.0)

* Junction gmin 1e-18: the default 1e-12 S alone passes 0.75 pA at half the supply, 0.075 % of
* a 1 nA output.
.options reltol=1e-6 abstol=1e-16 vntol=1e-9 gmin=1e-18 method=gear
.tran 10n 7u

* Mirror outputs at the operating point; current into a holding source is positive
.meas tran reset1 find i(vout1) at=0.2u
.meas tran reset2 find i(vout2) at=0.2u
.meas tran reset3 find i(vout3) at=0.2u
.meas tran reset4 find i(vout4) at=0.2u
.meas tran reset5 find i(vout5) at=0.2u
.meas tran reset6 find i(vout6) at=0.2u
.meas tran reset_out1_pct param='(-reset1/iref-1)*100'
.meas tran reset_out2_pct param='(-reset2/iref-1)*100'
.meas tran reset_out3_pct param='(-reset3/iref-1)*100'
.meas tran reset_out4_pct param='(-reset4/iref-1)*100'
.meas tran reset_out5_pct param='(-reset5/iref-1)*100'
.meas tran reset_out6_pct param='(-reset6/iref-1)*100'
.meas tran reset_error_pct param='max(max(max(abs(reset_out1_pct),abs(reset_out2_pct)),max(abs(reset_out3_pct),abs(reset_out4_pct))),max(abs(reset_out5_pct),abs(reset_out6_pct)))'
.meas tran iout find i(viout) at=0.2u
.meas tran output_out1_pct param='(iout/(2*iref)-1)*100'
.meas tran output_error_pct param='abs(output_out1_pct)'

* Each copy against the mean of the six
.meas tran reset_mean param='(reset1+reset2+reset3+reset4+reset5+reset6)/6'
.meas tran reset_dev1_pct param='(reset1/reset_mean-1)*100'
.meas tran reset_dev2_pct param='(reset2/reset_mean-1)*100'
.meas tran reset_dev3_pct param='(reset3/reset_mean-1)*100'
.meas tran reset_dev4_pct param='(reset4/reset_mean-1)*100'
.meas tran reset_dev5_pct param='(reset5/reset_mean-1)*100'
.meas tran reset_dev6_pct param='(reset6/reset_mean-1)*100'

* Input pair's offset
.meas tran pair_a0 find i(vpda) at=0.2u
.meas tran pair_b0 find i(vpdb) at=0.2u
.meas tran pair_a1 find i(vpda) at=6.9u
.meas tran pair_b1 find i(vpdb) at=6.9u
.meas tran pair_nut_mv param='1/(ln(pair_b1/pair_a1)-ln(pair_b0/pair_a0))'
.meas tran pair_offset_mv param='-pair_nut_mv*ln(pair_b0/pair_a0)'

* Layout's own ratio errors
.meas tran match1 find i(em1) at=0.2u
.meas tran match2 find i(em2) at=0.2u
.meas tran match3 find i(em3) at=0.2u
.meas tran match4 find i(em4) at=0.2u
.meas tran match5 find i(em5) at=0.2u
.meas tran match6 find i(em6) at=0.2u
.meas tran reset_match_pct param='max(max(max(abs(match1/iref+1),abs(match2/iref+1)),max(abs(match3/iref+1),abs(match4/iref+1))),max(abs(match5/iref+1),abs(match6/iref+1)))*100'
.meas tran outm find i(eoutm) at=0.2u
.meas tran output_match_pct param='abs(outm/(2*iref)-1)*100'

* Capacitances from the current over each ramp
.meas tran rest1 find i(vcom) at=0.5u
.meas tran ramp1 find i(vcom) at=1.5u
.meas tran rest2 find i(vcom) at=2.5u
.meas tran ramp2 find i(vcom) at=3.5u
.meas tran rest3 find i(vcom) at=4.5u
.meas tran ramp3 find i(vcom) at=5.5u
.meas tran cap1_ff param='(ramp1-rest1)/slope*1e15'
.meas tran cap2_ff param='(ramp2-rest2)/slope*1e15'
.meas tran cap3_ff param='(ramp3-rest3)/slope*1e15'
.meas tran cap_ratio2_pct param='(cap2_ff/(2*cap1_ff)-1)*100'
.meas tran cap_ratio4_pct param='(cap3_ff/(4*cap1_ff)-1)*100'
.meas tran cap_error_pct param='max(abs(cap_ratio2_pct),abs(cap_ratio4_pct))'
.end
