Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. Findings DR1 to DR10
come from that review. Findings R1 and R2 come from a second reading of the plan and the
specification, in which nothing was simulated, R3 from the review of the drawn core's plan, and R4
from runs of the power-on monitor and the driver with the supplies raised in either order. Each row
gives the failing case, its severity, the fix (or the reason for none), the test or run that covers
it and its state. Figures in this first table are from the schematic unless a row names the
extracted master.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by, and state
   * - DR1
     - At ss_cold the dummy's time constant is 0.34 us, and a search that read COMP one clock after
       each step saw the 10 uA bit-4 step still settling, so the DC current could end above 1.5 uA.
     - high
     - Six cycles a bit. COMP passes two flops and is sampled four cycles after the trial code.
       The decision and the next trial share one edge, 54 cycles in all.
     - The system bench prints cal_cycles (53.5 at every corner, 55.5 since the reset release of
       R3). Recorded run, once, outside CI:
       the system bench at ss_cold without mismatch, with 2.95 mV of DC offset at the drive input,
       which put the untrimmed current at 2.81 uA, on the boundary between codes 28 and 27 with the
       centring sink. The search chose code 28 and left 0.20 uA in the electrodes (0.38 uA in the
       dummy). The logic bench checks the spacing with a comparator that answers correctly only
       around the fourth edge after each trial code (``doc/logic.rst``). Met.
   * - DR2
     - During the search the dummy carries up to 20 uA, so LOADP and LOADN swing by 0.3 V.
     - medium
     - The slave and comparator inputs take 0.3 V around VMID, the slave's pairs are degenerated
       for it, and the next trial is set on the deciding edge.
     - The system bench prints vcm_cal_mv at every corner.
   * - DR3
     - The master and slave loops closed inside their cells, so no probe could break them.
     - medium
     - Sense pins on both amplifiers, joined in the top cell. The core cell keeps them as ports.
     - The loop bench, drive and calibration modes, every corner.
   * - DR4
     - With 40 uA tails the pairs swing 51 % in drive, and the untrimmed offset moves once the sine
       starts.
     - high
     - 80 uA split tails with 9 kohm degeneration, 25 uA peak signal (31 %), and a half-unit
       centring sink during calibration.
     - idc_dummy_ua beside idc_ua for every mismatch sample of the system bench.
   * - DR5
     - Branch current mismatch reaches the load with a gain of about 5, and 50 um2 folding sinks put
       3 % of parts outside the trim range.
     - medium
     - Folding sinks of 352 um2 at 220 uA, tails of 120 um2, mirror loads of 180 um2.
     - trim_code and idc_pre_ua for every mismatch sample of the system bench. The model's yield run
       is not built.
   * - DR6
     - With AVDD up and DVDD absent the level shifters wake in random states and can drive the
       electrodes.
     - medium
     - Each level shifter has a force input. A power-on monitor holds PD_H high and CAL_H and
       DRIVE_H low while DVDD is below about 0.8 V and for 3 to 7 us after.
     - The powerup bench, every corner, row powerup_current.
   * - DR7
     - THD relied on the loop gain at f, while harmonics see it at 2f and 3f.
     - medium
     - Output PMOS and NMOS sink at 500 uA in strong inversion (gm/ID 6.6 for the PMOS).
     - The thd bench at every corner with the input set for 500 uA peak-to-peak at the corner's Rs.
       Run once outside CI at the passives crossings on the extracted master: -57.9 dB at
       ss_hot_bcs and -60.0 dB at ff_cold_wcs (Crossings of the ranges).
   * - DR8
     - At 3.6 V, gates that swing rail to rail see more than the 3.3 V of the process
       specification.
     - low
     - Full-swing gates at 0.6 um (NMOS) and 0.5 um (PMOS).
     - The stress bench of the review configuration prints the largest \|VGS\| and \|VDS\| of every
       device from power-up through calibration into drive,
       ``signoff sim runs/review.toml stress --corner ff_cold --out build/stress_ff_cold``
       (schematic). Its table is kept in ``doc/stress_ff_cold.txt``. At 3.6 V, 78 devices hold the
       full supply across the gate in calibration or drive, and 152 do at some time of the run, so
       the datasheet must state 3.6 V of steady gate voltage as a reliability limit. The largest
       \|VGS\| and \|VDS\|, 3.87 V, are 0.6 ns dips of a level_up latch node 0.27 V below VSS at
       each switching edge (see C4).
   * - DR9
     - The phase budget allowed 5 pF at the output nodes, while the 500 kHz stretch row needs about
       3 pF.
     - low
     - Shunt capacitance budgeted at 3 pF. S_E adds 0.38 to 0.41 pF on the LOADP and ELP pair.
     - zout_500k_kohm printed at every corner.
   * - DR10
     - The ac bench is small-signal while the rows name a full-amplitude drive.
     - low
     - Phase budget taken at full amplitude.
     - The fullswing bench, run once outside CI at ss_hot on the extracted master: 2.88 deg and
       0.044 % at full amplitude against 2.78 deg and 0.035 % from the ac bench (Crossings of the
       ranges).
   * - R1
     - With en already high while DVDD ramps, nothing resets the logic, whose flops can wake with
       DRIVE high, PD low and code 000000.
     - high
     - The power-on monitor's complement reaches the logic as ready through a level shifter. The
       logic is held in reset while en or ready is low.
     - The powerup bench runs the logic from its worst state (DRIVE high, PD low, code 000000)
       with en high. Row powerup_current holds the peak electrode current to 1 uA.
   * - R2
     - Each amplifier reads two sense pins, so a probe at one pin leaves half the loop closed. A
       slave with 22 deg of margin reads 46 deg.
     - medium
     - The loop bench injects in series with both sense pins at once: equal halves for the slave,
       read as a mean, and opposite halves for the master, read as a difference.
     - The loop bench, rows stability_master and stability_slave.

   * - R3
     - The reset from en and ready acted on every flop directly. An en that rose within a flop's
       setup time of a clock edge could release some flops on that edge and others on the next,
       so PD could fall while the sequence stayed in power-down, or the settle count could start
       a cycle early.
     - medium
     - The reset is asserted at once and released through two flops of the clock, so every flop
       leaves reset on the same edge. Done moves to the 56th edge after en (55.5 cycles against
       the 80 of row cal_cycles). The system bench's post script reads edges 19 to 58, the clock
       runs to edge 58 and the sine starts at 70 us. The powerup bench's wake model starts with
       the synchroniser released, so it still wakes in the worst state.
     - ``signoff sim signoff/excitationdriver.toml system --corner tt``, extracted master: 55.50
       cycles, 0.029 uA, 500.28 uA peak-to-peak. Row logic_bench checks done on edge 56, drive
       on edge 56 before cal opens on edge 57, and the reset values 1 ns after en or READY falls
       (0 failures). The powerup bench at tt: 0.014 uA. Met.
   * - R4
     - READY watches DVDD only. With en high while AVDD rises, the search runs below the supply
       range and ends on a wrong code.
     - low
     - Port tables and Operation: raise en once both supplies are in range.
     - Documents; no bench.

