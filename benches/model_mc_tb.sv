// Monte Carlo of the model: one part a parameter file, each calibrated by dac_cal with comparator
// noise and then swept with the words found and with both words at mid-code.

`timescale 1ns / 1ps

module model_mc_tb;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic cal_start = 1'b0;
  logic en = 1'b1;
  logic [9:0] code = '0;
  real vout;
  logic cal_busy, cal_fail;

  dac_model dut (
      .clk(clk),
      .rst_n(rst_n),
      .cal_start(cal_start),
      .en(en),
      .code(code),
      .vout(vout),
      .cal_busy(cal_busy),
      .cal_fail(cal_fail)
  );

  always #100 clk = ~clk;

  integer out;

  task automatic sweep(input int part, input string tag);
    for (int value = 0; value < 1024; value++) begin
      code = value[9:0];
      #1 $fdisplay(out, "%0d %s %0d %.9e", part, tag, value, vout);
    end
  endtask

  // buffer difference at the mid tap with cal held high, as the residual-offset point of the benches
  task automatic residual(input int part, input string tag);
    force dut.cal = 1'b1;
    #1 $fdisplay(out, "%0d residual_%s %.9e", part, tag, dut.core.fa - dut.core.fb);
    release dut.cal;
    #1;
  endtask

  string folder, output_path;
  integer parts;

  initial begin
    if (!$value$plusargs("parts=%d", parts)) $fatal(1, "no +parts=N");
    if (!$value$plusargs("folder=%s", folder)) $fatal(1, "no +folder=DIR");
    if (!$value$plusargs("out=%s", output_path)) $fatal(1, "no +out=FILE");
    out = $fopen(output_path, "w");

    for (int part = 0; part < parts; part++) begin
      dut.core.load_parameters($sformatf("%s/part_%0d.txt", folder, part));
      rst_n = 1'b0;
      #1000 rst_n = 1'b1;
      @(posedge clk);
      repeat (4000) begin
        @(posedge clk);
        if (!cal_busy) break;
      end
      if (cal_busy) $fatal(1, "part %0d: calibration still busy after 4000 clocks", part);
      $fdisplay(out, "%0d words %0d %0d %0d", part, dut.trim_a, dut.trim_b, cal_fail);
      residual(part, "trimmed");
      sweep(part, "trimmed");

      force dut.trim_a = 6'b100000;
      force dut.trim_b = 6'b100000;
      residual(part, "untrimmed");
      sweep(part, "untrimmed");
      release dut.trim_a;
      release dut.trim_b;
    end
    $fclose(out);
    $finish;
  end

endmodule
