Excitation driver: master and slave loop gains by series injection at both sense pins
.param rload=1000 cal=0 code=32 acin=0
.include bench/driver.inc
VAVDD AVDD 0 {vdd}
VDVDD DVDD 0 {dvdd}
* drive input, differential, common mode AVDD/2
VSIGP SIGP VCM dc 0 ac {acin/2}
VSIGN VCM SIGN dc 0 ac {acin/2}

* The core sits one level down, as inside excitation_driver, so its nets carry the names that the
* bias plan in driver.inc gives them.
.subckt loop_core AVDD VSS DVDD IBIAS VINP VINN ELP ELN TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
+ CAL DRIVE PD COMP READY OUTP LOADP LOADN MSH MSL SSP SSN
XCORE AVDD VSS DVDD IBIAS VINP VINN ELP ELN TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
+ CAL DRIVE PD COMP READY OUTP LOADP LOADN MSH MSL SSP SSN excitation_core
.ends loop_core

XDUT AVDD 0 DVDD IBIAS VINP VINN ELP ELN TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
+ CAL DRIVE PD COMP READY OUTP LOADP LOADN MSH MSL SSP SSN loop_core
RL ELP ELN {rload}

* master: opposite halves on its two sense pins, read as a difference
VMH MSH OUTP dc 0 ac 0.5
VML LOADP MSL dc 0 ac 0.5

* slave: equal injection on both sense pins, read as a mean
VSP SSP LOADP dc 0 ac 0
VSN SSN LOADN dc 0 ac 0

* sense nets at VMID
.nodeset v(outp)={0.42*vdd} v(loadp)={0.42*vdd} v(loadn)={0.42*vdd}

.option method=gear reltol=1e-4 abstol=1e-10 vntol=1e-5
.control
* Newton starts from the bias plan in driver.inc. A step of 0 turns the transient fallback off,
* so an operating point that Newton misses stops the run with ngspice's error.
optran 1 1 1 0 10u 0
set wr_singlescale
set wr_vecnames
ac dec 40 10k 1G
let loop = -(v(outp)-v(loadp))/(v(msh)-v(msl))
wrdata loop_master.dat real(loop) imag(loop)

* slave loop: the injection moves, the circuit stays
* Every ac analysis solves its operating point again, by Newton from the same start.
alter vmh acmag=0
alter vml acmag=0
alter vsp acmag=1
alter vsn acmag=1
ac dec 40 10k 1G
let loop = -(v(loadp)+v(loadn))/(v(ssp)+v(ssn))
wrdata loop_slave.dat real(loop) imag(loop)
.endc
.end
