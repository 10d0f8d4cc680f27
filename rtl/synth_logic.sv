// Synthesizer control logic

`timescale 1ps / 1ps

module synth_logic #(
    parameter int         STARTUP_CYCLES        = 8,
    parameter int         PRESET_SETTLE_CYCLES  = 512,
    parameter int         BAND_SETTLE_CYCLES    = 16,
    parameter int         LOCK_CYCLES           = 4096,
    parameter int         REFRESH_PERIOD_CYCLES = 31250,
    parameter int         REFRESH_CYCLES        = 1024,
    parameter logic [5:0] CODE_NOMINAL          = 6'd30,
    parameter logic [2:0] START_COUNT_RESET     = 3'd4,
    parameter real        TRIM_HZ_PER_V         = 2.07e8,
    parameter real        TAP_STEP_V            = 0.3,
    parameter real        REFERENCE_HZ          = 312.5e6
) (
    input  logic        ref_clk,
    input  logic        strobe,
    input  logic        rst_n,

    // register bus, synchronous to ref_clk
    input  logic        bus_write,
    input  logic [2:0]  bus_address,
    input  logic [15:0] bus_write_data,
    output logic [15:0] bus_read_data,

    // synthesizer controls
    output logic [2:0]  band,
    output logic [5:0]  code,
    output logic        offset_en,
    output logic        hold,
    output logic [1:0]  preset,
    output logic        rf_en,
    output logic        div_rst,
    output logic [2:0]  p,

    // status
    output logic        locked,
    output logic        cal_fail
);

    localparam logic [3:0] NINT_RESET = 4'd13;

    logic        enable, standby, frac_en, dither_en, offset_allowed, cal_start, auto_relock;
    logic [2:0]  start_count;
    logic        start_edge;
    logic [3:0]  nint;
    logic [23:0] frac;
    logic        commit;
    logic        band_override, trim_override;
    logic [2:0]  band_value;
    logic [5:0]  trim_value;
    logic        lost, cal_done;
    logic [1:0]  state;

    logic        xfer_start, xfer_busy, xfer_done;
    logic [29:0] xfer_word;
    logic [15:0] xfer_count;
    logic [29:0] divider_word;

    registers #(
        .NINT_RESET        (NINT_RESET),
        .FRAC_RESET        (24'd0),
        .START_COUNT_RESET (START_COUNT_RESET),
        .CODE_NOMINAL      (CODE_NOMINAL)
    ) register_block (
        .ref_clk       (ref_clk),
        .rst_n         (rst_n),
        .write         (bus_write),
        .address       (bus_address),
        .write_data    (bus_write_data),
        .read_data     (bus_read_data),
        .enable        (enable),
        .standby       (standby),
        .frac_en       (frac_en),
        .dither_en     (dither_en),
        .offset_en     (offset_allowed),
        .cal_start     (cal_start),
        .auto_relock   (auto_relock),
        .start_count   (start_count),
        .start_edge    (start_edge),
        .nint          (nint),
        .frac          (frac),
        .commit        (commit),
        .band_override (band_override),
        .band_value    (band_value),
        .trim_override (trim_override),
        .trim_value    (trim_value),
        .locked        (locked),
        .lost          (lost),
        .cal_done      (cal_done),
        .cal_fail      (cal_fail),
        .state         (state),
        .band          (band),
        .code          (code)
    );

    sequencer #(
        .STARTUP_CYCLES        (STARTUP_CYCLES),
        .PRESET_SETTLE_CYCLES  (PRESET_SETTLE_CYCLES),
        .BAND_SETTLE_CYCLES    (BAND_SETTLE_CYCLES),
        .LOCK_CYCLES           (LOCK_CYCLES),
        .REFRESH_PERIOD_CYCLES (REFRESH_PERIOD_CYCLES),
        .REFRESH_CYCLES        (REFRESH_CYCLES),
        .CODE_NOMINAL          (CODE_NOMINAL),
        .NINT_RESET            (NINT_RESET),
        .TRIM_HZ_PER_V         (TRIM_HZ_PER_V),
        .TAP_STEP_V            (TAP_STEP_V),
        .REFERENCE_HZ          (REFERENCE_HZ)
    ) control (
        .ref_clk        (ref_clk),
        .rst_n          (rst_n),
        .enable         (enable),
        .standby        (standby),
        .frac_en        (frac_en),
        .dither_en      (dither_en),
        .offset_allowed (offset_allowed),
        .cal_start      (cal_start),
        .auto_relock    (auto_relock),
        .start_edge     (start_edge),
        .nint           (nint),
        .frac           (frac),
        .commit         (commit),
        .band_override  (band_override),
        .band_value     (band_value),
        .trim_override  (trim_override),
        .trim_value     (trim_value),
        .locked         (locked),
        .lost           (lost),
        .cal_done       (cal_done),
        .cal_fail       (cal_fail),
        .state          (state),
        .band           (band),
        .code           (code),
        .offset_en      (offset_en),
        .hold           (hold),
        .preset         (preset),
        .rf_en          (rf_en),
        .div_rst        (div_rst),
        .xfer_start     (xfer_start),
        .xfer_word      (xfer_word),
        .xfer_busy      (xfer_busy),
        .xfer_done      (xfer_done),
        .xfer_count     (xfer_count)
    );

    word_crossing #(
        .WORD_BITS  (30),
        .COUNT_BITS (16),
        .WORD_RESET ({2'b00, NINT_RESET, 24'd0})
    ) crossing (
        .rst_n        (rst_n),
        .ref_clk      (ref_clk),
        .start        (xfer_start),
        .word         (xfer_word),
        .busy         (xfer_busy),
        .done         (xfer_done),
        .count        (xfer_count),
        .strobe       (strobe),
        .divider_word (divider_word)
    );

    // modulator on the divider's program-load strobe
    logic signed [2:0] modulator_y;
    logic        [3:0] modulator_modulus;
    logic        [2:0] modulator_p;

    // The strobe is gated off while div_rst is high, and div_rst is high
    // through reset, so rst_n never releases near a strobe edge.
    mash11 modulator (
        .clk       (strobe),
        .rst_n     (rst_n),
        .frac_en   (divider_word[28]),
        .dither_en (divider_word[29]),
        .nint      (divider_word[27:24]),
        .frac      (divider_word[23:0]),
        .y         (modulator_y),
        .modulus   (modulator_modulus),
        .p         (modulator_p)
    );

    // the divider's program register follows the start count while div_rst is high
    assign p = div_rst ? start_count : modulator_p;

endmodule
