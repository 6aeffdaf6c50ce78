`timescale 1ns/1ps

module milcor_ctrl (
  input  logic       clk,
  input  logic       en,
  input  logic [2:0] msel,
  input  logic       bw,
  input  logic       cmp,
  output logic       ready,
  output logic [5:0] trim,
  output logic       half,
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
  logic       rst_n;
  logic [2:0] msel_s;
  logic       bw_s;
  logic       cal;
  logic       trim_ok;

  // one synchroniser feeds both blocks, so that the search and the
  // sequencer see a bw change at the same edge
  milcor_sync sync (
    .clk    (clk),
    .en     (en),
    .msel   (msel),
    .bw     (bw),
    .rst_n  (rst_n),
    .msel_s (msel_s),
    .bw_s   (bw_s)
  );

  milcor_search search (
    .clk     (clk),
    .rst_n   (rst_n),
    .bw_s    (bw_s),
    .bw_q    (bw_q),
    .strobe  (strobe),
    .cmp     (cmp),
    .trim    (trim),
    .half    (half),
    .cal     (cal),
    .trim_ok (trim_ok)
  );

  milcor_seq #(.SYNC(1'b0)) seq (
    .clk     (clk),
    .en      (rst_n),
    .msel    (msel_s),
    .bw      (bw_s),
    .cmp     (cmp),
    .trim_in (trim),
    .half_in (half),
    .cal     (cal),
    .trim_ok (trim_ok),
    .ready   (ready),
    .exc_on  (exc_on),
    .refsel  (refsel),
    .dis     (dis),
    .pga_rst (pga_rst),
    .int_rst (int_rst),
    .bw_q    (bw_q),
    .strobe  (strobe),
    .a_lp    (a_lp),
    .a_lz    (a_lz),
    .a_ls    (a_ls),
    .a_rz    (a_rz),
    .a_rs    (a_rs),
    .b_lp    (b_lp),
    .b_lz    (b_lz),
    .b_ls    (b_ls),
    .b_rz    (b_rz),
    .b_rs    (b_rs)
  );
endmodule
