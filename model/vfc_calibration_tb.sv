`timescale 1ns / 1ps
module vfc_calibration_tb;

    logic clk, en, fout, sel, done;
    logic [4:0] trim;
    real input_fraction, signal_fraction;

    vfc_calibration calibration (
        .clk(clk),
        .en(en),
        .fout(fout),
        .trim(trim),
        .sel(sel),
        .done(done)
    );

    vfc_model model (
        .input_fraction(input_fraction),
        .trim(trim),
        .en(en),
        .done(done),
        .fout(fout)
    );

    // 32 MHz
    initial clk = 1'b0;
    always #15.625 clk = !clk;

    // the input select: VFS while calibrating, then VIN
    always @(sel or signal_fraction)
        input_fraction = sel ? 1.0 : signal_fraction;

    // rising edges in a window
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

    task automatic measure(input real span, output real frequency);
        edges = 0;
        window_start = $realtime;
        window_stop = $realtime + span;
        #(span);
        frequency = edges < 2 ? 0.0 : (edges - 1) / ((last_edge - first_edge) * 1e-9);
    endtask

    real done_time, full, half;

    initial begin
        en = 1'b0;
        signal_fraction = 1.0;
        window_start = -1.0;
        window_stop = -1.0;
        edges = 0;

        #2000;
        en = 1'b1;
        while (!done && $realtime < 202000.0)
            @(posedge clk);
        if (!done)
            $fatal(1, "vfc_calibration_tb: no done by 200 us after enable");
        done_time = $realtime - 2000.0;

        // full scale 10 us after done, then half scale
        #10000;
        measure(10000.0, full);
        signal_fraction = 0.5;
        #10000;
        measure(10000.0, half);
        $display("done_us %0.4f code %0d fs_hz %0.6e mid_hz %0.6e", done_time / 1000.0, trim, full, half);
        $finish;
    end

endmodule
