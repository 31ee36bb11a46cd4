`timescale 1ns / 1ps

// ngspice's vlnggen reorders separate ports, so the bridge sees one vector each way
module vfc_calibration_cosim (
    input  logic [2:0] in,
    output logic [6:0] out
);

  logic [4:0] trim;
  logic       sel;
  logic       done;

  vfc_calibration calibration (
      .clk (in[2]),
      .en  (in[1]),
      .fout(in[0]),
      .trim(trim),
      .sel (sel),
      .done(done)
  );

  assign out = {trim, sel, done};

endmodule
