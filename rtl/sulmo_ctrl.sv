// ==============================================================================
// sulmo_ctrl.sv                 Controller of the Sulmo-Clock PLL
// ==============================================================================
`timescale 1ns/1ps

module sulmo_ctrl #(
    // 3.5 us, since PRE takes Vd from 0.55 V to 10 mV in 3.3 us at ss (0.82 us
    // time constant), which is longer than the start-up settling
    parameter int          BIAS_CYCLES = 140,
    // 400 ns, twice the time after which EN low has cleared the detection bias
    parameter int          OFF_CYCLES  = 16,
    parameter logic [15:0] PUMP_SCALE  = 16'h8888
) (
    input  logic       ref_clk,
    input  logic       fb_clk,
    input  logic       rst_n,
    input  logic [2:0] addr,
    input  logic [7:0] wdata,
    input  logic       we,
    output logic [7:0] rdata,
    input  logic       up,
    input  logic       dn,
    input  logic       cmp,
    output logic       en,
    output logic       rdden,
    output logic       pre,
    output logic [1:0] band,
    output logic [4:0] pump,
    output logic [2:0] div_sel,
    output logic [6:0] dcc_code,
    output logic       dcc_rst,
    output logic       dcc_swap,
    output logic       strobe,
    output logic       locked
);

    logic       ref_rst_n;
    logic       fb_rst_n;
    logic [1:0] pump_meta;
    logic [1:0] pump_sample;

    logic       pll_en;
    logic       dcc_en;
    logic       band_auto;
    logic       dcc_auto;
    logic       restart;
    logic [1:0] band_code;
    logic [6:0] dcc_register;

    logic       band_write;
    logic [1:0] band_result;
    logic       count_start;
    logic       count_long;
    logic       count_abort;
    logic       count_idle;
    logic       count_done;
    logic [8:0] count_value;
    logic       cal_start;
    logic       cal_abort;
    logic       cal_finish;
    logic [6:0] cal_result;
    logic       dcc_done;
    logic       dcc_fail;
    logic       lost_set;
    logic       locked_ref;
    logic       band_done;
    logic       band_fail;
    logic       busy;
    logic       missing;
    logic       missing_event;

    // ==========================================================================
    // Resets
    // ==========================================================================
    sulmo_ctrl_reset ref_reset (
        .clk        (ref_clk),
        .rst_n      (rst_n),
        .rst_sync_n (ref_rst_n)
    );

    sulmo_ctrl_reset fb_reset (
        .clk        (fb_clk),
        .rst_n      (rst_n),
        .rst_sync_n (fb_rst_n)
    );

    // ==========================================================================
    // UP and DN at the falling REF edge
    // ==========================================================================
    // In lock both pulses have ended 12.5 ns before the falling edge. The
    // second falling edge resolves a late pulse that was caught mid-edge.
    always_ff @(negedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            pump_meta   <= 2'b00;
            pump_sample <= 2'b00;
        end else begin
            pump_meta   <= {up, dn};
            pump_sample <= pump_meta;
        end
    end

    // ==========================================================================
    // Blocks
    // ==========================================================================
    sulmo_ctrl_regs #(
        .PUMP_SCALE (PUMP_SCALE)
    ) regs (
        .clk         (ref_clk),
        .rst_n       (ref_rst_n),
        .addr        (addr),
        .wdata       (wdata),
        .we          (we),
        .rdata       (rdata),
        .pll_en      (pll_en),
        .rdd_en      (rdden),
        .dcc_en      (dcc_en),
        .band_auto   (band_auto),
        .dcc_auto    (dcc_auto),
        .restart     (restart),
        .div_sel     (div_sel),
        .band_code   (band_code),
        .pump_code   (pump),
        .dcc_code    (dcc_register),
        .band_in_use (band),
        .band_write  (band_write),
        .band_result (band_result),
        .dcc_write   (cal_finish),
        .dcc_result  (cal_result),
        .count_done  (count_done),
        .count_value (count_value),
        .lost_set    (lost_set),
        .missing     (missing),
        .locked      (locked),
        .band_done   (band_done),
        .band_fail   (band_fail),
        .dcc_done    (dcc_done),
        .dcc_fail    (dcc_fail),
        .busy        (busy)
    );

    sulmo_ctrl_seq #(
        .BIAS_CYCLES (BIAS_CYCLES),
        .OFF_CYCLES  (OFF_CYCLES)
    ) seq (
        .clk           (ref_clk),
        .rst_n         (ref_rst_n),
        .pll_en        (pll_en),
        .band_auto     (band_auto),
        .cal_enable    (dcc_en && dcc_auto),
        .restart       (restart),
        .band_code     (band_code),
        .count_idle    (count_idle),
        .count_done    (count_done),
        .count_value   (count_value),
        .late          (|pump_sample),
        .missing_event (missing_event),
        .cal_finish    (cal_finish),
        .en            (en),
        .pre           (pre),
        .band          (band),
        .band_write    (band_write),
        .band_result   (band_result),
        .count_start   (count_start),
        .count_long    (count_long),
        .count_abort   (count_abort),
        .cal_start     (cal_start),
        .cal_abort     (cal_abort),
        .lost_set      (lost_set),
        .locked        (locked_ref),
        .band_done     (band_done),
        .band_fail     (band_fail),
        .busy          (busy)
    );

    sulmo_ctrl_count count (
        .ref_clk     (ref_clk),
        .ref_rst_n   (ref_rst_n),
        .fb_clk      (fb_clk),
        .fb_rst_n    (fb_rst_n),
        .start       (count_start),
        .long_window (count_long),
        .abort       (count_abort),
        .idle        (count_idle),
        .done        (count_done),
        .value       (count_value)
    );

    sulmo_ctrl_watchdog watchdog (
        .ref_clk       (ref_clk),
        .ref_rst_n     (ref_rst_n),
        .fb_clk        (fb_clk),
        .fb_rst_n      (fb_rst_n),
        .armed         (locked_ref),
        .missing       (missing),
        .missing_event (missing_event)
    );

    sulmo_ctrl_dcc dcc (
        .clk            (ref_clk),
        .rst_n          (ref_rst_n),
        .start          (cal_start),
        .abort          (cal_abort),
        .clear          (!pll_en || restart),
        .cmp            (cmp),
        .register_code  (dcc_register),
        .code           (dcc_code),
        .detector_reset (dcc_rst),
        .swap           (dcc_swap),
        .strobe         (strobe),
        .finish         (cal_finish),
        .result         (cal_result),
        .calibrated     (dcc_done),
        .failed         (dcc_fail)
    );

    // LOCK falls as soon as the watchdog sees REF missing, without a REF edge
    assign locked = locked_ref && !missing;

endmodule
