module pin_order_case(a, b, c, \bus[1] , y, x);
  input a;
  input b;
  input c;
  input \bus[1] ;
  output y;
  output x;
  wire _05_;
  sky130_fd_sc_hd__nor3b_1 _00_ (
    .Y(_05_),
    .C_N(c),
    .B(b),
    .A(a)
  );
  sky130_fd_sc_hd__a2bb2o_1 _01_ (
    .X(x),
    .B2(\bus[1] ),
    .B1(a),
    .A2_N(c),
    .A1_N(_05_)
  );
  sky130_fd_sc_hd__inv_1 _02_ (
    .Y(y),
    .A(_05_)
  );
endmodule
