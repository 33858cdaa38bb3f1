// ----------------------------------------------------------------------
// vco_model: real-number model of arete-vco
// ----------------------------------------------------------------------
// The PLL designer's stand-in for the transistors:
//   f     = 1 / (2 pi sqrt(L (C_fix + C_lsb code + k C_var(VCTRL, A))))
//   A     = a0 + a1 code + a2 VCTRL, the tank's swing a side
//   C_var = 1/2 sum_i S_i(VCTRL, A), S_i: unit i's Cc in series with its
//           C_eff under the swing (the sizer's law), one side
// L, C_fix, C_lsb, k, a0-a2 and the S_i tables come from one corner's parameter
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
  localparam int NG = 64;          // control points, at most
  localparam int NA = 8;           // swing points, at most

  // ---- parameters of the corner
  real    l_tank, c_fix, c_lsb, k_var;
  real    a0, a1, a2;
  real    v0, dv, ag0, da;
  int     ng, na, nu;
  real    s_tab [0:NU-1][0:NG-1][0:NA-1];
  string  corner;
  bit     loaded = 1'b0;

  // ---- band weight: code as an unsigned count
  function automatic int band_weight(input logic [2:0] c);
    return {29'd0, c[2], c[1], c[0]};
  endfunction

  // ---- the tank's swing a side (V)
  function automatic real swing(input logic [2:0] c, input real v);
    return a0 + a1 * band_weight(c) + a2 * v;
  endfunction

  // ---- C_var: half the sum of the units' series capacitance
  function automatic real c_var(input real v, input real a);
    real x, y, fx, fy, s;
    int  j, m;
    x = (v - v0) / dv;
    j = (x >= ng - 1) ? ng - 2 : int'($floor(x));
    fx = x - j;
    y = (a - ag0) / da;
    m = (y >= na - 1) ? na - 2 : (y < 0.0 ? 0 : int'($floor(y)));
    fy = y - m;
    s = 0.0;
    for (int i = 0; i < nu; i++)
      s += (1.0 - fx) * ((1.0 - fy) * s_tab[i][j][m] + fy * s_tab[i][j][m+1])
         + fx * ((1.0 - fy) * s_tab[i][j+1][m] + fy * s_tab[i][j+1][m+1]);
    return 0.5 * s;
  endfunction

  // ---- frequency (Hz) from the tank equation
  function automatic real freq_hz(input logic [2:0] c, input real v);
    real ctot;
    ctot = c_fix + c_lsb * band_weight(c) + k_var * c_var(v, swing(c, v));
    return 1.0 / (2.0 * 3.14159265358979 * $sqrt(l_tank * ctot));
  endfunction

  // ---- inputs the model can answer
  function automatic bit known(input logic [2:0] c, input real v);
    return (^c !== 1'bx) && (v == v) && v >= v0 && v <= v0 + (ng - 1) * dv;
  endfunction

  // ---- parameter file
  initial begin : read_params
    string file, line, key;
    int    fd, n, i, j, m;
    real   a;
    file = PARAMS;
    void'($value$plusargs("vco_params=%s", file));
    fd = $fopen(file, "r");
    if (fd == 0) $fatal(1, "vco_model: can't open parameter file %s", file);
    nu = 0; ng = 0; na = 0;
    l_tank = 0.0; c_fix = 0.0; c_lsb = 0.0; k_var = 0.0;
    a0 = 0.0; a1 = 0.0; a2 = 0.0;
    while ($fgets(line, fd)) begin
      if ($sscanf(line, "%s", key) < 1 || key.substr(0, 0) == "#") continue;
      if (key == "corner")      n = $sscanf(line, "%s %s", key, corner);
      else if (key == "l")      n = $sscanf(line, "%s %e", key, l_tank);
      else if (key == "c_fix")  n = $sscanf(line, "%s %e", key, c_fix);
      else if (key == "c_lsb")  n = $sscanf(line, "%s %e", key, c_lsb);
      else if (key == "k")      n = $sscanf(line, "%s %e", key, k_var);
      else if (key == "swing")  n = $sscanf(line, "%s %e %e %e", key, a0, a1, a2) - 2;
      else if (key == "grid")   n = $sscanf(line, "%s %e %e %d", key, v0, dv, ng) - 2;
      else if (key == "agrid")  n = $sscanf(line, "%s %e %e %d", key, ag0, da, na) - 2;
      else if (key == "unit") begin
        n = $sscanf(line, "%s %d %d %d %e", key, i, j, m, a) - 3;
        if (n == 2 && i >= 0 && i < NU && j >= 0 && j < NG && m >= 0 && m < NA) begin
          s_tab[i][j][m] = a;
          if (i >= nu) nu = i + 1;
        end else n = 0;
      end else n = 0;
      if (n != 2) $fatal(1, "vco_model: %s: can't read line: %s", file, line);
    end
    $fclose(fd);
    if (l_tank <= 0.0 || c_fix <= 0.0 || c_lsb <= 0.0 || k_var <= 0.0 || a0 <= 0.0
        || ng < 2 || ng > NG || dv <= 0.0 || na < 2 || na > NA || da <= 0.0 || nu < 1)
      $fatal(1, "vco_model: %s lacks l, c_fix, c_lsb, k, swing, grid, agrid or units", file);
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
