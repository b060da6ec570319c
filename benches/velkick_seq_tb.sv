`timescale 1ps / 1fs

// The parameter file reaches the model through a macro because Icarus 13 cannot pass a string
// parameter down from a parent's parameter (iverilog issue 1442).
`ifndef VELKICK_PARAMS
`define VELKICK_PARAMS "model/velkick_typ.params"
`endif

module velkick_seq_tb;

  localparam real PI         = 3.14159265358979;
  localparam real HALF_PS    = 2000.0;            // 250 MHz clock
  localparam real SETTLE_PS  = 1000.0;            // inputs change this long after the falling edge
  localparam real LAUNCH_PS  = 300.0;             // clock to output and wiring of b0, b1
  localparam real TARGET_GHZ = 4.0;
  localparam real VC_MAX     = 1.2;               // supply
  localparam real VCF_SET    = 0.6;

  localparam logic [1:0] MODE_EXTERNAL  = 2'd0;
  localparam logic [1:0] MODE_DE_BRUIJN = 2'd1;
  localparam logic [1:0] MODE_PRBS_QPSK = 2'd2;
  localparam logic [1:0] MODE_PRBS_BPSK = 2'd3;

  // RUN LENGTHS
  localparam int RESET_CYCLES      = 5;
  localparam int SEARCH_STEPS      = 16;
  localparam int EXTERNAL_SYMBOLS  = 96;
  localparam int DE_BRUIJN_SYMBOLS = 48;          // three cycles
  localparam int PRBS_SYMBOLS      = 254;         // two periods
  localparam int MAX_SYMBOLS       = 256;         // longest run
  localparam int EXTERNAL_SEED     = 20517;
  localparam int REPORT_LIMIT      = 4;           // problems printed per mode

  // DECODER
  localparam real WINDOW_START_PS   = 600.0;
  localparam real WINDOW_END_PS     = 1950.0;
  localparam real PHASE_AT_PS       = 1500.0;
  localparam real SAMPLE_PS         = 2.5;
  localparam int  WINDOW_SAMPLES    = int'((WINDOW_END_PS - WINDOW_START_PS) / SAMPLE_PS);
  localparam int  PHASE_SAMPLE      = int'((PHASE_AT_PS - WINDOW_START_PS) / SAMPLE_PS);
  localparam real MIN_AMPLITUDE_V   = 0.1;        // half the macro's 200 mV minimum
  localparam int  MIN_CROSSINGS     = 6;
  localparam real CARRIER_TOLERANCE = 0.02;       // of the carrier found by the VC search
  localparam real SEARCH_TOLERANCE_GHZ = 0.04;
  localparam real PHASE_LIMIT_DEG   = 45.0;

  // SEQUENCER AND MODEL
  logic       clk = 1'b0;
  logic       rst_n;
  logic [1:0] mode;
  logic       ext_b0, ext_b1;
  logic       launch_b0, launch_b1;
  wire        b0, b1;
  real        vc = 0.0;
  real        vcf = VCF_SET;
  real        vi, vq;

  always #(HALF_PS) clk = ~clk;

  velkick_seq sequencer (
    .clk(clk), .rst_n(rst_n), .mode(mode), .ext_b0(ext_b0), .ext_b1(ext_b1),
    .b0(launch_b0), .b1(launch_b1)
  );

  assign #(LAUNCH_PS) b0 = launch_b0;
  assign #(LAUNCH_PS) b1 = launch_b1;

  velkick_model #(.PARAMS(`VELKICK_PARAMS)) macro (
    .clk(clk), .b0(b0), .b1(b1), .rst_n(rst_n), .vc(vc), .vcf(vcf), .vi(vi), .vq(vq)
  );

  // PULSE COUNTER
  // counts envelope onsets on its own, apart from the decoder
  int  pulse_count = 0;
  bit  armed = 1'b1;
  real envelope;

  always @(vi or vq) begin
    envelope = $sqrt(vi * vi + vq * vq);
    if (armed && envelope > MIN_AMPLITUDE_V) begin
      pulse_count++;
      armed = 1'b0;
    end else if (!armed && envelope < 0.2 * MIN_AMPLITUDE_V) begin
      armed = 1'b1;
    end
  end

  // PULSE DECODER
  real pulse_ghz, pulse_deg, pulse_volts;
  int  pulse_crossings;
  real carrier_ghz = 0.0;

  function automatic real absolute(input real x);
    absolute = x < 0.0 ? -x : x;
  endfunction

  function automatic real wrap_deg(input real x);
    wrap_deg = x - 360.0 * $floor((x + 180.0) / 360.0);
  endfunction

  task automatic decode_pulse();
    real t0, value, last_value, vi_at, vq_at, first_cross, last_cross;

    t0 = $realtime;
    pulse_crossings = 0;
    first_cross = 0.0;
    last_cross = 0.0;
    vi_at = 0.0;
    vq_at = 0.0;

    // Samples are taken half a step after the model's own output updates, so every read
    // sees a settled value.
    #(WINDOW_START_PS + SAMPLE_PS / 2.0);
    last_value = vi;
    for (int k = 1; k <= WINDOW_SAMPLES; k++) begin
      #(SAMPLE_PS);
      value = vi;
      if ((value > 0.0) != (last_value > 0.0)) begin
        last_cross = $realtime - SAMPLE_PS * value / (value - last_value);
        if (pulse_crossings == 0) first_cross = last_cross;
        pulse_crossings++;
      end
      if (k == PHASE_SAMPLE) begin
        vi_at = vi;
        vq_at = vq;
      end
      last_value = value;
    end

    pulse_ghz   = pulse_crossings > 1 ? 1000.0 * (pulse_crossings - 1) / (2.0 * (last_cross - first_cross)) : 0.0;
    pulse_deg   = $atan2(vq_at, vi_at) * 180.0 / PI;
    pulse_volts = $sqrt(vi_at * vi_at + vq_at * vq_at);
  endtask

  function automatic bit pulse_readable();
    pulse_readable = pulse_volts >= MIN_AMPLITUDE_V && pulse_crossings >= MIN_CROSSINGS
                     && (carrier_ghz == 0.0 || absolute(pulse_ghz - carrier_ghz) <= CARRIER_TOLERANCE * carrier_ghz);
  endfunction

  // one clock period, ending where the bench may change its inputs
  task automatic next_pulse();
    @(posedge clk);
    decode_pulse();
    @(negedge clk);
    #(SETTLE_PS);
  endtask

  // SYMBOL MAP
  function automatic real ideal_step(input logic [1:0] symbol);
    case (symbol)
      2'b00:   ideal_step = 0.0;
      2'b10:   ideal_step = 90.0;
      2'b11:   ideal_step = 180.0;
      default: ideal_step = 270.0;
    endcase
  endfunction

  // step_deg in [-180, 180), so the quarter turn runs from -2 to 2
  function automatic logic [1:0] nearest_symbol(input real step_deg);
    case (int'($floor(step_deg / 90.0 + 0.5)) & 3)
      0:       nearest_symbol = 2'b00;
      1:       nearest_symbol = 2'b10;
      2:       nearest_symbol = 2'b11;
      default: nearest_symbol = 2'b01;
    endcase
  endfunction

  // REFERENCE SEQUENCES
  // de Bruijn cycle as {b0, b1}, first symbol in the top bits
  localparam logic [31:0] DE_BRUIJN = {2'b00, 2'b00, 2'b10, 2'b00, 2'b11, 2'b00, 2'b01, 2'b10,
                                       2'b10, 2'b11, 2'b10, 2'b01, 2'b11, 2'b11, 2'b01, 2'b01};

  // PRBS-7 bit n is prbs[n + 7]; the seven ones before it are the reset state
  localparam int PRBS_BITS = 2 * MAX_SYMBOLS + 7;
  logic prbs [0:PRBS_BITS - 1];

  initial begin
    for (int n = 0; n < 7; n++) prbs[n] = 1'b1;
    for (int n = 7; n < PRBS_BITS; n++) prbs[n] = prbs[n - 7] ^ prbs[n - 6];
  end

  // launched[n] is the symbol the sequencer should launch at the n-th edge after reset
  logic [1:0] launched [0:MAX_SYMBOLS];
  int         external_seed = EXTERNAL_SEED;

  task automatic fill_reference(input logic [1:0] selected, input int symbols);
    launched[0] = 2'b00;
    for (int n = 1; n <= symbols; n++) begin
      case (selected)
        MODE_EXTERNAL:  launched[n] = $random(external_seed) & 2'b11;
        MODE_DE_BRUIJN: launched[n] = DE_BRUIJN[31 - 2 * ((n - 1) % 16) -: 2];
        MODE_PRBS_QPSK: launched[n] = {prbs[2 * n + 5], prbs[2 * n + 6]};
        default:        launched[n] = {prbs[n + 6], prbs[n + 6]};
      endcase
    end
  endtask

  // VC SEARCH
  // bisection on the decoded frequency; a pulse with no carrier counts as too slow
  int failures = 0;

  task automatic search_vc();
    real low, high;

    low = 0.0;
    high = VC_MAX;
    for (int step = 0; step < SEARCH_STEPS; step++) begin
      vc = (low + high) / 2.0;
      next_pulse();
      if (pulse_crossings < MIN_CROSSINGS || pulse_ghz < TARGET_GHZ) low = vc;
      else high = vc;
    end

    vc = (low + high) / 2.0;
    next_pulse();
    $display("VC search: VC = %.4f V, VCF = %.2f V, carrier %.4f GHz", vc, vcf, pulse_ghz);
    if (pulse_crossings < MIN_CROSSINGS || absolute(pulse_ghz - TARGET_GHZ) > SEARCH_TOLERANCE_GHZ) begin
      $display("VC search: no carrier within %.2f GHz of %.1f GHz", SEARCH_TOLERANCE_GHZ, TARGET_GHZ);
      failures++;
    end else begin
      carrier_ghz = pulse_ghz;
    end
  endtask

  // MODE RUN
  // The reference is the mean phase of the pulses in reset, where the register holds 00. The
  // first of them is left out because its preceding symbol is the last run's.
  task automatic run_mode(input logic [1:0] selected, input int symbols, input string name);
    real sum_cos, sum_sin, reference_deg, step_deg, error_deg, worst_deg;
    int  mismatched, unread, first_count, seen, missing, reported;

    sum_cos = 0.0;
    sum_sin = 0.0;
    unread = 0;
    mismatched = 0;
    worst_deg = 0.0;
    reported = 0;

    rst_n = 1'b0;
    mode = selected;
    for (int cycle = 0; cycle < RESET_CYCLES; cycle++) begin
      next_pulse();
      if (cycle == 0) continue;
      if (!pulse_readable()) begin
        unread++;
        continue;
      end
      sum_cos += $cos(pulse_deg * PI / 180.0);
      sum_sin += $sin(pulse_deg * PI / 180.0);
    end
    reference_deg = $atan2(sum_sin, sum_cos) * 180.0 / PI;

    fill_reference(selected, symbols);
    if (selected == MODE_EXTERNAL) {ext_b0, ext_b1} = launched[1];
    rst_n = 1'b1;
    first_count = pulse_count;

    // the pulse of edge n + 1 carries the symbol launched at edge n
    for (int n = 0; n <= symbols; n++) begin
      next_pulse();
      if (selected == MODE_EXTERNAL && n + 2 <= symbols) {ext_b0, ext_b1} = launched[n + 2];

      step_deg = wrap_deg(pulse_deg - reference_deg);
      if (!pulse_readable()) begin
        unread++;
        reported++;
        if (reported <= REPORT_LIMIT)
          $display("%s: pulse %0d unreadable (%.3f V, %0d crossings, %.3f GHz)",
                   name, n, pulse_volts, pulse_crossings, pulse_ghz);
        continue;
      end
      error_deg = absolute(wrap_deg(step_deg - ideal_step(launched[n])));
      if (error_deg > worst_deg) worst_deg = error_deg;
      if (error_deg >= PHASE_LIMIT_DEG) begin
        mismatched++;
        reported++;
        if (reported <= REPORT_LIMIT)
          $display("%s: pulse %0d expected %b, decoded %b (step %.1f deg)",
                   name, n, launched[n], nearest_symbol(step_deg), step_deg < 0.0 ? step_deg + 360.0 : step_deg);
      end
    end

    seen = pulse_count - first_count;
    missing = seen < symbols + 1 ? symbols + 1 - seen : 0;
    failures += mismatched + unread + missing;
    $display("%s: %0d symbols, %0d pulses seen, %0d mismatched, %0d unreadable, %0d missing, worst step error %.1f deg",
             name, symbols, seen, mismatched, unread, missing, worst_deg);
  endtask

  // SEQUENCE
  initial begin
    #(SETTLE_PS);
    rst_n = 1'b0;
    mode = MODE_EXTERNAL;
    {ext_b0, ext_b1} = 2'b00;

    search_vc();
    run_mode(MODE_EXTERNAL, EXTERNAL_SYMBOLS, "external");
    run_mode(MODE_DE_BRUIJN, DE_BRUIJN_SYMBOLS, "de Bruijn");
    run_mode(MODE_PRBS_QPSK, PRBS_SYMBOLS, "PRBS-7 QPSK");
    run_mode(MODE_PRBS_BPSK, PRBS_SYMBOLS, "PRBS-7 BPSK");

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
