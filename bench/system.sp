Excitation driver: power-up, calibration by the logic, then 100 kHz drive into the load
.param rload=1000 tsig=70u vpk=0.25 fsig=100k voff=0
.include cells/excitation_driver.spice

* supplies ramp up, AVDD first
VAVDD AVDD 0 pwl(0 0 2u {vdd})
VDVDD DVDD 0 pwl(0 0 1u 0 3u {dvdd})

.include bench/reference.inc

* drive input, held at zero until done
* 250 mV peak differential from fixed time tsig, and only once done is high
VCM VCM 0 {vdd/2}
* voff is a DC offset at the drive input, zero in sign-off, for the recorded code-boundary run
BSIGP SIGP VCM V = {voff/2} + {vpk/2} * sin(2*pi*{fsig}*(time-{tsig})) * (time > {tsig}) * (v(DONE) > {dvdd/2})
BSIGN VCM SIGN V = {voff/2} + {vpk/2} * sin(2*pi*{fsig}*(time-{tsig})) * (time > {tsig}) * (v(DONE) > {dvdd/2})
RSIGP SIGP VINP 50
RSIGN SIGN VINN 50

* enable, a 1 kohm source with a 5 ns edge into the logic's input bridge, half-way between clock edges
VEN ENS 0 pwl(0 0 12u 0 12.005u {dvdd})
REN ENS EN 1k

* calibration logic
.model logic d_cosim simulation="$ROOT/build/cosim/cal_sar_cosim.so" delay=500p
.include bench/logic.inc

* The 1 MHz clock reaches the logic alone, and the supplies are ideal, so no analog block sees it.
* It is a digital oscillator, whose edges are events and not time points: as a 5 ns source edge
* they were most of the deck's time points. Rising edges reach the logic 0.5 us into each
* microsecond and 2.6 ns late, where a 5 ns pad edge crosses half DVDD and passes the bridge
* (post.py holds the same phase, since the deck cannot record a digital net). d_osc applies no
* rise or fall delay in this ngspice (measured with a 1 ps bridge), so the 2.6 ns is its phase,
* -0.936 degrees of the period.
VCLKF CLKF 0 1
ACLK CLKF dclk clock
.model clock d_osc cntl_array=[0 1] freq_array=[1e6 1e6] duty_cycle=0.5 init_phase=-0.936
+ rise_delay=1p fall_delay=1p

* driver, electrode pads, the body's leakage and the load
XDUT AVDD 0 DVDD IBIAS VINP VINN ELP ELN TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
+ CAL DRIVE PD COMP READY excitation_driver
CPADP ELP 0 0.5p
CPADN ELN 0 0.5p
RBODYP ELP VCM 100Meg
RBODYN ELN VCM 100Meg
VIL ELP ELA 0
RL ELA ELN {rload}

* replica of the dummy, to turn its voltage into current at this corner
XRDUM RD1 0 0 rhigh w=1u l=13.4u
VRDUM RD1 0 1

* The logic hands over from calibration to drive at the clock edge 67.5026 us, and its outputs
* change 0.5 ns later. The corners of this idle source at 67.49 and 67.5 us bring ngspice to that
* edge in steps of nanoseconds, not of up to 50 ns, ahead of the bridges' 200 ps edges. The edge
* is en's rise at 12 us plus the 55.5 cycles to done, so these corners move with VEN.
VHOV HOV 0 pwl(0 0 67.49u 0 67.5u 1m)
RHOV HOV 0 1k

* abstol and vntol are ngspice's defaults. At 0.1 nA and 10 uV the ramp and the power-on
* monitor's slow release were accepted inexactly at ff_cold, and no step from there converged.
* pivtol below the default lets the first factorisation, made with every supply at zero and every
* conductance tiny, keep its diagonal pivots. At ss_cold the default ordering gave eight times the
* fill-in of tt, and the factorisation took 60 % of the run.
.option method=gear reltol=1e-4 abstol=1e-12 vntol=1e-6 pivtol=1e-20
.save v(EN) v(READY) v(DONE) v(TRIM5) v(TRIM4) v(TRIM3) v(TRIM2) v(TRIM1) v(TRIM0) i(VIL) i(VAVDD) i(VRDUM)
+ v(xdut.xcore.dump) v(xdut.xcore.dumn) v(xdut.loadp) v(xdut.loadn) v(xdut.xcore.vmid)
.control
set wr_singlescale
set wr_vecnames
* ngspice cuts trtol to 1 for the whole circuit once an XSPICE device is present, which nearly
* doubled the deck's time points. The bridges carry the logic's timing as events, so the analog
* side keeps the default of the other decks.
set xtrtol=7
* 50 ns steps at most. With 100 ns, runs at ff_cold stopped with a time step too small at the
* power-on monitor's release, and others at the handover, where the logic's first event after a
* long step meets the 200 ps edge of its output bridge. With 50 ns, 2 of 36 runs still stopped at
* the handover until the source VHOV above shortened the steps before it.
tran 20n 100u 0 50n
let iload = i(vil)
let idd = -i(vavdd)
let vdum = v(xdut.xcore.dump) - v(xdut.xcore.dumn)
let rdum = -1/i(vrdum)
let vcmerr = (v(xdut.loadp) + v(xdut.loadn))/2 - v(xdut.xcore.vmid)
wrdata system.dat v(en) v(ready) v(done) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) iload idd vdum rdum vcmerr
.endc
.end
