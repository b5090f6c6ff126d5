Synthetic output for the rms bench's figures: 10.3 nA mean, 2 nA peak to peak, 100 nA of supply
* The hand values at irms = 10 nA are an error of 3.0 %, a ripple of 2 / 10.3 = 19.42 % and a
* supply current of 100 nA.
.param irms=10n fin=10k tm=1m tend={tm+20/fin} mean=10.3n
vdd vdd 0 1.5
isupply vdd 0 100n
vout iout 0 0.5
isynthetic 0 iout sin({mean} 1n {fin})
.tran 0.5u {tend}
.include $STUDY/rms_measure.inc
.end
