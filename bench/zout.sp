Excitation driver: output impedance between the electrodes
.param rload=1000 cal=0 acin=0 vpk=0 fsig=100k tsig=0
.include bench/driver.inc

XDUT AVDD 0 DVDD IBIAS VINP VINN ELP ELN TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
+ CAL DRIVE PD COMP READY excitation_driver
VTEST ELP ELA dc 0 ac 1
RL ELA ELN {rload}

.option method=gear reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
ac dec 50 1k 1Meg
let zout = -1/i(vtest) - {rload}
wrdata zout.dat real(zout) imag(zout)
.endc
.end
