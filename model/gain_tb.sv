// Conversion gain and noise figure of the model, measured as the conv and nf benches measure them.
`timescale 1ns / 1ps

`ifdef FITTED
`include "fitted.svh"
`else
`define MODEL_PARAMETERS .NOISE_SEED(1)
`endif

module gain_tb;

  localparam real TWO_PI      = 6.283185307179586;
  localparam real BOLTZMANN   = 1.380649e-23;
  localparam real SOURCE_OHMS = 50.0;
  localparam real CLOCK_NS    = 125.0;

  logic CLK = 1'b0;
  logic APSEL;
  logic PD = 1'b1;
  logic NOISE_ON = 1'b0;
  logic READY;
  real  RF_AMPLITUDE = 0.0;
  real  RF_FREQUENCY = 433.92e6;
  real  IFOUT;

  bobtrak_model #(`MODEL_PARAMETERS) dut (.*);

  always #(CLOCK_NS/2) CLK = ~CLK;

  // SETTINGS
  real level_dbm  = -60.0;
  real record_us  = 3.125;
  real source_k   = 290.0;  // the noise figure's source temperature, whatever the circuit's
  int  noise_bins = 0;  // 0 skips the noise figure
  int  apsel      = 0;

  real if_frequency;
  real port_amplitude;
  real if_amplitude;
  real gain_db;

  // IF phasor of the held output
  task automatic measure_if(input real frequency, input real span_ns, output real amplitude);
    real sum_cos;
    real sum_sin;
    real start;
    int  count;
    sum_cos = 0.0;
    sum_sin = 0.0;
    count   = 0;
    start   = $realtime;
    while ($realtime - start < span_ns) begin
      sum_cos += IFOUT*$cos(TWO_PI*frequency*($realtime - start)*1.0e-9);
      sum_sin += IFOUT*$sin(TWO_PI*frequency*($realtime - start)*1.0e-9);
      count++;
      #0.05;
    end
    amplitude = 2.0*$sqrt(sum_cos*sum_cos + sum_sin*sum_sin)/count;
  endtask

  // NOISE FIGURE
  // One-sided PSD of the held sequence, 2 T |sum y[n] e^(-jwnT)|^2 / N, over bins from 1 to 3 MHz,
  // against the same sequence's gain for a tone at the carrier.
  localparam int RECORD_SAMPLES = 4000;  // 960 IF cycles, so the tone falls on a bin
  real held_record [RECORD_SAMPLES];

  task automatic record_held;
    for (int n = 0; n < RECORD_SAMPLES; n++) begin
      @(posedge CLK);
      #(CLOCK_NS/2);
      held_record[n] = IFOUT;
    end
  endtask

  function automatic real bin_power(input real cycles_per_sample);
    real re;
    real im;
    real mean;
    mean = 0.0;
    for (int n = 0; n < RECORD_SAMPLES; n++) mean += held_record[n]/RECORD_SAMPLES;
    re = 0.0;
    im = 0.0;
    for (int n = 0; n < RECORD_SAMPLES; n++) begin
      re += (held_record[n] - mean)*$cos(TWO_PI*cycles_per_sample*n);
      im += (held_record[n] - mean)*$sin(TWO_PI*cycles_per_sample*n);
    end
    return re*re + im*im;
  endfunction

  real noise_psd;
  real tone_gain;
  real nf_db;

  initial begin
    void'($value$plusargs("level_dbm=%f", level_dbm));
    void'($value$plusargs("frequency=%f", RF_FREQUENCY));
    void'($value$plusargs("record_us=%f", record_us));
    void'($value$plusargs("source_k=%f", source_k));
    void'($value$plusargs("noise_bins=%d", noise_bins));
    void'($value$plusargs("apsel=%d", apsel));
    APSEL = apsel[0];

    // available power into 50 ohm, as the conv deck's source
    RF_AMPLITUDE   = 2.0*$sqrt(0.1*10.0**(level_dbm/10.0));
    port_amplitude = dut.PORT_RATIO*RF_AMPLITUDE;
    if_frequency   = RF_FREQUENCY - 1.0e9/CLOCK_NS*$floor(RF_FREQUENCY*CLOCK_NS*1.0e-9 + 0.5);
    if (if_frequency < 0.0) if_frequency = -if_frequency;

    // wake, then settle well past READY
    #1000 PD = 1'b0;
    @(posedge READY);
    #20000;

    measure_if(if_frequency, record_us*1000.0, if_amplitude);
    gain_db = 20.0*$log10(if_amplitude/port_amplitude);
    $display("gain_db = %.4f", gain_db);
    $display("if_frequency_hz = %.1f", if_frequency);

    if (noise_bins > 0) begin
      NOISE_ON = 1'b1;
      RF_AMPLITUDE = 0.0;
      record_held();
      noise_psd = 0.0;
      for (int bin = 0; bin < noise_bins; bin++)
        noise_psd += bin_power((1.0e6 + 2.0e6*bin/noise_bins)*CLOCK_NS*1.0e-9)
                     *2.0*CLOCK_NS*1.0e-9/RECORD_SAMPLES/noise_bins;

      NOISE_ON = 1'b0;
      RF_AMPLITUDE = 2.0*$sqrt(0.1*10.0**(level_dbm/10.0));
      record_held();
      tone_gain = 2.0*$sqrt(bin_power(if_frequency*CLOCK_NS*1.0e-9))/RECORD_SAMPLES/RF_AMPLITUDE;
      nf_db = 10.0*$log10(noise_psd/(tone_gain*tone_gain*4.0*BOLTZMANN*source_k*SOURCE_OHMS));
      $display("nf_db = %.3f", nf_db);
    end

    $finish;
  end

endmodule
