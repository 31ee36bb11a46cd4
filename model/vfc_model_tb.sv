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

    // each plan line is: fraction code preset_ns done_ns start_ns stop_ns, times from the point's start
    string path, line;
    int file, fields, number, code;
    real fraction, preset_ns, done_ns, start_ns, stop_ns, origin;

    task automatic run_point();
        origin = $realtime;
        input_fraction = fraction;
        trim = code[4:0];
        en = 1'b0;
        done = 1'b0;
        #(preset_ns);
        en = 1'b1;
        #(origin + done_ns - $realtime);
        done = 1'b1;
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
        while ($fgets(line, file) > 0) begin
            fields = $sscanf(line, "%f %d %f %f %f %f", fraction, code, preset_ns, done_ns, start_ns, stop_ns);
            if (fields > 0) begin
                if (fields != 6 || code < 0 || code > 31 || !(preset_ns < done_ns && done_ns <= start_ns && start_ns < stop_ns))
                    $fatal(1, "vfc_model_tb: %0s: garbled plan line %0s", path, line);
                run_point();
            end
        end
        $fclose(file);
        $display("points %0d", number);
        $finish;
    end

endmodule
