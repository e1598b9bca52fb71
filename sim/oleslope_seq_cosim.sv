// oleslope sequencer wrapper for d_cosim
`timescale 1ns / 1ps

// Keep one input vector and one output vector, because d_cosim maps
// vector ports by position, most significant bit first.
module oleslope_seq_cosim (
    input  wire [4:0]  din,
    output wire [28:0] dout
);

    wire       clk   = din[4];
    wire       rst_n = din[3];
    wire       en    = din[2];
    wire       chop  = din[1];
    wire       cmp   = din[0];
    wire       phi_rst, phi_mid, phi_in, phi_ref, phi_cz, phi_stb, phi_chop, valid, ovf, udf, paired;
    wire [7:0] code;

    oleslope_seq sequencer (
        .clk    (clk),
        .rst_n  (rst_n),
        .en     (en),
        .chop   (chop),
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
        .udf    (udf),
        .paired (paired)
    );

    // The benches also read the own count of the frame that ended last, which no port carries.
    wire [9:0] own = sequencer.last_count;

    assign dout = {phi_rst, phi_mid, phi_in, phi_ref, phi_cz, phi_stb, phi_chop, valid, ovf, udf, paired, code, own};

endmodule
