module vfc_calibration (
    input  logic       clk,
    input  logic       en,
    input  logic       fout,
    output logic [4:0] trim,
    output logic       sel,
    output logic       done
);

  localparam int unsigned CountWidth = 10;
  localparam logic [CountWidth-1:0] Target = 10'd256;
  localparam logic [CountWidth-1:0] CountMax = '1;
  localparam logic [4:0] CodeMid = 5'd16;
  localparam logic [4:0] CodeMax = 5'd31;

  // the 4 us wait and the rise index that closes eight counted periods
  localparam logic [6:0] WaitLast = 7'd127;
  localparam logic [3:0] RiseLast = 4'd9;

  typedef enum logic [1:0] {
    Wait,
    Measure,
    Hold
  } state_t;

  // reset synchroniser
  logic [1:0] reset_sync;
  logic       rst_n;

  always_ff @(posedge clk or negedge en) begin
    if (!en) reset_sync <= 2'b00;
    else reset_sync <= {reset_sync[0], 1'b1};
  end

  assign rst_n = reset_sync[1];

  // fout synchroniser and rise detector
  logic [2:0] fout_sync;
  logic       rise;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) fout_sync <= 3'b000;
    else fout_sync <= {fout_sync[1:0], fout};
  end

  assign rise = fout_sync[1] & ~fout_sync[2];

  // sequencer
  state_t                  state;
  logic   [           6:0] wait_count;
  logic   [           2:0] step;
  logic   [           4:0] code;
  logic   [           3:0] rises;
  logic   [CountWidth-1:0] count;
  logic   [CountWidth-1:0] stall;
  logic   [           4:0] known_code;
  logic   [CountWidth-1:0] known_count;

  // measurement end
  logic                    period_end;
  logic                    stalled;
  logic                    measured;
  logic   [CountWidth-1:0] result;

  assign period_end = rise && rises == RiseLast;
  assign stalled    = !rise && stall == CountMax;
  assign measured   = state == Measure && (period_end || stalled);

  // a stopped oscillator reads as the slowest count, so its code is treated as too high
  always_comb begin
    if (stalled) result = CountMax;
    else if (count == CountMax) result = CountMax;
    else result = count + 1'b1;
  end

  // SAR decision and neighbour choice
  logic [           4:0] bit_mask;
  logic [           4:0] sar_code;
  logic [           4:0] neighbour;
  logic [CountWidth-1:0] distance_new;
  logic [CountWidth-1:0] distance_known;
  logic                  new_is_lower;
  logic [           4:0] chosen;

  assign bit_mask = 5'b10000 >> step;
  assign sar_code = result > Target ? code & ~bit_mask : code;

  always_comb begin
    if (sar_code != code) neighbour = sar_code;
    else if (sar_code == CodeMax) neighbour = CodeMax;
    else neighbour = sar_code + 1'b1;
  end

  assign distance_new   = result > Target ? result - Target : Target - result;
  assign distance_known = known_count > Target ? known_count - Target : Target - known_count;
  assign new_is_lower   = code < known_code;

  always_comb begin
    if (distance_new < distance_known) chosen = code;
    else if (distance_known < distance_new) chosen = known_code;
    else if (new_is_lower) chosen = code;
    else chosen = known_code;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state       <= Wait;
      wait_count  <= '0;
      step        <= '0;
      code        <= CodeMid;
      rises       <= '0;
      count       <= '0;
      stall       <= '0;
      known_code  <= CodeMid;
      known_count <= '0;
    end else begin
      case (state)
        Wait: begin
          wait_count <= wait_count + 1'b1;
          if (wait_count == WaitLast) state <= Measure;
        end

        Measure: begin
          if (rise) begin
            rises <= rises + 1'b1;
            stall <= '0;
          end else if (stall != CountMax) begin
            stall <= stall + 1'b1;
          end

          if (rises >= 4'd2 && count != CountMax) count <= count + 1'b1;

          if (measured) begin
            rises <= '0;
            count <= '0;
            stall <= '0;
            step  <= step + 1'b1;

            if (step < 3'd4) begin
              code <= sar_code | (bit_mask >> 1);
            end else if (step == 3'd4) begin
              known_code  <= code;
              known_count <= result;
              code        <= neighbour;
            end else begin
              code  <= chosen;
              state <= Hold;
            end
          end
        end

        default: state <= Hold;
      endcase
    end
  end

  assign trim = code;
  assign sel  = state != Hold;
  assign done = state == Hold;

endmodule
