"""Krasp loop model: block fits per corner, linear loop, phase noise and the edge-by-edge loop."""
