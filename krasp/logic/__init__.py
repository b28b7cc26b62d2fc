"""Krasp logic around the edge-by-edge loop: cocotb cases, cold start and reset test."""

from krasp.logic.cold import cold_start

__all__ = ["cold_start"]
