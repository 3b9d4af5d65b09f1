// ============================================================================
// fcount_reset_tb.sv  reset of the frequency counter from power-up
// ============================================================================
`timescale 1ns / 1fs

module fcount_reset_tb;

    // ------------------------------------------------------------ settings
    localparam real REF_NS     = 50.0;
    localparam real FDIV_HALF  = 3.91;
    localparam int  RESET_ON   = 12;
    localparam int  TEST_AFTER = 40;
    localparam int  TEST_HOLD  = 320;
    localparam int  OUTPUTS    = 12;

    // ------------------------------------------------------------ devices
    // unknown: every input is x at power-up. ccode stays x while test is
    // low, and fdiv stays x until the divider runs.
    // low: every input is driven low just after power-up.
    logic       refclk;
    logic       unknown_rst_n, unknown_test;
    wire        unknown_fdiv;
    logic [3:0] unknown_ccode;
    logic       low_rst_n, low_test;
    wire        low_fdiv;
    logic [3:0] low_ccode;
    logic [9:0] unknown_code, low_code;
    logic       unknown_valid, low_valid;
    logic       unknown_tdo, low_tdo;
    logic       fdiv_clock = 1'b0;
    logic       running    = 1'b0;

    fcount unknown_dut (
        .refclk (refclk),
        .rst_n  (unknown_rst_n),
        .test   (unknown_test),
        .ccode  (unknown_ccode),
        .fdiv   (unknown_fdiv),
        .code   (unknown_code),
        .valid  (unknown_valid),
        .tdo    (unknown_tdo)
    );

    fcount low_dut (
        .refclk (refclk),
        .rst_n  (low_rst_n),
        .test   (low_test),
        .ccode  (low_ccode),
        .fdiv   (low_fdiv),
        .code   (low_code),
        .valid  (low_valid),
        .tdo    (low_tdo)
    );

    // ------------------------------------------------------------ clocks
    initial begin
        refclk = 1'bx;
        #(0.5 * REF_NS + 3.3);
        refclk = 1'b0;
        forever #(REF_NS / 2.0) refclk = ~refclk;
    end

    initial begin
        forever begin
            wait (running);
            #(FDIV_HALF);
            fdiv_clock = running ? ~fdiv_clock : 1'b0;
        end
    end

    // ------------------------------------------------------------ unknown bits
    // Each output bit is counted once per device, at its first unknown sample.
    logic [OUTPUTS-1:0] unknown_seen = '0;
    logic [OUTPUTS-1:0] low_seen     = '0;
    logic               checking     = 1'b0;
    int                 samples      = 0;

    task automatic sample();
        logic [OUTPUTS-1:0] unknown_now, low_now;
        unknown_now = {unknown_valid, unknown_tdo, unknown_code};
        low_now     = {low_valid, low_tdo, low_code};
        samples     = samples + 1;
        for (int i = 0; i < OUTPUTS; i++) begin
            if ((unknown_now[i] === 1'bx || unknown_now[i] === 1'bz) && !unknown_seen[i]) begin
                unknown_seen[i] = 1'b1;
                $display("unknown unknown_dut bit %0d at %0.3f ns", i, $realtime);
            end
            if ((low_now[i] === 1'bx || low_now[i] === 1'bz) && !low_seen[i]) begin
                low_seen[i] = 1'b1;
                $display("unknown low_dut bit %0d at %0.3f ns", i, $realtime);
            end
        end
    endtask

    always @(negedge refclk) if (checking) sample();

    // ------------------------------------------------------------ sequence
    initial begin
        unknown_rst_n = 1'bx;
        unknown_test  = 1'bx;
        unknown_ccode = 'x;
        low_rst_n     = 1'bx;
        low_test      = 1'bx;
        low_ccode     = 'x;

        #1;
        low_rst_n = 1'b0;
        low_test  = 1'b0;
        low_ccode = 4'd0;

        // assert, then check from the assertion on
        #(2 * REF_NS + 0.7);
        unknown_rst_n = 1'b0;
        unknown_test  = 1'b0;
        #1;
        checking = 1'b1;
        sample();

        #(RESET_ON * REF_NS + 12.4);
        unknown_rst_n = 1'b1;
        low_rst_n     = 1'b1;
        sample();

        // test low, then one window with test high
        #(TEST_AFTER * REF_NS + 6.1);
        unknown_ccode = 4'd5;
        low_ccode     = 4'd5;
        unknown_test  = 1'b1;
        low_test      = 1'b1;
        running       = 1'b1;
        #(TEST_HOLD * REF_NS + 8.8);
        $display("codes unknown_dut=%0d low_dut=%0d valid=%b%b", unknown_code, low_code,
                 unknown_valid, low_valid);
        unknown_test  = 1'b0;
        low_test      = 1'b0;
        running       = 1'b0;
        #(10 * REF_NS);

        $display("summary unknown_outputs=%0d samples=%0d",
                 $countones(unknown_seen) + $countones(low_seen), samples);
        $display("done");
        $finish;
    end

    // The divider drives fdiv in test mode and holds it low otherwise.
    function automatic logic divider(input logic test, input logic clock);
        return test === 1'b1 ? clock : (test === 1'b0 ? 1'b0 : 1'bx);
    endfunction

    assign unknown_fdiv = divider(unknown_test, fdiv_clock);
    assign low_fdiv     = divider(low_test, fdiv_clock);

endmodule
