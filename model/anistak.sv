// Real-number model of the Anistak PA on complex envelopes. Each RF port is an (I, Q) pair in
// sqrt(W), so |a|^2 is the available power of a 50 ohm source and |b|^2 the power into the load.
// The drive per input and the phase of the auxiliary input against the main one pick a gain and
// a phase shift from the AM-AM and AM-PM tables by bilinear interpolation, and the supply moves
// both through a linear pushing term. The output follows the main input's phase.
module anistak (
    input  real in_main_i,
    input  real in_main_q,
    input  real in_aux_i,
    input  real in_aux_q,
    input  real vcc,
    output real out_i,
    output real out_q
);

`include "anistak_tables.svh"

  localparam real DEG_PER_RAD = 57.29577951308232;
  localparam real DRIVE_LOW = DRIVE_DBM[0];
  localparam real DRIVE_HIGH = DRIVE_DBM[TABLE_LEVELS-1];

  // Axis segments, end segments beyond the axis
  function automatic int drive_segment(input real drive);
    int k = 0;
    while (k < TABLE_LEVELS - 2 && drive > DRIVE_DBM[k+1]) k++;
    return k;
  endfunction

  function automatic int offset_segment(input real offset);
    int k = 0;
    while (k < TABLE_OFFSETS - 2 && offset > OFFSET_DEG[k+1]) k++;
    return k;
  endfunction

  function automatic int push_segment(input real drive);
    int k = 0;
    while (k < PUSH_LEVELS - 2 && drive > PUSH_DRIVE_DBM[k+1]) k++;
    return k;
  endfunction

  function automatic real clamp(input real x, input real low, input real high);
    return x < low ? low : (x > high ? high : x);
  endfunction

  function automatic real fraction(input real x, input real low, input real high);
    return clamp((x - low) / (high - low), 0.0, 1.0);
  endfunction

  // Table lookup
  function automatic real bilinear(input real grid[TABLE_LEVELS][TABLE_OFFSETS], input real drive,
                                   input real offset);
    int k = drive_segment(drive);
    int j = offset_segment(offset);
    real u = fraction(drive, DRIVE_DBM[k], DRIVE_DBM[k+1]);
    real v = fraction(offset, OFFSET_DEG[j], OFFSET_DEG[j+1]);
    return (1.0 - u) * ((1.0 - v) * grid[k][j] + v * grid[k][j+1])
         + u * ((1.0 - v) * grid[k+1][j] + v * grid[k+1][j+1]);
  endfunction

  function automatic real pushing(input real slope[PUSH_LEVELS], input real drive);
    int k = push_segment(drive);
    real u = fraction(drive, PUSH_DRIVE_DBM[k], PUSH_DRIVE_DBM[k+1]);
    return (1.0 - u) * slope[k] + u * slope[k+1];
  endfunction

  real power_w, drive_dbm, held_dbm, offset_deg, gain_db, phase_deg, amplitude, angle;

  always_comb begin
    power_w = in_main_i ** 2 + in_main_q ** 2 + in_aux_i ** 2 + in_aux_q ** 2;
    if (power_w > 0.0) begin
      // Drive per input and phase offset
      drive_dbm = 10.0 * $log10(0.5 * power_w / 1.0e-3);
      offset_deg = DEG_PER_RAD * $atan2(in_aux_q * in_main_i - in_aux_i * in_main_q,
                                        in_aux_i * in_main_i + in_aux_q * in_main_q);
      if (offset_deg <= -180.0) offset_deg += 360.0;

      // Gain and phase at the held drive
      // Pushing is also taken at the held drive, so the whole operating point of the end level
      // holds outside the table. Above the top level the gain falls dB for dB with the drive,
      // which keeps the top level's output power.
      held_dbm = clamp(drive_dbm, DRIVE_LOW, DRIVE_HIGH);
      gain_db = bilinear(GAIN_DB, held_dbm, offset_deg)
              + pushing(PUSH_GAIN_DB_PER_V, held_dbm) * (vcc - VCC_NOMINAL)
              - (drive_dbm - held_dbm > 0.0 ? drive_dbm - held_dbm : 0.0);
      phase_deg = bilinear(PHASE_DEG, held_dbm, offset_deg)
                + pushing(PUSH_PHASE_DEG_PER_V, held_dbm) * (vcc - VCC_NOMINAL);

      // Output envelope
      amplitude = $sqrt(power_w * 10.0 ** (gain_db / 10.0));
      angle = $atan2(in_main_q, in_main_i) + phase_deg / DEG_PER_RAD;
      out_i = amplitude * $cos(angle);
      out_q = amplitude * $sin(angle);
    end else begin
      drive_dbm = 0.0;
      held_dbm = 0.0;
      offset_deg = 0.0;
      gain_db = 0.0;
      phase_deg = 0.0;
      amplitude = 0.0;
      angle = 0.0;
      out_i = 0.0;
      out_q = 0.0;
    end
  end

endmodule
