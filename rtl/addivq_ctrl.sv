// ----------------------------------------------------------------
// addivq_ctrl.sv: band thermometer, sequence select, I/Q trim
// ----------------------------------------------------------------
// Static decode: no clock, no reset.

module addivq_ctrl (
  input  logic band1,
  input  logic band0,
  input  logic seq,
  input  logic trim_n4,
  input  logic trim_n3,
  input  logic trim_n2,
  input  logic trim_n1,
  input  logic trim_n0,
  input  logic trim_r4,
  input  logic trim_r3,
  input  logic trim_r2,
  input  logic trim_r1,
  input  logic trim_r0,
  output logic t2,
  output logic t1,
  output logic t0,
  output logic tb2,
  output logic tb1,
  output logic tb0,
  output logic sel,
  output logic selb,
  output logic ti3,
  output logic ti2,
  output logic ti1,
  output logic ti0,
  output logic tq3,
  output logic tq2,
  output logic tq1,
  output logic tq0
);

  logic [2:0] t;
  logic [4:0] trim;

  // band 0, all units on, is the lowest frequency
  always_comb begin
    case ({band1, band0})
      2'd0:    t = 3'b111;
      2'd1:    t = 3'b011;
      2'd2:    t = 3'b001;
      default: t = 3'b000;
    endcase
  end

  assign {t2, t1, t0}    = t;
  assign {tb2, tb1, tb0} = ~t;

  // seq = 1: Q lags I, Q buffers pass Q direct
  assign sel  = seq;
  assign selb = ~seq;

  // trim: one code for each core sequence (design review D22)
  assign trim = seq ? {trim_n4, trim_n3, trim_n2, trim_n1, trim_n0}
                    : {trim_r4, trim_r3, trim_r2, trim_r1, trim_r0};

  // sign 0: units on the I tank; sign 1: on the Q tank
  assign {ti3, ti2, ti1, ti0} = trim[4] ? 4'b0000 : trim[3:0];
  assign {tq3, tq2, tq1, tq0} = trim[4] ? trim[3:0] : 4'b0000;

endmodule
