// model parameters from block runs at ss_cold, written by model/model_bench.py
    .FIXED_A(2.999741987e-05),  // fixed leg, code 0, A
    .STEP0_A(2.940639870e-07),  // bit 0 leg, A
    .STEP1_A(5.881285060e-07),  // bit 1 leg, A
    .STEP2_A(1.176259126e-06),  // bit 2 leg, A
    .STEP3_A(2.352526400e-06),  // bit 3 leg, A
    .STEP4_A(4.705082606e-06),  // bit 4 leg, A
    .STEP5_A(9.410261661e-06),  // bit 5 leg, A
    .STEP6_A(1.882075552e-05),  // bit 6 leg, A
    .STEP7_A(3.764181410e-05),  // bit 7 leg, A
    .HALF_A(1.386473970e-07),  // half-unit leg, A
    .GAIN(1.000020509e+01),  // RREF/RFB
    .OFFSET_V(-7.549624329e-06),  // op-amp input offset, V
    .RREF_OHM(2.760533439e+04),  // RREF, Ohm
    .RELEASE_STEP_V(-5.797001329e-05),  // rise of VF at release, V
    .DECISION_OFFSET_V(3.281250000e-04),  // preamp and comparator offset, V
    .NOISE_PA(2.659091902e+00)  // output current noise at 10 kHz, pA/rtHz
