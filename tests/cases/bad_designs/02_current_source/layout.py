"""Corpus: a layout script that draws nothing."""


def tcl(params):
    return ""
