"""Bench support for Rutil: netlist flattening with mismatch and wire loads, ngspice runs and edge measurements."""
