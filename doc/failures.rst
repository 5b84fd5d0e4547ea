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

Fixes: the dummy is parked by small switches while CAL is low, first at VSS and now as described
under "Dummy parked at VSS kicked the electrodes". The bench reference is a PMOS mirror fed by a
current that rises with AVDD and gives way near 0 V. The VMID divider draws 4.2 uA, for a 0.77 us
time constant. The decks then asked for the transient fallback over 30 us with 10 ns steps, which
found the operating point at all four corners. With 20 ns to 100 ns steps it stopped with
"timestep too small" at some corners. Gmin and source stepping still failed on the whole driver,
so its operating point came from the transient fallback until the decks moved to Newton, as
described under "Newton could not start the whole driver from 0 V". The thd bench starts its
transient from the same operating point rather than from a supply ramp, which had stalled on the
bench reference at low AVDD.

Newton could not start the whole driver from 0 V
------------------------------------------------

With the transient fallback turned off, the ac deck got no operating point at tt: Newton, gmin
stepping and source stepping all failed, in about 20 s. Four things stopped Newton.

#. The kit's PSP model has no voltage limiting. Newton's first step is linearized about 0 V on
   every node the deck gives no value, AVDD and DVDD included, and there every PMOS source under
   its cascode and every mirror diode fed by a current has almost no conductance. The first step
   sent such nodes to kilovolts (the bias cell alone, fed from a 10 uA source, put IBIAS and NB at
   6 MV), and the models returned NaN from the second step on.
#. Gmin stepping crossed two folds. With the whole driver it stopped at 1.4e-7 S per node, where
   that load on the power-on monitor's 2.2 Mohm timer moves it through its threshold and the
   level shifters' latches turn over. With the monitor and shifters replaced by fixed levels it
   stopped at 6.7e-7 S, where the master's bias has collapsed under the load (G at 3.2 V, OUTP
   near VSS). Source stepping stopped at 1.67 % of the supplies.
#. In drive the comparator's inputs are parked at VSS, which cuts its pair off and left mir and x
   to leakage. x came out anywhere from 2.0 V to 3.1 V over the corners, with COMP high, against
   x at 1.1 V and COMP low at the end of the 30 us fallback.
#. In calibration both switches of each VSS park stack of the load switch are open, so the stack
   middle (dsp, dsn) was held by leakage alone. Newton reaches a leakage node in steps of about
   nkT/q, and with values given for these nodes the calibration runs took up to 200 iterations.

Fixes:

* A leaker on the comparator's mir (0.15/40 um, gate on IBN, 3 nA at tt, about 0.04 mV of input
  offset) holds x at AVDD in drive, so stage 2 is low and draws nothing. The first try put the
  leaker on x, which held x at VSS and added stage 2's sink to the drive current, 1.5848 mA to
  1.5925 mA in the system bench at tt.
* A keeper from each stack middle to VSS, gated by DRIVEB. At 1/0.6 um it pulled 0.65 pC from
  LOADP through XM13 while DRIVE and DRIVEB overlap at the connecting edge (q_connect_pc from
  -0.098 pC to -0.749 pC at tt). At 0.15/20 um it is -0.121 pC. Once the CALB switch moved to the
  dummy side of each stack (see "Load switch node below VSS through calibration"), the keeper ties the
  middle to the dummy's side of the stack instead of VSS, at the same size.
* Every driver deck gives Newton a start from the bias plan, shared in bench/driver.inc: each bias
  line, PMOS stack node, gain node, load node and logic state, and both supplies, about 100 nodes,
  written in terms of vdd, dvdd and cal. The model's block decks carry the same values for their
  own blocks. The common sources of the input pairs get no value, because a hint there must be
  right to a few kT/q. One at 0.753 vdd on the master's pairs, 0.14 V off over the corners, made
  Newton fail at tt with 3.6 V and -40 C.
