// oleslope sequencer reset test
`timescale 1ns / 1ps

module oleslope_reset_tb;

    localparam real PERIOD = 250.0;
    localparam int FRAME_CLOCKS = 533;
    localparam int REPORT_LIMIT = 20;

    logic clk = 1'b0;
    logic rst_n;
    logic en = 1'b1;
    logic chop = 1'b1;
    logic cmp;
    wire phi_rst, phi_mid, phi_in, phi_ref, phi_cz, phi_stb, phi_chop, valid, ovf, udf, paired;
    wire [7:0] code;

    oleslope_seq sequencer (
        .clk(clk), .rst_n(rst_n), .en(en), .chop(chop), .cmp(cmp),
        .phi_rst(phi_rst), .phi_mid(phi_mid), .phi_in(phi_in), .phi_ref(phi_ref),
        .phi_cz(phi_cz), .phi_stb(phi_stb), .phi_chop(phi_chop),
        .code(code), .valid(valid), .ovf(ovf), .udf(udf), .paired(paired)
    );

    // 4 MHz clock
    always #(PERIOD / 2) clk = ~clk;

    // comparator stand-in, deciding on the falling edge
    // The bench drives CMP instead of the model, so the test needs no parameter file and reaches
    // udf, ovf and every code bit in a few frames. CMP stays unknown until the first strobe, as
    // the latch is at power-up, and alternates while C_int is shorted.
    int trip_after = 0;            // DEINTEGRATE strobes before the trip, negative to trip in INTEGRATE
    int strobes = 0;
    int reset_strobes = 0;
    always @(negedge clk) begin
        if (phi_in === 1'b1) begin
            strobes = 0;
            cmp <= #1 (trip_after < 0);
        end else if (phi_ref === 1'b1) begin
            strobes++;
            cmp <= #1 (strobes > trip_after);
        end else if (phi_rst === 1'b1) begin
            reset_strobes++;
            cmp <= #1 reset_strobes[0];
        end
    end

    // count unknown output bits just after every clock edge
    logic counting = 1'b0;
    int unknowns = 0;
    int samples = 0;
    always @(negedge rst_n) counting = 1'b1;

    always @(clk) begin : sample
        logic [18:0] outputs;
        int found;
        if (counting) begin
            #1;
            outputs = {phi_rst, phi_mid, phi_in, phi_ref, phi_cz, phi_stb, phi_chop, code, valid, ovf, udf, paired};
            found = 0;
            for (int k = 0; k < 19; k++) if (outputs[k] !== 1'b0 && outputs[k] !== 1'b1) found++;
            samples++;
            if (found > 0) begin
                if (unknowns < REPORT_LIMIT)
                    $display("UNKNOWN at %0t: phi_rst %b phi_mid %b phi_in %b phi_ref %b phi_cz %b phi_stb %b phi_chop %b code %b valid %b ovf %b udf %b paired %b",
                        $realtime, phi_rst, phi_mid, phi_in, phi_ref, phi_cz, phi_stb, phi_chop, code, valid, ovf, udf, paired);
                unknowns += found;
            end
        end
    end

    // report each result
    int frames = 0;
    always @(negedge clk) begin
        if (valid === 1'b1) begin
            frames++;
            $display("reset_tb: frame %0d gave code %0d ovf %b udf %b paired %b", frames, code, ovf, udf, paired);
        end
    end

    // run one frame from its clock 1 with the given trip
    task frame(input int trip);
        trip_after = trip;
        repeat (FRAME_CLOCKS) @(posedge clk);
    endtask

    initial begin
        $timeformat(-9, 1, " ns", 0);

        // drive rst_n from X to 0, so that the sequencer sees a falling edge
        #20 rst_n = 1'b0;
        $display("reset_tb: rst_n low");
        repeat (4) @(negedge clk);
        #30 rst_n = 1'b1;
        $display("reset_tb: rst_n released");
        @(posedge clk);

        // in chop mode, under range, two codes that set every bit, over range
        frame(-1);
        frame(85);
        frame(170);
        frame(300);

        // rst_n again at clock 400 of a frame
        trip_after = 255;
        repeat (399) @(posedge clk);
        #60 rst_n = 1'b0;
        $display("reset_tb: rst_n low within a frame");
        repeat (3) @(negedge clk);
        #30 rst_n = 1'b1;
        @(posedge clk);
        frame(255);
        frame(0);

        // a pair that sets every code bit, then the mode without chopping
        frame(85);
        frame(170);
        chop = 1'b0;
        frame(170);
        frame(85);

        repeat (2) @(posedge clk);
        $display("reset_tb: %0d samples, %0d frames", samples, frames);
        $display("unknown_outputs = %0d", unknowns);
        $finish;
    end

endmodule
