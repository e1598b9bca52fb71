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
    real leak_inn;                 // current into INN through the open reset switch (A)
    real reset_step;               // voltage that RESET leaves on C_int as it ends (V)
    real cmp_offset;               // comparator threshold OUT - INN after a run of low decisions (V)
    real cmp_delay;                // comparator decision delay (ns)
    real ota_out[TABLE_SIZE];      // OTA static transfer: OUT ...
    real ota_vd[TABLE_SIZE];       // ... and the INP - INN that holds it (V)
    real ota_sum[TABLE_SIZE];      // OUT + vd, rising
    int  ota_points;
    int  segment = 0;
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

    // read one parameter file of "name value ..." lines
    initial begin : load
        string path;
        reg [8*32-1:0] name;
        int fd, code;
        real first, second;
        int seen_r, seen_c, seen_ref, seen_reset, seen_leak, seen_step, seen_offset, seen_delay, seen_line;

        if (!$value$plusargs("model_params=%s", path)) $fatal(1, "model: no +model_params=FILE");
        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "model: cannot open %s", path);
        ota_points = 0;
        ron_points = 0;
        seen_r = 0; seen_c = 0; seen_ref = 0; seen_reset = 0; seen_line = 0;
        seen_leak = 0; seen_step = 0; seen_offset = 0; seen_delay = 0;
        code = $fscanf(fd, "%s", name);
        while (code == 1) begin
            case (name)
                "r_int_ohm":         begin code = $fscanf(fd, "%f", r_int); seen_r = 1; end
                "c_int_f":           begin code = $fscanf(fd, "%f", c_int); seen_c = 1; end
                "ron_ref_ohm":       begin code = $fscanf(fd, "%f", ron_ref); seen_ref = 1; end
                "ron_reset_ohm":     begin code = $fscanf(fd, "%f", ron_reset); seen_reset = 1; end
                "r_int_delay_ns":    begin code = $fscanf(fd, "%f", r_int_delay); seen_line = 1; end
                "leak_inn_a":        begin code = $fscanf(fd, "%f", leak_inn); seen_leak = 1; end
                "reset_step_v":      begin code = $fscanf(fd, "%f", reset_step); seen_step = 1; end
                "cmp_offset_v":      begin code = $fscanf(fd, "%f", cmp_offset); seen_offset = 1; end
                "cmp_delay_ns":      begin code = $fscanf(fd, "%f", cmp_delay); seen_delay = 1; end
                "ota_point": begin
                    if (ota_points == TABLE_SIZE) $fatal(1, "model: too many ota_point lines");
                    code = $fscanf(fd, "%f %f", first, second) - 1;
                    ota_out[ota_points] = first;
                    ota_vd[ota_points] = second;
                    ota_points++;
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

        if (!(seen_r && seen_c && seen_ref && seen_reset && seen_line && seen_leak && seen_step && seen_offset && seen_delay))
            $fatal(1, "model: %s lacks a parameter", path);
        if (ota_points < 2 || ron_points < 2) $fatal(1, "model: %s lacks the OTA or S_in table", path);
        if (r_int <= 0 || c_int <= 0 || cmp_delay < 0 || r_int_delay < 0)
            $fatal(1, "model: %s has a non-physical value", path);
        for (int k = 1; k < ota_points; k++)
            if (ota_out[k] <= ota_out[k-1] || ota_vd[k] < ota_vd[k-1])
                $fatal(1, "model: OTA table is not rising at point %0d", k);
        for (int k = 0; k < ota_points; k++) ota_sum[k] = ota_out[k] + ota_vd[k];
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

    // solve OUT from INN = VCM - vd(OUT) and OUT = INN - v_cap
    // OUT + vd(OUT) rises with OUT, so the segment that holds the solution is walked to
    // from the last one. Beyond the table's ends OUT stays at the end and INN follows C_int.
    task settle();
        real target, fraction;
        target = vcm - v_cap;
        if (target <= ota_sum[0]) begin
            out = ota_out[0];
            inn = out + v_cap;
        end else if (target >= ota_sum[ota_points-1]) begin
            out = ota_out[ota_points-1];
            inn = out + v_cap;
        end else begin
            while (target < ota_sum[segment]) segment--;
            while (target > ota_sum[segment+1]) segment++;
            fraction = (target - ota_sum[segment]) / (ota_sum[segment+1] - ota_sum[segment]);
            out = ota_out[segment] + fraction * (ota_out[segment+1] - ota_out[segment]);
            inn = vcm - (ota_vd[segment] + fraction * (ota_vd[segment+1] - ota_vd[segment]));
        end
    endtask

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
            else v_cap = v_cap + (line_current() + leak_inn) * dt / c_int;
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
        if (rst_closed && !phi_rst) v_cap = v_cap + reset_step;
        rst_closed = phi_rst;
        settle();
    endtask

    // advance on every clock edge and switch change, then take the change
    always @(clk or phi_rst or phi_in or phi_ref) begin
        advance();
        if (phi_in !== in_closed || phi_ref !== ref_closed || phi_rst !== rst_closed) switch_change();

        // strobe on the falling clock edge, OUT against INN
        if (was_high && !clk) cmp <= #(cmp_delay) (out - inn > cmp_offset);
        was_high = clk;
    end

endmodule
