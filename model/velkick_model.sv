// Real-number model of the Velkick pulsed quadrature carrier source.
`timescale 1ps / 1fs

module velkick_model #(
  parameter string PARAMS = "velkick_model.params",  // written by the model bench
  parameter real   STEP_PS = 2.5                     // output sample step
) (
  input  logic       clk,
  input  logic       b0,
  input  logic       b1,
  input  logic       rst_n,
  input  real        vc,
  input  real        vcf,
  input  logic       tsel = 1'b0,   // high: VC and VCF from the DAC
  input  logic       cal = 1'b0,    // high: continuous carrier, FDIV runs
  input  logic [5:0] dc = 6'd0,     // coarse DAC code
  input  logic [5:0] df = 6'd0,     // fine DAC code
  input  real        vdd = 1.2,     // across the DAC string
  output real        vi,            // IP - IN
  output real        vq,            // QP - QN
  output logic       fdiv           // carrier / 16
);

  localparam real PI = 3.14159265358979;
  localparam int  DIVIDE = 16;

  // PARAMETERS FROM THE FIT
  // f = (f_max^-k + g^-k)^(-1/k), g = f_floor + f_coarse h(VC) + f_fine h(VCF)
  // h(V) = (s ln(1 + exp((V - v_th) / s)))^2, a square law with a soft threshold
  real f_max_ghz, f_floor_ghz, f_coarse_ghz, f_fine_ghz, v_th, slope_v, knee;
  real delay_ns, rise_ns;                   // envelope after the rising edge
  real off_delay_ns, fall_ns;               // envelope after the falling edge
  real amp_i_mv, amp_q_mv;
  real quad_deg;                            // phase of vQ against vI
  real phase_deg [0:3][0:3];                // [symbol][preceding symbol], symbol = {b0, b1}
  real dac_gain, dac_offset_v;              // optional, ideal when absent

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

  // DAC
  // VC = gain vdd (64 DC + DF) / 4096 + offset; VCF is the string's mid-scale tap
  function automatic real dac_volts(input int code);
    dac_volts = dac_gain * vdd * code / 4096.0 + dac_offset_v;
  endfunction

  function automatic real code_ghz(input logic [5:0] coarse, input logic [5:0] fine);
    code_ghz = frequency_ghz(dac_volts(64 * coarse + fine), dac_volts(2048));
  endfunction

  // An unknown TSEL selects the pins, so that pulses before the search logic's reset still run.
  // Unknown codes or a missing supply under a high TSEL stop the run. Icarus 13 reads any
  // concatenation as unknown in $isunknown, so the codes are tested one at a time.
  function automatic real tuned_ghz();
    if (tsel !== 1'b1) return frequency_ghz(vc, vcf);
    if ($isunknown(dc) || $isunknown(df))
      $fatal(1, "velkick_model: TSEL high with DC = %b, DF = %b", dc, df);
    if (!(vdd > 0.0)) $fatal(1, "velkick_model: TSEL high with vdd = %g V", vdd);
    return code_ghz(dc, df);
  endfunction

  // PARAMETER FILE
  // one "name value" pair a line, '#' starts a comment; a missing or unknown name stops the run,
  // apart from the DAC's gain and offset, which default to an ideal DAC
  task automatic read_params();
    int     fd, code, count;
    string  line, name;
    real    value;
    int     symbol, prior;
    bit     got [0:29];

    dac_gain     = 1.0;
    dac_offset_v = 0.0;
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
      else if (name == "dac_gain")     dac_gain = value;
      else if (name == "dac_offset_v") dac_offset_v = value;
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

  // CARRIER STATE
  // angle(t) = 2 pi f (t - t_base) + phase_base; a retune moves the base so the phase runs on
  real t0, t1, t_base, f_ghz, phase_base, e_off;
  bit  on, started, awake, calibrating;
  event retuned;

  function automatic real carrier_angle(input real now);
    carrier_angle = 2.0 * PI * f_ghz * (now - t_base) / 1000.0 + phase_base;
  endfunction

  task automatic retune();
    phase_base = carrier_angle($realtime);
    t_base     = $realtime;
    f_ghz      = tuned_ghz();
    -> retuned;
  endtask

  task automatic ring_off();
    t1    = $realtime;
    e_off = envelope_on((t1 - t0) / 1000.0);
    on    = 0;
  endtask

  // PULSES
  // CLK stays the reference while CAL is high, and sends no symbol
  always @(posedge clk) if (!calibrating) begin
    t0         = $realtime;
    t_base     = t0;
    prior      = started ? sent : 2'b00;
    sent       = held;
    started    = 1;
    awake      = 1;
    f_ghz      = tuned_ghz();
    phase_base = phase_deg[sent][prior] * PI / 180.0;
    on         = 1;
  end

  always @(negedge clk) if (on && !calibrating) ring_off();

  // CALIBRATION
  // The ring comes on with CAL or continues the pulse it is in, and stops with CAL unless CLK
  // still holds it on. The code inputs retune it at once, because the DAC's settling is the
  // search logic's wait.
  real div_origin;                          // carrier angle at the rising edge of CAL
  int  toggles;

  always @(cal) begin
    if (cal === 1'b1 && !calibrating) begin
      if (on) begin
        phase_base = carrier_angle($realtime);
      end else begin
        t0         = $realtime;
        phase_base = phase_deg[0][0] * PI / 180.0;
        awake      = 1;
        on         = 1;
      end
      t_base      = $realtime;
      f_ghz       = tuned_ghz();
      div_origin  = phase_base;
      toggles     = 0;
      calibrating = 1;
    end else if (cal !== 1'b1 && calibrating) begin
      calibrating = 0;
      if (clk !== 1'b1) ring_off();
    end
    -> retuned;
  end

  always @(tsel, dc, df, vc, vcf, vdd) if (calibrating) retune();

  // DIVIDER
  // FDIV toggles every eight carrier periods from the rising edge of CAL, and is unknown while
  // CAL is unknown
  always begin : divider
    real wait_ps;
    if (!calibrating) begin
      fdiv = $isunknown(cal) ? 1'bx : 1'b0;
      @(retuned or cal);
    end else begin
      if (toggles == 0) fdiv = 1'b0;
      wait_ps = (div_origin + 2.0 * PI * (DIVIDE / 2) * (toggles + 1) - carrier_angle($realtime))
                / (2.0 * PI * f_ghz) * 1000.0;
      fork
        begin
          #(wait_ps > 0.0 ? wait_ps : 0.0);
          fdiv = ~fdiv;
          toggles++;
        end
        @(retuned);
      join_any
      disable fork;
    end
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
      if (!awake) continue;
      e     = on ? envelope_on(($realtime - t0) / 1000.0)
                 : envelope_off(($realtime - t1) / 1000.0);
      angle = carrier_angle($realtime);
      vi    = 1e-3 * amp_i_mv * e * $cos(angle);
      vq    = 1e-3 * amp_q_mv * e * $cos(angle + quad_deg * PI / 180.0);
    end
  end

endmodule
