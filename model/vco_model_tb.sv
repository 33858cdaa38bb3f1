// ----------------------------------------------------------------------
// vco_model_tb: self-checking bench of the real-number model
// ----------------------------------------------------------------------
// Runs vco_model on tests/cases/model_params.txt (round numbers, linear
// tables) and checks:
//   held    EN low from time 0: CLK low, never X, at every change
//   period  EN high: the mean period of 10 cycles matches the equation
//           within 10 ppm at codes 1, 3, 6 x VCTRL 0.3, 0.9, 1.5 V
//   hold    EN falling: CLK low at once and stays low
//   unknown X on CODE or EN, VCTRL not a number or off the grid: CLK X
//   known   CLK never X or Z while every input is known
// Ends with "vco_model_tb: PASS, N checks" or "vco_model_tb: FAIL, ...".
// iverilog -g2012 model/vco_model.sv model/vco_model_tb.sv; vvp a.out
`timescale 1ps/1fs

module vco_model_tb;
  real        vctrl = 0.9;
  logic [2:0] code  = 3'd0;
  logic       en    = 1'b0;
  logic       clk;
  int         checks = 0, fails = 0;
  bit         expect_x = 1'b0;

  vco_model #(.PARAMS("tests/cases/model_params.txt")) dut (
    .vctrl(vctrl), .code(code), .en(en), .clk(clk));

  // ---- the equation, written out with the test file's numbers
  function automatic real f_expected(input int c, input real v);
    real a, cvar, ctot;
    a = 0.45 - 0.01 * c - 0.02 * v;
    cvar = 0.5 * ((0.2e-12 + 0.1e-12 * v + 0.2e-12 * a) + (0.4e-12 - 0.05e-12 * v - 0.1e-12 * a));
    ctot = 2.0e-12 + 0.1e-12 * c + 1.5 * cvar;
    return 1.0 / (2.0 * 3.14159265358979 * $sqrt(2e-9 * ctot));
  endfunction

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      fails++;
      $display("vco_model_tb: check failed at %0t ps: %s", $time, what);
    end
  endtask

  // ---- known: no X or Z while the inputs are known
  always @(clk)
    if (clk !== 1'b0 && clk !== 1'b1 && !expect_x)
      check(1'b0, $sformatf("CLK is %b with known inputs", clk));

  // ---- held: no edge while EN is low
  always @(clk)
    if (en === 1'b0 && clk !== 1'b0)
      check(1'b0, $sformatf("CLK %b while EN is low", clk));

  task automatic measure(input int c, input real v);
    realtime t0, t1;
    real     f, fx;
    code = c[2:0];
    vctrl = v;
    repeat (3) @(posedge clk);
    t0 = $realtime;
    repeat (10) @(posedge clk);
    t1 = $realtime;
    f = 10.0 / ((t1 - t0) * 1e-12);
    fx = f_expected(c, v);
    check(f / fx - 1.0 < 1e-5 && fx / f - 1.0 < 1e-5,
          $sformatf("code %0d, VCTRL %.2f V: %.6f GHz, equation %.6f GHz", c, v, f / 1e9, fx / 1e9));
  endtask

  initial begin
    #0 check(clk === 1'b0, "CLK not low at time 0 with EN low");
    #5000 check(clk === 1'b0, "CLK not held low over 5 ns with EN low");

    // ---- period at three codes and three controls
    en = 1'b1;
    for (int i = 0; i < 3; i++)
      for (int j = 0; j < 3; j++)
        measure(i == 0 ? 1 : (i == 1 ? 3 : 6), 0.3 + 0.6 * j);

    // ---- hold: EN falls mid-cycle
    @(posedge clk) #100 en = 1'b0;
    #0 check(clk === 1'b0, "CLK not low at once when EN fell");
    #5000 check(clk === 1'b0, "CLK not held low after EN fell");

    // ---- unknown inputs give X
    expect_x = 1'b1;
    en = 1'b1; code = 3'b1x0; vctrl = 0.9;
    #2000 check(clk === 1'bx, "CODE with X: CLK not X");
    code = 3'd3; en = 1'bx;
    #2000 check(clk === 1'bx, "EN X: CLK not X");
    en = 1'b1; vctrl = 0.0 / 0.0;
    #2000 check(clk === 1'bx, "VCTRL not a number: CLK not X");
    vctrl = 2.0;
    #2000 check(clk === 1'bx, "VCTRL off the grid: CLK not X");
    en = 1'b0;
    #0 check(clk === 1'b0, "CLK not low when EN fell after X");
    expect_x = 1'b0;

    // ---- known again: runs after the X
    vctrl = 0.9; en = 1'b1;
    measure(3, 0.9);

    if (fails == 0) $display("vco_model_tb: PASS, %0d checks", checks);
    else $display("vco_model_tb: FAIL, %0d of %0d checks", fails, checks);
    $finish;
  end
endmodule
