* Calibration logic between bridges, behind kit buffers on DVDD
* The deck defines the d_cosim model named logic, drives EN through its own source resistance and
* brings the clock as the digital net dclk, through bridge_in from an analog CLK or from a digital
* oscillator where no analog block sees the clock.

* input gates
* COMP and READY see the load of a kit gate. Enable reaches only the bridge, so its source drives
* it directly, with a gate's input capacitance left on the net. Through kit buffers every edge was
* resolved in steps of tens of picoseconds.
XBRDY LREADY READY DVDD 0 sg13g2_buf_1
XBCMP LCOMP COMP DVDD 0 sg13g2_buf_1
CEN EN 0 2.3f

AIN [EN LREADY LCOMP] [den dready dcomp] bridge_in
* one threshold at half DVDD, where the kit gate that clock and enable once passed switches
.model bridge_in adc_bridge in_low={0.5*dvdd} in_high={0.5*dvdd} rise_delay=100p fall_delay=100p
* trim5 and pd come inverted from the model, so the operating point already sees the reset state
ALOGIC [dclk den dready dcomp] [~dt5 dt4 dt3 dt2 dt1 dt0 dcal ddrive ~dpd ddone] logic
AOUT [dt5 dt4 dt3 dt2 dt1 dt0 dcal ddrive dpd ddone] [LT5 LT4 LT3 LT2 LT1 LT0 LCAL LDRV LPD LDONE] bridge_out
.model bridge_out dac_bridge out_low=0 out_high={dvdd} out_undef={dvdd/2} input_load=1f t_rise=200p t_fall=200p

* output buffers
XBT5 TRIM5 LT5 DVDD 0 sg13g2_buf_1
XBT4 TRIM4 LT4 DVDD 0 sg13g2_buf_1
XBT3 TRIM3 LT3 DVDD 0 sg13g2_buf_1
XBT2 TRIM2 LT2 DVDD 0 sg13g2_buf_1
XBT1 TRIM1 LT1 DVDD 0 sg13g2_buf_1
XBT0 TRIM0 LT0 DVDD 0 sg13g2_buf_1
XBCAL CAL LCAL DVDD 0 sg13g2_buf_1
XBDRV DRIVE LDRV DVDD 0 sg13g2_buf_1
XBPD PD LPD DVDD 0 sg13g2_buf_1
XBDONE DONE LDONE DVDD 0 sg13g2_buf_1
