Driver model
============

The model describes the driver's small-signal response as the master's current loop. The DDTA
turns the difference between the drive voltage and the voltage across Rs into a current at G, the
6 pF C_G integrates it, and the cascoded output PMOS turns G into the current through Rs. The load
current is then

.. code-block:: text

   I_load / V_in = k_in / Rs x T / (1 + T) x H_L

   T   = A gm Rs Z_o / (Z_o + Rs + Z_L)           master loop gain
   A   = Gm / (1/r_G + s C_G)                     DDTA voltage gain, Gm = Gm0 / (1 + s/p_DDTA)
   gm  = gm0 / (1 + s/p_out)                      output stage, G to OUTP
   Z_o = r_o || 1/(s C_out)                       output stage and sink at OUTP
   H_L = 1 / (1 + Y_sh r_node),  Z_L = r_node H_L  share of the Rs current that reaches the load
   Y_sh = g_sh + s (C_sh + C_sense)               shunt at LOADP outside the loop

where k_in carries the input network (the 50 ohm sources and the input pair against the sense
pair, with its pole p_in) and r_node is the LOADP voltage per unit of load current (half the load,
since the slave holds the common mode, and S_E). The output impedance between the electrodes is

.. code-block:: text

   Rout = Z_o + (A gm Z_o + 1) Rs
   Zout = 2 / (1/Rout + Y_sh + s C_pad,N)

The factor 2 comes from the slave, which holds the mean of LOADP and LOADN, so each side moves by
half the test voltage. The ELN pad is charged by the test source, because the slave drives LOADN
and not ELN. Below the loop bandwidth Rout is hundreds of Gohm, so the shunt capacitance sets Zout.

The code is in ``model/``: ``driver.py`` holds the equations above, ``offset.py`` the pre-trim
spread, ``trim.py`` the trim search, ``params.py`` the parameter file and ``extract.py`` the
reading of the block benches.

Parameters
----------

Each parameter is read at the corner in hand from two block benches, which the model bench
(``model/bench.py``) runs through the kit header and netlist that signoff hands it. Both reach
their operating point through the transient fallback, as the driver's benches do. Parameters come
from node voltages and source currents only, because the extracted master's devices are
renumbered.

``bench/model/master.sp`` holds the master alone, with 10 uA into IBN, the drive inputs at AVDD/2
through 50 ohm and 500 ohm from LOADP to 0.42 AVDD. Four ac runs excite it in turn: a series
voltage on the sense pins, a current into G, a current into OUTP and the drive input. The node
equations at G (``v_G Y_G = I_G + Gm v_d``) and at OUTP (``I_Rs = Y_P v_G - Y_o v_OUTP + I_O``)
are solved at each frequency from two runs each. The current into G goes through a top-level
source on the net ``xm.g``, which ngspice joins to the extracted net.

``bench/model/shunt.sp`` holds the load node without the master: bias, slave, trim DAC at code 32,
comparator, load switch in drive, the wiring capacitors, the pads and the 1 kohm load. A current
injected at LOADP gives the shunt admittance (injected current less load current, over the LOADP
voltage) and r_node.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Read from
     - Where
     - tt
     - ss_hot
   * - Gm0
     - DDTA transconductance at 1 kHz
     - master, sense and G runs
     - 178.3 uS
     - 157.2 uS
   * - p_DDTA
     - phase lag of Gm at 10 MHz
     - master
     - 68.5 MHz
     - 59.5 MHz
   * - r_G, C_G
     - admittance at G, 1 kHz and 500 kHz
     - master
     - 12.0 Mohm, 6.63 pF
     - 13.4 Mohm, 7.20 pF
   * - gm0, p_out
     - output stage at 1 kHz, phase lag at 10 MHz
     - master, sense and OUTP runs
     - 3.21 mS, 980 MHz
     - 2.79 mS, 893 MHz
   * - r_o, C_out
     - admittance at OUTP, 1 kHz and 500 kHz
     - master
     - 931 kohm, 0.38 pF
     - 919 kohm, 0.39 pF
   * - Rs
     - voltage over current of Rs at 1 kHz
     - master, G run
     - 999 ohm
     - 1113 ohm
   * - C_sense
     - SENSE_LO pin current over LOADP voltage at 500 kHz
     - master, G run
     - -0.13 pF
     - -0.15 pF
   * - C_sh, r_node
     - shunt admittance at 500 kHz, LOADP voltage per load current at 1 kHz
     - shunt
     - 0.97 pF, 556 ohm
     - 0.92 pF, 588 ohm

C_sense comes out negative at every corner, about -0.1 pF, and is taken as measured. It is a small
correction to C_sh. The parameter file of each run is
``model_params.txt`` in the run folder, and a missing or unreadable parameter stops the bench.

