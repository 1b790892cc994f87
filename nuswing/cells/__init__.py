"""Cell generators"""

from . import biasgen, rxbuf_en, tapcell

CELLS = {"TAPCELL": tapcell, "BIASGEN": biasgen, "RXBUF_EN": rxbuf_en}
