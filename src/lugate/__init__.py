"""lugate: KLayout PCells for IHP SG13G2 digital and clock-path cells.

Importing the package registers the KLayout library ``lugate`` with every PCell.
"""
from .library import LIB_NAME, create, register

library = register()

__all__ = ["LIB_NAME", "create", "library", "register"]
__version__ = "0.1.0"