* optran with a step of 0 turns the fallback off, and itl1 is 300. The post scripts and the model
  bench fail when ngspice's log shows the fallback, a failed operating point or a nodeset on a
  node that the netlist does not have, which ngspice otherwise skips with a warning.

The system bench's figures at tt are unchanged (cal_cycles 55.501, idc_ua 0.028952, iload_pp_ua
500.28, idd_ma 1.5848, schematic cells and extracted master, --samples 0). The ac figures at tt
moved by less than 1e-8 deg and 1e-8 %. The master's block deck moved its model parameters by up to
4e-5, because the fallback had left G short of settled (12 Mohm with 6.6 pF against 30 us).
Measured as ngspice's user time on the decks of the run folders, one core with the machine loaded,
an ac run at tt fell from 48 s to 2 to 6 s, a loop run from 132 s to 4 s and a thd run from 54 s to
14 to 18 s. Each ac analysis still solves its own operating point, so the loop deck, which no
longer calls reset, solves it twice, by Newton from the same start.

System bench over its CPU budget
--------------------------------

The first system bench ran 122 us and took 105 s of one core at tt, over the 90 s budget. The
enable was moved 3 us earlier, the drive was cut to four periods of which three are measured, and
the solver's absolute tolerances were set to 0.1 nA and 10 uV. The run then took 79 s at tt with
unchanged figures.

Two later changes made it slower again. Kit buffers on the clock and enable (case C5 of the design
review) doubled the accepted time points at tt, from about 7,700 to 16,400, because every buffered
clock edge is resolved in steps of 10 to 40 ps. The drawn master then added the extracted fingers
and wiring. Three attempts were recorded, each measured at tt as ngspice's user time on the run's
own deck with the machine loaded:

#. Magic's netlist with its fingers merged (scripts/merge_fingers.py), 109 s against 121 s on the
   deck before the buffers.
#. The clock runs only from 1.5 us before en to the edge after the handover. On the schematic
   master the run fell from 356 s to 287 s.
#. reltol went from 1e-4 to 5e-4. With the extracted master and the gated clock the run at tt
   fell from 265 s to 173 s, with the DC current unchanged to 0.0001 uA and the peak-to-peak
   current to 0.01 uA. In the whole sign-off run, though, 12 of the 36 system runs (ff_cold, and
   mismatch samples at tt, ss_cold and ff_cold) stopped with a time step too small 0.39 to 0.55 us
   into the supply ramp, with AVDD near 0.6 V, so reltol went back to 1e-4. At 1e-3 even the
   nominal tt run had stopped there.

A 200 ns step limit in place of 100 ns gave 158 s and moved the peak-to-peak current by 0.1 uA.
It was not taken.

With cshunt (see below) the bench took about 296 s of one core at tt with the machine loaded. The
profile of the 36 sign-off runs, eight at a time (``doc/system_profile_before.txt``), found 380 s
at tt and 700 s at ss_cold sample 4, with nine tenths of the time in the 56 calibration cycles.
Four causes were found and mended, in this order (``doc/simulation_cost.rst``):

#. The kit buffers in front of the clock and enable bridges drove nothing analog. The sources now
   feed the bridges with a gate's input capacitance on the nets, which took the time points at tt
   from 21,086 to 11,061.
#. ngspice sets trtol to 1 for the whole circuit once an XSPICE device is present. The deck sets
   it back to the default of 7 (xtrtol), which nearly halved the time points again.
#. At ss_cold and ff_cold the matrix ordering made at the first time point, with every supply at
   zero, rejected the tiny diagonal pivots and gave eight times the fill-in of tt, so the
   factorisation took 60 % of the run. pivtol 1e-20 keeps them, and a run at ss_cold costs about
   what one at tt does.
#. cshunt was replaced by the causes of the stops it hid (next entry).

The repairs of the rail excursions below add seven MIM capacitors and four resistors to the driver
that the system bench runs. Profiled side by side with the deck before them (scripts/profile.py on
both tt runs, nominal devices), ngspice took 101.8 s against 96.2 s, with 6,407 time points against
6,383.

