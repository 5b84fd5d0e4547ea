* Power-on monitor: holds the level shifters while DVDD is low
.subckt por AVDD VSS DVDD HOLD HOLDB

* DVDD detector
* the always-on stack sets about 0.75 uA, so detect falls once DVDD passes about 0.8 V
XM1 pullup1 VSS AVDD AVDD sg13_hv_pmos w=0.3u l=10u ng=1       $ four in series for 0.5 to 1.2 uA
XM2 pullup2 VSS pullup1 AVDD sg13_hv_pmos w=0.3u l=10u ng=1
XM3 pullup3 VSS pullup2 AVDD sg13_hv_pmos w=0.3u l=10u ng=1
XM4 detect VSS pullup3 AVDD sg13_hv_pmos w=0.3u l=10u ng=1
XM5 detect DVDD VSS VSS sg13_hv_nmos w=1.5u l=4u ng=1          $ 0.5 uA/um at the trip, moderate inversion

* sharpen
XM6 dvdd_ok detect VSS VSS sg13_hv_nmos w=0.5u l=4u ng=1       $ long, detect can rest near mid-rail
XM7 dvdd_ok detect AVDD AVDD sg13_hv_pmos w=0.5u l=4u ng=1
XM8 dvdd_low dvdd_ok VSS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1   $ full-swing gates, light load
XM9 dvdd_low dvdd_ok AVDD AVDD sg13_hv_pmos w=1u l=0.5u ng=1

* release delay
* an RC, not a current source, so the delay does not move with AVDD
XM10 charge dvdd_low AVDD AVDD sg13_hv_pmos w=1u l=0.5u ng=1   $ switch only
XR1 charge timer VSS rhigh w=0.5u l=680u                       $ 2.2 Mohm at res_typ, folded in layout
XM11 timer dvdd_low VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1      $ empties the timer within a dip
XC1 timer VSS cap_cmim w=50u l=50u                             $ 3.8 pF, 3.3 to 7.3 us over the corners

* outputs
XM12 timed timer VSS VSS sg13_hv_nmos w=0.5u l=4u ng=1         $ long, timer ramps slowly
XM13 timed timer AVDD AVDD sg13_hv_pmos w=0.5u l=4u ng=1
XM14 HOLDB timed VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1         $ full-swing gates, drives level_down
XM15 HOLDB timed AVDD AVDD sg13_hv_pmos w=2u l=0.5u ng=1
XM16 HOLD HOLDB VSS VSS sg13_hv_nmos w=2u l=0.6u ng=1          $ nine force inputs and wiring
XM17 HOLD HOLDB AVDD AVDD sg13_hv_pmos w=4u l=0.5u ng=1

* estimated wiring, 10 fF a net
* Every net of the small switching cells carries wiring. Left at its device capacitance alone, a
* net of these cells stopped the system bench with a time step too small as AVDD ramped.
XWHOLD HOLD VSS cparasitic c=10f
XWHOLDB HOLDB VSS cparasitic c=10f
XWCHARGE charge VSS cparasitic c=10f
XWDETECT detect VSS cparasitic c=10f
XWDVDDLOW dvdd_low VSS cparasitic c=10f
XWDVDDOK dvdd_ok VSS cparasitic c=10f
XWPULLUP1 pullup1 VSS cparasitic c=10f
XWPULLUP2 pullup2 VSS cparasitic c=10f
XWPULLUP3 pullup3 VSS cparasitic c=10f
XWTIMED timed VSS cparasitic c=10f
XWTIMER timer VSS cparasitic c=10f
.ends
