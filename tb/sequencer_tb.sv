// Self-checking testbench of the sequencer inside the front-end model.
`timescale 1ns / 1ps

module sequencer_tb;

  localparam real CLOCK_NS           = 125.0;
  localparam real FALL_LIMIT_NS      = 2.0;     // PD to BIAS_EN and READY low
  localparam real RECOVERY_WINDOW_NS = 1.0;
  localparam real SETTLE_LIMIT_V     = 5.0e-3;  // IFOUT at READY against its final value
  localparam int  SETTLE_CLOCKS      = 160;     // 20 us after READY before the final value
  localparam int  FINAL_SAMPLES      = 80;

  logic CLK = 1'b0;
  logic APSEL = 1'b0;
  logic PD = 1'b1;
  logic NOISE_ON = 1'b0;
  logic READY;
  real  RF_AMPLITUDE = 0.0;
  real  RF_FREQUENCY = 433.92e6;
  real  IFOUT;

  bobtrak_model dut (.*);

  wire BIAS_EN = dut.BIAS_EN;

  int ready_count;
  int failures = 0;
  int unknown_outputs = 0;

  task automatic fail(input realtime when, input string message);
    failures++;
    $display("FAIL at %0.3f ns: %s", when, message);
  endtask

  // CLOCK
  // The clock stops low after a full high phase and restarts on the same grid of edges.
  logic clock_running = 1'b1;

  always #(CLOCK_NS/2) if (clock_running || CLK) CLK = ~CLK;

  // WAKE STATE
  bit      powered_down = 1'b1;  // PD as the checks have seen it
  int      clock_edges = 0;
  int      release_edge = 0;
  realtime release_time = 0.0;
  realtime first_edge_time = 0.0;  // first rising edge after the release
  int      bias_edge = 0;
  bit      bias_risen = 1'b0;
  int      ready_rises = 0;
  bit      late_reported = 1'b0;

  always @(negedge PD) begin
    powered_down  = 1'b0;
    release_time  = $realtime;
    release_edge  = clock_edges;
    bias_risen    = 1'b0;
    ready_rises   = 0;
    late_reported = 1'b0;
  end

  always @(posedge CLK) begin
    clock_edges++;
    if (PD === 1'b0 && clock_edges == release_edge + 1) first_edge_time = $realtime;
  end

  // BIAS_EN AFTER THE RELEASE
  // The zero-delay RTL takes any release at the next rising edge, so BIAS_EN rises at the second edge
  // after it. A synthesised flop can miss a release just before an edge (the reset flop's recovery
  // time reaches 0.8 ns in the slow library), so for a release less than RECOVERY_WINDOW_NS before
  // the first edge the third edge is accepted too.
  function automatic int last_bias_edge();
    return (first_edge_time - release_time < RECOVERY_WINDOW_NS) ? 3 : 2;
  endfunction

  always @(posedge BIAS_EN) begin
    if (PD !== 1'b0) begin
      fail($realtime, "BIAS_EN rose with PD high");
    end else begin
      if (clock_edges - release_edge < 2 || clock_edges - release_edge > last_bias_edge())
        fail($realtime, $sformatf("BIAS_EN rose at edge %0d after the release at %0.3f ns, allowed 2 to %0d",
                                  clock_edges - release_edge, release_time,
                                  last_bias_edge()));
      bias_edge  = clock_edges;
      bias_risen = 1'b1;
    end
  end

  always @(negedge BIAS_EN) if (PD === 1'b0) fail($realtime, "BIAS_EN fell with PD low");

  // READY AFTER BIAS_EN
  realtime ready_times [$];
  real     ready_ifout [$];

  always @(posedge READY) begin
    if (PD !== 1'b0) begin
      fail($realtime, "READY rose with PD high");
    end else if (!bias_risen) begin
      fail($realtime, "READY rose before BIAS_EN");
    end else begin
      ready_rises++;
      if (ready_rises > 1) fail($realtime, "READY rose a second time in one wake");
      if (clock_edges - bias_edge != ready_count)
        fail($realtime, $sformatf("READY rose %0d clocks after BIAS_EN, expected %0d",
                                  clock_edges - bias_edge, ready_count));
      ready_times.push_back($realtime);
      ready_ifout.push_back(IFOUT);
    end
  end

  always @(negedge READY) if (PD === 1'b0) fail($realtime, "READY fell with PD low");

  // Missing rises are looked for half a clock after the edge that should have raised them.
  always @(negedge CLK) begin
    if (PD === 1'b0 && !late_reported) begin
      if (!bias_risen && clock_edges - release_edge >= last_bias_edge()) begin
        fail($realtime, $sformatf("BIAS_EN still low %0d rising edges after the release at %0.3f ns",
                                  clock_edges - release_edge, release_time));
        late_reported = 1'b1;
      end else if (bias_risen && ready_rises == 0 && clock_edges - bias_edge >= ready_count) begin
        fail($realtime, $sformatf("READY still low %0d clocks after BIAS_EN", clock_edges - bias_edge));
        late_reported = 1'b1;
      end
    end
  end

  // POWER-DOWN
  // The initial power-down allows one clock period for the reset, later ones FALL_LIMIT_NS. The
  // checks wait for powered_down, so that none reads the previous limit at the edge of PD.
  realtime power_down_time = 0.0;
  realtime low_from = CLOCK_NS;
  bit      bias_high_reported = 1'b0;
  bit      ready_high_reported = 1'b0;

  task automatic check_power_down();
    if (PD === 1'b1 && powered_down && $realtime >= low_from) begin
      if (BIAS_EN !== 1'b0 && !bias_high_reported) begin
        fail($realtime, $sformatf("BIAS_EN is %b %0.3f ns after PD rose at %0.3f ns, clock %s", BIAS_EN,
                                  $realtime - power_down_time, power_down_time,
                                  clock_running ? "running" : "stopped"));
        bias_high_reported = 1'b1;
      end
      if (READY !== 1'b0 && !ready_high_reported) begin
        fail($realtime, $sformatf("READY is %b %0.3f ns after PD rose at %0.3f ns, clock %s", READY,
                                  $realtime - power_down_time, power_down_time,
                                  clock_running ? "running" : "stopped"));
        ready_high_reported = 1'b1;
      end
    end
  endtask

  always @(posedge PD) begin
    powered_down        = 1'b1;
    power_down_time     = $realtime;
    low_from            = $realtime + FALL_LIMIT_NS;
    bias_high_reported  = 1'b0;
    ready_high_reported = 1'b0;
    #(FALL_LIMIT_NS) check_power_down();
  end

  // UNKNOWN OUTPUTS
  // Every sighting counts, and the first of each unknown stretch is printed.
  bit bias_unknown = 1'b0;
  bit ready_unknown = 1'b0;

  task automatic check_outputs();
    if ($realtime >= CLOCK_NS) begin
      if ($isunknown(BIAS_EN)) begin
        unknown_outputs++;
        if (!bias_unknown) $display("UNKNOWN at %0.3f ns: BIAS_EN is %b", $realtime, BIAS_EN);
      end
      if ($isunknown(READY)) begin
        unknown_outputs++;
        if (!ready_unknown) $display("UNKNOWN at %0.3f ns: READY is %b", $realtime, READY);
      end
      bias_unknown  = $isunknown(BIAS_EN);
      ready_unknown = $isunknown(READY);
    end
    check_power_down();
  endtask

  always #1 check_outputs();
  always @(CLK or PD) check_outputs();
  always @(BIAS_EN or READY) check_outputs();

  // FINAL IFOUT
  // The model updates IFOUT 0.5 ns after each rising edge, so the held value is read at the
  // falling edge. The carrier is off, so the mean is the IF DC level.
  real final_ifout;

  task automatic measure_final_ifout();
    final_ifout = 0.0;
    repeat (FINAL_SAMPLES) begin
      @(negedge CLK);
      final_ifout += IFOUT/FINAL_SAMPLES;
    end
  endtask

  // STIMULUS
  initial begin
    ready_count = dut.sequencer_0.READY_COUNT;

    // normal wake, then the final IFOUT with the carrier off
    #1000 PD = 1'b0;
    repeat (2 + ready_count + SETTLE_CLOCKS) @(negedge CLK);
    measure_final_ifout();

    // PD after READY, released again
    #30 PD = 1'b1;
    repeat (16) @(posedge CLK);
    #40 PD = 1'b0;

    // PD in the middle of the count, released again
    repeat (2 + ready_count/2) @(posedge CLK);
    #20 PD = 1'b1;
    repeat (8) @(posedge CLK);
    #50 PD = 1'b0;
    repeat (2 + ready_count + 12) @(posedge CLK);

    // release 1 ns before a rising edge
    #30 PD = 1'b1;
    repeat (4) @(posedge CLK);
    #(CLOCK_NS - 1.0) PD = 1'b0;
    repeat (2 + ready_count + 12) @(posedge CLK);

    // PD with the clock stopped, then the clock restarted
    @(negedge CLK) clock_running = 1'b0;
    #300 PD = 1'b1;
    #2000 clock_running = 1'b1;
    repeat (4) @(posedge CLK);
    #70 PD = 1'b0;
    repeat (2 + ready_count + 12) @(posedge CLK);

    // IFOUT AT READY
    foreach (ready_ifout[i])
      if (ready_ifout[i] - final_ifout > SETTLE_LIMIT_V || final_ifout - ready_ifout[i] > SETTLE_LIMIT_V)
        fail(ready_times[i], $sformatf("IFOUT %0.6f V at READY, final %0.6f V",
                                       ready_ifout[i], final_ifout));
    foreach (ready_ifout[i])
      $display("READY at %0.3f ns: IFOUT %0.6f V, final %0.6f V", ready_times[i], ready_ifout[i],
               final_ifout);

    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
