"""yardcells: a standard-cell library for IHP SG13G2 and the synthesiser that draws it."""

__version__ = "0.1.0"
