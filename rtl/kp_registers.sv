// Register block on a simple bus: a write takes effect at the clock edge that samples reg_write, and a read
// returns the addressed register in reg_read_data after the edge that samples reg_read. It also holds the three
// saturating error counters, which count while the checker enable is set and clear when written.
module kp_registers #(
    parameter logic [2:0]  GUARD_DEFAULT        = 3'd2,
    parameter logic [15:0] START_SETTLE_DEFAULT = 16'd8192
) (
    input  logic        clk,
    input  logic        rst_n,

    // bus
    input  logic [4:0]  reg_address,
    input  logic [15:0] reg_write_data,
    input  logic        reg_write,
    input  logic        reg_read,
    output logic [15:0] reg_read_data,

    // control
    output logic        start,
    output logic        override,
    output logic        checker_enable,
    output logic        checker_reseed,
    output logic [2:0]  override_bw_code,
    output logic [3:0]  override_trim_even,
    output logic [3:0]  override_trim_odd,
    output logic [3:0]  dwell,
    output logic [15:0] settle,
    output logic [15:0] start_settle,
    output logic [2:0]  guard,
    output logic [15:0] timeout,

    // status
    input  logic        busy,
    input  logic        done,
    input  logic        fail,
    input  logic [1:0]  fail_cause,
    input  logic        cycles_overflow,
    input  logic [3:0]  training_state,
    input  logic [2:0]  bw_code,
    input  logic [3:0]  trim_even,
    input  logic [3:0]  trim_odd,
    input  logic [3:0]  top_trim_even,
    input  logic [3:0]  top_trim_odd,
    input  logic [31:0] train_cycles,

    // errors this cycle
    input  logic [2:0]  errors_even,
    input  logic [2:0]  errors_odd,
    input  logic [3:0]  errors_word
);

    localparam logic [4:0] CONTROL           = 5'h00;
    localparam logic [4:0] STATUS            = 5'h01;
    localparam logic [4:0] CODES             = 5'h02;
    localparam logic [4:0] TOP_TRIMS         = 5'h03;
    localparam logic [4:0] DWELL             = 5'h04;
    localparam logic [4:0] SETTLE            = 5'h05;
    localparam logic [4:0] GUARD             = 5'h06;
    localparam logic [4:0] TIMEOUT           = 5'h07;
    localparam logic [4:0] ERRORS_EVEN       = 5'h08;
    localparam logic [4:0] ERRORS_ODD        = 5'h09;
    localparam logic [4:0] ERRORS_WORD       = 5'h0A;
    localparam logic [4:0] TRAIN_CYCLES_LOW  = 5'h0B;
    localparam logic [4:0] TRAIN_CYCLES_HIGH = 5'h0C;
    localparam logic [4:0] START_SETTLE      = 5'h13;

    logic [15:0] count_even, count_odd, count_word;
    logic [2:0]  increment_even, increment_odd;
    logic [3:0]  increment_word;
    logic        writing_control, counting;
    logic [2:0]  read_group;
    logic [15:0] read_control, read_setup, read_errors, read_cycles, read_upper;

    assign writing_control = reg_write && reg_address == CONTROL;

    // Start and reseed are registered, so they act one cycle after the write. Decoded straight from the bus
    // they do not fit the training and checker paths at the slow corner.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            start          <= 1'b0;
            checker_reseed <= 1'b0;
        end else begin
            start          <= writing_control && reg_write_data[0];
            checker_reseed <= writing_control && reg_write_data[2];
        end

    // writable registers
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            override           <= 1'b0;
            checker_enable     <= 1'b0;
            override_bw_code   <= 3'd7;
            override_trim_even <= 4'd8;
            override_trim_odd  <= 4'd8;
            dwell              <= 4'd10;
            settle             <= 16'd2048;
            start_settle       <= START_SETTLE_DEFAULT;
            guard              <= GUARD_DEFAULT;
            timeout            <= 16'd4096;
        end else if (reg_write) begin
            case (reg_address)
                CONTROL: begin
                    override       <= reg_write_data[1];
                    checker_enable <= reg_write_data[2];
                end
                CODES: begin
                    override_bw_code   <= reg_write_data[2:0];
                    override_trim_even <= reg_write_data[7:4];
                    override_trim_odd  <= reg_write_data[11:8];
                end
                DWELL:        dwell        <= reg_write_data[3:0];
                SETTLE:       settle       <= reg_write_data;
                GUARD:        guard        <= reg_write_data[2:0];
                TIMEOUT:      timeout      <= reg_write_data;
                START_SETTLE: start_settle <= reg_write_data;
                default: ;
            endcase
        end
    end

    // error counters
    // The upper twelve bits take the carry of the low four, with their increment formed alongside the low sum.
    function automatic logic [15:0] saturating_add(input logic [15:0] count, input logic [3:0] increment);
        logic [4:0]  low;
        logic [11:0] high, high_next;
        low       = {1'b0, count[3:0]} + {1'b0, increment};
        high      = count[15:4];
        high_next = high + 12'd1;
        if (low[4] && high == 12'hFFF)
            return 16'hFFFF;
        return {low[4] ? high_next : high, low[3:0]};
    endfunction

    // The checkers' counts are registered before the adders, so a count lands one cycle after its errors.
    // The popcount and the 16-bit saturating add do not fit one 4 ns cycle together at the slow corner.
    // Nothing is counted while a host reseed is pending, because the checkers' registered errors still
    // belong to the old seed in that cycle.
    assign counting = checker_enable && !checker_reseed;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            increment_even <= '0;
            increment_odd  <= '0;
            increment_word <= '0;
        end else begin
            increment_even <= counting ? errors_even : '0;
            increment_odd  <= counting ? errors_odd  : '0;
            increment_word <= counting ? errors_word : '0;
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            count_even <= '0;
            count_odd  <= '0;
            count_word <= '0;
        end else begin
            if (reg_write && reg_address == ERRORS_EVEN)
                count_even <= '0;
            else
                count_even <= saturating_add(count_even, {1'b0, increment_even});

            if (reg_write && reg_address == ERRORS_ODD)
                count_odd <= '0;
            else
                count_odd <= saturating_add(count_odd, {1'b0, increment_odd});

            if (reg_write && reg_address == ERRORS_WORD)
                count_word <= '0;
            else
                count_word <= saturating_add(count_word, increment_word);
        end
    end

    // read port
    // A read registers the addressed word of each group of four and the group itself, and reg_read_data
    // picks the group. A full decode of every register from the bus pins does not fit the slow corner, and
    // the host still sees the word after the edge that samples reg_read. Addresses 0x10 to 0x12 and above
    // 0x13 read zero.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            read_group   <= '0;
            read_control <= '0;
            read_setup   <= '0;
            read_errors  <= '0;
            read_cycles  <= '0;
            read_upper   <= '0;
        end else if (reg_read) begin
            read_group <= reg_address[4:2];

            case (reg_address[1:0])
                2'd0:    read_control <= {13'd0, checker_enable, override, 1'b0};
                2'd1:    read_control <= {4'd0, training_state, 2'd0, cycles_overflow, fail_cause, fail, done, busy};
                2'd2:    read_control <= {4'd0, trim_odd, trim_even, 1'b0, bw_code};
                default: read_control <= {4'd0, top_trim_odd, top_trim_even, 4'd0};
            endcase

            case (reg_address[1:0])
                2'd0:    read_setup <= {12'd0, dwell};
                2'd1:    read_setup <= settle;
                2'd2:    read_setup <= {13'd0, guard};
                default: read_setup <= timeout;
            endcase

            case (reg_address[1:0])
                2'd0:    read_errors <= count_even;
                2'd1:    read_errors <= count_odd;
                2'd2:    read_errors <= count_word;
                default: read_errors <= train_cycles[15:0];
            endcase

            read_cycles <= (reg_address[1:0] == 2'd0) ? train_cycles[31:16] : '0;
            read_upper  <= (reg_address[1:0] == 2'd3) ? start_settle : '0;
        end
    end

    always_comb
        case (read_group)
            3'd0:    reg_read_data = read_control;
            3'd1:    reg_read_data = read_setup;
            3'd2:    reg_read_data = read_errors;
            3'd3:    reg_read_data = read_cycles;
            3'd4:    reg_read_data = read_upper;
            default: reg_read_data = '0;
        endcase

endmodule
