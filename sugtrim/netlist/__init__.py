"""SPICE netlists of the quantizer's cells"""

