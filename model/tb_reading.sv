`timescale 1ns/1ps

module tb_reading;
  localparam int READY_LIMIT = 200;
  localparam int FRAME_LIMIT = 100;

  // noise is referred to the pin through the nominal channel, 500 mV at the
  // output for 20 kOhm x 3.125 uA at the pin
  localparam real PIN_PER_OUTPUT = 20.0e3 * 3.125e-6 / 0.5;

  logic       clk = 1'b0;
  logic       en = 1'b0;
  logic [2:0] msel = 3'd0;
  logic       bw = 1'b1;
  real        r_sense;
  real        r_refr = 20.0e3;
  real        exc_scale = 1.0;

  wire        cmp, ready, half, exc_on, refsel, dis, pga_rst, int_rst, bw_q, strobe;
  wire [5:0]  trim;
  wire        a_lp, b_lp;
  wire [4:0]  a_lz, a_ls, a_rz, a_rs, b_lz, b_ls, b_rz, b_rs;
  real        vout, vzero;

  milcor_ctrl ctrl (
    .clk, .en, .msel, .bw, .cmp,
    .ready, .trim, .half, .exc_on, .refsel, .dis, .pga_rst, .int_rst, .bw_q, .strobe,
    .a_lp, .a_lz, .a_ls, .a_rz, .a_rs, .b_lp, .b_lz, .b_ls, .b_rz, .b_rs
  );

  milcor_channel channel (
    .clk, .en, .trim, .half, .exc_on, .refsel, .dis, .pga_rst, .int_rst, .bw_q, .strobe,
    .a_lp, .a_lz, .a_ls, .a_rz, .a_rs, .b_lp, .b_lz, .b_ls, .b_rz, .b_rs,
    .r_sense, .r_refr, .exc_scale, .cmp, .vout, .vzero
  );

  // 200 kHz
  always #2500 clk = ~clk;

  task automatic next_ready(input int limit, output bit found);
    int cycles;
    cycles = 0;
    while (ready === 1'b1 && cycles < limit) begin
      @(negedge clk);
      cycles++;
    end
    while (ready !== 1'b1 && cycles < limit) begin
      @(negedge clk);
      cycles++;
    end
    found = ready === 1'b1;
  endtask

  initial begin
    int  order, bw_value, frames;
    bit  found;
    real reading, sum, square, mean, rms;

    if (!$value$plusargs("rsense=%f", r_sense))
      $fatal(1, "no +rsense=OHM given");
    if (!$value$plusargs("m=%d", order))
      $fatal(1, "no +m=M given");
    if (!$value$plusargs("bw=%d", bw_value) || (bw_value != 0 && bw_value != 1))
      $fatal(1, "+bw=0 or +bw=1 must be given");
    if (!$value$plusargs("frames=%d", frames))
      frames = 0;
    void'($value$plusargs("rrefr=%f", r_refr));
    void'($value$plusargs("exc_scale=%f", exc_scale));
    case (order)
      1:       msel = 3'd0;
      2:       msel = 3'd1;
      4:       msel = 3'd2;
      8:       msel = 3'd3;
      16:      msel = 3'd4;
      default: $fatal(1, "+m=%0d is not 1, 2, 4, 8 or 16", order);
    endcase
    if (frames < 0 || frames == 1)
      $fatal(1, "+frames=%0d, the rms needs at least 2 frames", frames);
    if (!(r_sense >= 0.0 && r_refr >= 0.0 && exc_scale > 0.0))
      $fatal(1, "+rsense, +rrefr and +exc_scale must not be negative");
    bw = bw_value[0];

    // start-up calibration, then the first reading with ready high
    repeat (3) @(negedge clk);
    en = 1'b1;
    next_ready(READY_LIMIT, found);
    $display("trim_code = %0d", trim);
    $display("ready = %0d", found);
    if (!found)
      $finish;
    reading = vout - vzero;
    $display("reading_mv = %.6f", reading * 1.0e3);

    // frame readings for the noise
    if (frames > 0) begin
      sum = reading;
      square = reading * reading;
      for (int k = 1; k < frames; k++) begin
        next_ready(FRAME_LIMIT, found);
        if (!found)
          $fatal(1, "ready did not rise in frame %0d", k);
        reading = vout - vzero;
        sum += reading;
        square += reading * reading;
      end
      mean = sum / frames;
      rms = $sqrt((square - frames * mean * mean) / (frames - 1));
      $display("mean_mv = %.6f", mean * 1.0e3);
      $display("noise_uv = %.4f", rms * PIN_PER_OUTPUT * 1.0e6);
    end
    $finish;
  end
endmodule
