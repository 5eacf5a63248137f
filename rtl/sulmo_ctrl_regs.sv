// ==============================================================================
// sulmo_ctrl_regs.sv            Register bank on the REF clock
// ==============================================================================
`timescale 1ns/1ps

module sulmo_ctrl_regs #(
    parameter logic [15:0] PUMP_SCALE = 16'h8888
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [2:0] addr,
    input  logic [7:0] wdata,
    input  logic       we,
    output logic [7:0] rdata,

    output logic       pll_en,
    output logic       rdd_en,
    output logic       dcc_en,
    output logic       band_auto,
    output logic       dcc_auto,
    output logic       restart,
    output logic [2:0] div_sel,
    output logic [1:0] band_code,
    output logic [4:0] pump_code,
    output logic [6:0] dcc_code,

    input  logic [1:0] band_in_use,
    input  logic       band_write,
    input  logic [1:0] band_result,
    input  logic       dcc_write,
    input  logic [6:0] dcc_result,
    input  logic       count_done,
    input  logic [8:0] count_value,
    input  logic       lost_set,
    input  logic       missing,
    input  logic       locked,
    input  logic       band_done,
    input  logic       band_fail,
    input  logic       dcc_done,
    input  logic       dcc_fail,
    input  logic       busy
);

    // ==========================================================================
    // Map
    // ==========================================================================
    localparam logic [2:0] ADDR_CTRL   = 3'd0;
    localparam logic [2:0] ADDR_DIV    = 3'd1;
    localparam logic [2:0] ADDR_BAND   = 3'd2;
    localparam logic [2:0] ADDR_PUMP   = 3'd3;
    localparam logic [2:0] ADDR_DCC    = 3'd4;
    localparam logic [2:0] ADDR_STATUS = 3'd5;
    localparam logic [2:0] ADDR_COUNT  = 3'd6;

    logic       lost;
    logic       refused;
    logic [7:0] count;
    logic       div_accepted;
    logic [3:0] pump_scale;
    logic       pump_auto;
    logic [4:0] pump_target;

    assign div_accepted = (wdata >= 8'd8) && (wdata <= 8'd15);

    // Pump code N x scale / 8, with the scale in eighths per band
    assign pump_scale   = PUMP_SCALE[4*band_in_use +: 4];
    assign pump_target  = 5'(({4'd0, 1'b1, div_sel} * {4'd0, pump_scale} + 8'd4) >> 3);

    // ==========================================================================
    // Writes
    // ==========================================================================
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            {dcc_auto, pump_auto, band_auto, dcc_en, rdd_en, pll_en} <= 6'b11_1111;
            restart   <= 1'b0;
            div_sel   <= 3'd7;
            band_code <= 2'd0;
            pump_code <= 5'd15;
            dcc_code  <= 7'd64;
            lost      <= 1'b0;
            refused   <= 1'b0;
            count     <= '0;
        end else begin
            restart <= 1'b0;

            if (we) begin
                case (addr)
                    ADDR_CTRL: begin
                        {dcc_auto, pump_auto, band_auto, dcc_en, rdd_en, pll_en} <= wdata[5:0];
                        restart <= wdata[6];
                    end

                    // A refused value changes nothing but the flag
                    ADDR_DIV: if (div_accepted) begin
                        div_sel <= wdata[2:0];
                        restart <= 1'b1;
                    end else begin
                        refused <= 1'b1;
                    end

                    ADDR_BAND: begin
                        band_code <= wdata[1:0];
                        restart   <= 1'b1;
                    end

                    ADDR_PUMP: pump_code <= wdata[4:0];
                    ADDR_DCC:  dcc_code  <= wdata[6:0];

                    ADDR_STATUS: begin
                        if (wdata[1]) lost    <= 1'b0;
                        if (wdata[7]) refused <= 1'b0;
                    end

                    default: ;
                endcase
            end

            // Sequencer and calibration results
            if (band_write) band_code <= band_result;
            if (dcc_write)  dcc_code  <= dcc_result;
            if (pump_auto)  pump_code <= pump_target;
            if (lost_set)   lost      <= 1'b1;

            if (count_done) count <= (count_value > 9'd255) ? 8'd255 : count_value[7:0];
        end
    end

    // ==========================================================================
    // Reads
    // ==========================================================================
    always_comb begin
        case (addr)
            ADDR_CTRL:   rdata = {2'b00, dcc_auto, pump_auto, band_auto, dcc_en, rdd_en, pll_en};
            ADDR_DIV:    rdata = {5'b0_0001, div_sel};
            ADDR_BAND:   rdata = {6'd0, band_code};
            ADDR_PUMP:   rdata = {3'd0, pump_code};
            ADDR_DCC:    rdata = {1'b0, dcc_code};
            ADDR_STATUS: rdata = {refused, busy, dcc_fail, dcc_done, band_fail, band_done,
                                  lost || missing, locked};
            ADDR_COUNT:  rdata = count;
            default:     rdata = 8'd0;
        endcase
    end

endmodule
