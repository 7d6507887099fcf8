// dobbin-taps as a real-number model: the analog core of dac_analog under the calibration FSM
// dac_cal itself, so a calibration in the model runs the RTL that goes through the flow.

`timescale 1ns / 1ps

module dac_model (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cal_start,
    input  logic       en,
    input  logic [9:0] code,
    output real        vout,
    output logic       cal_busy,
    output logic       cal_fail
);

  wire cal, sel_b, strobe, cmp;
  wire [5:0] trim_a, trim_b;

  dac_cal fsm (
      .clk(clk),
      .rst_n(rst_n),
      .cal_start(cal_start),
      .en(en),
      .cmp(cmp),
      .cal(cal),
      .sel_b(sel_b),
      .strobe(strobe),
      .trim_a(trim_a),
      .trim_b(trim_b),
      .busy(cal_busy),
      .fail(cal_fail)
  );

  dac_analog core (
      .code(code),
      .trim_a(trim_a),
      .trim_b(trim_b),
      .en(en),
      .cal(cal),
      .sel_b(sel_b),
      .strobe(strobe),
      .cmp(cmp),
      .vout(vout)
  );

endmodule
