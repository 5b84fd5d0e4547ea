* Driver testbench surroundings: bias, drive input, static logic, electrodes
.include cells/excitation_driver.spice

.include bench/reference.inc

* drive input sources SIGP and SIGN come from the deck, 50 ohm each
VCM VCM 0 {vdd/2}
RSIGP SIGP VINP 50
RSIGN SIGN VINN 50

* static logic through kit buffers
* cal=1 is calibration (dummy in), cal=0 is drive (electrodes in), code is the deck's trim code
VLCAL LCAL 0 {cal*dvdd}
VLDRV LDRV 0 {(1-cal)*dvdd}
VLLO LLO 0 0
.include bench/trim_code.inc
VLT5 LT5 0 {bit5*dvdd}
VLT4 LT4 0 {bit4*dvdd}
VLT3 LT3 0 {bit3*dvdd}
VLT2 LT2 0 {bit2*dvdd}
VLT1 LT1 0 {bit1*dvdd}
VLT0 LT0 0 {bit0*dvdd}
XBCAL CAL LCAL DVDD 0 sg13g2_buf_1
XBDRV DRIVE LDRV DVDD 0 sg13g2_buf_1
XBPD PD LLO DVDD 0 sg13g2_buf_1
XBT5 TRIM5 LT5 DVDD 0 sg13g2_buf_1
XBT4 TRIM4 LT4 DVDD 0 sg13g2_buf_1
XBT3 TRIM3 LT3 DVDD 0 sg13g2_buf_1
XBT2 TRIM2 LT2 DVDD 0 sg13g2_buf_1
XBT1 TRIM1 LT1 DVDD 0 sg13g2_buf_1
XBT0 TRIM0 LT0 DVDD 0 sg13g2_buf_1
CCOMP COMP 0 5f
CREADY READY 0 5f

* electrode pads and ESD, and the body's leakage, which defines the electrodes while S_E is open
CPADP ELP 0 0.5p
CPADN ELN 0 0.5p
RBODYP ELP VCM 100Meg
RBODYN ELN VCM 100Meg

* operating point from the bias plan
* The kit's PSP model has no voltage limiting, so Newton from 0 V sends every node whose devices
* all start cut off (a PMOS source under its cascode, a mirror diode fed by a current) to kilovolts.
* Each bias line, stack node, gain node and logic state therefore gets its designed voltage here.
* The supplies need one too, or the first Newton step is taken about 0 V on AVDD and DVDD.
* The common sources of the input pairs get none, because a hint there must be right to a few kT/q.
.nodeset v(avdd)={vdd} v(dvdd)={dvdd}

* bias
.nodeset v(xdut.xcore.xbias.nb)=0.82 v(xdut.xcore.xbias.pb)={vdd-0.99} v(xdut.xcore.xbias.pcas)={vdd-1.33}
.nodeset v(xdut.xcore.xbias.ps1)={vdd-0.36} v(xdut.xcore.xbias.psm)={vdd-0.36} v(xdut.xcore.xbias.pss)={vdd-0.36}
.nodeset v(xdut.xcore.xbias.psc)={vdd-0.36} v(xdut.xcore.xbias.psd)={vdd-0.36}
.nodeset v(xdut.xcore.ib_m)=1.06 v(xdut.xcore.ib_s)=1.06 v(xdut.xcore.ib_c)=0.78 v(xdut.xcore.ib_d)=1.26
.nodeset v(xdut.xcore.vmid)={0.42*vdd}

* master, on the net names of its layout
.nodeset v(xdut.xcore.xmast.pb)={vdd-0.88} v(xdut.xcore.xmast.pn)={vdd-0.88} v(xdut.xcore.xmast.vcl)={vdd-0.78}
.nodeset v(xdut.xcore.xmast.vcp)={vdd-1.36} v(xdut.xcore.xmast.vcpy)={vdd-0.39}
.nodeset v(xdut.xcore.xmast.vco)={vdd-1.59} v(xdut.xcore.xmast.vcoy)={vdd-0.5}
.nodeset v(xdut.xcore.xmast.nc)=1.54 v(xdut.xcore.xmast.nco)=1.31 v(xdut.xcore.xmast.nob)=0.95
.nodeset v(xdut.xcore.xmast.fx)=0.54 v(xdut.xcore.xmast.fy)=0.54
.nodeset v(xdut.xcore.xmast.mx)={vdd-0.38} v(xdut.xcore.xmast.my)={vdd-0.38}
.nodeset v(xdut.xcore.xmast.dy)={vdd-1.01} v(xdut.xcore.xmast.g)={vdd-0.93}

* slave
.nodeset v(xdut.xcore.xslav.pb)={vdd-1.09} v(xdut.xcore.xslav.a)=0.86 v(xdut.xcore.xslav.p)=0.86

