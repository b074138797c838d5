// ABC stops with "Current library is not available" on a library whose only gate is an inverter,
// so $_NOT_ is mapped onto INVx1 by techmap instead
module \$_NOT_ (input A, output Y);
  INVx1_ASAP7_75t_R _TECHMAP_REPLACE_ (.A(A), .Y(Y));
endmodule
