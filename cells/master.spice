* Master: DDTA, class-A output transconductor, bias sink and Rs
.subckt master AVDD VSS VINP VINN SENSE_HI SENSE_LO OUTP LOADP IBN PD PDB

* bias reference
* 10 uA unit, L=4u so the fold and output sinks copy it with 0.3 % matching
XNREF IBN IBN VSS VSS sg13_hv_nmos w=4u l=4u        $ Vov 0.36 V at 10 uA
XNPB PB IBN VSS VSS sg13_hv_nmos w=4u l=4u
XPPB PB PB AVDD AVDD sg13_hv_pmos w=15u l=1u      $ one eighth of a tail
XNVCP VCP IBN VSS VSS sg13_hv_nmos w=4u l=4u
XPVCP VCP VCP AVDD AVDD sg13_hv_pmos w=2.4u l=2u  $ VSG about 1.35 V, leaves 0.35 V on the output PMOS
XPNC NC PB AVDD AVDD sg13_hv_pmos w=15u l=1u
XNNC NC NC VSS VSS sg13_hv_nmos w=1u l=4u         $ NC = VT + 0.8 V, folding nodes near 0.6 V
XNVCL VCL IBN VSS VSS sg13_hv_nmos w=4u l=4u
XPVCL VCL VCL AVDD AVDD sg13_hv_pmos w=4u l=1u      $ VCL about AVDD - 1.15 V

* input pair, VINP and VINN
* split tails so R_deg carries no DC, 80 uA so the 25 uA peak stays under 35 %
XPT1 S1A PB AVDD AVDD sg13_hv_pmos w=120u l=1u ng=6   $ Vdsat 0.16 V, 120 um2 for 0.45 % matching
XPT2 S1B PB AVDD AVDD sg13_hv_pmos w=120u l=1u ng=6
XP1A FX VINP S1A S1A sg13_hv_pmos w=240u l=1u ng=12   $ gm/ID 12.6, weak inversion for headroom
XP1B FY VINN S1B S1B sg13_hv_pmos w=240u l=1u ng=12
XRD1 S1A S1B VSS rppd w=1u l=34u                      $ 9 kohm, R_deg I_T = 0.72 V

* sense pair, SENSE_HI on OUTP and SENSE_LO on LOADP
* n-well on the source, so 1.9 V on SENSE_HI still leaves 0.2 V across the tail at 3.0 V
XPT3 S2A PB AVDD AVDD sg13_hv_pmos w=120u l=1u ng=6
XPT4 S2B PB AVDD AVDD sg13_hv_pmos w=120u l=1u ng=6
XP2A FY SENSE_HI S2A S2A sg13_hv_pmos w=240u l=1u ng=12
XP2B FX SENSE_LO S2B S2B sg13_hv_pmos w=240u l=1u ng=12
XRD2 S2A S2B VSS rppd w=1u l=34u

* catch for the SENSE_HI tail
* Once OUTP climbs past the pair's range, both sense devices cut off and the loop
* latches with OUTP at AVDD. The catch then steers the stranded tail into FX, which
* reads as too much output current and turns the output PMOS off.
XPK FX VCL S2A S2A sg13_hv_pmos w=24u l=1u ng=2       $ a tenth of the sense device, off in normal drive

* folding sinks
* 220 uA each, 352 um2 so their mismatch stays near 0.3 %
XNFX FX IBN VSS VSS sg13_hv_nmos w=88u l=4u ng=8
XNFY FY IBN VSS VSS sg13_hv_nmos w=88u l=4u ng=8
XNCX G NC FX VSS sg13_hv_nmos w=20u l=1u ng=2        $ 60 uA folding branch
XNCY DY NC FY VSS sg13_hv_nmos w=20u l=1u ng=2

* mirror load
* low-voltage cascode, diode on the FY side so that G falls when the load needs more current
XPLY MY DY AVDD AVDD sg13_hv_pmos w=60u l=3u ng=6     $ Vov 0.45 V, 180 um2
XPLX MX DY AVDD AVDD sg13_hv_pmos w=60u l=3u ng=6
XPCY DY VCP MY AVDD sg13_hv_pmos w=80u l=1u ng=8      $ wide, so MY keeps 0.5 V
XPCX G VCP MX AVDD sg13_hv_pmos w=80u l=1u ng=8

* dominant pole
XCG AVDD G cap_cmim w=63u l=63u                       $ 6 pF, sets the loop crossover
XWG G VSS cparasitic c=30f

* output transconductor
* 500 uA at gm/ID 6.6, strong inversion for THD
XPO OUTC G AVDD AVDD sg13_hv_pmos w=200u l=0.5u ng=20
XPOC OUTP VCP OUTC AVDD sg13_hv_pmos w=200u l=0.5u ng=20

* bias sink
* 50 units of the reference
XNOC OUTP NC OUTN VSS sg13_hv_nmos w=100u l=0.5u ng=10
XNO OUTN IBN VSS VSS sg13_hv_nmos w=200u l=4u ng=20

* sense resistor
XRS OUTP LOADP VSS rppd w=4u l=15.15u                 $ 1 kohm, Gdrive = 1/Rs
XWO OUTP VSS cparasitic c=50f
XWL LOADP VSS cparasitic c=50f

* power-down
XSG G PDB AVDD AVDD sg13_hv_pmos w=2u l=0.5u
XSPB PB PDB AVDD AVDD sg13_hv_pmos w=2u l=0.5u
XSVCP VCP PDB AVDD AVDD sg13_hv_pmos w=2u l=0.5u
XSVCL VCL PDB AVDD AVDD sg13_hv_pmos w=2u l=0.5u
XSNB IBN PD VSS VSS sg13_hv_nmos w=2u l=0.6u
XSNC NC PD VSS VSS sg13_hv_nmos w=2u l=0.6u
.ends master
