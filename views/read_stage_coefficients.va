// written by pausense verilog from spec/read_path.tcl, the levels bench on the schematic at every locked corner; do not edit
// centre and span of the resistance term, ohm
centre = 12500.0;
span = 7500.0;

// typical
if (corner == 0) begin
    supply_nominal = 1.2;
    vread_nominal = 1.02;
    level_0_0 = 1.4126733933e-05;
    level_0_1 = -1.3362705878e-08;
    level_0_2 = 5.9628898498e-12;
    level_1_0 = -1.9441264847e-06;
    level_1_1 = 4.3389610530e-09;
    level_1_2 = 2.1322659248e-12;
    level_2_0 = -2.1013269299e-07;
    level_2_1 = 9.3354456010e-10;
    level_2_2 = -3.3424780479e-13;
    level_3_0 = -1.3492550485e-08;
    level_3_1 = 9.4618145680e-11;
    level_3_2 = -1.2529293549e-13;
    level_4_0 = -2.4002998067e-09;
    level_4_1 = 5.8267981017e-12;
    level_4_2 = 1.8023724300e-14;
    vread_gain_0_0 = -2.3359128541e-05;
    vread_gain_0_1 = 1.0478045013e-07;
    vread_gain_0_2 = -1.3825442320e-10;
    vread_gain_1_0 = -1.4682615562e-05;
    vread_gain_1_1 = 7.9559753890e-08;
    vread_gain_1_2 = -1.3738230192e-10;
    supply_gain_0_0 = 3.0685204195e-05;
    supply_gain_0_1 = -9.0985283163e-08;
    supply_gain_0_2 = 8.5752226092e-11;
    supply_gain_1_0 = 6.6175587927e-06;
    supply_gain_1_1 = -3.3844613579e-08;
    supply_gain_1_2 = 4.3395999760e-11;
    body_gain_0_0 = 1.0001977306e-05;
    body_gain_0_1 = -2.3458214116e-08;
    body_gain_0_2 = 2.8578391791e-11;
    body_gain_1_0 = 1.9308823710e-06;
    body_gain_1_1 = -8.2174135563e-09;
    body_gain_1_2 = 7.2566054551e-12;
end

// slow
if (corner == 1) begin
    supply_nominal = 1.14;
    vread_nominal = 1.02;
    level_0_0 = 1.0975316653e-05;
    level_0_1 = -4.0657074526e-09;
    level_0_2 = -7.1277515311e-12;
    level_1_0 = -1.9010243890e-06;
    level_1_1 = 4.4035247935e-09;
    level_1_2 = 3.0003103838e-12;
    level_2_0 = -1.2988386396e-07;
    level_2_1 = 2.8737094454e-10;
    level_2_2 = 2.4689207503e-12;
    level_3_0 = 1.0428417511e-08;
    level_3_1 = -1.5502738183e-10;
    level_3_2 = 6.3939074225e-13;
    level_4_0 = 3.9012539026e-09;
    level_4_1 = -4.0178628319e-11;
    level_4_2 = -2.8251892062e-13;
    vread_gain_0_0 = -2.6713420459e-05;
    vread_gain_0_1 = 1.2233687749e-07;
    vread_gain_0_2 = -1.2558908018e-10;
    vread_gain_1_0 = -1.3224960609e-05;
    vread_gain_1_1 = 5.8237596771e-08;
    vread_gain_1_2 = -9.0478641715e-12;
    supply_gain_0_0 = 3.9956749019e-05;
    supply_gain_0_1 = -1.4550043482e-07;
    supply_gain_0_2 = 1.8756666715e-10;
    supply_gain_1_0 = 5.5947939094e-06;
    supply_gain_1_1 = -2.2863474238e-08;
    supply_gain_1_2 = -1.1592042659e-11;
    body_gain_0_0 = 1.2611479542e-05;
    body_gain_0_1 = -3.5288762571e-08;
    body_gain_0_2 = 4.3581786455e-11;
    body_gain_1_0 = 1.5050491082e-06;
    body_gain_1_1 = -3.8905399945e-09;
    body_gain_1_2 = -1.2620898912e-11;
end

// fast
if (corner == 2) begin
    supply_nominal = 1.26;
    vread_nominal = 1.02;
    level_0_0 = 1.6527783334e-05;
    level_0_1 = -1.7940210143e-08;
    level_0_2 = 9.0391579347e-12;
    level_1_0 = -1.9758029328e-06;
    level_1_1 = 4.1110245172e-09;
    level_1_2 = 2.0392738000e-12;
    level_2_0 = -2.7392973325e-07;
    level_2_1 = 1.2841728982e-09;
    level_2_2 = -1.0061968873e-12;
    level_3_0 = -3.0828734431e-08;
    level_3_1 = 2.3790291735e-10;
    level_3_2 = -4.9405393366e-13;
    level_4_0 = -6.4514641718e-09;
    level_4_1 = 4.6248388789e-11;
    level_4_2 = -1.2123199659e-13;
    vread_gain_0_0 = -2.0890507522e-05;
    vread_gain_0_1 = 8.9708040043e-08;
    vread_gain_0_2 = -1.2299530618e-10;
    vread_gain_1_0 = -1.5010769872e-05;
    vread_gain_1_1 = 8.2536989584e-08;
    vread_gain_1_2 = -1.6048521617e-10;
    supply_gain_0_0 = 2.3899710818e-05;
    supply_gain_0_1 = -5.5870016563e-08;
    supply_gain_0_2 = 2.8376626357e-11;
    supply_gain_1_0 = 6.5936405993e-06;
    supply_gain_1_1 = -3.2300811762e-08;
    supply_gain_1_2 = 4.0884539379e-11;
    body_gain_0_0 = 7.8645778775e-06;
    body_gain_0_1 = -1.4707234788e-08;
    body_gain_0_2 = 1.6832320956e-11;
    body_gain_1_0 = 1.9804086715e-06;
    body_gain_1_1 = -8.2848861360e-09;
    body_gain_1_2 = 8.3844063026e-12;
end
