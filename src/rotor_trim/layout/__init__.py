"""Layout of the trim arrays"""

from .array import reach, write_array

__all__ = ["reach", "write_array"]
