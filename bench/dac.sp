Trim DAC: output current at every code, drive mode, with the bias cell
.param cal=0
VAVDD AVDD 0 {vdd}

.include bench/reference.inc

XBIAS AVDD 0 IBIAS PD_H PDB_H VMID IB_M IB_S IB_C IB_D bias
VPD PD_H 0 0
VPDB PDB_H 0 {vdd}
VCAL CAL_H 0 {cal*vdd}
VCALB CALB_H 0 {(1-cal)*vdd}

* code from one swept source, each bit and its complement at AVDD levels
* The bits are whole-valued steps of the sweep, so every point is an ordinary operating point.
VCODE CODE 0 0
BT5 T5 0 V = {vdd} * (floor(v(CODE)/32 + 1/128) - 2*floor(v(CODE)/64 + 1/256))
BT4 T4 0 V = {vdd} * (floor(v(CODE)/16 + 1/128) - 2*floor(v(CODE)/32 + 1/256))
BT3 T3 0 V = {vdd} * (floor(v(CODE)/8 + 1/128) - 2*floor(v(CODE)/16 + 1/256))
BT2 T2 0 V = {vdd} * (floor(v(CODE)/4 + 1/128) - 2*floor(v(CODE)/8 + 1/256))
BT1 T1 0 V = {vdd} * (floor(v(CODE)/2 + 1/128) - 2*floor(v(CODE)/4 + 1/256))
BT0 T0 0 V = {vdd} * (floor(v(CODE) + 1/128) - 2*floor(v(CODE)/2 + 1/256))
BT5B T5B 0 V = {vdd} - v(T5)
BT4B T4B 0 V = {vdd} - v(T4)
BT3B T3B 0 V = {vdd} - v(T3)
BT2B T2B 0 V = {vdd} - v(T2)
BT1B T1B 0 V = {vdd} - v(T1)
BT0B T0B 0 V = {vdd} - v(T0)

* output held at VMID, where the load node sits
XDAC AVDD 0 OUT T5 T4 T3 T2 T1 T0 T5B T4B T3B T2B T1B T0B CAL_H CALB_H IB_D PD_H PDB_H trim_dac
VOUT OUT VHOLD 0
EHOLD VHOLD 0 VMID 0 1

.option reltol=1e-5 abstol=1e-13
.control
set wr_singlescale
set wr_vecnames
dc VCODE 0 63 1
let iout = i(vout)
wrdata dac.dat iout
.endc
.end
