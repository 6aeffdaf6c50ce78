`timescale 1ns/1ps

module tb_logic;
  logic       clk = 1'b0;
  logic       en = 1'b0;
  logic [2:0] msel = 3'd3;
  logic       bw = 1'b1;
  real        r_sense = 10.0e3;
  real        r_refr = 20.0e3;
  real        exc_scale = 1.0;

  wire        cmp, ready, half, exc_on, refsel, dis, pga_rst, int_rst, bw_q, strobe;
  wire [5:0]  trim;
  wire        a_lp, b_lp;
  wire [4:0]  a_lz, a_ls, a_rz, a_rs, b_lz, b_ls, b_rz, b_rs;
  real        vout, vzero;

  milcor_ctrl dut (
    .clk, .en, .msel, .bw, .cmp,
    .ready, .trim, .half, .exc_on, .refsel, .dis, .pga_rst, .int_rst, .bw_q, .strobe,
    .a_lp, .a_lz, .a_ls, .a_rz, .a_rs, .b_lp, .b_lz, .b_ls, .b_rz, .b_rs
  );

  milcor_channel channel (
    .clk, .en, .trim, .half, .exc_on, .refsel, .dis, .pga_rst, .int_rst, .bw_q, .strobe,
    .a_lp, .a_lz, .a_ls, .a_rz, .a_rs, .b_lp, .b_lz, .b_ls, .b_rz, .b_rs,
    .r_sense, .r_refr, .exc_scale, .cmp, .vout, .vzero
  );

  `include "frames.svh"

  // 200 kHz
  always #2500 clk = ~clk;

  // The calibration leaves the gain within half a trim step of nominal,
  // which is 0.29 % of the current at code 0, and the PGA's settling residue
  // adds 0.02 %, so a reading must lie within 0.3 % of the ideal line plus
  // 50 uV.
  localparam real TOLERANCE = 0.003;
  localparam real TOLERANCE_MV = 0.05;
  localparam int  START_LIMIT = 300;

  int failures = 0;
  int unknown = 0;
  bit counting = 1'b0;

  // controller outputs are counted once the first reset has reached them
  always @(negedge clk)
    if (counting)
      unknown += unknown_bits(outputs);

  task automatic verdict(input string name, input string fault);
    if (fault == "")
      $display("pass %s", name);
    else begin
      $display("fail %s: %s", name, fault);
      failures++;
    end
  endtask

  function automatic real ideal_mv(input real ohm);
    return 500.0 * ohm / 20.0e3;
  endfunction

  function automatic string reading_fault(input real reading, input real ohm);
    real ideal;
    ideal = ideal_mv(ohm);
    if (reading - ideal > TOLERANCE * ideal + TOLERANCE_MV || ideal - reading > TOLERANCE * ideal + TOLERANCE_MV)
      return $sformatf("%0.0f ohm reads %.4f mV, ideal %.4f mV", ohm, reading, ideal);
    return "";
  endfunction

  // reading of the reference at a code, from the model's own figures
  function automatic real code_reading(input int code);
    return exc_scale * channel.exc[code] * channel.pga_gain * 16.0 * channel.int_unit_a * r_refr;
  endfunction

  // fractional code at which the reference reads 500 mV
  function automatic real ideal_code();
    real low, high;
    if (code_reading(0) >= 0.5)
      return 0.0;
    for (int c = 0; c < 63; c++) begin
      low = code_reading(c);
      high = code_reading(c + 1);
      if (low < 0.5 && high >= 0.5)
        return c + (0.5 - low) / (high - low);
    end
    return 63.0;
  endfunction

  // table scale at which the channel needs a trim of spread from mid-code
  function automatic real scale_for(input real spread);
    real middle;
    middle = (channel.exc[31] + channel.exc[32]) / 2.0;
    return 0.5 / (channel.pga_gain * 16.0 * channel.int_unit_a * r_refr) / (middle * (1.0 + spread));
  endfunction

  task automatic power_up(input logic [2:0] msel_value, input logic bw_value);
    en = 1'b0;
    repeat (3) @(negedge clk);
    msel = msel_value;
    bw = bw_value;
    #1234 en = 1'b1;
  endtask

  // Runs to the first negedge with ready high, at most limit cycles. Counts
  // the comparator strobes on the way and notes ready high in a frame on refr.
  task automatic run_to_ready(input int limit, output bit found, output int strobes,
                              output bit early);
    int cycles;
    cycles = 0;
    strobes = 0;
    early = 1'b0;
    found = 1'b0;
    while (cycles < limit && !found) begin
      @(negedge clk);
      cycles++;
      if (strobe === 1'b1)
        strobes++;
      if (ready === 1'b1 && refsel === 1'b1)
        early = 1'b1;
      found = ready === 1'b1 && refsel === 1'b0;
    end
  endtask

  // reading of the next frame, from ready low through ready high
  task automatic next_reading(output bit found, output real reading);
    int cycles;
    cycles = 0;
    while (ready === 1'b1 && cycles < 100) begin
      @(negedge clk);
      cycles++;
    end
    while (ready !== 1'b1 && cycles < 100) begin
      @(negedge clk);
      cycles++;
    end
    found = ready === 1'b1;
    reading = (vout - vzero) * 1.0e3;
  endtask

  function automatic string calibration_fault(input bit found, input int strobes, input bit early,
                                              input real ideal);
    int expected_strobes;
    if (!found)
      return "ready did not rise";
    if (early)
      return "ready was high in a calibration frame";
    expected_strobes = (trim == 6'd0 || trim == 6'd63) ? 7 : 6;
    if (strobes != expected_strobes)
      return $sformatf("%0d strobes before ready, expected %0d", strobes, expected_strobes);
    if (trim - ideal > 1.0 || ideal - trim > 1.0)
      return $sformatf("code %0d, ideal %.2f", trim, ideal);
    if (half !== 1'b1)
      return "half step not set after calibration";
    return "";
  endfunction

  // cases

  task automatic case_spread(input string name, input real spread);
    bit    found, early;
    int    strobes;
    real   ideal, reading;
    string fault;
    r_refr = 20.0e3;
    r_sense = 20.0e3;
    exc_scale = scale_for(spread);
    ideal = ideal_code();
    power_up(3'd3, 1'b1);
    run_to_ready(START_LIMIT, found, strobes, early);
    fault = calibration_fault(found, strobes, early, ideal);
    if (fault == "")
      fault = reading_fault((vout - vzero) * 1.0e3, r_sense);
    verdict(name, fault);
  endtask

  // a spread beyond the trim's range: the search ends on a rail, the extra
  // frame at that code fails it and ready stays low
  task automatic case_rail(input string name, input real spread, input int code);
    bit    found, early;
    int    strobes;
    string fault;
    r_refr = 20.0e3;
    r_sense = 10.0e3;
    exc_scale = scale_for(spread);
    power_up(3'd3, 1'b1);
    run_to_ready(START_LIMIT, found, strobes, early);
    fault = "";
    if (found)
      fault = $sformatf("ready rose at code %0d", trim);
    else if (trim != code)
      fault = $sformatf("search ended at code %0d, expected %0d", trim, code);
    else if (strobes != 7)
      fault = $sformatf("%0d strobes, expected 7 with the rail check", strobes);
    verdict(name, fault);
  endtask

  task automatic case_missing_reference();
    bit    found, early;
    int    strobes;
    string fault;
    r_refr = 1.0e12;
    r_sense = 10.0e3;
    exc_scale = 1.0;
    power_up(3'd3, 1'b1);
    run_to_ready(START_LIMIT, found, strobes, early);
    fault = "";
    if (found)
      fault = $sformatf("ready rose at code %0d with refr open", trim);
    else if (trim != 6'd0)
      fault = $sformatf("search ended at code %0d, expected 0", trim);
    r_refr = 20.0e3;
    verdict("refr_open", fault);
  endtask

  task automatic case_bw_change();
    bit    found, early;
    int    strobes;
    int    cycles;
    real   ideal, reading;
    string fault;
    r_refr = 20.0e3;
    r_sense = 15.0e3;
    exc_scale = 1.0;
    power_up(3'd3, 1'b1);
    run_to_ready(START_LIMIT, found, strobes, early);
    fault = calibration_fault(found, strobes, early, ideal_code());

    // change in the middle of the next frame
    if (fault == "") begin
      next_reading(found, reading);
      repeat (12) @(negedge clk);
      bw = 1'b0;
      cycles = 0;
      while (ready !== 1'b0 && cycles < 4) begin
        @(negedge clk);
        cycles++;
      end
      if (ready !== 1'b0)
        fault = "ready still high 4 cycles after bw fell";
    end
    if (fault == "") begin
      run_to_ready(START_LIMIT, found, strobes, early);
      fault = calibration_fault(found, strobes, early, ideal_code());
      if (fault != "")
        fault = {"after the change, ", fault};
    end
    if (fault == "" && bw_q !== 1'b0)
      fault = "bw_q did not follow bw";
    if (fault == "")
      fault = reading_fault((vout - vzero) * 1.0e3, r_sense);
    verdict("bw_change_recalibrates", fault);
    bw = 1'b1;
  endtask

  task automatic case_en_toggle();
    bit    found, early;
    int    strobes;
    real   reading;
    string fault;
    r_refr = 20.0e3;
    r_sense = 5.0e3;
    exc_scale = 1.0;
    power_up(3'd3, 1'b1);
    run_to_ready(START_LIMIT, found, strobes, early);
    fault = calibration_fault(found, strobes, early, ideal_code());
    if (fault == "") begin
      next_reading(found, reading);
      repeat (15) @(negedge clk);
      #1700 en = 1'b0;
      #10;
      if (ready !== 1'b0)
        fault = "ready still high with en low";
      repeat (2) @(negedge clk);
      #900 en = 1'b1;
    end
    if (fault == "") begin
      run_to_ready(START_LIMIT, found, strobes, early);
      fault = calibration_fault(found, strobes, early, ideal_code());
      if (fault != "")
        fault = {"after en rose again, ", fault};
    end
    if (fault == "")
      fault = reading_fault((vout - vzero) * 1.0e3, r_sense);
    verdict("en_toggled_mid_frame", fault);
  endtask

  // frame shape and reading at every msel, 5 to 7 acting as 16
  task automatic case_msel(input logic [2:0] msel_value);
    bit    found, early;
    int    strobes, cycles;
    real   reading;
    string fault;
    r_refr = 20.0e3;
    r_sense = 15.0e3;
    exc_scale = 1.0;
    power_up(msel_value, 1'b1);
    run_to_ready(START_LIMIT, found, strobes, early);
    fault = calibration_fault(found, strobes, early, ideal_code());
    if (fault == "")
      fault = reading_fault((vout - vzero) * 1.0e3, r_sense);
    if (fault == "") begin
      wait_frame(100, cycles);
      if (cycles < 0)
        fault = "no frame after the first reading";
    end
    if (fault == "") begin
      read_frame();
      fault = frame_fault(order_of(msel_value), 1'b0, 1'b1);
      if (fault == "" && frame_length != 2 * order_of(msel_value) + 12)
        fault = $sformatf("frame of %0d cycles", frame_length);
    end
    verdict($sformatf("msel_%0d", msel_value), fault);
  endtask

  task automatic case_readings();
    bit    found, early;
    int    strobes;
    real   reading;
    real   ohms [0:4] = '{0.0, 5.0e3, 10.0e3, 15.0e3, 20.0e3};
    string fault;
    r_refr = 20.0e3;
    r_sense = 10.0e3;
    exc_scale = 1.0;
    power_up(3'd3, 1'b1);
    run_to_ready(START_LIMIT, found, strobes, early);
    fault = calibration_fault(found, strobes, early, ideal_code());
    for (int k = 0; k < 5; k++) begin
      string case_fault;
      case_fault = fault;
      if (case_fault == "") begin
        r_sense = ohms[k];
        next_reading(found, reading);
        if (!found)
          case_fault = "ready did not rise";
        else
          case_fault = reading_fault(reading, ohms[k]);
      end
      verdict($sformatf("reading_%0dk", $rtoi(ohms[k] / 1.0e3)), case_fault);
    end
  endtask

  initial begin
    repeat (3) @(negedge clk);
    counting = 1'b1;

    case_spread("search_spread_minus15", -0.15);
    case_spread("search_spread_minus10", -0.10);
    case_spread("search_spread_minus5", -0.05);
    case_spread("search_spread_zero", 0.0);
    case_spread("search_spread_plus5", 0.05);
    case_spread("search_spread_plus10", 0.10);
    case_spread("search_spread_plus15", 0.15);
    case_rail("rail_low", -0.17, 0);
    case_rail("rail_high", 0.17, 63);
    case_missing_reference();
    case_bw_change();
    case_en_toggle();
    for (int k = 0; k < 8; k++)
      case_msel(k[2:0]);
    case_readings();

    if (shape_errors == 0)
      verdict("bank_rules", "");
    else
      verdict("bank_rules", shape_first);

    $display("unknown_outputs = %0d", unknown);
    $display("failures = %0d", failures);
    $display("done");
    $finish;
  end
endmodule
