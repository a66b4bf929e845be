// ub_fifo4: four-stage four-phase micropipeline FIFO, 8 bits, interim form
//
// Each stage is a Muller pipeline controller: a ub_c2_1 whose inputs are the request from the left
// and the inverted acknowledge from the right. Its output is the request to the right and the
// acknowledge to the left, and while it is low the stage's sg13g2_dlhq_1 bank is transparent.
// RESET_B low holds both inputs of every C-element low through kit and2 gates, so every
// controller starts at 0 and every bank open, whatever the cells powered up in.
//
// Beside the FIFO a three-stage self-timed ring runs freely after reset and shows its speed on
// RING. Its first stage is ub_ac2p_1, the others ub_c2_1. During reset the first stage's inputs
// are forced high and the others' held low, so the ring always starts from 1, 0, 0 with the same
// token count.
module ub_fifo4 (
  input  wire       RESET_B,
  input  wire       RIN,
  output wire       AIN,
  input  wire [7:0] DIN,
  output wire       ROUT,
  input  wire       AOUT,
  output wire [7:0] DOUT,
  output wire       RING
);
  localparam STAGES = 4;

  wire [STAGES-1:0] control;
  wire [STAGES:0] request;
  wire [STAGES:0] acknowledge;
  wire [8*(STAGES+1)-1:0] data;

  assign request[0] = RIN;
  assign AIN = control[0];
  assign ROUT = control[STAGES-1];
  assign acknowledge[STAGES] = AOUT;
  assign data[7:0] = DIN;
  assign DOUT = data[8*STAGES +: 8];

  genvar stage, bit_index;
  generate
    for (stage = 0; stage < STAGES; stage = stage + 1) begin : stages
      wire left, right, waiting, open;

      assign request[stage+1] = control[stage];
      assign acknowledge[stage] = control[stage];

      // reset gating of the controller's inputs
      sg13g2_and2_1 hold_left (.X(left), .A(RESET_B), .B(request[stage]));
      sg13g2_inv_1 invert_acknowledge (.Y(waiting), .A(acknowledge[stage+1]));
      sg13g2_and2_1 hold_right (.X(right), .A(RESET_B), .B(waiting));

      ub_c2_1 controller (.A(left), .B(right), .Z(control[stage]));

      // bank open while the controller is low
      sg13g2_inv_1 gate_driver (.Y(open), .A(control[stage]));

      for (bit_index = 0; bit_index < 8; bit_index = bit_index + 1) begin : bank
        sg13g2_dlhq_1 latch (.Q(data[8*(stage+1) + bit_index]), .D(data[8*stage + bit_index]), .GATE(open));
      end
    end
  endgenerate

  // self-timed ring: stage k takes the request of stage k - 1 and the inverted output of stage k + 1
  wire [2:0] ring;
  wire [2:0] ring_inverted;
  wire resetting;
  wire first_plus, first_enable, second_request, second_enable, third_request, third_enable;

  assign RING = ring[0];

  sg13g2_inv_1 reset_invert (.Y(resetting), .A(RESET_B));
  sg13g2_inv_1 ring_invert_0 (.Y(ring_inverted[0]), .A(ring[0]));
  sg13g2_inv_1 ring_invert_1 (.Y(ring_inverted[1]), .A(ring[1]));
  sg13g2_inv_1 ring_invert_2 (.Y(ring_inverted[2]), .A(ring[2]));

  // The plus input P takes the request and A the acknowledge, since A alone clears Z.
  sg13g2_or2_1 force_plus (.X(first_plus), .A(resetting), .B(ring[2]));
  sg13g2_or2_1 force_enable (.X(first_enable), .A(resetting), .B(ring_inverted[1]));
  ub_ac2p_1 ring_stage_0 (.A(first_enable), .P(first_plus), .Z(ring[0]));

  sg13g2_and2_1 hold_request_1 (.X(second_request), .A(RESET_B), .B(ring[0]));
  sg13g2_and2_1 hold_enable_1 (.X(second_enable), .A(RESET_B), .B(ring_inverted[2]));
  ub_c2_1 ring_stage_1 (.A(second_request), .B(second_enable), .Z(ring[1]));

  sg13g2_and2_1 hold_request_2 (.X(third_request), .A(RESET_B), .B(ring[1]));
  sg13g2_and2_1 hold_enable_2 (.X(third_enable), .A(RESET_B), .B(ring_inverted[0]));
  ub_c2_1 ring_stage_2 (.A(third_request), .B(third_enable), .Z(ring[2]));
endmodule
