// ----------------------------------------------------------------------
// vco_model_points: the model's frequency at listed points
// ----------------------------------------------------------------------
// vvp ... +vco_params=FILE +points=FILE: each line of the points file,
// "CODE VCTRL", is held with EN high; the mean period of 20 cycles after
// 3 settles is printed as "point K: code C, VCTRL V, f F GHz".
`timescale 1ps/1fs

module vco_model_points;
  real        vctrl = 0.9;
  logic [2:0] code  = 3'd0;
  logic       en    = 1'b0;
  logic       clk;

  vco_model dut (.vctrl(vctrl), .code(code), .en(en), .clk(clk));

  initial begin : run
    string   file, line;
    int      fd, c, k;
    real     v;
    realtime t0, t1;
    if (!$value$plusargs("points=%s", file)) $fatal(1, "vco_model_points: no +points=FILE");
    fd = $fopen(file, "r");
    if (fd == 0) $fatal(1, "vco_model_points: can't open %s", file);
    k = 0;
    while ($fgets(line, fd)) begin
      if ($sscanf(line, "%d %f", c, v) != 2) $fatal(1, "vco_model_points: can't read '%s'", line);
      en = 1'b0;
      #100;
      code = c[2:0];
      vctrl = v;
      en = 1'b1;
      repeat (3) @(posedge clk);
      t0 = $realtime;
      repeat (20) @(posedge clk);
      t1 = $realtime;
      $display("point %0d: code %0d, VCTRL %.3f V, f %.9f GHz", k, c, v, 20.0 / ((t1 - t0) * 1e-3));
      k++;
    end
    $fclose(fd);
    $finish;
  end
endmodule
