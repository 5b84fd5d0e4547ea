Crossings of the ranges
=======================

The locked corners pair slow transistors with high resistors and capacitors and fast transistors
with low ones, each at the supply and temperature that suit it. The specification's ranges also
allow the other pairings, and before the corners count as closed we run the driver's block benches
once at those crossings, outside CI. The crossing corners are defined in ``runs/review.toml``,
which includes the project's configuration and adds them beside the locked four.

Every figure here comes from the extracted master (the Magic extraction of the GDS drawn by
``layout/master.py``) with every other block as a schematic with estimated wire loads. The block
benches ran on Magic's netlist with one device per finger, and the system and powerup benches on
the same netlist with its fingers merged, which the project's configuration now simulates. signoff
prints such a row as "met on the schematic" because the other blocks are schematics. None of these
runs uses mismatch.

Corners
-------

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS
     - AVDD
     - Temperature
     - Resistors, capacitors
     - DVDD
     - Crossing
   * - ss_cold
     - ss
     - 3.0 V
     - -40 C
     - wcs, wcs
     - 1.08 V
     - Slow and cold. It is a locked corner and runs in CI.
   * - ff_hot
     - ff
     - 3.0 V
     - 105 C
     - bcs, bcs
     - 1.08 V
     - Fast and hot at the low supply
   * - ss_hot_bcs
     - ss
     - 3.0 V
     - 105 C
     - bcs, bcs
     - 1.08 V
     - Passives against transistors: the weakest transistors with the lowest resistors and
       capacitors
   * - ff_cold_wcs
     - ff
     - 3.6 V
     - -40 C
     - wcs, wcs
     - 1.32 V
     - Passives against transistors: the strongest transistors with the highest resistors and
       capacitors

The locked fast corner is cold at 3.6 V. At ff_hot the fast transistors meet the high temperature
and the lowest supply instead. The two passives
crossings break the usual pairing of the transistor and resistor corners. At ss_hot_bcs, Rs and
every rppd bias resistor are at their lowest (234 ohm/sq against 286 at wcs) while the transistors
are slowest, and the 20 kohm dummy falls to about 12.5 kohm. At ff_cold_wcs the fastest
transistors meet the largest Rs and capacitors.

Results at the crossings
------------------------

Each bench was run once at each crossing with ``signoff sim -j 1 runs/review.toml BENCH --corner
CORNER --out build/BENCH_CORNER`` (the ac runs at ff_hot and ff_cold_wcs without ``-j 1``). The thd bench sets its drive from a replica of Rs, so the load
always carries 500 uA peak-to-peak. Where a row is taken at 100 ohm and 1 kohm, or in drive and
calibration, the table gives the worst value. Every row was met.

.. list-table::
   :header-rows: 1

   * - Row (figure)
     - Limit
     - ff_hot
     - ss_hot_bcs
     - ff_cold_wcs
   * - flatness (ac.flat_pct)
     - at most 1 %
     - 0.025 (100 ohm)
     - 0.032 (100 ohm)
     - 0.016 (100 ohm)
   * - phase (ac.phase_deg), 1 kohm
     - at most 4 deg
     - 2.31
     - 2.44
     - 2.04
   * - zout (zout.zout_10k_mohm)
     - at least 1 Mohm
     - 22.2
     - 22.9
     - 22.6
   * - zout_500k, stretch (zout.zout_500k_kohm)
     - at least 200 kohm
     - 453
     - 469
     - 453
   * - thd (thd.thd_db), 1 kohm
     - at most -46 dB
     - -58.5
     - -57.9
     - -60.0
   * - load_cm, stretch (thd.vcm_pk_mv)
     - at most 10 mV
     - 5.99
     - 6.22
     - 8.96
   * - headroom (thd.headroom_mv)
     - at least 50 mV
     - 79.4 (XNO, 1 kohm)
     - 66.0 (XNO, 1 kohm)
     - 118.5 (XPLX, 1 kohm)
   * - catch_off (thd.catch_off_mv)
     - at least 100 mV
     - 696
     - 581
     - 850
   * - stability_master (loop.pm_master_deg)
     - at least 45 deg
     - 75.7 (drive, 1 kohm)
     - 76.4 (drive, 1 kohm)
     - 77.9 (drive, 1 kohm)
   * - stability_slave (loop.pm_slave_deg)
     - at least 45 deg
     - 77.2 (drive, 1 kohm)
     - 77.4 (drive, 1 kohm)
     - 85.6 (drive, 1 kohm)

