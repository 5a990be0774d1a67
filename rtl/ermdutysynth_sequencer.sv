// Start-up and calibration sequencer
`timescale 1ns/1ps

module ermdutysynth_sequencer #(
    parameter int GAIN_K16             = 62,
    parameter int BIAS_CYCLES          = 75,
    parameter int BAND_SETTLE_CYCLES   = 10,
    parameter int PRESET_SETTLE_CYCLES = 15
) (
    input  logic               clk,
    input  logic               rst_n,

    input  logic               enable,
    input  logic               manual,
    input  logic               calibrate_request,
    input  logic               divide_change,
    input  logic [4:0]         divide,
    input  logic               band_write,
    input  logic               pump_write,
    input  logic [3:0]         write_value,

    output logic               count_start,
    input  logic               count_busy,
    input  logic               count_done,
    input  logic [9:0]         count,

    output logic               busy,
    output logic               running,
    output logic               cal_done,
    output logic               cal_error,
    output logic signed [10:0] kvco_delta,

    output logic               pd,
    output logic               vco_en,
    output logic               pfd_rst,
    output logic               cp_en,
    output logic               preset_en,
    output logic [1:0]         preset_sel,
    output logic [3:0]         band,
    output logic [3:0]         icp,
    output logic [3:0]         p,
    output logic               ext
);

    typedef enum logic [3:0] {
        IDLE,
        BIAS,
        SETTLE,
        MEASURE,
        GAIN,
        RELEASE_PRESET,
        CLOSE_LOOP,
        RUN,
        FAILED
    } state_t;

    typedef enum logic [2:0] {
        SEARCH,
        NEIGHBOUR,
        CHECK_LOW,
        CHECK_HIGH,
        RETURN
    } step_t;

    localparam logic [1:0] VLO  = 2'b00;
    localparam logic [1:0] VMID = 2'b01;
    localparam logic [1:0] VHI  = 2'b10;

    // Set ext and p for divide-by-8
    localparam logic [4:0] DIVIDE_BY_8 = 5'b1_0000;

    state_t      state;
    step_t       step;
    logic [7:0]  wait_count;
    logic [1:0]  trial_bit;
    logic [3:0]  search_band;
    logic        kept_any;
    logic [9:0]  kept_count;
    logic [3:0]  first_band;
    logic [9:0]  first_count;
    logic [3:0]  other_band;
    logic        retried;
    logic [9:0]  low_count;
    logic [15:0] remainder;
    logic [15:0] divisor;
    logic [4:0]  quotient;

    function automatic logic [9:0] distance(input logic [9:0] value, input logic [6:0] goal);
        return (value > 10'(goal)) ? value - 10'(goal) : 10'(goal) - value;
    endfunction

    function automatic logic [4:0] divider_code(input logic [4:0] n);
        return (n < 5'd16) ? {2'b10, n[2:0]} : {1'b0, n[3:0]};
    endfunction

    // Decide each measurement
    logic [6:0]  target;
    logic        trial_kept;
    logic [3:0]  search_result;
    logic [9:0]  search_count;
    logic [3:0]  neighbour;
    logic        neighbour_nearer;
    logic        band_holds;
    logic [9:0]  delta_count;
    logic [15:0] gain_numerator;
    logic [15:0] gain_divisor;
    logic        restart;
    logic        bias_done;

    assign target     = {divide, 2'b00};
    assign trial_kept = count <= 10'(target);

    // A last trial that was dropped with no bit kept leaves band 1, whose count
    // is above the target, so the neighbour rule then measures band 0.
    assign search_result = (trial_kept || !kept_any) ? band : search_band;
    assign search_count  = (trial_kept || !kept_any) ? count : kept_count;
    assign neighbour     = (search_count < 10'(target) && search_result != 4'd15)
                         ? search_result + 1'b1 : search_result - 1'b1;

    assign neighbour_nearer = distance(count, target) < distance(first_count, target)
                           || (distance(count, target) == distance(first_count, target)
                               && band < first_band);

    // The band check leaves delta_count at 2 or more, so the division never sees zero
    assign band_holds     = low_count < 10'(target) && count > 10'(target);
    assign delta_count    = count - low_count;
    assign gain_numerator = 16'(2 * GAIN_K16) * 16'(divide) + 16'({delta_count, 4'b0000});
    assign gain_divisor   = 16'({delta_count, 5'b00000});

    assign restart   = (calibrate_request && !busy) || (divide_change && state != BIAS);
    assign bias_done = state == BIAS && wait_count == '0;

    assign busy    = state != IDLE && state != RUN && state != FAILED;
    assign running = state == RUN;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state       <= IDLE;
            step        <= SEARCH;
            wait_count  <= '0;
            trial_bit   <= '0;
            search_band <= '0;
            kept_any    <= 1'b0;
            kept_count  <= '0;
            first_band  <= '0;
            first_count <= '0;
            other_band  <= '0;
            retried     <= 1'b0;
            low_count   <= '0;
            remainder   <= '0;
            divisor     <= '0;
            quotient    <= '0;
            count_start <= 1'b0;
            cal_done    <= 1'b0;
            cal_error   <= 1'b0;
            kvco_delta  <= '0;
            pd          <= 1'b1;
            vco_en      <= 1'b0;
            pfd_rst     <= 1'b1;
            cp_en       <= 1'b0;
            preset_en   <= 1'b1;
            preset_sel  <= VMID;
            band        <= '0;
            icp         <= '0;
            {ext, p}    <= DIVIDE_BY_8;
        end else begin
            count_start <= 1'b0;

            // Take register writes, which the calibration below overrides
            if (band_write)
                band <= write_value;
            if (pump_write)
                icp <= write_value;

            if (!enable) begin
                // Return to the reset state
                state      <= IDLE;
                cal_done   <= 1'b0;
                pd         <= 1'b1;
                vco_en     <= 1'b0;
                pfd_rst    <= 1'b1;
                cp_en      <= 1'b0;
                preset_en  <= 1'b1;
                preset_sel <= VMID;
                {ext, p}   <= DIVIDE_BY_8;

            end else if (restart && pd) begin
                // Power up and wait for the bias
                pd         <= 1'b0;
                vco_en     <= 1'b1;
                cal_done   <= 1'b0;
                cal_error  <= 1'b0;
                wait_count <= 8'(BIAS_CYCLES - 1);
                state      <= BIAS;

            end else if (restart || bias_done) begin
                // Open the loop at divide-by-8 and preset vmid
                pfd_rst    <= 1'b1;
                cp_en      <= 1'b0;
                preset_en  <= 1'b1;
                preset_sel <= VMID;
                {ext, p}   <= DIVIDE_BY_8;
                cal_done   <= 1'b0;
                cal_error  <= 1'b0;
                state      <= SETTLE;

                if (manual) begin
                    step       <= RETURN;
                    wait_count <= 8'(PRESET_SETTLE_CYCLES - 1);
                end else begin
                    step        <= SEARCH;
                    trial_bit   <= 2'd3;
                    search_band <= '0;
                    kept_any    <= 1'b0;
                    band        <= 4'b1000;
                    wait_count  <= 8'(BAND_SETTLE_CYCLES - 1);
                end

            end else begin
                case (state)
                    BIAS:
                        wait_count <= wait_count - 1'b1;

                    SETTLE:
                        if (wait_count != '0) begin
                            wait_count <= wait_count - 1'b1;
                        end else if (!count_busy) begin
                            if (step == RETURN) begin
                                {ext, p} <= divider_code(divide);
                                state    <= RELEASE_PRESET;
                            end else begin
                                count_start <= 1'b1;
                                state       <= MEASURE;
                            end
                        end

                    MEASURE:
                        if (count_done) begin
                            state <= SETTLE;

                            case (step)
                                SEARCH: begin
                                    if (trial_kept) begin
                                        search_band <= band;
                                        kept_any    <= 1'b1;
                                        kept_count  <= count;
                                    end

                                    if (trial_bit != 2'd0) begin
                                        // Try the next bit
                                        trial_bit  <= trial_bit - 1'b1;
                                        band       <= (trial_kept ? band : search_band)
                                                    | (4'b0001 << (trial_bit - 1'b1));
                                        wait_count <= 8'(BAND_SETTLE_CYCLES - 1);
                                    end else begin
                                        // Count once on the neighbour
                                        first_band  <= search_result;
                                        first_count <= search_count;
                                        band        <= neighbour;
                                        step        <= NEIGHBOUR;
                                        wait_count  <= 8'(BAND_SETTLE_CYCLES - 1);
                                    end
                                end

                                NEIGHBOUR: begin
                                    // Keep the nearer band, the lower on a tie
                                    band       <= neighbour_nearer ? band : first_band;
                                    other_band <= neighbour_nearer ? first_band : band;
                                    retried    <= 1'b0;
                                    preset_sel <= VLO;
                                    step       <= CHECK_LOW;
                                    wait_count <= 8'(PRESET_SETTLE_CYCLES - 1);
                                end

                                CHECK_LOW: begin
                                    low_count  <= count;
                                    preset_sel <= VHI;
                                    step       <= CHECK_HIGH;
                                    wait_count <= 8'(PRESET_SETTLE_CYCLES - 1);
                                end

                                CHECK_HIGH: begin
                                    kvco_delta <= $signed({1'b0, count}) - $signed({1'b0, low_count});

                                    if (band_holds) begin
                                        // Divide for the pump code
                                        remainder <= gain_numerator;
                                        divisor   <= gain_divisor;
                                        quotient  <= '0;
                                        state     <= GAIN;
                                    end else if (!retried) begin
                                        // Check the other candidate once
                                        retried    <= 1'b1;
                                        band       <= other_band;
                                        preset_sel <= VLO;
                                        step       <= CHECK_LOW;
                                        wait_count <= 8'(PRESET_SETTLE_CYCLES - 1);
                                    end else begin
                                        // Give up with the loop open
                                        cal_error  <= 1'b1;
                                        preset_sel <= VMID;
                                        state      <= FAILED;
                                    end
                                end

                                default: ;
                            endcase
                        end

                    GAIN:
                        if (remainder >= divisor && quotient != 5'd16) begin
                            remainder <= remainder - divisor;
                            quotient  <= quotient + 1'b1;
                        end else begin
                            // Clamp the code and return to vmid
                            icp        <= (quotient == '0) ? 4'd1
                                        : (quotient > 5'd15) ? 4'd15 : quotient[3:0];
                            preset_sel <= VMID;
                            step       <= RETURN;
                            wait_count <= 8'(PRESET_SETTLE_CYCLES - 1);
                            state      <= SETTLE;
                        end

                    RELEASE_PRESET: begin
                        preset_en <= 1'b0;
                        state     <= CLOSE_LOOP;
                    end

                    CLOSE_LOOP: begin
                        pfd_rst     <= 1'b0;
                        cp_en       <= 1'b1;
                        cal_done    <= 1'b1;
                        count_start <= 1'b1;
                        state       <= RUN;
                    end

                    RUN:
                        // Count back to back for the lock detector
                        if (count_done)
                            count_start <= 1'b1;

                    default: ;
                endcase
            end
        end
    end

endmodule
