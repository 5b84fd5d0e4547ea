* Trim DAC: 6-bit offset-binary current DAC at LOADP
.subckt trim_dac AVDD VSS OUT T5 T4 T3 T2 T1 T0 T5B T4B T3B T2B T1B T0B CAL CALB IBN PD PDB

* reference diode at IBN
* IBN is also the NMOS cascode gate. It sits IR above NB, which leaves about 0.35 V across every NMOS mirror.
XR1 IBN NB VSS rppd w=0.5u l=87u                       $ 45 kohm, 0.45 V at 10 uA
XMND NB IBN ND VSS sg13_hv_nmos w=10u l=2u ng=2        $ cascode, gm/ID 9
XMNDS ND NB VSS VSS sg13_hv_nmos w=20u l=4u ng=4       $ gm/ID 8, every NMOS mirror has 2 um of width per uA

* PMOS reference, 4 units at 2.5 uA
XMNP PB IBN NP VSS sg13_hv_nmos w=2.5u l=2u
XMNPS NP NB VSS VSS sg13_hv_nmos w=5u l=4u
XMPR PR PB AVDD AVDD sg13_hv_pmos w=8u l=5u ng=4
XMPRC PB PCAS PR AVDD sg13_hv_pmos w=8u l=1u ng=4

* PMOS cascode gate, 2 units at 1.25 uA
* PCAS has its own branch because the cascode drains follow OUT. Tied into the reference
* diode, their gate-drain charge was mirrored 16 times and looked like 0.3 pF at OUT.
XMNB PCAS IBN NBB VSS sg13_hv_nmos w=1.25u l=2u
XMNBS NBB NB VSS VSS sg13_hv_nmos w=2.5u l=4u
XMPB PCAS PCAS PCB AVDD sg13_hv_pmos w=4u l=1u ng=2     $ unit cascode density
XR2 AVDD PCB VSS rppd w=0.5u l=77u b=7                 $ 320 kohm, 0.4 V across each source

* binary sources, 0.625 uA a unit
* A unit is one 2u x 5u source finger and one 2u x 1u cascode finger, so bit k has 2^k fingers.
XMP5 PS5 PB AVDD AVDD sg13_hv_pmos w=64u l=5u ng=32    $ gm/ID 6 and 10 um2 a unit, 0.6% unit matching
XMP5C PC5 PCAS PS5 AVDD sg13_hv_pmos w=64u l=1u ng=32  $ gm/ID 12
XMP4 PS4 PB AVDD AVDD sg13_hv_pmos w=32u l=5u ng=16
XMP4C PC4 PCAS PS4 AVDD sg13_hv_pmos w=32u l=1u ng=16
XMP3 PS3 PB AVDD AVDD sg13_hv_pmos w=16u l=5u ng=8
XMP3C PC3 PCAS PS3 AVDD sg13_hv_pmos w=16u l=1u ng=8
XMP2 PS2 PB AVDD AVDD sg13_hv_pmos w=8u l=5u ng=4
XMP2C PC2 PCAS PS2 AVDD sg13_hv_pmos w=8u l=1u ng=4
XMP1 PS1 PB AVDD AVDD sg13_hv_pmos w=4u l=5u ng=2
XMP1C PC1 PCAS PS1 AVDD sg13_hv_pmos w=4u l=1u ng=2
XMP0 PS0 PB AVDD AVDD sg13_hv_pmos w=2u l=5u
XMP0C PC0 PCAS PS0 AVDD sg13_hv_pmos w=2u l=1u

* steering, OUT while Tk is high
* The switches are kept small to hold OUT near 0.1 pF. At low OUT they may saturate,
* and the cascode below still sets the current.
XMS5 OUT T5B PC5 AVDD sg13_hv_pmos w=4u l=0.5u         $ drops 0.26 V at 20 uA
XMS5B VSS T5 PC5 AVDD sg13_hv_pmos w=4u l=0.5u
XMS4 OUT T4B PC4 AVDD sg13_hv_pmos w=2u l=0.5u
XMS4B VSS T4 PC4 AVDD sg13_hv_pmos w=2u l=0.5u
XMS3 OUT T3B PC3 AVDD sg13_hv_pmos w=1u l=0.5u
XMS3B VSS T3 PC3 AVDD sg13_hv_pmos w=1u l=0.5u
XMS2 OUT T2B PC2 AVDD sg13_hv_pmos w=1u l=0.5u
XMS2B VSS T2 PC2 AVDD sg13_hv_pmos w=1u l=0.5u
XMS1 OUT T1B PC1 AVDD sg13_hv_pmos w=1u l=0.5u
XMS1B VSS T1 PC1 AVDD sg13_hv_pmos w=1u l=0.5u
XMS0 OUT T0B PC0 AVDD sg13_hv_pmos w=1u l=0.5u
XMS0B VSS T0 PC0 AVDD sg13_hv_pmos w=1u l=0.5u

* fixed 32-unit sink
XMNSC OUT IBN NS VSS sg13_hv_nmos w=20u l=2u ng=4      $ L for output resistance, even fingers share the OUT drain
XMNS NS NB VSS VSS sg13_hv_nmos w=40u l=4u ng=8        $ 20 uA

* half-unit sink while CAL is high
* It is steered to AVDD rather than gated, so it does not start from a collapsed node.
XMNH NH NB VSS VSS sg13_hv_nmos w=0.625u l=4u          $ 0.3125 uA, 1/32 of the diode
XMNHC NHC IBN NH VSS sg13_hv_nmos w=0.5u l=2u
XMNHS OUT CAL NHC VSS sg13_hv_nmos w=0.5u l=0.6u
XMNHSB AVDD CALB NHC VSS sg13_hv_nmos w=0.5u l=0.6u

* power-down
XMPPD PB PDB AVDD AVDD sg13_hv_pmos w=1u l=0.5u
XMNPD NB PD VSS VSS sg13_hv_nmos w=1u l=0.6u

.ends
