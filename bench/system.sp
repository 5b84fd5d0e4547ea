Excitation driver: power-up, calibration by the logic, then 100 kHz drive into the load
.param rload=1000 tsig=68u vpk=0.25 fsig=100k voff=0
.include cells/excitation_driver.spice

* supplies ramp up, AVDD first
VAVDD AVDD 0 pwl(0 0 2u {vdd})
VDVDD DVDD 0 pwl(0 0 1u 0 3u {dvdd})

* 10 uA reference from a PMOS mirror, as a bandgap would deliver it
* It rises with AVDD and gives way smoothly below 0.3 V, so no solver step drives PREF below ground.
BREF PREF 0 I = {10u/vdd} * v(AVDD) * (1 + tanh((v(PREF) - 0.2)/0.05))/2
XPREF PREF PREF AVDD AVDD sg13_hv_pmos w=10u l=2u
XPOUT IBIAS PREF AVDD AVDD sg13_hv_pmos w=10u l=2u

* drive input, held at zero until done
* 250 mV peak differential from fixed time tsig, and only once done is high
VCM VCM 0 {vdd/2}
* voff is a DC offset at the drive input, zero in sign-off, for the recorded code-boundary run
BSIGP SIGP VCM V = {voff/2} + {vpk/2} * sin(2*pi*{fsig}*(time-{tsig})) * (time > {tsig}) * (v(DONE) > {dvdd/2})
BSIGN VCM SIGN V = {voff/2} + {vpk/2} * sin(2*pi*{fsig}*(time-{tsig})) * (time > {tsig}) * (v(DONE) > {dvdd/2})
RSIGP SIGP VINP 50
RSIGN SIGN VINN 50

* clock and enable, 1 kohm sources with 5 ns edges
* en rises half-way between clock edges
VCLK CLKS 0 pulse(0 {dvdd} 0.5u 5n 5n 495n 1u)
RCLK CLKS CLK 1k
VEN ENS 0 pwl(0 0 12u 0 12.005u {dvdd})
REN ENS EN 1k

* calibration logic
AIN [CLK EN READY COMP] [dclk den dready dcomp] bridge_in
.model bridge_in adc_bridge in_low={0.4*dvdd} in_high={0.6*dvdd} rise_delay=100p fall_delay=100p
* trim5 and pd come inverted from the model, so the operating point already sees the reset state
ALOGIC [dclk den dready dcomp] [~dt5 dt4 dt3 dt2 dt1 dt0 dcal ddrive ~dpd ddone] logic
.model logic d_cosim simulation="$ROOT/build/cosim/cal_sar_cosim.so" delay=500p
AOUT [dt5 dt4 dt3 dt2 dt1 dt0 dcal ddrive dpd ddone] [LT5 LT4 LT3 LT2 LT1 LT0 LCAL LDRV LPD LDONE] bridge_out
.model bridge_out dac_bridge out_low=0 out_high={dvdd} out_undef={dvdd/2} input_load=1f t_rise=200p t_fall=200p

* kit buffers on DVDD
XBT5 TRIM5 LT5 DVDD 0 sg13g2_buf_1
XBT4 TRIM4 LT4 DVDD 0 sg13g2_buf_1
XBT3 TRIM3 LT3 DVDD 0 sg13g2_buf_1
XBT2 TRIM2 LT2 DVDD 0 sg13g2_buf_1
XBT1 TRIM1 LT1 DVDD 0 sg13g2_buf_1
XBT0 TRIM0 LT0 DVDD 0 sg13g2_buf_1
XBCAL CAL LCAL DVDD 0 sg13g2_buf_1
XBDRV DRIVE LDRV DVDD 0 sg13g2_buf_1
XBPD PD LPD DVDD 0 sg13g2_buf_1
XBDONE DONE LDONE DVDD 0 sg13g2_buf_1

* driver, electrode pads and load
XDUT AVDD 0 DVDD IBIAS VINP VINN ELP ELN TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
+ CAL DRIVE PD COMP READY excitation_driver
CPADP ELP 0 0.5p
CPADN ELN 0 0.5p
VIL ELP ELA 0
RL ELA ELN {rload}

* replica of the dummy, to turn its voltage into current at this corner
XRDUM RD1 0 0 rhigh w=1u l=13.4u
VRDUM RD1 0 1

.option method=gear reltol=1e-4 abstol=1e-10 vntol=1e-5
.save v(CLK) v(EN) v(READY) v(DONE) v(TRIM5) v(TRIM4) v(TRIM3) v(TRIM2) v(TRIM1) v(TRIM0) i(VIL) i(VAVDD) i(VRDUM)
+ v(xdut.xcore.dump) v(xdut.xcore.dumn) v(xdut.loadp) v(xdut.loadn) v(xdut.xcore.vmid)
.control
set wr_singlescale
set wr_vecnames
tran 20n 108u 0 50n
let iload = i(vil)
let idd = -i(vavdd)
let vdum = v(xdut.xcore.dump) - v(xdut.xcore.dumn)
let rdum = -1/i(vrdum)
let vcmerr = (v(xdut.loadp) + v(xdut.loadn))/2 - v(xdut.xcore.vmid)
wrdata system.dat v(clk) v(en) v(ready) v(done) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) iload idd vdum rdum vcmerr
.endc
.end
