// PRBS7 checker (x^7 + x^6 + 1) for WIDTH bits a cycle, bit 0 first in time. After a reseed it loads the first
// seven received bits as its state and from then on runs free, comparing every bit with its own prediction, so
// a flipped bit counts exactly once. A seed taken from a corrupted bit keeps mismatching until the next reseed.
module kp_prbs_checker #(
    parameter int WIDTH      = 4,
    parameter bit REGISTERED = 1'b0
) (
    input  logic                       clk,
    input  logic                       rst_n,
    input  logic                       reseed,
    input  logic [WIDTH-1:0]           data,
    output logic [$clog2(WIDTH+1)-1:0] errors,
    output logic                       erred
);

    function automatic logic feedback(input logic [6:0] history);
        return history[6] ^ history[5];
    endfunction

    logic [6:0]       state, state_next;
    logic [2:0]       filled, filled_next;
    logic [WIDTH-1:0] mismatch;

    always_comb begin
        state_next  = state;
        filled_next = filled;
        mismatch    = '0;
        for (int i = 0; i < WIDTH; i++) begin
            if (filled_next != 3'd7) begin
                state_next  = {state_next[5:0], data[i]};
                filled_next = filled_next + 3'd1;
            end else begin
                mismatch[i] = feedback(state_next) ^ data[i];
                state_next  = {state_next[5:0], feedback(state_next)};
            end
        end
    end

    // With REGISTERED set, the mismatches are counted one cycle later, so a wide checker's count does not
    // share a 4 ns cycle with its prediction at the slow corner. erred (any error) is then registered on its
    // own, because the training's decisions cannot wait for the count either.
    logic [WIDTH-1:0] counted;

    if (REGISTERED) begin : registered
        always_ff @(posedge clk or negedge rst_n)
            if (!rst_n) begin
                counted <= '0;
                erred   <= 1'b0;
            end else begin
                counted <= reseed ? '0 : mismatch;
                erred   <= !reseed && mismatch != '0;
            end
    end else begin : direct
        assign counted = reseed ? '0 : mismatch;
        assign erred   = counted != '0;
    end

    always_comb begin
        errors = '0;
        for (int i = 0; i < WIDTH; i++)
            errors = errors + {{($clog2(WIDTH+1)-1){1'b0}}, counted[i]};
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state  <= '0;
            filled <= '0;
        end else if (reseed) begin
            filled <= '0;
        end else begin
            state  <= state_next;
            filled <= filled_next;
        end
    end

endmodule
