// Testbench of the model's tuning DAC, calibration mode and carrier divider.
`timescale 1ps / 1fs

// The parameter file reaches the model through a macro because Icarus 13 cannot pass a string
// parameter down from a parent's parameter (iverilog issue 1442).
`ifndef VELKICK_PARAMS
`define VELKICK_PARAMS "model/velkick_typ.params"
`endif

module velkick_model_cal_tb;

  localparam real PI         = 3.14159265358979;
  localparam real HALF_PS    = 2000.0;            // 250 MHz reference
  localparam real SETTLE_PS  = 1000.0;            // inputs change this long after the falling edge
  localparam real SUPPLY     = 1.2;
  localparam real TARGET_GHZ = 4.0;
  localparam int  DIVIDE     = 16;

  // MEASUREMENT
  localparam real PHASE_AT_PS     = 1500.0;       // after the rising edge
  localparam real WINDOW_START_PS = 600.0;
  localparam real WINDOW_PS       = 1350.0;
  localparam real CARRIER_PS      = 20000.0;      // continuous carrier, each frequency reading
  localparam real STEP_WINDOW_PS  = 2000.0;       // just after a code change
  localparam real STEP_DELAY_PS   = 50.0;
  localparam int  GATE_CYCLES     = 256;          // reference cycles
  localparam int  CAL_START_CYCLES = 3;
  localparam int  LEAD_PULSES     = 3;
  localparam int  COARSE_STEP     = 8;            // codes, for the step in calibration

  // LIMITS
  // A pulse at the same symbols and tuning must repeat the reference exactly, so the pulse limits
  // are far below any physical figure.
  localparam real SAME_TOLERANCE     = 1e-6;      // relative, pulse frequency
  localparam real SAME_PHASE_DEG     = 0.01;
  localparam real CARRIER_TOLERANCE  = 1e-5;      // relative, two readings of one tuning
  localparam real STEP_TOLERANCE     = 1e-4;      // relative, right after a code change
  localparam real EDGE_TOLERANCE_PS  = 0.5;
  localparam real MIN_ENVELOPE_SHARE = 0.95;      // of the pulse's amplitude, through calibration
  localparam real MIN_PULSE_V        = 0.1;

  // SYMBOLS, as {b0, b1}
  localparam logic [1:0] FIRST  = 2'b01;
  localparam logic [1:0] SECOND = 2'b00;

  // MODEL
  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       b0 = 1'b0, b1 = 1'b0;
  logic       tsel = 1'b0;
  logic       cal;                                // unknown until the first check
  logic [5:0] dc = 6'd0, df = 6'd0;
  real        vc = 0.6, vcf = 0.6;
  real        vdd = SUPPLY;
  real        vi, vq;
  logic       fdiv;

  always #(HALF_PS) clk = ~clk;

  velkick_model #(.PARAMS(`VELKICK_PARAMS)) macro (
    .clk(clk), .b0(b0), .b1(b1), .rst_n(rst_n), .vc(vc), .vcf(vcf), .tsel(tsel), .cal(cal),
    .dc(dc), .df(df), .vdd(vdd), .vi(vi), .vq(vq), .fdiv(fdiv)
  );

  int failures = 0;

  task automatic check(input bit ok, input string what);
    if (!ok) begin
      failures++;
      $display("FAIL: %s", what);
    end
  endtask

  function automatic real absolute(input real x);
    absolute = x < 0.0 ? -x : x;
  endfunction

  function automatic real relative(input real value, input real reference);
    relative = absolute(value / reference - 1.0);
  endfunction

  function automatic real wrap_deg(input real x);
    wrap_deg = x - 360.0 * $floor((x + 180.0) / 360.0);
  endfunction

  // CARRIER CROSSINGS
  // rising zero crossings of vI, placed between the model's output samples
  real last_vi = 0.0, last_at = 0.0, cross_at;
  int  vi_rises = 0;
  bit  window_open = 1'b0;
  int  window_rises;
  real window_first, window_last;

  always @(vi) begin
    if (last_vi < 0.0 && vi >= 0.0) begin
      cross_at = last_at + ($realtime - last_at) * last_vi / (last_vi - vi);
      vi_rises++;
      if (window_open) begin
        if (window_rises == 0) window_first = cross_at;
        window_last = cross_at;
        window_rises++;
      end
    end
    last_vi = vi;
    last_at = $realtime;
  end

  // GHz over the next duration, 0 with fewer than two crossings
  task automatic carrier_ghz(input real duration, output real ghz);
    window_rises = 0;
    window_open = 1'b1;
    #(duration);
    window_open = 1'b0;
    ghz = window_rises > 1 ? 1000.0 * (window_rises - 1) / (window_last - window_first) : 0.0;
  endtask

  // ENVELOPE
  bit  envelope_watch = 1'b0;
  real envelope_low;

  always @(vi or vq) if (envelope_watch) begin
    if ($sqrt(vi * vi + vq * vq) < envelope_low) envelope_low = $sqrt(vi * vi + vq * vq);
  end

  // DIVIDER
  real fdiv_rises [$];
  bit  fdiv_watch = 1'b0;

  always @(fdiv) begin
    if (fdiv === 1'b1) fdiv_rises.push_back($realtime);
    if (fdiv_watch && cal === 1'b0 && fdiv !== 1'b0)
      check(0, $sformatf("FDIV went to %b at %.1f ns with CAL low", fdiv, $realtime / 1000.0));
  end

  // PULSES
  real pulse_ghz, pulse_deg, pulse_volts;

  // one clock period, ending where the bench may change its inputs
  task automatic next_pulse();
    real vi_at, vq_at;
    @(posedge clk);
    if (cal === 1'b0) check(fdiv === 1'b0, $sformatf("FDIV is %b at a pulse", fdiv));
    #(WINDOW_START_PS);
    fork
      carrier_ghz(WINDOW_PS, pulse_ghz);
      begin
        #(PHASE_AT_PS - WINDOW_START_PS);
        vi_at = vi;
        vq_at = vq;
      end
    join
    pulse_deg = $atan2(vq_at, vi_at) * 180.0 / PI;
    pulse_volts = $sqrt(vi_at * vi_at + vq_at * vq_at);
    @(negedge clk);
    #(SETTLE_PS);
  endtask

  task automatic send(input logic [1:0] symbol, input int pulses);
    {b0, b1} = symbol;
    repeat (pulses) next_pulse();
  endtask

  task automatic same_pulse(input real ghz, input real deg, input string what);
    check(pulse_volts > MIN_PULSE_V && relative(pulse_ghz, ghz) < SAME_TOLERANCE
          && absolute(wrap_deg(pulse_deg - deg)) < SAME_PHASE_DEG,
          $sformatf("%s: %.6f GHz at %.3f deg (%.3f V), the reference %.6f GHz at %.3f deg",
                    what, pulse_ghz, pulse_deg, pulse_volts, ghz, deg));
  endtask

  // CODES
  int  best_coarse, best_fine;
  real best_ghz;

  task automatic set_code(input int coarse, input int fine);
    dc = coarse;
    df = fine;
  endtask

  function automatic real pin_volts(input int code);
    pin_volts = macro.dac_gain * vdd * code / 4096.0 + macro.dac_offset_v;
  endfunction

  // Every code in calibration: the running frequency follows the code in the same time step,
  // never falls as the code rises, and agrees with the model's own code_ghz.
  task automatic sweep_codes();
    real ghz, previous;
    int  falls, strays;

    falls = 0;
    strays = 0;
    previous = 0.0;
    best_ghz = 0.0;
    tsel = 1'b1;
    cal = 1'b1;
    for (int code = 0; code < 4096; code++) begin
      set_code(code / 64, code % 64);
      #1;
      ghz = macro.f_ghz;
      if (ghz < previous) falls++;
      if (ghz != macro.code_ghz(dc, df)) strays++;
      if (code == 0 || absolute(ghz - TARGET_GHZ) < absolute(best_ghz - TARGET_GHZ)) begin
        best_ghz = ghz;
        best_coarse = code / 64;
        best_fine = code % 64;
      end
      previous = ghz;
    end
    cal = 1'b0;
    $display("codes: %.4f to %.4f GHz, nearest %.1f GHz at DC = %0d, DF = %0d, %.6f GHz",
             macro.code_ghz(0, 0), macro.code_ghz(63, 63), TARGET_GHZ, best_coarse, best_fine,
             best_ghz);
    check(falls == 0, $sformatf("the carrier falls at %0d of 4095 code steps", falls));
    check(strays == 0, $sformatf("the carrier differs from code_ghz at %0d codes", strays));
  endtask

  // CALIBRATION
  real cal_rose_at;

  task automatic start_calibration();
    fdiv_rises.delete();
    cal_rose_at = $realtime;
    cal = 1'b1;
  endtask

  // FDIV starts low and first rises eight carrier periods after CAL
  task automatic check_first_rise(input real ghz, input string what);
    real expected;
    expected = cal_rose_at + 8000.0 / ghz;
    check(fdiv_rises.size() > 0 && absolute(fdiv_rises[0] - expected) < EDGE_TOLERANCE_PS,
          $sformatf("%s: FDIV first rises at %.3f ns, expected %.3f ns", what,
                    fdiv_rises.size() > 0 ? fdiv_rises[0] / 1000.0 : 0.0, expected / 1000.0));
  endtask

  // FDIV periods between from and to against sixteen carrier periods
  task automatic check_fdiv_period(input real ghz, input real from, input real to,
                                   input string what);
    int  periods, wrong;
    real period;
    periods = 0;
    wrong = 0;
    for (int k = 1; k < fdiv_rises.size(); k++) begin
      if (fdiv_rises[k - 1] < from || fdiv_rises[k] > to) continue;
      period = fdiv_rises[k] - fdiv_rises[k - 1];
      periods++;
      if (relative(period, DIVIDE * 1000.0 / ghz) > CARRIER_TOLERANCE) wrong++;
    end
    check(periods > 0 && wrong == 0,
          $sformatf("%s: %0d of %0d FDIV periods are not 16 carrier periods at %.6f GHz", what,
                    wrong, periods, ghz));
  endtask

  // SEQUENCE
  real ref_ghz, ref_deg, same_ghz, same_deg, pulse_amplitude;
  real ghz, step_ghz, new_ghz, before_ghz, gate_start;
  int  vi_start, fdiv_start, gate_fdiv, gate_vi;

  initial begin
    // unknown CAL
    #(SETTLE_PS);
    check(fdiv === 1'bx, $sformatf("FDIV is %b while CAL is unknown", fdiv));
    cal = 1'b0;
    #1;
    check(fdiv === 1'b0, $sformatf("FDIV is %b once CAL is low", fdiv));
    fdiv_watch = 1'b1;
    @(negedge clk);
    #(SETTLE_PS) rst_n = 1'b1;

    sweep_codes();
    @(negedge clk);
    #(SETTLE_PS);

    // DAC AGAINST THE PINS
    // pulses at the code for the target, then at the same VC and VCF on the pins
    set_code(best_coarse, best_fine);
    send(FIRST, LEAD_PULSES);
    same_ghz = pulse_ghz;
    same_deg = pulse_deg;
    pulse_amplitude = pulse_volts;
    check(relative(pulse_ghz, best_ghz) < 0.01,
          $sformatf("DAC: the pulse runs at %.4f GHz, the code gives %.4f GHz", pulse_ghz,
                    best_ghz));

    tsel = 1'b0;
    vc = pin_volts(64 * best_coarse + best_fine);
    vcf = pin_volts(2048);
    send(FIRST, 2);
    same_pulse(same_ghz, same_deg, $sformatf("pins at VC = %.6f V, VCF = %.6f V", vc, vcf));

    tsel = 1'b1;
    vc = 0.2;
    vcf = 1.0;
    send(FIRST, 1);
    same_pulse(same_ghz, same_deg, "DAC with other pin voltages");

    // reference pulse of SECOND after FIRST
    send(SECOND, 2);
    ref_ghz = pulse_ghz;
    ref_deg = pulse_deg;
    $display("reference pulse: %.6f GHz at %.3f deg, %.3f V", ref_ghz, ref_deg, pulse_volts);

    // CALIBRATION FROM REST
    send(FIRST, 2);
    start_calibration();
    envelope_low = 1e9;
    #(SETTLE_PS / 2) envelope_watch = 1'b1;
    carrier_ghz(CARRIER_PS, ghz);
    check(relative(ghz, best_ghz) < CARRIER_TOLERANCE,
          $sformatf("calibration: the carrier runs at %.6f GHz, the code gives %.6f GHz", ghz,
                    best_ghz));
    check_first_rise(ghz, "from rest");
    check_fdiv_period(ghz, cal_rose_at, $realtime, "from rest");

    // one gate of reference cycles, the symbol inputs moving through it
    @(posedge clk);
    gate_start = $realtime;
    vi_start = vi_rises;
    fdiv_start = fdiv_rises.size();
    for (int cycle = 0; cycle < GATE_CYCLES; cycle++) begin
      @(posedge clk);
      if (cycle % 3 == 0) {b0, b1} = cycle;
    end
    gate_vi = vi_rises - vi_start;
    gate_fdiv = fdiv_rises.size() - fdiv_start;
    $display("gate of %0d cycles: %0d FDIV rises, %0d carrier rises", GATE_CYCLES, gate_fdiv,
             gate_vi);
    check(absolute(DIVIDE * gate_fdiv - gate_vi) <= DIVIDE,
          $sformatf("gate: %0d FDIV rises for %0d carrier rises", gate_fdiv, gate_vi));
    check_fdiv_period(ghz, gate_start, $realtime, "gate");

    // a code step moves the carrier at once
    @(negedge clk);
    #(SETTLE_PS);
    before_ghz = ghz;
    set_code(best_coarse + COARSE_STEP < 64 ? best_coarse + COARSE_STEP : best_coarse - COARSE_STEP,
             0);
    #(STEP_DELAY_PS);
    carrier_ghz(STEP_WINDOW_PS, step_ghz);
    gate_start = $realtime;
    carrier_ghz(CARRIER_PS, new_ghz);
    $display("code step to DC = %0d, DF = 0: %.6f GHz at once, %.6f GHz later", dc, step_ghz,
             new_ghz);
    check(relative(step_ghz, new_ghz) < STEP_TOLERANCE && relative(new_ghz, before_ghz) > 0.01,
          $sformatf("code step: %.6f GHz at once, %.6f GHz later, %.6f GHz before", step_ghz,
                    new_ghz, before_ghz));
    check(relative(new_ghz, macro.code_ghz(dc, df)) < CARRIER_TOLERANCE,
          $sformatf("code step: %.6f GHz, the code gives %.6f GHz", new_ghz,
                    macro.code_ghz(dc, df)));
    check_fdiv_period(new_ghz, gate_start, $realtime, "after the code step");

    // back to the target code, SECOND captured before CAL falls
    set_code(best_coarse, best_fine);
    {b0, b1} = SECOND;
    @(negedge clk);
    #(SETTLE_PS);
    envelope_watch = 1'b0;
    check(envelope_low > MIN_ENVELOPE_SHARE * pulse_amplitude,
          $sformatf("calibration: the envelope falls to %.3f V against %.3f V in a pulse",
                    envelope_low, pulse_amplitude));
    cal = 1'b0;
    #1;
    check(fdiv === 1'b0, $sformatf("FDIV is %b after CAL falls", fdiv));
    next_pulse();
    same_pulse(ref_ghz, ref_deg, "first pulse after calibration");

    // CALIBRATION ENDING WITH CLK HIGH
    // the ring runs on to the falling edge and the next pulse is as before
    send(FIRST, 2);
    start_calibration();
    repeat (CAL_START_CYCLES) @(posedge clk);
    {b0, b1} = SECOND;
    @(posedge clk);
    #(SETTLE_PS) cal = 1'b0;
    #(PHASE_AT_PS - SETTLE_PS);
    check($sqrt(vi * vi + vq * vq) > MIN_ENVELOPE_SHARE * pulse_amplitude,
          "calibration ending with CLK high: the carrier stops before CLK falls");
    @(negedge clk);
    #(SETTLE_PS);
    check($sqrt(vi * vi + vq * vq) < MIN_PULSE_V,
          "calibration ending with CLK high: the carrier runs on after CLK falls");
    next_pulse();
    same_pulse(ref_ghz, ref_deg, "first pulse after calibration ending with CLK high");

    // CALIBRATION FROM INSIDE A PULSE
    // the carrier runs on and FDIV counts from the rising edge of CAL
    send(FIRST, 2);
    @(posedge clk);
    #(SETTLE_PS);
    start_calibration();
    @(negedge clk);
    #(SETTLE_PS);
    check($sqrt(vi * vi + vq * vq) > MIN_ENVELOPE_SHARE * pulse_amplitude,
          "calibration from inside a pulse: the carrier stops when CLK falls");
    carrier_ghz(CARRIER_PS, ghz);
    check_first_rise(ghz, "from inside a pulse");
    check_fdiv_period(ghz, cal_rose_at, $realtime, "from inside a pulse");
    {b0, b1} = SECOND;
    @(negedge clk);
    #(SETTLE_PS) cal = 1'b0;
    next_pulse();
    same_pulse(ref_ghz, ref_deg, "first pulse after calibration from inside a pulse");

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
