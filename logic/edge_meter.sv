// Ring edges per reference cycle

module edge_meter (
    input  logic               clock,
    input  logic               reset_n,
    input  logic               mode,
    input  logic [3:0]         g,
    input  logic [5:0]         rise_gray,
    input  logic [5:0]         wrap_gray,
    output logic signed [11:0] edges
);

    // The count of the last cycle is combinational from the synchronised sample, to keep the
    // sequencer's settling time to four cycles

    logic [5:0]         count_gray;
    logic [5:0]         count_binary;
    logic [3:0]         state_binary;
    logic [3:0]         state_index;
    logic [4:0]         modulus;
    logic [9:0]         position;
    logic [9:0]         position_last;
    logic signed [11:0] step;
    logic signed [11:0] span;

    // Take the count that last moved half a counter cycle ago. A sample of g3 just after it rose
    // pairs with the wrap count, and one just after the wrap pairs with the half count.
    assign count_gray = g[3] ? wrap_gray : rise_gray;

    // convert the wrap count to binary
    assign count_binary[5] = count_gray[5];
    assign count_binary[4] = count_binary[5] ^ count_gray[4];
    assign count_binary[3] = count_binary[4] ^ count_gray[3];
    assign count_binary[2] = count_binary[3] ^ count_gray[2];
    assign count_binary[1] = count_binary[2] ^ count_gray[1];
    assign count_binary[0] = count_binary[1] ^ count_gray[0];

    // convert the counter state to its place in the sequence
    assign state_binary[3] = g[3];
    assign state_binary[2] = state_binary[3] ^ g[2];
    assign state_binary[1] = state_binary[2] ^ g[1];
    assign state_binary[0] = state_binary[1] ^ g[0];

    // The 12 sequence skips 0111, 0101, 1011 and 1001 of the 16 sequence. Those states appear only
    // for a counter cycle after a mode change, and are given the place of a neighbour.
    always_comb begin
        if (mode)                    state_index = state_binary;
        else if (state_binary <= 4)  state_index = state_binary;
        else if (state_binary <= 6)  state_index = 4'd5;
        else if (state_binary <= 12) state_index = state_binary - 4'd2;
        else if (state_binary <= 14) state_index = 4'd10;
        else                         state_index = 4'd11;
    end

    assign modulus  = mode ? 5'd16 : 5'd12;
    assign position = count_binary * modulus + state_index;

    // unwrap the step modulo 64 counter cycles
    assign span = mode ? 12'sd1024 : 12'sd768;

    always_comb begin
        step = $signed({2'b00, position}) - $signed({2'b00, position_last});
        if (step < -(span >>> 1))      step = step + span;
        else if (step >= (span >>> 1)) step = step - span;
    end

    assign edges = step;

    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n) position_last <= '0;
        else          position_last <= position;

endmodule
