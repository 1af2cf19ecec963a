// Real-number model of the Bobtrak front end around its own sequencer, one sample a clock.
`timescale 1ns / 1ps

// The defaults are the model bench's fit at typical on the extracted core (signoff sim of bench
// model, typical, 2026-12-25, gain 33.77 dB against 33.74 dB from conv), and the wake's come from the
// wake bench at typical (IF within 5 mV 1.27 us after the release).
module bobtrak_model #(
  // MATCH, LNA AND TANK
  parameter real TANK_GAIN       = 24.3667,   // |V(TANK)/V(source)| at the centre, scaled to the carrier's AC value
  parameter real TANK_CENTRE_HZ  = 436.402e6,
  parameter real TANK_Q          = 22.4159,
  parameter real TANK_PHASE      = 1.88388,   // rad at the centre
  parameter real PORT_RATIO      = 0.464978,  // |V(PORT)/V(source)| at the carrier

  // SAMPLER, SHORT AND LONG APERTURE
  parameter real SAMPLE_GAIN     = 0.954623,  // held step over tank amplitude, one aperture
  parameter real APERTURE_END_NS = 0.751533,  // clock edge to the end of the aperture
  parameter real RETENTION       = -0.162214, // part of the old held value left after an aperture
  parameter real PEDESTAL_V      = 0.00128849,
  parameter real SAMPLE_GAIN_LONG     = 0.846132,
  parameter real APERTURE_END_LONG_NS = 1.28767,
  parameter real RETENTION_LONG       = -0.27672,
  parameter real PEDESTAL_LONG_V      = -0.00130898,

  // HOLD BUFFER
  parameter real BUFFER_GAIN     = 0.976655,
  parameter real BUFFER_OFFSET_V = 0.439203,  // IFOUT with HOLD at 0 V

  // NOISE
  parameter real NOISE_RMS_V     = 343.661e-6, // one sample, referred to TANK
  parameter int  NOISE_SEED      = 1,

  // WAKE
  parameter real WAKE_DELAY_NS   = 230.0,     // BIAS_EN to the IF's first rise
  parameter real WAKE_TAU_NS     = 200.0      // IF settling after it
) (
  input  logic CLK,
  input  logic APSEL,
  input  logic PD,
  input  real  RF_AMPLITUDE,  // source EMF, V
  input  real  RF_FREQUENCY,  // Hz
  input  logic NOISE_ON,
  output logic READY,
  output real  IFOUT
);

  localparam real TWO_PI = 6.283185307179586;

  logic BIAS_EN;

  sequencer sequencer_0 (
    .CLK     (CLK),
    .PD      (PD),
    .BIAS_EN (BIAS_EN),
    .READY   (READY)
  );

  // MATCH, LNA AND TANK
  // One resonator from source to TANK: H(f) = TANK_GAIN e^(j TANK_PHASE) / (1 + j Q (f/f0 - f0/f)).
  function automatic real tank_magnitude(input real frequency);
    real detuning;
    detuning = TANK_Q*(frequency/TANK_CENTRE_HZ - TANK_CENTRE_HZ/frequency);
    return TANK_GAIN/$sqrt(1.0 + detuning*detuning);
  endfunction

  function automatic real tank_phase(input real frequency);
    return TANK_PHASE - $atan(TANK_Q*(frequency/TANK_CENTRE_HZ - TANK_CENTRE_HZ/frequency));
  endfunction

  // Carrier phase at time t in ns, kept to its fraction of a turn so that long records keep
  // their precision.
  function automatic real carrier_angle(input real frequency, input real time_ns);
    real turns;
    turns = frequency*time_ns*1.0e-9;
    return TWO_PI*(turns - $floor(turns));
  endfunction

  // WAKE
  realtime enable_time;
  real     awake;

  always @(posedge BIAS_EN) enable_time = $realtime;

  function automatic real wake_factor(input realtime now);
    real since;
    since = now - enable_time - WAKE_DELAY_NS;
    return (since <= 0.0) ? 0.0 : 1.0 - $exp(-since/WAKE_TAU_NS);
  endfunction

  // SAMPLE AND HOLD
  // Every aperture takes v[n] = rho v[n-1] + (1 - rho) (g v_TANK(t_end) + pedestal), where rho and g
  // already hold the charge shared with the tank.
  real hold;
  real tank_sample;
  real noise_sample;
  int  noise_state;

  real gain;
  real aperture_end;
  real retention;
  real pedestal;

  // The noise seed is set by the process that draws from it. Verilator 5.046 treats the seed of
  // $dist_normal as written only, so a seed given anywhere else is lost and the draws start from 0.
  initial begin
    hold        = 0.0;
    IFOUT       = 0.0;
    noise_state = NOISE_SEED;

    forever @(posedge CLK) begin
      if (BIAS_EN) begin
        gain         = APSEL ? SAMPLE_GAIN_LONG : SAMPLE_GAIN;
        aperture_end = APSEL ? APERTURE_END_LONG_NS : APERTURE_END_NS;
        retention    = APSEL ? RETENTION_LONG : RETENTION;
        pedestal     = APSEL ? PEDESTAL_LONG_V : PEDESTAL_V;

        #(aperture_end);
        if (BIAS_EN) begin
          awake        = wake_factor($realtime);
          noise_sample = NOISE_ON ? NOISE_RMS_V*$dist_normal(noise_state, 0, 1000000)/1.0e6 : 0.0;
          tank_sample  = RF_AMPLITUDE*tank_magnitude(RF_FREQUENCY)
                         *$cos(carrier_angle(RF_FREQUENCY, $realtime) + tank_phase(RF_FREQUENCY));
          hold  = retention*hold + (1.0 - retention)*(gain*(tank_sample + noise_sample) + pedestal);
          IFOUT = awake*(BUFFER_OFFSET_V + BUFFER_GAIN*hold);
        end
      end
    end
  end

  // POWER-DOWN
  always @(negedge BIAS_EN) begin
    hold  = 0.0;
    IFOUT = 0.0;
  end

endmodule
