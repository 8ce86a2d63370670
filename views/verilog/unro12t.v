// unro12t behavioural models: functions from cells/library.toml, specify delays (ns)
// from unro12t_tt_025C_1v80.lib at the middle slew and load of each table. Generated: do not edit.
`timescale 1ns / 1ps

`celldefine
module unro12t_inv_x1 (Y, A
`ifdef USE_POWER_PINS
  , VPWR, VGND, VPB, VNB
`endif
);
  output Y;
  input A;
`ifdef USE_POWER_PINS
  inout VPWR, VGND, VPB, VNB;
`endif
  assign Y = ~A;
  specify
    (A => Y) = (0.0837, 0.0830);
  endspecify
endmodule
`endcelldefine

`celldefine
module unro12t_inv_x1_fl (Y, A
`ifdef USE_POWER_PINS
  , VPWR, VGND, VPB, VNB
`endif
);
  output Y;
  input A;
`ifdef USE_POWER_PINS
  inout VPWR, VGND, VPB, VNB;
`endif
  assign Y = ~A;
  specify
    (A => Y) = (0.0837, 0.0830);
  endspecify
endmodule
`endcelldefine

`celldefine
module unro12t_inv_x2 (Y, A
`ifdef USE_POWER_PINS
  , VPWR, VGND, VPB, VNB
`endif
);
  output Y;
  input A;
`ifdef USE_POWER_PINS
  inout VPWR, VGND, VPB, VNB;
`endif
  assign Y = ~A;
  specify
    (A => Y) = (0.0816, 0.0807);
  endspecify
endmodule
`endcelldefine

`celldefine
module unro12t_inv_x2_fl (Y, A
`ifdef USE_POWER_PINS
  , VPWR, VGND, VPB, VNB
`endif
);
  output Y;
  input A;
`ifdef USE_POWER_PINS
  inout VPWR, VGND, VPB, VNB;
`endif
  assign Y = ~A;
  specify
    (A => Y) = (0.0816, 0.0807);
  endspecify
endmodule
`endcelldefine

`celldefine
module unro12t_inv_x4 (Y, A
`ifdef USE_POWER_PINS
  , VPWR, VGND, VPB, VNB
`endif
);
  output Y;
  input A;
`ifdef USE_POWER_PINS
  inout VPWR, VGND, VPB, VNB;
`endif
  assign Y = ~A;
  specify
    (A => Y) = (0.0817, 0.0808);
  endspecify
endmodule
`endcelldefine

`celldefine
module unro12t_inv_x4_fl (Y, A
`ifdef USE_POWER_PINS
  , VPWR, VGND, VPB, VNB
`endif
);
  output Y;
  input A;
`ifdef USE_POWER_PINS
  inout VPWR, VGND, VPB, VNB;
`endif
  assign Y = ~A;
  specify
    (A => Y) = (0.0817, 0.0808);
  endspecify
endmodule
`endcelldefine

`celldefine
module unro12t_inv_x8 (Y, A
`ifdef USE_POWER_PINS
  , VPWR, VGND, VPB, VNB
`endif
);
  output Y;
  input A;
`ifdef USE_POWER_PINS
  inout VPWR, VGND, VPB, VNB;
`endif
  assign Y = ~A;
  specify
    (A => Y) = (0.0817, 0.0808);
  endspecify
endmodule
`endcelldefine

`celldefine
module unro12t_inv_x8_fl (Y, A
`ifdef USE_POWER_PINS
  , VPWR, VGND, VPB, VNB
`endif
);
  output Y;
  input A;
`ifdef USE_POWER_PINS
  inout VPWR, VGND, VPB, VNB;
`endif
  assign Y = ~A;
  specify
    (A => Y) = (0.0817, 0.0808);
  endspecify
endmodule
`endcelldefine

`celldefine
module unro12t_buf_x2 (Y, A
`ifdef USE_POWER_PINS
  , VPWR, VGND, VPB, VNB
`endif
);
  output Y;
  input A;
`ifdef USE_POWER_PINS
  inout VPWR, VGND, VPB, VNB;
`endif
  assign Y = A;
  specify
    (A => Y) = (0.1245, 0.1325);
  endspecify
endmodule
`endcelldefine

`celldefine
module unro12t_buf_x2_fl (Y, A
`ifdef USE_POWER_PINS
  , VPWR, VGND, VPB, VNB
`endif
);
  output Y;
  input A;
