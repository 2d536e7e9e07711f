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
    vread_nominal = 1.01;
    vread_low = 0.96;
    vread_high = 1.06;
    level_0_0 = 1.4332991572e-05;
    level_0_1 = -1.4205152056e-08;
    level_0_2 = 6.8084756862e-12;
    level_1_0 = -1.8123678458e-06;
    level_1_1 = 3.6739899932e-09;
    level_1_2 = 3.1012078320e-12;
    level_2_0 = -1.8658429591e-07;
    level_2_1 = 7.6709681056e-10;
    level_2_2 = 1.5865829709e-14;
    level_3_0 = -1.1956627546e-08;
    level_3_1 = 8.0852690004e-11;
    level_3_2 = -8.9815676815e-14;
    level_4_0 = -2.5200649852e-09;
    level_4_1 = 9.2688996648e-12;
    level_4_2 = -1.8624262517e-15;
    vread_gain_0_0 = -2.0344433022e-05;
    vread_gain_0_1 = 8.3241487787e-08;
    vread_gain_0_2 = -8.6884361523e-11;
    vread_gain_1_0 = -1.3060124925e-05;
    vread_gain_1_1 = 6.6158399757e-08;
    vread_gain_1_2 = -9.7531782163e-11;
    vread_gain_2_0 = -2.2600467408e-06;
    vread_gain_2_1 = 1.5251748176e-08;
    vread_gain_2_2 = -2.7234767830e-11;
    vread_curve_0_0 = -5.3408341638e-05;
    vread_curve_0_1 = 3.9520705088e-07;
    vread_curve_0_2 = -1.0674463961e-09;
    vread_curve_1_0 = -4.3088864519e-05;
    vread_curve_1_1 = 3.5983308915e-07;
    vread_curve_1_2 = -1.0659010554e-09;
    vread_curve_2_0 = -1.0462022371e-05;
    vread_curve_2_1 = 9.3254460192e-08;
    vread_curve_2_2 = -2.5708037259e-10;
    supply_gain_0_0 = 2.9578065871e-05;
    supply_gain_0_1 = -8.3382408013e-08;
    supply_gain_0_2 = 6.9286900863e-11;
    supply_gain_1_0 = 6.1381976342e-06;
    supply_gain_1_1 = -3.0026252427e-08;
    supply_gain_1_2 = 3.2904023696e-11;
    supply_gain_2_0 = 7.0100617778e-07;
    supply_gain_2_1 = -5.0267372722e-09;
    supply_gain_2_2 = 9.3393728195e-12;
    body_gain_0_0 = 9.8081470167e-06;
    body_gain_0_1 = -2.2451797392e-08;
    body_gain_0_2 = 2.6235979867e-11;
    body_gain_1_0 = 1.8099107084e-06;
    body_gain_1_1 = -7.4226216939e-09;
    body_gain_1_2 = 5.3024073814e-12;
    body_gain_2_0 = 1.6824852253e-07;
    body_gain_2_1 = -9.8485527513e-10;
    body_gain_2_2 = 1.0399853441e-12;
    body_curve_0_0 = -1.6767089690e-06;
    body_curve_0_1 = 1.4197503631e-08;
    body_curve_0_2 = -1.5299880573e-11;
    body_curve_1_0 = -1.8558549982e-07;
    body_curve_1_1 = 2.3789365419e-09;
    body_curve_1_2 = -4.2140628108e-12;
    body_curve_2_0 = 1.6720806411e-07;
    body_curve_2_1 = -1.2342269359e-09;
    body_curve_2_2 = 3.4075639203e-12;
end

// slow
if (corner == 1) begin
    supply_nominal = 1.14;
    vread_nominal = 1.01;
    vread_low = 0.96;
    vread_high = 1.06;
    level_0_0 = 1.1219721040e-05;
    level_0_1 = -5.1706544837e-09;
    level_0_2 = -5.7741401422e-12;
    level_1_0 = -1.7744384076e-06;
    level_1_1 = 3.8009734307e-09;
    level_1_2 = 3.5826762616e-12;
    level_2_0 = -1.1818813423e-07;
    level_2_1 = 3.0185550824e-10;
    level_2_2 = 1.2639222767e-12;
    level_3_0 = 6.2960456693e-09;
    level_3_1 = -1.0253344294e-10;
    level_3_2 = 5.4131911783e-13;
    level_4_0 = 1.7121685439e-09;
    level_4_1 = -3.7063478540e-11;
    level_4_2 = 1.6209862669e-13;
    vread_gain_0_0 = -2.4063708782e-05;
    vread_gain_0_1 = 1.0756917647e-07;
    vread_gain_0_2 = -1.1819829158e-10;
    vread_gain_1_0 = -1.2005233247e-05;
    vread_gain_1_1 = 5.1044976364e-08;
    vread_gain_1_2 = -4.2530078267e-12;
    vread_gain_2_0 = -6.9473929197e-07;
    vread_gain_2_1 = -4.0431329188e-09;
    vread_gain_2_2 = 6.1896280999e-11;
    vread_curve_0_0 = -6.2504577657e-05;
    vread_curve_0_1 = 4.4837982240e-07;
    vread_curve_0_2 = -9.7454209443e-10;
    vread_curve_1_0 = -2.7863409893e-05;
    vread_curve_1_1 = 1.0798730887e-07;
    vread_curve_1_2 = 4.4897190702e-10;
    vread_curve_2_0 = 4.9063908360e-06;
    vread_curve_2_1 = -1.3998937410e-07;
    vread_curve_2_2 = 9.6845521778e-10;
    supply_gain_0_0 = 3.9055859690e-05;
    supply_gain_0_1 = -1.4138277770e-07;
    supply_gain_0_2 = 1.9335914713e-10;
    supply_gain_1_0 = 5.3668972556e-06;
    supply_gain_1_1 = -2.2670132177e-08;
    supply_gain_1_2 = -3.9824823965e-12;
    supply_gain_2_0 = -1.1139824465e-07;
    supply_gain_2_1 = 4.0259497956e-09;
    supply_gain_2_2 = -2.8889121248e-11;
    body_gain_0_0 = 1.2493661979e-05;
    body_gain_0_1 = -3.5269113430e-08;
    body_gain_0_2 = 4.5737184346e-11;
    body_gain_1_0 = 1.3750120390e-06;
    body_gain_1_1 = -3.0611495151e-09;
    body_gain_1_2 = -1.4709775782e-11;
    body_gain_2_0 = -1.3714733422e-07;
    body_gain_2_1 = 2.3338986128e-09;
    body_gain_2_2 = -1.2182480359e-11;
    body_curve_0_0 = -1.1493425309e-06;
    body_curve_0_1 = 7.9488799210e-09;
    body_curve_0_2 = 2.9952411523e-11;
    body_curve_1_0 = 1.3733040795e-06;
    body_curve_1_1 = -1.6951655716e-08;
    body_curve_1_2 = 8.7422940379e-11;
    body_curve_2_0 = 9.5192814785e-07;
    body_curve_2_1 = -1.1185121050e-08;
    body_curve_2_2 = 4.3812332633e-11;
