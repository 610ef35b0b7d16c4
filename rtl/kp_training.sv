// Training sequencer. After start it waits START_SETTLE cycles for the offset loop to come up from cold, finds
// PRBS lock on both banks and scans the 16 trim codes at the top bandwidth code, setting each bank to the centre
// of its widest error-free run. It then steps bw_code down, scanning after every settle of SETTLE cycles, until
// a code shows an error at any trim code on either bank, and keeps the lowest clean code plus GUARD, with one
// last settle and scan to set its trims. Each step (a settle, the lock, a scan) that takes more than
// TIMEOUT x 16 cycles ends training in a time-out.
module kp_training #(
    parameter int LOCK_ATTEMPTS = 32
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic [3:0]  dwell,
    input  logic [15:0] settle,
    input  logic [15:0] start_settle,
    input  logic [2:0]  guard,
    input  logic [15:0] timeout,
    input  logic        erred_even,
    input  logic        erred_odd,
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

    // two cycles of seeding, then 64 bits a bank, and one more for the registered counts
    localparam logic [15:0] LOCK_LAST = 16'd18;

    state_t      state;
    logic [6:0]  active;
    phase_t      phase;
    logic [15:0] count;
    logic [20:0] step_cycles;
    logic [4:0]  attempt;
    logic [3:0]  scan_trim;
    logic [2:0]  lowest_code;
    logic        seen_even, seen_odd;

    logic [3:0]  dwell_clamped;
    logic [15:0] dwell_before_last, settle_before_last, start_settle_before_last;
    logic        first_settle, settle_short, start_settle_short;
    logic        cycles_low_full;
    logic        blank_end, lock_end, dwell_end;
    logic        settled, timed_out, bank_errors;
    logic        reached;
    logic        run_clear, run_update;
    logic        clean_even, clean_odd, all_clean;
    logic [4:0]  length_even, length_odd;
    logic [3:0]  centre_even, centre_odd;
    logic [2:0]  kept_current, kept_lowest, kept_code;

    // The state is held one-hot in active, one bit for each state_t value, and state is its encoding for
    // STATUS. A decode of the encoded state took two gates of the 4 ns cycle at the slow corner.
    function automatic logic [6:0] only(input state_t next);
        return 7'd1 << next;
    endfunction

    always_comb begin
        state = IDLE;
        for (int index = 0; index < 7; index++)
            if (active[index])
                state = state_t'(state | 4'(index));
    end

    assign state_code = state;
    assign reseed     = active[LOCK_BLANK] || active[SCAN_BLANK];

    // dwell window: two seeding cycles, then 2^DWELL bits a bank
    assign dwell_clamped = (dwell < 4'd2) ? 4'd2 : dwell;

    // The ends of a dwell and a settle are registered from their bus registers, which the host writes before
    // start, to keep the decode out of the state machine's 4 ns path at the slow corner. A dwell ends one cycle
    // later than its bits, to match the registered error counts below. The wait after start is START_SETTLE
    // long and every later one SETTLE. phase returns to START whenever training stops, so the first settle's
    // end is already selected in its first cycle.
    assign first_settle = phase == START;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            dwell_before_last        <= 16'd257;
            settle_before_last       <= 16'd1022;
            start_settle_before_last <= 16'd0;
            settle_short             <= 1'b0;
            start_settle_short       <= 1'b0;
        end else begin
            dwell_before_last        <= 16'd1 + (16'd1 << (dwell_clamped - 4'd2));
            settle_before_last       <= settle - 16'd2;
            start_settle_before_last <= start_settle - 16'd2;
            settle_short             <= settle <= 16'd1;
            start_settle_short       <= start_settle <= 16'd1;
        end

    // Window ends, one cycle ahead
    // Every state starts with count at zero and counts up by one until it leaves, so a flag set when count is
    // one short of a state's last value stands for count == last in the next cycle. The flags are registered
    // to keep the count compare out of the state machine's path at the slow corner. For the same reason the
    // settle ends on an equal count, so neither SETTLE nor START_SETTLE may be lowered below a running
    // settle's count.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            blank_end <= 1'b0;
            lock_end  <= 1'b0;
            dwell_end <= 1'b0;
            settled   <= 1'b0;
        end else begin
            blank_end <= (active[LOCK_BLANK] || active[SCAN_BLANK]) && count == BLANK_LAST - 16'd1;
            lock_end  <= active[LOCK_CHECK] && count == LOCK_LAST - 16'd1;
            dwell_end <= active[SCAN_DWELL] && count == dwell_before_last;
            settled   <= first_settle ? start_settle_short || (active[SETTLING] && count == start_settle_before_last)
                                      : settle_short || (active[SETTLING] && count == settle_before_last);
        end

    // The checkers register their mismatches, so their error flags reach the state machine one cycle late.
    // The blank before every window forces the flag in its last cycle to zero, so the first cycle of a
    // window reads zero and its last reads its last bits.

    // Time-out
    // A magnitude compare with TIMEOUT x 16 does not fit the state machine's cycle at the slow corner. Because
    // step_cycles counts up by one from zero, we register the cycle it equals the limit and hold that until
    // the next step starts. A time-out therefore takes effect one cycle after the limit, a step that ends
    // training in that cycle is not timed out, and TIMEOUT must not be lowered below a running step's count.
    // The flag is held clear while idle. step_cycles is not cleared when training stops, so after a time-out
    // the flag would otherwise still be set in the first cycle of the next start and end it at once.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            reached <= 1'b0;
        else
            reached <= !active[IDLE]
                       && ((step_cycles[20:4] == {1'b0, timeout}) || (reached && step_cycles != 21'd0));

    assign timed_out = busy && reached;
    assign bank_errors = erred_even || erred_odd;

    // widest clean run of each bank
    assign run_clear  = active[SCAN_BLANK] && (scan_trim == 4'd0);
    assign run_update = active[SCAN_DWELL] && dwell_end;

    kp_clean_run even_run (
        .clk, .rst_n,
        .clear(run_clear), .update(run_update), .trim(scan_trim),
        .clean(!seen_even && !erred_even),
        .all_clean(clean_even), .best_length(length_even), .centre(centre_even)
    );

    kp_clean_run odd_run (
        .clk, .rst_n,
        .clear(run_clear), .update(run_update), .trim(scan_trim),
        .clean(!seen_odd && !erred_odd),
        .all_clean(clean_odd), .best_length(length_odd), .centre(centre_odd)
    );

    // kept code
    // Both candidates are registered from codes that hold through every scan, so DECIDE only picks one.
    function automatic logic [2:0] guarded(input logic [2:0] code, input logic [2:0] guard);
        logic [3:0] sum;
        sum = {1'b0, code} + {1'b0, guard};
        return sum[3] ? 3'd7 : sum[2:0];
    endfunction

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            kept_current <= 3'd7;
            kept_lowest  <= 3'd7;
        end else begin
            kept_current <= guarded(bw_code, guard);
            kept_lowest  <= guarded(lowest_code, guard);
        end

    assign all_clean = clean_even && clean_odd;
    assign kept_code = all_clean ? kept_current : kept_lowest;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            active          <= only(IDLE);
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
            cycles_low_full <= 1'b0;
            cycles_overflow <= 1'b0;
        end else begin
            // training time
            // The upper half of train_cycles steps on a registered flag that the lower half is all ones, so no
            // carry chain spans all 32 bits. Chains of 32 and 21 bits behind busy missed the slow corner, which is
            // also why step_cycles runs while idle. That is harmless, because reached is held clear while idle
            // and start clears the count.
            if (busy) begin
                if (cycles_low_full && train_cycles[31:16] == 16'hFFFF) begin
                    cycles_overflow <= 1'b1;
                end else begin
                    train_cycles[15:0] <= train_cycles[15:0] + 16'd1;
                    cycles_low_full    <= train_cycles[15:0] == 16'hFFFE;
                    if (cycles_low_full)
                        train_cycles[31:16] <= train_cycles[31:16] + 16'd1;
                end
            end
            if (step_cycles != 21'h1F_FFFF)
                step_cycles <= step_cycles + 21'd1;

            unique case (1'b1)
                active[IDLE]: begin
                    if (start) begin
                        active          <= only(SETTLING);
                        busy            <= 1'b1;
                        done            <= 1'b0;
                        fail            <= 1'b0;
                        fail_cause      <= 2'd0;
                        train_cycles    <= '0;
                        cycles_low_full <= 1'b0;
                        cycles_overflow <= 1'b0;
                        bw_code         <= 3'd7;
                        trim_even       <= 4'd8;
                        trim_odd        <= 4'd8;
                        count           <= '0;
                        step_cycles     <= '0;
                    end
                end

                active[SETTLING]: begin
                    if (settled) begin
                        count       <= '0;
                        step_cycles <= '0;
                        if (phase == START) begin
                            active    <= only(LOCK_BLANK);
                            attempt   <= '0;
                            trim_even <= 4'd8;
                            trim_odd  <= 4'd8;
                        end else begin
                            active    <= only(SCAN_BLANK);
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
                active[LOCK_BLANK]: begin
                    if (blank_end) begin
                        active <= only(LOCK_CHECK);
                        count <= '0;
                    end else begin
                        count <= count + 16'd1;
                    end
                end

                active[LOCK_CHECK]: begin
                    if (bank_errors) begin
                        if (attempt == 5'(LOCK_ATTEMPTS - 1)) begin
                            active     <= only(IDLE);
                            busy       <= 1'b0;
                            fail       <= 1'b1;
                            fail_cause <= NO_LOCK;
                            bw_code    <= 3'd7;
                            trim_even  <= 4'd8;
                            trim_odd   <= 4'd8;
                        end else begin
                            active    <= only(LOCK_BLANK);
                            count     <= '0;
                            attempt   <= attempt + 5'd1;
                            trim_even <= 4'd9 + attempt[3:0];
                            trim_odd  <= 4'd9 + attempt[3:0];
                        end
                    end else if (lock_end) begin
                        active      <= only(SCAN_BLANK);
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

                active[SCAN_BLANK]: begin
                    if (blank_end) begin
                        active    <= only(SCAN_DWELL);
                        count     <= '0;
                        seen_even <= 1'b0;
                        seen_odd  <= 1'b0;
                    end else begin
                        count <= count + 16'd1;
                    end
                end

                active[SCAN_DWELL]: begin
                    if (erred_even)
                        seen_even <= 1'b1;
                    if (erred_odd)
                        seen_odd <= 1'b1;
                    if (dwell_end) begin
                        count <= '0;
                        if (scan_trim == 4'd15) begin
                            active <= only(DECIDE);
                        end else begin
                            active    <= only(SCAN_BLANK);
                            scan_trim <= scan_trim + 4'd1;
                            trim_even <= scan_trim + 4'd1;
                            trim_odd  <= scan_trim + 4'd1;
                        end
                    end else begin
                        count <= count + 16'd1;
                    end
                end

                active[DECIDE]: begin
                    count       <= '0;
                    step_cycles <= '0;
                    case (phase)
                        TOP: begin
                            if (length_even == 5'd0 || length_odd == 5'd0) begin
                                active     <= only(IDLE);
                                phase      <= START;
                                busy       <= 1'b0;
                                fail       <= 1'b1;
                                fail_cause <= NO_EYE;
                                bw_code    <= 3'd7;
                                trim_even  <= 4'd8;
                                trim_odd   <= 4'd8;
                            end else begin
                                active        <= only(SETTLING);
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
                            active    <= only(SETTLING);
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
                            active <= only(IDLE);
                            phase  <= START;
                            busy   <= 1'b0;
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

                default: active <= only(IDLE);
            endcase

            // A time-out overrides whatever the step was about to do.
            if (timed_out) begin
                active     <= only(IDLE);
                phase      <= START;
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
