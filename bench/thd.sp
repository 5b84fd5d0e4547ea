Excitation driver: distortion and load common mode at 100 kHz, 500 uA peak-to-peak
.param rload=1000 cal=0 code=32 fsig=100k tsig=5u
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

.include bench/headroom.inc

* replica operating points (PSP gives them sign-free: positive for either type)
.save all
.save @n.xhpo.nsg13_hv_pmos[vds] @n.xhpo.nsg13_hv_pmos[vdss]
.save @n.xhpoc.nsg13_hv_pmos[vds] @n.xhpoc.nsg13_hv_pmos[vdss]
.save @n.xhnoc.nsg13_hv_nmos[vds] @n.xhnoc.nsg13_hv_nmos[vdss]
.save @n.xhno.nsg13_hv_nmos[vds] @n.xhno.nsg13_hv_nmos[vdss]
.save @n.xhplx.nsg13_hv_pmos[vds] @n.xhplx.nsg13_hv_pmos[vdss]
.save @n.xhply.nsg13_hv_pmos[vds] @n.xhply.nsg13_hv_pmos[vdss]
.save @n.xhpk.nsg13_hv_pmos[vgs] @n.xhpk.nsg13_hv_pmos[vth]

* sense nets at VMID
.nodeset v(xdut.outp)={0.42*vdd} v(xdut.loadp)={0.42*vdd} v(xdut.loadn)={0.42*vdd}

.option method=gear reltol=1e-4 abstol=1e-10 vntol=1e-5
.control
set wr_singlescale
set wr_vecnames
* The transient starts from an operating point found by Newton from the bias plan in driver.inc.
* A step of 0 turns the transient fallback off, so one that Newton misses stops the run.
optran 1 1 1 0 10u 0

* four periods measured after 20 us of drive
tran 20n 65u 0 50n
let iload = i(vil)
let vcm = (v(elp)+v(eln))/2
* headroom: vds above vdsat, and the catch device's gate short of its threshold
let m_po = @n.xhpo.nsg13_hv_pmos[vds] - @n.xhpo.nsg13_hv_pmos[vdss]
let m_poc = @n.xhpoc.nsg13_hv_pmos[vds] - @n.xhpoc.nsg13_hv_pmos[vdss]
let m_noc = @n.xhnoc.nsg13_hv_nmos[vds] - @n.xhnoc.nsg13_hv_nmos[vdss]
let m_no = @n.xhno.nsg13_hv_nmos[vds] - @n.xhno.nsg13_hv_nmos[vdss]
let m_plx = @n.xhplx.nsg13_hv_pmos[vds] - @n.xhplx.nsg13_hv_pmos[vdss]
let m_ply = @n.xhply.nsg13_hv_pmos[vds] - @n.xhply.nsg13_hv_pmos[vdss]
let off_pk = @n.xhpk.nsg13_hv_pmos[vth] - @n.xhpk.nsg13_hv_pmos[vgs]
wrdata thd.dat iload vcm m_po m_poc m_noc m_no m_plx m_ply off_pk
.endc
.end