`ifdef USE_POWER_PINS
  inout VPWR, VGND, VPB, VNB;
`endif
  assign Y = A;
  specify
    (A => Y) = (0.1245, 0.1325);
  endspecify
endmodule
`endcelldefine

`celldefine
module unro12t_buf_x4 (Y, A
`ifdef USE_POWER_PINS
  , VPWR, VGND, VPB, VNB
`endif
);
  output Y;
  input A;
`ifdef USE_POWER_PINS
  inout VPWR, VGND, VPB, VNB;
`endif
  assign Y = A;
  specify
    (A => Y) = (0.1552, 0.1649);
  endspecify
endmodule
`endcelldefine

`celldefine
module unro12t_buf_x4_fl (Y, A
`ifdef USE_POWER_PINS
  , VPWR, VGND, VPB, VNB
`endif
);
  output Y;
  input A;
`ifdef USE_POWER_PINS
  inout VPWR, VGND, VPB, VNB;
`endif
  assign Y = A;
  specify
    (A => Y) = (0.1552, 0.1649);
  endspecify
endmodule
`endcelldefine

`celldefine
module unro12t_tiehi (HI
`ifdef USE_POWER_PINS
  , VPWR, VGND, VPB, VNB
`endif
);
  output HI;
`ifdef USE_POWER_PINS
  inout VPWR, VGND, VPB, VNB;
`endif
  assign HI = 1'b1;
endmodule
`endcelldefine

`celldefine
module unro12t_tiehi_fl (HI
`ifdef USE_POWER_PINS
  , VPWR, VGND, VPB, VNB
`endif
);
  output HI;
`ifdef USE_POWER_PINS
  inout VPWR, VGND, VPB, VNB;
`endif
  assign HI = 1'b1;
endmodule
`endcelldefine

`celldefine
module unro12t_tielo (LO
`ifdef USE_POWER_PINS
  , VPWR, VGND, VPB, VNB
`endif
);
  output LO;
`ifdef USE_POWER_PINS
  inout VPWR, VGND, VPB, VNB;
`endif
  assign LO = 1'b0;
endmodule
`endcelldefine

`celldefine
module unro12t_tielo_fl (LO
`ifdef USE_POWER_PINS
  , VPWR, VGND, VPB, VNB
`endif
);
  output LO;
`ifdef USE_POWER_PINS
  inout VPWR, VGND, VPB, VNB;
`endif
  assign LO = 1'b0;
endmodule
`endcelldefine

`celldefine
module unro12t_fill_x1 (
`ifdef USE_POWER_PINS
  VPWR, VGND, VPB, VNB
`endif
);
`ifdef USE_POWER_PINS
  inout VPWR, VGND, VPB, VNB;
`endif
endmodule
`endcelldefine

`celldefine
module unro12t_decap_x4 (
`ifdef USE_POWER_PINS
  VPWR, VGND, VPB, VNB
`endif
);
`ifdef USE_POWER_PINS
  inout VPWR, VGND, VPB, VNB;
`endif
endmodule
`endcelldefine

`celldefine
module unro12t_decap_x4_fl (
`ifdef USE_POWER_PINS
  VPWR, VGND, VPB, VNB
`endif
);
`ifdef USE_POWER_PINS
  inout VPWR, VGND, VPB, VNB;
`endif
endmodule
`endcelldefine

`celldefine
module unro12t_decap_x8 (
`ifdef USE_POWER_PINS
  VPWR, VGND, VPB, VNB
`endif
);
`ifdef USE_POWER_PINS
  inout VPWR, VGND, VPB, VNB;
`endif
endmodule
`endcelldefine

`celldefine
module unro12t_decap_x8_fl (
`ifdef USE_POWER_PINS
  VPWR, VGND, VPB, VNB
`endif
);
`ifdef USE_POWER_PINS
  inout VPWR, VGND, VPB, VNB;
`endif
endmodule
`endcelldefine

`celldefine
module unro12t_tap (
`ifdef USE_POWER_PINS
  VPWR, VGND, VPB, VNB
`endif
);
`ifdef USE_POWER_PINS
  inout VPWR, VGND, VPB, VNB;
`endif
endmodule
`endcelldefine

`celldefine
module unro12t_vdly_fast (Y, A
`ifdef USE_POWER_PINS
  , VPWR, VGND, VPB, VNB
`endif
);
  output Y;
  input A;
