// ub_fifo4: two producers merged through ub_mutex2_1 into a four-stage four-phase micropipeline
// FIFO, 8 bits, interim form
//
// The merge takes two four-phase channels. ub_mutex2_1 grants one request at a time, the grant
// selects that producer's data through sg13g2_mux2_1 gates, and the OR of the admitted grants is
// the FIFO's request. Each producer's acknowledge is a ub_c2_1 of its admitted grant and stage 0's
// output, so it falls only once stage 0 has finished the handshake, and the other producer's
// grant is admitted only after that acknowledge has fallen.
//
// Each stage is a Muller pipeline controller: a ub_c2_1 whose inputs are the request from the left
// and the inverted acknowledge from the right. Its output is the request to the right and the
// acknowledge to the left, and while it is low the stage's sg13g2_dlhq_1 bank is transparent.
// RESET_B low holds both inputs of every C-element low through kit and2 gates, so every
// controller starts at 0 and every bank open, whatever the cells powered up in. The mutex has
// no reset, and its grants fall once both producers hold their requests low during reset.
//
// Beside the FIFO a four-stage self-timed ring runs freely after reset and shows its speed on
// RING. Its stages are ub_ac2p_1, ub_c2_1, ub_dc2_1 and ub_dor2_1. During reset the first stage's
// inputs are forced high and the others' held low, so the ring always starts from 1, 0, 0, 0 with
// the same token count. ub_dor2_1 is a one-rail PCHB stage: its predecessor drives A, the
// inverted successor drives EN, and B sits at 0, which makes Z = C(A, EN).
module ub_fifo4 (
  input  wire       RESET_B,
  input  wire       RIN1,
  output wire       AIN1,
  input  wire [7:0] DIN1,
  input  wire       RIN2,
  output wire       AIN2,
  input  wire [7:0] DIN2,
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

  assign ROUT = control[STAGES-1];
  assign acknowledge[STAGES] = AOUT;
  assign DOUT = data[8*STAGES +: 8];

  // merge of the two producers
  wire grant_1, grant_2, admit_1, admit_2;

  ub_mutex2_1 arbiter (.R1(RIN1), .R2(RIN2), .G1(grant_1), .G2(grant_2));

  // A grant reaches the FIFO only after the other producer's acknowledge has fallen. Without
  // this, a grant that follows at once would find stage 0 still high from the other producer's
  // item and be acknowledged before its own item is latched.
  sg13g2_nor2b_1 admit_first (.Y(admit_1), .A(AIN2), .B_N(grant_1));
  sg13g2_nor2b_1 admit_second (.Y(admit_2), .A(AIN1), .B_N(grant_2));
  sg13g2_or2_1 merge_request (.X(request[0]), .A(admit_1), .B(admit_2));

  ub_c2_1 acknowledge_first (.A(admit_1), .B(control[0]), .Z(AIN1));
  ub_c2_1 acknowledge_second (.A(admit_2), .B(control[0]), .Z(AIN2));

  // The select is the grant itself, one gate ahead of the admitted grant, and stage 0 closes
  // its bank only after the request has passed the or2, the reset and2 and the controller.
  genvar stage, bit_index;
  generate
    for (bit_index = 0; bit_index < 8; bit_index = bit_index + 1) begin : merge_data
      sg13g2_mux2_1 select (.X(data[bit_index]), .A0(DIN1[bit_index]), .A1(DIN2[bit_index]), .S(grant_2));
    end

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
  wire [3:0] ring;
  wire [3:0] ring_inverted;
  wire resetting;
  wire first_plus, first_enable, second_request, second_enable, third_request, third_enable;
  wire fourth_request, fourth_enable, fourth_unused;

  assign RING = ring[0];

  sg13g2_inv_1 reset_invert (.Y(resetting), .A(RESET_B));
  sg13g2_inv_1 ring_invert_0 (.Y(ring_inverted[0]), .A(ring[0]));
  sg13g2_inv_1 ring_invert_1 (.Y(ring_inverted[1]), .A(ring[1]));
  sg13g2_inv_1 ring_invert_2 (.Y(ring_inverted[2]), .A(ring[2]));
  sg13g2_inv_1 ring_invert_3 (.Y(ring_inverted[3]), .A(ring[3]));

  // The plus input P takes the request and A the acknowledge, since A alone clears Z.
  sg13g2_or2_1 force_plus (.X(first_plus), .A(resetting), .B(ring[3]));
  sg13g2_or2_1 force_enable (.X(first_enable), .A(resetting), .B(ring_inverted[1]));
  ub_ac2p_1 ring_stage_0 (.A(first_enable), .P(first_plus), .Z(ring[0]));

  sg13g2_and2_1 hold_request_1 (.X(second_request), .A(RESET_B), .B(ring[0]));
  sg13g2_and2_1 hold_enable_1 (.X(second_enable), .A(RESET_B), .B(ring_inverted[2]));
  ub_c2_1 ring_stage_1 (.A(second_request), .B(second_enable), .Z(ring[1]));

  sg13g2_and2_1 hold_request_2 (.X(third_request), .A(RESET_B), .B(ring[1]));
  sg13g2_and2_1 hold_enable_2 (.X(third_enable), .A(RESET_B), .B(ring_inverted[3]));
  ub_dc2_1 ring_stage_2 (.A(third_request), .B(third_enable), .Z(ring[2]));

  // Holding EN low in reset precharges the stage, and the clear path takes Z to 0 with A low.
  // A stays high until Z has risen, since stage 2 waits for ring[3], so every pulse on A is legal.
  sg13g2_and2_1 hold_request_3 (.X(fourth_request), .A(RESET_B), .B(ring[2]));
  sg13g2_and2_1 hold_enable_3 (.X(fourth_enable), .A(RESET_B), .B(ring_inverted[0]));
  sg13g2_tielo rail_unused (.L_LO(fourth_unused));
  ub_dor2_1 ring_stage_3 (.A(fourth_request), .B(fourth_unused), .EN(fourth_enable), .Z(ring[3]));
endmodule
