"""Benches: one ngspice control script per measured figure, run through spicelib."""
