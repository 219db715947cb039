// ==============================================================================
// tapir_ctrl.sv : SAR sequencer, bridge calibration and DAC test access
// ==============================================================================

module tapir_ctrl (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        comp,
  input  logic        trim_load,
  input  logic [4:0]  trim_in,
  input  logic        test_en,
  input  logic        test_top,
  input  logic [10:0] test_dac,
  output logic [10:0] dac_p,
  output logic [10:0] dac_n,
  output logic        track,
  output logic        top_rst,
  output logic        cmp_en,
  output logic        pre_en,
  output logic [4:0]  trim,
  output logic [9:0]  data,
  output logic        valid,
  output logic        cal_done
);

  // ---------------------------------------------------------------------------
  // Constants
  // ---------------------------------------------------------------------------

  localparam logic [1:0]  MODE_START  = 2'd0;
  localparam logic [1:0]  MODE_CAL    = 2'd1;
  localparam logic [1:0]  MODE_CONV   = 2'd2;

  localparam logic [10:0] DAC_IDLE    = 11'b00000_00000_0;
  localparam logic [10:0] DAC_STATE_A = 11'b00001_00000_0;
  localparam logic [10:0] DAC_STATE_B = 11'b00000_11111_1;
  localparam logic [10:0] DAC_FIRST   = 11'b10000_00000_0;

  localparam logic [4:0]  TRIM_RESET  = 5'd16;
  localparam logic [4:0]  TRIAL_FIRST = 5'b10000;

  localparam logic [3:0]  STEP_TRACK  = 4'd13;
  localparam logic [3:0]  STEP_LAST   = 4'd11;
  localparam logic [3:0]  STEP_RESULT = 4'd12;

  // ---------------------------------------------------------------------------
  // State
  // ---------------------------------------------------------------------------

  logic [1:0]  mode;
  logic [3:0]  step;
  logic [2:0]  cal_cycle;
  logic [4:0]  trial_bit;
  logic        second_search;
  logic [1:0]  votes;
  logic [4:0]  first_result;

  logic [10:0] dac_q;
  logic        track_q;
  logic        top_rst_q;
  logic        cmp_en_q;
  logic        pre_en_q;
  logic [4:0]  trim_q;
  logic [9:0]  data_q;
  logic        valid_q;
  logic        cal_done_q;

  // ---------------------------------------------------------------------------
  // Successive approximation
  // ---------------------------------------------------------------------------

  logic [9:0] code;
  logic [9:0] code_bit;
  logic [9:0] code_next;

  assign code      = dac_q[10:1];
  assign code_bit  = 10'b1 << (STEP_LAST - step);
  assign code_next = (comp ? (code & ~code_bit) : code) | (code_bit >> 1);

  // ---------------------------------------------------------------------------
  // Calibration vote and trim result
  // ---------------------------------------------------------------------------

  logic       majority;
  logic       keep;
  logic [4:0] trial_result;
  logic [4:0] trim_average;

  // Two of the three decisions read at the ends of cycles 3, 4 and 5
  assign majority = (votes[0] & votes[1]) | (votes[0] & comp) | (votes[1] & comp);

  assign keep         = second_search ? ~majority : majority;
  assign trial_result = keep ? trim_q : (trim_q & ~trial_bit);
  assign trim_average = 5'(({1'b0, first_result} + {1'b0, trial_result} + 6'd1) >> 1);

  // ---------------------------------------------------------------------------
  // Sequencer
  // ---------------------------------------------------------------------------

  // Reset release must be synchronous to clk, because the first rising edge
  // after it starts calibration or, with trim_load, the first conversion.
  // Every sampling switch is open in reset, because a bootstrap capacitor
  // charges only while its switch is open, and from power-up it is empty.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      mode          <= MODE_START;
      step          <= STEP_TRACK;
      cal_cycle     <= 3'd1;
      trial_bit     <= TRIAL_FIRST;
      second_search <= 1'b0;
      votes         <= 2'b00;
      first_result  <= 5'd0;
      dac_q         <= DAC_IDLE;
      track_q       <= 1'b0;
      top_rst_q     <= 1'b0;
      cmp_en_q      <= 1'b0;
      pre_en_q      <= 1'b0;
      trim_q        <= TRIM_RESET;
      data_q        <= 10'd0;
      valid_q       <= 1'b0;
      cal_done_q    <= 1'b0;
    end else begin
      valid_q <= 1'b0;

      case (mode)

        // Calibration trials
        MODE_CAL: begin
          case (cal_cycle)
            3'd1: begin
              top_rst_q <= 1'b0;
              cal_cycle <= 3'd2;
            end

            3'd2: begin
              dac_q     <= second_search ? DAC_STATE_A : DAC_STATE_B;
              cmp_en_q  <= 1'b1;
              cal_cycle <= 3'd3;
            end

            3'd3: begin
              votes[0]  <= comp;
              cal_cycle <= 3'd4;
            end

            3'd4: begin
              votes[1]  <= comp;
              cal_cycle <= 3'd5;
            end

            default: begin
              cal_cycle <= 3'd1;
              top_rst_q <= 1'b1;
              cmp_en_q  <= 1'b0;

              if (!trial_bit[0]) begin
                trial_bit <= trial_bit >> 1;
                trim_q    <= trial_result | (trial_bit >> 1);
                dac_q     <= second_search ? DAC_STATE_B : DAC_STATE_A;
              end else if (!second_search) begin
                first_result  <= trial_result;
                second_search <= 1'b1;
                trial_bit     <= TRIAL_FIRST;
                trim_q        <= TRIAL_FIRST;
                dac_q         <= DAC_STATE_B;
              end else begin
                mode       <= MODE_CONV;
                step       <= STEP_TRACK;
                trim_q     <= trim_average;
                cal_done_q <= 1'b1;
                track_q    <= 1'b1;
                pre_en_q   <= 1'b0;
                dac_q      <= DAC_IDLE;
              end
            end
          endcase
        end

        // Conversion cycles
        MODE_CONV: begin
          case (step)
            4'd13: step <= 4'd0;

            // preamplifier on while the top plates are still reset
            4'd0: begin
              step     <= 4'd1;
              pre_en_q <= 1'b1;
            end

            4'd1: begin
              step      <= 4'd2;
              track_q   <= 1'b0;
              top_rst_q <= 1'b0;
              cmp_en_q  <= 1'b1;
              dac_q     <= DAC_FIRST;
            end

            STEP_RESULT: begin
              step      <= STEP_TRACK;
              track_q   <= 1'b1;
              top_rst_q <= 1'b1;
              dac_q     <= DAC_IDLE;
            end

            default: begin
              step  <= step + 4'd1;
              dac_q <= {code_next, 1'b0};
              if (step == STEP_LAST) begin
                cmp_en_q <= 1'b0;
                pre_en_q <= 1'b0;
                data_q   <= code_next;
                valid_q  <= 1'b1;
              end
            end
          endcase
        end

        // First edge after reset
        default: begin
          if (trim_load) begin
            mode       <= MODE_CONV;
            step       <= STEP_TRACK;
            trim_q     <= trim_in;
            cal_done_q <= 1'b1;
            track_q    <= 1'b1;
            top_rst_q  <= 1'b1;
          end else begin
            mode      <= MODE_CAL;
            cal_cycle <= 3'd1;
            pre_en_q  <= 1'b1;
            track_q   <= 1'b0;
            top_rst_q <= 1'b1;
            dac_q     <= DAC_STATE_A;
            trim_q    <= TRIAL_FIRST;
          end
        end

      endcase
    end
  end

  // ---------------------------------------------------------------------------
  // Outputs and test access
  // ---------------------------------------------------------------------------

  // The test path is a plain multiplexer after the registers, so it also works
  // while rst_n is held low.
  assign dac_p    = test_en ? test_dac : dac_q;
  assign dac_n    = ~dac_p;
  assign track    = test_en ? 1'b0 : track_q;
  assign top_rst  = test_en ? test_top : top_rst_q;
  assign cmp_en   = test_en ? 1'b0 : cmp_en_q;
  assign pre_en   = test_en ? 1'b0 : pre_en_q;
  assign trim     = trim_q;
  assign data     = data_q;
  assign valid    = valid_q;
  assign cal_done = cal_done_q;

endmodule
