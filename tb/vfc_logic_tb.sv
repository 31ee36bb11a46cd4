`timescale 1ns / 1ps

module vfc_logic_tb;

  localparam real ClockPeriod = 31.25;
  localparam real EnableTime = 1000.0;
  localparam real DoneLimit = 80000.0;
  localparam int Codes = 32;
  localparam logic [4:0] CodeReset = 5'd16;

  // a stalled measurement lasts 1024 cycles, six of them after the 4 us wait
  localparam real StoppedLimit = 200000.0;

  // count window of the reference models, over the search
  localparam real WindowStart = 5000.0;
  localparam real WindowStop = 75000.0;

  // the logic's count of each code is within one cycle of the exact one, so it may hold a code whose
  // distance from 256 exceeds the nearest code's by up to two cycles
  localparam real CountTolerance = 2.0;

  string test_case;
  string label;
  real stimulus;
  real edge_offset;
  int failures = 0;

  logic clk = 1'b0;
  logic en = 1'b0;
  logic reference_en = 1'b0;
  logic fout;
  logic model_fout;
  logic done;
  logic sel;
  logic [4:0] trim;

  always #(ClockPeriod / 2.0) clk = ~clk;

  task automatic fail(input string message);
    failures++;
    $display("FAIL %0s at %0.3f us: %0s", label, $realtime / 1000.0, message);
  endtask

  // device under test and its oscillator
  vfc_model model (
      .input_fraction(stimulus),
      .trim(trim),
      .en(en),
      .done(done),
      .fout(model_fout)
  );

  vfc_calibration dut (
      .clk (clk),
      .en  (en),
      .fout(fout),
      .trim(trim),
      .sel (sel),
      .done(done)
  );

  // fout to the logic, directly or moved next to a clock edge
  int moved_edges = 0;
  real clock_phase;

  always @(fout) begin
    if (edge_offset != 0.0 && $realtime > 0.0) begin
      clock_phase = $realtime - ClockPeriod / 2.0 - $floor(($realtime - ClockPeriod / 2.0) / ClockPeriod) * ClockPeriod;
      if (clock_phase > ClockPeriod / 2.0) clock_phase -= ClockPeriod;
      if (clock_phase < -edge_offset - 0.001 || clock_phase > edge_offset + 0.001 || clock_phase == 0.0)
        fail($sformatf("fout edge %0.3f ns from the clock edge", clock_phase));
    end
  end

  always @(model_fout) begin
    if (edge_offset == 0.0) fout = model_fout;
    else move_edge(model_fout);
  end

  // each edge is moved to edge_offset from a rising clock edge, alternately before and after it
  task automatic move_edge(input logic value);
    real now, clock_edge, target, offset;
    now = $realtime;
    offset = moved_edges % 2 == 0 ? -edge_offset : edge_offset;
    moved_edges++;
    clock_edge = ClockPeriod / 2.0 + $ceil((now - ClockPeriod / 2.0) / ClockPeriod) * ClockPeriod;
    target = clock_edge + offset;
    if (target <= now) target += ClockPeriod;
    fork
      begin
        #(target - now);
        fout = value;
      end
    join_none
  endtask

  // one reference model at each code, timed over the search
  logic [Codes-1:0] reference_fout;
  real first_edge[Codes];
  real last_edge[Codes];
  int edges[Codes];

  for (genvar code = 0; code < Codes; code++) begin : reference
    vfc_model model (
        .input_fraction(stimulus),
        .trim(5'(code)),
        .en(reference_en),
        .done(1'b0),
        .fout(reference_fout[code])
    );

    initial edges[code] = 0;

    always @(posedge reference_fout[code]) begin
      if ($realtime >= WindowStart && $realtime <= WindowStop) begin
        if (edges[code] == 0) first_edge[code] = $realtime;
        last_edge[code] = $realtime;
        edges[code]++;
      end
    end
  end

  function automatic real count_at(input int code);
    return 8.0 * (last_edge[code] - first_edge[code]) / (edges[code] - 1) / ClockPeriod;
  endfunction

  function automatic real distance(input int code);
    real count;
    count = count_at(code);
    return count > 256.0 ? count - 256.0 : 256.0 - count;
  endfunction

  task automatic check_code(input logic [4:0] held);
    int nearest;
    nearest = 0;
    for (int code = 0; code < Codes; code++) begin
      if (edges[code] < 10) begin
        fail($sformatf("reference model at code %0d gave %0d edges", code, edges[code]));
        return;
      end
      if (distance(code) < distance(nearest)) nearest = code;
    end
    $display("%0s: held code %0d (count %0.2f), nearest code %0d (count %0.2f)", label, held,
             count_at(int'(held)), nearest, count_at(nearest));
    if (distance(int'(held)) > distance(nearest) + CountTolerance)
      fail($sformatf("held code %0d, nearest to 256 is code %0d", held, nearest));
  endtask

  // sel is high and done low for exactly as long as the search runs
  always @(posedge clk) begin
    if (sel === done) fail($sformatf("sel %b with done %b", sel, done));
  end

  task automatic check_reset();
    if (done !== 1'b0 || sel !== 1'b1 || trim !== CodeReset)
      fail($sformatf("with EN low: done %b, sel %b, trim %0d", done, sel, trim));
  endtask

  // waits for done and checks the held code stays put
  task automatic await_done(input real start, input real limit, output logic [4:0] held);
    while (done !== 1'b1 && $realtime < start + limit) @(posedge clk);
    if (done !== 1'b1) begin
      fail($sformatf("no done within %0.1f us of EN", limit / 1000.0));
      held = trim;
      return;
    end
    $display("%0s: done %0.2f us after EN", label, ($realtime - start) / 1000.0);
    held = trim;
    repeat (640) begin
      @(posedge clk);
      if (done !== 1'b1 || trim !== held) begin
        fail($sformatf("after done: done %b, trim %0d, held %0d", done, trim, held));
        break;
      end
    end
  endtask

  task automatic await_window();
    if ($realtime < WindowStop + 100.0) #(WindowStop + 100.0 - $realtime);
  endtask

  logic [4:0] held;
  real restart;

  initial begin
    if (!$value$plusargs("case=%s", test_case)) $fatal(1, "no +case=NAME");
    if (!$value$plusargs("input=%f", stimulus)) stimulus = 1.0;
    if (test_case == "stopped") stimulus = 0.0;
    if (!$value$plusargs("edge_offset=%f", edge_offset)) edge_offset = 0.0;
    label = edge_offset == 0.0 ? test_case : $sformatf("%0s, fout %0.2f ns from clk", test_case, edge_offset);

    #(EnableTime / 2.0);
    check_reset();
    #(EnableTime / 2.0);
    en = 1'b1;
    reference_en = 1'b1;

    case (test_case)
      "search": begin
        await_done(EnableTime, DoneLimit, held);
        await_window();
        check_code(held);
      end

      // EN falls mid-search and rises again 2 us later
      "restart": begin
        #29000.0;
        if (done !== 1'b0) fail("search over before EN falls");
        en = 1'b0;
        #1.0;
        check_reset();
        #1999.0;
        check_reset();
        restart = $realtime;
        en = 1'b1;
        await_done(restart, DoneLimit, held);
        await_window();
        check_code(held);
      end

      // no edge at all reads as too slow at every step, so the search ends at code 0
      "stopped": begin
        await_done(EnableTime, StoppedLimit, held);
        if (held !== 5'd0) fail($sformatf("held code %0d with the oscillator stopped", held));
        if (moved_edges != 0 || reference_fout !== '0) fail("the oscillator ran at input 0");
      end

      default: $fatal(1, "unknown case %0s", test_case);
    endcase

    if (edge_offset != 0.0 && moved_edges < 100) fail($sformatf("only %0d edges were moved", moved_edges));
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
