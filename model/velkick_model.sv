// Real-number model of the Velkick pulsed quadrature carrier source.
`timescale 1ps / 1fs

module velkick_model #(
  parameter string PARAMS = "velkick_model.params",  // written by the model bench
  parameter real   STEP_PS = 2.5                     // output sample step
) (
  input  logic clk,
  input  logic b0,
  input  logic b1,
  input  logic rst_n,
  input  real  vc,
  input  real  vcf,
  output real  vi,          // IP - IN
  output real  vq           // QP - QN
);

  localparam real PI = 3.14159265358979;

  // PARAMETERS FROM THE FIT
  // f = (f_max^-k + g^-k)^(-1/k), g = f_floor + f_coarse h(VC) + f_fine h(VCF)
  // h(V) = (s ln(1 + exp((V - v_th) / s)))^2, a square law with a soft threshold
  real f_max_ghz, f_floor_ghz, f_coarse_ghz, f_fine_ghz, v_th, slope_v, knee;
  real delay_ns, rise_ns;                   // envelope after the rising edge
  real off_delay_ns, fall_ns;               // envelope after the falling edge
  real amp_i_mv, amp_q_mv;
  real quad_deg;                            // phase of vQ against vI
  real phase_deg [0:3][0:3];                // [symbol][preceding symbol], symbol = {b0, b1}

  function automatic real softsquare(input real v);
    real x;
    x = (v - v_th) / slope_v;
    softsquare = x > 30.0 ? (v - v_th) ** 2 : (slope_v * $ln(1.0 + $exp(x))) ** 2;
  endfunction

  // the lower of the starved frequency g and the inverters' own top frequency, with a soft knee
  function automatic real frequency_ghz(input real coarse, input real fine);
    real starved;
    starved = f_floor_ghz + f_coarse_ghz * softsquare(coarse) + f_fine_ghz * softsquare(fine);
    frequency_ghz = (f_max_ghz ** (-knee) + starved ** (-knee)) ** (-1.0 / knee);
  endfunction

  // PARAMETER FILE
  // one "name value" pair a line, '#' starts a comment; a missing or unknown name stops the run
  task automatic read_params();
    int     fd, code, count;
    string  line, name;
    real    value;
    int     symbol, prior;
    bit     got [0:29];

    fd = $fopen(PARAMS, "r");
    if (fd == 0) $fatal(1, "velkick_model: cannot open %s", PARAMS);
    while (!$feof(fd)) begin
      code = $fgets(line, fd);
      if (code == 0 || line.len() < 2 || line[0] == "#") continue;
      count = $sscanf(line, "%s %f", name, value);
      if (count != 2) $fatal(1, "velkick_model: %s: cannot read '%s'", PARAMS, line);
      if      (name == "f_max_ghz")    begin f_max_ghz = value;     got[0] = 1; end
      else if (name == "f_floor_ghz")  begin f_floor_ghz = value;   got[1] = 1; end
      else if (name == "f_coarse_ghz") begin f_coarse_ghz = value;  got[2] = 1; end
      else if (name == "f_fine_ghz")   begin f_fine_ghz = value;    got[3] = 1; end
      else if (name == "v_th")         begin v_th = value;          got[4] = 1; end
      else if (name == "slope_v")      begin slope_v = value;       got[5] = 1; end
      else if (name == "knee")         begin knee = value;          got[6] = 1; end
      else if (name == "delay_ns")     begin delay_ns = value;      got[7] = 1; end
      else if (name == "rise_ns")      begin rise_ns = value;       got[8] = 1; end
      else if (name == "off_delay_ns") begin off_delay_ns = value;  got[9] = 1; end
      else if (name == "fall_ns")      begin fall_ns = value;       got[10] = 1; end
      else if (name == "amp_i_mv")     begin amp_i_mv = value;      got[11] = 1; end
      else if (name == "amp_q_mv")     begin amp_q_mv = value;      got[12] = 1; end
      else if (name == "quad_deg")     begin quad_deg = value;      got[13] = 1; end
      else begin
        symbol = name.len() == 15 ? name[6] - "0" : -1;
        prior  = name.len() == 15 ? name[14] - "0" : -1;
        if (name.substr(0, 5) != "phase_" || name.substr(7, 13) != "_after_"
            || symbol < 0 || symbol > 3 || prior < 0 || prior > 3)
          $fatal(1, "velkick_model: %s: unknown parameter %s", PARAMS, name);
        phase_deg[symbol][prior] = value;
        got[14 + 4 * symbol + prior] = 1;
      end
    end
    $fclose(fd);
    foreach (got[k])
      if (!got[k]) $fatal(1, "velkick_model: %s lacks parameter %0d of 30", PARAMS, k);
  endtask

  initial read_params();

  // SYMBOL REGISTER
  // captured on the falling edge, sent on the next pulse
  logic [1:0] held, sent, prior;

  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) held <= 2'b00;
    else        held <= {b0, b1};

  // PULSE STATE
  real t0, t1, f_ghz, phi_rad, e_off;
  bit  on, started;

  always @(posedge clk) begin
    t0      = $realtime;
    prior   = started ? sent : 2'b00;
    sent    = held;
    started = 1;
    f_ghz   = frequency_ghz(vc, vcf);
    phi_rad = phase_deg[sent][prior] * PI / 180.0;
    on      = 1;
  end

  always @(negedge clk) if (on) begin
    t1    = $realtime;
    e_off = envelope_on((t1 - t0) / 1000.0);
    on    = 0;
  end

  // ENVELOPE
  function automatic real envelope_on(input real since_ns);
    envelope_on = since_ns <= delay_ns ? 0.0 : 1.0 - $exp(-(since_ns - delay_ns) / rise_ns);
  endfunction

  function automatic real envelope_off(input real since_ns);
    envelope_off = since_ns <= off_delay_ns ? e_off
                                            : e_off * $exp(-(since_ns - off_delay_ns) / fall_ns);
  endfunction

  // OUTPUTS
  real e, angle;

  initial begin
    vi = 0.0;
    vq = 0.0;
    forever begin
      #(STEP_PS);
      if (!started) continue;
      e     = on ? envelope_on(($realtime - t0) / 1000.0)
                 : envelope_off(($realtime - t1) / 1000.0);
      angle = 2.0 * PI * f_ghz * ($realtime - t0) / 1000.0 + phi_rad;
      vi    = 1e-3 * amp_i_mv * e * $cos(angle);
      vq    = 1e-3 * amp_q_mv * e * $cos(angle + quad_deg * PI / 180.0);
    end
  end

endmodule
