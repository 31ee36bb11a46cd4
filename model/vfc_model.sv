`timescale 1ns / 1ps
module vfc_model (
    input  real        input_fraction,  // (VIN - VMID) / (VDD/4), 0 to 1; 0 stops the oscillator
    input  logic [4:0] trim,
    input  logic       en,              // low presets C2
    input  logic       done,            // slow compensation mode while high
    output logic       fout
);

    // parameters, from the file named by +model_params
    real vdd;
    real r1_kohm;
    real c1_fixed_pf, c1_unit_pf;
    real up_gain, up_offset_mv, down_gain, down_offset_mv;
    real hysteresis_ratio, centre_v, centre_ve_slope, centre_min_v, ve_ref_v;
    real td_up_ns, td_down_ns;
    real ota_fast_na, ota_slow_na, c2_pf;
    real ve_mid_v, ve_gain, vd_hold_v;

    localparam int COUNT = 21;
    bit [COUNT-1:0] found;

    task automatic set_parameter(input string name, input real value);
        // a case on a string compiles in Icarus 13 but never matches, so the names are compared one by one
        if (name == "vdd") begin vdd = value; found[0] = 1'b1; end
        else if (name == "r1_kohm") begin r1_kohm = value; found[1] = 1'b1; end
        else if (name == "c1_fixed_pf") begin c1_fixed_pf = value; found[2] = 1'b1; end
        else if (name == "c1_unit_pf") begin c1_unit_pf = value; found[3] = 1'b1; end
        else if (name == "up_gain") begin up_gain = value; found[4] = 1'b1; end
        else if (name == "up_offset_mv") begin up_offset_mv = value; found[5] = 1'b1; end
        else if (name == "down_gain") begin down_gain = value; found[6] = 1'b1; end
        else if (name == "down_offset_mv") begin down_offset_mv = value; found[7] = 1'b1; end
        else if (name == "hysteresis_ratio") begin hysteresis_ratio = value; found[8] = 1'b1; end
        else if (name == "centre_v") begin centre_v = value; found[9] = 1'b1; end
        else if (name == "centre_ve_slope") begin centre_ve_slope = value; found[10] = 1'b1; end
        else if (name == "ve_ref_v") begin ve_ref_v = value; found[11] = 1'b1; end
        else if (name == "td_up_ns") begin td_up_ns = value; found[12] = 1'b1; end
        else if (name == "td_down_ns") begin td_down_ns = value; found[13] = 1'b1; end
        else if (name == "ota_fast_na") begin ota_fast_na = value; found[14] = 1'b1; end
        else if (name == "ota_slow_na") begin ota_slow_na = value; found[15] = 1'b1; end
        else if (name == "c2_pf") begin c2_pf = value; found[16] = 1'b1; end
        else if (name == "ve_mid_v") begin ve_mid_v = value; found[17] = 1'b1; end
        else if (name == "ve_gain") begin ve_gain = value; found[18] = 1'b1; end
        else if (name == "vd_hold_v") begin vd_hold_v = value; found[19] = 1'b1; end
        else if (name == "centre_min_v") begin centre_min_v = value; found[20] = 1'b1; end
        else
            $fatal(1, "vfc_model: unknown parameter %0s", name);
    endtask

    task automatic read_parameters();
        string path, line, name;
        int file, fields, number;
        real value;

        if (!$value$plusargs("model_params=%s", path))
            $fatal(1, "vfc_model: no +model_params=PATH");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "vfc_model: cannot open %0s", path);
        found = '0;
        number = 0;
        while ($fgets(line, file) > 0) begin
            number = number + 1;
            fields = $sscanf(line, "%s %f", name, value);
            if (fields > 0 && name.substr(0, 0) != "#") begin
                if (fields != 2)
                    $fatal(1, "vfc_model: %0s:%0d: expected a name and a number", path, number);
                set_parameter(name, value);
            end
        end
        $fclose(file);
        if (found != {COUNT{1'b1}})
            $fatal(1, "vfc_model: %0s lacks parameters (found %b)", path, found);
    endtask

    // integrator: slope = drive / (R1 C1), drive near Vin/2
    function automatic real c1_pf(input logic [4:0] code);
        return c1_fixed_pf + c1_unit_pf * $itor(code);
    endfunction

    // V/ns
    function automatic real slope(input bit rising);
        real vin, drive;
        vin = input_fraction * vdd / 4.0;
        if (rising)
            drive = up_gain * vin / 2.0 + up_offset_mv * 1e-3;
        else
            drive = down_gain * vin / 2.0 + down_offset_mv * 1e-3;
        if (input_fraction <= 0.0 || drive <= 0.0)
            return 0.0;
        return drive / (r1_kohm * 1e3 * c1_pf(trim) * 1e-12) * 1e-9;
    endfunction

    // schmitt trigger: hysteresis VDD R5/R6 about a centre that follows VE
    // the centre flattens out at centre_min_v, where M4 is fully on
    real vd, ve;

    function automatic real threshold(input bit upper);
        real centre;
        centre = centre_v + centre_ve_slope * (ve - ve_ref_v);
        if (centre < centre_min_v)
            centre = centre_min_v;
        return upper ? centre + hysteresis_ratio * vdd / 2.0 : centre - hysteresis_ratio * vdd / 2.0;
    endfunction

    // compensation: inverting stage from VD to VE
    function automatic real stage(input real held);
        real out;
        out = ve_mid_v + ve_gain * (held - vdd / 2.0);
        if (out < 0.0)
            out = 0.0;
        if (out > vdd)
            out = vdd;
        return out;
    endfunction

    // compensation: the saturated OTA over one ramp from first to last (V) lasting span (ns)
    // it sinks from C2 while TRI is above VMID and sources while below
    bit slow;

    task automatic integrate(input real first, input real last, input real span);
        real mid, above, current;
        mid = vdd / 2.0;
        if (first >= mid && last >= mid)
            above = span;
        else if (first <= mid && last <= mid)
            above = 0.0;
        else if (last > first)
            above = span * (last - mid) / (last - first);
        else
            above = span * (first - mid) / (first - last);
        current = (slow ? ota_slow_na : ota_fast_na) * 1e-9;
        vd = vd + current / (c2_pf * 1e-12) * (span - 2.0 * above) * 1e-9;
        if (vd < 0.0)
            vd = 0.0;
        if (vd > vdd)
            vd = vdd;
        // the hold acts once done is high
        if (done && vd > vd_hold_v)
            vd = vd_hold_v;
        ve = stage(vd);
    endtask

    // C2 preset to VMID while en is low
    always @(negedge en) begin
        vd = vdd / 2.0;
        ve = stage(vd);
        slow = 1'b0;
    end

    // oscillator, one reversal an iteration
    real triangle, start, target, rate, elapsed, delay;
    bit rising;

    // one ramp: the time to the threshold in closed form, then td past it
    task automatic reverse();
        target = threshold(rising);
        delay = rising ? (target - triangle) / rate : (triangle - target) / rate;
        if (delay < 0.0)
            delay = 0.0;
        // the phase lead can make td negative
        delay = delay + (rising ? td_up_ns : td_down_ns);
        if (delay < 0.0)
            delay = 0.0;

        start = $realtime;
        #(delay);
        elapsed = $realtime - start;
        target = rising ? triangle + rate * elapsed : triangle - rate * elapsed;

        if (!en) begin
            vd = vdd / 2.0;
            ve = stage(vd);
        end else
            integrate(triangle, target, elapsed);
        triangle = target;

        rising = !rising;
        fout = rising;
        // the mode flip-flop samples done at the rising sw edge and is cleared by the preset
        if (fout && en && done)
            slow = 1'b1;
        if (!en)
            slow = 1'b0;
    endtask

    // the least input that drives a ramp; below it the ramp's offset holds the triangle still
    function automatic real least_fraction(input bit rising);
        real gain, offset, least;
        gain = rising ? up_gain : down_gain;
        offset = rising ? up_offset_mv : down_offset_mv;
        least = -offset * 1e-3 * 8.0 / (gain * vdd);
        return least > 0.0 ? least : 0.0;
    endfunction

    // zero input: the triangle stands still and the loop drives C2 until the input returns
    real least;

    task automatic halt();
        start = $realtime;
        least = least_fraction(rising);
        wait (input_fraction > least);
        if (en)
            integrate(triangle, triangle, $realtime - start);
    endtask

    initial begin
        fout = 1'b0;
        read_parameters();
        vd = vdd / 2.0;
        ve = stage(vd);
        slow = 1'b0;
        triangle = vdd / 2.0;
        rising = 1'b1;

        // continue is not used: in Verilator 5.046 a continue in a loop with a delay corrupts
        // variables written in that loop
        forever begin
            rate = slope(rising);
            if (rate <= 0.0)
                halt();
            else
                reverse();
        end
    end

endmodule
