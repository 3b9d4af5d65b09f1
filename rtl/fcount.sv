// ============================================================================
// fcount.sv  test-mode frequency counter with serial readout
// ============================================================================

module fcount #(
    parameter int SETTLE = 8,
    parameter int WINDOW = 128
) (
    input  logic       refclk,
    input  logic       rst_n,
    input  logic       test,
    input  logic [3:0] ccode,
    input  logic       fdiv,
    output logic [9:0] code,
    output logic       valid,
    output logic       tdo
);

    localparam int WIDTH = 11;

    // ------------------------------------------------------------ fdiv domain
    // fdiv is held low outside test mode, so the reset is released while
    // this domain has no clock.
    logic [WIDTH-1:0] fdiv_count;
    logic [WIDTH-1:0] fdiv_gray;

    always_ff @(posedge fdiv or negedge rst_n) begin
        if (!rst_n) begin
            fdiv_count <= '0;
            fdiv_gray  <= '0;
        end else begin
            fdiv_count <= fdiv_count + 1'b1;
            fdiv_gray  <= (fdiv_count + 1'b1) ^ ((fdiv_count + 1'b1) >> 1);
        end
    end

    // ------------------------------------------------------------ reset synchroniser
    logic [1:0] reset_sync;
    logic       reset_n;

    always_ff @(posedge refclk or negedge rst_n) begin
        if (!rst_n) reset_sync <= '0;
        else        reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n = reset_sync[1];

    // ------------------------------------------------------------ input synchronisers
    logic [1:0]       test_sync;
    logic [3:0]       ccode_meta, ccode_sync, ccode_last;
    logic [WIDTH-1:0] gray_meta, gray_sync;
    logic             test_on;

    always_ff @(posedge refclk or negedge reset_n) begin
        if (!reset_n) begin
            test_sync  <= '0;
            ccode_meta <= '0;
            ccode_sync <= '0;
            ccode_last <= '0;
            gray_meta  <= '0;
            gray_sync  <= '0;
        end else begin
            test_sync  <= {test_sync[0], test};
            ccode_meta <= ccode;
            ccode_sync <= ccode_meta;
            ccode_last <= ccode_sync;
            gray_meta  <= fdiv_gray;
            gray_sync  <= gray_meta;
        end
    end

    assign test_on = test_sync[1];

    // ------------------------------------------------------------ gray to binary
    function automatic logic [WIDTH-1:0] gray_to_binary(input logic [WIDTH-1:0] gray);
        logic [WIDTH-1:0] binary;
        binary[WIDTH-1] = gray[WIDTH-1];
        for (int i = WIDTH - 2; i >= 0; i--)
            binary[i] = binary[i+1] ^ gray[i];
        return binary;
    endfunction

    logic [WIDTH-1:0] count_now;

    assign count_now = gray_to_binary(gray_sync);

    // ------------------------------------------------------------ window control
    // A ccode change retunes the tank, so the count restarts after the same
    // settling wait as a rising test.
    typedef enum logic [1:0] {IDLE, SETTLING, COUNTING} state_t;

    state_t           state;
    logic [6:0]       tick;
    logic [WIDTH-1:0] count_start;
    logic [WIDTH-1:0] count_diff;
    logic [10:0]      frame;
    logic [3:0]       frame_left;
    logic             restart;

    assign restart    = ccode_sync != ccode_last;
    assign count_diff = count_now - count_start;

    always_ff @(posedge refclk or negedge reset_n) begin
        if (!reset_n) begin
            state       <= IDLE;
            tick        <= '0;
            count_start <= '0;
            code        <= '0;
            valid       <= 1'b0;
            frame       <= '0;
            frame_left  <= '0;
        end else if (!test_on) begin
            state      <= IDLE;
            tick       <= '0;
            valid      <= 1'b0;
            frame_left <= '0;
        end else if (state == IDLE || restart) begin
            state      <= SETTLING;
            tick       <= '0;
            valid      <= 1'b0;
            frame_left <= '0;
        end else begin
            if (frame_left != 0) begin
                frame      <= {frame[9:0], 1'b0};
                frame_left <= frame_left - 1'b1;
            end
            case (state)
                SETTLING: begin
                    if (tick == 7'(SETTLE - 1)) begin
                        state       <= COUNTING;
                        tick        <= '0;
                        count_start <= count_now;
                    end else begin
                        tick <= tick + 1'b1;
                    end
                end
                COUNTING: begin
                    tick <= tick + 1'b1;
                    if (tick == 7'(WINDOW - 1)) begin
                        tick        <= '0;
                        code        <= count_diff[WIDTH-1] ? 10'h3ff : count_diff[9:0];
                        valid       <= 1'b1;
                        count_start <= count_now;
                        frame       <= {1'b1, count_diff[WIDTH-1] ? 10'h3ff : count_diff[9:0]};
                        frame_left  <= 4'd11;
                    end
                end
                default: state <= IDLE;
            endcase
        end
    end

    // ------------------------------------------------------------ serial output
    assign tdo = (frame_left != 0) && frame[10];

endmodule
