Drawn cells
===========

Three cells of the driver are drawn: the master, the slave and the trim DAC. Each has a short
gdstk script in ``layout/`` that reads as its floorplan. The kit's PCells are placed in rows and
joined with straight metal, and there is no router. The drawing steps that every cell uses (a
PCell made from its schematic line, rectangles, via arrays, the rows with their Metal2 tracks and
Metal3 columns, the ptap strips and the MIM capacitors carried up to their columns) live in
``layout/primitives.py``, and each script adds the steps special to its cell.

``make layout`` writes ``build/layout/CELL.gds`` for each cell and signs it off with
``signoff/CELL.toml``. The configuration ``signoff/excitationdriver.toml`` gives all three cells
their layout and their merged extraction, so every driver testbench simulates the extracted cells
and the other six as schematics with estimated wire loads. In each cell's own configuration the
other two drawn cells stand as their merged extractions.

Master
------

The master (DDTA, output transconductor, bias sink, Rs and the 6 pF capacitor at G) is drawn by
``layout/master.py``.

The cell is 341.2 um wide and 411.3 um high (140,348 um2).

Floorplan
~~~~~~~~~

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
     - Folding sinks in two PCells side by side, AABB and BBAA, with a dummy finger on VSS at each
       outer end and a ptap column at each side of each PCell. XNO in four fingers on the output
       line.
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
columns at both of its ends. An NMOS block with fingers over 10 um wide has ptap columns beside
it. No part of the N+ active outside the n-wells lies more than 11.9 um from a ptap, within the
20 um of the kit's rule LU.b. The kit's deck flags a region of N+ active only when all of it lies
beyond 20 um, so it does not check that every part is within reach. The 11.9 um was measured on
the GDS by growing the ptap regions in KLayout, and no check in CI measures it.

A Metal3 column on the left joins each net that has tracks in more than one row, and AVDD and VSS
have 2 um columns there.

The output current path stays on the right. The OUTP track of the loads row runs out to a 2 um
Metal3 column and on to Rs, which stands upright beside it with its upper end on that track. The
MIM capacitors (XCG, then XCVCP, XCVCO and XCNCO) are stacked under the AVDD rail at the right edge,
each plate carried in Metal5 to its net's column.

Pins
~~~~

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
~~~~~~~~

``signoff run signoff/master.toml`` gave SIGNOFF PASS with these results in the clean-clone CI run
that this document's last figures come from. The master is Magic's netlist as written there, and
the slave and the trim DAC are their merged extractions.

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
     - 2286 fF of wiring capacitance (capacitance only)
   * - master_phase
     - 2.21 deg at tt, 2.17 deg at ss_cold, 2.78 deg at ss_hot, 1.78 deg at ff_cold, into
       1 kohm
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
~~~~~~~~~~~~~~~~~~~~~~~

Each figure below comes from one run at tt (3.3 V, 27 C), made while the master was the only drawn
cell, with the other leaf cells as schematics.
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

Picture
~~~~~~~

.. image:: master_layout.png
   :alt: Layout of the master, VSS rail at the bottom, capacitors at the top right

The picture is generated by ``make layout-png`` (``layout/png.py`` on the GDS that
``layout/master.py`` writes), 640 pixels wide. Make it again after a change to the layout.

Slave
-----

The slave (the common-mode amplifier on LOADN) is drawn by ``layout/slave.py``. The cell is
219.8 um wide and 150.5 um high (33,073 um2).

Floorplan
~~~~~~~~~

Seven rows are stacked between the VSS rail at the bottom and the AVDD rail at the top, so both
rails run along the long edges. The class-A output sits at the bottom on its own centre line at the
right: XNO in 14 fingers has the first row, and XPO in 14 fingers the second. Above them, the zero
resistor XRZ lies on the output line, with the 100 um power-down resistor XRS to its left. The
first stage shares one centre line further left.

