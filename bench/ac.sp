Excitation driver: drive-input to load-current response
.param rload=1000 cal=0 acin=1 vpk=0 fsig=100k tsig=0
.include bench/driver.inc

XDUT AVDD 0 DVDD IBIAS VINP VINN ELP ELN TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
+ CAL DRIVE PD COMP READY excitation_driver
VIL ELP ELA 0
RL ELA ELN {rload}

.option method=gear reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
ac dec 50 1k 1Meg
let iload = i(vil)
wrdata ac.dat real(iload) imag(iload)
.endc
.end
