// Yosys LATCH_MAP_FILE for unro12t: the library's only latch is the reset latch unro12t_rlat_x1
// (transparent while G is high, R high clears Q). Tie R low for a plain latch; an active-low
// latch gets an inverter on its enable. 1'b0 becomes a unro12t_tielo through hilomap.
module \$_DLATCH_P_ (input E, input D, output Q);
  unro12t_rlat_x1 _TECHMAP_REPLACE_ (
    .D(D),
    .G(E),
    .R(1'b0),
    .Q(Q)
  );
endmodule

module \$_DLATCH_N_ (input E, input D, output Q);
  wire en;
  unro12t_inv_x1 einv (
    .A(E),
    .Y(en)
  );
  unro12t_rlat_x1 _TECHMAP_REPLACE_ (
    .D(D),
    .G(en),
    .R(1'b0),
    .Q(Q)
  );
endmodule
