// Widest run of error-free trim codes in one bank's scan. Trim codes arrive in rising order, one update each,
// and the centre of the first widest run is start + length/2, so an even run takes its upper middle code.
module kp_clean_run (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        clear,
    input  logic        update,
    input  logic [3:0]  trim,
    input  logic        clean,
    output logic [15:0] clean_map,
    output logic [4:0]  best_length,
    output logic [3:0]  centre
);

    logic [4:0] run_length, length_next;
    logic [3:0] run_start, start_next, best_start;

    assign length_next = run_length + 5'd1;
    assign start_next  = (run_length == 5'd0) ? trim : run_start;
    assign centre      = best_start + best_length[4:1];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            clean_map   <= '0;
            run_length  <= '0;
            run_start   <= '0;
            best_length <= '0;
            best_start  <= '0;
        end else if (clear) begin
            clean_map   <= '0;
            run_length  <= '0;
            run_start   <= '0;
            best_length <= '0;
            best_start  <= '0;
        end else if (update) begin
            clean_map[trim] <= clean;
            if (clean) begin
                run_length <= length_next;
                run_start  <= start_next;
                if (length_next > best_length) begin
                    best_length <= length_next;
                    best_start  <= start_next;
                end
            end else begin
                run_length <= '0;
            end
        end
    end

endmodule
