// ============================================================================
// thule_null_cal_tb.sv      self-checking bench of the SAR state machine
// ============================================================================

`timescale 1ns / 1ps

module thule_null_cal_tb;

  localparam real Period        = 250.0;
  localparam real ComparatorLag = 5.0;
  localparam int  SyncEdges     = 2;
  localparam int  DoneClocks    = 60;
  localparam int  Decisions     = 7;
  localparam int  MarginClocks  = 8;

  // --------------------------------------------------------------------------
  // Device under test
  // --------------------------------------------------------------------------

  logic       clk = 1'b0;
  logic       rst_n;
  logic       en;
  logic       cmp;
  logic [6:0] code;
  logic       cmp_en;
  logic       done;

  thule_null_cal dut (
    .clk    (clk),
    .rst_n  (rst_n),
    .en     (en),
    .cmp    (cmp),
    .code   (code),
    .cmp_en (cmp_en),
    .done   (done)
  );

  always #(Period / 2) clk = ~clk;

  // --------------------------------------------------------------------------
  // Case file
  // --------------------------------------------------------------------------

  real zt;
  real output_offset;
  real comparator_offset;
  real bit_current [6];
  real case_current [$];
  int  case_sign [$];
  int  case_magnitude [$];

  task automatic read_cases(input string path);
    string line;
    string keyword;
    string extra;
    real   value;
    int    file;
    int    line_number;
    int    index;
    int    sign;
    int    magnitude;
    bit    have_zt;
    bit    have_offset;
    bit    have_comparator_offset;
    bit    have_bit [6];

    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "cannot open the case file %s", path);

    while ($fgets(line, file)) begin
      line_number++;
      keyword = "";
      if ($sscanf(line, "%s", keyword) < 1 || keyword.substr(0, 0) == "#") continue;

      if (keyword == "zt" || keyword == "offset" || keyword == "cmp_offset") begin
        if ($sscanf(line, "%s %f %s", keyword, value, extra) != 2)
          $fatal(1, "%s line %0d: no single value after %s", path, line_number, keyword);
        if (keyword == "zt") begin
          if (have_zt) $fatal(1, "%s line %0d: second zt", path, line_number);
          zt      = value;
          have_zt = 1'b1;
        end else if (keyword == "offset") begin
          if (have_offset) $fatal(1, "%s line %0d: second offset", path, line_number);
          output_offset = value;
          have_offset   = 1'b1;
        end else begin
          if (have_comparator_offset)
            $fatal(1, "%s line %0d: second cmp_offset", path, line_number);
          comparator_offset      = value;
          have_comparator_offset = 1'b1;
        end

      end else if (keyword == "bit") begin
        if ($sscanf(line, "%s %d %f %s", keyword, index, value, extra) != 3)
          $fatal(1, "%s line %0d: a bit needs its index and current", path, line_number);
        if (index < 0 || index > 5 || have_bit[index])
          $fatal(1, "%s line %0d: bit %0d out of range or repeated", path, line_number, index);
        bit_current[index] = value;
        have_bit[index]    = 1'b1;

      end else if (keyword == "case") begin
        if ($sscanf(line, "%s %f %d %d %s", keyword, value, sign, magnitude, extra) != 4)
          $fatal(1, "%s line %0d: a case needs a current, a sign and a magnitude",
                 path, line_number);
        if (sign < 0 || sign > 1 || magnitude < 0 || magnitude > 63)
          $fatal(1, "%s line %0d: sign or magnitude out of range", path, line_number);
        case_current.push_back(value);
        case_sign.push_back(sign);
        case_magnitude.push_back(magnitude);

      end else begin
        $fatal(1, "%s line %0d: cannot parse '%s'", path, line_number, keyword);
      end
    end
    $fclose(file);

    if (!have_zt || !have_offset || !have_comparator_offset)
      $fatal(1, "%s: zt, offset and cmp_offset are all needed", path);
    foreach (have_bit[k])
      if (!have_bit[k]) $fatal(1, "%s: bit %0d is missing", path, k);
    if (case_current.size() == 0) $fatal(1, "%s: no case", path);
  endtask

  // --------------------------------------------------------------------------
  // Comparator model
  // --------------------------------------------------------------------------

  real iin;

  function automatic logic decide(input logic [6:0] trim);
    real dac;
    real vout;

    if (^trim === 1'bx) return 1'bx;
    dac = 0.0;
    for (int k = 0; k < 6; k++)
      if (trim[k]) dac += bit_current[k];
    vout = zt * (iin - (trim[6] ? dac : -dac)) + output_offset;
    return vout - comparator_offset > 0.0;
  endfunction

  always @(posedge clk)
    if (cmp_en === 1'b1) cmp <= #(ComparatorLag) decide(code);

  // --------------------------------------------------------------------------
  // Monitors
  // --------------------------------------------------------------------------

  // Edges count from the release of rst_n AND en, so the bench keeps its own
  // copy of the synchronizer. The second edge after the release sets the last
  // flop, and done is due DoneClocks edges after that one.
  wire reset_n = rst_n & en;

  int released_edges;
  int enable_edges;
  int done_edge = -1;
  int cmp_en_high_changes;

  always @(negedge reset_n) begin
    released_edges = 0;
    enable_edges   = 0;
    done_edge      = -1;
  end

  always @(posedge clk) begin
    if (reset_n === 1'b1) released_edges++;
    if (cmp_en === 1'b1)  enable_edges++;
  end

  always @(posedge done)
    if (done_edge < 0) done_edge = released_edges;

  always @(cmp_en)
    if (clk === 1'b1) begin
      cmp_en_high_changes++;
      $display("%0.1f ns: cmp_en changed while clk was high", $realtime);
    end

  // --------------------------------------------------------------------------
  // Checks of one calibration
  // --------------------------------------------------------------------------

  int calibrations;
  int code_failures;
  int enable_edge_failures;
  int done_timing_failures;

  // A zero magnitude has no sign.
  function automatic bit same_code(input logic [6:0] first, input logic [6:0] second);
    if (^first === 1'bx || ^second === 1'bx) return 1'b0;
    if (first[5:0] == 6'd0 && second[5:0] == 6'd0) return 1'b1;
    return first == second;
  endfunction

  task automatic finish_calibration(input int number, output logic [6:0] result);
    logic [6:0] expected;
    int         sign;
    int         magnitude;

    while (released_edges < SyncEdges + DoneClocks + MarginClocks) @(posedge clk);
    #1;

    calibrations++;
    result    = code;
    sign      = case_sign[number];
    magnitude = case_magnitude[number];
    expected  = {sign[0], magnitude[5:0]};

    if (!same_code(result, expected)) begin
      code_failures++;
      $display("case %0d, iin %g A: code %b_%0d, expected %b_%0d", number, iin,
               result[6], result[5:0], expected[6], expected[5:0]);
    end

    if (enable_edges != Decisions) begin
      enable_edge_failures++;
      $display("case %0d: %0d edges with cmp_en high", number, enable_edges);
    end

    if (done_edge < 0 || done !== 1'b1) begin
      done_timing_failures++;
      $display("case %0d: done never rose", number);
    end else if (done_edge != SyncEdges + DoneClocks) begin
      done_timing_failures++;
      $display("case %0d: done rose %0d clocks after the synchronized release", number,
               done_edge - SyncEdges);
    end
  endtask

  // --------------------------------------------------------------------------
  // Stimulus
  // --------------------------------------------------------------------------

  // Inputs move at an offset from the rising edge that differs from case to
  // case and keeps at least 5 ns from either clock edge.
  function automatic real phase(input int number, input int salt);
    int offset;

    offset = 5 + (number * 37 + salt * 101) % 240;
    if (offset > 115 && offset < 135) offset += 25;
    return real'(offset);
  endfunction

  task automatic at_phase(input int clocks, input real offset);
    repeat (clocks) @(posedge clk);
    #(offset);
  endtask

  task automatic assert_reset(input int number);
    at_phase(1, phase(number, 0));
    rst_n = 1'b0;
    en    = 1'b0;
    iin   = case_current[number];
    at_phase(3, phase(number, 1));
  endtask

  task automatic run_case(input int number);
    logic [6:0] first;
    logic [6:0] second;

    assert_reset(number);

    case (number % 5)
      // rst_n released first
      0: begin
        rst_n = 1'b1;
        at_phase(1 + number % 4, phase(number, 2));
        en = 1'b1;
        finish_calibration(number, first);
      end

      // Both released together
      1: begin
        rst_n = 1'b1;
        en    = 1'b1;
        finish_calibration(number, first);
      end

      // en released first
      2: begin
        en = 1'b1;
        at_phase(1 + number % 3, phase(number, 2));
        rst_n = 1'b1;
        finish_calibration(number, first);
      end

      // en dropped in the search, 19 to 53 clocks after the synchronized
      // release. The drop is placed in a low phase of clk because the reset
      // clears cmp_en at once, and in a high phase that would cut a comparator
      // clock pulse short.
      3: begin
        rst_n = 1'b1;
        en    = 1'b1;
        at_phase(SyncEdges + 19 + number / 5 % 35, Period / 2 + 5.0 + number % 115);
        en = 1'b0;
        at_phase(1 + number % 3, phase(number, 3));
        en = 1'b1;
        finish_calibration(number, first);
      end

      // en dropped after done, then a second calibration
      default: begin
        rst_n = 1'b1;
        en    = 1'b1;
        finish_calibration(number, first);
        at_phase(1, phase(number, 3));
        en = 1'b0;
        at_phase(1 + number % 3, phase(number, 4));
        en = 1'b1;
        finish_calibration(number, second);
        if (!same_code(first, second)) begin
          code_failures++;
          $display("case %0d: second calibration gave %b_%0d after %b_%0d", number,
                   second[6], second[5:0], first[6], first[5:0]);
        end
      end
    endcase
  endtask

  initial begin
    string path;
    int    failures;

    rst_n = 1'b0;
    en    = 1'b0;

    if (!$value$plusargs("cases=%s", path)) $fatal(1, "no case file given (+cases=PATH)");
    read_cases(path);

    foreach (case_current[number]) run_case(number);

    failures = code_failures + enable_edge_failures + cmp_en_high_changes
             + done_timing_failures;
    $display("calibrations = %0d", calibrations);
    $display("code_failures = %0d", code_failures);
    $display("enable_edge_failures = %0d", enable_edge_failures);
    $display("cmp_en_high_changes = %0d", cmp_en_high_changes);
    $display("done_timing_failures = %0d", done_timing_failures);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
