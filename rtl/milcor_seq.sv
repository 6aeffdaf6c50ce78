`timescale 1ns/1ps

// synchronisers for the asynchronous pins
module milcor_sync (
  input  logic       clk,
  input  logic       en,
  input  logic [2:0] msel,
  input  logic       bw,
  output logic       rst_n,
  output logic [2:0] msel_s,
  output logic       bw_s
);
  logic       rst_meta;
  logic [2:0] msel_meta;
  logic [2:0] msel_sync;
  logic [2:0] msel_last;
  logic       bw_meta;

  always_ff @(posedge clk or negedge en)
    if (!en) begin
      rst_meta  <= 1'b0;
      rst_n     <= 1'b0;
      msel_meta <= '0;
      msel_sync <= '0;
      msel_last <= '0;
      msel_s    <= '0;
      bw_meta   <= 1'b0;
      bw_s      <= 1'b0;
    end else begin
      rst_meta  <= 1'b1;
      rst_n     <= rst_meta;
      msel_meta <= msel;
      msel_sync <= msel_meta;
      msel_last <= msel_sync;
      bw_meta   <= bw;
      bw_s      <= bw_meta;

      // bits of a changing msel can resolve in different cycles, so a new
      // code is taken only once it has been seen in two cycles
      if (msel_sync == msel_last)
        msel_s <= msel_sync;
    end
endmodule

// port order for d_cosim: clk, en, msel[2:0], bw, cmp, trim_in[5:0], half_in,
// cal, trim_ok, then the outputs of milcor_ctrl in their order without trim
// and half. For a fixed code tie cal to 0 and trim_ok to 1. The sequencer
// does not use cmp, trim_in or half_in, which only keep the order of the top.
module milcor_seq #(
  parameter bit SYNC = 1'b1
) (
  input  logic       clk,
  input  logic       en,
  input  logic [2:0] msel,
  input  logic       bw,
  input  logic       cmp,
  input  logic [5:0] trim_in,
  input  logic       half_in,
  input  logic       cal,
  input  logic       trim_ok,
  output logic       ready,
  output logic       exc_on,
  output logic       refsel,
  output logic       dis,
  output logic       pga_rst,
  output logic       int_rst,
  output logic       bw_q,
  output logic       strobe,
  output logic       a_lp,
  output logic [4:0] a_lz,
  output logic [4:0] a_ls,
  output logic [4:0] a_rz,
  output logic [4:0] a_rs,
  output logic       b_lp,
  output logic [4:0] b_lz,
  output logic [4:0] b_ls,
  output logic [4:0] b_rz,
  output logic [4:0] b_rs
);
  typedef enum logic [2:0] {
    IDLE, RESET, SETTLE_ON, ON, SETTLE_OFF, OFF, LAST, HOLD
  } state_t;

  typedef enum logic [1:0] {SAMPLE, DUMP, DOWN, UP} role_t;

  localparam logic [20:0] DUMPED = {1'b0, 5'b11111, 5'b00000, 5'b11111, 5'b00000};

  // bank switches as {lp, lz, ls, rz, rs}
  function automatic logic [20:0] bank(input role_t role, input logic [4:0] groups);
    case (role)
      SAMPLE:  return {1'b1, 5'b00000, 5'b00000, 5'b11111, 5'b00000};
      DOWN:    return {1'b0, ~groups, groups, 5'b11111, 5'b00000};
      UP:      return {1'b0, 5'b11111, 5'b00000, ~groups, groups};
      default: return DUMPED;
    endcase
  endfunction

  function automatic logic [4:0] transfer_groups(input logic [2:0] order);
    case (order)
      3'd0:    return 5'b11111;
      3'd1:    return 5'b10000;
      3'd2:    return 5'b01000;
      3'd3:    return 5'b00100;
      default: return 5'b00010;
    endcase
  endfunction

  logic       rst_n;
  logic [2:0] msel_s;
  logic       bw_s;

  generate
    if (SYNC) begin : pins
      milcor_sync sync (
        .clk    (clk),
        .en     (en),
        .msel   (msel),
        .bw     (bw),
        .rst_n  (rst_n),
        .msel_s (msel_s),
        .bw_s   (bw_s)
      );
    end else begin : pins
      assign rst_n  = en;
      assign msel_s = msel;
      assign bw_s   = bw;
    end
  endgenerate

  state_t     state, state_next;
  logic [3:0] count, count_next;
  logic [2:0] order, order_next;
  logic       refsel_next;
  logic       bw_next;
  logic       a_samples, a_samples_next;
  logic       new_frame;
  logic [3:0] last_sample;
  logic [3:0] last_hold;
  role_t      transfer;
  role_t      fresh;
  logic [4:0] groups;

  // only calibration frames run on refr, so refsel also selects their
  // single hold cycle and the strobe
  assign last_sample = 4'((5'd1 << order) - 5'd1);
  assign last_hold   = refsel ? 4'd0 : 4'd7;

  // next state
  always_comb begin
    state_next  = state;
    count_next  = count + 4'd1;
    order_next  = order;
    refsel_next = refsel;
    bw_next     = bw_q;
    new_frame   = 1'b0;

    // a bw change abandons the running frame at once
    if (state != IDLE && bw_s != bw_q)
      new_frame = 1'b1;
    else
      case (state)
        IDLE:       new_frame = count == 4'd7;
        RESET:      state_next = SETTLE_ON;
        SETTLE_ON:  begin state_next = ON; count_next = '0; end
        ON:         if (count == last_sample) state_next = SETTLE_OFF;
        SETTLE_OFF: begin state_next = OFF; count_next = '0; end
        OFF:        if (count == last_sample) state_next = LAST;
        LAST:       begin state_next = HOLD; count_next = '0; end
        default:    new_frame = count == last_hold;
      endcase

    if (new_frame) begin
      state_next  = RESET;
      count_next  = '0;
      refsel_next = cal;
      order_next  = cal ? 3'd0 : (msel_s > 3'd4 ? 3'd4 : msel_s);
      bw_next     = bw_s;
    end
  end

  // bank roles, each sample is transferred in the cycle after it was taken.
  // No bank samples from LAST on, because a bank that starts to sample draws
  // its charge through vzero and would move the held reading under the ADC.
  assign a_samples_next = state_next != IDLE && !a_samples;
  assign groups = transfer_groups(order_next);

  always_comb
    if (state_next == LAST || state_next == HOLD)
      fresh = DUMP;
    else
      fresh = SAMPLE;

  always_comb
    if (state_next == IDLE || state_next == RESET)
      transfer = DUMP;
    else if (state == ON)
      transfer = DOWN;
    else if (state == OFF)
      transfer = UP;
    else
      transfer = DUMP;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state     <= IDLE;
      count     <= '0;
      order     <= '0;
      a_samples <= 1'b0;
      refsel    <= 1'b0;
      bw_q      <= 1'b0;
      ready     <= 1'b0;
      strobe    <= 1'b0;
      exc_on    <= 1'b0;
      dis       <= 1'b0;
      pga_rst   <= 1'b1;
      int_rst   <= 1'b1;
      {a_lp, a_lz, a_ls, a_rz, a_rs} <= DUMPED;
      {b_lp, b_lz, b_ls, b_rz, b_rs} <= DUMPED;
    end else begin
      state     <= state_next;
      count     <= count_next;
      order     <= order_next;
      a_samples <= a_samples_next;
      refsel    <= refsel_next;
      bw_q      <= bw_next;
      // ready waits out the first hold cycle, in which the last transfer's end settles
      ready     <= state_next == HOLD && count_next != 4'd0 && !refsel_next && trim_ok;
      strobe    <= state_next == HOLD && refsel_next;
      exc_on    <= state_next == RESET || state_next == SETTLE_ON || state_next == ON;
      dis       <= state_next == SETTLE_OFF;
      pga_rst   <= state_next == IDLE || state_next == RESET;
      int_rst   <= state_next == IDLE || state_next == RESET;

      if (state_next == IDLE) begin
        {a_lp, a_lz, a_ls, a_rz, a_rs} <= DUMPED;
        {b_lp, b_lz, b_ls, b_rz, b_rs} <= DUMPED;
      end else if (a_samples_next) begin
        {a_lp, a_lz, a_ls, a_rz, a_rs} <= bank(fresh, groups);
        {b_lp, b_lz, b_ls, b_rz, b_rs} <= bank(transfer, groups);
      end else begin
        {a_lp, a_lz, a_ls, a_rz, a_rs} <= bank(transfer, groups);
        {b_lp, b_lz, b_ls, b_rz, b_rs} <= bank(fresh, groups);
      end
    end
endmodule
