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
    output logic [7:0] code,
    output logic       valid,
    output logic       ovf,
    output logic       udf
);

    localparam logic [9:0] LAST_TICK   = 10'd532;
    localparam logic [9:0] RESET_LAST  = 10'd19;
    localparam logic [9:0] INTEG_LAST  = 10'd275;
    localparam logic [9:0] DEINT_LAST  = 10'd531;

    logic [9:0] tick;
    logic [8:0] count;
    logic       under;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            tick    <= '0;
            count   <= '0;
            under   <= 1'b0;
            phi_rst <= 1'b1;
            phi_mid <= 1'b0;
            phi_in  <= 1'b0;
            phi_ref <= 1'b0;
            code    <= '0;
            valid   <= 1'b0;
            ovf     <= 1'b0;
            udf     <= 1'b0;
        end else if (!en) begin
            tick    <= '0;
            count   <= '0;
            under   <= 1'b0;
            phi_rst <= 1'b1;
            phi_mid <= 1'b0;
            phi_in  <= 1'b0;
            phi_ref <= 1'b0;
            valid   <= 1'b0;
        end else begin
            tick  <= (tick == LAST_TICK) ? '0 : tick + 10'd1;
            valid <= 1'b0;

            // end RESET
            if (tick == RESET_LAST) begin
                phi_rst <= 1'b0;
                phi_mid <= 1'b1;
                phi_in  <= 1'b1;
            end

            // end INTEGRATE on the last strobe of INTEGRATE
            // A trip already there means VIN lies below VCM, so DEINTEGRATE is skipped.
            if (tick == INTEG_LAST) begin
                phi_in  <= 1'b0;
                phi_ref <= !cmp;
                under   <= cmp;
            end

            // count strobes that still find OUT below INN
            if (phi_ref) begin
                if (cmp) begin
                    phi_ref <= 1'b0;
                end else begin
                    count <= count + 9'd1;
                    if (tick == DEINT_LAST) phi_ref <= 1'b0;
                end
            end

            // write the result and start the next frame
            if (tick == LAST_TICK) begin
                code    <= count[8] ? 8'hff : count[7:0];
                ovf     <= count[8];
                udf     <= under;
                valid   <= 1'b1;
                count   <= '0;
                under   <= 1'b0;
                phi_rst <= 1'b1;
                phi_mid <= 1'b0;
                phi_ref <= 1'b0;
            end
        end
    end

endmodule
