`timescale 1ns / 1ps

module vfc_calibration_reset_tb;

  localparam int Bits = 7;

  logic clk = 1'b0;
  logic en = 1'b0;
  logic fout = 1'b0;
  wire [4:0] trim;
  wire sel;
  wire done;

  vfc_calibration dut (
      .clk (clk),
      .en  (en),
      .fout(fout),
      .trim(trim),
      .sel (sel),
      .done(done)
  );

  always #15.625 clk = ~clk;

  wire [Bits-1:0] outputs = {trim, sel, done};

  // bits that ever held a 0 or a 1
  logic [Bits-1:0] driven = '0;

  always @(outputs) begin
    for (int i = 0; i < Bits; i++) if (outputs[i] === 1'b0 || outputs[i] === 1'b1) driven[i] = 1'b1;
  end

  logic [Bits-1:0] unknown = '0;
  logic [Bits-1:0] failed;
  int total = 0;

  task automatic check(input string when);
    for (int i = 0; i < Bits; i++) begin
      if (outputs[i] === 1'b0 || outputs[i] === 1'b1) driven[i] = 1'b1;
      else begin
        unknown[i] = 1'b1;
        $display("output bit %0d is %b %s", i, outputs[i], when);
      end
    end
  endtask

  initial begin
    // EN low with the clock running
    repeat (8) @(posedge clk);
    #1 check("with EN low");

    // after release, the logic waits 4 us before it changes the trim
    en = 1'b1;
    repeat (8) @(posedge clk);
    #1 check("8 cycles after EN");

    repeat (64) @(posedge clk);
    #1 check("72 cycles after EN");

    // reset again in the middle of the wait
    en = 1'b0;
    #1 check("just after EN falls");
    repeat (4) @(posedge clk);
    #1 check("with EN low again");

    // counted by hand, since Icarus widens the argument of $countones
    failed = unknown | ~driven;
    for (int i = 0; i < Bits; i++) total += failed[i];
    $display("unknown_outputs = %0d", total);
    $finish;
  end

endmodule
