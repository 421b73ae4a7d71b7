"""rotor-trim: sizing and array compiler for a MOS-only CCCTA on SKY130."""

from pathlib import Path

__version__ = "0.1.0"

# The project that holds the package's source tree, which only a checkout or an editable
# install has. It is not resolved, so that a copy of the project reads its own.
PROJECT = Path(__file__).absolute().parents[2]
