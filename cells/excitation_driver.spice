* Excitation driver: top of the analog IP, included after the leaf cells

* core with open sense pins, for the loop bench
.subckt excitation_core AVDD VSS DVDD IBIAS VINP VINN ELP ELN
+ TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CAL DRIVE PD COMP READY
+ OUTP LOADP LOADN MSH MSL SSP SSN

* supply monitor
XPOR AVDD VSS DVDD HOLD HOLDB por

* level shifters
* The monitor forces PD_H high, CAL_H and DRIVE_H low and the code to 100000
XLPD AVDD VSS DVDD PD PD_H PDB_H VSS HOLD level_up
XLCAL AVDD VSS DVDD CAL CAL_H CALB_H HOLD VSS level_up
XLDRV AVDD VSS DVDD DRIVE DRIVE_H DRIVEB_H HOLD VSS level_up
XLT5 AVDD VSS DVDD TRIM5 T5_H T5B_H VSS HOLD level_up
XLT4 AVDD VSS DVDD TRIM4 T4_H T4B_H HOLD VSS level_up
XLT3 AVDD VSS DVDD TRIM3 T3_H T3B_H HOLD VSS level_up
XLT2 AVDD VSS DVDD TRIM2 T2_H T2B_H HOLD VSS level_up
XLT1 AVDD VSS DVDD TRIM1 T1_H T1B_H HOLD VSS level_up
XLT0 AVDD VSS DVDD TRIM0 T0_H T0B_H HOLD VSS level_up
XLCMP DVDD VSS COMP_H COMP level_down
XLRDY DVDD VSS HOLDB READY level_down

* analog blocks
XBIAS AVDD VSS IBIAS PD_H PDB_H VMID IB_M IB_S IB_C IB_D bias
XMAST AVDD VSS VINP VINN MSH MSL OUTP LOADP IB_M PD_H PDB_H master
XSLAV AVDD VSS SSP SSN LOADN VMID IB_S PD_H PDB_H slave
XDAC AVDD VSS LOADP T5_H T4_H T3_H T2_H T1_H T0_H
+ T5B_H T4B_H T3B_H T2B_H T1B_H T0B_H CAL_H CALB_H IB_D PD_H PDB_H trim_dac
XCMP AVDD VSS DUMP DUMN COMP_H IB_C PD_H PDB_H comparator
XSW AVDD VSS VMID LOADP LOADN ELP ELN DUMP DUMN DRIVE_H DRIVEB_H CAL_H CALB_H load_switch

* wiring between blocks
XWLP LOADP VSS cparasitic c=60f
XWLN LOADN VSS cparasitic c=60f
XWOP OUTP VSS cparasitic c=30f
.ends excitation_core

* the IP: sense pins joined at the nodes that they read
.subckt excitation_driver AVDD VSS DVDD IBIAS VINP VINN ELP ELN
+ TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CAL DRIVE PD COMP READY
XCORE AVDD VSS DVDD IBIAS VINP VINN ELP ELN
+ TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CAL DRIVE PD COMP READY
+ OUTP LOADP LOADN OUTP LOADP LOADP LOADN excitation_core
.ends excitation_driver
