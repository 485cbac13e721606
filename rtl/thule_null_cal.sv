// ============================================================================
// thule_null_cal.sv         SAR state machine for the offset trim
// ============================================================================

module thule_null_cal (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       en,
  input  logic       cmp,
  input  logic       track,
  output logic [6:0] code,
  output logic       cmp_en,
  output logic       done
);

  localparam logic [5:0] DoneClock = 6'd60;

  // --------------------------------------------------------------------------
  // Reset synchronizer
  // --------------------------------------------------------------------------

  // en is part of the reset so that the search never runs on an amplifier
  // that is powered down, and dropping en restarts it.
  logic       async_rst_n;
  logic [1:0] sync;
  logic       run_n;

  assign async_rst_n = rst_n & en;

  always_ff @(posedge clk or negedge async_rst_n)
    if (!async_rst_n) sync <= 2'b00;
    else              sync <= {sync[0], 1'b1};

  assign run_n = sync[1];

  // --------------------------------------------------------------------------
  // Clock counter
  // --------------------------------------------------------------------------

  logic [5:0] count;
  logic [5:0] count_next;
  logic [2:0] position;

  always_ff @(posedge clk or negedge run_n)
    if (!run_n)                  count <= '0;
    else if (count != DoneClock) count <= count_next;

  assign count_next = count + 6'd1;

  // The comparator is clocked in the clock before each of these counts.
  function automatic logic decision(input logic [5:0] clocks);
    case (clocks)
      6'd17, 6'd23, 6'd29, 6'd35, 6'd41, 6'd47, 6'd53: return 1'b1;
      default:                                         return 1'b0;
    endcase
  endfunction

  // --------------------------------------------------------------------------
  // Track synchronizer
  // --------------------------------------------------------------------------

  // track comes from the reader's controller in another clock domain, so it
  // passes two flops as the reset does, and cmp_en never moves while clk is
  // high.
  logic [1:0] track_sync;
  logic       tracking;

  always_ff @(posedge clk or negedge run_n)
    if (!run_n) track_sync <= 2'b00;
    else        track_sync <= {track_sync[0], track};

  assign tracking = done & track_sync[1];

  // --------------------------------------------------------------------------
  // Tracking cadence and votes
  // --------------------------------------------------------------------------

  // One decision every 8 clocks while tracking, timed as in the search:
  // cmp_en rises on the falling edge in phase 0, the comparator is clocked
  // on the rising edge that ends phase 0, and its decision is read on the
  // rising edge that ends phase 1. cmp = 1 (outp above outm, the DAC takes
  // too little) is a vote up. Two votes the same way make a step; a step or
  // two opposite votes clear the votes.
  localparam logic [2:0] LaunchPhase = 3'd0;
  localparam logic [2:0] ReadPhase   = 3'd1;

  localparam logic [1:0] NoVote = 2'b00;
  localparam logic [1:0] VoteUp = 2'b01;
  localparam logic [1:0] VoteDn = 2'b10;

  logic [2:0] phase;
  logic [1:0] vote;
  logic       read;
  logic       up;
  logic       step_up;
  logic       step_down;

  always_ff @(posedge clk or negedge run_n)
    if (!run_n)         phase <= '0;
    else if (!tracking) phase <= '0;
    else                phase <= phase + 3'd1;

  assign read      = tracking && phase == ReadPhase;
  assign up        = cmp;
  assign step_up   = read && up && vote == VoteUp;
  assign step_down = read && !up && vote == VoteDn;

  always_ff @(posedge clk or negedge run_n)
    if (!run_n)                   vote <= NoVote;
    else if (!tracking)           vote <= NoVote;
    else if (read) begin
      if (vote == NoVote)         vote <= up ? VoteUp : VoteDn;
      else                        vote <= NoVote;
    end

  // --------------------------------------------------------------------------
  // Successive approximation, then tracking steps
  // --------------------------------------------------------------------------

  // position 6 is the sign, then the magnitude bits from 5 down to 0. After
  // done a step moves the signed code (2 code6 - 1) x code[5:0] by one: away
  // from zero on its own sign, towards zero against it, and across zero to
  // magnitude 1 of the step's sign. It holds at magnitude 63.
  always_ff @(posedge clk or negedge run_n)
    if (!run_n) begin
      position <= 3'd6;
      code     <= '0;
      done     <= 1'b0;
    end else begin
      if (decision(count) && position == 3'd6) begin
        code[6]  <= cmp;
        code[5]  <= 1'b1;
        position <= 3'd5;
      end else if (decision(count)) begin
        code[position] <= cmp == code[6];
        if (position != 3'd0) begin
          code[position - 3'd1] <= 1'b1;
          position              <= position - 3'd1;
        end
      end else if (step_up || step_down) begin
        if (code[5:0] == 6'd0)
          code <= {step_up, 6'd1};
        else if (code[6] == step_up && code[5:0] != 6'd63)
          code[5:0] <= code[5:0] + 6'd1;
        else if (code[6] != step_up)
          code[5:0] <= code[5:0] - 6'd1;
      end

      if (count_next == DoneClock) done <= 1'b1;
    end

  // --------------------------------------------------------------------------
  // Comparator enable
  // --------------------------------------------------------------------------

  // Launched on the falling edge so that it is steady through the whole high
  // phase, and the gate in the comparator makes no short pulse.
  always_ff @(negedge clk or negedge run_n)
    if (!run_n) cmp_en <= 1'b0;
    else        cmp_en <= decision(count_next) || (tracking && phase == LaunchPhase);

endmodule