Agreement
---------

The same bench runs the whole driver on transistors (``bench/model/driver.sp``: the ac deck into
1 kohm, then the output impedance test source in its place) and prints the model's error. Each row
below is from ``signoff sim signoff/excitationdriver.toml model --corner CORNER``, with the
extracted master and the other cells as schematics.

.. list-table::
   :header-rows: 1

   * - Corner
     - Ratio, model
     - Ratio, transistors
     - Ratio error
     - Phase, model
     - Phase, transistors
     - Phase error
     - Zout error at 10 kHz
   * - tt
     - 0.99969
     - 0.99986
     - 0.018 %
     - 2.206 deg
     - 2.204 deg
     - 0.002 deg
     - 0.32 %
   * - ss_cold
     - 0.99966
     - 0.99992
     - 0.026 %
     - 2.170 deg
     - 2.172 deg
     - 0.003 deg
     - -2.8 %
   * - ss_hot
     - 0.99943
     - 0.99965
     - 0.022 %
     - 2.779 deg
     - 2.781 deg
     - 0.002 deg
     - 4.9 %
   * - ff_cold
     - 0.99983
     - 0.99996
     - 0.013 %
     - 1.778 deg
     - 1.774 deg
     - 0.004 deg
     - -2.2 %

The ratio is the 500 kHz to 10 kHz load-current amplitude ratio, and the row model_agreement holds
its error to 1 %. The ratio itself is within 0.04 % of 1 at every corner, so a model with an
infinitely fast loop would also meet that row, and so would a single-pole model that is several
times off in bandwidth. The project's own row model_phase therefore holds the phase at 500 kHz to
0.3 deg. The phase is set to first order by C_G / (Gm0 gm0 Rs) and by the shunt, so a 10 % error
in any of these moves it by about 0.25 deg at ss_hot. The non-dominant poles enter the phase at
500 kHz only through the loop gain's inverse, which is why the model agrees to a few millidegrees
there while it departs from the transistors near the loop's crossover, where single poles stand in
for the DDTA's fold and mirror nodes (at tt and 10 MHz, 1.8 % low in gain and 1.7 deg short in
phase).

The model bench takes about 2 minutes of one core at a corner, two thirds of it in the two
transient operating points of the whole driver.

Sweeps and noise
----------------

``make model`` runs the model bench and the noise bench at each corner, one after the other, and
``model/sweeps.py`` gathers their results into ``doc/model_sweeps.txt``, ``doc/model_gain.png``
(load current per volt and phase, model dashed) and ``doc/model_zout.png``.

The output current noise comes from a ``.noise`` run of the whole driver (``bench/model/noise.sp``)
with a noiseless 1 kohm load, and is an estimate. ngspice has no periodic noise analysis, so the
run takes the operating point with the sine at zero. The run uses the sparse solver, because KLU
breaks ``.noise``. The post script stops the run when Rs contributes less than half of its own
thermal noise, which would mean that the poly resistors make no noise. At tt (``signoff sim
signoff/excitationdriver.toml noise --corner tt``) the noise is 63.8 pA/rtHz at 100 kHz, of which
Rs gives 5.8 pA/rtHz (its thermal noise alone is 4.1 pA/rtHz), and 43.3 nA rms from 10 kHz to
500 kHz.

Calibration yield
-----------------

``make cal`` (``model/cal.py``) runs the trim search of ``model/trim.py`` over 10,000 draws at each
corner of the mismatch records of ``make mc``: the system bench's untrimmed DC current, the DAC's
output at every code, the comparator's offset, and the shift from the end of calibration to drive
(the DC current in drive less the residual on the dummy). The pre-trim current, the shift and the
offset are drawn from normal fits to the samples, and each draw takes one sampled DAC curve, so
its DNL comes with it. The comparator offset enters as a current through the 20 kohm dummy, and
the centring sink as 0.3125 uA. The search tries bits 5 down to 0 and keeps a bit while the
comparator still asks for the current it adds. ``doc/cal_yield.txt`` gives the yield against the
1.5 uA row with percentiles, and ``doc/cal_yield.png`` the current before and after trim. The
records are not in this tree yet, so ``make cal`` stops with the name of the missing file. The
tests run it on a made-up fixture in ``tests/fixtures/``.

``model/offset.py`` gives the pre-trim spread from the mismatch terms: a pair's VT offset enters
the load current as 1/Rs, and a branch current mismatch (tails, folding sinks, mirror load) as
(R_deg/2 + 1/gm)/Rs. With R_deg = 9 kohm and gm near 0.9 mS that gain is about 5.6 times a pair's.
