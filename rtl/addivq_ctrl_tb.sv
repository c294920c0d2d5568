// ----------------------------------------------------------------
// addivq_ctrl_tb.sv: exhaustive and power-up bench of addivq_ctrl
// ----------------------------------------------------------------
`timescale 1ns / 1ps

module addivq_ctrl_tb;

  localparam realtime SETTLE = 2.0;      // ns: the slowest need, t, tb and the trim
  localparam realtime STEP   = 0.3;      // ns between inputs becoming known
  localparam int      NIN    = 13;
  localparam int      NOUT   = 16;

  // band1 band0 seq trim_n4..0 trim_r4..0, band1 the top bit
  logic [NIN-1:0] in;                    // x until driven: the power-up
  logic band1, band0, seq;
  logic trim_n4, trim_n3, trim_n2, trim_n1, trim_n0;
  logic trim_r4, trim_r3, trim_r2, trim_r1, trim_r0;
  logic t2, t1, t0, tb2, tb1, tb0, sel, selb;
  logic ti3, ti2, ti1, ti0, tq3, tq2, tq1, tq0;

  assign {band1, band0, seq, trim_n4, trim_n3, trim_n2, trim_n1, trim_n0,
          trim_r4, trim_r3, trim_r2, trim_r1, trim_r0} = in;

  // bit 0 first
  const string NAMES[NOUT] = '{"selb", "sel", "tb0", "tb1", "tb2", "t0", "t1", "t2",
                               "tq0", "tq1", "tq2", "tq3", "ti0", "ti1", "ti2", "ti3"};

  int failures = 0;
  logic [NOUT-1:0] unknown = '0;

  addivq_ctrl dut (.*);

  // ---- model: a shift and a signed value, not the RTL's case and mux
  function automatic logic [NOUT-1:0] model(input logic [NIN-1:0] code);
    logic [2:0] therm;
    logic [4:0] trim;
    int value;
    therm = 3'b111 >> code[12:11];
    trim  = code[10] ? code[9:5] : code[4:0];
    value = trim[4] ? -int'(trim[3:0]) : int'(trim[3:0]);
    return {4'(value > 0 ? value : 0), 4'(value < 0 ? -value : 0),
            therm, ~therm, code[10], ~code[10]};
  endfunction

  function automatic logic [NOUT-1:0] outputs();
    return {ti3, ti2, ti1, ti0, tq3, tq2, tq1, tq0, t2, t1, t0, tb2, tb1, tb0, sel, selb};
  endfunction

  task automatic compare(input logic [NIN-1:0] code, input string phase);
    logic [NOUT-1:0] got, want;
    got  = outputs();
    want = model(code);
    for (int i = 0; i < NOUT; i++)
      if (got[i] !== want[i]) begin
        failures++;
        $display("mismatch %s: band %0d seq %0d trim_n %b trim_r %b: %s is %b, model %b",
                 phase, code[12:11], code[10], code[9:5], code[4:0], NAMES[i], got[i], want[i]);
      end
  endtask

  // inputs x, then known one at a time in a rotating order
  task automatic power_up(input logic [NIN-1:0] code, input int order);
    logic [NOUT-1:0] got;
    int idx;
    in = 'x;
    #(SETTLE);
    for (int k = 0; k < NIN; k++) begin
      #(STEP);
      idx = NIN - 1 - (k + order) % NIN;
      in[idx] = code[idx];
    end
    #(SETTLE);
    got = outputs();
    for (int i = 0; i < NOUT; i++)
      if ($isunknown(got[i])) unknown[i] = 1'b1;
    compare(code, "power-up");
  endtask

  initial begin
    // ---- power-up from time zero
    power_up('1, 0);     // band 3: the default branch

    // ---- every input code
    for (int code = 0; code < 2 ** NIN; code++) begin
      in = code[NIN-1:0];
      #(SETTLE);
      compare(code[NIN-1:0], "exhaustive");
    end

    // ---- a power-up into every code
    for (int code = 0; code < 2 ** NIN; code++) power_up(code[NIN-1:0], code);

    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", $countones(unknown));
    $display("bench complete");
    $finish;
  end

endmodule
