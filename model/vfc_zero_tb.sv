`timescale 1ns / 1ps
module vfc_zero_tb;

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

    // half scale in the fast mode, done, 200 us at zero input, then half scale again
    int code;
    real settled_hz, returned_hz, first_edge_ns;

    initial begin
        if (!$value$plusargs("code=%d", code))
            $fatal(1, "vfc_zero_tb: no +code=N");
        trim = code[4:0];
        input_fraction = 0.5;
        en = 1'b0;
        done = 1'b0;
        window_start = -1.0;
        window_stop = -1.0;
        edges = 0;

        #1000;
        en = 1'b1;
        #39000;
        done = 1'b1;
        #20000;
        measure(10000.0, settled_hz);

        input_fraction = 0.0;
        #200000;
        input_fraction = 0.5;
        first_edge_ns = $realtime;
        @(fout);
        first_edge_ns = $realtime - first_edge_ns;
        #18000;
        measure(10000.0, returned_hz);
        $display("first_edge_us %0.4f settled_hz %0.6e returned_hz %0.6e", first_edge_ns / 1000.0, settled_hz, returned_hz);
        $finish;
    end

endmodule
