Model bench: the load node without the master, current injected at LOADP in drive
.include bench/reference.inc
VAVDD AVDD 0 {vdd}

* level-shifted controls held at the drive state, code 32
VH HI 0 {vdd}
VL LO 0 0

XBIAS AVDD 0 IBIAS LO HI VMID IB_M IB_S IB_C IB_D bias
RIBM IB_M 0 100k
XSLAV AVDD 0 LOADP LOADN LOADN VMID IB_S LO HI slave
XDAC AVDD 0 LOADP HI LO LO LO LO LO LO HI HI HI HI HI LO HI IB_D LO HI trim_dac
XCMP AVDD 0 DUMP DUMN CMP IB_C LO HI comparator
XSW AVDD 0 VMID LOADP LOADN ELP ELN DUMP DUMN HI LO LO HI load_switch
XWLP LOADP 0 cparasitic c=60f
XWLN LOADN 0 cparasitic c=60f
CCMP CMP 0 5f

* pads, body and the 1 kohm load
VCM VCM 0 {vdd/2}
CPADP ELP 0 0.5p
* the ELN pad is read on its own for the output impedance, outside the slave loop
VPN ELN PADN 0
CPADN PADN 0 0.5p
RBODYP ELP VCM 100Meg
RBODYN ELN VCM 100Meg
VIL ELP ELA 0
RL ELA ELN 1000

IINJ 0 LOADP dc 0 ac 1u

* operating point from the bias plan, as in driver.inc, in drive at code 32
.nodeset v(avdd)={vdd} v(vmid)={0.42*vdd} v(loadp)={0.42*vdd} v(loadn)={0.42*vdd}
.nodeset v(xbias.nb)=0.82 v(xbias.pb)={vdd-0.99} v(xbias.pcas)={vdd-1.33}
.nodeset v(xbias.ps1)={vdd-0.36} v(xbias.psm)={vdd-0.36} v(xbias.pss)={vdd-0.36}
.nodeset v(xbias.psc)={vdd-0.36} v(xbias.psd)={vdd-0.36}
.nodeset v(ib_m)=1.0 v(ib_s)=1.06 v(ib_c)=0.78 v(ib_d)=1.26
.nodeset v(xslav.pb)={vdd-1.09} v(xslav.a)=0.86 v(xslav.p)=0.86
.nodeset v(xdac.nb)=0.82 v(xdac.pb)={vdd-1.01} v(xdac.pcas)={vdd-1.36}
.nodeset v(xdac.pr)={vdd-0.39} v(xdac.pcb)={vdd-0.39}
.nodeset v(xdac.ps5)={vdd-0.39} v(xdac.ps4)={vdd-0.39} v(xdac.ps3)={vdd-0.39}
.nodeset v(xdac.ps2)={vdd-0.39} v(xdac.ps1)={vdd-0.39} v(xdac.ps0)={vdd-0.39}
.nodeset v(xdac.pc5)=1.65 v(xdac.pc4)=1.59 v(xdac.pc3)=1.59
.nodeset v(xdac.pc2)=1.49 v(xdac.pc1)=1.43 v(xdac.pc0)=1.37
.nodeset v(xcmp.mir)={vdd-0.6} v(xcmp.x)={vdd} v(xcmp.tail)=0 v(xcmp.stage2)=0 v(cmp)={vdd}
.option itl1=300

.option method=gear reltol=1e-4 abstol=1e-10 vntol=1e-5
.control
* Newton starts from the bias plan above. A step of 0 turns the transient fallback off, so an
* operating point that Newton misses stops the run with ngspice's error.
optran 1 1 1 0 10u 0
set wr_singlescale
set wr_vecnames
ac dec 20 1k 100Meg
let iload = i(vil)
let ipadn = i(vpn)
wrdata shunt.dat real(v(loadp)) imag(v(loadp)) real(iload) imag(iload) real(v(eln)) imag(v(eln)) real(ipadn) imag(ipadn)
.endc
.end
