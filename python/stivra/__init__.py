"""Stivra trim procedure and waveform measurements."""
