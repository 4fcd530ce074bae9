// MDLL control logic

module mdll_logic (
    input  logic       ref_clk,
    input  logic       reset_n,

    // edge counter and detector
    input  logic       wrap,
    input  logic [3:0] g,
    input  logic       lk_early,
    input  logic       lk_late,

    // host
    input  logic       reg_write,
    input  logic [1:0] reg_address,
    input  logic [7:0] reg_write_data,
    output logic [7:0] reg_read_data,

    // analog controls
    output logic       bias_en,
    output logic       preset_en,
    output logic       ps0,
    output logic       ps1,
    output logic [3:0] b,
    output logic [6:0] tr,
    output logic       trr,
    output logic       pd_en,
    output logic       inj_en,
    output logic       force_up,
    output logic       mode
);

    logic               reset_n_sync;
    logic [5:0]         rise_gray, wrap_gray;
    logic [3:0]         g_sync;
    logic [5:0]         rise_sync, wrap_sync;
    logic               early_sync, late_sync;
    logic signed [11:0] edges;
    logic [4:0]         ratio;
    logic               mode_write, band_force, trim_force;
    logic [3:0]         host_band;
    logic [6:0]         host_trim;
    logic               host_range;
    logic               lock, loss, timeout, recover, track;
    logic               bias_ok, band_done, cal_done, cal_fail, lost;

    reset_sync reset_sync (.clock(ref_clk), .reset_n, .reset_n_sync);

    // count edges in the counter's own domain
    wrap_counters wrap_counters (.g3(g[3]), .wrap, .reset_n(reset_n_sync), .rise_gray, .wrap_gray);

    // bring the counts, the state and the flags into the reference domain
    synchronizer #(.WIDTH(18)) count_sync (
        .clock(ref_clk), .reset_n(reset_n_sync),
        .d({g, rise_gray, wrap_gray, lk_early, lk_late}),
        .q({g_sync, rise_sync, wrap_sync, early_sync, late_sync})
    );

    edge_meter edge_meter (
        .clock(ref_clk), .reset_n(reset_n_sync), .mode,
        .g(g_sync), .rise_gray(rise_sync), .wrap_gray(wrap_sync), .edges
    );

    lock_monitor lock_monitor (
        .clock(ref_clk), .reset_n(reset_n_sync), .enable(track && !mode_write), .ratio, .edges,
        .early(early_sync), .late(late_sync), .lock, .loss, .timeout, .recover
    );

    sequencer sequencer (
        .clock(ref_clk), .reset_n(reset_n_sync),
        .mode, .mode_write, .band_force, .host_band, .trim_force, .host_trim, .host_range,
        .edges, .lock, .timeout, .recover,
        .bias_en, .preset_en, .preset_sel({ps1, ps0}), .band(b), .trim(tr), .trim_range(trr), .pd_en,
        .inj_en, .force_up, .track, .ratio, .bias_ok, .band_done, .cal_done, .cal_fail
    );

    registers registers (
        .clock(ref_clk), .reset_n(reset_n_sync),
        .write(reg_write), .address(reg_address), .write_data(reg_write_data), .read_data(reg_read_data),
        .mode, .mode_write, .host_band, .band_force, .host_trim, .host_range, .trim_force,
        .band(b), .trim(tr), .trim_range(trr), .bias_ok, .band_done, .cal_done, .cal_fail, .lock, .loss, .lost
    );

endmodule
