Calibration logic verification
==============================

The calibration logic ``rtl/cal_sar.sv`` powers the driver up, trims its DC output current with a
six-bit successive-approximation search against the comparator across the dummy, and then hands
the load over from the dummy to the electrodes. We verify it in RTL with Icarus Verilog, using a
self-checking testbench (``rtl/cal_sar_tb.sv``) that runs it against a model of the analog and a
reset test (``rtl/cal_sar_reset_tb.sv``). Both run from ``scripts/logic_bench.py``, which is the
logic bench of sign-off and the ``make logic`` target.

Sequence
--------

While en or READY is low, the reset holds the logic in power-down. The reset is asserted at once
and released through two flops of the clock. The edges below are counted from the rise of en and
READY together, so with en rising half a cycle before a clock edge, done rises 55.5 cycles after en.

Raise en only once AVDD and DVDD are both within their ranges. With en already high while AVDD
rises, the search runs below the supply range and fails. It ends on a wrong code, which leaves
several microamps of DC current in the electrodes until en falls and rises again.

.. list-table::
   :header-rows: 1

   * - Edge
     - Event
   * - 1, 2
     - Reset released through the two flops
   * - 3
     - PD low, dummy switch S_D closed (cal high)
   * - 19
     - Trial of bit 5, with the code still at 100000 from reset
   * - 23
     - COMP sampled by the first synchronizer flop
   * - 25
     - Bit 5 decided from ``comp_sync[1]`` and bit 4 set for its trial
   * - 31, 37, 43, 49
     - Bits 4 to 1 decided, each with the next trial
   * - 55
     - Bit 0 decided, code final
   * - 56
     - Electrode switch S_E closed (drive high) and done high
   * - 57
     - S_D opened (cal low)

Every trial code is sampled on the fourth edge after it is set and decided on the sixth. A bit is
cleared when ``comp_sync[1]`` is high. The code is held until en or READY falls.

Analog model
------------

The testbench models the current into the dummy while S_D is closed as

.. code-block:: text

   I_dummy = I_offset + (code - 32) * 0.625 uA - 0.3125 uA

where ``I_offset`` is the master's DC current into the dummy from ELP to ELN at code 32, the DAC
is offset-binary with 0.625 uA a step, and the last term is the trim DAC's half-unit centring sink,
which is on only while cal is high. COMP is high when ``I_dummy`` times the 20 kohm dummy exceeds the
comparator's own offset voltage, so COMP high means the current is too large for the code under
trial. Because the half unit is taken away during the search only, the code found leaves at most
half a step (0.3125 uA) of current once the dummy is switched out. For example, a net offset of
+2.0 uA ends at code 29 (011101) and leaves 0.125 uA.

In the normal cases the comparator answers 3.5 cycles after the code changes. A sample taken on the
fourth edge after a trial therefore reads that trial's answer, and any earlier sample still reads
the previous code's answer. In the window cases the comparator gives the right answer only from half
a cycle before to half a cycle after each sample edge (23, 29 and so on) and the inverted answer
at all other times, so a decision taken from any other sample flips its bit.

The expected code of a case is found without a search, as the code that brings
``I_offset - V_offset / 20 kohm + (code - 32) * 0.625 uA`` nearest to zero.

Cases
-----

The clock runs at 1 MHz. Each case enables the logic, runs it for 60 edges or until the case
interrupts it, and then drops en for three cycles.

.. list-table::
   :header-rows: 1

   * - Cases
     - Count
     - Stimulus
   * - Code boundaries
     - 126
     - A net offset 20 nA on either side of each of the 63 boundaries between codes, which covers
       the whole trim range
   * - Beyond the range
     - 2
     - +25 uA and -25 uA, which must end at 000000 and 111111
   * - Comparator window
     - 8
     - Codes 0, 63, 21, 42, 32, 31, 7 and 56 with the window comparator
   * - en falling
     - 24
     - en falls 0.3 cycles after edge 1, 2, 3, 18, 19, 22, 23, 24, 25, 40, 55 or 56 and rises again
       either within the same cycle or four cycles later, each followed by a complete calibration
       at another offset
   * - READY falling
     - 3
     - READY falls while enabled, once after edge 30 and once with done high, and the logic
       calibrates again after each return

The comparator offset cycles through 0, 4, -7.5, 9 and -2.5 mV, and en rises 0.5, 0.02, 0.98,
0.27 or 0.73 cycles before a clock edge, which places the enable close to either side of an edge.

Checks
------

A check fails at most once a case, and the testbench prints a line for each failure with the case,
the check and the first wrong value. Its last result line is ``failures = N``.

.. list-table::
   :header-rows: 1

   * - Check
     - Condition
   * - code
     - After edge 55 the code equals the expected code and holds until the logic is disabled
   * - search
     - After every edge before 55 the code equals the trial code of that edge, with the bits above
       the trial as the expected code has them
   * - spacing
     - The search check in the window cases, where it holds only if COMP is sampled exactly on
       the fourth edge after each trial code
   * - done
     - done low after edges 1 to 55 and high from edge 56
   * - handover
     - drive high from edge 56, cal low from edge 57, and drive already high whenever cal falls
   * - power-up
     - PD high and cal low until edge 3, then PD low and cal high
   * - code 000000
     - No code 000000 before the last decision, including steps between edges
   * - reset
     - 1 ns after en or READY falls, and on every falling clock edge while disabled, the code is
       100000, PD high and cal, drive and done low

Reset test
----------

In the reset test every flop of cal_sar starts unknown, as Icarus leaves it, with en and READY low
and COMP unknown. After four clock edges we count every output bit that is still X or Z
(TRIM[5:0], cal, drive, PD and done, 10 bits), and the test prints ``unknown_outputs = N``. The
reset flops are cleared on a clock edge as well as on the fall of en and READY, which matters here
because an input held low from the start gives no falling edge.

Results
-------

The figures below come from the RTL, since no schematic or extracted netlist takes part in these
benches, with the command::

   signoff sim signoff/excitationdriver.toml logic --corner tt --out build/logic

.. list-table::
   :header-rows: 1

   * - Figure
     - Result
     - Limit
   * - Failed checks of the testbench, 163 cases
     - 0
     - at most 0
   * - Output bits unknown after reset
     - 0
     - at most 0

The planted fault ``tests/faults/comp_sampled_early.patch`` decides each bit from a sample taken
one edge after its trial code, with the bit timing otherwise unchanged. Applied to a copy of the
project and run with ``python3 scripts/logic_bench.py``, it gave 292 failed checks (147 code, 137
search and all 8 spacing) and no unknown output.
