// Training sequencer. After start it waits SETTLE cycles, finds PRBS lock on both banks and scans the 16 trim
// codes at the top bandwidth code, setting each bank to the centre of its widest error-free run. It then steps
// bw_code down, scanning after every settle, until a code shows an error at any trim code on either bank, and
// keeps the lowest clean code plus GUARD, with one last settle and scan to set its trims. Each step (a settle,
// the lock, a scan) that takes more than TIMEOUT x 16 cycles ends training in a time-out.
module kp_training #(
    parameter int LOCK_ATTEMPTS = 32
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic [3:0]  dwell,
    input  logic [15:0] settle,
    input  logic [2:0]  guard,
    input  logic [15:0] timeout,
    input  logic [2:0]  errors_even,
    input  logic [2:0]  errors_odd,
    output logic        reseed,
    output logic [2:0]  bw_code,
    output logic [3:0]  trim_even,
    output logic [3:0]  trim_odd,
    output logic [3:0]  top_trim_even,
    output logic [3:0]  top_trim_odd,
    output logic        busy,
    output logic        done,
    output logic        fail,
    output logic [1:0]  fail_cause,
    output logic [3:0]  state_code,
    output logic [31:0] train_cycles,
    output logic        cycles_overflow
);

    typedef enum logic [3:0] {
        IDLE       = 4'd0,
        SETTLING   = 4'd1,
        LOCK_BLANK = 4'd2,
        LOCK_CHECK = 4'd3,
        SCAN_BLANK = 4'd4,
        SCAN_DWELL = 4'd5,
        DECIDE     = 4'd6
    } state_t;

    typedef enum logic [1:0] {
        START   = 2'd0,
        TOP     = 2'd1,
        DESCENT = 2'd2,
        FINAL   = 2'd3
    } phase_t;

    localparam logic [1:0] NO_LOCK  = 2'd1;
    localparam logic [1:0] NO_EYE   = 2'd2;
    localparam logic [1:0] TIME_OUT = 2'd3;

    // Three blank cycles cover the input register and two cycles from the trim output to the demultiplexer
    // outputs, so no scanned bit was sampled at the previous trim code.
    localparam logic [15:0] BLANK_LAST = 16'd2;

    // two cycles of seeding, then 64 bits a bank
    localparam logic [15:0] LOCK_LAST = 16'd17;

    state_t      state;
    phase_t      phase;
    logic [15:0] count;
    logic [20:0] step_cycles;
    logic [4:0]  attempt;
    logic [3:0]  scan_trim;
    logic [2:0]  lowest_code;
    logic        seen_even, seen_odd;

    logic [3:0]  dwell_clamped;
    logic [15:0] dwell_last;
    logic        settled, timed_out, bank_errors;
    logic        run_clear, run_update;
    logic [15:0] map_even, map_odd;
    logic [4:0]  length_even, length_odd;
    logic [3:0]  centre_even, centre_odd;
    logic [3:0]  keep_base;
    logic [3:0]  keep_sum;
    logic [2:0]  kept_code;
    logic        all_clean;

    assign state_code = state;
    assign reseed     = (state == LOCK_BLANK) || (state == SCAN_BLANK);

    // dwell window: two seeding cycles, then 2^DWELL bits a bank
    assign dwell_clamped = (dwell < 4'd2) ? 4'd2 : dwell;
    assign dwell_last    = 16'd1 + (16'd1 << (dwell_clamped - 4'd2));

    assign settled     = ({1'b0, count} + 17'd1) >= {1'b0, settle};
    assign timed_out   = busy && (step_cycles >= {1'b0, timeout, 4'd0});
    assign bank_errors = (errors_even != 3'd0) || (errors_odd != 3'd0);

    // widest clean run of each bank
    assign run_clear  = (state == SCAN_BLANK) && (scan_trim == 4'd0);
    assign run_update = (state == SCAN_DWELL) && (count == dwell_last);

    kp_clean_run even_run (
        .clk, .rst_n,
        .clear(run_clear), .update(run_update), .trim(scan_trim),
        .clean(!seen_even && errors_even == 3'd0),
        .clean_map(map_even), .best_length(length_even), .centre(centre_even)
    );

    kp_clean_run odd_run (
        .clk, .rst_n,
        .clear(run_clear), .update(run_update), .trim(scan_trim),
        .clean(!seen_odd && errors_odd == 3'd0),
        .clean_map(map_odd), .best_length(length_odd), .centre(centre_odd)
    );

    // kept code
    assign all_clean = (map_even == 16'hFFFF) && (map_odd == 16'hFFFF);
    assign keep_base = {1'b0, (all_clean ? bw_code : lowest_code)};
    assign keep_sum  = keep_base + {1'b0, guard};
    assign kept_code = keep_sum[3] ? 3'd7 : keep_sum[2:0];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state           <= IDLE;
            phase           <= START;
            busy            <= 1'b0;
            done            <= 1'b0;
            fail            <= 1'b0;
            fail_cause      <= 2'd0;
            bw_code         <= 3'd7;
            trim_even       <= 4'd8;
            trim_odd        <= 4'd8;
            top_trim_even   <= 4'd8;
            top_trim_odd    <= 4'd8;
            count           <= '0;
            step_cycles     <= '0;
            attempt         <= '0;
            scan_trim       <= '0;
            lowest_code     <= 3'd7;
            seen_even       <= 1'b0;
            seen_odd        <= 1'b0;
            train_cycles    <= '0;
            cycles_overflow <= 1'b0;
        end else begin
            // training time
            if (busy) begin
                if (train_cycles == 32'hFFFF_FFFF)
                    cycles_overflow <= 1'b1;
                else
                    train_cycles <= train_cycles + 32'd1;
                if (step_cycles != 21'h1F_FFFF)
                    step_cycles <= step_cycles + 21'd1;
            end

            case (state)
                IDLE: begin
                    if (start) begin
                        state           <= SETTLING;
                        phase           <= START;
                        busy            <= 1'b1;
                        done            <= 1'b0;
                        fail            <= 1'b0;
                        fail_cause      <= 2'd0;
                        train_cycles    <= '0;
                        cycles_overflow <= 1'b0;
                        bw_code         <= 3'd7;
                        trim_even       <= 4'd8;
                        trim_odd        <= 4'd8;
                        count           <= '0;
                        step_cycles     <= '0;
                    end
                end

                SETTLING: begin
                    if (settled) begin
                        count       <= '0;
                        step_cycles <= '0;
                        if (phase == START) begin
                            state     <= LOCK_BLANK;
                            attempt   <= '0;
                            trim_even <= 4'd8;
                            trim_odd  <= 4'd8;
                        end else begin
                            state     <= SCAN_BLANK;
                            scan_trim <= 4'd0;
                            trim_even <= 4'd0;
                            trim_odd  <= 4'd0;
                        end
                    end else begin
                        count <= count + 16'd1;
                    end
                end

                // Each lock attempt moves both trims one code on from 8, so an eye away from the middle of
                // the window still locks.
                LOCK_BLANK: begin
                    if (count == BLANK_LAST) begin
                        state <= LOCK_CHECK;
                        count <= '0;
                    end else begin
                        count <= count + 16'd1;
                    end
                end

                LOCK_CHECK: begin
                    if (bank_errors) begin
                        if (attempt == 5'(LOCK_ATTEMPTS - 1)) begin
                            state      <= IDLE;
                            busy       <= 1'b0;
                            fail       <= 1'b1;
                            fail_cause <= NO_LOCK;
                            bw_code    <= 3'd7;
                            trim_even  <= 4'd8;
                            trim_odd   <= 4'd8;
                        end else begin
                            state     <= LOCK_BLANK;
                            count     <= '0;
                            attempt   <= attempt + 5'd1;
                            trim_even <= 4'd9 + attempt[3:0];
                            trim_odd  <= 4'd9 + attempt[3:0];
                        end
                    end else if (count == LOCK_LAST) begin
                        state       <= SCAN_BLANK;
                        phase       <= TOP;
                        count       <= '0;
                        step_cycles <= '0;
                        scan_trim   <= 4'd0;
                        trim_even   <= 4'd0;
                        trim_odd    <= 4'd0;
                    end else begin
                        count <= count + 16'd1;
                    end
                end

                SCAN_BLANK: begin
                    if (count == BLANK_LAST) begin
                        state     <= SCAN_DWELL;
                        count     <= '0;
                        seen_even <= 1'b0;
                        seen_odd  <= 1'b0;
                    end else begin
                        count <= count + 16'd1;
                    end
                end

                SCAN_DWELL: begin
                    if (errors_even != 3'd0)
                        seen_even <= 1'b1;
                    if (errors_odd != 3'd0)
                        seen_odd <= 1'b1;
                    if (count == dwell_last) begin
                        count <= '0;
                        if (scan_trim == 4'd15) begin
                            state <= DECIDE;
                        end else begin
                            state     <= SCAN_BLANK;
                            scan_trim <= scan_trim + 4'd1;
                            trim_even <= scan_trim + 4'd1;
                            trim_odd  <= scan_trim + 4'd1;
                        end
                    end else begin
                        count <= count + 16'd1;
                    end
                end

                DECIDE: begin
                    count       <= '0;
                    step_cycles <= '0;
                    case (phase)
                        TOP: begin
                            if (length_even == 5'd0 || length_odd == 5'd0) begin
                                state      <= IDLE;
                                busy       <= 1'b0;
                                fail       <= 1'b1;
                                fail_cause <= NO_EYE;
                                bw_code    <= 3'd7;
                                trim_even  <= 4'd8;
                                trim_odd   <= 4'd8;
                            end else begin
                                state         <= SETTLING;
                                phase         <= DESCENT;
                                lowest_code   <= bw_code;
                                bw_code       <= bw_code - 3'd1;
                                top_trim_even <= centre_even;
                                top_trim_odd  <= centre_odd;
                                trim_even     <= centre_even;
                                trim_odd      <= centre_odd;
                            end
                        end

                        DESCENT: begin
                            state     <= SETTLING;
                            trim_even <= top_trim_even;
                            trim_odd  <= top_trim_odd;
                            if (all_clean && bw_code != 3'd0) begin
                                lowest_code <= bw_code;
                                bw_code     <= bw_code - 3'd1;
                            end else begin
                                phase   <= FINAL;
                                bw_code <= kept_code;
                            end
                        end

                        default: begin
                            state <= IDLE;
                            busy  <= 1'b0;
                            if (length_even == 5'd0 || length_odd == 5'd0) begin
                                fail       <= 1'b1;
                                fail_cause <= NO_EYE;
                                bw_code    <= 3'd7;
                                trim_even  <= 4'd8;
                                trim_odd   <= 4'd8;
                            end else begin
                                done      <= 1'b1;
                                trim_even <= centre_even;
                                trim_odd  <= centre_odd;
                            end
                        end
                    endcase
                end

                default: state <= IDLE;
            endcase

            // A time-out overrides whatever the step was about to do.
            if (timed_out) begin
                state      <= IDLE;
                busy       <= 1'b0;
                done       <= 1'b0;
                fail       <= 1'b1;
                fail_cause <= TIME_OUT;
                bw_code    <= 3'd7;
                trim_even  <= 4'd8;
                trim_odd   <= 4'd8;
            end
        end
    end

endmodule
