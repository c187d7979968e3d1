// GLOV model testbench: VREF over temperature at each listed code pair, written as CSV
module glov_model_tb;
  real temp_c, vdd, vref, v1, v2, v3;
  logic [4:0] a2_code, a3_code;
  logic converged;
  string pairs_name, out_name;
  int pairs, out, a2, a3, found;

  glov_model dut (.temp_c, .vdd, .a2_code, .a3_code, .vref, .v1, .v2, .v3, .converged);

  initial begin
    if (!$value$plusargs("pairs=%s", pairs_name) || !$value$plusargs("out=%s", out_name)
        || !$value$plusargs("vdd=%f", vdd))
      $fatal(1, "usage: +pairs=FILE +out=FILE +vdd=VOLTS");
    pairs = $fopen(pairs_name, "r");
    out = $fopen(out_name, "w");
    if (pairs == 0 || out == 0)
      $fatal(1, "cannot open %s or %s", pairs_name, out_name);

    $fwrite(out, "a2_code,a3_code,vdd,temp_c,vref,v1,v2,v3\n");
    while (!$feof(pairs)) begin
      found = $fscanf(pairs, "%d %d\n", a2, a3);
      if (found != 2)
        $fatal(1, "%s: a line that is not two codes", pairs_name);
      for (int point = 0; point <= 33; point++) begin
        a2_code = a2[4:0];
        a3_code = a3[4:0];
        temp_c = -40.0 + 5.0 * point;
        #1;
        if (!converged)
          $fatal(1, "no solution at codes %0d/%0d, %.1f C", a2, a3, temp_c);
        $fwrite(out, "%0d,%0d,%.4f,%.1f,%.10f,%.10f,%.10f,%.10f\n", a2, a3, vdd, temp_c, vref, v1, v2, v3);
      end
    end
    $fclose(out);
    $finish;
  end
endmodule
