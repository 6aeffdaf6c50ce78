`timescale 1ns/1ps

module milcor_search (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       bw_s,
  input  logic       bw_q,
  input  logic       strobe,
  input  logic       cmp,
  output logic [5:0] trim,
  output logic       half,
  output logic       cal,
  output logic       trim_ok
);
  typedef enum logic [2:0] {START, SEARCH, CHECK, PASSED, FAILED} phase_t;

  phase_t     phase, phase_next;
  logic [5:0] trial, trial_next;
  logic [5:0] trim_next;
  logic [5:0] kept;
  logic       half_next;
  logic       trim_ok_next;
  logic       cmp_unknown;

  // a bit is kept while the reading is below vcal (cmp low)
  assign kept = cmp ? trim & ~trial : trim;

  // an open comparator reads x or z in simulation, which the decisions below
  // take as a pass. Such a strobe fails the search instead, and synthesis
  // folds cmp_unknown to 0.
  assign cmp_unknown = cmp !== 1'b0 && cmp !== 1'b1;

  always_comb begin
    phase_next   = phase;
    trial_next   = trial;
    trim_next    = trim;
    half_next    = half;
    trim_ok_next = trim_ok;

    // the first trial code is loaded during bias settling so that the
    // mirror has settled into the dump before the first frame
    if (phase == START || bw_s != bw_q) begin
      phase_next   = SEARCH;
      trial_next   = 6'b100000;
      trim_next    = 6'b100000;
      half_next    = 1'b0;
      trim_ok_next = 1'b0;
    end else if (strobe && cmp_unknown) begin
      phase_next   = FAILED;
      trim_ok_next = 1'b0;
    end else if (strobe)
      case (phase)
        SEARCH: begin
          trial_next = trial >> 1;
          trim_next  = kept | (trial >> 1);
          if (trial == 6'b000001) begin
            if (kept == 6'd0 || kept == 6'd63)
              phase_next = CHECK;
            else begin
              phase_next   = PASSED;
              half_next    = 1'b1;
              trim_ok_next = 1'b1;
            end
          end
        end

        // rail check at code 0 or 63
        CHECK: begin
          half_next = 1'b1;
          if (trim == 6'd0 ? cmp : !cmp)
            phase_next = FAILED;
          else begin
            phase_next   = PASSED;
            trim_ok_next = 1'b1;
          end
        end

        default: ;
      endcase
  end

  // the sequencer latches cal as the next frame starts, at the same edge as
  // the decision, so cal is taken from the next phase and not registered
  assign cal = phase_next == SEARCH || phase_next == CHECK;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      phase   <= START;
      trial   <= '0;
      trim    <= '0;
      half    <= 1'b0;
      trim_ok <= 1'b0;
    end else begin
      phase   <= phase_next;
      trial   <= trial_next;
      trim    <= trim_next;
      half    <= half_next;
      trim_ok <= trim_ok_next;
    end
endmodule
