"""Measurement, stimulus and trim code of the brodem demodulator."""
