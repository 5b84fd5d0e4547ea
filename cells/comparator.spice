* Comparator: two-stage open-loop, NMOS input pair
.subckt comparator AVDD VSS INP INN OUT IBN PD PDB

* bias mirror
XMB IBN IBN VSS VSS sg13_hv_nmos w=16u l=2u ng=4           $ 10 uA diode, VDSsat 0.18 V
XMT tail IBN VSS VSS sg13_hv_nmos w=16u l=2u ng=4          $ 10 uA tail, in saturation down to CM 0.96 V at ss_cold

* input pair and mirror load
* INP sits on the diode side, so x rises when INP is above INN
XM1 mir INP tail VSS sg13_hv_nmos w=64u l=3.5u ng=8        $ 224 um2 for 0.66 mV sigma, gm/ID 17
XM2 x INN tail VSS sg13_hv_nmos w=64u l=3.5u ng=8
XM3 mir mir AVDD AVDD sg13_hv_pmos w=6u l=6u ng=1          $ gm/ID 3, so the load adds 0.2 mV sigma
XM4 x mir AVDD AVDD sg13_hv_pmos w=6u l=6u ng=1

* second stage
XM5 stage2 x AVDD AVDD sg13_hv_pmos w=4u l=2u ng=1         $ twice the load W/L, light on x
XM6 stage2 IBN VSS VSS sg13_hv_nmos w=16u l=2u ng=4         $ 11 uA sink

* output inverter
XM7 OUT stage2 VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1       $ full-swing gate, drives level_down only
XM8 OUT stage2 AVDD AVDD sg13_hv_pmos w=2u l=0.5u ng=1

* power-down
* the bias cell stops sourcing into IBN while PD is high, so the clamp never fights it
* XMP2 pulls x low, so XM5 holds stage2 at AVDD and OUT low. A switch on stage2 itself left the node
* floating at release, and it rose 0.3 V above AVDD until the bias came up. The clamp is a PMOS, so
* x rests a threshold above VSS and the release edge kicks it up, never below VSS.
XMP1 IBN PD VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1          $ full-swing gate, holds a leakage node
XMP2 x PDB VSS AVDD sg13_hv_pmos w=1u l=0.5u ng=1

* drive-mode leaker
* In drive the dummy parks both inputs at VSS, which cuts the pair off and left mir and x to
* leakage. The leaker draws a few nA through XM3, so XM4 holds x at AVDD, stage 2 low and OUT high.
XML mir IBN VSS VSS sg13_hv_nmos w=0.15u l=40u ng=1     $ 3 nA at tt, 0.04 mV of input offset
.ends
