// oleslope sequencer and counter
`timescale 1ns / 1ps

module oleslope_seq (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic       chop,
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
    output logic       udf,
    output logic       paired
);

    localparam logic [9:0] LAST_TICK   = 10'd532;
    localparam logic [9:0] ZERO_LAST   = 10'd18;
    localparam logic [9:0] RESET_LAST  = 10'd19;
    localparam logic [9:0] INTEG_LAST  = 10'd275;
    localparam logic [9:0] DEINT_LAST  = 10'd531;

    // a frame's own count: -1 when the last strobe of INTEGRATE trips, 256 when no strobe does
    localparam logic signed [9:0] UNDER = -10'sd1;
    localparam logic signed [9:0] OVER  = 10'sd256;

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

    // chop mode of this frame, and what the pair rule keeps of the frames before
    logic                chop_mode;
    logic                have_last;      // the frame before is this frame's partner
    logic signed [9:0]   last_count;     // own count of the frame that ended last
    logic                have_difference;
    logic signed [9:0]   difference;     // N_high - N_low of the last pair where neither frame clamped

    assign phi_rst  = frame.phi_rst;
    assign phi_mid  = frame.phi_mid;
    assign phi_in   = frame.phi_in;
    assign phi_ref  = frame.phi_ref;
    assign phi_cz   = frame.phi_cz;
    assign phi_stb  = frame.phi_stb;
    assign phi_chop = frame.phi_chop;

    // this frame's own count and chopper state
    logic signed [9:0] own_count;
    logic              own_high;
    assign own_count = frame.under ? UNDER : $signed({1'b0, frame.count});
    assign own_high  = frame.phi_chop;

    // code of this frame by the pair rule
    // N_low + (N_high - N_low) / 2 with the division truncated toward zero, so ties go
    // toward the frame with PHI_CHOP low. When one frame clamps, the other is moved by the
    // half difference of the last pair in which neither clamped, or stands alone.
    logic signed [10:0] result;
    logic               result_paired;
    logic               result_difference;
    logic signed [9:0]  low_count, high_count, pair_difference;
    logic               low_clamps, high_clamps;

    assign low_count       = own_high ? last_count : own_count;
    assign high_count      = own_high ? own_count : last_count;
    assign pair_difference = high_count - low_count;
    assign low_clamps      = low_count == UNDER || low_count == OVER;
    assign high_clamps     = high_count == UNDER || high_count == OVER;

    always_comb begin
        result = own_count;
        result_paired = 1'b0;
        result_difference = 1'b0;
        if (chop_mode && have_last) begin
            if (!low_clamps && !high_clamps) begin
                result = low_count + pair_difference / 2;
                result_paired = 1'b1;
                result_difference = 1'b1;
            end else if (low_clamps != high_clamps) begin
                if (!have_difference)
                    result = low_clamps ? high_count : low_count;
                else if (high_clamps)
                    result = low_count + difference / 2;
                else
                    result = high_count - (difference - difference / 2);
                result_paired = have_difference;
            end
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            frame           <= FRAME_START;
            code            <= '0;
            valid           <= 1'b0;
            ovf             <= 1'b0;
            udf             <= 1'b0;
            paired          <= 1'b0;
            chop_mode       <= 1'b0;
            have_last       <= 1'b0;
            last_count      <= '0;
            have_difference <= 1'b0;
            difference      <= '0;
        end else if (!en) begin
            frame           <= FRAME_START;
            valid           <= 1'b0;
            have_last       <= 1'b0;
            have_difference <= 1'b0;
        end else begin
            frame.tick <= (frame.tick == LAST_TICK) ? '0 : frame.tick + 10'd1;
            valid      <= 1'b0;

            // latch the mode and flip the chopper one clock after S_rst closes
            // A change of mode restarts the pairing, because the frame before has no partner state.
            if (frame.tick == 10'd0) begin
                chop_mode      <= chop;
                frame.phi_chop <= chop && !frame.phi_chop;
                if (chop != chop_mode) begin
                    have_last       <= 1'b0;
                    have_difference <= 1'b0;
                end
            end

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

            // write the result, keep this frame for the next one's pair, and start the next frame
            if (frame.tick == LAST_TICK) begin
                code       <= result > 11'sd255 ? 8'hff : result < 11'sd0 ? 8'h00 : result[7:0];
                ovf        <= result > 11'sd255;
                udf        <= result < 11'sd0;
                paired     <= result_paired;
                valid      <= 1'b1;
                last_count <= own_count;
                have_last  <= chop_mode;
                if (result_difference) begin
                    difference      <= pair_difference;
                    have_difference <= 1'b1;
                end
                frame.count   <= '0;
                frame.under   <= 1'b0;
                frame.phi_rst <= 1'b1;
                frame.phi_mid <= 1'b0;
                frame.phi_ref <= 1'b0;
                frame.phi_cz  <= 1'b1;
            end
        end
    end

endmodule
