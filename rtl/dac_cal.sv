// Start-up calibration of the two interpolation buffers, kept on VDDD so the trim words outlive a
// power-down of the analog core by en. After reset, or a rising edge on cal_start, we wait until en
// has been high for WAKE_CYCLES clocks, hold both buffer inputs on the mid tap and trim buffer A, then
// buffer B, against that tap through the comparator. For each buffer the two ends of the trim range
// must decide apart, else both words go to mid-code, fail is raised and the run starts again 128 clocks
// later; en falling in a run ends it the same way but without the retry. The word is found MSB first,
// each bit judged by four comparator decisions.

`timescale 1ns / 1ps

module dac_cal #(
    parameter int unsigned SETTLE_CYCLES = 4,
    parameter int unsigned RETRY_CYCLES = 128,
    parameter int unsigned WAKE_CYCLES = 64
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cal_start,
    input  logic       en,
    input  logic       cmp,
    output logic       cal,
    output logic       sel_b,
    output logic       strobe,
    output logic [5:0] trim_a,
    output logic [5:0] trim_b,
    output logic       busy,
    output logic       fail
);

  localparam logic [5:0] MID_CODE = 6'b100000;
  localparam int WAKE_WIDTH = $clog2(WAKE_CYCLES + 1);

  typedef enum logic [2:0] {
    IDLE,
    WAIT,
    SETTLE,
    STROBE,
    SAMPLE,
    JUDGE,
    RETRY
  } state_t;

  // steps of one buffer: range low, range high, then bits 5 down to 0
  localparam logic [2:0] RANGE_LOW = 3'd0;
  localparam logic [2:0] RANGE_HIGH = 3'd1;
  localparam logic [2:0] BIT5 = 3'd2;
  localparam logic [2:0] BIT0 = 3'd7;

  state_t state;
  logic [2:0] step;
  logic buffer_b;
  logic [5:0] word;
  logic [5:0] trial;
  logic [10:0] count;
  logic [1:0] decision;
  logic [2:0] highs;
  logic low_end_high;
  logic [1:0] start_sync;
  logic start_last;
  logic [1:0] en_sync;
  logic [WAKE_WIDTH-1:0] wake_count;

  // cal_start comes from the MCU clock domain
  // We reset the synchroniser and its edge flop high, so a cal_start already high at reset
  // release is not an edge. Only a later rise starts a run.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      start_sync <= 2'b11;
      start_last <= 1'b1;
    end else begin
      start_sync <= {start_sync[0], cal_start};
      start_last <= start_sync[1];
    end
  end

  wire start_rise = start_sync[1] && !start_last;

  // en synchroniser and bias wake-up
  // Unlike cal_start, en resets low: an en already high at reset release is a rise, and the
  // analog bias gets its full wake time before the first run.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      en_sync <= 2'b00;
      wake_count <= '0;
    end else begin
      en_sync <= {en_sync[0], en};
      if (!en_sync[1]) wake_count <= '0;
      else if (wake_count != WAKE_WIDTH'(WAKE_CYCLES)) wake_count <= wake_count + 1'b1;
    end
  end

  // The count clears one clock after en_sync falls, so awake must look at en_sync as well. Else a
  // request in WAIT or a retry ending on that clock would start a run that is at once cut short.
  wire enabled = en_sync[1];
  wire awake = enabled && wake_count == WAKE_WIDTH'(WAKE_CYCLES);
  wire running = state == SETTLE || state == STROBE || state == SAMPLE || state == JUDGE;

  always_comb begin
    unique case (step)
      RANGE_LOW: trial = 6'b000000;
      RANGE_HIGH: trial = 6'b111111;
      default: trial = word | (6'b100000 >> (step - BIT5));
    endcase
  end

  wire judged_high = highs >= 3'd2;
  wire range_failed = (step == RANGE_HIGH) && (low_end_high || !judged_high);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= WAIT;
      step <= RANGE_LOW;
      buffer_b <= 1'b0;
      word <= 6'b000000;
      count <= '0;
      decision <= '0;
      highs <= '0;
      low_end_high <= 1'b0;
      trim_a <= MID_CODE;
      trim_b <= MID_CODE;
      busy <= 1'b1;
      fail <= 1'b0;
      strobe <= 1'b0;
    end else begin
      strobe <= 1'b0;
      unique case (state)
        IDLE: begin
          if (start_rise) begin
            if (awake) state <= SETTLE;
            else state <= WAIT;
            step <= RANGE_LOW;
            buffer_b <= 1'b0;
            word <= 6'b000000;
            count <= '0;
            busy <= 1'b1;
          end
        end

        // a request waits here until the bias is up
        WAIT: if (awake) state <= SETTLE;

        SETTLE: begin
          if (buffer_b) trim_b <= trial;
          else trim_a <= trial;
          if (count == 11'(SETTLE_CYCLES - 1)) begin
            count <= '0;
            decision <= '0;
            highs <= '0;
            strobe <= 1'b1;
            state <= STROBE;
          end else begin
            count <= count + 1'b1;
          end
        end

        // The strobe falls on the next edge and SAMPLE reads cmp on the one after, two clock
        // edges after the strobe rose. The comparator decides within 100 ns, so its latched
        // output has settled by then and is sampled without a synchroniser.
        STROBE: state <= SAMPLE;

        SAMPLE: begin
          highs <= highs + {2'b00, cmp};
          decision <= decision + 1'b1;
          if (decision == 2'd3) begin
            state <= JUDGE;
          end else begin
            strobe <= 1'b1;
            state <= STROBE;
          end
        end

        JUDGE: begin
          state <= SETTLE;
          if (step == RANGE_LOW) begin
            low_end_high <= judged_high;
            step <= RANGE_HIGH;
          end else if (range_failed) begin
            trim_a <= MID_CODE;
            trim_b <= MID_CODE;
            fail <= 1'b1;
            busy <= 1'b0;
            count <= '0;
            state <= RETRY;
          end else if (step == RANGE_HIGH) begin
            step <= BIT5;
          end else begin
            // a 2:2 tie clears the bit
            if (!judged_high) word <= trial;
            if (step == BIT0) begin
              if (buffer_b) trim_b <= judged_high ? word : trial;
              else trim_a <= judged_high ? word : trial;
              step <= RANGE_LOW;
              word <= 6'b000000;
              if (buffer_b) begin
                busy <= 1'b0;
                fail <= 1'b0;
                state <= IDLE;
              end else begin
                buffer_b <= 1'b1;
              end
            end else begin
              step <= step + 1'b1;
            end
          end
        end

        // the retry counts on with en low and then waits for the wake like any request
        RETRY: begin
          if (count == 11'(RETRY_CYCLES - 1)) begin
            count <= '0;
            step <= RANGE_LOW;
            buffer_b <= 1'b0;
            word <= 6'b000000;
            busy <= 1'b1;
            if (awake) state <= SETTLE;
            else state <= WAIT;
          end else begin
            count <= count + 1'b1;
          end
        end

        default: state <= IDLE;
      endcase

      // en lost in a run
      // This comes after the case so that it overrides whatever the run did on this clock,
      // a strobe included.
      if (running && !enabled) begin
        trim_a <= MID_CODE;
        trim_b <= MID_CODE;
        fail <= 1'b1;
        busy <= 1'b0;
        strobe <= 1'b0;
        state <= IDLE;
      end
    end
  end

  assign cal = busy;
  assign sel_b = buffer_b;

endmodule
