// ==============================================================================
// sulmo_ctrl_count.sv           Frequency count of FB against REF windows
// ==============================================================================
`timescale 1ns/1ps

module sulmo_ctrl_count (
    input  logic       ref_clk,
    input  logic       ref_rst_n,
    input  logic       fb_clk,
    input  logic       fb_rst_n,
    input  logic       start,
    input  logic       long_window,
    input  logic       abort,
    output logic       idle,
    output logic       done,
    output logic [8:0] value
);

    // A window opens on the falling REF edge after the rising edge that takes
    // start and closes on the falling edge 64 (or 128) REF cycles later. The
    // count is the number of rising FB edges inside it. In lock FB edges sit
    // on rising REF edges, so both window edges are 12.5 ns from any FB edge.
    localparam logic [6:0] SHORT_LAST = 7'd63;
    localparam logic [6:0] LONG_LAST  = 7'd127;
    localparam logic [4:0] TIMEOUT    = 5'd31;

    typedef enum logic [1:0] {
        IDLE,
        GATE,
        WAIT
    } phase_t;

    phase_t     phase;
    logic [6:0] timer;
    logic [4:0] wait_timer;
    logic       gate_request;
    logic       gate;
    logic       toggle;
    logic       toggle_ref;
    logic       toggle_seen;
    logic [8:0] hold;
    logic       gate_fb;
    logic       gate_fb_last;
    logic [8:0] counter;

    // ==========================================================================
    // REF domain
    // ==========================================================================
    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            phase        <= IDLE;
            timer        <= '0;
            wait_timer   <= '0;
            gate_request <= 1'b0;
            done         <= 1'b0;
            value        <= '0;
            toggle_seen  <= 1'b0;
        end else begin
            done        <= 1'b0;
            toggle_seen <= toggle_ref;

            if (abort) begin
                phase        <= IDLE;
                gate_request <= 1'b0;
            end else begin
                case (phase)
                    IDLE: if (start) begin
                        phase        <= GATE;
                        gate_request <= 1'b1;
                        timer        <= long_window ? LONG_LAST : SHORT_LAST;
                    end

                    GATE: if (timer == '0) begin
                        phase        <= WAIT;
                        gate_request <= 1'b0;
                        wait_timer   <= TIMEOUT;
                    end else begin
                        timer <= timer - 7'd1;
                    end

                    // Hand-over from FB, about six REF cycles in lock. A dead FB
                    // times out and counts zero.
                    default: if (toggle_ref != toggle_seen) begin
                        phase <= IDLE;
                        done  <= 1'b1;
                        value <= hold;
                    end else if (wait_timer == '0) begin
                        phase <= IDLE;
                        done  <= 1'b1;
                        value <= '0;
                    end else begin
                        wait_timer <= wait_timer - 5'd1;
                    end
                endcase
            end
        end
    end

    assign idle = (phase == IDLE);

    // Window gate on the falling REF edge
    always_ff @(negedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) gate <= 1'b0;
        else            gate <= gate_request;
    end

    sulmo_ctrl_sync toggle_sync (
        .clk   (ref_clk),
        .rst_n (ref_rst_n),
        .d     (toggle),
        .q     (toggle_ref)
    );

    // ==========================================================================
    // FB domain
    // ==========================================================================
    sulmo_ctrl_sync gate_sync (
        .clk   (fb_clk),
        .rst_n (fb_rst_n),
        .d     (gate),
        .q     (gate_fb)
    );

    // Count, then hold the total and toggle at the end of the window. The held
    // value is stable for the whole next window, so REF reads it directly.
    always_ff @(posedge fb_clk or negedge fb_rst_n) begin
        if (!fb_rst_n) begin
            gate_fb_last <= 1'b0;
            counter      <= '0;
            hold         <= '0;
            toggle       <= 1'b0;
        end else begin
            gate_fb_last <= gate_fb;

            if (!gate_fb)            counter <= '0;
            else if (counter != '1)  counter <= counter + 9'd1;

            if (gate_fb_last && !gate_fb) begin
                hold   <= counter;
                toggle <= !toggle;
            end
        end
    end

endmodule
