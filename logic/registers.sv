// Host registers

module registers (
    input  logic       clock,
    input  logic       reset_n,

    input  logic       write,
    input  logic [1:0] address,
    input  logic [7:0] write_data,
    output logic [7:0] read_data,

    output logic       mode,
    output logic       mode_write,
    output logic [3:0] host_band,
    output logic       band_force,
    output logic [6:0] host_trim,
    output logic       host_range,
    output logic       trim_force,

    input  logic [3:0] band,
    input  logic [6:0] trim,
    input  logic       trim_range,
    input  logic       bias_ok,
    input  logic       band_done,
    input  logic       cal_done,
    input  logic       cal_fail,
    input  logic       lock,
    input  logic       loss,
    output logic       lost
);

    localparam logic [1:0] MODE = 2'd0, BAND = 2'd1, TRIM = 2'd2, STATUS = 2'd3;

    // Reset to N = 16, the mode that the closed loop is signed off in
    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n) begin
            mode       <= 1'b1;
            mode_write <= 1'b0;
            host_band  <= '0;
            band_force <= 1'b0;
            host_trim  <= '0;
            host_range <= 1'b0;
            trim_force <= 1'b0;
            lost       <= 1'b0;
        end else begin
            mode_write <= write && address == MODE;
            if (write && address == MODE) mode <= write_data[0];
            if (write && address == BAND) {trim_force, band_force, host_band} <= write_data[5:0];
            if (write && address == TRIM) {host_range, host_trim} <= write_data;

            // hold lost until the status register is written
            if (loss)                             lost <= 1'b1;
            else if (write && address == STATUS) lost <= 1'b0;
        end

    // read the band and trim in use, not the host's values
    always_comb
        case (address)
            MODE:    read_data = {7'b0, mode};
            BAND:    read_data = {2'b0, trim_force, band_force, band};
            TRIM:    read_data = {trim_range, trim};
            default: read_data = {2'b0, lost, lock, cal_fail, cal_done, band_done, bias_ok};
        endcase

endmodule