After these the calibration still held 44 time points a microsecond at tt (system bench, schematic
cells with the extracted master, as every run of this entry). The clock reached only
the logic, yet each 5 ns source edge set two breakpoints, after each of which ngspice cut the step
to a tenth and grew it back by doubling, so every edge cost 12 to 16 points: 28 of the 44. The clock
is now an XSPICE digital oscillator (d_osc) on the logic's net, whose edges are events and force no
time point, and it runs from the start. Side by side at tt (scripts/profile.py, two at a time) the
deck took 4,412 time points by ngspice's count and 35.8 s of its CPU with 200 ns steps, against
7,186 and 49.0 s before. With the 50 ns steps that it keeps, it wrote 4,545 accepted points in
44.6 s against 5,912 in 55.0 s (ngspice's user time, one run each, four at a time). The figures at tt moved by no more than the clock's timing:
cal_cycles from 55.5018 to 55.5008, because the bridge used to see the source edge at the first
time point past half DVDD; idc_ua and idd_ma not at all.

Tried and not taken, each at tt on the run's own deck:

- KLU (``.option klu``). The run had not finished after five minutes, where the sparse solver
  took 59 s, and was stopped.
- A 1 us step limit with the source clock. Points fell by 17 % but CPU by 4 %, since each edge then
  took 16 points and the larger steps more iterations.
- 200 ns and 100 ns step limits with the digital clock. With 200 ns, 9 of the 36 sign-off runs
  stopped with a time step too small: five at 5.5 to 6.7 us as the power-on monitor released the
  shifters (ff_cold and a tt sample), four at 68.5031 us, the logic's first event after edge 57.
  With 100 ns, three of those nine still stopped at 68.5031 us. With the output bridge's edges at
  1 ns in place of 200 ps, two of the three that stopped ran through, which points at the first
  step after a long one meeting a 200 ps ramp. That was not followed further, and the deck keeps
  50 ns, with which all 36 ran.

At 200 ns the peak-to-peak current read 499.44 uA against 500.36 uA, because the linear
interpolation between time points cut off the peaks that fell between them. iload_pp_ua is now
read from a Fourier series (the mean and harmonics 1 to 10) fitted to the points of the two
measured periods. On the same 50 ns run the two readings differ by 0.05 uA (500.31 and 500.36 uA at
tt), and on the 200 ns run the fit reads 500.36 uA as well.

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
replica stack, a device at XNOC's current density over a 45 kohm rppd, so XNO keeps about 0.44 V
whatever XNOC's threshold does, and that drop does not move with temperature. XNOC was widened to
200/0.5 um to lower its own vdsat. THD at ss_hot is -56.9 dB.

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

Dummy parked at VSS kicked the electrodes
-----------------------------------------

The powerup bench first read 0.93 uA at ff_cold, and 1.42 to 1.57 uA once the time step was cut to
1 ns. The peak was a 0.1 ns spike on the first clock edge after READY. S_D closed and pulled LOADP
from 1.43 V to 0.32 V onto the dummy capacitor, which was parked at VSS, and the step coupled
through the open S_E into the electrodes. The deck also started with uic while VCM was at 1.8 V and
AVDD at 0, so its first microseconds were not a real power-up.

Fix: in power-down the dummy and both load nodes are held at VMID through series switches, so
closing S_D moves neither load node. The dummy goes to VSS only in drive, where the comparator's
output must still be defined. The powerup deck ramps from zero supply without uic, and its refine
parameter divides the time step and the step limit, so the figure can be checked at two steps.

Comparator stage 2 above AVDD at release
----------------------------------------

At ff_cold the comparator's stage 2 rose 0.29 V above AVDD for 173 ns when PD was released, which
put 3.89 V across the gate of XM7 in the output inverter. The power-down switch sat on stage 2
itself, so the node was left floating at release until the bias came up.

Fix: the switch on stage 2 is removed and the clamp on x pulls it towards VSS instead, so XM5 holds
stage 2 at AVDD through the release. The clamp is a PMOS, which leaves x a threshold above VSS and
kicks it upwards at release. An NMOS clamp would kick x below VSS as its gate falls. Stage 2 now
peaks 8.6 mV above AVDD.

Electrodes floated in the system bench
--------------------------------------

The system bench gave the electrodes no DC path before S_E closed, so they floated near 0 V while
the load nodes sat at VMID, and at tt the load took 0.55 pC (87.5 uA peak) when S_E closed and
0.48 pC (133 uA peak) at the handover. The bench also fed clock and enable through 1 kohm straight
into the logic's bridges, and left COMP and READY unloaded.

Fix: the electrodes have the body path of the other decks, 100 Mohm from each to VCM. Clock and
enable pass kit buffers (sg13g2_buf_1) on DVDD as in the powerup bench, and COMP and READY each
drive one. The bench prints the charge into the load over the clock cycle after S_E closes
(q_connect_pc) and after S_D opens (q_handover_pc), less the trimmed DC current. At tt they are now
-0.08 pC and -0.34 pC, counted positive from ELP through the load to ELN.

Bench reference stopped the supply ramp
---------------------------------------

The bench reference drew a current in proportion to AVDD from the PMOS diode of its mirror. At
ff_cold_wcs, 0.39 us into the supply ramp, the diode could not yet carry it, and the system bench
stopped with a time step too small at PREF. The reference now comes up once AVDD passes about
1.6 V, as a bandgap with its start-up would, and is exactly 10 uA at every supply of the range.
With that alone the run still stopped at PREF, 9 us in. PREF then got 1 pF to AVDD, as a
reference's output would, and the run completed. Once cshunt was taken out of the system bench,
the first ramp trials stopped at PREF, and the capacitor now goes to VSS (see the next entry).

Mismatch runs of the system bench stopped by the simulator
----------------------------------------------------------

With the extracted master, the repaired benches and reltol back at 1e-4, 8 of the 32 mismatch runs
of the system bench (samples at tt, ss_cold and ff_cold) still stopped with a time step too small,
0.40 to 0.57 us into the supply ramp with AVDD near 0.7 V, or at 5.6 to 6.8 us as the power-on
monitor released the level shifters. A shunt of 10 fF on every node (cshunt) carried them through,
and no circuit fault was found then. It added charge at every fast node, which moved the printed
handover charge from -0.33 to -0.49 pC and the common-mode error during the search from 17.5 to
22.7 mV.

The stops came back when cshunt was taken out, and each had a cause of its own, found by running
the first 16 us of all 36 runs under each change:

- The small switching cells (level_up, level_down, por) had no wiring on their nets, only their
  devices' capacitance. In the ramp their inverters and latches pass through weak inversion
  together, and with 3 fF a net 7 of 16 trial runs still stopped. Each of their nets now carries
  an estimated 10 fF of wiring, with which none of the 36 stopped in the ramp.
- The first ramp trials without cshunt stopped with "trouble with node pref", and the bench
  reference's decoupling was moved from AVDD to VSS. With the cells still bare that did not stop
  the failures, and with the wiring above it was not tried back at AVDD, so its share is not known.
- At the monitor's release, PS0 to PS5 of the trim DAC float between two devices that are off.
  They now carry the wiring of the array's straps (10 fF each, like the DAC's other inner nets).
