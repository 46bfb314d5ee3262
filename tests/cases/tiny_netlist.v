module tiny(clk, rst_n, code, \en[0] , en);
  input clk;
  input rst_n;
  input [1:0] code;
  output \en[0] ;
  output [2:1] en;
  wire _0_;
  wire \n$1 ;
  sky130_fd_sc_hd__nand2_1 _1_ (
    .A(code[0]),
    .B(code[1]),
    .Y(_0_)
  );
  sky130_fd_sc_hd__clkinv_1 _2_ (
    .A(_0_),
    .Y(\n$1 )
  );
  sky130_fd_sc_hd__dfrtp_1 _3_ (
    .CLK(clk),
    .D(\n$1 ),
    .RESET_B(rst_n),
    .Q(\en[0] )
  );
  sky130_fd_sc_hd__dfrtp_1 \u/4 (
    .CLK(clk),
    .D(code[1]),
    .RESET_B(rst_n),
    .Q(en[1])
  );
  sky130_fd_sc_hd__dfrtp_1 _5_ (
    .CLK(clk),
    .D(code[0]),
    .RESET_B(rst_n),
    .Q(en[2])
  );
endmodule
