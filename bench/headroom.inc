* Headroom probes for the thd bench.
* Each output-stage device, mirror load and the catch device has a replica here with the
* same size, its four terminals copied from the driver's nodes by unity-gain sources.
* The replica therefore has the device's own vds, vdsat and vth, and draws its current
* from the sources, not from the driver. This reads the same on the schematic and on an
* extracted master whose internal nets keep their names (OUTC, OUTN, MX, MY, DY, G,
* VCO, NCO, NOB, VCL, S2A, FX).

* driver nodes: master ports at the driver level, master internals one level down
EHOUTP HOUTP 0 xdut.outp 0 1
EHOUTC HOUTC 0 xdut.xcore.xmast.outc 0 1
EHOUTN HOUTN 0 xdut.xcore.xmast.outn 0 1
EHG HG 0 xdut.xcore.xmast.g 0 1
EHVCO HVCO 0 xdut.xcore.xmast.vco 0 1
EHNCO HNCO 0 xdut.xcore.xmast.nco 0 1
EHNOB HNOB 0 xdut.xcore.xmast.nob 0 1
EHMX HMX 0 xdut.xcore.xmast.mx 0 1
EHMY HMY 0 xdut.xcore.xmast.my 0 1
EHDY HDY 0 xdut.xcore.xmast.dy 0 1
EHVCL HVCL 0 xdut.xcore.xmast.vcl 0 1
EHS2A HS2A 0 xdut.xcore.xmast.s2a 0 1
EHFX HFX 0 xdut.xcore.xmast.fx 0 1

* replicas, sizes as in the master
XHPO HOUTC HG AVDD AVDD sg13_hv_pmos w=200u l=0.5u ng=4
XHPOC HOUTP HVCO HOUTC AVDD sg13_hv_pmos w=200u l=0.5u ng=4
XHNOC HOUTP HNCO HOUTN 0 sg13_hv_nmos w=200u l=0.5u ng=4
XHNO HOUTN HNOB 0 0 sg13_hv_nmos w=200u l=2u ng=4
XHPLX HMX HDY AVDD AVDD sg13_hv_pmos w=80u l=2u ng=4
XHPLY HMY HDY AVDD AVDD sg13_hv_pmos w=80u l=2u ng=4
XHPK HFX HVCL HS2A HS2A sg13_hv_pmos w=24u l=1u