- The solver's absolute tolerances, relaxed to 0.1 nA and 10 uV for speed when the bench was first
  written, let a point in the monitor's slow release be accepted inexactly at ff_cold, and no
  step from it converged. abstol and vntol are back at ngspice's defaults. With 100 ns steps one
  run in 36 still stopped there, and with 50 ns none of 108 runs of the first 8 us did (the 36 runs
  at three first steps).

Empty slack report from the logic's flow
----------------------------------------

The first run of the logic's flow wrote ``6_corner_slack.rpt`` with its four headings and no
slack under any of them, and the flow still ended without an error. OpenROAD's
``with_output_to_variable`` evaluates its body inside its own procedure and catches every error,
so ``report_checks -scenes $corner`` failed there on an unknown variable and left nothing behind.
``flow/corner_slack.tcl`` now builds the command with the corner already in it, and
``flow/run.py`` fails on any section of the report that holds no slack.

Model output impedance a third too high
---------------------------------------

The first model of the output impedance put the whole shunt at LOADP and read 35.7 Mohm at 10 kHz
and tt, against 23.0 Mohm from the transistors (extracted master, model bench at tt). The test
source between the electrodes also charges the ELN pad, because the slave drives LOADN behind the
open side of S_E and not ELN itself. The load-node bench now reads the ELN pad's own current, and
the model adds it beside the LOADP shunt. The model then read 23.1 Mohm.

