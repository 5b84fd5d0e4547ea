# Excitation driver datasheet

Written by `scripts/datasheet.py` (`make datasheet`) from the sign-off runs in `build/signoff/excitationdriver`, `build/signoff/master`, `build/signoff/slave` and `build/signoff/trim_dac`
and from the records in `doc/`. Edit the generator, not this file.

The excitation driver is a self-calibrating sinusoidal current source for one channel of an
electrical impedance tomography chip on IHP SG13G2. It forces a differential drive voltage across a
1 kohm sense resistor with a linear current loop, so 250 mV peak at the input gives 500 uA
peak-to-peak in the electrodes, and at enable it trims its own DC output current to zero against a
dummy load. The drawn cells are the master, the slave and the trim DAC.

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

The calibration logic `cal_sar` also takes the 1 MHz clock CLK and the enable EN on DVDD.

## Operating conditions

| Condition | Range |
|---|---|
| AVDD | 3.0 to 3.6 V |
| DVDD | 1.08 to 1.32 V |
| Temperature | -40 to 105 C |
| Load between ELP and ELN | 100 ohm to 1 kohm |
| Drive frequency | 10 kHz to 500 kHz |
| IBIAS | 10 uA into the chip |
| CLK | 1 MHz |
| EN | raised once AVDD and DVDD are within their ranges |

Sign-off runs four corners: tt at 3.3 V and 27 C, ss at 3.0 V and -40 C and at 3.0 V and 105 C (with
the passives at their worst case), and ff at 3.6 V and -40 C (passives at their best case). Rows
with mismatch take 8 fixed-seed samples at each corner.

## Characteristics

Each figure is the worst over the corners (and samples) that its row runs. The view says what was
simulated, read from the keys of each row's configuration. An extracted cell is Magic's netlist of
its layout, with the fingers merged where another cell is judged, and a schematic cell is simulated
with its estimated wire loads. Sign-off labels a row "on the schematic" while any cell of its bench
is a schematic.

| Parameter | Limit | Worst | Where | View | Bench | State |
|---|---|---|---|---|---|---|
| DC load current after calibration, magnitude, with mismatch | at most 1.5 uA | 0.383 uA | ff_cold sample 7 | extracted master, slave and trim DAC, other cells as schematics | system | met |
| Clock cycles from enable to calibration done, sine at zero | at most 80 cycles | 55.5 cycles | tt | extracted master, slave and trim DAC, other cells as schematics | system | met |
| Load-current amplitude deviation from its 10 kHz value, 10 kHz to 500 kHz | at most 1 % | 0.0448 % | ss_hot rload=100 | extracted master, slave and trim DAC, other cells as schematics | ac | met |
| Phase delay from input to load current at 500 kHz into 1 kohm | at most 4 deg | 2.78 deg | ss_hot rload=1000 | extracted master, slave and trim DAC, other cells as schematics | ac | met |
| Output impedance at 10 kHz | at least 1 Mohm | 22.4 Mohm | ff_cold | extracted master, slave and trim DAC, other cells as schematics | zout | met |
| THD of the load current at 100 kHz, 500 uA peak-to-peak, into 1 kohm | at most -46 dB | -56.8 dB | ss_hot | extracted master, slave and trim DAC, other cells as schematics | thd | met |
| AVDD supply current while driving, typical | at most 2.2 mA | 1.58 mA | tt | extracted master, slave and trim DAC, other cells as schematics | system | met |
| Load current peak-to-peak after calibration, 100 kHz into 1 kohm, typical | at least 490, at most 510 uA | 500 uA | tt | extracted master, slave and trim DAC, other cells as schematics | system | met |
| Load current peak-to-peak after calibration, 100 kHz into 1 kohm (Rs spread and drift) | at least 440, at most 570 uA | 449 uA | ss_hot | extracted master, slave and trim DAC, other cells as schematics | system | met |
| Phase margin of the master current loop | at least 45 deg | 75.6 deg | ff_cold cal=0 rload=1000 | extracted master, slave and trim DAC, other cells as schematics | loop | met |
| Phase margin of the slave common-mode loop | at least 45 deg | 86.5 deg | ff_cold cal=0 rload=1000 | extracted master, slave and trim DAC, other cells as schematics | loop | met |
| Model against transistors, 500 kHz to 10 kHz load-current amplitude ratio | at most 1 % | 0.0273 % | ss_cold | model beside the extracted master, slave and trim DAC, other cells as schematics | model | met |
| Failed checks of the self-checking logic bench | at most 0 checks | 0 checks | RTL, no corner | RTL | logic | met |
| Output bits unknown after reset | at most 0 bits | 0 bits | RTL, no corner | RTL | logic | met |
| Routing violations of the calibration logic | at most 0 violations | 0 violations | the flow's slow and fast corners | routed logic | flow | met |
| Worst setup slack of the calibration logic, slow and fast corners | at least 0 ns | 799 ns | the flow's slow and fast corners | routed logic | flow | met |
| Worst hold slack of the calibration logic, slow and fast corners | at least 0 ns | 0.120 ns | the flow's slow and fast corners | routed logic | flow | met |
| Output impedance at 500 kHz | at least 200 kohm | 453 kohm | ff_cold | extracted master, slave and trim DAC, other cells as schematics | zout | met (stretch) |
| Load common mode, peak, at 100 kHz | at most 10 mV | 9.91 mV | ss_cold | extracted master, slave and trim DAC, other cells as schematics | thd | met (stretch) |
| DC load current before calibration, magnitude, with mismatch | none | 5.54 uA | largest | extracted master, slave and trim DAC, other cells as schematics | system | printed (stretch) |
| Peak electrode current from AVDD up with DVDD absent until DVDD is up with enable high, logic waking in its worst state | at most 1 uA | 0.0159 uA | ff_cold | extracted master, slave and trim DAC, other cells as schematics | powerup | met |
| Smallest vds above vdsat of the output stage and mirror loads, 500 uA peak-to-peak at 100 kHz | at least 50 mV | 119 mV | ff_cold rload=1000 | extracted master, slave and trim DAC, other cells as schematics | thd | met |
| Smallest margin of the catch device's gate below its threshold, 500 uA peak-to-peak at 100 kHz | at least 100 mV | 389 mV | ss_cold rload=1000 | extracted master, slave and trim DAC, other cells as schematics | thd | met |
| Model against transistors, phase at 500 kHz into 1 kohm | at most 0.3 deg | 0.00349 deg | ff_cold | model beside the extracted master, slave and trim DAC, other cells as schematics | model | met |
| Phase delay from drive input to load current at 500 kHz into 1 kohm, with the drawn master extracted | at most 4 deg | 2.78 deg | ss_hot rload=1000 | extracted master, slave and trim DAC, other cells as schematics | master | met |
| Phase margin of the slave common-mode loop into 1 kohm, drive and calibration modes, with the drawn slave extracted | at least 45 deg | 86.6 deg | ff_cold cal=0 | extracted master, slave and trim DAC, other cells as schematics | slave | met |
| Phase delay from drive input to load current at 500 kHz into 1 kohm, trim code 63, with the drawn trim DAC extracted | at most 4 deg | 2.78 deg | ss_hot code=63 rload=1000 | extracted master, slave and trim DAC, other cells as schematics | trim_dac | met |

