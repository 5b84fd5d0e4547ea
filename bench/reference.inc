* 10 uA reference from a PMOS mirror, as a bandgap would deliver it
* It comes up once AVDD passes about 1.6 V and gives way below 0.3 V at PREF. Without decoupling
* the system bench stopped at ff_cold_wcs with a time step too small at PREF.
BREF PREF 0 I = 10u * (1 + tanh((v(AVDD) - 1.6)/0.15))/2 * (1 + tanh((v(PREF) - 0.2)/0.05))/2
XPREF PREF PREF AVDD AVDD sg13_hv_pmos w=10u l=2u
XPOUT IBIAS PREF AVDD AVDD sg13_hv_pmos w=10u l=2u
CPREF PREF 0 1p
