# excitationdriver

A self-calibrating sinusoidal current driver for one excitation channel of an electrical impedance
tomography and conductivity-sensing chip on IHP SG13G2. It drives 500 uA peak-to-peak into
electrode loads of 100 ohm to 1 kohm from 10 kHz to 500 kHz, from a 3.0 to 3.6 V analog supply and a
1.08 to 1.32 V logic supply, over -40 to 105 C. At enable it trims its own DC output current to zero
against a dummy load, so the electrodes never polarise.

The driver is a linear-feedback current source. A differential drive voltage of 250 mV peak is
forced across a 1 kohm rppd sense resistor Rs by the master, a source-degenerated differential
difference transconductance amplifier (DDTA) driving a cascoded class-A PMOS output stage, so the
transconductance is 1/Rs. A matched NMOS sink takes the output stage's standing current. The slave,
a Miller two-stage amplifier, holds the load common mode at VMID and sinks the signal current. A
6-bit current DAC at the load node cancels the master's offset, found by a successive-approximation
search against a 20 kohm dummy read by an open-loop comparator.

```
                               AVDD
                                |
 VINP, VINN -->+------+  G  +---------+ OUTP           LOADP
 SENSE_HI,  -->| DDTA |---->| PMOS    |----+-- Rs --+----+----- S_E ----- ELP
 SENSE_LO      +------+     | cascode |    |        |    |                |
                            +---------+   NMOS     trim  S_D              load
                                          cascode  DAC   |                |
                                          sink           20k || C_D       |
                                           |             (comparator      |
                                          VSS             across it)      |
 LOADP, LOADN (sense) --> slave (mean held at VMID) --> LOADN --- S_E --- ELN

 CLK, EN --> cal_sar --> TRIM[5:0], CAL, DRIVE, PD --> level_up --> analog blocks
 comparator --> level_down --> COMP --> cal_sar
 power-on monitor --> level_up force inputs, and READY --> cal_sar reset
```

## Results

The master, the slave and the trim DAC are drawn (`layout/`, see `doc/layout.rst`), and every figure
below comes from their extractions: Magic's netlist of each layout with the fingers of each device
merged, and the other six cells as schematics with estimated wire loads. Each figure is the worst
over the four locked corners (tt; ss at -40 C and 105 C with 3.0 V; ff at -40 C with 3.6 V) from one
run of `make test` on a clean clone of the commit before the datasheet's (every configuration ended
SIGNOFF PASS), that is `signoff run signoff/excitationdriver.toml` and, for each drawn cell's own
row, `signoff run signoff/CELL.toml`, in which that cell is Magic's netlist as written and the other
two drawn cells their merged extractions. Rows with mismatch take 8 fixed-seed samples at each
corner. Note that sign-off prints the driver's rows as "met on the schematic" and writes
`netlist=schematic` in `spec/values.csv`, because it counts a figure as extracted only when every
cell of the bench is drawn. The decks it simulates hold the three extracted cells all the same.

| Row | Limit | Worst figure | Where | Bench |
|---|---|---|---|---|
| DC load current after calibration, 8 mismatch samples | at most 1.5 uA | 0.38 uA | ff_cold, sample 7 | system |
| Calibration cycles, enable to done | at most 80 | 55.5 | every corner | system |
| Load current peak-to-peak, typical | 490 to 510 uA | 500.4 uA | tt | system |
| Load current peak-to-peak | 440 to 570 uA | 449.3 uA and 559.3 uA | ss_hot and ff_cold | system |
| AVDD supply current, typical | at most 2.2 mA | 1.58 mA | tt | system |
| Flatness, 10 kHz to 500 kHz, 100 ohm and 1 kohm | at most 1 % | 0.045 % | ss_hot, 100 ohm | ac |
| Phase delay at 500 kHz into 1 kohm | at most 4 deg | 2.78 deg | ss_hot | ac |
| Phase delay at 500 kHz, drawn master's own row | at most 4 deg | 2.78 deg | ss_hot | master |
| Phase delay at 500 kHz, trim code 63, drawn trim DAC's own row | at most 4 deg | 2.78 deg | ss_hot | trim_dac |
| Output impedance at 10 kHz | at least 1 Mohm | 22.4 Mohm | ff_cold | zout |
| THD at 100 kHz, 500 uA peak-to-peak, 1 kohm | at most -46 dB | -56.8 dB | ss_hot | thd |
| Output-stage headroom, 100 ohm and 1 kohm (own row) | at least 50 mV | 118.6 mV | ff_cold, 1 kohm | thd |
| Catch device below threshold, 100 ohm and 1 kohm (own row) | at least 100 mV | 389 mV | ss_cold, 1 kohm | thd |
| Master phase margin, drive and calibration | at least 45 deg | 75.6 deg | ff_cold, drive, 1 kohm | loop |
| Slave phase margin, drive and calibration | at least 45 deg | 86.5 deg | ff_cold, drive, 1 kohm | loop |
| Slave phase margin, drawn slave's own row | at least 45 deg | 86.6 deg | ff_cold, drive | slave |
| Peak electrode current at power-up | at most 1 uA | 0.016 uA | ff_cold | powerup |
| Model against transistors, 500 kHz to 10 kHz amplitude ratio | at most 1 % | 0.027 % | ss_cold | model |
| Model against transistors, phase at 500 kHz (own row) | at most 0.3 deg | 0.0035 deg | ff_cold | model |
| Failed checks of the logic testbench, and unknown outputs after reset | 0 and 0 | 0 and 0 | RTL | logic |
| Routing violations, worst setup and hold slack of the logic | 0, at least 0 ns, at least 0 ns | 0, 799.06 ns, 0.12 ns | slow and fast | flow |
| Output impedance at 500 kHz (stretch) | at least 200 kohm | 453 kohm | ff_cold | zout |
| Load common mode at 100 kHz (stretch) | at most 10 mV | 9.91 mV | ss_cold | thd |
| DC load current before calibration (printed), largest of the 32 samples | none | 5.54 uA | ff_cold, sample 3 | system |

