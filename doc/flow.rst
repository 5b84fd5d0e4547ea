Calibration logic through the stock flow
========================================

The calibration logic ``cal_sar`` (``rtl/cal_sar.sv``, 28 flops) runs on DVDD, 1.08 to 1.32 V, at
a 1 MHz clock. We take it through the stock OpenROAD flow (ORFS, installed under
``/opt/orfs/flow``) on ihp-sg13g2, from the SystemVerilog to a routed GDS, to show that it routes
cleanly and meets setup and hold at both ends of the DVDD range. The driver's testbenches still
simulate the RTL as a Verilator model, so the routed layout is not part of any analog figure.

.. image:: cal_sar_routed.png
   :width: 560

The picture shows the routed block with its cells, Metal1 to Metal5 and the vias. The supply ring
and stripes on TopMetal1 and TopMetal2 are left out. It is drawn from the flow's ``6_final.gds`` by
``layout/png.py`` (``make flow-png``).

Running the flow
----------------

``make flow`` runs ``flow/run.py``. The script empties ``build/flow``, runs the flow's ``finish``
target on two cores with ``flow/config.mk`` as the design configuration and ``build/flow`` as
``WORK_HOME``, then reads the flow's reports and prints three figures::

    drc_violations = 0
    setup_slack_ns = 799.060
    hold_slack_ns = 0.120

The routed violation count is ``detailedroute__route__drc_errors`` from
``logs/ihp-sg13g2/cal_sar/base/5_2_route.json``. The slacks come from
``reports/ihp-sg13g2/cal_sar/base/6_corner_slack.rpt``, which ``flow/corner_slack.tcl`` writes at the
end of the flow's final report, after the routed layout has been extracted by OpenRCX. It holds
``report_checks -scenes CORNER -path_delay max|min -format slack_only`` for each corner, and the
script prints the worst over both corners and both path groups (``clk`` and ``asynchronous``, the
latter being the recovery and removal checks of the reset pins). A failed flow step, a missing
report, a missing corner or a line that does not parse makes the script exit with an error and the
tail of the flow's log (``build/flow/flow.log``). The flow defaults to ``FLOW_HOME=/opt/orfs/flow``
and ``PDK_ROOT=/opt/pdk``, writes nothing outside ``build/flow`` apart from the settings folders ``.klayout`` and
``.local`` under ``$HOME``, and runs with an empty home folder.

Sign-off runs the script as the command bench ``flow`` of ``signoff/excitationdriver.toml``, once,
since the flow times its own corners. Its rows are:

.. list-table::
   :header-rows: 1
   :widths: 16 34 20 30

   * - Row
     - Figure
     - Limit
     - Result
   * - flow_drc
     - ``flow.drc_violations``
     - at most 0
     - 0
   * - flow_setup
     - ``flow.setup_slack_ns``
     - at least 0 ns
     - 799.06 ns
   * - flow_hold
     - ``flow.hold_slack_ns``
     - at least 0 ns
     - 0.12 ns

These come from ``signoff sim signoff/excitationdriver.toml flow --corner tt --out build/flow_sim``.
The corner name is only a label there, because the bench has no corners of its own. The figures are
from the flow's routed and extracted logic, not from the driver's schematic or its extracted
master. The bench has a 10 minute limit. A whole run of ``flow/run.py`` took 2.2 minutes of wall
time in the project's worktree and 1.7 minutes on a clean clone with an empty home folder, of which
the flow's own steps account for 76 s (detailed routing 49 s).

Settings
--------

.. list-table::
   :header-rows: 1
   :widths: 32 22 46

   * - Variable
     - Value
     - Reason
   * - ``SYNTH_HDL_FRONTEND``
     - ``slang``
     - Yosys reads the SystemVerilog through its built-in slang frontend.
   * - ``CORNERS``
     - ``slow fast``
     - The flow repairs timing at one corner unless it is given both.
   * - ``LIB_FILES``
     - the slow Liberty
     - Synthesis maps at the slow corner.
   * - ``CORE_UTILIZATION``, ``PLACE_DENSITY``
     - 35 %, 0.60
     - A small, easily routed block. The die comes out 112.9 um square.
   * - ``MAKE_TRACKS``
     - ``flow/tracks.tcl``
     - The platform's tracks miss the cells' pin grid. Metal1 to Metal5 get 0.48 um across and
       0.42 um up.
   * - ``FASTROUTE_TCL``
     - ``flow/fastroute.tcl``
     - Layer adjustment 0.3 in place of the platform's 0.05. Together with the tracks, it brings
       routing down to about a third of the time.
   * - ``CTS_CLUSTER_SIZE``, ``CTS_BUF_DISTANCE``
     - 8, 100 um
     - The kit's Liberty limits fanout to 8, and the clock tree must keep to it as well.
   * - ``SKIP_CTS_REPAIR_TIMING``, ``POST_CTS_TCL``
     - 1, ``flow/post_cts.tcl``
     - The port budgets count from the clock's mean arrival at the registers, which exists only
       once the tree is built. The script sets ``::clock_tree_built``, reads the SDC again (from
       ``CAL_SAR_SDC``, since ``SDC_FILE`` is no longer set by then) and repairs timing.
   * - ``HOLD_SLACK_MARGIN``
     - 0.1 ns
     - Hold is repaired to 0.1 ns rather than to zero, so that a separate timing of the same
       layout, one corner at a time, keeps a margin.
   * - ``FILL_CELLS``
     - ``sg13g2_fill_1 sg13g2_fill_2``
     - Fill goes in after detailed routing, so it takes no decap cells.
   * - ``POST_FINAL_REPORT_TCL``
     - ``flow/corner_slack.tcl``
     - Writes the worst slack of each corner for ``flow/run.py``.

