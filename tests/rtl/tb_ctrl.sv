`timescale 1ns/1ps

module tb_ctrl;
  logic       clk = 1'b0;
  logic       en = 1'b1;
  logic [2:0] msel = 3'd3;
  logic       bw = 1'b1;
  logic       cmp_latch = 1'b0;
  logic       cmp_open = 1'b0;
  wire        cmp = cmp_open ? 1'bz : cmp_latch;

  wire       ready, half, exc_on, refsel, dis, pga_rst, int_rst, bw_q, strobe;
  wire [5:0] trim;
  wire       a_lp, b_lp;
  wire [4:0] a_lz, a_ls, a_rz, a_rs, b_lz, b_ls, b_rz, b_rs;

  milcor_ctrl dut (
    .clk, .en, .msel, .bw, .cmp,
    .ready, .trim, .half, .exc_on, .refsel, .dis, .pga_rst, .int_rst, .bw_q, .strobe,
    .a_lp, .a_lz, .a_ls, .a_rz, .a_rs, .b_lp, .b_lz, .b_ls, .b_rz, .b_rs
  );

  `include "frames.svh"

  // 200 kHz
  always #2500 clk = ~clk;

  // comparator stand-in, currents in uA
  real i_zero  = 2.65;
  real i_step  = 0.015;
  real r_ref   = 20.0e3;
  real r_sense = 10.0e3;
  integer seed = 11;

  function automatic real reading_mv(input logic [5:0] code, input logic step_half, input real r);
    return 500.0 * (i_zero + code * i_step + step_half * i_step / 2.0) / 3.125 * r / 20.0e3;
  endfunction

  // the latch shows noise outside the strobe cycle, so a sample taken at
  // any other edge is caught
  always @(posedge clk)
    #100 cmp_latch <= $random(seed);

  always @(negedge clk)
    if (strobe)
      cmp_latch <= reading_mv(trim, half, refsel ? r_ref : r_sense) > 500.0;

  // largest code reading below vcal, by a scan of the model
  function automatic int expected_code();
    int code = 0;
    for (int c = 0; c < 64; c++)
      if (reading_mv(c, 1'b0, r_ref) < 500.0)
        code = c;
    return code;
  endfunction

  function automatic bit expected_pass(input int code);
    if (code == 63)
      return 1'b0;
    if (code == 0)
      return reading_mv(0, 1'b0, r_ref) < 500.0;
    return 1'b1;
  endfunction

  task automatic set_model(input real zero, input real ref_ohm);
    i_zero = zero;
    r_ref = ref_ohm;
  endtask

  // en low, then a rise between clock edges; returns the rising edges up to
  // the first RESET cycle, which are two of reset release and eight idle
  task automatic power_up(input logic [2:0] msel_value, input logic bw_value, output int edges);
    en = 1'b0;
    repeat (3) @(negedge clk);
    msel = msel_value;
    bw = bw_value;
    #1234 en = 1'b1;
    wait_frame(40, edges);
  endtask

  // calibration frames from the current RESET cycle, with the trial codes
  // that the model predicts
  task automatic calibrate(output string fault, output int frames);
    int code;
    int trial_code;
    int count;
    code = expected_code();
    fault = "";
    count = 0;
    while (fault == "" && refsel === 1'b1 && count < 8) begin
      if (count < 6)
        trial_code = (code & ((63 << (6 - count)) & 63)) | (1 << (5 - count));
      else
        trial_code = code;
      read_frame();
      fault = frame_fault(1, 1'b1, 1'b0);
      if (fault == "" && frame_trim[0] != trial_code)
        fault = $sformatf("calibration frame %0d at code %0d, expected %0d", count, frame_trim[0], trial_code);
      if (fault == "" && frame_half[0] !== 1'b0)
        fault = $sformatf("half set in calibration frame %0d", count);
      if (fault == "" && frame_bw[0] !== bw)
        fault = $sformatf("calibration frame %0d at bw_q %b", count, frame_bw[0]);
      count++;
    end
    frames = count;
    if (fault == "") begin
      if (frames != ((code == 0 || code == 63) ? 7 : 6))
        fault = $sformatf("%0d calibration frames for a result of %0d", frames, code);
    end
  endtask

  // conversion frames from the current RESET cycle
  task automatic convert(input int frames, input logic [2:0] msel_value, output string fault);
    int  code;
    bit  ok;
    code = expected_code();
    ok = expected_pass(code);
    fault = "";
    for (int k = 0; k < frames && fault == ""; k++) begin
      read_frame();
      fault = frame_fault(order_of(msel_value), 1'b0, ok);
      if (fault == "" && (frame_trim[0] != code || frame_half[0] !== 1'b1))
        fault = $sformatf("conversion at code %0d half %b, expected %0d half 1",
                          frame_trim[0], frame_half[0], code);
      if (fault != "")
        fault = $sformatf("conversion frame %0d: %s", k, fault);
    end
  endtask

  task automatic start_to_ready(input logic [2:0] msel_value, output string fault);
    int edges;
    int frames;
    power_up(msel_value, bw, edges);
    fault = "";
    if (edges != 10)
      fault = $sformatf("first frame at edge %0d after en rose, expected 10", edges);
    if (fault == "")
      calibrate(fault, frames);
    if (fault == "")
      convert(1, msel_value, fault);
  endtask

  task automatic rail_case(input string name, input real zero, input real ref_ohm, input int code);
    string fault;
    int    edges;
    int    frames;
    int    start_errors;
    set_model(zero, ref_ohm);
    start_errors = shape_errors;
    power_up(3'd3, 1'b1, edges);
    calibrate(fault, frames);
    if (fault == "" && edges != 10)
      fault = $sformatf("first frame at edge %0d after en rose, expected 10", edges);
    if (fault == "" && expected_code() != code)
      fault = $sformatf("model gives code %0d, the case needs %0d", expected_code(), code);
    if (fault == "")
      convert(3, 3'd3, fault);
    if (fault == "" && shape_errors != start_errors)
      fault = shape_first;
    report(name, fault);
  endtask

  // cases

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
      report("reset", "");
    else
      report("reset", $sformatf("%0d unknown output bits", unknown));
  endtask

  task automatic case_normal();
    string fault;
    int    start_errors;
    set_model(2.65, 20.0e3);
    start_errors = shape_errors;
    start_to_ready(3'd3, fault);
    if (fault == "" && (expected_code() == 0 || expected_code() == 63))
      fault = "the model puts the normal case on a rail";
    if (fault == "")
      convert(2, 3'd3, fault);
    if (fault == "" && shape_errors != start_errors)
      fault = shape_first;
    report("normal_reference", fault);
  endtask

  // calibrate to ready, flip bw with the reference then at ref_ohm, and count
  // the cycles until ready falls
  task automatic flip_bw_after_ready(input real ref_ohm, output string fault, output int cycles);
    set_model(2.65, 20.0e3);
    start_to_ready(3'd3, fault);

    while (fault == "" && ready !== 1'b1)
      @(negedge clk);
    #100 bw = !bw;
    set_model(2.65, ref_ohm);
    cycles = 0;
    while (ready === 1'b1 && cycles < 10) begin
      @(negedge clk);
      cycles++;
    end
  endtask

  task automatic case_bw_after_ready();
    string fault;
    int    frames;
    int    cycles;
    flip_bw_after_ready(20.0e3, fault, cycles);
    if (fault == "" && cycles != 3)
      fault = $sformatf("ready fell %0d cycles after the bw change, expected 3", cycles);
    if (fault == "" && !frame_start())
      fault = "ready dropped outside a RESET cycle";
    if (fault == "" && (refsel !== 1'b1 || trim !== 6'b100000 || bw_q !== bw))
      fault = $sformatf("restart with refsel %b trim %b bw_q %b", refsel, trim, bw_q);
    if (fault == "")
      calibrate(fault, frames);
    if (fault == "")
      convert(2, 3'd3, fault);
    report("bw_change_after_ready", fault);
  endtask

  task automatic case_bw_in_search();
    string fault;
    int    edges;
    int    frames;
    int    cycles;
    set_model(2.65, 20.0e3);
    power_up(3'd3, bw, edges);
    fault = "";
    if (edges != 10)
      fault = $sformatf("first frame at edge %0d after en rose", edges);
    repeat (3) read_frame();
    repeat (2) @(negedge clk);
    bw = !bw;
    wait_frame(6, cycles);
    if (cycles < 0)
      fault = "no new frame after the bw change";
    if (fault == "" && (refsel !== 1'b1 || trim !== 6'b100000))
      fault = $sformatf("restart with refsel %b trim %b", refsel, trim);
    if (fault == "")
      calibrate(fault, frames);
    if (fault == "")
      convert(1, 3'd3, fault);
    report("bw_change_in_search", fault);
  endtask

  task automatic case_frame_shape(input logic [2:0] msel_value);
    string fault;
    int    start_errors;
    set_model(2.65, 20.0e3);
    start_errors = shape_errors;
    start_to_ready(msel_value, fault);
    if (fault == "")
      convert(2, msel_value, fault);
    if (fault == "" && shape_errors != start_errors)
      fault = shape_first;
    report($sformatf("frame_shape_msel%0d", msel_value), fault);
  endtask

  task automatic case_msel_change();
    string fault;
    set_model(2.65, 20.0e3);
    start_to_ready(3'd3, fault);
    #100 msel = 3'd1;
    if (fault == "")
      convert(1, 3'd3, fault);
    if (fault == "")
      convert(1, 3'd1, fault);
    msel = 3'd3;
    report("msel_change_at_reset", fault);
  endtask

  task automatic case_en_low();
    string fault;
    int    frames;
    int    edges;
    set_model(2.65, 20.0e3);
    start_to_ready(3'd3, fault);
    while (fault == "" && ready !== 1'b1)
      @(negedge clk);
    @(negedge clk);
    #300 en = 1'b0;
    #10;
    if (fault == "" && outputs !== RESET_OUTPUTS)
      fault = $sformatf("outputs %b right after en fell", outputs);
    repeat (3) @(negedge clk);
    if (fault == "" && outputs !== RESET_OUTPUTS)
      fault = $sformatf("outputs %b with en held low", outputs);
    #1234 en = 1'b1;
    wait_frame(40, edges);
    if (fault == "" && (edges != 10 || trim !== 6'b100000 || refsel !== 1'b1))
      fault = $sformatf("restart at edge %0d at trim %b refsel %b", edges, trim, refsel);
    if (fault == "")
      calibrate(fault, frames);
    if (fault == "")
      convert(1, 3'd3, fault);
    report("en_low_mid_frame", fault);
  endtask

  // the first strobe sees an open comparator, so the search must fail there
  // and the conversions that follow must run with ready low
  task automatic case_open_comparator();
    string fault;
    int    edges;
    int    start_errors;
    set_model(2.65, 20.0e3);
    start_errors = shape_errors;
    cmp_open = 1'b1;
    power_up(3'd3, 1'b1, edges);
    fault = "";
    if (edges != 10)
      fault = $sformatf("first frame at edge %0d after en rose, expected 10", edges);
    if (fault == "") begin
      read_frame();
      fault = frame_fault(1, 1'b1, 1'b0);
      if (fault != "")
        fault = $sformatf("calibration frame: %s", fault);
    end
    for (int k = 0; k < 3 && fault == ""; k++) begin
      read_frame();
      fault = frame_fault(order_of(3'd3), 1'b0, 1'b0);
      if (fault != "")
        fault = $sformatf("conversion frame %0d: %s", k, fault);
    end
    if (fault == "" && shape_errors != start_errors)
      fault = shape_first;
    cmp_open = 1'b0;
    report("open_comparator", fault);
  endtask

  task automatic case_bw_change_to_missing();
    string fault;
    int    frames;
    int    cycles;
    flip_bw_after_ready(1.0e12, fault, cycles);
    if (fault == "" && (cycles != 3 || !frame_start()))
      fault = $sformatf("ready fell %0d cycles after the bw change, expected 3 at a RESET cycle", cycles);
    if (fault == "")
      calibrate(fault, frames);
    if (fault == "" && expected_code() != 0)
      fault = $sformatf("model gives code %0d without the reference, expected 0", expected_code());
    if (fault == "")
      convert(3, 3'd3, fault);
    report("bw_change_to_missing_reference", fault);
  endtask

  initial begin
    case_reset();
    case_normal();
    rail_case("low_rail", 3.6, 20.0e3, 0);
    rail_case("low_rail_passes", 3.12, 20.0e3, 0);
    rail_case("high_rail", 1.5, 20.0e3, 63);
    rail_case("missing_reference", 2.65, 1.0e12, 0);
    case_bw_after_ready();
    case_bw_in_search();
    case_frame_shape(3'd0);
    case_frame_shape(3'd1);
    case_frame_shape(3'd2);
    case_frame_shape(3'd3);
    case_frame_shape(3'd4);
    case_frame_shape(3'd7);
    case_msel_change();
    case_en_low();
    case_open_comparator();
    case_bw_change_to_missing();
    $display("done");
    $finish;
  end
endmodule
