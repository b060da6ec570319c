// Model bench top: drives the model with one long pulse or a PRBS run and writes its waves.
`timescale 1ps / 1fs

module velkick_model_tb;

  localparam real PERIOD_PS = 4000.0;
  localparam real EDGE_PS   = 62.5;    // 0 to 100%, as the transistor benches' 50 ps 10 to 90%
  localparam real STEP_PS   = 5.0;

  string params, waves;
  real   vdd, vc, vcf;
  int    symbols, long_pulse, fd;

  logic clk = 0, rst_n = 1;
  logic [1:0] mode = 2'd2;   // PRBS-7 QPSK
  logic b0, b1;
  real  vi, vq;

  velkick_seq sequencer (.clk(clk), .rst_n(rst_n), .mode(mode), .ext_b0(1'b0), .ext_b1(1'b0),
                         .b0(b0), .b1(b1));

  velkick_model #(.PARAMS("model.params"), .STEP_PS(STEP_PS)) dut (
    .clk(clk), .b0(b0), .b1(b1), .rst_n(rst_n), .vc(vc), .vcf(vcf), .vi(vi), .vq(vq));

  // CLOCK
  // the written clk ramps through each edge, so its 50% point falls on the logic edge
  real edge_at = -1e9;
  logic level = 0;

  function automatic real clk_volts(input real now);
    real x;
    x = (now - edge_at) / EDGE_PS + 0.5;
    x = x < 0.0 ? 0.0 : (x > 1.0 ? 1.0 : x);
    clk_volts = vdd * (level ? x : 1.0 - x);
  endfunction

  task automatic toggle(input logic value);
    clk     = value;
    level   = value;
    edge_at = $realtime;
  endtask

  // WAVES
  initial begin
    if (!$value$plusargs("vdd=%f", vdd)) $fatal(1, "model bench: no +vdd");
    if (!$value$plusargs("vc=%f", vc))   $fatal(1, "model bench: no +vc");
    if (!$value$plusargs("vcf=%f", vcf)) $fatal(1, "model bench: no +vcf");
    if (!$value$plusargs("waves=%s", waves)) $fatal(1, "model bench: no +waves");
    if (!$value$plusargs("symbols=%d", symbols)) symbols = 0;
    if (!$value$plusargs("long=%d", long_pulse)) long_pulse = 0;
    fd = $fopen(waves, "w");
    if (fd == 0) $fatal(1, "model bench: cannot write %s", waves);
    $fwrite(fd, "time clk b0 b1 ip in qp qn\n");
  end

  always #(STEP_PS)
    $fwrite(fd, "%.6e %.6f %.3f %.3f %.6f %.6f %.6f %.6f\n", $realtime * 1e-12, clk_volts($realtime),
            b0 === 1'b1 ? vdd : 0.0, b1 === 1'b1 ? vdd : 0.0, vi / 2, -vi / 2, vq / 2, -vq / 2);

  // STIMULUS
  // one 8 ns pulse for the frequency, or two lead-in pulses and then the PRBS symbols
  initial begin
    #1.0 rst_n = 0;
    #499.0 rst_n = 1;
    #500.0;
    if (long_pulse) begin
      toggle(1);
      #7937.5 toggle(0);
      #1000.0;
    end else begin
      repeat (symbols + 2) begin
        toggle(1);
        #(PERIOD_PS / 2) toggle(0);
        #(PERIOD_PS / 2);
      end
    end
    $fclose(fd);
    $finish;
  end

endmodule
