// oleslope model conversion sweep
`timescale 1ns / 1ps

module oleslope_model_sweep;

    real vin;
    real vcm = 1.0;
    real vrefn = 0.5;
    logic clk = 1'b0;
    logic rst_n;
    logic en = 1'b1;
    logic chop = 1'b0;
    wire phi_rst, phi_mid, phi_in, phi_ref, cmp, valid, ovf, udf, paired;
    wire [7:0] code;

    oleslope_model converter (
        .vin(vin), .vcm(vcm), .vrefn(vrefn), .clk(clk), .rst_n(rst_n), .en(en), .chop(chop),
        .phi_rst(phi_rst), .phi_mid(phi_mid), .phi_in(phi_in), .phi_ref(phi_ref), .cmp(cmp),
        .code(code), .valid(valid), .ovf(ovf), .udf(udf), .paired(paired)
    );

    // 4 MHz clock
    always #125 clk = ~clk;

    // convert each VIN of the list for a number of frames, VIN set during RESET
    // In chop mode every frame's line carries paired, and a restart before each VIN keeps
    // each VIN's first code its own.
    initial begin
        string list_path, result_path;
        int list, result, frames, more, frames_per_vin, mode;
        real next_vin;

        if (!$value$plusargs("vin_list=%s", list_path)) $fatal(1, "sweep: no +vin_list=FILE");
        if (!$value$plusargs("transfer=%s", result_path)) $fatal(1, "sweep: no +transfer=FILE");
        if (!$value$plusargs("frames_per_vin=%d", frames_per_vin)) frames_per_vin = 1;
        if (!$value$plusargs("chop=%d", mode)) mode = 0;
        if (frames_per_vin < 1) $fatal(1, "sweep: frames_per_vin must be at least 1");
        chop = (mode != 0);
        list = $fopen(list_path, "r");
        if (list == 0) $fatal(1, "sweep: cannot open %s", list_path);
        result = $fopen(result_path, "w");
        if (result == 0) $fatal(1, "sweep: cannot write %s", result_path);

        if ($fscanf(list, "%f", vin) != 1) $fatal(1, "sweep: %s holds no VIN", list_path);
        rst_n = 1'b0;
        #100 rst_n = 1'b1;
        frames = 0;
        more = 1;
        while (more) begin
            repeat (frames_per_vin) begin
                @(posedge valid);
                #1;
                if (chop) $fwrite(result, "%.9f %0d %0d %0d %0d\n", vin, code, ovf, udf, paired);
                else $fwrite(result, "%.9f %0d %0d %0d\n", vin, code, ovf, udf);
                frames++;
            end
            more = ($fscanf(list, "%f", next_vin) == 1);
            if (more) begin
                vin = next_vin;
                if (chop && frames_per_vin > 1) begin
                    #10 rst_n = 1'b0;
                    #100 rst_n = 1'b1;
                end
            end
        end
        $fclose(result);
        $display("sweep: %0d frames converted", frames);
        $finish;
    end

endmodule
