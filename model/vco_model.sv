// ----------------------------------------------------------------------
// vco_model: real-number model of arete-vco
// ----------------------------------------------------------------------
// The PLL designer's stand-in for the transistors:
//   f     = 1 / (2 pi sqrt(L (C_fix + C_lsb code + k C_var(VCTRL))))
//   C_var = 1/2 sum_i S_i(VCTRL), S_i: unit i's Cc in series with its
//           C_eff under the tank swing (the sizer's law), one side
// L, C_fix, C_lsb, k and the S_i tables come from one corner's parameter
// file (model/params/vco_CORNER.params, `make model CORNER=...`), named by
// PARAMS or the plusarg +vco_params=FILE. KVCO < 0: f falls as VCTRL rises.
// EN low: CLK held low. EN, CODE unknown, VCTRL not a number or outside
// the tables: CLK is X and an error is printed once.
`timescale 1ps/1fs

module vco_model #(
  parameter string PARAMS = "model/params/vco_tt.params"
) (
  input  real        vctrl,        // control (V)
  input  logic [2:0] code,         // band code {B2, B1, B0}
  input  logic       en,           // enable, active high
  output logic       clk = 1'b0    // clock; low while disabled
);
  localparam int NU = 8;           // units, at most
  localparam int NG = 64;          // grid points, at most

  // ---- parameters of the corner
  real    l_tank, c_fix, c_lsb, k_var;
  real    v0, dv;
  int     ng, nu;
  real    s_tab [0:NU-1][0:NG-1];
  string  corner;
  bit     loaded = 1'b0;

  // ---- band weight: code as an unsigned count
  function automatic int band_weight(input logic [2:0] c);
    return {29'd0, c[2], c[1], c[0]};
  endfunction

  // ---- C_var: half the sum of the units' series capacitance
  function automatic real c_var(input real v);
    real x, f, s;
    int  j;
    x = (v - v0) / dv;
    j = (x >= ng - 1) ? ng - 2 : int'($floor(x));
    f = x - j;
    s = 0.0;
    for (int i = 0; i < nu; i++)
      s += (1.0 - f) * s_tab[i][j] + f * s_tab[i][j+1];
    return 0.5 * s;
  endfunction

  // ---- frequency (Hz) from the tank equation
  function automatic real freq_hz(input logic [2:0] c, input real v);
    real ctot;
    ctot = c_fix + c_lsb * band_weight(c) + k_var * c_var(v);
    return 1.0 / (2.0 * 3.14159265358979 * $sqrt(l_tank * ctot));
  endfunction

  // ---- inputs the model can answer
  function automatic bit known(input logic [2:0] c, input real v);
    return (^c !== 1'bx) && (v == v) && v >= v0 && v <= v0 + (ng - 1) * dv;
  endfunction

  // ---- parameter file
  initial begin : read_params
    string file, line, key;
    int    fd, n, i, j;
    real   a;
    file = PARAMS;
    void'($value$plusargs("vco_params=%s", file));
    fd = $fopen(file, "r");
    if (fd == 0) $fatal(1, "vco_model: can't open parameter file %s", file);
    nu = 0; ng = 0;
    l_tank = 0.0; c_fix = 0.0; c_lsb = 0.0; k_var = 0.0;
    while ($fgets(line, fd)) begin
      if ($sscanf(line, "%s", key) < 1 || key.substr(0, 0) == "#") continue;
      if (key == "corner")      n = $sscanf(line, "%s %s", key, corner);
      else if (key == "l")      n = $sscanf(line, "%s %e", key, l_tank);
      else if (key == "c_fix")  n = $sscanf(line, "%s %e", key, c_fix);
      else if (key == "c_lsb")  n = $sscanf(line, "%s %e", key, c_lsb);
      else if (key == "k")      n = $sscanf(line, "%s %e", key, k_var);
      else if (key == "grid")   n = $sscanf(line, "%s %e %e %d", key, v0, dv, ng) - 2;
      else if (key == "unit") begin
        n = $sscanf(line, "%s %d %d %e", key, i, j, a) - 2;
        if (n == 2 && i >= 0 && i < NU && j >= 0 && j < NG) begin
          s_tab[i][j] = a;
          if (i >= nu) nu = i + 1;
        end else n = 0;
      end else n = 0;
      if (n != 2) $fatal(1, "vco_model: %s: can't read line: %s", file, line);
    end
    $fclose(fd);
    if (l_tank <= 0.0 || c_fix <= 0.0 || c_lsb <= 0.0 || k_var <= 0.0
        || ng < 2 || ng > NG || dv <= 0.0 || nu < 1)
      $fatal(1, "vco_model: %s lacks l, c_fix, c_lsb, k, grid or units", file);
    loaded = 1'b1;
  end

  // ---- enable: held low at once, a new run on each edge
  int  run = 0;
  bit  warned = 1'b0;
  always @(en) begin
    run++;
    warned = 1'b0;
    if (en === 1'b0) clk = 1'b0;
    else if (en !== 1'b1) clk = 1'bx;
  end

  // ---- oscillator: half a period at a time, from the present inputs
  always begin : osc
    int  r;
    real half_ps;
    wait (loaded);
    #0;                            // let the enable block count the run
    if (en !== 1'b1) @(en);
    else if (!known(code, vctrl)) begin
      clk = 1'bx;
      if (!warned)
        $error("vco_model: CODE %b or VCTRL %g V is outside the model (grid %g..%g V)",
               code, vctrl, v0, v0 + (ng - 1) * dv);
      warned = 1'b1;
      @(en or code or vctrl);
    end else begin
      warned = 1'b0;
      if (clk === 1'bx) clk = 1'b0;
      r = run;
      half_ps = 0.5e12 / freq_hz(code, vctrl);
      #(half_ps);
      if (en === 1'b1 && r == run && known(code, vctrl)) clk = ~clk;
    end
  end
endmodule
