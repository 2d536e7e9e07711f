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
    real level, vread_gain, vread_curve, supply_gain, body_gain, trim, current;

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

        trim = V(v_read, vss) - vread_nominal;
        current = level
            + vread_gain * trim + vread_curve * trim * trim
            + supply_gain * (V(vdd_read, vss) - supply_nominal)
            + body_gain * V(body, vss);
        I(bl, vss) <+ current;
    end
endmodule
