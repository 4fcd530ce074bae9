// Lock detection and false-lock recovery

module lock_monitor (
    input  logic               clock,
    input  logic               reset_n,
    input  logic               enable,
    input  logic [4:0]         ratio,
    input  logic signed [11:0] edges,
    input  logic               early,
    input  logic               late,
    output logic               lock,
    output logic               loss,
    output logic               timeout,
    output logic               recover
);

    localparam int LOCK_CYCLES    = 32;
    localparam int FLAG_CYCLES    = 8;
    localparam int TIMEOUT_CYCLES = 64;
    localparam int HALF_CYCLES    = 4;
    // The first realigned cycle can fall short by up to N - 1 edges, since the ring waits at the
    // multiplexer for the reference. Its count reaches the monitor on the fourth enabled cycle.
    localparam int HOLDOFF_CYCLES = 6;

    logic signed [11:0] error;
    logic signed [4:0]  slip;
    logic signed [4:0]  slip_next;
    logic [5:0]         run;
    logic [3:0]         flag_run;
    logic [6:0]         timer;
    logic [1:0]         half;
    logic signed [7:0]  shortfall, shortfall_next;
    logic               half_short, last_half_short, short_start;
    logic               last_full;
    logic [2:0]         holdoff;
    logic               flag;
    logic               in_step;

    assign error = edges - $signed({7'b0, ratio});
    assign flag  = early | late;

    // accumulate the count error, held at a few edges either way
    always_comb begin
        if (error > 12'sd4)       slip_next = slip + 5'sd4;
        else if (error < -12'sd4) slip_next = slip - 5'sd4;
        else                      slip_next = slip + 5'(error);
        if (slip_next > 5'sd8)       slip_next = 5'sd8;
        else if (slip_next < -5'sd8) slip_next = -5'sd8;
    end

    assign in_step = (slip_next >= -5'sd1) && (slip_next <= 5'sd1);

    always_comb begin
        if (error < -12'sd16)     shortfall_next = shortfall - 8'sd16;
        else if (error > 12'sd16) shortfall_next = shortfall + 8'sd16;
        else                      shortfall_next = shortfall + 8'(error);
    end
    assign half_short = shortfall_next <= -8'sd2;
    assign short_start = error < 0 && shortfall == '0 && !last_half_short;

    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n) begin
            slip      <= '0;
            run       <= '0;
            flag_run  <= '0;
            timer     <= '0;
            half      <= '0;
            shortfall <= '0;
            last_half_short <= 1'b0;
            last_full <= 1'b0;
            holdoff   <= 3'(HOLDOFF_CYCLES);
            lock      <= 1'b0;
            loss      <= 1'b0;
            timeout   <= 1'b0;
            recover   <= 1'b0;
        end else if (!enable) begin
            slip      <= '0;
            run       <= '0;
            flag_run  <= '0;
            timer     <= '0;
            half      <= '0;
            shortfall <= '0;
            last_half_short <= 1'b0;
            last_full <= 1'b0;
            holdoff   <= 3'(HOLDOFF_CYCLES);
            lock      <= 1'b0;
            loss      <= 1'b0;
            timeout   <= 1'b0;
            recover   <= 1'b0;
        end else if (holdoff != '0) begin
            holdoff <= holdoff - 3'd1;
            timer   <= timer + 7'd1;
        end else begin
            loss    <= 1'b0;
            timeout <= 1'b0;

            // Give one cycle of charge when both halves of 8 cycles ran two edges short or more. A
            // single slip shortens one half only, and in lock the count of a half is never two short.
            // The first short count starts the halves, so the charge comes on the eighth short count
            // wherever the free-running halves stood. No charge comes once two counts running reach N,
            // because counts arrive three cycles late and a ring already back at N would be thrown past
            // lock.
            half      <= half + 2'd1;
            recover   <= 1'b0;
            last_full <= error >= 0;
            if (short_start) begin
                half      <= 2'd1;
                shortfall <= shortfall_next;
            end else if (half == 2'(HALF_CYCLES - 1)) begin
                shortfall       <= '0;
                recover         <= half_short && last_half_short && !(error >= 0 && last_full);
                last_half_short <= half_short && !last_half_short;
            end else begin
                shortfall <= shortfall_next;
            end

            // declare lock after a run of cycles in step and without a flag
            if (!lock) begin
                if (flag || !in_step) begin
                    run  <= '0;
                    slip <= '0;
                end else begin
                    run  <= run + 6'd1;
                    slip <= slip_next;
                    if (run == 6'(LOCK_CYCLES - 1)) lock <= 1'b1;
                end
                if (timer == 7'(TIMEOUT_CYCLES - 1) && !(in_step && !flag && run == 6'(LOCK_CYCLES - 1))) begin
                    timeout <= 1'b1;
                    timer   <= '0;
                end else begin
                    timer <= timer + 7'd1;
                end

            // lose lock on a slip or on a flag held for a run of cycles
            end else begin
                slip     <= slip_next;
                flag_run <= flag ? flag_run + 4'd1 : '0;
                timer    <= '0;
                if (!in_step || (flag && flag_run == 4'(FLAG_CYCLES - 1))) begin
                    lock     <= 1'b0;
                    loss     <= 1'b1;
                    run      <= '0;
                    slip     <= '0;
                    flag_run <= '0;
                end
            end
        end

endmodule
