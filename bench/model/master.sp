Model bench: the master alone, small-signal injections at the sense pins, G, OUTP and the inputs
VAVDD AVDD 0 {vdd}
IREF AVDD IBN 10u
VPD PD 0 0
VPDB PDB 0 {vdd}

* drive input, 50 ohm each side as in the driver benches
VCM VCM 0 {vdd/2}
VSIGP SIGP VCM dc 0 ac 0
VSIGN VCM SIGN dc 0 ac 0
RSIGP SIGP VINP 50
RSIGN SIGN VINN 50

XM AVDD 0 VINP VINN MSH MSL OUTP LOADP IBN PD PDB master

* series injection on the sense pins, opposite halves
VMH MSH OUTP dc 0 ac 0
VML LOADP MSL dc 0 ac 0

* half the 1 kohm load to VMID, where the slave holds the load common mode
VLP LOADP LD 0
RLD LD MID 500
VMID MID 0 {0.42*vdd}

* The current into G enters through a top-level node named xm.g, which ngspice joins to the
* master's own net. Device probes (@m) fail on the extracted netlist's renumbered devices.
IG 0 xm.g dc 0 ac 0
IO 0 OUTP dc 0 ac 0

* operating point from the bias plan, as in driver.inc
.nodeset v(avdd)={vdd} v(ibn)=1.06 v(outp)={0.42*vdd} v(loadp)={0.42*vdd}
.nodeset v(xm.pb)={vdd-0.88} v(xm.pn)={vdd-0.88} v(xm.vcl)={vdd-0.78}
.nodeset v(xm.vcp)={vdd-1.36} v(xm.vcpy)={vdd-0.39} v(xm.vco)={vdd-1.59} v(xm.vcoy)={vdd-0.5}
.nodeset v(xm.nc)=1.54 v(xm.nco)=1.31 v(xm.nob)=0.95 v(xm.fx)=0.54 v(xm.fy)=0.54
.nodeset v(xm.mx)={vdd-0.38} v(xm.my)={vdd-0.38} v(xm.dy)={vdd-1.01} v(xm.g)={vdd-0.93}
.option itl1=300

.option method=gear reltol=1e-4 abstol=1e-10 vntol=1e-5
.control
* Newton starts from the bias plan above. A step of 0 turns the transient fallback off, so an
* operating point that Newton misses stops the run with ngspice's error.
optran 1 1 1 0 10u 0
set wr_singlescale
set wr_vecnames

* sense pins
alter vmh acmag=0.5
alter vml acmag=0.5
ac dec 20 1k 100Meg
let vd = v(msh) - v(msl)
let vg = v(xm.g)
let irs = i(vlp) + i(vml)
wrdata master_sense.dat real(vg) imag(vg) real(vd) imag(vd) real(v(outp)) imag(v(outp)) real(v(loadp)) imag(v(loadp)) real(irs) imag(irs) real(i(vml)) imag(i(vml))
alter vmh acmag=0
alter vml acmag=0

* G
alter ig acmag=1u
ac dec 20 1k 100Meg
let vd = v(msh) - v(msl)
let vg = v(xm.g)
let irs = i(vlp) + i(vml)
wrdata master_g.dat real(vg) imag(vg) real(vd) imag(vd) real(v(outp)) imag(v(outp)) real(v(loadp)) imag(v(loadp)) real(irs) imag(irs) real(i(vml)) imag(i(vml))
alter ig acmag=0

* OUTP
alter io acmag=1u
ac dec 20 1k 100Meg
let vd = v(msh) - v(msl)
let vg = v(xm.g)
let irs = i(vlp) + i(vml)
wrdata master_out.dat real(vg) imag(vg) real(vd) imag(vd) real(v(outp)) imag(v(outp)) real(v(loadp)) imag(v(loadp)) real(irs) imag(irs) real(i(vml)) imag(i(vml))
alter io acmag=0

* drive input
alter vsigp acmag=0.5
alter vsign acmag=0.5
ac dec 20 1k 100Meg
let vd = v(msh) - v(msl)
let vg = v(xm.g)
let irs = i(vlp) + i(vml)
let vin = v(sigp) - v(sign)
wrdata master_in.dat real(vg) imag(vg) real(vd) imag(vd) real(vin) imag(vin) real(irs) imag(irs)
.endc
.end