`ifdef USE_POWER_PINS
  inout VPWR, VGND, VPB, VNB;
`endif
  assign Y = A;
  specify
    (A => Y) = (0.1096, 0.1165);
  endspecify
endmodule
`endcelldefine

`celldefine
module unro12t_vdly_fast_fl (Y, A
`ifdef USE_POWER_PINS
  , VPWR, VGND, VPB, VNB
`endif
);
  output Y;
  input A;
`ifdef USE_POWER_PINS
  inout VPWR, VGND, VPB, VNB;
`endif
  assign Y = A;
  specify
    (A => Y) = (0.1096, 0.1165);
  endspecify
endmodule
`endcelldefine

`celldefine
module unro12t_vdly_slow (Y, A
`ifdef USE_POWER_PINS
  , VPWR, VGND, VPB, VNB
`endif
);
  output Y;
  input A;
`ifdef USE_POWER_PINS
  inout VPWR, VGND, VPB, VNB;
`endif
  assign Y = A;
  specify
    (A => Y) = (0.1230, 0.1309);
  endspecify
endmodule
`endcelldefine

`celldefine
module unro12t_vdly_slow_fl (Y, A
`ifdef USE_POWER_PINS
  , VPWR, VGND, VPB, VNB
`endif
);
  output Y;
  input A;
`ifdef USE_POWER_PINS
  inout VPWR, VGND, VPB, VNB;
`endif
  assign Y = A;
  specify
    (A => Y) = (0.1230, 0.1309);
  endspecify
endmodule
`endcelldefine

`celldefine
module unro12t_nand2_x1 (Y, A, B
`ifdef USE_POWER_PINS
  , VPWR, VGND, VPB, VNB
`endif
);
  output Y;
  input A;
  input B;
`ifdef USE_POWER_PINS
  inout VPWR, VGND, VPB, VNB;
`endif
  assign Y = ~(A&B);
  specify
    (A => Y) = (0.1286, 0.1219);
    (B => Y) = (0.1428, 0.1405);
  endspecify
endmodule
`endcelldefine

`celldefine
module unro12t_nand2_x1_fl (Y, A, B
`ifdef USE_POWER_PINS
  , VPWR, VGND, VPB, VNB
`endif
);
  output Y;
  input A;
  input B;
`ifdef USE_POWER_PINS
  inout VPWR, VGND, VPB, VNB;
`endif
  assign Y = ~(A&B);
  specify
    (A => Y) = (0.1286, 0.1219);
    (B => Y) = (0.1428, 0.1405);
  endspecify
endmodule
`endcelldefine

`celldefine
module unro12t_dly_x1 (Y, A, EN, ENB
`ifdef USE_POWER_PINS
  , VPWR, VGND, VPB, VNB
`endif
);
  output Y;
  input A;
  input EN;
  input ENB;
`ifdef USE_POWER_PINS
  inout VPWR, VGND, VPB, VNB;
`endif
  assign Y = (EN & ~(~A)) ? 1'b0 : (~ENB & (~A)) ? 1'b1 : 1'bz;
  specify
    (A => Y) = (0.1179, 0.1153);
    (EN => Y) = (0.1280, 0.1078, 0.0120, 0.1280, 0.0303, 0.1078);
    (ENB => Y) = (0.1280, 0.1078, 0.0120, 0.1280, 0.0303, 0.1078);
  endspecify
endmodule
`endcelldefine

`celldefine
module unro12t_dly_x1_fl (Y, A, EN, ENB
`ifdef USE_POWER_PINS
  , VPWR, VGND, VPB, VNB
`endif
);
  output Y;
  input A;
  input EN;
  input ENB;
`ifdef USE_POWER_PINS
  inout VPWR, VGND, VPB, VNB;
`endif
  assign Y = (EN & ~(~A)) ? 1'b0 : (~ENB & (~A)) ? 1'b1 : 1'bz;
  specify
    (A => Y) = (0.1179, 0.1153);
    (EN => Y) = (0.1280, 0.1078, 0.0120, 0.1280, 0.0303, 0.1078);
    (ENB => Y) = (0.1280, 0.1078, 0.0120, 0.1280, 0.0303, 0.1078);
  endspecify
