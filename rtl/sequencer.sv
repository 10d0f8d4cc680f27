// Start-up, calibration and standby sequencer

`timescale 1ps / 1ps

module sequencer #(
    parameter int         STARTUP_CYCLES        = 8,
    parameter int         PRESET_SETTLE_CYCLES  = 512,
    parameter int         BAND_SETTLE_CYCLES    = 16,
    parameter int         LOCK_CYCLES           = 4096,
    parameter int         SAMPLE_CYCLES         = 16,
    parameter int         REFRESH_PERIOD_CYCLES = 31250,
    parameter int         REFRESH_CYCLES        = 1024,
    parameter int         TIMEOUT_CYCLES        = 255,
    parameter logic [2:0] BAND_RESET            = 3'd3,
    parameter logic [5:0] CODE_NOMINAL          = 6'd30,
    parameter logic [3:0] NINT_RESET            = 4'd13,
    parameter real        TRIM_HZ_PER_V         = 2.07e8,
    parameter real        TAP_STEP_V            = 0.3,
    parameter real        REFERENCE_HZ          = 312.5e6
) (
    input  logic        ref_clk,
    input  logic        rst_n,

    // control
    input  logic        enable,
    input  logic        standby,
    input  logic        frac_en,
    input  logic        dither_en,
    input  logic        offset_allowed,
    input  logic        cal_start,
    input  logic        auto_relock,
    input  logic        start_edge,
    input  logic [3:0]  nint,
    input  logic [23:0] frac,
    input  logic        commit,
    input  logic        band_override,
    input  logic [2:0]  band_value,
    input  logic        trim_override,
    input  logic [5:0]  trim_value,

    // status
    output logic        locked,
    output logic        lost,
    output logic        cal_done,
    output logic        cal_fail,
    output logic [1:0]  state,

    // synthesizer controls
    output logic [2:0]  band,
    output logic [5:0]  code,
    output logic        offset_en,
    output logic        hold,
    output logic [1:0]  preset,
    output logic        rf_en,
    output logic        div_rst,

    // crossing
    output logic        xfer_start,
    output logic [29:0] xfer_word,
    input  logic        xfer_busy,
    input  logic        xfer_done,
    input  logic [15:0] xfer_count
);

    localparam logic [1:0] PRESET_OFF = 2'b00;
    localparam logic [1:0] PRESET_LO  = 2'b01;
    localparam logic [1:0] PRESET_MID = 2'b10;
    localparam logic [1:0] PRESET_HI  = 2'b11;

    localparam int SEARCH_LOG2 = 8;
    localparam int NEAR_LOG2   = 10;
    localparam int GAIN_LOG2   = 14;

    // Code = TRIM_HZ_PER_V * N / Kvco with Kvco from a count difference dC
    // over 2^GAIN_LOG2 cycles across the tap step, which reduces to
    // TRIM_SCALE * (NINT + FRAC / 2^24) / (NINT * dC). TRIM_SCALE carries 4
    // fractional bits.
    localparam longint TRIM_SCALE =
        longint'(TRIM_HZ_PER_V * real'(1 << GAIN_LOG2) * TAP_STEP_V / REFERENCE_HZ * 16.0 + 0.5);

    typedef enum logic [4:0] {
        OFF, START, CAL_BEGIN, CAL_SETTLE, SEARCH_SET, SEARCH_COUNT, NEAR_A_SET, NEAR_A_COUNT,
        NEAR_B_SET, NEAR_B_COUNT, GAIN_SET, GAIN_MID, TAP_SETTLE, GAIN_TAP, RETURN_SETTLE, ARM,
        RUN, FAIL, STANDBY_HOLD, STANDBY_RESET, STANDBY, WAKE, REFRESH
    } step_t;

    typedef enum logic [2:0] {
        MEASURE_IDLE, MEASURE_OPEN, MEASURE_FIRST, MEASURE_WINDOW, MEASURE_SECOND
    } measure_t;

    step_t       step;
    logic [15:0] timer;
    logic [15:0] standby_timer;
    logic [15:0] ref_count;
    logic        hold_request;
    logic        recalibrate;
    logic        refresh;
    logic        to_off;
    logic        armed;
    logic        div_rst_rise;
    logic        div_rst_fall;
    logic        hold_next;
    logic        arm_start;

    // channel in use
    logic [3:0]  applied_nint;
    logic [23:0] applied_frac;
    logic        applied_frac_en;

    // band search
    logic [2:0]         search_band;
    logic [2:0]         search_kept;
    logic [1:0]         search_bit;
    logic [2:0]         candidate;
    logic signed [29:0] error_tap;
    logic signed [30:0] tap_sum;
    logic               tap_checked;
    logic               side_high;

    // gain measure and trim
    logic [15:0]        count_mid;
    logic signed [16:0] delta;
    logic               divide_start;
    logic               divide_done;
    logic               divided;
    logic [7:0]         quotient;
    logic               quotient_overflow;
    logic               trim_good;
    logic [5:0]         trim_code;

    // count window
    measure_t    measure;
    logic        measure_go;
    logic [1:0]  measure_window;
    logic        measuring;
    logic        measure_start;
    logic        measure_done;
    logic        measure_fail;
    logic [14:0] measure_timer;
    logic [7:0]  measure_wait;
    logic [15:0] measure_first;
    logic [15:0] measure_count;

    // lock sampling
    logic               sample_start;
    logic               sample_outstanding;
    logic [4:0]         sample_timer;
    logic [7:0]         sample_wait;
    logic [15:0]        sample_stamp;
    logic               detector_sample;
    logic signed [15:0] detector_difference;
    logic               detector_stall;
    logic               detector_run;
    logic               lost_event;

    // count error against the channel in 1/256 divider edges, two stages after the count
    logic [23:0]        target_frac;
    logic [27:0]        target;
    logic [4:0]         target_shift;
    logic [19:0]        count_edges;
    logic [14:0]        window_last;
    logic signed [29:0] count_error;
    logic               error_stage;
    logic               measure_ready;

    assign target_frac  = applied_frac_en ? applied_frac : '0;
    assign target       = {applied_nint, target_frac};
    assign target_shift = (measure_window == 2'd0) ? 5'(16 - SEARCH_LOG2)
                        : (measure_window == 2'd1) ? 5'(16 - NEAR_LOG2) : 5'(16 - GAIN_LOG2);
    assign count_edges  = {4'd0, measure_count} * {16'd0, applied_nint};
    assign window_last  = (measure_window == 2'd0) ? 15'((1 << SEARCH_LOG2) - 1)
                        : (measure_window == 2'd1) ? 15'((1 << NEAR_LOG2) - 1) : 15'((1 << GAIN_LOG2) - 1);

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            error_stage     <= 1'b0;
            measure_ready   <= 1'b0;
            count_error     <= '0;
        end else begin
            error_stage     <= measure_done;
            measure_ready   <= error_stage;
            count_error     <= $signed({2'b00, count_edges, 8'd0}) - $signed({2'b00, target >> target_shift});
        end
    end

    // trim code, rounded to the nearest step
    logic [11:0] ratio;
    logic [35:0] trim_numerator;
    logic [31:0] trim_denominator;
    logic [8:0]  trim_rounded;

    assign ratio        = {applied_nint, target_frac[23:16]};
    assign trim_rounded = ({1'b0, quotient} + 9'd1) >> 1;
    assign trim_code    = trim_rounded[5:0];
    assign trim_good    = !quotient_overflow && !delta[16] && delta != '0
                       && quotient >= 8'd1 && quotient <= 8'd126;

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            trim_numerator   <= '0;
            trim_denominator <= '0;
        end else begin
            trim_numerator   <= 36'(TRIM_SCALE) * {24'd0, ratio} * 36'd2;
            trim_denominator <= {{12'd0, applied_nint} * {delta[15:0]}, 12'd0};
        end
    end

    trim_divider #(
        .NUMERATOR_BITS   (36),
        .DENOMINATOR_BITS (32),
        .QUOTIENT_BITS    (8)
    ) divider (
        .clk         (ref_clk),
        .rst_n       (rst_n),
        .start       (divide_start),
        .numerator   (trim_numerator),
        .denominator (trim_denominator),
        .done        (divide_done),
        .quotient    (quotient),
        .overflow    (quotient_overflow)
    );

    // word for the divider side: modulator off during calibration
    logic run_word;

    assign run_word   = step == ARM || step == RUN || step == REFRESH || step == STANDBY_HOLD;
    assign xfer_word  = {dither_en & run_word, applied_frac_en & run_word, applied_nint, applied_frac};
    assign xfer_start = measure_start | sample_start | arm_start;

    assign search_kept = (count_error <= 0) ? band : search_band;
    assign tap_sum     = $signed({count_error[29], count_error}) + $signed({error_tap[29], error_tap});

    assign measuring = step == SEARCH_COUNT || step == NEAR_A_COUNT || step == NEAR_B_COUNT
                    || step == GAIN_MID || step == GAIN_TAP;

    // free-running reference count
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n)
            ref_count <= '0;
        else
            ref_count <= ref_count + 1'b1;
    end

    // count window between two crossings exactly 2^n reference cycles apart
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            measure       <= MEASURE_IDLE;
            measure_start <= 1'b0;
            measure_done  <= 1'b0;
            measure_fail  <= 1'b0;
            measure_timer <= '0;
            measure_wait  <= '0;
            measure_first <= '0;
            measure_count <= '0;
        end else begin
            measure_start <= 1'b0;
            measure_done  <= 1'b0;
            measure_fail  <= 1'b0;
            measure_timer <= measure_timer + 1'b1;
            if (measure_wait != 8'hFF)
                measure_wait <= measure_wait + 1'b1;

            if (!measuring) begin
                measure <= MEASURE_IDLE;
            end else begin
                case (measure)
                    MEASURE_IDLE:
                        if (measure_go)
                            measure <= MEASURE_OPEN;
                    MEASURE_OPEN:
                        if (!xfer_busy) begin
                            measure_start <= 1'b1;
                            measure_timer <= '0;
                            measure_wait  <= '0;
                            measure       <= MEASURE_FIRST;
                        end
                    MEASURE_FIRST:
                        if (xfer_done) begin
                            measure_first <= xfer_count;
                            measure       <= MEASURE_WINDOW;
                        end else if (measure_wait == 8'(TIMEOUT_CYCLES)) begin
                            measure_fail <= 1'b1;
                            measure      <= MEASURE_IDLE;
                        end
                    MEASURE_WINDOW:
                        if (measure_timer == window_last) begin
                            measure_start <= 1'b1;
                            measure_wait  <= '0;
                            measure       <= MEASURE_SECOND;
                        end
                    MEASURE_SECOND:
                        if (xfer_done) begin
                            measure_count <= xfer_count - measure_first;
                            measure_done  <= 1'b1;
                            measure       <= MEASURE_IDLE;
                        end else if (measure_wait == 8'(TIMEOUT_CYCLES)) begin
                            measure_fail <= 1'b1;
                            measure      <= MEASURE_IDLE;
                        end
                    default:
                        measure <= MEASURE_IDLE;
                endcase
            end
        end
    end

    // sample the reference less divider count while the loop is closed
    assign detector_run = step == RUN;

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            sample_start        <= 1'b0;
            sample_outstanding  <= 1'b0;
            sample_timer        <= '0;
            sample_wait         <= '0;
            sample_stamp        <= '0;
            detector_sample     <= 1'b0;
            detector_difference <= '0;
            detector_stall      <= 1'b0;
        end else begin
            sample_start    <= 1'b0;
            detector_sample <= 1'b0;
            detector_stall  <= 1'b0;
            if (sample_timer != 5'(SAMPLE_CYCLES - 1))
                sample_timer <= sample_timer + 1'b1;
            if (sample_wait != 8'hFF)
                sample_wait <= sample_wait + 1'b1;

            if (sample_outstanding) begin
                if (xfer_done) begin
                    sample_outstanding  <= 1'b0;
                    detector_sample     <= detector_run;
                    detector_difference <= $signed(sample_stamp - xfer_count);
                end else if (sample_wait == 8'(TIMEOUT_CYCLES)) begin
                    detector_stall <= detector_run;
                end
            end else if (detector_run && sample_timer == 5'(SAMPLE_CYCLES - 1) && !xfer_busy) begin
                sample_start       <= 1'b1;
                sample_outstanding <= 1'b1;
                sample_stamp       <= ref_count;
                sample_timer       <= '0;
                sample_wait        <= '0;
            end
        end
    end

    lock_detector #(
        .LOCK_CYCLES (LOCK_CYCLES)
    ) detector (
        .ref_clk    (ref_clk),
        .rst_n      (rst_n),
        .run        (detector_run),
        .sample     (detector_sample),
        .difference (detector_difference),
        .stall      (detector_stall),
        .locked     (locked),
        .lost       (lost_event)
    );

    assign lost = lost_event;

    // main sequence
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            step            <= OFF;
            timer           <= '0;
            standby_timer   <= '0;
            hold_request    <= 1'b1;
            recalibrate     <= 1'b0;
            refresh         <= 1'b0;
            to_off          <= 1'b0;
            armed           <= 1'b0;
            applied_nint    <= NINT_RESET;
            applied_frac    <= '0;
            applied_frac_en <= 1'b0;
            search_band     <= '0;
            search_bit      <= '0;
            candidate       <= '0;
            error_tap       <= '0;
            tap_checked     <= 1'b0;
            side_high       <= 1'b0;
            count_mid       <= '0;
            delta           <= '0;
            divide_start    <= 1'b0;
            divided         <= 1'b0;
            arm_start       <= 1'b0;
            measure_go      <= 1'b0;
            measure_window  <= '0;
            cal_done        <= 1'b0;
            cal_fail        <= 1'b0;
            band            <= BAND_RESET;
            code            <= CODE_NOMINAL;
            preset          <= PRESET_MID;
            rf_en           <= 1'b0;
            div_rst_rise    <= 1'b1;
        end else begin
            timer         <= timer + 1'b1;
            standby_timer <= standby_timer + 1'b1;
            measure_go    <= 1'b0;
            divide_start  <= 1'b0;
            arm_start     <= 1'b0;

            if (commit || cal_start || (lost_event && auto_relock))
                recalibrate <= 1'b1;

            // shut down in the standby order when enable falls
            if (!enable && step != OFF && step != STANDBY_HOLD && step != STANDBY_RESET) begin
                to_off <= 1'b1;
                timer  <= '0;
                if (step == STANDBY) begin
                    preset <= PRESET_MID;
                    step   <= OFF;
                end else begin
                    hold_request <= 1'b1;
                    step         <= STANDBY_HOLD;
                end
            end else begin
                case (step)
                    OFF:
                        if (enable) begin
                            to_off <= 1'b0;
                            rf_en  <= 1'b1;
                            timer  <= '0;
                            step   <= START;
                        end

                    // start the oscillator and divider, then calibrate
                    START:
                        if (timer == 16'(STARTUP_CYCLES - 1)) begin
                            div_rst_rise <= 1'b0;
                            step         <= CAL_BEGIN;
                        end

                    // take the committed channel and preset vctrl to vmid
                    CAL_BEGIN: begin
                        applied_nint    <= nint;
                        applied_frac    <= frac;
                        applied_frac_en <= frac_en;
                        recalibrate     <= commit;
                        cal_done        <= 1'b0;
                        cal_fail        <= 1'b0;
                        hold_request    <= 1'b1;
                        preset          <= PRESET_MID;
                        armed           <= 1'b0;
                        timer           <= '0;
                        step            <= CAL_SETTLE;
                    end

                    CAL_SETTLE:
                        if (timer == 16'(PRESET_SETTLE_CYCLES - 1)) begin
                            timer <= '0;
                            if (band_override) begin
                                band        <= band_value;
                                tap_checked <= 1'b0;
                                step        <= GAIN_SET;
                            end else begin
                                search_band <= '0;
                                search_bit  <= 2'd2;
                                band        <= 3'b100;
                                step        <= SEARCH_SET;
                            end
                        end

                    // binary search over the band bits, 256-cycle counts at vmid
                    SEARCH_SET:
                        if (timer == 16'(BAND_SETTLE_CYCLES - 1)) begin
                            measure_go     <= 1'b1;
                            measure_window <= 2'd0;
                            step           <= SEARCH_COUNT;
                        end

                    SEARCH_COUNT:
                        if (measure_fail) begin
                            cal_fail <= 1'b1;
                            step     <= FAIL;
                        end else if (measure_ready) begin
                            timer <= '0;
                            if (search_bit == 2'd0) begin
                                candidate   <= search_kept;
                                band        <= search_kept;
                                tap_checked <= 1'b0;
                                if (search_kept == 3'd7) begin
                                    step <= GAIN_SET;
                                end else begin
                                    preset <= PRESET_HI;
                                    step   <= NEAR_A_SET;
                                end
                            end else begin
                                search_band <= search_kept;
                                band        <= search_kept | (3'b001 << (search_bit - 1'b1));
                                search_bit  <= search_bit - 1'b1;
                                step        <= SEARCH_SET;
                            end
                        end

                    // count the bracket's lower band at vhi and its upper band at vlo, 1024 cycles each
                    NEAR_A_SET:
                        if (timer == 16'(PRESET_SETTLE_CYCLES - 1)) begin
                            measure_go     <= 1'b1;
                            measure_window <= 2'd1;
                            step           <= NEAR_A_COUNT;
                        end

                    NEAR_A_COUNT:
                        if (measure_fail) begin
                            cal_fail <= 1'b1;
                            step     <= FAIL;
                        end else if (measure_ready) begin
                            timer     <= '0;
                            error_tap <= count_error;
                            band      <= candidate + 1'b1;
                            preset    <= PRESET_LO;
                            step      <= NEAR_B_SET;
                        end

                    NEAR_B_SET:
                        if (timer == 16'(PRESET_SETTLE_CYCLES - 1)) begin
                            measure_go     <= 1'b1;
                            measure_window <= 2'd1;
                            step           <= NEAR_B_COUNT;
                        end

                    // Keep the upper band when it lies less far above the channel at vlo than the lower band
                    // lies below it at vhi, which is when the two count errors sum below zero.
                    NEAR_B_COUNT:
                        if (measure_fail) begin
                            cal_fail <= 1'b1;
                            step     <= FAIL;
                        end else if (measure_ready) begin
                            timer       <= '0;
                            preset      <= PRESET_MID;
                            tap_checked <= 1'b1;
                            if (tap_sum >= 0)
                                band <= candidate;
                            step <= GAIN_SET;
                        end

                    // Count the gain at vmid and at the tap on the lock side, 16384 cycles each. After the
                    // neighbour check vctrl comes back from vlo, so the first count waits a preset settle.
                    GAIN_SET:
                        if (timer == (tap_checked ? 16'(PRESET_SETTLE_CYCLES - 1)
                                                  : 16'(BAND_SETTLE_CYCLES - 1))) begin
                            if (trim_override) begin
                                code     <= trim_value;
                                cal_done <= 1'b1;
                                step     <= ARM;
                            end else begin
                                measure_go     <= 1'b1;
                                measure_window <= 2'd2;
                                step           <= GAIN_MID;
                            end
                        end

                    GAIN_MID:
                        if (measure_fail) begin
                            cal_fail <= 1'b1;
                            step     <= FAIL;
                        end else if (measure_ready) begin
                            // Take the lock side from this count, because a 256-cycle search count can put a
                            // band within about 30 MHz of the channel on the wrong side.
                            count_mid <= measure_count;
                            side_high <= count_error < 0;
                            preset    <= (count_error < 0) ? PRESET_HI : PRESET_LO;
                            timer     <= '0;
                            step      <= TAP_SETTLE;
                        end

                    TAP_SETTLE:
                        if (timer == 16'(PRESET_SETTLE_CYCLES - 1)) begin
                            measure_go     <= 1'b1;
                            measure_window <= 2'd2;
                            step           <= GAIN_TAP;
                        end

                    GAIN_TAP:
                        if (measure_fail) begin
                            cal_fail <= 1'b1;
                            step     <= FAIL;
                        end else if (measure_ready) begin
                            delta  <= side_high ? $signed({1'b0, measure_count}) - $signed({1'b0, count_mid})
                                                : $signed({1'b0, count_mid}) - $signed({1'b0, measure_count});
                            preset <= PRESET_MID;
                            timer  <= '0;
                            step   <= RETURN_SETTLE;
                        end

                    // divide while vctrl returns to vmid
                    RETURN_SETTLE: begin
                        if (timer == 16'd0) begin
                            divide_start <= 1'b1;
                            divided      <= 1'b0;
                        end
                        if (divide_done)
                            divided <= 1'b1;
                        if (timer == 16'(PRESET_SETTLE_CYCLES - 1)) begin
                            if (divided && trim_good) begin
                                code     <= trim_code;
                                cal_done <= 1'b1;
                                step     <= ARM;
                            end else begin
                                cal_fail <= 1'b1;
                                step     <= FAIL;
                            end
                        end
                    end

                    // turn the modulator on, then release preset and hold together
                    ARM:
                        if (recalibrate) begin
                            step <= CAL_BEGIN;
                        end else if (!armed) begin
                            if (!xfer_busy) begin
                                armed     <= 1'b1;
                                arm_start <= 1'b1;
                            end
                        end else if (xfer_done) begin
                            preset       <= PRESET_OFF;
                            hold_request <= 1'b0;
                            step         <= RUN;
                        end

                    RUN:
                        if (recalibrate || (lost_event && auto_relock)) begin
                            step <= CAL_BEGIN;
                        end else if (standby) begin
                            hold_request  <= 1'b1;
                            standby_timer <= '0;
                            timer         <= '0;
                            step          <= STANDBY_HOLD;
                        end

                    FAIL:
                        if (recalibrate)
                            step <= CAL_BEGIN;

                    // hold and offset off first, then div_rst, then rf_en
                    STANDBY_HOLD:
                        if (!xfer_busy || timer == 16'(TIMEOUT_CYCLES)) begin
                            div_rst_rise <= 1'b1;
                            step         <= STANDBY_RESET;
                        end

                    STANDBY_RESET: begin
                        rf_en <= 1'b0;
                        timer <= '0;
                        if (to_off) begin
                            preset <= PRESET_MID;
                            step   <= OFF;
                        end else begin
                            step <= STANDBY;
                        end
                    end

                    // wake on request, or refresh on the old word every period
                    STANDBY:
                        if (!standby || standby_timer >= 16'(REFRESH_PERIOD_CYCLES - 1)) begin
                            refresh <= standby;
                            if (standby)
                                standby_timer <= '0;
                            rf_en <= 1'b1;
                            timer <= '0;
                            step  <= WAKE;
                        end

                    // Release div_rst on a reference edge, or with start_edge on the falling edge after it,
                    // with the start count on p. hold follows on the next falling edge after the release,
                    // before the edge that pairs.
                    WAKE:
                        if (timer == 16'(STARTUP_CYCLES - 1)) begin
                            div_rst_rise <= 1'b0;
                            timer        <= '0;
                            if (!refresh && recalibrate) begin
                                step <= CAL_BEGIN;
                            end else begin
                                hold_request <= 1'b0;
                                if (refresh)
                                    step <= REFRESH;
                                else
                                    step <= RUN;
                            end
                        end

                    REFRESH:
                        if (!standby) begin
                            step <= RUN;
                        end else if (timer == 16'(REFRESH_CYCLES - 1)) begin
                            hold_request <= 1'b1;
                            timer        <= '0;
                            step         <= STANDBY_HOLD;
                        end

                    default:
                        step <= OFF;
                endcase
            end
        end
    end

    // div_rst from the rising edge, or half a cycle later with start_edge
    // The falling-edge copy also keeps hold up for one more falling edge, so the PFD is armed half a cycle
    // before the rising edge that pairs with the first divider edge on either release edge.
    assign div_rst   = start_edge ? div_rst_fall : div_rst_rise;
    assign hold_next = hold_request || (start_edge && div_rst_fall);

    // hold and offset_en change on the falling edge, half a cycle clear of the pump pulses
    always_ff @(negedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            div_rst_fall <= 1'b1;
            hold         <= 1'b1;
            offset_en    <= 1'b0;
        end else begin
            div_rst_fall <= div_rst_rise;
            hold         <= hold_next;
            offset_en    <= offset_allowed && !hold_next;
        end
    end

    // coarse state for STATUS
    always_comb begin
        case (step)
            OFF:                                               state = 2'd0;
            RUN:                                               state = 2'd2;
            STANDBY_HOLD, STANDBY_RESET, STANDBY, WAKE, REFRESH: state = to_off ? 2'd0 : 2'd3;
            default:                                           state = 2'd1;
        endcase
    end

endmodule
