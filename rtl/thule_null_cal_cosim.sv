// ============================================================================
// thule_null_cal_cosim.sv   d_cosim wrapper of the SAR state machine
// ============================================================================

// vlnggen orders the ports of a Verilator model by its own rules, so the
// wrapper passes one input vector and one output vector. d_cosim maps the
// first node of each bracket to the most significant bit:
//   d_in  [track cmp en rst_n clk]
//   d_out [done cmp_en code6 code5 code4 code3 code2 code1 code0]
module thule_null_cal_cosim (
  input  logic [4:0] inputs,
  output logic [8:0] outputs
);

  logic       clk;
  logic       rst_n;
  logic       en;
  logic       cmp;
  logic       track;
  logic [6:0] code;
  logic       cmp_en;
  logic       done;

  assign {track, cmp, en, rst_n, clk} = inputs;
  assign outputs               = {done, cmp_en, code};

  thule_null_cal cal (
    .clk    (clk),
    .rst_n  (rst_n),
    .en     (en),
    .cmp    (cmp),
    .track  (track),
    .code   (code),
    .cmp_en (cmp_en),
    .done   (done)
  );

endmodule