## DC current before and after trim

From `make mc` (`doc/mc.txt`), fixed-seed mismatch samples at each corner named:

    tt:
      system, 64 samples: trim codes 21 to 53, untrimmed mean -2.138 uA and sigma 4.910 uA
      residual on the dummy -0.308 to 0.310 uA, in drive -0.363 to 0.276 uA, shift from calibration to drive -0.045 uA mean, 0.022 uA sigma
      largest drive DC magnitude 0.363 uA, 0 samples above 1.5 uA
      trim DAC, 64 samples: step 0.6277 uA mean, 0.0114 uA sigma, largest DNL 0.198 LSB
      comparator, 64 samples: offset 0.065 mV mean, 0.786 mV sigma, 2.378 mV largest
    ss_cold:
      system, 64 samples: trim codes 20 to 55, untrimmed mean -2.264 uA and sigma 5.106 uA
      residual on the dummy -0.365 to 0.378 uA, in drive -0.442 to 0.202 uA, shift from calibration to drive -0.125 uA mean, 0.041 uA sigma
      largest drive DC magnitude 0.442 uA, 0 samples above 1.5 uA
      trim DAC, 64 samples: step 0.6259 uA mean, 0.0125 uA sigma, largest DNL 0.219 LSB
      comparator, 64 samples: offset 0.056 mV mean, 0.789 mV sigma, 2.376 mV largest

    Failed runs: 0

The calibration yield from `make cal` (`doc/cal_yield.txt`) runs the model's trim search over
10,000 draws at each corner, with the untrimmed current, the shift from calibration to drive and the
comparator offset drawn from normal fits to those samples and the DAC curves taken from the sampled
ones. Yield is the share of draws that end with at most 1.5 uA in drive:

    corner       yield %  worst uA  p50 |I| uA  p99 |I| uA  p99.9 |I| uA  sigma pre uA     codes
    ss_cold        99.99     3.241       0.165       0.496         0.553         5.099      3-63
    tt             99.98     2.773       0.156       0.399         0.467         4.969      4-63

## Output current noise

The load current's noise into 1 kohm is an estimate from a `.noise` run of the driver about its
operating point with the drive at zero (`make model`, `doc/model_sweeps.txt`), because ngspice has
no periodic noise analysis. "Of it Rs" is the part that comes from the master's sense resistor.

    corner     at 100 kHz pA/rtHz  of it Rs  10 to 500 kHz nA rms
    tt                      63.84      5.76                 43.29
    ss_cold                 58.34      4.86                 39.48
    ss_hot                  66.67      6.12                 45.30
    ff_cold                 59.88      5.37                 40.58

## Reliability

From the stress bench at ff_cold (3.6 V) recorded in `doc/stress_ff_cold.txt`, no node of the
driver leaves AVDD or VSS by more than 47.4 mV, the largest |VGS| is 3.62 V,
on xdut.xcore.xldrv.xm18, and the largest |VDS| 3.65 V, on xdut.xcore.xmast.x24. Gates that swing rail
to rail see the full AVDD, above the 3.3 V VGS maximum of the process specification. It should be
read as a reliability limit of the IP at the top of its supply range.

## Plots

![Load-current gain and phase against frequency, transistors at each corner beside the model](model_gain.png)

Load-current gain and phase against frequency, transistors at each corner beside the model.

![Output impedance against frequency, transistors at each corner beside the model](model_zout.png)

Output impedance against frequency, transistors at each corner beside the model.

![Calibration at typical: trim code and dummy current against time](cal_trajectory.png)

Calibration at typical: trim code and dummy current against time.

![The calibration logic after the stock OpenROAD flow](cal_sar_routed.png)

The calibration logic after the stock OpenROAD flow.

![DC load current before and after trim over the mismatch draws](cal_yield.png)

DC load current before and after trim over the mismatch draws.

![The drawn master](master_layout.png)

The drawn master.

![The drawn slave](slave_layout.png)

The drawn slave.

![The drawn trim DAC](trim_dac_layout.png)

The drawn trim DAC.
