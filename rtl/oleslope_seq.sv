// oleslope sequencer and counter
`timescale 1ns / 1ps

module oleslope_seq (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic       cmp,
    output logic       phi_rst,
    output logic       phi_mid,
    output logic       phi_in,
    output logic       phi_ref,
    output logic       phi_cz,
    output logic       phi_stb,
    output logic       phi_chop,
    output logic [7:0] code,
    output logic       valid,
    output logic       ovf,
    output logic       udf
);

    localparam logic [9:0] LAST_TICK   = 10'd532;
    localparam logic [9:0] ZERO_LAST   = 10'd18;
    localparam logic [9:0] RESET_LAST  = 10'd19;
    localparam logic [9:0] INTEG_LAST  = 10'd275;
    localparam logic [9:0] DEINT_LAST  = 10'd531;

    typedef struct packed {
        logic [9:0] tick;
        logic [8:0] count;
        logic       under;
        logic       phi_rst;
        logic       phi_mid;
        logic       phi_in;
        logic       phi_ref;
        logic       phi_cz;
        logic       phi_stb;
        logic       phi_chop;
    } frame_t;

    // tick, count, under, then phi_rst, phi_mid, phi_in, phi_ref, phi_cz, phi_stb, phi_chop
    localparam frame_t FRAME_START = {10'd0, 9'd0, 1'b0, 7'b1000100};

    frame_t frame;

    assign phi_rst  = frame.phi_rst;
    assign phi_mid  = frame.phi_mid;
    assign phi_in   = frame.phi_in;
    assign phi_ref  = frame.phi_ref;
    assign phi_cz   = frame.phi_cz;
    assign phi_stb  = frame.phi_stb;
    assign phi_chop = frame.phi_chop;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            frame <= FRAME_START;
            code  <= '0;
            valid <= 1'b0;
            ovf   <= 1'b0;
            udf   <= 1'b0;
        end else if (!en) begin
            frame <= FRAME_START;
            valid <= 1'b0;
        end else begin
            frame.tick <= (frame.tick == LAST_TICK) ? '0 : frame.tick + 10'd1;
            valid      <= 1'b0;

            // end the comparator's zeroing one clock before RESET ends
            if (frame.tick == ZERO_LAST) frame.phi_cz <= 1'b0;

            // end RESET
            if (frame.tick == RESET_LAST) begin
                frame.phi_rst <= 1'b0;
                frame.phi_mid <= 1'b1;
                frame.phi_in  <= 1'b1;
            end

            // strobe from the last strobe of INTEGRATE to the end of DEINTEGRATE
            if (frame.tick == INTEG_LAST - 10'd1) frame.phi_stb <= 1'b1;
            if (frame.tick == DEINT_LAST) frame.phi_stb <= 1'b0;

            // flip the chopper every 8 clocks of INTEGRATE and DEINTEGRATE
            // INTEGRATE starts at clock 20, so the flips fall on clocks 28, 36 and on to 524.
            if (frame.tick > RESET_LAST && frame.tick < DEINT_LAST && frame.tick[2:0] == RESET_LAST[2:0])
                frame.phi_chop <= !frame.phi_chop;

            // end INTEGRATE on the last strobe of INTEGRATE
            // A trip already there means VIN lies below VCM, so DEINTEGRATE is skipped.
            if (frame.tick == INTEG_LAST) begin
                frame.phi_in  <= 1'b0;
                frame.phi_ref <= !cmp;
                frame.under   <= cmp;
            end

            // count strobes that still find OUT below INN
            if (frame.phi_ref) begin
                if (cmp) begin
                    frame.phi_ref <= 1'b0;
                end else begin
                    frame.count <= frame.count + 9'd1;
                    if (frame.tick == DEINT_LAST) frame.phi_ref <= 1'b0;
                end
            end

            // write the result and start the next frame
            if (frame.tick == LAST_TICK) begin
                code          <= frame.count[8] ? 8'hff : frame.count[7:0];
                ovf           <= frame.count[8];
                udf           <= frame.under;
                valid         <= 1'b1;
                frame.count   <= '0;
                frame.under   <= 1'b0;
                frame.phi_rst  <= 1'b1;
                frame.phi_mid  <= 1'b0;
                frame.phi_ref  <= 1'b0;
                frame.phi_cz   <= 1'b1;
                frame.phi_chop <= 1'b0;
            end
        end
    end

endmodule
