`timescale 1ns / 1ps
module vfc_model_tb;

    real input_fraction;
    logic [4:0] trim;
    logic en, done;
    wire fout;

    vfc_model model (
        .input_fraction(input_fraction),
        .trim(trim),
        .en(en),
        .done(done),
        .fout(fout)
    );

    // rising edges in the measuring window
    real window_start, window_stop, first_edge, last_edge;
    int edges;

    always @(posedge fout) begin
        if ($realtime >= window_start && $realtime <= window_stop) begin
            if (edges == 0)
                first_edge = $realtime;
            last_edge = $realtime;
            edges = edges + 1;
        end
    end

    // plan lines, times from the start of the last point line:
    //   fraction code preset_ns done_ns start_ns stop_ns   a point from the preset
    //   step fraction code at_ns start_ns stop_ns          the same run, the input stepped at at_ns
    string path, line, kind, extra;
    int file, fields, number, code, running_code;
    real fraction, preset_ns, done_ns, at_ns, start_ns, stop_ns, origin, last_stop_ns;
    bit running;

    task automatic measure_window();
        edges = 0;
        window_start = origin + start_ns;
        window_stop = origin + stop_ns;
        #(window_stop - $realtime);

        if (edges < 2)
            $display("point %0d fraction %0.6f code %0d frequency_hz nan", number, fraction, code);
        else
            $display("point %0d fraction %0.6f code %0d frequency_hz %0.9e", number, fraction, code,
                     (edges - 1) / ((last_edge - first_edge) * 1e-9));
        number = number + 1;
        last_stop_ns = stop_ns;
    endtask

    task automatic run_point();
        origin = $realtime;
        input_fraction = fraction;
        trim = code[4:0];
        running_code = code;
        running = 1'b1;
        en = 1'b0;
        done = 1'b0;
        #(preset_ns);
        en = 1'b1;
        #(origin + done_ns - $realtime);
        done = 1'b1;
        measure_window();
    endtask

    task automatic run_step();
        #(origin + at_ns - $realtime);
        input_fraction = fraction;
        measure_window();
    endtask

    task automatic garbled();
        $fatal(1, "vfc_model_tb: %0s: garbled plan line %0s", path, line);
    endtask

    // a seventh field makes a line garbled, so that a row of another format never runs as this one
    // $sscanf in Verilator 5.046 returns -1 when the line ends before the format does, where Icarus
    // returns the count so far, so the seventh field is found by a count of exactly 7
    task automatic read_line();
        fields = $sscanf(line, "%s", kind);
        if (fields > 0) begin
            if (kind == "step") begin
                fields = $sscanf(line, "%s %f %d %f %f %f", kind, fraction, code, at_ns, start_ns, stop_ns);
                if (fields != 6 || $sscanf(line, "%s %s %s %s %s %s %s", kind, extra, extra, extra, extra, extra, extra) == 7
                    || !running || code != running_code || !(fraction > 0.0 && fraction <= 1.0)
                    || !(last_stop_ns <= at_ns && at_ns <= start_ns && start_ns < stop_ns))
                    garbled();
                run_step();
            end else begin
                fields = $sscanf(line, "%f %d %f %f %f %f", fraction, code, preset_ns, done_ns, start_ns, stop_ns);
                if (fields != 6 || $sscanf(line, "%s %s %s %s %s %s %s", kind, extra, extra, extra, extra, extra, extra) == 7
                    || code < 0 || code > 31 || !(fraction > 0.0 && fraction <= 1.0)
                    || !(preset_ns < done_ns && done_ns <= start_ns && start_ns < stop_ns))
                    garbled();
                run_point();
            end
        end
    endtask

    initial begin
        input_fraction = 0.0;
        trim = 5'd0;
        en = 1'b0;
        done = 1'b0;
        window_start = -1.0;
        window_stop = -1.0;
        edges = 0;

        if (!$value$plusargs("plan=%s", path))
            $fatal(1, "vfc_model_tb: no +plan=PATH");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "vfc_model_tb: cannot open %0s", path);

        number = 0;
        running = 1'b0;
        while ($fgets(line, file) > 0)
            read_line();
        $fclose(file);
        $display("points %0d", number);
        $finish;
    end

endmodule
