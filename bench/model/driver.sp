Model bench: the whole driver on transistors, drive response and output impedance into 1 kohm
.param rload=1000 cal=0 code=32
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

* sense nets at VMID
.nodeset v(xdut.outp)={0.42*vdd} v(xdut.loadp)={0.42*vdd} v(xdut.loadn)={0.42*vdd}

.option method=gear reltol=1e-4 abstol=1e-10 vntol=1e-5
.control
* Newton starts from the bias plan in driver.inc. A step of 0 turns the transient fallback off,
* so an operating point that Newton misses stops the run with ngspice's error.
optran 1 1 1 0 10u 0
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
