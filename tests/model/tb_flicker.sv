`timescale 1ns/1ps

module tb_flicker;
  milcor_pga_noise generator ();

  initial begin
    real             k_th, k_1f, exponent, fc, dt, sample;
    int              count, file;
    longint unsigned seed;
    string           path;
    if (!($value$plusargs("kth=%f", k_th) && $value$plusargs("k1f=%f", k_1f)
          && $value$plusargs("e=%f", exponent) && $value$plusargs("fc=%f", fc)
          && $value$plusargs("dt=%f", dt) && $value$plusargs("samples=%d", count)
          && $value$plusargs("seed=%d", seed) && $value$plusargs("out=%s", path)))
      $fatal(1, "needs +kth +k1f +e +fc +dt +samples +seed +out");
    file = $fopen(path, "w");
    if (file == 0)
      $fatal(1, "cannot write %s", path);
    generator.setup(k_th, k_1f, exponent, seed, 64'd1);
    for (int i = 0; i < count; i++) begin
      generator.step(dt, fc, sample);
      $fwrite(file, "%.9e\n", sample);
    end
    $fclose(file);
    $finish;
  end
endmodule
