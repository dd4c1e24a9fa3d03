"""Rhivel: Python side of the 16x16 SRAM macro (figures from bench output, netlist generator)."""
