// ==============================================================================
// sulmo_ctrl_seq.sv             Start-up sequencer, band search and lock detect
// ==============================================================================
`timescale 1ns/1ps

module sulmo_ctrl_seq #(
    parameter int BIAS_CYCLES = 140,
    parameter int OFF_CYCLES  = 16
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       pll_en,
    input  logic       band_auto,
    input  logic       cal_enable,
    input  logic       restart,
    input  logic [1:0] band_code,
    input  logic       count_idle,
    input  logic       count_done,
    input  logic [8:0] count_value,
    input  logic       late,
    input  logic       missing_event,
    input  logic       cal_finish,
    output logic       en,
    output logic       pre,
    output logic [1:0] band,
    output logic       band_write,
    output logic [1:0] band_result,
    output logic       count_start,
    output logic       count_long,
    output logic       count_abort,
    output logic       cal_start,
    output logic       cal_abort,
    output logic       lost_set,
    output logic       locked,
    output logic       band_done,
    output logic       band_fail,
    output logic       busy
);

    // Timing in REF cycles from the rising edge that enters a state:
    //   IDLE     EN low for at least OFF_CYCLES, counted from entry and from reset
    //   BIAS     EN and PRE high for BIAS_CYCLES
    //   SEARCH   four steps, each sets the band and opens a window on the
    //            falling edge 8.5 cycles later: two 64-cycle windows for the
    //            successive approximation, then 128-cycle windows on the lower
    //            and the upper band of the pair that holds the target
    //   ACQUIRE  PRE falls on entry, the first window opens 1.5 cycles later,
    //            at most 8 windows follow
    //   CAL      windows as in RUN while the calibration runs (113 cycles)
    //   RUN      64-cycle windows
    // A count arrives here about 6 cycles after its window closes and the next
    // window opens 2 cycles later, so windows repeat every 72 cycles in lock.
    // LOCK rises on the rising edge after the second good count arrives.
    localparam int TIMER_CYCLES = BIAS_CYCLES > OFF_CYCLES ? BIAS_CYCLES : OFF_CYCLES;
    localparam int TIMER_WIDTH  = $clog2(TIMER_CYCLES > 8 ? TIMER_CYCLES : 8);

    localparam logic [TIMER_WIDTH-1:0] OFF_LAST    = TIMER_WIDTH'(OFF_CYCLES - 1);
    localparam logic [TIMER_WIDTH-1:0] BIAS_LAST   = TIMER_WIDTH'(BIAS_CYCLES - 1);
    localparam logic [TIMER_WIDTH-1:0] SETTLE_LAST = TIMER_WIDTH'(7);
    localparam logic [8:0]             TARGET      = 9'd128;

    typedef enum logic [2:0] {
        IDLE,
        BIAS,
        SEARCH,
        ACQUIRE,
        CAL,
        RUN,
        HALT
    } state_t;

    state_t                 state;
    state_t                 state_next;
    logic [TIMER_WIDTH-1:0] timer;
    logic [2:0]             step;
    logic                   upper_half;
    logic [1:0]             lower_band;
    logic [8:0]             lower_count;
    logic [2:0]             windows;
    logic                   good_before;
    logic                   retried;
    logic                   late_window;

    logic       advance;
    logic       off_running;
    logic       settling;
    logic       entering;
    logic       monitoring;
    logic       too_fast;
    logic       in_range;
    logic       good;
    logic       search_finished;
    logic       lock_found;
    logic       acquire_timeout;
    logic       loss;
    logic [1:0] pair_lower;
    logic [8:0] lower_error;
    logic [8:0] upper_error;

    // ==========================================================================
    // Decisions
    // ==========================================================================
    assign advance    = pll_en && !restart;
    assign off_running = (state != IDLE) || (timer > TIMER_WIDTH'(1));
    assign entering   = (state_next != state) || restart;
    assign monitoring = (state == CAL) || (state == RUN);

    // Higher band codes run faster, so a count above 64 clears the trial bit
    assign too_fast = count_value > 9'd64;
    assign in_range = (count_value >= 9'd63) && (count_value <= 9'd65);
    assign good     = in_range && !late_window && !late;

    // Pair from the approximation: band 3 pairs with band 2
    assign pair_lower = ({upper_half, !too_fast} == 2'd3) ? 2'd2 : {upper_half, !too_fast};

    // Nearest to 128 wins, the lower band on a tie
    assign lower_error = (lower_count >= TARGET) ? lower_count - TARGET : TARGET - lower_count;
    assign upper_error = (count_value >= TARGET) ? count_value - TARGET : TARGET - count_value;
    assign band_result = (lower_error <= upper_error) ? lower_band : lower_band + 2'd1;

    assign search_finished = (state == SEARCH) && (step == 3'd7) && count_done;
    assign lock_found      = (state == ACQUIRE) && count_done && good && good_before;
    assign acquire_timeout = (state == ACQUIRE) && count_done && !lock_found && (windows == 3'd7);
    assign loss            = monitoring && (late || missing_event || (count_done && !in_range));

    assign band_write = advance && search_finished;
    assign lost_set   = missing_event || loss;

    // ==========================================================================
    // Next state
    // ==========================================================================
    always_comb begin
        state_next = state;

        // A restart during the off time waits for it, since BIAS follows anyway
        if (!pll_en) begin
            state_next = IDLE;
        end else if (state == IDLE) begin
            if (timer == '0) state_next = BIAS;
        end else if (restart) begin
            state_next = BIAS;
        end else begin
            case (state)
                BIAS:    if (timer == '0) begin
                             if (band_auto) state_next = SEARCH;
                             else           state_next = ACQUIRE;
                         end
                SEARCH:  if (search_finished) state_next = ACQUIRE;

                // The first failed acquisition powers the loop down for the off
                // time, which clears a static path that started into a wrong
                // state; the second gives up with band_fail
                ACQUIRE: if (lock_found) begin
                             if (cal_enable) state_next = CAL;
                             else            state_next = RUN;
                         end else if (acquire_timeout) begin
                             if (retried) state_next = HALT;
                             else         state_next = IDLE;
                         end

                CAL:     if (loss)            state_next = BIAS;
                         else if (cal_finish) state_next = RUN;

                RUN:     if (loss) state_next = BIAS;

                default: ;
            endcase
        end
    end

    // ==========================================================================
    // Count and calibration control
    // ==========================================================================
    always_comb begin
        count_start = 1'b0;

        if (advance && count_idle && !count_done) begin
            if (state == SEARCH) count_start = settling && (timer == '0);
            else                 count_start = (state == ACQUIRE) || monitoring;
        end
    end

    assign settling    = !step[0];
    assign count_long  = (state == SEARCH) && step[2];
    assign count_abort = (state_next == IDLE) || (state_next == BIAS) || (state_next == HALT);
    assign cal_start   = (state_next == CAL) && (state != CAL);
    assign cal_abort   = (state_next != CAL);

    // ==========================================================================
    // State and outputs
    // ==========================================================================
    // A restart after a loss of lock passes through BIAS, so PRE brings Vd back
    // to zero before the band is counted again.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state       <= IDLE;
            en          <= 1'b0;
            pre         <= 1'b1;
            busy        <= 1'b1;        // reset starts the off time in IDLE
            locked      <= 1'b0;
            band        <= 2'd0;
            band_done   <= 1'b0;
            band_fail   <= 1'b0;
            timer       <= OFF_LAST;
            step        <= '0;
            upper_half  <= 1'b0;
            lower_band  <= 2'd0;
            lower_count <= '0;
            windows     <= '0;
            good_before <= 1'b0;
            retried     <= 1'b0;
            late_window <= 1'b0;
        end else begin
            state     <= state_next;
            en        <= (state_next != IDLE);
            pre       <= (state_next == IDLE) || (state_next == BIAS) || (state_next == SEARCH);
            busy      <= (state_next == IDLE && (off_running || pll_en)) || (state_next == BIAS)
                      || (state_next == SEARCH) || (state_next == ACQUIRE) || (state_next == CAL);
            locked    <= (state_next == CAL) || (state_next == RUN);
            band_fail <= (state_next == HALT);

            if (timer != '0) timer <= timer - 1'b1;

            // UP or DN at a falling edge inside the window
            if (count_start)             late_window <= 1'b0;
            else if (late && !count_idle) late_window <= 1'b1;

            // Attempts
            if (!advance || state_next == CAL || state_next == RUN) retried <= 1'b0;
            else if (acquire_timeout)                               retried <= 1'b1;

            if (!pll_en || restart) band_done <= 1'b0;
            else if (band_write)    band_done <= 1'b1;

            if (state_next != SEARCH) band <= band_write ? band_result : band_code;

            // Entry
            if (entering) begin
                case (state_next)
                    IDLE: if (state != IDLE) timer <= OFF_LAST;

                    BIAS: timer <= BIAS_LAST;

                    SEARCH: begin
                        timer     <= SETTLE_LAST;
                        step      <= 3'd0;
                        band      <= 2'b10;
                        band_done <= 1'b0;
                    end

                    ACQUIRE: begin
                        windows     <= '0;
                        good_before <= 1'b0;
                    end

                    default: ;
                endcase

            // Band search steps
            end else if (state == SEARCH) begin
                case (step)
                    3'd1: if (count_done) begin
                        upper_half <= !too_fast;
                        band       <= {!too_fast, 1'b1};
                        step       <= 3'd2;
                        timer      <= SETTLE_LAST;
                    end

                    3'd3: if (count_done) begin
                        lower_band <= pair_lower;
                        band       <= pair_lower;
                        step       <= 3'd4;
                        timer      <= SETTLE_LAST;
                    end

                    3'd5: if (count_done) begin
                        lower_count <= count_value;
                        band        <= lower_band + 2'd1;
                        step        <= 3'd6;
                        timer       <= SETTLE_LAST;
                    end

                    default: if (count_start) step <= step + 3'd1;
                endcase

            // Lock windows
            end else if (state == ACQUIRE && count_done) begin
                windows     <= windows + 3'd1;
                good_before <= good;
            end
        end
    end

endmodule
