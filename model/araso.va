// Behavioural model of the ARASO quadrature oscillator for OpenVAF.

`include "constants.vams"
`include "disciplines.vams"

module araso(VDD, VSS, EN, RANGE, TRIM0, TRIM1, TRIM2, TRIM3, TRIM4, IO2, IREF, IOUT_SIN, IOUT_COS);
    inout VDD, VSS, EN, RANGE, TRIM0, TRIM1, TRIM2, TRIM3, TRIM4, IO2, IREF, IOUT_SIN, IOUT_COS;
    electrical VDD, VSS, EN, RANGE, TRIM0, TRIM1, TRIM2, TRIM3, TRIM4, IO2, IREF, IOUT_SIN, IOUT_COS;
    electrical cosine, sine, integral, clock;  // i1/IB, i2/IB, PI integral, us since the EN edge
    electrical good;                           // supply monitor, 1 once the supply has passed supply_on

    // INTEGRATOR CONSTANT
    parameter real k_hi = 48.3e9 from (0:inf);      // Hz/A at io2_ref, high range
    parameter real k_lo = 9.7e9 from (0:inf);       // Hz/A at io2_ref, low range
    parameter real k_io2 = 0.0 from (-0.5:0.5);     // K at io2_low over K at io2_ref, less one
    parameter real k_io2_mid = 0.0 from (-0.5:0.5); // K at io2_mid over K at io2_ref, less one
    parameter real io2_ref = 5e-6 from (0:inf);
    parameter real io2_mid = 3e-6 from (0:inf);
    parameter real io2_low = 1e-6 from (0:inf);
    parameter real io1_ref = 5e-6 from (0:inf);     // Io1 of the integrator bench

    // BIAS: TRIM AND PIN TO CORE COPIES
    parameter real trim_base = 0.675 from (0:inf); // Io2 copy over the IO2 pin current at code 0
    parameter real trim_bit0 = 0.025;              // added by each bit
    parameter real trim_bit1 = 0.05;
    parameter real trim_bit2 = 0.1;
    parameter real trim_bit3 = 0.2;
    parameter real trim_bit4 = 0.4;
    parameter real io2_gain_low = 1 from (0:inf);  // core Io2 over the IO2 pin current at code 13, io2_low
    parameter real io2_gain_ref = 1 from (0:inf);  // the same at io2_ref
    parameter real io1_gain = 1 from (0:inf);      // Io1 over the IREF pin current
    parameter real ib_gain = 1 from (0:inf);       // IB over the IREF pin current

    // DETECTOR AND FEEDBACK MULTIPLIER
    parameter real kp = 0.1 from [0:inf);
    parameter real ki_hi = 2.2e-3 from [0:inf);     // per nominal w0 (50 kHz/uA)
    parameter real ki_lo = 2.2e-3 from [0:inf);     // per nominal w0 (10 kHz/uA)
    parameter real gmax = 0.2 from (0:1);
    parameter real amplitude = 0.5 from (0:1);      // settled peak of i over IB
    parameter real integral_max = 0.8 from (0:inf); // CTRLP swing times the fbmul gain

    // SUPPLY MONITOR: the IP runs as with EN low below these
    parameter real supply_on = 2.7 from (0:inf);    // rising supply that enables it
    parameter real supply_off = 2.6 from (0:inf);   // falling supply that shuts it down

    // PRESETS AND RELEASE, FROM THE EN EDGE
    parameter real preset_cos = 0.42;
    parameter real preset_sin = 0.05;
    parameter real preset_time = 25e-6 from (0:inf);  // progress of the slower preset from VDD
    parameter real release_time = 34e-6 from (0:inf);

    // PINS
    parameter real out_gain = 2 from (0:inf);       // pin copy over the core state
    parameter real idd_run = 298e-6 from [0:inf);   // less the output currents
    parameter real idd_off = 0.05e-6 from [0:inf);
    parameter real vt_in = 0.7;                     // input diodes of IO2 and IREF
    parameter real beta_in = 40e-6 from (0:inf);
    parameter real vlogic = 0.05 from (0:inf);      // width of the CMOS input threshold

    real vdd, up, en, rng, bit0, bit1, bit2, bit3, bit4, ratio, ratio_mid, io2_pin, iref_pin, io2, io1, ib;
    real shape, k, w0, wn, ki, x1, x2, z, since, hold, progress, target_cos, target_sin, rel, e, graw, g, excess;

    analog function real switched;
        input v, width;
        real v, width;
        switched = 0.5 * (1 + tanh(v / width));
    endfunction

    analog function real softplus;
        input x, width;
        real x, width;
        softplus = x > 30 * width ? x : width * ln(1 + exp(x / width));
    endfunction

    analog begin
        // SUPPLY AND CMOS INPUTS
        vdd = V(VDD, VSS);
        up = switched(vdd - 1.5, 0.1);
        en = switched(V(good) - 0.5, 0.02) * switched(V(EN, VSS) - vdd / 2, vlogic);
        rng = switched(V(RANGE, VSS) - vdd / 2, vlogic);
        bit0 = switched(V(TRIM0, VSS) - vdd / 2, vlogic);
        bit1 = switched(V(TRIM1, VSS) - vdd / 2, vlogic);
        bit2 = switched(V(TRIM2, VSS) - vdd / 2, vlogic);
        bit3 = switched(V(TRIM3, VSS) - vdd / 2, vlogic);
        bit4 = switched(V(TRIM4, VSS) - vdd / 2, vlogic);

        // CURRENT INPUTS
        io2_pin = 0.5 * beta_in * pow(softplus(V(IO2, VSS) - vt_in, 0.02), 2);
        iref_pin = 0.5 * beta_in * pow(softplus(V(IREF, VSS) - vt_in, 0.02), 2);
        I(IO2, VSS) <+ io2_pin + 1e-12 * V(IO2, VSS);
        I(IREF, VSS) <+ iref_pin + 1e-12 * V(IREF, VSS);

        // TUNING: Io2 from the measured bit weights, relative to code 13 where the copy gains are taken
        ratio = trim_base + trim_bit0 * bit0 + trim_bit1 * bit1 + trim_bit2 * bit2 + trim_bit3 * bit3 + trim_bit4 * bit4;
        ratio_mid = trim_base + trim_bit0 + trim_bit2 + trim_bit3;
        io2 = ratio / ratio_mid * io2_pin
            * (io2_gain_low + (io2_gain_ref - io2_gain_low) * (io2_pin - io2_low) / (io2_ref - io2_low));
        io1 = max(io1_gain * iref_pin, 1e-9);
        ib = ib_gain * iref_pin;

        // w0 = sqrt(2 beta / Io1) Io2 / C, as K Io2 with K from the integrator bench,
        // its Io2 dependence a parabola through the bench's three points
        shape = (1 + k_io2) * (io2 - io2_mid) * (io2 - io2_ref) / ((io2_low - io2_mid) * (io2_low - io2_ref))
              + (1 + k_io2_mid) * (io2 - io2_low) * (io2 - io2_ref) / ((io2_mid - io2_low) * (io2_mid - io2_ref))
              + (io2 - io2_low) * (io2 - io2_mid) / ((io2_ref - io2_low) * (io2_ref - io2_mid));
        k = (rng * k_hi + (1 - rng) * k_lo) * shape * sqrt(io1_ref / io1);
        w0 = `M_TWO_PI * k * io2;
        wn = `M_TWO_PI * (rng * 50e9 + (1 - rng) * 10e9) * io2;
        ki = rng * ki_hi + (1 - rng) * ki_lo;

        // PRESETS AND RELEASE
        // The clock counts microseconds from the EN edge and stops past the release and the presets, so its
        // node stays small. With EN low it resets, the gate nodes sit at VDD and the outputs are off (i = -1).
        // After the edge each state slews to its preset and the loop is released at release_time.
        since = V(clock);
        hold = 1e6 * max(release_time, preset_time) + 5;
        progress = since / (1e6 * preset_time);
        progress = progress - softplus(progress - 1, 0.01);
        target_cos = -1 + (1 + preset_cos) * progress;
        target_sin = -1 + (1 + preset_sin) * progress;
        rel = switched(since - 1e6 * release_time, 0.05);

        // AMPLITUDE LOOP: e = (A^2 - Aset^2) / Aset^2, g = -kp e - ki w0 integral(e)
        x1 = V(cosine);
        x2 = V(sine);
        z = V(integral);
        e = (x1 * x1 + x2 * x2) / (amplitude * amplitude) - 1;
        graw = -kp * e - z;
        g = gmax * tanh(graw / gmax);
        excess = softplus(z - integral_max, 0.01) - softplus(-z - integral_max, 0.01);

        // STATE EQUATIONS, SCALED TO 1 PF ON THE INTERNAL NODES
        // The monitor is a latch: set above supply_on, cleared below supply_off, held between.
        I(good) <+ 1e-12 * (ddt(V(good)) - ((1 - V(good)) * switched(vdd - supply_on, 0.002)
                                            - V(good) * switched(supply_off - vdd, 0.002)) / 100e-9);
        I(clock) <+ 1e-12 * (ddt(V(clock)) - 1e6 * en * switched(hold - since, 0.1) + (1 - en) * since / 10e-9);
        I(integral) <+ 1e-12 * (ddt(V(integral)) - rel * wn * (ki * e - 10 * excess) + (1 - rel) * z / 50e-9);
        I(cosine) <+ 1e-12 * (ddt(V(cosine)) - rel * w0 * (-x2 + g * x1) - (1 - rel) * (target_cos - x1) / 50e-9);
        I(sine) <+ 1e-12 * (ddt(V(sine)) - rel * w0 * (x1 + g * x2) - (1 - rel) * (target_sin - x2) / 50e-9);

        // OUTPUTS: out_gain (IB + i), sourced from VDD
        I(VDD, IOUT_SIN) <+ up * out_gain * ib * max(1 + x2, 0) * switched(V(VDD, IOUT_SIN) - 0.2, 0.05);
        I(VDD, IOUT_COS) <+ up * out_gain * ib * max(1 + x1, 0) * switched(V(VDD, IOUT_COS) - 0.2, 0.05);
        I(VDD, VSS) <+ up * (idd_off + en * (idd_run - idd_off));
    end
endmodule
