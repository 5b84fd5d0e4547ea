Drawn master
============

The master (DDTA, output transconductor, bias sink, Rs and the 6 pF capacitor at G) is the one drawn
cell of the driver. ``layout/master.py`` places the kit's PCells in rows and joins them with
straight metal by gdstk. There is no router. ``make layout`` writes ``build/layout/master.gds`` and
signs it off with ``signoff/master.toml``, and the configuration ``signoff/excitationdriver.toml``
gives the master its layout, so every driver testbench simulates the extracted master.

The cell is 341.2 um wide and 411.3 um high (140,348 um2).

Floorplan
---------

Matching sets the floorplan. Six rows of devices are stacked between the VSS rail at the bottom and
the AVDD rail at the top. Each row is a set of PCells on a common baseline, with its Metal2 tracks
above and below (gate nets under the row, source and drain nets over it). Devices that must match
are centred on a common vertical line, so the pairs, their tails and their degeneration resistors
share one centre line and the sinks, loads and cascodes of the folding branches share another.

.. list-table::
   :header-rows: 1
   :widths: 14 40 46

   * - Row, from VSS up
     - Devices
     - Arrangement
   * - sinks
     - XNFX, XNFY, XNO
     - Folding sinks interdigitated (AABBBBAA) with a dummy finger on VSS at each end. XNO in four
       fingers on the output line.
   * - cascodes
     - XNCX, XNCY, XNOC, bias and power-down NMOS
     - Folding cascodes beside each other on the folding line, XNOC on the output line, the small
       devices in the free space.
   * - loads
     - XPCY, XPLY, XPLX, XPCX, XPO, XPOC, bias and power-down PMOS
     - Mirror loads interdigitated (AABBBBAA) with dummies on AVDD, their cascodes at each side.
       The output PMOS and its cascode share one PCell (ABBAABBA), so OUTC never leaves the
       diffusion.
   * - resistors
     - XRD1, XRD2, XRNCO
     - Each degeneration resistor lies on its pair's centre line.
   * - pairs
     - XP1A, XP1B, XP2A, XP2B, XPK
     - Common-centroid: the B device in four fingers in the middle, the A device split into two
       halves of two fingers at its sides, and a dummy finger at each outer end.
   * - tails
     - XPT1 to XPT4, bias PMOS
     - Split tails as ABBA pairs, each on its pair's centre line.

Every PMOS block has an n-well of its own with its ntap inside it. A pair device's well is tied to
its own source, so 1.9 V on SENSE_HI still leaves 0.2 V across its tail at 3.0 V. The two halves of
XP1A (and of XP2A) therefore sit in separate wells, 2 um from XP1B's well, and are joined in Metal2
by the source track of the pair row, which takes their sources, ntaps and dummy fingers. Every dummy
finger is tied to its block's bulk net and drops out in LVS.

A ptap strip on VSS runs over every row, and the pair row is closed into a ring by ptap
columns at both of its ends. A Metal3 column on the left joins each net that has tracks in more than
one row, and AVDD and VSS have 2 um columns there.

The output current path stays on the right. The OUTP track of the loads row runs out to a 2 um
Metal3 column and on to Rs, which stands upright beside it with its upper end on that track. The
MIM capacitors (XCG, then XCVCP, XCVCO and XCNCO) are stacked under the AVDD rail at the right edge,
each plate carried in Metal5 to its net's column.

Pins
----

Every pin is a Metal2 label in the top cell.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Pin
     - Place
   * - AVDD, VSS
     - 4 um rails along the top and bottom edges
   * - VINP, VINN, IBN, PD, PDB
     - Left edge, on their tracks
   * - OUTP, SENSE_HI
     - Upper end of Rs, side by side
   * - LOADP, SENSE_LO
     - Lower end of Rs, LOADP on a 4 um pad for the 760 uA peak

SENSE_HI and SENSE_LO are nets of their own inside the cell, because the loop testbench breaks the
loop at the sense pins and LVS compares four separate ports. The level above joins SENSE_HI to OUTP
and SENSE_LO to LOADP at their pins, so that join is the Kelvin point and no load current flows
between a sense pin and Rs.

Sign-off
--------

``signoff run signoff/master.toml`` gave SIGNOFF PASS with these results. Every figure in it is
from the extracted master.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Check
     - Result
   * - DRC
     - No violation in the kit's KLayout deck (density and antenna rules are not run)
   * - LVS
     - 58 devices and 11 ports match
   * - Extraction
     - 2285 fF of wiring capacitance (capacitance only)
   * - master_phase
     - 2.20 deg at tt, 2.17 deg at ss_cold, 2.78 deg at ss_hot, 1.77 deg at ff_cold, on the
       extracted master into 1 kohm
   * - Layout fault
     - ``tests/faults/split_pair_track.patch`` is caught by LVS

