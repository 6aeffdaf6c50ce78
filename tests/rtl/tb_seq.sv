`timescale 1ns/1ps

module tb_seq;
  logic       clk = 1'b0;
  logic       en = 1'b1;
  logic [2:0] msel = 3'd3;
  logic       bw = 1'b1;
  logic       cmp = 1'b0;
  logic [5:0] trim_in = 6'd37;
  logic       half_in = 1'b1;

  wire       ready, exc_on, refsel, dis, pga_rst, int_rst, bw_q, strobe;
  wire       a_lp, b_lp;
  wire [4:0] a_lz, a_ls, a_rz, a_rs, b_lz, b_ls, b_rz, b_rs;

  // the fixed code goes straight to the excitation
  wire [5:0] trim = en ? trim_in : 6'd0;
  wire       half = en ? half_in : 1'b0;

  milcor_seq dut (
    .clk, .en, .msel, .bw, .cmp, .trim_in, .half_in, .cal(1'b0), .trim_ok(1'b1),
    .ready, .exc_on, .refsel, .dis, .pga_rst, .int_rst, .bw_q, .strobe,
    .a_lp, .a_lz, .a_ls, .a_rz, .a_rs, .b_lp, .b_lz, .b_ls, .b_rz, .b_rs
  );

  `include "frames.svh"

  always #2500 clk = ~clk;

  task automatic conversions(input int frames, input int m, output string fault);
    fault = "";
    for (int k = 0; k < frames && fault == ""; k++) begin
      read_frame();
      fault = frame_fault(m, 1'b0, 1'b1);
      if (fault == "" && frame_bw[0] !== bw)
        fault = $sformatf("bw_q %b with bw %b", frame_bw[0], bw);
      if (fault != "")
        fault = $sformatf("frame %0d: %s", k, fault);
    end
  endtask

  task automatic case_reset();
    int unknown;
    unknown = 0;
    #7000 en = 1'b0;
    #10 unknown += unknown_bits(outputs);
    repeat (4) begin
      @(negedge clk);
      unknown += unknown_bits(outputs);
    end
    @(posedge clk) #1000 en = 1'b1;
    repeat (20) begin
      @(negedge clk);
      unknown += unknown_bits(outputs);
    end
    $display("unknown_outputs = %0d", unknown);
    if (unknown == 0)
      report("seq_reset", "");
    else
      report("seq_reset", $sformatf("%0d unknown output bits", unknown));
  endtask

  task automatic case_fixed_code();
    string fault;
    int    edges;
    int    start_errors;
    start_errors = shape_errors;
    en = 1'b0;
    repeat (3) @(negedge clk);
    #1234 en = 1'b1;
    wait_frame(40, edges);
    fault = "";
    if (edges != 10)
      fault = $sformatf("first frame at edge %0d after en rose, expected 10", edges);
    if (fault == "")
      conversions(4, 8, fault);
    if (fault == "" && shape_errors != start_errors)
      fault = shape_first;
    report("seq_fixed_code", fault);
  endtask

  task automatic case_bw_change();
    string fault;
    int    cycles;
    repeat (5) @(negedge clk);
    #100 bw = !bw;
    wait_frame(6, cycles);
    fault = "";
    if (cycles != 3)
      fault = $sformatf("new frame %0d cycles after the bw change, expected 3", cycles);
    if (fault == "")
      conversions(2, 8, fault);
    report("seq_bw_change", fault);
  endtask

  initial begin
    case_reset();
    case_fixed_code();
    case_bw_change();
    $display("done");
    $finish;
  end
endmodule
