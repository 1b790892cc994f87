"""Cell generators"""

from . import tapcell

CELLS = {"TAPCELL": tapcell}
