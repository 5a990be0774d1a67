// Reset test of the logic
`timescale 1ns/1ps

module reset_tb;

    localparam int HOLD_CYCLES  = 4;
    localparam int AFTER_CYCLES = 16;
    localparam int WIDTH        = 41;

    logic       clk   = 1'b0;
    logic       rst_n = 1'b1;
    logic       fb    = 1'b0;
    logic       inwin = 1'b0;
    logic       sel   = 1'b0;
    logic       write = 1'b0;
    logic [3:0] addr  = 4'd0;
    logic [7:0] wdata = 8'd0;

    logic [7:0] rdata;
    logic       pd;
    logic       vco_en;
    logic       pfd_rst;
    logic       cp_en;
    logic       preset_en;
    logic [1:0] preset_sel;
    logic [3:0] band;
    logic [3:0] icp;
    logic [3:0] p;
    logic       ext;
    logic       dcc_en;
    logic [3:0] dacp;
    logic [3:0] dacn;
    logic       quad_en;
    logic       quad_pd;
    logic       quad_sense_en;
    logic       locked;

    logic [WIDTH-1:0] outputs;
    logic [WIDTH-1:0] seen;
    int               unknown_bits;

    ermdutysynth_logic dut (.*);

    assign outputs = {rdata, pd, vco_en, pfd_rst, cp_en, preset_en, preset_sel, band, icp, p, ext,
                      dcc_en, dacp, dacn, quad_en, quad_pd, quad_sense_en, locked};

    always #10 clk = !clk;

    // Print one output's unknown bits, given its position in outputs
    task automatic show(input string name, input int low, input int width);
        int count = 0;
        for (int bit_index = low; bit_index < low + width; bit_index++)
            count += seen[bit_index];
        if (count != 0)
            $display("reset_tb: %s has %0d of %0d bits unknown", name, count, width);
    endtask

    initial begin
        seen = '0;

        // Assert reset with a falling edge, because fb stays idle
        if ($test$plusargs("no_reset")) begin
            $display("reset_tb: reset is never asserted");
        end else begin
            #1 rst_n = 1'b0;
            $display("reset_tb: reset asserted at %0t ps", $time);
            repeat (HOLD_CYCLES) @(posedge clk);
            #3 rst_n = 1'b1;
            $display("reset_tb: reset released at %0t ps", $time);
        end

        // Sample every output bit, reading each address in turn
        for (int cycle = 0; cycle < AFTER_CYCLES; cycle++) begin
            @(negedge clk);
            addr = 4'(cycle % 8);
            #1;
            for (int bit_index = 0; bit_index < WIDTH; bit_index++)
                if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1)
                    seen[bit_index] = 1'b1;
        end
        $display("reset_tb: sampled %0d cycles with clk running and fb idle", AFTER_CYCLES);

        // Name the outputs with unknown bits
        show("rdata", 33, 8);
        show("pd", 32, 1);
        show("vco_en", 31, 1);
        show("pfd_rst", 30, 1);
        show("cp_en", 29, 1);
        show("preset_en", 28, 1);
        show("preset_sel", 26, 2);
        show("band", 22, 4);
        show("icp", 18, 4);
        show("p", 14, 4);
        show("ext", 13, 1);
        show("dcc_en", 12, 1);
        show("dacp", 8, 4);
        show("dacn", 4, 4);
        show("quad_en", 3, 1);
        show("quad_pd", 2, 1);
        show("quad_sense_en", 1, 1);
        show("locked", 0, 1);

        unknown_bits = 0;
        for (int bit_index = 0; bit_index < WIDTH; bit_index++)
            unknown_bits += seen[bit_index];
        $display("reset_tb: unknown bits %0d", unknown_bits);
        $finish;
    end

endmodule