end

// fast
if (corner == 2) begin
    supply_nominal = 1.26;
    vread_nominal = 1.01;
    vread_low = 0.96;
    vread_high = 1.06;
    level_0_0 = 1.6707879810e-05;
    level_0_1 = -1.8615454728e-08;
    level_0_2 = 9.6425919955e-12;
    level_1_0 = -1.8444055508e-06;
    level_1_1 = 3.4610897286e-09;
    level_1_2 = 3.0240538531e-12;
    level_2_0 = -2.4306172401e-07;
    level_2_1 = 1.0576570386e-09;
    level_2_2 = -4.6946133066e-13;
    level_3_0 = -2.6136928264e-08;
    level_3_1 = 1.8905607885e-10;
    level_3_2 = -3.2176411131e-13;
    level_4_0 = -5.6770939092e-09;
    level_4_1 = 3.7450692582e-11;
    level_4_2 = -8.2091073129e-14;
    vread_gain_0_0 = -1.7765849312e-05;
    vread_gain_0_1 = 6.6451136974e-08;
    vread_gain_0_2 = -5.8152048441e-11;
    vread_gain_1_0 = -1.3296112002e-05;
    vread_gain_1_1 = 6.8774653438e-08;
    vread_gain_1_2 = -1.2620824850e-10;
    vread_gain_2_0 = -3.1327692955e-06;
    vread_gain_2_1 = 2.4952470079e-08;
    vread_gain_2_2 = -8.2131011106e-11;
    vread_curve_0_0 = -4.5746647165e-05;
    vread_curve_0_1 = 3.2265673363e-07;
    vread_curve_0_2 = -7.9874556195e-10;
    vread_curve_1_0 = -4.7042211068e-05;
    vread_curve_1_1 = 4.2570764613e-07;
    vread_curve_1_2 = -1.5848988998e-09;
    vread_curve_2_0 = -1.7229111612e-05;
    vread_curve_2_1 = 2.0875652504e-07;
    vread_curve_2_2 = -1.1484059887e-09;
    supply_gain_0_0 = 2.2800311866e-05;
    supply_gain_0_1 = -4.8460851570e-08;
    supply_gain_0_2 = 1.2546493750e-11;
    supply_gain_1_0 = 6.0875506324e-06;
    supply_gain_1_1 = -2.8271368850e-08;
    supply_gain_1_2 = 2.9507831606e-11;
    supply_gain_2_0 = 1.0400694172e-06;
    supply_gain_2_1 = -7.4343764510e-09;
    supply_gain_2_2 = 1.4572780119e-11;
    body_gain_0_0 = 7.6303888326e-06;
    body_gain_0_1 = -1.3372612739e-08;
    body_gain_0_2 = 1.3678009871e-11;
    body_gain_1_0 = 1.8609738668e-06;
    body_gain_1_1 = -7.4786763691e-09;
    body_gain_1_2 = 6.2302852426e-12;
    body_gain_2_0 = 2.9042046694e-07;
    body_gain_2_1 = -1.8346699597e-09;
    body_gain_2_2 = 2.9237988298e-12;
    body_curve_0_0 = -1.2736527277e-06;
    body_curve_0_1 = 9.9398367034e-09;
    body_curve_0_2 = -5.0142424968e-12;
    body_curve_1_0 = -4.4156914081e-07;
    body_curve_1_1 = 4.0063874205e-09;
    body_curve_1_2 = -7.5008297704e-12;
    body_curve_2_0 = -3.6266005777e-08;
    body_curve_2_1 = 7.8567180831e-10;
    body_curve_2_2 = -3.2590165503e-12;
end
