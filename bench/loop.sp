Excitation driver: master and slave loop gains by series injection at both sense pins
.param rload=1000 cal=0 acin=0 amast=1 aslav=0
.include bench/driver.inc
VAVDD AVDD 0 {vdd}
VDVDD DVDD 0 {dvdd}
* drive input, differential, common mode AVDD/2
VSIGP SIGP VCM dc 0 ac {acin/2}
VSIGN VCM SIGN dc 0 ac {acin/2}

XDUT AVDD 0 DVDD IBIAS VINP VINN ELP ELN TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
+ CAL DRIVE PD COMP READY OUTP LOADP LOADN MSH MSL SSP SSN excitation_core
RL ELP ELN {rload}

* master: opposite halves on its two sense pins, read as a difference
VMH MSH OUTP dc 0 ac {amast/2}
VML LOADP MSL dc 0 ac {amast/2}

* slave: equal injection on both sense pins, read as a mean
VSP SSP LOADP dc 0 ac {aslav}
VSN SSN LOADN dc 0 ac {aslav}

.option method=gear reltol=1e-4 abstol=1e-10 vntol=1e-5
.control
* Newton, gmin and source stepping all fail on the whole driver, so the operating point comes
* straight from the transient fallback, with time for VMID to settle.
optran 0 0 0 10n 30u 0
set wr_singlescale
set wr_vecnames
ac dec 40 10k 1G
let loop = -(v(outp)-v(loadp))/(v(msh)-v(msl))
wrdata loop_master.dat real(loop) imag(loop)

alterparam amast = 0
alterparam aslav = 1
reset
ac dec 40 10k 1G
let loop = -(v(loadp)+v(loadn))/(v(ssp)+v(ssn))
wrdata loop_slave.dat real(loop) imag(loop)
.endc
.end
