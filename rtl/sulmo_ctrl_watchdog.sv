// ==============================================================================
// sulmo_ctrl_watchdog.sv        Missing-reference watchdog clocked by FB
// ==============================================================================
`timescale 1ns/1ps

module sulmo_ctrl_watchdog (
    input  logic ref_clk,
    input  logic ref_rst_n,
    input  logic fb_clk,
    input  logic fb_rst_n,
    input  logic armed,
    output logic missing,
    output logic missing_event
);

    localparam logic [2:0] LAST_IDLE = 3'd7;

    logic [1:0] activity;
    logic [1:0] activity_fb;
    logic [1:0] activity_last;
    logic       armed_fb;
    logic       acknowledge;
    logic       acknowledge_fb;
    logic       missing_seen;
    logic [2:0] idle_cycles;
    logic       quiet;
    logic       request;

    // ==========================================================================
    // REF domain
    // ==========================================================================
    // Gray count of falling REF edges. The falling edge keeps every change
    // 12.5 ns from the FB edges in lock.
    always_ff @(negedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) activity <= 2'b00;
        else            activity <= {activity[0], !activity[1]};
    end

    sulmo_ctrl_sync missing_sync (
        .clk   (ref_clk),
        .rst_n (ref_rst_n),
        .d     (request),
        .q     (acknowledge)
    );

    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) missing_seen <= 1'b0;
        else            missing_seen <= acknowledge;
    end

    assign missing_event = acknowledge && !missing_seen;

    // Held through the handshake, so LOCK cannot rise again before the
    // sequencer has cleared it
    assign missing = request || acknowledge;

    // ==========================================================================
    // FB domain
    // ==========================================================================
    sulmo_ctrl_sync #(.WIDTH(4)) fb_sync (
        .clk   (fb_clk),
        .rst_n (fb_rst_n),
        .d     ({activity, armed, acknowledge}),
        .q     ({activity_fb, armed_fb, acknowledge_fb})
    );

    assign quiet = (activity_fb == activity_last);

    // Eight FB edges in a row with no REF edge raise the request, which is held
    // until REF returns and acknowledges it (four-phase handshake). With the
    // synchroniser, LOCK falls on the 11th rising FB edge after the last
    // falling REF edge.
    always_ff @(posedge fb_clk or negedge fb_rst_n) begin
        if (!fb_rst_n) begin
            activity_last <= 2'b00;
            idle_cycles   <= '0;
            request       <= 1'b0;
        end else begin
            activity_last <= activity_fb;

            if (!armed_fb || !quiet)        idle_cycles <= '0;
            else if (idle_cycles != LAST_IDLE) idle_cycles <= idle_cycles + 3'd1;

            if (request) begin
                if (acknowledge_fb) request <= 1'b0;
            end else if (armed_fb && quiet && idle_cycles == LAST_IDLE && !acknowledge_fb) begin
                request <= 1'b1;
            end
        end
    end

endmodule
