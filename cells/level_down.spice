* Level shifter from AVDD to DVDD
.subckt level_down DVDD VSS IN OUT

* first inverter takes the full AVDD swing on its gates
XM1 mid IN VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1           $ full-swing gate
XM2 mid IN DVDD DVDD sg13_hv_pmos w=2u l=0.5u ng=1         $ full-swing gate, twice W for the weak HV PMOS

* output inverter
XM3 OUT mid VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1         $ DVDD swing only, drives one standard-cell input
XM4 OUT mid DVDD DVDD sg13_hv_pmos w=2u l=0.4u ng=1

* estimated wiring, 10 fF a net
* Every net of the small switching cells carries wiring. Left at its device capacitance alone, a
* net of these cells stopped the system bench with a time step too small as AVDD ramped.
XWIN IN VSS cparasitic c=10f
XWMID mid VSS cparasitic c=10f
XWOUT OUT VSS cparasitic c=10f
.ends
