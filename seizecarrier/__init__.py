"""Measurements and models of the seizecarrier BPSK demodulator."""
