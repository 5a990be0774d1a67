// Lock detector
`timescale 1ns/1ps

module ermdutysynth_lock_detect (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       active,
    input  logic       inwin,
    input  logic       window_done,
    input  logic [9:0] window_count,
    output logic       locked,
    output logic       locked_next,
    output logic       lost
);

    localparam logic [5:0] INWIN_CYCLES = 6'd32;
    localparam logic [9:0] LOCK_COUNT   = 10'd32;
    localparam logic [2:0] MISS_CYCLES  = 3'd4;

    logic [5:0] inwin_run;
    logic [2:0] miss_run;
    logic       count_good;
    logic       window_miss;
    logic       count_ok;
    logic       inwin_lost;

    assign window_miss = window_done && window_count != LOCK_COUNT;
    assign count_ok    = window_done ? !window_miss : count_good;
    assign inwin_lost  = !inwin && miss_run == MISS_CYCLES - 1'b1;

    // Decide the next locked value, which the quadrature enables also take
    always_comb begin
        if (!active)
            locked_next = 1'b0;
        else if (locked)
            locked_next = !(inwin_lost || window_miss);
        else
            locked_next = inwin && inwin_run == INWIN_CYCLES && count_ok;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            inwin_run  <= '0;
            miss_run   <= '0;
            count_good <= 1'b0;
            locked     <= 1'b0;
            lost       <= 1'b0;
        end else begin
            lost   <= 1'b0;
            locked <= locked_next;

            if (!active) begin
                inwin_run  <= '0;
                miss_run   <= '0;
                count_good <= 1'b0;

            end else if (locked) begin
                // Watch for missing inwin or a wrong count
                miss_run <= inwin ? '0 : miss_run + 1'b1;
                if (inwin_lost || window_miss) begin
                    lost       <= 1'b1;
                    inwin_run  <= '0;
                    miss_run   <= '0;
                    count_good <= 1'b0;
                end

            end else begin
                // Wait for a full inwin run and an exact window
                miss_run <= '0;
                if (!inwin)
                    inwin_run <= '0;
                else if (inwin_run != INWIN_CYCLES)
                    inwin_run <= inwin_run + 1'b1;

                count_good <= count_ok;
            end
        end
    end

endmodule
