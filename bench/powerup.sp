Excitation driver: power-up with enable already high, logic waking in its worst state
.param rload=1000 refine=1
.include cells/excitation_driver.spice

* AVDD first with DVDD absent, then a slow DVDD ramp
VAVDD AVDD 0 pwl(0 0 5u {vdd})
VDVDD DVDD 0 pwl(0 0 10u 0 30u {dvdd})

.include bench/reference.inc

* drive input at rest, its common mode rising with AVDD
VCM VCM 0 pwl(0 0 5u {vdd/2})
RSIGP VCM VINP 50
RSIGN VCM VINN 50

* clock runs and en is high throughout, both rising with DVDD, 1 kohm sources
VCLKU CLKU 0 pulse(0 1 0.5u 5n 5n 495n 1u)
BCLK CLKS 0 V = v(CLKU) * v(DVDD)
RCLK CLKS CLK 1k
BEN ENS 0 V = v(DVDD)
REN ENS EN 1k

* logic model that wakes with the electrodes connected, powered and code 000000
.model logic d_cosim simulation="$ROOT/build/cosim/cal_sar_cosim_wake.so" delay=500p
.include bench/logic.inc
* the analog clock reaches the logic through the same bridge, with a gate's input capacitance
CCLK CLK 0 2.3f
ACLK [CLK] [dclk] bridge_in

XDUT AVDD 0 DVDD IBIAS VINP VINN ELP ELN TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
+ CAL DRIVE PD COMP READY excitation_driver
CPADP ELP 0 0.5p
CPADN ELN 0 0.5p
VIL ELP ELA 0
RL ELA ELN {rload}

* pivtol and trtol as in the system bench, which says why
.option method=gear reltol=1e-4 pivtol=1e-20
* refine=10 gives a step and a step limit ten times finer, to show that the peak does not depend on them
.tran {10n/refine} 45u 0 {50n/refine}
* the nine shifters' outputs, which must sit at their forced levels while DVDD is absent
.save i(VIL) v(AVDD) v(DVDD) v(READY)
.save v(xdut.xcore.pd_h) v(xdut.xcore.pdb_h) v(xdut.xcore.cal_h) v(xdut.xcore.calb_h)
.save v(xdut.xcore.drive_h) v(xdut.xcore.driveb_h) v(xdut.xcore.t5_h) v(xdut.xcore.t5b_h)
.save v(xdut.xcore.t4_h) v(xdut.xcore.t4b_h) v(xdut.xcore.t3_h) v(xdut.xcore.t3b_h)
.save v(xdut.xcore.t2_h) v(xdut.xcore.t2b_h) v(xdut.xcore.t1_h) v(xdut.xcore.t1b_h)
.save v(xdut.xcore.t0_h) v(xdut.xcore.t0b_h)
.control
set wr_singlescale
set wr_vecnames
set xtrtol=7
run
let iload = i(vil)
wrdata powerup.dat iload v(avdd) v(dvdd) v(ready) v(xdut.xcore.pd_h) v(xdut.xcore.pdb_h) v(xdut.xcore.cal_h) v(xdut.xcore.calb_h) v(xdut.xcore.drive_h) v(xdut.xcore.driveb_h) v(xdut.xcore.t5_h) v(xdut.xcore.t5b_h) v(xdut.xcore.t4_h) v(xdut.xcore.t4b_h) v(xdut.xcore.t3_h) v(xdut.xcore.t3b_h) v(xdut.xcore.t2_h) v(xdut.xcore.t2b_h) v(xdut.xcore.t1_h) v(xdut.xcore.t1b_h) v(xdut.xcore.t0_h) v(xdut.xcore.t0b_h)
.endc
.end
