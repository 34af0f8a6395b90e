module nosval_trim_reg(trim_ld, rst_n, trim_d, trim);
  input trim_ld;
  wire trim_ld;
  input rst_n;
  wire rst_n;
  input [3:0] trim_d;
  wire [3:0] trim_d;
  output [3:0] trim;
  wire [3:0] trim;
  wire _0_;
  sky130_fd_sc_hd__inv_1 _1_ (
    .A(trim_d[0]),
    .Y(_0_)
  );
  sky130_fd_sc_hd__dfrtp_1 _2_ (
    .CLK(trim_ld),
    .D(_0_),
    .Q(trim[0]),
    .RESET_B(rst_n)
  );
  sky130_fd_sc_hd__dfrtp_1 _3_ (
    .CLK(trim_ld),
    .D(trim_d[1]),
    .Q(trim[1]),
    .RESET_B(rst_n)
  );
  sky130_fd_sc_hd__dfrtp_1 _4_ (
    .CLK(trim_ld),
    .D(trim_d[2]),
    .Q(trim[2]),
    .RESET_B(rst_n)
  );
  sky130_fd_sc_hd__dfstp_1 _5_ (
    .CLK(trim_ld),
    .D(trim_d[3]),
    .Q(trim[3]),
    .SET_B(rst_n)
  );
endmodule
