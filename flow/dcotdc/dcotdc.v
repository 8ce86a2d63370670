// dcotdc: the unro12t proof block. An 8-stage DCO of dco_x1 stages closed by a nand2_x1 start
// gate, with an 8-bit coarse and an 8-bit fine control word (thermometer: bit i enables stage i's
// coarse / fine step), buffered out; and a 16-tap TDC line (vernier pair, tri-state delay units,
// a current-starved stage with its 3-bit code as block inputs, inverters and buffers) sampled by
// 16 tdcff_x1 on clk, one tap selected by mux2_x1 and held in rlat_x1, cleared by clr.
// Hand-written structural Verilog; power pins are connected by the flow (VPWR/VPB, VGND/VNB).
// Taps, fill and decaps are added by the flow; unro12t_diode is placed once on the hit input, and
// again wherever antenna repair wants one.
module dcotdc (
  input        start,
  input  [7:0] coarse,
  input  [7:0] fine,
  output       dco_out,
  input        hit,
  input  [2:0] code,
  input        clk,
  input        clr,
  input        sel,
  output [15:0] q,
  output       tap_q
);
  // ---- DCO: nand2 start gate + 8 starved stages = 9 inversions around the loop
  wire [8:0] ring;
  unro12t_nand2_x1 u_start (.A(start), .B(ring[8]), .Y(ring[0]));
  unro12t_dco_x1 u_dco0 (.A(ring[0]), .CE(coarse[0]), .FE(fine[0]), .Y(ring[1]));
  unro12t_dco_x1 u_dco1 (.A(ring[1]), .CE(coarse[1]), .FE(fine[1]), .Y(ring[2]));
  unro12t_dco_x1 u_dco2 (.A(ring[2]), .CE(coarse[2]), .FE(fine[2]), .Y(ring[3]));
  unro12t_dco_x1 u_dco3 (.A(ring[3]), .CE(coarse[3]), .FE(fine[3]), .Y(ring[4]));
  unro12t_dco_x1 u_dco4 (.A(ring[4]), .CE(coarse[4]), .FE(fine[4]), .Y(ring[5]));
  unro12t_dco_x1 u_dco5 (.A(ring[5]), .CE(coarse[5]), .FE(fine[5]), .Y(ring[6]));
  unro12t_dco_x1 u_dco6 (.A(ring[6]), .CE(coarse[6]), .FE(fine[6]), .Y(ring[7]));
  unro12t_dco_x1 u_dco7 (.A(ring[7]), .CE(coarse[7]), .FE(fine[7]), .Y(ring[8]));
  unro12t_buf_x4 u_dco_buf (.A(ring[8]), .Y(dco_out));

  // ---- TDC line: taps t[1..16] from hit
  wire [16:0] t;
  wire en_hi, enb_lo;
  unro12t_tiehi u_tiehi (.HI(en_hi));
  unro12t_tielo u_tielo (.LO(enb_lo));
  unro12t_diode u_diode (.DIODE(hit));
  unro12t_buf_x2 u_tin (.A(hit), .Y(t[0]));
  unro12t_vdly_slow u_t1 (.A(t[0]), .Y(t[1]));
  unro12t_vdly_fast u_t2 (.A(t[1]), .Y(t[2]));
  unro12t_dly_x1 u_t3 (.A(t[2]), .EN(en_hi), .ENB(enb_lo), .Y(t[3]));
  unro12t_dly_x2 u_t4 (.A(t[3]), .EN(en_hi), .ENB(enb_lo), .Y(t[4]));
  unro12t_csdly_x1 u_t5 (.A(t[4]), .S0(code[0]), .S1(code[1]), .S2(code[2]), .Y(t[5]));
  unro12t_inv_x1 u_t6 (.A(t[5]), .Y(t[6]));
  unro12t_inv_x2 u_t7 (.A(t[6]), .Y(t[7]));
  unro12t_inv_x4 u_t8 (.A(t[7]), .Y(t[8]));
  unro12t_inv_x8 u_t9 (.A(t[8]), .Y(t[9]));
  unro12t_buf_x2 u_t10 (.A(t[9]), .Y(t[10]));
  unro12t_buf_x4 u_t11 (.A(t[10]), .Y(t[11]));
  unro12t_vdly_slow u_t12 (.A(t[11]), .Y(t[12]));
  unro12t_vdly_fast u_t13 (.A(t[12]), .Y(t[13]));
  unro12t_dly_x1 u_t14 (.A(t[13]), .EN(en_hi), .ENB(enb_lo), .Y(t[14]));
  unro12t_dly_x2 u_t15 (.A(t[14]), .EN(en_hi), .ENB(enb_lo), .Y(t[15]));
  unro12t_inv_x1 u_t16 (.A(t[15]), .Y(t[16]));

  // ---- sampling: one flip-flop per tap
  unro12t_tdcff_x1 u_ff0 (.CLK(clk), .D(t[1]), .Q(q[0]));
  unro12t_tdcff_x1 u_ff1 (.CLK(clk), .D(t[2]), .Q(q[1]));
  unro12t_tdcff_x1 u_ff2 (.CLK(clk), .D(t[3]), .Q(q[2]));
  unro12t_tdcff_x1 u_ff3 (.CLK(clk), .D(t[4]), .Q(q[3]));
  unro12t_tdcff_x1 u_ff4 (.CLK(clk), .D(t[5]), .Q(q[4]));
  unro12t_tdcff_x1 u_ff5 (.CLK(clk), .D(t[6]), .Q(q[5]));
  unro12t_tdcff_x1 u_ff6 (.CLK(clk), .D(t[7]), .Q(q[6]));
  unro12t_tdcff_x1 u_ff7 (.CLK(clk), .D(t[8]), .Q(q[7]));
  unro12t_tdcff_x1 u_ff8 (.CLK(clk), .D(t[9]), .Q(q[8]));
  unro12t_tdcff_x1 u_ff9 (.CLK(clk), .D(t[10]), .Q(q[9]));
  unro12t_tdcff_x1 u_ff10 (.CLK(clk), .D(t[11]), .Q(q[10]));
  unro12t_tdcff_x1 u_ff11 (.CLK(clk), .D(t[12]), .Q(q[11]));
  unro12t_tdcff_x1 u_ff12 (.CLK(clk), .D(t[13]), .Q(q[12]));
  unro12t_tdcff_x1 u_ff13 (.CLK(clk), .D(t[14]), .Q(q[13]));
  unro12t_tdcff_x1 u_ff14 (.CLK(clk), .D(t[15]), .Q(q[14]));
  unro12t_tdcff_x1 u_ff15 (.CLK(clk), .D(t[16]), .Q(q[15]));

  // ---- one tap (t[8] or t[16]) selected, held in the reset latch while clk is low
  wire tap_sel, clkb;
  unro12t_mux2_x1 u_mux (.A0(t[8]), .A1(t[16]), .S(sel), .Y(tap_sel));
  unro12t_inv_x1 u_clkb (.A(clk), .Y(clkb));
  unro12t_rlat_x1 u_lat (.D(tap_sel), .G(clkb), .R(clr), .Q(tap_q));
endmodule
