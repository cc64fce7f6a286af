`include "constants.vams"
`include "disciplines.vams"

module parix_channel(vdd, vss, rf, ret, out, t0, t1, t2, t3, t4, t5, half);
    inout vdd, vss, rf, ret, out, t0, t1, t2, t3, t4, t5, half;
    electrical vdd, vss, rf, ret, out, t0, t1, t2, t3, t4, t5, half;
    electrical drain, source_mean, drain_mean, return_source, readout, input_noise;

    // OPERATING POINT
    parameter integer ov_code = 4 from [0:7];
    parameter real temp = 27 from [-273.15:inf);             // deg C
    parameter real offset = 0;                               // untrimmed, at the input (V)

    // DETECTOR
    parameter real gate_base = 0.76;                         // gate bias at code 0 (V)
    parameter real gate_step = 0.04;                         // gate bias a code (V)
    parameter real threshold = 0.29;                         // against the source at ret (V)
    parameter real slope_factor = 1.35 from (0:inf);
    parameter real conductance = 1.0e-4 from (0:inf);        // g = conductance * ln(1 + exp(x)) (S)
    parameter real drain_capacitance = 20e-12 from (0:inf);  // cmim and amplifier input (F)

    // RETURN AND TRIM
    parameter real compare_level = 0.70;                     // vcmp (V)
    parameter real return_error = 0;                         // ret against vcmp/gain + mid-scale (V)
    parameter real return_resistance = 1e3 from (0:inf);
    parameter real return_capacitance = 10e-12 from (0:inf);
    parameter real lsb = 0.41e-3 from (0:inf);               // at the input (V)

    // READOUT
    parameter real gain = 100 from (0:inf);
    parameter real bandwidth = 1.2e6 from (0:inf);           // closed-loop pole (Hz)
    parameter real swing_low = 0.05 from [0:inf);            // above vss (V)
    parameter real swing_high = 0.15 from [0:inf);           // below vdd (V)
    parameter real output_resistance = 100 from (0:inf);
    parameter real clip_softness = 0.02 from (0:inf);        // V

    // NOISE
    parameter real readout_noise = 15e-9 from [0:inf);       // white, at the input (V/rtHz)
    parameter real flicker_corner = 10e3 from [0:inf);       // Hz

    // Carrier means follow ret and the rectified drain level, and reject 200 MHz by 60.
    parameter real mean_time = 50e-9 from (0:inf);

    real thermal_voltage, kelvin;
    real overdrive, x, softplus, sigmoid, rectifier_gain, g;
    real source_carrier, drain_carrier, rectified;
    real code, high_level, return_level, amplifier_input, tau, target, high_rail;

    // trim pin as a smooth logic level
    analog function real trim_bit;
        input level, supply;
        real level, supply;
        trim_bit = 0.5*(1 + tanh((level - 0.5*supply)/0.03));
    endfunction

    // ln(1 + exp(y)) without overflow
    analog function real soft;
        input y;
        real y;
        soft = (y > 30) ? y : ln(1 + exp(y));
    endfunction

    analog begin
        kelvin = temp + `P_CELSIUS0;
        thermal_voltage = `P_K*kelvin/`P_Q;

        // CHANNEL CONDUCTANCE
        // Moderate-inversion interpolation of the conductance at zero VDS.
        overdrive = gate_base + gate_step*ov_code - (compare_level/gain + 31.5*lsb + return_error) - threshold;
        x = overdrive/(slope_factor*thermal_voltage);
        softplus = soft(x);
        sigmoid = 1/(1 + exp(-x));
        g = conductance*softplus;

        // RECTIFIER
        // Vd = -(Us^2 - Ud^2)/4 * n * d ln(g)/dVG, since the carrier moves the
        // channel potential, whose weight is n times that of the gate. In strong
        // inversion this is n*Ua^2/(4(VG - Vth)), which is the result of "Terahertz
        // detector for imaging in 180-nm standard CMOS process", Section 2, with the
        // body effect that it leaves out. The square of the instantaneous carrier
        // averages to half its peak.
        rectifier_gain = sigmoid/(softplus*thermal_voltage);
        source_carrier = V(rf, vss) - V(source_mean, vss);
        drain_carrier = V(drain, vss) - V(drain_mean, vss);
        rectified = 0.5*rectifier_gain*(source_carrier*source_carrier - drain_carrier*drain_carrier);

        // carrier means
        I(source_mean, vss) <+ V(source_mean, vss) - V(rf, vss);
        I(source_mean, vss) <+ mean_time*ddt(V(source_mean, vss));
        I(drain_mean, vss) <+ V(drain_mean, vss) - V(drain, vss);
        I(drain_mean, vss) <+ mean_time*ddt(V(drain_mean, vss));

        // channel and drain decoupling
        // The source divider is the antenna against this branch and the return.
        I(rf, drain) <+ g*(V(rf, drain) - rectified);
        I(rf, drain) <+ white_noise(4*`P_K*kelvin*g, "channel");
        I(drain, vss) <+ drain_capacitance*ddt(V(drain, vss));

        // RETURN
        // ret = vcmp/gain + DAC mid-scale, from one flat I*R current.
        return_level = compare_level/gain + 31.5*lsb + return_error;
        V(return_source, vss) <+ return_level;
        I(ret, return_source) <+ V(ret, return_source)/return_resistance;
        I(ret, vss) <+ return_capacitance*ddt(V(ret, vss));

        // TRIM CODE
        high_level = V(vdd, vss);
        code = trim_bit(V(t0, vss), high_level) + 2*trim_bit(V(t1, vss), high_level)
            + 4*trim_bit(V(t2, vss), high_level) + 8*trim_bit(V(t3, vss), high_level)
            + 16*trim_bit(V(t4, vss), high_level) + 32*trim_bit(V(t5, vss), high_level)
            + 0.5*trim_bit(V(half, vss), high_level);

        // INPUT NOISE
        // White and 1/f, on a 1 ohm node so that the density reads in V.
        I(input_noise, vss) <+ V(input_noise, vss);
        I(input_noise, vss) <+ white_noise(readout_noise*readout_noise, "readout");
        I(input_noise, vss) <+ flicker_noise(readout_noise*readout_noise*flicker_corner, 1, "readout_flicker");

        // READOUT
        // Gain of 100 about ret with the DAC sourcing into inn, and one pole.
        amplifier_input = V(drain, vss) + offset + V(input_noise, vss) - code*lsb;
        tau = 1/(2*`M_PI*bandwidth);
        I(readout, vss) <+ V(readout, vss) - gain*amplifier_input;
        I(readout, vss) <+ tau*ddt(V(readout, vss));

        // OUTPUT
        // Two soft limits clip smoothly at the output swing of each rail.
        high_rail = V(vdd, vss) - swing_high;
        target = swing_low + clip_softness*soft((V(readout, vss) - swing_low)/clip_softness);
        target = high_rail - clip_softness*soft((high_rail - target)/clip_softness);
        I(out, vss) <+ (V(out, vss) - target)/output_resistance;
    end
endmodule
