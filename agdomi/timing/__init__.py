"""Characterisation of agdomi cells and their Liberty and Verilog views."""
