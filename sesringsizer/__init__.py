"""Sizing of ring-oscillator VCOs for open-loop VCO ADCs, proved on sky130A."""

__version__ = "0.1.0"
