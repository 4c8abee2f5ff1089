"""Quad-Carve channel: parameter sets (params), scikit-rf model and SPICE export (build), check."""
