"""RXBUF_EN generator"""


def draw(rules):
    raise NotImplementedError("RXBUF_EN is not drawn yet")


LEF_CLASS = "CORE"