The tightest figure is the headroom of the sink device XNO at ss_hot_bcs, 16 mV above its row.
At the locked ss_hot it is 147 mV (``signoff sim -j 1 signoff/excitationdriver.toml thd --corner
ss_hot``). The gate of the sink cascode XNOC is set by a mirrored current in the 45 kohm rppd
XRNCO, so OUTN, which is the drain of XNO, follows the resistor corner. With bcs resistors XRNCO is
about 18 % lower, which takes about 80 mV off OUTN and matches the drop from 147 mV to 66 mV. The
same happens at ff_hot (79 mV), where the lower vdsat of fast devices gives some of it back. The
margin still meets the row, so the circuit was not changed.

The system and powerup benches were run later at the same three crossings, with the master's
merged extraction (``signoff sim -j 3 runs/review.toml system --corner ff_hot,ss_hot_bcs,ff_cold_wcs
--samples 0`` and the same for powerup, no mismatch). Every row they judge was met.

.. list-table::
   :header-rows: 1

   * - Figure (limit)
     - ff_hot
     - ss_hot_bcs
     - ff_cold_wcs
   * - cal_cycles (at most 80)
     - 53.5
     - 53.5
     - 53.5
   * - iload_pp_ua (440 to 570 uA)
     - 547.1
     - 547.1
     - 459.4
   * - idc_ua, no mismatch (at most 1.5 uA)
     - 0.040
     - 0.010
     - 0.070
   * - idd_ma
     - 1.594
     - 1.584
     - 1.588
   * - q_connect_pc, q_handover_pc
     - -0.092, -0.311
     - -0.124, -0.302
     - -0.034, -0.367
   * - ielec_pk_ua, powerup (at most 1 uA)
     - 0.0076
     - 0.0058
     - 0.022

The first system run at ff_cold_wcs stopped 0.39 us into the supply ramp with a time step too
small at the bench reference's PREF node. The bench reference was mended in two steps (see Design
failures), and the ff_cold_wcs column is from the run after both. The ff_hot and ss_hot_bcs system
runs were made with the first reference and the powerup runs after the first step only. Every
form delivers the same 10 uA once AVDD is up, so only the first microseconds of a ramp differ.

Wall time of each run
---------------------

The machine was shared with other work during these runs, so the times are an upper bound rather
than a cost. The ac runs at ff_hot and ff_cold_wcs ran their two loads in parallel. Every other run
used one job.

.. list-table::
   :header-rows: 1

   * - Bench
     - ff_hot
     - ss_hot_bcs
     - ff_cold_wcs
   * - ac
     - 65 s
     - 221 s
     - 190 s
   * - zout
     - 76 s
     - 68 s
     - 94 s
   * - thd
     - 287 s
     - 375 s
     - 331 s
   * - loop
     - 615 s
     - 562 s
     - 948 s

THD at the passives crossing
----------------------------

The THD row relies on the loop gain at the second and third harmonics. In the plan's first form,
with the output PMOS at 350 uA near weak inversion, the passives crossing was estimated at -45 to
-47 dB (finding DR7 of the design review). With the output stage at 500 uA in strong inversion,
the extracted master meets the row there by almost 12 dB, and the crossing reads 1.2 dB better
than the locked ss_hot.

