`timescale 1ns/1ps

module milcor_channel #(
  parameter real VCAL         = 0.5,       // bench vcal above vzero
  parameter real C_PIN        = 10.0e-12,  // board wiring of sense and refr
  parameter real R_DISCHARGE  = 3.0e3,     // 0.5 / 0.13 um nmos, gate at 1.2 V
  parameter real V_COMPLIANCE = 1.0,       // mirror headroom, reached by an open pin
  parameter real PGA_LOAD     = 1.18e-12,  // cap_cmim 28 x 28 um
  parameter real PGA_BW_LOAD  = 0.365e-12, // cap_cmim 15.6 x 15.6 um, switched in at bw = 0
  parameter real PGA_LOW      = 0.05,      // output swing, typical
  parameter real PGA_HIGH     = 0.95,
  parameter real OUT_LOW      = 0.02,
  parameter real OUT_HIGH     = 1.05
) (
  input  logic       clk,
  input  logic       en,
  input  logic [5:0] trim,
  input  logic       half,
  input  logic       exc_on,
  input  logic       refsel,
  input  logic       dis,
  input  logic       pga_rst,
  input  logic       int_rst,
  input  logic       bw_q,
  input  logic       strobe,
  input  logic       a_lp,
  input  logic [4:0] a_lz,
  input  logic [4:0] a_ls,
  input  logic [4:0] a_rz,
  input  logic [4:0] a_rs,
  input  logic       b_lp,
  input  logic [4:0] b_lz,
  input  logic [4:0] b_ls,
  input  logic [4:0] b_rz,
  input  logic [4:0] b_rs,
  input  real        r_sense,
  input  real        r_refr,
  input  real        exc_scale,
  output logic       cmp,
  output real        vout,
  output real        vzero
);
  localparam real PI = 3.14159265358979323846;
  localparam real BOLTZMANN = 1.380649e-23;
  localparam int  UNITS = 16;

  // +seed=N replaces the default; each noise source has its own stream
  localparam longint unsigned DEFAULT_SEED = 64'd1;
  localparam longint unsigned STREAM_PGA = 64'd1;
  localparam longint unsigned STREAM_KTC = 64'd2;

  // parameter file: exc_0 to exc_63, then the named figures
  localparam int EXC_CODES = 64;
  localparam int NAMES = EXC_CODES + 21;
  // the reading's own noise from the noise bench, absent from older files and then zero
  localparam int OPTIONAL = EXC_CODES + 17;

  real value [0:NAMES-1];
  bit  seen  [0:NAMES-1];

  real exc [0:EXC_CODES-1];
  real exc_half, pga_gain, pga_fc_bw0, pga_fc_bw1;
  real noise_kth, noise_k1f, noise_e;
  real cap_unit, cap_feedback, cap_store;
  real int_unit_a, int_unit_b, int_zero, cmp_offset;
  real vcm, vzero_level, temp;
  real vzero_noise, int_transfer, int_hold, int_store;

  bit              noisy = 1'b1;
  longint unsigned seed = DEFAULT_SEED;

  milcor_pga_noise pga_noise ();
  milcor_gauss     ktc_source ();

  // state
  real v_sense = 0.0;
  real v_refr = 0.0;
  real pga_out = 0.0;
  real pga_held_input = 0.0;
  real pga_held_noise = 0.0;
  real pga_noise_now = 0.0;
  real sample_a = 0.0;
  real sample_b = 0.0;
  real store_error = 0.0;
  real last_edge = 0.0;
  real vout_state = 0.0;

  function automatic string name_of(input int index);
    if (index < EXC_CODES)
      return $sformatf("exc_%0d", index);
    case (index - EXC_CODES)
      0:       return "exc_half";
      1:       return "pga_gain";
      2:       return "pga_fc_bw0";
      3:       return "pga_fc_bw1";
      4:       return "noise_kth";
      5:       return "noise_k1f";
      6:       return "noise_e";
      7:       return "cap_unit";
      8:       return "cap_feedback";
      9:       return "cap_store";
      10:      return "int_unit_a";
      11:      return "int_unit_b";
      12:      return "int_zero";
      13:      return "cmp_offset";
      14:      return "vcm";
      15:      return "vzero";
      16:      return "temp";
      17:      return "vzero_noise";
      18:      return "int_transfer";
      19:      return "int_hold";
      default: return "int_store";
    endcase
  endfunction

  function automatic int index_of(input string name);
    for (int i = 0; i < NAMES; i++)
      if (name == name_of(i))
        return i;
    return -1;
  endfunction

  function automatic bit is_number(input string text);
    bit digit;
    byte c;
    digit = 1'b0;
    for (int i = 0; i < text.len(); i++) begin
      c = text[i];
      if (c >= "0" && c <= "9")
        digit = 1'b1;
      else if (c != "+" && c != "-" && c != "." && c != "e" && c != "E")
        return 1'b0;
    end
    return digit;
  endfunction

  // every problem in the file is fatal, so that a run never goes on with a
  // default in place of a figure from the corner
  task automatic read_params(input string path);
    int    file, count, number, cut, index;
    string line, name, text, extra;
    real   number_value;
    string missing;

    for (int i = 0; i < NAMES; i++)
      seen[i] = 1'b0;
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "params: cannot open %s", path);

    number = 0;
    while (!$feof(file)) begin
      line = "";
      if ($fgets(line, file) == 0)
        break;
      number++;
      cut = line.len();
      for (int i = line.len() - 1; i >= 0; i--)
        if (line[i] == "#")
          cut = i;
      if (cut > 0)
        line = line.substr(0, cut - 1);
      else
        line = "";
      name = "";
      text = "";
      extra = "";
      count = $sscanf(line, "%s %s %s", name, text, extra);
      if (count <= 0 || name == "")
        continue;
      if (count != 2)
        $fatal(1, "params: %s line %0d is not 'name value': %s", path, number, line);
      index = index_of(name);
      if (index < 0)
        $fatal(1, "params: %s line %0d has an unknown name %s", path, number, name);
      if (seen[index])
        $fatal(1, "params: %s line %0d gives %s a second time", path, number, name);
      if (!is_number(text) || $sscanf(text, "%f", number_value) != 1
          || number_value - number_value != 0.0)
        $fatal(1, "params: %s line %0d, %s is not a number: %s", path, number, name, text);
      value[index] = number_value;
      seen[index] = 1'b1;
    end
    $fclose(file);

    missing = "";
    for (int i = 0; i < OPTIONAL; i++)
      if (!seen[i])
        missing = {missing, " ", name_of(i)};
    for (int i = OPTIONAL; i < NAMES; i++)
      if (!seen[i])
        value[i] = 0.0;
    if (missing != "")
      $fatal(1, "params: %s lacks%s", path, missing);

    for (int i = 0; i < EXC_CODES; i++)
      exc[i] = value[i];
    exc_half     = value[EXC_CODES];
    pga_gain     = value[EXC_CODES + 1];
    pga_fc_bw0   = value[EXC_CODES + 2];
    pga_fc_bw1   = value[EXC_CODES + 3];
    noise_kth    = value[EXC_CODES + 4];
    noise_k1f    = value[EXC_CODES + 5];
    noise_e      = value[EXC_CODES + 6];
    cap_unit     = value[EXC_CODES + 7];
    cap_feedback = value[EXC_CODES + 8];
    cap_store    = value[EXC_CODES + 9];
    int_unit_a   = value[EXC_CODES + 10];
    int_unit_b   = value[EXC_CODES + 11];
    int_zero     = value[EXC_CODES + 12];
    cmp_offset   = value[EXC_CODES + 13];
    vcm          = value[EXC_CODES + 14];
    vzero_level  = value[EXC_CODES + 15];
    temp         = value[EXC_CODES + 16];
    vzero_noise  = value[EXC_CODES + 17];
    int_transfer = value[EXC_CODES + 18];
    int_hold     = value[EXC_CODES + 19];
    int_store    = value[EXC_CODES + 20];

    // ranges
    for (int i = 0; i < EXC_CODES; i++)
      if (!(exc[i] > 0.0 && exc[i] < 1.0e-3))
        $fatal(1, "params: %s, exc_%0d = %g A is out of range", path, i, exc[i]);
    if (!(exc_half >= 0.0 && exc_half < 1.0e-3))
      $fatal(1, "params: %s, exc_half = %g A is out of range", path, exc_half);
    if (!(pga_gain > 0.0))
      $fatal(1, "params: %s, pga_gain must be positive", path);
    if (!(pga_fc_bw0 > 0.0 && pga_fc_bw1 > 0.0))
      $fatal(1, "params: %s, pga_fc_bw0 and pga_fc_bw1 must be positive", path);
    if (!(noise_kth >= 0.0 && noise_k1f >= 0.0))
      $fatal(1, "params: %s, noise densities must not be negative", path);
    if (!(noise_e > 0.0 && noise_e < 2.0))
      $fatal(1, "params: %s, noise_e = %g lies outside 0 to 2", path, noise_e);
    if (!(cap_unit > 0.0 && cap_feedback > 0.0 && cap_store > 0.0))
      $fatal(1, "params: %s, capacitances must be positive", path);
    if (!(int_unit_a > 0.0 && int_unit_b > 0.0))
      $fatal(1, "params: %s, int_unit_a and int_unit_b must be positive", path);
    if (!(vzero_noise >= 0.0 && int_transfer >= 0.0 && int_hold >= 0.0 && int_store >= 0.0))
      $fatal(1, "params: %s, noise figures must not be negative", path);
    if (!(temp > -273.15))
      $fatal(1, "params: %s, temp = %g C is below absolute zero", path, temp);
  endtask

  initial begin
    string path;
    int    flag;
    if (!$value$plusargs("params=%s", path))
      $fatal(1, "params: no +params=FILE given");
    if ($value$plusargs("seed=%d", seed) && seed == 0)
      $fatal(1, "+seed must be a positive integer");
    if ($value$plusargs("noise=%d", flag))
      noisy = flag != 0;
    read_params(path);
    pga_noise.setup(noisy ? noise_kth : 0.0, noisy ? noise_k1f : 0.0, noise_e, seed, STREAM_PGA);
    ktc_source.seed(seed, STREAM_KTC);
    vout_state = vzero_level;
    pga_out = vcm;
    vout = vzero_level;
    vzero = vzero_level;
    cmp = 1'b0;
  end

  function automatic int units(input logic [4:0] groups);
    return 8 * groups[4] + 4 * groups[3] + 2 * groups[2] + groups[1] + groups[0];
  endfunction

  function automatic real clip(input real x, input real low, input real high);
    return x < low ? low : (x > high ? high : x);
  endfunction

  task automatic gauss(input real sigma, output real draw);
    real g;
    draw = 0.0;
    if (noisy && sigma > 0.0) begin
      ktc_source.normal(g);
      draw = g * sigma;
    end
  endtask

  task automatic ktc(input real capacitance, output real draw);
    real g;
    draw = 0.0;
    if (noisy) begin
      ktc_source.normal(g);
      draw = g * $sqrt(BOLTZMANN * (temp + 273.15) / capacitance);
    end
  endtask

  // a pin is its board capacitance, the sensor and the discharge switch
  task automatic pin_step(inout real v, input real r, input real current, input logic discharge,
                          input real dt);
    real r_total, target;
    r_total = discharge ? (r * R_DISCHARGE / (r + R_DISCHARGE)) : r;
    if (r_total <= 0.0)
      v = 0.0;
    else begin
      target = current * r_total;
      v = target + (v - target) * $exp(-dt / (r_total * C_PIN));
    end
    v = clip(v, 0.0, V_COMPLIANCE);
  endtask

  // A transfer moves the units' charge against a summing node that sits
  // store_error off vzero, so both directions add the store's error, and
  // the OTA's own noise at the summing node in the same way. The units
  // carry kT/C from the end of the sample and again from the end of the
  // transfer.
  task automatic transfer(input logic [4:0] down, input logic [4:0] up, input real sample,
                          input real unit_gain);
    int  count;
    real sampled, transferred, summing;
    if (down != 0) begin
      count = units(down);
      ktc(count * cap_unit, sampled);
      ktc(count * cap_unit, transferred);
      gauss(int_transfer, summing);
      vout_state -= count * unit_gain * (sample - vzero_level + sampled + transferred - store_error - summing);
      vout_state += int_zero;
    end
    if (up != 0) begin
      count = units(up);
      ktc(count * cap_unit, sampled);
      ktc(count * cap_unit, transferred);
      gauss(int_transfer, summing);
      vout_state += count * unit_gain * (sample - vzero_level + sampled + transferred + store_error + summing);
      vout_state += int_zero;
    end
  endtask

  task automatic cycle(input real dt);
    real current, fc, pga_input, target, bank, kick, noise_sample, reference;

    // integrator, samples of the cycle before
    if (int_rst) begin
      ktc(cap_feedback, vout_state);
      vout_state += vzero_level;
      if (int_store > 0.0)
        gauss(int_store, store_error);
      else
        ktc(cap_store, store_error);
    end else begin
      transfer(a_ls, a_rs, sample_a, int_unit_a);
      transfer(b_ls, b_rs, sample_b, int_unit_b);
    end
    vout_state = clip(vout_state, OUT_LOW, OUT_HIGH);

    // excitation and pins
    current = exc_scale * (exc[trim] + (half ? exc_half : 0.0));
    pin_step(v_sense, r_sense, exc_on && !refsel ? current : 0.0, dis, dt);
    pin_step(v_refr, r_refr, exc_on && refsel ? current : 0.0, dis, dt);
    pga_input = refsel ? v_refr : v_sense;

    // pga, kicked by the bank that starts to sample and settling at fC
    fc = bw_q ? pga_fc_bw1 : pga_fc_bw0;
    if (noisy)
      pga_noise.step(dt, fc, noise_sample);
    else
      noise_sample = 0.0;
    bank = UNITS * cap_unit;
    kick = bank / (bank + PGA_LOAD + (bw_q ? 0.0 : PGA_BW_LOAD));
    if (pga_rst) begin
      pga_out = vcm;
      pga_held_input = pga_input;
      pga_held_noise = noise_sample;
    end else begin
      if (a_lp || b_lp)
        pga_out -= kick * (pga_out - vzero_level);
      target = clip(vcm - pga_gain * (pga_input - pga_held_input), PGA_LOW, PGA_HIGH);
      pga_out = target + (pga_out - target) * $exp(-2.0 * PI * fc * dt);
    end
    pga_noise_now = noise_sample - pga_held_noise;

    // samples held for the next cycle's transfer, each against vzero's noise of the moment
    gauss(vzero_noise, reference);
    if (a_lp)
      sample_a = clip(pga_out - pga_gain * pga_noise_now - reference, PGA_LOW, PGA_HIGH);
    if (b_lp)
      sample_b = clip(pga_out - pga_gain * pga_noise_now - reference, PGA_LOW, PGA_HIGH);
  endtask

  task automatic power_down();
    v_sense = 0.0;
    v_refr = 0.0;
    pga_out = vcm;
    sample_a = vzero_level;
    sample_b = vzero_level;
    vout_state = vzero_level;
  endtask

  // Each rising edge closes the cycle with the controls that held during it,
  // which the controller's nonblocking updates leave in place until this
  // block has run. The transfers use the samples of the cycle before, so the
  // integrator goes first and the PGA's new samples last.
  always @(posedge clk) begin
    real now, held;
    now = $realtime * 1.0e-9;
    if (!en)
      power_down();
    else
      cycle(now - last_edge);
    last_edge = now;
    vout = vout_state;
    // the OTA's noise, and with a measured store its error on the summing node, reach the output too
    if (en) begin
      gauss(int_hold, held);
      vout = vout_state + held + (int_store > 0.0 ? store_error : 0.0);
    end
  end

  // the comparator reads vout in the strobe cycle, after the last transfer
  always @(negedge clk)
    if (!en)
      cmp <= 1'b0;
    else if (strobe)
      cmp <= vout_state - vzero_level > VCAL + cmp_offset;
endmodule
