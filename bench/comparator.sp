Comparator: input offset at the dummy's common mode, with the bias cell
VAVDD AVDD 0 {vdd}

.include bench/reference.inc

XBIAS AVDD 0 IBIAS PD_H PDB_H VMID IB_M IB_S IB_C IB_D bias
VPD PD_H 0 0
VPDB PDB_H 0 {vdd}

* INN at VMID, INP swept across it
XCMP AVDD 0 INP VMID OUT IB_C PD_H PDB_H comparator
VDIFF INP VMID 0

.option reltol=1e-5
.control
set wr_singlescale
set wr_vecnames
dc VDIFF -20m 20m 0.05m
wrdata comparator.dat v(out) v(avdd)
.endc
.end
