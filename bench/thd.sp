Excitation driver: distortion and load common mode at 100 kHz, 500 uA peak-to-peak
.param rload=1000 cal=0 acin=1 vpk=0 fsig=100k tsig=5u
.include bench/driver.inc

XDUT AVDD 0 DVDD IBIAS VINP VINN ELP ELN TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
+ CAL DRIVE PD COMP READY excitation_driver
VIL ELP ELA 0
RL ELA ELN {rload}

.option method=gear reltol=1e-4
.control
set wr_singlescale
set wr_vecnames

* amplitude for 500 uA peak-to-peak at this corner's Rs
ac lin 1 100k 100k
let gain = mag(i(vil))
let vset = 250u/gain[0]
alterparam vpk = $&vset
alterparam acin = 0
reset

tran 10n 65u 0 20n
let iload = i(vil)
let vcm = (v(elp)+v(eln))/2
wrdata thd.dat iload vcm
.endc
.end
