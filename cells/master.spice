* Master: DDTA, class-A output transconductor, bias sink and Rs
.subckt master AVDD VSS VINP VINN SENSE_HI SENSE_LO OUTP LOADP IBN PD PDB

* bias reference
* 10 uA unit, L=4u so the fold sinks copy it with 0.3 % matching
XNREF IBN IBN VSS VSS sg13_hv_nmos w=4u l=4u        $ VGS 1.05 V, Vov 0.48 V, vdsat 0.37 V
XNPB PB IBN VSS VSS sg13_hv_nmos w=4u l=4u
XPPB PB PB AVDD AVDD sg13_hv_pmos w=15u l=1u      $ one eighth of a tail, VSG 0.84 V
* PN feeds the NMOS-side bias branches from a diode of its own: on PB the tails' drains
* (the sense pair's common mode) would reach the sink through gate capacitance
XNPN PN IBN VSS VSS sg13_hv_nmos w=4u l=4u
XPPN PN PN AVDD AVDD sg13_hv_pmos w=15u l=1u
XPNC NC PN AVDD AVDD sg13_hv_pmos w=15u l=1u
XNNC NC NC VSS VSS sg13_hv_nmos w=1u l=4u         $ NC 1.52 V, folding nodes at 0.53 V

* cascode gates, each a replica stack at 10 uA
* The top device has the cascode's current density, and the bottom one sets the drop left
* across the device below the cascode, so the margin follows that device's own vdsat.
XNVCP VCP IBN VSS VSS sg13_hv_nmos w=4u l=4u
XPVCP VCP VCP VCPY AVDD sg13_hv_pmos w=20u l=1u   $ mirror cascode density
XPVCPB VCPY VCP AVDD AVDD sg13_hv_pmos w=1.4u l=1u  $ triode, drops 0.38 V: the mirror loads' vds
XNVCO VCO IBN VSS VSS sg13_hv_nmos w=4u l=4u
XPVCO VCO VCO VCOY AVDD sg13_hv_pmos w=4u l=0.5u  $ output cascode density
XPVCOB VCOY VCO AVDD AVDD sg13_hv_pmos w=0.8u l=1u  $ triode, drops 0.49 V: the output PMOS's vds
XPNCO NCO PN AVDD AVDD sg13_hv_pmos w=15u l=1u
XNNCO NCO NCO NCOX VSS sg13_hv_nmos w=4u l=0.5u   $ sink cascode density
XRNCO NCOX VSS VSS rppd w=0.5u l=86u                $ 45 kohm, flat with temperature, OUTN at 0.44 V
XPNOB NOB PN AVDD AVDD sg13_hv_pmos w=15u l=1u
XNNOB NOB NOB VSS VSS sg13_hv_nmos w=4u l=2u      $ a fiftieth of the sink
XNVCL VCL IBN VSS VSS sg13_hv_nmos w=4u l=4u
XPVCL VCL VCL AVDD AVDD sg13_hv_pmos w=40u l=1u  $ wide, so VCL sits 0.74 V below AVDD, about VT

* input pair, VINP and VINN
* split tails so R_deg carries no DC, 80 uA so the 25 uA peak stays under 35 %
XPT1 S1A PB AVDD AVDD sg13_hv_pmos w=120u l=1u ng=2   $ vdsat 0.18 V, 120 um2 for 0.45 % matching
XPT2 S1B PB AVDD AVDD sg13_hv_pmos w=120u l=1u ng=2
XP1A FX VINP S1A S1A sg13_hv_pmos w=240u l=1u ng=4   $ gm/ID 11.0, moderate inversion, Vov 0.10 V
XP1B FY VINN S1B S1B sg13_hv_pmos w=240u l=1u ng=4
XRD1 S1A S1B VSS rppd w=1u l=34u                      $ 9 kohm, R_deg I_T = 0.72 V

* sense pair, SENSE_HI on OUTP and SENSE_LO on LOADP
* n-well on the source, so 1.9 V on SENSE_HI still leaves 0.2 V across the tail at 3.0 V
XPT3 S2A PB AVDD AVDD sg13_hv_pmos w=120u l=1u ng=2
XPT4 S2B PB AVDD AVDD sg13_hv_pmos w=120u l=1u ng=2
XP2A FY SENSE_HI S2A S2A sg13_hv_pmos w=240u l=1u ng=4
XP2B FX SENSE_LO S2B S2B sg13_hv_pmos w=240u l=1u ng=4
XRD2 S2A S2B VSS rppd w=1u l=34u

* catch for the SENSE_HI tail
* Once OUTP climbs past the pair's range, both sense devices cut off and the loop
* latches with OUTP at AVDD. The catch then steers the stranded tail into FX, which
* reads as too much output current and turns the output PMOS off.
XPK FX VCL S2A S2A sg13_hv_pmos w=24u l=1u       $ a tenth of the sense device, gate 0.4 V above its source

* folding sinks
* 225 uA each, 352 um2 so their mismatch stays near 0.3 %
XNFX FX IBN VSS VSS sg13_hv_nmos w=88u l=4u ng=4
XNFY FY IBN VSS VSS sg13_hv_nmos w=88u l=4u ng=4
XNCX G NC FX VSS sg13_hv_nmos w=20u l=1u        $ 60 uA folding branch
XNCY DY NC FY VSS sg13_hv_nmos w=20u l=1u

* mirror load
* low-voltage cascode, diode on the FY side so that G falls when the load needs more current
XPLY MY DY AVDD AVDD sg13_hv_pmos w=80u l=2u ng=4   $ 160 um2, vdsat 0.24 V, short for a high pole at DY
XPLX MX DY AVDD AVDD sg13_hv_pmos w=80u l=2u ng=4
XPCY DY VCP MY AVDD sg13_hv_pmos w=120u l=1u ng=2   $ wide, vdsat 0.17 V under G
XPCX G VCP MX AVDD sg13_hv_pmos w=120u l=1u ng=2

* dominant pole
XCG AVDD G cap_cmim w=63u l=63u                       $ 6 pF, sets the loop crossover

* output transconductor
* 500 uA at gm/ID 6.5, strong inversion for THD
XPO OUTC G AVDD AVDD sg13_hv_pmos w=200u l=0.5u ng=4
XPOC OUTP VCO OUTC AVDD sg13_hv_pmos w=200u l=0.5u ng=4

* bias sink
* wide, so both devices fit under OUTP at its 0.83 V low
XNOC OUTP NCO OUTN VSS sg13_hv_nmos w=200u l=0.5u ng=4  $ vdsat 0.17 V
XNO OUTN NOB VSS VSS sg13_hv_nmos w=200u l=2u ng=4    $ vdsat 0.28 V

* sense resistor
XRS OUTP LOADP VSS rppd w=4u l=15.15u                 $ 1 kohm, Gdrive = 1/Rs

* power-down
XSG G PDB AVDD AVDD sg13_hv_pmos w=2u l=0.5u
XSPB PB PDB AVDD AVDD sg13_hv_pmos w=2u l=0.5u
XSPN PN PDB AVDD AVDD sg13_hv_pmos w=2u l=0.5u
XSVCP VCP PDB AVDD AVDD sg13_hv_pmos w=2u l=0.5u
XSVCL VCL PDB AVDD AVDD sg13_hv_pmos w=2u l=0.5u
XSVCO VCO PDB AVDD AVDD sg13_hv_pmos w=2u l=0.5u
XSNB IBN PD VSS VSS sg13_hv_nmos w=2u l=0.6u
XSNC NC PD VSS VSS sg13_hv_nmos w=2u l=0.6u
XSNCO NCO PD VSS VSS sg13_hv_nmos w=2u l=0.6u
XSNOB NOB PD VSS VSS sg13_hv_nmos w=2u l=0.6u

* cascode gate decoupling, 1 pF each: the replica stacks leave these gates at 10 to 60 kohm,
* and OUTP's swing reaches them through the cascodes' gate-drain capacitance
XCVCO VCO AVDD cap_cmim w=26u l=26u
XCNCO NCO VSS cap_cmim w=26u l=26u
XCVCP VCP AVDD cap_cmim w=26u l=26u
.ends master
