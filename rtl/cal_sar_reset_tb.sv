// Reset test of cal_sar for Icarus: every flop starts unknown, en and ready stay low

`timescale 1ns / 1ps

module cal_sar_reset_tb;

    localparam real PERIOD_NS = 1000.0;

    logic       clk = 1'b0;
    logic       en = 1'b0;
    logic       ready = 1'b0;
    logic [5:0] trim;
    logic       cal;
    logic       drive;
    logic       pd;
    logic       done;

    // COMP is left unknown as well, because the reset must not depend on it
    cal_sar dut (
        .clk  (clk),
        .en   (en),
        .ready(ready),
        .comp (1'bx),
        .trim (trim),
        .cal  (cal),
        .drive(drive),
        .pd   (pd),
        .done (done)
    );

    always #(PERIOD_NS / 2) clk = ~clk;

    int unknown;

    task automatic count_unknown(input string name, input logic value);
        if (value !== 1'b0 && value !== 1'b1) begin
            unknown = unknown + 1;
            $display("unknown %s: %b", name, value);
        end
    endtask

    initial begin
        repeat (4) @(posedge clk);
        #(PERIOD_NS / 4);

        unknown = 0;
        for (int i = 0; i < 6; i++) count_unknown($sformatf("trim[%0d]", i), trim[i]);
        count_unknown("cal", cal);
        count_unknown("drive", drive);
        count_unknown("pd", pd);
        count_unknown("done", done);

        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