Level shifter latch node below VSS at each input edge
-----------------------------------------------------

In the stress bench at ff_cold, the latch node out_n of every level_up dipped 0.27 V below VSS for
about 0.6 ns at each input edge, which put up to 3.87 V on the gates of XM8, XM14 and XM16 and
across XM13. IN carries the 60 ps edge of the kit buffer that drives it, and it went straight to
the gate of the input NMOS XM7. As IN fell, the gate-drain capacitance of XM7 pulled its drain,
and through the cascode XM8 the latch node, below VSS while XM7 was turning off. The input
inverter's output in_n dipped 0.21 V below VSS in the same way.

Slowing the pull-down gates alone was not enough. In one-off runs of a single shifter behind a kit
buffer at ff_cold, outside the project's benches, two inverters with edges of about 1 ns still left
the other latch node 0.19 V below VSS. In a chain of inverters one pull-down lets go of its node
before the other pulls the opposite node down, and that falling node couples into the released one
through the gate of its latch PMOS. A kit resistor in series with IN failed the same way, and
cross-coupled NMOS keepers on both latch nodes, with the old input stage, still left in_n 0.12 V and
out_n 0.09 V below VSS.

Fix: IN drives only a small inverter, and each pull-down gate has a slow stage of its own, loaded by
a 24 fF MIM capacitor that holds the node against the edge before it. When IN rises, in_n releases
XM9 before in_p turns XM7 on, so an NMOS keeper gated by out_n holds outb_n while out_n falls. The
keeper is off while outb_n is being pulled down, so it opposes neither XM9 nor a force pin. When IN
falls, XM7 still holds out_n while XM9 pulls outb_n down, and a second keeper on out_n moved out_n
by only 3 mV in the one-off runs. The stress run at ff_cold (``signoff sim runs/review.toml stress
--corner ff_cold``, extracted master) now finds no shifter node more than 31 mV beyond a rail,
against 267 mV before, and the largest \|VGS\| of any device is 3.64 V, against 3.87 V. Nodes of the
slave, the load switch, the comparator and the master still leave the rails by up to 373 mV when PD
and CAL switch (the stress record lists each block), and those lie outside the level shifter. The
keeper puts the full supply on the gate of 8 more devices in steady state (86 against 78), and the
delay from IN to OUT grows to 3 to 4 ns at ff_cold and 10 to 12 ns at ss_cold (200 fF load, in the
same one-off runs), far inside the four clock cycles before the comparator is sampled.

