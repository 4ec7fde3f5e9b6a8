// Start-up trim of the ring VCO. With the front end holding the input at zero,
// we count CKV on both edges over windows of 100 clk cycles (500 counts at
// 250 MHz) and search the trim code from 16 by successive approximation, then
// keep the nearer of the result and the code above it. After done, a rising
// edge of check holds the input again for one window at the kept code and
// raises recal if the count is more than half a step plus 1 count from 500.

module wacringadc_cal (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       ckv,
    input  logic       start,
    input  logic       check,
    output logic [4:0] trim,
    output logic       hold_input,
    output logic       done,
    output logic       recal
);

    localparam int WIDTH = 10;
    localparam logic [WIDTH-1:0] TARGET = WIDTH'(500);
    localparam int WINDOW_CYCLES = 100;
    // The window opens on counts that are three clk cycles old (two
    // synchroniser stages and the binary register), so we wait three cycles
    // more than the VCO's 10 to keep the whole window after settling.
    localparam int SETTLE_CYCLES = 10 + 3;
    localparam logic [4:0] MID_CODE = 5'd16;

    function automatic logic [WIDTH-1:0] to_gray(input logic [WIDTH-1:0] value);
        return value ^ (value >> 1);
    endfunction

    function automatic logic [WIDTH-1:0] from_gray(input logic [WIDTH-1:0] gray);
        logic [WIDTH-1:0] value;
        value[WIDTH-1] = gray[WIDTH-1];
        for (int i = WIDTH - 2; i >= 0; i--)
            value[i] = value[i+1] ^ gray[i];
        return value;
    endfunction

    function automatic logic [WIDTH-1:0] distance(input logic [WIDTH-1:0] a,
                                                  input logic [WIDTH-1:0] b);
        return (a > b) ? a - b : b - a;
    endfunction

    // Reset release
    logic rst_meta_n, rst_sync_n;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            rst_meta_n <= 1'b0;
            rst_sync_n <= 1'b0;
        end else begin
            rst_meta_n <= 1'b1;
            rst_sync_n <= rst_meta_n;
        end

    // CKV edge counters
    // These reset straight from rst_n, and their release is asynchronous to
    // CKV. That is harmless because only differences are used and the first
    // window opens well after the release.
    // The high half takes its carry from a flop that marks a full low half,
    // to keep the increment short at 400 MHz.
    localparam int HALF = WIDTH / 2;

    logic [HALF-1:0]  rise_low, rise_high, rise_low_next, rise_high_next;
    logic [HALF-1:0]  fall_low, fall_high, fall_low_next, fall_high_next;
    logic             rise_carry, fall_carry;
    logic [WIDTH-1:0] rise_gray, fall_gray;

    assign rise_low_next  = rise_low + 1'b1;
    assign rise_high_next = rise_high + rise_carry;
    assign fall_low_next  = fall_low + 1'b1;
    assign fall_high_next = fall_high + fall_carry;

    always_ff @(posedge ckv or negedge rst_n)
        if (!rst_n) begin
            rise_low   <= '0;
            rise_high  <= '0;
            rise_carry <= 1'b0;
            rise_gray  <= '0;
        end else begin
            rise_low   <= rise_low_next;
            rise_high  <= rise_high_next;
            rise_carry <= &rise_low_next;
            rise_gray  <= to_gray({rise_high_next, rise_low_next});
        end

    always_ff @(negedge ckv or negedge rst_n)
        if (!rst_n) begin
            fall_low   <= '0;
            fall_high  <= '0;
            fall_carry <= 1'b0;
            fall_gray  <= '0;
        end else begin
            fall_low   <= fall_low_next;
            fall_high  <= fall_high_next;
            fall_carry <= &fall_low_next;
            fall_gray  <= to_gray({fall_high_next, fall_low_next});
        end

    // Gray synchronisers and binary counts
    logic [WIDTH-1:0] rise_meta, rise_sync, rise_now;
    logic [WIDTH-1:0] fall_meta, fall_sync, fall_now;

    always_ff @(posedge clk or negedge rst_sync_n)
        if (!rst_sync_n) begin
            rise_meta <= '0;
            rise_sync <= '0;
            rise_now  <= '0;
            fall_meta <= '0;
            fall_sync <= '0;
            fall_now  <= '0;
        end else begin
            rise_meta <= rise_gray;
            rise_sync <= rise_meta;
            rise_now  <= from_gray(rise_sync);
            fall_meta <= fall_gray;
            fall_sync <= fall_meta;
            fall_now  <= from_gray(fall_sync);
        end

    // Window count
    logic [WIDTH-1:0] rise_open, fall_open;
    logic [WIDTH-1:0] window_count, count;

    assign window_count = (rise_now - rise_open) + (fall_now - fall_open);

    // Start and check edges
    logic start_now, start_last, check_now, check_last;
    logic start_rise, check_rise;

    always_ff @(posedge clk or negedge rst_sync_n)
        if (!rst_sync_n) begin
            start_now  <= 1'b0;
            start_last <= 1'b0;
            check_now  <= 1'b0;
            check_last <= 1'b0;
        end else begin
            start_now  <= start;
            start_last <= start_now;
            check_now  <= check;
            check_last <= check_now;
        end

    assign start_rise = start_now && !start_last;
    assign check_rise = check_now && !check_last;

    // Search state
    typedef enum logic [1:0] {IDLE, SETTLE, WINDOW, DECIDE} state_t;
    typedef enum logic [2:0] {SEARCH, ZERO, ABOVE, FINAL, CHECK} phase_t;

    state_t           state;
    phase_t           phase;
    logic [6:0]       timer;
    logic [4:0]       code, bit_mask;
    logic             kept;
    logic [WIDTH-1:0] code_count, step;

    // Decisions on the last window's count
    logic             keep_trial;
    logic [4:0]       next_code;
    logic [WIDTH-1:0] next_code_count;
    logic             above_nearer;
    logic [WIDTH:0]   error_twice, limit_twice;

    assign keep_trial      = count <= TARGET;
    assign next_code       = keep_trial ? trim : code;
    assign next_code_count = keep_trial ? count : code_count;
    assign above_nearer    = distance(count, TARGET) < distance(code_count, TARGET);
    // Half a step plus 1 count, doubled. The count covers the sampling error
    // at the window's ends. With 2 counts a 0.7 step drift on a 15-count step
    // went undetected.
    assign error_twice     = {distance(count, TARGET), 1'b0};
    assign limit_twice     = {1'b0, step} + (WIDTH+1)'(2);

    always_ff @(posedge clk or negedge rst_sync_n)
        if (!rst_sync_n) begin
            state      <= IDLE;
            phase      <= SEARCH;
            timer      <= '0;
            code       <= '0;
            bit_mask   <= MID_CODE;
            kept       <= 1'b0;
            count      <= '0;
            code_count <= '0;
            step       <= '0;
            rise_open  <= '0;
            fall_open  <= '0;
            trim       <= MID_CODE;
            hold_input <= 1'b0;
            done       <= 1'b0;
            recal      <= 1'b0;
        end else if (start_rise && (state == IDLE || done)) begin
            state      <= SETTLE;
            phase      <= SEARCH;
            timer      <= '0;
            code       <= '0;
            bit_mask   <= MID_CODE;
            kept       <= 1'b0;
            trim       <= MID_CODE;
            hold_input <= 1'b1;
            done       <= 1'b0;
            recal      <= 1'b0;
        end else begin
            case (state)
                IDLE:
                    if (check_rise && done) begin
                        state      <= SETTLE;
                        phase      <= CHECK;
                        timer      <= '0;
                        hold_input <= 1'b1;
                    end

                SETTLE:
                    if (timer != 7'(SETTLE_CYCLES - 1)) begin
                        timer <= timer + 1'b1;
                    end else if (phase == FINAL) begin
                        // the code below is back on the VCO
                        timer      <= '0;
                        hold_input <= 1'b0;
                        done       <= 1'b1;
                        state      <= IDLE;
                    end else begin
                        rise_open <= rise_now;
                        fall_open <= fall_now;
                        timer     <= '0;
                        state     <= WINDOW;
                    end

                WINDOW:
                    if (timer != 7'(WINDOW_CYCLES - 1)) begin
                        timer <= timer + 1'b1;
                    end else begin
                        count <= window_count;
                        timer <= '0;
                        state <= DECIDE;
                    end

                DECIDE: begin
                    state <= SETTLE;

                    case (phase)
                        SEARCH: begin
                            code       <= next_code;
                            code_count <= next_code_count;
                            kept       <= kept | keep_trial;
                            bit_mask   <= bit_mask >> 1;

                            if (bit_mask != 5'd1) begin
                                trim <= next_code + (bit_mask >> 1);
                            end else if (!(kept | keep_trial)) begin
                                // code 0 was never measured
                                trim  <= 5'd0;
                                phase <= ZERO;
                            end else if (next_code == 5'd31) begin
                                // code 31 was kept just after code 30, whose
                                // count still stands in code_count
                                step       <= distance(count, code_count);
                                hold_input <= 1'b0;
                                done       <= 1'b1;
                                state      <= IDLE;
                            end else begin
                                trim  <= next_code + 1'b1;
                                phase <= ABOVE;
                            end
                        end

                        ZERO: begin
                            code_count <= count;
                            trim       <= 5'd1;
                            phase      <= ABOVE;
                        end

                        ABOVE: begin
                            step <= distance(count, code_count);
                            if (above_nearer) begin
                                hold_input <= 1'b0;
                                done       <= 1'b1;
                                state      <= IDLE;
                            end else begin
                                // step back and let the VCO settle before done
                                trim  <= code;
                                phase <= FINAL;
                            end
                        end

                        CHECK: begin
                            if (error_twice > limit_twice)
                                recal <= 1'b1;
                            hold_input <= 1'b0;
                            state      <= IDLE;
                        end

                        default: state <= IDLE;
                    endcase
                end
            endcase
        end

endmodule
