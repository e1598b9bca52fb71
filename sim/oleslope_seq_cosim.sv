// oleslope sequencer wrapper for d_cosim
`timescale 1ns / 1ps

// Keep one input vector and one output vector, because d_cosim maps
// vector ports by position, most significant bit first.
module oleslope_seq_cosim (
    input  wire [3:0]  din,
    output wire [17:0] dout
);

    wire       clk   = din[3];
    wire       rst_n = din[2];
    wire       en    = din[1];
    wire       cmp   = din[0];
    wire       phi_rst, phi_mid, phi_in, phi_ref, phi_cz, phi_stb, phi_chop, valid, ovf, udf;
    wire [7:0] code;

    oleslope_seq sequencer (
        .clk    (clk),
        .rst_n  (rst_n),
        .en     (en),
        .cmp    (cmp),
        .phi_rst(phi_rst),
        .phi_mid(phi_mid),
        .phi_in (phi_in),
        .phi_ref(phi_ref),
        .phi_cz (phi_cz),
        .phi_stb(phi_stb),
        .phi_chop(phi_chop),
        .code   (code),
        .valid  (valid),
        .ovf    (ovf),
        .udf    (udf)
    );

    assign dout = {phi_rst, phi_mid, phi_in, phi_ref, phi_cz, phi_stb, phi_chop, valid, ovf, udf, code};

endmodule
