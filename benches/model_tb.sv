// Model bench: calibrate with dac_cal, then sweep every code with the words found and with each pair of
// words from the case file, writing 'case code volts' lines.

`timescale 1ns / 1ps

module model_tb;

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

  task automatic sweep(input string tag);
    for (int value = 0; value < 1024; value++) begin
      code = value[9:0];
      #1 $fdisplay(out, "%s %0d %.9e", tag, value, vout);
    end
  endtask

  string parameters, cases, output_path, tag;
  integer case_file, word_a, word_b;

  initial begin
    if (!$value$plusargs("params=%s", parameters)) $fatal(1, "no +params=FILE");
    if (!$value$plusargs("out=%s", output_path)) $fatal(1, "no +out=FILE");
    dut.core.load_parameters(parameters);
    if ($test$plusargs("noiseless")) dut.core.comp_noise = 0.0;
    out = $fopen(output_path, "w");

    // reset released at 1 us, as in the transistor benches
    #1000 rst_n = 1'b1;
    @(posedge clk);
    repeat (4000) begin
      @(posedge clk);
      if (!cal_busy) break;
    end
    if (cal_busy) $fatal(1, "calibration still busy after 4000 clocks");
    $fdisplay(out, "WORDS %0d %0d %0d %0t", dut.trim_a, dut.trim_b, cal_fail, $time);
    sweep("calibrated");

    // forced words, one sweep a pair
    if ($value$plusargs("cases=%s", cases)) begin
      case_file = $fopen(cases, "r");
      if (case_file == 0) $fatal(1, "cannot open case file %s", cases);
      while ($fscanf(case_file, "%s %d %d", tag, word_a, word_b) == 3) begin
        force dut.trim_a = word_a[5:0];
        force dut.trim_b = word_b[5:0];
        sweep(tag);
        release dut.trim_a;
        release dut.trim_b;
      end
      $fclose(case_file);
    end
    $fclose(out);
    $finish;
  end

endmodule
