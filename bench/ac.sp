Excitation driver: drive-input to load-current response
.param rload=1000 cal=0 code=32 acin=1
.include bench/driver.inc
VAVDD AVDD 0 {vdd}
VDVDD DVDD 0 {dvdd}
* drive input, differential, common mode AVDD/2
VSIGP SIGP VCM dc 0 ac {acin/2}
VSIGN VCM SIGN dc 0 ac {acin/2}

XDUT AVDD 0 DVDD IBIAS VINP VINN ELP ELN TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
+ CAL DRIVE PD COMP READY excitation_driver
VIL ELP ELA 0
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
ac dec 50 1k 1Meg
let iload = i(vil)
wrdata ac.dat real(iload) imag(iload)
.endc
.end
