// oleslope converter model
`timescale 1ns / 1ps

module oleslope_model (
    input  real       vin,
    input  real       vcm,
    input  real       vrefn,
    input  logic      clk,
    input  logic      rst_n,
    input  logic      en,
    input  logic      chop,
    output wire       phi_rst,
    output wire       phi_mid,
    output wire       phi_in,
    output wire       phi_ref,
    output wire       phi_cz,
    output wire       phi_stb,
    output wire       phi_chop,
    output wire       cmp,
    output wire [7:0] code,
    output wire       valid,
    output wire       ovf,
    output wire       udf,
    output wire       paired
);

    oleslope_seq sequencer (
        .clk(clk), .rst_n(rst_n), .en(en), .chop(chop), .cmp(cmp),
        .phi_rst(phi_rst), .phi_mid(phi_mid), .phi_in(phi_in), .phi_ref(phi_ref),
        .phi_cz(phi_cz), .phi_stb(phi_stb), .phi_chop(phi_chop),
        .code(code), .valid(valid), .ovf(ovf), .udf(udf), .paired(paired)
    );

    oleslope_analog_model analog (
        .vin(vin), .vcm(vcm), .vrefn(vrefn), .clk(clk),
        .phi_rst(phi_rst), .phi_mid(phi_mid), .phi_in(phi_in), .phi_ref(phi_ref),
        .phi_cz(phi_cz), .phi_stb(phi_stb), .phi_chop(phi_chop),
        .cmp(cmp)
    );

endmodule
