// 1:4 deserialiser. Each cycle brings eight bit times, even bank first, and four cycles make one word with the
// earliest bit in word[0]. The word is held for four cycles and word_valid is high in the cycle it changes.
module kp_deserialiser (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [3:0]  data_even,
    input  logic [3:0]  data_odd,
    output logic [7:0]  bits,
    output logic [31:0] word,
    output logic        word_valid
);

    logic [1:0]  slot;
    logic [23:0] gathered;

    // time order
    always_comb
        for (int j = 0; j < 4; j++) begin
            bits[2*j]   = data_even[j];
            bits[2*j+1] = data_odd[j];
        end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            slot       <= '0;
            gathered   <= '0;
            word       <= '0;
            word_valid <= 1'b0;
        end else begin
            slot       <= slot + 2'd1;
            word_valid <= (slot == 2'd3);
            case (slot)
                2'd0: gathered[7:0]   <= bits;
                2'd1: gathered[15:8]  <= bits;
                2'd2: gathered[23:16] <= bits;
                default: word <= {bits, gathered};
            endcase
        end
    end

endmodule
