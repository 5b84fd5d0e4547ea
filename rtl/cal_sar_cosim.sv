// cal_sar behind one input and one output vector for d_cosim
// din = {clk, en, ready, comp}, dout = {~trim[5], trim[4:0], cal, drive, ~pd, done}, MSB first in the instance line

module cal_sar_cosim (
    input  logic [3:0] din,
    output logic [9:0] dout
);

    logic [5:0] trim;
    logic       pd;

    cal_sar sar (
        .clk  (din[3]),
        .en   (din[2]),
        .ready(din[1]),
        .comp (din[0]),
        .trim (trim),
        .cal  (dout[3]),
        .drive(dout[2]),
        .pd   (pd),
        .done (dout[0])
    );

    // XSPICE holds every d_cosim output at 0 through the operating point. We send trim[5] and pd
    // inverted, and the instance line inverts them back (~ on the node), so the operating point
    // already sees the reset state (pd high, code 100000).
    assign dout[9]   = ~trim[5];
    assign dout[8:4] = trim[4:0];
    assign dout[1]   = ~pd;

`ifdef CAL_SAR_WAKE
    // Worst-case wake-up state
    // The flops start finished and released, with the electrodes driven, the analog powered and
    // code 000000, so a power-up bench shows whether the ready reset clears them.
    initial begin
        sar.reset_sync = 2'b11;
        sar.state     = sar.state.last();
        sar.count     = '0;
        sar.trial     = '0;
        sar.comp_sync = '0;
        sar.trim      = 6'b000000;
        sar.pd        = 1'b0;
        sar.cal       = 1'b0;
        sar.drive     = 1'b1;
        sar.done      = 1'b1;
    end
`endif

endmodule
