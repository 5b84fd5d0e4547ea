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

Every figure below is from the schematic with estimated wire loads, made by `signoff sim` on the
configuration `signoff/excitationdriver.toml`, worst over the four locked corners (tt; ss at -40 C
and 105 C with 3.0 V; ff at -40 C with 3.6 V) unless the row says otherwise. They were made before
the master was drawn. The drawn master, its sign-off and its figures at tt on the extracted netlist
are in `doc/layout.rst`.

| Row | Limit | Worst figure | Where | Run |
|---|---|---|---|---|
| DC load current after calibration, 8 mismatch samples | at most 1.5 uA | 0.46 uA | ss_hot, sample 8 | system bench |
| Calibration cycles, enable to done | at most 80 | 53.5 | every corner | system bench |
| Load current peak-to-peak, typical | 490 to 510 uA | 500.4 uA | tt | system bench |
| Load current peak-to-peak | 440 to 570 uA | 449.3 uA and 559.3 uA | ss_hot and ff_cold | system bench |
| AVDD supply current, typical | at most 2.2 mA | 1.58 mA | tt | system bench |
| Flatness, 10 kHz to 500 kHz, 100 ohm and 1 kohm | at most 1 % | 0.031 % | ss_hot, 100 ohm | ac bench |
| Phase delay at 500 kHz into 1 kohm | at most 4 deg | 2.78 deg | ss_hot | ac bench |
| Output impedance at 10 kHz | at least 1 Mohm | 22.8 Mohm | ss_hot | zout bench |
| THD at 100 kHz, 500 uA peak-to-peak, 1 kohm | at most -46 dB | -52.4 dB | ss_hot | thd bench |
| Master phase margin, drive and calibration | at least 45 deg | 62.1 deg | ff_cold, calibration | loop bench |
| Slave phase margin, drive and calibration | at least 45 deg | 83.2 deg | ff_cold, drive, 1 kohm | loop bench |
| Peak electrode current at power-up | at most 1 uA | 0.021 uA | ff_cold | powerup bench |
| Output impedance at 500 kHz (stretch) | at least 200 kohm | 470 kohm | ff_cold | zout bench |
| Load common mode at 100 kHz (stretch) | at most 10 mV | 9.15 mV | ss_cold | thd bench |
| DC load current before calibration (printed) | none | 10.1 uA | ff_cold, mismatch | system bench |

The trim codes of the 32 mismatch samples span 16 to 47, inside the 0 to 63 range. The system bench
takes 342 s of one core at tt with the machine loaded, far over its budget (see `signoff/pending`).
A whole CI run took 21 minutes on 8 cores, 18 of them in the spec check.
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

The block currents are from operating-point and transient runs of each block on its own at tt,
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
| READY | output | DVDD | High once both supplies are valid; the logic is held in reset while it is low |

## Operation

While en or READY is low the logic holds the analog powered down with the electrodes and the dummy
disconnected and the code at 100000. After release it clears PD and switches the dummy in on the
first clock edge, waits 16 cycles for bias and loops to settle, then tries bits 5 down to 0, six
cycles a bit. COMP is sampled by the first synchronizer flop four cycles after each trial code, and
the decision and the next trial share one edge. The electrodes are switched in on edge 54 with done,
and the dummy is switched out one edge later. The code is held until en falls.

## Build and test

`signoff` is a tool this project needs. It judges the benches against the specification's rows, and
its last line is the verdict: only SIGNOFF PASS is signed off. The project also needs ngspice 45,
Verilator, Python 3 with the packages in `requirements.txt`, and the IHP SG13G2 kit under
`PDK_ROOT`.

On a fresh machine:

```
make typ     # the system bench at typical, printing its figures
make test    # builds everything, runs the project's own tests, then signoff run on each configuration
```

`make layout` draws the master and runs its sign-off (`signoff/master.toml`), and `make layout-png`
redraws its picture in `doc/`. `make gmid` regenerates the gm/ID, intrinsic gain and fT tables in `doc/gmid/`.
