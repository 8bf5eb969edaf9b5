"""Corpus: a layout script that never returns."""


def tcl(params):
    n = 0
    while True:
        n += 1
