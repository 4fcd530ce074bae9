// Wrap counters of the edge counter

module wrap_counters (
    input  logic       g3,
    input  logic       wrap,
    input  logic       reset_n,
    output logic [5:0] rise_gray,
    output logic [5:0] wrap_gray
);

    logic [5:0] wrap_binary;
    logic [5:0] wrap_next;

    assign wrap_next = wrap_binary + 6'd1;

    // count wraps as the last state ends
    always_ff @(negedge wrap or negedge reset_n)
        if (!reset_n) begin
            wrap_binary <= '0;
            wrap_gray   <= '0;
        end else begin
            wrap_binary <= wrap_next;
            wrap_gray   <= wrap_next ^ (wrap_next >> 1);
        end

    // The half count is loaded from the wrap count, which settled half a counter cycle earlier, rather
    // than counted on its own. The pair then agrees again one half cycle after a reset that caught g3 high.
    always_ff @(posedge g3 or negedge reset_n)
        if (!reset_n) rise_gray <= '0;
        else          rise_gray <= wrap_next ^ (wrap_next >> 1);

endmodule
