// tarps_tia behavioural model: transimpedance with AGC compression, two-pole response, input noise, DC levels, supply current
`include "disciplines.vams"
`include "constants.vams"

module tarps_tia_va(in, out, agc, vdd, vss);
  inout in, out, agc, vdd, vss;
  electrical in, out, agc, vdd, vss;
  electrical s1, s2;

  `include "tia_model.vams"

  real dt, dv, zt, w0, q, vin, idd, onset, noise_scale;
  real isense, iavg, vtarget, drive, z0, x10, scale;

  analog begin
    // each figure interpolated on the four typical points of the sign-off grid
    dt = $temperature - `P_CELSIUS0 - T_REF;
    dv = V(vdd, vss) - VDD_REF;
    zt = ZT_0 + ZT_T * dt + ZT_V * dv + ZT_TV * dt * dv;
    w0 = `M_TWO_PI * (F0_0 + F0_T * dt + F0_V * dv + F0_TV * dt * dv);
    q = Q_0 + Q_T * dt + Q_V * dv + Q_TV * dt * dv;
    vin = VIN_0 + VIN_T * dt + VIN_V * dv + VIN_TV * dt * dv;
    idd = IDD_0 + IDD_T * dt + IDD_V * dv + IDD_TV * dt * dv;
    onset = ONSET_0 + ONSET_T * dt + ONSET_V * dv + ONSET_TV * dt * dv;
    noise_scale = (NOISE_0 + NOISE_T * dt + NOISE_V * dv + NOISE_TV * dt * dv) / NOISE_0;

    // AGC filter on the agc port, which takes an external capacitor as the block's does
    iavg = (V(agc, vss) - VAGC_0) / R_SENSE;
    vtarget = vin + in_shift(iavg);

    // the input is held at vin, and the current that light pulls out of it comes from vdd
    I(in, vdd) <+ (V(in, vss) - vtarget) / R_IN;
    isense = (vtarget - V(in, vss)) / R_IN;
    I(in, vss) <+ white_noise(noise_scale * noise_scale * NOISE_WHITE, "input")
                 + flicker_noise(noise_scale * noise_scale * NOISE_RISE, -2, "input_rise");

    I(agc, vss) <+ (V(agc, vss) - VAGC_0 - R_SENSE * isense) / R_AGC;
    I(agc, vss) <+ C_AGC * ddt(V(agc, vss));

    // fast path around the average, through the two poles
    // zt is read at 10 MHz, a little way up the response
    x10 = 10e6 * `M_TWO_PI / w0;
    z0 = zt * compression(iavg * ONSET_REF / onset) * sqrt((1 - x10 * x10) * (1 - x10 * x10) + x10 * x10 / (q * q));
    drive = z0 * (isense - iavg);
    // the poles move with supply and temperature through scale, which keeps the ddt terms linear
    scale = w0 * TAU;
    I(s1, vss) <+ TAU * ddt(V(s1, vss)) - scale * V(s2, vss);
    I(s2, vss) <+ TAU * ddt(V(s2, vss)) + scale * (V(s2, vss) / q + V(s1, vss) - drive);

    I(out, vdd) <+ (V(out, vss) - vin - VOUT_OFFSET - out_shift(iavg) - V(s1, vss)) / R_OUT;
    I(vdd, vss) <+ idd;
  end
endmodule
