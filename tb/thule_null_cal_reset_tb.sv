// ============================================================================
// thule_null_cal_reset_tb.sv   reset of the state machine from unknown state
// ============================================================================

`timescale 1ns / 1ps

module thule_null_cal_reset_tb;

  localparam real Period        = 250.0;
  localparam real ComparatorLag = 5.0;
  localparam int  SyncEdges     = 2;
  localparam int  DoneClocks    = 60;
  localparam int  MarginClocks  = 8;

  // Ideal front end, -5.2 uA gives sign 0 and magnitude 20
  localparam real Zt          = 20.0e3;
  localparam real Lsb         = 0.25e-6;
  localparam real TestCurrent = -5.2e-6;

  // --------------------------------------------------------------------------
  // Device under test
  // --------------------------------------------------------------------------

  // Nothing here or in the design has an initial value, apart from the clock.
  logic       clk;
  logic       rst_n;
  logic       en;
  logic       cmp;
  logic       track;
  logic [6:0] code;
  logic       cmp_en;
  logic       done;

  thule_null_cal dut (
    .clk    (clk),
    .rst_n  (rst_n),
    .en     (en),
    .cmp    (cmp),
    .track  (track),
    .code   (code),
    .cmp_en (cmp_en),
    .done   (done)
  );

  initial begin
    clk = 1'b0;
    forever #(Period / 2) clk = ~clk;
  end

  // --------------------------------------------------------------------------
  // Comparator model
  // --------------------------------------------------------------------------

  function automatic logic decide(input logic [6:0] trim);
    real dac;

    if (^trim === 1'bx) return 1'bx;
    dac = Lsb * trim[5:0];
    return Zt * (TestCurrent - (trim[6] ? dac : -dac)) > 0.0;
  endfunction

  always @(posedge clk)
    if (cmp_en === 1'b1) cmp <= #(ComparatorLag) decide(code);

  // --------------------------------------------------------------------------
  // Unknown outputs and registers
  // --------------------------------------------------------------------------

  bit armed;
  int unknown_outputs;
  int unknown_registers;

  // Icarus 13 can return 1 from $isunknown of a concatenation whose bits are
  // all known. The reduction XOR, x when any bit is x or z, stands in for it.
  function automatic bit outputs_unknown();
    return ^{code, cmp_en, done} === 1'bx;
  endfunction

  function automatic bit registers_unknown();
    return ^{dut.sync, dut.count, dut.position, dut.code, dut.done, dut.cmp_en,
             dut.track_sync, dut.phase, dut.vote} === 1'bx;
  endfunction

  always @(code or cmp_en or done)
    if (armed && outputs_unknown()) begin
      unknown_outputs++;
      $display("%0.1f ns: unknown output, code %b cmp_en %b done %b", $realtime, code,
               cmp_en, done);
    end

  always @(dut.sync or dut.count or dut.position or dut.code or dut.done or dut.cmp_en
           or dut.track_sync or dut.phase or dut.vote)
    if (armed && registers_unknown()) begin
      unknown_registers++;
      $display("%0.1f ns: unknown register", $realtime);
    end

  // Held values do not wake the blocks above, so sample after every edge too.
  always @(clk)
    if (armed) begin
      #1;
      if (outputs_unknown()) begin
        unknown_outputs++;
        $display("%0.1f ns: unknown output after a clock edge", $realtime);
      end
      if (registers_unknown()) begin
        unknown_registers++;
        $display("%0.1f ns: unknown register after a clock edge", $realtime);
      end
    end

  // --------------------------------------------------------------------------
  // Done timing
  // --------------------------------------------------------------------------

  wire reset_n = rst_n & en;

  int released_edges;
  int done_edge;
  int done_timing_failures;

  always @(negedge reset_n) begin
    released_edges = 0;
    done_edge      = -1;
  end

  always @(posedge clk)
    if (reset_n === 1'b1) released_edges++;

  always @(posedge done)
    if (done_edge < 0) done_edge = released_edges;

  int releases;

  task automatic finish_calibration(input string order);
    while (released_edges < SyncEdges + DoneClocks + MarginClocks) @(posedge clk);
    #1;
    releases++;
    if (done_edge < 0 || done !== 1'b1) begin
      done_timing_failures++;
      $display("%s: done never rose", order);
    end else if (done_edge != SyncEdges + DoneClocks) begin
      done_timing_failures++;
      $display("%s: done rose %0d clocks after the synchronized release", order,
               done_edge - SyncEdges);
    end
  endtask

  // --------------------------------------------------------------------------
  // Stimulus
  // --------------------------------------------------------------------------

  task automatic at_phase(input int clocks, input real offset);
    repeat (clocks) @(posedge clk);
    #(offset);
  endtask

  // Each order of release, with track low and with track high. With track
  // high the loop runs on after done, and the next reset is asserted in a
  // low phase of clk, because it clears cmp_en at once.
  task automatic release_both(input logic level);
    track = level;
    at_phase(2, 40.0);
    en = 1'b1;
    at_phase(2, 170.0);
    rst_n = 1'b1;
    finish_calibration(level ? "en first, track high" : "en first, track low");

    at_phase(1, 190.0);
    rst_n = 1'b0;
    en    = 1'b0;
    at_phase(3, 215.0);
    rst_n = 1'b1;
    at_phase(3, 60.0);
    en = 1'b1;
    finish_calibration(level ? "rst_n first, track high" : "rst_n first, track low");

    at_phase(1, 190.0);
    rst_n = 1'b0;
    en    = 1'b0;
  endtask

  // rst_n, en and track stay unknown for the first clocks. Reset is asserted
  // 15 ns before a rising edge, and the checks start from that edge.
  initial begin
    #(2.0 * Period + 110.0);
    rst_n = 1'b0;
    en    = 1'b0;
    @(posedge clk);
    armed = 1'b1;

    release_both(1'b0);
    release_both(1'b1);

    $display("releases = %0d", releases);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("unknown_registers = %0d", unknown_registers);
    $display("done_timing_failures = %0d", done_timing_failures);
    $finish;
  end

endmodule
