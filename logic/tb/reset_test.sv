// Reset test

`timescale 1ns / 1ps

module reset_test;

    localparam real PERIOD = 4.0;
    localparam real EDGE   = 0.25;

    logic       ref_clk = 1'b0;
    logic       reset_n = 1'b1;
    logic       reset_seen = 1'b0;
    logic       wrap = 1'b0;
    logic [3:0] g = 4'b0000;
    logic       lk_early = 1'b0, lk_late = 1'b0;
    logic       reg_write = 1'b0;
    logic [1:0] reg_address = 2'd3;
    logic [7:0] reg_write_data = 8'd0;
    logic [7:0] reg_read_data;
    logic       bias_en, preset_en, ps0, ps1, pd_en, inj_en, force_up, mode;
    logic [3:0] b;
    logic [6:0] tr;
    logic       trr;
    logic       ring_on = 1'b0;
    int         failures = 0;
    int         checks = 0;

    mdll_logic dut (.*);

    always #(PERIOD / 2) ref_clk = !ref_clk;

    // run a 16-state Gray counter at 4 GHz while the bias is on
    initial forever begin
        #(EDGE);
        if (ring_on && bias_en) begin
            case (g)
                4'b0000: g = 4'b0001; 4'b0001: g = 4'b0011; 4'b0011: g = 4'b0010; 4'b0010: g = 4'b0110;
                4'b0110: g = 4'b0111; 4'b0111: g = 4'b0101; 4'b0101: g = 4'b0100; 4'b0100: g = 4'b1100;
                4'b1100: g = 4'b1101; 4'b1101: g = 4'b1111; 4'b1111: g = 4'b1110; 4'b1110: g = 4'b1010;
                4'b1010: g = 4'b1011; 4'b1011: g = 4'b1001; 4'b1001: g = 4'b1000; default: g = 4'b0000;
            endcase
            wrap = g == 4'b1000;
        end
    end

    // check every output on both clock edges
    task automatic check(input string when);
        checks++;
        // Reduce with XOR rather than call $isunknown, whose result this Icarus version tests as true in an if
        if ((^{reg_read_data, bias_en, preset_en, ps0, ps1, b, tr, trr, pd_en, inj_en, force_up, mode}) === 1'bx) begin
            failures++;
            if (failures <= 10)
                $display("unknown output %s at %0t: read %b bias %b preset %b ps %b%b b %b tr %b trr %b pd %b inj %b force %b mode %b",
                         when, $time, reg_read_data, bias_en, preset_en, ps1, ps0, b, tr, trr, pd_en, inj_en,
                         force_up, mode);
        end
    endtask

    always @(ref_clk) if (reset_seen) check(reset_n ? "after reset" : "in reset");

    initial begin
        // assert reset just after power-up, then run the start-up with the ring running
        #(0.3 * PERIOD) reset_n = 1'b0;
        #(0.01 * PERIOD) reset_seen = 1'b1;
        #(10 * PERIOD);
        @(negedge ref_clk) reset_n = 1'b1;
        ring_on = 1'b1;
        #(400 * PERIOD);

        // reset again in the middle of a count, with the counter still moving
        #(0.3 * PERIOD) reset_n = 1'b0;
        #(5 * PERIOD);
        @(negedge ref_clk) reset_n = 1'b1;
        #(50 * PERIOD);

        // read every register
        for (int address = 0; address < 4; address++) begin
            @(negedge ref_clk) reg_address = 2'(address);
            #(PERIOD);
        end

        $display("reset_test checks = %0d", checks);
        $display("reset_test failures = %0d", failures);
        $finish;
    end

endmodule
