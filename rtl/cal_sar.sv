// This block powers the excitation driver up and down and trims its DC output current at enable.
// While en or ready is low it holds the analog in power-down with the code at 100000. The reset is
// asserted at once and released through two flops of the clock, so the first edge that the rest of
// the logic sees is the third after release. It then switches the dummy in, waits 16 cycles and
// searches the six trim bits from the MSB down, six cycles a bit, reading the comparator through a
// two-flop synchronizer. Last it closes the electrode switch, opens the dummy switch a cycle later
// and holds the code.

module cal_sar (
    input  logic       clk,
    input  logic       en,
    input  logic       ready,
    input  logic       comp,
    output logic [5:0] trim,
    output logic       cal,
    output logic       drive,
    output logic       pd,
    output logic       done
);

    localparam int SETTLE_CYCLES = 16;
    localparam int BIT_CYCLES    = 6;

    typedef enum logic [2:0] {
        POWER_DOWN,
        SETTLE,
        SEARCH,
        CONNECT,
        HANDOVER,
        RUN
    } state_t;

    state_t     state;
    logic [3:0] count;
    logic [5:0] trial;
    logic [1:0] comp_sync;
    logic [1:0] reset_sync;
    logic       enabled;
    logic       arst_n;

    // Reset while disabled or not ready, released on the second clock edge
    assign enabled = en & ready;

    always_ff @(posedge clk or negedge enabled) begin
        if (!enabled) reset_sync <= 2'b00;
        else          reset_sync <= {reset_sync[0], 1'b1};
    end

    assign arst_n = reset_sync[1];

    // Comparator synchronizer
    always_ff @(posedge clk or negedge arst_n) begin
        if (!arst_n) comp_sync <= 2'b00;
        else         comp_sync <= {comp_sync[0], comp};
    end

    // Sequence and search
    always_ff @(posedge clk or negedge arst_n) begin
        if (!arst_n) begin
            state <= POWER_DOWN;
            count <= '0;
            trial <= 6'b100000;
            trim  <= 6'b100000;
            pd    <= 1'b1;
            cal   <= 1'b0;
            drive <= 1'b0;
            done  <= 1'b0;
        end else begin
            case (state)
                POWER_DOWN: begin
                    pd    <= 1'b0;
                    cal   <= 1'b1;
                    count <= '0;
                    state <= SETTLE;
                end

                // The bit 5 trial starts on edge 19 with the code still at 100000 from reset
                SETTLE: begin
                    if (count == 4'(SETTLE_CYCLES - 1)) begin
                        count <= '0;
                        state <= SEARCH;
                    end else begin
                        count <= count + 4'd1;
                    end
                end

                // Decide on the sixth edge after the trial, when comp_sync[1] holds the sample
                // taken on the fourth. The next trial bit is set on the same edge, so the code
                // never passes through 000000.
                SEARCH: begin
                    if (count == 4'(BIT_CYCLES - 1)) begin
                        count <= '0;
                        trim  <= (trim & ~(comp_sync[1] ? trial : 6'b000000)) | (trial >> 1);
                        trial <= trial >> 1;
                        if (trial[0]) state <= CONNECT;
                    end else begin
                        count <= count + 4'd1;
                    end
                end

                CONNECT: begin
                    drive <= 1'b1;
                    done  <= 1'b1;
                    state <= HANDOVER;
                end

                // S_D opens one cycle after S_E closed
                HANDOVER: begin
                    cal   <= 1'b0;
                    state <= RUN;
                end

                default: state <= RUN;
            endcase
        end
    end

endmodule
