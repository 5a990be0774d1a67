// ermdutysynth calibration and lock logic
`timescale 1ns/1ps

module ermdutysynth_logic #(
    parameter int GAIN_K16             = 62,
    // 1.5 us of bias wait, because the oscillator's floor-current filter takes about 1.4 us to settle after enable
    parameter int BIAS_CYCLES          = 75,
    parameter int BAND_SETTLE_CYCLES   = 10,
    parameter int PRESET_SETTLE_CYCLES = 15,
    // 2.5 us for the quadrature loop to settle once it may integrate
    parameter int QUAD_SETTLE_CYCLES   = 125
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       fb,
    input  logic       inwin,
    input  logic       sel,
    input  logic       write,
    input  logic [3:0] addr,
    input  logic [7:0] wdata,
    output logic [7:0] rdata,
    output logic       pd,
    output logic       vco_en,
    output logic       pfd_rst,
    output logic       cp_en,
    output logic       preset_en,
    output logic [1:0] preset_sel,
    output logic [3:0] band,
    output logic [3:0] icp,
    output logic [3:0] p,
    output logic       ext,
    output logic       dcc_en,
    output logic [3:0] dacp,
    output logic [3:0] dacn,
    output logic       quad_en,
    output logic       quad_pd,
    output logic       quad_sense_en,
    output logic       locked
);

    localparam logic [3:0] ADDR_CTRL    = 4'd0;
    localparam logic [3:0] ADDR_DIVIDE  = 4'd1;
    localparam logic [3:0] ADDR_DUTY    = 4'd2;
    localparam logic [3:0] ADDR_STATUS  = 4'd3;
    localparam logic [3:0] ADDR_BAND    = 4'd4;
    localparam logic [3:0] ADDR_PUMP    = 4'd5;
    localparam logic [3:0] ADDR_KVCO_LO = 4'd6;
    localparam logic [3:0] ADDR_KVCO_HI = 4'd7;

    logic               rst_sync_n;
    logic               fb_rst_n;
    logic               inwin_sync;

    logic               ctrl_enable;
    logic               ctrl_manual;
    logic               ctrl_quad_enable;
    logic [4:0]         divide;
    logic               lock_lost;
    logic               bad_write;
    logic               calibrate_request;
    logic               divide_change;

    logic               count_start;
    logic               count_busy;
    logic               count_done;
    logic [9:0]         count;

    logic               sequencer_busy;
    logic               running;
    logic               cal_done;
    logic               cal_error;
    logic signed [10:0] kvco_delta;
    logic               locked_next;
    logic               lock_lost_event;

    logic               quad_en_next;
    logic               quad_restart;
    logic               quad_active;
    logic               quad_active_next;
    logic [6:0]         quad_count;
    logic               quad_ready;

    logic               write_strobe;
    logic               divide_valid;
    logic               duty_valid;
    logic               busy;
    logic [7:0]         kvco_low;
    logic [7:0]         kvco_high;

    // Synchronise the resets and inwin
    ermdutysynth_reset_sync clk_reset (
        .clk        (clk),
        .rst_n      (rst_n),
        .rst_sync_n (rst_sync_n)
    );

    // The fb domain leaves reset only after two fb edges. With the oscillator
    // off it stays in reset, so the done toggle it returns is never unknown.
    ermdutysynth_reset_sync fb_reset (
        .clk        (fb),
        .rst_n      (rst_n),
        .rst_sync_n (fb_rst_n)
    );

    ermdutysynth_sync inwin_synchroniser (
        .clk   (clk),
        .rst_n (rst_sync_n),
        .in    (inwin),
        .out   (inwin_sync)
    );

    // Decode register writes
    assign write_strobe = sel && write;
    assign divide_valid = wdata >= 8'd12 && wdata <= 8'd24;
    assign duty_valid   = $signed(wdata) >= -8'sd15 && $signed(wdata) <= 8'sd15;

    always_ff @(posedge clk or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            ctrl_enable       <= 1'b0;
            ctrl_manual       <= 1'b0;
            ctrl_quad_enable  <= 1'b0;
            dcc_en            <= 1'b0;
            divide            <= 5'd24;
            dacp              <= '0;
            dacn              <= '0;
            lock_lost         <= 1'b0;
            bad_write         <= 1'b0;
            calibrate_request <= 1'b0;
            divide_change     <= 1'b0;
        end else begin
            calibrate_request <= 1'b0;
            divide_change     <= 1'b0;

            if (write_strobe) begin
                case (addr)
                    ADDR_CTRL: begin
                        ctrl_enable       <= wdata[0];
                        dcc_en            <= wdata[2];
                        ctrl_manual       <= wdata[3];
                        ctrl_quad_enable  <= wdata[4];
                        calibrate_request <= wdata[0] && wdata[1];
                    end

                    ADDR_DIVIDE:
                        if (divide_valid) begin
                            divide        <= wdata[4:0];
                            divide_change <= ctrl_enable && wdata[4:0] != divide;
                        end else begin
                            bad_write <= 1'b1;
                        end

                    ADDR_DUTY:
                        if (duty_valid) begin
                            dacp <= wdata[7] ? 4'd0 : wdata[3:0];
                            dacn <= wdata[7] ? 4'(-wdata) : 4'd0;
                        end else begin
                            bad_write <= 1'b1;
                        end

                    ADDR_STATUS: begin
                        if (wdata[1])
                            lock_lost <= 1'b0;
                        if (wdata[5])
                            bad_write <= 1'b0;
                    end

                    default: ;
                endcase
            end

            // Let a loss win over a clear in the same cycle
            if (lock_lost_event)
                lock_lost <= 1'b1;
        end
    end

    // Count, sequence and detect lock
    ermdutysynth_counter counter (
        .clk      (clk),
        .rst_n    (rst_sync_n),
        .fb       (fb),
        .fb_rst_n (fb_rst_n),
        .start    (count_start),
        .busy     (count_busy),
        .done     (count_done),
        .count    (count)
    );

    ermdutysynth_sequencer #(
        .GAIN_K16             (GAIN_K16),
        .BIAS_CYCLES          (BIAS_CYCLES),
        .BAND_SETTLE_CYCLES   (BAND_SETTLE_CYCLES),
        .PRESET_SETTLE_CYCLES (PRESET_SETTLE_CYCLES)
    ) sequencer (
        .clk               (clk),
        .rst_n             (rst_sync_n),
        .enable            (ctrl_enable),
        .manual            (ctrl_manual),
        .calibrate_request (calibrate_request),
        .divide_change     (divide_change),
        .divide            (divide),
        .band_write        (write_strobe && addr == ADDR_BAND),
        .pump_write        (write_strobe && addr == ADDR_PUMP),
        .write_value       (wdata[3:0]),
        .count_start       (count_start),
        .count_busy        (count_busy),
        .count_done        (count_done),
        .count             (count),
        .busy              (sequencer_busy),
        .running           (running),
        .cal_done          (cal_done),
        .cal_error         (cal_error),
        .kvco_delta        (kvco_delta),
        .pd                (pd),
        .vco_en            (vco_en),
        .pfd_rst           (pfd_rst),
        .cp_en             (cp_en),
        .preset_en         (preset_en),
        .preset_sel        (preset_sel),
        .band              (band),
        .icp               (icp),
        .p                 (p),
        .ext               (ext)
    );

    ermdutysynth_lock_detect lock_detect (
        .clk          (clk),
        .rst_n        (rst_sync_n),
        .active       (running),
        .inwin        (inwin_sync),
        .window_done  (count_done && running),
        .window_count (count),
        .locked       (locked),
        .locked_next  (locked_next),
        .lost         (lock_lost_event)
    );

    // Decode the quadrature enable and the writes that move out or its duty
    assign quad_en_next = (write_strobe && addr == ADDR_CTRL) ? wdata[0] && wdata[4] : quad_en;
    assign quad_restart = write_strobe && ((addr == ADDR_DIVIDE && divide_valid)
                                        || (addr == ADDR_DUTY && duty_valid)
                                        || (addr == ADDR_CTRL && wdata[2] != dcc_en));

    assign quad_active      = quad_en && locked;
    assign quad_active_next = quad_en_next && locked_next;
    assign quad_pd          = !quad_en;

    // Drive the Q path and count its settling. The enables take the next values of
    // quad_en and locked, so that they change on the same edge as those flags.
    always_ff @(posedge clk or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            quad_en       <= 1'b0;
            quad_sense_en <= 1'b0;
            quad_count    <= '0;
            quad_ready    <= 1'b0;
        end else begin
            quad_en       <= quad_en_next;
            quad_sense_en <= quad_active_next;

            if (!quad_active_next || !quad_active || quad_restart) begin
                quad_count <= '0;
                quad_ready <= 1'b0;
            end else if (quad_count != 7'(QUAD_SETTLE_CYCLES - 1)) begin
                quad_count <= quad_count + 1'b1;
            end else begin
                quad_ready <= 1'b1;
            end
        end
    end

    // Show a start as busy from the cycle after its write
    assign busy      = sequencer_busy || calibrate_request || divide_change;
    assign {kvco_high, kvco_low} = unsigned'(16'(kvco_delta));

    // Read registers
    always_comb begin
        case (addr)
            ADDR_CTRL:    rdata = {3'b000, ctrl_quad_enable, ctrl_manual, dcc_en, busy, ctrl_enable};
            ADDR_DIVIDE:  rdata = {3'b000, divide};
            ADDR_DUTY:    rdata = (dacn != 4'd0) ? -{4'b0000, dacn} : {4'b0000, dacp};
            ADDR_STATUS:  rdata = {1'b0, quad_ready, bad_write, busy, cal_error, cal_done, lock_lost, locked};
            ADDR_BAND:    rdata = {4'b0000, band};
            ADDR_PUMP:    rdata = {4'b0000, icp};
            ADDR_KVCO_LO: rdata = kvco_low;
            ADDR_KVCO_HI: rdata = kvco_high;
            default:      rdata = 8'h00;
        endcase
    end

endmodule
