// strap_ctrl: conversion sequencer
`timescale 1ns / 1ps

module strap_ctrl #(
    // the first decision reads CMPL WAIT + 3 clocks after ENA, after RES is ready at ss cold
    parameter int WAIT = 52,
    parameter int STEP = 5
) (
    input  logic       clk,
    input  logic       en,
    input  logic       cmpl,
    output logic       ena,
    output logic       done,
    output logic [7:0] dac,
    output logic [2:0] code
);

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
    SETTLE,
    COMPARE,
    FINISHED
  } state_t;

  state_t      state;
  logic [1:0]  en_sync;
  logic [1:0]  cmp_sync;
  logic [5:0]  count;
  logic [2:0]  index;
  logic        run;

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

  // sequence: settle with the first code applied, then one threshold every STEP clocks
  always_ff @(posedge clk or negedge en) begin
    if (!en) begin
      state <= IDLE;
      count <= '0;
      index <= '0;
      ena   <= 1'b0;
      done  <= 1'b0;
      dac   <= '0;
      code  <= '0;
    end else begin
      case (state)
        IDLE: begin
          if (run) begin
            state <= SETTLE;
            ena   <= 1'b1;
            dac   <= threshold(3'd1);
            index <= 3'd1;
            count <= 6'(WAIT - 1);
          end
        end

        SETTLE: begin
          if (count == 0) begin
            state <= COMPARE;
            count <= 6'(STEP - 1);
          end else begin
            count <= count - 1'b1;
          end
        end

        // cmp_sync[1] here holds CMPL as sampled STEP - 2 edges after the DAC moved
        COMPARE: begin
          if (count != 0) begin
            count <= count - 1'b1;
          end else if (!cmp_sync[1] || index == 3'd7) begin
            state <= FINISHED;
            code  <= cmp_sync[1] ? index : index - 1'b1;
            done  <= 1'b1;
            ena   <= 1'b0;
            dac   <= '0;
          end else begin
            index <= index + 1'b1;
            dac   <= threshold(index + 1'b1);
            count <= 6'(STEP - 1);
          end
        end

        default: ;
      endcase
    end
  end

endmodule
