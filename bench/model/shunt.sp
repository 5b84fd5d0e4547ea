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

.option method=gear reltol=1e-4 abstol=1e-10 vntol=1e-5
.control
optran 0 0 0 10n 30u 0
set wr_singlescale
set wr_vecnames
ac dec 20 1k 100Meg
let iload = i(vil)
let ipadn = i(vpn)
wrdata shunt.dat real(v(loadp)) imag(v(loadp)) real(iload) imag(iload) real(v(eln)) imag(v(eln)) real(ipadn) imag(ipadn)
.endc
.end
