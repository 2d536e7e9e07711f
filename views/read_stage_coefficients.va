// written by pausense verilog from spec/read_path.tcl, the levels bench on the schematic at every locked corner; do not edit
// centre and span of the resistance term, ohm
centre = 12500.0;
span = 7500.0;

// span of the fit in the body bias, V
body_low = -0.1;
body_high = 0.1;

// typical
if (corner == 0) begin
    supply_nominal = 1.2;
    vread_nominal = 1.02;
    vread_low = 0.97;
    vread_high = 1.07;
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
    vread_gain_0_0 = -2.1454519277e-05;
    vread_gain_0_1 = 9.1683405895e-08;
    vread_gain_0_2 = -1.1090576190e-10;
    vread_gain_1_0 = -1.3942205281e-05;
    vread_gain_1_1 = 7.3423291538e-08;
    vread_gain_1_2 = -1.1781883495e-10;
    vread_gain_2_0 = -2.4531107520e-06;
    vread_gain_2_1 = 1.6613332647e-08;
    vread_gain_2_2 = -2.7872998056e-11;
    vread_curve_0_0 = -5.6629619101e-05;
    vread_curve_0_1 = 4.3300679990e-07;
    vread_curve_0_2 = -1.2365672651e-09;
    vread_curve_1_0 = -4.5592234876e-05;
    vread_curve_1_1 = 3.8481727886e-07;
    vread_curve_1_2 = -1.1397622389e-09;
    vread_curve_2_0 = -1.0470912003e-05;
    vread_curve_2_1 = 8.4706792094e-08;
    vread_curve_2_2 = -1.5626356938e-10;
    supply_gain_0_0 = 3.0395570179e-05;
    supply_gain_0_1 = -8.8838455390e-08;
    supply_gain_0_2 = 8.1372952347e-11;
    supply_gain_1_0 = 6.6175587927e-06;
    supply_gain_1_1 = -3.3844613579e-08;
    supply_gain_1_2 = 4.3395999760e-11;
    supply_gain_2_0 = 7.6667827887e-07;
    supply_gain_2_1 = -5.6827793993e-09;
    supply_gain_2_2 = 1.1592195207e-11;
    body_gain_0_0 = 1.0015651902e-05;
    body_gain_0_1 = -2.3742620866e-08;
    body_gain_0_2 = 2.8918781204e-11;
    body_gain_1_0 = 1.9323883845e-06;
    body_gain_1_1 = -8.2521884043e-09;
    body_gain_1_2 = 7.1052392175e-12;
    body_gain_2_0 = 1.7627115938e-07;
    body_gain_2_1 = -1.0138965678e-09;
    body_gain_2_2 = 8.8178033183e-13;
    body_curve_0_0 = -1.7070151442e-06;
    body_curve_0_1 = 1.4649108244e-08;
    body_curve_0_2 = -1.7051298538e-11;
    body_curve_1_0 = -1.3451457629e-07;
    body_curve_1_1 = 1.8084195572e-09;
    body_curve_1_2 = -1.3458011673e-12;
    body_curve_2_0 = 2.4014606634e-07;
    body_curve_2_1 = -2.2293176092e-09;
    body_curve_2_2 = 8.5537000529e-12;
end

