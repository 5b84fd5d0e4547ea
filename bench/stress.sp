Excitation driver: device voltages from power-down through calibration into drive
.param rload=1000 tsig=68u vpk=0.25 fsig=100k
.include cells/excitation_driver.spice

* supplies ramp up, AVDD first
VAVDD AVDD 0 pwl(0 0 2u {vdd})
VDVDD DVDD 0 pwl(0 0 1u 0 3u {dvdd})

.include bench/reference.inc

* drive input, held at zero until done, its common mode rising with AVDD
VCM VCM 0 pwl(0 0 2u {vdd/2})
BSIGP SIGP VCM V = {vpk/2} * sin(2*pi*{fsig}*(time-{tsig})) * (time > {tsig}) * (v(DONE) > {dvdd/2})
BSIGN VCM SIGN V = {vpk/2} * sin(2*pi*{fsig}*(time-{tsig})) * (time > {tsig}) * (v(DONE) > {dvdd/2})
RSIGP SIGP VINP 50
RSIGN SIGN VINN 50

* clock and enable, 1 kohm sources with 5 ns edges into the logic's input bridge
VCLK CLKS 0 pulse(0 {dvdd} 0.5u 5n 5n 495n 1u)
RCLK CLKS CLK 1k
VEN ENS 0 pwl(0 0 12u 0 12.005u {dvdd})
REN ENS EN 1k

* calibration logic
.model logic d_cosim simulation="$ROOT/build/cosim/cal_sar_cosim.so" delay=500p
.include bench/logic.inc
* the analog clock reaches the logic through the same bridge, with a gate's input capacitance
CCLK CLK 0 2.3f
ACLK [CLK] [dclk] bridge_in

* driver, electrode pads, the body's leakage and the load
XDUT AVDD 0 DVDD IBIAS VINP VINN ELP ELN TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
+ CAL DRIVE PD COMP READY excitation_driver
CPADP ELP 0 0.5p
CPADN ELN 0 0.5p
RBODYP ELP VCM 100Meg
RBODYN ELN VCM 100Meg
RL ELP ELN {rload}

* every node but the models' own, since post reads each device's terminals by name
.save all nointernals
.option method=gear reltol=1e-4 abstol=1e-10 vntol=1e-5
.control
set filetype=binary
* trtol back to 7 beside the XSPICE devices, as in the system bench. At ff_cold it saved a quarter
* of the CPU time, and no excursion moved by more than 8 mV against the run with ngspice's trtol of 1.
set xtrtol=7
tran 20n 90u 0 50n
write stress.raw
.endc
.end
