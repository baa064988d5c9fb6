# troic
"""Size CMOS circuits by the inversion coefficient."""
from troic.device import Device, RangeError, Size, TableError

__all__ = ["Device", "RangeError", "Size", "TableError"]
