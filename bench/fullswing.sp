Excitation driver: full-swing response at 10 kHz and 500 kHz, 500 uA peak-to-peak
.param rload=1000 cal=0 code=32 fsig=10k tsig=5u
.include bench/driver.inc

VAVDD AVDD 0 {vdd}
VDVDD DVDD 0 {dvdd}

* drive input set for 500 uA peak-to-peak at this corner's Rs, read from a replica
BSIGP SIGP VCM V = -125u/i(VRREP) * sin(2*pi*{fsig}*(time-{tsig})) * (time > {tsig})
BSIGN VCM SIGN V = -125u/i(VRREP) * sin(2*pi*{fsig}*(time-{tsig})) * (time > {tsig})

XDUT AVDD 0 DVDD IBIAS VINP VINN ELP ELN TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
+ CAL DRIVE PD COMP READY excitation_driver
VIL ELP ELA 0
RL ELA ELN {rload}

* replica of Rs
XRREP RR1 0 0 rppd w=4u l=15.15u
VRREP RR1 0 1

.save i(vil) v(sigp) v(sign)

.option method=gear reltol=1e-4 abstol=1e-10 vntol=1e-5
.control
set wr_singlescale
set wr_vecnames
* Newton, gmin and source stepping all fail on the whole driver, so the operating point comes
* straight from the transient fallback, with time for VMID to settle.
optran 0 0 0 10n 30u 0

* 10 kHz: two periods measured after 20 us of drive
tran 50n 225u 0 50n
let iload = i(vil)
let vdrive = v(sigp) - v(sign)
wrdata fullswing_10k.dat iload vdrive

* 500 kHz: five periods measured after 10 us of drive, 4 ns steps for the phase
alterparam fsig=500k
reset
tran 4n 25u 0 4n
let iload = i(vil)
let vdrive = v(sigp) - v(sign)
wrdata fullswing_500k.dat iload vdrive
.endc
.end
