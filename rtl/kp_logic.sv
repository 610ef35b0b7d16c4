// Logic of the receive slice: input registers, 1:4 deserialiser, three PRBS7 checkers (each bank, and both banks
// interleaved in time order), the register block and the training sequencer. The codes go out from the sequencer,
// or from the CODES register while override is set.
module kp_logic #(
    parameter logic [2:0]  GUARD_DEFAULT        = 3'd2,
    parameter logic [15:0] START_SETTLE_DEFAULT = 16'd8192
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [3:0]  data_even,
    input  logic [3:0]  data_odd,
    input  logic [4:0]  reg_address,
    input  logic [15:0] reg_write_data,
    input  logic        reg_write,
    input  logic        reg_read,
    output logic [15:0] reg_read_data,
    output logic [31:0] word,
    output logic        word_valid,
    output logic [2:0]  bw_code,
    output logic [3:0]  trim_even,
    output logic [3:0]  trim_odd
);

    logic [1:0]  reset_sync;
    logic        reset_n;
    logic [3:0]  even_sampled, odd_sampled;
    logic [7:0]  bits;

    logic        start, override, checker_enable, checker_reseed, training_reseed, reseed;
    logic [2:0]  override_bw_code, training_bw_code;
    logic [3:0]  override_trim_even, override_trim_odd, training_trim_even, training_trim_odd;
    logic [3:0]  dwell;
    logic [15:0] settle, start_settle, timeout;
    logic [2:0]  guard;
    logic        busy, done, fail, cycles_overflow;
    logic [1:0]  fail_cause;
    logic [3:0]  training_state, top_trim_even, top_trim_odd;
    logic [31:0] train_cycles;
    logic [2:0]  errors_even, errors_odd;
    logic [3:0]  errors_word;
    logic        erred_even, erred_odd;

    // Reset is asserted at once and released on the second clock edge.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            reset_sync <= 2'b00;
        else
            reset_sync <= {reset_sync[0], 1'b1};

    assign reset_n = reset_sync[1];

    // input registers
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            even_sampled <= '0;
            odd_sampled  <= '0;
        end else begin
            even_sampled <= data_even;
            odd_sampled  <= data_odd;
        end

    kp_deserialiser deserialiser (
        .clk, .rst_n(reset_n),
        .data_even(even_sampled), .data_odd(odd_sampled),
        .bits, .word, .word_valid
    );

    // checkers
    assign reseed = checker_reseed || training_reseed;

    kp_prbs_checker #(.WIDTH(4), .REGISTERED(1'b1)) even_checker (
        .clk, .rst_n(reset_n), .reseed, .data(even_sampled), .errors(errors_even), .erred(erred_even)
    );

    kp_prbs_checker #(.WIDTH(4), .REGISTERED(1'b1)) odd_checker (
        .clk, .rst_n(reset_n), .reseed, .data(odd_sampled), .errors(errors_odd), .erred(erred_odd)
    );

    kp_prbs_checker #(.WIDTH(8), .REGISTERED(1'b1)) word_checker (
        .clk, .rst_n(reset_n), .reseed, .data(bits), .errors(errors_word), .erred()
    );

    kp_registers #(.GUARD_DEFAULT(GUARD_DEFAULT), .START_SETTLE_DEFAULT(START_SETTLE_DEFAULT)) registers (
        .clk, .rst_n(reset_n),
        .reg_address, .reg_write_data, .reg_write, .reg_read, .reg_read_data,
        .start, .override, .checker_enable, .checker_reseed,
        .override_bw_code, .override_trim_even, .override_trim_odd,
        .dwell, .settle, .start_settle, .guard, .timeout,
        .busy, .done, .fail, .fail_cause, .cycles_overflow, .training_state,
        .bw_code, .trim_even, .trim_odd, .top_trim_even, .top_trim_odd, .train_cycles,
        .errors_even, .errors_odd, .errors_word
    );

    kp_training training (
        .clk, .rst_n(reset_n),
        .start, .dwell, .settle, .start_settle, .guard, .timeout,
        .erred_even, .erred_odd,
        .reseed(training_reseed),
        .bw_code(training_bw_code), .trim_even(training_trim_even), .trim_odd(training_trim_odd),
        .top_trim_even, .top_trim_odd,
        .busy, .done, .fail, .fail_cause,
        .state_code(training_state), .train_cycles, .cycles_overflow
    );

    // codes in use
    assign bw_code   = override ? override_bw_code   : training_bw_code;
    assign trim_even = override ? override_trim_even : training_trim_even;
    assign trim_odd  = override ? override_trim_odd  : training_trim_odd;

endmodule
