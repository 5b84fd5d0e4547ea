* Level shifter from DVDD to AVDD with forced safe state
.subckt level_up AVDD VSS DVDD IN OUT OUTB FLO FHI

* input complement on DVDD
XM1 in_n IN VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1         $ gates see DVDD only, shortest L
XM2 in_n IN DVDD DVDD sg13_hv_pmos w=2u l=0.4u ng=1        $ HV PMOS is weak at 1.08 V

* force complements
XM3 flo_n FLO VSS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1      $ full-swing gates, static load only
XM4 flo_n FLO AVDD AVDD sg13_hv_pmos w=1u l=0.5u ng=1
XM5 fhi_n FHI VSS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1
XM6 fhi_n FHI AVDD AVDD sg13_hv_pmos w=1u l=0.5u ng=1

* pull-downs
* an asserted force pin also opens the opposing input path, so it wins at any DVDD
XM7 stack_out IN VSS VSS sg13_hv_nmos w=4u l=0.45u ng=2    $ VGS only 1.08 V at ss_cold, six times the latch PMOS
XM8 out_n flo_n stack_out VSS sg13_hv_nmos w=2u l=0.6u ng=1   $ gate at AVDD, drops little
XM9 stack_outb in_n VSS VSS sg13_hv_nmos w=4u l=0.45u ng=2
XM10 outb_n fhi_n stack_outb VSS sg13_hv_nmos w=2u l=0.6u ng=1
XM11 out_n FHI VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1       $ gate at AVDD against the weak latch PMOS
XM12 outb_n FLO VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1

* latch
XM13 out_n outb_n AVDD AVDD sg13_hv_pmos w=0.5u l=2u ng=1  $ weak, so the input NMOS flips it
XM14 outb_n out_n AVDD AVDD sg13_hv_pmos w=0.5u l=2u ng=1

* output inverters
XM15 OUT out_n VSS VSS sg13_hv_nmos w=2u l=0.6u ng=1       $ 1 pF edge in about 6 ns
XM16 OUT out_n AVDD AVDD sg13_hv_pmos w=4u l=0.5u ng=1
XM17 OUTB outb_n VSS VSS sg13_hv_nmos w=2u l=0.6u ng=1
XM18 OUTB outb_n AVDD AVDD sg13_hv_pmos w=4u l=0.5u ng=1
.ends
