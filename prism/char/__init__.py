"""Characterisation of the dual-rail gates on their extracted netlists: Liberty and Verilog timing."""
