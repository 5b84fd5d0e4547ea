// Self-checking testbench of cal_sar against a model of the dummy, the trim DAC and the comparator

`timescale 1ns / 1ps

module cal_sar_tb;

    // Analog model
    localparam real PERIOD_NS  = 1000.0;
    localparam real STEP_UA    = 0.625;
    localparam real HALF_UA    = 0.3125;
    localparam real DUMMY_KOHM = 20.0;
    localparam real MARGIN_UA  = 0.02;

    // The comparator answers 3.5 cycles after the code changes, so a sample taken before the
    // fourth edge after a trial still reads the previous code's answer.
    localparam real COMP_DELAY_NS = 3.5 * PERIOD_NS;

    // Edges after enable
    localparam int POWER_EDGE    = 3;
    localparam int FIRST_TRIAL   = 19;
    localparam int BIT_EDGES     = 6;
    localparam int SAMPLE_DELAY  = 4;
    localparam int LAST_DECISION = 55;
    localparam int DONE_EDGE     = 56;
    localparam int OPEN_EDGE     = 57;
    localparam int RUN_EDGES     = 60;

    // Checks
    localparam int CODE     = 0;
    localparam int SEARCH   = 1;
    localparam int SPACING  = 2;
    localparam int DONE     = 3;
    localparam int HANDOVER = 4;
    localparam int POWER    = 5;
    localparam int ZERO     = 6;
    localparam int RESET    = 7;
    localparam int CHECKS   = 8;

    logic       clk = 1'b0;
    logic       en = 1'b0;
    logic       ready = 1'b0;
    logic       comp;
    logic [5:0] trim;
    logic       cal;
    logic       drive;
    logic       pd;
    logic       done;

    cal_sar dut (
        .clk  (clk),
        .en   (en),
        .ready(ready),
        .comp (comp),
        .trim (trim),
        .cal  (cal),
        .drive(drive),
        .pd   (pd),
        .done (done)
    );

    always #(PERIOD_NS / 2) clk = ~clk;

    // Edge count since en and ready both went high
    wire enabled = en & ready;
    int  edge_count;

    always @(posedge enabled) edge_count = 0;
    always @(posedge clk) if (enabled) edge_count = edge_count + 1;

    // Dummy and comparator
    // offset_ua is the master's DC current into the dummy (ELP to ELN positive) at code 32. The DAC
    // adds a step a code above 32 and the centring sink takes half a step while cal is high.
    real  offset_ua;
    real  comp_offset_mv;
    bit   window;
    real  dummy_ua;
    logic answer;
    logic comp_delayed;
    logic comp_window;

    always @* begin
        dummy_ua = offset_ua + ($itor(trim) - 32.0) * STEP_UA - (cal ? HALF_UA : 0.0);
        answer   = cal & !pd & (dummy_ua * DUMMY_KOHM > comp_offset_mv);
    end

    always @(answer) comp_delayed <= #(COMP_DELAY_NS) answer;

    // Window mode
    // The comparator answers right only from half a cycle before to half a cycle after each
    // sample edge and inverted elsewhere, so a decision from any other sample flips its bit.
    function automatic bit sample_edge(input int n);
        return n >= FIRST_TRIAL + SAMPLE_DELAY && n < LAST_DECISION
            && (n - FIRST_TRIAL - SAMPLE_DELAY) % BIT_EDGES == 0;
    endfunction

    always @(negedge clk) comp_window <= sample_edge(edge_count + 1) ? answer : !answer;

    assign comp = window ? comp_window : comp_delayed;

    // Case book-keeping
    string      case_name;
    bit         checking;
    bit [CHECKS-1:0] case_failed;
    logic [5:0] code_expected;
    int         failures;
    int         cases;

    function automatic string check_name(input int check);
        case (check)
            CODE:     return "code";
            SEARCH:   return "search";
            SPACING:  return "spacing";
            DONE:     return "done";
            HANDOVER: return "handover";
            POWER:    return "power-up";
            ZERO:     return "code 000000";
            default:  return "reset";
        endcase
    endfunction

    // One failure a check and a case
    task automatic fail(input int check, input string detail);
        if (!case_failed[check]) begin
            case_failed[check] = 1'b1;
            failures = failures + 1;
            $display("FAIL %s, %s: %s", case_name, check_name(check), detail);
        end
    endtask

    // The code nearest to cancelling the net offset, found without the search
    function automatic logic [5:0] nearest_code(input real net_ua);
        real best_error;
        real error;
        int  best;
        best       = 0;
        best_error = 1.0e9;
        for (int code = 0; code < 64; code++) begin
            error = net_ua + (code - 32) * STEP_UA;
            if (error < 0.0) error = -error;
            if (error < best_error) begin
                best_error = error;
                best       = code;
            end
        end
        return 6'(best);
    endfunction

    // Code after edge n of the search, bits above the trial taken from the expected result
    function automatic logic [5:0] trial_code(input int n, input logic [5:0] result);
        int         trial_bit;
        logic [5:0] above;
        if (n < FIRST_TRIAL + BIT_EDGES) return 6'b100000;
        trial_bit = 4 - (n - FIRST_TRIAL - BIT_EDGES) / BIT_EDGES;
        above     = 6'h3f << (trial_bit + 1);
        return (result & above) | (6'd1 << trial_bit);
    endfunction

    // net_ua is the offset that the search sees, the master's less the comparator's
    task automatic begin_case(input string name, input real net_ua, input real comp_mv, input bit window_mode);
        case_name      = name;
        case_failed    = '0;
        comp_offset_mv = comp_mv;
        offset_ua      = net_ua + comp_mv / DUMMY_KOHM;
        window         = window_mode;
        code_expected  = nearest_code(net_ua);
        cases          = cases + 1;
    endtask

    // Sequence after each edge
    task automatic check_edge(input int n);
        if (n < LAST_DECISION) begin
            if (trim !== trial_code(n, code_expected))
                fail(window ? SPACING : SEARCH,
                     $sformatf("code %b after edge %0d, expected %b", trim, n, trial_code(n, code_expected)));
        end else if (trim !== code_expected) begin
            fail(CODE, $sformatf("code %b after edge %0d, expected %b", trim, n, code_expected));
        end

        if (done !== (n >= DONE_EDGE))
            fail(DONE, $sformatf("done %b after edge %0d", done, n));

        if (n < DONE_EDGE) begin
            if (pd !== (n < POWER_EDGE) || cal !== (n >= POWER_EDGE))
                fail(POWER, $sformatf("pd %b cal %b after edge %0d", pd, cal, n));
        end else if (pd !== 1'b0) begin
            fail(POWER, $sformatf("pd %b after edge %0d", pd, n));
        end

        if (drive !== (n >= DONE_EDGE) || (n >= DONE_EDGE && cal !== (n < OPEN_EDGE)))
            fail(HANDOVER, $sformatf("drive %b cal %b after edge %0d", drive, cal, n));
    endtask

    task automatic check_reset(input string when);
        if (trim !== 6'b100000 || pd !== 1'b1 || cal !== 1'b0 || drive !== 1'b0 || done !== 1'b0)
            fail(RESET, $sformatf("%s: code %b pd %b cal %b drive %b done %b", when, trim, pd, cal, drive, done));
    endtask

    always @(negedge clk) begin
        if (checking) begin
            if (enabled) check_edge(edge_count);
            else         check_reset("while disabled");
        end
    end

    // No trial code 000000, including zero-width steps between edges
    always @(trim) begin
        if (checking && enabled === 1'b1 && edge_count < LAST_DECISION && trim === 6'b000000)
            fail(ZERO, $sformatf("code 000000 after edge %0d", edge_count));
    end

    // S_E closes before S_D opens
    always @(negedge cal) begin
        if (checking && enabled === 1'b1 && drive !== 1'b1)
            fail(HANDOVER, $sformatf("cal fell on edge %0d with drive %b", edge_count, drive));
    end

    // Stimulus
    // lead is the time from en rising to the next clock edge, in cycles. The falling edges come
    // 0.3 cycles after a clock edge, so the reset check 1 ns later sees no edge in between.
    task automatic enable(input real lead);
        @(posedge clk);
        #((1.0 - lead) * PERIOD_NS);
        en = 1'b1;
    endtask

    task automatic disable_after(input int edges, input string when);
        repeat (edges) @(posedge clk);
        #(0.3 * PERIOD_NS);
        en = 1'b0;
        #1;
        check_reset(when);
    endtask

    task automatic calibrate(input string name, input real net_ua, input real comp_mv, input real lead,
                             input bit window_mode);
        begin_case(name, net_ua, comp_mv, window_mode);
        enable(lead);
        disable_after(RUN_EDGES, "1 ns after en fell");
        repeat (3) @(posedge clk);
    endtask

    real comp_offsets [5] = '{0.0, 4.0, -7.5, 9.0, -2.5};
    real leads [5]        = '{0.5, 0.02, 0.98, 0.27, 0.73};
    int  window_codes [8] = '{0, 63, 21, 42, 32, 31, 7, 56};
    int  abort_edges [12] = '{1, 2, 3, 18, 19, 22, 23, 24, 25, 40, 55, 56};
    int  index;
    real net;

    initial begin
        failures   = 0;
        cases      = 0;
        checking   = 1'b0;
        window     = 1'b0;
        offset_ua  = 0.0;
        comp_offset_mv = 0.0;

        // The first clock edge with en low resets the logic from its unknown start
        repeat (3) @(posedge clk);
        ready    = 1'b1;
        checking = 1'b1;
        repeat (2) @(posedge clk);

        // Both sides of every code boundary
        index = 0;
        for (int code = 1; code < 64; code++) begin
            net = (32.5 - code) * STEP_UA;
            calibrate($sformatf("code %0d, boundary below", code), net - MARGIN_UA,
                      comp_offsets[index % 5], leads[index % 5], 1'b0);
            index++;
            calibrate($sformatf("code %0d, boundary above", code), net + MARGIN_UA,
                      comp_offsets[index % 5], leads[index % 5], 1'b0);
            index++;
        end

        // Beyond the trim range
        calibrate("offset +25 uA", 25.0, 3.0, 0.5, 1'b0);
        calibrate("offset -25 uA", -25.0, -3.0, 0.5, 1'b0);

        // Sample spacing
        foreach (window_codes[i])
            calibrate($sformatf("code %0d, comparator window", window_codes[i]),
                      (32 - window_codes[i]) * STEP_UA, comp_offsets[i % 5], leads[i % 5], 1'b1);

        // en falls mid-search and rises again, after several cycles or within one
        foreach (abort_edges[i]) begin
            begin_case($sformatf("en falls after edge %0d", abort_edges[i]), (13 - i) * 1.1, 2.0, 1'b0);
            enable(leads[i % 5]);
            disable_after(abort_edges[i], "1 ns after en fell mid-search");
            if (i % 2 == 0) begin
                begin_case($sformatf("en back within a cycle of falling after edge %0d", abort_edges[i]),
                           (i - 6) * 1.7, -4.0, 1'b0);
                #(0.3 * PERIOD_NS - 1);
                en = 1'b1;
            end else begin
                repeat (4) @(posedge clk);
                begin_case($sformatf("en back 4 cycles after falling after edge %0d", abort_edges[i]),
                           (i - 6) * 1.7, -4.0, 1'b0);
                #(0.6 * PERIOD_NS);
                en = 1'b1;
            end
            disable_after(RUN_EDGES, "1 ns after en fell");
            repeat (3) @(posedge clk);
        end

        // ready falls while enabled, in the search and after done
        begin_case("ready falls after edge 30", -6.4, 1.5, 1'b0);
        enable(0.5);
        repeat (30) @(posedge clk);
        #(0.3 * PERIOD_NS);
        ready = 1'b0;
        #1;
        check_reset("1 ns after ready fell mid-search");
        repeat (5) @(posedge clk);
        begin_case("ready back after falling in the search", 11.3, -1.0, 1'b0);
        #(0.4 * PERIOD_NS);
        ready = 1'b1;
        repeat (RUN_EDGES + 10) @(posedge clk);
        #(0.3 * PERIOD_NS);
        ready = 1'b0;
        #1;
        check_reset("1 ns after ready fell with done high");
        repeat (5) @(posedge clk);
        begin_case("ready back after falling with done high", -17.9, 6.0, 1'b0);
        #(0.9 * PERIOD_NS);
        ready = 1'b1;
        disable_after(RUN_EDGES, "1 ns after en fell");
        repeat (3) @(posedge clk);

        $display("cases = %0d", cases);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
