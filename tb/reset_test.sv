// ==============================================================================
// reset_test.sv                 Unknown outputs of sulmo_ctrl around reset
// ==============================================================================
`timescale 1ns/1ps

module reset_test;

    localparam int OUTPUT_BITS = 32;

    logic       ref_clk;
    logic       fb_clk;
    logic       rst_n   = 1'b1;
    logic [2:0] addr    = 3'd5;
    logic [7:0] wdata   = 8'd0;
    logic       we      = 1'b0;
    logic       up      = 1'b0;
    logic       dn      = 1'b0;
    logic       cmp     = 1'b0;
    logic       clocks  = 1'b0;

    logic [7:0] rdata;
    logic       en;
    logic       rdden;
    logic       pre;
    logic [1:0] band;
    logic [4:0] pump;
    logic [2:0] div_sel;
    logic [6:0] dcc_code;
    logic       dcc_rst;
    logic       dcc_swap;
    logic       strobe;
    logic       locked;

    logic [OUTPUT_BITS-1:0] outputs;
    logic [OUTPUT_BITS-1:0] unknown = '0;
    int                     unknown_outputs;

    sulmo_ctrl dut (.*);

    assign outputs = {rdata, en, rdden, pre, band, pump, div_sel, dcc_code,
                      dcc_rst, dcc_swap, strobe, locked};

    // ==========================================================================
    // Clocks
    // ==========================================================================
    // FB runs at 45 MHz so its edges drift against REF
    initial begin
        ref_clk = 1'b0;
        forever #12.5 if (clocks) ref_clk = !ref_clk;
    end

    initial begin
        fb_clk = 1'b0;
        forever #11.11 if (clocks) fb_clk = !fb_clk;
    end

    // ==========================================================================
    // Checks
    // ==========================================================================
    task automatic check();
        for (int i = 0; i < OUTPUT_BITS; i++)
            if (outputs[i] === 1'bx || outputs[i] === 1'bz) unknown[i] = 1'b1;
    endtask

    initial begin
        // Reset alone, with the clocks stopped. Reset is applied as an edge,
        // because a variable that starts low gives the flops no event.
        #1 rst_n = 1'b0;
        #4 check();

        // Clocks running in reset
        clocks = 1'b1;
        repeat (8) @(negedge ref_clk);
        check();

        // Release, then every address read back
        @(posedge ref_clk) rst_n = 1'b1;
        for (int cycle = 0; cycle < 32; cycle++) begin
            @(negedge ref_clk);
            addr = 3'(cycle);
            #1 check();
        end

        unknown_outputs = 0;
        for (int i = 0; i < OUTPUT_BITS; i++) unknown_outputs += int'(unknown[i]);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
