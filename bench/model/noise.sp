Model bench: output current noise of the driver into 1 kohm, from .noise
.param rload=1000 cal=0 code=32
.include bench/driver.inc
VAVDD AVDD 0 {vdd}
VDVDD DVDD 0 {dvdd}
VSIGP SIGP VCM dc 0 ac 0.5
VSIGN VCM SIGN dc 0 ac 0.5

XDUT AVDD 0 DVDD IBIAS VINP VINN ELP ELN TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
+ CAL DRIVE PD COMP READY excitation_driver

* the load is noiseless, so the output noise over it is the driver's own current noise
VIL ELP ELA 0
RL ELA ELN {rload} noisy=0

* sense nets at VMID
.nodeset v(xdut.outp)={0.42*vdd} v(xdut.loadp)={0.42*vdd} v(xdut.loadn)={0.42*vdd}

* KLU breaks .noise, so this run takes the sparse solver
.option sparse method=gear reltol=1e-4 abstol=1e-10 vntol=1e-5
.control
* Newton starts from the bias plan in driver.inc. A step of 0 turns the transient fallback off,
* so an operating point that Newton misses stops the run with ngspice's error.
optran 1 1 1 0 10u 0
set wr_singlescale
set wr_vecnames
noise v(ela,eln) vsigp dec 10 1k 10Meg 1
setplot noise1
set filetype=ascii
write noise.raw
.endc
.end
