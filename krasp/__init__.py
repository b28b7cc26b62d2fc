"""Krasp: 4.0 GHz ten-phase sub-sampling PLL, benches and model."""
