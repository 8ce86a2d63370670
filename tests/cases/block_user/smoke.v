// A user block on unro12t (hand-written structural netlist, a test case of the block flow):
// Four chains through every logic cell type (chains 2 and 3 and half the ties use the flared
// variants, so plain and flared cells abut), a fan-out branch, and tie cells driving outputs.
// Power pins are left implicit: the OpenROAD script connects VPWR/VPB and VGND/VNB globally.
module smoke (
  input  a0,
  input  a1,
  input  a2,
  input  a3,
  input  av,
  output vs,
  output vf,
  output y0,
  output y1,
  output y2,
  output y3,
  output f0,
  output f1,
  output f2,
  output hi0,
  output hi1,
  output hi2,
  output hi3,
  output lo0,
  output lo1,
  output lo2,
  output lo3,
  input  start,
  input  en,
  input  s0,
  input  s1,
  input  s2,
  input  ce,
  input  fe,
  input  sel,
  input  clk,
  input  rst,
  output q0,
  output q1,
  output q2
);
  // timing cells: a start gate into a starved line, a DCO stage, delay units, a tap mux, samplers
  wire t_n9_l, t_n0, t_n1, t_n2, t_n3, t_n4, t_n5, t_n6, t_n7, t_n8, t_n9, t_enb, t_d0, t_d1;
  unro12t_inv_x1 t_inv0 (.A(en), .Y(t_enb));
  unro12t_nand2_x1 t_u0 (.A(start), .B(t_n9), .Y(t_n0));
  unro12t_csdly_x1 t_u1 (.A(t_n0), .S0(s0), .S1(s1), .S2(s2), .Y(t_n1));
  unro12t_dco_x1 t_u2 (.A(t_n1), .CE(ce), .FE(fe), .Y(t_n2));
  unro12t_dly_x1 t_u3 (.A(t_n2), .EN(en), .ENB(t_enb), .Y(t_n3));
  unro12t_dly_x2 t_u4 (.A(t_n3), .EN(en), .ENB(t_enb), .Y(t_n4));
  unro12t_mux2_x1 t_u5 (.A0(t_n1), .A1(t_n4), .S(sel), .Y(t_n5));
  unro12t_nand2_x1_fl t_u6 (.A(start), .B(t_n5), .Y(t_n6));
  unro12t_csdly_x1_fl t_u7 (.A(t_n6), .S0(s0), .S1(s1), .S2(s2), .Y(t_n7));
  unro12t_dco_x1_fl t_u8 (.A(t_n7), .CE(ce), .FE(fe), .Y(t_n8));
  unro12t_dly_x1_fl t_u9 (.A(t_n8), .EN(en), .ENB(t_enb), .Y(t_d0));
  unro12t_dly_x2_fl t_u10 (.A(t_d0), .EN(en), .ENB(t_enb), .Y(t_d1));
  unro12t_mux2_x1_fl t_u11 (.A0(t_n8), .A1(t_d1), .S(sel), .Y(t_n9));
  unro12t_tdcff_x1 t_ff0 (.CLK(clk), .D(t_n4), .Q(q0));
  unro12t_tdcff_x1_fl t_ff1 (.CLK(clk), .D(t_n9), .Q(q1));
  unro12t_rlat_x1 t_l0 (.D(q0), .G(clk), .R(rst), .Q(t_n9_l));
  unro12t_rlat_x1_fl t_l1 (.D(t_n9_l), .G(clk), .R(rst), .Q(q2));
  wire c0_n0, c0_n1, c0_n2, c0_n3, c0_n4, c0_n5;
  wire c0_n6, c0_n7, c0_n8, c1_n0, c1_n1, c1_n2;
  wire c1_n3, c1_n4, c1_n5, c1_n6, c1_n7, c1_n8;
  wire c2_n0, c2_n1, c2_n2, c2_n3, c2_n4, c2_n5;
  wire c2_n6, c2_n7, c2_n8, c3_n0, c3_n1, c3_n2;
  wire c3_n3, c3_n4, c3_n5, c3_n6, c3_n7, c3_n8;
  // chain 0
  unro12t_inv_x1 c0_u0 (.A(a0), .Y(c0_n0));
  unro12t_inv_x2 c0_u1 (.A(c0_n0), .Y(c0_n1));
  unro12t_buf_x2 c0_u2 (.A(c0_n1), .Y(c0_n2));
  unro12t_inv_x4 c0_u3 (.A(c0_n2), .Y(c0_n3));
  unro12t_buf_x4 c0_u4 (.A(c0_n3), .Y(c0_n4));
  unro12t_inv_x8 c0_u5 (.A(c0_n4), .Y(c0_n5));
  unro12t_inv_x1 c0_u6 (.A(c0_n5), .Y(c0_n6));
  unro12t_buf_x2 c0_u7 (.A(c0_n6), .Y(c0_n7));
  unro12t_inv_x2 c0_u8 (.A(c0_n7), .Y(c0_n8));
  unro12t_buf_x4 c0_u9 (.A(c0_n8), .Y(y0));
  // chain 1
  unro12t_inv_x1 c1_u0 (.A(a1), .Y(c1_n0));
  unro12t_inv_x2 c1_u1 (.A(c1_n0), .Y(c1_n1));
  unro12t_buf_x2 c1_u2 (.A(c1_n1), .Y(c1_n2));
  unro12t_inv_x4 c1_u3 (.A(c1_n2), .Y(c1_n3));
  unro12t_buf_x4 c1_u4 (.A(c1_n3), .Y(c1_n4));
  unro12t_inv_x8 c1_u5 (.A(c1_n4), .Y(c1_n5));
  unro12t_inv_x1 c1_u6 (.A(c1_n5), .Y(c1_n6));
  unro12t_buf_x2 c1_u7 (.A(c1_n6), .Y(c1_n7));
  unro12t_inv_x2 c1_u8 (.A(c1_n7), .Y(c1_n8));
  unro12t_buf_x4 c1_u9 (.A(c1_n8), .Y(y1));
  // chain 2
  unro12t_inv_x1_fl c2_u0 (.A(a2), .Y(c2_n0));
  unro12t_inv_x2_fl c2_u1 (.A(c2_n0), .Y(c2_n1));
  unro12t_buf_x2_fl c2_u2 (.A(c2_n1), .Y(c2_n2));
  unro12t_inv_x4_fl c2_u3 (.A(c2_n2), .Y(c2_n3));
  unro12t_buf_x4_fl c2_u4 (.A(c2_n3), .Y(c2_n4));
  unro12t_inv_x8_fl c2_u5 (.A(c2_n4), .Y(c2_n5));
  unro12t_inv_x1_fl c2_u6 (.A(c2_n5), .Y(c2_n6));
  unro12t_buf_x2_fl c2_u7 (.A(c2_n6), .Y(c2_n7));
  unro12t_inv_x2_fl c2_u8 (.A(c2_n7), .Y(c2_n8));
  unro12t_buf_x4_fl c2_u9 (.A(c2_n8), .Y(y2));
  // chain 3
  unro12t_inv_x1_fl c3_u0 (.A(a3), .Y(c3_n0));
  unro12t_inv_x2_fl c3_u1 (.A(c3_n0), .Y(c3_n1));
  unro12t_buf_x2_fl c3_u2 (.A(c3_n1), .Y(c3_n2));
  unro12t_inv_x4_fl c3_u3 (.A(c3_n2), .Y(c3_n3));
  unro12t_buf_x4_fl c3_u4 (.A(c3_n3), .Y(c3_n4));
  unro12t_inv_x8_fl c3_u5 (.A(c3_n4), .Y(c3_n5));
  unro12t_inv_x1_fl c3_u6 (.A(c3_n5), .Y(c3_n6));
  unro12t_buf_x2_fl c3_u7 (.A(c3_n6), .Y(c3_n7));
  unro12t_inv_x2_fl c3_u8 (.A(c3_n7), .Y(c3_n8));
  unro12t_buf_x4_fl c3_u9 (.A(c3_n8), .Y(y3));
  // fan-out branch: chain 0's x8 inverter output also drives three loads
  unro12t_inv_x1 fo_u0 (.A(c0_n5), .Y(f0));
  unro12t_buf_x2 fo_u1 (.A(c0_n5), .Y(f1));
  unro12t_inv_x2 fo_u2 (.A(c0_n5), .Y(f2));
  // vernier pair: a slow and a fast line from one start, plain and flared elements abutting
  wire v_s0, v_f0;
  unro12t_vdly_slow v_s_u0 (.A(av), .Y(v_s0));
  unro12t_vdly_slow_fl v_s_u1 (.A(v_s0), .Y(vs));
  unro12t_vdly_fast v_f_u0 (.A(av), .Y(v_f0));
  unro12t_vdly_fast_fl v_f_u1 (.A(v_f0), .Y(vf));
  // decaps and fill with no signal pins, so every library cell is in the block
  unro12t_decap_x4 dcap_u0 ();
  unro12t_decap_x4_fl dcap_u1 ();
  unro12t_decap_x8 dcap_u2 ();
  unro12t_decap_x8_fl dcap_u3 ();
  unro12t_fill_x1 fill_u0 ();
  // tie cells
  unro12t_tiehi tie_hi0 (.HI(hi0));
  unro12t_tiehi tie_hi1 (.HI(hi1));
  unro12t_tiehi_fl tie_hi2 (.HI(hi2));
  unro12t_tiehi_fl tie_hi3 (.HI(hi3));
  unro12t_tielo tie_lo0 (.LO(lo0));
  unro12t_tielo tie_lo1 (.LO(lo1));
  unro12t_tielo_fl tie_lo2 (.LO(lo2));
  unro12t_tielo_fl tie_lo3 (.LO(lo3));
endmodule