The MIM capacitors make the system bench at tt 13 % and 19 % slower in two pairs of runs, each pair
side by side on one machine (303 s of CPU against 268 s, and 381 s against 321 s, for the earlier
cell). The same circuit with the kit's cparasitic in their place cost 1.4 % in another such pair
(368 s against 363 s). The kit's MIM model adds a 55 mohm resistor and a node of its own in series
with each capacitor, the likely cost. Two MOS gate capacitors were tried in their place and given
up. PMOS gates to DVDD carried the DVDD ramp into in_p, and when the inverter came up and pulled in_p
down, XM7 kicked its floating drain stack_out 0.15 V below VSS in every shifter whose FLO was
asserted (stress run at ff_cold, 2.2 us). NMOS gates to VSS (4 um by 4 um) kept every internal
shifter node within 43 mV of the rails, but DRIVE_H rose 56 mV above AVDD when CAL fell, against
39 mV with the MIM capacitors, which put 3.656 V on the gate of XM16 in the drive shifter, and they
cost 24 % in one pair (366 s against 295 s). The cost stays open.

Slave's A below VSS at release
------------------------------

The figures of this entry and the six after it come from the stress deck at ff_cold
(``signoff sim runs/review.toml stress --corner ff_cold``, extracted master), run on the cells
before the repairs and after them, unless an entry names a one-off run. Before them, the net on the slave's Miller capacitor
XCC, and A with it, went 0.37 V below VSS 0.27 us after PD fell. XSA let A go with PD, but the
slave's tails carry current only once PB has fallen, about 0.4 us later, because XPPB charges the
gate of XPO (280 um by 2 um) from 10 uA. In that time the load nodes fell by 0.5 V (next entry),
and XCC carried LOADN's fall onto A, which nothing held.

Fix: XSA takes its gate from PD through 324 kohm and 1 pF, so it holds A at VSS until 0.47 us after
PD falls at ff_cold, when PB has settled. With the other repairs in place but XSA switched by PD
itself, A still went 105 mV below VSS (one-off copy of the stress deck, outside the project's
benches).

Trim DAC start-up pulled the load nodes down
--------------------------------------------

When PD fell, the trim DAC's NMOS sink came up within 0.2 us, while its PMOS array waited for the
DAC's PB, which charges 630 um2 of gate from 2.5 uA. For about 0.3 us the DAC sank up to 20 uA from
LOADP, the dummy carried the step to LOADN, and both load nodes fell 0.55 V while neither amplifier
held them yet. Besides the slave's A, the fall reached the master's NCO through the gate-drain
capacitance of XNOC, 30.5 mV below VSS. In a one-off trial with A held and 1 pF on the slave's IBN,
which started the slave 0.2 us later, the load nodes fell by 1.15 V and NCO went 51.5 mV below VSS.

Fix: the bias drives the DAC's mirror XMPD from PB through 324 kohm, with 3 pF to AVDD, so IB_D
reaches the DAC 1.5 us after PD falls at ff_cold. By then master and slave hold the load nodes, and
the logic still waits 16 cycles before its first trial code. A slower master reference, made the
same way, was tried in a one-off run and dropped, because the master's VCL then rose 0.31 V above AVDD at
release.

Slave's IBN below VSS at release
--------------------------------

The slave's IBN (the net IB_S) sits at VSS between the released XSNB and the bias's output cascode,
which is still off. As the bias starts, its PCAS falls by about 1.2 V, and the cascode's gate-drain
capacitance took IB_S 115 mV below VSS.

Fix: 0.29 pF from IBN to VSS in the slave, which holds the kick at 28.5 mV and delays the slave's
start by 45 ns. The comparator's IBN sees the same kick and stays at 42 mV, inside the 50 mV.

Load switch node below VSS through calibration
----------------------------------------------

In each stack that takes the dummy to VSS in drive, the DRIVE switch sat on the dummy side and the
CALB switch on the VSS side. When CALB fell at the start of calibration both were off, so the node
between them floated at VSS, and the falling gate kicked it 0.29 V below VSS, where it stayed until
drive.

Fix: the CALB switch is on the dummy side. The node then rests at VMID in power-down, and the
falling gate takes it from there to 0.37 V. The weak keeper of the operating point (XM21, XM22)
then ties it to the dummy's side of the stack through calibration.

Comparator tail below VSS at the handover
-----------------------------------------

