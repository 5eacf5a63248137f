// ==============================================================================
// sulmo_ctrl_dcc.sv             Duty-cycle corrector calibration by two searches
// ==============================================================================
`timescale 1ns/1ps

module sulmo_ctrl_dcc (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       abort,
    input  logic       clear,
    input  logic       cmp,
    input  logic [6:0] register_code,
    output logic [6:0] code,
    output logic       detector_reset,
    output logic       swap,
    output logic       strobe,
    output logic       finish,
    output logic [6:0] result,
    output logic       calibrated,
    output logic       failed
);

    // Eight REF cycles a decision, numbered by phase:
    //   0-1  trial code applied, detector RST high
    //   2-5  detector integrates
    //   6    STROBE high, CMP sampled on the rising edge that ends it
    //   7    decision, next trial code loaded on the rising edge that ends it
    // Seven decisions with SWAP low, then seven with SWAP high (112 cycles).
    // SWAP changes with the first RST cycle of the second search.
    localparam logic [6:0] FIRST_TRIAL = 7'b100_0000;

    logic       active;
    logic [2:0] phase;
    logic [6:0] trial_bit;
    logic       second_pass;
    logic [6:0] first_code;
    logic       compare;
    logic       too_high;
    logic [6:0] decided;
    logic [6:0] average;

    // CMP high means a duty above 50 % with SWAP low, below 50 % with SWAP high
    assign too_high = compare ^ swap;
    assign decided  = too_high ? (code & ~trial_bit) : code;

    // (A + B + 1) / 2 without a carry bit
    assign average = (first_code >> 1) + (decided >> 1) + {6'd0, first_code[0] || decided[0]};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            active         <= 1'b0;
            phase          <= '0;
            trial_bit      <= FIRST_TRIAL;
            second_pass    <= 1'b0;
            first_code     <= '0;
            compare        <= 1'b0;
            code           <= FIRST_TRIAL;
            detector_reset <= 1'b1;
            swap           <= 1'b0;
            strobe         <= 1'b0;
            finish         <= 1'b0;
            result         <= '0;
            calibrated     <= 1'b0;
            failed         <= 1'b0;
        end else begin
            finish <= 1'b0;

            if (clear) begin
                calibrated <= 1'b0;
                failed     <= 1'b0;
            end

            if (start) begin
                active         <= 1'b1;
                phase          <= '0;
                trial_bit      <= FIRST_TRIAL;
                second_pass    <= 1'b0;
                code           <= FIRST_TRIAL;
                detector_reset <= 1'b1;
                swap           <= 1'b0;
                strobe         <= 1'b0;
                calibrated     <= 1'b0;
                failed         <= 1'b0;

            end else if (active && !abort) begin
                phase          <= phase + 3'd1;
                detector_reset <= (phase == 3'd7) || (phase == 3'd0);
                strobe         <= (phase == 3'd5);

                if (phase == 3'd6) compare <= cmp;

                // Decision
                if (phase == 3'd7) begin
                    if (!trial_bit[0]) begin
                        code      <= decided | (trial_bit >> 1);
                        trial_bit <= trial_bit >> 1;
                    end else if (!second_pass) begin
                        first_code  <= decided;
                        second_pass <= 1'b1;
                        swap        <= 1'b1;
                        code        <= FIRST_TRIAL;
                        trial_bit   <= FIRST_TRIAL;
                    end else begin
                        active     <= 1'b0;
                        swap       <= 1'b0;
                        finish     <= 1'b1;
                        code       <= average;
                        result     <= average;
                        calibrated <= 1'b1;
                        failed     <= (first_code == 7'd0) || (first_code == 7'd127)
                                   || (decided == 7'd0) || (decided == 7'd127);
                    end
                end

            end else begin
                active         <= 1'b0;
                detector_reset <= 1'b1;
                swap           <= 1'b0;
                strobe         <= 1'b0;

                // The register takes the result one cycle after finish
                if (!finish) code <= register_code;
            end
        end
    end

endmodule