.. list-table::
   :header-rows: 1
   :widths: 16 34 50

   * - Row, from VSS up
     - Devices
     - Arrangement
   * - sink
     - XNO
     - 14 fingers on the output line
   * - source
     - XPO
     - 14 fingers on the output line
   * - zero
     - XRZ, XRS
     - XRZ on the output line, XRS in the free space
   * - mirror
     - XNP, XNQ, bias and power-down NMOS
     - Mirror load interdigitated (AABBBBAA) with a dummy finger on VSS at each end. The
       schematic gives each device four 3 um fingers for this.
   * - degeneration
     - XRA, XRB
     - Side by side on the input line
   * - pairs
     - XPA1, XPA2, XPB1, XPB2
     - Each device split into two halves of two fingers, placed A1 A2 B1 B2 B2 B1 A2 A1, every
       half in an n-well of its own tied to its device's source, a dummy finger at each row end and
       a ptap column at each side
   * - tails
     - XPTA1, XPTB1, XPTB2, XPTA2, XPPB, XSPB
     - XPTB1 and XPTB2 in one PCell between XPTA1 and XPTA2, so each pair's centroid is on the
       line, with a dummy at each end

Right of the rows are the Metal3 columns of LOADN (4 um), CZ, pds, IBN and VSS, then the MIM bank
under the AVDD rail: XCS, XCN and, lowest, the Miller capacitor XCC. Each plate is carried in
Metal5 to its column. XCC therefore sits at the height between the output rows and the input pairs
but to their right, not between the two centre lines. About 64 um by 95 um at the upper right stays
empty, because the length of XRS sets the width of the output line's rows.

Pins
~~~~

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Pin
     - Place
   * - AVDD, VSS
     - 4 um rails along the top and bottom edges
   * - SNSP, SNSN, VMID, IBN, PD, PDB
     - Left edge, on their tracks
   * - LOADN
     - Right edge, a 4 um Metal2 bar on the sink row's track, fed by the 4 um LOADN column for
       the 600 uA peak

Trim DAC
--------

The trim DAC is drawn by ``layout/trim_dac.py``. The cell is 143.9 um wide and 266.9 um high
(38,409 um2).

Unit array
~~~~~~~~~~

The 63 unit sources (2 um by 5 um, bit k in 2^k of them) form an array of seven rows of nine,
each row three PCells of four, one and four fingers. Each digit below is the bit of one unit.

::

    5544 2 5544
    3355 1 3355
    4455 2 5555
    5544 0 4455
    5555 2 5544
    5533 1 5533
    4455 2 4455

Bit 0 is the centre unit, bit 1 is in the middle column of the second and sixth rows, and bit 2 in
the middle column of the odd rows. Bits 3 to 5 come in pairs of fingers that share their drain
strip, placed point-symmetric about the centre, so every bit's centroid is the centre unit. Each
row holds pairs of exactly two of bits 3 to 5, so every row has the same four tracks (AVDD and
three PSk) and the same pitch. A dummy finger on AVDD closes each row, and a full dummy row of the
same three PCells lies below and above the array, every terminal on AVDD. LVS and the finger merge
both drop those dummies. The single middle unit of each row has an ntap on both sides, which puts it
on the centre line but about 7 um from its neighbours, against the 5.38 um finger pitch inside a
PCell.

Each PSk has a Metal2 track in every row that uses it, and the tracks of one bit are joined by that
bit's own Metal3 column in the left channel. The array's junctions and the cascode sources are
therefore strapped into one PSk net a bit, as the schematic has it, and the finger merge joins each
bit back into one source and one cascode.

Other rows
~~~~~~~~~~

