// strap_ctrl: conversion sequencer
`timescale 1ns / 1ps

module strap_ctrl #(
    // Clocks from ENA to the first sample of CMPL: the start-up bench's latest ready_us at ss_cold
    // (3.0 V, VREF 1.386 V, 30.1 kOhm and 1.21 MOhm, 1 and 100 pF), 62.04 us at 30.1 kOhm, 1 pF,
    // with CLK 5 % fast: 66 clocks at 1.05 MHz are 62.86 us
    parameter int WAIT = 66,
    parameter int STEP = 3
) (
    input  logic       clk,
    input  logic       en,
    input  logic       cmpl,
    output logic       ena,
    output logic       done,
    output logic [7:0] dac,
    output logic [2:0] code
);

  localparam int COUNT_BITS = $clog2((WAIT > STEP ? WAIT : STEP) + 1);

  // threshold codes, nearest the log midpoints of neighbouring scaled strap currents
  function automatic logic [7:0] threshold(input logic [2:0] index);
    case (index)
      3'd1: threshold = 8'd7;
      3'd2: threshold = 8'd14;
      3'd3: threshold = 8'd24;
      3'd4: threshold = 8'd41;
      3'd5: threshold = 8'd65;
      3'd6: threshold = 8'd100;
      3'd7: threshold = 8'd152;
      default: threshold = 8'd0;
    endcase
  endfunction

  typedef enum logic [1:0] {
    IDLE,
    SEARCH,
    FINISHED
  } state_t;

  state_t                state;
  logic [1:0]            en_sync;
  logic [1:0]            cmp_sync;
  logic [COUNT_BITS-1:0] count;
  logic [2:0]            index;
  logic                  sampled;
  logic [2:0]            sampled_index;
  logic                  deciding;
  logic [2:0]            deciding_index;
  logic                  run;

  // release EN through two flops; EN low clears them at once
  always_ff @(posedge clk or negedge en) begin
    if (!en) en_sync <= 2'b00;
    else en_sync <= {en_sync[0], 1'b1};
  end
  assign run = en_sync[1];

  // comparator synchroniser
  always_ff @(posedge clk or negedge en) begin
    if (!en) cmp_sync <= 2'b00;
    else cmp_sync <= {cmp_sync[0], cmpl};
  end

  // Tag the edge on which cmp_sync[0] takes a threshold's decision. The tag and its threshold
  // travel beside the synchroniser, so the decision is acted on two edges later while the DAC
  // has already moved to the next code.
  always_ff @(posedge clk or negedge en) begin
    if (!en) begin
      deciding       <= 1'b0;
      deciding_index <= '0;
    end else begin
      deciding       <= sampled;
      deciding_index <= sampled_index;
    end
  end

  // search down from threshold 7, one threshold every STEP clocks
  always_ff @(posedge clk or negedge en) begin
    if (!en) begin
      state <= IDLE;
      count <= '0;
      index <= '0;
      sampled <= 1'b0;
      sampled_index <= '0;
      ena   <= 1'b0;
      done  <= 1'b0;
      dac   <= '0;
      code  <= '0;
    end else begin
      sampled <= 1'b0;
      case (state)
        IDLE: begin
          if (run) begin
            state <= SEARCH;
            ena   <= 1'b1;
            dac   <= threshold(3'd7);
            index <= 3'd7;
            count <= COUNT_BITS'(WAIT - 1);
          end
        end

        SEARCH: begin
          // act on the decision sampled two edges ago: CMPL high stops at that threshold,
          // and threshold 1 low gives code 0
          if (deciding && (cmp_sync[1] || deciding_index == 3'd1)) begin
            state <= FINISHED;
            code  <= cmp_sync[1] ? deciding_index : 3'd0;
            done  <= 1'b1;
            ena   <= 1'b0;
            dac   <= '0;
          end else if (count != 0) begin
            count <= count - 1'b1;

          // sample this threshold and move the DAC on; threshold 1's code stays to the stop
          end else if (index != 3'd0) begin
            sampled       <= 1'b1;
            sampled_index <= index;
            index         <= index - 1'b1;
            if (index != 3'd1) dac <= threshold(index - 1'b1);
            count <= COUNT_BITS'(STEP - 1);
          end
        end

        default: ;
      endcase
    end
  end

endmodule