Review of the first cut
-----------------------

The first cut was read as at a design review, from its netlists and from its benches' waveforms at
the four locked corners without mismatch. Each case below was measured on the schematic of the
first cut. The "after" figures name their run, and whether the master was the schematic or its
extraction.

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - ID
     - Failing case
     - Fix
     - Covered by, and state
   * - C1
     - The sink cascode XNOC ran in triode at ss_hot. With 500 uA peak-to-peak into 1 kohm, OUTP
       fell to 0.83 V while OUTN sat at 0.63 to 0.66 V, so XNOC had 0.200 V across it against a
       vdsat of 0.253 V for 16 % of each period. Its gate came from a diode that rises with
       temperature. THD was worst there (-52.4 dB, HD2 dominant) against -58 to -63 dB elsewhere.
     - Each output cascode gate now comes from a replica stack at 10 uA. The top device of a
       stack has the cascode's current density, and the bottom element sets the drop left across
       the device under the cascode. For XNOC that element is a 45 kohm rppd, which holds XNO at
       about 0.44 V. XNOC is 200/0.5 um. Three 1 pF MIM decaps hold the new gate nodes.
     - Row headroom (own, at least 50 mV, 100 ohm and 1 kohm) from replicas in the thd bench.
       Schematic, ``signoff sim signoff/excitationdriver.toml thd --corner C --schematic``:
       headroom_mv 138.7 (tt), 127.3 (ss_cold), 150.5 (ss_hot), 126.6 (ff_cold); THD -59.4,
       -59.0, -56.9 and -61.6 dB. Extracted master at tt: headroom 130.4 mV, THD -59.16 dB.
       Met at the locked corners. At the crossings (Crossings of the ranges, extracted master) the
       row holds with less margin than the 100 mV aimed at: XNO keeps 79.4 mV at ff_hot and
       66.0 mV at ss_hot_bcs, because the rppd of the NCO stack follows the resistor corner while
       XNO's vdsat follows the MOS corner. Listed in the pending list.
   * - C2
     - XPO had 40 mV above vdsat at the 756 uA peak at ss_cold and the mirror loads XPLX and XPLY
       61 to 70 mV. At ss_hot the catch device XPK conducted 0.15 uA near the positive peak into
       1 kohm, a 0.6 % dent in the peak.
     - The mirror cascode gate VCP comes from a replica with a triode bottom device that drops
       0.38 V, which sets the mirror loads' vds. XPO's cascode XPOC takes its gate from its own
       replica (VCO). The catch device's gate VCL sits 0.74 V below AVDD from a wide diode.
     - Row headroom as in C1, and row catch_off (own, at least 100 mV below threshold):
       390.5 mV at ss_cold to 1011 mV (schematic). Extracted master at tt: 703 mV. Met.
   * - C3
     - The powerup figure depended on the time step. Its 0.93 uA at ff_cold was a 0.1 ns spike on
       the first clock edge after READY, when S_D closed and pulled LOADP from 1.43 V to 0.32 V
       onto the dummy capacitor parked at VSS, and the step coupled through the open S_E. With a
       1 ns step the bench read 1.42 to 1.57 uA, over the 1 uA row. The deck also started with uic
       while VCM was at 1.8 V and AVDD at 0.
     - The dummy and both load nodes are parked at VMID in power-down, and the dummy goes to VSS
       only in drive. The powerup deck starts from a real ramp without uic, and its refine
       parameter divides the time step and the step limit.
     - ``signoff sim signoff/excitationdriver.toml powerup --corner CORNER``, and the same with
       ``--at refine=10`` (schematic). Peak electrode current at the bench's step and at the finer
       one: tt 0.0132 and 0.0132 uA, ss_cold 0.0113 and 0.0113 uA, ss_hot 0.0076 and 0.0076 uA,
       ff_cold 0.0211 and 0.0211 uA, against 0.93 uA before. Met.
   * - C4
     - At ff_cold (3.6 V) 67 devices held about 3.6 V across the gate in steady state, against the
       3.3 V VGS maximum of the kit's process specification. The comparator's power-down switch on
       stage 2 left that node floating at release, and it rose 0.29 V above AVDD for 173 ns, which
       put 3.89 V on the gate of XM7.
     - The switch on stage 2 is removed, and the clamp on x pulls it towards VSS, so XM5 holds
       stage 2 at AVDD through the release. The stress bench prints the largest \|VGS\| and \|VDS\|
       of every device (DR8).
     - The stress deck of the DR8 run cut at 20 us, run in ngspice with the earlier comparator and
       with this one (ff_cold, schematic): stage 2 peaks 289 mV above AVDD for 173 ns before and
       8.6 mV above it after, and XM7's largest \|VGS\| is now 3.61 V. Met for the comparator. The
       DR8 run (command there) finds 78 devices at 3.6 V of steady gate voltage, a limit for the
       datasheet. Open: the level_up latch node dips 0.27 V below VSS for 0.6 ns at each edge,
       which puts up to 3.87 V on the gates of XM8, XM14 and XM16 and across XM13.
   * - C5
     - In the system bench the clock and enable reached the logic through 1 kohm into unloaded
       bridges, COMP and READY had no load, and the electrodes had no DC path before S_E closed.
       At tt the load took 0.55 pC (87.5 uA peak) when S_E closed and 0.48 pC (133 uA peak) at the
       handover.
     - Clock and enable pass kit buffers on DVDD, COMP and READY each drive one, and the
       electrodes have the 100 Mohm body path to VCM of the other decks. The bench prints
       q_connect_pc and q_handover_pc, the charge into the load over the cycle after S_E closes and
       after S_D opens, less the trimmed DC current.
     - ``signoff sim signoff/excitationdriver.toml system --corner tt --samples 0``, then the same
       at ss_cold, ss_hot and ff_cold (schematic, no mismatch). q_connect_pc and q_handover_pc:
       tt -0.084 and -0.336 pC, ss_cold -0.161 and -0.330 pC, ss_hot -0.150 and -0.309 pC,
       ff_cold -0.008 and -0.374 pC. Every system row holds at its corners: 53.5 calibration
       cycles, 1.58 mA at tt, 500.4 uA peak-to-peak at tt and 449.3 to 559.3 uA over the four
       corners, and 0.02 to 0.09 uA of DC current without mismatch. The dc_current row, which needs
       mismatch samples, was not run. Met, but the clock and enable buffers double the bench's time
       points (16,400 at tt against 7,700 without them), and the run took 320 to 675 s of one core
       on a loaded machine, far over its 90 s budget. This is open in the pending list. The bench later gained a 10 fF
       shunt on every node (Design failures), after which the sign-off run reads q_connect_pc
       and q_handover_pc of -0.106 and -0.491 pC at tt, and -0.033 to -0.181 and -0.471 to
       -0.528 pC over the four corners (extracted master).
   * - C6
     - Several sizing comments in the cells disagreed with the tt operating point. The slave's XNO
       runs at gm/ID 8.2 (the comment said about 10), and the trim DAC's XMS5 drops 0.26 V at
       20 uA (the comment said at most 0.2 V).
     - The comments of slave, bias, trim_dac, comparator and por now give the operating point. No
       device size was changed.
     - The tt operating point of the ac bench's deck, in drive at code 32 from
       ``signoff sim signoff/excitationdriver.toml ac --corner tt --schematic --at rload=1000 --out build/op_tt``
       and in calibration from the same with ``--at cal=1``, each rerun in ngspice with optran
       and op (schematic), and each resistor on its own at tt. Changed: XNO and XMN1 and XMNDS
       at gm/ID 8, XMS5 0.26 V, the slave's input pairs at gm/ID 12 (moderate, not weak
       inversion), XRA 59 kohm, XRZ 1.1 kohm, 0.35 V across the bias mirror PMOS, the VMID
       divider at 450 kohm and 4.2 uA with 0.77 us, the comparator's XMB at a VDSsat of 0.18 V
       and XM6 at 11 uA, and the monitor's timer resistor at 2.2 Mohm. Figures that an operating
       point cannot show (other corners, edge times, the switches' on-resistance, the level
       shifters' drive ratios) were not checked. Met.
   * - C7
     - Sign-off noted on ac, zout, thd and loop that their operating point came only from
       ngspice's transient fallback, so a node could float or be unsettled.
     - No circuit change. Each cell alone converges by Newton. The master alone with its loop
       closed fails gmin and source stepping, and converges open-loop or powered down. A DC
       sweep of AVDD (master alone, tt, VCM at AVDD/2) shows a fold with two states between
       1.54 V and 1.64 V, where the up and down sweeps differ. Source stepping follows that path
       and stops at the fold. From 1.66 V to 3.3 V both sweeps agree, so the operating range has
       a single state. Newton started from the fallback's solution, or from other starts, ends on
       the same point.
     - The fallback's operating point of the ac deck (1 kohm) against the end of a 400 us
       transient of the same deck from a 20 us supply ramp, both run in ngspice from the run
       folder of ``signoff sim signoff/excitationdriver.toml ac --corner ss_cold``. At ss_cold,
       with the extracted master, 3,113 node voltages were compared. The master, slave, bias and
       DAC agree within 11 uV. Nodes held only by leakage differ by more: the power-on monitor's
       timer (2.68 V against 3.00 V, its capacitor still charging through 2.2 Mohm), the level
       shifters' stack nodes (64 mV) and the comparator's mirror node with its inputs parked
       (22 mV). At ff_cold the same comparison, run earlier on the master's schematic with the
       first bench reference, gave the analog path within 14 uV, with the comparator's mirror node
       (77 mV), the stack nodes (64 mV) and the monitor off by more. With the present bench
       reference the ff_cold transient stopped in the supply ramp with a time step too small at
       PREF, so it was not repeated on the extracted master. The operating points are the same
       state, and the benches now go straight to the transient fallback, which takes 49 s at
       ff_cold against 146 s after the failed Newton, gmin and source stepping. Met.

Review of the drawn core
------------------------

These findings were raised against the plan for the drawn master, before it was drawn.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by, and state
   * - DR11
     - Sense taps drawn at the terminals of Rs would join SENSE_HI to OUTP and SENSE_LO to LOADP
       inside the cell, while the schematic keeps four ports for the loop bench, so LVS and every
       extracted bench would fail.
     - high
     - SENSE_HI and SENSE_LO are nets of their own, with their pins beside the OUTP and LOADP pins
       at the two ends of Rs. The join in the top cell is the Kelvin point.
     - LVS of the master in ``signoff run signoff/master.toml``: 58 devices and 11 ports match.
       Met.
   * - DR12
     - Magic writes one device per finger. With the fingers split by hand the master grew from 36
       to about 200 devices and the first 24 us of the system deck ran 48 % slower.
     - high
     - The master was redrawn with fewer, wider fingers (four for the pair devices, the output
       stage and the sinks, two for the tails and mirror cascodes, one for small devices) with
       widths and lengths unchanged.
     - The system bench's CPU time with the extracted master at tt. Magic's netlist with its
       fingers merged (``scripts/merge_fingers.py``) ran 10 % faster than as written, and the
       benches simulate it. The system bench, which the clock buffers of C5 had made twice as
       long, takes about 296 s of one core at tt against its 90 s budget after three recorded
       attempts (Design failures). Open, in the pending list.
   * - DR13
     - Once the master is drawn, every bench simulates its extraction, so a fault patched into the
       master's schematic reaches no bench and only LVS sees it.
     - high
     - The circuit fault is planted in the bias block, which stays a schematic: the master's
       bias mirror XMPM at half its width, so every current of the master halves. The layout
       fault leaves out a piece of the S1A track in the layout script.
     - Fault ``bias_master_mirror_half`` of the driver's configuration fails row thd, and fault
       ``split_pair_track`` of the master's configuration fails LVS. On a patched copy,
       ``signoff sim signoff/excitationdriver.toml thd --corner C`` gave -34.8 dB (tt),
       -31.9 dB (ss_cold), -32.7 dB (ss_hot) and -37.2 dB (ff_cold) against the -46 dB row.
       A slave Miller capacitor a decade low was tried first. It failed stability_slave at tt,
       ss_cold and ss_hot, but at ff_cold in drive the slave oscillated and the operating point
       could not be found, which is a crash rather than a catch. At a seventh of its value it
       still met the row at ss_cold (53 deg). A second circuit fault, ``miller_cap_triple``,
       enters the master's capacitor at G at three times its area. The layout script takes its
       sizes from the master's netlist, and the fault's build redraws and re-extracts the master,
       so the slip reaches every bench as a drawn one would. It fails row phase. On a patched
       copy, ``signoff sim signoff/excitationdriver.toml ac --corner C --at rload=1000`` gave
       5.92 deg (tt), 5.87 (ss_cold), 7.57 (ss_hot) and 4.69 (ff_cold) against the 4 deg row.
       A trim DAC wiring estimate of 15 pF for 15 fF at LOADP was tried first. It reached only
       3.72 deg at tt and 3.09 deg at ff_cold. Met.
   * - DR14
     - The 500 kHz to 10 kHz amplitude ratio is 0.99974 at ss_hot, so a model with infinite loop
       gain, or a single-pole model that predicts 8.2 deg of phase, would still agree within the
       1 % of row model_agreement. That row cannot fail on its own.
     - medium
     - The model bench also prints the phase at 500 kHz from the model and from the transistors,
       and the project's own row model_phase holds them within 0.3 deg at every corner.
     - ``signoff sim signoff/excitationdriver.toml model --corner C``, extracted master: ratio
       error 0.018 % (tt), 0.026 (ss_cold), 0.022 (ss_hot), 0.013 (ff_cold), and phase 2.206
       against 2.204 deg (tt), 2.170 against 2.172 (ss_cold), 2.779 against 2.781 (ss_hot), 1.778
       against 1.774 (ff_cold), so the phase error is 0.004 deg at most (``doc/model.rst``). Met.
   * - DR15
     - A master-alone bench would put an ideal VMID source where the slave stands and a bench
       current where the bias block stands.
     - medium
     - The master's row runs the driver's own ac deck with only the master drawn. The other leaf
       cells enter that configuration as schematics through its SPICE includes. Listed as cells
       with no layout, they made sign-off judge the row on the schematic only, although the
       netlist held the extracted master.
     - Row master_phase of ``signoff run signoff/master.toml``: 2.20 deg (tt), 2.17 (ss_cold),
       2.78 (ss_hot), 1.77 (ff_cold), extracted master, limit 4 deg. Met.

Review of the CI cost and of the plan for the drawn slave and trim DAC
---------------------------------------------------------------------

These findings were raised against the plan's sections on simulation cost and on the drawn slave and
trim DAC, by reading and arithmetic, before the work on them.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by, and state
   * - DR16
     - The CPU table priced 40 system runs at 90 s and every transient deck at 15 s. It breaks even
       at about 113 s a system run, and at the system bench's 296 s the whole CI needs about
       17,000 s, which does not land on 2 cores.
     - high
     - Each run is priced from a profile by phase at the slowest corner, as many at a time as there
       are cores (``scripts/profile.py``, ``make profile``). The system deck lost what cost time
       without serving a row (Simulation cost), every small-signal deck reaches its operating point
       by Newton, and the whole budget is 6,000 s of CPU.
     - ``make profile`` (``doc/system_profile.txt``, 36 runs, 8 at a time, 8 cores): the slowest
       system run took 65.8 s of one core (tt sample 5) and the tt run 51.7 s, against 700 s and
       380 s in ``doc/system_profile_before.txt``. The small-signal decks took 0.4 to 2.7 s each at
       tt. The whole CI run on a clean clone took 2,509 s of CPU and 7 minutes on 8 cores, about 22
       minutes on 2 (``doc/simulation_cost.rst``). Met; the loop deck still solves its operating
       point twice (``signoff/pending``).
   * - DR17
     - A trim_dac_dc row with nominal devices cannot fail for anything the drawing changes.
     - medium
     - The trim DAC's row is the phase at 500 kHz into 1 kohm at code 63, through the ac deck with
       the code as a parameter.
     - ``signoff run signoff/trim_dac.toml`` (SIGNOFF PASS): the ac deck takes the code as
       ``code`` (32 unless a row sets it), and at code 63 on the extracted trim DAC the phase is
       2.21 deg at tt, 2.17 at ss_cold, 2.78 at ss_hot and 1.78 at ff_cold, against 4 deg. The
       capacitance at the DAC's output at code 63 (``signoff sim runs/review.toml dac_cap``) is at
       most 64.1 fF (ff_cold), against 0.15 pF. Met.
   * - DR18
     - An array that keeps each unit's source-cascode pair as its own stack gives LVS 126 devices
       and 63 middle nodes against the schematic's 12 and 6.
     - medium
     - Each bit's source-cascode junctions are strapped into one PSk net.
     - ``layout/trim_dac.py`` gives each PSk a track in every row that uses it, joined by one
       Metal3 column a bit. LVS of ``signoff run signoff/trim_dac.toml`` matches 43 devices and
       20 ports, and ``scripts/merge_fingers.py`` leaves the schematic's one source and one
       cascode a bit. The schematic's 10 fF estimates on PS0 to PS5 are gone, and the 36 system
       runs of ``make profile`` on the extracted cell all finished (Simulation cost). Met.
   * - DR19
     - The level shifter's latch node dipped 0.27 V below VSS at each input edge at ff_cold, driven
       through the input NMOS by the kit buffer's 60 ps edge, and a trim shifter with no pull-down
       would wake with both outputs low.
     - medium
     - One level_up cell serves all nine shifters. IN drives only a small inverter, each pull-down
       gate has a slow stage of its own, and a keeper holds the far latch node while the near one
       falls (Design failures, "Level shifter latch node below VSS at each input edge").
     - ``signoff sim runs/review.toml stress --corner ff_cold`` (``doc/stress_ff_cold.txt``, with
       the master, slave and trim DAC extracted and the other cells as schematics): no shifter
       node beyond a rail by more than 21.0 mV, no node of the driver by more than 47.4 mV,
       largest \|VGS\| 3.621 V and \|VDS\| 3.647 V at 3.6 V (with the master alone extracted,
       48.3 mV, 3.621 V and 3.648 V). ``signoff sim signoff/excitationdriver.toml powerup --corner
       tt,ss_cold,ss_hot,ff_cold``, and the same with ``--at refine=10``: peak electrode current
       0.0144 and 0.0141 uA (tt), 0.0110 and 0.0110 (ss_cold), 0.0074 and 0.0074 (ss_hot), 0.0227
       and 0.0226 (ff_cold), against 1 uA, and every shifter within 1.7 mV of its forced level
       while DVDD is absent. Met.
   * - DR20
     - Moving the master's drawing primitives into a shared module rewrites the master's layout
       script, so the layout fault's patch no longer applies, and a fault patched into a drawn
       cell's schematic alone reaches no bench.
     - medium
     - The layout fault's patch is made again in the change that moves the primitives, and a
       circuit fault in a drawn cell patches its layout script and schematic together.
     - The primitives moved into ``layout/primitives.py`` with the master's GDS unchanged polygon
       for polygon, and ``tests/faults/split_pair_track.patch`` was made again from the moved
       script. No circuit fault patches the slave or the trim DAC, and the trim DAC's own layout
       fault patches its script. In the clean-clone CI run every fault failed its item: the
       Miller capacitor and bias mirror faults their phase and THD rows at all four corners, the
       logic fault its bench at its one corner, and the master's and trim DAC's layout faults
       LVS. Met.

Review of the landed work
-------------------------

These findings were read from the netlists, runs and datasheet of the work that drew the master and
built the model, logic bench and flow.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by, and state
   * - C8
     - The datasheet printed five or six significant figures (0.045565 %, 0.0037051 deg), and gave
       tt as the corner of the flow's slack, which is the worst over the flow's slow and fast
       corners.
     - low
     - ``scripts/datasheet.py`` rounds every figure to three significant figures, and names the
       flow's slow and fast corners for the flow rows and RTL for the logic rows.
     - Its tests (``tests/test_datasheet.py``) and ``doc/datasheet.md`` as made again from the
       clean-clone CI run. Met.
   * - C9
     - The system deck's 110 us held 14,919 time points at tt, most of them on the edges of nets
       that no analog block sees.
     - medium
     - The clock and enable sources drive the logic's bridge directly, with a kit gate's input
       capacitance on each net and the bridge's threshold at half DVDD. The buffers between the
       logic and the level shifters stay, because their edges reach the analog blocks.
     - ``doc/system_profile.txt``: 5,723 time points at tt in the 100 us deck by ngspice's count,
       against 14,919 in 110 us. The clock is now a digital oscillator on the logic's net, whose
       edges force no time point (Design failures, "System bench over its CPU budget"). Met.
   * - C10
     - The calibration yield of 99.98 % at tt is set by the trim range. The untrimmed DC current
       has a mean of -2.1 uA against a range centred on zero, so the misses sit 3.6 sigma out on
       one side (codes reach 3 and 63 in ``doc/cal_yield.txt``).
     - low
     - None yet. The cause is the offset of the untrimmed current, which the trim range does not
       centre on. The DAC's fixed sink (32 units) or the centring sink can move the range by the
       mean once the slave and trim DAC are drawn and the mean is read again from the extracted
       cells.
     - ``make cal`` (``doc/cal_yield.txt``, before this work's circuit changes). Open, recorded
       here so the centring can follow.
