module titra_test_decoder(\sel[0] , \sel[1] , \sel[2] , \en[0] , \en[1] , \en[2] , \en[3] , \en[4] , \en[5] , \en_b[0] , \en_b[1] , \en_b[2] , \en_b[3] , \en_b[4] , \en_b[5] );
  input \sel[0] ;
  wire \sel[0] ;
  input \sel[1] ;
  wire \sel[1] ;
  input \sel[2] ;
  wire \sel[2] ;
  output \en[0] ;
  wire \en[0] ;
  output \en[1] ;
  wire \en[1] ;
  output \en[2] ;
  wire \en[2] ;
  output \en[3] ;
  wire \en[3] ;
  output \en[4] ;
  wire \en[4] ;
  output \en[5] ;
  wire \en[5] ;
  output \en_b[0] ;
  wire \en_b[0] ;
  output \en_b[1] ;
  wire \en_b[1] ;
  output \en_b[2] ;
  wire \en_b[2] ;
  output \en_b[3] ;
  wire \en_b[3] ;
  output \en_b[4] ;
  wire \en_b[4] ;
  output \en_b[5] ;
  wire \en_b[5] ;
  sky130_fd_sc_hd__nor3b_1 _00_ (
    .A(\sel[1] ),
    .B(\sel[2] ),
    .C_N(\sel[0] ),
    .Y(\en[0] )
  );
  sky130_fd_sc_hd__or3b_1 _01_ (
    .A(\sel[1] ),
    .B(\sel[2] ),
    .C_N(\sel[0] ),
    .X(\en_b[0] )
  );
  sky130_fd_sc_hd__nor3b_1 _02_ (
    .A(\sel[0] ),
    .B(\sel[1] ),
    .C_N(\sel[2] ),
    .Y(\en[3] )
  );
  sky130_fd_sc_hd__or3b_1 _03_ (
    .A(\sel[0] ),
    .B(\sel[1] ),
    .C_N(\sel[2] ),
    .X(\en_b[3] )
  );
  sky130_fd_sc_hd__nor3b_1 _04_ (
    .A(\sel[0] ),
    .B(\sel[2] ),
    .C_N(\sel[1] ),
    .Y(\en[1] )
  );
  sky130_fd_sc_hd__or3b_1 _05_ (
    .A(\sel[0] ),
    .B(\sel[2] ),
    .C_N(\sel[1] ),
    .X(\en_b[1] )
  );
  sky130_fd_sc_hd__and3b_1 _06_ (
    .A_N(\sel[2] ),
    .B(\sel[1] ),
    .C(\sel[0] ),
    .X(\en[2] )
  );
  sky130_fd_sc_hd__nand3b_1 _07_ (
    .A_N(\sel[2] ),
    .B(\sel[1] ),
    .C(\sel[0] ),
    .Y(\en_b[2] )
  );
  sky130_fd_sc_hd__nosuchcell_1 _08_ (
    .A_N(\sel[1] ),
    .B(\sel[2] ),
    .C(\sel[0] ),
    .X(\en[4] )
  );
  sky130_fd_sc_hd__nand3b_1 _09_ (
    .A_N(\sel[1] ),
    .B(\sel[2] ),
    .C(\sel[0] ),
    .Y(\en_b[4] )
  );
  sky130_fd_sc_hd__and3b_1 _10_ (
    .A_N(\sel[0] ),
    .B(\sel[1] ),
    .C(\sel[2] ),
    .X(\en[5] )
  );
  sky130_fd_sc_hd__nand3b_1 _11_ (
    .A_N(\sel[0] ),
    .B(\sel[1] ),
    .C(\sel[2] ),
    .Y(\en_b[5] )
  );
endmodule
