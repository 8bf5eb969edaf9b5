"""Corpus: a layout script that eats memory."""


def tcl(params):
    blocks = []
    while True:
        blocks.append(bytearray(1 << 26))
