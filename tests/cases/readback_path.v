// a flop sends its output through a bidirectional pad, which is read back into a second flop
module readback_path (clk, reset_n, data_d, io_pad, captured);
  input clk;
  input reset_n;
  input data_d;
  inout io_pad;
  output captured;
  wire data_q;
  wire back;

  sg13g2_dfrbp_1 launch (.CLK(clk), .D(data_d), .RESET_B(reset_n), .Q(data_q), .Q_N());
  sg13g2_IOPadInOut30mA io (.c2p(data_q), .c2p_en(1'b1), .pad(io_pad), .p2c(back));
  sg13g2_dfrbp_1 capture (.CLK(clk), .D(back), .RESET_B(reset_n), .Q(captured), .Q_N());
endmodule
