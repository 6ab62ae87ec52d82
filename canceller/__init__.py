"""Measurement, calibration and fixture tools for the transmit-leakage canceller."""
