* Slave: Miller two-stage amplifier holding the load common mode at VMID
.subckt slave AVDD VSS SNSP SNSN LOADN VMID IBN PD PDB

* bias
XNREF IBN IBN VSS VSS sg13_hv_nmos w=4u l=4u        $ 10 uA unit
XNPB PB IBN VSS VSS sg13_hv_nmos w=4u l=4u
XPPB PB PB AVDD AVDD sg13_hv_pmos w=8u l=2u         $ 10 uA, tails and output source copy it

* differential-difference input
* SNSP and SNSN devices drain into P, the two VMID devices into A,
* so A - P follows the mean of the sense pins against VMID
XPTA1 SA1 PB AVDD AVDD sg13_hv_pmos w=12u l=2u      $ 15 uA split tails
XPTA2 SA2 PB AVDD AVDD sg13_hv_pmos w=12u l=2u
XPTB1 SB1 PB AVDD AVDD sg13_hv_pmos w=12u l=2u
XPTB2 SB2 PB AVDD AVDD sg13_hv_pmos w=12u l=2u
XPA1 P SNSP SA1 SA1 sg13_hv_pmos w=60u l=1u ng=4     $ gm/ID 12, n-well on source
XPA2 A VMID SA2 SA2 sg13_hv_pmos w=60u l=1u ng=4
XPB1 P SNSN SB1 SB1 sg13_hv_pmos w=60u l=1u ng=4
XPB2 A VMID SB2 SB2 sg13_hv_pmos w=60u l=1u ng=4
XRA SA1 SA2 VSS rhigh w=1u l=40u                    $ 59 kohm, +-0.3 V stays under 35 % of the tail
XRB SB1 SB2 VSS rhigh w=1u l=40u

* mirror load
* same current density as the output device, so A sits at its VGS with no systematic offset
XNP P P VSS VSS sg13_hv_nmos w=12u l=1u ng=4       $ four fingers, interdigitated with XNQ
XNQ A P VSS VSS sg13_hv_nmos w=12u l=1u ng=4

* class-A output
* 350 uA covers the 250 uA peak signal current
XPO LOADN PB AVDD AVDD sg13_hv_pmos w=280u l=2u ng=14    $ 35 units
XNO LOADN A VSS VSS sg13_hv_nmos w=140u l=1u ng=14       $ gm/ID 8

* Miller compensation
XCC CZ LOADN cap_cmim w=26u l=26u                   $ 1 pF
XRZ A CZ VSS rppd w=1u l=4u                         $ 1.1 kohm, three times 1/gm of XNO, zero in the left half-plane

* power-down
* XSA lets A go about 0.5 us after PD falls, once the tails carry current. Released with PD, A had
* nothing to hold it while the load nodes moved at start-up, and XCC pulled it 0.36 V below VSS.
XSA A pds VSS VSS sg13_hv_nmos w=2u l=0.6u
XRS PD pds VSS rhigh w=0.5u l=100u                  $ 324 kohm at res_typ, 0.32 us with XCS
XCS pds VSS cap_cmim w=26u l=26u                    $ 1 pF
XSPB PB PDB AVDD AVDD sg13_hv_pmos w=2u l=0.5u
XSNB IBN PD VSS VSS sg13_hv_nmos w=2u l=0.6u

* IBN decoupling
* IBN floats at VSS until the bias sources into it, and PCAS falling in the bias kicked it 0.12 V
* below VSS through the output cascode.
XCN IBN VSS cap_cmim w=14u l=14u                    $ 0.29 pF, starts the slave 45 ns later
.ends slave
