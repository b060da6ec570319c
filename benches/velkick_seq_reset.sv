`timescale 1ps / 1fs

// The parameter file reaches the model through a macro because Icarus 13 cannot pass a string
// parameter down from a parent's parameter (iverilog issue 1442).
`ifndef VELKICK_PARAMS
`define VELKICK_PARAMS "model/velkick_typ.params"
`endif

module velkick_seq_reset;

  localparam real HALF_PS      = 2000.0;
  localparam real START_PS     = 1000.0;          // clock starts, everything else still unknown
  localparam real ASSERT_PS    = 1500.0;
  localparam real SETTLE_PS    = 1000.0;          // inputs change this long after the falling edge
  localparam real LAUNCH_PS    = 300.0;
  localparam int  RESET_CYCLES = 4;
  localparam int  SETUP_CYCLES = 2;               // mode and external symbols arrive in reset
  localparam int  RUN_CYCLES   = 40;
  localparam int  AGAIN_CYCLES = 2;
  localparam int  LAST_CYCLES  = 20;
  localparam int  MIN_EDGES    = 2 * (RUN_CYCLES + LAST_CYCLES);
  localparam int  EXTERNAL_SEED = 7391;

  // Every input is unknown at power-up. The clock starts first, then reset is asserted, and
  // mode and the external symbols are driven while reset is held. The external inputs of the
  // three sequence modes are never driven, since those modes ignore them.
  logic clk;
  logic rst_n;
  logic reset_seen = 1'b0;
  logic external_b0, external_b1;
  real  vc = 0.6;
  real  vcf = 0.6;

  initial begin
    #(START_PS) clk = 1'b0;
    forever #(HALF_PS) clk = ~clk;
  end

  // ONE LANE PER MODE
  for (genvar lane = 0; lane < 4; lane++) begin : mode_lane
    logic [1:0] mode;
    logic       launch_b0, launch_b1;
    wire        b0, b1;
    wire        ext_b0 = lane == 0 ? external_b0 : 1'bx;
    wire        ext_b1 = lane == 0 ? external_b1 : 1'bx;
    real        vi, vq;
    int         unknowns = 0;
    int         unknowns_before = 0;
    int         edges = 0;

    velkick_seq sequencer (
      .clk(clk), .rst_n(rst_n), .mode(mode), .ext_b0(ext_b0), .ext_b1(ext_b1),
      .b0(launch_b0), .b1(launch_b1)
    );

    assign #(LAUNCH_PS) b0 = launch_b0;
    assign #(LAUNCH_PS) b1 = launch_b1;

    velkick_model #(.PARAMS(`VELKICK_PARAMS)) macro (
      .clk(clk), .b0(b0), .b1(b1), .rst_n(rst_n), .vc(vc), .vcf(vcf), .vi(vi), .vq(vq)
    );

    initial begin
      wait (reset_seen);
      repeat (SETUP_CYCLES) @(negedge clk);
      #(SETTLE_PS) mode = lane;
    end

    // Bits are read 1 ps after each edge, once the edge's own updates have landed.
    always @(posedge clk or negedge clk) begin
      #1;
      if (reset_seen) begin
        edges++;
        unknowns += $isunknown(launch_b0) + $isunknown(launch_b1)
                    + $isunknown(macro.held[1]) + $isunknown(macro.held[0]);
      end else begin
        unknowns_before += $isunknown(launch_b0) + $isunknown(launch_b1)
                           + $isunknown(macro.held[1]) + $isunknown(macro.held[0]);
      end
    end
  end

  // EXTERNAL SYMBOLS
  int external_seed = EXTERNAL_SEED;

  initial begin
    wait (reset_seen);
    repeat (SETUP_CYCLES) @(negedge clk);
    forever begin
      #(SETTLE_PS) {external_b0, external_b1} = $random(external_seed) & 2'b11;
      @(negedge clk);
    end
  end

  // RESET SEQUENCE
  // release 1 ns after a falling edge, and the second assertion at an odd time in the cycle
  int total;

  initial begin
    #(ASSERT_PS);
    rst_n = 1'b0;
    reset_seen = 1'b1;
    repeat (RESET_CYCLES) @(negedge clk);
    #(SETTLE_PS) rst_n = 1'b1;

    repeat (RUN_CYCLES) @(posedge clk);
    #(0.7 * HALF_PS) rst_n = 1'b0;
    repeat (AGAIN_CYCLES) @(negedge clk);
    #(SETTLE_PS) rst_n = 1'b1;
    repeat (LAST_CYCLES) @(posedge clk);
    #(HALF_PS);

    $display("mode 0 external: %0d unknowns at %0d edges (%0d before reset)",
             mode_lane[0].unknowns, mode_lane[0].edges, mode_lane[0].unknowns_before);
    $display("mode 1 de Bruijn: %0d unknowns at %0d edges (%0d before reset)",
             mode_lane[1].unknowns, mode_lane[1].edges, mode_lane[1].unknowns_before);
    $display("mode 2 PRBS-7 QPSK: %0d unknowns at %0d edges (%0d before reset)",
             mode_lane[2].unknowns, mode_lane[2].edges, mode_lane[2].unknowns_before);
    $display("mode 3 PRBS-7 BPSK: %0d unknowns at %0d edges (%0d before reset)",
             mode_lane[3].unknowns, mode_lane[3].edges, mode_lane[3].unknowns_before);

    // fewer edges than the run cycles alone means the clock or the bench broke
    if (mode_lane[0].edges < MIN_EDGES || mode_lane[1].edges < MIN_EDGES
        || mode_lane[2].edges < MIN_EDGES || mode_lane[3].edges < MIN_EDGES)
      $fatal(1, "velkick_seq_reset: fewer than %0d clock edges checked in a mode", MIN_EDGES);

    total = mode_lane[0].unknowns + mode_lane[1].unknowns + mode_lane[2].unknowns + mode_lane[3].unknowns;
    $display("reset_unknowns = %0d", total);
    $finish;
  end

endmodule