When CAL fell in drive, both ends of the dummy went to VSS through two 1 um switches in about a
nanosecond. The inputs' fall coupled the comparator's tail 0.14 V below VSS and x 43 mV above AVDD.
CALB rises 3 ns before CAL falls, so the same discharge ran through S_D for that time and pulled the
load nodes 0.3 V down, and their recovery coupled through the S_E gates into DRIVE_H, which rose
49.8 mV above AVDD.

Fix: a 117 kohm rhigh in series with each stack, so DUMP and DUMN fall in about 30 ns. The tail now
stays within 9 mV of VSS and DRIVE_H within 6 mV of the rails, and the system bench's handover
charge at tt went from -0.574 pC to +0.027 pC. A 20 um long DRIVE switch in place of the resistor
was tried first. Its channel charge, as it turned on, took the floating node between the switches
to 14.7 V above AVDD in the simulation, and its gate capacitance took DRIVE_H 109 mV above AVDD
when that node rose at the handover.

COMP pin below VSS at comparator edges
--------------------------------------

The stress record at ff_cold listed level_down's mid 98 mV below VSS in the AVDD ramp with DVDD
absent, and the COMP pin 155 mV below VSS at a rising edge of the comparator. Both came from the
cell before it had estimated wiring. Driven in a one-off run by the comparator's output recorded in
the stress run, the cell gives 98.7 mV and 151 mV without its wiring, and 37.9 mV and 58.3 mV with
10 fF on each net. The whole stress run with the wiring still took COMP 57 mV below VSS. XM1 has
the full AVDD on its gate, so mid falls in about 0.1 ns, and the fall couples through XM3 and XM4
into OUT before XM4 pulls it up.

With 24 fF on OUT alone, the repaired driver's comparator output fell from AVDD in 0.74 ns at
16.5 us, and mid went 71 mV below VSS. XM1 turning off and XM2 turning on both draw their channel
charge from mid.

Fix: 24 fF on OUT, 53 fF on mid, and XM1 and XM2 at half their width. In the stress run COMP now
stays within 15.9 mV and mid within 22.8 mV of VSS. In the one-off runs an edge on IN falling in
0.2 ns moves mid 36 mV below VSS. The delay from IN to OUT grows from 2.8 ns to 17 ns at ss_cold,
far inside the 1 us clock.

Master's NC near the limit at release
-------------------------------------

Before the repairs, the master's NC went 49.6 mV below VSS (52.1 mV in the earlier stress record),
which put 3.65 V across XPNC. In power-down nothing holds the folding nodes FX and FY, and they rest near
1.3 V. When IBN rises, the folding sinks pull them to VSS about 0.1 us before PN falls and XPNC
feeds NC, and the gate-source capacitance of XNCX and XNCY pulls NC down by about 70 mV, with
nothing to restore it. NC had already been left about 20 mV below VSS by the channel charge of XSNC
when PD fell.

Nothing outside the drawn master removes it. The repairs above leave NC at 48.3 mV and XPNC at
3.648 V, inside the limits by 1.7 mV and 2 mV. In a one-off run of a copy of the extracted master
with FX and FY held at VSS by two more power-down switches like XSNC, NC stayed within 22.8 mV of
VSS. That is what the master would need at its next layout.

Datasheet read the stress record's third line as a device
---------------------------------------------------------

The datasheet's reliability paragraph took the third line of ``doc/stress_ff_cold.txt`` as the
device with the largest \|VGS\|. The stress record had since gained an excursion line and a line
per block ahead of its device table, so the datasheet made from the clean-clone CI run first
printed "mV V, on xdut.xcore.xmast". Its paragraph also still named the level shifter's dip as
open. The stress record itself had been written before the merge that changed the load switch and
the comparator.