.. list-table::
   :header-rows: 1

   * - Corner
     - THD, 1 kohm
     - THD, 100 ohm
     - Command
   * - ss_hot_bcs (crossing)
     - -57.9 dB
     - -58.1 dB
     - ``signoff sim -j 1 runs/review.toml thd --corner ss_hot_bcs``
   * - ff_cold_wcs (crossing)
     - -60.0 dB
     - -60.2 dB
     - ``signoff sim -j 1 runs/review.toml thd --corner ff_cold_wcs``
   * - ss_hot (locked)
     - -56.8 dB
     - -57.1 dB
     - ``signoff sim -j 1 signoff/excitationdriver.toml thd --corner ss_hot``

The row is judged at 1 kohm. The 100 ohm run serves the headroom rows. The thd bench was not
rerun here at tt, ss_cold or ff_cold.

Full-swing response at ss_hot
-----------------------------

The flatness and phase rows come from the small-signal ac bench, while the specification names a
500 uA peak-to-peak drive. At full amplitude the gm of the output PMOS swings over the period,
which could make the closed loop slower than its small-signal form. The fullswing bench
(``bench/fullswing.sp``) checks this once. It drives 500 uA peak-to-peak into 1 kohm, with the
drive level of the thd bench, first at 10 kHz and then at 500 kHz in the same deck. The post
script takes the fundamental of the drive input (SIGP to SIGN, ahead of the 50 ohm source
resistors, as in the ac bench) and of the load current by a single-bin DFT over whole settled
periods: two periods at 10 kHz after 20 us of drive, and five at 500 kHz after 10 us. The 500 kHz
transient runs with a 4 ns step limit, 500 points a period.

The figures are defined as in the ac bench. fs_flat_pct is the deviation of the 500 kHz gain
magnitude from the 10 kHz one, in percent. fs_phase_deg is the lag of the load current behind the
drive input at 500 kHz, with the polarity taken from the 10 kHz run, as the ac bench takes it
from its 1 kHz point. The ac bench's flatness is the largest deviation anywhere from 10 kHz to
500 kHz, so it can only read higher than the ratio at 500 kHz alone. At ss_hot its largest
deviation lies at 500 kHz itself, so the two compare directly.

.. list-table::
   :header-rows: 1

   * - Figure
     - Full swing
     - Small signal
     - Limit
   * - Flatness, 10 kHz to 500 kHz, 1 kohm
     - 0.044 % (fs_flat_pct)
     - 0.035 % (flat_pct)
     - at most 1 %
   * - Phase delay at 500 kHz, 1 kohm
     - 2.88 deg (fs_phase_deg)
     - 2.78 deg (phase_deg)
     - at most 4 deg
   * - Phase delay at 10 kHz, 1 kohm
     - 0.058 deg (fs_phase_10k_deg)
     - 0.050 deg, against 1 kHz
     -
   * - Load current peak-to-peak, 10 kHz and 500 kHz
     - 500.2 and 499.9 uA
     -
     - none, the drive is set for 500 uA

The full-swing figures come from ``signoff sim -j 1 runs/review.toml fullswing --corner ss_hot``
and the small-signal ones from ``signoff sim -j 1 signoff/excitationdriver.toml ac --corner
ss_hot``, whose 1 kohm run is quoted (at 100 ohm it reads 0.046 % and 2.67 deg).

At full swing the lag at 500 kHz grows by 0.10 deg, a factor of 1.036, and the gain at 500 kHz
falls by 0.009 % more than in the small-signal run. Finding DR10 of the design review had
estimated a growth by a factor of about 1.18. Both rows keep their margin at full amplitude, so
the small-signal ac bench stands for them.

To see whether the 4 ns step limit sets the phase, the same deck was run once more at ss_hot with
the 500 kHz step limit halved to 2 ns. That copy was a scratch deck and is not kept in the
project. It read 2.8802 deg and 0.0442 % against 2.8803 deg and 0.0442 %, so the step limit of the
kept deck is fine enough. The fullswing bench took 350 s at ss_hot, and 412 s with 2 ns steps.
