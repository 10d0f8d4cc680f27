// Logic bench top

`timescale 1ps / 1ps

module logic_tb #(
    parameter real TRIM_HZ_PER_V = 2.07e8
) (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic        bus_write,
    input  logic [2:0]  bus_address,
    input  logic [15:0] bus_write_data,
    output logic [15:0] bus_read_data,
    output logic [2:0]  band,
    output logic [5:0]  code,
    output logic        offset_en,
    output logic        hold,
    output logic [1:0]  preset,
    output logic        rf_en,
    output logic        div_rst,
    output logic [2:0]  p,
    output logic        locked,
    output logic        cal_fail,
    output logic [26:0] controls,
    output logic        strobe,
    output logic        ref_late
);

    localparam integer STROBE_WIDTH = 1000;

    // one pulse channel per divider edge, armed by the plant with a delay in ps
    integer delay_0 = 0, delay_1 = 0, delay_2 = 0, delay_3 = 0;
    logic   kick_0 = 1'b0, kick_1 = 1'b0, kick_2 = 1'b0, kick_3 = 1'b0;
    logic   pulse_0 = 1'b0, pulse_1 = 1'b0, pulse_2 = 1'b0, pulse_3 = 1'b0;

    always @(kick_0) begin #(delay_0) pulse_0 = 1'b1; #(STROBE_WIDTH) pulse_0 = 1'b0; end
    always @(kick_1) begin #(delay_1) pulse_1 = 1'b1; #(STROBE_WIDTH) pulse_1 = 1'b0; end
    always @(kick_2) begin #(delay_2) pulse_2 = 1'b1; #(STROBE_WIDTH) pulse_2 = 1'b0; end
    always @(kick_3) begin #(delay_3) pulse_3 = 1'b1; #(STROBE_WIDTH) pulse_3 = 1'b0; end

    assign strobe = pulse_0 | pulse_1 | pulse_2 | pulse_3;

    synth_logic #(
        .TRIM_HZ_PER_V (TRIM_HZ_PER_V)
    ) dut (
        .ref_clk        (ref_clk),
        .strobe         (strobe),
        .rst_n          (rst_n),
        .bus_write      (bus_write),
        .bus_address    (bus_address),
        .bus_write_data (bus_write_data),
        .bus_read_data  (bus_read_data),
        .band           (band),
        .code           (code),
        .offset_en      (offset_en),
        .hold           (hold),
        .preset         (preset),
        .rf_en          (rf_en),
        .div_rst        (div_rst),
        .p              (p),
        .locked         (locked),
        .cal_fail       (cal_fail)
    );

    // The plant reads the controls 1 ps after each reference edge, once the
    // edge's register updates have settled.
    always @(ref_clk) ref_late <= #1 ref_clk;

    // Every control and status bit in one word, read once a reference cycle.
    // The modulator's next word goes with it, because a second divider period
    // that starts in the same reference cycle runs on it.
    assign controls = {dut.modulator.modulus_next[2:0], dut.state, dut.register_block.lost_flag, dut.cal_done,
                       cal_fail, locked, p, div_rst, rf_en, preset, hold, offset_en, code, band};

endmodule
