Trim DAC: capacitance at its output, code 63, drive mode, with the bias cell
.param code=63
VAVDD AVDD 0 {vdd}

.include bench/reference.inc

XBIAS AVDD 0 IBIAS PD_H PDB_H VMID IB_M IB_S IB_C IB_D bias
VPD PD_H 0 0
VPDB PDB_H 0 {vdd}
VCAL CAL_H 0 0
VCALB CALB_H 0 {vdd}

* bits at AVDD levels
.include bench/trim_code.inc
VT5 T5 0 {bit5*vdd}
VT4 T4 0 {bit4*vdd}
VT3 T3 0 {bit3*vdd}
VT2 T2 0 {bit2*vdd}
VT1 T1 0 {bit1*vdd}
VT0 T0 0 {bit0*vdd}
VT5B T5B 0 {(1-bit5)*vdd}
VT4B T4B 0 {(1-bit4)*vdd}
VT3B T3B 0 {(1-bit3)*vdd}
VT2B T2B 0 {(1-bit2)*vdd}
VT1B T1B 0 {(1-bit1)*vdd}
VT0B T0B 0 {(1-bit0)*vdd}

* output held at VMID, where the load node sits, and driven by 1 V ac
XDAC AVDD 0 OUT T5 T4 T3 T2 T1 T0 T5B T4B T3B T2B T1B T0B CAL_H CALB_H IB_D PD_H PDB_H trim_dac
VOUT VHOLD OUT dc 0 ac 1
EHOLD VHOLD 0 VMID 0 1

.option reltol=1e-5 abstol=1e-13
.control
set wr_singlescale
set wr_vecnames
ac dec 20 100k 1Meg
* current into OUT per volt at OUT
let yout = i(vout)/v(out)
wrdata dac_cap.dat real(yout) imag(yout)
.endc
.end
