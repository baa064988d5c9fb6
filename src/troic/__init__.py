# troic
"""Size CMOS circuits by the inversion coefficient."""
