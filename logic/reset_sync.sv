// Reset synchroniser

module reset_sync (
    input  logic clock,
    input  logic reset_n,
    output logic reset_n_sync
);

    logic stage;

    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n) {reset_n_sync, stage} <= 2'b00;
        else          {reset_n_sync, stage} <= {stage, 1'b1};

endmodule
