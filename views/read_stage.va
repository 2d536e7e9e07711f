`include "disciplines.vams"

// bitline current of one read stage behind the locked termination (0.3 V behind 10 kOhm),
// from the stored resistance, V_READ, the supply, the MN2 body bias and the temperature
module read_stage(bl, vss, vdd_read, v_read, body);
    inout bl, vss, vdd_read, v_read, body;
    electrical bl, vss, vdd_read, v_read, body;

    parameter real r_mem = 5000.0 from [100.0:1.0e7];
    parameter integer corner = 0 from [0:2];

    real centre, span, supply_nominal, vread_nominal, x, t;
    real level_0_0, level_0_1, level_0_2, level_1_0, level_1_1, level_1_2;
    real level_2_0, level_2_1, level_2_2, level_3_0, level_3_1, level_3_2;
    real level_4_0, level_4_1, level_4_2;
    real vread_gain_0_0, vread_gain_0_1, vread_gain_0_2, vread_gain_1_0, vread_gain_1_1, vread_gain_1_2;
    real vread_gain_2_0, vread_gain_2_1, vread_gain_2_2;
    real vread_curve_0_0, vread_curve_0_1, vread_curve_0_2, vread_curve_1_0, vread_curve_1_1, vread_curve_1_2;
    real vread_curve_2_0, vread_curve_2_1, vread_curve_2_2;
    real supply_gain_0_0, supply_gain_0_1, supply_gain_0_2, supply_gain_1_0, supply_gain_1_1, supply_gain_1_2;
    real supply_gain_2_0, supply_gain_2_1, supply_gain_2_2;
    real body_gain_0_0, body_gain_0_1, body_gain_0_2, body_gain_1_0, body_gain_1_1, body_gain_1_2;
    real body_gain_2_0, body_gain_2_1, body_gain_2_2;
    real body_curve_0_0, body_curve_0_1, body_curve_0_2, body_curve_1_0, body_curve_1_1, body_curve_1_2;
    real body_curve_2_0, body_curve_2_1, body_curve_2_2;
    real vread_low, vread_high, body_low, body_high;
    real level, vread_gain, vread_curve, supply_gain, body_gain, body_curve, trim, bias, current;
    real full_scale, vread_outside, body_outside;

    // flags of the span warnings, internal
    electrical vread_seen, vread_warned, body_seen, body_warned;

    analog begin
        `include "read_stage_coefficients.va"

        x = (r_mem - centre) / span;
        t = $temperature - 273.15 - 27.0;

        level = (level_0_0 + level_0_1 * t + level_0_2 * t * t)
            + (level_1_0 + level_1_1 * t + level_1_2 * t * t) * x
            + (level_2_0 + level_2_1 * t + level_2_2 * t * t) * x * x
            + (level_3_0 + level_3_1 * t + level_3_2 * t * t) * x * x * x
            + (level_4_0 + level_4_1 * t + level_4_2 * t * t) * x * x * x * x;
        vread_gain = (vread_gain_0_0 + vread_gain_0_1 * t + vread_gain_0_2 * t * t)
            + (vread_gain_1_0 + vread_gain_1_1 * t + vread_gain_1_2 * t * t) * x
            + (vread_gain_2_0 + vread_gain_2_1 * t + vread_gain_2_2 * t * t) * x * x;
        vread_curve = (vread_curve_0_0 + vread_curve_0_1 * t + vread_curve_0_2 * t * t)
            + (vread_curve_1_0 + vread_curve_1_1 * t + vread_curve_1_2 * t * t) * x
            + (vread_curve_2_0 + vread_curve_2_1 * t + vread_curve_2_2 * t * t) * x * x;
        supply_gain = (supply_gain_0_0 + supply_gain_0_1 * t + supply_gain_0_2 * t * t)
            + (supply_gain_1_0 + supply_gain_1_1 * t + supply_gain_1_2 * t * t) * x
            + (supply_gain_2_0 + supply_gain_2_1 * t + supply_gain_2_2 * t * t) * x * x;
        body_gain = (body_gain_0_0 + body_gain_0_1 * t + body_gain_0_2 * t * t)
            + (body_gain_1_0 + body_gain_1_1 * t + body_gain_1_2 * t * t) * x
            + (body_gain_2_0 + body_gain_2_1 * t + body_gain_2_2 * t * t) * x * x;
        body_curve = (body_curve_0_0 + body_curve_0_1 * t + body_curve_0_2 * t * t)
            + (body_curve_1_0 + body_curve_1_1 * t + body_curve_1_2 * t * t) * x
            + (body_curve_2_0 + body_curve_2_1 * t + body_curve_2_2 * t * t) * x * x;

        trim = V(v_read, vss) - vread_nominal;
        bias = V(body, vss);
        current = level
            + vread_gain * trim + vread_curve * trim * trim
            + supply_gain * (V(vdd_read, vss) - supply_nominal)
            + body_gain * bias + body_curve * bias * bias;
        I(bl, vss) <+ current;

        // span warnings
        // ngspice keeps no variable from one evaluation to the next, so each input has two flag
        // nodes. The seen node holds whether the input was outside at the last iteration and
        // the warned node whether it was outside at the last two. The warning is printed once,
        // at the second iteration outside, so an iteration that starts from the node voltages
        // of another point does not print it. Source stepping scales every input, so nothing is
        // judged until the sources are at full scale.
        full_scale = $simparam("sourceScaleFactor", 1.0) > 1.0 - 1e-9;
        vread_outside = full_scale && (V(v_read, vss) < vread_low - 1e-6 || V(v_read, vss) > vread_high + 1e-6);
        body_outside = full_scale && (bias < body_low - 1e-6 || bias > body_high + 1e-6);
        if (vread_outside && V(vread_seen) > 0.5 && V(vread_warned) < 0.5)
            $warning("read_stage: V_READ of %g V lies outside the fitted span of %g to %g V", V(v_read, vss),
                vread_low, vread_high);
        if (body_outside && V(body_seen) > 0.5 && V(body_warned) < 0.5)
            $warning("read_stage: body bias of %g V lies outside the fitted span of %g to %g V", bias,
                body_low, body_high);
        I(vread_seen) <+ V(vread_seen) - vread_outside;
        I(vread_warned) <+ V(vread_warned) - (vread_outside && V(vread_seen) > 0.5);
        I(body_seen) <+ V(body_seen) - body_outside;
        I(body_warned) <+ V(body_warned) - (body_outside && V(body_seen) > 0.5);
    end
endmodule
