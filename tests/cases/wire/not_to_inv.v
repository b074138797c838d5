// the library holds one inverter, which ABC cannot map onto
module \$_NOT_ (input A, output Y);
  INVx1_ASAP7_75t_R _TECHMAP_REPLACE_ (.A(A), .Y(Y));
endmodule
