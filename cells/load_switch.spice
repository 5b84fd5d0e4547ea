* Load switch: electrode and dummy transmission gates, dummy load
.subckt load_switch AVDD VSS VMID LOADP LOADN ELP ELN DUMP DUMN DRIVE DRIVEB CAL CALB

* S_E, electrodes
* the NMOS carries the mid-rail signal, and 2 um fingers give it the most conductance per fF
* the small PMOS only carries the signal above about 1.9 V at ss_cold
XM1 LOADP DRIVE ELP VSS sg13_hv_nmos w=96u l=0.6u ng=48      $ 94 ohm at 1.7 V ss_cold with the PMOS
XM2 LOADP DRIVEB ELP AVDD sg13_hv_pmos w=20u l=0.5u ng=4     $ small, half the conductance per fF of the NMOS
XM3 LOADN DRIVE ELN VSS sg13_hv_nmos w=96u l=0.6u ng=48
XM4 LOADN DRIVEB ELN AVDD sg13_hv_pmos w=20u l=0.5u ng=4

* S_D, dummy
XM5 LOADP CAL DUMP VSS sg13_hv_nmos w=4u l=0.6u ng=2         $ 20 uA at most, drop under 70 mV
XM6 LOADP CALB DUMP AVDD sg13_hv_pmos w=4u l=0.5u ng=1
XM7 LOADN CAL DUMN VSS sg13_hv_nmos w=4u l=0.6u ng=2
XM8 LOADN CALB DUMN AVDD sg13_hv_pmos w=4u l=0.5u ng=1

* parking while CAL is low
* A floating dummy leaves the comparator inputs and the operating point undefined. In power-down the
* dummy and both load nodes are held at VMID, so S_D closing on the first edge after release moves
* neither LOADP nor LOADN and no step couples through the open S_E into the electrodes. In drive the
* dummy goes to VSS instead, where the comparator's output is defined.
XM9 DUMP DRIVEB dmp VSS sg13_hv_nmos w=1u l=0.6u
XM10 dmp CALB VMID VSS sg13_hv_nmos w=1u l=0.6u
XM11 DUMN DRIVEB dmn VSS sg13_hv_nmos w=1u l=0.6u
XM12 dmn CALB VMID VSS sg13_hv_nmos w=1u l=0.6u

* dummy to VSS in drive
* The dummy drains through a resistor. Switched straight to VSS at the handover, DUMP and DUMN fell
* 1.5 V in a nanosecond and pulled the comparator's tail 0.14 V below VSS. The CALB switch sits on
* the dummy side, so the node between the switches is left at VMID, not at VSS, when CALB falls.
XR13 DUMP drp VSS rhigh w=0.5u l=36u                         $ 117 kohm at res_typ, DUMP falls in about 30 ns
XM13 drp CALB dsp VSS sg13_hv_nmos w=1u l=0.6u               $ full-swing gate, small beside the resistor
XM14 dsp DRIVE VSS VSS sg13_hv_nmos w=1u l=0.6u              $ full-swing gate, small
XR15 DUMN drn VSS rhigh w=0.5u l=36u                         $ as XR13
XM15 drn CALB dsn VSS sg13_hv_nmos w=1u l=0.6u               $ as XM13
XM16 dsn DRIVE VSS VSS sg13_hv_nmos w=1u l=0.6u              $ as XM14
* Both switches of a stack are open in calibration, which leaves the middle with no DC path, and
* Newton cannot place it. A weak keeper ties it to the dummy's side there. It is weak because
* DRIVE and DRIVEB overlap at the connecting edge, when it and XM14 are both on.
XM21 dsp DRIVEB drp VSS sg13_hv_nmos w=0.15u l=20u          $ weak, under 5 uA from DUMP through the 117 kohm in the overlap
XM22 dsn DRIVEB drn VSS sg13_hv_nmos w=0.15u l=20u

* load nodes at VMID in power-down
* the master and slave leave them floating while PD is high
XM17 LOADP DRIVEB lmp VSS sg13_hv_nmos w=1u l=0.6u
XM18 lmp CALB VMID VSS sg13_hv_nmos w=1u l=0.6u
XM19 LOADN DRIVEB lmn VSS sg13_hv_nmos w=1u l=0.6u
XM20 lmn CALB VMID VSS sg13_hv_nmos w=1u l=0.6u

* dummy load
XR1 DUMP DUMN VSS rhigh w=1u l=13.4u                         $ 20 kohm at res_typ
XC1 DUMP DUMN cap_cmim w=81.6u l=81.6u                       $ 10 pF, C_D
.ends
