"""Post-processing of the SPICE benches under benches/."""