Below the array, from VSS up: XR1 on its side; the mirror row with XMNS and XMNDS interdigitated in
one PCell (AABBAAAABBAA, a dummy on VSS at each end) and XMNH beside them; the sink row with XMND,
XMNSC, XMNHC and the XMNHS and XMNHSB pair under the switches; then two steering rows. The lower
steering row holds the cascodes of bits 4 to 0, one PCell a bit, and at its right end the switches
of bits 3 to 0 in one PCell and those of bit 4. The upper holds XMP5C as two PCells of 16 fingers and
the switches of bit 5. Above the array come the PMOS reference row (XMPR, XMPRC, XMPB, XMPPD) and
the bent XR2 on its side.

The cascodes are not in the same order as the sources. They are one PCell a bit, with the larger
bits farther from the switches, so each PCk is one short track from its cascode to its switch. In
the steering rows OUT and the PCk tracks lie nearest the devices and the PSk tracks farthest. OUT
joins the switch and sink drains on a Metal3 column at the right edge, where its pin is, and stays
out of the left channel.

The trim lines T5 to T0B come in on the left edge and run the length of the steering rows to their
switches, and CAL, CALB and IBN run along the sink row. A VSS shield track lies between every two
of these gate tracks. Without the shields, a level-shifted line that switched pushed its static
neighbour up to 127 mV past its rail, and a CALB edge kicked the floating IBN 181 mV below VSS
(Design failures, "Trim DAC's level-shifted lines coupled into their neighbours").

Pins
~~~~

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Pin
     - Place
   * - AVDD, VSS
     - Rails along the top and bottom edges
   * - T5 to T0, T5B to T0B, CAL, CALB, IBN, PD, PDB
     - Left edge, on their tracks
   * - OUT
     - Right edge, on the upper steering row's OUT track

Sign-off of the slave and the trim DAC
--------------------------------------

These figures come from ``signoff run signoff/slave.toml`` and ``signoff run
signoff/trim_dac.toml`` on the layouts described above, in the clean-clone CI run, each of which
ended SIGNOFF PASS, and from the trim DAC's capacitance bench ``signoff sim runs/review.toml dac_cap --corner
tt,ss_cold,ss_hot,ff_cold``. Density and antenna rules are not run.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Check
     - Slave
     - Trim DAC
   * - DRC
     - No violation
     - No violation
   * - LVS
     - 25 devices and 9 ports match
     - 43 devices and 20 ports match
   * - Wiring capacitance (pex)
     - 661 fF
     - 1594 fF
   * - Own row
     - slave_stability: phase margin 87.4 deg (tt), 90.7 (ss_cold), 87.2 (ss_hot) and
       86.6 (ff_cold) in drive, and more in calibration, limit 45 deg
     - trim_dac_phase at code 63: 2.21 deg (tt), 2.17 (ss_cold), 2.78 (ss_hot), 1.78 (ff_cold),
       limit 4 deg
   * - Layout fault
     - none of its own
     - ``tests/faults/trim_dac_unit_crossed.patch`` is caught by LVS

The trim DAC's capacitance at its output with code 63, where every PCk net hangs on OUT through its
switch and so on LOADP, is 44.9 fF at tt, 25.0 fF at ss_cold, 36.0 fF at ss_hot and 64.1 fF at
ff_cold on the extracted cell, against 30.1 fF at tt for the schematic's devices alone (the same
bench with ``--schematic``) and a limit of 0.15 pF. The bench holds OUT at VMID, drives it with 1 V
ac and reads the capacitance from the imaginary part of the current at 500 kHz. Searches of both
extracted netlists for ``untied_substrate`` found no match.

The planted fault moves the Metal1 stub of XMP4C's last source strip, which only its last finger
uses, from the PS4 track to the PS3 track. That unit cascode then draws from bit 3's junction.
DRC still passes, and LVS reports one PMOS more in the layout than in the schematic.

Pictures
--------

.. image:: slave_layout.png
   :alt: Layout of the slave, output rows at the bottom right, capacitors at the top right

.. image:: trim_dac_layout.png
   :alt: Layout of the trim DAC, unit array in the middle, steering rows below it

``make layout-png`` draws the three pictures from the GDS files, 640 pixels wide. Make them again
after a change to a layout.
