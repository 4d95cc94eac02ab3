module timed_path (clk, reset_n, data_d, enable_d, high_c2p, low_c2p, data_pad, high_pad, low_pad);
  input clk;
  input reset_n;
  input data_d;
  input enable_d;
  input high_c2p;
  input low_c2p;
  output data_pad;
  output high_pad;
  output low_pad;
  wire data_q;
  wire enable_q;

  // data path
  sg13g2_dfrbp_1 data_flop (.CLK(clk), .D(data_d), .RESET_B(reset_n), .Q(data_q), .Q_N());
  sg13g2_IOPadTriOut30mA data_driver (.c2p(data_q), .c2p_en(1'b1), .pad(data_pad));

  // enable path, one driver for each level
  sg13g2_dfrbp_1 enable_flop (.CLK(clk), .D(enable_d), .RESET_B(reset_n), .Q(enable_q), .Q_N());
  sg13g2_IOPadTriOut30mA high_driver (.c2p(high_c2p), .c2p_en(enable_q), .pad(high_pad));
  sg13g2_IOPadTriOut30mA low_driver (.c2p(low_c2p), .c2p_en(enable_q), .pad(low_pad));
endmodule