The calibration logic routes through the stock OpenROAD flow with 0 violations, 799.06 ns of setup
slack and 0.12 ns of hold slack, the worst over its slow and fast corners with a 5 % derate
(`signoff sim signoff/excitationdriver.toml flow --corner tt`, from the flow's routed and extracted
logic, see `doc/flow.rst`).

The model (`doc/model.rst`) is built at each corner from block benches of the master and the load
node, and its bench runs the whole driver's ac deck beside it. Note what its 1 % row can show. The
500 kHz to 10 kHz amplitude ratio is itself within 0.04 % of 1 (0.99967 to 0.99997 from the
transistors, 0.99943 to 0.99983 from the model), so a model with infinite loop gain would also
agree within 1 %, and the row model_agreement cannot fail on its own. The loop's dynamics show in
the phase at 500 kHz: 1.780 to 2.781 deg from the model against 1.776 to 2.783 deg from the
transistors, which the own row model_phase holds to 0.3 deg. The model's output impedance at
10 kHz is within -2.7 % to +4.9 % of the transistors'. These figures are from the model bench of
the same CI run, with the three drawn cells extracted.

The trim codes of the 32 mismatch samples span 24 to 40, inside the 0 to 63 range. The longer
records of `make mc` (64 samples at tt and at ss_cold, `doc/mc.txt`) give trim codes 20 to 55 and
at most 0.44 uA in drive, and `make cal` puts the calibration yield at 99.98 % (tt) and 99.99 %
(ss_cold) over 10,000 draws each (`doc/cal_yield.txt`). The datasheet is `doc/datasheet.md`.

The whole CI run (`.ci/run`) on a clean clone with an empty HOME, under `/usr/bin/time -v`, took
8 minutes 50 s of wall time and 3,199 s of CPU (3,142 s user, 57 s system) on one 8-core machine,
against 30 minutes and 6,000 s. On 2 cores the same work would take about 28 minutes: the run kept
on average 6.0 cores busy, so about 380 s of its wall time ran 8 at a time and about 150 s on one
core. The same run on the commit before this datasheet's took 7 minutes 41 s and 2,734 s (2,682 s
user, 52 s system), every configuration again SIGNOFF PASS. The system bench's 36 runs took at
most 78.7 s of one core each, 8 at a time, against 90 s (`make profile`, `doc/system_profile.txt`);
the costs and what changed are in `doc/simulation_cost.rst`.
The same benches at the crossings the ranges allow (fast and hot at 3.0 V, and the passives
against the transistors) are in `doc/crossings.rst`, run once outside CI with `runs/review.toml`.
The review of the first cut and its repairs are in `doc/design_review.rst`.
The calibration logic is checked in RTL by a testbench and a reset test in Icarus (`doc/logic.rst`),
with no failed check and no unknown output (`signoff sim signoff/excitationdriver.toml logic --corner tt`).
Rows that are not met or not built yet are listed in `signoff/pending`, which CI prints.

## Blocks

| Cell | Function | AVDD current (tt) |
|---|---|---|
| `master` | DDTA, output transconductor, NMOS sink and Rs, sense pins SENSE_HI and SENSE_LO | 984 uA |
| `slave` | Miller two-stage amplifier with a differential-difference input | 434 uA |
| `bias` | Mirrors the 10 uA IBIAS to each block, gated by PD. VMID at 0.42 AVDD, on in power-down | 51 uA, and 4.2 uA in the VMID divider |
| `trim_dac` | 6-bit offset-binary current DAC, 0.625 uA a step, with the half-unit centring sink | 43.6 uA |
| `comparator` | Two-stage open-loop comparator across the dummy | 31 uA |
| `load_switch` | S_E, S_D, the 20 kohm rhigh dummy and its 10 pF C_D | leakage |
| `level_up`, `level_down` | DVDD to AVDD with a forced safe state, AVDD to DVDD | leakage |
| `por` | Power-on monitor: holds the level shifters and the logic while DVDD is low | 0.8 uA |
| `excitation_driver` | Top: joins the blocks and the sense pins (`excitation_core` keeps them open) | |
| `rtl/cal_sar.sv` | Power-down, calibration sequence and trim search | DVDD only |

