"""Sizing, layout and sign-off of fast continuous-time threshold comparators on SKY130."""

__version__ = "0.1.0"
