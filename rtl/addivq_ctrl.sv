// ----------------------------------------------------------------
// addivq_ctrl.sv: band thermometer and sequence select
// ----------------------------------------------------------------
// Static decode: no clock, no reset.

module addivq_ctrl (
  input  logic band1,
  input  logic band0,
  input  logic seq,
  output logic t2,
  output logic t1,
  output logic t0,
  output logic tb2,
  output logic tb1,
  output logic tb0,
  output logic sel,
  output logic selb
);

  logic [2:0] t;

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

endmodule
