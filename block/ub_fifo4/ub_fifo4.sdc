# ub_fifo4: clockless, constrained at its ports
current_design ub_fifo4

# The block has no clock. A virtual clock gives the paths from port to port through the
# controllers a budget, and nothing inside the block is launched or captured by it.
create_clock -name handshake -period 4.0
set_input_delay 1.0 -clock handshake [all_inputs]
set_output_delay 1.0 -clock handshake [all_outputs]

# port drive and load
set_input_transition 0.1 [all_inputs]
set_load 0.005 [all_outputs]

# design rules
set_max_transition 1.0 [current_design]
set_max_capacitance 0.1 [current_design]

# Each stage's acknowledge runs back into the previous stage's C-element, the merge's two
# acknowledges gate each other's grant and return through stage 0, and the ring closes on
# itself, all through our cells' arcs, and we leave these loops to STA. For the FIFO it cuts the
# B to Z arcs of controllers 0 to 2, which keeps every path from RIN1, RIN2 and AOUT to ROUT
# timed. In the merge it cuts acknowledge_second's B to Z arcs and admit_second's A to Y arc,
# so stage 0's path into AIN2 is not timed. A set_disable_timing on the acknowledge inverters
# or the admit gates does not stop these cuts, so the SDC has none.
