* Level shifter from AVDD to DVDD
.subckt level_down DVDD VSS IN OUT

* first inverter takes the full AVDD swing on its gates
* The comparator's output can fall from AVDD in under a nanosecond. XM1 turning off and XM2 turning
* on then both draw charge from mid, which went 71 mV below VSS at ff_cold with devices twice this
* size and no capacitor on mid. The cell's delay is now up to 17 ns (ss_cold).
XM1 mid IN VSS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1         $ full-swing gate, little channel charge
XM2 mid IN DVDD DVDD sg13_hv_pmos w=1u l=0.5u ng=1         $ full-swing gate, twice W for the weak HV PMOS
XCM mid VSS cap_cmim w=6u l=6u                             $ 53 fF

* output inverter
* XCO holds OUT while the fall of mid couples through XM3 and XM4, which took OUT 57 mV below VSS.
XM3 OUT mid VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1         $ DVDD swing only, drives one standard-cell input
XM4 OUT mid DVDD DVDD sg13_hv_pmos w=2u l=0.4u ng=1
XCO OUT VSS cap_cmim w=4u l=4u                             $ 24 fF

* estimated wiring, 10 fF a net
* Every net of the small switching cells carries wiring. Left at its device capacitance alone, a
* net of these cells stopped the system bench with a time step too small as AVDD ramped.
XWIN IN VSS cparasitic c=10f
XWMID mid VSS cparasitic c=10f
XWOUT OUT VSS cparasitic c=10f
.ends
