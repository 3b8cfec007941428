"""Offset model of the bhatrimsense sense amplifier."""
