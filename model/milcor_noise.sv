`timescale 1ns/1ps

// Gaussian draws from a seeded stream. $dist_normal takes integer moments, so
// it is asked for micro-units; a built-in call costs Icarus far less than a
// generator written out in statements.
module milcor_gauss;
  integer state = 1;

  // splitmix64 spreads a small seed and a stream number over the state
  task automatic seed(input longint unsigned value, input longint unsigned stream);
    longint unsigned z;
    z = value * 64'h9E3779B97F4A7C15 + stream * 64'hD1B54A32D192ED03 + 64'h632BE59BD9B4E019;
    z = (z ^ (z >> 30)) * 64'hBF58476D1CE4E5B9;
    z = (z ^ (z >> 27)) * 64'h94D049BB133111EB;
    z = z ^ (z >> 31);
    state = z[31:0];
  endtask

  task normal(output real g);
    g = $dist_normal(state, 0, 1000000) * 1.0e-6;
  endtask
endmodule

// Input-referred noise of the PGA as seen at its output: white density k_th
// plus k_1f / f^E, both through the closed loop's first-order roll-off. The
// 1/f^E part is a sum of relaxation sections, PER_DECADE to a decade from
// F_LOW up, each an Ornstein-Uhlenbeck process with its own copy of the
// roll-off, advanced by the exact discrete-time solution so that any step
// and any corner alias correctly.
module milcor_pga_noise #(
  parameter real F_LOW      = 0.01,
  parameter int  PER_DECADE = 2,
  parameter int  SECTIONS   = 19
);
  localparam real PI = 3.14159265358979323846;

  milcor_gauss source ();

  real k_th = 0.0;
  real corner [0:SECTIONS-1];
  real level  [0:SECTIONS-1];
  real slow   [0:SECTIONS-1];
  real out    [0:SECTIONS-1];
  real white = 0.0;

  // coefficients of the last step, kept while dt and fc stay the same
  real last_dt = -1.0;
  real last_fc = -1.0;
  real decay_slow [0:SECTIONS-1];
  real decay_out  [0:SECTIONS-1];
  real coupling   [0:SECTIONS-1];
  real chol_11    [0:SECTIONS-1];
  real chol_21    [0:SECTIONS-1];
  real chol_22    [0:SECTIONS-1];
  bit  plain      [0:SECTIONS-1];
  real white_decay;
  real white_drive;

  // 1 - exp(-x) without cancellation for small x
  function automatic real one_minus_exp(input real x);
    if (x < 1.0e-5)
      return x - x * x / 2.0 + x * x * x / 6.0;
    return 1.0 - $exp(-x);
  endfunction

  // Lorentzians of corner f_i and low-frequency level A_i, spaced by r,
  // sum to K / f^E when A_i = K f_i^-E (2 / pi) sin(pi E / 2) ln r
  task automatic setup(input real white_level, input real flicker_level, input real exponent,
                       input longint unsigned seed_value, input longint unsigned stream);
    real ratio, weight, g;
    source.seed(seed_value, stream);
    k_th = white_level;
    ratio = 10.0 ** (1.0 / PER_DECADE);
    weight = 2.0 / PI * $sin(PI * exponent / 2.0) * $ln(ratio);
    for (int i = 0; i < SECTIONS; i++) begin
      corner[i] = F_LOW * ratio ** i;
      level[i] = flicker_level * weight * corner[i] ** (-exponent);
      source.normal(g);
      slow[i] = g * $sqrt(level[i] * PI * corner[i] / 2.0);
      out[i] = slow[i];
    end
    white = 0.0;
    last_dt = -1.0;
  endtask

  task automatic coefficients(input real dt, input real fc);
    real a, b, c, drive, q11, q12, q22;
    b = 2.0 * PI * fc;
    for (int i = 0; i < SECTIONS; i++) begin
      a = 2.0 * PI * corner[i];
      // the closed form divides by b - a, so a section too near the
      // roll-off is moved 6 % away from it
      if (a > b / 1.06 && a < b * 1.06)
        a = a < b ? b / 1.06 : b * 1.06;
      // a section far below the roll-off passes it unchanged and needs no
      // state of its own for the filtered copy
      plain[i] = a < b / 100.0;
      c = b / (b - a);
      drive = level[i] * a * a / 2.0;
      decay_slow[i] = $exp(-a * dt);
      decay_out[i] = $exp(-b * dt);
      coupling[i] = c * (decay_slow[i] - decay_out[i]);
      q11 = drive * one_minus_exp(2.0 * a * dt) / (2.0 * a);
      q12 = drive * c * (one_minus_exp(2.0 * a * dt) / (2.0 * a)
                         - one_minus_exp((a + b) * dt) / (a + b));
      q22 = drive * c * c * (one_minus_exp(2.0 * a * dt) / (2.0 * a)
                             - 2.0 * one_minus_exp((a + b) * dt) / (a + b)
                             + one_minus_exp(2.0 * b * dt) / (2.0 * b));
      chol_11[i] = $sqrt(q11);
      chol_21[i] = q11 > 0.0 ? q12 / chol_11[i] : 0.0;
      chol_22[i] = q22 > chol_21[i] * chol_21[i] ? $sqrt(q22 - chol_21[i] * chol_21[i]) : 0.0;
    end
    white_decay = $exp(-b * dt);
    white_drive = $sqrt(k_th * b / 4.0 * one_minus_exp(2.0 * b * dt));
    last_dt = dt;
    last_fc = fc;
  endtask

  // advance by dt and return the noise at the PGA input, through the roll-off at fc
  task step(input real dt, input real fc, output real sample);
    real g1, g2, held;
    if (dt != last_dt || fc != last_fc)
      coefficients(dt, fc);
    source.normal(g1);
    white = white_decay * white + white_drive * g1;
    sample = white;
    for (int i = 0; i < SECTIONS; i++) begin
      source.normal(g1);
      held = slow[i];
      slow[i] = decay_slow[i] * held + chol_11[i] * g1;
      if (plain[i])
        out[i] = slow[i];
      else begin
        source.normal(g2);
        out[i] = decay_out[i] * out[i] + coupling[i] * held + chol_21[i] * g1 + chol_22[i] * g2;
      end
      sample += out[i];
    end
  endtask
endmodule
