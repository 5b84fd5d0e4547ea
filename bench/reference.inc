* 10 uA reference from a PMOS mirror, as a bandgap would deliver it
* It rises with AVDD and gives way smoothly below 0.3 V, so no solver step drives PREF below ground.
BREF PREF 0 I = {10u/vdd} * v(AVDD) * (1 + tanh((v(PREF) - 0.2)/0.05))/2
XPREF PREF PREF AVDD AVDD sg13_hv_pmos w=10u l=2u
XPOUT IBIAS PREF AVDD AVDD sg13_hv_pmos w=10u l=2u
