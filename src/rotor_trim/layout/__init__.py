"""Layout of the trim arrays"""

from .array import write_array

__all__ = ["write_array"]
