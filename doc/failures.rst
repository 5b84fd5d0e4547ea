Design failures
===============

Each entry is a failure met while the driver was built, with its cause and the fix. Figures are
from schematic runs at the corner named, unless an entry says otherwise.

Master latches with OUTP at AVDD
--------------------------------

With the 20 kohm dummy as its load, the master's operating point came out with OUTP at 3.2 V at tt.
The sense pair is a PMOS pair, so once OUTP passes its input range both sense devices cut off, the
loop loses its feedback and the output PMOS stays on. With the load common mode at AVDD/2 the pair
had only 60 mV of range left above the 1.9 V peak of OUTP at ss_cold (3.0 V, -40 C).

Fix: VMID was moved to 0.42 AVDD, which gives the sense pair about 0.3 V of margin at ss_cold and
leaves 0.3 V across the NMOS sink cascode at the bottom of the swing. A catch device on the
SENSE_HI tail, biased about 1.15 V below AVDD, steers the stranded tail current into the folding
node that turns the output PMOS off, so the latched state no longer exists.

Master reference not connected
------------------------------

The first master netlist mirrored from a reference node that was not joined to the IBN pin, so
every current in the cell was zero. Found on the first operating point and fixed in the netlist.

Slave first stage open
----------------------

The VMID devices of the slave's input pairs drained into a node that nothing loaded, so the first
stage had no output and LOADN sat at AVDD. Found on the first operating point and fixed in the
netlist.

Whole driver has no DC operating point in ngspice
-------------------------------------------------

The small-signal benches (ac, zout, loop) could not find an operating point at any corner. Three
causes were found. The dummy floated in drive mode, since S_D was its only connection, which left
the comparator inputs undefined. The bench reference current drove IBIAS far above AVDD during
Newton steps, where the kit models return NaN. And the VMID divider's 3.7 us time constant was
longer than ngspice's transient fallback.

Fixes: the dummy is parked at VSS by two small switches while CAL is low. The bench reference is a
PMOS mirror fed by a current that rises with AVDD and gives way near 0 V. The VMID divider draws
4.4 uA, for a 0.75 us time constant. The decks ask for the transient fallback over 30 us with 10 ns
steps, which found the operating point at all four corners. With 20 ns to 100 ns steps it stopped
with "timestep too small" at some corners. Gmin and source stepping still fail on the whole driver,
so its operating point comes from the transient fallback. The thd bench starts its transient from
the same operating point rather than from a supply ramp, which had stalled on the bench reference
at low AVDD.

System bench over its CPU budget
--------------------------------

The first system bench ran 122 us and took 105 s of one core at tt, over the 90 s budget. The
enable was moved 3 us earlier, the drive was cut to four periods of which three are measured, and
the solver's absolute tolerances were set to 0.1 nA and 10 uV. The run now takes 79 s at tt with
unchanged figures.

THD amplitude read too early
----------------------------

The thd bench reads Rs at its corner from a replica. Read at the first time point of a transient
started with uic, the replica gave 64 ohm, because the resistor model's internal nodes had not
settled. The value is now read at 20 ns.

Power-on monitor stalled the simulator
--------------------------------------

An early monitor switched the bottom of its series pull-up stack, which left the stack's inner
nodes floating and stopped ngspice with "timestep too small" during the AVDD ramp. The switch now
sits at the top of the path.

Trim DAC output capacitance
---------------------------

The first DAC tied its PMOS cascode gate into the reference diode. The cascodes' gate-drain charge
was then mirrored 16 times and looked like 0.3 pF at LOADP. The cascode gate now has its own
1.25 uA branch, and LOADP sees 40 to 80 fF from the DAC.

Sink cascode in triode at ss_hot
--------------------------------

The sink cascode XNOC took its gate from a diode whose voltage rises with temperature. At ss_hot,
with 500 uA peak-to-peak into 1 kohm, OUTN fell to 0.63 V, which left XNOC 0.200 V against a vdsat
of 0.253 V for 16 % of each period. THD was -52.4 dB there, HD2 dominant. The gate now comes from a
replica stack whose lower device sets the drop across XNO, so the margin tracks XNO's own vdsat.
XNOC was widened to 200/0.5 um to lower its own vdsat. THD at ss_hot is -56.9 dB.

Output PMOS and mirror loads short of headroom
----------------------------------------------

At the 756 uA peak at ss_cold XPO had 40 mV above vdsat, and the mirror loads XPLX and XPLY had 61
to 70 mV. Both cascode gates came from fixed diodes. Each now has a replica stack (VCO for XPOC, a
triode bottom device for VCP that sets the mirror loads' vds at 0.38 V), and the thd bench measures
the smallest margin from replicas over whole periods. The smallest is 126.6 mV, at ff_cold.

Sink bias shared with the tails cost 30 degrees of phase margin
---------------------------------------------------------------

The first repair of the sink cascode fed its replica stacks from PB, the tails' gate node. The
tails' gate-drain capacitance then coupled the sense pair's common mode into every NMOS bias, and
the master's phase margin fell from 66 deg to 41 deg at ss_hot in calibration mode. Variants of the
master, run through the loop bench, separated the parts: the output sink on IBN gave 63.3 deg, a
diode node of its own for the NMOS-side bias 62.9 deg, and the 1 pF decaps on the new gate nodes
added 6.5 deg. The NMOS-side branches now hang off PN, a diode node of their own, and the gate
nodes carry decaps. The margin is 72.7 to 75.9 deg at ss_hot.

Master phase row judged on the schematic
----------------------------------------

The first sign-off configuration of the drawn master listed every leaf cell, the master with its
GDS and the others with no layout, so that they would stand in its ac testbench as schematics. The
bench did simulate the extracted master (the netlist came from Magic), but sign-off judged the row
as met on the schematic only, because cells of its testbench had no layout, and failed it with
"por, level_up, level_down, bias, slave and 3 more has no layout yet". The four phases were the same
as in the passing run (1.77 to 2.78 deg). This was seen again by running the spec check of that
earlier configuration on a copy of the project.

Fix: the master configuration lists the master alone and brings the other leaf cells into its
testbench as schematics through its SPICE includes. ``signoff run signoff/master.toml`` now passes.