The block currents are from operating-point and transient runs of each block's schematic on its own at tt,
with benches that stay outside the project (the slave's is the master-and-slave bench less the
master). Their sum, 1.55 mA, is within 2 % of the system bench's 1.58 mA.

## Ports

| Port | Direction | Domain | Function |
|---|---|---|---|
| AVDD, VSS | supply | 3.0 to 3.6 V | Analog supply and the one ground |
| DVDD | supply | 1.08 to 1.32 V | Logic supply |
| IBIAS | input | AVDD | 10 uA reference current into the chip |
| VINP, VINN | input | AVDD | Drive voltage, 250 mV peak differential, common mode AVDD/2 |
| ELP, ELN | inout | AVDD | Electrodes, 100 ohm to 1 kohm between them |
| TRIM[5:0], CAL, DRIVE, PD | input | DVDD | From `cal_sar` |
| COMP | output | DVDD | High when DC current flows from ELP to ELN through the dummy |
| READY | output | DVDD | High once DVDD passes about 0.8 V. AVDD is not watched. The logic is held in reset while it is low |

## Operation

While en or READY is low the logic holds the analog powered down with the electrodes and the dummy
disconnected and the code at 100000. The reset takes effect at once when either falls, and is
released through two flops of the clock, so a rising en that lands near a clock edge cannot split
the first edge across the flops. On the third edge after en it clears PD and switches the dummy in,
waits 16 cycles for bias and loops to settle, then tries bits 5 down to 0, six cycles a bit. COMP is
sampled by the first synchronizer flop four cycles after each trial code, and the decision and the
next trial share one edge. The electrodes are switched in on edge 56 with done, and the dummy is
switched out one edge later. The code is held until en falls. Raise en only once AVDD and DVDD are
both within their ranges. With en already high while AVDD rises, the search runs below the supply
range and fails. It ends on a wrong code, which leaves several microamps of DC current in the
electrodes until en falls and rises again.

## Build and test

`signoff` is a tool this project needs. It judges the benches against the specification's rows, and
its last line is the verdict: only SIGNOFF PASS is signed off. The project also needs ngspice 45,
Verilator, Python 3 with the packages in `requirements.txt`, the IHP SG13G2 kit under `PDK_ROOT`,
and OpenROAD, Yosys and KLayout with the stock OpenROAD flow under `FLOW_HOME` (`/opt/orfs/flow`).

On a fresh machine:

```
make typ     # the system bench at typical, printing its figures
make test    # builds everything, runs the project's own tests, then signoff run on each configuration
```

`make layout` draws the master, the slave and the trim DAC and runs the sign-off of each
(`signoff/master.toml`, `signoff/slave.toml`, `signoff/trim_dac.toml`), and `make layout-png`
redraws their pictures in `doc/`. `make logic` runs the logic's testbench and reset test in Icarus
(`doc/logic.rst`). `make flow` takes the calibration logic through the stock OpenROAD flow and
prints its routing violations and worst slack (`doc/flow.rst`), and `make flow-png` redraws the
routed logic in `doc/`. `make gmid` regenerates the gm/ID, intrinsic gain and fT tables in
`doc/gmid/`.

The long records stay out of CI and are committed in `doc/`, each naming its generator and run:

| Target | Runs | Writes |
|---|---|---|
| `make corners` | every bench at every locked corner, nominal devices | `doc/corners.txt` |
| `make mc` | the system bench with 64 fixed-seed mismatch samples at tt and ss_cold, and the trim DAC and comparator (`runs/mc.toml`) with the same samples | `doc/mc.txt`, `doc/mc_*.csv` |
| `make model` | the model's sweeps from 1 kHz to 10 MHz beside the transistors, and the output current noise | `doc/model_sweeps.txt` and plots |
| `make cal` | the calibration yield over 10,000 draws, built from the records of `make mc` | `doc/cal_yield.txt` and a plot |
| `make datasheet` | the datasheet from the last sign-off runs and these records | `doc/datasheet.md` |
| `make profile` | the system bench's 36 sign-off runs, as many at a time as there are cores, each run again phase by phase | `doc/system_profile.txt` (read in `doc/simulation_cost.rst`) |

The model and its agreement with the transistors are described in `doc/model.rst`.
