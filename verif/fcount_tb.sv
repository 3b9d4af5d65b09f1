// ============================================================================
// fcount_tb.sv  self-checking testbench of the frequency counter
// ============================================================================
`timescale 1ns / 1fs

module fcount_tb;

    // ------------------------------------------------------------ settings
    localparam int  CODES      = 16;
    localparam int  SETTLE     = 8;
    localparam int  WINDOW     = 128;
    localparam int  FRAME_BITS = 10;
    localparam int  MIN_FRAMES = 2;
    localparam int  MAX_PRINTS = 20;
    localparam real REF_NS     = 50.0;
    localparam real REF_PHASE  = 13.7;
    localparam real STEP_KHZ   = 2500.0;

    // Refclk edges from test falling or a ccode change until valid and tdo
    // must be low, for two synchroniser stages and the state register.
    localparam int  LATENCY    = 3;

    // ------------------------------------------------------------ device
    logic       refclk = 1'b0;
    logic       rst_n;
    logic       test   = 1'b0;
    logic [3:0] ccode  = 4'd0;
    logic       fdiv   = 1'b0;
    logic [9:0] code;
    logic       valid;
    logic       tdo;

    fcount dut (
        .refclk (refclk),
        .rst_n  (rst_n),
        .test   (test),
        .ccode  (ccode),
        .fdiv   (fdiv),
        .code   (code),
        .valid  (valid),
        .tdo    (tdo)
    );

    // ------------------------------------------------------------ test frequencies
    logic [31:0] freq_khz [0:CODES-1];
    string       freq_file;

    initial begin
        if (!$value$plusargs("freqs=%s", freq_file))
            freq_file = "freqs.hex";
        for (int i = 0; i < CODES; i++)
            freq_khz[i] = 'x;
        $readmemh(freq_file, freq_khz);
        for (int i = 0; i < CODES; i++) begin
            if ($isunknown(freq_khz[i]) || freq_khz[i] == 0) begin
                $display("abort: no test frequency for ccode %0d in %s", i, freq_file);
                $finish;
            end
        end
    end

    // ------------------------------------------------------------ reference clock
    int  ref_edges = 0;
    real ref_last  = 0.0;

    initial begin
        #(REF_PHASE);
        forever #(REF_NS / 2.0) refclk = ~refclk;
    end

    always @(posedge refclk) begin
        ref_edges = ref_edges + 1;
        ref_last  = $realtime;
    end

    // ------------------------------------------------------------ oscillator and divider
    // For 8 refclk cycles after test rises or ccode changes, fdiv runs at
    // twice its settled rate, so that a window opened early reads high.
    real  half_ns    = 1.0;
    real  settled_at = 0.0;
    logic running    = 1'b0;

    initial begin
        forever begin
            wait (running);
            #(($realtime < settled_at) ? half_ns / 2.0 : half_ns);
            fdiv = running ? ~fdiv : 1'b0;
        end
    end

    always @(negedge running) fdiv = 1'b0;

    // ------------------------------------------------------------ failures
    int failures = 0;
    int prints   = 0;

    task automatic fail(input string check, input string detail);
        failures = failures + 1;
        if (prints < MAX_PRINTS)
            $display("FAIL %s at %0.3f ns: %s", check, $realtime, detail);
        prints = prints + 1;
    endtask

    // ------------------------------------------------------------ events
    // After an event, valid and tdo must be low from LATENCY refclk edges on
    // until valid rises again (quiet). A frame under way is cut.
    int         expected   = 0;
    int         frames_run = 0;
    int         frames_ok [0:CODES-1];
    real        event_time = 0.0;
    int         event_edge = 0;
    logic       quiet      = 1'b1;
    logic       frame_cut  = 1'b0;
    logic       valid_last = 1'b0;
    int         bits_left  = 0;
    int         frame_edge = 0;
    logic [9:0] frame_code;
    logic [9:0] frame_bits;
    logic       frame_judged;

    task automatic mark_event();
        event_time = $realtime;
        event_edge = ref_edges;
        quiet      = 1'b1;
        frame_cut  = bits_left != 0;
        frames_run = 0;
    endtask

    // half_ns is the half period of fdiv, 8 / f_test
    task automatic raise_test();
        half_ns    = 8.0e6 / freq_khz[ccode];
        settled_at = $realtime + SETTLE * REF_NS;
        expected   = ccode;
        test       = 1'b1;
        running    = 1'b1;
        mark_event();
    endtask

    task automatic drop_test();
        test    = 1'b0;
        running = 1'b0;
        mark_event();
    endtask

    task automatic change_ccode(input int value);
        ccode = value[3:0];
        if (test) begin
            half_ns    = 8.0e6 / freq_khz[value];
            settled_at = $realtime + SETTLE * REF_NS;
            expected   = value;
            mark_event();
        end
    endtask

    // ------------------------------------------------------------ output monitor
    function automatic real code_error(input logic [9:0] value, input int index);
        real error;
        error = $itor(value) - freq_khz[index] / STEP_KHZ;
        return error < 0.0 ? -error : error;
    endfunction

    always @(negedge refclk) begin
        if (rst_n) begin
            // first window after an event
            if (valid === 1'b1 && valid_last !== 1'b1) begin
                if (!test)
                    fail("valid_low", "valid rose while test is low");
                else if (ref_last - event_time < (SETTLE + WINDOW) * REF_NS)
                    fail("settle", $sformatf("code %0.1f refclk cycles after the last event",
                                             (ref_last - event_time) / REF_NS));
                if (tdo !== 1'b1)
                    fail("frame_start", "valid rose with no start bit on tdo");
                if (test)
                    quiet = 1'b0;
            end

            // test low or code stale
            if (quiet && ref_edges - event_edge >= LATENCY) begin
                if (valid !== 1'b0)
                    fail("valid_low", $sformatf("valid=%b with test=%b", valid, test));
                if (tdo !== 1'b0)
                    fail("tdo_low", $sformatf("tdo=%b with test=%b", tdo, test));
            end

            // serial frame
            if (bits_left == 0) begin
                if (tdo === 1'b1) begin
                    frame_judged = !quiet;
                    frame_code   = code;
                    frame_bits   = '0;
                    bits_left    = FRAME_BITS;
                    if (frame_judged && frames_run > 0 && ref_edges - frame_edge != WINDOW)
                        fail("frame_spacing", $sformatf("%0d refclk cycles since the last frame",
                                                        ref_edges - frame_edge));
                    if (frame_judged && valid !== 1'b1)
                        fail("frame_start", "start bit with valid low");
                    frame_edge = ref_edges;
                end else if (tdo !== 1'b0) begin
                    fail("tdo_known", $sformatf("tdo=%b between frames", tdo));
                end
            end else begin
                frame_bits = {frame_bits[8:0], tdo};
                bits_left  = bits_left - 1;
                if (bits_left == 0 && frame_cut)
                    frame_cut = 1'b0;
                else if (bits_left == 0 && frame_judged) begin
                    frames_run = frames_run + 1;
                    $display("frame ccode=%0d code=%0d", expected, frame_code);
                    if (frame_bits !== frame_code)
                        fail("frame_code", $sformatf("tdo frame %b, code %b", frame_bits, frame_code));
                    else if (code_error(frame_code, expected) > 1.0)
                        fail("code", $sformatf("ccode %0d: code %0d, expected %0.2f", expected,
                                               frame_code, freq_khz[expected] / STEP_KHZ));
                    else
                        frames_ok[expected] = frames_ok[expected] + 1;
                end
            end

            valid_last = valid;
        end
    end

    // ------------------------------------------------------------ step result
    int step_count [0:CODES-1];

    task automatic end_step();
        $display("step ccode=%0d code=%0d valid=%0d", expected, code, valid);
        step_count[expected] = step_count[expected] + 1;
        if (valid !== 1'b1)
            fail("step_valid", $sformatf("ccode %0d: valid=%b at the end of the step", expected, valid));
        else if ($isunknown(code) || code_error(code, expected) > 1.0)
            fail("code", $sformatf("ccode %0d: code %0d, expected %0.2f at the end of the step",
                                   expected, code, freq_khz[expected] / STEP_KHZ));
    endtask

    // Steps are uneven, so that ccode changes land at many window phases.
    task automatic wait_step(input int index);
        #((2 * WINDOW + SETTLE + 40 + 7 * index) * REF_NS + 3.1);
    endtask

    // ------------------------------------------------------------ sequence
    initial begin
        for (int i = 0; i < CODES; i++) begin
            frames_ok[i]  = 0;
            step_count[i] = 0;
        end

        // reset with test low
        // The first assertion must be an edge, because the fdiv domain has
        // no clock to take a reset level that is low from time zero.
        #1 rst_n = 1'b0;
        #(5 * REF_NS + 6.3);
        rst_n = 1'b1;
        #(30 * REF_NS + 11.9);

        // every ccode with test held high
        raise_test();
        wait_step(0);
        end_step();
        for (int k = 1; k < CODES; k++) begin
            change_ccode(k);
            wait_step(k);
            end_step();
        end

        // test falls during a frame
        @(posedge tdo);
        #(2 * REF_NS + 17.3);
        drop_test();
        #(40 * REF_NS + 4.4);

        // ccode changes while test is low
        change_ccode(9);
        #(25 * REF_NS + 31.6);
        raise_test();
        wait_step(3);
        end_step();

        // short drop, then a change just after a window ends
        drop_test();
        #(6 * REF_NS + 9.8);
        change_ccode(2);
        raise_test();
        wait_step(5);
        @(posedge valid or posedge tdo);
        #(1 * REF_NS + 2.2);
        change_ccode(13);
        wait_step(7);
        end_step();

        // back to ccode 0 and low again
        change_ccode(0);
        wait_step(1);
        end_step();
        drop_test();
        #(60 * REF_NS + 1.7);

        for (int i = 0; i < CODES; i++)
            if (frames_ok[i] < MIN_FRAMES)
                fail("frames", $sformatf("ccode %0d: %0d good frames, %0d needed", i, frames_ok[i], MIN_FRAMES));

        $display("summary failures=%0d", failures);
        $display("done");
        $finish;
    end

endmodule
