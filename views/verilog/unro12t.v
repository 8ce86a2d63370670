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
    (A => Y) = (0.0841, 0.0833);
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
    (A => Y) = (0.0841, 0.0833);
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
    (A => Y) = (0.0818, 0.0809);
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
    (A => Y) = (0.0818, 0.0809);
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
    (A => Y) = (0.0818, 0.0809);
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
    (A => Y) = (0.0818, 0.0809);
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
    (A => Y) = (0.0818, 0.0809);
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
    (A => Y) = (0.0818, 0.0809);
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
    (A => Y) = (0.1251, 0.1331);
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
    (A => Y) = (0.1251, 0.1331);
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
    (A => Y) = (0.1558, 0.1656);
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
    (A => Y) = (0.1558, 0.1656);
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
    (A => Y) = (0.1101, 0.1171);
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
    (A => Y) = (0.1101, 0.1171);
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
    (A => Y) = (0.1236, 0.1315);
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
    (A => Y) = (0.1236, 0.1315);
  endspecify
endmodule
`endcelldefine
