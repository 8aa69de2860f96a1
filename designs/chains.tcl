# timed-path chains: designs/NAME.v, module NAME, from port in to port out
# input transition in ps, load at the end in fF, and the sense taken at each non-unate stage
chain chain1 -slew 20 -load 2.88 -senses {u5 positive_unate}
chain chain2 -slew 20 -load 2.88 -senses {u3 negative_unate u5 negative_unate}
chain chain3 -slew 20 -load 2.88 -senses {u5 positive_unate}
chain chain4 -slew 20 -load 2.88 -senses {u4 positive_unate}
chain chain5 -slew 20 -load 2.88 -senses {u4 negative_unate}
chain chain6 -slew 20 -load 2.88 -senses {u1 positive_unate u2 negative_unate}
chain chain7 -slew 20 -load 0 -senses {u4 positive_unate}
chain chain8 -slew 20 -load 2.88

# stress chains
# weak cells into INVx8 inputs
stress stress1 -slew 20 -load 2.88 -senses {u5 positive_unate}
stress stress3 -slew 20 -load 2.88 -senses {u5 positive_unate}
stress stress5 -slew 20 -load 2.88 -senses {u4 positive_unate}

# FAx1 CON loads
stress stress4 -slew 20 -load 2.88 -senses {u4 positive_unate}
stress stress6 -slew 20 -load 2.88 -senses {u4 positive_unate}

# side inputs held by -case
stress held1 -slew 20 -load 0 -case {s3_b 1 s4_b 1 s4_c 1 s5_a2 1 s5_b1 1 s5_b2 0 s5_c1 1 s5_c2 0 s6_b 1
    s7_b 0 s7_ci 1 r1_b 1 r2_b 1 r2_c 1 r3_b 0 r4_a 1 r4_b 0}
stress held2 -slew 20 -load 0 -case {s3_b 1 s4_b 1 s4_c 1 s5_a2 1 s5_b1 1 s5_b2 0 s5_c1 0 s5_c2 0 s6_b 1
    s7_b 0 s7_ci 1 r1_b 1 r2_b 1 r2_c 1 r3_b 0 r4_a 1 r4_b 0}
stress sum1 -slew 20 -load 0 -case {s1_a 1 s1_b 0 s2_b 1 r1_a 1 r1_b 0}
stress sum2 -slew 20 -load 0 -case {s1_a 1 s1_b 0 s2_b 1 r1_a 1 r1_b 0}
stress sum3 -slew 20 -load 0 -case {s1_a 1 s1_b 0 s2_b 1 r1_a 1 r1_b 0}
stress carry4 -slew 20 -load 0 -case {s1_a 1 s1_ci 0 s2_a 1 s2_b 0 s3_a 0 s3_b 1 s4_a 1 s4_b 0}
stress fan8 -slew 20 -load 0

# receiver bench, timed by ngspice alone: the driver into the real input and into lumped capacitors
receiver receiver -slew 20 -load 2.88 -driver u1 -receiver u2

# two stages: a weak cell into an INVx8 input, that INVx8 into four INVx8 inputs (or one)
stress weak_nand2_R -slew 20 -load 0
stress weak_nand3_R -slew 20 -load 0
stress weak_xor2_R -slew 20 -load 0 -senses {u1 positive_unate}
stress weak_aoi222_R -slew 20 -load 0
stress weak1_nand2_R -slew 20 -load 0
stress weak_nand2_L -slew 20 -load 0
stress weak_nand3_L -slew 20 -load 0
stress weak_xor2_L -slew 20 -load 0 -senses {u1 positive_unate}
stress weak_aoi222_L -slew 20 -load 0
stress weak1_nand2_L -slew 20 -load 0
stress weak_nand2_SL -slew 20 -load 0
stress weak_nand3_SL -slew 20 -load 0
stress weak_xor2_SL -slew 20 -load 0 -senses {u1 positive_unate}
stress weak_aoi222_SL -slew 20 -load 0
stress weak1_nand2_SL -slew 20 -load 0

# the same two stages with five and six INVx8 inputs on the INVx8, side inputs held
stress weak5_nand2_R -slew 20 -load 0 -case {s1_b 1}
stress weak5_aoi222_R -slew 20 -load 0 -case {s1_a1 0 s1_a2 0 s1_b1 1 s1_c1 0 s1_c2 0}
stress weak6_nand2_R -slew 20 -load 0 -case {s1_b 1}
stress weak6_aoi222_R -slew 20 -load 0 -case {s1_a1 0 s1_a2 0 s1_b1 1 s1_c1 0 s1_c2 0}
stress weak5_nand2_L -slew 20 -load 0 -case {s1_b 1}
stress weak5_aoi222_L -slew 20 -load 0 -case {s1_a1 0 s1_a2 0 s1_b1 1 s1_c1 0 s1_c2 0}
stress weak6_nand2_L -slew 20 -load 0 -case {s1_b 1}
stress weak6_aoi222_L -slew 20 -load 0 -case {s1_a1 0 s1_a2 0 s1_b1 1 s1_c1 0 s1_c2 0}
stress weak5_nand2_SL -slew 20 -load 0 -case {s1_b 1}
stress weak5_aoi222_SL -slew 20 -load 0 -case {s1_a1 0 s1_a2 0 s1_b1 1 s1_c1 0 s1_c2 0}
stress weak6_nand2_SL -slew 20 -load 0 -case {s1_b 1}
stress weak6_aoi222_SL -slew 20 -load 0 -case {s1_a1 0 s1_a2 0 s1_b1 1 s1_c1 0 s1_c2 0}

# ripple-sum bit whose CON drives the CI of two FAx1
stress fork_R -slew 20 -load 0 -case {s1_a 1 s1_b 0 s2_b 1 r1_a 1 r1_b 0 r2_a 1 r2_b 0}
stress fork_L -slew 20 -load 0 -case {s1_a 1 s1_b 0 s2_b 1 r1_a 1 r1_b 0 r2_a 1 r2_b 0}
stress fork_SL -slew 20 -load 0 -case {s1_a 1 s1_b 0 s2_b 1 r1_a 1 r1_b 0 r2_a 1 r2_b 0}

# ripple-sum bit whose CON drives the CI of three FAx1, or one INVx8 input
stress fork3_R -slew 20 -load 0 -case {s1_a 1 s1_b 0 s2_b 1 r1_a 1 r1_b 0 r2_a 1 r2_b 0 r3_a 1 r3_b 0}
stress fork3_L -slew 20 -load 0 -case {s1_a 1 s1_b 0 s2_b 1 r1_a 1 r1_b 0 r2_a 1 r2_b 0 r3_a 1 r3_b 0}
stress fork3_SL -slew 20 -load 0 -case {s1_a 1 s1_b 0 s2_b 1 r1_a 1 r1_b 0 r2_a 1 r2_b 0 r3_a 1 r3_b 0}
stress sum_inv8_R -slew 20 -load 0 -case {s1_a 1 s1_b 0 s2_b 1}
stress sum_inv8_L -slew 20 -load 0 -case {s1_a 1 s1_b 0 s2_b 1}
stress sum_inv8_SL -slew 20 -load 0 -case {s1_a 1 s1_b 0 s2_b 1}

# weak R cells into INVx8_L and INVx8_SL inputs, as a design maps them where INVx8_R is left out
stress cross_nand2_RL -slew 20 -load 0
stress cross_nand2_RSL -slew 20 -load 0
stress cross_aoi222_RL -slew 20 -load 0
stress cross_aoi222_RSL -slew 20 -load 0
