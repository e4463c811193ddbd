// prbs7_ser4 block netlist

// gs_tie is not drawn yet, so TIE_HI and TIE_LO are block ports that stand in for its two
// outputs (the seed and the cleared levels). The supplies join by abutment and the block's
// straps, and are not in this netlist. doc/block.md describes the block.
`default_nettype none
module prbs7_ser4 (CLK, LOAD, INJ, TIE_HI, TIE_LO, ERR, SER);
  input CLK;     // bit clock
  input LOAD;    // synchronous load
  input INJ;     // inverts one serial bit while high
  input TIE_HI;  // stands in for gs_tie's high output
  input TIE_LO;  // stands in for gs_tie's low output
  output ERR;    // sticky mismatch flag
  output SER;    // the serial line
  // PRBS7 state
  wire t0, t1, t2, t3, t4, t5, t6, gn0, gn1, gn2, gn3, ge0, ge1, ge2, ge3, ge4, ge5, ge6;
  wire gd0, gd1, gd2, gd3, gd4, gd5, gd6;
  // serialiser
  wire sh1, sh2, sh3, se0, se1, se2, se3, sd0;
  // deserialiser and word
  wire d0, d1, d2, d3, wd0, wd1, wd2, wd3, w0, w1, w2, w3;
  // checker
  wire h0, h1, h2, h3, h4, h5, h6, hd0, hd1, hd2, hd3, hd4, hd5, hd6, cp0, cp1, cp2, cp3;
  wire m0, m1, m2, m3;
  wire mo01, mo23, many, mlk, est, ed;
  // LOAD, divider and lock count
  wire load_r, dva, dvb, dvnb, dvpa, dvpe, enb, enr, inj_r;
  wire en0, en1, en2, en3, en4, en5, en6;
  wire k0, k1, k2, k3, ke0, ke1, ke2, ke3, kd0, kd1, kd2, kd3;

  // slice 0: state, history, serialiser, deserialiser and checker bits
  gs_dfftspc_r_x1 en0_ff (.D(enr), .CLK(CLK), .Q(en0));
  gs_xor2_x1 g0_x (.A(t2), .B(t3), .Y(gn0));
  gs_mux2_x1 g0_en (.A0(gn0), .A1(t0), .S(en0), .Y(ge0));
  gs_mux2_x1 g0_ld (.A0(ge0), .A1(TIE_HI), .S(load_r), .Y(gd0));
  gs_dfftspc_r_x1 g0_ff (.D(gd0), .CLK(CLK), .Q(t0));
  gs_mux2_x1 h0_en (.A0(w0), .A1(h0), .S(en0), .Y(hd0));
  gs_dfftspc_r_x1 h0_ff (.D(hd0), .CLK(CLK), .Q(h0));
  gs_mux2_x1 s0_en (.A0(t3), .A1(sh1), .S(en0), .Y(se0));
  gs_dfftspc_r_x1 inj_ff (.D(INJ), .CLK(CLK), .Q(inj_r));
  gs_xor2_x1 s0_inj (.A(se0), .B(inj_r), .Y(sd0));
  gs_dfftspc_r_x1 s0_ff (.D(sd0), .CLK(CLK), .Q(SER));
  gs_dfftspc_r_x1 d0_ff (.D(SER), .CLK(CLK), .Q(d0));
  gs_mux2_x1 w0_en (.A0(d0), .A1(w0), .S(en0), .Y(wd0));
  gs_dfftspc_r_x1 w0_ff (.D(wd0), .CLK(CLK), .Q(w0));
  gs_xor2_x1 c0_xa (.A(h2), .B(h3), .Y(cp0));
  gs_xor2_x1 c0_xb (.A(w0), .B(cp0), .Y(m0));

  // slice 1: state, history, serialiser, deserialiser and checker bits
  gs_dfftspc_r_x1 en1_ff (.D(enr), .CLK(CLK), .Q(en1));
  gs_xor2_x1 g1_x (.A(t3), .B(t4), .Y(gn1));
  gs_mux2_x1 g1_en (.A0(gn1), .A1(t1), .S(en1), .Y(ge1));
  gs_mux2_x1 g1_ld (.A0(ge1), .A1(TIE_HI), .S(load_r), .Y(gd1));
  gs_dfftspc_r_x1 g1_ff (.D(gd1), .CLK(CLK), .Q(t1));
  gs_mux2_x1 h1_en (.A0(w1), .A1(h1), .S(en1), .Y(hd1));
  gs_dfftspc_r_x1 h1_ff (.D(hd1), .CLK(CLK), .Q(h1));
  gs_mux2_x1 s1_en (.A0(t2), .A1(sh2), .S(en1), .Y(se1));
  gs_dfftspc_r_x1 s1_ff (.D(se1), .CLK(CLK), .Q(sh1));
  gs_dfftspc_r_x1 d1_ff (.D(d0), .CLK(CLK), .Q(d1));
  gs_mux2_x1 w1_en (.A0(d1), .A1(w1), .S(en1), .Y(wd1));
  gs_dfftspc_r_x1 w1_ff (.D(wd1), .CLK(CLK), .Q(w1));
  gs_xor2_x1 c1_xa (.A(h3), .B(h4), .Y(cp1));
  gs_xor2_x1 c1_xb (.A(w1), .B(cp1), .Y(m1));

  // slice 2: state, history, serialiser, deserialiser and checker bits
  gs_dfftspc_r_x1 en2_ff (.D(enr), .CLK(CLK), .Q(en2));
  gs_xor2_x1 g2_x (.A(t4), .B(t5), .Y(gn2));
  gs_mux2_x1 g2_en (.A0(gn2), .A1(t2), .S(en2), .Y(ge2));
  gs_mux2_x1 g2_ld (.A0(ge2), .A1(TIE_HI), .S(load_r), .Y(gd2));
  gs_dfftspc_r_x1 g2_ff (.D(gd2), .CLK(CLK), .Q(t2));
  gs_mux2_x1 h2_en (.A0(w2), .A1(h2), .S(en2), .Y(hd2));
  gs_dfftspc_r_x1 h2_ff (.D(hd2), .CLK(CLK), .Q(h2));
  gs_mux2_x1 s2_en (.A0(t1), .A1(sh3), .S(en2), .Y(se2));
  gs_dfftspc_r_x1 s2_ff (.D(se2), .CLK(CLK), .Q(sh2));
  gs_dfftspc_r_x1 d2_ff (.D(d1), .CLK(CLK), .Q(d2));
  gs_mux2_x1 w2_en (.A0(d2), .A1(w2), .S(en2), .Y(wd2));
  gs_dfftspc_r_x1 w2_ff (.D(wd2), .CLK(CLK), .Q(w2));
  gs_xor2_x1 c2_xa (.A(h4), .B(h5), .Y(cp2));
  gs_xor2_x1 c2_xb (.A(w2), .B(cp2), .Y(m2));

  // slice 3: state, history, serialiser, deserialiser and checker bits
  gs_dfftspc_r_x1 en3_ff (.D(enr), .CLK(CLK), .Q(en3));
  gs_xor2_x1 g3_x (.A(t5), .B(t6), .Y(gn3));
  gs_mux2_x1 g3_en (.A0(gn3), .A1(t3), .S(en3), .Y(ge3));
  gs_mux2_x1 g3_ld (.A0(ge3), .A1(TIE_HI), .S(load_r), .Y(gd3));
  gs_dfftspc_r_x1 g3_ff (.D(gd3), .CLK(CLK), .Q(t3));
  gs_mux2_x1 h3_en (.A0(w3), .A1(h3), .S(en3), .Y(hd3));
  gs_dfftspc_r_x1 h3_ff (.D(hd3), .CLK(CLK), .Q(h3));
  gs_mux2_x1 s3_en (.A0(t0), .A1(sh3), .S(en3), .Y(se3));
  gs_dfftspc_r_x1 s3_ff (.D(se3), .CLK(CLK), .Q(sh3));
  gs_dfftspc_r_x1 d3_ff (.D(d2), .CLK(CLK), .Q(d3));
  gs_mux2_x1 w3_en (.A0(d3), .A1(w3), .S(en3), .Y(wd3));
  gs_dfftspc_r_x1 w3_ff (.D(wd3), .CLK(CLK), .Q(w3));
  gs_xor2_x1 c3_xa (.A(h5), .B(h6), .Y(cp3));
  gs_xor2_x1 c3_xb (.A(w3), .B(cp3), .Y(m3));

  // slice 4: state and history bits
  gs_dfftspc_r_x1 en4_ff (.D(enr), .CLK(CLK), .Q(en4));
  gs_mux2_x1 g4_en (.A0(t0), .A1(t4), .S(en4), .Y(ge4));
  gs_mux2_x1 g4_ld (.A0(ge4), .A1(TIE_HI), .S(load_r), .Y(gd4));
  gs_dfftspc_r_x1 g4_ff (.D(gd4), .CLK(CLK), .Q(t4));
  gs_mux2_x1 h4_en (.A0(h0), .A1(h4), .S(en4), .Y(hd4));
  gs_dfftspc_r_x1 h4_ff (.D(hd4), .CLK(CLK), .Q(h4));
  // LOAD register
  // Every use of LOAD sees it change just after a rising edge, as the NOR p-latch needs.
  gs_dfftspc_r_x1 ld_ff (.D(LOAD), .CLK(CLK), .Q(load_r));
  // divider: Johnson count in registers, enable low one cycle in four
  // Two NOR p-latches stand before the NAND n-latch, so that a rising glitch on the
  // register output a can only pull the first one low. The n-latch's pull-down is weak,
  // so enb drives one register, and each slice takes its own copy en0 to en6 from it.
  gs_platch_nor2_x1 dv_nb (.A(dvb), .B(load_r), .CLK(CLK), .Q(dvnb));
  gs_dfftspc_r_x1 dv_a (.D(dvnb), .CLK(CLK), .Q(dva));
  gs_dfftspc_r_x1 dv_b (.D(dva), .CLK(CLK), .Q(dvb));
  gs_platch_nor2_x1 dv_pa (.A(dva), .B(dva), .CLK(CLK), .Q(dvpa));
  gs_platch_nor2_x1 dv_pe (.A(dvpa), .B(dvpa), .CLK(CLK), .Q(dvpe));
  gs_nlatch_nand2_x1 dv_en (.A(dvpe), .B(dvpe), .CLK(CLK), .Q(enb));
  gs_dfftspc_r_x1 en_ff (.D(enb), .CLK(CLK), .Q(enr));
  // any checker bit
  gs_mux2_x1 e_or01 (.A0(m1), .A1(m0), .S(m0), .Y(mo01));
  gs_mux2_x1 e_or23 (.A0(m3), .A1(m2), .S(m2), .Y(mo23));
  gs_mux2_x1 e_or (.A0(mo23), .A1(mo01), .S(mo01), .Y(many));

  // slice 5: state and history bits
  gs_dfftspc_r_x1 en5_ff (.D(enr), .CLK(CLK), .Q(en5));
  gs_mux2_x1 g5_en (.A0(t1), .A1(t5), .S(en5), .Y(ge5));
  gs_mux2_x1 g5_ld (.A0(ge5), .A1(TIE_HI), .S(load_r), .Y(gd5));
  gs_dfftspc_r_x1 g5_ff (.D(gd5), .CLK(CLK), .Q(t5));
  gs_mux2_x1 h5_en (.A0(h1), .A1(h5), .S(en5), .Y(hd5));
  gs_dfftspc_r_x1 h5_ff (.D(hd5), .CLK(CLK), .Q(h5));
  // lock count, full four words after LOAD
  gs_mux2_x1 k0_en (.A0(TIE_HI), .A1(k0), .S(en5), .Y(ke0));
  gs_mux2_x1 k0_cl (.A0(ke0), .A1(TIE_LO), .S(load_r), .Y(kd0));
  gs_dfftspc_r_x1 k0_ff (.D(kd0), .CLK(CLK), .Q(k0));
  gs_mux2_x1 k1_en (.A0(k0), .A1(k1), .S(en5), .Y(ke1));
  gs_mux2_x1 k1_cl (.A0(ke1), .A1(TIE_LO), .S(load_r), .Y(kd1));
  gs_dfftspc_r_x1 k1_ff (.D(kd1), .CLK(CLK), .Q(k1));
  gs_mux2_x1 k2_en (.A0(k1), .A1(k2), .S(en5), .Y(ke2));
  gs_mux2_x1 k2_cl (.A0(ke2), .A1(TIE_LO), .S(load_r), .Y(kd2));
  gs_dfftspc_r_x1 k2_ff (.D(kd2), .CLK(CLK), .Q(k2));

  // slice 6: state and history bits
  gs_dfftspc_r_x1 en6_ff (.D(enr), .CLK(CLK), .Q(en6));
  gs_mux2_x1 g6_en (.A0(t2), .A1(t6), .S(en6), .Y(ge6));
  gs_mux2_x1 g6_ld (.A0(ge6), .A1(TIE_HI), .S(load_r), .Y(gd6));
  gs_dfftspc_r_x1 g6_ff (.D(gd6), .CLK(CLK), .Q(t6));
  gs_mux2_x1 h6_en (.A0(h2), .A1(h6), .S(en6), .Y(hd6));
  gs_dfftspc_r_x1 h6_ff (.D(hd6), .CLK(CLK), .Q(h6));
  gs_mux2_x1 k3_en (.A0(k2), .A1(k3), .S(en6), .Y(ke3));
  gs_mux2_x1 k3_cl (.A0(ke3), .A1(TIE_LO), .S(load_r), .Y(kd3));
  gs_dfftspc_r_x1 k3_ff (.D(kd3), .CLK(CLK), .Q(k3));
  // ERR, sticky once locked
  gs_mux2_x1 e_and (.A0(k3), .A1(many), .S(k3), .Y(mlk));
  gs_mux2_x1 e_st (.A0(mlk), .A1(ERR), .S(ERR), .Y(est));
  gs_mux2_x1 e_cl (.A0(est), .A1(TIE_LO), .S(load_r), .Y(ed));
  gs_dfftspc_r_x1 e_ff (.D(ed), .CLK(CLK), .Q(ERR));

endmodule