// slow
if (corner == 1) begin
    supply_nominal = 1.14;
    vread_nominal = 1.02;
    vread_low = 0.97;
    vread_high = 1.07;
    level_0_0 = 1.0975193603e-05;
    level_0_1 = -4.0681433230e-09;
    level_0_2 = -7.0491750653e-12;
    level_1_0 = -1.9011520268e-06;
    level_1_1 = 4.4009981191e-09;
    level_1_2 = 3.0818160092e-12;
    level_2_0 = -1.2861018199e-07;
    level_2_1 = 3.1258431698e-10;
    level_2_2 = 1.6555861553e-12;
    level_3_0 = 1.0103625158e-08;
    level_3_1 = -1.6145686008e-10;
    level_3_2 = 8.4679326660e-13;
    level_4_0 = 3.0992441286e-09;
    level_4_1 = -5.6054939298e-11;
    level_4_2 = 2.2962014323e-13;
    vread_gain_0_0 = -2.5335990386e-05;
    vread_gain_0_1 = 1.1645684112e-07;
    vread_gain_0_2 = -1.3475232286e-10;
    vread_gain_1_0 = -1.2499096851e-05;
    vread_gain_1_1 = 5.1918143169e-08;
    vread_gain_1_2 = 1.2353624294e-11;
    vread_gain_2_0 = -5.2376337308e-07;
    vread_gain_2_1 = -7.8400219923e-09;
    vread_gain_2_2 = 8.4071247172e-11;
    vread_curve_0_0 = -6.5158856214e-05;
    vread_curve_0_1 = 4.6441427942e-07;
    vread_curve_0_2 = -9.3383358026e-10;
    vread_curve_1_0 = -2.5785814582e-05;
    vread_curve_1_1 = 5.3047159538e-08;
    vread_curve_1_2 = 8.3662443310e-10;
    vread_curve_2_0 = 8.5111282760e-06;
    vread_curve_2_1 = -1.9909140959e-07;
    vread_curve_2_2 = 1.2489442091e-09;
    supply_gain_0_0 = 4.0054871921e-05;
    supply_gain_0_1 = -1.4808080292e-07;
    supply_gain_0_2 = 2.0592217714e-10;
    supply_gain_1_0 = 5.6002309018e-06;
    supply_gain_1_1 = -2.2755845397e-08;
    supply_gain_1_2 = -1.5063940754e-11;
    supply_gain_2_0 = -2.6533515916e-07;
    supply_gain_2_1 = 6.7195687089e-09;
    supply_gain_2_2 = -4.5013359346e-11;
    body_gain_0_0 = 1.2689552447e-05;
    body_gain_0_1 = -3.6196930073e-08;
    body_gain_0_2 = 4.5303827392e-11;
    body_gain_1_0 = 1.3899714365e-06;
    body_gain_1_1 = -2.3923877476e-09;
    body_gain_1_2 = -2.0627830535e-11;
    body_gain_2_0 = -2.0364197579e-07;
    body_gain_2_1 = 3.2939317801e-09;
    body_gain_2_2 = -1.6640622940e-11;
    body_curve_0_0 = -9.7048515367e-07;
    body_curve_0_1 = 5.0344230139e-09;
    body_curve_0_2 = 4.9330856775e-11;
    body_curve_1_0 = 1.7538680142e-06;
    body_curve_1_1 = -2.2122851095e-08;
    body_curve_1_2 = 1.1127512044e-10;
    body_curve_2_0 = 1.1795134539e-06;
    body_curve_2_1 = -1.3538298322e-08;
    body_curve_2_2 = 4.7076103499e-11;
end

// fast
if (corner == 2) begin
    supply_nominal = 1.26;
    vread_nominal = 1.02;
    vread_low = 0.97;
    vread_high = 1.07;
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
    vread_gain_0_0 = -1.8710107688e-05;
    vread_gain_0_1 = 7.3669122606e-08;
    vread_gain_0_2 = -8.3941546982e-11;
    vread_gain_1_0 = -1.4308919886e-05;
    vread_gain_1_1 = 7.8401256218e-08;
    vread_gain_1_2 = -1.6234866403e-10;
    vread_gain_2_0 = -3.5418135517e-06;
    vread_gain_2_1 = 2.9323797014e-08;
    vread_gain_2_2 = -9.1915962594e-11;
    vread_curve_0_0 = -4.8429505217e-05;
    vread_curve_0_1 = 3.5947347346e-07;
    vread_curve_0_2 = -1.0624873391e-09;
    vread_curve_1_0 = -5.1394771057e-05;
    vread_curve_1_1 = 4.8987214195e-07;
    vread_curve_1_2 = -1.9337408511e-09;
    vread_curve_2_0 = -1.9880679231e-05;
    vread_curve_2_1 = 2.4185102798e-07;
    vread_curve_2_2 = -1.1541120588e-09;
    supply_gain_0_0 = 2.3455802978e-05;
    supply_gain_0_1 = -5.2522581869e-08;
    supply_gain_0_2 = 2.0858894380e-11;
    supply_gain_1_0 = 6.5936405993e-06;
    supply_gain_1_1 = -3.2300811762e-08;
    supply_gain_1_2 = 4.0884539379e-11;
    supply_gain_2_0 = 1.1750501641e-06;
    supply_gain_2_1 = -8.8608565429e-09;
    supply_gain_2_2 = 1.9899878764e-11;
    body_gain_0_0 = 7.8108521342e-06;
    body_gain_0_1 = -1.4429126171e-08;
    body_gain_0_2 = 1.5772942043e-11;
    body_gain_1_0 = 2.0032415185e-06;
    body_gain_1_1 = -8.5039137340e-09;
    body_gain_1_2 = 8.8696848410e-12;
    body_gain_2_0 = 3.2458842355e-07;
    body_gain_2_1 = -2.1640565076e-09;
    body_gain_2_2 = 4.0553662988e-12;
    body_curve_0_0 = -1.3189911985e-06;
    body_curve_0_1 = 1.0432025289e-08;
    body_curve_0_2 = -6.5097367248e-12;
    body_curve_1_0 = -4.6358258824e-07;
    body_curve_1_1 = 4.3584595199e-09;
    body_curve_1_2 = -9.0519592017e-12;
    body_curve_2_0 = -2.7608744748e-08;
    body_curve_2_1 = 7.7614178995e-10;
    body_curve_2_2 = -3.5866389416e-12;
end
