// oleslope analog model
`timescale 1ns / 1ps

module oleslope_analog_model (
    input  real  vin,
    input  real  vcm,
    input  real  vrefn,
    input  logic clk,
    input  logic phi_rst,
    input  logic phi_mid,
    input  logic phi_in,
    input  logic phi_ref,
    input  logic phi_cz,
    input  logic phi_stb,
    input  logic phi_chop,
    output logic cmp
);

    localparam int TABLE_SIZE = 512;

    // phi_mid only holds M at VCM, which the leakage figure already assumes, so no
    // equation below reads it.

    // parameters from the block simulations at one corner
    real r_int;                    // R_int at the corner's temperature (Ohm)
    real c_int;                    // C_int (F)
    real ron_ref;                  // S_ref at VREFN (Ohm)
    real ron_reset;                // S_rst1 and S_rst2 in series at VCM (Ohm)
    real r_int_delay;              // delay of R_int's current at INN behind a step at X (ns)
    real leak_inn[2];              // current into INN from every device on it, by chopper state (A)
    real reset_step[2];            // voltage that RESET leaves on C_int as it ends, by chopper state (V)
    real cmp_offset;               // comparator threshold OUT - INN after zeroing on tied inputs (V)
    real cmp_drift;                // change of that threshold with time since zeroing ended (V/s)
    real cmp_delay;                // comparator decision delay (ns)
    real ota_out[2][TABLE_SIZE];   // OTA static transfer by chopper state: OUT ...
    real ota_vd[2][TABLE_SIZE];    // ... and the INP - INN that holds it (V)
    real ota_sum[2][TABLE_SIZE];   // OUT + vd, rising
    int  ota_points[2];
    int  segment[2] = '{0, 0};
    real chopped_offset = 0.0;     // stated offset of the pair and mirror, sign set by the chopper (V)
    real ron_vin[TABLE_SIZE];      // S_in on resistance over VIN
    real ron_in[TABLE_SIZE];
    int  ron_points;

    // state: voltage on C_int, top plate INN less bottom plate OUT
    real v_cap = 0.0;
    real inn;
    real out;
    real ron_in_now;
    real vin_seen = -1.0;
    realtime last_update = 0;
    logic in_closed = 1'b0;
    logic ref_closed = 1'b0;
    logic rst_closed = 1'b1;
    logic was_high = 1'b0;
    int  chop = 0;

    // comparator's stored zero: OUT - INN when zeroing ended, and when that was
    logic zeroing = 1'b0;
    real zero_input = 0.0;
    realtime zero_end = 0;

    // read one parameter file of "name value ..." lines
    initial begin : load
        string path;
        reg [8*32-1:0] name;
        int fd, code;
        real first, second;
        int seen_r, seen_c, seen_ref, seen_reset, seen_leak, seen_leak_chop, seen_step, seen_step_chop, seen_offset, seen_drift;
        int seen_delay, seen_line, state;

        if (!$value$plusargs("model_params=%s", path)) $fatal(1, "model: no +model_params=FILE");
        if ($value$plusargs("chopped_offset_mv=%f", chopped_offset)) chopped_offset = chopped_offset * 1e-3;
        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "model: cannot open %s", path);
        ota_points = '{0, 0};
        ron_points = 0;
        seen_r = 0; seen_c = 0; seen_ref = 0; seen_reset = 0; seen_line = 0; seen_leak = 0;
        seen_leak_chop = 0; seen_step = 0; seen_step_chop = 0; seen_offset = 0; seen_drift = 0; seen_delay = 0;
        code = $fscanf(fd, "%s", name);
        while (code == 1) begin
            case (name)
                "r_int_ohm":         begin code = $fscanf(fd, "%f", r_int); seen_r = 1; end
                "c_int_f":           begin code = $fscanf(fd, "%f", c_int); seen_c = 1; end
                "ron_ref_ohm":       begin code = $fscanf(fd, "%f", ron_ref); seen_ref = 1; end
                "ron_reset_ohm":     begin code = $fscanf(fd, "%f", ron_reset); seen_reset = 1; end
                "r_int_delay_ns":    begin code = $fscanf(fd, "%f", r_int_delay); seen_line = 1; end
                "leak_inn_a":        begin code = $fscanf(fd, "%f", leak_inn[0]); seen_leak = 1; end
                "leak_inn_chop_a":   begin code = $fscanf(fd, "%f", leak_inn[1]); seen_leak_chop = 1; end
                "reset_step_v":      begin code = $fscanf(fd, "%f", reset_step[0]); seen_step = 1; end
                "reset_step_chop_v": begin code = $fscanf(fd, "%f", reset_step[1]); seen_step_chop = 1; end
                "cmp_offset_v":      begin code = $fscanf(fd, "%f", cmp_offset); seen_offset = 1; end
                "cmp_drift_v_per_s": begin code = $fscanf(fd, "%f", cmp_drift); seen_drift = 1; end
                "cmp_delay_ns":      begin code = $fscanf(fd, "%f", cmp_delay); seen_delay = 1; end
                "ota_point", "ota_chop_point": begin
                    state = (name == "ota_chop_point");
                    if (ota_points[state] == TABLE_SIZE) $fatal(1, "model: too many %0s lines", name);
                    code = $fscanf(fd, "%f %f", first, second) - 1;
                    ota_out[state][ota_points[state]] = first;
                    ota_vd[state][ota_points[state]] = second;
                    ota_points[state]++;
                end
                "ron_in_point": begin
                    if (ron_points == TABLE_SIZE) $fatal(1, "model: too many ron_in_point lines");
                    code = $fscanf(fd, "%f %f", first, second) - 1;
                    ron_vin[ron_points] = first;
                    ron_in[ron_points] = second;
                    ron_points++;
                end
                default: $fatal(1, "model: unknown parameter %0s in %s", name, path);
            endcase
            if (code != 1) $fatal(1, "model: bad value for %0s in %s", name, path);
            code = $fscanf(fd, "%s", name);
        end
        $fclose(fd);

        if (!(seen_r && seen_c && seen_ref && seen_reset && seen_line && seen_leak && seen_leak_chop && seen_step
              && seen_step_chop && seen_offset && seen_drift && seen_delay))
            $fatal(1, "model: %s lacks a parameter", path);
        if (ota_points[0] < 2 || ota_points[1] < 2 || ron_points < 2)
            $fatal(1, "model: %s lacks an OTA table or the S_in table", path);
        if (r_int <= 0 || c_int <= 0 || cmp_delay < 0 || r_int_delay < 0)
            $fatal(1, "model: %s has a non-physical value", path);
        for (int s = 0; s < 2; s++) begin
            for (int k = 1; k < ota_points[s]; k++)
                if (ota_out[s][k] <= ota_out[s][k-1] || ota_vd[s][k] < ota_vd[s][k-1])
                    $fatal(1, "model: OTA table %0d is not rising at point %0d", s, k);
            for (int k = 0; k < ota_points[s]; k++) ota_sum[s][k] = ota_out[s][k] + ota_vd[s][k];
        end
        for (int k = 1; k < ron_points; k++)
            if (ron_vin[k] <= ron_vin[k-1]) $fatal(1, "model: S_in table is not rising at point %0d", k);
    end

    // S_in resistance at VIN, held at the table's ends
    function real ron_at(real v);
        int k;
        if (v <= ron_vin[0]) return ron_in[0];
        if (v >= ron_vin[ron_points-1]) return ron_in[ron_points-1];
        k = 1;
        while (ron_vin[k] < v) k++;
        return ron_in[k-1] + (ron_in[k] - ron_in[k-1]) * (v - ron_vin[k-1]) / (ron_vin[k] - ron_vin[k-1]);
    endfunction

    // offset that a stated mismatch of the pair and mirror adds to INN in this chopper state
    function real offset_now();
        return chop ? -chopped_offset : chopped_offset;
    endfunction

    // solve OUT from INN = VCM - vd(OUT) - offset and OUT = INN - v_cap, on the chopper state's table
    // OUT + vd(OUT) rises with OUT, so the segment that holds the solution is walked to
    // from the last one. Beyond the table's ends OUT stays at the end and INN follows C_int.
    task settle();
        real target, fraction;
        int last, k;
        target = vcm - offset_now() - v_cap;
        last = ota_points[chop] - 1;
        k = segment[chop];
        if (target <= ota_sum[chop][0]) begin
            out = ota_out[chop][0];
            inn = out + v_cap;
        end else if (target >= ota_sum[chop][last]) begin
            out = ota_out[chop][last];
            inn = out + v_cap;
        end else begin
            while (target < ota_sum[chop][k]) k--;
            while (target > ota_sum[chop][k+1]) k++;
            fraction = (target - ota_sum[chop][k]) / (ota_sum[chop][k+1] - ota_sum[chop][k]);
            out = ota_out[chop][k] + fraction * (ota_out[chop][k+1] - ota_out[chop][k]);
            inn = vcm - offset_now() - (ota_vd[chop][k] + fraction * (ota_vd[chop][k+1] - ota_vd[chop][k]));
            segment[chop] = k;
        end
    endtask

    // comparator threshold at this moment, from the zero it stored and its drift since
    function real threshold();
        return cmp_offset + zero_input + cmp_drift * ($realtime - zero_end) * 1e-9;
    endfunction

    // current through R_int into INN with the switches as they are
    function real line_current();
        if (in_closed && vin != vin_seen) begin
            ron_in_now = ron_at(vin);
            vin_seen = vin;
        end
        if (in_closed) return (vin - inn) / (r_int + ron_in_now);
        if (ref_closed) return (vrefn - inn) / (r_int + ron_ref);
        return 0.0;
    endfunction

    // integrate C_int over the time since the last event
    task advance();
        real dt;
        dt = ($realtime - last_update) * 1e-9;
        last_update = $realtime;
        if (dt > 0) begin
            if (rst_closed) v_cap = v_cap * $exp(-dt / (ron_reset * c_int));
            else v_cap = v_cap + (line_current() + leak_inn[chop]) * dt / c_int;
            settle();
        end
    endtask

    // take a switch change
    // R_int's current follows a step at X late by r_int_delay, so the charge that the
    // old current still carries in that time goes onto C_int at the change.
    task switch_change();
        real previous;
        previous = line_current();
        in_closed = phi_in;
        ref_closed = phi_ref;
        v_cap = v_cap + (previous - line_current()) * r_int_delay * 1e-9 / c_int;
        if (rst_closed && !phi_rst) v_cap = v_cap + reset_step[chop];
        rst_closed = phi_rst;
        settle();
    endtask

    // advance on every clock edge and phase change, then take the change
    always @(clk or phi_rst or phi_in or phi_ref or phi_cz or phi_chop) begin
        advance();
        if (phi_in !== in_closed || phi_ref !== ref_closed || phi_rst !== rst_closed) switch_change();

        // flip the OTA's offset with the chopper
        if ((phi_chop === 1'b1) != (chop == 1)) begin
            chop = (phi_chop === 1'b1);
            settle();
        end

        // store OUT - INN as zeroing ends, so its own offset drops out
        if (phi_cz === 1'b1) zeroing = 1'b1;
        if (zeroing && phi_cz !== 1'b1) begin
            zeroing = 1'b0;
            zero_input = out - inn;
            zero_end = $realtime;
        end

        // strobe on the falling clock edge while PHI_STB is high, OUT against INN
        // A strobe during zeroing gives X, because the latch then sees equal inputs and
        // nothing decides it.
        if (was_high && !clk && phi_stb === 1'b1) begin
            if (zeroing) cmp <= #(cmp_delay) 1'bx;
            else cmp <= #(cmp_delay) (out - inn > threshold());
        end
        was_high = clk;
    end

endmodule
