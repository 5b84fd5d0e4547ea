* Bias: IBIAS mirrored to four cascoded PMOS outputs, and VMID
.subckt bias AVDD VSS IBIAS PD PDB VMID IB_M IB_S IB_C IB_D

* reference diode at IBIAS
* The 30 kohm sets the NMOS cascode gate IR above NB, so MN1 and MN2 see the same VDS.
XR1 IBIAS NB VSS rppd w=0.5u l=58u                     $ 30 kohm, 0.3 V at 10 uA
XMN1C NB IBIAS NS1 VSS sg13_hv_nmos w=10u l=1u ng=2    $ gm/ID 12, cascode
XMN1 NS1 NB VSS VSS sg13_hv_nmos w=20u l=4u ng=4       $ gm/ID 8, L and area for matching

* NMOS mirror into the PMOS reference
XMN2C PCAS IBIAS NS2 VSS sg13_hv_nmos w=10u l=1u ng=2
XMN2 NS2 NB VSS VSS sg13_hv_nmos w=20u l=4u ng=4

* PMOS reference diode
* The 35 kohm puts PCAS IR below PB, which leaves about 0.35 V across each mirror PMOS.
XMP1 PS1 PB AVDD AVDD sg13_hv_pmos w=32u l=4u ng=4     $ gm/ID 6, 0.3% matching at 10 uA
XMP1C PB PCAS PS1 AVDD sg13_hv_pmos w=24u l=1u ng=2    $ gm/ID 10, cascode
XR2 PB PCAS VSS rppd w=0.5u l=68u                      $ 35 kohm, 0.35 V at 10 uA

* outputs, 10 uA each
XMPM PSM PB AVDD AVDD sg13_hv_pmos w=32u l=4u ng=4
XMPMC IB_M PCAS PSM AVDD sg13_hv_pmos w=24u l=1u ng=2
XMPS PSS PB AVDD AVDD sg13_hv_pmos w=32u l=4u ng=4
XMPSC IB_S PCAS PSS AVDD sg13_hv_pmos w=24u l=1u ng=2
XMPC PSC PB AVDD AVDD sg13_hv_pmos w=32u l=4u ng=4
XMPCC IB_C PCAS PSC AVDD sg13_hv_pmos w=24u l=1u ng=2
XMPD PSD PBD AVDD AVDD sg13_hv_pmos w=32u l=4u ng=4
XMPDC IB_D PCAS PSD AVDD sg13_hv_pmos w=24u l=1u ng=2

* slow start of the trim DAC
* IB_D comes up about 1.5 us after PD falls, once the master and slave hold the load nodes. The DAC's
* NMOS sink turns on well before its PMOS array, and released with the others it pulled LOADP and
* LOADN 0.5 V down while neither amplifier held them.
XRD PB PBD VSS rhigh w=0.5u l=100u                     $ 324 kohm at res_typ, 1 us with XCD
XCD PBD AVDD cap_cmim w=45u l=45u                      $ 3 pF

* power-down
* PD grounds NB, so the reference current flows through XR1 and XMN3 while the mirrors are off.
XMP3 PB PDB AVDD AVDD sg13_hv_pmos w=1u l=0.5u
XMN3 NB PD VSS VSS sg13_hv_nmos w=1u l=0.6u

* load common-mode reference, on in power-down
* VMID sits at 0.42 AVDD, not mid-supply, to keep OUTP inside the master sense pair range at 3.0 V
XR3 AVDD VMID VSS rhigh w=0.5u l=69.56u b=1            $ 450 kohm, with XR4 4.2 uA at 3.3 V, tau 0.77 us
XR4 VMID VSS VSS rhigh w=0.5u l=50.27u b=1
XC1 VMID VSS cap_cmim w=52u l=52u                      $ 4 pF
.ends