The extracted netlist (``signoff extract signoff/master.toml master``, which writes
``build/extracted/master.spice``) holds 108 devices: 100 MOS fingers (67 PMOS and 33 NMOS, of which 8
are dummy fingers with every terminal on one net), 4 rppd resistors and 4 MIM capacitors, with 342
wiring capacitors. G, VCO, VCP and NCO each get 150 to 175 fF of it, against the 30 fF that
the schematic estimated for G before the master was drawn. A search of that netlist for ``untied_substrate`` found no
match.

The driver's configuration does not simulate that netlist as Magic writes it. ``make`` runs
``scripts/merge_fingers.py`` on it, which joins the fingers of each device (same four nets, same
length) into one device with its widths, areas and perimeters summed, drops the shorted dummies
and keeps every wiring capacitor. The result, ``build/extracted/master_merged.spice``, holds the
schematic's 50 MOS devices with all of Magic's capacitance, and the configuration names it by its
``extracted`` key. On the system testbench it ran 10 % faster than Magic's netlist (109 s against
121 s of one core at tt, both runs side by side on the deck before the clock buffers).

The planted fault leaves out the piece of the S1A track that crosses XP1B, so the right half of
XP1A keeps its drain and gate but its source, well and dummy join nothing else. DRC still passes
on the patched layout, and LVS reports one more PMOS and one more net in the layout than in the
schematic.

Testbench figures at tt
-----------------------

Each figure below comes from one run at tt (3.3 V, 27 C) with the other leaf cells as schematics.
The extracted column was made by
``signoff sim -j 1 signoff/excitationdriver.toml BENCH --corner tt --out build/x_BENCH`` and the
schematic column by the same command with ``--schematic`` (and ``build/s_BENCH``). The master's schematic no longer carries
the estimated wire loads it had before it was drawn, so the schematic column has none. The limits
are in the Results table of the README.

.. list-table::
   :header-rows: 1
   :widths: 14 46 20 20

   * - Testbench
     - Figure
     - Extracted
     - Schematic
   * - ac
     - Flatness, 10 kHz to 500 kHz, 100 ohm
     - 0.0233 %
     - 0.0165 %
   * - ac
     - Flatness, 1 kohm
     - 0.0138 %
     - 0.0088 %
   * - ac
     - Phase at 500 kHz, 100 ohm
     - 2.09 deg
     - 2.06 deg
   * - ac
     - Phase at 500 kHz, 1 kohm
     - 2.20 deg
     - 2.17 deg
   * - zout
     - Output impedance at 10 kHz
     - 23.0 Mohm
     - 23.3 Mohm
   * - zout
     - Output impedance at 500 kHz
     - 465 kohm
     - 472 kohm
   * - thd
     - THD at 100 kHz, 100 ohm
     - -59.32 dB
     - -59.43 dB
   * - thd
     - THD at 100 kHz, 1 kohm
     - -59.16 dB
     - -59.28 dB
   * - thd
     - Load common mode, 1 kohm
     - 7.02 mV
     - 7.02 mV
   * - thd
     - Headroom, worst of 100 ohm and 1 kohm
     - 130.4 mV
     - 130.4 mV
   * - thd
     - Catch device margin, worst of 100 ohm and 1 kohm
     - 703 mV
     - 703 mV
   * - loop
     - Master phase margin, drive, worst of 100 ohm and 1 kohm
     - 77.1 deg
     - 73.5 deg
   * - loop
     - Master phase margin, calibration
     - 77.5 deg
     - 72.3 deg
   * - loop
     - Slave phase margin, drive, worst of 100 ohm and 1 kohm
     - 82.9 deg
     - 83.3 deg
   * - loop
     - Slave phase margin, calibration
     - 85.3 deg
     - 85.7 deg
   * - powerup
     - Peak electrode current, AVDD up before DVDD, enable high
     - 0.61 uA
     - 0.73 uA
   * - powerup
     - READY high, from the start of the AVDD ramp
     - 27.75 us
     - 27.75 us
   * - powerup
     - Highest level-shifted DRIVE while READY is low
     - 52 mV
     - 61 mV

The system testbench has not been run on the extracted master yet.

Picture
-------

.. image:: master_layout.png
   :alt: Layout of the master, VSS rail at the bottom, capacitors at the top right

The picture is generated by ``make layout-png`` (``layout/png.py`` on the GDS that
``layout/master.py`` writes), 640 pixels wide. Make it again after a change to the layout.
