"""rotor-trim: sizing and array compiler for a MOS-only CCCTA on SKY130."""

__version__ = "0.1.0"
