// oleslope sequencer bench around the model
`timescale 1ns / 1ps

module oleslope_logic_tb;

    localparam real PERIOD = 250.0;
    localparam int LAST_TICK = 532;
    localparam int ZERO_LAST = 18;
    localparam int RESET_LAST = 19;
    localparam int INTEGRATE_LAST = 275;
    localparam int DEINTEGRATE_LAST = 531;

    // checked outputs
    localparam int CHECK_VALID = 0;
    localparam int CHECK_CODE = 1;
    localparam int CHECK_OVF = 2;
    localparam int CHECK_UDF = 3;
    localparam int CHECK_PHI_RST = 4;
    localparam int CHECK_PHI_MID = 5;
    localparam int CHECK_PHI_IN = 6;
    localparam int CHECK_PHI_REF = 7;
    localparam int CHECK_PHI_CZ = 8;
    localparam int CHECK_PHI_STB = 9;
    localparam int CHECK_PHI_CHOP = 10;
    localparam int CHECK_PAIRED = 11;
    localparam int CHECKS = 12;

    // clocks from the end of zeroing to the start of DEINTEGRATE
    localparam real ZERO_AGE = INTEGRATE_LAST - ZERO_LAST;

    real vin = 1.0;
    string vin_kind = "power-up";
    real vcm = 1.0;
    real vrefn = 0.5;
    logic clk = 1'b0;
    logic rst_n;
    logic en = 1'b1;
    logic chop = 1'b0;
    wire phi_rst, phi_mid, phi_in, phi_ref, phi_cz, phi_stb, phi_chop, cmp, valid, ovf, udf, paired;
    wire [7:0] code;

    oleslope_model converter (
        .vin(vin), .vcm(vcm), .vrefn(vrefn), .clk(clk), .rst_n(rst_n), .en(en), .chop(chop),
        .phi_rst(phi_rst), .phi_mid(phi_mid), .phi_in(phi_in), .phi_ref(phi_ref),
        .phi_cz(phi_cz), .phi_stb(phi_stb), .phi_chop(phi_chop), .cmp(cmp),
        .code(code), .valid(valid), .ovf(ovf), .udf(udf), .paired(paired)
    );

    // 4 MHz clock
    always #(PERIOD / 2) clk = ~clk;

    // model parameters, as the model read them
    real r_int, c_int, ron_ref, ron_reset, r_int_delay, cmp_offset, cmp_drift, cmp_delay;
    real leak_inn[2];
    real reset_step[2];
    real inn_reset[2];
    real slope_ref[2];
    real delay_clocks;
    real drift_clock;

    int ref_tick = 0;
    logic ref_valid = 1'b0;
    int failures = 0;
    int frames_checked = 0;
    logic wrong[CHECKS];

    // take the parameters that the model read from its file
    task load_parameters();
        #1;
        r_int = converter.analog.r_int;
        c_int = converter.analog.c_int;
        ron_ref = converter.analog.ron_ref;
        ron_reset = converter.analog.ron_reset;
        r_int_delay = converter.analog.r_int_delay;
        leak_inn[0] = converter.analog.leak_inn[0];
        leak_inn[1] = converter.analog.leak_inn[1];
        reset_step[0] = converter.analog.reset_step[0];
        reset_step[1] = converter.analog.reset_step[1];
        cmp_offset = converter.analog.cmp_offset;
        cmp_drift = converter.analog.cmp_drift;
        cmp_delay = converter.analog.cmp_delay;
        $display("logic_tb: model read %0d and %0d OTA points, %0d S_in points, chopped offset %.3f mV",
            converter.analog.ota_points[0], converter.analog.ota_points[1], converter.analog.ron_points,
            converter.analog.chopped_offset * 1e3);
    endtask

    // find INN where RESET leaves it in one chopper state, OUT + vd(OUT) = VCM less the stated offset
    task find_reset_point(input int state);
        real below, above, fraction, offset;
        int found;
        found = 0;
        offset = state ? -converter.analog.chopped_offset : converter.analog.chopped_offset;
        for (int k = 1; k < converter.analog.ota_points[state]; k++) begin
            below = converter.analog.ota_sum[state][k-1] - vcm + offset;
            above = converter.analog.ota_sum[state][k] - vcm + offset;
            if (!found && below <= 0 && above > 0) begin
                fraction = -below / (above - below);
                inn_reset[state] = vcm - offset - (converter.analog.ota_vd[state][k-1]
                    + fraction * (converter.analog.ota_vd[state][k] - converter.analog.ota_vd[state][k-1]));
                found = 1;
            end
        end
        if (!found) $fatal(1, "logic_tb: OTA table %0d never holds OUT on INN", state);
    endtask

    // change of the C_int voltage (INN less OUT) in one clock of INTEGRATE
    function real slope_in(int state, real value);
        return (leak_inn[state] + (value - inn_reset[state]) / (r_int + converter.analog.ron_at(value))) * PERIOD * 1e-9 / c_int;
    endfunction

    // trip in clocks after DEINTEGRATE starts, -1 when the last INTEGRATE strobe already trips
    // The chopper holds one state for the whole frame. R_int's delay takes that much off the
    // start of each ramp and adds it at the end. The threshold drifts from the end of zeroing on.
    function real trip_time(real value, int state);
        real rate_in, v, start_margin, rate;
        rate_in = slope_in(state, value);
        v = reset_step[state] + (255.5 - delay_clocks) * rate_in;
        if (v < -(cmp_offset + drift_clock * (ZERO_AGE - 0.5))) return -1.0;
        v = reset_step[state] + 256.0 * rate_in - delay_clocks * slope_ref[state];
        start_margin = v + cmp_offset + drift_clock * ZERO_AGE;
        rate = slope_ref[state] + drift_clock;
        if (start_margin <= 0) return 0.0;
        if (rate >= 0) return 1e9;
        return -start_margin / rate;
    endfunction

    // predicted own count of one frame, -1 when the last INTEGRATE strobe already trips
    // and 256 when no strobe does
    function int expected_count(real value, int state);
        real trip;
        int count;
        trip = trip_time(value, state);
        if (trip < 0) return -1;
        if (trip > 1000.0) return 256;
        count = $rtoi($floor(trip + 0.5));
        if (count > 256) count = 256;
        return count;
    endfunction

    // VIN whose trip lies the given number of clocks into DEINTEGRATE in one chopper state
    function real input_for(real clocks, int state);
        real below, above, middle;
        below = vcm - 0.1;
        above = vcm + 0.7;
        repeat (60) begin
            middle = (below + above) / 2;
            if (trip_time(middle, state) < clocks) below = middle;
            else above = middle;
        end
        return (below + above) / 2;
    endfunction

    // VIN at the centre of one count in one chopper state
    // Count 0 in range spans only the first half clock, so its centre is a quarter clock in.
    function real code_input(int wanted, int state);
        real value;
        value = input_for(wanted == 0 ? 0.25 : wanted, state);
        if (expected_count(value, state) != wanted)
            $fatal(1, "logic_tb: the centre of count %0d, %.6f V, predicts count %0d", wanted, value,
                expected_count(value, state));
        return value;
    endfunction

    // pair rule: N_low + (N_high - N_low) / 2 truncated toward zero, a clamped frame moved
    // by the half difference of the last pair in which neither frame clamped
    function automatic int clamped(int count);
        return count < 0 || count > 255;
    endfunction

    task automatic pair_rule(input int own, input int state, input int partner, input logic partnered,
                             inout int difference, inout logic have_difference,
                             output int result, output logic combined);
        int low, high;
        low = state ? partner : own;
        high = state ? own : partner;
        result = own;
        combined = 1'b0;
        if (partnered) begin
            if (!clamped(low) && !clamped(high)) begin
                difference = high - low;
                have_difference = 1'b1;
                // SystemVerilog's integer division truncates toward zero, which the rule needs
                result = low + difference / 2;
                combined = 1'b1;
            end else if (clamped(low) != clamped(high)) begin
                if (!have_difference) begin
                    result = clamped(low) ? high : low;
                end else if (clamped(high)) begin
                    result = low + difference / 2;
                    combined = 1'b1;
                end else begin
                    result = high - (difference - difference / 2);
                    combined = 1'b1;
                end
            end
        end
    endtask

    // count a failure
    task fail(input string message);
        failures++;
        $display("FAIL at %0t, frame clock %0d: %0s", $realtime, ref_tick, message);
    endtask

    // check once on each call
    task check_frame(input int id, input logic ok, input string message);
        if (!ok) fail(message);
        wrong[id] = !ok;
    endtask

    // check on every clock, counting each run of wrong clocks once
    task check_clock(input int id, input logic ok, input string message);
        if (!ok && !wrong[id]) fail(message);
        wrong[id] = !ok;
    endtask

    // keep the frame clock and the chopper state that the specification sets
    // The mode is latched as clock 0 ends and PHI_CHOP toggles on the same edge in chop mode.
    // A restart (rst_n, en low, a change of mode) leaves the next frame without a partner.
    logic ref_mode = 1'b0;
    logic ref_chop = 1'b0;
    logic ref_restart = 1'b1;
    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            ref_tick <= 0;
            ref_valid <= 1'b0;
            ref_mode <= 1'b0;
            ref_chop <= 1'b0;
            ref_restart <= 1'b1;
        end else if (!en) begin
            ref_tick <= 0;
            ref_valid <= 1'b0;
            ref_chop <= 1'b0;
            ref_restart <= 1'b1;
        end else begin
            ref_tick <= (ref_tick == LAST_TICK) ? 0 : ref_tick + 1;
            ref_valid <= (ref_tick == LAST_TICK);
            if (ref_tick == 0) begin
                ref_mode <= chop;
                ref_chop <= chop ? !ref_chop : 1'b0;
                if (chop != ref_mode) ref_restart <= 1'b1;
            end
        end
    end

    // expected outputs
    int frame_count = 0;
    int frame_state = 0;
    real frame_vin = 1.0;
    string frame_kind = "";
    logic [7:0] held_code = 8'd0;
    logic held_ovf = 1'b0;
    logic held_udf = 1'b0;
    logic held_paired = 1'b0;
    logic reset_seen = 1'b0;

    // what the pair rule keeps between frames
    int last_count = 0;
    logic have_last = 1'b0;
    int difference = 0;
    logic have_difference = 1'b0;

    always @(negedge rst_n) begin
        held_code = 8'd0;
        held_ovf = 1'b0;
        held_udf = 1'b0;
        held_paired = 1'b0;
        reset_seen = 1'b1;
    end

    // compare every output half a clock after the rising edge
    always @(negedge clk) begin : monitor
        logic [7:0] want_code;
        logic want_ovf, want_udf, want_ref, want_paired, combined;
        int last_ref, result;

        // forget the partner and the difference on a restart
        if (ref_restart) begin
            have_last = 1'b0;
            have_difference = 1'b0;
            ref_restart = 1'b0;
        end

        if (ref_tick == RESET_LAST + 1) begin
            frame_vin = vin;
            frame_kind = vin_kind;
            frame_state = ref_chop;
            frame_count = expected_count(vin, frame_state);
        end

        if (reset_seen) begin
            check_frame(CHECK_CODE, code === 8'd0, $sformatf("code %h after reset", code));
            check_frame(CHECK_OVF, ovf === 1'b0, $sformatf("ovf %b after reset", ovf));
            check_frame(CHECK_UDF, udf === 1'b0, $sformatf("udf %b after reset", udf));
            check_frame(CHECK_VALID, valid === 1'b0, $sformatf("valid %b after reset", valid));
            check_frame(CHECK_PAIRED, paired === 1'b0, $sformatf("paired %b after reset", paired));
            reset_seen = 1'b0;
        end else if (ref_valid) begin
            pair_rule(frame_count, frame_state, last_count, have_last && ref_mode, difference, have_difference,
                result, combined);
            last_count = frame_count;
            have_last = ref_mode;
            want_code = result < 0 ? 8'd0 : result > 255 ? 8'd255 : result[7:0];
            want_ovf = result > 255;
            want_udf = result < 0;
            want_paired = combined;
            check_frame(CHECK_VALID, valid === 1'b1, $sformatf("valid %b at the end of a frame", valid));
            check_frame(CHECK_CODE, code === want_code,
                $sformatf("code %0d where %0d was expected at VIN %.6f V", code, want_code, frame_vin));
            check_frame(CHECK_OVF, ovf === want_ovf,
                $sformatf("ovf %b where %b was expected at VIN %.6f V", ovf, want_ovf, frame_vin));
            check_frame(CHECK_UDF, udf === want_udf,
                $sformatf("udf %b where %b was expected at VIN %.6f V", udf, want_udf, frame_vin));
            check_frame(CHECK_PAIRED, paired === want_paired,
                $sformatf("paired %b where %b was expected at VIN %.6f V", paired, want_paired, frame_vin));
            held_code = want_code;
            held_ovf = want_ovf;
            held_udf = want_udf;
            held_paired = want_paired;
            frames_checked++;
            $display("logic_tb: frame %0d, %0s, chop %b state %0d, VIN %.6f V, own count %0d, gave code %0d ovf %b udf %b paired %b, expected %0d %b %b %b",
                frames_checked, frame_kind, ref_mode, frame_state, frame_vin, frame_count, code, ovf, udf, paired,
                want_code, want_ovf, want_udf, want_paired);
        end else begin
            check_clock(CHECK_VALID, valid === 1'b0, $sformatf("valid %b within a frame", valid));
            check_clock(CHECK_CODE, code === held_code, $sformatf("code %0d without valid, %0d held", code, held_code));
            check_clock(CHECK_OVF, ovf === held_ovf, $sformatf("ovf %b without valid, %b held", ovf, held_ovf));
            check_clock(CHECK_UDF, udf === held_udf, $sformatf("udf %b without valid, %b held", udf, held_udf));
            check_clock(CHECK_PAIRED, paired === held_paired, $sformatf("paired %b without valid, %b held", paired, held_paired));
        end

        // check the phases against the frame clock and the predicted count
        last_ref = INTEGRATE_LAST + 1 + frame_count;
        if (last_ref > DEINTEGRATE_LAST) last_ref = DEINTEGRATE_LAST;
        want_ref = frame_count >= 0 && ref_tick > INTEGRATE_LAST && ref_tick <= last_ref;
        check_clock(CHECK_PHI_RST, phi_rst === (ref_tick <= RESET_LAST), $sformatf("phi_rst %b", phi_rst));
        check_clock(CHECK_PHI_MID, phi_mid === (ref_tick > RESET_LAST), $sformatf("phi_mid %b", phi_mid));
        check_clock(CHECK_PHI_IN, phi_in === (ref_tick > RESET_LAST && ref_tick <= INTEGRATE_LAST),
            $sformatf("phi_in %b", phi_in));
        check_clock(CHECK_PHI_REF, phi_ref === want_ref,
            $sformatf("phi_ref %b where %b was expected for count %0d", phi_ref, want_ref, frame_count));
        check_clock(CHECK_PHI_CZ, phi_cz === (ref_tick <= ZERO_LAST), $sformatf("phi_cz %b", phi_cz));
        check_clock(CHECK_PHI_STB, phi_stb === (ref_tick >= INTEGRATE_LAST && ref_tick <= DEINTEGRATE_LAST),
            $sformatf("phi_stb %b", phi_stb));
        check_clock(CHECK_PHI_CHOP, phi_chop === ref_chop, $sformatf("phi_chop %b where %b was expected", phi_chop, ref_chop));
    end

    // wait for one clock of the reference frame, at a falling edge
    task wait_tick(input int tick);
        do @(negedge clk); while (ref_tick != tick);
    endtask

    // convert one VIN in the next frame, set during RESET
    task convert(input real value, input string kind);
        wait_tick(1);
        vin = value;
        vin_kind = kind;
    endtask

    // convert the VIN whose trip lies some clocks into DEINTEGRATE in the next frame's chopper state
    task convert_clocks(input real clocks, input string kind);
        wait_tick(1);
        vin = input_for(clocks, ref_chop);
        vin_kind = kind;
    endtask

    // convert the centre of one count in a given chopper state in the next frame
    task convert_count_in(input int wanted, input int state, input string kind);
        wait_tick(1);
        vin = code_input(wanted, state);
        vin_kind = kind;
    endtask

    // convert the centre of one count in the next frame, in that frame's chopper state
    task convert_count(input int wanted, input string kind);
        wait_tick(1);
        vin = code_input(wanted, ref_chop);
        vin_kind = kind;
    endtask

    // pulse rst_n low for three clocks, away from the clock edges
    task pulse_reset();
        $display("logic_tb: rst_n low at frame clock %0d", ref_tick);
        #30 rst_n = 1'b0;
        repeat (3) @(negedge clk);
        #70 rst_n = 1'b1;
    endtask

    // drop en for some clocks
    task pause(input int clocks);
        #1 en = 1'b0;
        $display("logic_tb: en low for %0d clocks from frame clock %0d", clocks, ref_tick);
        repeat (clocks) @(negedge clk);
        en = 1'b1;
    endtask

    initial begin : stimulus
        $timeformat(-9, 1, " ns", 0);
        for (int k = 0; k < CHECKS; k++) wrong[k] = 1'b0;
        load_parameters();
        for (int state = 0; state < 2; state++) begin
            find_reset_point(state);
            slope_ref[state] = (leak_inn[state] + (vrefn - inn_reset[state]) / (r_int + ron_ref)) * PERIOD * 1e-9 / c_int;
            if (slope_ref[state] >= 0) $fatal(1, "logic_tb: DEINTEGRATE does not ramp down with CHOP %0d", state);
        end
        delay_clocks = r_int_delay / PERIOD;
        drift_clock = cmp_drift * PERIOD * 1e-9;
        $display("logic_tb: INN at reset %.6f and %.6f V, run-down %.4f and %.4f mV a clock, R_int delay %.3f clock",
            inn_reset[0], inn_reset[1], -slope_ref[0] * 1e3, -slope_ref[1] * 1e3, delay_clocks);

        // check the timing that the prediction relies on
        if (cmp_delay >= PERIOD / 2)
            fail($sformatf("comparator delay %.3f ns leaves CMP unsettled at the rising edge", cmp_delay));
        if ($exp(-(ZERO_LAST + 1) * PERIOD * 1e-9 / (ron_reset * c_int)) > 0.01 * -slope_ref[0])
            fail($sformatf("zeroing ends with more than 0.01 clock of 1 V on C_int with %.0f Ohm", ron_reset));

        // reset at power-up
        #20 rst_n = 1'b0;
        repeat (3) @(negedge clk);
        #40 rst_n = 1'b1;

        // convert codes across the range
        for (int k = 0; k < 32; k++) convert_count(1 + (k * 97) % 254, "in range");
        convert_count(254, "in range");
        convert_count(255, "top code");
        convert_count(0, "code 0 in range");

        // go under range, then back in range
        convert(0.9, "under range");
        convert_count(100, "after under range");
        convert(0.0, "VIN at ground");
        convert_count(3, "after under range");
        convert(0.0, "VIN at ground");
        convert_count(0, "code 0 after under range");

        // go over range, then back in range
        convert(1.8, "VIN at 1.8 V");
        convert_count(200, "after over range");
        convert_clocks(256.0, "just over range");
        convert_count(255, "top code after over range");

        // drop en within INTEGRATE
        convert_count(60, "en low from clock 150");
        wait_tick(150);
        pause(10);
        convert_count(61, "after en low");

        // drop en across the end of a frame
        convert_count(200, "en low from clock 450");
        wait_tick(450);
        pause(200);
        convert_count(201, "after en low");

        // drop en while valid is high
        convert_count(17, "before en low at clock 0");
        wait_tick(0);
        pause(5);
        convert_count(18, "after en low");

        // reset in DEINTEGRATE after an over-range frame
        convert(1.8, "VIN at 1.8 V");
        convert_count(150, "rst_n low at clock 350");
        wait_tick(350);
        pulse_reset();
        convert_count(151, "after rst_n");
        convert_count(5, "in range");

        // reset in INTEGRATE after an under-range frame
        convert(0.0, "VIN at ground");
        convert_count(90, "rst_n low at clock 100");
        wait_tick(100);
        pulse_reset();
        convert_count(91, "after rst_n");

        // chop mode: the first frame stands alone, then ties both ways and odd differences
        wait_tick(1);
        chop = 1'b1;
        convert_count(50, "first in chop mode");
        convert_count(50, "pair of equal counts");
        convert_count(51, "high one above low, tie toward low");
        convert_count(52, "low one above high, tie toward low");
        convert_count(55, "high three above low");
        convert_count(58, "low three above high");

        // one frame clamps with a difference known, then both, then the other end
        convert(1.8, "high over range after a difference of -3");
        convert(1.8, "both over range");
        convert_count(254, "high in range after low over range");
        convert_count(250, "pair near the top");
        convert_count(255, "high at the top code");
        convert(1.8, "low over range after a positive difference");
        convert(0.0, "high under range");
        convert_count(0, "low at count 0 after high under range");
        convert_count(0, "high at count 0");
        convert_count(3, "low at count 3");
        convert(0.0, "high under range after a difference of -3");
        convert_count(0, "low at count 0, result below 0");

        // hold VIN near each end for four frames, where a chopped offset clamps one state only,
        // after a pair on one VIN a few codes further in, whose difference is the offset's alone
        convert_count(250, "a few codes below the top");
        convert(vin, "a few codes below the top, held");
        convert_count_in(254, 1, "near the top, count 254 with PHI_CHOP high");
        repeat (3) convert(vin, "near the top, held");
        convert_count(4, "a few codes above the bottom");
        convert(vin, "a few codes above the bottom, held");
        convert_count_in(1, 0, "near the bottom, count 1 with PHI_CHOP low");
        repeat (3) convert(vin, "near the bottom, held");

        // drop en in INTEGRATE, then a clamp before any pair has been seen
        convert_count(120, "en low from clock 200 in chop mode");
        wait_tick(200);
        pause(10);
        convert_count(121, "first after en low in chop mode");
        convert(1.8, "low over range with no difference seen");
        convert_count(122, "high after a pair without a difference");
        convert_count(122, "low, first difference after en low");

        // reset in DEINTEGRATE in chop mode
        convert_count(180, "rst_n low at clock 400 in chop mode");
        wait_tick(400);
        pulse_reset();
        convert_count(181, "first after rst_n in chop mode");
        convert_count(183, "pair after rst_n");

        // leave chop mode and come back
        wait_tick(1);
        chop = 1'b0;
        convert_count(70, "first without chop");
        convert_count(71, "own code without chop");
        wait_tick(1);
        chop = 1'b1;
        convert_count(90, "first after chop mode returns");
        convert_count(93, "pair after chop mode returns");

        // let the last frame end
        wait_tick(1);
        $display("logic_tb: %0d frames checked", frames_checked);
        $display("failures = %0d", failures);
        $finish;
    end

    // stop a bench that hangs
    initial begin
        #(PERIOD * (LAST_TICK + 1) * 120);
        $fatal(1, "logic_tb: no end after 120 frames");
    end

endmodule
