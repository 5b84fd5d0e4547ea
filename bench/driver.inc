* Driver testbench surroundings: bias, drive input, static logic, electrodes
.include cells/excitation_driver.spice

.include bench/reference.inc

* drive input sources SIGP and SIGN come from the deck, 50 ohm each
VCM VCM 0 {vdd/2}
RSIGP SIGP VINP 50
RSIGN SIGN VINN 50

* static logic through kit buffers
* cal=1 is calibration (dummy in), cal=0 is drive (electrodes in), code 32 in both
VLCAL LCAL 0 {cal*dvdd}
VLDRV LDRV 0 {(1-cal)*dvdd}
VLHI LHI 0 {dvdd}
VLLO LLO 0 0
XBCAL CAL LCAL DVDD 0 sg13g2_buf_1
XBDRV DRIVE LDRV DVDD 0 sg13g2_buf_1
XBPD PD LLO DVDD 0 sg13g2_buf_1
XBT5 TRIM5 LHI DVDD 0 sg13g2_buf_1
XBT4 TRIM4 LLO DVDD 0 sg13g2_buf_1
XBT3 TRIM3 LLO DVDD 0 sg13g2_buf_1
XBT2 TRIM2 LLO DVDD 0 sg13g2_buf_1
XBT1 TRIM1 LLO DVDD 0 sg13g2_buf_1
XBT0 TRIM0 LLO DVDD 0 sg13g2_buf_1
CCOMP COMP 0 5f
CREADY READY 0 5f

* electrode pads and ESD, and the body's leakage, which defines the electrodes while S_E is open
CPADP ELP 0 0.5p
CPADN ELN 0 0.5p
RBODYP ELP VCM 100Meg
RBODYN ELN VCM 100Meg
