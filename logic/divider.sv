// Serial divider

module divider #(
    parameter int DIVIDEND_BITS = 22,
    parameter int DIVISOR_BITS  = 19,
    parameter int QUOTIENT_BITS = 8
) (
    input  logic                     clock,
    input  logic                     reset_n,
    input  logic                     start,
    input  logic [DIVIDEND_BITS-1:0] dividend,
    input  logic [DIVISOR_BITS-1:0]  divisor,
    output logic                     done,
    output logic                     overflow,
    output logic [QUOTIENT_BITS-1:0] quotient
);

    localparam int WIDE = DIVISOR_BITS + QUOTIENT_BITS;

    logic [WIDE-1:0]      remainder;
    logic [WIDE-1:0]      shifted;
    logic [5:0]           steps;
    logic                 busy;
    logic [WIDE:0]        difference;

    assign difference = {1'b0, remainder} - {1'b0, shifted};

    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n) begin
            remainder <= '0;
            shifted   <= '0;
            steps     <= '0;
            busy      <= 1'b0;
            done      <= 1'b0;
            overflow  <= 1'b0;
            quotient  <= '0;
        end else begin
            done <= 1'b0;

            // start, flagging a quotient too wide or a zero divisor
            if (start) begin
                remainder <= WIDE'(dividend);
                shifted   <= WIDE'(divisor) << (QUOTIENT_BITS - 1);
                steps     <= 6'(QUOTIENT_BITS);
                quotient  <= '0;
                overflow  <= (divisor == '0) || (WIDE'(dividend) >= (WIDE'(divisor) << QUOTIENT_BITS));
                busy      <= 1'b1;

            // subtract one shifted divisor a cycle
            end else if (busy) begin
                if (!difference[WIDE]) remainder <= difference[WIDE-1:0];
                quotient <= {quotient[QUOTIENT_BITS-2:0], ~difference[WIDE]};
                shifted  <= shifted >> 1;
                steps    <= steps - 6'd1;
                if (steps == 6'd1) begin
                    busy <= 1'b0;
                    done <= 1'b1;
                end
            end
        end

endmodule
