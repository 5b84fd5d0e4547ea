* Level shifter from DVDD to AVDD with forced safe state
.subckt level_up AVDD VSS DVDD IN OUT OUTB FLO FHI

* input complements on DVDD
* IN carries the 60 ps edge of a kit buffer, which on the gate of XM7 would pull out_n 0.27 V
* below VSS at ff_cold. IN drives only XM1 and XM2, and each pull-down gate has a slow stage.
* Keep XC1 and XC2 as MIM capacitors. MOS gates in their place let stack_out or DRIVE_H leave the
* rails by more than 50 mV at ff_cold.
XM1 in_n IN VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1        $ small, so IN's edge kicks in_n by only 30 mV
XM2 in_n IN DVDD DVDD sg13_hv_pmos w=1u l=0.4u ng=1         $ HV PMOS is weak at 1.08 V
XM19 in_p in_n VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1     $ weak, 2 ns edge into XC2 and XM7 at ff_cold
XM20 in_p in_n DVDD DVDD sg13_hv_pmos w=0.6u l=0.4u ng=1
XC1 in_n VSS cap_cmim w=4u l=4u                             $ 24 fF, holds in_n against IN's edge
XC2 in_p VSS cap_cmim w=4u l=4u                             $ 24 fF, holds in_p against the edge of in_n

* force complements
XM3 flo_n FLO VSS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1      $ full-swing gates, static load only
XM4 flo_n FLO AVDD AVDD sg13_hv_pmos w=1u l=0.5u ng=1
XM5 fhi_n FHI VSS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1
XM6 fhi_n FHI AVDD AVDD sg13_hv_pmos w=1u l=0.5u ng=1

* pull-downs
* an asserted force pin also opens the opposing input path, so it wins at any DVDD
XM7 stack_out in_p VSS VSS sg13_hv_nmos w=4u l=0.45u ng=2  $ VGS only 1.08 V at ss_cold, six times the latch PMOS
XM8 out_n flo_n stack_out VSS sg13_hv_nmos w=2u l=0.6u ng=1   $ gate at AVDD, drops little
XM9 stack_outb in_n VSS VSS sg13_hv_nmos w=4u l=0.45u ng=2
XM10 outb_n fhi_n stack_outb VSS sg13_hv_nmos w=2u l=0.6u ng=1
XM11 out_n FHI VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1       $ gate at AVDD against the weak latch PMOS
XM12 outb_n FLO VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1

* latch
XM13 out_n outb_n AVDD AVDD sg13_hv_pmos w=0.5u l=2u ng=1  $ weak, so the input NMOS flips it
XM14 outb_n out_n AVDD AVDD sg13_hv_pmos w=0.5u l=2u ng=1

* keeper
* When IN rises, in_n releases XM9 before in_p turns XM7 on, and the fall of out_n couples into
* outb_n through the gate of XM13. The keeper holds outb_n through that fall. It is off on the node
* being pulled down, so it never opposes XM9 or a force pin. When IN falls, XM7 still holds out_n
* while XM9 pulls outb_n down, so out_n needs no keeper.
XM21 outb_n out_n VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1    $ full-swing gate, wider adds coupling of its own

* output inverters
XM15 OUT out_n VSS VSS sg13_hv_nmos w=2u l=0.6u ng=1       $ 1 pF edge in about 6 ns
XM16 OUT out_n AVDD AVDD sg13_hv_pmos w=4u l=0.5u ng=1
XM17 OUTB outb_n VSS VSS sg13_hv_nmos w=2u l=0.6u ng=1
XM18 OUTB outb_n AVDD AVDD sg13_hv_pmos w=4u l=0.5u ng=1

* estimated wiring, 10 fF a net
* Every net of the small switching cells carries wiring. Left at its device capacitance alone, a
* net of these cells stopped the system bench with a time step too small as AVDD ramped.
XWFHI FHI VSS cparasitic c=10f
XWFLO FLO VSS cparasitic c=10f
XWIN IN VSS cparasitic c=10f
XWOUT OUT VSS cparasitic c=10f
XWOUTB OUTB VSS cparasitic c=10f
XWFHIN fhi_n VSS cparasitic c=10f
XWFLON flo_n VSS cparasitic c=10f
XWINN in_n VSS cparasitic c=10f
XWINP in_p VSS cparasitic c=10f
XWOUTN out_n VSS cparasitic c=10f
XWOUTBN outb_n VSS cparasitic c=10f
XWSTACKOUT stack_out VSS cparasitic c=10f
XWSTACKOUTB stack_outb VSS cparasitic c=10f
.ends
