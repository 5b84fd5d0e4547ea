Excitation driver: drive-input to load-current response
.param rload=1000 cal=0 acin=1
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

.option method=gear reltol=1e-4 abstol=1e-10 vntol=1e-5
.control
* Newton, gmin and source stepping all fail on the whole driver, so the operating point comes
* straight from the transient fallback, with time for VMID to settle.
optran 0 0 0 10n 30u 0
set wr_singlescale
set wr_vecnames
ac dec 50 1k 1Meg
let iload = i(vil)
wrdata ac.dat real(iload) imag(iload)
.endc
.end
