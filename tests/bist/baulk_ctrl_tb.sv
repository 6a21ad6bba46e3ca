//------------------------------------------------------------------------------
// baulk_ctrl_tb.sv  self-checking bench of the self-test controller
//------------------------------------------------------------------------------
`timescale 1ns / 1ps

module baulk_ctrl_tb;

    localparam real PERIOD      = 40.0;
    localparam int  COPIES      = 4;
    localparam int  TEST_CYCLES = 48;
    localparam int  TIME_OUT    = 4 * TEST_CYCLES;
    localparam int  USER_CYCLES = 64;

    //--------------------------------------------------------------------------
    // Copies of the controller and the macro
    //--------------------------------------------------------------------------
    // Copy 0 holds the good macro, the others one defect each.
    function automatic int stuck_word(input int copy);
        case (copy)
            1:       stuck_word = 15;
            2:       stuck_word = 0;
            default: stuck_word = -1;
        endcase
    endfunction

    function automatic string copy_name(input int copy);
        case (copy)
            0:       copy_name = "good macro";
            1:       copy_name = "bit 6 of word 15 stuck at 0";
            2:       copy_name = "bit 9 of word 0 stuck at 1";
            default: copy_name = "word k+8 aliased onto word k";
        endcase
    endfunction

    logic        clk = 1'b0;
    logic        reset, start, re, we;
    logic [3:0]  ra, wa;
    logic [15:0] din;
    logic [COPIES-1:0] done, pass;

    always #(PERIOD / 2) clk = ~clk;

    for (genvar i = 0; i < COPIES; i++) begin : copy
        logic        macro_re, macro_we;
        logic [3:0]  macro_ra, macro_wa;
        logic [15:0] macro_din, macro_dout;

        baulk_ctrl controller (
            .clk, .reset, .re, .we, .ra, .wa, .din, .start,
            .done (done[i]),
            .pass (pass[i]),
            .macro_re, .macro_we, .macro_ra, .macro_wa, .macro_din, .macro_dout
        );

        baulk_macro_model #(
            .STUCK_WORD  (stuck_word(i)),
            .STUCK_BIT   (i == 1 ? 6 : 9),
            .STUCK_LEVEL (i == 2),
            .ALIAS_A3    (i == 3)
        ) macro (
            .CLK  (clk),
            .RE   (macro_re),
            .WE   (macro_we),
            .RA   (macro_ra),
            .WA   (macro_wa),
            .DIN  (macro_din),
            .DOUT (macro_dout)
        );
    end

    //--------------------------------------------------------------------------
    // Failure count
    //--------------------------------------------------------------------------
    int failures       = 0;
    int reset_unknowns = 0;
    int seed           = 2718;

    task automatic fail(input string message);
        failures++;
        $display("FAIL %0t ns: %s", $time, message);
    endtask

    //--------------------------------------------------------------------------
    // Request trace of copy 0
    //--------------------------------------------------------------------------
    typedef struct packed {
        logic        re;
        logic [3:0]  ra;
        logic        we;
        logic [3:0]  wa;
        logic [15:0] din;
    } request_t;

    request_t pins;
    assign pins = '{copy[0].macro_re, copy[0].macro_ra, copy[0].macro_we,
                    copy[0].macro_wa, copy[0].macro_din};

    // Pins may change only in the time step of a falling edge.
    realtime last_fall = -1.0;
    always @(negedge clk) last_fall = $realtime;
    always @(pins)
        if ($realtime != last_fall)
            fail($sformatf("macro pins changed %0.1f ns after the falling edge",
                           $realtime - last_fall));

    // The macro samples its pins as CLK rises.
    bit          tracing = 1'b0;
    logic [25:0] trace [$];

    always @(posedge clk)
        if (tracing && (pins.re || pins.we))
            trace.push_back(pins);

    //--------------------------------------------------------------------------
    // Reset
    //--------------------------------------------------------------------------
    function automatic int unknown_bits();
        logic [29:0] outputs;
        unknown_bits = 0;
        outputs = {done[0], pass[0], pins};
        foreach (outputs[b])
            if (outputs[b] !== 1'b0 && outputs[b] !== 1'b1)
                unknown_bits++;
    endfunction

    task automatic idle_user();
        {start, re, we, ra, wa, din} = '0;
    endtask

    // Inputs are unknown while reset is held, so no output may depend on them.
    task automatic reset_test();
        reset = 1'b1;
        {start, re, we, ra, wa, din} = 'x;
        repeat (2) @(posedge clk);
        @(negedge clk) #1;
        reset_unknowns += unknown_bits();
        idle_user();
        @(posedge clk) #5;
        reset = 1'b0;
        @(posedge clk) #5;
        reset_unknowns += unknown_bits();
    endtask

    //--------------------------------------------------------------------------
    // Self-test
    //--------------------------------------------------------------------------
    logic [25:0] expected [TEST_CYCLES];

    task automatic load_expected();
        string path;
        if (!$value$plusargs("expect=%s", path)) begin
            fail("no +expect file of the macro pattern");
            return;
        end
        $readmemh(path, expected);
        foreach (expected[k])
            if ($isunknown(expected[k])) begin
                fail($sformatf("cycle %0d of %s is missing", k, path));
                return;
            end
    endtask

    function automatic string show(input request_t request);
        show = $sformatf("re %b ra %0d we %b wa %0d din %04h",
                         request.re, request.ra, request.we, request.wa, request.din);
    endfunction

    task automatic check_trace(input string run);
        request_t driven, pattern;
        if (trace.size() != TEST_CYCLES)
            fail($sformatf("%s: %0d active macro cycles, not %0d",
                           run, trace.size(), TEST_CYCLES));
        for (int k = 0; k < trace.size() && k < TEST_CYCLES; k++) begin
            driven  = trace[k];
            pattern = expected[k];
            if (driven.re !== pattern.re || driven.we !== pattern.we
                    || (pattern.re && driven.ra !== pattern.ra)
                    || (pattern.we && (driven.wa !== pattern.wa || driven.din !== pattern.din)))
                fail($sformatf("%s: cycle %0d drives %s, the macro pattern %s",
                               run, k, show(driven), show(pattern)));
        end
    endtask

    // Every bit of every word is written and read at 0 and at 1.
    logic [15:0] stored [16];
    logic [15:0] written_low [16], written_high [16], read_low [16], read_high [16];

    task automatic check_coverage(input string run);
        request_t driven;
        int       row;
        for (int w = 0; w < 16; w++) begin
            stored[w]       = 'x;
            written_low[w]  = '0;
            written_high[w] = '0;
            read_low[w]     = '0;
            read_high[w]    = '0;
        end
        for (int k = 0; k < trace.size(); k++) begin
            driven = trace[k];
            if (driven.re) begin
                row = driven.ra;
                for (int b = 0; b < 16; b++) begin
                    if (stored[row][b] === 1'b0) read_low[row][b]  = 1'b1;
                    if (stored[row][b] === 1'b1) read_high[row][b] = 1'b1;
                end
            end
            if (driven.we) begin
                row = driven.wa;
                stored[row]       = driven.din;
                written_low[row]  = written_low[row] | ~driven.din;
                written_high[row] = written_high[row] | driven.din;
            end
        end
        for (int w = 0; w < 16; w++)
            if (!(&{written_low[w], written_high[w], read_low[w], read_high[w]}))
                fail($sformatf("%s: word %0d, bits written at 0 %04h, at 1 %04h, read at 0 %04h, at 1 %04h",
                               run, w, written_low[w], written_high[w], read_low[w], read_high[w]));
    endtask

    task automatic self_test(input string run, input bit busy_user);
        int cycles;
        @(posedge clk) #5;
        start = 1'b1;
        trace.delete();
        @(posedge clk) #5;
        start = 1'b0;
        tracing = 1'b1;
        for (cycles = 0; cycles < TIME_OUT && done !== '1; cycles++) begin
            // requests from the user are ignored while the test runs
            if (busy_user)
                {re, we, ra, wa, din} = $urandom(seed);
            @(posedge clk) #5;
        end
        tracing = 1'b0;
        idle_user();
        if (done !== '1)
            fail($sformatf("%s: done is %b after %0d cycles", run, done, TIME_OUT));
        for (int i = 0; i < COPIES; i++)
            if (pass[i] !== (i == 0))
                fail($sformatf("%s: pass is %b with the %s", run, pass[i], copy_name(i)));
        check_trace(run);
        check_coverage(run);
    endtask

    //--------------------------------------------------------------------------
    // User requests
    //--------------------------------------------------------------------------
    // Each request is held from 4 ns before a rising edge to 5 ns after it,
    // with random requests in between, so only a capture on the rising edge
    // launches it at the falling edge that follows.
    task automatic user_mode();
        request_t    request, launched;
        logic [15:0] contents [16];
        logic [15:0] expect_read;
        bit          check_read, check_launched;

        foreach (contents[w])
            contents[w] = 'x;
        check_read     = 1'b0;
        check_launched = 1'b0;

        @(negedge clk) #1;
        for (int k = 0; k < USER_CYCLES; k++) begin
            request = $urandom(seed);
            request.we = k < 16 || request.we;
            if (k < 16)
                request.wa = k;
            if (request.re && request.we && request.ra == request.wa)
                request.ra = request.wa + 4'd1;

            #15 {re, ra, we, wa, din} = request;
            @(posedge clk) #1;
            if (check_launched && pins !== launched)
                fail($sformatf("user cycle %0d: pins show %s after the rising edge, not %s",
                               k, show(pins), show(launched)));

            #4 {re, ra, we, wa, din} = $urandom(seed);
            @(negedge clk) #1;
            if (check_read && copy[0].macro_dout !== expect_read)
                fail($sformatf("user cycle %0d: read %04h, written %04h",
                               k - 1, copy[0].macro_dout, expect_read));
            if (pins !== request)
                fail($sformatf("user cycle %0d: pins show %s after the falling edge, not %s",
                               k, show(pins), show(request)));

            check_read  = request.re && !$isunknown(contents[request.ra]);
            expect_read = contents[request.ra];
            if (request.we)
                contents[request.wa] = request.din;
            launched       = request;
            check_launched = 1'b1;
        end
        idle_user();
        repeat (2) @(posedge clk);
    endtask

    //--------------------------------------------------------------------------
    // Run
    //--------------------------------------------------------------------------
    initial begin
        load_expected();
        reset_test();
        self_test("self-test after reset", 1'b0);
        user_mode();
        self_test("self-test after user requests", 1'b1);
        $display("summary failures %0d reset_unknowns %0d", failures, reset_unknowns);
        $finish;
    end

    initial begin
        #(PERIOD * 2000);
        $fatal(1, "bench stalled");
    end

endmodule
