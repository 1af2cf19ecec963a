// Bit errors of 10 kb/s OOK through the model with the host's energy detector.
`timescale 1ns / 1ps

`ifdef FITTED
`include "fitted.svh"
`else
`define MODEL_PARAMETERS .NOISE_SEED(1)
`endif

module ook_tb;

  localparam real TWO_PI          = 6.283185307179586;
  localparam real CLOCK_NS        = 125.0;
  localparam int  SAMPLES_PER_BIT = 800;    // 100 us at 8 MHz
  localparam int  IF_PERIOD       = 25;     // samples, 6 IF cycles at 0.24 fs
  localparam int  MAX_BITS        = 40000;

  logic CLK = 1'b0;
  logic APSEL = 1'b0;
  logic PD = 1'b1;
  logic NOISE_ON = 1'b1;
  logic READY;
  real  RF_AMPLITUDE = 0.0;
  real  RF_FREQUENCY = 433.92e6;
  real  IFOUT;

  bobtrak_model #(`MODEL_PARAMETERS) dut (.*);

  always #(CLOCK_NS/2) CLK = ~CLK;

  real level_dbm = -100.0;
  int  bits      = 2000;
  int  data_seed;

  real carrier;
  real cosine [IF_PERIOD];
  real sine   [IF_PERIOD];
  real energy [MAX_BITS];
  bit  sent   [MAX_BITS];
  real in_phase;
  real quadrature;
  real threshold;
  int  errors;

  initial begin
    void'($value$plusargs("level_dbm=%f", level_dbm));
    void'($value$plusargs("bits=%d", bits));
    if (!$value$plusargs("data_seed=%d", data_seed)) data_seed = 7;
    if (bits > MAX_BITS) $fatal(1, "at most %0d bits", MAX_BITS);
    carrier = 2.0*$sqrt(0.1*10.0**(level_dbm/10.0));

    for (int n = 0; n < IF_PERIOD; n++) begin
      cosine[n] = $cos(TWO_PI*0.24*n);
      sine[n]   = $sin(TWO_PI*0.24*n);
    end

    // wake, then settle well past READY
    // The 20 us are counted in clock edges because a delay would end on a rising edge and race it.
    #1000 PD = 1'b0;
    @(posedge READY);
    repeat (160) @(posedge CLK);

    // RECEIVE
    // Each bit's IF energy is its quadrature correlation at 0.24 fs, read from the held output
    // between clock edges. The data comes from $dist_uniform over the whole int range, which is the
    // sequence that $random gives in Icarus. Verilator's $random has a generator of its own.
    for (int bit_index = 0; bit_index < bits; bit_index++) begin
      sent[bit_index] = 1'($dist_uniform(data_seed, -2147483648, 2147483647));
      RF_AMPLITUDE = sent[bit_index] ? carrier : 0.0;
      in_phase   = 0.0;
      quadrature = 0.0;
      for (int n = 0; n < SAMPLES_PER_BIT; n++) begin
        @(negedge CLK);
        in_phase   += IFOUT*cosine[n % IF_PERIOD];
        quadrature += IFOUT*sine[n % IF_PERIOD];
      end
      energy[bit_index] = in_phase*in_phase + quadrature*quadrature;
    end

    // DETECT
    // The threshold is the record's mean energy, half-way between ones and zeros for balanced data.
    threshold = 0.0;
    for (int bit_index = 0; bit_index < bits; bit_index++) threshold += energy[bit_index]/bits;
    errors = 0;
    for (int bit_index = 0; bit_index < bits; bit_index++)
      if ((energy[bit_index] > threshold) != sent[bit_index]) errors++;

    $display("bits = %0d", bits);
    $display("errors = %0d", errors);
    $finish;
  end

endmodule
