// Flat ports for d_cosim, whose Verilator front end reorders separate ports.
`timescale 1ns / 1ps

module dac_cal_cosim (
    input  wire [4:0]  din,
    output wire [16:0] dout
);

  dac_cal dut (
      .clk(din[4]),
      .rst_n(din[3]),
      .cal_start(din[2]),
      .en(din[1]),
      .cmp(din[0]),
      .cal(dout[16]),
      .sel_b(dout[15]),
      .strobe(dout[14]),
      .trim_a(dout[13:8]),
      .trim_b(dout[7:2]),
      .busy(dout[1]),
      .fail(dout[0])
  );

endmodule
