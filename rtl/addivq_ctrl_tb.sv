// ----------------------------------------------------------------
// addivq_ctrl_tb.sv: exhaustive and power-up bench of addivq_ctrl
// ----------------------------------------------------------------
`timescale 1ns / 1ps

module addivq_ctrl_tb;

  localparam realtime SETTLE = 2.0;      // ns: the slowest need, t and tb
  localparam realtime STEP   = 0.3;      // ns between inputs becoming known
  localparam int      NOUT   = 8;

  logic band1, band0, seq;               // x until driven: the power-up
  logic t2, t1, t0, tb2, tb1, tb0, sel, selb;

  // bit 0 first
  const string NAMES[NOUT] = '{"selb", "sel", "tb0", "tb1", "tb2", "t0", "t1", "t2"};

  int failures = 0;
  logic [NOUT-1:0] unknown = '0;

  addivq_ctrl dut (.*);

  // ---- model: a shift, not the RTL's case
  function automatic logic [NOUT-1:0] model(input logic [2:0] code);
    logic [2:0] therm;
    therm = 3'b111 >> code[2:1];
    return {therm, ~therm, code[0], ~code[0]};
  endfunction

  function automatic logic [NOUT-1:0] outputs();
    return {t2, t1, t0, tb2, tb1, tb0, sel, selb};
  endfunction

  task automatic compare(input logic [2:0] code, input string phase);
    logic [NOUT-1:0] got, want;
    got  = outputs();
    want = model(code);
    for (int i = 0; i < NOUT; i++)
      if (got[i] !== want[i]) begin
        failures++;
        $display("mismatch %s: band %0d seq %0d: %s is %b, model %b",
                 phase, code[2:1], code[0], NAMES[i], got[i], want[i]);
      end
  endtask

  // inputs x, then known one at a time in a rotating order
  task automatic power_up(input logic [2:0] code, input int order);
    logic [NOUT-1:0] got;
    {band1, band0, seq} = 'x;
    #(SETTLE);
    for (int k = 0; k < 3; k++) begin
      #(STEP);
      case ((k + order) % 3)
        0: band1 = code[2];
        1: band0 = code[1];
        default: seq = code[0];
      endcase
    end
    #(SETTLE);
    got = outputs();
    for (int i = 0; i < NOUT; i++)
      if ($isunknown(got[i])) unknown[i] = 1'b1;
    compare(code, "power-up");
  endtask

  initial begin
    // ---- power-up from time zero
    power_up(3'd7, 0);   // band 3: the default branch

    // ---- every input code
    for (int code = 0; code < 8; code++) begin
      {band1, band0, seq} = code[2:0];
      #(SETTLE);
      compare(code[2:0], "exhaustive");
    end

    // ---- a power-up into every code
    for (int code = 0; code < 8; code++) power_up(code[2:0], code);

    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", $countones(unknown));
    $display("bench complete");
    $finish;
  end

endmodule
