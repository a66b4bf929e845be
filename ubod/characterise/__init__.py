"""Characterisation of the ub cells in ngspice, and the Liberty and Verilog timing written from it."""