Note that ``with_output_to_variable`` in OpenROAD evaluates its body in its own scope and hides any
error, so ``flow/corner_slack.tcl`` passes it a command with the corner already substituted. An
empty section in the report is treated as a failure by ``flow/run.py``.

Liberty
-------

The flow times with the kit's Liberty, revision 0.1.4, and not with the platform's copies under
``/opt/orfs/flow/platforms/ihp-sg13g2/lib``, which are revision 0.1.3. Between the two, the cell
footprints were renamed, pin capacitance ranges were widened and the ``sdf_cond`` expressions changed.
The files are, under ``$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/``:

.. list-table::
   :header-rows: 1
   :widths: 16 44 40

   * - Corner
     - File
     - Use
   * - slow
     - ``sg13g2_stdcell_slow_1p08V_125C.lib``
     - synthesis, setup and hold at 1.08 V
   * - fast
     - ``sg13g2_stdcell_fast_1p32V_m40C.lib``
     - setup and hold at 1.32 V
   * - typical
     - ``sg13g2_stdcell_typ_1p20V_25C.lib``
     - set as ``TYP_LIB_FILES`` for completeness, not timed

The technology and cell LEF and the cell GDS stay the platform's.

Constraints
-----------

``flow/constraint.sdc`` defines the clock ``clk`` at 1000 ns and derates every cell and net by 5 %
(``set_timing_derate -early 0.95`` and ``-late 1.05``). The ports are as follows:

.. list-table::
   :header-rows: 1
   :widths: 20 30 50

   * - Port
     - Source or load
     - Constraint
   * - ``clk``, ``en``
     - kit buffer
     - driven by ``sg13g2_buf_1``
   * - ``comp``, ``ready``
     - ``level_down``
     - driven by ``sg13g2_inv_1``, which stands in for the level shifter's HV output inverter
   * - ``en``, ``ready``, ``comp``
     -
     - input delay 200 ns max, 0 ns min
   * - ``trim[5:0]``, ``cal``, ``drive``, ``pd``, ``done``
     - ``level_up`` inputs
     - 20 fF load, output delay 200 ns max, 0 ns min

Every input is asynchronous to ``clk``. ``comp`` goes through the two-flop synchronizer, and ``en``
and ``ready`` reach the registers only through the reset synchronizer, so the input delays simply
keep each path short and give hold and removal a real check. The port delays are given relative to
the clock's mean arrival at the registers with ``at_mean_arrival`` from ``/opt/signoff/sdc.tcl``,
so that before the tree they are plain ``-clock clk`` delays and after it they carry a
``-reference_pin``.

Layout
------

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Item
     - Value
   * - Die, core
     - 112.9 um by 112.9 um (12,750 um2), core 5,842 um2
   * - Standard cells
     - 127 cells, 2,304 um2, 39 % of the core
   * - Flops
     - 28 ``sg13g2_dfrbpq_1``
   * - Clock tree
     - 5 ``sg13g2_buf_4``, 0.10 ns hold skew
   * - Repair
     - 21 buffers, including the port buffers and one ``sg13g2_dlygate4sd3_1`` for hold
   * - Routing violations
     - 0 after 28 iterations of detailed routing

The worst hold slack, 0.12 ns, is at the fast corner in the ``clk`` group. The closest removal check
is from ``en`` to the reset pin of ``reset_sync[1]``, with 0.15 ns at the fast corner. Setup has
almost the whole period to spare.

The flow's own ``make drc`` and ``make lvs`` are not run. Without fill, ``make drc`` reports the
whole-die density rules, and ``make lvs`` fails as installed.
