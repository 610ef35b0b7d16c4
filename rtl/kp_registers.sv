// Register block on a simple bus: a write takes effect at the clock edge that samples reg_write, and a read
// returns the addressed register in reg_read_data after the edge that samples reg_read. It also holds the three
// saturating error counters, which count while the checker enable is set and clear when written.
module kp_registers #(
    parameter logic [2:0] GUARD_DEFAULT = 3'd2
) (
    input  logic        clk,
    input  logic        rst_n,

    // bus
    input  logic [3:0]  reg_address,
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

    localparam logic [3:0] CONTROL           = 4'h0;
    localparam logic [3:0] STATUS            = 4'h1;
    localparam logic [3:0] CODES             = 4'h2;
    localparam logic [3:0] TOP_TRIMS         = 4'h3;
    localparam logic [3:0] DWELL             = 4'h4;
    localparam logic [3:0] SETTLE            = 4'h5;
    localparam logic [3:0] GUARD             = 4'h6;
    localparam logic [3:0] TIMEOUT           = 4'h7;
    localparam logic [3:0] ERRORS_EVEN       = 4'h8;
    localparam logic [3:0] ERRORS_ODD        = 4'h9;
    localparam logic [3:0] ERRORS_WORD       = 4'hA;
    localparam logic [3:0] TRAIN_CYCLES_LOW  = 4'hB;
    localparam logic [3:0] TRAIN_CYCLES_HIGH = 4'hC;

    logic [15:0] count_even, count_odd, count_word;
    logic        writing_control;

    assign writing_control = reg_write && reg_address == CONTROL;
    assign start           = writing_control && reg_write_data[0];
    assign checker_reseed  = writing_control && reg_write_data[2];

    // writable registers
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            override           <= 1'b0;
            checker_enable     <= 1'b0;
            override_bw_code   <= 3'd7;
            override_trim_even <= 4'd8;
            override_trim_odd  <= 4'd8;
            dwell              <= 4'd10;
            settle             <= 16'd1024;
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
                DWELL:   dwell   <= reg_write_data[3:0];
                SETTLE:  settle  <= reg_write_data;
                GUARD:   guard   <= reg_write_data[2:0];
                TIMEOUT: timeout <= reg_write_data;
                default: ;
            endcase
        end
    end

    // error counters
    function automatic logic [15:0] saturating_add(input logic [15:0] count, input logic [3:0] increment);
        logic [16:0] sum;
        sum = {1'b0, count} + {13'd0, increment};
        return sum[16] ? 16'hFFFF : sum[15:0];
    endfunction

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            count_even <= '0;
            count_odd  <= '0;
            count_word <= '0;
        end else begin
            if (reg_write && reg_address == ERRORS_EVEN)
                count_even <= '0;
            else if (checker_enable)
                count_even <= saturating_add(count_even, {1'b0, errors_even});

            if (reg_write && reg_address == ERRORS_ODD)
                count_odd <= '0;
            else if (checker_enable)
                count_odd <= saturating_add(count_odd, {1'b0, errors_odd});

            if (reg_write && reg_address == ERRORS_WORD)
                count_word <= '0;
            else if (checker_enable)
                count_word <= saturating_add(count_word, errors_word);
        end
    end

    // read port
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            reg_read_data <= '0;
        end else if (reg_read) begin
            case (reg_address)
                CONTROL:           reg_read_data <= {13'd0, checker_enable, override, 1'b0};
                STATUS:            reg_read_data <= {4'd0, training_state, 2'd0, cycles_overflow, fail_cause, fail, done, busy};
                CODES:             reg_read_data <= {4'd0, trim_odd, trim_even, 1'b0, bw_code};
                TOP_TRIMS:         reg_read_data <= {4'd0, top_trim_odd, top_trim_even, 4'd0};
                DWELL:             reg_read_data <= {12'd0, dwell};
                SETTLE:            reg_read_data <= settle;
                GUARD:             reg_read_data <= {13'd0, guard};
                TIMEOUT:           reg_read_data <= timeout;
                ERRORS_EVEN:       reg_read_data <= count_even;
                ERRORS_ODD:        reg_read_data <= count_odd;
                ERRORS_WORD:       reg_read_data <= count_word;
                TRAIN_CYCLES_LOW:  reg_read_data <= train_cycles[15:0];
                TRAIN_CYCLES_HIGH: reg_read_data <= train_cycles[31:16];
                default:           reg_read_data <= '0;
            endcase
        end
    end

endmodule