endmodule
`endcelldefine

`celldefine
module unro12t_dly_x2 (Y, A, EN, ENB
`ifdef USE_POWER_PINS
  , VPWR, VGND, VPB, VNB
`endif
);
  output Y;
  input A;
  input EN;
  input ENB;
`ifdef USE_POWER_PINS
  inout VPWR, VGND, VPB, VNB;
`endif
  assign Y = (EN & ~(~A)) ? 1'b0 : (~ENB & (~A)) ? 1'b1 : 1'bz;
  specify
    (A => Y) = (0.1181, 0.1156);
    (EN => Y) = (0.1273, 0.1079, 0.0122, 0.1273, 0.0299, 0.1079);
    (ENB => Y) = (0.1273, 0.1079, 0.0122, 0.1273, 0.0299, 0.1079);
  endspecify
endmodule
`endcelldefine

`celldefine
module unro12t_dly_x2_fl (Y, A, EN, ENB
`ifdef USE_POWER_PINS
  , VPWR, VGND, VPB, VNB
`endif
);
  output Y;
  input A;
  input EN;
  input ENB;
`ifdef USE_POWER_PINS
  inout VPWR, VGND, VPB, VNB;
`endif
  assign Y = (EN & ~(~A)) ? 1'b0 : (~ENB & (~A)) ? 1'b1 : 1'bz;
  specify
    (A => Y) = (0.1181, 0.1156);
    (EN => Y) = (0.1273, 0.1079, 0.0122, 0.1273, 0.0299, 0.1079);
    (ENB => Y) = (0.1273, 0.1079, 0.0122, 0.1273, 0.0299, 0.1079);
  endspecify
endmodule
`endcelldefine

`celldefine
module unro12t_csdly_x1 (Y, A, S0, S1, S2
`ifdef USE_POWER_PINS
  , VPWR, VGND, VPB, VNB
`endif
);
  output Y;
  input A;
  input S0;
  input S1;
  input S2;
