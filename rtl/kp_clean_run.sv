// Widest run of error-free trim codes in one bank's scan. Trim codes arrive in rising order, one update each,
// and the centre of the first widest run is start + length/2, so an even run takes its upper middle code.
// The centre is registered with the run it belongs to, and all_clean holds while every code so far was clean.
module kp_clean_run (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        clear,
    input  logic        update,
    input  logic [3:0]  trim,
    input  logic        clean,
    output logic        all_clean,
    output logic [4:0]  best_length,
    output logic [3:0]  centre
);

    logic [4:0] run_length, length_next;
    logic [3:0] run_start, start_next;

    assign length_next = run_length + 5'd1;
    assign start_next  = (run_length == 5'd0) ? trim : run_start;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            all_clean   <= 1'b0;
            run_length  <= '0;
            run_start   <= '0;
            best_length <= '0;
            centre      <= '0;
        end else if (clear) begin
            all_clean   <= 1'b1;
            run_length  <= '0;
            run_start   <= '0;
            best_length <= '0;
            centre      <= '0;
        end else if (update) begin
            if (clean) begin
                run_length <= length_next;
                run_start  <= start_next;
                if (run_length >= best_length) begin
                    best_length <= length_next;
                    centre      <= start_next + length_next[4:1];
                end
            end else begin
                all_clean  <= 1'b0;
                run_length <= '0;
            end
        end
    end

endmodule