* trim DAC, as at code 32
.nodeset v(xdut.xcore.xdac.nb)=0.82 v(xdut.xcore.xdac.pb)={vdd-1.01} v(xdut.xcore.xdac.pcas)={vdd-1.36}
.nodeset v(xdut.xcore.xdac.pr)={vdd-0.39} v(xdut.xcore.xdac.pcb)={vdd-0.39}
.nodeset v(xdut.xcore.xdac.ps5)={vdd-0.39} v(xdut.xcore.xdac.ps4)={vdd-0.39} v(xdut.xcore.xdac.ps3)={vdd-0.39}
.nodeset v(xdut.xcore.xdac.ps2)={vdd-0.39} v(xdut.xcore.xdac.ps1)={vdd-0.39} v(xdut.xcore.xdac.ps0)={vdd-0.39}
.nodeset v(xdut.xcore.xdac.pc5)=1.65 v(xdut.xcore.xdac.pc4)=1.59 v(xdut.xcore.xdac.pc3)=1.59
.nodeset v(xdut.xcore.xdac.pc2)=1.49 v(xdut.xcore.xdac.pc1)=1.43 v(xdut.xcore.xdac.pc0)=1.37

* comparator: deciding low in calibration, and in drive cut off with x held at AVDD by its leaker
.nodeset v(xdut.xcore.xcmp.mir)={vdd-0.6-0.66*cal} v(xdut.xcore.xcmp.x)={vdd-2.46*cal}
.nodeset v(xdut.xcore.xcmp.tail)={cal*(0.42*vdd-0.8)} v(xdut.xcore.xcmp.stage2)={cal*(vdd-0.07)}
.nodeset v(xdut.xcore.comp_h)={(1-cal)*vdd} v(xdut.xcore.xlcmp.mid)={cal*dvdd}

* power-on monitor released, READY high
.nodeset v(xdut.xcore.xpor.detect)=0.03 v(xdut.xcore.xpor.dvdd_ok)={vdd} v(xdut.xcore.xpor.dvdd_low)=0
.nodeset v(xdut.xcore.xpor.charge)={vdd} v(xdut.xcore.xpor.timer)={vdd} v(xdut.xcore.xpor.timed)=0
.nodeset v(xdut.xcore.hold)=0 v(xdut.xcore.holdb)={vdd} v(xdut.xcore.xlrdy.mid)=0

* level shifters: latch and input nodes, then outputs
.nodeset v(xdut.xcore.xlpd.in_n)={dvdd} v(xdut.xcore.xlpd.out_n)={vdd} v(xdut.xcore.xlpd.outb_n)=0
.nodeset v(xdut.xcore.xlcal.in_n)={(1-cal)*dvdd} v(xdut.xcore.xlcal.out_n)={(1-cal)*vdd} v(xdut.xcore.xlcal.outb_n)={cal*vdd}
.nodeset v(xdut.xcore.xldrv.in_n)={cal*dvdd} v(xdut.xcore.xldrv.out_n)={cal*vdd} v(xdut.xcore.xldrv.outb_n)={(1-cal)*vdd}
.nodeset v(xdut.xcore.xlt5.in_n)={(1-bit5)*dvdd} v(xdut.xcore.xlt5.out_n)={(1-bit5)*vdd} v(xdut.xcore.xlt5.outb_n)={bit5*vdd}
.nodeset v(xdut.xcore.xlt4.in_n)={(1-bit4)*dvdd} v(xdut.xcore.xlt4.out_n)={(1-bit4)*vdd} v(xdut.xcore.xlt4.outb_n)={bit4*vdd}
.nodeset v(xdut.xcore.xlt3.in_n)={(1-bit3)*dvdd} v(xdut.xcore.xlt3.out_n)={(1-bit3)*vdd} v(xdut.xcore.xlt3.outb_n)={bit3*vdd}
.nodeset v(xdut.xcore.xlt2.in_n)={(1-bit2)*dvdd} v(xdut.xcore.xlt2.out_n)={(1-bit2)*vdd} v(xdut.xcore.xlt2.outb_n)={bit2*vdd}
.nodeset v(xdut.xcore.xlt1.in_n)={(1-bit1)*dvdd} v(xdut.xcore.xlt1.out_n)={(1-bit1)*vdd} v(xdut.xcore.xlt1.outb_n)={bit1*vdd}
.nodeset v(xdut.xcore.xlt0.in_n)={(1-bit0)*dvdd} v(xdut.xcore.xlt0.out_n)={(1-bit0)*vdd} v(xdut.xcore.xlt0.outb_n)={bit0*vdd}
.nodeset v(xdut.xcore.pd_h)=0 v(xdut.xcore.pdb_h)={vdd}
.nodeset v(xdut.xcore.cal_h)={cal*vdd} v(xdut.xcore.calb_h)={(1-cal)*vdd}
.nodeset v(xdut.xcore.drive_h)={(1-cal)*vdd} v(xdut.xcore.driveb_h)={cal*vdd}

* Newton at ff and 3.0 V, 105 C took up to 73 iterations from these values
.option itl1=300
