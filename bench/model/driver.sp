Model bench: the whole driver on transistors, drive response and output impedance into 1 kohm
.param rload=1000 cal=0
.include bench/driver.inc
VAVDD AVDD 0 {vdd}
VDVDD DVDD 0 {dvdd}
VSIGP SIGP VCM dc 0 ac 0
VSIGN VCM SIGN dc 0 ac 0

XDUT AVDD 0 DVDD IBIAS VINP VINN ELP ELN TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
+ CAL DRIVE PD COMP READY excitation_driver

* one source reads the load current in the drive run and tests the output in the second run
VTEST ELP ELA dc 0 ac 0
RL ELA ELN {rload}

.option method=gear reltol=1e-4 abstol=1e-10 vntol=1e-5
.control
optran 0 0 0 10n 30u 0
set wr_singlescale
set wr_vecnames

* drive
alter vsigp acmag=0.5
alter vsign acmag=0.5
ac dec 20 1k 10Meg
let iload = i(vtest)
wrdata driver_ac.dat real(iload) imag(iload)
alter vsigp acmag=0
alter vsign acmag=0

* output impedance
alter vtest acmag=1
ac dec 20 1k 10Meg
let zout = -1/i(vtest) - @rl[resistance]
wrdata driver_zout.dat real(zout) imag(zout)
.endc
.end
