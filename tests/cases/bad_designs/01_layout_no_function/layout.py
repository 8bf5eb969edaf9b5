"""Corpus: a layout script without tcl(params)."""


def draw(params):
    return ""
