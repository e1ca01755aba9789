"""Measurements for the ronhold track-and-hold testbenches."""
