// Feedback frequency counter
`timescale 1ns/1ps

// Crossings. window_enable is launched on the falling clk edge, half a
// reference period from every fb edge in lock, and passes two fb flops, so a
// locked window reads exactly 32. The done toggle returns through two clk flops.
// fb_count is read only after the toggle arrives, when it has been still for at
// least a clk period, so it needs no synchroniser. The flow must hold all three
// crossings to a max delay.
module ermdutysynth_counter (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       fb,
    input  logic       fb_rst_n,
    input  logic       start,
    output logic       busy,
    output logic       done,
    output logic [9:0] count
);

    localparam int WINDOW_CYCLES  = 32;
    localparam int TIMEOUT_CYCLES = 64;

    logic [5:0] window_cycle;
    logic       window_request;
    logic       window_enable;
    logic       enable_meta;
    logic       enable_sync;
    logic [9:0] fb_count;
    logic       done_toggle;
    logic       done_sync;
    logic       done_reference;
    logic [6:0] wait_cycle;

    // Hold the request for the window length
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            window_request <= 1'b0;
            window_cycle   <= '0;
        end else if (start) begin
            window_request <= 1'b1;
            window_cycle   <= '0;
        end else if (window_request) begin
            window_cycle <= window_cycle + 1'b1;
            if (window_cycle == 6'(WINDOW_CYCLES - 1))
                window_request <= 1'b0;
        end
    end

    // Launch the window on the falling edge
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            window_enable <= 1'b0;
        else
            window_enable <= window_request;
    end

    // Count fb edges inside the window
    always_ff @(posedge fb or negedge fb_rst_n) begin
        if (!fb_rst_n) begin
            enable_meta <= 1'b0;
            enable_sync <= 1'b0;
            fb_count    <= '0;
            done_toggle <= 1'b0;
        end else begin
            enable_meta <= window_enable;
            enable_sync <= enable_meta;

            if (enable_meta && !enable_sync)
                fb_count <= '0;
            else if (enable_sync)
                fb_count <= fb_count + 1'b1;

            if (enable_sync && !enable_meta)
                done_toggle <= !done_toggle;
        end
    end

    // Bring the done toggle back
    ermdutysynth_sync done_synchroniser (
        .clk   (clk),
        .rst_n (rst_n),
        .in    (done_toggle),
        .out   (done_sync)
    );

    // Take the count, or zero if fb never ends the window
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            busy           <= 1'b0;
            done           <= 1'b0;
            count          <= '0;
            done_reference <= 1'b0;
            wait_cycle     <= '0;
        end else begin
            done <= 1'b0;

            if (start) begin
                busy           <= 1'b1;
                done_reference <= done_sync;
                wait_cycle     <= '0;
            end else if (busy) begin
                wait_cycle <= wait_cycle + 1'b1;
                if (done_sync != done_reference) begin
                    busy  <= 1'b0;
                    done  <= 1'b1;
                    count <= fb_count;
                end else if (wait_cycle == 7'(TIMEOUT_CYCLES - 1)) begin
                    busy  <= 1'b0;
                    done  <= 1'b1;
                    count <= '0;
                end
            end
        end
    end

endmodule