Fix: ``scripts/datasheet.py`` reads the excursion line and the table under its ``device`` header,
takes the largest \|VGS\| and \|VDS\| over every row, and fails on a record with either missing
or a row it cannot read (``tests/test_datasheet.py``). The stress bench was run again at ff_cold on
the merged circuit (``signoff sim runs/review.toml stress --corner ff_cold``, schematic cells with
the extracted master) and its record replaced.

Trim DAC's bit-5 cascode too far from its well tie
--------------------------------------------------

The first trim DAC layout drew XMP5C, the 32 unit cascodes of bit 5, as one PCell with an ntap at
each end. Its middle fingers then lay more than 20 um from a well tie, and DRC failed LU.a.

Fix: ``layout/trim_dac.py`` draws XMP5C as two PCells of 16 fingers side by side, each with its own
ntaps. LVS merges them back into the schematic's one device.

Trim DAC's level-shifted lines coupled into their neighbours
------------------------------------------------------------

With the trim DAC first drawn, the stress bench at ff_cold (``signoff sim runs/review.toml stress
--corner ff_cold``, the three drawn cells extracted) found IB_D 181 mV below VSS at 14.51 us and,
once that was mended, t0b_h 127 mV above AVDD at 54.51 us, with 3.726 V across the gate of a
level shifter's output PMOS. Before the drawing the worst node of the driver stayed 48.3 mV beyond
a rail. The gate tracks of a row were placed in alphabetical order, so each bit's line lay beside
its complement and the next bit's, about 9 fF apart along the row, and IBN beside CALB. IBN floats
until the bias block sources into it, and a switching line pushed its static neighbour past the
rail through the coupling before the shifter could hold it. Ordering the tracks so that no two
neighbours switch on the same clock edge, and IBN between CAL and CALB, left 127 mV.

Fix: ``layout/trim_dac.py`` puts a VSS shield track between every two gate tracks of the sink and
steering rows. The same stress run then gave 47.4 mV at most (on the master's NC, as before), no
trim line or DAC node beyond 24.5 mV, and 3.621 V and 3.647 V as the largest \|VGS\| and \|VDS\|.

Master's folding sinks too far from a substrate tie
---------------------------------------------------

The master drew XNFX and XNFY as one PCell of eight fingers and two dummies, 44 um wide, with a
ptap column at each end and the nearest ptap strip 36 um above. Measured on the GDS, the middle
of its N+ active lay 22.9 um from a substrate tie, beyond the 20 um of LU.b. The kit's deck passed
it, because it flags a region of N+ active only when all of it lies beyond 20 um.

Fix: ``layout/master.py`` draws the sinks as two PCells, AABB and BBAA, each with a ptap column at
both sides, so the pattern stays common-centroid and no part of the N+ active lies more than
11.9 um from a tie. LVS merges them back into the schematic's two devices.

System bench stopped at the handover after the sinks were split
---------------------------------------------------------------

With the master's sinks drawn as two PCells (previous entry), 2 of the 36 sign-off runs of the
system bench, tt sample 4 and ff_cold sample 8, stopped with a time step too small at 67.5031 us.
That is the logic's first output event after the handover edge, where runs with 100 ns and 200 ns
step limits had stopped before (System bench over its CPU budget). ngspice came to the event in
steps of about 30 ns and 10 ns, and the logic reported that it had been stepped to 67.5026 us while
the analog side stood at 67.4665 us. Each run stopped the same way when run again.

Fix: an idle PWL source in the system bench has corners at 67.49 and 67.5 us, so ngspice reaches
the edge in steps of 4 ns and less. All 36 runs then went through (``signoff sim
signoff/excitationdriver.toml system --corner tt,ss_cold,ss_hot,ff_cold --samples 8``). Against
the 34 runs that had ended before, idc_ua moved by 0.1 nA at most, idc_dummy_ua by 3.5 nA and
q_connect_pc by 0.012 pC. Two other changes also let both stopped runs through, and were not
taken: 1 ns edges on the output bridges, which once let only two of three such runs through, and
a 25 ns step limit, which adds time points to the whole run.
