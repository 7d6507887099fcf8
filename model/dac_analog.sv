// Real-number model of the dobbin-taps analog core: coarse string, leapfrog buffers with their trim,
// fine string, output buffer and the calibration comparator. Every block is a handful of numbers that
// the model bench measures on the transistors at one corner and writes to a parameter file, which
// load_parameters reads. The equations below are the transfer function of the datasheet.

`timescale 1ns / 1ps

module dac_analog (
    input  logic [9:0] code,
    input  logic [5:0] trim_a,
    input  logic [5:0] trim_b,
    input  logic       en,
    input  logic       cal,
    input  logic       sel_b,
    input  logic       strobe,
    output logic       cmp,
    output real        vout
);

  localparam int TAPS = 33;
  localparam int FINE_TAPS = 32;
  localparam int MID_TAP = 16;

  // references from the bench
  real vrefh = 1.7;
  real vrefl = 0.2;

  // coarse tap k at vrefl + coarse_fraction[k] * (vrefh - vrefl)
  real coarse_fraction[TAPS];

  // buffer offset at tap k: offset_x[k] with trim 000000, plus step_x[bit][k] for each bit set
  real offset_a[TAPS];
  real offset_b[TAPS];
  real step_a[6][TAPS];
  real step_b[6][TAPS];

  // closed-loop output resistance at tap k, and the fine string end to end
  real rcl_a[TAPS];
  real rcl_b[TAPS];
  real fine_ohm = 0.9e6;

  // fine tap k at fa + fine_fraction[k] * (fb - fa)
  real fine_fraction[FINE_TAPS];

  // output buffer: vout = vtap + obuf_offset + obuf_gain_error * (vtap - obuf_mid)
  real obuf_offset = 0.0;
  real obuf_gain_error = 0.0;
  real obuf_mid = 0.95;

  // comparator decides high when inp - inn exceeds comp_offset plus a Gaussian draw of comp_noise rms
  real comp_offset = 0.0;
  real comp_noise = 0.0;
  real comp_delay_ns = 50.0;
  integer noise_seed = 1;

  // bias settling after en rises
  real wake_ns = 5000.0;

  // ideal parameters until a file is loaded
  initial begin
    for (int k = 0; k < TAPS; k++) begin
      coarse_fraction[k] = k / 32.0;
      offset_a[k] = -12.0e-3;
      offset_b[k] = -12.0e-3;
      rcl_a[k] = 1.0e3;
      rcl_b[k] = 1.0e3;
      for (int bit_index = 0; bit_index < 6; bit_index++) begin
        step_a[bit_index][k] = 0.375e-3 * (1 << bit_index);
        step_b[bit_index][k] = 0.375e-3 * (1 << bit_index);
      end
    end
    for (int k = 0; k < FINE_TAPS; k++) fine_fraction[k] = (k + 0.5) / 32.0;
  end

  // Lines of 'name index value'; an unknown name or an index out of range stops the run, so a
  // parameter file from another version of the bench is never half read.
  task automatic load_parameters(input string path);
    integer file, found, index, lines;
    string name;
    real value;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "cannot open parameter file %s", path);
    lines = 0;
    while ($fscanf(file, "%s %d %f", name, index, value) == 3) begin
      lines++;
      found = 1;
      if (index < 0 || index >= 6 * TAPS) found = 0;
      else if (name == "vrefh") vrefh = value;
      else if (name == "vrefl") vrefl = value;
      else if (name == "coarse" && index < TAPS) coarse_fraction[index] = value;
      else if (name == "fine" && index < FINE_TAPS) fine_fraction[index] = value;
      else if (name == "fine_ohm") fine_ohm = value;
      else if (name == "offset_a" && index < TAPS) offset_a[index] = value;
      else if (name == "offset_b" && index < TAPS) offset_b[index] = value;
      else if (name == "step_a") step_a[index/TAPS][index%TAPS] = value;
      else if (name == "step_b") step_b[index/TAPS][index%TAPS] = value;
      else if (name == "rcl_a" && index < TAPS) rcl_a[index] = value;
      else if (name == "rcl_b" && index < TAPS) rcl_b[index] = value;
      else if (name == "obuf_offset") obuf_offset = value;
      else if (name == "obuf_gain_error") obuf_gain_error = value;
      else if (name == "obuf_mid") obuf_mid = value;
      else if (name == "comp_offset") comp_offset = value;
      else if (name == "comp_noise") comp_noise = value;
      else if (name == "noise_seed") noise_seed = integer'(value);
      else if (name == "wake_ns" && index == 0) wake_ns = value;
      else found = 0;
      if (!found) $fatal(1, "%s: unknown parameter '%s %0d'", path, name, index);
    end
    if (!$feof(file)) $fatal(1, "%s: unreadable line after %0d parameters", path, lines);
    $fclose(file);
  endtask

  function automatic real tap(input int k);
    return vrefl + coarse_fraction[k] * (vrefh - vrefl);
  endfunction

  function automatic real offset_of(input logic side_b, input int k, input logic [5:0] word);
    real offset = side_b ? offset_b[k] : offset_a[k];
    for (int bit_index = 0; bit_index < 6; bit_index++)
      if (word[bit_index]) offset += side_b ? step_b[bit_index][k] : step_a[bit_index][k];
    return offset;
  endfunction

  // Power-down: awake once en has stayed high for wake_ns, and lost at once when en falls. The
  // timer is raced against the fall so that a short low pulse restarts the whole wake.
  logic awake = 1'b0;
  always begin
    awake = 1'b0;
    wait (en === 1'b1);
    fork
      #(wake_ns) awake = 1'b1;
      @(negedge en);
    join_any
    disable fork;
    wait (en !== 1'b1);
  end

  // decode: A on even taps, B on odd taps, fine tap order flipped in odd segments
  int segment, tap_a, tap_b, fine_tap;
  always_comb begin
    segment = code[9:5];
    tap_a = cal ? MID_TAP : segment + segment % 2;
    tap_b = cal ? MID_TAP : 2 * (segment / 2) + 1;
    fine_tap = code[4:0] ^ (code[5] ? 5'd31 : 5'd0);
  end

  // Each buffer is its tap plus its offset behind its closed-loop output resistance, and the fine
  // string current flows from A to B, so its sign flips at every coarse boundary.
  real drive_a, drive_b, fine_current, fa, fb, vtap;
  always @* begin
    drive_a = tap(tap_a) + offset_of(1'b0, tap_a, trim_a);
    drive_b = tap(tap_b) + offset_of(1'b1, tap_b, trim_b);
    fine_current = (drive_a - drive_b) / (fine_ohm + rcl_a[tap_a] + rcl_b[tap_b]);
    fa = drive_a - rcl_a[tap_a] * fine_current;
    fb = drive_b + rcl_b[tap_b] * fine_current;
    vtap = fa + fine_fraction[fine_tap] * (fb - fa);
    // powered down or still biasing, the output floats into the 10 kOhm load
    if (en && awake) vout = vtap + obuf_offset + obuf_gain_error * (vtap - obuf_mid);
    else vout = 0.0;
  end

  // Comparator: buffer A or B through the mux against the mid tap, latched until the next strobe.
  // Without cal or bias it decides low, as the buffers float low. We draw the noise at every strobe
  // all the same, so a seed gives the same draws whatever en did.
  real difference, noise;
  always @(posedge strobe) begin
    difference = (sel_b ? fb : fa) - tap(MID_TAP);
    noise = comp_noise * $dist_normal(noise_seed, 0, 1000000) / 1.0e6;
    cmp <= #(comp_delay_ns) cal && en && awake && difference > comp_offset + noise;
  end

  initial cmp = 1'b0;

endmodule
