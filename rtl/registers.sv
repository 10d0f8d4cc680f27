// Register block

`timescale 1ps / 1ps

module registers #(
    parameter logic [3:0]  NINT_RESET        = 4'd13,
    parameter logic [23:0] FRAC_RESET        = 24'd0,
    parameter logic [2:0]  START_COUNT_RESET = 3'd4,
    parameter logic [5:0]  CODE_NOMINAL      = 6'd30
) (
    input  logic        ref_clk,
    input  logic        rst_n,

    // bus
    input  logic        write,
    input  logic [2:0]  address,
    input  logic [15:0] write_data,
    output logic [15:0] read_data,

    // control
    output logic        enable,
    output logic        standby,
    output logic        frac_en,
    output logic        dither_en,
    output logic        offset_en,
    output logic        cal_start,
    output logic        auto_relock,
    output logic [2:0]  start_count,
    output logic        start_edge,

    // committed channel word
    output logic [3:0]  nint,
    output logic [23:0] frac,
    output logic        commit,

    // overrides
    output logic        band_override,
    output logic [2:0]  band_value,
    output logic        trim_override,
    output logic [5:0]  trim_value,

    // status
    input  logic        locked,
    input  logic        lost,
    input  logic        cal_done,
    input  logic        cal_fail,
    input  logic [1:0]  state,
    input  logic [2:0]  band,
    input  logic [5:0]  code
);

    localparam logic [2:0] CTRL   = 3'd0;
    localparam logic [2:0] NINT   = 3'd1;
    localparam logic [2:0] FRAC0  = 3'd2;
    localparam logic [2:0] FRAC1  = 3'd3;
    localparam logic [2:0] BAND   = 3'd4;
    localparam logic [2:0] TRIM   = 3'd5;
    localparam logic [2:0] STATUS = 3'd6;

    logic [3:0]  nint_staged;
    logic        nint_refused;
    logic [15:0] frac_low_staged;
    logic [7:0]  frac_high_staged;
    logic        lost_flag;
    logic        refused_flag;

    logic [23:0] frac_written;
    logic        channel_valid;

    // A fraction needs the whole -1..+2 swing of the modulator inside the
    // divider's 8..15, which leaves NINT 9 to 13.
    assign frac_written  = {write_data[7:0], frac_low_staged};
    assign channel_valid = !nint_refused && write_data[15:8] == '0
                        && (frac_written == '0 || (nint_staged >= 4'd9 && nint_staged <= 4'd13));

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            enable           <= 1'b0;
            standby          <= 1'b0;
            frac_en          <= 1'b1;
            dither_en        <= 1'b0;
            offset_en        <= 1'b1;
            cal_start        <= 1'b0;
            auto_relock      <= 1'b0;
            start_count      <= START_COUNT_RESET;
            start_edge       <= 1'b0;
            nint_staged      <= NINT_RESET;
            nint_refused     <= 1'b0;
            frac_low_staged  <= FRAC_RESET[15:0];
            frac_high_staged <= FRAC_RESET[23:16];
            nint             <= NINT_RESET;
            frac             <= FRAC_RESET;
            commit           <= 1'b0;
            band_override    <= 1'b0;
            band_value       <= 3'd3;
            trim_override    <= 1'b0;
            trim_value       <= CODE_NOMINAL;
            lost_flag        <= 1'b0;
            refused_flag     <= 1'b0;
        end else begin
            cal_start <= 1'b0;
            commit    <= 1'b0;

            if (lost)
                lost_flag <= 1'b1;

            if (write) begin
                case (address)
                    CTRL: begin
                        enable      <= write_data[0];
                        standby     <= write_data[1];
                        frac_en     <= write_data[2];
                        dither_en   <= write_data[3];
                        offset_en   <= write_data[4];
                        cal_start   <= write_data[5];
                        auto_relock <= write_data[6];
                        start_count <= write_data[10:8];
                        start_edge  <= write_data[11];
                    end

                    // refuse a NINT outside the divider's range and the commit after it
                    NINT: begin
                        if (write_data >= 16'd8 && write_data <= 16'd15) begin
                            nint_staged  <= write_data[3:0];
                            nint_refused <= 1'b0;
                        end else begin
                            nint_refused <= 1'b1;
                            refused_flag <= 1'b1;
                        end
                    end

                    FRAC0: frac_low_staged <= write_data;

                    // commit NINT and FRAC together
                    FRAC1: begin
                        frac_high_staged <= write_data[7:0];
                        if (channel_valid) begin
                            nint   <= nint_staged;
                            frac   <= frac_written;
                            commit <= 1'b1;
                        end else begin
                            refused_flag <= 1'b1;
                        end
                    end

                    BAND: begin
                        if (write_data[7:0] <= 8'd7) begin
                            band_override <= write_data[8];
                            band_value    <= write_data[2:0];
                        end else begin
                            refused_flag <= 1'b1;
                        end
                    end

                    TRIM: begin
                        if (write_data[7:0] >= 8'd1 && write_data[7:0] <= 8'd63) begin
                            trim_override <= write_data[8];
                            trim_value    <= write_data[5:0];
                        end else begin
                            refused_flag <= 1'b1;
                        end
                    end

                    // write 1 to clear lost and refused
                    STATUS: begin
                        if (write_data[1] && !lost)
                            lost_flag <= 1'b0;
                        if (write_data[4])
                            refused_flag <= 1'b0;
                    end

                    default: ;
                endcase
            end
        end
    end

    // read back
    always_comb begin
        case (address)
            CTRL:    read_data = {4'd0, start_edge, start_count, 1'b0, auto_relock, 1'b0, offset_en,
                                  dither_en, frac_en, standby, enable};
            NINT:    read_data = {12'd0, nint_staged};
            FRAC0:   read_data = frac_low_staged;
            FRAC1:   read_data = {8'd0, frac_high_staged};
            BAND:    read_data = {7'd0, band_override, 5'd0, band_value};
            TRIM:    read_data = {7'd0, trim_override, 2'd0, trim_value};
            STATUS:  read_data = {code, band, state, refused_flag, cal_fail, cal_done, lost_flag, locked};
            default: read_data = '0;
        endcase
    end

endmodule
