Simulation cost
===============

CI may land on a machine with two cores and must finish there in 120 minutes. The plan's section
"Simulation cost" turns that into CPU time: at most 6,000 s for the whole of ``.ci/run`` on a clean
clone, at most 90 s of one core for a system run at its slowest corner and sample with as many runs
at a time as there are cores, and at most 15 s of one core at tt for each small-signal deck. Every
CPU figure here is ngspice's own (utime and stime of its process), read by ``scripts/profile.py``
or by ``/usr/bin/time``, and every circuit figure comes from the schematic cells with the extracted
master.

System bench, before
--------------------

``doc/system_profile_before.txt`` is the profile of the system bench of commit 221cc34, before any
of the changes below, on an earlier 8-core machine::

    signoff sim signoff/excitationdriver.toml system --corner tt,ss_cold,ss_hot,ff_cold --samples 8 -j 8 --out build/profile
    python3 scripts/profile.py -j 8 --phase "supply ramp=3" --phase wake=12 --phase calibration=67.5 --phase drive=end OUT build/profile/spec/system/*

``profile.py`` runs each deck again, halted at the end of each phase, and reads ngspice's CPU time
and its count of time points there. At tt the run took 380 s and 21,086 time points, and the
slowest, ss_cold sample 4, 700 s. Nine tenths of every run were the 56 calibration cycles.

What changed
------------

In this order, each with its cause in ``doc/failures.rst`` ("System bench over its CPU budget",
"Mismatch runs of the system bench stopped by the simulator"):

#. The kit buffers in front of the clock and enable bridges drove nothing analog, and every edge
   through them was resolved in steps of tens of picoseconds. The sources now feed the bridges,
   with a gate's input capacitance left on each net.
#. ngspice sets trtol to 1 once an XSPICE device is present. The deck sets it back to 7.
#. At ss_cold and ff_cold the first factorisation, with every supply at zero, rejected the tiny
   diagonal pivots and gave eight times the fill-in of tt. pivtol is 1e-20.
#. cshunt on every node gave way to the causes of the stops it hid: wiring estimates on the small
   switching cells and the DAC's straps, the bench reference's decoupling, and ngspice's default
   abstol and vntol.
#. The clock, which reaches only the logic, is a digital oscillator, so its edges are events and
   force no time point.
#. iload_pp_ua is read from a Fourier series fitted to the simulator's points, which keeps a peak
   that falls between two of them.

The level shifter's repair (design review DR19) added MIM capacitors, which cost 6 % of a system
run in the last side-by-side pair and 13 to 19 % in two pairs on the earlier cell.

System bench, after
-------------------

The same profile of the system bench after these changes, made by ``make profile`` (the two
commands above, 8 at a time) on this machine, 8 cores, is ``doc/system_profile.txt`` as commit
2ec2c1d holds it, with the master the only drawn cell. Of the 36 runs,
the slowest, tt sample 5, took 65.8 s and 6,006 time points, and the mean was 51.8 s. At tt the run
took 51.7 s and 5,723 time points: 5.2 s in the supply ramp, 3.0 s in the wake, 31.2 s in the
calibration cycles and 10.3 s in the drive. ss_cold sample 4 took 55.7 s. Every run is within
the 90 s budget, with no row, corner or sample fewer.

The two profiles were made on different machines. On one machine, side by side, the deck just
before the digital clock took 49.0 s at tt and 7,186 time points, and the deck after it 35.8 s and
4,412 with a 200 ns step limit. The deck keeps 50 ns, with which it took 44.6 s against 55.0 s
(``doc/failures.rst`` gives the runs and the step limits that were tried).

The figures at tt, nominal devices, before and after (``signoff sim signoff/excitationdriver.toml
system --corner tt --samples 0``):

.. list-table::
   :header-rows: 1

   * - Figure
     - Before (source clock)
     - After
     - Allowed move
   * - cal_cycles
     - 55.5018
     - 55.5008
     - none
   * - idc_ua
     - 0.028935
     - 0.028935
     - 0.05 uA
   * - iload_pp_ua
     - 500.32
     - 500.36
     - 0.2 uA
   * - idd_ma
     - 1.5848
     - 1.5848
     - 0.5 %

cal_cycles moved by 1 ns in 56 us, which is not none. The logic takes the same edges, and done
rises on the same 56th edge. The 1 ns is where the bridge used to see the clock: at the first time
point past half DVDD of the 5 ns source edge, about 1 ns after the digital edge, which sits where
the edge crosses half DVDD. The 0.04 uA in iload_pp_ua is the measurement: the fitted series reads
500.364 uA on the run before and on the run after, and a line between points 500.32 and 500.31 uA.

System bench with three cells drawn
------------------------------------

With the slave and the trim DAC drawn, every driver bench simulates three merged extractions, which
add 453 wiring capacitors and the nodes between them to the deck. ``make profile`` on this machine,
8 at a time, wrote the present ``doc/system_profile.txt``. Of the 36 runs, the slowest, ss_cold
sample 5, took 78.7 s and 6,339 time points, and the mean was 61.5 s, against 65.8 s and 51.8 s
with the master alone drawn. The time points hardly moved (5,761 a run on average against 5,782),
so the 19 % is the cost of each point in the larger circuit. At tt the run took 53.4 s and 5,633
time points. Every run is within the 90 s budget. A profile of the trim DAC before its shield
tracks (Design failures, "Trim DAC's level-shifted lines coupled into their neighbours") gave
74.1 s at most and 60.8 s on average.

The figures at tt, nominal devices, with the master alone drawn and with three cells drawn
(``signoff sim signoff/excitationdriver.toml system --corner tt --samples 0``): cal_cycles 55.5008
and 55.5008, idc_ua 0.028935 and 0.028843, iload_pp_ua 500.364 and 500.364, idd_ma 1.5848 and
1.5848.

Small-signal decks
------------------

Every small-signal deck reaches its operating point by Newton from the bias plan in
``bench/driver.inc``: ``optran 1 1 1 0 10u 0`` turns ngspice's transient fallback off, and the
post script fails when the log shows the fallback, a nodeset on a node that the netlist lacks, or
no operating point (``measure.check_operating_point``, with its tests). ngspice's user and system
time of each deck at tt, run again in its sign-off run folder (``signoff sim
signoff/excitationdriver.toml ac zout loop model --corner tt`` and the noise bench), four at a
time with four powerup runs beside them:

.. list-table::
   :header-rows: 1

   * - Deck
     - CPU s at tt
   * - ac, rload 100 and 1000
     - 1.51, 1.39
   * - zout
     - 1.48
   * - loop, cal 0 and 1, rload 100 and 1000
     - 1.91 to 2.72
   * - model block decks: master, driver, shunt
     - 0.38, 1.75, 0.37
   * - noise
     - 1.56

Each is within its 15 s. The loop deck still solves its operating point twice, once for each of
its two ac analyses, both by Newton from the same nodesets. ngspice 45 solves an operating point
for every ac analysis of a nonlinear circuit (the option noopac skips it only in a linear one), and
has no analysis that measures two loops from one operating point. This stays in
``signoff/pending``. The changes to the system deck touched no cell and no small-signal deck. The
ac deck reads 2.2042 deg at 500 kHz into 1 kohm at tt; the move from the transient fallback to
Newton moved its figures by less than 1e-8 deg and 1e-8 % (Design failures, "Newton could not
start the whole driver from 0 V").

Whole CI
--------

``.ci/run`` on a clean clone with the three drawn cells, an empty HOME, under ``/usr/bin/time -v``
on this 8-core machine: 8 minutes 50 s of wall time and 3,199 s of CPU (3,142 s user and 57 s
system), with the driver's, the master's, the slave's and the trim DAC's configurations each
ending SIGNOFF PASS. The driver's spec check took 410 s of it and its three faults 32 s. The
slave's and the trim DAC's configurations took 18 s and 19 s, DRC, LVS, extraction, their rows and
the trim DAC's fault together. The budget is 30 minutes and 6,000 s.

The same run on the final commit of that work, whose layouts are unchanged polygon for polygon,
took 8 minutes 9 s and 2,869 s, every configuration again SIGNOFF PASS, so two runs of one circuit
on this machine differ by about 10 %. With the master alone drawn the same run took 7 minutes 6 s
and 2,509 s. Most of the 690 s more is
the driver's own benches, whose circuit is larger, as in the system runs above.

On 2 cores the run would take about 28 minutes. It kept 6.0 cores busy on average, so of its 530 s
about 380 s ran with all eight cores busy and about 150 s on one, and on two cores the first part
becomes about 1,520 s. This assumes a core of the same speed; a machine twice as slow stays within
the 120 minutes.