`ifdef USE_POWER_PINS
  inout VPWR, VGND, VPB, VNB;
`endif
  assign Y = ~A;
  specify
    ifnone (A => Y) = (0.1366, 0.1305);
    if (S0==1'b0&&S1==1'b0&&S2==1'b0) (A => Y) = (0.1366, 0.1305);
    if (S0==1'b0&&S1==1'b0&&S2==1'b1) (A => Y) = (0.1147, 0.1099);
    if (S0==1'b0&&S1==1'b1&&S2==1'b0) (A => Y) = (0.1186, 0.1138);
    if (S0==1'b0&&S1==1'b1&&S2==1'b1) (A => Y) = (0.1130, 0.1082);
    if (S0==1'b1&&S1==1'b0&&S2==1'b0) (A => Y) = (0.1234, 0.1183);
    if (S0==1'b1&&S1==1'b0&&S2==1'b1) (A => Y) = (0.1137, 0.1089);
    if (S0==1'b1&&S1==1'b1&&S2==1'b0) (A => Y) = (0.1162, 0.1114);
    if (S0==1'b1&&S1==1'b1&&S2==1'b1) (A => Y) = (0.1125, 0.1076);
  endspecify
endmodule
`endcelldefine

`celldefine
module unro12t_csdly_x1_fl (Y, A, S0, S1, S2
`ifdef USE_POWER_PINS
  , VPWR, VGND, VPB, VNB
`endif
);
  output Y;
  input A;
  input S0;
  input S1;
  input S2;
`ifdef USE_POWER_PINS
  inout VPWR, VGND, VPB, VNB;
`endif
  assign Y = ~A;
  specify
    ifnone (A => Y) = (0.1366, 0.1305);
    if (S0==1'b0&&S1==1'b0&&S2==1'b0) (A => Y) = (0.1366, 0.1305);
    if (S0==1'b0&&S1==1'b0&&S2==1'b1) (A => Y) = (0.1147, 0.1099);
    if (S0==1'b0&&S1==1'b1&&S2==1'b0) (A => Y) = (0.1186, 0.1138);
    if (S0==1'b0&&S1==1'b1&&S2==1'b1) (A => Y) = (0.1130, 0.1082);
    if (S0==1'b1&&S1==1'b0&&S2==1'b0) (A => Y) = (0.1234, 0.1183);
    if (S0==1'b1&&S1==1'b0&&S2==1'b1) (A => Y) = (0.1137, 0.1089);
    if (S0==1'b1&&S1==1'b1&&S2==1'b0) (A => Y) = (0.1162, 0.1114);
    if (S0==1'b1&&S1==1'b1&&S2==1'b1) (A => Y) = (0.1125, 0.1076);
  endspecify
endmodule
`endcelldefine

`celldefine
module unro12t_dco_x1 (Y, A, CE, FE
`ifdef USE_POWER_PINS
  , VPWR, VGND, VPB, VNB
`endif
);
  output Y;
  input A;
  input CE;
  input FE;
`ifdef USE_POWER_PINS
  inout VPWR, VGND, VPB, VNB;
`endif
  assign Y = ~A;
  specify
    ifnone (A => Y) = (0.1201, 0.1173);
    if (CE==1'b0&&FE==1'b0) (A => Y) = (0.1201, 0.1173);
    if (CE==1'b0&&FE==1'b1) (A => Y) = (0.1135, 0.1120);
    if (CE==1'b1&&FE==1'b0) (A => Y) = (0.1083, 0.1078);
    if (CE==1'b1&&FE==1'b1) (A => Y) = (0.1069, 0.1067);
  endspecify
endmodule
`endcelldefine

`celldefine
module unro12t_dco_x1_fl (Y, A, CE, FE
`ifdef USE_POWER_PINS
  , VPWR, VGND, VPB, VNB
`endif
);
  output Y;
  input A;
  input CE;
  input FE;
`ifdef USE_POWER_PINS
  inout VPWR, VGND, VPB, VNB;
`endif
  assign Y = ~A;
  specify
    ifnone (A => Y) = (0.1201, 0.1173);
    if (CE==1'b0&&FE==1'b0) (A => Y) = (0.1201, 0.1173);
    if (CE==1'b0&&FE==1'b1) (A => Y) = (0.1135, 0.1120);
    if (CE==1'b1&&FE==1'b0) (A => Y) = (0.1083, 0.1078);
    if (CE==1'b1&&FE==1'b1) (A => Y) = (0.1069, 0.1067);
  endspecify
endmodule
`endcelldefine

`celldefine
module unro12t_mux2_x1 (Y, A0, A1, S
`ifdef USE_POWER_PINS
  , VPWR, VGND, VPB, VNB
`endif
);
  output Y;
  input A0;
  input A1;
  input S;
`ifdef USE_POWER_PINS
  inout VPWR, VGND, VPB, VNB;
`endif
  assign Y = (A0&~S)|(A1&S);
  specify
    (A0 => Y) = (0.1745, 0.1820);
    (A1 => Y) = (0.1738, 0.1817);
    if (A0==1'b0&&A1==1'b1) (S => Y) = (0.1705, 0.1901);
    if (A0==1'b1&&A1==1'b0) (S => Y) = (0.2168, 0.2319);
  endspecify
endmodule
`endcelldefine

`celldefine
module unro12t_mux2_x1_fl (Y, A0, A1, S
`ifdef USE_POWER_PINS
  , VPWR, VGND, VPB, VNB
`endif
);
  output Y;
  input A0;
  input A1;
  input S;
`ifdef USE_POWER_PINS
  inout VPWR, VGND, VPB, VNB;
`endif
  assign Y = (A0&~S)|(A1&S);
  specify
    (A0 => Y) = (0.1745, 0.1820);
    (A1 => Y) = (0.1738, 0.1817);
    if (A0==1'b0&&A1==1'b1) (S => Y) = (0.1705, 0.1901);
    if (A0==1'b1&&A1==1'b0) (S => Y) = (0.2168, 0.2319);
  endspecify
endmodule
`endcelldefine

`celldefine
module unro12t_tdcff_x1 (Q, CLK, D
`ifdef USE_POWER_PINS
  , VPWR, VGND, VPB, VNB
`endif
);
  output Q;
  input CLK;
  input D;
`ifdef USE_POWER_PINS
  inout VPWR, VGND, VPB, VNB;
`endif
  reg IQ;
  assign Q = IQ;
  always @(posedge CLK) IQ <= D;
  reg notifier;
  always @(notifier) begin #0; IQ <= 1'bx; end
  specify
    (posedge CLK => (Q +: D)) = (0.4402, 0.4029);
    $setuphold(posedge CLK, negedge D, 0.0650, 0.0315, notifier);
    $setuphold(posedge CLK, posedge D, 0.0670, -0.0482, notifier);
    $width(negedge CLK, 0.2050, 0.0000, notifier);
    $width(posedge CLK, 0.2221, 0.0000, notifier);
  endspecify
endmodule
`endcelldefine

`celldefine
module unro12t_tdcff_x1_fl (Q, CLK, D
`ifdef USE_POWER_PINS
  , VPWR, VGND, VPB, VNB
`endif
);
  output Q;
  input CLK;
  input D;
`ifdef USE_POWER_PINS
  inout VPWR, VGND, VPB, VNB;
`endif
  reg IQ;
  assign Q = IQ;
  always @(posedge CLK) IQ <= D;
  reg notifier;
  always @(notifier) begin #0; IQ <= 1'bx; end
  specify
    (posedge CLK => (Q +: D)) = (0.4402, 0.4030);
    $setuphold(posedge CLK, negedge D, 0.0650, 0.0310, notifier);
    $setuphold(posedge CLK, posedge D, 0.0665, -0.0487, notifier);
    $width(negedge CLK, 0.2049, 0.0000, notifier);
    $width(posedge CLK, 0.2221, 0.0000, notifier);
  endspecify
endmodule
`endcelldefine

`celldefine
module unro12t_rlat_x1 (Q, D, G, R
`ifdef USE_POWER_PINS
  , VPWR, VGND, VPB, VNB
`endif
);
  output Q;
  input D;
  input G;
  input R;
`ifdef USE_POWER_PINS
  inout VPWR, VGND, VPB, VNB;
`endif
  reg IQ;
  assign Q = IQ;
  always @* if (R) IQ = 1'b0; else if (G) IQ = D;
  reg notifier;
  always @(notifier) begin #0; IQ <= 1'bx; end
  specify
    (D => Q) = (0.4342, 0.3773);
    (posedge G => (Q +: D)) = (0.4262, 0.4327);
    (R => Q) = (0.2584, 0.2584);
    $setuphold(negedge G, negedge D, 0.1053, -0.0945, notifier);
    $setuphold(negedge G, posedge D, 0.1980, -0.1851, notifier);
    $width(posedge G, 0.2050, 0.0000, notifier);
    $width(posedge R, 0.2050, 0.0000, notifier);
    $recrem(negedge R, negedge G, 0.0148, -0.0118, notifier);
  endspecify
endmodule
`endcelldefine

`celldefine
module unro12t_rlat_x1_fl (Q, D, G, R
`ifdef USE_POWER_PINS
  , VPWR, VGND, VPB, VNB
`endif
);
  output Q;
  input D;
  input G;
  input R;
`ifdef USE_POWER_PINS
  inout VPWR, VGND, VPB, VNB;
`endif
  reg IQ;
  assign Q = IQ;
  always @* if (R) IQ = 1'b0; else if (G) IQ = D;
  reg notifier;
  always @(notifier) begin #0; IQ <= 1'bx; end
  specify
    (D => Q) = (0.4343, 0.3773);
    (posedge G => (Q +: D)) = (0.4263, 0.4327);
    (R => Q) = (0.2584, 0.2584);
    $setuphold(negedge G, negedge D, 0.1053, -0.0950, notifier);
    $setuphold(negedge G, posedge D, 0.1980, -0.1856, notifier);
    $width(posedge G, 0.2049, 0.0000, notifier);
    $width(posedge R, 0.2049, 0.0000, notifier);
    $recrem(negedge R, negedge G, 0.0143, -0.0118, notifier);
  endspecify
endmodule
`endcelldefine

`celldefine
module unro12t_diode (DIODE
`ifdef USE_POWER_PINS
  , VPWR, VGND, VPB, VNB
`endif
);
  input DIODE;
`ifdef USE_POWER_PINS
  inout VPWR, VGND, VPB, VNB;
`endif
endmodule
`endcelldefine

`celldefine
module unro12t_diode_fl (DIODE
`ifdef USE_POWER_PINS
  , VPWR, VGND, VPB, VNB
`endif
);
  input DIODE;
`ifdef USE_POWER_PINS
  inout VPWR, VGND, VPB, VNB;
`endif
endmodule
`endcelldefine
